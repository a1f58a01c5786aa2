# sumcoupler

sumcoupler is a capacitive isolation channel for IHP SG13G2. It carries a 100 Mb/s bitstream from an isolated modulator to a receiver on another supply and ground. Data is sent differentially on a true and a complement line, each through two 150 fF cap_cmim capacitors in series. Each receiving node has its own hysteretic comparator, referenced to a replica node, and a static C-element recombines the two comparators. A common-mode ground transient pushes both comparators the same way, so the C-element inputs disagree and its output holds. The receiving nodes and replicas are biased by 5 kΩ rhigh resistors from a tap rather than by device leakage, so the high-pass corner follows the kit's R and C. A class-AB buffer holds the tap at 0.6 vdd from an rhigh divider, and it sinks and sources the common-mode current of four lanes, so a ground ramp held for 400 ns does not move the comparators' inputs out of their range. Each replica has a barrier of its own returned to the transmit ground, so a ground ramp moves node and replica alike. A refresh encoder on the transmit side and a watchdog on the receive side give the output a defined state after power-up or a lost edge.

The datasheet, with the electrical characteristics over the four corners, the timing of refresh and watchdog, the channel model's parameters and the typical performance plots, is doc/datasheet.rst.

## 1. Block diagram

```
 TX side (vdd_tx, vdd_logic_tx, vss_tx)        barrier     RX side (vdd_rx, vdd_logic_rx, vss_rx)

 data_in -> tx_schmitt -> tx_refresh -+-> level_shifter -> tx_driver -||-||-> node_p -> comparator ------------+
            (1.2 V)       (logic, mux)|                                          |  replica_p                  v
                                      +-> level_shifter -> tx_driver -||-||-> node_n -> comparator (out_b) -> celement -> data_out
                                                                                 |  replica_n rx_bias         ^ set
                                        comparator outputs -> rx_monitor -> rx_watchdog (logic) -> level_shifter
```

Each block is one SPICE subcircuit in circuits/. The levels above the leaves are netlists that the benches include: transmitter.spice (tx_schmitt, the line inverters and muxes, level shifters and drivers), receiver_core.spice (barrier with its replica barriers, rx_bias with the tap buffer, both comparators and the C-element with its buffer, the part of the receiver that is drawn), receiver.spice (the core with rx_monitor and the force_high level shifter) and channel.spice. The logic is SystemVerilog in logic/, synthesised to sg13g2_stdcell by Yosys. tx_refresh holds its control (tx_control) and, at its top, the line cells that data passes through.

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

The table below gives the figures of the specification's rows and of the project's own rows at the four corners (typical, slow_hot, slow_cold, fast_cold; the table and values that signoff writes in build/signoff/channel/spec/). The extracted columns come from the whole `signoff run signoff/channel.toml` of 24 December 2026 recorded as attempt 7 in doc/cost.md, in which every channel deck simulates Magic's capacitance extraction of the drawn receiver core, the rest of the channel as schematic, and the logic in its event-driven view, except supply_current and logic_gates, which simulate the whole logic as kit cells. Every run of that sign-off finished. The CI run of commit 5ac3c2f (attempt 8, clean clone, 23.3 minutes) gave the same figures, except the trip distances, which moved by at most 0.05 mV with the comparator bench's longer step (68.70 mV for the least). The schematic columns come from the CI run of commit 434db78, before the receiver core was drawn, with the logic as kit cells at transistor level.

| Row | Limit | Schematic, typical | Schematic, worst of four corners | Extracted, typical | Extracted, worst of four corners | Bench |
|---|---|---|---|---|---|---|
| PRBS bit errors, 127 bits at 100 Mb/s | 0 | 0 | 0 | 0 | 0 | prbs |
| Propagation delay | ≤ 8 ns | 3.46 ns | 5.12 ns (slow_hot) | 4.08 ns | 5.89 ns (slow_hot) | prbs |
| Pulse-width distortion | ≤ 1 ns | 0.17 ns | 0.32 ns (slow_cold) | 0.15 ns | 0.31 ns (slow_cold) | prbs |
| Bit errors through a 10 V triangle at 20 V/µs | 0 | 0 | 0 | 0 | 0 | ground_ramp |
| Last wrong output after a supply ramp | ≤ 1 µs | 0.36 µs | 0.49 µs (fast_cold) | 0.36 µs | 0.47 µs (fast_cold, receive side ramped, data 0) | powerup |
| Trip distance less 3σ, 30 mismatch samples | ≥ 40 mV | not judged | 65.2 mV (slow_cold) | not judged | 68.7 mV (slow_cold, trip_n_rise) | comparator |
| Supply current, all rails, 1010 at 100 Mb/s | ≤ 3 mA | 1.47 mA | typical only | 1.49 mA (logic as kit cells) | typical only | supply_current |
| Bit errors of 1010 at half the clock rate | 0 | 0 | 0 | 0 | 0 | pattern_1010 |
| Quiet line's kick, node against replica | ≤ 10 mV | 1.09 mV | 1.23 mV (fast_cold) | 0.92 mV | 1.03 mV (fast_cold) | kick |
| The same, transmit 3.6 V, receive 2.7 V | ≤ 10 mV | 1.18 mV | 1.23 mV (fast_cold) | 0.97 mV | 1.07 mV (slow_hot) | kick |
| Bit errors of pulses across a refresh sequence | 0 | 0 | 0 | 0 | 0 | pulses |
| Output wrong during a 20 V/µs triangle, data static at 0 and 1 | 0 spans | 0 spans | 0 spans | 0 spans | 0 spans | triangle_static |
| Longest time without a refresh edge on a line during that triangle | ≤ 400 ns | not run | not run | 120.1 ns | 120.1 ns (slow_hot) | triangle_static |
| clock_tx stopped to data_out forced high | ≤ 1 µs | 0.62 µs | 0.62 µs (typical) | 0.62 µs | 0.62 µs (typical) | clock_stop |
| clock_tx restarted to data_out back at 0 | ≤ 1 µs | 0.10 µs | 0.10 µs (typical) | 0.10 µs | 0.10 µs (typical) | clock_stop |
| Whole logic as kit cells, figures not measured | 0 | not run | not run | not judged | 0 (slow_cold and fast_cold, data at 3 and 7 ns) | logic_gates |
| 50 V/µs ground ramp (stretch) | 0 | 0 | 0 | 0 | 0 | ground_ramp |
| PRBS at 200 Mb/s (stretch) | 0 | 0 | 0 | 0 | 0 | prbs |

The channel model (model/channel_model.sv), the logic and its flows were judged in the CI run of commit a74f5cb (clean clone, 22.7 minutes, SIGNOFF PASS for both configurations), at the four corners where the row has them; `signoff sim` runs of the same day on the working tree gave the same figures. The channel rows in that run repeated the extracted columns above, the least trip distance less 3σ aside (68.7 mV, the others within 0.1 mV). The model's own figures come from Icarus with the parameters that its bench took from block runs at that corner on the extracted core. The doc/datasheet.rst tables give every row at every corner.

| Row | Limit | Typical | Worst of four corners | Bench |
|---|---|---|---|---|
| Model delay against the transistors, first 40 PRBS bits | ≤ 15% | 1.88% | 1.88% (typical) | model |
| Model's propagation delay, 127-bit PRBS | ≤ 8 ns | 4.00 ns | 5.96 ns (slow_hot) | model |
| Model's pulse-width distortion | ≤ 1 ns | 0.12 ns | 0.26 ns (slow_cold) | model |
| Model's bit errors | 0 | 0 | 0 | model |
| Least ground slew at which the model errs | ≥ 20 V/µs | 600 V/µs | 330 V/µs (slow_cold) | model |
| Logic tests (RTL, gates, event-driven view, around the model) | 0 failures | 0 | no corner | logic_bench |
| Unknown outputs after reset | 0 | 0 | no corner | logic_reset |
| tx_refresh: setup and hold slack at slow and fast, violations | ≥ 0 ns, 0 | | setup 1.34 ns, hold 0.16 ns, 0 violations | flow_tx |
| rx_watchdog: the same | ≥ 0 ns, 0 | | setup 9.08 ns, hold 0.19 ns, 0 violations | flow_rx |

Two faults are planted in the channel's configuration, and that run caught both: the line driver's edge resistor ten times too long, which the model_delay row catches (the model's tpd 1290 ns at every corner), and the abort latches removed, which logic_bench catches (120 failures, all in the RTL view of the pulses test; doc/design_review.rst, section 8).

The receiver core alone (`signoff run signoff/receiver.toml`, extracted) passes DRC and LVS, receives a 32-bit PRBS on its transmit plates with zero errors at all four corners, and catches both of its planted faults (SIGNOFF PASS).

Every "timestep too small" stop of the earlier runs began where a latch regenerated within one time step: the Newton iterates ran away until the kit's PSP103 model gave NaN, from which ngspice retries the step for OSDI devices (doc/failures.md, entries 12, 13 and 16 to 19). Nearly all of them were in the logic's kit flops. With the logic event-driven, one run still stopped on a comparator latch of the extracted core under the default charge tolerance, and a charge tolerance of 1 fC, below the charge of a latch node, ended it (entry 20). The same run at typical in both logic views gives the same figures within the integration error (doc/design_review.rst, section 6). The waveform below is from an earlier hand run of the prbs deck at typical with inner nodes saved (schematic, logic as kit cells): the refresh flips on the idle lines before the PRBS, each node's pulse of about ±610 mV against its replica, and the C-element holding while the two comparators disagree.

![PRBS start at typical](doc/plots/prbs_typical.png)

## 4. Layout

The receiver core (barrier with its replica barriers, rx_bias with the tap buffer, both comparators and the C-element with its buffer) is drawn by layout/receiver_core.py from the kit's PCells, with every wire drawn as an explicit path. It measures 112.5 µm by 169.9 µm. The passive array runs across the top, with the 2 pF tap capacitor at the centre and, beside it, the barrier pair, the replica barrier pair and the node and replica capacitors of each line. The line resistors and the divider lie below it, then the tap buffer, and comparator p and comparator n sit at the bottom, mirrored about the centre line, with the C-element between them. Line n is the mirror image of line p throughout.

Matching is drawn where the kick and the trip points depend on it. Each comparator's input pair is a common-centroid row (A B B A, with dummies at the ends), its latch pair is the same row directly below, and its load resistors are halves placed A B B A over their drains. Each comparator has a ptap guard ring, and its PMOS sit in an ntap ring. The node and replica resistors of each line lie side by side between dummies. The node and replica capacitors of each line form one column pair, and the replica barrier pair is drawn exactly as the line's barrier pair beside it, every capacitor with its top plate (TopMetal1) on the node, the replica or the transmit side and its bottom plate (Metal5) on vss or a barrier's middle node. A grounded TopMetal1 shield stands beside each pair. The extraction gives node_p 21.8 fF and replica_p 20.3 fF of wiring, and line n the same. The tap buffer's NMOS sit in a ptap ring and its PMOS in an ntap ring, with a Metal3 channel of its nets between them. Its input pair and its mirror are each one A B B A row, and each translinear copy sits directly above the output device that it copies. Its two Miller capacitors and the reference capacitor are drawn over its transistors.

Every port is labelled on metal in the top cell: tx_p, tx_n and tx_ground on TopMetal1 at the top edge, node_p, node_n, replica_p, replica_n, tap and vdd on Metal3 in the channel above the comparators, and monitor_in_p, monitor_in_n, set and data_out on Metal4 at the bottom edge. The two replica barriers' transmit plates are joined to tx_ground by a Metal5 bar that passes under the tx_p and tx_n risers, which adds a little capacitance between those transmit-side nets, the same on both lines. signoff/receiver.toml holds the drawn core to the kit's DRC deck, to LVS against circuits/receiver_core.spice and to a 32-bit PRBS fed to its transmit plates through the driver's edge resistor. signoff/channel.toml simulates every channel deck with Magic's capacitance extraction of it.

The extraction holds 19 nets that carry no device, each of 2 to 8 fF to the substrate. Each was traced by the coordinates in its name to the lower-left corner of an rhigh body: the eight halves of the comparators' load resistors (about 6 fF each), the eight line and dummy resistors (2.1 fF each), and the tail bias and divider resistors (4.1 to 7.6 fF). Magic keeps each rhigh body, the poly under its salicide block, on a node of its own, so the body's capacitance to the substrate is not shared between the resistor's two ends. They cannot be drawn away, and the extraction leaves a few fF off each resistor's ends (about 3 fF on each comparator load node).

![Receiver core layout](doc/plots/receiver_core_layout.png)

## 5. Set-up

The project needs ngspice 45, Yosys, Icarus Verilog, Python 3 with KLayout's Python module and PyYAML, Magic and Netgen (which signoff runs for extraction and LVS), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) and KLayout, GNU make and GNU time, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), and the sign-off command `signoff`. The datasheet's plots need matplotlib, which the project does not otherwise use (`python3 -m pip install matplotlib`). signoff judges every row over the corners and mismatch, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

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

Build the receiver core's layout (build/layout/receiver_core.gds, from layout/receiver_core.py with the kit's PCells; KLayout's Python module is needed) and run its sign-off (DRC, LVS, extraction, its own pattern row and two planted faults):

    make layout
    signoff run signoff/receiver.toml

Run each block's shortest bench where process, passives and supply cross, and the prbs deck with the two sides' supplies crossed (outside CI, results in doc/crossings.md):

    make crossings

Run prbs, the four powerup runs, clock_stop and pulses at typical in both logic views on the same netlists (outside CI, results in doc/design_review.rst, section 6):

    make -j4 views

`bash .ci/run` builds everything, runs the tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.

## 6. Contents

The repository is laid out as follows.

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a file, the transmitter, receiver core, receiver and channel netlists, and the two views of the channel's logic (logic_events.spice, logic_cells.spice) |
| logic/ | tx_refresh.sv with its control tx_control.sv, rx_watchdog.sv, channel_logic.sv (both sides' sequential logic for one d_cosim instance), the synthesis script and the Icarus tests |
| model/ | channel_model.sv, the timed real-number model of the channel, model_prbs.sv, the PRBS testbench of the model bench, and tests/, the logic's self-checking bench around the model |
| flow/ | the OpenROAD flow of tx_refresh and rx_watchdog: the config and SDC of each, the shared ihp-sg13g2 settings, the timing and routing sessions, run.sh and its report reader |
| benches/ | ngspice decks, the model bench (model.py and its block decks model_*.sp), the rig around the channel, the supply ramps and start time and the 1010 pattern that the channel decks share, the generated stimulus, measure.py, blocks.toml for the block benches that no row reads (`make blocks`, outside CI), crossings.toml for the crossed corners (`make crossings`) and views.toml for the comparison of the logic views (`make views`) |
| layout/ | receiver_core.py, the KLayout script that draws the receiver core |
| scripts/ | stimulus generator, Yosys-to-SPICE converter, CPU time reader, waveform plot (doc/plots/prbs_typical.png is its output), layout plot (doc/plots/receiver_core_layout.png, from `make layout-plot`), the datasheet's plots (doc/plots/datasheet_*.png, from `make datasheet-plots`) and tables (doc/datasheet_tables.rst, from `make datasheet-tables`) |
| signoff/ | channel.toml, receiver.toml, the locked limits and the pending list |
| tests/ | known-answer tests of the measurements, the model bench, the flow report reader and the datasheet scripts with their cases, and the planted faults (tests/faults/) |
| doc/ | datasheet (datasheet.rst with its generated tables), design review, design failures, simulation cost, crossings, plots |
