# Transconductor linearity

The landed transconductor's Gm changes by 3.2 % at 350 mV peak at ff_cold's locked current (tune = 0.68) and by 0.66 % at ss_hot's (tune = 1.39), against the first-cut target of 0.7 %. The Gm curve depends mainly on the tail current against Gm. At every corner the cell expands at low current and compresses at high current, and ff_cold locks at the lowest current, where a 350 mV peak input moves each half's current by 61 %. The family of curves spans about 3.8 % between ff_cold's and ss_hot's locked currents, and re-sizing the pair and its degeneration only moves the whole family up or down. The headroom is not the limit here: at ss_cold the pair, tail and load keep 0.59, 0.60 and 0.44 V of margin with 0.2 V of single-ended swing. For noise the cell's contributions are pair 0.88, triode degeneration 1.19, tails 1.53 and loads 1.60 at tt (the noise record, section 1). Three attempts were made in the cell, each aimed at both this target and the noise target. Attempt 3, which puts a fixed rppd share of the degeneration across the sources, meets this target at every corner and crossing (at most 0.61 %) but misses the noise target. Its trial in the drawn core and the whole circuit failed at the tuning window's top (section 8), and attempt 4, its pair over the landed loads, failed cover_low at the window's bottom at ff_cold (section 9), so neither was landed.

## 1. Gm curve of the landed cell

The table below gives the landed cell's signed change of Gm at 350 mV peak against its value at 1 mV, from the ota_gm bench's describing-function sweep, at five tail currents given as a fraction of the typical 55 uA. The locked currents are 0.98 at ss_cold, 1.00 at tt, 1.39 at ss_hot and 0.68 at ff_cold.

| tail current | 0.6 | 0.8 | 1.0 | 1.2 | 1.4 |
|---|---|---|---|---|---|
| ff_cold, % | +3.90 | +2.26 | +1.14 | +0.39 | -0.13 |
| ss_cold, % | +2.36 | +1.04 | +0.16 | -0.42 | -0.80 |
| tt, % | +2.68 | +1.30 | +0.42 | -0.14 | -0.50 |
| ss_hot, % | +1.67 | +0.58 | -0.06 | -0.44 | -0.67 |

## 2. Why the target is missed

A split-tail pair with degeneration between its sources drives (i(outp) - i(outn))/2 = Gm v/2 through the degeneration, so a 350 mV peak moves each half's current by m = 0.175 V Gm/I against its tail current I. The lock fixes each corner's Gm (65.4 uA/V at ff_cold with its bcs capacitors), and fast, cold devices reach it at 0.68 of the typical current, so m = 0.61 there, against 0.47 at tt and 0.37 at ss_hot. At ff_cold the change grows five-fold from 200 mV (+0.64 %) to 350 mV (+3.17 %), faster than the square of the amplitude, which is the cell's behaviour near the end of its range and not a wrong beta ratio alone. At high current the curve settles toward a compression of -0.5 to -0.8 % that the ratio sets.

The beta ratio, the pair's inversion level and the lengths shift the whole family. Lowering the ratio pulls ff_cold down but pushes ss_cold and ss_hot below -0.9 %, and the best balance found in the landed topology is attempt 1's 1.06 %. The remedies are a lower m at ff_cold (more tail current against Gm, which the noise target and the supply current forbid), or a degeneration whose share changes with current so that it compresses where the triode cell expands.

## 3. How the figures were made

Every attempt is a changed copy of cells/ota.spice, run through a copy of benches/blocks.toml whose schematic path is the variable cells (the noise record, section 3, gives the command that makes it). The figures at the four corners and three crossings, at each corner's recorded tune, come from:

    signoff sim build/try/blocks.toml ota_noise ota_gm ota_ac ota_cmfb -D cells=build/attempts/aN_cells \
        -j 2 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot_low,ss_bcs,ff_wcs --out build/attempts/out_aN

The loop locks Gm and not current, so an attempt would lock where its Gm equals the landed cell's at the corner's recorded tune (74.46, 79.40, 79.78 and 65.40 uA/V at tt, ss_cold, ss_hot and ff_cold). That current was found by a DC sweep of the bias current outside the benches, and ota_gm was run again there, one corner a run:

    signoff sim build/try/blocks.toml ota_gm -D cells=build/attempts/aN_cells --corner CORNER --at tune=T \
        --out build/attempts/out_aN_t_CORNER

The crossings have no lock run and stay at the typical current. The sizes of each attempt came from a Nelder-Mead search over the pair's finger width and length and the degeneration's width and length (and the rppd's length in attempt 3), with the worst |dGm| at 350 mV over the four corners at their own locked currents as the cost and a penalty on Gm0 more than 2 % from 74.5 uA/V.

## 4. Attempt 1: pair and degeneration re-sized, loads degenerated

The topology and the current were kept. The pair was lengthened a little and its fingers narrowed for the flattest curve over the four locked currents. The load units were made 20u/2u with 180u of rppd (46 k, 0.64 V) for noise. The table below lists every change against cells/ota.spice. XD and XRd follow the load unit through the same parameters.

| item | landed | attempt 1 |
|---|---|---|
| wpair per finger (4 fingers) | 3.75u | 3.51u |
| XM1p, XM1n length | 0.7u | 0.75u |
| wdeg | 3u | 3.0u |
| XM2p, XM2n length | 1.1u | 1.12u |
| wload | 8u | 20u |
| XLp1 to XLn2 and XD length | 4u | 2u |
| lload | 70u | 180u |

The table below gives its |dGm| at the recorded tune, then at its own locked current, with the landed cell's 350 mV figure for comparison.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| landed, 350 mV, % | 0.42 | 0.23 | 0.66 | 3.17 | 0.58 | 0.03 | 0.85 |
| 200 mV at the recorded tune, % | 0.40 | 0.58 | 0.37 | 0.10 | 0.24 | 0.46 | 0.33 |
| 350 mV at the recorded tune, % | 0.67 | 0.94 | 1.06 | 0.89 | 0.41 | 0.92 | 0.40 |
| own locked current (tune) | 0.977 | 0.961 | 1.374 | 0.655 | | | |
| 200 mV at its own lock, % | 0.39 | 0.57 | 0.37 | 0.05 | | | |
| 350 mV at its own lock, % | 0.62 | 0.90 | 1.06 | 1.02 | | | |
| Gm0 at the typical current, uA/V | 75.4 | 81.2 | 67.0 | 83.6 | 68.9 | 74.3 | 76.4 |

DC gain (43.1 to 45.0 dB), excess phase (at most 0.034 deg), CMFB margin (67.2 to 68.7 deg) and supply current (below the landed cell's at each of the four corners) hold, and at ss_cold the load keeps 0.17 V of margin with 0.2 V of swing. The attempt was not kept. ff_cold's expansion was traded for compression at ss_cold, ss_hot and ss_bcs, and the worst figure is 1.06 %, and its noise excess factor is 4.26 to 4.57.

## 5. Attempt 2: part of the CMFB current moved into the pair

To lower m at every corner for the same supply current, the CMFB tails were halved (wtailc = 10u) and the pair's tails widened to 25u, so the pair carries 1.25 times the current. Pair and degeneration were re-sized for the same Gm0, the CMFB diode was made 0.4 of a load unit (8u/2u over 360u of rppd) and the loads took 144u of rppd (37 k, 0.64 V). The noise record, section 5, lists every change. The table below gives its figures.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| 200 mV at the recorded tune, % | 0.30 | 0.45 | 0.28 | 0.15 | 0.18 | 0.35 | 0.25 |
| 350 mV at the recorded tune, % | 0.64 | 0.86 | 0.88 | 0.74 | 0.41 | 0.83 | 0.45 |
| own locked current (tune) | 0.978 | 0.964 | 1.401 | 0.640 | | | |
| 200 mV at its own lock, % | 0.30 | 0.45 | 0.28 | 0.10 | | | |
| 350 mV at its own lock, % | 0.60 | 0.83 | 0.88 | 0.98 | | | |
| Gm0 at the typical current, uA/V | 75.4 | 81.0 | 66.7 | 83.9 | 68.9 | 74.1 | 76.6 |

The attempt was not kept. The worst figure only fell to 0.98 %, because m fell by a fifth while the ss corners' third-order compression stayed. The CMFB margin dropped to 41.0 to 43.0 deg against 45, the noise excess factor went back to 5.05 to 5.40 with the larger current in loads and tails, and at ss_hot the cell would draw 115.3 uA against 114.4.

## 6. Attempt 3: a fixed share of the degeneration in rppd

An rppd resistor XRg (w = 1u, l = 231u, about 59 k) was placed from sp to sn beside the two triode devices, and pair and degeneration were re-sized around it. The triode devices' conductance follows the pair's overdrive and so the tail current, while the resistor's does not. Its share of the degeneration is therefore largest at low current, where resistive degeneration's compression offsets the triode cell's expansion, and small at high current, where the curve stays close to the triode cell's. The loads are attempt 1's. The table below lists every change against cells/ota.spice. The new lines are `XRg sp sn vss rppd w=1u l={ldegr}` and `.param ldegr = {floor(231e-6/k*1e8+0.5)*1e-8}`, so the resistor's conductance scales with k like every other size.

| item | landed | attempt 3 |
|---|---|---|
| wpair per finger (4 fingers) | 3.75u | 4.16u |
| XM1p, XM1n length | 0.7u | 0.77u |
| wdeg | 3u | 2.22u |
| XM2p, XM2n length | 1.1u | 1.12u |
| XRg, sp to sn | none | rppd w=1u, l=231u |
| wload | 8u | 20u |
| XLp1 to XLn2 and XD length | 4u | 2u |
| lload | 70u | 180u |

The table below gives its figures.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| 200 mV at the recorded tune, % | 0.22 | 0.31 | 0.23 | 0.08 | 0.17 | 0.32 | 0.12 |
| 350 mV at the recorded tune, % | 0.09 | 0.01 | 0.58 | 0.58 | 0.22 | 0.48 | 0.31 |
| own locked current (tune) | 0.989 | 1.016 | 1.468 | 0.606 | | | |
| 200 mV at its own lock, % | 0.22 | 0.32 | 0.23 | 0.02 | | | |
| 350 mV at its own lock, % | 0.08 | 0.05 | 0.61 | 0.53 | | | |
| Gm0 at the typical current, uA/V | 74.9 | 78.8 | 66.4 | 83.3 | 70.4 | 75.1 | 74.7 |
| DC gain, dB | 44.6 | 45.2 | 43.5 | 45.2 | 43.5 | 44.8 | 44.3 |
| excess phase at 2 MHz, deg | 0.001 | 0.011 | 0.007 | 0.008 | 0.013 | 0.001 | 0.001 |
| CMFB margin, deg | 67.9 | 67.4 | 68.3 | 67.6 | 68.6 | 68.7 | 67.2 |

It meets the linearity target at the four corners, both at the recorded tune and at its own locked current, and at the three crossings, with at most 0.61 %. Gm0, DC gain, excess phase and CMFB margin hold everywhere. At ss_cold the load keeps 0.13 V of margin with 0.2 V of swing (0.44 V landed), the CMFB sensing device 0.27 V, the tail 0.59 V and the pair 0.60 V, with 43.7 dB of DC gain there.

The same resistor was also tried with attempt 2's current split in the sizing search. It reached 0.65 % at the four corners, no better than with the landed split, and attempt 2 had already shown that the split costs CMFB margin and noise, so the current move was dropped.

The attempt was not kept, for three reasons:
- Its noise excess factor is 4.51 to 4.57 against 2.7 (the noise record, section 6).
- Gm follows the tail current less, so the locks spread from 0.61 at ff_cold to 1.47 at ss_hot (landed 0.68 to 1.39). At its own locks the cell draws 81.7 uA at tt and 50.2 uA at ff_cold (landed 82.6 and 56.3), but 83.7 uA at ss_cold and 120.8 uA at ss_hot (landed 80.7 and 114.4), which is 3.7 % and 5.6 % more supply current at the slow corners.
- The master's tuning coverage at ss_hot and ss_cold (DR-7) rests on the lock current, and neither the pll bench nor the lock bench was run with this cell.

## 7. Result

The linearity target is reachable in the cell: attempt 3 meets it at every corner and crossing with a worst |dGm| at 350 mV of 0.61 %, against 3.17 % landed. It does not meet every target, because the noise excess factor stays at 4.51 to 4.57 and the slow corners' locked supply current rises by up to 5.6 %. Section 8 gives its trial in the drawn core and the whole circuit, which it does not pass. Section 9 gives attempt 4, attempt 3's pair over the landed loads, which runs in the whole circuit but leaves the master too small an amplitude at the window's bottom at ff_cold.

## 8. Trial in the drawn core and the whole circuit

Attempt 3 was applied to cells/ota.spice exactly as listed in section 6, and the drawn core's device table in layout/vcocore.tcl was given the same sizes and Rg between sp and sn. The block benches reproduce section 6 at the four corners, at each corner's recorded tune, as the table below shows (run A3-B, 25 s of CPU for the 16 runs).

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 200 mV at the recorded tune, % | 0.22 | 0.31 | 0.23 | 0.08 |
| 350 mV at the recorded tune, % | 0.09 | 0.01 | 0.58 | 0.58 |
| Gm0 at the typical current, uA/V | 74.9 | 78.8 | 66.4 | 83.3 |
| DC gain, dB | 44.6 | 45.2 | 43.5 | 45.2 |
| excess phase at 2 MHz, deg | 0.001 | 0.011 | 0.007 | 0.008 |
| CMFB margin, deg | 67.9 | 67.4 | 68.3 | 67.6 |
| noise excess factor, 2 MHz | 4.54 | 4.51 | 4.54 | 4.55 |

### 8.1 Drawn core

The core passes DRC and LVS with the new devices (runs A3-V1 and A3-V2). Rg (231 um) and the load resistors (180 um) are drawn straight, so the resistor row sets the core's height, and the core grows from 246 x 450 um (110,830 um^2) to 248 x 625 um (155,100 um^2). The longer tracks add 19.4, 18.4, 13.6 and 13.7 fF of wiring on ap, an, op and on (263.4, 263.9, 159.6 and 154.9 fF in all). With the landed plates this moved the master's node pair by +0.27 to +0.35 % against the slave's resonators (nodes bench, run A3-N1), so every plate was re-cut by the same amount to 27.33 um on ap and an and 28.35 um on op and on. That put the master back where the landed core sits, as the table below shows (runs A3-N2 and A3-N0, where A3-N0 is the landed tree).

| nodes bench, master pair against the slave's first / second resonator, % | tt | ff_cold |
|---|---|---|
| landed core | -0.390 / +0.011 | +0.327 / +0.275 |
| attempt 3, landed plates | -0.112 / +0.426 | +0.520 / +0.617 |
| attempt 3, re-cut plates | -0.404 / +0.132 | +0.229 / +0.325 |

The vco bench on the re-cut core (signoff/vco.toml, SIGNOFF PASS, run A3-V2) gives the figures below. The amplitude row holds at every corner, but the extracted core now runs 3.17 to 3.90 % below the schematic core, against 2.54 to 3.15 % landed, and ff_cold's amplitude falls from 154.0 to 130.6 mV.

| corner | 2 MHz point, V | amplitude, mV | schematic core at 1.5 V, MHz | extracted core at 1.5 V, MHz | shift, % |
|---|---|---|---|---|---|
| tt | 1.3306 | 192.63 | 2.3510 | 2.2688 | -3.498 |
| ss_cold | 1.4817 | 198.18 | 2.0962 | 2.0296 | -3.174 |
| ss_hot | 1.8118 | 245.37 | 1.7380 | 1.6830 | -3.167 |
| ff_cold | 1.0016 | 130.55 | 3.1673 | 3.0439 | -3.899 |

### 8.2 Whole circuit

Every whole-circuit run below uses the re-cut core. The pll bench finds no bracket at tt and ff_cold (run A3-P), and its figures are given below with the landed ones in parentheses. At the window's top (2.5 V at tt, 2.8 V at ff_cold) the master starts on the supply ramp and dies within 4 us (0.5 and 0.4 mV peak), and at 0.8 V it swings only 62.7 and 88.5 mV, under the search's 100 mV. So pll_pm has no value at tt and ff_cold, and cover_low has none at ff_cold. At ss_cold and ss_hot the window's top is 2.2 V, and the master still runs there.

| pll bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| f_high_mhz at vdd - 0.8 V | dead | 3.0723 (3.2895) | 2.5539 (2.5716) | dead |
| f_low_mhz at 0.8 V | under 100 mV | under 100 mV | under 100 mV | under 100 mV (1.4546) |
| vctl_lock, V | none | 1.4798 | 1.8117 | none |
| pm_deg | none (60.9) | 59.755 (61.7) | 56.223 (60.8) | none (59.8) |
| CPU, s | 147 | 323 | 412 | 161 |

The cause is the loads' headroom. A DC sweep of the tail current with the outputs held only by the CMFB (both cells side by side, run A3-D) shows the attempt's 46 k load resistors dropping 0.98 V at 85 uA at tt, where the load device leaves saturation and the CMFB loses the output common mode. It reads 1.226 V at 85 uA, 1.347 V at 100 uA and 1.762 V at 130 uA, against 1.205 to 1.212 V for the landed cell. At ss_cold it reaches 2.67 V at 115 uA, which turns the pair off. The master dies once its current passes that level, and ss_hot's locked current (1.47 x 55 uA, 81 uA) already reaches it.

The lock bench gives the figures below, with the landed ones in parentheses (runs A3-L1 to A3-L4).

| lock bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| t_lock, us | 49.005 (35.0) | 43.506 (41.5) | 70.507 (43.5) | 62.505 (49.0) |
| fc_mid, MHz | 2.0135 (2.0099) | 2.0154 (2.0061) | 2.0514 (2.0138) | 2.0128 (2.0096) |
| vctl, V | 1.3284 (1.3298) | 1.4811 (1.4484) | 1.8120 (1.7262) | 1.0016 (1.0457) |
| bw, MHz | 1.2130 (1.2125) | 1.2242 (1.2197) | 1.2310 (1.2132) | 1.2149 (1.2127) |
| att1m, dB | 15.76 | 15.66 | 14.77 | 15.77 |
| vco amplitude, mV | 192.27 (196.8) | 198.25 (187.9) | 245.49 (263.2) | 130.70 (153.9) |
| tone gain, dB | 0.398 | 0.364 | -1.609 | 0.419 |
| scan count, flag delay, us | 16, 16.6 | 16, 14.1 | 16, 3.1 | 16, 27.1 |
| CPU, s | 1239 | 1343 | 1558 | 1684 |

The supply power is 3.828 mW at tt (3.834 landed), 3.533 mW at ss_cold, 5.114 mW at ss_hot and 3.105 mW at ff_cold. At ss_hot the slave's centre is 1.9 % above the landed one and its 2 MHz gain falls to -1.609 dB, because that corner's locked current (81 uA) already lifts the outputs' common mode to 1.269 V in the sweep above, against 1.207 V for the landed cell (run A3-D).

The cmfb bench gives 70.56 deg at tt and 67.25 deg at ff_cold (73.4 and 70.5 landed), met, with the slave's margin the lower one at vctl = 0.8 V (run A3-C).

### 8.3 Result of the trial

Attempt 3 cannot land as it stands. The drawn core passes DRC, LVS and the vco bench, and the loop locks at every corner run, but the loads that attempt 3 took from attempt 1 for noise leave too little headroom. The master dies in the upper part of the tuning window at tt and ff_cold, so the pll bench has no 2 MHz bracket there and pll_pm and cover_low go unmeasured. At ss_hot the locked current itself sits on the edge, and the slave's centre and gain move by +1.9 % and -2.0 dB against tt. t_lock grows by 2.0 us at ss_cold and by 13.5 to 27.0 us at the other corners, ff_cold locks 0.20 V inside the window's bottom (0.246 V landed, 0.3 V goal) and its amplitude falls to 130.7 mV. Before another trial, the load resistors must be shortened until the CMFB holds the outputs at the window's top current at every corner, and the pair and Rg must then be re-sized for that load, which the noise target opposes.

## 9. Attempt 4: attempt 3's pair with the landed loads

Attempt 4 keeps attempt 3's pair, triode devices and Rg and puts the landed loads back, so that the CMFB holds the outputs over the whole tuning window. cells/ota.spice and the drawn core's device table in layout/vcocore.tcl were changed alike. The diode XD and its resistor XRd follow the load unit, as before. The table below lists the sizes.

| item | landed | attempt 3 | attempt 4 |
|---|---|---|---|
| wpair per finger (4 fingers) | 3.75u | 4.16u | 4.16u |
| XM1p, XM1n length | 0.7u | 0.77u | 0.77u |
| wdeg | 3u | 2.22u | 2.22u |
| XM2p, XM2n length | 1.1u | 1.12u | 1.12u |
| XRg, sp to sn | none | rppd w=1u, l=231u | rppd w=1u, l=231u |
| wload | 8u | 20u | 8u |
| XLp1 to XLn2 and XD length | 4u | 2u | 4u |
| lload | 70u | 180u | 70u (18 k) |

### 9.1 Block figures

The block benches at the four corners, at each corner's recorded tune, give the figures below (run A4-B, 30 s of CPU for the 16 runs). The landed cell's figures come from the same benches on a copy of cells/ with the landed ota.spice (run A4-B0, 28 s of CPU).

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 200 mV at the recorded tune, % | 0.22 | 0.31 | 0.23 | 0.08 |
| 350 mV at the recorded tune, % | 0.09 | 0.01 | 0.58 | 0.58 |
| landed cell, 350 mV at the recorded tune, % | 0.42 | 0.23 | 0.66 | 3.17 |
| Gm0 at the typical current, uA/V | 74.88 | 78.78 | 66.43 | 83.33 |
| landed cell's Gm0, uA/V | 74.46 | 80.32 | 66.37 | 82.16 |
| change of Gm0, % | +0.56 | -1.92 | +0.09 | +1.42 |
| Gm at 0.6 / 1.7 times the typical current, against Gm0 | 0.781 / 1.288 | 0.779 / 1.291 | 0.781 / 1.287 | 0.781 / 1.289 |
| landed cell, the same | 0.740 / 1.345 | 0.743 / 1.341 | 0.742 / 1.341 | 0.738 / 1.350 |
| DC gain, dB | 45.5 | 46.4 | 44.7 | 46.0 |
| excess phase at 2 MHz, deg | 0.001 | 0.011 | 0.007 | 0.008 |
| CMFB margin, deg | 73.7 | 74.0 | 73.9 | 73.4 |
| noise excess factor, 2 MHz | 5.15 | 5.11 | 5.15 | 5.15 |

The Gm curve is attempt 3's to the printed digit, because the loads do not enter it, and Gm0 stays within 2 % of the landed cell's at every corner. The CMFB margin returns to the landed cell's (73.4 to 74.0 deg), DC gain is 0.7 to 0.9 dB above it (44.0 to 45.7 dB landed), and the noise excess factor returns to the landed 5.03 to 5.24, so the noise target stays missed by as much as before.

The DC sweep of run A3-D was repeated with three cells side by side (run A4-D). The table below gives the output common mode with the outputs held only by the CMFB. Attempt 4 reads the landed cell's values within 0.05 mV at every point, and its load device stays in saturation up to 130 uA at every corner.

| tail current, uA | 40 | 55 | 70 | 85 | 100 | 115 | 130 |
|---|---|---|---|---|---|---|---|
| tt, attempt 4, V | 1.201 | 1.202 | 1.204 | 1.205 | 1.206 | 1.209 | 1.212 |
| tt, attempt 3, V | 1.202 | 1.204 | 1.207 | 1.226 | 1.347 | 1.520 | 1.762 |
| ss_cold, attempt 4, V | 1.202 | 1.203 | 1.204 | 1.206 | 1.209 | 1.214 | 1.231 |
| ss_cold, attempt 3, V | 1.203 | 1.205 | 1.209 | 1.261 | 1.459 | 2.668 | 2.738 |
| ss_hot, attempt 4, V | 1.202 | 1.203 | 1.205 | 1.207 | 1.212 | 1.222 | 1.263 |
| ss_hot, attempt 3, V | 1.203 | 1.206 | 1.214 | 1.309 | 1.577 | 2.615 | 2.686 |
| ff_cold, attempt 4, V | 1.201 | 1.202 | 1.203 | 1.204 | 1.205 | 1.206 | 1.207 |
| ff_cold, attempt 3, V | 1.202 | 1.203 | 1.205 | 1.208 | 1.242 | 1.366 | 1.521 |

### 9.2 Drawn core

Rg (231 um) still sets the resistor row's height, so the core shrinks only to 248 x 615 um (152,620 um^2, against 155,100 for attempt 3 and 110,830 landed). The extracted wiring is 252.6, 253.4, 155.1 and 150.0 fF on ap, an, op and on, which is 4.5 to 10.7 fF less than attempt 3's and 7.9 to 9.1 fF more than the landed core's. The restored loads also carry less capacitance than attempt 3's wide ones, on the slave's nodes as on the master's. With attempt 3's re-cut plates (27.33 um on ap and an, 28.35 um on op and on) the nodes bench gives the figures below (run A4-N, 68 s of CPU).

| nodes bench, master pair against the slave's first / second resonator, % | tt | ff_cold |
|---|---|---|
| landed core | -0.390 / +0.011 | +0.327 / +0.275 |
| attempt 3, re-cut plates | -0.404 / +0.132 | +0.229 / +0.325 |
| attempt 4, attempt 3's plates | -0.328 / +0.075 | +0.311 / +0.264 |

Against the landed core the master sits 0.06 % higher at tt and 0.01 to 0.02 % lower at ff_cold, and node_err_pct is 0.329 and 0.311 % (0.390 and 0.327 landed). A 10 nm step on every plate moves the pair by about 0.06 %, and a step on one node's plates by about half that, so any re-cut would move one corner further from the landed core than it brings the other closer. The plates were therefore kept. Only the comment in cells/vcocore.spice that gives the wiring was brought up to date.

The vco bench on this core (signoff/vco.toml, SIGNOFF PASS with DRC, LVS, extraction and the plate fault caught, run A4-V, 684 s of CPU) gives the figures below.

| corner | 2 MHz point, V | amplitude, mV | schematic core at 1.5 V, MHz | extracted core at 1.5 V, MHz | shift, % |
|---|---|---|---|---|---|
| tt | 1.3246 | 191.57 | 2.3626 | 2.2803 | -3.485 |
| ss_cold | 1.4763 | 197.43 | 2.1051 | 2.0386 | -3.158 |
| ss_hot | 1.7798 | 282.78 | 1.7452 | 1.6907 | -3.123 |
| ff_cold | 0.9952 | 129.30 | 3.1912 | 3.0676 | -3.874 |

The amplitude row holds at every corner (129.3 to 282.8 mV, against 153.9 to 263.0 mV landed). The extracted core runs 3.12 to 3.87 % below the schematic core, as attempt 3's did.

### 9.3 Whole circuit

With the loads restored the master runs over the whole window at every corner. The pll bench finds its bracket at all four corners (run A4-P), and its figures are given below with the landed ones in parentheses.

| pll bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| f_high_mhz at vdd - 0.8 V | 3.5727 | 3.0224 (3.2908) | 2.4148 (2.5725) | 5.4299 |
| master at 0.8 V, mV peak | 63.2 | 32.4 | 4.2 | 88.6 (116.4) |
| vctl_lock, V | 1.3226 (1.330) | 1.4753 (1.449) | 1.7813 (1.727) | 0.9971 (1.046) |
| kvco, MHz/V | 1.6117 | 1.5849 | 1.0575 | 2.0549 |
| pm_deg | 59.292 (60.9) | 59.858 (61.7) | 58.382 (60.8) | 58.196 (59.8) |
| CPU, s | 463 | 385 | 367 | 464 |

pll_pm and cover_high are met. cover_low has no value at ff_cold, because at 0.8 V the master settles at 88.6 mV peak within 8 us and stays there, under the search's 100 mV. The landed master swings 116.4 mV at the same point (run AF). The likely cause, not checked further, is the pair with Rg, whose Gm follows the tail current less (0.78 of Gm0 at 0.6 times the typical current, against 0.74 landed). Gm2, the master's loss, therefore falls less than negres's Gm1 at the window's bottom, and less excess gain is left to build the amplitude. Attempt 3 showed the same 88.5 mV at this point (section 8.2). For the same reason the window's top comes down at the slow corners, so cover_high keeps only 0.21 MHz of margin at ss_hot (0.37 MHz landed).

The lock bench gives the figures below, with the landed ones in parentheses (runs A4-L1 to A4-L4).

| lock bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| t_lock, us | 48.505 (35.0) | 43.506 (41.5) | 58.507 (43.5) | 63.505 (49.0) |
| fc_mid, MHz | 2.0131, by hand (2.0099) | 2.0148 (2.0061) | 2.0204 (2.0138) | 2.0126 (2.0096) |
| vctl, V | 1.3227 (1.3298) | 1.4755 (1.4484) | 1.7808 (1.7262) | 0.9968 (1.0457) |
| bw, MHz | 1.2152, by hand (1.2125) | 1.2262 (1.2197) | 1.2162 (1.2132) | 1.2171 (1.2127) |
| att1m, dB | 15.75, by hand | 15.66 | 15.79 | 15.75 |
| vco amplitude, mV | 191.22 (196.8) | 197.49 (187.9) | 283.12 (263.2) | 129.78 (153.9) |
| tone gain, dB | 0.433 (0.423) | 0.415 (0.424) | 0.349 (0.355) | 0.438 (0.423) |
| supply power, mW | 3.799 (3.834) | 3.505 | 4.956 | 3.082 |
| scan count, flag delay, us | 16, 17.1 | 16, 14.1 | 16, 7.1 | 16, 26.1 |
| CPU, s | 1338 | 1263 | 1324 | 1611 |

Every corner locks, and every lock-bench row is met wherever the bench gave a value. At tt the held slave's AC deck found no operating point (doc/failures.md item 66), so the bench printed no fc_mid, bw or att1m there, and the table gives them from the same deck held 50 uV higher, where its operating point equals the transient's (run A4-L1h). The slave's centre sits 0.15 to 0.43 % above the landed one, and ss_hot's gain at 2 MHz is back to 0.349 dB (-1.609 dB for attempt 3). The supply power falls by 0.9 % at tt, and at ss_hot it is 3.1 % below attempt 3's. t_lock grows by 2.0 us at ss_cold and by 13.5 to 15.0 us at the other corners, as it did for attempt 3 at tt and ff_cold, so the longer lock comes from the pair and Rg and not from the loads. ff_cold locks 0.197 V inside the window's bottom (0.246 V landed), and its amplitude falls to 129.8 mV.

The cmfb bench gives 70.70 deg at ff_cold (70.5 landed) and no value at tt (run A4-C). There the slave's deck at vctl = 0.8 V found no operating point, with gmin and source stepping failing at the bias's start-up node xbias.s2. The same deck converged 0.1 mV higher and lower (73.62 deg at both), and the whole bench at tt with the window's bottom held at 0.8001 V gives 73.62 deg (73.4 landed), with the slave's node r1a the lower one at the bottom (run A4-C1).

### 9.4 Result of the trial

Attempt 4 cannot land as it stands, but the loads were the cause of attempt 3's failure in the whole circuit. With the landed loads the output common mode holds up to 130 uA at every corner, the master runs over the whole window, the pll bench brackets 2 MHz at every corner, and the loop locks at every corner with the lock-bench rows met. The cell keeps attempt 3's linearity (at most 0.58 % at 350 mV at the recorded tune, against 3.17 % landed), Gm0 within 2 % of the landed cell's, and the landed CMFB margin.

Against it stand the following:
- cover_low has no value at ff_cold, because the master settles at 88.6 mV at vctl = 0.8 V (doc/failures.md item 65). This is a failed row of the sign-off, and it comes from the pair and Rg.
- The cmfb bench at tt and the lock bench's AC figures at tt have no value from the benches themselves, because the slave's operating point misses (item 66). The hand runs give 73.62 deg and fc 2.0131 MHz, but the sign-off run would fail these rows as not measured until the slave decks find their operating point.
- t_lock is 13.5 to 15.0 us longer at tt, ss_hot and ff_cold, ff_cold locks 0.197 V above the window's bottom, cover_high keeps 0.21 MHz at ss_hot, and pll_pm falls by 1.6 to 2.4 deg. Every figure is within its limit.
- The noise excess factor is the landed cell's (5.11 to 5.15), so attempt 4 trades nothing on noise and buys linearity alone.

The trim, hd3, noise and crossing benches, the start-up and model benches and the full sign-off run were not run on attempt 4. hd3 is the row where the linearity gain would show. Before a landing, the window's bottom at ff_cold must be restored (for example a negres whose Gm1 keeps more excess over Gm2 at low current), and the slave decks' operating point at tt must converge without a hand-held point.
