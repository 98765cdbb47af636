# Ometune

Ometune is a 2 MHz Gm-C channel-select bandpass filter for the low-IF receive path of a Bluetooth radio, on IHP SG13G2 (sg13_hv MOS, cap_cmim, rppd) from a 3.0 to 3.6 V supply over -20 to 85 C. A fourth-order slave filter, a leapfrog of two coupled resonators with 1.2 MHz bandwidth, is tuned by a phase-locked master: a Gm-C oscillator built from the filter's own transconductors and capacitors is locked to a 2 MHz reference, and a high-impedance mirror copies the loop's control voltage to the slave's transconductor bias. The master's negative conductance is a separate, simple cell whose narrow linear range sets the oscillation amplitude, so no peak detector is needed. A 4-bit capacitor trim on the slave, set through static pins, removes the rest of the master-slave mismatch. The master's core (its three transconductors, negres and the node capacitors in common-centroid) is drawn, and every whole-circuit bench simulates its extracted netlist.

## 1. Block diagram

```
          ref 2 MHz (1 kohm, 5 ns edges)
              |
           refbuf ---> pfd --up/dn--> cp ---> lf (rppd + 2 cmim) --- vctl
                        ^                                             |
                        |                                          mirror
                     limiter <---- vco (master: 2 x ota, ota as Gm2,  <--+ vbp_vco
                                        negres as Gm1, 4 nodes)         |
 inp/inn --(1 kohm)--> bpf (slave: 2 coupled resonators, 8 ota,   <------+ vbp_flt (RC-filtered)
                            8 nodes with captrim t[3:0])  --> outp/outn (0.5 pF a side)
 bias: self-biased, rppd-set, start-up valid at DC --> ibp, ibn (10 uA units), vcm = 1.2 V
 refb, fb --> 2 x lvlshift (vdd to vddd) --> clk_ref, clk_vco --> selftest (counter, lock flag, scan)
```

## 2. Pins

The top level, cells/ometune.spice, has the pins below. The self-test counter (rtl/selftest.sv, doc/selftest.md) runs on vddd from the level-shifted reference and master clocks.

| pin | direction | supply | description |
|---|---|---|---|
| vdd, vss | supply | | 3.0 to 3.6 V analog supply and ground |
| ref | in | vdd | 2 MHz reference, 0 to vdd |
| inp, inn | in | vdd | filter input, 1.2 V common mode |
| outp, outn | out | vdd | filter output into the next stage (0.5 pF a side) |
| vcm | out | vdd | 1.2 V common-mode reference |
| t0 to t3 | in | vdd | static trim code, t3 the most significant bit, code 8 (t3 high) at mid range |
| vddd | supply | | 1.08 to 1.32 V supply of the self-test logic and the level shifters |
| rst_n | in | vddd | self-test reset, active low, asserted asynchronously |
| scan_clk | in | vddd | tester's scan clock, up to 10 MHz, low when idle |
| scan_en | in | vddd | low captures, high shifts, high when idle |
| scan_in | in | vddd | scan data in; the first bit shifted in is the window request |
| scan_out | out | vddd | last bit of the scan register |

A read holds scan_en low for at least 3 reference cycles, gives one capture edge on scan_clk, and then 14 shift edges with scan_en high (doc/selftest.md, section 4). The scan word is given below. Its first bit out is bit 13, on scan_out right after the capture edge.

| bit | name | meaning |
|---|---|---|
| 13 | window | window in force: 0 for 16 reference cycles (8 us), 1 for 1024 (0.1 % a count) |
| 12 | lock | lock flag, set after 4 consecutive windows of exactly W master cycles, read as 0 while the reference is lost |
| 11 to 0 | count | master cycles in the last whole window, saturating at 4095 |

## 3. Results

CI runs `make test`, which signs off signoff/ometune.toml and signoff/vco.toml. Only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure stands on signoff/pending. Run BW, `bash .ci/run` on a fresh clone of commit 5eaa1f9 at 00:21 on 25 December, ended SIGNOFF PASS on both configurations in 2944 s of wall time on 8 cores: every row of signoff/ometune.toml was met and its four planted faults were caught, and signoff/vco.toml passed DRC, LVS and its bench. The rows on signoff/pending are the project's own design targets, which no sign-off row judges. Run BY, the same command on commit bde8fbb, which differs from 5eaa1f9 in documents only, passed in 2418 s alone on the machine with the same figures. The release form, `signoff run --release`, passes both configurations (runs BO and BX, section 3.2).

### 3.1 Figures

The table below gives each row of the specification with its limit, the worst figure over the corners where it is judged, the corner that gave it, its source and its status. Transistor figures come from the schematics with the master's core drawn and extracted (capacitance only), called extracted core below. The model's figures come from the real-number model (doc/model.md), whose parameters the model bench measures on those transistors at the same corner. Every figure was printed by run BW. The datasheet (doc/datasheet.md) gives the same rows with their spread.

| row | limit | worst figure | corner | source | status | run |
|---|---|---|---|---|---|---|
| fc_mid, locked centre before trim | 1.90 to 2.10 MHz | 2.0138 MHz (tt 2.0099, ss_cold 2.0061, ff_cold 2.0096) | ss_hot | extracted core | met | BW |
| fc_trim, centre after trim, 10 samples | 1.97 to 2.03 MHz | 1.9898 to 2.0066 MHz, codes 8 and 9 (sample 2 lowest) | tt | extracted core | met | BW |
| bw, -3 dB bandwidth | 1.02 to 1.38 MHz | 1.2197 MHz | ss_cold | extracted core | met | BW |
| att1m, attenuation at 1 MHz | at least 10 dB | 15.53 dB | ss_cold | extracted core | met | BW |
| t_lock, start and lock from power-up, 4 corners, 5 us supply ramp, from the ramp's start to the reference edge after which every feedback edge lies within 10 ns | at most 150 us | 49.0 us (tt 35.0, ss_cold 41.5, ss_hot 43.5) | ff_cold | extracted core | met | BW |
| vco_amp, differential peak, locked | 100 to 400 mV | 153.9 mV (ff_cold) to 263.2 mV (ss_hot); the drawn core alone 153.9 to 263.0 mV (signoff/vco.toml) | all | extracted core | met | BW |
| power, tt 3.3 V 27 C | at most 8 mW | 3.834 mW | tt | extracted core | met | BW |
| main_tt, 2 MHz tone gain | -1 to +1 dB | +0.423 dB | tt | extracted core | met | BW |
| main_all, 2 MHz tone gain | -2 to +2 dB | +0.424 dB (ss_hot +0.355) | ss_cold | extracted core | met | BW |
| pll_pm, loop phase margin with the sampling lag | at least 45 deg | 59.84 deg | ff_cold | extracted core | met | BW |
| cmfb_pm, common-mode loop at the most shared node | at least 45 deg | 70.48 deg | ff_cold | extracted core | met | BW |
| bias_start, bias established | at most 20 us | 0.775 us | ss_hot | schematic | met | BW |
| model_fc, model against transistors, locked centre | at most 2 % | 1.385 % (tt 0.636, ss_cold 1.037, ff_cold 0.132) | ss_hot | model and extracted core | met | BW |
| node_match, master node pair against each slave resonator (project row) | at most 1 % | 0.957 % (tt 0.390, ss_cold 0.924, ff_cold 0.327) | ss_hot | extracted core | met | BW |
| cover_high, f at vdd - 0.8 V (project row) | at least 2.2 MHz | 2.5725 MHz | ss_hot | extracted core | met | BW |
| cover_low, f at 0.8 V (project row) | at most 1.8 MHz | 1.4554 MHz | ff_cold | extracted core | met | BW |
| cpfollow_pm, the pump's dummy-node follower (project row) | at least 45 deg | 78.72 deg | ff_cold | schematic | met | BW |
| load_saturation, least vds - vdsat of the slave's loads on each mismatch sample (project row) | at least 0 mV | 630.7 mV | tt, sample 6 | extracted core | met | BW |
| trim_step, the model's worst step between adjacent trim codes against the mean step (project row) | at most 0.5 LSB | 0.190 LSB | tt | model | met | BW |
| logic_bench, the counter's self-checking bench around the model | 0 failures | 0 | tt | model and RTL | met | BW |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | tt | RTL | met | BW |
| flow_route, routing violations after the stock OpenROAD flow | 0 | 0 | tt | routed counter | met | BW |
| flow_setup, worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 59.82 ns | tt | routed counter | met | BW |
| flow_hold, worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.12 ns | tt | routed counter | met | BW |
| lvlshift_duty, the level shifters' duty error at 1 and 5 MHz (project row) | at most 10 % | 3.647 points (ff_cold 2.494) | ss_cold | schematic | met | BW |
| scan_count, the co-simulated counter's count at the lock run's last read (project row) | exactly 16 | 16 at every corner | all | extracted core and RTL | met | BW |
| flag_after_lock, the counter's lock flag after the lock bench's own lock (project row) | at least 0 us | 16.1 us (tt 30.6, ss_hot 22.1, ff_cold 32.6) | ss_cold | extracted core and RTL | met | BW |
| hd3 (stretch), 50 mV peak | below -40 dBc | -89.25 dBc | tt | extracted core | met, printed only | BW |
| noise (stretch), output noise from 1 to 3 MHz, an estimate from .noise | at most 200 uV | 134.7 uV | tt | extracted core | met, printed only | BW |

The next table sets the model's centre, bandwidth and lock time beside the transistors' at each corner. The transistor lock figures come from the lock bench (the whole circuit from power-up, extracted core). The transistors' centre that model_fc compares comes from the model bench's own short decks (the control voltage at which the extracted master runs at 2 MHz, then the slave's AC there), and it lies within 0.02 % of the lock bench's.

| corner | fc, lock bench, MHz | fc, model bench's short decks, MHz | fc, model, MHz | bw, lock bench, MHz | bw, model, MHz | t_lock, lock bench, us | t_lock, model, us | vctl, lock bench, V | vctl, model, V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.0099 | 2.0102 | 1.9975 | 1.2125 | 1.2161 | 35.0 | 34.0 | 1.3298 | 1.3242 |
| ss_cold | 2.0061 | 2.0063 | 1.9855 | 1.2197 | 1.2155 | 41.5 | 37.0 | 1.4484 | 1.4393 |
| ss_hot | 2.0138 | 2.0141 | 1.9862 | 1.2132 | 1.2046 | 43.5 | 35.0 | 1.7262 | 1.7096 |
| ff_cold | 2.0096 | 2.0099 | 2.0126 | 1.2127 | 1.2295 | 49.0 | 50.0 | 1.0457 | 1.0459 |

The model's centre lies 1.4 % below to 0.1 % above the transistors'. The model's slave leaves out the cells' excess phase, which is one candidate cause, but the difference was not traced. Its lock time follows the transistors' within 8.5 us at every corner. At ff_cold the transistors locked at 90.0 us in run AT, at 48.0 us in run BH, where the level shifters and the counter had moved the trajectory, and at 49.0 us in run BW, on the redrawn core by gear integration. That corner's acquisition has little margin (doc/failures.md item 49). The long records on the model (supply ramps, a late and a lost reference, the trim codes, 200 trim draws and R-14's acquisition point) are in doc/runs.md, section 6.

### 3.2 Release

`signoff run signoff/vco.toml --release` ends SIGNOFF PASS (run BO, on the layout and cells that CI signs off). `signoff run signoff/ometune.toml --release` ends SIGNOFF PASS as well (run BX, on a fresh clone of commit 5eaa1f9 after `make rtl layout`, with run BW's figures), because every row of the specification is met. The items on signoff/pending are the project's own design targets and goals, which no sign-off row judges, so they do not hold the release back, and each stays open with its reason. lock_window, transient_range, ota_noise, vcm_crossing and ci_time each have three recorded attempts in doc/attempts/ with the analysis that bounds them. ota_linearity has four recorded attempts. The third and the fourth meet the 0.7 % target in the cell, but in the whole circuit the third loses the master at the window's top, and the fourth leaves it under 100 mV at the window's bottom at ff_cold, so cover_low has no value, and locks up to 15 us later (doc/attempts/ota_linearity.md, sections 8 and 9). The landed cell stands, and no analysis yet puts that target out of reach. Run BT, the release form on commit 1ec6ad0, ended SIGNOFF FAIL on two stops that the next commits mend (doc/failures.md items 62 and 63).

### 3.3 The layout's frequency shift (R-12)

The master's core is drawn (layout/vcocore.tcl) and every whole-circuit bench simulates its extraction. The extraction holds capacitance only, so the same wiring stands at every corner, and the shift in frequency moves only with the devices' corner. The vco bench runs the drawn core alone at vctl = 1.5 V with the schematic core and with the extracted one (run BK):

| corner | schematic core, MHz | extracted core, MHz | shift, % |
|---|---|---|---|
| tt | 2.3908 | 2.3230 | -2.837 |
| ss_cold | 2.1536 | 2.0988 | -2.542 |
| ss_hot | 1.7428 | 1.6983 | -2.552 |
| ff_cold | 3.2629 | 3.1603 | -3.145 |

The extraction finds 244.0, 245.5, 146.0 and 141.2 fF of wiring on the resonator nodes ap, an, op and on, of which 75.8, 59.3, 39.4 and 56.3 fF couple one node to another. The master's nodes carry less MIM than a slave node's 4.99 pF by what their extra cells and the wiring add: 0.49 pF less on node a (negres, Gm2) and 0.15 pF less on node b (the limiter's input), of which about 0.16 and 0.10 pF stand for the wiring. The schematic core lacks the wiring that its plate cut stands for, so through the loop it runs fast and leaves the slave low. The whole circuit from power-up with each core:

| corner | core | lock vctl, V | fc_mid, MHz | t_lock, us | run |
|---|---|---|---|---|---|
| tt | extracted | 1.3298 | 2.0099 | 35.0 | BW |
| tt | schematic | 1.2981 | 1.9465 | 38.0 | BM |
| ff_cold | extracted | 1.0457 | 2.0096 | 49.0 | BW |
| ff_cold | schematic | 1.0179 | 1.9384 | 76.0 | BM |

With the extracted core the slave locks within 0.5 % of 2 MHz at both corners; the schematic core would leave it 3.2 % low at tt and 3.5 % low at ff_cold. Run BM used the trapezoidal rule, which moves the lock bench's fc_mid by at most 0.15 % against gear (runs BT and BU).

The master runs 2 to 3 us after the bias reaches 90 %, because a replica presets the loop filter's C1 at power-up. The whole-circuit transient needs 2 ns steps and slower Schmitt nets in the limiter to run at all (doc/failures.md item 25), and the lock bench integrates by gear (item 63). The list signoff/pending carries every open item with its reason.

A few figures of the blocks, from their first-cut block benches at tt (design runs outside the sign-off configuration): the unit transconductor gives 74.5 uA/V with 0.14 % compression at 200 mV and 0.42 % at 350 mV peak, 44.7 dB of DC gain and a noise excess factor of 5.2 (ota_gm, ota_ac, ota_noise); the pump's first cut gave 5.25 uA up and 5.21 uA down (pfdcp_match), and the pump of the signed-off netlist gives 2.65 uA up and 2.61 uA down at tt and 2.02 to 2.83 uA over the four corners (model bench, run BW); the loop filter is 59 kohm, 155 pF and 5 pF (lf_ac).

The simulator runs with vntol = 50 uV, abstol = 10 pA and rshunt = 1e11 (10 pS from each node to ground), set in signoff/ometune.toml; the reasons are in doc/failures.md.

## 4. Use

The test command is `make test`. It runs the tcltest suites in tests/, draws the master's core (`make layout`), compiles the self-test counter for ngspice's d_cosim (`make rtl`, build/selftest.vvp), and then `signoff run` whole on each configuration in signoff/, prints signoff/pending, and fails on any verdict other than SIGNOFF PASS or SIGNOFF OPEN. Only SIGNOFF PASS is signed off: SIGNOFF OPEN means that every failing item stands on the pending list. `make sim` runs the whole circuit from power-up at the typical corner and prints its figures. `make runtime` times that run. `make layout-png` redraws doc/vcocore_layout.png from the GDS. `make crossings` runs every block bench at the four corners and three crossings. `make step` steps the locked loop's reference at the four corners (DR-3). `make trim-procedure` runs the production trim procedure by transient on one mismatch sample at tt and fails unless it picks the trim bench's code for that sample (doc/trim.md). `make plots` draws the datasheet's curves from a sign-off run's outputs (`RUN=FOLDER`, by default the folder that `signoff run signoff/ometune.toml` fills) and both layouts. `make model-records` runs the model bench at the four corners and at R-14's point, then the long records on the model (doc/runs.md, section 6). `bash .ci/run` installs what the project uses and runs `make test`.

## 5. Folders

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: ota, negres, vcocore, captrim, limiter, refbuf, pfd, cp, lf, mirror, bias, lvlshift, the co-simulated counter selftest, and the levels vco, bpf, loop, ometune |
| rtl/ | the self-test counter in synthesisable SystemVerilog (doc/selftest.md) |
| tb/ | the logic bench around the model and the reset test, in Icarus |
| flow/ | the counter's configuration and constraints for the kit's stock OpenROAD flow, run by scripts/flow_bench.tcl |
| model/ | the real-number SystemVerilog model, one module a block, run in Icarus by scripts/model.tcl (doc/model.md) |
| layout/ | the Magic Tcl script that draws vcocore from the kit's generators, and the layout plot's generator |
| benches/ | ngspice decks of the sign-off benches and the block benches, benches/blocks.toml, the block benches' configuration at the corners and crossings (`make crossings`), and benches/production.toml, the trim procedure's (`make trim-procedure`) |
| scripts/ | Tcl measurements, the trim picker, the command benches, the model's runner and its long records |
| tests/ | tcltest suites; tests/cases/ holds the inputs they use |
| signoff/ | the sign-off configurations (ometune.toml, kind models; vco.toml, kind analog, the drawn core), the locked limits and the pending list |
| doc/ | the datasheet (datasheet.md), the production trim procedure (trim.md), review table (design_review.rst), design failures, run table, the model's and the counter's descriptions, and the plots with their generator (doc/plots/, `make plots`) |

## 6. Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under $PDK_ROOT, Magic and KLayout for the drawn core, Icarus Verilog with its libvvp for the model, the logic bench and ngspice's d_cosim (the whole-circuit benches run the counter's RTL through it), Yosys with read_slang and OpenROAD-flow-scripts in $FLOW_HOME for the counter's flow, Tcl 8.6 with tcltest, gnuplot (Debian's gnuplot-nox) for `make plots`, GNU make, and `signoff`, the project's sign-off command, whose last line is its verdict.
