# Ometune real-number model

## 1. Design

The model is a real-number SystemVerilog description of the tuning loop and the slave filter, one module a block, which runs from power-up in Icarus (`iverilog -g2012`). Every block follows its own circuit equation with figures that the block benches measure at one corner and hand over in model_params.txt. The mirror, the master and the loop filter advance on a 10 ns step. The edges of the reference, the limiter and the detector are events placed to 1 ps, and the loop filter is solved exactly over each interval of constant pump current, so a detector pulse of a few ns carries its whole charge whatever the step. The slave is evaluated as its small-signal response at the held control voltage, without a transient. A 200 us run takes 2.6 s of CPU on one core (run MA7).

The model has no noise, so the master starts from a seeded amplitude and phase (seed 1) and every run with the same input gives the same record.

## 2. Blocks

The modules of model/ and the equations they carry are listed below. I(vctl) is a mirror table, Gm(I) and gout(I) are the unit cell's tables, and C is the node capacitance of the master (c_master) or of the slave.

| module | cell | model |
|---|---|---|
| vco | vco | f = Gm(i_vco) / (2 pi c_master). The envelope grows as dA/dt = A (g_neg(A) - Gm - 3 gout) / (2 c_master): Gm2 is a unit cell as a conductance, and the outputs of three cells load the two nodes. g_neg(A) = negres_gm(A) i_vco / i_lock, where i_lock is the tail current that gives 2 MHz. The master starts once the bias is up, from 0.1 to 0.2 mV. |
| limiter | limiter | fb follows the master's zero crossings by limiter_delay. A master below 6 mV, half the comparator's hysteresis, leaves fb where it was. |
| refbuf | refbuf | refb follows the reference by refbuf_delay. |
| pfd | pfd | up is set by refb and dn by fb. Once both are high, reset is asserted pfd_reset later and released pfd_reset after they clear, and an edge that arrives while it is asserted is lost. The detector is held off until the bias is up. |
| cp | cp | i = icp_up up - icp_dn dn into the loop filter. |
| lf | lf | vctl on C2, joined through lf_r to z on C1. The charge on C1 + C2 grows with the pump current and vctl - z relaxes with tau = R C1 C2 / (C1 + C2). From the bias until the preset releases, z is held at preset_v and vctl charges towards it through R. vctl is clamped to 0 V and vdd. |
| mirror | mirror | i_vco and i_flt are first-order lags, mirror_tau_vco and mirror_tau_flt, behind mirror_ivco(vctl) and mirror_iflt(vctl). |
| bpf | bpf | the leapfrog of two resonators (section 3) at the tail current mirror_iflt(vctl). |
| ometune | ometune | the reference, the bias and preset timing, the records, and a lock watch that ends a run early. |

The bias is up at bias_time + 0.9 (ramp - 5 us), because it settles a fixed time after the supply passes 90 % of its final value, and the preset releases at preset_time moved by the same amount. The reference is a 2 MHz square whose mid-swing follows each 5 ns edge by 2.5 ns. It starts at ref_start and is held low through a gap when the stimulus asks for one.

## 3. Slave

The slave is the leapfrog of the doubly terminated second-order Butterworth ladder, with nodes x1 and x2 in the first resonator and x3 (the output) and x4 in the second. Each cell is k times the unit cell in both Gm and gout, and every node has the capacitance C = slave_scale (c_slave - c_trim(8) + c_trim(code)). The differential node equations are:

    jwC x1 = k_in Gm vin + Gm x2 - k_damp Gm x1 - k_couple Gm x3 - g1 x1
    jwC x2 = -Gm x1 - g2 x2
    jwC x3 = k_couple Gm x1 + Gm x4 - k_damp Gm x3 - g3 x3
    jwC x4 = -Gm x3 - g4 x4

Here g1 = (k_in + 1 + k_damp + k_couple) gout, g3 = (1 + k_damp + k_couple) gout and g2 = g4 = gout. Eliminating x2 and x4 gives

    H = x3 / vin = k_in k_couple Gm^2 / (Y1 Y3 + (k_couple Gm)^2)
    Y1 = jwC + k_damp Gm + g1 + Gm^2 / (jwC + g2), and Y3 likewise with g3 and g4

|H| is swept from 0.5 to 6 MHz at 200 points a decade. The peak is refined by golden section and the -3 dB edges by bisection. fc is the geometric mean of the edges, bw their difference and att1m the peak less the gain at 1.0 MHz. The gains at 1.488 and 2.688 MHz are the trim picker's edge-balance tones.

## 4. Parameters

The model reads the parameters below from model_params.txt, one `name = value` line each in SI units, with the values of a table separated by spaces. Lines starting with `#` are comments. A missing or unknown name, a line of another form, a value that is not a number, tables of unequal length, an axis that does not ascend, a trim table of other than 16 codes or a mirror table that does not span 0.6 V to vdd - 0.6 V is an error. The typical set is tests/cases/model_tt.txt.

| name | unit | block bench | use |
|---|---|---|---|
| vdd | V | | supply and vctl's lock window |
| bias_time | s | bias | bias up, with the 5 us ramp |
| mirror_vctl | V | mirror | axis of the mirror tables |
| mirror_ivco, mirror_iflt | A | mirror and one unit ota | tail current of a unit cell from vbp_vco and vbp_flt |
| mirror_tau_vco, mirror_tau_flt | s | mirror | lag of each copy |
| ota_itail | A | ota | axis of the unit cell's tables |
| ota_gm, ota_gout | A/V | ota | Gm and differential output conductance |
| c_master | F | vco | master node, trim banks at mid code |
| c_slave | F | bpf | slave node at code 8 |
| c_trim | F | captrim | trim bank at codes 0 to 15 |
| negres_amp | V | negres | axis of the describing function, peak differential |
| negres_gm | A/V | negres | describing-function conductance at the 2 MHz tail current |
| limiter_delay, refbuf_delay | s | limiter, refbuf | edge delays |
| pfd_reset | s | pfd | up and dn width with coincident edges |
| icp_up, icp_dn | A | cp | pump currents at mid-window |
| lf_r, lf_c1, lf_c2 | ohm, F | lf | loop filter |
| preset_v, preset_time | V, s | lf | C1's power-up preset and its release |
| slave_k_in, slave_k_damp, slave_k_couple | | ota | scaled cells of the slave against a unit cell |

Tables are interpolated linearly and continued along their end segments. A Gm, gout or g_neg that would fall below zero is taken as zero.

## 5. Runner

scripts/model.tcl runs the model. Its procedures are listed below.

| procedure | returns |
|---|---|
| model::read_params path | dict of name to value, a list for tables |
| model::write_params path params | path of the written file |
| model::run params stimulus directory | figures of a run from power-up (below) |
| model::slave params vctl code slave_scale ?directory? | fc_mhz, bw_mhz, att1m_db, peak_db, gain_low_db and gain_high_db of the slave alone at a held vctl |

The stimulus of model::run is a dict whose keys and defaults are given below.

| key | default | meaning |
|---|---|---|
| ramp | 5e-6 | supply ramp, s |
| ref_start | 5e-6 | first reference edge, s |
| ref_gap | {} | {start length}, the reference held low for length from start, s |
| code | 8 | trim code of the slave |
| length | 200e-6 | simulated time, s |
| slave_scale | 1.0 | slave node capacitance multiplier |
| overrides | {} | dict of parameter names and values that replace the file's |

model::run compiles model/ into the directory, runs it and judges the record with the lock bench's own rule (measure::lock_time: skew under 10 ns on every later reference edge for 30 us, vctl inside 0.8 V to vdd - 0.8 V). A run ends early once the lock has held for 51 us and, with a gap, began after it. The results are listed below.

| key | meaning |
|---|---|
| t_lock_us | lock time, absent without a lock (no_lock then gives the reason) |
| vctl_v | mean vctl over the last 20 us |
| vco_amp_mv | mean master envelope over the last 20 us, peak differential |
| fc_mhz, bw_mhz, att1m_db | the slave at vctl_v, the stimulus's code and slave_scale |
| end_us | end of the run |
| record | record.dat: time, vctl, z, amplitude, frequency every 50 ns |
| ref_edges, fb_edges | ref_edges.dat and fb_edges.dat: rising edge times of refb and fb |

An Icarus that is missing, fails or prints no result is an error.

The logic bench (doc/selftest.md, section 8) wraps the top module and uses three hooks that leave every figure above unchanged by default. The plusarg `+full_length` turns off the early end at lock, the top's parameter `step` (10 ns) sets the analog step, and the master's bit `u_vco.halt` drops its envelope, after which the limiter's hysteresis holds fb still.

## 6. Typical figures

With the typical set, run MA8 (section 7) gives the figures below beside those of the transistors at tt (run AK, and runs R and Z for vctl and the amplitude).

| figure | model | transistors |
|---|---|---|
| t_lock, us | 43.0 | 35.0 |
| vctl, V | 1.336 | 1.330 |
| fc, MHz | 2.0049 | 2.0106 |
| bw, MHz | 1.198 | 1.21 |
| att1m, dB | 15.79 | 15.6 |
| vco_amp, mV | 209.5 | 196.9 |

The model's fc is 0.28 % below the transistors'. Its slave nodes equal its master's (5.8 pF both), while the transistors' slave resonators differ from the master's node pair by 0.35 % at tt, and the excess phase of the real cells, which the model leaves out, also moves the edges. The amplitude is 6 % higher than the drawn core's at its 2 MHz point, since negres's describing function was taken at 55 uA, 4 % above the master's locked tail current, and is scaled with the current rather than measured there.

The lock takes 8 us longer. After the preset the master starts at 2.58 MHz and the loop slips cycles down to 1.88 MHz before it pulls in, so the lock time follows where the preset leaves vctl. The typical set estimates preset_v from the mirror's transfer (the input device at 16 bias units) and not from the preset's own bench. With preset_v at 1.50 V the model locks at 35.5 us, and at 1.65 V at 50.5 us (run MA10). The pump current moves it less (39.5 us at 2.9 uA, 42.0 us at 2.4 uA), and the master's seeded start less still (42.0 to 43.0 us over seeds 2 to 6, run MA9).

## 7. Runs

| run | command | started | CPU |
|---|---|---|---|
| MA1 | `signoff sim benches/blocks.toml mirror_dc --corner tt`, the mirror's transfer | 08:00 | 2 s |
| MA2 | `signoff sim benches/blocks.toml ota_gm --corner tt`, Gm at 33, 55 and 93.5 uA | 08:00 | 6 s |
| MA3 | `signoff sim benches/blocks.toml negres_df --corner tt`, negres's describing function at 55 uA | 08:11 | 10 s |
| MA4 | `signoff sim benches/blocks.toml pfdcp_inputs --corner tt`, the buffer's and limiter's delays | 08:01 | 147 s |
| MA5 | `signoff sim benches/blocks.toml pfdcp_tran --corner tt`, the detector's pulse width with coincident edges | 08:03 | 695 s |
| MA7 | `model::run` on the typical set with icp_up and icp_dn overridden to 0: no lock, 200 us | 08:16 | 2.6 s |
| MA8 | `model::run` on the typical set, default stimulus: lock at 43.0 us, run ended at 94.3 us | 08:16 | 1.6 s |
| MA9 | MA8 with the master's seed 2 to 6 in a scratch copy of the vco module: lock at 42.0 to 43.0 us | 08:16 | 1 s each |
| MA10 | `model::run` on the typical set with overrides of preset_v (1.45, 1.50, 1.65 V), the pump (2.4, 2.9 uA), preset_time (6.5 us) and mirror_tau_vco (100 ns) | 08:16 | 1 to 2 s each |
