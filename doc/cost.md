# Simulation cost

## 1. Whole-channel runs

Every channel bench simulates the whole channel with the logic as kit standard cells at transistor level. The kit cells are 974 of the roughly 1100 MOS devices, and each PSP evaluation costs about 6 µs, so the device load takes most of the run time. The table below gives the cost measured so far, in minutes of one thread per simulated microsecond.

| Run | Corner | Simulated | CPU | min/µs | Conditions |
|---|---|---|---|---|---|
| prbs, 100 and 200 Mb/s together | typical | 3.17 µs | 12.2 min | 3.8 | `signoff sim`, two runs in parallel with other designers' runs on the machine |
| 300 ns of the prbs deck, hand run | typical | 0.3 µs | 0.54 min | 1.8 | supply ramp, reset and refresh only, machine otherwise idle |
| powerup, transmit side ramped, data 0, to 3.2 µs, hand run | typical | 3.2 µs | 7.3 min | 2.3 | three runs in parallel |
| first whole `signoff run` of channel.toml | all four | about 153 µs | 430 min | 2.8 | 8 cores, 62 minutes of wall time |
| powerup, whole 4 µs runs, data at 1, either side ramped | slow_cold | 4 µs | 10.1 and 10.8 min | 2.5 and 2.7 | CI run on a clean clone, 8 runs in parallel, with the looser tolerances of doc/failures.md entry 9 |
| prbs at 100 Mb/s | typical | 1.9 µs | 7.0 min | 3.7 | the same CI run |
| logic alone (logic_gates) | slow_cold | 1.55 µs | 2.4 min | 1.6 | kit cells only |

The plan budgeted 0.75 min/µs at slow_cold, and the measured cost is three to five times that (2.5 to 2.7 min/µs for a whole powerup run at slow_cold). The budget assumed far fewer devices in the logic. The print step caps ngspice's internal step, so every channel deck uses a 1 ns print step, and reltol is 1e-3. Each powerup and prbs run now prints cpu_minutes_per_us, read from /proc by scripts/cpu_seconds.py, so the figures of each CI run are in its report.

## 2. CI

One whole run of `signoff run signoff/channel.toml` took 62 minutes of wall time on 8 cores, against the 30 minutes aimed at, and it is listed in signoff/pending. The 16 powerup runs of 4 µs are 40% of the simulated time.
