# Transconductor noise excess factor

The landed transconductor has a noise excess factor of 5.0 to 5.4 against the first-cut target of 2.7 (design review, DR-11). Its .noise contributions at 2 MHz split into four parts: the input pair 0.85 to 0.91, its triode degeneration 1.17 to 1.20, the split tails 1.48 to 1.58 and the degenerated NMOS loads 1.45 to 1.78 (resistors and devices together). The pair and its degeneration alone come to about 2.1, so the loads and tails would have to add 0.6 together, where they add 3.0 to 3.3. The tails cannot be quieter inside the cell, because each unit copies the vbp diode and its channel noise is fixed by that diode's overdrive. The loads are limited by headroom. At ss_cold with the outputs 0.2 V below vcm, the landed load unit has 0.44 V of margin, and using it for more rppd drop brings the loads to 0.98 with 0.13 to 0.17 V of margin left. Three attempts were made, each aimed at both this target and the linearity target. The best reached 4.26 to 4.57 (attempt 1). The target is out of reach in this topology, supply and current.

## 1. Contributions of the landed cell

The table below gives each device group's share of the noise excess factor at 2 MHz, from .noise of the ota_noise bench's circuit at 55 uA of bias (the bench's own current) with the contributions grouped by instance. The CMFB, its diode and the bias devices give less than 0.001, since their noise reaches both outputs alike.

| device group | tt | ss_cold | ss_hot | ff_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| input pair (XM1p, XM1n) | 0.88 | 0.90 | 0.91 | 0.85 | 0.87 | 0.90 | 0.86 |
| triode degeneration (XM2p, XM2n) | 1.19 | 1.17 | 1.17 | 1.20 | 1.19 | 1.18 | 1.20 |
| split tails (XTp1 to XTn2) | 1.53 | 1.50 | 1.48 | 1.58 | 1.54 | 1.50 | 1.56 |
| load resistors (XRp1 to XRn2) | 1.15 | 1.08 | 1.15 | 1.16 | 1.21 | 1.18 | 1.13 |
| load devices (XLp1 to XLn2) | 0.45 | 0.37 | 0.47 | 0.45 | 0.57 | 0.53 | 0.40 |
| total, ota_noise nef_2m | 5.20 | 5.03 | 5.18 | 5.24 | 5.38 | 5.28 | 5.14 |

## 2. Why the target is out of reach

The pair degenerated to Gm = gm1/(1 + G) gives 2 gamma/(1 + G) from its own devices and about 2G/(1 + G) from thermal degeneration. With G = 2 and gamma near 1.3 for the 0.7 um hv PMOS this is 0.87 plus 1.2 to 1.3, and it falls only slowly with G or with a longer pair. It stayed at 2.05 to 2.08 in every attempt.

Each tail unit is a copy of the vbp diode (20u/2u at 13.75 uA), so its gm and channel noise (gamma gm about 65 uA/V, from the tails' share) are set by the diode, whatever the unit's length at the same ratio. A tail current injected at sp reaches the output differentially by G/(1 + G), which is 0.44 in power, and the four units give 1.5. Two ways out were looked at in exploration runs and not taken further:
- A source resistor under each tail unit at the same vbp needs a far wider device. With 9 k (0.12 V of drop) the units grew to 91 um for the same current at tt, the copy ratio moved by -22 to +18 % over 0.68 to 1.39 times the typical current at the four corners, and a 0.12 V drop is itself noisier than the device (4kT/9 k, about 111 uA/V). A useful drop of 0.4 V would leave the units in weak inversion against a strong-inversion diode.
- One common tail split to sp and sn by two resistors makes the tail's noise common mode, but the split carries DC and is resistive degeneration. With 10 k to 15 k a side (0.28 to 0.42 V of drop, about what ss_cold allows), the split alone is 32 to 49 uA/V across the sources, a large share of the degeneration, so Gm hardly follows the tail current. ff_cold's lock then fell to 0.39 to 0.47 of the typical current and |dGm| at 350 mV reached 4 to 10 %, and the master's tuning range would shrink with it.

A load unit's noise approaches 4kT I/V_R at large gm R, with I = 13.75 uA and V_R the drop on its resistor. The outputs sit at vcm = 1.2 V and the load must stay in saturation 0.2 V below it at ss_cold, so V_R can be about 0.64 V, which gives the 0.98 of attempts 1 and 3. The tails alone, at about 1.4, already exceed the 0.8 that DR-11 allows for loads and tails together.

Lowering the tail current against Gm lowers the loads' and tails' share in proportion, but the linear range goes with it. At ff_cold's lock a 350 mV peak input already moves each half's current by 61 %, and half the current would drive the pair beyond its range (the linearity record, section 2).

The floor in this topology is therefore about 2.0 + 1.4 + 0.9, or 4.3, against 2.7.

## 3. How the figures were made

Every attempt is a changed copy of cells/ota.spice. The benches were pointed at it through a copy of benches/blocks.toml whose schematic path is a variable, made once with:

    mkdir -p build/try
    sed -e 's|^schematic = "cells/{cell}.spice"|schematic = "$cells/{cell}.spice"|' \
        -e 's|^kit = "ihp-sg13g2"|kit = "ihp-sg13g2"\n\n[vars]\ncells = "cells"|' \
        benches/blocks.toml > build/try/blocks.toml

Each attempt's folder build/attempts/aN_cells holds a copy of cells/ with ota.spice replaced by the attempt. Its figures at the four corners and three crossings come from:

    signoff sim build/try/blocks.toml ota_noise ota_gm ota_ac ota_cmfb -D cells=build/attempts/aN_cells \
        -j 2 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot_low,ss_bcs,ff_wcs --out build/attempts/out_aN

The same command on an unchanged copy of cells/ gave the run table's figures for the landed cell (section 4 of the run table) to every digit that it prints.

The corners carry the landed cell's locked current as tune. An attempt whose Gm per current differs would lock elsewhere, because the loop sets each corner's Gm and not its current. Each attempt's own locked current is therefore taken where its Gm equals the landed cell's at the corner's recorded tune (74.46, 79.40, 79.78 and 65.40 uA/V at tt, ss_cold, ss_hot and ff_cold), found by a DC sweep of the bias current from 20 to 110 uA in 0.5 uA steps. The ota_gm bench was then run again at that current, one corner a run, for example:

    signoff sim build/try/blocks.toml ota_gm -D cells=build/attempts/a1_cells --corner ff_cold --at tune=0.655 \
        --out build/attempts/out_a1_t_ff_cold

The locked current search, the cell's supply current at that current and the headroom were taken outside the benches, in plain ngspice decks with the corner headers of the signoff runs and the benches' vbp diode. Headroom is read at ss_cold at the locked current with the two outputs held at 1.0 and 1.4 V (0.2 V of single-ended swing about vcm), as |vds| - vdsat of the load unit on the low side, the tail unit, the pair device on the high side and the CMFB sensing device, with the DC gain at that point. The noise contributions are the same .noise with each device's output noise written out.

## 4. Attempt 1: loads degenerated into the headroom, pair and degeneration re-sized

The load units were made wide and short so that their gate drive and saturation voltage fall, and the freed headroom went into their resistors (2.6 times the drop). Pair and degeneration were re-sized in the same topology for the flattest Gm across the four locked currents (the linearity record, section 4). The table below lists every change against cells/ota.spice. The diode XD and its resistor XRd follow the load unit through the same parameters, as in the landed cell.

| item | landed | attempt 1 |
|---|---|---|
| wpair per finger (4 fingers) | 3.75u | 3.51u |
| XM1p, XM1n length | 0.7u | 0.75u |
| wdeg | 3u | 3.0u |
| XM2p, XM2n length | 1.1u | 1.12u |
| wload | 8u | 20u |
| XLp1 to XLn2 and XD length | 4u | 2u |
| lload (rppd length of XRp1 to XRn2 and XRd) | 70u (18 k, 0.25 V) | 180u (46 k, 0.64 V) |

The table below gives its figures. The supply current is the cell's, at its own locked current, against the landed cell's at the recorded one.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| noise excess factor (nef_2m) | 4.40 | 4.26 | 4.40 | 4.43 | 4.57 | 4.50 | 4.32 |
| Gm0 at the typical current, uA/V | 75.4 | 81.2 | 67.0 | 83.6 | 68.9 | 74.3 | 76.4 |
| DC gain, dB | 44.3 | 45.0 | 43.2 | 44.8 | 43.1 | 44.4 | 44.1 |
| excess phase at 2 MHz, deg | 0.029 | 0.022 | 0.024 | 0.032 | 0.034 | 0.025 | 0.033 |
| CMFB margin, deg | 67.9 | 67.4 | 68.3 | 67.6 | 68.5 | 68.7 | 67.2 |
| own locked current (tune) | 0.977 | 0.961 | 1.374 | 0.655 | | | |
| supply current at lock, uA (landed) | 80.7 (82.6) | 79.1 (80.7) | 113.1 (114.4) | 54.2 (56.3) | | | |

At tt the factor splits into pair 0.95, degeneration 1.12, tails 1.35, load resistors 0.90 and load devices 0.08. At ss_cold the load unit keeps 0.17 V of margin with 0.2 V of swing (0.44 V landed), the CMFB sensing device 0.32 V (0.61 V), the tail 0.58 V and the pair 0.60 V, and the DC gain there is 44.2 dB. Every other target holds. The attempt was not kept, because it misses both targets: the factor falls by 0.8 to 4.26 to 4.57, and |dGm| at 350 mV is still up to 1.06 %.

## 5. Attempt 2: part of the CMFB current moved into the pair

The CMFB tails were halved and their current given to the pair's tails, so that the pair carries 1.25 times the current for the same supply current, with pair and degeneration re-sized for the same Gm0 and the flattest Gm. This was aimed mainly at the linear range. The loads kept attempt 1's drop at the higher current. The table below lists every change against cells/ota.spice. The new parameter wtailc sizes XTc1 and XTc2, and wdiode and ldiode size XD and XRd, which now carry 0.4 of a load unit's current.

| item | landed | attempt 2 |
|---|---|---|
| wtail (XTp1 to XTn2) | 20u (13.75 uA) | 25u (17.19 uA) |
| wtailc (XTc1, XTc2) | 20u | 10u (6.88 uA) |
| wpair per finger (4 fingers) | 3.75u | 3.67u |
| XM1p, XM1n length | 0.7u | 0.84u |
| wdeg | 3u | 2.37u |
| XM2p, XM2n length | 1.1u | 1.14u |
| wload | 8u | 20u |
| XLp1 to XLn2 and XD length | 4u | 2u |
| lload (XRp1 to XRn2) | 70u | 144u (37 k, 0.64 V) |
| wdiode (XD) | 8u | 8u |
| ldiode (XRd) | 70u | 360u |

The table below gives its figures.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| noise excess factor (nef_2m) | 5.21 | 5.05 | 5.21 | 5.22 | 5.40 | 5.34 | 5.10 |
| Gm0 at the typical current, uA/V | 75.4 | 81.0 | 66.7 | 83.9 | 68.9 | 74.1 | 76.6 |
| DC gain, dB | 43.4 | 44.1 | 42.1 | 44.1 | 42.3 | 43.5 | 43.2 |
| excess phase at 2 MHz, deg | 0.024 | 0.015 | 0.016 | 0.030 | 0.029 | 0.019 | 0.030 |
| CMFB margin, deg | 41.9 | 41.0 | 42.7 | 41.4 | 43.0 | 42.9 | 41.0 |
| own locked current (tune) | 0.978 | 0.964 | 1.401 | 0.640 | | | |
| supply current at lock, uA (landed) | 80.8 (82.6) | 79.4 (80.7) | 115.3 (114.4) | 53.0 (56.3) | | | |

At tt the factor splits into pair 0.89, degeneration 1.19, tails 1.92, load resistors 1.11 and load devices 0.10. The tails and loads grow with the pair's current, so the factor is back at the landed cell's. At ss_cold the load unit keeps 0.15 V of margin and the CMFB sensing device 0.22 V. The attempt was not kept. It misses both targets, its CMFB margin is 41 to 43 deg against 45, and at ss_hot it draws more supply current than the landed cell.

## 6. Attempt 3: a fixed share of the degeneration in rppd

An rppd resistor of about 59 k was placed across the sources beside the two triode devices, with pair and degeneration re-sized around it, and attempt 1's loads. The resistor was aimed at the Gm curve (the linearity record, section 6). For noise its thermal share replaces part of the triode devices'. The table below lists every change against cells/ota.spice. The new instance is `XRg sp sn vss rppd w=1u l={ldegr}` with `.param ldegr = {floor(231e-6/k*1e8+0.5)*1e-8}`, so its conductance scales with k.

| item | landed | attempt 3 |
|---|---|---|
| wpair per finger (4 fingers) | 3.75u | 4.16u |
| XM1p, XM1n length | 0.7u | 0.77u |
| wdeg | 3u | 2.22u |
| XM2p, XM2n length | 1.1u | 1.12u |
| XRg, sp to sn, rppd | none | w=1u, l=231u (59 k) |
| wload | 8u | 20u |
| XLp1 to XLn2 and XD length | 4u | 2u |
| lload (XRp1 to XRn2 and XRd) | 70u | 180u (46 k, 0.64 V) |

The table below gives its figures.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| noise excess factor (nef_2m) | 4.54 | 4.51 | 4.54 | 4.55 | 4.57 | 4.56 | 4.53 |
| Gm0 at the typical current, uA/V | 74.9 | 78.8 | 66.4 | 83.3 | 70.4 | 75.1 | 74.7 |
| DC gain, dB | 44.6 | 45.2 | 43.5 | 45.2 | 43.5 | 44.8 | 44.3 |
| excess phase at 2 MHz, deg | 0.001 | 0.011 | 0.007 | 0.008 | 0.013 | 0.001 | 0.001 |
| CMFB margin, deg | 67.9 | 67.4 | 68.3 | 67.6 | 68.6 | 68.7 | 67.2 |
| own locked current (tune) | 0.989 | 1.016 | 1.468 | 0.606 | | | |
| supply current at lock, uA (landed) | 81.7 (82.6) | 83.7 (80.7) | 120.8 (114.4) | 50.2 (56.3) | | | |

At tt the factor splits into pair 0.87, triode degeneration 0.87, the rppd across the sources 0.31, tails 1.50, load resistors 0.91 and load devices 0.08. At ss_cold the load unit keeps 0.13 V of margin with 0.2 V of swing, the CMFB sensing device 0.27 V, the tail 0.59 V and the pair 0.60 V, and the DC gain there is 43.7 dB. The attempt meets the linearity target at every corner and crossing but misses this one (4.51 to 4.57), so it was not kept as a noise fix. Because Gm follows the tail current less, its locks spread further. At ss_cold and ss_hot it would draw 3.7 % and 5.6 % more supply current than the landed cell, although it draws less at tt and ff_cold.

## 7. Result

No attempt meets the noise target. The best figure is attempt 1's, 4.26 to 4.57 at the four corners and three crossings, against 5.03 to 5.38 landed and 2.7 targeted. The analysis of section 2 puts the floor of this topology at about 4.3 at 3.0 V, because the tails copy the vbp diode and the loads have at most about 0.64 V of drop. Meeting 2.7 would need a change outside the cell, such as a quieter bias diode for the tails or more supply headroom for the loads. The noise bench of the whole slave was not run on any attempt.
