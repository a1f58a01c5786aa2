# sumcoupler

sumcoupler is a capacitive isolation channel for IHP SG13G2. It carries a 100 Mb/s bitstream from an isolated modulator to a receiver on another supply and ground. Data is sent differentially on a true and a complement line, each through two 150 fF cap_cmim capacitors in series. Each receiving node has its own hysteretic comparator, referenced to a replica node, and a static C-element recombines the two comparators. A common-mode ground transient pushes both comparators the same way, so the C-element inputs disagree and its output holds. The receiving nodes and replicas are biased by 5 kΩ rhigh resistors from a tap rather than by device leakage, so the high-pass corner follows the kit's R and C. A class-AB buffer holds the tap at 0.6 vdd from an rhigh divider, and it sinks and sources the common-mode current of four lanes, so a ground ramp held for 400 ns does not move the comparators' inputs out of their range. Each replica has a barrier of its own returned to the transmit ground, so a ground ramp moves node and replica alike. A refresh encoder on the transmit side and a watchdog on the receive side give the output a defined state after power-up or a lost edge.

The datasheet, with the electrical characteristics over the four corners, the timing of refresh and watchdog, the channel model's parameters and the typical performance plots, is doc/datasheet.rst.

## 1. Block diagram

```
 TX side (vdd_tx, vdd_logic_tx, vss_tx)        barrier     RX side (vdd_rx, vdd_logic_rx, vss_rx)

 data_in -> tx_schmitt -> tx_refresh -+-> level_shifter -> tx_driver -||-||-> node_p -> comparator ------------+
            (1.2 V)       (logic, mux)|                                          |  replica_p                  v
                                      +-> level_shifter -> tx_driver -||-||-> node_n -> comparator (out_b) -> celement -> data_out
                                                                                 |  replica_n shared_bias     ^ set
                                        comparator outputs -> rx_monitor -> rx_watchdog (logic) -> level_shifter
```

Each block is one SPICE subcircuit in circuits/. The levels above the leaves are netlists that the benches include: transmitter.spice (tx_schmitt, the line inverters and muxes, level shifters and drivers), receiver_core.spice (the part of the receiver that is drawn: one receiver_lane, which holds the barrier with its replica barriers, the node_network of node resistors and shunts, both comparators and the C-element with its buffer, on shared_bias, which holds the divider, the tap buffer and the comparators' tail bias; receiver_core_quad.spice holds four lanes on one shared_bias), receiver.spice (the core with rx_monitor and the force_high level shifter) and channel.spice. The logic is SystemVerilog in logic/, synthesised to sg13g2_stdcell by Yosys. tx_refresh holds its control (tx_control) and, at its top, the line cells that data passes through.

The channel netlist takes the sequential logic of both sides (tx_control and rx_watchdog) as one block, channel_logic, of which a deck includes one of two views. In logic_events.spice the synthesised gate netlists run event-driven in Icarus, inside ngspice through one d_cosim instance (logic/channel_logic.sv, compiled by `make logic`). Each input reaches its bridge through a kit buffer, each output leaves through a kit buffer on its side's logic rail, and every bridge reads and drives against its own side's ground. In logic_cells.spice the same netlists are the kit's cells at transistor level. Every channel deck runs the event-driven view, except supply_current, which counts the logic rails' current with the kit cells at typical. No bridge stands in the data path: data_in to data_out is transistors in both views.

## 2. Interface

The ports of the channel are listed below.

| Port | Side | Direction | Description |
|---|---|---|---|
| vdd_tx, vss_tx | TX | supply | analog supply (2.7 V to 3.6 V) and ground |
| vdd_logic_tx | TX | supply | 1.2 V logic rail (±10%) |
| data_in | TX | input | bitstream, 1.2 V levels |
| clock_tx, reset_tx_n | TX | input | 50 MHz clock and reset of the refresh encoder |
| vdd_rx, vss_rx | RX | supply | analog supply (2.7 V to 3.6 V) and ground |
| vdd_logic_rx | RX | supply | 1.2 V logic rail (±10%) |
| clock_rx, reset_rx_n | RX | input | 50 MHz clock and reset of the watchdog |
| data_out | RX | output | vdd_rx levels into 2 pF |

data_in must change only between 3 ns and 7 ns after a rising edge of clock_tx, or one 10 ns bit later. The modulator's bitstream is synchronous to the clock that clock_tx is divided from, and this rule keeps every refresh flip at least 3 ns from a data edge. Each reset must be released once its side's supplies are up.

## 3. Results

The figures below, for nominal devices without mismatch apart from the trip-distance rows, come from the CI run of commit 9a7663d (attempt 11 in doc/cost.md, clean clone, 62.5 minutes, SIGNOFF PASS on channel.toml, receiver.toml and receiver_quad.toml), in which every channel deck simulates Magic's capacitance extraction of the drawn receiver core, the rest of the channel as schematic and the logic in its event-driven view, except supply_current and logic_gates, which simulate the whole logic as kit cells. The CI run of commit 461dc4a (attempt 13, 53.1 minutes, SIGNOFF PASS on the same three) gave the same figures in every table of the datasheet, and gave the figure of the one new row. The worst column names the corner. The schematic was simulated bench by bench while the design was changed, and those runs are not tabled here.

| Row | Limit | Typical | Worst of four corners | Bench |
|---|---|---|---|---|
| PRBS bit errors, 127 bits at 100 Mb/s | 0 | 0 | 0 | prbs |
| Propagation delay | ≤ 8 ns | 3.94 ns | 5.83 ns (slow_hot) | prbs |
| Pulse-width distortion | ≤ 1 ns | 0.07 ns | 0.12 ns (slow_cold) | prbs |
| Bit errors through a 10 V triangle at 20 V/µs | 0 | 0 | 0 | ground_ramp |
| Last wrong output after a supply ramp | ≤ 1 µs | 0.39 µs | 0.49 µs (fast_cold, transmit side ramped, data 0) | powerup |
| Trip distance less 3σ, 30 mismatch samples | ≥ 40 mV | not judged | 70.3 mV (slow_cold, trip_n_fall) | comparator |
| Supply current, all rails, 1010 at 100 Mb/s | ≤ 3 mA | 1.80 mA (logic as kit cells) | typical only | supply_current |
| Bit errors of 1010 at half the clock rate | 0 | 0 | 0 | pattern_1010 |
| Quiet line's kick, node against replica | ≤ 10 mV | 0.74 mV | 0.76 mV (slow_hot) | kick |
| The same, transmit 3.6 V, receive 2.7 V | ≤ 10 mV | 0.87 mV | 0.98 mV (slow_hot) | kick |
| Bit errors of pulses across a refresh sequence | 0 | 0 | 0 | pulses |
| Output wrong during a 20 V/µs triangle, data static at 0 and 1 | 0 spans | 0 spans | 0 spans | triangle_static |
| Longest time without a refresh edge on a line during that triangle | ≤ 400 ns | 120.1 ns | 120.1 ns (slow_hot) | triangle_static |
| clock_tx stopped to data_out forced high | ≤ 1 µs | 0.62 µs | 0.62 µs (typical) | clock_stop |
| clock_tx restarted to data_out back at 0, for the run's stop point; it depends on where the refresh count stopped and can be up to one refresh sequence (160 ns) longer | ≤ 1 µs | 0.10 µs | 0.10 µs (typical) | clock_stop |
| Whole logic as kit cells, figures not measured | 0 | not judged | 0 (slow_cold and fast_cold, data at 3 and 7 ns) | logic_gates |
| 50 V/µs ground ramp (stretch) | 0 | 0 | 0 | ground_ramp |
| PRBS at 200 Mb/s (stretch) | 0 | 0 | 0 | prbs |

The receive bias holds a ground triangle held 400 ns each way at 500 V/µs (200 V peak) with the tap sized for four lanes. The table below gives the held ramp, the tap's figures and the comparators' input range from the same run. The tap rows come from tap_bias, a block bench of the extracted core with three more lanes' networks on its tap (real resistors and capacitors), driven with four lanes' common-mode current of a 500 V/µs ramp in each direction and with four true lines stepping together at the corner's supply. The phase margin comes from tap_loop, the buffer on the schematic with its loop broken at the feedback gate and the tap capacitor and four lanes' networks as its load.

| Row | Limit | Typical | Worst of four corners | Bench |
|---|---|---|---|---|
| Bit errors through the held 500 V/µs triangle | 0 | 0 (tpd 4.05 ns) | 0 (tpd 6.00 ns at slow_hot, pwd 0.40 ns at slow_cold) | held_ramp |
| Tap's held move, rising slope, four lanes at 500 V/µs | ≤ 50 mV | 2.8 mV | 3.9 mV (slow_hot) | tap_bias |
| The same, falling slope | ≤ 50 mV | 3.0 mV | 4.6 mV (slow_hot) | tap_bias |
| Lowest node or replica below the tap at rest | ≤ 600 mV | 377 mV | 532 mV (slow_cold) | tap_bias |
| Highest node or replica above the tap at rest | ≤ 600 mV | 298 mV | 418 mV (slow_cold) | tap_bias |
| Tap's peak move, four true lines rising together | ≤ 150 mV | 76.8 mV | 76.8 mV (typical) | tap_bias |
| The same, falling together | ≤ 150 mV | 75.9 mV | 75.9 mV (typical) | tap_bias |
| Quiet line's kick while four true lines rise together | ≤ 10 mV | 2.28 mV | 2.31 mV (slow_hot) | tap_bias |
| The same while they fall together | ≤ 10 mV | 2.35 mV | 2.38 mV (slow_hot) | tap_bias |
| Tap's output impedance at 10 kHz | ≤ 76 Ω | 6.6 Ω | 11.2 Ω (slow_hot) | tap_bias |
| Tap buffer's phase margin, four lanes' load | ≥ 45° | 53.3° | 52.3° (fast_cold) | tap_loop |
| Trip distance less 3σ at tap − 0.6 V and tap + 0.6 V, 30 samples | ≥ 40 mV | not judged | 67.1 mV (slow_cold, +0.6 V, trip_n_fall) | comparator |
| Comparator delay for a 0.4 V pulse at tap − 0.6 V, tap and tap + 0.6 V | ≤ 4 ns | 2.14 ns | 3.37 ns (slow_cold, −0.6 V, comparator p falling) | comparator_delay |

The channel model (model/channel_model.sv), the logic and its flows were judged in the same run, at the four corners where the row has them. The model's own figures come from Icarus with the parameters that its bench took from block runs at that corner on the extracted core. Model and transistors are compared on a short held-triangle deck at 20 and 500 V/µs (doc/datasheet.rst, section 6.2), and the model's erring slew is a figure of the model alone. The doc/datasheet.rst tables give every row at every corner.

| Row | Limit | Typical | Worst of four corners | Bench |
|---|---|---|---|---|
| Model delay against the transistors, first 40 PRBS bits | ≤ 15% | 0.17% | 0.63% (fast_cold) | model |
| Model on its own defaults, 127-bit PRBS, against the transistors' first 40 bits | ≤ 15% | 0.17% (CI run of commit 461dc4a) | typical only | model |
| Model's propagation delay, 127-bit PRBS | ≤ 8 ns | 3.95 ns | 5.85 ns (slow_hot) | model |
| Model's pulse-width distortion | ≤ 1 ns | 0.05 ns | 0.10 ns (fast_cold) | model |
| Model's bit errors | 0 | 0 | 0 | model |
| Least ground slew at which the model errs, 400 ns each way | ≥ 20 V/µs | 1600 V/µs | 900 V/µs (slow_cold) | model |
| Model's tap move against the transistors', end of each slope | ≤ 0.5 mV | 0.06 mV | 0.26 mV (slow_hot) | model |
| Model's node-pair common mode against the transistors' | ≤ 5 mV | 0.33 mV | 0.35 mV (fast_cold) | model |
| Model's replica-pair common mode against the transistors' | ≤ 5 mV | 0.42 mV | 0.42 mV (fast_cold) | model |
| Model's worst comparator delay during a triangle against the transistors' | ≤ 0.3 ns | 0.10 ns | 0.25 ns (slow_cold) | model |
| Logic tests (RTL, gates, event-driven view, around the model) | 0 failures | 0 | no corner | logic_bench |
| Unknown outputs after reset | 0 | 0 | no corner | logic_reset |
| tx_refresh: setup and hold slack at slow and fast, violations | ≥ 0 ns, 0 | | setup 1.34 ns, hold 0.16 ns, 0 violations | flow_tx |
| rx_watchdog: the same | ≥ 0 ns, 0 | | setup 9.08 ns, hold 0.19 ns, 0 violations | flow_rx |

At 500 V/µs the transistors' tap moved 0.97 mV at the end of the rising slope at typical and 1.70 mV at slow_hot, against 0.90 and 1.44 mV in the model, and the node pair's common mode ended the slopes at 2.160 V and 1.782 V at typical in both, to within 0.4 mV. The worst comparator delay during the 500 V/µs triangle was 3.18 ns in the transistors and 3.08 ns in the model at typical, and 4.67 and 4.44 ns at slow_cold.

Three faults are planted in the channel's configuration: the line driver's edge resistor ten times too long, which the model_delay row catches, the abort latches removed, which logic_bench catches, and the tap buffer's Miller capacitors left out, which the tap_phase_margin row catches (12.5° on the patched copy). The run of commit 3d9304c caught the last two and missed the first (doc/failures.md, entry 35; doc/design_review.rst, section 8); the run of commit 9a7663d caught all three (model_delay 1289.9 ns at every corner under the first).

The receiver core alone (`signoff run signoff/receiver.toml`, extracted) passes DRC and LVS, receives a 32-bit PRBS on its transmit plates with zero errors at all four corners, and catches both of its planted faults (SIGNOFF PASS in the same run).

Every "timestep too small" stop of the earlier runs began where a latch regenerated within one time step: the Newton iterates ran away until the kit's PSP103 model gave NaN, from which ngspice retries the step for OSDI devices (doc/failures.md, entries 12, 13 and 16 to 19). Nearly all of them were in the logic's kit flops. With the logic event-driven, one run still stopped on a comparator latch of the extracted core under the default charge tolerance, and a charge tolerance of 1 fC, below the charge of a latch node, ended it (entry 20). The same run at typical in both logic views gives the same figures within the integration error (doc/design_review.rst, section 6). The waveform below is from an earlier hand run of the prbs deck at typical with inner nodes saved (schematic, logic as kit cells): the refresh flips on the idle lines before the PRBS, each node's pulse of about ±610 mV against its replica, and the C-element holding while the two comparators disagree.

![PRBS start at typical](doc/plots/prbs_typical.png)

## 4. Layout

The receiver core (barrier with its replica barriers, node network, both comparators and the C-element with its buffer, and the shared bias with the tap buffer) is drawn by layout/receiver_core.py, from the lane slice of layout/lane.py and the shared bias of layout/shared_bias.py, with the kit's PCells, with every wire drawn as an explicit path. It measures 112.5 µm by 169.9 µm. The passive array runs across the top, with the 2 pF tap capacitor at the centre and, beside it, the barrier pair, the replica barrier pair and the node and replica capacitors of each line. The line resistors and the divider lie below it, then the tap buffer, and comparator p and comparator n sit at the bottom, mirrored about the centre line, with the C-element between them. Line n is the mirror image of line p throughout.

Matching is drawn where the kick and the trip points depend on it. Each comparator's input pair is a common-centroid row (A B B A, with dummies at the ends), its latch pair is the same row directly below, and its load resistors are halves placed A B B A over their drains. Each comparator has a ptap guard ring, and its PMOS sit in an ntap ring. The node and replica resistors of each line lie side by side between dummies. The node and replica capacitors of each line form one column pair, and the replica barrier pair is drawn exactly as the line's barrier pair beside it, every capacitor with its top plate (TopMetal1) on the node, the replica or the transmit side and its bottom plate (Metal5) on vss or a barrier's middle node. A grounded TopMetal1 shield stands beside each pair. The extraction gives node_p 21.8 fF and replica_p 20.3 fF of wiring, and line n the same. The tap buffer's NMOS sit in a ptap ring and its PMOS in an ntap ring, with a Metal3 channel of its nets between them. Its input pair and its mirror are each one A B B A row, and each translinear copy sits directly above the output device that it copies. Its two Miller capacitors and the reference capacitor are drawn over its transistors.

Every port is labelled on metal in the top cell: tx_p, tx_n and tx_ground on TopMetal1 at the top edge, node_p, node_n, replica_p, replica_n, tap and vdd on Metal3 in the channel above the comparators, and monitor_in_p, monitor_in_n, set and data_out on Metal4 at the bottom edge. The two replica barriers' transmit plates are joined to tx_ground by a Metal5 bar that passes under the tx_p and tx_n risers, which adds a little capacitance between those transmit-side nets, the same on both lines. signoff/receiver.toml holds the drawn core to the kit's DRC deck, to LVS against circuits/receiver_core.spice and to a 32-bit PRBS fed to its transmit plates through the driver's edge resistor. signoff/channel.toml simulates every channel deck with Magic's capacitance extraction of it.

The extraction holds 19 nets that carry no device, each of 2 to 8 fF to the substrate. Each was traced by the coordinates in its name to the lower-left corner of an rhigh body: the eight halves of the comparators' load resistors (about 6 fF each), the eight line and dummy resistors (2.1 fF each), and the tail bias and divider resistors (4.1 to 7.6 fF). Magic keeps each rhigh body, the poly under its salicide block, on a node of its own, so the body's capacitance to the substrate is not shared between the resistor's two ends. They cannot be drawn away, and the extraction leaves a few fF off each resistor's ends (about 3 fF on each comparator load node).

![Receiver core layout](doc/plots/receiver_core_layout.png)

The four-lane core (layout/receiver_core_quad.py) measures 516.0 µm by 169.9 µm. Lanes 0 and 1 are the one-lane slice as drawn and lanes 2 and 3 their mirror images, with the shared bias (divider, 2 pF tap capacitor, reference capacitor, tap buffer and tail bias) in a column at the centre. A TopMetal1 vss shield on a Metal5 bridge stands in each gap between two lanes' passive arrays up to the transmit edge, and a Metal3 vss guard runs beside each comparator's outer edge, which took the extracted coupling of node_n0 to node_p1 from 0.22 fF to 0.03 fF. The vbias, vdd and vss tracks run from edge to edge, so that the outer lines see the same neighbours as the inner ones. The tap runs as an H-tree on TopMetal1 from the tap capacitor, with a direct Metal5 feed from the buffer. In a scratch RC extraction (not part of any run, as signoff's extraction is capacitance only) the tap capacitor reaches each lane's four resistors through 7.08 Ω, the same for the four lanes to within 1 mΩ, and the buffer reaches each lane through 27.2 Ω against 27.8 Ω in the one-lane core. The extraction gives 21.90 to 21.92 fF of wiring on each node and 20.64 fF on each replica in every lane, and 179.3 fF on the tap. Its 67 nets without a device are the one-lane core's 19 rhigh bodies with each lane's 16 repeated four times. signoff/receiver_quad.toml holds the core to DRC, LVS against circuits/receiver_core_quad.spice and 32 PRBS bits on the four lanes at once, on four phases of the sequence (0 errors at every corner, worst tpd 4.04 ns at slow_hot, in the CI run of commit 9a7663d, extracted), and one planted fault that only a four-lane drawing can make: lane 0's node_n track run on into lane 1's node_p track, which LVS catches as a short of the two ports.

![Four-lane receiver core layout](doc/plots/receiver_core_quad_layout.png)

## 5. Four lanes on a shared bias

The four-lane channel (circuits/channel_quad.spice) carries four bitstreams on one receive bias. Each lane is the one-lane channel's transmitter, barrier, node network, comparators, C-element, refresh encoder and watchdog; the divider, the tap buffer with its 2 pF tap capacitor and the comparators' tail bias are shared, once for the four lanes, and so is the tap. The one-lane channel keeps its configurations and every row, and the four-lane channel is judged beside it by signoff/quad.toml.

```
 TX side                                             barrier        RX side (receiver_core_quad, drawn)

 data_in0 -> tx_schmitt -> tx_refresh -> 2 x (level_shifter -> tx_driver) -||-||-> lane 0 (nodes, replicas, comparators, celement) -> data_out0
 data_in1 -> ...                                                             -||-||-> lane 1                                              -> data_out1
 data_in2 -> ...                                                             -||-||-> lane 2                                              -> data_out2
 data_in3 -> ...                                                             -||-||-> lane 3                                              -> data_out3
                                                                                         |  tap, vbias
                                                                                   shared_bias (divider, tap buffer, tap capacitor, tail bias)
 quad_logic: four tx_control and four rx_watchdog in one block (one d_cosim instance, transmit ports first)
```

Its ports are the one-lane channel's, with data_in0 to data_in3 on the transmit side and data_out0 to data_out3 (vdd_rx levels into 2 pF each) on the receive side. The supplies, clock_tx, reset_tx_n, clock_rx and reset_rx_n are shared by the four lanes, whose wires run past all four (20 fF each in the netlist). The interface rule of section 2 holds for each data_in. The lanes' refresh encoders share clock_tx and reset_tx_n, so idle lanes refresh on the same clock edge and four true lines switch together; the rows below hold that case (idle_quad) rather than staggering the lanes.

The figures below come from one sign-off run of signoff/quad.toml at commit 32cb984, by hand on 24 December 2026 (46 minutes on 8 threads, run folder build/signoff/quad), in which every deck simulates Magic's capacitance extraction of the drawn four-lane core, the rest of the channel as schematic and the four lanes' logic in its event-driven view. Every row was met at every corner but model_quad_held_compare, which stands in signoff/pending; the run's verdict was SIGNOFF FAIL because signoff/pending then still listed the met rows, which have since been taken off it. quad.toml is not run by CI, for its cost (doc/cost.md, section 7.1). The four lanes run on four phases of the PRBS, and each figure is the worst lane's.

| Row | Limit | Typical | Worst of four corners | Bench |
|---|---|---|---|---|
| PRBS bit errors, four lanes, 127 bits each at 100 Mb/s | 0 | 0 | 0 | prbs_quad |
| Propagation delay, worst lane | ≤ 8 ns | 4.01 ns | 5.84 ns (slow_hot) | prbs_quad |
| Pulse-width distortion, worst lane | ≤ 1 ns | 0.12 ns | 0.19 ns (slow_cold) | prbs_quad |
| Bit errors through the held 500 V/µs triangle, four lanes on PRBS | 0 | 0 (tpd 4.09 ns) | 0 (tpd 6.09 ns at slow_hot, pwd 0.54 ns at slow_cold) | held_ramp_quad |
| Wrong output spans through that triangle, every lane static at 1 | 0 | 0 | 0 | held_static_quad |
| Wrong output spans, every lane static at 0 and at 1, refresh aligned | 0 | 0 | 0 | idle_quad |
| Quiet line's kick while the other line of all four lanes flips together | ≤ 10 mV | 2.06 mV | 2.07 mV (slow_hot) | idle_quad |
| Tap's largest move under that aligned refresh | ≤ 150 mV | 71.4 mV | 98.2 mV (slow_hot, data at 1) | idle_quad |
| Tap buffer's phase margin on the four-lane core's load | ≥ 45° | 53.0° | 52.0° (fast_cold) | tap_loop_quad |
| Current per lane, all rails, 1010 at 100 Mb/s on every lane | ≤ 3 mA | 1.51 mA | typical only | supply_current_quad |
| Four-lane model's delay against the transistors, first 40 bits, worst lane | ≤ 15% | 1.47% | 1.47% (typical) | model_quad |
| Four-lane model's propagation delay, 127-bit PRBS | ≤ 8 ns | 3.95 ns | 5.85 ns (slow_hot) | model_quad |
| Four-lane model's bit errors | 0 | 0 | 0 | model_quad |
| Model's shared tap move against the transistors', end of each slope | ≤ 0.5 mV | 0.05 mV | 0.16 mV (slow_cold) | model_quad |
| Model's node-pair common mode against the transistors', worst lane | ≤ 5 mV | 0.39 mV | 0.39 mV (typical) | model_quad |
| Model's replica-pair common mode against the transistors', worst lane | ≤ 5 mV | 0.43 mV | 0.45 mV (slow_cold) | model_quad |
| Model's worst comparator delay during a triangle against the transistors' | ≤ 0.3 ns | 0.13 ns | **0.34 ns (slow_cold), not met** | model_quad |

The current per lane is composed, as the row says: a quarter of the four-lane deck's analog supplies, with the logic event-driven, plus the logic rails of the one-lane deck with its logic as kit cells at transistor level (0.051 mA); that one-lane deck simulates the schematic receiver core, which draws nothing from the logic rails. The four-lane model (model/channel_model_quad.sv) takes its parameters from bench model's block decks on the one-lane core at each corner, and its lanes share the ground shift and one tap driven by their summed current. Its erring slew, a figure of the model alone, is 1280 V/µs at typical and 630 V/µs at slow_cold, against 1600 and 900 V/µs for one lane. The model's comparator delay on the 500 V/µs triangle at slow_cold is 0.34 ns short of the transistors' (doc/failures.md, entry 40).

![Four lanes through the held 500 V/µs triangle](doc/plots/datasheet_quad_held.png)

The four-lane cases that no row reads (`make quad-extra`, outside CI) ran by hand on 25 December 2026 on the extracted four-lane core, alone on the machine after the CI run of commit b193d28 (an earlier start beside that CI run stopped at the runs' time-out, doc/failures.md, entry 41). Their logs are in build/quad; nothing of them is judged by signoff.

| Case | Corners run | Result | Bench |
|---|---|---|---|
| PRBS on four lanes through one 10 V triangle at 20 V/µs | all four | 0 errors at every corner; tpd of the worst lane 4.01 ns at typical, 5.85 ns at slow_hot | ground_ramp_quad |
| Each side's supply ramped, every lane static at 0 and at 1 | typical | last wrong output 0.36 µs after the ramped supply reaches 2.7 V (transmit side, data at 0), 0.31 µs (receive side), none with data at 1 | powerup_quad |
| Each side's supply ramped, every lane static at 0 and at 1 | slow_cold | last wrong output 0.15 µs after the ramped supply reaches 2.7 V (transmit side, data at 0), 0.05 µs (receive side), none with data at 1 | powerup_quad |
| Lane 0 static at 0 and at 1 beside three lanes toggling 1010 | all four | 0 wrong spans; lane 0's kick, node against replica, at most 0.67 mV (slow_hot) | aggressor_quad |
| Lane 0's trip points while three lanes toggle, and with them held | typical | trip distances 115.7 to 116.3 mV with the three lanes toggling against 115.2 to 115.9 mV with them held, a shift of 0.4 to 0.5 mV (no mismatch samples) | aggressor_trip_quad |

The power-ups at slow_hot and fast_cold and the aggressor's trip points at the three other corners were not run: a power-up run of the four lanes simulates 4 µs at about 5 minutes of one thread per µs, and a trip run 2.04 µs at 6.2 (lanes held) to 11.3 (lanes toggling). The aggressor case costs 7.6 to 9.6 minutes of one thread per simulated µs, eight runs of 0.96 µs, so it stays out of CI.

## 6. Set-up

The project needs ngspice 45, Yosys, Icarus Verilog, Python 3 with KLayout's Python module and PyYAML, Magic and Netgen (which signoff runs for extraction and LVS), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) and KLayout, GNU make and GNU time, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), and the sign-off command `signoff`. The datasheet's plots need matplotlib, which the project does not otherwise use (`python3 -m pip install matplotlib`). signoff judges every row over the corners, and the trip-distance rows over mismatch samples as well, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the 127-bit PRBS through the whole channel at typical and print errors, tpd and pwd:

    make prbs

Run the tests (known-answer tests of the measurements, the model bench and the datasheet scripts, the generated stimulus check, the Icarus tests of the logic on its RTL, on its synthesised gates and on the channel decks' event-driven view with the line cells, the logic inside the channel model, and the reset test):

    make test

Run the channel model's bench at one corner: block runs on the extracted core (path, trip points, C-element, the tap's move against current, the comparators' delay across the input range, the receive supply's power-up), the model's parameters, the model on the PRBS, the first 40 bits through the transistors, and model and transistors through triangles held 400 ns each way at 20 and 500 V/µs:

    signoff sim signoff/channel.toml model --corner typical

Run the block benches of the receive bias at every corner (the tap's move under four lanes' ramp and refresh currents, its output impedance, the buffer's phase margin) and the comparators' delay across the input range:

    signoff sim signoff/channel.toml tap_bias tap_loop
    signoff sim signoff/channel.toml comparator_delay

Run the stock OpenROAD flow of each logic block and print its slacks at slow and fast and its violations (everything stays in build/flow):

    make flow-tx
    make flow-rx

Remake the datasheet's tables and plots from a finished `signoff run signoff/channel.toml` and the comparator noise runs (`make noise`, a .noise estimate at the four corners):

    make noise
    make datasheet-tables RUN_LABEL="the run's name"
    make datasheet-plots

Build both receiver cores' layouts (build/layout/receiver_core.gds and build/layout/receiver_core_quad.gds, from the scripts in layout/ with the kit's PCells; KLayout's Python module is needed) and run their sign-offs (DRC, LVS, extraction, each core's own pattern row and its planted faults):

    make layout
    signoff run signoff/receiver.toml
    signoff run signoff/receiver_quad.toml

Run the four-lane channel's sign-off (every row of signoff/quad.toml at every corner on the extracted four-lane core, about 345 minutes of one thread, outside CI), the four-lane cases that no row reads (the 20 V/µs triangle, each side's power-up, the aggressor case and its trip points, at every corner, logs in build/quad; QUAD_JOBS and CORNERS choose threads and corners), and the four-lane plots from that run:

    signoff run signoff/quad.toml
    make quad-extra
    make quad-plots

Run each block's shortest bench where process, passives and supply cross, and the prbs deck with the two sides' supplies crossed (outside CI, results in doc/crossings.md):

    make crossings

Run prbs, the four powerup runs, clock_stop and pulses at typical in both logic views on the same netlists (outside CI, results in doc/design_review.rst, section 6):

    make -j4 views

`bash .ci/run` builds everything, runs the tests, runs `signoff run` on each configuration in signoff/ but quad.toml, which its cost keeps out (signoff/pending says so), and prints signoff/pending.

## 7. Contents

The repository is laid out as follows.

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a file, the transmitter, receiver core, receiver and channel netlists, their four-lane forms (receiver_core_quad, receiver_quad, channel_quad), and the views of the channel's logic (logic_events.spice, logic_cells.spice, quad_logic_events.spice) |
| logic/ | tx_refresh.sv with its control tx_control.sv, rx_watchdog.sv, channel_logic.sv (both sides' sequential logic for one d_cosim instance), the synthesis script and the Icarus tests |
| model/ | channel_model.sv, the timed real-number model of the channel, channel_model_quad.sv, its four-lane wrapper, model_prbs.sv, the PRBS testbench of the model bench, and tests/, the logic's self-checking bench around the model |
| flow/ | the OpenROAD flow of tx_refresh and rx_watchdog: the config and SDC of each, the shared ihp-sg13g2 settings, the timing and routing sessions, run.sh and its report reader |
| benches/ | ngspice decks, the model bench (model.py and its block decks model_*.sp), the rig around the channel, the supply ramps and start time and the 1010 pattern that the channel decks share, the generated stimulus, measure.py, blocks.toml for the block benches that no row reads (`make blocks`, outside CI), crossings.toml for the crossed corners (`make crossings`) and views.toml for the comparison of the logic views (`make views`) |
| layout/ | the KLayout scripts of the receiver cores: drawing.py (layers, PCells, paths, vias, pins, rings), one file for each block (comparator.py, celement.py, tap_buffer.py), lane.py (one lane slice), shared_bias.py (divider, tap capacitor, tail bias and tap buffer), receiver_core.py (one lane) and receiver_core_quad.py (four lanes) |
| scripts/ | stimulus generator, Yosys-to-SPICE converter, CPU time reader, waveform plot (doc/plots/prbs_typical.png is its output), layout plot (doc/plots/receiver_core_layout.png, from `make layout-plot`), the datasheet's plots (doc/plots/datasheet_*.png, from `make datasheet-plots` and `make quad-plots`) and tables (doc/datasheet_tables.rst, from `make datasheet-tables`) |
| signoff/ | channel.toml, receiver.toml, quad.toml, receiver_quad.toml, the locked limits and the pending list |
| tests/ | known-answer tests of the measurements, the model bench, the flow report reader and the datasheet scripts with their cases, and the planted faults (tests/faults/) |
| doc/ | datasheet (datasheet.rst with its generated tables), design review, design failures, simulation cost, crossings, plots |
