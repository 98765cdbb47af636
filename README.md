# Ometune

Ometune is a 2 MHz Gm-C channel-select bandpass filter for the low-IF receive path of a Bluetooth radio, on IHP SG13G2 (sg13_hv MOS, cap_cmim, rppd) from a 3.0 to 3.6 V supply over -20 to 85 C. A fourth-order slave filter, a leapfrog of two coupled resonators with 1.2 MHz bandwidth, is tuned by a phase-locked master: a Gm-C oscillator built from the filter's own transconductors and capacitors is locked to a 2 MHz reference, and a high-impedance mirror copies the loop's control voltage to the slave's transconductor bias. The master's negative conductance is a separate, simple cell whose narrow linear range sets the oscillation amplitude, so no peak detector is needed. A 4-bit capacitor trim on the slave, set through static pins, removes the rest of the master-slave mismatch.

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

@RESULTS@

## 3. Use

The test command is `make test`. It runs the tcltest suites in tests/ and then `signoff run` whole on each configuration in signoff/, prints signoff/pending, and fails on any verdict other than SIGNOFF PASS or SIGNOFF OPEN. Only SIGNOFF PASS is signed off: SIGNOFF OPEN means that every failing item stands on the pending list. `make sim` runs the whole circuit from power-up at the typical corner and prints its figures. `make runtime` times that run. `bash .ci/run` installs what the project uses and runs `make test`.

## 4. Folders

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: ota, negres, captrim, limiter, refbuf, pfd, cp, lf, mirror, bias, and the levels vco, bpf, loop, ometune |
| benches/ | ngspice decks of the sign-off benches and the block benches |
| scripts/ | Tcl measurements, the trim picker and the command benches |
| tests/ | tcltest suites; tests/cases/ holds the inputs they use |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| docs/ | review table, design failures, run table, attempts |

## 5. Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under $PDK_ROOT, Tcl 8.6 with tcltest, GNU make, and `signoff`, the project's sign-off command, whose last line is its verdict.
