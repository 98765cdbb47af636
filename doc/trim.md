# Ometune production trim

## 1. Design

The master is locked to the 2 MHz reference and the mirror copies its control voltage to the slave, so the slave's centre follows the master's except for their mismatch. The 4-bit capacitor trim on the slave's eight nodes removes that rest. Each code step adds one 72 fF unit to every node and lowers the centre by about 1.25 %, and code 8 (t3 high) is mid range.

The code is chosen once at production test at typical conditions. The tester drives two tones into the filter's input, one at each nominal -3 dB edge of the passband, 1.488 MHz and 2.688 MHz. Their product is 4 MHz^2, so they sit at equal distance from 2 MHz on a log scale, and a centred slave passes them at equal level. A centre that is high lifts the upper edge and drops the lower one. The tester reads both tones at the differential output through its own load, forms the balance of the two edges and searches the codes for the one closest to the target balance of section 6. The loop stays locked throughout, since the trim pins reach only the slave.

## 2. Tester connections

The tester uses the pins below. Every other pin is left as in the application.

| pin | tester connection | level |
|---|---|---|
| vdd, vss | supply | 3.3 V |
| ref | 2 MHz square wave, 5 ns edges, through 1 kohm | 0 to vdd |
| inp, inn | two-tone source in antiphase, 1 kohm a side | 1.2 V common mode, section 3 |
| outp, outn | measuring point, tester's load of section 3 | differential |
| t0 to t3 | static drivers, 10 ns edges, through 1 kohm | 0 or vdd |
| vddd | supply of the self-test logic | 1.2 V |
| rst_n, scan_clk, scan_en, scan_in, scan_out | scan port of the self-test counter (Ometune self-test counter, section 4), read once for the lock flag | 0 or vddd |

The tones are read at outp and outn. The resonators' inner nodes carry no pad, and a probe on them would load a resonator directly.

## 3. Levels and load

The tester's source and load are given below. The source impedance is that of the benches, and the inputs are transconductor gates, so a lower tester impedance changes nothing at these frequencies.

| quantity | value |
|---|---|
| lower tone | 1.488 MHz, 50 mV peak differential (25 mV a side) |
| upper tone | 2.688 MHz, 50 mV peak differential (25 mV a side) |
| source impedance | 1 kohm a side |
| input common mode | 1.2 V |
| next stage's input, kept on the load board | 0.5 pF a side to ground |
| tester's active probe | 1 Mohm and 0.1 pF a side to ground |
| edge levels at the output | -1.7 to -4.0 dB against the source at the codes of run TP1, 31 to 41 mV peak differential |

Both tones together give at most 100 mV peak at the input and about 80 mV at the output. The unit transconductor compresses by 0.14 % at 200 mV peak, so the edge levels stay within about 0.01 dB of their small-signal values. The output noise of 134.7 uV from 1 to 3 MHz leaves about 45 uV in each tone's Hann bin of section 5, which gives the balance a spread of about 0.015 dB rms from one reading to the next.

The next stage's 0.5 pF is part of the output node's design capacitance, so the load board keeps it. The probe's 1 Mohm draws 1.2 uA a side from the outputs' 1.2 V common mode, which the output cells' common-mode loops absorb. Its 0.1 pF comes on top of the next stage's on the output resonator alone. It lowers that resonator's centre by about 0.9 % and moves the balance of a centred slave by -0.24 dB, a third of a code step, which the target balance of section 6 takes out.

## 4. Sequence and times

The tester runs the steps below. The lock wait covers the specification's 150 us lock time and the counter's flag, which the lock runs set 16.1 to 33.6 us after lock. Each window holds ten periods of the lower tone, and each code change is followed by 3.0 us, eight time constants of the slave's 0.375 us envelope, before the next window opens.

| step | action | time |
|---|---|---|
| 1 | vdd, vddd and ref applied, code 8 on t3 to t0, rst_n pulsed low | 0 |
| 2 | wait for the loop's lock | 200 us |
| 3 | scan read of the lock flag and the count (flag 1, count 16, else the part is rejected) | 3 us |
| 4 | tones on, settling | 4 us |
| 5 | window at code 8 | 6.72 us |
| 6 | next code of the search on t3 to t0, 20 ns after the window, then settling | 3.0 us |
| 7 | window at that code | 6.72 us |
| 8 | steps 6 and 7 again, until the search is complete (4 or 5 windows in all) | up to 29.2 us |

From the tones on, the trim takes at most 49.6 us, and the whole procedure about 253 us with five windows. The tester computes each window's levels before it sets the next code, so a slower tester adds its own computing time to each settling step.

## 5. Tone levels

Each tone's level is the peak amplitude of the differential output at that tone's frequency, by a Hann window over the 6.72 us window. The 1.488 MHz tone runs exactly ten periods there and the 2.688 MHz tone 18.06. The two tones have no common period shorter than 20.8 us, and the Hann window makes one unnecessary. The bins are 148.8 kHz wide, the other tone lies 8.1 bins away and the master's 2 MHz 3.4 bins or more, and a 2 MHz line 20 dB below the tones moves a level by less than 0.01 dB (tests/trim_procedure.test). A code is taken as failed, the tone missing, if either edge reads 20 dB or more below its source, as scripts/trim_pick.tcl does on the AC figures.

The balance of a code is the upper edge's level against the lower edge's, in dB.

B(c) = 20 log10(A(2.688 MHz) / A(1.488 MHz))

## 6. Decision rule

The tester picks the code whose balance is closest to the target balance B_t = -0.24 dB, the probe's own move of a centred slave (section 7.2). A tie goes to the lower code, and a part whose balance stays above B_t at code 15, or below it at code 0, is rejected, as in scripts/trim_pick.tcl with B_t = 0 on the AC figures without the probe.

The search is a successive approximation over the four bits, from t3 down. Each trial sets its bit on top of the bits kept so far and keeps it while B is at or above B_t. After four windows the kept code r is the highest with B(r) at or above B_t. Every code step adds capacitance to every node, so B falls with the code. Over all 16 codes of the ten samples of run BI's trim bench, each step lowered the balance by 0.58 to 0.72 dB, and none raised it. With B falling, every code up to r lies at least as far above B_t as r does and every code above r lies at least as far below it as r + 1 does, so the closest code is r or r + 1. The search has read r + 1 already when r is even, and r when it is above 0. A fifth window reads the missing one, r + 1 for an odd r below 15, or code 0 for r = 0. On a slave of 0.7 dB a step, the search picked the same code as scripts/trim_pick.tcl on all 16 codes for 150 centres across the range (tests/trim_procedure.test).

For example, a slave whose balance is +0.68 dB at code 8 and falls 0.7 dB a step is read at codes 8, 12, 10 and 9. Codes 12, 10 and 9 fall below B_t, r is 8, and code 9 has been read. Code 9 is picked if its balance lies closer to B_t than code 8's.

## 7. Transistor runs

### 7.1 Procedure on one mismatch sample

`make trim-procedure` runs the procedure by transient on one mismatch sample at tt, on the extracted master core (benches/production.toml, scripts/trim_procedure.tcl). The sample's mismatch comes from the header that sign-off writes into each sample's folder of a trim run, which the decks include in place of their own. Sign-off runs either no sample or two or more, and another seed draws another set, so one sample of the trim run's draw cannot be run through it alone. The transient holds vctl at the trim bench's searched 2 MHz point and releases it at 8.5 us, as the trim bench's lock run does. The whole circuit has no operating point and a sample's slave path can miss one (Ometune design failures, items 9 and 57), and a lock from power-up would add at least 35 us of whole-circuit transient. The held point's search repeats the trim bench's decks, so for the same draw it finds the same control voltage. The tones come on at 16 us, and the first window opens at 20 us. The deck's control block runs the search of section 6 in the same transient and steps the trim sources with 10 ns edges. The bench then reads every window again from the waveforms and fails unless the checks below hold.

| check | limit |
|---|---|
| code on the pins t3 to t0 in each window | the code the deck set |
| each window's balance, the bench's reading against the deck's | within 0.01 dB |
| the deck's search, replayed on the bench's readings | the same kept code |
| each edge against its source | less than 20 dB below |
| every reference edge from 20 us on | within 10 ns of its feedback edge |
| the search point against the trim bench's | equal to the printed digit |
| the procedure's code against the trim bench's | equal |

The trim bench's own code for the sample is read from the trim run's folder where its netlist is this tree's, and otherwise the trim bench runs on the same header beside the procedure. The check of the search point was added after run TP3, whose search points, like TP1's, equal the trim bench's.

Run TP1 is sample 8 of run BI. Its AC balance at code 8 is +0.68 dB, so the search has to move off mid code. The readings of run TP1 are listed below.

| window | code | lower edge, dB | upper edge, dB | balance, dB | AC balance with the probe, dB (run TP2) | kept |
|---|---|---|---|---|---|---|
| 20.00 to 26.72 us | 8 | -2.9776 | -2.5571 | +0.4204 | +0.4376 | yes |
| 29.72 to 36.44 us | 12 | -1.7216 | -4.0048 | -2.2832 | -2.2661 | no |
| 39.44 to 46.16 us | 10 | -2.3074 | -3.2594 | -0.9520 | -0.9420 | no |
| 49.16 to 55.88 us | 9 | -2.6331 | -2.9023 | -0.2692 | -0.2578 | no |

The search kept code 8 and had read code 9, so it ended after four windows. Code 9 lies 0.029 dB from the target and code 8 0.660 dB, so the procedure picked code 9. The trim bench, run on the same header in the same run, picked code 9 from its AC at the held lock, as run BI's trim bench had. Its search point (1.33476 V) and held point (1.33347 V) equal run BI's, and so do those of the procedure's own transient, so the draw is the same. The transient's balances lie 0.010 to 0.017 dB below the AC's with the probe. The loop held its lock through the four codes, with 72 reference edges from 20 us on, the worst within 1.6 ns of its feedback edge, and vctl at 1.33330 V against the trim bench's 1.33333 V. The transient ran the whole 55.88 us without a stop.

Code 9's balance lies only 0.029 dB below the target, so the last trial's decision is a close one. Either outcome picks code 9. Kept, it would make r = 9, and a fifth window at code 10 would read about -0.95 dB.

### 7.2 The probe's move

Run TP2 read every sample of run BI's trim bench again on the slave's path at that bench's held lock, nodesets and header, at every code, with and without the tester's probe. The probe's 1 Mohm reaches ground through 1 F there, so the operating point stays the trim bench's own. The slave's path holds no part of the master core, so the core's redraw of section 7.3 moves these figures only through the held vctl, by 0.36 mV on sample 8. The results are listed below.

| sample | trim bench's code | probe's move at that code, dB | pick without the probe | pick with the probe, B_t = 0 | pick with the probe, B_t = -0.24 dB |
|---|---|---|---|---|---|
| 1 | 9 | -0.2356 | 9 | 8 | 9 |
| 2 | 8 | -0.2419 | 8 | 7 | 8 |
| 3 | 9 | -0.2377 | 9 | 9 | 9 |
| 4 | 8 | -0.2324 | 8 | 8 | 8 |
| 5 | 8 | -0.2422 | 8 | 8 | 8 |
| 6 | 9 | -0.2389 | 9 | 9 | 9 |
| 7 | 9 | -0.2328 | 9 | 9 | 9 |
| 8 | 9 | -0.2369 | 9 | 9 | 9 |
| 9 | 9 | -0.2408 | 9 | 9 | 9 |
| 10 | 8 | -0.2345 | 8 | 8 | 8 |

Without the target, the probe alone moves the pick of samples 1 and 2 by one code. With B_t = -0.24 dB every sample gets the trim bench's code. The probe's move depends a little on the code. On sample 8 it is -0.240 dB at code 0, -0.256 dB at code 4, -0.244 dB at code 8 and -0.175 dB at code 15, so over codes 6 to 11 the target is within 0.02 dB of the probe's move, 0.03 of a code step, and within 0.07 dB at code 15.

### 7.3 Procedure on the master core with equal plates

Run TP3 repeated run TP1 on the master core redrawn with four equal plates a node, the trim bench running beside it on the same header. Its search point moved to 1.33431 V and its held point to 1.33294 V, and the trim bench's AC balance of sample 8 to +0.6615 dB at code 8. The readings are listed below, with the trim bench's AC balance without the probe from the same run.

| window | code | lower edge, dB | upper edge, dB | balance, dB | trim bench's AC balance, dB | kept |
|---|---|---|---|---|---|---|
| 20.00 to 26.72 us | 8 | -2.9694 | -2.5651 | +0.4043 | +0.6615 | yes |
| 29.72 to 36.44 us | 12 | -1.7153 | -4.0137 | -2.2984 | -2.0773 | no |
| 39.44 to 46.16 us | 10 | -2.2975 | -3.2709 | -0.9733 | -0.7338 | no |
| 49.16 to 55.88 us | 9 | -2.6226 | -2.9135 | -0.2909 | -0.0411 | no |

The procedure picked code 9, 0.051 dB from the target against 0.644 dB for code 8, and the trim bench picked code 9. The transient's balances lie 0.22 to 0.26 dB below the AC's without the probe, the probe's move of section 7.2 and the 0.01 to 0.02 dB of run TP1. The loop held its lock, the worst reference edge within 1.0 ns of its feedback edge, and the transient ran through without a stop.

## 8. Runs

The runs behind these figures are listed below, with their commands. Each ran from a clone of main with the master core's GDS built by `make layout` in that clone. Runs TP1 and TP2 ran on commit 804619a with the procedure's files added, TP1 before its netlist comparison ignored comment lines (commit 7348493), so it ran the trim bench beside it although run BI's netlist was the same.

| run | started | circuit | command |
|---|---|---|---|
| TP1 | 21:05 on 24 December | 804619a | `make trim-procedure PROCEDURE_RUN=/work/runs/trimproc/TP1 PROCEDURE_TRIM=/work/ci6/main/build/signoff/ometune TRIM_SAMPLE=8` |
| TP2 | 21:20 on 24 December | 804619a | `signoff sim benches/production.toml trim_probe --corner tt -D trim_run=/work/ci6/main/build/signoff/ometune --out /work/runs/trimproc/TP2/out` |
| TP3 | 21:41 on 24 December | c4650d6, equal plates | `make trim-procedure PROCEDURE_RUN=/work/runs/trimproc/TP3 PROCEDURE_TRIM=/work/ci6/main/build/signoff/ometune TRIM_SAMPLE=8` |

/work/ci6/main/build/signoff/ometune is run BI's sign-off folder. Run TP1 took 1716 s of wall time on 8 cores shared with other runs (load average about 14). Its search took 5.5 min and its whole-circuit transient 23.0 min, and the trim bench ran beside them for 15 min. TP1's CPU time was not recorded, and the make target has printed it since. Run TP3 took 2660 s of user and 11 s of system CPU for its search, its transient and the trim bench beside them, in 1839 s of wall time on the same machine. Run TP2 took 16 min of wall time for the ten samples' AC runs.
