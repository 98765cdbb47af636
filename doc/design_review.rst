=====================
Ometune review table
=====================

.. Review table of the design: each finding with the test or run that covers it.

1. Design review of the plan
============================

Each finding of the plan's review is listed below with its severity, the fix, the test or run
that covers it and the result of that run. A status of open means that the test, or the part
it needs, is not built or not yet met, and the matching item stands in signoff/pending. Runs
are named as in the README's results section.

.. list-table::
   :header-rows: 1
   :widths: 5 20 6 20 22 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - DR-1
     - Trim by the peak cannot find the centre of a maximally flat slave
     - high
     - Tones at the nominal -3 dB edges (1.488 and 2.688 MHz); the code that balances them
       is picked
     - tests/trim.test (picker on cases 2.4 codes off both ways, tilt, ripple, missing tone,
       garbled reading); trim bench prints code and code_ac per sample; the model's trim over
       200 mismatch draws (make model-records)
     - tests pass; trim bench results in section 3, R-3. On the model every one of 200 draws
       picks the code nearest 2 MHz and ends within 1.5 %, at worst 1.98754 MHz (run MR3,
       doc/runs.md section 6.4)
   * - DR-2
     - Several CMFBs share each node; one cell alone is the wrong loop
     - high
     - cmfb bench reads the common-mode loop of the most shared slave node and of a master
       node, every attached cell live
     - cmfb bench at four corners; trim bench prints the least vds - vdsat of the slave's
       36 load devices on each mismatch sample (row load_saturation)
     - worst margin 70.3 deg (ff_cold, run A); loads on the mismatch samples in section 3,
       R-3
   * - DR-3
     - The continuous-time loop model over-reads phase margin
     - high
     - pll bench includes the pump's lag exp(-sT/2) with Kvco at each corner's own 2 MHz point
     - pll bench; tests/loop.test; a 10 ns reference step in a locked transient
     - 59.84 deg at ff_cold with the lag (run S). The step bench (make step, tests/step.test)
       fits five steps of the locked transistor loop together and reads the linear model's own
       step the same way: the loop overshoots 20.34, 19.87, 20.99 and 20.78 % at tt, ss_cold,
       ss_hot and ff_cold against the model's 20.41, 19.89, 21.15 and 20.96 %, at most 0.28
       deg apart as margins (run AI). A second-order loop with the printed margin would
       overshoot 23.1 to 24.4 %, so the printed margin does not over-read the loop
   * - DR-4
     - Lock judged by period passes a loop that never locks
     - high
     - Lock is phase: skew under 10 ns on every later edge for 30 us with vctl in the window
     - tests/measure.test (a loop that slips a cycle every 125 us reads no lock); planted
       mirror-gain fault
     - tests pass; the planted fault (XD1 at a quarter of its width) fails cover_high as a
       figure, 1.1735 MHz at ss_hot and 1.5304 MHz at ss_cold against 2.4970 and 3.2046 MHz
       without it; tests/pll.test
   * - DR-5
     - The before-trim error budget does not add up
     - high
     - Unit cell on the real node (Gm0 73 uA/V); master and slave nodes matched in capacitance
     - ota_gm at each corner's locked current (doc/runs.md, section 4); nodes bench, row
       node_match (master pair against each slave resonator, by AC at 50 MHz)
     - dGm at 200 mV at most 0.64 % (ff_cold); at 350 mV 3.2 % at ff_cold (open,
       ota_linearity: attempts 3 and 4 meet it in the cell and fail in the whole circuit,
       runs A3-P and A4-P); node_match on the schematic master 0.60 % at tt, 0.99 % at ss_cold,
       0.10 % at ff_cold and 1.18 % at ss_hot, and with the extracted core 0.27, 0.85, 0.94
       and 1.03 % at vctl = vdd / 2 (run G); at each corner's locked bias 0.35, 0.89, 0.37
       and 0.92 % (run W, met at every corner), and on the redrawn core 0.39, 0.92, 0.96 and
       0.33 % at tt, ss_cold, ss_hot and ff_cold (run BW)
   * - DR-6
     - VCO amplitude scales as I/C, not sqrt(I)
     - medium
     - Typical amplitude near 200 mV, 130 to 310 mV over the corners
     - lock bench prints vco_amp_mv at each corner, from the locked part of the run
     - 153.9 mV at ff_cold to 263.3 mV at ss_hot, 196.8 mV at tt (run R)
   * - DR-7
     - The tuning window has no margin at ss_hot
     - high
     - Coverage rows at each corner's own supply
     - pll bench, rows cover_high (ss_hot, ss_cold) and cover_low (ff_cold)
     - cover_high 2.5716 MHz at ss_hot and 3.2895 MHz at ss_cold, cover_low 1.4546 MHz at
       ff_cold (run S)
   * - DR-8
     - The VCO never starts, and operating points fall to zero current, in a noiseless
       simulator
     - high
     - Seeded trrandom noise on the master's nodes; held operating points checked against
       the transient; master running within 10 us of the bias
     - lock bench log; held operating point check; a deck with the bias start-up removed
     - the master starts from the injected noise in every run, 2.2 to 3.0 us after the bias
       reaches 90 % (runs L and R); the bias_startup fault fails bias_start as a figure at all four
       corners (77.5, 155.5, 35.6 and 82.2 us, against 0 to 0.78 us without it);
       tests/startup.test
   * - DR-9
     - bias_start cannot be measured as first written
     - medium
     - Time from the supply's 90 % point to the bias last within 5 % of final, worse of two
       ramps
     - tests/measure.test (settled before, after, never); startup bench at four corners
     - tests pass; row bias_start met (README results)
   * - DR-10
     - CI cannot finish in 30 minutes
     - high
     - Run table with each bench's cost; only the lock bench starts from power-up
     - doc/runs.md; CI prints its wall time and core count
     - run AO took 1869 s on 8 cores, about 176 core-minutes (doc/runs.md, sections 1 and 2);
       open after three attempts (doc/attempts/ci_time.md, ci_time)
   * - DR-11
     - Output noise misses the stretch row with plain loads and tails
     - low
     - Degenerated or long loads and tails
     - ota_noise at four corners and three crossings; noise bench
     - noise excess factor 5.0 to 5.4 everywhere (open, ota_noise); the stretch row is met
       (134.6 uV, an estimate from .noise, run A)
   * - DR-12
     - The 1.2 V self-test logic has no legal path from the 3.3 V loop
     - high
     - A hand-made hv-input inverter on vddd
     - lvlshift bench (project row lvlshift_duty), at ss_cold and ff_cold
     - closed: cells/lvlshift.spice passes both clocks at 1 and 5 MHz with a duty error of
       3.647 points at ss_cold and 2.494 at ff_cold against 10 (run AZ); the pll and lock benches
       carry its load on the limiter and the reference buffer

2. Second review of the plan
============================

Two more cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 25 20 19

   * - case
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - 1
     - Production trim reads the resonator output through a probe, which detunes it
     - medium
     - The procedure reads the filter at a defined measuring point with the tester's load
     - the production procedure's transistor run (make trim-procedure, doc/trim.md); the
       probe's move on the slave's AC for all ten samples (run TP2)
     - fixed: the tones are read at outp and outn with the next stage's 0.5 pF and the
       tester's 1 Mohm and 0.1 pF probe attached. The probe moves the balance by -0.23 to
       -0.24 dB, which the target balance of -0.24 dB takes out, and every sample then gets
       the trim bench's code (run TP2). The transient on sample 8 picks code 9, as the trim
       bench does, on the old core (run TP1) and on the core with equal plates (run TP3)
   * - 2
     - A bias that never starts on a slow ramp passes the start-up row by settling to leakage
     - high
     - Settling is judged against a copy on a steady supply; a ramp that ends outside that
       band fails
     - startup bench, both ramps at every corner; tests/measure.test settle-never
     - fixed; a dead bias fails

3. Review of the first whole circuit
====================================

The first landing was reviewed by a clean-clone CI run, the lock waveforms of all four corners,
a read of every cell and bench, and short simulations of the search and the slave's path.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 20 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R-1
     - ff_cold never holds lock
     - high
     - Pump halved to 2.5 uA, mirror recentred, C1 preset at power-up, two inverters on each
       detector clock
     - lock bench at four corners (run L)
     - ff_cold locks at 58.0 us at 1.046 V, 0.25 V above the window's bottom, and ss_hot at
       1.727 V, 0.47 V below its top (run R). With a 1 uA floor ff_cold hunted over the whole
       180 us (run L, doc/failures.md item 30), so its acquisition margin is not known. A
       mirror that put every lock point 0.3 V inside the window made ff_cold hunt again, and
       three attempts with it locked ff_cold at best at 101 us while another corner stopped
       (runs AG, AH, AL and AM, doc/attempts/lock_window.md); open, lock_window
   * - R-2
     - Lock is slow, and the bench cannot see a lock after 130 us
     - high
     - A preset of C1 at power-up so the master starts within 10 us of the bias
     - lock bench at four corners
     - t_lock 35.0 us at tt, 41.0 us at ss_cold, 45.0 us at ss_hot and 58.0 us at ff_cold;
       the run ends once C1 has settled, at 180 us at most (run R). With the limiter ahead of
       the reference buffer (R-15) ff_cold hunts until 76 us and locks at 90.0 us (run AS,
       doc/failures.md item 49); on the redrawn core with the level shifters, the counter and
       gear integration it locks at 49.0 us (run BW)
   * - R-3
     - fc_trim has no figure
     - high
     - Top level ordered bias, mirror, bpf, vco, loop (limiter first); search, slave AC and a
       25 us whole-circuit lock each on decks whose instances lead the whole netlist; the short
       deck's operating point checked against the whole circuit
     - trim bench, 10 samples at tt; tests/trim_bench.test
     - all ten samples lock at the first edges after a release that holds C1 beside vctl and
       give 1.9926 to 2.0103 MHz after trim (run U); on the netlist before the Schmitt
       capacitors and the 3 uA floor, sample 10's slave path found no operating point (run K)
   * - R-4
     - A dead master passes the frequency search
     - high
     - The search reads the limiter's output edges and accepts a point only with at least
       100 mV peak of master swing in each quarter of the window
     - tests/search.test (a dead master with 40 noise edges, a 60 mV master and a late start
       read no frequency; 2 MHz and 1 MHz read right; garbled inputs fail); the pll
       bench at tt on a copy of the tree with negres taken out of vcocore (run AE)
     - tests pass; with negres removed the master swings 0.3 to 0.7 mV peak at 0.8, 1.65
       and 2.5 V, the search reads no frequency at any of them, and the pll bench prints no
       figure, so pll_pm, cover_high and cover_low fail as not measured (run AE)
   * - R-5
     - The held operating point check is six times looser than fc_mid
     - high
     - vdd - vbp_flt compared within 1.5 mV, about 0.5 % of fc
     - tests/lock.test (1 mV passes, 5 mV fails, both orders), used by the lock bench
     - tests pass
   * - R-6
     - Undrawable capacitors
     - medium
     - C1 in twenty 72 x 72 um plates, the mirror's capacitor in two 57.7 um plates
     - a read of every cap_cmim in cells/
     - done: the largest plate is 72 x 72 um (5184 um^2); lf_ac 160.8 pF at tt (run H)
   * - R-7
     - Figures taken at the wrong state
     - medium
     - Block benches biased at each corner's locked current (parameter tune of
       benches/blocks.toml); amplitude and power from the locked part of the run
     - make crossings; lock bench
     - block benches done (doc/runs.md, section 4); vco_amp at ff_cold still comes from a
       hunting loop (open with R-1)
   * - R-8
     - CI will not fit
     - high
     - At most 160 core-minutes
     - doc/runs.md; CI prints wall time and core count
     - about 176 core-minutes in run AO, of which the lock and trim benches take two thirds,
       about 90 minutes on 2 cores (doc/runs.md, section 1); open after three attempts
       (doc/attempts/ci_time.md, ci_time)
   * - R-9
     - The review table is not where the specification keeps it
     - low
     - One documents folder, doc/, with this table
     - a read
     - done
   * - R-10
     - The whole-circuit transient stops between the corners
     - high
     - Whole-circuit transients held to 2 ns steps; the limiter's Schmitt nets given 50 and
       20 fF, so their regeneration is slower than a step
     - ngspice's debug output at the stop; four kicked runs at each step size; lock bench at
       four corners (run L)
     - the stop is a NaN: the compiled transistor model has no voltage limiting and returns
       NaN past about 1e9 V, a long trial step across an edge sent Newton there, and ngspice
       retries from the last iterate (doc/failures.md item 25). With 2 ns steps and the
       Schmitt capacitors the lock run completes at the four corners (runs L and R), and on
       the netlist that CI signs off at ss with 3.6 V and 85 C, ff with 3.0 V and -20 C, and
       tt at 85 C and at -20 C (run AC; doc/runs.md, section 5); open after three attempts
       (doc/attempts/transient_range.md), since a moved start point stopped a trim sample
       twice (run AA, doc/failures.md item 42) and a changed mirror stopped the tt lock run
       (run AH). On the redrawn core the trapezoidal ff_cold lock run stopped at 14.5 us (run
       BT); the lock deck integrates by gear since, and all four corners run through (runs BU
       and BW, doc/failures.md item 63)

4. Review of the corners, the mismatch run and the drawn core
=============================================================

The landing that closed the corners and drew the master's core was reviewed by a clean-clone CI
run, the lock waveforms of all four corners, a read of every cell, bench and the layout script,
the lock bench at eight more points of the range and the trim bench on six mismatch samples of
another seed.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 20 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R-11
     - A run with no lock meets t_lock, since the run ended once C1 settled and the post
       script printed the run's length
     - high
     - The deck ends the run only once C1 has settled and the edge rule's hold is in (every
       reference edge of the last 31 us with a feedback edge within 10 ns, vctl inside the
       window); lock_post.tcl prints t_lock_us only from a lock
     - tests/lock.test (a record that ends at 60 us with no lock, a hold under 30 us, a
       leading feedback edge and vctl below the window print no t_lock_us; a lock at 20 us
       held to 60 us prints 20.000); lock bench at tt (run AQ)
     - tests pass; the tt run ends at 80 us as before, at the first check whose 31 us hold
       is in, and prints the same figures as run AK (t_lock 35.006 us, fc 2.0106 MHz)
   * - R-12
     - The layout's frequency shift is printed but shown nowhere, and not through the loop
     - medium
     - The shift at four corners, the wiring capacitance and the plate cut in the README and
       the datasheet; lock point and fc_mid with the schematic core beside the extracted one
     - vco bench at four corners; lock or pll with the schematic core
     - done: the vco bench prints the drawn core's shift at vctl = 1.5 V, -2.54 to -3.15 %
       over the four corners (run BK), and the README and the datasheet (section 8) give it
       with each node's wiring and the plate cut that stands for it. Through the loop, from
       power-up, the slave locks at 2.0099 MHz at tt and 2.0096 MHz at ff_cold with the
       extracted core (run BW), and at 1.9465 and 1.9384 MHz with the schematic core (run
       BM), 3.2 to 3.5 % low
   * - R-13
     - The whole-circuit transient still stops at two ordinary points
     - high
     - Find and mend why Newton's iterates run away at the bias nodes
     - the two points, and points of the project's own choice (doc/runs.md, section 5)
     - open with R-10 (signoff/pending, transient_range)
   * - R-14
     - Acquisition has 8 % margin where Icp R Kvco is largest (ff MOS, 3.6 V, -20 C, wcs
       passives: cycle slips for 100 us, lock at 138 us)
     - high
     - Find the slip's mechanism, choose the repair on the model, check it on transistors
     - model record at that point with sweeps of the pump current, the zero resistor, C2 and
       the mirror's time constant (doc/runs.md, section 6); the lock bench at that point
       (benches/blocks.toml, corner ff_cold_wcs)
     - the model does not reproduce the slip: on the parameters of that point (schematic master
       core) it slips 3 cycles and locks at 41.0 us, and no sweep of the pump, the zero
       resistor, C2 or the mirror's lag brings a long slip (run MR3, doc/runs.md section 6.5).
       The transistors at that point on the present netlist, with the extracted core, lock at
       47.5 us, the reference at most one edge ahead of the master during the pull-in (run BN), within the judged corners'
       35.0 to 49.0 us (run BW), so no repair was needed. The review's slip was not seen again,
       and its mechanism was not traced on this netlist; closed
   * - R-15
     - The search's limiter did not lead in the whole circuit's order
     - medium
     - The limiter is placed ahead of the reference buffer in cells/loop.spice, so the
       search's decks (bias, mirror, bpf, vco, limiter) lead the whole netlist
     - a read; trim bench on its ten samples (run AR)
     - done; the ten samples give the same codes and figures as run AK (1.9926 to 2.0103 MHz
       after trim, codes 8 and 9, load margin at least 629.6 mV)
   * - R-16
     - The capacitor array is not common-centroid by area
     - medium
     - Equal plates within each node, point-symmetric about the centre; narrower dummies
     - the layout script's plan and a read of the drawn array; signoff/vco.toml (run BK)
     - done: each node's four plates are equal (27.38 um on ap and an, 28.40 um on op and
       on, each node's total MIM within 1.1 fF of the cut plates it replaces) and every row
       and column of the 4 x 4 array holds each node once, point-symmetric about the centre,
       so every node's centroid is the array's centre. The dummy ring is 16 strips of 6 um,
       2,770 um^2 against 16,600. DRC clean and LVS matched, and the vco bench's amplitude
       154.0 to 263.0 mV (run BK). The planted plate fault still fails LVS. Run BW reran
       every whole-circuit bench on the redrawn core; its ff_cold lock run first stopped at a
       detector reset and runs by gear integration since (doc/failures.md item 63)
   * - R-17
     - Claims that the runs do not bear out
     - low
     - Correct each text, or make the run match it
     - a read
     - done: doc/runs.md says that run AI used the schematic core, and benches/blocks.toml now
       carries the layout key, so later step runs use the extracted core;
       doc/attempts/transient_range.md and the lock_window reason give run AH's two stops;
       the README gives the pump of the signed-off netlist (2.65 and 2.61 uA at tt, run BW);
       cells/vcocore.spice names no dummy limiter; scripts/trim_bench.tcl and the datasheet
       state the trim bench's 10 us hold beside DR-4's 30 us
   * - R-18
     - CI's cost grows with the last parts
     - high
     - The new benches together at most 20 core-minutes, the model's half at most 10; the model
       takes the transistors' locked fc from short decks
     - doc/runs.md, section 1; CI prints its wall time and core count
     - the model bench takes 39 to 66 s of CPU a corner and its fault one more tt run, 4.7
       core-minutes in all against the 10 allowed (run MB4); CI prints its wall time and core
       count (run AT: 4150 s on 8 cores, on a machine about twice as slow as run AO's). The
       self-test's lvlshift, logic and flow benches with the logic fault take about 4.9
       core-minutes against the 10 allowed, and the co-simulated counter changed the tt lock run's
       time by at most 1.6 % against 10 % (runs AV, AY, AZ, BA). CI's whole cost stays above 160
       core-minutes, about 191 on the machine of run AO (doc/runs.md, section 1; open,
       signoff/pending, ci_time). The production trim procedure (`make trim-procedure`) and
       the datasheet's plots (`make plots`) run outside CI and add no bench to it

5. Review of the self-test plan
===============================

The self-test logic's plan was reviewed by reading it against the landed limiter, reference
buffer, loop and lock bench. Each fix is in rtl/selftest.sv and has its own case in the logic
bench (tb/selftest_tb.sv, the counter on the real-number model's clocks; doc/selftest.md), which
prints logic.failures for the row logic_bench. The results below are from run LB2. Run LB4 put
copies of the counter built as each failing case describes through the same bench, and each
failed its own case, except the one for R-23's counting edge (see its row).

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 20 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R-19
     - A stopped master leaves the flag set and the count stale
     - high
     - A clk_ref watchdog clears the flag when no count arrives within two windows;
       reference-lost is a level synchronised into the capture
     - logic bench, cases master_stop and reference_stop
     - closed: 1035.5 us after the master stops the read shows flag 0, count 0; 27.4 us after
       the reference stops it shows flag 0 (run LB2). A copy without the watchdog, and one
       without reference-lost, each failed its case (run LB4)
   * - R-20
     - A handshake into scan_clk delivers each count one read late
     - medium
     - scan_en low, synchronised into clk_ref, freezes that domain's copy; multicycle path
     - logic bench, case window_change
     - closed: the first read after the change to W = 1024 shows window 1, count 1024 (run LB2)
   * - R-21
     - A synchronous reset release in the scan domain swallows the first read
     - medium
     - The scan register's reset is released asynchronously
     - logic bench, case reset_read
     - closed: the first read 52.5 us after reset shows window 0, flag 1, count 16 (run LB2); a
       copy whose scan register is released through a synchroniser failed it (run LB4)
   * - R-22
     - Every read rewrites the window bit while it shifts
     - medium
     - A separate window flop, applied at a window boundary
     - logic bench, case two_reads
     - closed: both reads show flag 1, count 1024 (run LB2); a copy that takes W from the
       shifting chain failed it (run LB4)
   * - R-23
     - The 16-cycle flag sets on a loop that slips cycles
     - high
     - Exactly W counts in four consecutive windows, the gate sampled on the opposite edge
     - logic bench, cases slip and offset; lock bench, flag_after_lock at every corner
     - closed on the flag rule: a master 40 kHz low (one cycle slipped every 25 us) and one at
       2.10 MHz never set the flag (run LB2), and the planted fault lock_tolerance (any count
       within one of W) fails both. The counting edge is not shown by this bench: a copy that
       counts on the rising edge also passed (run LB4), because the RTL simulation has no
       metastability and the model no jitter. In the lock bench the co-simulated counter's
       flag set 30.6 (tt), 16.1 (ss_cold), 22.1 (ss_hot) and 32.6 us (ff_cold) after the bench's
       own lock, with count 16 at every corner (run BW, rows scan_count and flag_after_lock)

6. Review of the published conditions
=====================================

One finding was made after the release by whole-circuit transistor runs on slower supply ramps
than the lock bench's.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 20 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - D-1
     - t_lock omits its supply ramp, and slower ramps lock late or never
     - medium
     - State the 5 us ramp, slow-ramp failure and lock rule
     - a read
     - done: datasheet sections 4 and 5, README 3.1; circuit repair, R-25, not built
