# Ometune design failures

Each design failure met on the way is kept here with its symptom, its cause and the fix.

## 1. Transconductor: series triode degeneration
Symptom: with beta1/beta2 = 8 and the two triode devices in series between the sources, Gm was 34 uA/V instead of 73, and compression was -9 to -18 % at 200 mV peak (ota_gm, tt).
Cause: in series the devices give Gm = gm1/(1 + beta1/beta2). The form gm1/(1 + beta1/(4 beta2)), and its best ratio of 6 to 10, hold for the two devices side by side between the sources, each gated by one input.
Fix: the triode devices were put side by side with beta1/beta2 = 7.9. Gm is 74.5 uA/V and dGm is -0.14 % at 200 mV and +0.42 % at 350 mV (ota_gm, tt).

## 2. Transconductor: CMFB tail out of headroom
Symptom: at ss_hot with 1.7 times the tail current and 0.2 V single-ended swing the CMFB tail had -0.01 V of margin.
Cause: narrow sensing devices (4u/1u) need a large source-gate voltage, and their degeneration drops another 0.1 V.
Fix: sensing devices widened to 8u/1u. The margin is 0.13 V and the common-mode loop keeps 73.7 deg at k = 2.7 (ota_cmfb, tt).

## 3. Bias: vcm from a unit current into rppd cannot hold +-3 %
Symptom: a PTAT core current into rppd plus one NMOS diode gave vcm with zero temperature slope only near 0.88 V. Scaled to 1.2 V by more drop on the resistor, vcm rose by 0.2 mV/K at tt.
Cause: the zero-slope sum of a gate-source voltage and a PTAT drop sits at the gate-source voltage extrapolated to 0 K, about 0.9 V for the hv NMOS, not at 1.2 V.
Fix: a gate-source voltage multiplier (1 + Ra/Rb = 1.37 across a wide NMOS) under the PTAT drop lifts the zero-slope point to 1.2 V. vcm spans 1.167 to 1.232 V over the four corners (bias_op), the residue being the threshold spread between ss and ff.

## 4. Limiter: latching load made the comparator slow
Symptom: 23 to 28 ns of delay at 200 mV peak, 61 ns at 50 mV, and 34 mV of hysteresis (pfdcp_inputs, tt).
Cause: a cross-coupled load 1.2 times the diode load latched. With the input pair fully steered, the losing node fell to 0.07 V and needed tens of ns to recharge past the threshold.
Fix: diode loads with a 2.5 uA PMOS bleed each and no cross pair. The losing node stays near 0.9 V, and the delay is 8.7 to 11.5 ns over the corners.

## 5. Limiter: output chattered at each rising edge
Symptom: three output edges within 1 ns at every rising crossing, and a hysteresis ramp that read -66 mV.
Cause: the single-ended node slewed slowly through the first inverter's threshold. That inverter's own edge, through its Miller capacitance, and the gate kick of output-steered hysteresis switches pushed the node back across the threshold.
Fix: a small Schmitt stage on that node, which also gives the hysteresis (10.7 to 11.3 mV at the input over the corners). The output-steered hysteresis current was removed.

## 6. Master: node a carries more capacitance than a slave node
Symptom: at the same tail bias the master ran about 4 % below the slave (2.06 MHz slave at 55 uA against 1.98 MHz master).
Cause: negres adds about 0.34 pF a net and Gm2 another input and output to node a, and the limiter loads node b, none of which a slave node carries.
Fix: node a's MIM is cut to 4.67 pF and node b's to 4.95 pF, so both master nodes match the slave's 5.7 pF.

## 7. Loop margin: the first computation left out 2 pi
Symptom: the pll bench printed a 476 kHz crossover and 4 deg of margin at tt with a 5.2 uA pump and 2.1 MHz/V.
Cause: the loop gain was written as Icp Kvco Z / (j f) instead of Icp Kvco Z / (j 2 pi f), and its test derived the expected crossover from the same expression, so the test could not see it.
Fix: the gain carries the 2 pi, and the test now builds its expected value from the detector gain Icp / (2 pi) and the VCO gain 2 pi Kvco / s separately.

## 8. Whole loop: ngspice's transient stopped at the detector's edges
Symptom: every whole-circuit lock run stopped between 4 and 66 us with "timestep too small", the trouble node moving between the bias lines, vctl and the reference buffer. Tighter or looser tolerances, gear or trapezoidal integration, KLU, gmin and rshunt each moved the stop but never removed it. A deck of the bias, detector and pump with ideal clock edges reproduced it in 10 s.
Cause: the detector's minimum-length (0.45 um) hv gates. With the detector driven by ideal edges alone, or the pump by ideal pulses alone, the transient ran; with the detector's own edges into the pump it stopped, with a real or an ideal bias.
Fix: every gate of the detector, the reference buffer and the limiter's Schmitt and output stages is 1 um long. The bias, detector and pump deck then runs 150 us, and the tolerances are reltol = 5e-3, vntol = 50 uV and abstol = 10 pA, with rshunt = 1e11 (10 pS from each node to ground, below every conductance of the design).

## 9. Whole circuit: no operating point
Symptom: .op of the whole circuit failed in gmin stepping, source stepping and the transient operating point, at every vctl; the AC of the lock bench, the cmfb bench and the noise bench got no operating point.
Cause: the master's balanced solution leaves the limiter at its Schmitt point, and the detector's latches then have no consistent state. The master with its limiter, the loop with fixed inputs and the slave each converge alone.
Fix: the slave's AC and .noise at the held lock run on the slave's own path (bias, mirror and filter, with vctl held), and the common-mode loop of each node on the path that holds it. The lock bench checks the held operating point's bias and vbp_flt against the transient's means.

## 10. Whole loop: the detector lost its state at loose tolerances
Symptom: with reltol = 5e-3 the lock run at tt held phase lock from 97 to 114 us and then lost it. The pump stayed on for a whole reference period, and vctl jumped by 0.25 V. The run ended unlocked.
Cause: at that tolerance the simulator stepped 2.6 ns across coincident reference and feedback edges, which is shorter than the detector's reset loop, so the flip-flops' sequence was not resolved. A deck with the detector and pump alone moved 15 % more charge per cycle at 5e-3 than at 1e-3.
Fix: reltol is left at ngspice's 1e-3. With the longer gates of failure 8, the whole lock run completes at that tolerance and holds lock from 124 us.

## 11. Trim search: the master does not start at 0.8 V in a short run
Symptom: the trim bench's first search point, vctl = 0.8 V, gave no frequency in its 16 us run.
Cause: at 0.8 V the mirror gives about 0.26 of the lock current, and the master needs most of 16 us to build up. In the lock run, too, it passes 100 mV only at about 27 us, when vctl has risen to about 0.8 V.
Fix: the trim search brackets from 1.0 V. The long acquisition from a dead start is what makes t_lock 124 us at tt.

## 12. Trim bench: the lock's stop condition stayed set for the AC runs
Symptom: every sample of the first sign-off trim run failed with "time: no such node" in its AC runs.
Cause: the loop is released by `stop when time = 8u` and `resume`, and ngspice keeps that condition after the transient, so each later operating point and AC sweep looked for a time vector.
Fix: `delete all` after the release.

## 13. Search: the master does not start at 0.8 V at the slow corners
Symptom: the pll bench stopped at ss_cold and ss_hot with unmeasured crossings in its first run.
Cause: at 0.8 V the mirror's current at the slow corners is too low for the master to build up within 22 us.
Fix: the search reads such a point as no oscillation, below 2 MHz for its bracket, and prints no f_low there. The coverage row at the bottom of the window is judged at ff_cold only.

## 14. Trim bench: released at a random phase, the loop hunts
Symptom: 8 of 10 mismatch samples released at 4 us held no phase lock within 38 us. vctl swung from 1.12 to 1.50 V and the skew slipped whole cycles.
Cause: the held master is on frequency but at a random phase against the reference, and each of the first pump pulses steps vctl by about 0.3 V through the 59 kohm zero resistor.
Fix: 1 us before the release the bench moves its reference onto the master's limiter edges, so the loop starts in lock.

## 15. Trim bench: the slave's operating point under mismatch
Symptom: at one mismatch sample the bias, mirror and filter deck failed gmin and source stepping.
Cause: that sample's draw. The self-biased reference has a second, dead solution that the stepping can fall into.
Fix: the bias nodes are given nodesets from the whole circuit's means, and the held operating point is still checked against the whole circuit.

## 16. Detector: a slow feedback edge set the dn flip-flop
Symptom: with the pump halved and the mirror recentred (not yet on main), the loop at ss_hot never locked. vctl wandered from 1.54 to 1.80 V with the master at 1.64 to 2.0 MHz, and dn pulses of 200 to 350 ns followed the falling edges of fb.
Cause: with a slow clock edge the flip-flop's master latch already saw the clock low while its set gate still saw it high. The detector and pump alone with clean edges gave the right net current.
Fix: two inverters on each detector input, written but not yet confirmed in simulation. The pump, mirror and preset changes stay off main until it is.

## 17. Whole loop: ff_cold stopped at 17.4 us
Symptom: with the changes of item 16 the ff_cold lock run stopped with "timestep too small" at 17.4 us at xdut.ibn, at the limiter's Schmitt flip.
Cause: not found. Wire loads on the Schmitt nets moved the stop to 24.6 us (limiter pb), gear integration to 33.5 us (bias n1), and vntol = 1 uV with abstol = 1 pA to 5.96 us (reference buffer). The step collapses to 1.25e-20 s, so Newton fails on a frozen state. The compiled MOS model's charge derivatives near vds = 0, in the detector's always-on transmission gates, are suspected but not shown.
Fix: open (R-10).

## 18. Node match: the master's extra devices move with bias
Symptom: the nodes bench reads the master pair 0.27 % off the slave at tt, +0.94 % at ff_cold and 1.03 % at ss_hot with the extracted core, and the sign differs between corners.
Cause: negres, Gm2 and the limiter add device capacitance to the master's nodes that changes with the locked bias and temperature, while the MIM cut that balances them is fixed.
Fix: the nodes bench held vctl at vdd / 2, which is not the current the loop locks to (1.8 V at ff_cold against a lock at 1.05 V, 1.5 V at ss_hot against 1.73 V). It now holds vctl where the slave's own AC centre is 2.000 MHz (a secant over the slave's AC, within 0.1 %), which lands within 11 mV of each corner's lock point. There the master pair reads -0.35 % at tt, -0.89 % at ss_cold, -0.92 % at ss_hot and +0.37 % at ff_cold against the slave's first resonator (run W), inside the 1 % row, with 0.08 % of margin at ss_hot.

## 19. Whole circuit: the lock run stopped once the netlist changed
Symptom: with the extracted core in the loop, the reordered top level and the split capacitors, the lock run stopped with "timestep too small" at tt (129 us, xdut.ibn) and at ff_cold (26.6 us, xdut.xbias.n1), where the landed netlist had run the whole 160 us (CI run D). Taking back each change alone (schematic core, landed order, landed capacitors) or all three together still stopped the ff_cold run, between 23 and 97 us.
Cause: the same fragility as item 17 and R-10. The stop follows the netlist's numbering rather than any one block, so every edit of the whole circuit moves it.
Fix: none yet. The whole circuit keeps its landed netlist, whose lock run completes at all four corners, and the drawn core is judged in its own configuration until the cause of R-10 is found.

## 20. Drawn core: implant short of the hv gates
Symptom: the first DRC run of the drawn core gave 62 pSD.i and 23 pSD.j errors.
Cause: with `botc 0` the generators drop the bottom gate contact and leave the implant short of the hv gates.
Fix: the generators' default `botc 1` is kept.

## 21. Drawn core: Via1 pads too close on Metal1
Symptom: DRC M1.b (0.18 um spacing) at gate and guard-ring pins.
Cause: 0.3 um square Via1 pads stuck out of the 0.16 um contact bars.
Fix: 0.30 x 0.21 um pads, and the rppd ring pin moved 0.65 um off the resistor's axis.

## 22. Drawn core: LVS counted 38 PMOS against 40
Symptom: netgen found 38 PMOS in the layout and 40 in the schematic.
Cause: the row pattern `M*` took negres's Md and Mt twice and left out Pp and Pn.
Fix: the patterns `M1* M2* S* P*` and `L* D M? N?`.

## 23. Drawn core: no rppd in the extraction
Symptom: LVS found no rppd in the layout.
Cause: Magic writes no EXTBlock layer (111/0).
Fix: layout/extblock.py adds it after Magic, inside `make layout`.

## 24. Drawn core: the extracted master ran slow
Symptom: the extracted master ran 2.6 to 3.2 % below the schematic core at vctl 1.5 V at the four corners (vco bench).
Cause: the wiring and its couplings add about 0.16 pF of effective capacitance on node a and 0.10 pF on node b.
Fix: the node tracks sit three pitches apart, and the fourth plates are cut to 22.42 and 27.04 um. The pll bench's tt lock point is then 1.3401 V, against 1.3376 V before.

## 25. Whole circuit: the transient stopped on a NaN
Symptom: the whole-circuit lock run stopped with "timestep too small" at times and nodes that moved with every edit of the netlist (items 17 and 19). Without the noise sources, the stop came at the master's first limiter flip, 5.4 us at ff_cold. Four runs that differ only in the start kick stopped at 5.4, 8.2, 16.2 and 29.1 us.
Cause: at the stop every node voltage and device current was NaN (ngspice's debug output and `show all`). The compiled transistor model has no voltage limiting and returns NaN once a terminal voltage passes about 1e9 V, which a single device at DC confirms. A 10 ns trial step across a regenerative edge sent Newton's iterates there. ngspice starts the shorter retry from the last iterate, and the compiled models read that solution directly, so the NaN stayed at every shorter step down to the minimum. Shunt capacitance on every node (cshunt), ideal resistors and capacitors in place of the kit's, a resistor in place of the detector's transmission gates, larger iteration limits and the other matrix solver each moved the stop without removing it.
Fix: every whole-circuit transient is held to 2 ns steps, shorter than the limiter's and detector's edges. With 4 ns, three of the four kick variants still stopped; with 2 ns all four ran the whole 40 us, at about the same cost per simulated microsecond.

## 26. Mirror-gain fault: not caught at ss_cold
Symptom: with the mirror's copy to the master at half width, ss_cold still reached 2.2533 MHz at vdd - 0.8 V, and the search found 2 MHz at 1.989 V.
Cause: the recentred mirror leaves ss_cold about 1.45 times the current it needs at the window's top (3.20 MHz without the fault), so half the current still covers 2.2 MHz.
Fix: the fault draws XD1 at its input's width, a quarter of the current, which gives 1.5304 MHz at ss_cold and 1.1735 MHz at ss_hot.

## 27. pll bench: a missing 2 MHz point ended the run as a crash
Symptom: with 2 MHz outside the window the bench exited 1, so a fault aimed at cover_high counted as a crash.
Cause: the bench treated a failed search like a failed simulation.
Fix: the coverage figures are printed first, and a window without 2 MHz ends the bench with exit 0 and the loop's rows unmeasured. A failed ngspice run still exits 1.

## 28. Startup bench: a bias that never started stopped the post
Symptom: with the start-up removed, the slow ramp ended at -7 pA and the post exited 1 with no figure.
Cause: the settling measurement had no value for a record that ends outside its band.
Fix: such a ramp prints the time from 90 % of vdd to the end of the run, a lower bound that fails bias_start.

## 29. Lock post: the slave's procs were not found
Symptom: the first lock runs of the merged loop printed their lock figures and then stopped in the post with "invalid command name slave::body".
Cause: slave.tcl was sourced inside lock::main, so its procs were defined in a namespace under lock and their own calls did not resolve.
Fix: the post sources spice.tcl and slave.tcl at its top level.

## 30. Whole loop: ff_cold hunts once the limiter is slower
Symptom: with 50 and 20 fF on the limiter's Schmitt nets (item 25), the ff_cold lock run hunted for the whole 180 us: vctl swung between 1.11 and 1.39 V, the feedback gave 20 to 23 edges per 10 us, and the skew reached 450 ns (run L). The same netlist without those capacitors locked at 110.5 us, and C1 settled only at 145 us.
Cause: not found. The preset starts vctl at 1.55 V at ff_cold, 0.38 V above its lock point, so the master starts fast and the loop acquires through cycle slips. Each pump pulse then moves the master by about 0.4 MHz (2.5 uA through 59 kohm at 2.8 MHz/V), so the loop reaches its linear range only when a slip happens to end near zero skew.
Fix: the mirror's 3 uA floor of item 34 moved the lock point to 1.05 V and the ff_cold run locked at 58.0 us (run R). The margin of this acquisition is not known.

## 31. Search: 10 ns steps stopped the Kvco run
Symptom: on the merged loop the pll bench at tt stopped at 9.6 us in its Kvco run, with "timestep too small" at ibn.
Cause: 10 ns trial steps across the limiter's edges, as in item 25.
Fix: the search's decks hold their steps to 2 ns.

## 32. Step bench: the release transient entered the baseline
Symptom: at ss_hot the phase error did not return to its starting value after the 10 ns reference step, and at tt a step 8 us after the release read 19.4 % of overshoot against 23.5 % for a later step.
Cause: the reference was aligned without the reference buffer's delay, which left 5 ns of skew at the release, decaying over about 10 us. The held point's 0.08 % frequency error also moves C1 after the release.
Fix: the alignment takes the buffer's delay off, and the step comes 18 us after the release. The frequency error is not removed, so ss_hot still fails its settling check (pll_step).

## 33. Step bench: trapezoidal integration stopped the transient
Symptom: the step transient at tt stopped at 50.8 us with "timestep too small" at ibp for a hold at 1.4233 V, and ran through at 1.42333 V.
Cause: the same fragility as item 25.
Fix: the step bench integrates with gear.

## 34. pll bench: the master too small at the window's bottom at ff_cold
Symptom: on the merged loop, cover_low had no figure at ff_cold. At vctl 0.8 V the master ran steadily at about 1.0 MHz, but at 78.6 mV peak, below the search's 100 mV acceptance.
Cause: the recentred mirror's 1 uA floor gave the master too little current at the window's bottom. A 1.5 uA floor gave 89.4 mV.
Fix: a 3 uA floor (XFm three times as wide), which gives 1.4546 MHz at 0.8 V at ff_cold and moves the lock points down a little.

## 35. Trim bench: C1 left to the preset at the release
Symptom: with the loop filter's power-up preset, the trim bench held vctl alone and let it go at 5 us, while the preset's switch was still on (its hold signal falls between 5 and 6 us at tt). A correction read over the master's first cycles, which run slow (1.95 MHz in the first), left C1 to drift 2 mV after the release.
Cause: the preset drives node z, so z is no longer charged from vctl alone, and a loop released then starts from the replica's voltage rather than the search's point.
Fix: z is held beside vctl through 1 mohm and both are let go at 8.5 us, after the preset, which every run checks. The held master is read over four cycles from 4.5 us and moved onto 2 MHz by the search's Kvco, and the buffered reference edge is put on the master's edge. All ten samples of run K locked at the first edges after the release, with at most 2.1 ns of skew.

## 36. Trim bench: no operating point for the slave's path at sample 10
Symptom: sample 10 locked at 8.73 us, but its slave AC deck ran past the 15-minute limit. Gmin and source stepping failed, and the transient operating point failed ten times with "timestep too small".
Cause: every ac command recomputes the operating point, and this sample's draw misses it despite the nodesets from the whole circuit's means. Not found further.
Fix: none made in the bench. On the landed netlist, with the Schmitt capacitors and the 3 uA floor, sample 10 gives 2.0044 MHz after trim (run U), so the failure is not understood.

## 37. Bias: vcm misses +-3 % at the crossings
Symptom: vcm reads 1.289 V (+7.4 %) at ss_bcs, 1.113 V (-7.3 %) at ff_wcs and 1.158 V (-3.5 %) at ff_hot_low (bias_op), and up to 7.9 % at those crossings' temperature ends.
Cause: a zero-slope sum of gate-source voltages and a PTAT drop moves with the threshold, and the kit's ss and ff shifts are about 5 % of that sum on every hv NMOS and PMOS tried. The four corners fall inside only because their rppd corners move vcm about 2 % the other way, through a core current that follows R^-1.4.
Fix: none on sg13_hv MOS and rppd. Three attempts removed the rppd and supply terms, and the best worst case was 6.25 % (vcm at the crossings, section 2). In a check the kit's vertical PNP held vcm within +-0.9 %, but it is outside the specification's device set.

## 38. Transconductor: noise excess factor out of reach
Symptom: the noise excess factor is 5.0 to 5.4 at the four corners and three crossings against 2.7 (ota_noise). Re-sizing the loads into the ss_cold headroom brought it to 4.26 to 4.57 and no further.
Cause: the pair and its triode degeneration give about 2.1 on their own. Each tail unit copies the vbp diode, so its channel noise is fixed outside the cell and reaches the output as about 1.4. The loads can drop at most about 0.64 V with 0.2 V of swing at ss_cold, which leaves them near 0.9.
Fix: none inside the cell. Three attempts and the analysis are kept in the records of the transconductor's noise and linearity attempts, and the best figure is 4.26 to 4.57.

## 39. Transconductor: Gm expands at ff_cold's locked current
Symptom: |dGm| at 350 mV peak is 3.2 % at ff_cold's locked current (0.68 of typical) against 0.7 % (ota_gm). Re-sizing the pair and its degeneration traded it for compression at the slow corners, 1.06 % at best.
Cause: the triode cell expands at low tail current and compresses at high current, and ff_cold locks lowest, where a 350 mV peak moves each half's current by 61 %. The curves span about 3.8 % between the corners' locked currents.
Fix (not landed): a 59 k rppd across the sources beside the triode devices compresses most at low current and flattens the family, giving at most 0.61 % at every corner and crossing. It was not landed because the noise target is still missed and the slow corners would lock at up to 5.6 % more supply current.

## 40. Transconductor: CMFB margin lost with half the CMFB current
Symptom: with the CMFB tails halved to give the pair 1.25 times the current, the CMFB margin fell from 73 to 41 to 43 deg against 45 (ota_cmfb).
Cause: the CMFB diode became 0.4 of a load unit, so the mirror from the cmfb line to the loads gained 2.5 times, and the loop's crossover rose from 3.4 to 4.6 MHz at tt, toward its second pole.
Fix: the current split was left as landed. The change also gave back all of the noise gained on the loads.

## 41. Third harmonic: the slave alone hides the master's coupling
Symptom: the hd3 bench moved to the slave's path alone, with vctl held at the slave's 2 MHz point, read -106.8 dBc at tt, against -89.1 dBc for the whole circuit (run T).
Cause: the difference is the rest of the circuit. In the whole circuit the master, the detector and the pump share the bias lines and the supply with the slave, and one of them puts 6 MHz content at the output 17 dB above the slave's own third harmonic. Which path carries it was not traced.
Fix: the hd3 bench stays on the whole circuit, which is the figure a user sees.

## 42. Trim bench: sample 1 stopped once its start point moved
Symptom: with each trim sample started from its slave's 2 MHz point, sample 1's whole-circuit run stopped with "timestep too small" at 5.8 us at the reference buffer's Schmitt node, and, with 50 and 20 fF of MIM on that buffer's Schmitt nets, at 18.8 us at vctl (run AA). From the master's searched point the same sample runs through (runs U and V).
Cause: R-10's stop (item 25). Another held vctl gives another trajectory, and a flip that outruns a step sends the compiled model to NaN.
Fix: the searched start point and the buffer without MIM were kept, the netlist that runs U and V signed off.

## 43. Step bench: one step gave no repeatable margin
Symptom: a single 10 ns reference step read 54.8 to 67.7 deg at tt in four forms of the bench, against the model's 61.4 deg, and at ss_hot the error did not settle back.
Cause: the stand-in noise stayed on after the release and wandered the phase by a sizeable part of the step. The loop's zero also leaves a slow tail, still 7 % of the step 27 us after it at ss_hot, so the record's end and the next baseline were not settled. Read through the second-order formula, the loop's overshoot also gives about 5 deg more than the model's printed margin, because C2 and the pump's lag are left out of that formula.
Fix: the noise is faded out over 1 us after the release (it is only needed to start the master), the first step comes 30 us later, and five steps 30 us apart are fitted together by least squares for the single step's response. The linear model's own step response is read through the same formula, and the bench prints the gap between the two readings: 0.10, 0.03, 0.24 and 0.28 deg at tt, ss_cold, ss_hot and ff_cold (run AI).

## 44. Mirror: lock points moved inside the window, then ff_cold hunted
Symptom: the pll bench put the lock points at 1.046 V at ff_cold and 1.727 V at ss_hot (run AF), against the goal of 0.3 V inside the 0.8 V to vdd - 0.8 V window at every corner. A mirror that moved them to 1.111 and 1.877 V (run AG) locked at ss_cold in 37.5 us and at ss_hot in 63.5 us, but the ff_cold lock run hunted for 147 us, vctl between 1.04 and 1.33 V with 150 to 240 ns of skew, and then stopped with "timestep too small" at vctl. The tt run stopped at 44.0 us at the bias's n1 (run AH).
Cause: ff_cold's acquisition has little margin (item 30). At 40 to 50 us the skew stayed between -143 and +7 ns with vctl at 1.05 to 1.11 V, and the loop then slipped out again, although Kvco there was 12 % lower than before. Why it slips was not found. The tt stop is R-10's (item 25), on the new trajectory.
Fix: none kept. The mirror was taken back to the 3 uA floor of item 34 (doc/attempts/lock_window.md).

## 45. Lock bench: the slave's AC found no operating point after a tt lock
Symptom: with attempt 3 of doc/attempts/lock_window.md, the tt lock run locked, but the slave's AC deck at the held point failed its operating point with "timestep too small" at the bias's s2, so the bench printed no figure (run AM).
Cause: not found. The same deck converges from the signed-off netlist's held point at every corner and in every trim sample (run AK).
Fix: none; the attempt was not kept.

## 46. Lock bench: a run with no lock met t_lock
Symptom: a pump that delivers no current leaves node z still, so the lock run ended at 60 us once C1 had settled, and lock_post.tcl printed the run's own length, 60.000 us, as t_lock_us, under the 150 us limit (R-11).
Cause: the run's early end judged C1 alone, and the post script gave a lower bound in place of a missing lock.
Fix: the deck ends the run only once C1 has settled and every reference edge of the last 31 us has a feedback edge within 10 ns with vctl inside the window. The post script prints t_lock_us only from a lock (tests/lock.test).

## 47. Model: a package variable bound as a 1-bit net
Symptom: Icarus warned that a port expects 32 bits and was given 1 where the top connected the trim code from the model's parameter package.
Cause: a name imported by wildcard from a package was taken as an implicit 1-bit net in the port connection instead of the package variable.
Fix: the top copies the package's values into its own variables and connects those.

## 48. Model: a 2 ns step was too slow for the long records
Symptom: the model took 7.7 s of CPU for 94 us of simulated time (run MA6), far too slow for records of hundreds of runs.
Cause: every block was stepped at 2 ns, the transistor benches' step, although only the pump's edges need fine timing.
Fix: the mirror, master and loop filter move on a 10 ns step, edges are placed to 1 ps, and the loop filter is solved exactly over each interval of constant pump current. Every printed figure stayed the same to the last digit.

## 49. Lock at ff_cold: the same corner locked 32 us later after a netlist reorder
Symptom: with the limiter placed ahead of the reference buffer in the loop (R-15), the ff_cold lock run hunted with skews of up to 250 ns until 76 us, then pulled in and locked at 90.0 us, where the same circuit in the earlier order locked at 58.0 us (run AS against run AK). tt, ss_cold and ss_hot gave the same figures to the last digit.
Cause: without mismatch the order changes only the solver's arithmetic, so the two runs are one circuit on two trajectories. ff_cold's acquisition has little margin (items 30 and 44, R-1 and R-14), and a small numerical difference decides how many cycles it slips before the loop settles. The model slips the most cycles at this corner too (15, against 1 to 2 elsewhere, run MR3).
Fix: none in the circuit yet. The order is kept, since the search's decks must lead the whole netlist, and the lock row is met at 90.0 us against 150. The acquisition margin stays open in signoff/pending (lock_window, acquisition_margin).

## 50. Level shifter bench: the first cut took 112 s of CPU a corner
Symptom: the first lvlshift bench took 112 s of CPU at tt (run LA0).
Cause: the whole detector cell on each clock tripled the device count, and the step was held at 1 ns over 8 us.
Fix: the detector's input inverter stands in for the detector, the step is 2 ns, and the 1 MHz run is 6 us long. The bench takes 21 to 23 s a corner (runs LA1 to LA4).

## 51. Level shifter post script: an output edge with no input edge before it
Symptom: at ff_cold the post script stopped with "output's rise edge has no input edge before it", and a known-answer test read 193 ns for a delay of -7 ns.
Cause: the shifter trips near vddd / 2, about 0.5 V of a 3.6 V input, so on the limiter's slow edge its output crosses before the input reaches vdd / 2. The last output edge was also paired with an input edge past the record's end.
Fix: each output edge is paired with the nearest input edge of the same direction, so a delay can be negative, and output edges after the input's last edge are left out (tests/lvlshift.test).

## 52. Logic bench: a hidden limiter cycle is not a slipping loop
Symptom: with one limiter cycle hidden from the detector and the counter every 25 us, the counts read 15 then 17, or 16 when both fell in one window, and the flag set (run LB1's first form).
Cause: the detector takes the missing edge as a whole cycle of phase error and the loop wins the cycle back within a window, so the master never slips against the reference.
Fix: the slip case runs the master free 40 kHz below the reference, which slips exactly one cycle every 25 us against it.

## 53. Flow: pin access did not finish, and the clock root drove 16 loads
Symptom: with the platform's own routing tracks, pin access had not finished after 200 s. The first routed block then had clk_ref's root buffer driving 16 loads against the cells' limit of 8, and the flow took 169 s of CPU (runs LC1 and LC2).
Cause: the platform's tracks miss the cells' grid, and a 100 um buffer distance leaves one root buffer for the whole clock.
Fix: tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 with a 0.3 layer adjustment, a clock-tree cluster size of 8 with 50 um between buffers, and one access point a pin in detailed routing. The bench takes 98 s of CPU with no fanout, slew or capacitance violation (run LC3, C-flow1).

## 54. Co-simulation: the counter read zero, and a slow clock edge clocked it twice
Symptom: the first deck with the counter in d_cosim read a scan word of all zeros. With the bridge's thresholds at 0.5 and 0.7 V, an input edge passed through an unknown level (0 to x to 1).
Cause: d_cosim hands the first node of its input list to the top bit of the Verilog vector, not bit 0. In Verilog a 0-x-1 edge is two rising edges, so a slow clock edge would count twice.
Fix: benches/selftest_cosim.sv maps the vector in that order, and the input bridge has one threshold at vddd / 2 (cells/selftest.spice).

## 55. Co-simulation: XSPICE cut trtol to 1 for the whole circuit
Symptom: the lock run with the counter printed "Reducing trtol to 1 for xspice 'A' devices".
Cause: ngspice lowers the truncation-error factor of every analog step whenever an XSPICE device is present, which shortens the steps of every whole-circuit run and moves its trajectory.
Fix: the whole-circuit decks set `xtrtol = 7`, the default, since the bridges need no analog accuracy.

## 56. Lock bench: the first run with the level shifters stopped at 34.5 us
Symptom: the tt lock run with the level shifters' first cut (0.45 um hv and 0.13 um lv gates) and the counter read every 4 us stopped with "timestep too small" at 34.5 us at the limiter's Schmitt net (run AU).
Cause: R-10's stop (item 25) on a new trajectory. The compiled models return NaN past their range, and a small change of the circuit or of its breakpoints decides where a Newton iterate lands. Run AV took the two changes apart: 1 um gates alone, slower reads alone, and both each ran through and locked at 35.006 us, so neither change is shown to be the cause on its own.
Fix: 1 um gates in the level shifter, as in the reference buffer (run AV, v1), and later the slower reads of item 58 as well (run AV, v3). The stop stays in signoff/pending under transient_range.

## 57. Trim bench: a sample's slave deck found no operating point
Symptom: in run AX, sample 7's slave deck at the held lock (vctl 1.326011 V) stopped with "Transient op failed, timestep too small" at the bias's ibp, so fc_trim and load_saturation had no value there. In run AT the same sample held vctl at 1.325957 V, and its deck converged.
Cause: from the whole circuit's means as nodesets, Newton, gmin stepping and source stepping all missed at that held point. Without the nodesets the first operating point converged by source stepping, but the operating points of the codes' AC runs then missed stepping too and fell back to transient ones, and the deck ran for over 27 minutes (run BE). From the nodesets, the deck converged at 1.325957, 1.325961 and 1.326061 V with no stepping at all (run BD).
Fix: a sample whose slave deck finds no operating point is held 50 uV lower, inside the lock's own ripple on vctl (1.3258 to 1.3261 V over sample 7's lock), and its operating point is still checked against the whole circuit's means, as every sample's is.

## 58. Lock bench: the ss_cold run stopped with the counter read every 4 us
Symptom: with the counter read every 4 us from 8 us on, the ss_cold lock run stopped with "timestep too small" at 60.5 us at the bias's ibp (run BB), and with 10 ns edges on the same reads at 20.9 us at vctl (run BF, variant B). tt, ss_hot and ff_cold ran through (runs AV and BB).
Cause: R-10's stop (item 25) on new trajectories. Every tester edge and every change of scan_out is a breakpoint, and each moves the steps that follow.
Fix: one read a window, every 8 us from 24 us on, with 10 ns edges on the tester's pins and on scan_out (run AV, v3 at tt, and run BF, variant A, at ss_cold, ss_hot and ff_cold). The stop stays in signoff/pending under transient_range.

## 59. Flow bench: the sign-off run refused its own run folder
Symptom: in run BH the three flow rows had no value: the bench stopped with "the run folder .../build/signoff/ometune/spec/flow/tt lies inside" the tree.
Cause: the bench refuses a run folder inside the tree, to keep the flow's output out of the sources, and sign-off puts every bench's folder under the tree's build folder. The bench had been run by hand and with `signoff sim --out` into folders outside the tree only.
Fix: the build folder is allowed, and the sources and the flow's own folder are still refused (run BJ in a fresh clone's build folder).

## 60. Lock bench: the held slave found no operating point after the array redraw
Symptom: with each node's plates drawn equal, the tt lock run locked at 35.006 us, but the slave's AC deck at the held vctl (1.32966 V) found no operating point. Gmin and source stepping failed, every node read NaN, and the post script stopped, so fc_mid, bw and att1m had no value at tt (run PL10).
Cause: R-10's runaway (item 25) in the slave deck's own operating point. The same deck converged 50 uV lower and 50 uV higher, and at run BI's 1.33009 V.
Fix: the deck starts ibn and vbp_flt from the transient's means as nodesets, as the trim bench does. It then converged at the held point and gave fc 2.00968 MHz, with the held operating point equal to the transient's (runs OP1 and OP2).

## 61. Trim procedure: the probe's DC path moved the slave's operating point
Symptom: with the tester's probe (1 Mohm to ground on each output) in the slave's AC deck, samples 2 and 7 found no operating point by source stepping and fell back to a transient one, and the deck was stopped after 6 minutes.
Cause: the probe's DC path pulls the output nodes away from the trim bench's nodesets, which come from the whole circuit without it.
Fix: in the AC deck the probe's 1 Mohm reaches ground through 1 F, so it loads the output at the tones' frequencies and not at DC. The transient keeps the real 1 Mohm path (runs TP2 and TP3, doc/trim.md).

## 62. Trim bench: a sample's missed operating point was not held 50 uV lower
Symptom: in run BT, sample 10's slave deck at the held lock (vctl 1.332419 V) missed its operating point, and the bench stopped with "child process exited abnormally" instead of holding the sample 50 uV lower (item 57), so fc_trim and load_saturation had no value there.
Cause: ngspice 45 exits non-zero on a deck whose operating point fails, and spice::run then raised only the exit status, so the trim bench's check for "timestep too small" or "operating point" never saw ngspice's own line.
Fix: spice::run puts the log's first error line into its message when ngspice exits non-zero (tests/spice.test). The same deck 50 uV lower, at 1.332369 V, converged with no stepping and read fc 1.83931 MHz at code 15 (run S10).

## 63. Lock bench: the ff_cold run stopped at a detector reset after the array redraw
Symptom: in run BT, with each node's plates drawn equal, the ff_cold lock run stopped with "timestep too small" at 14.5 us, so every lock-bench row had no value at ff_cold. tt, ss_cold and ss_hot ran through.
Cause: R-10's stop (item 25) on the redrawn core's trajectory. A record of every node up to the stop (run FS) shows it in a reset of the phase detector during the pull-in: the reference edge had set the up flop 30 ns after the feedback edge, and the step collapsed while the reset net fell, with every node between -0.005 and 3.63 V at the last accepted step.
Fix: the lock deck integrates by second-order gear, as the step bench and the model bench's master decks do. All four corners then ran through: ff_cold locked at 49.0 us, and tt, ss_cold and ss_hot moved by at most 0.15 % in fc_mid and 0.02 mV in amplitude against run BT (run BU). The stop stays in signoff/pending under transient_range.

## 64. Transconductor attempt 3: the master dies at the top of the tuning window
Symptom: with attempt 3 of the linearity record in the drawn core and the slave, the pll bench found no 2 MHz bracket at tt and ff_cold. The master started on the supply ramp at vctl = vdd - 0.8 V and died within 4 us (0.5 mV peak at tt), so pll_pm and cover_low had no value (run A3-P). At ss_hot the slave locked 1.9 % high with -1.6 dB of gain at 2 MHz (run A3-L3).
Cause: the attempt's 46 k load resistors drop 0.98 V at 85 uA of tail current at tt, where the load devices leave saturation and the CMFB loses the output common mode (1.35 V at 100 uA, 2.67 V at 115 uA at ss_cold). ss_hot's locked current of 81 uA already lifts the outputs to 1.269 V. The landed 18 k loads hold 1.21 V up to 130 uA (run A3-D).
Fix: attempt 3 was not landed, and the landed cell stands (doc/attempts/ota_linearity.md, section 8). Its loads must be shortened before another trial.

## 65. Transconductor attempt 4: the master swings under 100 mV at the window's bottom
Symptom: with attempt 4 of the linearity record (attempt 3's pair, triode devices and Rg over the landed loads), the pll bench found the master settled at 88.6 mV peak at vctl = 0.8 V at ff_cold, under the search's 100 mV, so cover_low had no value (run A4-P). The landed master swings 116.4 mV there (run AF).
Cause: not traced in full. With Rg the cell's Gm follows the tail current less (0.78 of Gm0 at 0.6 times the typical current, against 0.74), which would keep the master's loss Gm2 high against negres's Gm1 at low current and leave less excess gain for the amplitude. Attempt 3 gave 88.5 mV at the same point with its own loads.
Fix: attempt 4 was not landed, and the landed cell stands (doc/attempts/ota_linearity.md, section 9).

## 66. cmfb and lock benches: the slave's operating point missed at tt with attempt 4
Symptom: with attempt 4, the cmfb bench's slave deck at vctl = 0.8 V at tt found no operating point, with gmin and source stepping failing at the bias's xbias.s2, so cmfb_pm had no value at tt (run A4-C). The tt lock run locked at 48.5 us, but its slave AC deck at the held vctl (1.32269 V) missed its operating point in the same way, even from the transient's nodesets, so fc_mid, bw and att1m had no value there (run A4-L1).
Cause: a numerical miss and not a circuit fault. The cmfb deck converged 0.1 mV above and below 0.8 V. The held slave deck missed 50 uV below the held point and converged 50 uV above it with the held operating point equal to the transient's, but missed again with the hold 2e-16 V higher.
Fix: none, since attempt 4 was not landed. By hand the cmfb bench gives 73.62 deg at tt with the window's bottom at 0.8001 V (run A4-C1), and the held slave gives fc 2.01314 MHz, bw 1.21517 MHz and att1m 15.75 dB at 1.3227416 V (run A4-L1h). The trim bench's 50 uV retry (item 62) would not have caught the lock bench's miss.

## 67. Datasheet: t_lock published without its supply ramp
Symptom: the datasheet and the README gave t_lock as start and lock from power-up with no supply ramp, no reference timing and no lock rule. Whole-circuit transistor runs on slower ramps, which are not in the run table, locked later than 150 us at ss_cold and ss_hot on a 100 us ramp, and never locked at ff_cold on a 1 ms ramp.
Cause: the lock bench ramps the supplies in 5 us and starts the reference at the ramp's end. On a slower ramp the preset releases C1 while the supply is still low, and the pump then drives vctl across the window, at ff_cold up to vdd, where the master does not run. The model's 100 us record shifts its 5 us record, so it could not show this.
Fix: the datasheet's operating conditions name the 5 us ramp and the slow-ramp failure, and the t_lock rows of the datasheet and the README give the ramp and the lock rule. The circuit is unchanged.
