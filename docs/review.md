# Ometune review table

## 1. Design review of the plan

Each finding of the design review is listed below with the test or run that shows it handled, the result of that run, and its status. A status of open means the test or the part it needs is not built or not yet met, and the matching item stands in signoff/pending.

| id | finding | test or run | result | status |
|---|---|---|---|---|
| DR-1 | Trim by the peak cannot find the centre | tests/trim.test: the edge-balance picker on cases with the centre 2.4 codes off both ways, a 0.05 dB tilt, 0.01 dB ripple, a missing tone and a garbled reading; trim bench prints code and code_ac | @DR1@ | @DR1S@ |
| DR-2 | Several CMFBs share each node | cmfb bench: common-mode loop of slave node r1a (cells of k = 2.7) and of a master node, every attached cell live | @DR2@ | @DR2S@ |
| DR-3 | Continuous-time loop model over-reads phase margin | pll bench with the lag exp(-sT/2); tests/loop.test checks the lag term against pi fc / fref | @DR3@ | @DR3S@ |
| DR-4 | Lock judged by period passes a loop that never locks | lock_post.tcl judges phase (skew under 10 ns on every later edge for 30 us, vctl inside the window); tests/measure.test holds a 1.992 MHz loop that slips a cycle every 125 us to no lock | @DR4@ | @DR4S@ |
| DR-5 | Before-trim error budget does not add up | ota bench at 20, 200 and 350 mV peak; node capacitance of master and slave compared by AC; fc_mid at ss_hot and ff_cold | @DR5@ | @DR5S@ |
| DR-6 | VCO amplitude scales as I/C | lock prints vco_amp_mv at every corner | @DR6@ | @DR6S@ |
| DR-7 | Tuning window has no margin at ss_hot | pll prints f_low_mhz, f_high_mhz and vctl_lock; rows cover_high (ss_hot, ss_cold) and cover_low (ff_cold) | @DR7@ | @DR7S@ |
| DR-8 | VCO never starts in a noiseless simulator; operating points fall to zero current | every VCO run starts from a supply ramp with seeded trrandom noise on the master's nodes; lock checks the held operating point's bias against the transient's; noise checks vcm at its operating point | @DR8@ | @DR8S@ |
| DR-9 | bias_start cannot be measured as first written | startup_post.tcl measures from the supply's 90 % point against the good value; tests/measure.test covers settled before (0), after (the delay) and never (fails) | @DR9@ | @DR9S@ |
| DR-10 | CI cannot finish in 30 minutes | docs/runs.md, the run table; `make runtime` times the typical lock run; CI prints its wall time | @DR10@ | @DR10S@ |
| DR-11 | Output noise misses the stretch row with plain loads and tails | ota bench's noise excess factor; noise bench | @DR11@ | @DR11S@ |
| DR-12 | The 1.2 V self-test logic has no legal path from the 3.3 V loop | lvlshift at ss_cold and ff_cold, 1 to 5 MHz at 50 +-10 % duty | the level shifter and the self-test logic are not built | open |

## 2. Second review of the plan

Two more cases were found by reading the plan and the specification.

| case | failing case | fix | test or run | status |
|---|---|---|---|---|
| 1 | Production trim reads the filter's resonator output through a probe, which detunes it | @C1@ | @C1T@ | @C1S@ |
| 2 | A bias that never starts on a slow ramp passes the start-up row by settling to leakage | settling is judged against the good value of a copy on a steady supply, and a ramp that ends outside that band fails | startup bench, both ramps at every corner; tests/measure.test settle-never | @C2S@ |
