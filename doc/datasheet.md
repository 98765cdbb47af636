# Ometune: 2 MHz Gm-C channel-select bandpass with PLL master-slave tuning

## 1. Description

Ometune is a fourth-order Gm-C bandpass filter centred on 2 MHz with a 1.2 MHz bandwidth, for the low-IF receive path of a Bluetooth radio. It is built on IHP SG13G2 from sg13_hv MOS, cap_cmim and rppd, and runs from 3.0 to 3.6 V over -20 to 85 C.

The slave filter is a leapfrog of two coupled resonators made of unit transconductors and 5 pF integrator nodes. Its centre is set by a master oscillator made of the same unit transconductors and node capacitors, which a charge-pump loop locks to a 2 MHz reference. A high-impedance mirror copies the loop's control voltage to the slave's transconductor bias, so the slave follows process, supply and temperature. The master's negative conductance is a separate cross-coupled cell whose narrow linear range sets the oscillation amplitude, so no peak detector is needed. A 4-bit capacitor trim on the slave, set once at production test through static pins, removes the rest of the master-slave mismatch.

A self-test counter on a separate 1.2 V supply counts the master's cycles over a window of reference cycles, keeps a lock flag and shifts both out to the tester through a scan register.

## 2. Block diagram

The figure below shows the blocks and their signals. Every block is a transistor-level subcircuit in cells/, and the master's core (cells/vcocore.spice) is drawn.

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

## 3. Pins

The top level, cells/ometune.spice, has the pins below.

| pin | direction | supply | description |
|---|---|---|---|
| vdd, vss | supply | | 3.0 to 3.6 V analog supply and ground |
| ref | in | vdd | 2 MHz reference, 0 to vdd |
| inp, inn | in | vdd | differential filter input, 1.2 V common mode |
| outp, outn | out | vdd | differential filter output into the next stage |
| vcm | out | vdd | 1.2 V common-mode reference for the driving stage |
| t0 to t3 | in | vdd | static trim code, t3 the most significant bit, code 8 at mid range |
| vddd | supply | | 1.08 to 1.32 V supply of the self-test logic and the level shifters |
| rst_n | in | vddd | self-test reset, active low, asserted asynchronously |
| scan_clk | in | vddd | scan clock, up to 10 MHz, low when idle |
| scan_en | in | vddd | low captures, high shifts, high when idle |
| scan_in | in | vddd | scan data in; the first bit shifted in is the window request |
| scan_out | out | vddd | last bit of the scan register |

## 4. Operating conditions

The filter is specified under the conditions below. Every bench drives the input and the reference through a real source and loads the output with the next stage.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 3.0 | 3.3 | 3.6 | V |
| vddd | 1.08 | 1.2 | 1.32 | V |
| ambient temperature | -20 | 27 | 85 | C |
| supply ramp, vdd and vddd from 0 | | 5 | | us |
| reference frequency | | 2.000 | | MHz |
| reference source impedance, edges | | 1 kohm, 5 ns | | |
| input source impedance, each side | | 1 | | kohm |
| input common mode | | vcm | | |
| input level, differential peak | | 50 | | mV |
| output load, each side | | 0.5 | | pF |

Start-up and lock are specified for supplies that rise from 0 in 5 us, with the reference applied from the end of the ramp. On a slower ramp the preset releases C1 while the supply is still low, so the lock comes later. On a 1 ms ramp with the reference running, the loop fails to lock at ff_cold, because the pump drives vctl up to vdd before the master can start, and the master does not run there.

The process corners are those of the kit: tt at 3.3 V and 27 C; ss MOS with wcs passives at 3.0 V and -20 C (ss_cold) and 85 C (ss_hot); ff MOS with bcs passives at 3.6 V and -20 C (ff_cold). The mismatch run draws ten fixed-seed samples at tt.

## 5. Electrical characteristics

The figures below were printed by run BW, CI on commit 5eaa1f9, whose circuits and benches this datasheet describes, over the four corners of section 4 (and the ten mismatch samples for the trim rows). Typical is the tt corner. Each row names its run. Source says whether a figure comes from the transistors with the master's core drawn and extracted (extracted core), from the schematic alone, or from the real-number model.

| parameter | conditions | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|---|
| centre frequency, locked, before trim (fc_mid) | 4 corners | 2.0061 | 2.0099 | 2.0138 | MHz | 1.90 to 2.10 | extracted core | BW |
| centre frequency after trim (fc_trim) | tt, 10 mismatch samples | 1.9898 | | 2.0066 | MHz | 1.97 to 2.03 | extracted core | BW |
| -3 dB bandwidth (bw) | 4 corners | 1.2125 | 1.2125 | 1.2197 | MHz | 1.02 to 1.38 | extracted core | BW |
| attenuation at 1 MHz (att1m) | 4 corners | 15.53 | 15.68 | 15.69 | dB | at least 10 | extracted core | BW |
| gain at 2 MHz, 50 mV tone (main_tt, main_all) | 4 corners | +0.355 | +0.423 | +0.424 | dB | -1 to +1 at tt, -2 to +2 | extracted core | BW |
| start and lock from power-up (t_lock) | 4 corners, 5 us supply ramp, from the ramp's start to the reference edge after which every feedback edge lies within 10 ns | 35.0 | 35.0 | 49.0 | us | at most 150 | extracted core | BW |
| master amplitude, differential peak, locked (vco_amp) | 4 corners | 153.9 | 196.8 | 263.2 | mV | 100 to 400 | extracted core | BW |
| supply power (power) | tt, 3.3 V, 27 C | | 3.834 | | mW | at most 8 | extracted core | BW |
| supply power, other corners (printed only) | ff_cold, ss_cold, ss_hot | 3.312 | | 4.692 | mW | | extracted core | BW |
| loop phase margin with the sampling lag (pll_pm) | 4 corners | 59.84 | 60.93 | 61.75 | deg | at least 45 | extracted core | BW |
| common-mode loop phase margin (cmfb_pm) | 4 corners | 70.48 | 73.41 | 75.87 | deg | at least 45 | extracted core | BW |
| bias established (bias_start) | 4 corners | 0.0 | 0.109 | 0.775 | us | at most 20 | schematic | BW |
| master frequency at vctl = vdd - 0.8 V (cover_high) | ss_hot, ss_cold | 2.5725 | | 3.2908 | MHz | at least 2.2 | extracted core | BW |
| master frequency at vctl = 0.8 V (cover_low) | ff_cold | | | 1.4554 | MHz | at most 1.8 | extracted core | BW |
| master node pair against each slave resonator (node_match) | 4 corners | 0.327 | 0.390 | 0.957 | % | at most 1 | extracted core | BW |
| pump follower phase margin (cpfollow_pm) | 4 corners | 78.72 | 80.08 | 81.40 | deg | at least 45 | schematic | BW |
| least vds - vdsat of the slave's loads (load_saturation) | tt, 10 mismatch samples | 630.7 | | 656.6 | mV | at least 0 | extracted core | BW |
| third harmonic, 50 mV peak (hd3, stretch) | tt | | -89.25 | | dBc | below -40 | extracted core | BW |
| output noise, 1 to 3 MHz (noise, stretch) | tt | | 134.7 | | uV | at most 200 | extracted core | BW |
| level shifters' duty error, 1 and 5 MHz (lvlshift_duty) | ff_cold, ss_cold | 2.494 | | 3.647 | points | at most 10 | schematic | BW |
| self-test count at the lock run's last read (scan_count) | 4 corners | 16 | 16 | 16 | cycles | exactly 16 | extracted core and RTL | BW |
| lock flag after the lock bench's own lock (flag_after_lock) | 4 corners | 16.1 | 30.6 | 32.6 | us | at least 0 | extracted core and RTL | BW |
| model against transistors, locked centre (model_fc) | 4 corners | 0.132 | 0.636 | 1.385 | % | at most 2 | model and extracted core | BW |
| worst trim step against the mean step (trim_step) | tt | | 0.190 | | LSB | at most 0.5 | model | BW |
| self-test logic bench failures (logic_bench) | model and RTL | | 0 | | | 0 | model and RTL | BW |
| unknown outputs after reset (logic_reset) | Icarus | | 0 | | | 0 | RTL | BW |
| routing violations, setup and hold slack (flow_route, flow_setup, flow_hold) | slow and fast corners, 5 % derate | | 0, 59.82, 0.12 | | -, ns, ns | 0, at least 0, at least 0 | routed counter | BW |

The drawn core alone, in signoff/vco.toml, swings 153.9 to 263.0 mV over the four corners at its 2 MHz point, DRC-clean and matched in LVS (run BW).

## 6. Test mode

The self-test counter (doc/selftest.md) counts the master's cycles over a window of W reference cycles and sets its lock flag after 4 consecutive windows of exactly W counts. A read holds scan_en low for at least 3 reference cycles, gives one capture edge on scan_clk, and then 14 shift edges with scan_en high. The scan word is given below. Its first bit out is bit 13, on scan_out right after the capture edge.

| bit | name | meaning |
|---|---|---|
| 13 | window | window in force: 0 for 16 reference cycles (8 us), 1 for 1024 (0.1 % a count) |
| 12 | lock | lock flag, set after 4 consecutive windows of exactly W master cycles, read as 0 while the reference is lost |
| 11 to 0 | count | master cycles in the last whole window, saturating at 4095 |

The flag clears on any other count, on a change of window length, when no count arrives within two windows (master stopped), and while the reference is lost.

## 7. Trim procedure

The trim code is chosen once at production test at typical conditions (doc/trim.md). The tester injects two tones at the slave's nominal -3 dB edges, 1.488 and 2.688 MHz, whose product is 4 MHz^2, and reads them at the filter's output. A centred slave passes them at equal level, and each code step lowers the balance of the two edges by 0.58 to 0.72 dB. The tester's connections and levels are given below.

| item | value |
|---|---|
| tones | 1.488 and 2.688 MHz, 50 mV peak differential each, in antiphase into inp and inn |
| source impedance | 1 kohm a side, 1.2 V common mode |
| measuring point | outp and outn, with the next stage's 0.5 pF a side kept on the load board |
| tester's probe | 1 Mohm and 0.1 pF a side |
| trim pins | static drivers through 1 kohm, 10 ns edges |
| lock check | one scan read of the self-test counter, flag 1 and count 16 |

Each tone's level is read by a Hann window over 6.72 us, ten periods of the lower tone, after 3.0 us of settling per code. The balance is B = 20 log10(A(2.688 MHz) / A(1.488 MHz)). A successive approximation over the four bits, from t3 down, keeps a bit while B stays at or above the target balance of -0.24 dB, which is the probe's own move of a centred slave. A fifth window reads the neighbour of the kept code where the search has not read it, and the code whose balance lies closest to the target is programmed. A part whose balance does not cross the target inside the code range, or whose edge reads 20 dB below its source, is rejected. The trim takes at most 49.6 us from the tones on, and about 253 us with the lock wait of 200 us and the scan read.

The procedure was run once by transient on transistors, on mismatch sample 8 of the trim bench at tt with the extracted core (`make trim-procedure`, run TP3). It picked code 9, which the trim bench picks for the same sample from its AC at the held lock. The trim bench holds its released lock for 10 us, not the lock bench's 30 us of DR-4, because it starts from a held 2 MHz point, and its code is read at the held control voltage.

## 8. Layout and its frequency shift

The master's core (cells/vcocore.spice: the two integrators, Gm2, negres and the 16 node plates) is drawn by layout/vcocore.tcl from the kit's generators. The transistors sit in four rows above a 4 x 4 capacitor array, in which every row and every column holds each of the nodes ap, an, op and on once. Each node's four plates are equal (27.38 um on ap and an, 28.40 um on op and on) and point-symmetric about the array's centre, so every node's centroid is the array's centre. A ring of 16 dummy strips of 6 um on vss gives the outer plates the edge of the inner ones. The core measures 246 x 450 um (110,830 um^2), is DRC-clean and matches its schematic in LVS (run BK).

![Master core layout](vcocore_layout.png)

The extraction (capacitance only, so the same at every corner) finds the wiring capacitance below on each resonator node. Part of it couples one node to another, which the transconductors drive in antiphase.

| node | wiring, total, fF | of which to the other resonator nodes, fF |
|---|---|---|
| ap | 244.0 | 75.8 |
| an | 245.5 | 59.3 |
| op | 146.0 | 39.4 |
| on | 141.2 | 56.3 |

A slave node carries four 28.84 um plates (4.99 pF). The master's nodes carry less MIM by what their extra cells and the wiring add: node a (negres, Gm2) carries 4.50 pF, 0.49 pF less, and node b (the limiter's input) 4.84 pF, 0.15 pF less. Of these cuts, about 0.16 pF on node a and 0.10 pF on node b stand for the wiring, and they re-centred the master on the slave. The vco bench runs the drawn core alone at vctl = 1.5 V, with the schematic core and with the extracted one. The shift is given below (run BK).

| corner | schematic core, MHz | extracted core, MHz | shift, % |
|---|---|---|---|
| tt | 2.3908 | 2.3230 | -2.837 |
| ss_cold | 2.1536 | 2.0988 | -2.542 |
| ss_hot | 1.7428 | 1.6983 | -2.552 |
| ff_cold | 3.2629 | 3.1603 | -3.145 |

Through the loop, the schematic core lacks the wiring that its plate cut stands for, so its master runs fast and the loop locks the slave low. The whole circuit's lock with each core is given below (lock bench from power-up, runs BW and BM).

| corner | core | lock vctl, V | fc_mid, MHz | t_lock, us |
|---|---|---|---|---|
| tt | extracted | 1.3298 | 2.0099 | 35.0 |
| tt | schematic | 1.2981 | 1.9465 | 38.0 |
| ff_cold | extracted | 1.0457 | 2.0096 | 49.0 |
| ff_cold | schematic | 1.0179 | 1.9384 | 76.0 |

With the extracted core, whose wiring the plate cut stands for, the slave locks within 0.5 % of 2 MHz at both corners, and the schematic core would leave it 3.2 % low at tt and 3.5 % low at ff_cold. Run BM used the trapezoidal rule, which moves the lock bench's fc_mid by at most 0.15 % against gear (runs BT and BU).

## 9. Typical curves

The plots below are drawn by `make plots` (doc/plots/) from the outputs of a sign-off run: run BW's folder, by `make plots RUN=FOLDER` (run PL15).

![Slave response at the four corners, held lock](plots/filter_response.png)

![Control voltage from power-up at tt](plots/lock_vctl.png)

![Master waveform, locked, at tt](plots/vco_wave.png)

![Centre against trim code, ten mismatch samples](plots/trim_centre.png)

![Self-test counter, routed](plots/selftest_layout.png)

## 10. Status

Every row of the specification is met. In CI both configurations end SIGNOFF PASS (run BW), and so do their release forms (runs BO and BX). The project's own design targets and goals listed below stay open, each with its reason in signoff/pending and its attempts in doc/attempts/. No sign-off row judges them.

| item | what is missed | attempts |
|---|---|---|
| lock_window | R-1: ff_cold locks 0.246 V above the control window's bottom, against a goal of 0.3 V inside at every corner | three (doc/attempts/lock_window.md) |
| transient_range | R-10 and R-13: the whole-circuit transient can stop on a new trajectory, because the compiled transistor models have no voltage limiting | three (doc/attempts/transient_range.md) |
| ota_noise | DR-11: the transconductor's noise excess factor is 5.0 to 5.4 against a design target of 2.7 | three (doc/attempts/ota_noise.md) |
| ota_linearity | the transconductor's Gm moves 3.2 % at 350 mV at ff_cold against a design target of 0.7 %. Attempts 3 and 4 meet it in the cell but not in the whole circuit | four, not out of reach (doc/attempts/ota_linearity.md) |
| vcm_crossing | vcm moves +7.4 % and -7.3 % at the process crossings against +-3 % | three (doc/attempts/vcm_crossing.md) |
| ci_time | CI's benches take about 191 core-minutes against 160 | three (doc/attempts/ci_time.md) |
