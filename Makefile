# ==========================================================================
# Makefile  tests, sign-off and the typical lock run
# ==========================================================================

SIGNOFF  ?= signoff
TCLSH    ?= tclsh
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit rtl signoff sim runtime lock-check cases crossings step layout layout-png

# ---- what CI runs
test: unit layout rtl signoff

unit:
	$(TCLSH) tests/all.tcl

# Each configuration runs whole; the verdict line decides, and only
# SIGNOFF PASS or SIGNOFF OPEN (every failure on the pending list) passes.
signoff:
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "==== signoff run $$config"; \
	    $(SIGNOFF) run $$config > build/signoff.$$(basename $$config .toml).log 2>&1; \
	    code=$$?; \
	    cat build/signoff.$$(basename $$config .toml).log; \
	    verdict=$$(tail -n 1 build/signoff.$$(basename $$config .toml).log); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) echo "make: $$config ended '$$verdict' (exit $$code)"; status=1 ;; \
	    esac; \
	done; \
	echo "==== signoff/pending"; cat signoff/pending; \
	exit $$status

# ---- self-test counter for ngspice's d_cosim
IVERILOG ?= iverilog
RTL      := rtl/sync_bit.sv rtl/reset_sync.sv rtl/selftest.sv

rtl: build/selftest.vvp

build/selftest.vvp: benches/selftest_cosim.sv $(RTL)
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $^

# ---- the main job: the whole circuit locking at typical
sim: rtl
	$(SIGNOFF) sim signoff/ometune.toml lock --corner tt

# ---- seconds of CPU per simulated microsecond of the typical lock run
runtime:
	@mkdir -p build
	@start=$$(date +%s); \
	$(SIGNOFF) sim signoff/ometune.toml lock --corner tt > build/runtime.log 2>&1 || { cat build/runtime.log; exit 1; }; \
	stop=$$(date +%s); \
	cat build/runtime.log; \
	echo "runtime: lock at tt, 160 us simulated, $$((stop - start)) s, $$(echo "scale=2; ($$stop - $$start) / 160" | bc) s/us"

# ---- DR-3's reference step at the four corners, outside CI
# Two corners at a time: each run is a 191 us transient in 2 ns steps.
step:
	$(SIGNOFF) sim benches/blocks.toml step --corner tt,ss_cold,ss_hot,ff_cold -j 2

# ---- every block bench at the four corners and the crossings, outside CI
BLOCK_BENCHES := $(shell sed -n 's|^deck = "benches/\(.*\)\.sp"$$|\1|p' benches/blocks.toml)
BLOCK_CORNERS := tt ss_cold ss_hot ff_cold ff_hot_low ss_bcs ff_wcs
crossings:
	@mkdir -p build/crossings
	@for corner in $(BLOCK_CORNERS); do \
	    for bench in $(BLOCK_BENCHES); do \
	        $(SIGNOFF) sim benches/blocks.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1 \
	            || { echo "crossings: $$bench at $$corner failed"; cat build/crossings/$$bench.$$corner.log; exit 1; }; \
	        head -n 1 build/crossings/$$bench.$$corner.log; \
	    done; \
	done

# ---- regenerate the trim picker's test cases
cases:
	cd tests/cases && $(TCLSH) make_trim_cases.tcl

# ---- drawn master core: GDS, and the LVS netlists of its subcells
# The transconductor and negres keep their wire loads for the slave and the
# schematic runs; the drawn core's own wiring replaces them, so LVS reads
# copies without them.
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/gds/vcocore.gds build/lvs/ota.spice build/lvs/negres.spice

build/gds/vcocore.gds: layout/vcocore.tcl layout/extblock.py
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vcocore.tcl < /dev/null > build/layout.log 2>&1
	@test -s $@ || { cat build/layout.log; echo "make: magic wrote no $@"; exit 1; }
	klayout -zz -rd gds=$@ -r layout/extblock.py

build/lvs/%.spice: cells/%.spice
	@mkdir -p build/lvs
	sed '/cparasitic/d' $< > $@

# ---- layout plot for the datasheet, from the GDS alone
layout-png: doc/vcocore_layout.png

doc/vcocore_layout.png: build/gds/vcocore.gds layout/plot.py
	klayout -zz -rd gds=build/gds/vcocore.gds -rd png=$@ -r layout/plot.py

# ---- datasheet plots from a sign-off run
# RUN=FOLDER reads another run. The master core is drawn from whatever
# build/gds/vcocore.gds holds, so `make layout plots` redraws it first.
RUN          ?= build/signoff/ometune
PLOTS_WORK   ?= build/plots
SELFTEST_DEF  = $(RUN)/spec/flow/tt/results/ihp-sg13g2/selftest/base/6_final.def

.PHONY: plots

plots:
	@status=0; \
	$(TCLSH) doc/plots/plots.tcl $(RUN) doc/plots $(PLOTS_WORK) || status=1; \
	klayout -zz -rd gds=build/gds/vcocore.gds -rd png=doc/vcocore_layout.png -r layout/plot.py || status=1; \
	klayout -zz -rd def=$(SELFTEST_DEF) -rd png=doc/plots/selftest_layout.png -r doc/plots/selftest_layout.py || status=1; \
	exit $$status

# ---- long records on the real-number model, outside CI
# The model bench leaves each corner's parameters in its run folder, and
# every record reads them from there. The trim record also reads the
# transistors' mismatch run: TRIM_RUN=FOLDER takes an existing one.
MODEL_RUNS    ?= build/model_records
MODEL_CORNERS := tt ss_cold ss_hot ff_cold
MODEL_RECORDS := model-powerup model-reference model-codes model-trim model-acquisition
TRIM_RUN      ?= $(MODEL_RUNS)/trim_tt
model_params   = $(MODEL_RUNS)/bench_$(1)/spec/model/$(1)/model_params.txt
MODEL_SOURCES := $(wildcard cells/*.spice) scripts/model_bench.tcl scripts/model.tcl $(wildcard model/*.sv)

.PHONY: model-records model-params $(MODEL_RECORDS)

model-records:
	@status=0; \
	$(MAKE) -k model-params || status=1; \
	$(MAKE) -k $(MODEL_RECORDS) || status=1; \
	exit $$status

model-params: $(foreach corner,$(MODEL_CORNERS) ff_cold_wcs,$(call model_params,$(corner)))

# One bench run a corner, in turn: each runs ngspice on one thread.
define model_bench
$(call model_params,$(1)): $(MODEL_SOURCES) $(2)
	@mkdir -p $(MODEL_RUNS)
	-$(SIGNOFF) sim $(2) model --corner $(1) --out $(MODEL_RUNS)/bench_$(1) > $(MODEL_RUNS)/bench_$(1).log 2>&1
	@cat $(MODEL_RUNS)/bench_$(1).log
	@test -s $$@ || { echo "model-params: no parameters at $(1)"; exit 1; }
endef
$(foreach corner,$(MODEL_CORNERS),$(eval $(call model_bench,$(corner),signoff/ometune.toml)))
$(eval $(call model_bench,ff_cold_wcs,benches/blocks.toml))

# record, corners
define model_record
	@status=0; \
	for corner in $(2); do \
	    $(TCLSH) scripts/model_records.tcl $(1) $(MODEL_RUNS)/bench_$$corner/spec/model/$$corner/model_params.txt \
	        $(MODEL_RUNS)/$(1)_$$corner $(3) > $(MODEL_RUNS)/$(1)_$$corner.log 2>&1 || status=1; \
	    cat $(MODEL_RUNS)/$(1)_$$corner.log; \
	done; \
	exit $$status
endef

model-powerup: $(foreach corner,$(MODEL_CORNERS),$(call model_params,$(corner)))
	$(call model_record,powerup,$(MODEL_CORNERS))

model-reference: $(foreach corner,$(MODEL_CORNERS),$(call model_params,$(corner)))
	$(call model_record,reference,$(MODEL_CORNERS))

model-codes: $(call model_params,tt)
	$(call model_record,codes,tt)

model-trim: $(call model_params,tt) $(TRIM_RUN)/spec/trim
	$(call model_record,trim,tt,$(TRIM_RUN))

model-acquisition: $(call model_params,ff_cold_wcs) $(call model_params,ff_cold)
	$(call model_record,acquisition,ff_cold_wcs ff_cold)

# the transistors' ten mismatch samples at typical, two at a time
$(MODEL_RUNS)/trim_tt/spec/trim:
	$(SIGNOFF) sim signoff/ometune.toml trim --corner tt --samples 10 -j 2 --out $(MODEL_RUNS)/trim_tt

# ---- production trim procedure on one mismatch sample, outside CI
# The sample comes from a trim run's sample folder; PROCEDURE_TRIM=FOLDER
# takes an existing run of all ten samples. The trim bench's code is read
# from that folder where its netlist is this tree's, else the procedure
# runs the trim bench on the sample beside its own transient.
TRIM_SAMPLE     ?= 8
PROCEDURE_RUN   ?= build/trimproc
PROCEDURE_TRIM  ?= $(PROCEDURE_RUN)/trim_tt
procedure_log    = $(PROCEDURE_RUN)/procedure/spec/trim_procedure/tt/command.log

.PHONY: trim-procedure
trim-procedure: rtl layout $(PROCEDURE_TRIM)/spec/trim/tt_sample_$(TRIM_SAMPLE)/header.spice
	-/usr/bin/time -f "trim-procedure: %U s user and %S s system CPU, %e s wall" \
	    $(SIGNOFF) sim benches/production.toml trim_procedure --corner tt \
	    -D sample=$(abspath $(PROCEDURE_TRIM))/spec/trim/tt_sample_$(TRIM_SAMPLE) \
	    --out $(PROCEDURE_RUN)/procedure > $(PROCEDURE_RUN)/procedure.log 2>&1
	@cat $(PROCEDURE_RUN)/procedure.log
	@grep -E "^(code_procedure|code_bench) = " $(procedure_log) || { echo "trim-procedure: no codes in $(procedure_log)"; exit 1; }
	@grep -q "^code_match = 1$$" $(procedure_log) || { echo "trim-procedure: the codes differ, or the run failed"; exit 1; }

$(PROCEDURE_TRIM)/spec/trim/tt_sample_%/header.spice:
	$(SIGNOFF) sim signoff/ometune.toml trim --corner tt --samples 10 -j 2 --out $(PROCEDURE_TRIM)
