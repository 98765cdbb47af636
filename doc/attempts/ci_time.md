# CI time

The sign-off run is bound by the whole-circuit transients: the lock bench at four corners and the trim bench's ten mismatch samples, with the hd3 bench, hold about three quarters of its cost. On the machine of runs X to AE (8 cores, AMD EPYC at 2.0 GHz) the tt lock run took 27.8 min of CPU for its 80 us (20.8 s per simulated microsecond, run X), against 12 to 16 min on the machine of runs L to V, and with all eight cores busy it slows to about 30 s per microsecond. A profile of 20 us of the same deck shows where the time goes. The step is held at 2 ns by R-10's limit for most of each reference period and falls below it at every reference edge, each point takes three Newton iterations, and 76 % of the time is the model evaluation of about 400 PSP MOS and 120 r3_cmc resistors. The lock runs alone cannot end before t_lock plus the 30 us hold of DR-4, about 300 us over the four corners, which is about 110 core-minutes on this machine. The 160 core-minutes of DR-10 and R-8 are therefore out of reach here with the present loop's lock times, whatever the other benches do. Three attempts were made at the cost.

## 1. Simulator settings

The deck of the tt lock run, cut to 20 us, ran with each setting alone (run Y). Iterations are the fair measure, since the machine was shared.

| setting | timepoints | iterations | analysis time, s |
|---|---|---|---|
| as signed off: trap, 2 ns maximum step | 15651 | 47020 | 436 |
| 4 ns maximum step | 10380 | 37533 | 343 |
| 10 ns maximum step | 8298 | 36623 | 352 |
| noise draws every 200 ns instead of 50 ns | 14961 | 46267 | 360 |
| reltol = 2e-3 | 13534 | 41906 | 333 |
| trtol = 20 | 12986 | 42364 | 342 |

No setting removes more than a fifth of the iterations. Without the 2 ns limit the step still averages 2.4 ns, which is what the 2 MHz master, the tone and the slave need at reltol = 1e-3, and R-10 showed that 4 and 10 ns steps stop the run. None was kept.

## 2. Trim samples started from the slave's own 2 MHz point

Each trim sample searched its master's 2 MHz point on a deck of bias, mirror, slave, master and limiter, three to five runs of 9 us that cost nearly as much as the whole circuit. The attempt took the starting point from the sample's slave instead, by a secant over three AC runs of its own path (22 s), with the slave's slope standing for Kvco in the held master's correction. A sample then took 645 to 685 s with eight runs sharing the machine, of which 600 s were the 20 us whole-circuit run (run AA). Samples 2 to 4 locked within 0.3 us of the release and gave codes 8 and fc_mhz from 1.9951 to 2.0054 MHz. Sample 1's whole-circuit run stopped with "timestep too small" at 5.8 us at the reference buffer's Schmitt node, and, with MIM on that buffer's Schmitt nets as in the limiter, at 18.8 us at vctl. These are R-10's stops, moved by the new starting point. fc_trim is a met row and must hold on every sample, so the attempt was taken back with the buffer's MIM.

## 3. Shorter benches elsewhere

- The vco bench (signoff/vco.toml) searched from five window points over 32 us runs. It now starts from two points, one of them the fixed point of the shift, and reads 16 cycles from 12 us, which agree within 0.1 % with 24 cycles from 20 us (run Z). It takes three to five runs of 20 us a corner. Kept.
- The nodes and noise benches take their held vctl from the slave's AC, a few seconds a corner, in place of the master's search. Kept.
- The lock run was ended once the sampled skew had stayed under 10 ns for 33 us, in place of C1's 35 us settling window, which saves 5 to 15 us a corner. It changes the run's breakpoints, and with them the trajectory that R-10's stops depend on, so it was taken back with attempt 2 rather than signed off untried at four corners.
- The hd3 bench on the slave's path alone read -106.8 dBc against -89.1 dBc for the whole circuit (doc/failures.md item 41). Taken back, since the whole circuit's figure is the one a user sees.

## Best figure

Run AO, the sign-off run after these changes, took 1869 s of wall time on 8 cores on 24 December with the machine to itself, and the wall times of its runs add up to about 176 core-minutes (doc/runs.md, sections 1 and 2). The lock bench's four runs took 56 of them and the trim bench's ten samples 66. Run AK, on the same commit's netlist with four other runs sharing the machine, read about 293.
