# Crossings

## 1. What was run

The corners of the sign-off move process, passives and supply together. The crossings below move them apart, where a block is most likely to stop working. `make crossings` runs each block's shortest bench at the corners of benches/crossings.toml and the prbs deck with the two sides' supplies crossed, outside CI, and leaves its logs in build/crossings/.

| Corner | MOS | Resistors and capacitors | Supply (vdd, vdd_logic) | Temperature |
|---|---|---|---|---|
| slow_cold | ss | wcs | 2.7 V, 1.08 V | −40 °C |
| fast_hot_low | ff | bcs | 2.7 V, 1.08 V | 125 °C |
| mos_slow_passives_fast | ss | bcs | 3.3 V, 1.2 V | 25 °C |
| mos_fast_passives_slow | ff | wcs | 3.3 V, 1.2 V | 25 °C |

The logic has no passives, so logic_gates crosses only process and supply (slow_cold and fast_hot_low). The results below come from one `make crossings` run on 24 December 2026, on the extracted receiver core: receiver_front and comparator drive the drawn core (barrier, rx_bias, comparators and C-element) through its ports, and the prbs deck simulates the whole channel with the extracted core and the logic event-driven. transmitter_block and celement_block simulate their schematic blocks, since the transmitter is not drawn and the C-element bench drives the C-element alone, which the drawn core does not expose. logic_gates simulates the whole logic as kit cells, now at both data phases of its row. The prbs crossing runs 100 Mb/s only. The comparator crossing was run again after that bench's longest step went from 0.1 ns to 0.25 ns (doc/failures.md, entry 21), and its figures below are from the second run, within 0.1 mV of the first.

## 2. Results

Every block worked at every crossed corner, and every prbs run with crossed supplies had zero bit errors, so no case was added as a row and none went to signoff/pending. The figures of each block bench follow (extracted core where the bench drives it, as said above).

| Bench | Figure | slow_cold | fast_hot_low | mos_slow_passives_fast | mos_fast_passives_slow |
|---|---|---|---|---|---|
| transmitter_block | path delay, rise / fall (ns) | 1.63 / 1.73 | 1.21 / 1.29 | 1.27 / 1.32 | 1.03 / 1.06 |
| transmitter_block | node pulse (mV) | 542 | 492 | 643 | 662 |
| transmitter_block | Schmitt hysteresis (mV) | 437 | 208 | 355 | 259 |
| receiver_front | node pulse at 2.7 V / 3.6 V swing (mV) | 646 / 870 | 489 / 657 | 521 / 704 | 620 / 839 |
| receiver_front | comparator delay, rise / fall (ns) | 2.55 / 2.68 | 1.48 / 1.57 | 1.47 / 1.55 | 2.08 / 2.08 |
| receiver_front | refresh kick (mV) | 0.35 | 0.31 | 0.34 | 0.33 |
| receiver_front | missed edges | 0 | 0 | 0 | 0 |
| comparator | trip distance, nominal, least of four (mV) | 83.4 | 95.1 | 119.2 | 108.6 |
| celement_block | delay, rise / fall (ns) | 0.98 / 1.08 | 1.08 / 1.16 | 0.93 / 1.02 | 0.72 / 0.80 |
| celement_block | output with set asserted (V) | 2.7 | 2.7 | 3.3 | 3.3 |
| logic_gates | refresh period (ns) | 160.0 | 160.0 | not run | not run |
| logic_gates | line skew, data at 3 / 7 ns (ns) | 0.083 / 0.087 | 0.041 / 0.041 | not run | not run |
| logic_gates | measure failures | 0 | 0 | not run | not run |

The prbs deck ran with one side at 3.6 V and the other at 2.7 V, at slow_cold and fast_cold (extracted core, logic event-driven, 127 bits at 100 Mb/s).

| Transmit, receive | Corner | Errors | tpd (ns) | pwd (ns) |
|---|---|---|---|---|
| 3.6 V, 2.7 V | slow_cold | 0 | 5.88 | 0.41 |
| 3.6 V, 2.7 V | fast_cold | 0 | 3.37 | 0.06 |
| 2.7 V, 3.6 V | slow_cold | 0 | 5.14 | 0.42 |
| 2.7 V, 3.6 V | fast_cold | 0 | 3.08 | 0.09 |

## 3. Reading

The smallest margins are at fast_hot_low. The node pulse falls to 489 mV at the low swing while the comparators' nominal trip distance is 95 mV, which still leaves a ratio of about 5. The Schmitt trigger's hysteresis falls to 208 mV on a 1.08 V logic rail. The mixed corners at 3.3 V give the largest trip distances (109 to 119 mV), which leaves the most margin against noise and the least against the node pulse (521 mV at the low swing).

The drawn core is slower than its schematic. At every crossed corner receiver_front's comparator delay is 1.6 to 1.8 times the schematic figure of the earlier run on commit 929445b (1.54 / 1.59 ns at slow_cold, 0.91 / 0.95 ns at fast_hot_low, 0.88 / 0.88 ns and 1.28 / 1.31 ns at the mixed corners). In hand reruns of the extracted netlist at typical, removing the wiring capacitance of the comparators' inner nodes (8 to 16 fF each) brought the delay from 1.76 to 0.82 ns, and removing that of the output nets only to 1.65 ns, so the inner wiring of the drawn comparators sets it (doc/design_review.rst, finding 14). The whole channel keeps its delay margin with it: tpd is at most 5.88 ns in the crossed prbs runs against 8 ns. The refresh kick on receiver_front grew from 0.19 to 0.33 mV at three of the corners because each extracted node carries 2.2 fF more than its replica (finding 15); adding 2.2 fF to each replica in a hand rerun brought it back to 0.20 mV at typical. Both are far inside their limits.

The extraction also holds nets that connect to no device (19 in the channel run's netlist of 24 December 2026, about 4 to 6 fF each) and four rhigh dummies with every terminal on vss. Netgen matches the core uniquely. Those nets were not traced to their shapes in the layout.
