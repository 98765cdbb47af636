# Ometune run table

## 1. Benches

The sign-off run's cost is planned from the table below. Each row is one bench at the corners and samples that sign-off runs, with the simulated time of one run and its cost on one core, one ngspice thread a run. Costs are the wall times of each run in run AO, the sign-off run of 24 December at 03:29 (8 cores, AMD EPYC), which had the machine to itself and ran eight runs at a time.

| bench | corners | samples | one run | cost of one run | core-minutes in all | run |
|---|---|---|---|---|---|---|
| lock | 4 | 1 | the whole circuit from power-up in 2 ns steps until C1 settles (80 us at tt, 75 at ss_cold, 85 at ss_hot, 95 at ff_cold), then AC of the slave's path | 13.0 to 16.3 min | 56 | AO |
| trim | tt | 10 | search on the leading decks (two bracket points and one secant step, 9 us each with the slave), whole-circuit lock held to 8.5 us and ended at 20 us once C1 settles, 16 AC points | 6.0 to 7.0 min | 66 | AO |
| pll | 4 | 1 | 5 to 7 runs of 22 us of the master with its bias and limiter in 2 ns steps, AC of pump and filter | 4.9 to 6.1 min | 21 | AO |
| hd3 | tt | 1 | the pll search, then 40 us of the whole circuit with the loop released at 10 us | 10.6 min | 11 | AO |
| vco (signoff/vco.toml) | 4 | 1 | search on the extracted core from two points, 20 us runs, then the fixed-vctl runs of the schematic and extracted cores | 2.3 to 3.1 min | 11 | AO |
| faults (signoff/ometune.toml) | 2, 4 | 1 | mirror_gain: the pll bench's window runs at ss_cold and ss_hot; bias_startup: the startup bench | 2.2 to 2.5 min and seconds | 7 | AO |
| nodes | 4 | 1 | the slave's AC secant to its 2 MHz point, then 6 AC points on the slave's and the master's paths | 0.4 to 0.9 min | 2 | AO |
| cmfb | 4 | 1 | 6 AC runs on the slave's and the master's paths | 0.2 to 0.3 min | 1 | AO |
| noise | tt | 1 | the slave's AC secant, then .noise of the slave's path | 0.2 min | under 1 | AO |
| cpfollow, startup | 4 | 1 | AC of the pump follower with its loop broken; 160 us of three bias copies | seconds | under 1 | AO |
| model | 4 | 1 | block decks (DC, AC and short transients), one or two 4 us runs of the master in 2 ns steps, the slave's AC, the model from power-up in Icarus | 0.7 to 1.1 min (0.8 to 1.5 min in run AT) | 4 (5 in run AT) | MB4, AT |
| fault captrim_unit (signoff/ometune.toml) | tt | 1 | the model bench at tt on the patched trim bank | 1.1 min | 1 | MB4 |
| drc, lvs, pex, layout fault (signoff/vco.toml) | | | Magic and KLayout on the drawn core | 0.5 min | under 1 | AO |
| lvlshift | 4 | 1 | two level shifters on the real reference buffer and limiter, 6 us at 1 MHz and 3 us at 5 MHz in 2 ns steps | 0.3 to 0.4 min | 1.4 | AZ |
| logic | none | 1 | the counter around the model in four scenarios (20 ns steps, to 4.2 ms), and the reset test, in Icarus | 0.4 to 0.6 min | 0.6 | LB2, BA |
| fault lock_tolerance (signoff/ometune.toml) | none | 1 | the logic bench on the patched counter | 0.5 min | 0.5 | LB3 |
| flow | none | 1 | the stock OpenROAD flow on one thread, synthesis to the final reports, no LVS | 1.6 to 2.4 min | 2.4 | C-flow1, BA |

The self-test's benches (lvlshift, logic, its fault and flow) add about 4.9 core-minutes, against the 10 that R-18 allows. Their costs are CPU times on this session's machine with other runs beside them, so they are upper bounds. The co-simulated counter, with the level shifters, changed the tt lock run's deck from 1418 s of wall time (run AY, the same deck on commit 21466a5) to 1406 s with the kept reads, one every 8 us (run AV, v3), and 1441 s with reads every 4 us (v1), all on one thread with other runs beside them. That is at most 1.6 % against the 10 % allowed, and the run still ended at 80 us. The counter also runs in the trim and hd3 benches' whole-circuit transients.

The rows measured in run AO sum to about 176 core-minutes. The model bench and its fault add about 5, and the ff_cold lock run, which now runs to 125 us (doc/failures.md item 49), about 5 more, and the self-test about 5 more (above), so CI is near 191 core-minutes on the machine of run AO, above the 160 core-minutes that DR-10 and R-8 allow (signoff/pending, ci_time, with three attempts in doc/attempts/ci_time.md). The lock and trim benches hold two thirds of it. On a 2-core machine it would take about 90 minutes of wall time. Run AK, with the four step runs of run AI beside it, read about 293 core-minutes in the same way, so a shared machine costs CI far more than its own benches do.

## 2. Whole run

Run CA is `bash .ci/run` on a fresh clone of commit 848640a, whose changes after commit 77fb82a are documents only, with a copy of shared beside it, started at 15:31 on 25 December on 8 cores with nothing else running. It passed in 3515 s of wall time. signoff/ometune.toml ended SIGNOFF PASS with 3017 s for the spec benches and 198 s for the four planted faults, all caught, and signoff/vco.toml ended SIGNOFF PASS. Every figure equals run BW's, trim sample 10 was again held 50 uV lower, and the tcltest suites passed 360 tests. Its lock runs took 30 to 37 minutes each and its trim samples 10 to 12 minutes each (21 for sample 10), against 18 to 24 and 7 in run BY, so this machine ran the same decks about 1.5 times as slowly.

Run BZ, the same command on commit 77fb82a, which adds documents and the ci_time reason to commit bde8fbb, passed in 2321 s with the same verdicts and figures. The commits after it change documents only.

Run BY is `bash .ci/run` on a fresh clone of commit bde8fbb, whose changes after commit 5eaa1f9 are documents only, with a copy of shared beside it, started at 03:05 on 25 December on 8 cores with nothing else running. It passed in 2418 s of wall time. signoff/ometune.toml ended SIGNOFF PASS with 2078 s for the spec benches and 137 s for the four planted faults, all caught, and signoff/vco.toml ended SIGNOFF PASS. Every figure equals run BW's, trim sample 10 was again held 50 uV lower, and the tcltest suites passed 360 tests. With every core busy its lock runs took 18 to 24 minutes each and its trim samples 7 minutes each (16 for sample 10).

Run BW is `bash .ci/run` on a fresh clone of commit 5eaa1f9 with a copy of shared beside it, started at 00:21 on 25 December on 8 cores. For its first 50 minutes the landing trial of the transconductor's attempt 3 (runs A3) ran up to three whole-circuit lock runs beside it, so its times are upper bounds: its lock runs took 25 to 31 minutes each against 13 to 16 in run AO. It passed in 2944 s of wall time. signoff/ometune.toml ended SIGNOFF PASS, with 2557 s for the spec benches, every row met, and 150 s for the four planted faults, all caught. signoff/vco.toml ended SIGNOFF PASS. Every corner of the lock bench ran through by gear integration and locked at 35.0 to 49.0 us, with count 16 and the flag set 16.1 to 32.6 us after the bench's own lock. Trim sample 10 found no operating point at its held vctl of 1.332419 V and was held 50 uV lower (doc/failures.md item 62), which gave code 8 and fc 1.99899 MHz. Its figures are those of the README's results table and the datasheet's characteristics table, and its folder drew the datasheet's plots (run PL15).

Run BH is `bash .ci/run` on a fresh clone of main (commit dbbf9c9) with a copy of shared beside it, started at 16:59 on 24 December on 8 cores with nothing else running after its first minute. Its sign-off of signoff/ometune.toml took 3597 s for the spec benches and 211 s for the four planted faults, all caught. It ended SIGNOFF FAIL only on the three flow rows: the flow bench refused its run folder, which sign-off puts inside the tree's build folder (doc/failures.md item 59). Every other row was met or on signoff/pending, and signoff/vco.toml ended SIGNOFF PASS. The lock bench printed count 16 and the flag set at every corner, 16.1 to 33.6 us after its own lock, and ff_cold locked at 48.0 us, where run AT's locked at 90.0 us. Trim sample 7 found no operating point at its held vctl and was held 50 uV lower (doc/failures.md item 57), which gave fc 1.99699 MHz and code 9 as in run AT, in 1726 s against the bench's 30 minutes. The lock bench's other figures moved little on its new trajectories (fc_mid by at most 0.03 %, the amplitude by at most 0.1 mV). hd3 read -88.89 dBc against -89.17. The pll, cmfb, nodes, cpfollow, startup, model and noise benches printed run AT's figures within 0.03 % of each, and the trim samples' centres moved by at most 0.006 % with the same codes. Run BJ ran the fixed flow bench by `signoff sim signoff/ometune.toml flow` in a fresh clone, with its run folder in that clone's build folder, at 18:18: the three rows were met with the figures of run BA, in 99 s of CPU. Run BI, `bash .ci/run` on a fresh clone of commit 832c818, which carries that fix, was started at 18:19. Its verdict is not recorded.

Run BG (16:45, commit 2a08a2b) and run BC (15:55, commit fff8741) were the same command, stopped unfinished for the trim bench's and the lock bench's changes.

Run AT is `bash .ci/run` on a fresh clone of main (commit f7b4205) with a copy of shared beside it, started at 10:27 on 24 December on 8 cores with nothing else running. It passed in 4150 s. Its sign-off of signoff/ometune.toml took 3614 s for the spec benches and 214 s for the three planted faults, all caught, and ended SIGNOFF OPEN, with only the five rows of the self-test logic failing, all on signoff/pending. signoff/vco.toml ended SIGNOFF PASS. Every figure equals run AS's (the two values.csv files are equal). This session's machine ran the same decks about twice as slowly as run AO's: the tt lock run took 29.5 min and the trim samples 14.6 to 17.5 min, against 13.0 and 6.0 to 7.0 min. The runs' wall times add up to 382 core-minutes, of which the model bench takes 5.1 at four corners. The commits after run AT change documents only.

Run AS is `bash .ci/run` on a fresh clone of main (commit f4859b4) with a copy of shared beside it, started at 08:48 on 24 December on 8 cores, which it shared with design runs for its first 30 minutes (the model's records, and the model and pll benches at tt). It passed in 4013 s. Its sign-off of signoff/ometune.toml took 3499 s for the spec benches and 211 s for the three planted faults, all caught, and ended SIGNOFF OPEN, with only the five rows of the self-test logic failing, all on signoff/pending. signoff/vco.toml ended SIGNOFF PASS. Its new bench, model, printed model_fc 0.132 to 1.386 % and trim_step 0.190 LSB. The ff_cold lock run ran to 125 us and locked at 90.0 us, where run AK's ended at 95 us with a lock at 58.0 us (doc/failures.md item 49), and it held the whole run's critical path at 45 minutes on the shared machine. At ff_cold the amplitude read 154.0 mV against 153.9 mV and fc_mid 2.0105 MHz as before. The figures of the other corners and benches equal run AK's. The commits after it build the pump's deck in one place for the pll and model benches (the pll bench at tt and the model bench at tt then printed the same figures) and change documents.

Run AP is the same command on commit d222264, started at 04:08 with nothing else running. It passed in 2056 s with the same verdicts and figures as run AO (1706 s of spec benches, 146 s of faults). Between the two commits the step bench takes the loop filter's impedance from the pll bench's margin instead of reading its file again. A replay of run AI's saved tt step record through the Tcl of both commits gave the same overshoots, and the pll bench at tt printed the same figures. The commits after run AP change documents only.

Run AO is `bash .ci/run` on a fresh clone of main (commit 70a875d) with a copy of shared beside it, started at 03:29 on 24 December on 8 cores, with nothing else running. It passed in 1869 s. Its sign-off of signoff/ometune.toml took 1515 s for the spec benches and 148 s for the two planted faults, both caught, and ended SIGNOFF OPEN, with only the six rows of the model and the self-test logic failing, all on signoff/pending. signoff/vco.toml ended SIGNOFF PASS. Every figure equals run AK's. The commits between it and run AP change documents, the reason text of the project's own pending row ci_time, and the step bench's source of the filter's impedance.

Run AK is `bash .ci/run` on a fresh clone of main (commit b35e6e3) with a copy of shared beside it, started at 01:02 on 24 December on 8 cores, with the four step runs of run AI beside it for its first 35 minutes. It passed in 2761 s. Its sign-off of signoff/ometune.toml took 2417 s for the spec benches and 143 s for the two planted faults, both caught, and ended SIGNOFF OPEN, with only the six rows of the model and the self-test logic failing, all on signoff/pending. signoff/vco.toml ended SIGNOFF PASS. Every figure equals that of the same bench in runs R, U, V and W on this netlist. Between it and run AO the commits change documents, the project's own pending rows, and the Tcl that computes the lagged loop gain, moved into one procedure with the same arithmetic. Run AN, the same command at 02:42 on commit 70a875d, is not counted. A whole run started seconds before it had been stopped by its shell alone, and that run's sign-off process went on in the same folder, so two sign-offs ran each bench at once. The tt lock run's figures were overwritten, that run ended SIGNOFF FAIL on them, and run AO was started on a fresh clone once no process of either was left. A whole run started at 00:08 the same day was stopped after three minutes to free the cores for run AG, and the whole run of the evening before was cut off with its machine and left no record.

Run U was `bash .ci/run` on a fresh clone of main with a copy of shared beside it, started at 19:09 on 8 cores with the merged loop, the drawn core in every whole-circuit bench and the 2 ns steps. Its sign-off of signoff/ometune.toml took 1698 s for the spec benches and 124 s for the two planted faults, and ended SIGNOFF FAIL only because fc_trim and load_saturation, met on all ten samples, still stood on signoff/pending. Every other row was met or on the list, and both faults were caught. Its signoff/vco.toml run was stopped unfinished to start run V. Run V is the same command at 19:45 after the two rows left the list. It passed in 2187 s on 8 cores: signoff/ometune.toml ended SIGNOFF OPEN with every failure on signoff/pending (1597 s of spec benches, 123 s of faults), and signoff/vco.toml ended SIGNOFF PASS. That wall time is above the 30 minutes DR-10 plans (signoff/pending, ci_time). Earlier whole runs (D at 12:57, I at 13:38) were on the landed netlist before the merged loop.

## 3. Runs outside CI

| run | what | started |
|---|---|---|
| E | `signoff sim signoff/ometune.toml trim --corner tt --samples 10 -j 3`, the trim bench on mismatch samples; sample 10 was stopped unfinished to free the cores for run D | 12:43 |
| F | `signoff run signoff/vco.toml`: DRC, LVS, extraction, the vco bench at four corners and the layout fault | 12:43 |
| G | `signoff sim signoff/ometune.toml nodes` at four corners (09:50 with the schematic master, 12:43 with the extracted core), `cpfollow` at four corners, and `pll` at ff_cold, tt and ss_hot after the search's change | 09:50 to 13:30 |
| J | `signoff sim signoff/ometune.toml lock --corner ff_cold` on four copies of the tree, each taking back part of run D's changes (schematic core; landed order; landed capacitors; all three): they stopped at 29.5, 40.1, 23.4 and 96.6 us; the same at tt was stopped unfinished for run I | 13:22 |
| K | `signoff sim signoff/ometune.toml trim --corner tt --samples 10 -j 2`, the trim bench with C1 held beside vctl and the release after the preset; sample 10 timed out in its slave AC | 17:24 |
| L | `signoff sim signoff/ometune.toml lock --corner tt,ss_cold,ss_hot,ff_cold` on the merged loop with the drawn core, 2 ns steps and the limiter's Schmitt capacitors | 18:02 |
| M | `signoff sim signoff/ometune.toml pll hd3 --corner tt` on the netlist of run L | 18:14 |
| N | The transient stop (doc/failures.md item 25): the ff_cold lock deck without noise, kicked four ways, at 10, 4 and 2 ns steps and with cshunt, ideal passives, the other matrix solver, more iterations and resistors for the detector's transmission gates; a single transistor at 1e3 to 1e20 V at DC | 15:25 to 16:10 |
| O | `signoff sim benches/blocks.toml step` (make step) at the four corners, and three earlier forms of the bench at tt | 16:40 to 18:05 |
| P | `signoff sim signoff/ometune.toml startup pll` at the four corners and at ss_hot and ss_cold, with and without the planted faults' patches on a copy of the tree | 16:40 to 17:50 |
| Q | `signoff sim signoff/ometune.toml lock --corner ss_hot --at vdd=3.6` and `--corner ff_cold --at vdd=3.0` on the netlist of run L | 18:16 |
| R | `signoff sim signoff/ometune.toml lock --corner tt,ss_cold,ss_hot,ff_cold` on the netlist that CI signs off, with the mirror's 3 uA floor | 18:52 |
| S | `signoff sim signoff/ometune.toml pll --corner ff_cold,ss_hot,ss_cold` on the netlist of run R, and the same with a 1.5 uA floor | 18:45 and 18:52 |
| T | `signoff sim signoff/ometune.toml hd3 --corner tt` on the netlist of run R | 19:10 |
| U | `bash .ci/run` on a fresh clone of main with a copy of shared beside it, on the netlist of run R: signoff/ometune.toml ended SIGNOFF FAIL after 1698 s of its spec benches, only on the stale pending rows fc_trim and load_saturation, which all ten samples met (1.9926 to 2.0103 MHz, load margin at least 629.6 mV) | 19:09 |
| W | `signoff sim signoff/ometune.toml nodes --corner tt,ss_cold,ss_hot,ff_cold` with the bench holding vctl at the slave's 2 MHz point: node_match 0.350, 0.889, 0.922 and 0.372 % | 21:50 |
| X | `signoff sim signoff/ometune.toml lock --corner tt` on the netlist of run V, on this session's machine (8 cores, AMD EPYC at 2.0 GHz): the same figures as run R, 27.8 min of CPU for 80 us | 21:42 |
| Y | The tt lock deck cut to 20 us, with rusage, at 2, 4 and 10 ns maximum steps, noise draws every 200 ns, reltol = 2e-3 and trtol = 20 (doc/attempts/ci_time.md) | 22:17 to 22:45 |
| Z | `signoff sim signoff/vco.toml vco --corner tt,ff_cold` with the old and the new search of the vco bench, and `--corner ss_cold,ss_hot` with the new: vco_amp 196.9, 154.0, 187.9 and 263.1 mV | 21:52 and 22:58 |
| AA | `signoff sim signoff/ometune.toml trim --corner tt --samples 10 -j 4` with each sample started from its slave's 2 MHz point, before and after MIM on the reference buffer's Schmitt nets; stopped after sample 1 had stopped both times (doc/attempts/ci_time.md) | 22:38 and 22:44 |
| AB | `signoff sim signoff/ometune.toml hd3 noise --corner tt` with both on the slave's path at its 2 MHz point: hd3 -106.78 dBc, noise 134.71 uV | 22:45 |
| AE | `signoff sim signoff/ometune.toml pll --corner tt --schematic` on a copy of the tree with negres (xgm1) taken out of cells/vcocore.spice: the master swings 0.3 to 0.7 mV peak, the search reads no frequency, and no pll figure is printed (R-4) | 23:06 |
| AC | `signoff sim signoff/ometune.toml lock` at four more points of the range on the netlist that CI signs off (section 5) | 22:58 |
| H | `make crossings` benches: every block bench at the four corners and the three crossings below | 09:45 and 12:48 |

Runs AF to BJ and the model's and the self-test's runs were made on 24 December, on the machine of runs X to AE. Runs BK to BZ, CA, PL1 to PL15, TP1 to TP3, OP1, OP2, FS, S10 and the A3 and A4 runs were made from the evening of 24 December on later machines of the same kind (8 cores), each shut down at the end of its session; runs BQ, BR, BS and BV were cut off so and left no record.

| run | what | started |
|---|---|---|
| AF | `signoff sim signoff/ometune.toml pll --corner tt,ss_cold,ss_hot,ff_cold` on the netlist that CI signs off: lock points 1.330, 1.449, 1.727 and 1.046 V, pll_pm 59.84 to 61.75 deg, the master 116.4 mV peak at 0.8 V at ff_cold | 00:17 |
| AG | `signoff sim benches/blocks.toml mirror_dc` at the four corners for 30 sizes of the mirror's input, degeneration and floor, and `signoff sim signoff/ometune.toml pll` at the four corners on the chosen one (doc/attempts/lock_window.md) | 00:20 to 00:32 |
| AH | `signoff sim signoff/ometune.toml lock --corner tt,ss_cold,ss_hot,ff_cold` on the mirror of run AG: ss_cold and ss_hot locked, ff_cold hunted and stopped at 147.2 us, tt stopped at 44.0 us (doc/failures.md item 44) | 00:33 |
| AI | `signoff sim benches/blocks.toml step --corner tt,ss_cold,ss_hot,ff_cold -j 4` (make step) on the netlist that CI signs off with the master's schematic core in place of the extracted one, because benches/blocks.toml has no layout key, beside run AK: the loop's step overshoots 19.87 to 20.99 %, within 0.28 deg of the linear model's own step as margins; 1959 to 2134 s a corner | 01:03 |
| AJ | `make crossings`: every block bench at the four corners and the three crossings (section 4). It ran on a copy with the mirror of run AG, so its mirror benches were run again at 02:38 on the signed-off mirror; the other blocks are the signed-off ones | 00:32 |
| AK | `bash .ci/run` on a fresh clone of main with a copy of shared beside it (section 2) | 01:02 |
| AL | `signoff sim signoff/ometune.toml lock` at the four corners on two copies of the tree, with the mirror of run AG and the preset's replica matched to it: tt, ss_hot and ff_cold locked, ss_cold stopped at 53.5 us (doc/attempts/lock_window.md, attempt 2) | 01:41 |
| AM | The same with the preset's replica at 12 bias units, after a DC sweep of the replica at tt, ss_hot and ff_cold: ss_cold and ss_hot locked, ff_cold locked at 139.5 us, tt's slave AC found no operating point (doc/attempts/lock_window.md, attempt 3) | 02:06 |
| AN | `bash .ci/run`, not counted (section 2) | 02:42 |
| AO | `bash .ci/run` on a fresh clone of main (section 2) | 03:29 |
| AP | `bash .ci/run` on a fresh clone of main (section 2) | 04:08 |
| AQ | `signoff sim signoff/ometune.toml lock --corner tt` with the lock run's new end (R-11): the run ends at 80 us, at the first check whose 31 us hold is in, with the figures of run AK (t_lock 35.006 us, fc 2.0106 MHz) | 08:03 |
| AR | `signoff sim signoff/ometune.toml trim --corner tt --samples 10 -j 3` with the limiter ahead of the reference buffer (R-15): the same codes and figures as run AK on all ten samples (1.9926 to 2.0103 MHz after trim, load margin at least 629.6 mV) | 08:01 |
| AS | `bash .ci/run` on a fresh clone of main (section 2) | 08:48 |
| AT | `bash .ci/run` on a fresh clone of main (section 2) | 10:27 |
| AU | `signoff sim signoff/ometune.toml lock --corner tt` with the level shifters (0.45 um hv and 0.13 um lv gates) and the co-simulated counter read every 4 us: stopped with "timestep too small" at 34.5 us at the limiter's Schmitt net (doc/failures.md item 56) | 14:53 |
| AV | The same on three copies of the tree: 1 um gates in the level shifters (v1), reads every 8 us with 10 ns edges on the tester's pins and scan_out (v2), and both (v3). All three locked at 35.006 us and ended at 80 us with the figures of run AT; the flag read set from 61.6 us (v1) and 65.6 us (v2, v3), the v1 deck ran 1441 s. v3 is the netlist kept (doc/failures.md item 58) | 15:06 |
| AW | `signoff sim signoff/ometune.toml pll --corner tt` and `hd3 --corner tt` with run AU's level shifters, and the counter in the hd3 bench's transient: pll_pm 60.926 deg and hd3 -89.17 dBc, as in run AT | 15:01 |
| AX | `signoff sim signoff/ometune.toml trim --corner tt --samples 10 -j 3` with the level shifters of run AV v1 and the counter in every sample's transient | 15:13 |
| AY | `signoff sim signoff/ometune.toml lock --corner tt` on a worktree of commit 21466a5, without the level shifters and the counter, beside run AV, for the counter's cost: the deck ran 1418 s (the whole bench 1431 s of CPU), t_lock 35.006 us, fc 2.0106 MHz | 15:17 |
| AZ | `signoff sim signoff/ometune.toml lvlshift` at the four corners with 1 um gates: duty error 2.712 (tt), 3.647 (ss_cold), 3.392 (ss_hot) and 2.494 points (ff_cold), 18 to 26 s of CPU a corner | 15:24 |
| BA | `signoff sim signoff/ometune.toml logic` and `flow` on main: failures 0, x_outputs 0, 38.5 s of CPU; 0 routing violations, setup slack 59.82 ns, hold slack 0.12 ns, 133 s of CPU and 11 s of system time | 15:33 |
| BB | `signoff sim signoff/ometune.toml lock --corner ss_cold,ss_hot,ff_cold -j 3` on main with the level shifters and the counter read every 4 us: ss_cold stopped with "timestep too small" at 60.5 us (doc/failures.md item 58); ss_hot locked at 44.007 us and ff_cold at 80.505 us, each with count 16 and the flag set | 15:32 |
| BC | `bash .ci/run` on a fresh clone of main (commit fff8741), stopped after 15 minutes once run BB's ss_cold stop was seen | 15:55 |
| BD | sample 7's slave deck of run AX by hand: from the nodesets at 1.326011 V no operating point; without them source stepping; from the nodesets at 1.325957, 1.325961 and 1.326061 V all 16 codes with no stepping (doc/failures.md item 57) | 16:12 to 16:55 |
| BE | sample 7 of the trim bench by hand with the slave deck run again without nodesets: its codes' operating points fell back to transient ones, stopped after 27 minutes of that deck | 16:18 |
| BF | `signoff sim signoff/ometune.toml lock` on copies of the tree: A, one read every 8 us from 24 us with 10 ns edges (as run AV, v3), at ss_cold, ss_hot and ff_cold, all locked (41.506, 43.007 and 48.005 us) with count 16 and the flag set 16.1 to 33.6 us after the lock; B, reads every 4 us with 10 ns edges at the four corners, ss_cold stopped at 20.9 us, the rest stopped unfinished; C, A's reads with 2 ns edges, stopped unfinished | 16:14 to 16:30 |
| BG | `bash .ci/run` on a fresh clone of main (commit 2a08a2b), stopped after 13 minutes for the trim bench's change (doc/failures.md item 57) | 16:45 |
| BH | `bash .ci/run` on a fresh clone of main (section 2) | 16:59 |
| BI | `bash .ci/run` on a fresh clone of main, commit 832c818 (section 2) | 18:19 |
| BJ | `signoff sim signoff/ometune.toml flow` in a fresh clone of commit 832c818, run folder in its build folder: 0 violations, 59.82 ns setup and 0.12 ns hold slack, 99 s of CPU | 18:18 |
| BK | `signoff run signoff/vco.toml` on main with each node's plates drawn equal (commit 281a7b8): SIGNOFF PASS, vco_amp 153.94 to 263.04 mV, shift_pct -2.837 (tt), -2.542 (ss_cold), -2.552 (ss_hot) and -3.145 % (ff_cold) | 20:48 |
| BL | `bash .ci/run` on a fresh clone of main (commit 3511324), stopped after 67 minutes once run PL10 had shown the tt lock bench's held-point miss (doc/failures.md item 60); trim samples 7 and 9 had picked code 9 | 21:01 |
| BM | `signoff sim signoff/ometune.toml lock --corner tt,ff_cold --schematic -j 2` on a fresh clone of commit 3511324, the master's schematic core through the loop (R-12): tt locked at 38.006 us with vctl 1.2981 V and fc_mid 1.9465 MHz, ff_cold at 76.005 us with 1.0179 V and 1.9384 MHz | 21:02 |
| BN | `signoff sim benches/blocks.toml lock --corner ff_cold_wcs` on the same clone, R-14's point with the extracted core: locked at 47.505 us, vctl 1.2611 V, fc_mid 2.0065 MHz (section 6.5) | 21:02 |
| BO | `signoff run signoff/vco.toml --release` in the main tree, with the layout and cells of commit 281a7b8: SIGNOFF PASS, the figures of run BK | 21:26 |
| BQ | `signoff run signoff/ometune.toml --release` on a fresh clone of commit 755bef8 with a copy of shared beside it; cut off with its machine before it ended, and it left no record | 22:01 |
| BR | the same command on a fresh clone of commit 67327f8; cut off with its machine in its lock and trim benches, and it left no record | 22:47 |
| BS | the same command on a fresh clone of commit 1ec6ad0, after `make rtl layout`; cut off with its machine in its first benches, and it left no record | 22:52 |
| BT | `signoff run signoff/ometune.toml --release` on a fresh clone of commit 1ec6ad0 with a copy of shared beside it, after `make rtl layout`: SIGNOFF FAIL in 1905 s of spec benches, all four faults caught; the ff_cold lock run stopped at 14.5 us (doc/failures.md item 63) and trim sample 10 missed its held operating point without the 50 uV retry (item 62), and every other run gave its figures | 23:02 |
| FS | run BT's ff_cold lock deck by hand to 14.52 us with every node saved: the same stop at 14.5131 us, in a detector reset (item 63) | 23:34 |
| S10 | run BT's trim sample 10 slave deck by hand, held 50 uV lower at 1.332369 V: converged with no stepping (item 62) | 23:40 |
| BU | `signoff sim signoff/ometune.toml lock --corner C --out FOLDER`, one run a corner, on a copy of commit 1ec6ad0's tree with gear integration in the lock deck: all four corners locked (ff_cold at 49.005 us, tt 35.005, ss_cold 41.506, ss_hot 43.507 us) and met every lock-bench row (item 63) | 23:38 |
| BV | `bash .ci/run` on a fresh clone of commit 81a6b4e with a copy of shared beside it, cut off with its machine | 00:10 |
| BW | `bash .ci/run` on a fresh clone of commit 5eaa1f9 with a copy of shared beside it (section 2) | 00:21 on 25 December |
| BX | `signoff run signoff/ometune.toml --release` on a fresh clone of commit 5eaa1f9 with a copy of shared beside it, after `make rtl layout`: SIGNOFF PASS, 27 of 27 rows with run BW's figures in 2746 s of spec benches, and the four faults caught in 170 s | 01:14 on 25 December |
| BY | `bash .ci/run` on a fresh clone of commit bde8fbb with a copy of shared beside it (section 2) | 03:05 on 25 December |
| BZ | `bash .ci/run` on a fresh clone of commit 77fb82a with a copy of shared beside it, alone on the machine: passed in 2321 s on 8 cores, both configurations SIGNOFF PASS with run BW's figures, 360 tcltests | 03:46 on 25 December |
| CA | `bash .ci/run` on a fresh clone of commit 848640a with a copy of shared beside it (section 2) | 15:31 on 25 December |
| OP1, OP2 | run PL10's tt slave deck by hand at 1.32961, 1.32966 and 1.32971 V, the middle one from the transient's nodesets (all converged), and lock_post.tcl with the nodesets on a copy of run PL10's folder (fc 2.00968 MHz, doc/failures.md item 60) | 21:58 to 22:00 |
| PL1 to PL14 | the datasheet plots while `make plots` was built (doc/plots/); PL9, `make plots RUN=` run BI's folder, drew the committed trim, lock and waveform plots; PL10, `signoff sim signoff/ometune.toml lock --corner tt` on commit 281a7b8, locked at 35.006 us and found no held operating point | 20:55 to 21:40 |
| PL15 | `make layout plots RUN=` run BW's folder: the committed datasheet plots, filter_response.png among them | 01:14 on 25 December |
| TP1 to TP3 | `make trim-procedure` on mismatch sample 8 at tt, listed with their commands in doc/trim.md: TP3, on the equal plates, picked code 9 as the trim bench | 21:05 to 21:41 |
| LA1 to LA4 | `signoff sim signoff/ometune.toml lvlshift` at the four corners on the shifter's first cut (0.45 and 0.13 um gates): duty error 2.23 to 2.63 points, 21 to 23 s of CPU a corner | 14:52 |
| LB1 to LB5 | the logic bench while it was built: LB2 `signoff sim signoff/ometune.toml logic` (failures 0, x_outputs 0, 21.4 s of CPU), LB3 the same on a copy patched with tests/faults/lock_tolerance.patch (failures 2, cases slip and offset), LB4 copies of the counter built as each review finding's failing case (doc/design_review.rst, section 5), LB5 with Debian's Icarus 12 (as LB2) | 14:50 to 15:05 |
| LC1 to LC3, C-flow1 | the flow by hand while its settings were found (doc/failures.md item 53), then `signoff sim signoff/ometune.toml flow`: 0 violations, 59.82 ns setup and 0.12 ns hold slack, 503 cells on 42 % of the core, 98 s of CPU | 14:42 to 15:08 |
| MA1 to MA11 | the model's first runs on its hand-written typical parameters (tests/cases/model_tt.txt) and the block benches that set them (doc/model.md) | 08:00 to 08:20 |
| MB1 to MB6 | `signoff sim signoff/ometune.toml model` at the four corners while the model bench was built; MB4, on the bench as CI runs it, printed the figures of run AS at every corner with 39 to 66 s of CPU a corner; MB5 is the captrim_unit fault on a patched copy at tt (trim_step 1.227 LSB against 0.190), MB6 the bench with negres taken out of the master (no transistor figure, so model_fc fails as not measured) | 08:01 to 08:25 |
| MR1 to MR3 | the model bench at five corners and the long records on the model (section 6) | 08:20 to 08:47 |
| A3-B | `signoff sim benches/blocks.toml ota_gm ota_ac ota_cmfb ota_noise --corner tt,ss_cold,ss_hot,ff_cold -j 2` on a copy of the tree with the transconductor's attempt 3 in the cell and the drawn core (doc/attempts/ota_linearity.md, section 8): section 6's figures again, 25 s of CPU | 00:23 |
| A3-V1 | `signoff run signoff/vco.toml -j 2` on the core with attempt 3's devices and the landed plates: SIGNOFF PASS, vco_amp 131.17 to 245.21 mV, 792 s of CPU | 00:24 |
| A3-N0, A3-N1, A3-N2 | `signoff sim signoff/ometune.toml nodes --corner tt,ff_cold -j 2` on the landed tree, on attempt 3 with the landed plates, and on attempt 3 with the re-cut plates: node_err_pct 0.390 and 0.327, 0.426 and 0.617, 0.404 and 0.325 % | 00:32 to 00:35 |
| A3-V2 | `signoff run signoff/vco.toml -j 1` on the re-cut core: SIGNOFF PASS, vco_amp 130.55 to 245.37 mV, 709 s of CPU | 00:36 |
| A3-P | `signoff sim signoff/ometune.toml pll`, one corner a run, on the re-cut core: no bracket at tt and ff_cold (master dead at the window's top), pm 59.755 deg at ss_cold and 56.223 deg at ss_hot, 147 to 412 s of CPU a corner | 00:36 to 00:48 |
| A3-L1 to A3-L4 | `signoff sim signoff/ometune.toml lock`, one corner a run, on the re-cut core: tt, ff_cold, ss_hot and ss_cold (doc/attempts/ota_linearity.md, section 8) | 00:47 to 01:28 |
| A3-C | `signoff sim signoff/ometune.toml cmfb --corner tt,ff_cold -j 1` on the re-cut core: pm 70.56 and 67.25 deg, 37 s of CPU | 01:08 |
| A3-D | a DC sweep of the tail current from 40 to 130 uA, the attempt's cell beside the landed one with the outputs held only by the CMFB, at tt, ss_cold and ff_cold, by hand on the block benches' models (doc/failures.md item 64) | 01:27 |
| A4-B, A4-B0 | `signoff sim benches/blocks.toml ota_gm ota_ac ota_cmfb ota_noise --corner tt,ss_cold,ss_hot,ff_cold -j 3` on a copy of the tree with the transconductor's attempt 4 in the cell and the drawn core (doc/attempts/ota_linearity.md, section 9), and the same benches through a copy of benches/blocks.toml on the landed ota.spice: |dGm| at 350 mV 0.01 to 0.58 %, Gm0 within -1.92 to +0.56 % of the landed cell's, 30 and 28 s of CPU | 01:56 |
| A4-D | run A3-D's DC sweep with attempt 4's cell beside the landed cell and attempt 3's, at tt, ss_cold, ss_hot and ff_cold: attempt 4 within 0.05 mV of the landed cell, 1.207 to 1.263 V at 130 uA | 01:57 |
| A4-N | `signoff sim signoff/ometune.toml nodes --corner tt,ff_cold -j 2` on attempt 4's core with attempt 3's plates: node_err_pct 0.329 and 0.311 %, 68 s of CPU | 01:57 |
| A4-V | `signoff run signoff/vco.toml -j 1` on attempt 4's core: SIGNOFF PASS, vco_amp 129.30 to 282.78 mV, 684 s of CPU | 01:58 |
| A4-P | `signoff sim signoff/ometune.toml pll`, one corner a run: a bracket at every corner, pm 58.196 to 59.858 deg, cover_high 3.0224 MHz at ss_cold and 2.4148 MHz at ss_hot, no cover_low at ff_cold (doc/failures.md item 65), 367 to 464 s of CPU a corner | 01:58 to 02:10 |
| A4-L1 to A4-L4 | `signoff sim signoff/ometune.toml lock`, one corner a run: tt, ff_cold, ss_hot and ss_cold, every corner locked; at tt the held slave missed its operating point (item 66) | 02:06 to 02:33 |
| A4-C | `signoff sim signoff/ometune.toml cmfb --corner tt,ff_cold -j 1`: 70.70 deg at ff_cold, no value at tt (item 66), 118 s of CPU | 02:23 |
| A4-C1 | scripts/cmfb_bench.tcl by hand at tt on run A4-C's netlist, with the window's bottom at 0.8001 V: 73.62 deg, 16 s of CPU | 02:27 |
| A4-L1h | scripts/lock_post.tcl by hand on a copy of run A4-L1's folder, with the held vctl 50 uV lower and higher, and its slave deck at 1.3227416 V: fc 2.01314 MHz, bw 1.21517 MHz, att1m 15.75 dB, the held operating point equal to the transient's (item 66) | 02:33 |

## 4. Crossings

Each block's bench ran once at the four corners and at three crossings that the specification's ranges allow (run AJ, on the netlist that CI signs off): fast and hot at low supply (ff_hot_low: ff, 3.0 V, 85 C, bcs passives), and passives against transistors (ss_bcs: ss MOS with bcs rppd and MIM; ff_wcs: ff MOS with wcs rppd and MIM, both at 3.3 V and 27 C). Slow and cold is the ss_cold corner itself. The transconductor and negres run at each corner's locked tail current (0.98 x at ss_cold, 1.39 x at ss_hot, 0.68 x at ff_cold) and at the typical current at the crossings, where no lock run was made. The table below gives the main figure of each bench.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| ota Gm0 at the typical current, uA/V | 74.5 | 80.3 | 66.4 | 82.2 | 67.9 | 73.6 | 75.2 |
| ota dGm at 350 mV, locked current, % | 0.42 | 0.23 | 0.66 | 3.17 | 0.58 | 0.03 | 0.85 |
| ota DC gain, dB | 44.7 | 45.7 | 44.0 | 45.1 | 43.3 | 44.7 | 44.6 |
| ota CMFB margin, deg | 73.7 | 74.0 | 73.9 | 73.4 | 73.3 | 73.9 | 73.5 |
| ota noise excess factor | 5.20 | 5.03 | 5.18 | 5.24 | 5.38 | 5.28 | 5.14 |
| negres gm1, uA/V | 115.8 | 124.7 | 125.9 | 100.1 | 103.3 | 113.5 | 118.1 |
| bias vcm, V | 1.200 | 1.232 | 1.231 | 1.167 | 1.158 | 1.289 | 1.113 |
| bias start, us | 0.00 | 0.21 | 0.57 | 0.00 | 0.25 | 0.00 | 0.00 |
| captrim unit, fF | 71.4 | 78.5 | 78.5 | 64.3 | 64.3 | 64.3 | 78.5 |
| loop filter R, kohm | 58.9 | 64.3 | 65.5 | 52.6 | 53.6 | 53.0 | 64.8 |
| loop filter C1 + C2, pF | 160.8 | 176.8 | 176.9 | 144.7 | 144.8 | 144.8 | 176.9 |
| mirror copy error, % | 0.011 | 0.013 | 0.011 | 0.012 | 0.009 | 0.010 | 0.013 |
| mirror's 2 MHz point by DC, V | 1.356 | 1.459 | 1.485 | 1.236 | 1.287 | 1.393 | 1.316 |
| vbp_flt ripple, mV p-p | 0.16 | 0.13 | 0.14 | 0.18 | 0.19 | 0.19 | 0.13 |
| pump up current, uA | 2.65 | 2.62 | 2.60 | 2.70 | 2.63 | 2.63 | 2.66 |
| pump up/down match, worst % | 1.50 | 0.60 | 2.00 | 0.99 | 2.24 | 1.35 | 1.66 |
| limiter delay, rising, ns | 17.9 | 18.4 | 21.1 | 15.4 | 18.4 | 18.2 | 17.5 |
| reference buffer duty, % | 50.09 | 50.10 | 50.09 | 50.09 | 50.08 | 50.09 | 50.09 |

Every block works at every crossing. Three figures miss their design targets: vcm with passives against transistors (+7.4 % and -7.3 % against +-3 %, signoff/pending, vcm_crossing), the transconductor's |dGm| at 350 mV at ff_cold's locked current (3.17 % against 0.7 %, ota_linearity) and its noise excess factor (5.0 to 5.4 against 2.7, ota_noise). The pump's current is 2.6 to 2.7 uA, half the 5 to 10 uA of the first plan, since R-1 halved it, and its up and down currents match within 2.24 %, inside 5 %. The mirror's 2 MHz point by DC is the mirror bench's own estimate; the loop's own lock points come from the pll bench. The earlier run H, on the netlist before the pump was halved, gave the same transconductor, negres, bias and captrim figures.

## 5. Transient range

The whole-circuit lock run was made at the four corners on the netlist that CI signs off (run R), and on the netlist before the mirror's 3 uA floor at the four corners (run L) and at two more points of the specification's range (run Q). The table below gives each point with its lock and held-lock figures.

| point | process | vdd, V | temp, C | run ends, us | t_lock, us | vctl, V | fc_mid, MHz | run |
|---|---|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | 80 | 35.0 | 1.330 | 2.0106 | R |
| ss_cold | ss | 3.0 | -20 | 75 | 41.0 | 1.449 | 2.0098 | R |
| ss_hot | ss | 3.0 | 85 | 85 | 45.0 | 1.727 | 2.0143 | R |
| ff_cold | ff | 3.6 | -20 | 95 | 58.0 | 1.046 | 2.0105 | R |
| ff_cold, limiter ahead of the reference buffer | ff | 3.6 | -20 | 125 | 90.0 | 1.046 | 2.0105 | AS |
| tt, 1 uA floor | tt | 3.3 | 27 | 70 | 34.0 | 1.423 | 2.0106 | L |
| ss_cold, 1 uA floor | ss | 3.0 | -20 | 75 | 26.0 | 1.519 | 2.0096 | L |
| ss_hot, 1 uA floor | ss | 3.0 | 85 | 95 | 44.0 | 1.801 | 2.0144 | L |
| ff_cold, 1 uA floor | ff | 3.6 | -20 | 180 | no lock | 1.198 (mean, hunting) | not measured | L |
| ss, high supply, 1 uA floor | ss | 3.6 | 85 | 85 | 36.0 | 1.787 | 2.0145 | Q |
| ff, low supply, 1 uA floor | ff | 3.0 | -20 | 75 | 40.0 | 1.185 | 2.0100 | Q |
| ss, high supply | ss | 3.6 | 85 | 75 | 40.5 | 1.693 | 2.0146 | AC |
| ff, low supply | ff | 3.0 | -20 | 90 | 52.0 | 1.090 | 2.0102 | AC |
| tt, hot | tt | 3.3 | 85 | 80 | 33.5 | 1.461 | 2.0129 | AC |
| tt, cold | tt | 3.3 | -20 | 90 | 53.5 | 1.246 | 2.0097 | AC |
| ss_cold, mirror of run AG | ss | 3.0 | -20 | 70 | 37.5 | 1.534 | 2.0094 | AH |
| ss_hot, mirror of run AG | ss | 3.0 | 85 | 105 | 63.5 | 1.877 | 2.0145 | AH |
| tt, mirror of run AG | tt | 3.3 | 27 | stopped at 44.0 | not measured | not measured | not measured | AH |
| ff_cold, mirror of run AG | ff | 3.6 | -20 | stopped at 147.2 | no lock | 1.04 to 1.33 (hunting) | not measured | AH |

Every run on the signed-off netlist completed without a stop. The mirror of run AG, which moved the lock points 0.3 V inside the window, was taken back after run AH (doc/attempts/lock_window.md). Run AC is `signoff sim signoff/ometune.toml lock` on four copies of the tree at 22:58, with `--corner ss_hot --at vdd=3.6`, `--corner ff_cold --at vdd=3.0`, `--corner tt --at temp=85` and `--corner tt --at temp=-20`, on the netlist that CI signs off. Its four points met every lock row: vco_amp 153.9 to 263.5 mV, tone gain +0.364 to +0.426 dB and the master above 100 mV 6.0 to 7.1 us after power-up. A trim sample whose start point moved did stop twice (run AA, doc/failures.md item 42), so the range stays open in signoff/pending (transient_range). Before the Schmitt capacitors (doc/failures.md item 25), the same four corners with 2 ns steps stopped once, at ss_cold at 35.5 us.

## 6. Long records on the model

The records below run the real-number model (doc/model.md) for times and sweeps that CI cannot afford. Every figure in this section comes from the model, never from transistors, except where a row names a transistor run. `make model-records` first runs the model bench at tt, ss_cold, ss_hot and ff_cold (`signoff sim signoff/ometune.toml model`) and at ff_cold_wcs (`signoff sim benches/blocks.toml model`), and then runs each record of scripts/model_records.tcl on the model_params.txt that the bench left in its run folder. No record reads a hand-set parameter. The acquisition record replaces one parameter at a time, on purpose, for its sweeps.

Run MR3 is `make model-records MODEL_RUNS=/work/runs/C-MR3 TRIM_RUN=/work/runs/L-trim/out` on commit f4859b4, whose model bench is that of commit 94ca967. Its benches started at 08:24 on 24 December and took 243 s of CPU for the five corners. Its records started at 08:44, took 213 s of user and 40 s of system CPU (of which the trim record 131 s and 38 s), and the make ended with exit status 0. Runs MR1 (08:20, tt and ff_cold_wcs) and MR2 (08:21, ss_cold, ff_cold and ss_hot) were the same bench runs one corner at a time, with 49 to 66 s of CPU a corner, and printed the same figures. The parameter files and the bench's own figures are listed below.

| corner | configuration | parameter file, under /work/runs/C-MR3 | master at 2 MHz, transistors, V | model locked vctl, V | model fc, MHz | fc_err, % |
|---|---|---|---|---|---|---|
| tt | signoff/ometune.toml | bench_tt/spec/model/tt/model_params.txt | 1.3304 | 1.3246 | 1.9983 | 0.637 |
| ss_cold | signoff/ometune.toml | bench_ss_cold/spec/model/ss_cold/model_params.txt | 1.4489 | 1.4397 | 1.9862 | 1.194 |
| ss_hot | signoff/ometune.toml | bench_ss_hot/spec/model/ss_hot/model_params.txt | 1.7270 | 1.7101 | 1.9869 | 1.386 |
| ff_cold | signoff/ometune.toml | bench_ff_cold/spec/model/ff_cold/model_params.txt | 1.0462 | 1.0463 | 2.0135 | 0.132 |
| ff_cold_wcs | benches/blocks.toml | bench_ff_cold_wcs/spec/model/ff_cold_wcs/model_params.txt | 1.2365 | 1.2290 | 1.9328 | 1.095 |

The ff_cold_wcs corner (ff MOS, 3.6 V, -20 C, wcs rppd, MIM and HBT) is R-14's point. benches/blocks.toml has no layout key, so its bench reads the master's core as a schematic. Its transistors therefore lock the slave 2.3 % low (1.9542 MHz), the shift of R-12, while the other four corners read the extracted core.

### 6.1 Lock from power-up

Each corner was started from supply ramps of 5 us and 100 us, with the reference from 5 us. The lock time is counted from the start of the ramp, by the lock bench's edge rule. A slip is a step in the count of reference edges less feedback edges, read halfway between reference edges from the master's first edge on.

| corner | ramp, us | t_lock, us | vctl, V | fc, MHz | bw, MHz | vco_amp, mV | slips | last slip, us |
|---|---|---|---|---|---|---|---|---|
| tt | 5 | 34.0 | 1.3246 | 1.99826 | 1.21662 | 197.0 | 2 | 20.3 |
| tt | 100 | 119.5 | 1.3246 | 1.99826 | 1.21662 | 197.0 | 2 | 105.8 |
| ss_cold | 5 | 37.0 | 1.4397 | 1.98620 | 1.21590 | 187.3 | 1 | 7.8 |
| ss_cold | 100 | 122.5 | 1.4397 | 1.98621 | 1.21590 | 187.3 | 1 | 93.3 |
| ss_hot | 5 | 35.0 | 1.7101 | 1.98693 | 1.20506 | 260.9 | 1 | 17.3 |
| ss_hot | 100 | 120.5 | 1.7101 | 1.98693 | 1.20506 | 260.9 | 1 | 102.8 |
| ff_cold | 5 | 50.0 | 1.0463 | 2.01350 | 1.23008 | 156.3 | 15 | 38.3 |
| ff_cold | 100 | 132.5 | 1.0463 | 2.01350 | 1.23008 | 156.3 | 14 | 121.8 |

On the model, every corner locks within 150 us with both ramps. The 100 us record shifts the 5 us one, so it does not show the preset releasing C1 at low supply. On the transistors, a 100 us ramp fails t_lock at ss_cold and ss_hot when counted from the ramp's start. On the model the 100 us ramp moves the bias, and with it the whole acquisition, by 0.9 of the extra 95 us, so the lock comes 82.5 to 85.5 us later and holds 17.5 us of margin at ff_cold.

### 6.2 Reference late and lost

The late reference starts at 55 us, 50 us after its usual start. The lost reference is held low for 20 us from the first reference cycle after the lock's 30 us hold, so from 64.5 us at tt. Relock is judged by the same edge rule on the edges after the gap alone.

| corner | late: vctl when the reference arrives, V | late: t_lock, us | late: after the reference, us | lost: vctl before, V | lost: lowest vctl in the gap, V | lost: master's furthest, MHz | lost: relock after the gap, us | slips after the gap |
|---|---|---|---|---|---|---|---|---|
| tt | 0.595 | 120.0 | 65.0 | 1.3246 | 0.856 | 1.119 | 41.5 | 7 |
| ss_cold | 0.798 | 142.5 | 87.5 | 1.4397 | 1.089 | 1.293 | 45.0 | 5 |
| ss_hot | 0.735 | 150.5 | 95.5 | 1.7100 | 1.265 | 1.369 | 46.5 | 5 |
| ff_cold | 0.371 | 107.5 | 52.5 | 1.0463 | 0.522 | 1.176 | 41.0 | 11 |

The loop relocks every time, at the same vctl and fc as before. While the reference is missing, every master edge sets the detector's down output and nothing resets it, so the pump pulls vctl down for the whole gap: 0.35 to 0.52 V in 20 us, and the master falls to 1.1 to 1.4 MHz. At ff_cold vctl leaves the window (0.522 V against 0.8 V). A late reference finds vctl already pulled down by the master alone, to 0.37 to 0.80 V, and the lock then takes 52.5 to 95.5 us after the reference arrives, so at ss_hot it ends 150.5 us after power-up.

### 6.3 Trim codes

The slave was evaluated at every trim code at tt, at the vctl of the model's own lock from power-up (1.3246 V, lock at 34.0 us). The gains at the edge-balance tones are those that the trim picker reads.

| code | fc, MHz | step, % | bw, MHz | att1m, dB | 1.488 MHz, dB | 2.688 MHz, dB |
|---|---|---|---|---|---|---|
| 0 | 2.21813 | | 1.35049 | 18.18 | -5.705 | -0.262 |
| 1 | 2.18804 | -1.357 | 1.33217 | 17.82 | -5.245 | -0.452 |
| 2 | 2.15876 | -1.339 | 1.31434 | 17.47 | -4.796 | -0.669 |
| 3 | 2.13024 | -1.321 | 1.29698 | 17.12 | -4.360 | -0.913 |
| 4 | 2.10247 | -1.304 | 1.28006 | 16.77 | -3.936 | -1.181 |
| 5 | 2.07541 | -1.287 | 1.26359 | 16.42 | -3.528 | -1.471 |
| 6 | 2.04904 | -1.271 | 1.24754 | 16.07 | -3.136 | -1.782 |
| 7 | 2.02334 | -1.254 | 1.23189 | 15.73 | -2.763 | -2.111 |
| 8 | 1.99826 | -1.240 | 1.21662 | 15.38 | -2.410 | -2.455 |
| 9 | 1.97381 | -1.224 | 1.20173 | 15.04 | -2.078 | -2.811 |
| 10 | 1.94994 | -1.209 | 1.18720 | 14.69 | -1.769 | -3.178 |
| 11 | 1.92665 | -1.194 | 1.17302 | 14.35 | -1.484 | -3.551 |
| 12 | 1.90390 | -1.181 | 1.15917 | 14.00 | -1.222 | -3.930 |
| 13 | 1.88169 | -1.167 | 1.14565 | 13.66 | -0.984 | -4.312 |
| 14 | 1.85998 | -1.153 | 1.13243 | 13.31 | -0.771 | -4.696 |
| 15 | 1.83878 | -1.140 | 1.11952 | 12.97 | -0.581 | -5.080 |

The code range spans 1.8388 to 2.2181 MHz, -8.0 to +11.0 % of code 8, in steps of 1.14 to 1.36 %. The edge-balance picker chooses code 8, which is also the code nearest 2 MHz.

### 6.4 Trim over mismatch draws

The spread of the draws is that of fc_mid on the ten tt samples of the transistors' trim run L-trim (`signoff sim signoff/ometune.toml trim --corner tt --samples 10 -j 3`, started at 08:00), 1.99523 to 2.03521 MHz, with a sample spread of 0.644 % of their mean. Each of 200 draws (seed 1) scales the slave's node capacitance against the master's, so its centre before trim moves by the drawn error. The transistors' mean offset (+0.7 %) is not drawn, since the model's own slave sits at 1.99826 MHz at code 8. The code of each draw is chosen by trim::pick on the model's gains at 1.488 and 2.688 MHz at all 16 codes, with the slave's peak at code 8 as the level reference, at the locked vctl of section 6.3.

Every one of the 200 draws had a pick, and every pick was also the code nearest 2 MHz. After trim, all 200 centres lie within the specification's 1.5 % (1.97 to 2.03 MHz), from 1.98754 to 2.01226 MHz. The five draws furthest from 2 MHz are listed below.

| draw | drawn error, % | fc before trim, MHz | code | fc after trim, MHz |
|---|---|---|---|---|
| 11 | -0.536 | 1.98754 | 8 | 1.98754 |
| 135 | -0.547 | 1.98732 | 7 | 2.01226 |
| 69 | -0.520 | 1.98786 | 8 | 1.98786 |
| 176 | -0.519 | 1.98788 | 8 | 1.98788 |
| 43 | -0.516 | 1.98795 | 8 | 1.98795 |

The worst draws sit near the decision point between codes 7 and 8, half a step (0.62 %) from 2 MHz, so the worst error after trim is the quantisation alone.

### 6.5 Acquisition at R-14's point

R-14 reports that the transistors at ff_cold_wcs slip cycles for 100 us and lock at 138 us. The model, on the ff_cold_wcs parameters, does not: it slips 3 cycles, the last at 20.3 us, and locks at 41.0 us. The table below sweeps the pump current (up and down together), the zero resistor, C2 and the master's mirror lag one at a time about the bench's values (2.163 uA, 64.3 kohm, 5.54 pF, 19.8 ns).

| parameter | factor | value | t_lock, us | slips | last slip, us |
|---|---|---|---|---|---|
| design | 1 | as read | 41.0 | 3 | 20.3 |
| pump | 0.5 | 1.081 uA | 78.5 | 5 | 39.8 |
| pump | 0.75 | 1.622 uA | 40.0 | 3 | 24.8 |
| pump | 1.5 | 3.244 uA | 41.5 | 3 | 14.3 |
| pump | 2 | 4.326 uA | 40.0 | 1 | 6.3 |
| zero resistor | 0.5 | 32.1 kohm | 69.5 | 3 | 26.3 |
| zero resistor | 0.75 | 48.2 kohm | 49.0 | 3 | 21.8 |
| zero resistor | 1.5 | 96.4 kohm | 60.0 | 2 | 15.3 |
| zero resistor | 2 | 128.6 kohm | 75.0 | 2 | 11.3 |
| C2 | 0.5 | 2.77 pF | 40.5 | 2 | 19.8 |
| C2 | 0.75 | 4.15 pF | 40.5 | 3 | 20.3 |
| C2 | 1.5 | 8.31 pF | 39.0 | 2 | 19.3 |
| C2 | 2 | 11.08 pF | 39.5 | 2 | 20.3 |
| mirror lag | 0.5 | 9.9 ns (16.1 MHz) | 41.0 | 3 | 20.3 |
| mirror lag | 2 | 39.5 ns (4.03 MHz) | 41.0 | 3 | 20.3 |
| mirror lag | 5 | 98.8 ns (1.61 MHz) | 41.0 | 3 | 20.8 |
| mirror lag | 10 | 197.7 ns (0.81 MHz) | 41.0 | 3 | 20.8 |

Every run locks at vctl 1.2290 V with fc 1.9327 to 1.9329 MHz. The same sweep on the ff_cold parameters, the judged corner, is given below for comparison. There the model slips 15 cycles and locks at 50.0 us, against 58.0 us on transistors (run R).

| parameter | factor | value | t_lock, us | slips | last slip, us |
|---|---|---|---|---|---|
| design | 1 | as read | 50.0 | 15 | 38.3 |
| pump | 0.5 | 1.414 uA | 102.0 | 32 | 73.3 |
| pump | 0.75 | 2.121 uA | 70.5 | 19 | 47.8 |
| pump | 1.5 | 4.241 uA | 39.5 | 8 | 23.8 |
| pump | 2 | 5.655 uA | 36.0 | 5 | 17.8 |
| zero resistor | 0.5 | 26.3 kohm | 75.5 | 18 | 42.8 |
| zero resistor | 0.75 | 39.5 kohm | 57.0 | 14 | 36.8 |
| zero resistor | 1.5 | 78.9 kohm | 61.5 | 10 | 32.8 |
| zero resistor | 2 | 105.2 kohm | 73.0 | 9 | 30.3 |
| C2 | 0.5 | 2.27 pF | 46.5 | 13 | 35.8 |
| C2 | 0.75 | 3.40 pF | 46.5 | 13 | 35.8 |
| C2 | 1.5 | 6.80 pF | 47.0 | 13 | 36.3 |
| C2 | 2 | 9.07 pF | 47.0 | 14 | 36.8 |
| mirror lag | 0.5 | 11.7 ns (13.6 MHz) | 46.5 | 13 | 35.8 |
| mirror lag | 2 | 46.8 ns (3.40 MHz) | 50.0 | 15 | 38.3 |
| mirror lag | 5 | 117.0 ns (1.36 MHz) | 47.0 | 14 | 36.3 |
| mirror lag | 10 | 234.1 ns (0.68 MHz) | 46.5 | 13 | 36.3 |

In the model the acquisition is a pull-in from the preset. The master starts above 2 MHz and the loop slips until vctl has come down from the preset to the lock point. A larger pump shortens it, the zero resistor has its best value near the design, and C2 and the mirror's lag up to ten times the design's hardly move it. The model's pump at ff_cold_wcs (2.163 uA) is 24 % below its pump at ff_cold (2.827 uA), so its Icp R Kvco is 0.305 MHz against 0.377 MHz at ff_cold (Kvco 2.194 and 2.537 MHz/V from the bench's block figures), and ff_cold_wcs is not the model's worst point. Its preset leaves z at 1.366 V, 137 mV above its lock point, while R-14 gives 15 mV on transistors.

The model therefore cannot choose R-14's repair. The slip mechanism that R-14 describes is missing from it, or the point that the review measured differs from the present netlist. The ff_cold_wcs bench also reads a schematic core. Run BN then ran the transistors' lock at this point on the present netlist with the extracted core (`signoff sim benches/blocks.toml lock --corner ff_cold_wcs`, once benches/blocks.toml had the layout key). It locked at 47.505 us with vctl 1.2611 V, fc_mid 2.0065 MHz, bw 1.2184 MHz and 181.0 mV of amplitude, and its counter flag set 10.1 us later with count 16. From 20 to 50 us the reference led the master by one edge, and no further cycle slipped. The present netlist therefore does not show the review's slip at this point, and it locks with the margin of the judged corners (35.0 to 48.0 us in run BH).

### 6.6 Not run, and what failed

| item | status |
|---|---|
| model bench at five corners (MR1, MR2, MR3) | ran, every run printed its figures and wrote its parameters |
| records at every corner, both ramps, late and lost reference | ran, every corner locked and relocked |
| trim codes and trim over 200 draws at tt | ran, 100 % within 1.97 to 2.03 MHz |
| acquisition at ff_cold_wcs | ran, the model does not slip as the transistors did in R-14 (section 6.5) |
| ff_cold_wcs with the extracted core | not run: benches/blocks.toml holds no layout key |
| transistors' lock at ff_cold_wcs on the present netlist | not run |
| the records at the crossings and at the other corners' trim | not run: the trim draws are sized from the tt mismatch run alone |
