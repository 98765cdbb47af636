# Lock window

R-1 asks that each corner's lock point lie at least 0.3 V inside the window from 0.8 V to vdd - 0.8 V. On the signed-off mirror the pll bench puts it at 1.046 V at ff_cold (3.6 V, -20 C), 0.246 V above the bottom, and at 1.727 V at ss_hot (3.0 V, 85 C), 0.473 V below the top (run AF). The two ends leave 0.119 V between them, so the goal can be met at both only if the mirror's transfer moves by about 60 mV at ff_cold and by no more than 170 mV at ss_hot. The master's current at 0.8 V must not fall at ff_cold, where it swings 116.4 mV against the frequency search's 100 mV (doc/failures.md item 34). Three attempts were made.

## 1. Narrower input, less degeneration, higher floor

The mirror bench's transfer at the four corners, read at each corner's locked current, predicts the pll bench's lock points within 3 mV. A sweep of the input's width, its degeneration and the floor on that bench gave a mirror with a 1.3 um input, 5 kohm of degeneration and a 3.5 uA floor. The pll bench then gave lock points of 1.111 V at ff_cold and 1.877 V at ss_hot, 0.311 and 0.323 V inside the window, 117.1 mV at 0.8 V at ff_cold, Kvco 2.17 MHz/V there against 2.48, pll_pm at least 58.7 deg and cover_high 2.396 MHz (run AG).

| corner | lock point, V | t_lock, us | vco_amp, mV | fc_mid, MHz |
|---|---|---|---|---|
| ss_cold | 1.534 | 37.5 | 187.8 | 2.0094 |
| ss_hot | 1.877 | 63.5 | 263.3 | 2.0145 |
| tt | stopped at 44.0 us at the bias's n1 | | | |
| ff_cold | hunted for 147 us, then stopped with "timestep too small" at 147.2 us at vctl, no lock | | | |

The lock bench at the four corners (run AH) gave the table above. At ff_cold vctl swung between 1.04 and 1.33 V with 150 to 240 ns of skew for the whole run. At 40 to 50 us the skew stayed between -143 and +7 ns and the loop then slipped out again (doc/failures.md item 44). The tt stop is R-10's (doc/attempts/transient_range.md). The mirror was taken back.

## 2. The preset's replica matched to the new input

Attempt 1 left the loop filter's power-up preset as it was, a tenfold replica of the old input device and resistor, so it started C1 where the old mirror's input, not the new one's, carries 1.6 bias units. In attempt 2 the replica follows the new input (13 um, 500 ohm). The lock bench at the four corners (run AL) gave:

| corner | lock point, V | t_lock, us | vco_amp, mV | fc_mid, MHz |
|---|---|---|---|---|
| tt | 1.435 | 34.5 | 196.7 | 2.0105 |
| ss_cold | stopped at 53.5 us at ibp | | | |
| ss_hot | 1.877 | 41.5 | 263.3 | 2.0145 |
| ff_cold | 1.112 | 101.0 | 154.1 | 2.0103 |

ff_cold now locks, but 101 us after power-up against 58 us before. Its preset starts vctl near 1.5 V, 0.4 V above the lock point, as before, and the loop slips cycles down to about 1.15 V by 40 us and hunts between 1.06 and 1.30 V until 90 us. The ss_cold stop is R-10's. The mirror was not kept.

## 3. A lower preset

In attempts 1 and 2 the preset put vctl about 0.4 V above ff_cold's lock point and the loop slipped cycles down from there. A DC sweep of the replica at each corner gave 1.561 V at ff_cold, 1.668 V at tt and 1.827 V at ss_hot with 16 bias units, and 1.428, 1.518 and 1.649 V with 12. No number of units tracks the lock points, because the master's current for 2 MHz, counted in bias units, differs by corner. Attempt 3 took attempt 2 with a 12-unit preset, 0.32 V above ff_cold's lock point and 0.23 V below ss_hot's (run AM):

| corner | lock point, V | t_lock, us | vco_amp, mV | fc_mid, MHz |
|---|---|---|---|---|
| tt | locked; the slave's AC at the held point found no operating point (at the bias's s2) | | | |
| ss_cold | 1.534 | 36.5 | 187.9 | 2.0095 |
| ss_hot | 1.877 | 75.0 | 263.3 | 2.0143 |
| ff_cold | 1.112 | 139.5 | 154.0 | 2.0102 |

ff_cold locked later still, 139.5 us after power-up, beyond the goal of 112 us and near the 150 us limit, and ss_hot, now starting below its lock point, took 75 us. The mirror and preset were not kept.

## Best figure

The signed-off mirror: 0.246 V at ff_cold and 0.473 V at ss_hot (run AF), with t_lock 58.0 us at ff_cold (run AK). Each attempt put the lock points 0.3 V inside the window, but with ff_cold's lock point 65 mV higher its acquisition hunted for 40 to 140 us, whatever the preset's start, and each new trajectory met one of R-10's stops at another corner. The window's goal therefore waits on an acquisition at ff_cold with a known margin (R-1), which the loop does not have.
