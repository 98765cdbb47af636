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
```

## 2. Results

CI runs `make test`, which signs off signoff/ometune.toml and signoff/vco.toml; only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure stands on signoff/pending. Run AP, `bash .ci/run` on a fresh clone at 04:08 on 24 December, passed in 2056 s on 8 cores, with signoff/ometune.toml SIGNOFF OPEN and signoff/vco.toml SIGNOFF PASS (doc/runs.md, section 2).

The table below gives each row of the specification with its limit, the worst figure over the corners where it is judged, the corner that gave it, and its status. Every figure is from transistor-level schematics with the master's core drawn and extracted (capacitance only), and every one was printed by run AK, the sign-off run at 01:02. Runs AO and AP printed the same figures, as did the same benches on this netlist in runs R, S, U, V and W. doc/runs.md names every run.

| row | limit | worst figure | corner | status | run |
|---|---|---|---|---|---|
| fc_mid, locked centre before trim | 1.90 to 2.10 MHz | 2.0143 MHz (tt 2.0106, ff_cold 2.0105, ss_cold 2.0098) | ss_hot | met | AK |
| fc_trim, centre after trim, 10 samples | 1.97 to 2.03 MHz | 1.9926 to 2.0103 MHz on all ten samples, codes 8 and 9 | tt | met | AK |
| bw, -3 dB bandwidth | 1.02 to 1.38 MHz | 1.2221 MHz | ss_cold | met | AK |
| att1m, attenuation at 1 MHz | at least 10 dB | 15.58 dB | ss_cold | met | AK |
| t_lock, start and lock from power-up | at most 150 us | 58.0 us (tt 35.0, ss_cold 41.0, ss_hot 45.0) | ff_cold | met | AK |
| vco_amp, differential peak, locked | 100 to 400 mV | 153.9 mV (ff_cold) to 263.3 mV (ss_hot); the drawn core alone 154.0 to 263.1 mV (signoff/vco.toml) | all | met | AK |
| power, tt 3.3 V 27 C | at most 8 mW | 3.836 mW | tt | met | AK |
| main_tt, 2 MHz tone gain | -1 to +1 dB | +0.424 dB | tt | met | AK |
| main_all, 2 MHz tone gain | -2 to +2 dB | +0.425 dB (ss_hot +0.356) | ss_cold | met | AK |
| pll_pm, loop phase margin with the sampling lag | at least 45 deg | 59.84 deg (crossover 60.0 kHz) | ff_cold | met | AK |
| cmfb_pm, common-mode loop at the most shared node | at least 45 deg | 70.48 deg | ff_cold | met | AK |
| bias_start, bias established | at most 20 us | 0.775 us | ss_hot | met | AK |
| node_match, master node pair against each slave resonator (project row) | at most 1 % | 0.922 % (tt 0.350, ss_cold 0.889, ff_cold 0.372) | ss_hot | met | AK |
| cover_high, f at vdd - 0.8 V (project row) | at least 2.2 MHz | 2.5716 MHz | ss_hot | met | AK |
| cover_low, f at 0.8 V (project row) | at most 1.8 MHz | 1.4546 MHz | ff_cold | met | AK |
| cpfollow_pm, the pump's dummy-node follower (project row) | at least 45 deg | 78.72 deg | ff_cold | met | AK |
| load_saturation, least vds - vdsat of the slave's loads on each mismatch sample (project row) | at least 0 mV | 629.6 mV | tt, sample 6 | met | AK |
| model_fc, model against transistors | at most 2 % | no model yet | | pending | |
| logic_bench, logic_reset, flow_route, flow_setup, flow_hold | 0 failures, 0 unknown, 0 violations, slack at least 0 | no self-test logic yet | | pending | |
| hd3 (stretch), 50 mV peak | below -40 dBc | -89.1 dBc | tt | met, printed only | AK |
| noise (stretch), output noise from 1 to 3 MHz, an estimate from .noise | at most 200 uV | 134.7 uV | tt | met, printed only | AK |

The master now runs 2 to 3 us after the bias reaches 90 %, because a replica presets the loop filter's C1 at power-up, and every corner locks within 58 us. The whole-circuit transient needs 2 ns steps and slower Schmitt nets in the limiter to run at all (doc/failures.md item 25). The list signoff/pending carries every open item with its reason.

A few figures of the blocks, from their first-cut block benches at tt (design runs outside the sign-off configuration): the unit transconductor gives 74.5 uA/V with 0.14 % compression at 200 mV and 0.42 % at 350 mV peak, 44.7 dB of DC gain and a noise excess factor of 5.2 (ota_gm, ota_ac, ota_noise); the pump gives 5.25 uA up and 5.21 uA down (pfdcp_match); the loop filter is 59 kohm, 155 pF and 5 pF (lf_ac).

The simulator runs with vntol = 50 uV, abstol = 10 pA and rshunt = 1e11 (10 pS from each node to ground), set in signoff/ometune.toml; the reasons are in doc/failures.md.

## 3. Use

The test command is `make test`. It runs the tcltest suites in tests/, draws the master's core (`make layout`), and then `signoff run` whole on each configuration in signoff/, prints signoff/pending, and fails on any verdict other than SIGNOFF PASS or SIGNOFF OPEN. Only SIGNOFF PASS is signed off: SIGNOFF OPEN means that every failing item stands on the pending list. `make sim` runs the whole circuit from power-up at the typical corner and prints its figures. `make runtime` times that run. `make layout-png` redraws doc/vcocore_layout.png from the GDS. `make crossings` runs every block bench at the four corners and three crossings. `make step` steps the locked loop's reference at the four corners (DR-3). `bash .ci/run` installs what the project uses and runs `make test`.

## 4. Folders

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: ota, negres, vcocore, captrim, limiter, refbuf, pfd, cp, lf, mirror, bias, and the levels vco, bpf, loop, ometune |
| layout/ | the Magic Tcl script that draws vcocore from the kit's generators, and the layout plot's generator |
| benches/ | ngspice decks of the sign-off benches and the block benches, and benches/blocks.toml, the block benches' configuration at the corners and crossings (`make crossings`) |
| scripts/ | Tcl measurements, the trim picker and the command benches |
| tests/ | tcltest suites; tests/cases/ holds the inputs they use |
| signoff/ | the sign-off configurations (ometune.toml, kind models; vco.toml, kind analog, the drawn core), the locked limits and the pending list |
| doc/ | review table (design_review.rst), design failures, run table, the layout plot |

## 5. Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under $PDK_ROOT, Magic and KLayout for the drawn core, Tcl 8.6 with tcltest, GNU make, and `signoff`, the project's sign-off command, whose last line is its verdict.
