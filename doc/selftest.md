# Ometune self-test counter

## 1. Design

The self-test counter (rtl/selftest.sv) counts the master's cycles over a window of reference cycles, keeps a lock flag and hands both to the tester through a scan register. It runs on vddd from the level-shifted reference buffer output (clk_ref) and limiter output (clk_vco), both 1 to 5 MHz.

The window gate is kept in clk_ref and toggles every W reference cycles. W is 16 after reset (8 us at 2 MHz) and 1024 when the window bit is set (512 us, 0.1 % a count). The counting domain runs on the falling edge of clk_vco, the edge opposite the one the loop locks to the reference, so a locked master samples the gate half a period away from its changes and counts exactly W. At each gate change it holds the count of the window that ended (12 bits, saturating) and toggles a handshake bit, and clk_ref takes the held count once the toggle has passed its synchroniser.

The lock flag in clk_ref sets after 4 consecutive windows of exactly W counts and clears on any other count. A scan register on scan_clk captures a frozen copy of the window bit, the flag and the count, and shifts it out. It also carries the tester's window request back into the counter.

## 2. Ports

The counter's ports are listed below.

| port | direction | clock | description |
|---|---|---|---|
| clk_ref | in | | reference clock from the level shifter, 1 to 5 MHz |
| clk_vco | in | | master clock from the level shifter, 1 to 5 MHz |
| rst_n | in | | test pin, active low, asserted asynchronously (section 7) |
| scan_clk | in | | tester's scan clock, up to 10 MHz, low when idle |
| scan_en | in | scan_clk | low captures, high shifts, high when idle |
| scan_in | in | scan_clk | shifted in on each rising edge of scan_clk with scan_en high |
| scan_out | out | scan_clk | bit 13 of the scan register |

## 3. Scan word

The scan word holds 14 bits, given below. Bit 13 is the first bit out: it is on scan_out right after the capture edge.

| bit | name | value after reset | meaning |
|---|---|---|---|
| 13 | window | 0 | window length in force, 0 for W = 16, 1 for W = 1024 |
| 12 | lock | 0 | lock flag of the reference domain, read as 0 while the reference is lost |
| 11 to 0 | count | 0 | master cycles in the last whole window, saturating at 4095 |

The first bit shifted in lands in bit 13 and is the window request. The capture of the next read loads it into the window request flop, and clk_ref applies it at the following window boundary. Every read must therefore shift in the window bit it wants kept.

## 4. Read protocol

A read follows the steps below. scan_out is sampled while scan_clk is low.

| step | scan_en | scan_clk | timing | scan_out after the step |
|---|---|---|---|---|
| idle | high | low | | |
| freeze | low | low | at least 3 reference cycles (1.5 us at 2 MHz) | |
| capture | low | one rising edge | | bit 13 |
| shifts 1 to 13 | high | one rising edge each | 10 MHz at most | bits 12 down to 0 |
| shift 14 | high | one rising edge | | completes the load of the shifted-in word |

The freeze is needed because scan_en low, synchronised into clk_ref, stops that domain's copy of flag and count, and the capture takes this copy across to scan_clk. The path from the copy to the scan register is a multicycle path for the flow. After the window bit changes, the tester waits one window boundary and four windows of the new length before it reads the flag (2.06 ms for a change to W = 1024).

## 5. Lock flag

The flag's rules are given below, with their times for a 2 MHz master and reference.

| event | effect | time at W = 16 | time at W = 1024 |
|---|---|---|---|
| 4 consecutive counts of exactly W | flag set | 32 us | 2.05 ms |
| any other count | flag cleared, run restarted | | |
| change of window length at a boundary | flag cleared, run restarted from the first window of the new length | | |
| no count in clk_ref for 2 windows (master stopped) | flag cleared, count set to 0 | 16 us | 1.02 ms |
| count passing W + 2 before its window ends (reference lost) | scanned flag 0 | 9.5 us | 0.51 ms |

Reference-lost is a level in the counting domain, and clk_ref cannot clear anything without its clock. It is frozen by the capture like the other copies, and the scanned flag is the clk_ref flag and not reference-lost. With the reference stopped, the count keeps the last value that reached clk_ref.

## 6. Clock-domain crossings

The signals that cross between the three clocks are listed below.

| signal | from | to | method |
|---|---|---|---|
| window gate | clk_ref | counting | 2-flop synchroniser, one change per window |
| window length | clk_ref | counting | 2-flop synchroniser, changes only at a window boundary |
| count toggle | counting | clk_ref | 2-flop synchroniser |
| held count | counting | clk_ref | not synchronised, stable from its toggle until the next window ends |
| scan_en | tester | clk_ref, counting | 2-flop synchroniser in each, the freeze |
| window request | scan_clk | clk_ref | 2-flop synchroniser, applied at a window boundary |
| frozen window, flag, count, reference-lost | clk_ref, counting | scan_clk | held still by the freeze, multicycle to the capture |

## 7. Reset

rst_n is asserted asynchronously in every domain. Its release is synchronised by two flops in clk_ref and in the counting domain. The scan register is released asynchronously, because scan_clk runs only during a read and a synchronised release would swallow the first capture after reset. The tester keeps rst_n high for one scan_clk period before the first scan_clk edge. Every register has a reset value, so the counter comes out of reset with W = 16, the flag clear, the count 0 and no window request.

## 8. Verification

### 8.1 Logic bench

The logic bench (scripts/logic_bench.tcl, bench `logic` of signoff/ometune.toml) compiles the model, the RTL and tb/selftest_tb.sv with `iverilog -g2012` and runs the testbench in four scenarios on the model's typical parameters (tests/cases/model_tt.txt). clk_ref and clk_vco are the model's refb and fb. The tester reads the counter by the protocol of section 4 with a freeze of 4 reference cycles and scan_clk at 10 MHz. Every read's word is compared with the counter's window, flag and count registers, taken at the start of the freeze and at the capture. The bench prints one line a case and the sum of failures as `failures`, and it exits non-zero when a compile or a run fails or a case line is missing.

The model runs in 20 ns steps in this bench. It locks at 43.01 us as it does in its own 10 ns steps (43.0 us, model run MA8), and it runs in half the CPU time. The testbench uses three hooks of the model that leave its figures unchanged by default. `+full_length` keeps the run going after the lock, the parameter `step` sets the step, and `u_vco.halt` drops the master's envelope, after which the limiter's hysteresis holds clk_vco still. The reference is stopped with the model's own reference gap. A free-running master has its pump off and its control held at the preset. The preset is held for 20 us, and its voltage is chosen from the mirror and transconductor tables (logic::master_control) so that the master runs at the wanted frequency.

The scenarios are listed below.

| scenario | stimulus | simulated |
|---|---|---|
| locked | reads every 10 us from power-up, a reset at 94 us, W = 1024 requested, two reads at W = 1024, then the master halted | 3.79 ms |
| reference_stop | reads every 10 us, the reference held low from 110 us | 137 us |
| slip | master free at 1.96 MHz, one cycle lost every 25 us against the reference, reads every 10 us | 293 us |
| offset | master free at 2.10 MHz, 5 % above the reference, reads every 10 us | 193 us |

The cases, the design review's findings they show handled and their results in run LB2 are listed below. Every case passed.

| case | finding | what it checks | result (LB2) |
|---|---|---|---|
| flag_after_lock | R-23 | the flag first sets after the model's lock by its own rule (every later reference edge within 10 ns of a feedback edge for 30 us, vctl inside the window) and within 6 short windows of it | lock 43.01 us, flag set 64.01 us, first read with the flag 73.45 us |
| count_w16 | | read at 90 us, W = 16 | window 0, flag 1, count 16 |
| reset_read | R-21 | rst_n low for 0.5 us with scan_clk stopped on the locked model, first read 6 short windows later | window 0, flag 1, count 16, 52.5 us after the reset |
| window_change | R-20 | first read after the change to W = 1024 shows window bit 1 and that window's count | window 1, count 1024, 2067.4 us after the capture that loaded the request |
| count_w1024 | | the same read, W = 1024 | window 1, flag 1, count 1024 |
| two_reads | R-22 | a second read one long window later keeps the flag | window 1, flag 1, count 1024 |
| master_stop | R-19 | master halted at W = 1024, next read 2 long windows and 16 cycles later | window 1, flag 0, count 0, 1035.5 us after the stop |
| reference_stop | R-19 | reference stopped with the flag set at W = 16, next read 3 short windows later | flag 1 before, flag 0 27.4 us after the stop, count 16 kept |
| slip | R-23 | a master that slips one cycle every 25 us never sets the flag | counts 15 to 16, 23 of 34 windows exact, flag never set, 29 reads with flag 0 |
| offset | R-23 | a master 5 % off frequency never sets the flag | counts 16 to 17, 5 of 22 windows exact, flag never set, 19 reads with flag 0 |
| scan_word | | every word read equals the counter's registers | 14, 11, 29 and 19 reads in the four scenarios |

Note that the RTL simulation has no metastability and the model no jitter. The model locks with fb on refb to the picosecond, so the bench cannot show the benefit of the falling-edge count: a copy of the counter that counts on the rising edge of clk_vco also passed (run LB4).

### 8.2 Reset test

The reset test (tb/selftest_reset_tb.sv) runs the RTL alone with ideal 2 MHz clocks running from time 0 and scan_clk stopped. rst_n is driven high, low for 1 us and high again. scan_out is checked 100 ns after the release, and the whole word of a read right after the release and of a read six short windows later. `x_outputs` is the number of these 29 values that are x or z. In run LB2 it is 0, with words of 0 and then window 0, flag 1, count 16. tests/logic.test checks that the test fails when a register has no reset. Without the reset of the reference domain's count the first read has 12 unknown bits, and without the reset of the scan register scan_out is unknown.

### 8.3 Planted fault and review failures

The planted fault tests/faults/lock_tolerance.patch lets the flag's run take any count within one of W. The slip and offset cases then fail, with the flag set once in each and 25 and 16 reads of flag 1 (runs LB1 and LB3). flag_after_lock still passes, because the flag then sets at 48.01 us, which is still after the model's lock at 43.01 us.

Copies of the counter with the failing designs of R-19 to R-22 were run through the bench (run LB4). Their results are listed below.

| copy of rtl/selftest.sv | cases failed |
|---|---|
| no watchdog in clk_ref (R-19) | master_stop, with flag 1 and count 1024 |
| scanned flag without reference-lost (R-19) | reference_stop and scan_word |
| scan register released through a 2-flop synchroniser on scan_clk (R-21) | reset_read with flag 0 and count 0, and window_change, count_w1024, two_reads and scan_word, because the swallowed capture lost the window request |
| window length taken from bit 13 of the shifting chain through its synchroniser, without waiting for a window boundary (R-22) | count_w1024 and two_reads, flag 0 |
| counting on the rising edge of clk_vco | none |

### 8.4 Runs

The runs are listed below. CPU times are user time on this machine.

| run | command | started | result | CPU |
|---|---|---|---|---|
| LB1 | `tclsh scripts/logic_bench.tcl` in a copy of the tree with tests/faults/lock_tolerance.patch applied | 14:53 | failures 2 (slip, offset), x_outputs 0 | 21.9 s |
| LB2 | `signoff sim signoff/ometune.toml logic --out /work/runs/B-LB2` | 14:56 | failures 0, x_outputs 0, rows logic_bench and logic_reset met | 21.4 s |
| LB3 | LB2's command in a copy of the tree with the patch applied, `--out /work/runs/B-LB3` | 14:57 | failures 2 (slip, offset), row logic_bench missed | 30.4 s |
| LB4 | `tclsh scripts/logic_bench.tcl` in five copies of the tree, each with one change of section 8.3 | 14:53 to 14:55 | section 8.3 | 20 to 22 s each |
| LB5 | `tclsh scripts/logic_bench.tcl` with Debian's Icarus 12 first on the path | 15:02 | as LB2 | 22.1 s |

The locked scenario takes about 18 s of the bench's CPU time and the reset test under 0.1 s.
