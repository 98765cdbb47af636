# Ometune review table

## 1. Design review of the plan

Each finding of the design review is listed below with the test or run that shows it handled, the result of that run, and its status. A status of open means the test or the part it needs is not built or not yet met, and the matching item stands in signoff/pending. Runs A and B are named in the README's results.

| id | finding | test or run | result | status |
|---|---|---|---|---|
| DR-1 | Trim by the peak cannot find the centre | tests/trim.test: the edge-balance picker on cases with the centre 2.4 codes off both ways, a 0.05 dB tilt, 0.01 dB ripple, a missing tone and a garbled reading; trim bench prints code and code_ac | tests/trim.test passes (9 cases); trim bench: its search finds the 2 MHz point in every sample of run C (1.3516 and 1.3496 V), but sample 2's lock transient stopped at 5.15 us (timestep too small) and sample 1 read a dead slave from the whole circuit's operating point at the held lock, so no code was picked | picker done; trim bench and production procedure open (fc_trim, trim_procedure) |
| DR-2 | Several CMFBs share each node | cmfb bench: common-mode loop of slave node r1a (cells of k = 2.7) and of a master node, every attached cell live | worst margin 70.3 deg (ff_cold); 73.3 deg at tt with the slave node crossing over at 2.2 to 4.0 MHz (run A); the operating point under mismatch is not shown | loop done; mismatch open (cmfb_mismatch) |
| DR-3 | Continuous-time loop model over-reads phase margin | pll bench with the lag exp(-sT/2); tests/loop.test checks the lag term against pi fc / fref | 58.5 deg at ff_cold (crossover 126 kHz), 60.9 deg at tt, 62.4 and 63.1 deg at the ss corners (runs A, B); tests/loop.test passes; the 10 ns reference step is not built | margin done; step test open (pll_step) |
| DR-4 | Lock judged by period passes a loop that never locks | lock_post.tcl judges phase (skew under 10 ns on every later edge for 30 us, vctl inside the window); tests/measure.test holds a 1.992 MHz loop that slips a cycle every 125 us to no lock | tests/measure.test passes, the slipping loop reads no lock; lock holds from 124 us at tt, 129 at ss_cold, 105 at ss_hot, and no lock is found at ff_cold (run A); the planted mirror-gain fault is written but not entered | measurement done; fault open (fault_mirror) |
| DR-5 | Before-trim error budget does not add up | ota bench at 20, 200 and 350 mV peak; node capacitance of master and slave compared by AC; fc_mid at ss_hot and ff_cold | ota_gm at tt: 0.0005, 0.14 and 0.42 % at 20, 200 and 350 mV; fc_mid 2.016 MHz at ss_hot; ff_cold not measured; the master's MIM was cut for its extra loads, but the AC comparison is not built | open (node_match, ota_linearity, fc_mid at ff_cold) |
| DR-6 | VCO amplitude scales as I/C | lock prints vco_amp_mv at every corner | vco_amp 200.2 mV at tt, 191.4 at ss_cold, 268.2 at ss_hot, 183.8 at ff_cold (run A); the locked tail current is not printed | met; tail current print open |
| DR-7 | Tuning window has no margin at ss_hot | pll prints f_low_mhz, f_high_mhz and vctl_lock; rows cover_high (ss_hot, ss_cold) and cover_low (ff_cold) | f_high 2.638 MHz at ss_hot and 3.454 at ss_cold (run B), f_low 1.320 MHz at ff_cold (run A); vctl_lock 1.338 V at tt, 1.712 at ss_hot, 1.441 at ss_cold, 1.070 at ff_cold | met |
| DR-8 | VCO never starts in a noiseless simulator; operating points fall to zero current | every VCO run starts from a supply ramp with seeded trrandom noise on the master's nodes; lock checks the held operating point's bias against the transient's; noise checks vcm at its operating point | the master starts from the injected noise in every lock run and in every search; at tt it passes 100 mV at 29.6 us, 25 us after the bias, not within 10 us; the held operating point agrees with the transient (ibn 0.8844 V both, vbp_flt 2.3517 V both, tt); noise prints vcm 1.1996 V at its operating point; the start-up-removed deck is not built | open (vco_start, op_startup_fault) |
| DR-9 | bias_start cannot be measured as first written | startup_post.tcl measures from the supply's 90 % point against the good value; tests/measure.test covers settled before (0), after (the delay) and never (fails) | tests/measure.test passes (settled before, after, never, both orders of the worse ramp); t_bias_us 0.109 at tt, 0.500 at ss_cold, 0.775 at ss_hot, 0 at ff_cold (run A) | met |
| DR-10 | CI cannot finish in 30 minutes | doc/runs.md, the run table; `make runtime` times the typical lock run; CI prints its wall time | doc/runs.md; the lock run at tt costs 19.9 min (7.4 s per simulated us); the first whole CI run took 35 minutes | open (ci_time) |
| DR-11 | Output noise misses the stretch row with plain loads and tails | ota bench's noise excess factor; noise bench | noise excess factor 5.2 at tt (ota_noise); slave output noise 134.6 uV from 1 to 3 MHz at tt, an estimate from .noise (run A) | row met; the cell's factor open (ota_noise) |
| DR-12 | The 1.2 V self-test logic has no legal path from the 3.3 V loop | lvlshift at ss_cold and ff_cold, 1 to 5 MHz at 50 +-10 % duty | the level shifter and the self-test logic are not built | open |

## 2. Second review of the plan

Two more cases were found by reading the plan and the specification.

| case | failing case | fix | test or run | status |
|---|---|---|---|---|
| 1 | Production trim reads the filter's resonator output through a probe, which detunes it | the trim procedure must read the filter at a defined measuring point with the tester's load attached; the rule stands in the trim procedure's pending item | none yet: the production procedure is not built | not built yet (trim_procedure) |
| 2 | A bias that never starts on a slow ramp passes the start-up row by settling to leakage | settling is judged against the good value of a copy on a steady supply, and a ramp that ends outside that band fails | startup bench, both ramps at every corner; tests/measure.test settle-never | fixed: a dead bias ends at leakage, outside the band, and fails |
