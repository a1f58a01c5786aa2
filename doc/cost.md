# Simulation cost

## 1. Whole-channel runs

Sections 1 to 3 record the channel decks with the logic as kit standard cells at transistor level, as every channel bench but the logic-free kick deck ran it until attempt 6. Section 4 records the event-driven logic that the channel decks use now. The kit cells are 974 of the roughly 1100 MOS devices, and each PSP evaluation costs about 6 µs, so the device load takes most of the run time. The tables below give cost in minutes of one thread per simulated microsecond.

### 1.1 First settings, logic as kit cells

| Run | Corner | Simulated | CPU | min/µs | Conditions |
|---|---|---|---|---|---|
| prbs, 100 and 200 Mb/s together | typical | 3.17 µs | 12.2 min | 3.8 | `signoff sim`, gear, 50 Ω port drives, two runs in parallel with other designers' runs on the machine |
| 300 ns of the prbs deck, hand run | typical | 0.3 µs | 0.54 min | 1.8 | supply ramp, reset and refresh only, machine otherwise idle |
| powerup, transmit side ramped, data 0, to 3.2 µs, hand run | typical | 3.2 µs | 7.3 min | 2.3 | three runs in parallel |
| first whole `signoff run` of channel.toml | all four | about 153 µs | 430 min | 2.8 | gear, 8 cores, 62 minutes of wall time |
| logic alone (logic_gates) | slow_cold | 1.55 µs | 2.4 min | 1.6 | kit cells only |

### 1.2 Trapezoidal with KLU, logic as kit cells

The settings are trapezoidal integration, KLU, cshunt of 10 aF and kit buffers on the clock and reset ports (doc/failures.md, entry 12). The figures below are from the whole `signoff run signoff/channel.toml` of 23 December 2026 in the working tree, 8 runs in parallel on 8 cores, each run's time read from its deck and log files. Runs that stopped are left out of the ranges.

| Deck | Runs that finished | Simulated per run | min/µs (range) | min/µs (mean) |
|---|---|---|---|---|
| prbs (100 and 200 Mb/s) | 7 of 8 | 1.74 µs and 1.10 µs | 4.7 to 6.4 | 5.5 |
| ground_ramp | 8 of 8 | 1.74 µs | 4.2 to 6.4 | 5.1 |
| powerup | 8 of 16 | 4 µs | 3.4 to 4.4 | 3.9 |
| supply_current | 4 of 4 | 1.27 µs | 5.4 to 6.1 | 5.7 |
| pulses | 8 of 8 | 2.74 µs | 3.3 to 4.2 | 3.6 |
| triangle_static | 6 of 8 | 1.74 µs | 3.8 to 4.5 | 4.0 |
| clock_stop | 4 of 4 | 2.44 µs | 2.9 to 3.3 | 3.0 |
| kick (no logic) | 8 of 8 | 0.68 µs | 0.07 to 0.24 | 0.13 |

The whole run simulated 131 µs in 526 minutes of one thread (user time 522 minutes), 4.0 min/µs on average. Three hand runs of the first 800 ns of the prbs deck at typical, run together with that sign-off run, gave 4.17 min/µs under trapezoidal with cshunt, 4.21 without cshunt and 5.47 under gear, so gear costs about 31% more than trapezoidal and cshunt costs nothing measurable. Earlier decks run alone or three at a time measured 1.8 to 2.3 min/µs (section 1.1), which suggests that 8 runs in parallel on this machine slow each run by a factor of up to 2; this was not measured on the current decks. The plan budgeted 0.75 min/µs at slow_cold; the budget assumed far fewer devices in the logic. Each powerup and prbs run prints cpu_minutes_per_us, read from /proc by scripts/cpu_seconds.py.

## 2. CI

| Attempt | Changes | Whole run, 8 cores | Where |
|---|---|---|---|
| 1 | first whole run: gear, 50 Ω port drives, 200 ns supply ramps, block benches in CI | 62 minutes | CI run on a clean clone |
| 2 | kick on a front-end deck without logic; the four block benches out of CI (`make blocks`); 50 ns supply ramps, so each channel deck starts its pattern 160 ns sooner; trapezoidal and KLU; powerup listed first among the benches, which did not change the order of the runs, as signoff starts them in the order of the rows that read them | 70.5 minutes (`signoff run` alone, working tree); 71.9 minutes (the whole of `.ci/run`, green, SIGNOFF OPEN) | working tree, then a clean clone with an empty HOME, 23 December 2026, one after the other on an otherwise idle machine |
| 3 | chgtol of 1 fC for every deck, against the time-step stops (doc/failures.md, entry 13), which costs more a simulated µs; every run now finishes, so about 138 µs are simulated against 131 | 72.5 minutes (the whole of `.ci/run`, green, SIGNOFF OPEN) | clean clone with an empty HOME, 23 December 2026, commit 434db78, machine otherwise idle |
| 4 | the receiver core drawn: every channel deck simulates its extraction (429 wiring capacitors more), the comparator bench drives the core's own comparators, and signoff/receiver.toml adds DRC, LVS, a 32-bit pattern at four corners and two planted faults (about 30 s) | 93.5 minutes (the whole of `.ci/run`; it failed, on the stops of doc/failures.md entry 16 and on a fault build that raced in the temporary folder) | clean clone with an empty HOME, 23 December 2026, commit bb3d2a2, machine otherwise idle |
| 5 | each layout run in a temporary folder of its own, the stopped rows pending; the same decks and netlists as attempt 4 | 100.3 minutes (the whole of `.ci/run`, green, SIGNOFF OPEN for the channel, SIGNOFF PASS for the receiver core) | clean clone with an empty HOME, 23 December 2026, commit c20c3ed, machine otherwise idle |
| 6 | the design-review rows listed longest run first, so that the short kick runs start last; the same decks, netlists and setting as attempt 5, with the same 17 runs stopping at the same instants | 70.7 minutes (the whole of `.ci/run`, green, SIGNOFF OPEN for the channel, SIGNOFF PASS for the receiver core; the channel's rows took 70.3 minutes) | clean clone with an empty HOME, 24 December 2026, commit 02d4953, machine otherwise idle |
| 7 | the logic event-driven in every channel deck but supply_current (section 4), chgtol of 1 fC with xtrtol of 7, pattern_1010 on its own deck, logic_gates in CI at slow_cold and fast_cold (4 runs), every run finishing | 32.3 minutes (`signoff run signoff/channel.toml` alone, 238 minutes of one thread; every row met, SIGNOFF FAIL only because the pending rows of the stopped runs no longer failed) | working tree, 24 December 2026, machine otherwise idle |
| 8 | the comparator's longest step 0.25 ns in place of 0.1 ns (doc/failures.md, entry 21); the same decks and setting as attempt 7 otherwise | 23.3 minutes (the whole of `.ci/run`, green, SIGNOFF OPEN for the channel with only the model and flow rows open, SIGNOFF PASS for the receiver core; 173 minutes of one thread) | clean clone with an empty HOME, 24 December 2026, commit 5ac3c2f, machine otherwise idle |

Attempt 2 simulates 131 µs against about 153 µs, but it took longer, because each run cost more per simulated µs (4.0 against 2.8 min/µs on average). The cause of that rise was not found: trapezoidal alone measured faster than gear on the same deck, and cshunt cost nothing. The 16 powerup runs of 4 µs are half of the simulated time, and the row's 4 µs window sets their length. The same runs stopped in both, as the decks are deterministic. ci_time stays in signoff/pending with its figure.

The same machine gave different speeds on different runs. A CI run of commit 251734a (the setting of attempt 2; signoff refused the pulses bench for a deck expression, so its 8 runs did not run) took 35.7 minutes on 23 December 2026, its powerup runs costing 1.9 to 2.4 min/µs, against 3.4 to 4.4 in the run of section 1.2 under that same setting. The cause of that difference was not found. Attempt 3's powerup runs cost 3.1 to 3.9 min/µs, about 1.75 times those of the 35.7-minute run; were the machine as slow as in section 1.2, attempt 3 could take up to about 1.75 times its 72.5 minutes, past the 120-minute limit. ci_time stays in signoff/pending.

Attempt 4 took 93.5 minutes, although 17 of its runs stopped early, and attempt 5, with the same runs stopping at the same instants and the same figures, took 100.3 minutes. Before it, the prbs deck at typical was run once on the schematic without wire loads and once on the extraction, side by side with four other runs: 7.1 and 8.5 min/µs, so the extraction costs about 20% more a simulated µs. In attempt 4 the prbs runs that finished cost 7.0 min/µs on average (from the deck's own CPU reading) and the powerup runs 4.6, against 5.6 and 3.5 in attempt 3. A whole run in which every deck finishes would take longer still, so the CI run is now near its 120-minute limit. Cutting the cost of the channel decks is the next step before anything is added to CI.

Attempt 6 simulated the same runs as attempt 5 in 70.7 minutes against 100.3. How much of the difference comes from the order of the rows and how much from the machine's speed, which varied by up to 2 times before, was not measured, as the run folders of attempt 5 were not kept. ci_time stays in signoff/pending.

### 2.1 Attempt 3, each channel deck

From the CI run of attempt 3, 8 runs in parallel, each run's time from its deck file to its log (which includes about 12 s of loading the kit).

| Deck | Runs | Simulated per run | min/µs (mean) |
|---|---|---|---|
| powerup | 16 | 4 µs | 3.5 (3.1 to 3.9 from the deck's own CPU reading) |
| pulses | 8 | 2.74 µs | 3.7 |
| prbs (100 and 200 Mb/s) | 8 | 1.74 µs and 1.10 µs | 5.6 |
| ground_ramp (20 and 50 V/µs) | 8 | 1.74 µs | 5.1 |
| triangle_static | 8 | 1.74 µs | 4.0 |
| supply_current | 4 | 1.27 µs | 5.8 |
| clock_stop | 4 | 2.44 µs | 3.1 |
| kick (no logic) | 8 | 0.68 µs | 0.13 |

The channel decks took 565 minutes of one thread for about 138 µs, 4.1 min/µs on average, and the 60 comparator samples 13 minutes.

## 3. Settings tried against the time-step stops

The first 800 ns of the prbs deck at typical (supply ramps, resets, the first refresh sequence and 350 ns of PRBS), each setting a hand run in /tmp with six to eight runs in parallel on the 8 cores, 23 December 2026 (doc/failures.md, entry 13).

| Setting | min/µs | Against trapezoidal with KLU |
|---|---|---|
| trapezoidal, KLU, cshunt 10 aF (attempt 2) | 2.79 | — |
| the same with Sparse in place of KLU | 2.96 | +6% |
| longest step 0.5 ns | 2.88 | +3% |
| longest step 0.25 ns | 3.16 | +13% |
| Sparse, longest step 0.5 ns | 3.10 | +11% |
| chgtol 1 fC (the setting now kept) | 4.41 | +58% |
| chgtol 0.1 fC | 6.22 | +123% |

A smaller chgtol brings the charges of the logic's internal nodes under truncation-error control, and at 0.1 fC both runs tried whole finished (doc/failures.md, entry 13); 1 fC let all nine stopped decks tried finish, and is the setting of attempt 3.

### 3.1 Settings tried on the extracted core

The first 800 ns of the prbs deck at typical on the extracted receiver core, each setting a hand run in /tmp, eight runs in parallel on the 8 cores, 23 December 2026 (doc/failures.md, entry 18). Every setting below keeps trapezoidal integration, KLU, cshunt and rshunt.

| Setting | min/µs | Against the current setting | Run |
|---|---|---|---|
| chgtol 1 fC (current) | 5.81 | — | finished |
| chgtol 0.7 fC | 6.16 | +6% | finished |
| chgtol 3 fC | 4.95 | -15% | finished |
| chgtol 2 fC | — | — | stopped at 0.203 µs |
| chgtol 10 fC (the default) | 3.91 | -33% | finished |
| chgtol 10 fC, longest step 0.2 ns | 4.77 | -18% | finished |
| chgtol 1 fC, reltol 2e-3 | 4.20 | -28% | finished |
| chgtol 1 fC, trtol 14 | 4.24 | -27% | finished |

With four runs in parallel, the current setting cost 5.90 min/µs, the default chgtol 3.56 and trtol of 14 4.21, and 1 ns clock edges stopped at 0.380 µs. On the first 0.6 µs of the fast_cold deck, which stops at 0.282 µs under the current setting, chgtol of 0.7 fC cost 5.65 min/µs, Sparse 6.30, a longest step of 0.2 ns 6.21 and of 0.1 ns 7.69, reltol of 5e-4 7.17 and gear 7.69, and chgtol of 0.5 fC stopped at 0.517 µs.

trtol of 14 was then tried on the runs whose rows CI gates, and the kick deck at fast_cold stopped at 10.2 ns. Time points, which other runs on the machine do not change, were counted on the first 0.4 µs of the prbs deck at typical (ngspice's rusage) for the settings below (doc/failures.md, entry 19).

| Setting (all with chgtol 1 fC) | Time points | Rejected | Against the setting before |
|---|---|---|---|
| trtol 7, longest step 1 ns (before) | 4057 | 1059 | — |
| trtol 10 | 3229 | — | -20% |
| trtol 14 | 2566 | 305 | -37% |
| trtol 14, longest step 0.25 ns | 3285 | — | -19% |
| trtol 14, longest step 0.5 ns | 2774 | — | -32% |

Device evaluation takes 90% of a run's time (110 of 122 s in the run before), and a time point takes about four Newton iterations, so time follows the count of time points. itl4 of 3 to 20 gave the same count of iterations and time points. Under trtol of 14 with a longest step of 0.5 ns the powerup runs that finished cost 3.35 to 3.82 min/µs, with 8 to 18 runs on the 8 cores. That setting passed every run that CI gates with the same figures, but stopped at least 19 channel runs in 19 separate events, against 17 runs in 9 events under the current setting, so it was not kept. A cheaper setting buys its time with more stops.

### 3.2 What a whole run needs

The rows of the specification alone need about 91 µs of channel simulation (16 powerup runs of 4 µs, 8 prbs, 8 ground_ramp and one supply_current run), and the rows of the design review about 49 µs more (pulses, triangle_static, clock_stop and pattern_1010 at every corner). At 4.5 to 6 min/µs with eight runs in parallel under the setting before, that is 630 to 840 minutes of one thread, or 80 to 105 minutes on 8 cores before the comparator samples, the receiver core and the logic tests. The 17 runs that stopped early in attempt 5 saved an estimated 180 minutes of one thread, so a run in which all of them finished would have taken about 20 minutes more. The logic's kit cells make about 97% of this cost (a front-end deck without logic costs 0.13 min/µs), and the machine's speed varied by up to 2 times between runs (section 2). The 30 minutes aimed at were out of reach with the logic as kit cells in every channel deck, which led to the event-driven view of section 4.

## 4. The logic event-driven

The channel decks now run the sequential logic of both sides event-driven in Icarus through one d_cosim instance, and keep every cell that data passes through at transistor level (doc/failures.md, entry 20). Before any row moved to that view, the first 0.8 µs of the prbs deck (supply ramps, resets, the first refresh sequences and 360 ns of PRBS) was run by hand at typical and fast_cold in both views, eight runs started together on the 8 cores on 24 December 2026 from the decks that `signoff sim` wrote (extracted receiver core). The event-driven runs ended first, so the two transistor-level runs finished with six other runs on the machine. Time points and iterations come from ngspice's rusage, and min/µs from the deck's own CPU reading (ngspice's process alone).

| View | Setting | Corner | Time points | Rejected | Newton iterations | min/µs |
|---|---|---|---|---|---|---|
| kit cells | chgtol 1 fC (the setting before) | typical | 9324 | 2415 | 36750 | 2.51 |
| kit cells | chgtol 1 fC | fast_cold | 8843 | 1989 | 35575 | 2.40 |
| event-driven | chgtol 1 fC, trtol cut to 1 | typical | 16981 | 4574 | 57199 | 0.87 |
| event-driven | chgtol 1 fC, trtol cut to 1 | fast_cold | 17614 | 4929 | 58861 | 0.92 |
| event-driven | chgtol 1 fC, xtrtol 7 | typical | 7758 | 1766 | 29485 | 0.46 |
| event-driven | chgtol 1 fC, xtrtol 7 | fast_cold | 7039 | 1296 | 27460 | 0.43 |
| event-driven | default chgtol, xtrtol 7 | typical | 4452 | 534 | 18274 | 0.29 |
| event-driven | default chgtol, xtrtol 7 | fast_cold | 4307 | 372 | 17983 | 0.29 |

Without xtrtol, the XSPICE devices cut trtol to 1 and double the time points. With xtrtol of 7 the event-driven view costs about a sixth of the transistor-level one under the same chgtol, with 80 to 83% of its time points, because each time point no longer evaluates the logic's 974 MOS devices. The transistor-level fast_cold run, which had stopped at 0.282 µs on the extracted core, ran to 0.8 µs here, which shows only that the changed netlist moved that stop.

The default chgtol was tried first and stopped one run of 69 (entry 20), so chgtol of 1 fC with xtrtol of 7 is the setting for every deck. The PRBS itself costs more than the prefix: whole prbs runs under the default chgtol cost 0.81 to 0.97 min/µs from the deck's own reading, with 8 runs on the machine.

### 4.1 Attempt 7, each deck

From the sign-off run of attempt 7, 8 runs in parallel, each run's time from its deck file to its log (which includes about 12 s of loading the kit). supply_current and logic_gates simulate the whole logic as kit cells, the other channel decks the event-driven view.

| Deck | Runs | Simulated | Minutes of one thread | min/µs |
|---|---|---|---|---|
| powerup | 16 | 64.0 µs | 66.8 | 1.04 (0.90 to 1.12 from the deck's own reading) |
| comparator (60 samples, longest step 0.1 ns) | 60 | 114 µs | 49.4 | 0.43 |
| pulses | 8 | 22.2 µs | 24.1 | 1.08 |
| ground_ramp | 8 | 13.9 µs | 20.2 | 1.45 |
| prbs (100 and 200 Mb/s) | 8 | 11.4 µs | 18.3 | 1.61 |
| logic_gates (kit cells) | 4 | 6.2 µs | 15.4 | 2.48 |
| triangle_static | 8 | 13.9 µs | 15.3 | 1.10 |
| supply_current (kit cells) | 1 | 1.27 µs | 13.6 | 10.7 |
| pattern_1010 | 4 | 5.1 µs | 9.6 | 1.89 |
| clock_stop | 4 | 9.8 µs | 8.3 | 0.85 |
| kick (no logic) | 8 | 5.4 µs | 1.0 | 0.18 |

The runs took 242 minutes of one thread, so 8 cores can finish them in no less than about 30 minutes, and the run took 32.3. supply_current is the longest single run. signoff starts runs in the order of the rows that read them, and its locked row comes after the 16 powerup runs and the 60 comparator samples, so it started about 20 minutes in and ended last. Under the default chgtol the same event-driven decks cost about half as much (powerup 0.51 to 0.61 min/µs from the deck's own reading, against 0.90 to 1.12), but one run stopped (doc/failures.md, entry 20).

The comparator's samples were a fifth of the whole. Its longest step is now 0.25 ns in place of 0.1 ns, which took its 60 samples from 49 to about 19 minutes of one thread with the same trip distances to 0.05 mV (doc/failures.md, entry 21).

### 4.2 Attempt 8, each deck

From the CI run of attempt 8, measured as in section 4.1. The whole of `.ci/run` took 23.3 minutes, of which `signoff run signoff/channel.toml` took 22.9 (its spec group 1376 s), so the CI time meets the 30 minutes aimed at. Every channel figure was the same as in attempt 7, except the trip distances, which moved by at most 0.05 mV with the comparator's step.

| Deck | Runs | Minutes of one thread |
|---|---|---|
| powerup | 16 | 55.5 |
| ground_ramp | 8 | 19.0 |
| pulses | 8 | 17.8 |
| comparator (60 samples, longest step 0.25 ns) | 60 | 17.4 |
| prbs | 8 | 16.9 |
| logic_gates (kit cells) | 4 | 11.9 |
| triangle_static | 8 | 10.5 |
| supply_current (kit cells) | 1 | 9.9 |
| pattern_1010 | 4 | 7.1 |
| clock_stop | 4 | 5.9 |
| kick (no logic) | 8 | 0.6 |

The runs took 173 minutes of one thread against 242 in attempt 7. The comparator accounts for 32 of the 69 minutes saved. The other decks ran 6 to 31% faster than in attempt 7 with the same netlists and setting, which fits the spread of this machine's speed between runs (section 2) and was not studied further.

ci_time has left signoff/pending with attempt 8.

## 5. The model bench, the logic bench and the flows

Each new bench was timed on its own before it went into CI, by `signoff sim` in the working tree on 24 December 2026, with other work on the machine.

| Bench | Runs | Wall | One thread |
|---|---|---|---|
| model (four block decks, the model in Icarus, the 40-bit channel deck) | 4 corners together | 1.5 min | 5.7 min, about 1.4 min a corner |
| logic_bench (Icarus, 12 tests and the 2 testbenches around the model) | 1 | 35 s | 52 s |
| flow_tx (stock flow 47 s, kit DRC 44 s) | 1 | 95 s | 1.7 min |
| flow_rx (stock flow 42 s, kit DRC 42 s) | 1 | 87 s | 1.5 min |

Of a model run, the 0.87 µs channel deck of 40 PRBS bits is most of the time. The planted fault of the driver's resistor reruns the model at the four corners once more, and the logic fault reruns logic_bench. Together they add about 13 minutes of one thread to the 173 of attempt 8, and the runs at the end of a whole sign-off run, so the whole CI run was expected near 27 minutes.

### 5.1 Attempt 9, the CI run of commit a74f5cb

`.ci/run` on a clean clone of commit a74f5cb with an empty HOME (24 December 2026) took 22.7 minutes of wall time and 160 minutes of user time, and both configurations ended in SIGNOFF PASS. In `signoff run signoff/channel.toml`, the spec group took 1212 s and the two faults 92 s. The whole run took less than attempt 8 (23.3 minutes), although it added the model at four corners, the logic bench around the model, both flows and the two faults, which fits the spread of this machine's speed between runs (section 2). The runs of each deck were not read one by one for this attempt.

## 6. The held ramp, the receive bias and the model's comparison

Each new bench was timed by `signoff sim` in the working tree on 24 December 2026 before it went into CI, with other work on the machine. The figures are minutes of one thread, from the deck's own CPU reading where it prints one and from run times otherwise.

| Bench | View | Runs | Simulated per run | Cost |
|---|---|---|---|---|
| held_ramp, 500 V/µs | schematic | 4 corners together | 1.74 µs | 0.81 to 0.87 min/µs |
| held_ramp, 500 V/µs | extracted | 4 corners together, 4 more runs on the machine | 1.74 µs | 1.99 to 2.25 min/µs |
| tap_bias | schematic | 4 | 2.2 µs and one .ac | 0.11 to 0.13 min a run |
| tap_loop | schematic | 4 | two .ac | about 0.04 min a run |
| comparator_delay | schematic | 12 | 0.6 µs | about 0.12 min a run |
| comparator, 30 samples at cm_offset −0.45, 0 and +0.45 | schematic | 180, two at a time | 1.9 µs | about 0.17 min a run |
| model, whole channel in the held deck | extracted | 2 corners together | | 9.6 to 9.9 min a corner, of which 3.4 to 3.5 the held deck |
| model, logic-free held deck | extracted | 2 corners together | | 7.9 to 8.2 min a corner, of which 0.84 to 0.94 the held deck |

The model's held deck first ran the whole channel with the event-driven logic. Its pattern (an edge every 40 ns) never lets a refresh flip run, so the deck now drives the transmitter's line muxes with their selects low and the receiver core with set low, as the path deck does, at a quarter of the cost. The comparison figures stayed within a few tenths of their tolerances' scale (slow_cold: tap 0.227 and 0.241 mV, replicas 0.380 and 0.346 mV, delay 0.239 and 0.233 ns, whole channel first). The rest of the model bench is its block decks (tap 1.0 min, range 1.0, power-up 1.5, trip, path and C-element 0.7), the Icarus bisection of the erring slew (1.1 min) and the 40-bit channel deck (1.5 min).

The new rows add about 12 minutes of one thread for held_ramp, about 30 for the 120 comparator samples at the range's ends, about 3 for the bias and delay benches, and about 26 for the model at four corners against attempt 9. The planted fault of the driver's resistor reruns the model at the four corners, about 32 minutes of one thread, after the spec group, and its four runs of about 8 minutes set the length of the fault phase.

The model bench then ran its three transistor decks that need no parameter (power-up, the 40-bit reference and the held triangles) in a second worker beside the block decks, which took a corner at typical from about 8 to 3.2 minutes of wall time (4.7 minutes of one thread) in a `signoff sim` of the working tree.

### 6.1 Attempt 10, the CI run of commit 3d9304c

`.ci/run` on a clean clone of commit 3d9304c with an empty HOME (24 December 2026) took 38.1 minutes of wall time, against the 30 aimed at, and ended in SIGNOFF FAIL for channel.toml: supply_current stopped at typical (doc/failures.md, entry 34) and the planted fault of the driver's resistor was not caught (entry 35). receiver.toml ended in SIGNOFF PASS. The spec group took 1859 s and the faults 314 s. The spec group was bound by the machine's eight threads throughout: the wall times of its run folders, read from each folder's files, sum to about 247 minutes, which is 31 minutes on 8 threads. They are given below, in minutes of one thread.

| Bench | Runs | Sum | Longest run |
|---|---|---|---|
| powerup | 16 | 55.6 | 3.7 |
| comparator (30 samples at both slow corners, at the tap and at ±0.6 V) | 180 | 54.1 | 0.5 |
| model (two workers a corner) | 4 | 20.8 | 5.3 |
| pulses | 8 | 19.9 | 2.6 |
| ground_ramp (20 and 50 V/µs) | 8 | 18.0 | 3.0 |
| prbs (100 and 200 Mb/s) | 8 | 15.0 | 2.3 |
| triangle_static | 8 | 11.8 | 1.6 |
| logic_gates | 4 | 11.7 | 3.0 |
| held_ramp | 4 | 8.8 | 2.3 |
| flow_tx and flow_rx | 2 | 7.8 | 4.0 |
| pattern_1010 | 4 | 7.4 | 2.0 |
| clock_stop | 4 | 6.7 | 1.7 |
| logic_bench | 1 | 2.9 | 2.9 |
| comparator_delay | 12 | 2.7 | 0.3 |
| supply_current (stopped at 0.24 µs) | 1 | 2.4 | 2.4 |
| kick, tap_bias, tap_loop | 16 | 1.5 | 0.2 |

Against attempt 9 (1212 s for the spec group), the new rows add about 60 minutes of one thread (the 120 comparator samples at the range's ends, held_ramp, the bias and delay benches, and the model's comparison decks), and the channel decks' own CPU readings in this run were 0.79 to 1.49 minutes of one thread per simulated µs for prbs and powerup and 1.20 to 1.27 for held_ramp. Whether the tap buffer and the replica barriers in the extraction raised those against attempt 9 was not measured, as attempt 9's run folders were not kept. The locked rows alone (powerup, prbs, ground_ramp, the trip rows at the tap, supply_current, model_tpd, the logic and the flows) now need about 190 minutes of one thread, 24 minutes on 8 threads before the build, the tests and the faults. Narrowing the comparator bench's ramp from ±0.2 V to ±0.15 V was weighed to save about 11 minutes of one thread and dropped, because the samples at tap − 0.6 V reach trip points of up to 162 mV.

### 6.2 Attempt 11, the CI run of commit 9a7663d

`.ci/run` on a clean clone of commit 9a7663d with an empty HOME (24 December 2026, 21:37 to 22:40) took 62.5 minutes of wall time and 426 minutes of user time, against the 30 aimed at, and all three configurations ended in SIGNOFF PASS: channel.toml with 61 of 61 spec items in 2902 s and the three planted faults caught in 570 s (driver_resistor_length 9.5 minutes, missing_abort 2.5, missing_compensation 0.2), receiver.toml in 36 s and receiver_quad.toml in 117 s. The spec group was bound by the eight threads throughout. Its runs, each timed from its command file to its last file in the run folder, sum to 384 minutes of one thread, 48 minutes on 8 threads:

| Bench | Runs | Sum | Longest run |
|---|---|---|---|
| comparator (30 samples at both slow corners, at the tap and at ±0.6 V) | 180 | 85.8 | 0.8 |
| powerup | 16 | 70.5 | 5.0 |
| pulses | 8 | 30.4 | 4.0 |
| model (two workers a corner) | 4 | 26.4 | 6.8 |
| ground_ramp (20 and 50 V/µs) | 8 | 26.4 | 4.0 |
| supply_current (chgtol 0.1 fC, logic as kit cells) | 1 | 24.2 | 24.2 |
| prbs (100 and 200 Mb/s) | 8 | 22.5 | 3.1 |
| triangle_static | 8 | 20.7 | 2.9 |
| logic_gates | 4 | 20.3 | 5.1 |
| held_ramp | 4 | 13.7 | 3.5 |
| pattern_1010 | 4 | 12.7 | 3.6 |
| clock_stop | 4 | 10.7 | 3.0 |
| comparator_delay | 12 | 4.9 | 0.6 |
| flow_tx and flow_rx | 2 | 8.4 | 4.2 |
| logic_bench | 1 | 3.6 | 3.6 |
| tap_bias, kick, tap_loop | 16 | 2.8 | 0.4 |

Against attempt 10, every deck took about 1.5 times as long (prbs 1.55 to 1.75 minutes of one thread per simulated µs at 100 Mb/s against 0.79 to 1.49, held_ramp 1.89 to 2.03 against 1.20 to 1.27, the comparator samples 29 s against 18 s on average), except supply_current, which now runs to its end (24.2 minutes) where attempt 10 stopped at 0.24 µs. To tell the commit from the machine, the one-lane prbs deck at typical and 100 Mb/s was run by `signoff sim` on clean clones of commit 3d9304c (attempt 10) and of commit 9a7663d side by side, alone on the machine, after this run: 2.26 and 2.36 minutes of one thread per simulated µs, the same within the spread, and tpd 3.945 ns on both. Its first 0.8 µs, run by hand as in section 7, took 1.78 minutes per µs, against 0.54 to 0.57 measured there earlier the same day. The split of the receive core and the four-lane work did not change the one-lane decks' cost; this machine's speed for one thread varied by about three times during the day, and the whole run's wall time with it.

The 30 minutes are out of reach on this machine without leaving out rows: the benches of the locked rows alone (powerup, prbs, ground_ramp, the 60 comparator samples at the tap, supply_current, model, logic_bench, logic_reset and the flows) took about 210 minutes of one thread in this run, 26 minutes on 8 threads, before the project's own rows, the build, the tests, the faults and the drawn cores. ci_time stands in signoff/pending with the figures of attempts 10 and 11.

### 6.3 Attempt 12, the CI run of commit b193d28

`.ci/run` on a clean clone of commit b193d28 with an empty HOME (24 and 25 December 2026, 23:58 to 01:01) took 62.8 minutes of wall time and 425 minutes of user time, and all three configurations ended in SIGNOFF PASS: channel.toml with 61 of 61 spec items in 3024 s and the three faults caught in 482 s (driver_resistor_length 8.0 minutes, missing_abort 2.3, missing_compensation 0.1), receiver.toml and receiver_quad.toml as in attempt 11. The spec group's runs sum to 402 minutes of one thread, against 384 in attempt 11. This run did not have the machine to itself for its first 31 minutes: the four-lane cases of `make quad-extra` ran beside it, at the least CPU priority until 00:25 and then, as signoff starts each ngspice at the normal priority, with four ngspice runs at the same priority until they were stopped at 00:29 (doc/failures.md, entry 41). Its wall time is therefore an upper figure for the commit; attempt 11, alone on the machine, took 62.5 minutes with the same rows.

### 6.4 Attempt 13, the CI run of commit 461dc4a

`.ci/run` on a clean clone of commit 461dc4a with an empty HOME (25 December 2026, 13:04 to 13:57 UTC, nothing else running on the machine) took 53.1 minutes of wall time and 365 minutes of user time, against the 30 aimed at, and all three configurations ended in SIGNOFF PASS: channel.toml with 62 of 62 spec items in 2502 s and the three planted faults caught in 469 s, receiver.toml and receiver_quad.toml in 25 s and 76 s of checks. The one new row, model_defaults_tpd, adds one Icarus run of the model on its own defaults to the model bench at typical: 2.9 s of one thread for its 1.74 µs (timed by hand on the run folder of a `signoff sim` of the bench), about 1.7 s per simulated µs. The spec group's runs, each timed from its command file to its last file in the run folder, sum to 331 minutes of one thread, against 384 in attempt 11 with the same decks; each bench took about 0.85 times as long, so the machine was faster for one thread than in attempt 11, and the whole run's wall time fell with it.

| Bench | Runs | Sum | Longest run |
|---|---|---|---|
| comparator (30 samples at both slow corners, at the tap and at ±0.6 V) | 180 | 70.7 | 0.6 |
| powerup | 16 | 67.4 | 4.8 |
| pulses | 8 | 26.9 | 3.7 |
| ground_ramp (20 and 50 V/µs) | 8 | 22.9 | 3.2 |
| prbs (100 and 200 Mb/s) | 8 | 21.2 | 3.5 |
| model (two workers a corner) | 4 | 20.5 | 5.3 |
| supply_current (chgtol 0.1 fC, logic as kit cells) | 1 | 19.9 | 19.9 |
| triangle_static | 8 | 18.5 | 2.5 |
| logic_gates | 4 | 15.6 | 4.1 |
| held_ramp | 4 | 12.1 | 3.3 |
| pattern_1010 | 4 | 10.5 | 3.0 |
| clock_stop | 4 | 9.4 | 2.5 |
| comparator_delay | 12 | 4.1 | 0.4 |
| flow_tx and flow_rx | 2 | 6.3 | 3.2 |
| logic_bench | 1 | 2.9 | 2.9 |
| tap_bias, kick, tap_loop | 16 | 2.3 | 0.3 |

Every figure of the datasheet's tables, regenerated from this run, equals the one from attempt 11 at the digits tabled, but for the new row.

## 7. The four-lane channel

The four-lane channel (circuits/channel_quad.spice) holds four transmitters, the four-lane receiver core (four lane slices around one shared bias) and the eight logic blocks of the four lanes in one d_cosim instance. Before any row moved to it, the first 0.8 µs of benches/prbs_quad.sp (supply ramps, the common reset release, the aligned refresh before the data and 355 ns of PRBS on four phases of the sequence) was run by hand on the schematic of the four-lane core on 24 December 2026, from the deck that `signoff sim signoff/quad.toml prbs_quad --schematic` wrote, with the transient cut at 0.8 µs and `rusage all` added. Eight runs were started together, four copies at typical and four at fast_cold, each in its own folder. The one-lane prbs deck was then run the same way, from the deck of `signoff sim signoff/channel.toml prbs --schematic --at bitrate=1e8` (the one-lane core's schematic). Both use the [spice] options of channel.toml (chgtol of 1 fC, xtrtol of 7). Time points and iterations come from ngspice's rusage, which gave the same counts for every copy of a run, and min/µs from the deck's own CPU reading.

| Deck | View | Corner | Time points | Rejected | Newton iterations | min/µs (four copies) |
|---|---|---|---|---|---|---|
| prbs_quad | schematic | typical | 10919 | 2390 | 42900 | 3.29 to 3.41 |
| prbs_quad | schematic | fast_cold | 10696 | 2181 | 42457 | 3.30 to 3.34 |
| prbs | schematic | typical | 7761 | 1755 | 29387 | 0.54 to 0.57 |
| prbs | schematic | fast_cold | 7031 | 1267 | 27473 | 0.50 to 0.54 |

The four-lane prefix costs 6.0 times the one-lane prefix at typical and 6.4 times at fast_cold, not the 4 times that the plan assumed. It takes 1.4 to 1.5 times the time points, because the four lanes' edges do not line up and each one shortens the step, and each time point costs about 4.3 times as much (14.7 against 3.4 ms of one thread), about the ratio of the analog devices.

### 7.1 Each four-lane deck

Each four-lane bench of quad.toml was then run once at typical on the extracted four-lane core by `signoff sim signoff/quad.toml BENCH --corner typical`, each in its own run folder, all started together on 24 December 2026 between 22:48 and 23:07 (nine threads on the eight cores). The figures are minutes of one thread from each deck's own CPU reading, and wall times from the command.

| Bench | Runs at a corner | Simulated per run | Cost | Wall |
|---|---|---|---|---|
| prbs_quad | 1 | 1.74 µs | 10.3 min/µs | 18.2 min |
| held_ramp_quad, 500 V/µs | 1 | 1.74 µs | 10.0 min/µs | 17.7 min |
| held_static_quad, 500 V/µs, data at 1 | 1 | 1.54 µs | 5.0 min/µs | 8.2 min |
| idle_quad, data at 0 and 1 | 2 | 0.96 µs | 5.2 and 5.3 min/µs | 5.5 min |
| model_quad (block decks, 40-bit four-lane reference, four-lane held triangles, Icarus) | 1, two workers | | 17.1 min of one thread, of which 7.3 the reference and 3.3 the held deck | 15.5 min |
| supply_current_quad (four-lane deck and the one-lane kit-cell deck side by side) | 1, typical only | | | 14.7 min |
| tap_loop_quad | 1 | two .ac | | 0.1 min |

A four-lane PRBS deck costs about 6 times the one-lane deck's 1.7 min/µs measured on the same machine the same evening (section 6.2), as the prefix showed. One corner of quad.toml needs about 80 minutes of one thread, the four corners and the typical-only current about 345, so quad.toml alone would take about 45 minutes on 8 threads, on top of attempt 11's 62.5. signoff/quad.toml is therefore not run by .ci/run; its rows stand in signoff/pending with the run that judged them.

The four-lane cases outside CI (`make quad-extra`) were timed in their runs of 25 December 2026, eight runs at a time alone on the machine: ground_ramp_quad 9.0 to 10.6 minutes of one thread per simulated µs (1.74 µs a run), powerup_quad 4.9 to 5.2 (4 µs a run, about 21 minutes of wall time each) and aggressor_quad 7.6 to 9.6 (0.96 µs a run).

### 7.2 The whole four-lane sign-off

`signoff run signoff/quad.toml` at commit 32cb984 ran by hand in the working tree on 24 December 2026 from 23:07 to 23:54, 46.3 minutes of wall time on 8 threads with nothing else on the machine, for the 17 rows at every corner (the current at typical only): spec group 2780 s. Its longest runs were the model_quad bench at each corner, which started last and set the end. It is not run by .ci/run (signoff/pending, ci_time and quad).
