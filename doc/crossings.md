# Crossings

## 1. What was run

The corners of the sign-off move process, passives and supply together. The crossings below move them apart, where a block is most likely to stop working. `make crossings` runs each block's shortest bench at the corners of benches/crossings.toml and the prbs deck with the two sides' supplies crossed, outside CI, and leaves its logs in build/crossings/.

| Corner | MOS | Resistors and capacitors | Supply (vdd, vdd_logic) | Temperature |
|---|---|---|---|---|
| slow_cold | ss | wcs | 2.7 V, 1.08 V | −40 °C |
| fast_hot_low | ff | bcs | 2.7 V, 1.08 V | 125 °C |
| mos_slow_passives_fast | ss | bcs | 3.3 V, 1.2 V | 25 °C |
| mos_fast_passives_slow | ff | wcs | 3.3 V, 1.2 V | 25 °C |

The logic has no passives, so logic_gates crosses only process and supply (slow_cold and fast_hot_low). The results below come from one `make crossings` run on 23 December 2026, on the schematic of commit 929445b, before the receiver core was drawn and before the drawn blocks lost their wire loads. The prbs crossing ran both bitrates that the prbs rows read (100 and 200 Mb/s). The target now runs 100 Mb/s only. Nothing was run on the extracted receiver core at these corners.

## 2. Results

Every block worked at every crossed corner, and every prbs run with crossed supplies had zero bit errors, so no case was added as a row and none went to signoff/pending. The figures of each block bench follow (schematic).

| Bench | Figure | slow_cold | fast_hot_low | mos_slow_passives_fast | mos_fast_passives_slow |
|---|---|---|---|---|---|
| transmitter_block | path delay, rise / fall (ns) | 1.63 / 1.73 | 1.21 / 1.29 | 1.27 / 1.32 | 1.03 / 1.06 |
| transmitter_block | node pulse (mV) | 542 | 492 | 643 | 662 |
| transmitter_block | Schmitt hysteresis (mV) | 437 | 208 | 355 | 259 |
| receiver_front | node pulse at 2.7 V / 3.6 V swing (mV) | 666 / 891 | 511 / 675 | 534 / 725 | 642 / 857 |
| receiver_front | comparator delay, rise / fall (ns) | 1.54 / 1.59 | 0.91 / 0.95 | 0.88 / 0.88 | 1.28 / 1.31 |
| receiver_front | refresh kick (mV) | 0.32 | 0.18 | 0.25 | 0.30 |
| receiver_front | missed edges | 0 | 0 | 0 | 0 |
| comparator | trip distance, nominal, least of four (mV) | 80.0 | 88.5 | 112.6 | 104.2 |
| celement_block | delay, rise / fall (ns) | 1.03 / 1.15 | 1.12 / 1.21 | 0.96 / 1.07 | 0.75 / 0.84 |
| celement_block | output with set asserted (V) | 2.7 | 2.7 | 3.3 | 3.3 |
| logic_gates | refresh period (ns) | 160.0 | 160.0 | not run | not run |
| logic_gates | line skew (ns) | 0.087 | 0.043 | not run | not run |
| logic_gates | measure failures | 0 | 0 | not run | not run |

The prbs deck ran with one side at 3.6 V and the other at 2.7 V, at slow_cold and fast_cold (schematic, 127 bits).

| Transmit, receive | Corner | Errors at 100 Mb/s | tpd (ns) | pwd (ns) | Errors at 200 Mb/s | pwd at 200 Mb/s (ns) |
|---|---|---|---|---|---|---|
| 3.6 V, 2.7 V | slow_cold | 0 | 4.99 | 0.44 | 0 | 0.76 |
| 3.6 V, 2.7 V | fast_cold | 0 | 2.80 | 0.07 | 0 | 0.20 |
| 2.7 V, 3.6 V | slow_cold | 0 | 4.33 | 0.35 | 0 | 0.88 |
| 2.7 V, 3.6 V | fast_cold | 0 | 2.58 | 0.08 | 0 | 0.23 |

## 3. Reading

The smallest margins are at fast_hot_low. The node pulse falls to 511 mV at the low swing while the comparators' trip distance rises to 88.5 mV, which still leaves a ratio of almost 6. The Schmitt trigger's hysteresis falls to 208 mV on a 1.08 V logic rail. The mixed corners at 3.3 V give the largest trip distances (104 to 113 mV), which leaves the most margin against noise and the least against the node pulse (534 mV at the low swing). The worst pulse-width distortion is 0.88 ns at 200 Mb/s, slow_cold, with the transmit side at 2.7 V. That is a stretch row's condition, inside its 1 ns. The crossings were not rerun after the receiver core was drawn, so these figures do not include its extracted wiring.
