# vcm at the crossings

The bias's vcm is a sum of MOS gate-source voltages and a PTAT drop, and such a sum has zero temperature slope only at its gate-source voltages extrapolated to 0 K, scaled by the multiplier. The kit's ss and ff threshold shifts are 4.75 to 5.5 % of that extrapolated voltage for every hv NMOS and PMOS geometry and inversion level tried, so a zero-slope vcm built from sg13_hv MOS and rppd moves by about +-5 % between ss and ff whatever the circuit. The landed branch has this +5.2 % and -5.4 % term (the Vth spread times the multiplier), plus +2.2 % and -1.9 % from rppd's corner, because the core's current rises 15.6 % for a 10 % lower sheet (the pair works in moderate inversion), which lifts both the PTAT drop on R3 and the current in XMx. The four corners pair ss with wcs and ff with bcs, so the two terms partly cancel there. The crossings pair them the other way, so they add up to +7.4 % and -7.3 %. Three attempts removed the rppd and supply terms and moved the multiplier to the device with the smallest relative threshold spread. The best worst case is 6.25 % (attempt 2), and with the rppd and supply terms nulled (attempt 3) the process term alone is +5.7 % and -5.6 %. The target of +-3 % is therefore out of reach on the specification's devices, and cells/bias.spice is left as landed.

## 1. Where the error comes from

The landed vcm was stepped one factor at a time away from tt at 27 C and 3.3 V. These steps ran bias_op's deck directly in ngspice, since benches/blocks.toml has no corners that change only one factor.

| step from tt (1.1996 V) | vcm change, mV | PTAT part (vcm - x), mV | multiplier part (x), mV |
|---|---|---|---|
| ss MOS | +61.9 | +1.9 | +60.1 |
| ff MOS | -65.0 | -1.8 | -63.2 |
| bcs passives | +26.7 | +13.1 | +13.6 |
| wcs passives | -22.5 | -10.9 | -11.7 |
| 3.0 V | -7.2 | | |
| 3.6 V | +7.8 | | |
| -20 C / 85 C | -0.3 / +1.6 | | |

The MOS term is the threshold shift of XMx (+44 mV, -46 mV) times the multiplier 1.375. The rppd term comes from the core current. It is 11.46 uA at bcs and 8.72 uA at wcs against 9.92 uA, which is close to R^-1.4. I*R3 therefore follows R^-0.4, and XMx, in moderate inversion, gains 9.9 mV of gate-source voltage from its larger current. The supply term is the core current's own 3.4 % between 3.0 and 3.6 V.

The extrapolated voltage and the process shift were then taken for single diode-connected devices, with the hv MOS corners alone, to see whether any device or bias gives a smaller relative spread.

| device, W/L, current | gate-source at 27 C, V | slope, mV/K | extrapolated to 0 K, V | ss, mV | ff, mV | relative to extrapolated |
|---|---|---|---|---|---|---|
| NMOS 40u/2u, 0.1 uA | 0.462 | -1.39 | 0.878 | +43.4 | -45.7 | +4.9 %, -5.2 % |
| NMOS 40u/2u, 10 uA | 0.668 | -0.81 | 0.910 | +45.9 | -48.2 | +5.0 %, -5.3 % |
| NMOS 10u/10u, 1 uA | 0.702 | -0.77 | 0.931 | +48.0 | -50.3 | +5.2 %, -5.4 % |
| NMOS 2u/2u, 10 uA (zero slope) | 1.052 | 0.00 | 1.052 | +55.4 | -57.6 | +5.3 %, -5.5 % |
| PMOS 40u/2u, 0.1 uA | 0.546 | -1.65 | 1.042 | +49.5 | -49.5 | +-4.75 % |
| PMOS 40u/2u, 1 uA | 0.650 | -1.31 | 1.043 | +50.8 | -50.8 | +-4.9 % |
| PMOS 10u/10u, 1 uA | 0.922 | -0.70 | 1.131 | +55.7 | -55.3 | +-4.9 % |

The ss shift is the same at -20, 27 and 85 C to within 1 mV, and NMOS and PMOS shift in the same direction by the same fraction. A sum that cancels the threshold by opposite signs therefore also cancels its own negative slope and is left PTAT. A divider that holds a MOS gated from vcm was also probed (a 1u/5u NMOS in place of Rb). It cut the ss and ff shift to +24 and -12 mV at 27 C, but it closes a positive loop through XMx, so its supply term rose to -22 and +26 mV and it read +14 % at ff_wcs and -20 C. It was not made an attempt.

## 2. Attempts

Every attempt replaced only the vcm section of cells/bias.spice (the core, the ibn line, the start-up and the decoupling were left as landed). Resistor lengths were trimmed with bias_op's deck in ngspice for 1.200 V at tt, 27 C, and for equal values at -20 and 85 C. Each attempt was run with its section in place, and cells/bias.spice was restored afterwards.

```
signoff sim -j 2 benches/blocks.toml bias_op --corner tt,ss_cold,ss_hot,ff_cold,ff_hot_low,ss_bcs,ff_wcs
signoff sim -j 2 benches/blocks.toml bias_op --corner ss_bcs,ff_wcs,ff_hot_low --at temp=-20,85
signoff sim -j 2 benches/blocks.toml bias_startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot_low,ss_bcs,ff_wcs
```

The table gives vcm, ibp and ibn from bias_op and t_bias from bias_startup. The rows at -20 and 85 C for the crossings come from the second command. The landed netlist gives the following figures, worst 7.93 %.

| point | temp, C | vcm, V | error, % | ibp, uA | ibn, uA | t_bias, us |
|---|---|---|---|---|---|---|
| tt | 27 | 1.1996 | -0.03 | 9.918 | 10.038 | 0.00 |
| ss_cold | -20 | 1.2320 | +2.66 | 7.647 | 7.657 | 0.21 |
| ss_hot | 85 | 1.2306 | +2.55 | 9.951 | 10.107 | 0.57 |
| ff_cold | -20 | 1.1668 | -2.76 | 10.384 | 10.483 | 0.00 |
| ff_hot_low | 85 | 1.1577 | -3.52 | 12.860 | 13.149 | 0.25 |
| ff_hot_low | -20 | 1.1510 | -4.08 | 9.987 | 10.084 |  |
| ss_bcs | 27 | 1.2891 | +7.43 | 11.549 | 11.655 | 0.00 |
| ss_bcs | -20 | 1.2863 | +7.19 | 10.322 | 10.343 |  |
| ss_bcs | 85 | 1.2951 | +7.93 | 13.255 | 13.475 |  |
| ff_wcs | 27 | 1.1128 | -7.27 | 8.668 | 8.804 | 0.00 |
| ff_wcs | -20 | 1.1145 | -7.12 | 7.716 | 7.790 |  |
| ff_wcs | 85 | 1.1106 | -7.45 | 9.964 | 10.183 |  |

Note that ff_hot_low misses +-3 % on the landed netlist as well, at -3.5 % (85 C) and -4.1 % (-20 C), because at 3.0 V the core current is 3.8 % lower than at ff_cold's 3.6 V, which takes a further 1.3 % off vcm.

### 2.1 Attempt 1: a weak-inversion PTAT cell of its own

The PTAT part was taken from the core's current, which follows R^-1.4 and the supply. It was replaced by a small self-biased pair in weak inversion, whose drop Ut*ln(8*Ia/Ib) on R2 follows neither, and the core only kicks the cell off its zero state. XMx was widened to weak inversion, so its gate-source voltage gains less from a larger current.

```
* --------------------------------------------------------------------------
* vcm: weak-inversion PTAT cell over a Vgs multiplier
* --------------------------------------------------------------------------
* vcm = 10*Ib*R3 + (1 + Ra/Rb)*Vgs(XMx), with Ib*R2 = Ut*ln(8*Ia/Ib) from a
* self-biased weak-inversion pair. The core only kicks the cell through XP7,
* so the PTAT part follows neither rppd's corner nor the core's current.
XP7  a    ibp  vdd  vdd  sg13_hv_pmos w=0.5u  l=8u     $ 0.13 uA kick, keeps the cell off zero
XPm3 a    b    vdd  vdd  sg13_hv_pmos w=1u    l=4u     $ closes the cell's loop, 1 uA
XNa  a    a    vss  vss  sg13_hv_nmos w=80u   l=2u     $ weak inversion at 1.2 uA
XNb  b    a    sb   vss  sg13_hv_nmos w=640u  l=2u     $ 8x XNa, ln(8) sets V(sb)
XR2  sb   vss  vss       rppd         w=0.5u  l=111u   $ 57 kohm, 1 uA of cell current
XPm1 b    b    vdd  vdd  sg13_hv_pmos w=1u    l=4u     $ cell diode, 1 uA
XPm2 vcm  b    vdd  vdd  sg13_hv_pmos w=10u   l=4u     $ 10x copy into the vcm branch
XR3  vcm  x    vss       rppd         w=0.5u  l=75.5u  $ 39 kohm, PTAT part of vcm
XRa  x    g    vss       rppd         w=0.5u  l=183.5u $ 94 kohm, multiplier 1 + Ra/Rb = 1.48
XRb  g    vss  vss       rppd         w=0.5u  l=385u   $ 198 kohm, 2.8 uA of divider
XMx  x    g    vss  vss  sg13_hv_nmos w=320u  l=1u     $ wide, weak inversion at 7 uA
```

The attempt gives the following figures, worst 6.62 %.

| point | temp, C | vcm, V | error, % | ibp, uA | ibn, uA | t_bias, us |
|---|---|---|---|---|---|---|
| tt | 27 | 1.2002 | +0.02 | 9.918 | 10.038 | 0.80 |
| ss_cold | -20 | 1.2494 | +4.12 | 7.647 | 7.657 | 1.66 |
| ss_hot | 85 | 1.2469 | +3.91 | 9.951 | 10.107 | 1.78 |
| ff_cold | -20 | 1.1408 | -4.93 | 10.384 | 10.483 | 0.74 |
| ff_hot_low | 85 | 1.1343 | -5.48 | 12.860 | 13.149 | 1.73 |
| ff_hot_low | -20 | 1.1314 | -5.72 | 9.987 | 10.084 |  |
| ss_bcs | 27 | 1.2732 | +6.10 | 11.549 | 11.655 | 0.79 |
| ss_bcs | -20 | 1.2682 | +5.69 | 10.322 | 10.343 |  |
| ss_bcs | 85 | 1.2699 | +5.83 | 13.255 | 13.475 |  |
| ff_wcs | 27 | 1.1257 | -6.19 | 8.668 | 8.804 | 0.83 |
| ff_wcs | -20 | 1.1219 | -6.51 | 7.716 | 7.790 |  |
| ff_wcs | 85 | 1.1205 | -6.62 | 9.964 | 10.183 |  |

The rppd term fell from +26.7 and -22.5 mV to +8.5 and -7.4 mV, and the supply term to -4.5 and +4.8 mV. The MOS term grew to +64.4 and -67.2 mV, because the wider XMx needs a multiplier of 1.48. The crossings improve, but ss_cold, ss_hot and ff_cold now miss +-3 % as well (+4.1 %, +3.9 % and -4.9 %). Not kept.

### 2.2 Attempt 2: the multiplier on a PMOS

The hv PMOS has the smallest threshold spread relative to its extrapolated voltage (Section 1). XMx became a PMOS in its own well with a Vsg multiplier, and the cell of attempt 1 was kept.

```
* --------------------------------------------------------------------------
* vcm: weak-inversion PTAT cell over a PMOS Vsg multiplier
* --------------------------------------------------------------------------
* vcm = 10*Ib*R3 + (1 + Rb/Ra)*Vsg(XMx), with Ib*R2 = Ut*ln(8*Ia/Ib) from a
* self-biased weak-inversion pair. XMx sits in its own well, source and
* bulk on x, because the hv PMOS has the smallest threshold spread relative
* to its zero-slope voltage.
XP7  a    ibp  vdd  vdd  sg13_hv_pmos w=0.5u  l=8u     $ 0.13 uA kick, keeps the cell off zero
XPm3 a    b    vdd  vdd  sg13_hv_pmos w=1u    l=4u     $ closes the cell's loop, 1 uA
XNa  a    a    vss  vss  sg13_hv_nmos w=80u   l=2u     $ weak inversion at 1.2 uA
XNb  b    a    sb   vss  sg13_hv_nmos w=640u  l=2u     $ 8x XNa, ln(8) sets V(sb)
XR2  sb   vss  vss       rppd         w=0.5u  l=111u   $ 57 kohm, 1 uA of cell current
XPm1 b    b    vdd  vdd  sg13_hv_pmos w=1u    l=4u     $ cell diode, 1 uA
XPm2 vcm  b    vdd  vdd  sg13_hv_pmos w=10u   l=4u     $ 10x copy into the vcm branch
XR3  vcm  x    vss       rppd         w=0.5u  l=69u    $ 35 kohm, PTAT part of vcm
XRa  x    g    vss       rppd         w=0.5u  l=772.5u $ 397 kohm, Vsg across it
XRb  g    vss  vss       rppd         w=0.5u  l=200u   $ 103 kohm, multiplier 1 + Rb/Ra = 1.26
XMx  vss  g    x    x    sg13_hv_pmos w=200u  l=2u     $ own well, moderate inversion at 8 uA
```

The attempt gives the following figures, worst 6.25 %.

| point | temp, C | vcm, V | error, % | ibp, uA | ibn, uA | t_bias, us |
|---|---|---|---|---|---|---|
| tt | 27 | 1.2008 | +0.07 | 9.918 | 10.038 | 1.02 |
| ss_cold | -20 | 1.2482 | +4.01 | 7.647 | 7.657 | 1.70 |
| ss_hot | 85 | 1.2443 | +3.69 | 9.951 | 10.107 | 1.95 |
| ff_cold | -20 | 1.1479 | -4.35 | 10.384 | 10.483 | 0.72 |
| ff_hot_low | 85 | 1.1436 | -4.70 | 12.860 | 13.149 | 1.78 |
| ff_hot_low | -20 | 1.1388 | -5.10 | 9.987 | 10.084 |  |
| ss_bcs | 27 | 1.2745 | +6.21 | 11.549 | 11.655 | 1.11 |
| ss_bcs | -20 | 1.2699 | +5.83 | 10.322 | 10.343 |  |
| ss_bcs | 85 | 1.2723 | +6.02 | 13.255 | 13.475 |  |
| ff_wcs | 27 | 1.1293 | -5.90 | 8.668 | 8.804 | 1.05 |
| ff_wcs | -20 | 1.1261 | -6.16 | 7.716 | 7.790 |  |
| ff_wcs | 85 | 1.1250 | -6.25 | 9.964 | 10.183 |  |

The MOS term is +62.9 and -62.5 mV, the rppd term +10.6 and -9.2 mV and the supply term -4.3 and +4.6 mV. At 6.25 % this is the best worst case of the three, but ss_cold, ss_hot and ff_cold still miss +-3 % (+4.0 %, +3.7 % and -4.3 %). Not kept.

### 2.3 Attempt 3: rppd and supply terms nulled

A share of the core's current was fed into R2. It rises faster than the cell's current with a low sheet and with supply, so it cancels what the cell and XMx still gain from them. XMx was widened to 800u for deep weak inversion.

```
* --------------------------------------------------------------------------
* vcm: PTAT cell with a core share, over a PMOS Vsg multiplier
* --------------------------------------------------------------------------
* vcm = 10*Ib*R3 + (1 + Rb/Ra)*Vsg(XMx), with (Ib + Is)*R2 = Ut*ln(8*Ia/Ib).
* The core share Is into R2 rises faster than Ib with a low rppd sheet and
* with supply, so it takes out what the cell and XMx still gain from them.
XP7  a    ibp  vdd  vdd  sg13_hv_pmos w=0.5u  l=8u     $ 0.13 uA kick, keeps the cell off zero
XPm3 a    b    vdd  vdd  sg13_hv_pmos w=1u    l=4u     $ closes the cell's loop, 0.9 uA
XNa  a    a    vss  vss  sg13_hv_nmos w=80u   l=2u     $ weak inversion at 1 uA
XNb  b    a    sb   vss  sg13_hv_nmos w=640u  l=2u     $ 8x XNa, ln(8) sets V(sb)
XPs  sb   ibp  vdd  vdd  sg13_hv_pmos w=0.6u  l=2u     $ 0.7 uA core share, nulls the rppd and supply terms
XR2  sb   vss  vss       rppd         w=0.5u  l=74u    $ 38 kohm, 1.6 uA of cell and share
XPm1 b    b    vdd  vdd  sg13_hv_pmos w=1u    l=4u     $ cell diode, 0.9 uA
XPm2 vcm  b    vdd  vdd  sg13_hv_pmos w=10u   l=4u     $ 10x copy into the vcm branch
XR3  vcm  x    vss       rppd         w=0.5u  l=86u    $ 44 kohm, PTAT part of vcm
XRa  x    g    vss       rppd         w=0.5u  l=499.5u $ 257 kohm, Vsg across it
XRb  g    vss  vss       rppd         w=0.5u  l=200u   $ 103 kohm, multiplier 1 + Rb/Ra = 1.40
XMx  vss  g    x    x    sg13_hv_pmos w=800u  l=2u     $ own well, deep weak inversion at 6 uA
```

The attempt gives the following figures, worst 6.64 %.

| point | temp, C | vcm, V | error, % | ibp, uA | ibn, uA | t_bias, us |
|---|---|---|---|---|---|---|
| tt | 27 | 1.1997 | -0.03 | 9.919 | 10.038 | 0.90 |
| ss_cold | -20 | 1.2611 | +5.09 | 7.647 | 7.657 | 1.94 |
| ss_hot | 85 | 1.2567 | +4.73 | 9.951 | 10.107 | 1.52 |
| ff_cold | -20 | 1.1236 | -6.36 | 10.384 | 10.483 | 0.88 |
| ff_hot_low | 85 | 1.1236 | -6.37 | 12.860 | 13.150 | 1.08 |
| ff_hot_low | -20 | 1.1203 | -6.64 | 9.987 | 10.084 |  |
| ss_bcs | 27 | 1.2655 | +5.46 | 11.549 | 11.655 | 0.78 |
| ss_bcs | -20 | 1.2582 | +4.85 | 10.322 | 10.343 |  |
| ss_bcs | 85 | 1.2568 | +4.74 | 13.255 | 13.475 |  |
| ff_wcs | 27 | 1.1330 | -5.58 | 8.668 | 8.804 | 0.98 |
| ff_wcs | -20 | 1.1253 | -6.23 | 7.716 | 7.790 |  |
| ff_wcs | 85 | 1.1265 | -6.12 | 9.964 | 10.183 |  |

The rppd term is -1.6 and +0.9 mV and the supply term -2.1 and +1.9 mV, so the process term is left alone at +67.9 and -67.2 mV (+5.7 %, -5.6 %). The core current rises faster than temperature, so the share makes the PTAT part steeper (1.66 against 1.22 mV/K). The multiplier rose to 1.40 to match it, and the process term with it. Centring the tt value would give about +-6.0 %. Not kept.

## 3. Result

No attempt meets +-3 % anywhere outside tt, and cells/bias.spice is left as landed. The best worst case is 6.25 % (attempt 2). In every attempt ibp and ibn equal the landed figures to the printed digits at every point (at most 0.01 %), the start-up node stays below 2.7 mV, and t_bias is at most 1.95 us against 20 us.

The target needs a negative-slope voltage whose process spread is much smaller than the threshold's. The kit's vertical PNP (pnpMPA) is such a device. At 1 uA its emitter-base voltage moves by less than 1 mV between the kit's hbt corners, and it does not follow the MOS corners. A check outside the attempts put a diode-connected pnpMPA (10 um^2) under the cell of attempt 1 in place of the multiplier, with R3 trimmed to 84u. It gave 1.169 to 1.189 V over every point of the tables above, which is within +-0.9 % about its zero-slope value of 1.179 V. A multiplier of 1.018 would lift it to 1.2 V. The specification's device set is sg13_hv MOS, cap_cmim and rppd, so that branch was not made an attempt.
