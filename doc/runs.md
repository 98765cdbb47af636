# Ometune run table

The sign-off run's cost is planned from this table. Each row is one bench at the corners and samples that sign-off runs, with the simulated time of one run and its measured cost on one core. The costs were measured with `signoff sim signoff/ometune.toml BENCH --corner tt` on this project's machine (8 cores), one ngspice thread a run.

## 1. Benches

The table below lists each bench with its runs and cost.

| bench | corners | samples | simulated per run | measured, one run at tt | seconds per simulated us |
|---|---|---|---|---|---|
| lock | 4 | 1 | 160 us whole circuit from power-up, then AC of the slave's path | 19.9 min | 7.4 |
| trim | tt | 10 | 6 VCO runs of 16 us and a 50 us lock on the whole circuit, then 16 AC points of codes | about 22 min (run C: six search runs took 13 min) | about 9 |
| pll | 4 | 1 | 5 to 7 runs of 22 us of the master with its bias and limiter, AC of pump and filter | 3.6 min | 1.6 |
| cmfb | 4 | 1 | 6 AC runs on the slave's and the master's paths | 0.3 min | AC only |
| startup | 4 | 1 | 160 us of three bias copies | 4 s | 0.03 |
| noise | tt | 1 | the pll search, then .noise of the slave's path | 1.8 min | search only |
| hd3 | tt | 1 | the pll search, then 40 us of the whole circuit with the loop released at 10 us | 5.7 min | 5.5 |

## 2. Whole run

The whole sign-off run is bounded by the lock bench at its four corners and the ten trim samples. Run A, with 8 runs at a time, had finished lock, pll, cmfb, startup, noise and hd3 at every corner after 36 minutes, with the trim samples still running. The first whole CI run, `bash .ci/run` on a fresh clone at 07:21, took 2107 s (35 minutes) on 8 cores, above the 20 minutes that DR-10 plans and the 30-minute aim. CI prints its wall time on its last line.

## 3. What sets the cost

The lock run dominates. Its time steps cluster within 20 ns of the detector's edges, about 350 steps a reference period, and each step of the whole circuit (442 MOS, 116 rppd and 240 MIM) costs about 11 ms. Only the lock bench starts from power-up. Every other bench that needs the 2 MHz point finds it with the master alone (pll, noise, hd3), or, under mismatch, inside its own whole-circuit run (trim). The planted mirror-gain fault that DR-4 asks for is not entered yet, since its row, t_lock, would rerun the lock bench at four corners.
