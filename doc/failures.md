# Design failures

Each entry below is a failure met while the channel was built, with its cause and its fix. Figures are from the schematic, in the bench and corner named.

## 1. Barrier middle plates without a DC path

The first barrier run stopped its operating point on a singular matrix at the floating middle plate of each series pair, and ngspice fell back to a transient start. The middle plates have no DC path by design. The fix is `rshunt=1e12` in the [spice] options of channel.toml, which gives every node 1 TΩ to ground (10 pA at the 10 V ground triangle).

## 2. Thresholds of measures inside .control

Every measure of the first C-element and transmitter benches failed, because `{vdd}/2` written inside `.control` is not substituted from `.param`. Thresholds are now taken from supply vectors (`$&half` after `let half = v(vdd)[0]/2`), and values that a control section needs from parameters come through `.csparam`.

## 3. Whole-channel run time

The first PRBS run at typical took 19 minutes of CPU and had not finished. With a print step of 20 ps, ngspice also capped its internal step at 20 ps, so 100 ns took 89 s (15 min per simulated µs). A print step of 1 ns and reltol of 1e-3 in place of 1e-4 brought it to about 3.5 min per simulated µs on the PRBS. The kit's standard cells are 85% of the transistors, and each PSP evaluation costs about 6 µs, so the logic's transistor count sets the rest (doc/cost.md).

## 4. Level shifter too slow and lopsided

The first level shifter fell in 1.25 ns at slow_hot (limit 1.2 ns) and rose in 0.27 ns at typical. out was taken from the node whose rise waits on a weak long PMOS (0.5/0.9 µm). The pull-down NMOS went from 4 to 6 µm, the PMOS to 0.7/0.45 µm, and the output inverter was skewed (NMOS 2 µm, PMOS 0.7 µm). Delays are now 0.45/0.48 ns at typical and 0.82/0.90 ns at slow_hot (transmitter_block).

## 5. Driver edge spread over the corners

The first tx_driver edges ran from 0.83 ns at fast_cold to 1.50 ns at slow_hot, against 0.6 to 1.2 ns. The last stage's on-resistance was a large share of the edge-setting resistance at slow_hot. The last stage was enlarged to 6/16 µm with two fingers, the predriver to 2/4 µm, and the rppd shortened to 20.5 µm. rppd was chosen over rhigh because its corners spread ±10% at 170 ppm/K against ±25% at −2300 ppm/K. The edge now runs from 0.67 to 1.11 ns (transmitter_block, four corners).

## 6. Logic bench resets and watchdog check

Resets held low from time 0 never reset the data-clocked flops in the RTL, because they saw no falling edge. The Icarus tests now drive a falling reset edge and release it off the clock grid. The watchdog test first counted every monitor edge and accepted 32 clocks as its lower bound, so a watchdog that timed out after 31 clocks passed. It now counts only caught edges and requires 33 to 34 clocks.

## 7. Flop count of the logic

The first logic took 447 CPU s per simulated µs alone at transistor level, partly through its 50 ps print step. Self-clearing edge flags replaced the edge toggles and their acknowledge flops, which took the logic from 23 to 19 flops. It is now about 95 CPU s per simulated µs at slow_cold on its own (logic_gates).

## 8. Deck expression not seen by signoff

`signoff sim` refused the pulses bench because it found no use of `{data_phase}` in `{600n + data_phase*1n}`. Its reader takes the text after `=` up to the first space. The expression is now written without spaces. It happened again when the start was rewritten as `{settled + data_phase*1n}`: a CI run refused the bench, and the expression is again written without spaces.

## 9. Time step collapse on the receive reset

The powerup run at typical with the transmit side ramped and data at 0 stopped at 3.04 µs with "timestep too small" at reset_rx_n. That net was the bench's 50 Ω straight into the flops' reset gates, with no wire capacitance, which makes a sub-picosecond node. The schematic now carries estimated wire loads of 5 fF on the clock, reset and data ports of the transmitter and receiver, and the same run reaches 3.2 µs (hand rerun of the same deck).

The wire loads did not cure it. The first whole sign-off run stopped four powerup runs the same way, on reset_tx_n at 3.6 ns and 18 ns at fast_cold and on reset_rx_n at 1.44 µs (fast_cold) and 1.98 µs (slow_cold), and also one kick_crossing run and one pulses run at slow_cold. reltol of 1e-4 failed at the same point. abstol of 10 pA and vntol of 10 µV let three of those decks through in hand reruns, but a whole run with them stopped at least seven other runs (four powerup and one kick_crossing at -40 °C, and supply_current at fast_cold and slow_hot), mostly on the reset nets with every input static. They were taken out again, and the rows whose runs stop stay in signoff/pending with the figures of the runs that finish. The cause is not found yet. Each failing node is a net fed from the bench through 50 Ω into many kit-cell gates, at -40 °C.

## 10. Comparator hysteresis collapsing when hot

The first comparator tripped only 24 mV from its replica at slow_hot. The 8 µm by 1 µm cross-coupled pair had too little loop gain at 125 °C, where mobility is low. A W/L of 32 (16 µm by 0.5 µm) restored it, and the first whole sign-off run gave trip distances less three sigma of 65 mV or more at slow_cold and slow_hot (30 samples each).

## 11. Latch operating point at -40 °C

The operating point of both latches and the C-element failed to converge in 2 of 30 mismatch samples at slow_cold, and ngspice's fallback can leave a latch balanced. The comparator bench ramps its supplies from zero, so each latch takes a defined state.

## 12. Time-step stops at -40 °C: what they are

Entry 9 left powerup, kick_crossing and pulses runs at -40 °C stopping with "timestep too small" on the reset nets. Every stop then sat on a clock or reset net that the rig drove from a 50 Ω source straight into kit-cell gates. The rig now drives each clock and reset port through a kit buffer (sg13g2_buf_2) on that side's logic rail with 20 fF of wire, and each clock source swings that side's rail, so that no buffer input is driven above its own supply while the rail ramps. The stops did not go away: in the powerup runs at fast_cold and slow_cold, 5 of 8 still stopped, now named on the port buffer's internal node. The runs below are hand reruns of the stopped decks in /tmp, with the decks and cells that `signoff sim signoff/channel.toml powerup --corner fast_cold,slow_cold` wrote.

- **The stopping step is NaN.** With `set ngdebug`, ngspice reported every node NaN at the stopping step (slow_cold, transmit side ramped, data 0, stop at 1.024 µs). The node that the stop message names is only the first node in ngspice's numbering that fails the convergence test, which is why moving the port buffers after the channel in the netlist moved the name to the transmit driver.
- **Why one NaN ends the run.** After a rejected Newton step, ngspice cuts the step by 8 and retries, but it does not restore the solution. Its built-in devices predict their branch voltages from their own state vectors, while OSDI devices (the kit's PSP103 MOS and r3_cmc resistors) are evaluated at the last iterate, so once an iterate is NaN every retry starts from NaN and the step falls to 1.25e-21 s. This is read from ngspice's transient loop and its OSDI load routine, and it is what the runs show: every stop runs down to that step.
- **Where it comes from was not found.** A front-end deck with no logic (kick, typical, with trapezoidal damping xmu=0.4) stopped the same way at 12.4 ns, in the middle of a 20 ns supply ramp, where no node was switching; the operating point of every device at the last accepted step showed no NaN or infinity. Removing any block, resistor model or option moved or removed the stop, so bisection by removal could not name a device. The step is deterministic: the same deck stops at the same instant every time, and itl4 of 5 or 10 stopped four powerup decks at the same instants.
- **What was tried** (full powerup runs at fast_cold and slow_cold, 8 runs each, unless said): trapezoidal with cshunt of 10 aF and KLU, 5 stopped; the same with vntol of 10 µV, 5 stopped; trapezoidal damped with xmu=0.4, 5 stopped, and the kick deck at typical and both pulses runs at slow_cold stopped too; itl4=5 on four stopped decks, stopped at the same instants; ideal resistors in place of the kit's r3_cmc, 3 of 8 stopped; gear with cshunt and KLU, 2 of 8 stopped by the time the run was cut, with every run slower than under trapezoidal; trtol=1 ran past the stop points of all four decks tried but took more than twice the time, so it was cut. Earlier, in hand runs cut short: gmin 1e-10, pivtol and pivrel, and reltol 1e-4 under gear, each stopped.
- **Trapezoidal rings.** In the fast_cold powerup deck with data at 1, at 1 ns steps in a static state after a refresh edge, the transmit driver output alternated by ±12 mV, the predriver by ±9 mV and the comparator output by ±8 mV from one step to the next: trapezoidal integration's undamped ringing on nodes much faster than the step. It settles when a step is taken shorter and is far below any threshold (doc/design_review.rst, section 2, reads a refresh edge at typical). At typical, kick was 1.09 mV under gear on the whole-channel deck and 1.09 mV under trapezoidal on the kick deck; tpd went from 3.35 ns to 3.48 ns and pwd from 0.12 ns to 0.16 ns between the gear run with 50 Ω port drives and the current setting, a shift of the order of the integration error at reltol 1e-3 and far inside both limits.

The setting kept for every deck is trapezoidal with cshunt of 10 aF and KLU (channel.toml), the fastest tried. The port buffers stay, because they are how the chip feeds those ports. In the whole sign-off run of 23 December 2026 under this setting, 8 of 16 powerup runs (3 of them at typical), 2 of 8 triangle_static runs at -40 °C and the 200 Mb/s prbs run at slow_cold stopped this way, while kick_crossing and every pulses run finished and met their rows. Gear stopped fewer runs in the one whole run made under it (4 of 16 powerup runs, with 50 Ω port drives), so a whole run under gear, at about 31% more cost, is the next attempt. The runs that still stop are listed in signoff/pending with the figures of those that finish.

## 13. Time-step stops: where the NaN comes from

Entry 12 left the source of the NaN unknown. Hand reruns of stopped decks from the sign-off run of 23 December 2026, in /tmp, were read with a wrapper around the eval function of each of the kit's OSDI models (a preloaded library built for this reading and not kept in the project), which printed every evaluation whose terminal voltages passed 20 V or whose residuals were not finite, with the matrix node of each terminal, and the last 16 such evaluations before the first non-finite residual.

- **What the reading shows.** In each of the four stopped runs read, the node voltages of the stopping step run away within its first one or two Newton iterations, in one latch that is regenerating: tens of volts, then 1e5 to 1e9 V, where PSP103 returns non-finite residuals. From there every retry starts from NaN (entry 12). The four runs: powerup at slow_cold, receive side ramped, data at 1, under Sparse (stop at 3.86 ns), in the transmit edge catcher rise_caught, a flop clocked by data, with the transmit logic rail near 0.2 V and a step of 1 ns; powerup at typical, receive side ramped, data at 0 (stop at 2.003 µs), in the watchdog's edge catcher caught_n, clocked by the inverted monitor_n, on a step of 0.23 ns; triangle_static at fast_cold, data at 1 (stop at 1.562 µs), in comparator p's latch, the monitor and the edge catcher caught_p that it clocks; and powerup at slow_cold, receive side ramped, data at 1, with a longest step of 0.25 ns (stop at 0.261 µs), in the flop data_sample about 1 ns after a clock_tx edge.
- **Cause.** While a latch regenerates, its loop transconductance (about 100 µS in a kit flop) is larger than its node capacitance over the time step (2 × 2 fF / 0.25 ns = 16 µS under trapezoidal), so the Newton matrix of that step is indefinite and its first solve can land anywhere. The kit's PSP103 model compiled to OSDI bounds no terminal voltage between iterations (psp103.osdi has no limiting table), and ngspice damps node voltages only at the operating point, so nothing holds the iterate near the circuit's range. Truncation-error control does not shorten the step ahead of such an event: it compares each charge's error with the larger of the charge and chgtol, and chgtol's default of 10 fC is several times the whole charge of a kit cell's internal node (about 2 fF × 1.2 V), so the logic's internal nodes hardly limit the step.
- **Sparse in place of KLU** (the same 8 stopped decks, whole): powerup at typical stopped at the same instants (2.563 and 3.941 µs) or elsewhere (2.402 µs in place of 2.003), at slow_cold at 1.944 µs (1.984) and at 3.86 ns (1.404 µs); prbs at 200 Mb/s at slow_cold stopped at the same 0.554 µs; powerup at fast_cold, receive side ramped, data at 0, and triangle_static at fast_cold with data at 1 finished (settle 0.47 µs, 0 wrong spans). The first 800 ns of the prbs deck at typical cost 2.96 min/µs against 2.79 under KLU, six runs in parallel. KLU stays.
- **A shorter longest step** (tmax). The two stops during a supply ramp (triangle_static at slow_cold with data at 1, 12.2 ns; the powerup above, 3.86 ns) ran past their stop points with 0.5, 0.25 and 0.1 ns (cut at 30 and 100 ns). At 0.25 ns, 6 stopped decks were run whole: 4 stopped elsewhere (powerup at typical 2.683 µs, at slow_cold 2.448 and 0.261 µs, at fast_cold 1.682 µs) and 2 finished (prbs 200 Mb/s at slow_cold, 0 errors; triangle_static at fast_cold, 0 spans). The events start inside steps that truncation control has already shortened to about 0.2 ns, so a longest step does not reach them. Cost on the prbs prefix: +3% at 0.5 ns, +13% at 0.25 ns.
- **A smaller chgtol.** At 0.1 fC, prbs at 200 Mb/s at slow_cold (0 errors, tpd 5.14 ns) and triangle_static at slow_cold with data at 1 (0 spans) ran whole; three powerup decks were cut before their ends. It cost 6.22 min/µs on the prbs prefix (+123%), and 1 fC cost 4.41 (+58%).

- **Netlist order.** Regrouping the transmitter's shifters and drivers, and the receiver's core, monitor and set shifter, into subcircuits of their own (the same devices and wire loads, in another order in the flattened netlist) moved the stops: in a whole sign-off run cut after 19 minutes, prbs and ground_ramp at slow_hot, which had finished, both stopped at 0.384 µs, and 8 of the 11 powerup runs that had ended by then had stopped. The regrouping was taken back.

- **chgtol of 1 fC.** The nine stopped decks above (powerup at typical with the transmit side ramped and data 0, and with the receive side ramped and data 0 and 1; at slow_cold transmit side ramped data 0 and receive side ramped data 1; at fast_cold receive side ramped data 0; triangle_static at slow_cold and fast_cold with data at 1; prbs at 200 Mb/s at slow_cold), run whole under trapezoidal and KLU with chgtol 1e-15 and nine runs on the 8 cores, all finished: the six powerup runs settled within 0.47 µs (fast_cold), both triangle runs gave 0 wrong spans, and the 200 Mb/s prbs gave 0 errors with tpd 5.14 ns and pwd 0.72 ns. Each powerup run cost 3.4 to 3.6 min/µs.

Fix: chgtol of 1 fC for every deck (channel.toml), below the charge of a kit cell's internal node, so that truncation-error control takes short steps on the logic's internal nodes while they switch. It costs about 58% more a simulated microsecond (doc/cost.md, section 3). In the CI run of commit 434db78 every run of every channel bench finished and met its row; tpd moved from 3.48 to 3.46 ns and pwd from 0.16 to 0.17 ns at typical, and kick stayed at 1.09 mV. On the kick deck at typical the trapezoidal step-to-step alternation after refresh edges halved (doc/design_review.rst, section 2). The simulator's own gaps remain: ngspice does not restore the last accepted solution before it retries a step for OSDI devices, and the compiled PSP103 does not limit its terminal voltages, so a run that still meets such a step would stop the same way.

## 14. First cuts of the drawn blocks against DRC

The first cut of the comparator failed the kit's DRC on Metal2 minimum area at eight single via stacks and on Metal2 spacing between two gate tracks 0.20 µm apart. The first cut of the passive array failed on Metal3 and Metal4 minimum area (M3.d, M4.d) at a single via stack where the tap lands. Each via stack that ends a wire is now two by two, and the gate tracks were moved apart. Both blocks then passed DRC and LVS, and the whole core passed on its first run (`signoff run signoff/receiver.toml`, 23 December 2026).

## 15. Receiver core bench starting before its bias settled

The receiver_pattern deck first fed its PRBS from 200 ns with data low before it. The C-element came up high, so the first bit (a 1) made no output edge, and the measure matched that bit with an edge 132 ns later and counted 10 errors. A preamble pulse whose falling edge sets both comparators low was added before the pattern. With that edge at 150 ns, 50 ns after the supply ramp ended, slow_cold (schematic) still failed the same way, because the edge did not set the output low. The node bias divider and its 2 pF tap settle with a time constant of about 50 ns at that corner, so the pattern now starts at 400 ns with the preamble's falling edge at 350 ns, as the channel decks start at 440 ns. All four corners then gave zero errors, on the schematic and on the extraction. Why the edge at 150 ns did not set the comparators was not studied further.

## 16. Time-step stops again on the extracted receiver core

In the CI run of commit bb3d2a2, the first with the channel simulated on the extracted receiver core, 17 channel runs stopped with "timestep too small". Sixteen were named on xreset_rx.net1, the internal node of the kit buffer that drives the receive reset port, and one (powerup at slow_cold, receive side ramped, data at 0, at 3.86 ns) on the same node of the transmit reset buffer. Every fast_cold deck that shares the settled start stopped at the same 0.282 us (prbs, ground_ramp, supply_current, pulses, triangle_static with data at 0, clock_stop), 7 of the 16 powerup runs stopped (typical with data at 1, fast_cold and slow_cold), and pulses at typical with data_phase 7 stopped at 2.56 us. Under the schematic and the same setting (chgtol of 1 fC, commit 434db78) every run had finished. The netlist now holds the core's extracted devices and 429 wiring capacitors, so the Newton steps and their order differ, and entry 13 already showed that a change of netlist order alone moves such stops. The stopped runs were not read with the eval wrapper of entry 13, so whether the runaway is again a regenerating latch is not known. The rows that these runs read are in signoff/pending with the figures of the runs that finished, all of which meet their rows. Next: read the fast_cold stop at 0.282 us with the eval wrapper, then try chgtol of 0.5 fC on the stopped decks against its cost.

## 17. Fault builds racing in the temporary folder

In the CI run of commit bb3d2a2 the build of the fault replica_tied_to_node failed, which signoff counts as no catch, while it had passed in the working tree. signoff builds the planted faults in parallel, and the kit's PCell library writes each preprocessed module to the temporary folder under a fixed name (for example via_stack_code_pre.py) and deletes it after loading, so one layout run deleted the file that the other was loading. The layout script (now layout/drawing.py, which every layout script imports) sets Python's temporary folder to a fresh folder of its own before the library is imported and removes it at exit. Two layout runs started together both finished, and in the CI run of commit c20c3ed both faults were caught.

## 18. The fast_cold stop read, and cheaper settings tried

The stop of entry 16 at 0.282 µs was rerun by hand from the fast_cold prbs deck of `signoff sim` (23 December 2026) under the eval wrapper of entry 13, rebuilt for this reading and not kept. The step that fails starts at 0.282248 µs and is 0.287 ns long. In its first Newton iteration the internal nodes of three flops of the receive watchdog leave the rails (93.8 V, -17.0 V, 9.8 V, -2.7 V): the edge catchers caught_p and caught_n and the flop that samples them on clock_rx. The catcher caught_p is clocked by monitor_p, which was at 0.27 V and rising. In the next iteration every node is NaN, and the run stops as in entry 12. The cause is the one of entry 13, a latch that regenerates within a step several times longer than its node capacitance over its loop transconductance. Here the latch is clocked by a signal made on the receive side, so no breakpoint of a bench source shortens the step ahead of it. The node that the stop message names is only the first that ngspice numbers, as before.

The extraction slows the edges that clock those catchers. In the first 280 ns of the same deck at fast_cold, the comparator outputs take 0.33 to 0.44 ns from 10 to 90% on the extraction against 0.23 to 0.25 ns on the schematic, and the monitor outputs 0.12 to 0.31 ns against 0.13 to 0.18 ns. This fits more stops on the extraction, but was not shown to cause them.

Settings were tried on the first 0.6 µs of that deck and on the first 0.8 µs of the prbs deck at typical, eight runs in parallel (doc/cost.md, section 3.1). At fast_cold, chgtol of 0.5 fC stopped at 0.517 µs, while chgtol of 0.7 fC, a longest step of 0.1 or 0.2 ns, Sparse, reltol of 5e-4 and gear each ran past 0.282 µs to 0.6 µs. At typical, chgtol of 2 fC stopped at 0.203 µs, in the same sampling flop of the watchdog (nodes at 1077 V and -854 V), and 1 ns clock edges in place of 0.2 ns stopped at 0.380 µs. A setting that ends one stop moves the others, as in entry 13.

## 19. A cheaper setting, and buffered monitor outputs tried

Every setting of entry 18 that costs less takes longer steps. trtol of 14 alone (27% cheaper) stopped the kick deck, which has no logic, at fast_cold at 10.2 ns during its supply ramp. With a longest step of 0.5 ns added in every deck's .tran line, no step in a quiet stretch is longer than 0.5 ns, the kick deck ran at every corner, and the first 0.4 µs of the prbs deck at typical took 2774 time points against 4057 under the setting of entry 13 (trtol 7, longest step 1 ns). This setting was then run, by `signoff sim` on 23 and 24 December 2026 (extracted), on every run that CI gates and on the runs that had stopped. At typical the prbs deck gave 0 errors, tpd 4.08 ns and pwd 0.15 ns (4.09 and 0.17 under the old setting), supply_current 1.489 mA and 0 errors of 1010 (1.49), kick 0.919 mV (0.923), and the 30-sample trip distances at slow_cold a least 3-sigma of 68.7 mV (68.7). The prbs deck at fast_cold, at 100 and 200 Mb/s, ran past the stop of entry 18 and gave 0 errors. Of the 16 powerup runs, 6 stopped: at typical with data 0 and the receive side ramped (3.04 µs), with data 1 and either side ramped (2.56 and 3.76 µs), at slow_cold with data 0 and the receive side ramped (2.05 µs) and with data 1 and the transmit side ramped (1.58 µs), and at fast_cold with data 1 and the transmit side ramped (1.42 µs). The other channel decks were then run at every corner under this setting. Stops came in 13 more runs, each at its own instant: prbs at slow_hot (100 Mb/s) and slow_cold (200 Mb/s), ground_ramp at slow_hot (20 V/µs) and at slow_cold (both slews), supply_current at fast_cold, pulses at typical and slow_cold (phase 3) and at fast_cold (phase 7), triangle_static at typical (data 1) and at slow_cold (both levels), and clock_stop at slow_cold. Some runs were cut before their ends, so at least 19 runs stop in 19 separate events, against 17 runs in 9 events under the setting of entry 13, whose fast_cold stop is shared by nine decks. The cheaper setting stops more runs, so it was not kept, and the setting of entry 13 stays.

The stop at 2.56 µs was read with the wrapper of entry 18. The failing step is 0.415 ns long and comes a few ns after a refresh flip, as the monitor edges reach the watchdog, and the first iterate sends the internal nodes of one of the watchdog's count flops to -35 V and 44 V. The runaway again starts at a receive-side event that no bench breakpoint precedes.

The extraction slows the comparator edges and some of the monitor edges (entry 18), so a kit buffer (sg13g2_buf_1) was tried on each monitor output before the watchdog, to give the catchers' clock pins a standard cell's edge. In hand runs of the six stopped powerup decks with the buffers added, 4 of the 6 stopped at other instants (1.87 to 2.44 µs), so the buffers were not kept, as they do not end the stops. The stopped rows stay in signoff/pending with the figures of the runs that finish.

## 20. The stops' end: the logic event-driven

Entries 12 to 19 traced every "timestep too small" stop to a regenerating kit flop of the logic, whose Newton iterates ran away within one step that no bench breakpoint shortened, and no integration setting ended all of them at once (entry 19). The logic's 974 MOS devices also made about 97% of each channel deck's cost. The flops now run event-driven: the synthesised gate netlists of tx_control and rx_watchdog run in Icarus inside ngspice through one d_cosim instance (circuits/logic_events.spice), while every cell that data passes through (the Schmitt input, the line inverters and muxes, the level shifters, drivers, barrier, comparators and C-element) stays at transistor level. xtrtol of 7 keeps the step control that any XSPICE device would otherwise cut to a trtol of 1 (doc/cost.md, section 4).

With the flops gone, the default chgtol of 10 fC was tried first. In `signoff sim` runs of every channel bench at the four corners on 24 December 2026 (extracted receiver core), 68 of the 69 runs finished and met their rows (16 powerup, 8 prbs, 8 ground_ramp, 8 pulses, 8 triangle_static, 4 clock_stop, 4 pattern_1010, 8 kick, supply_current at typical and the 4 logic_gates runs, the last two with the whole logic as kit cells). pulses at typical with data_phase 3 stopped at 2.376 µs, and a hand rerun of its deck stopped at the same instant. In the last accepted time point both comparator latches of the extracted core and the C-element are mid-way through a data edge (comparator n's latch nodes at 1.02 and 1.75 V, its output at 2.43 V), and the next step, 0.42 ns long, fails without naming a node, as in entries 12 and 13. The latch regenerates within a few tens of ps, and at the default chgtol the truncation-error tolerance on a latch node of about 20 fF is about 0.5 V, so nothing shortened the step. The deck finished under each of four changes, run whole by hand with four runs on the machine: chgtol of 1 fC (161 s), chgtol of 3 fC (150 s), a longest step of 0.25 ns (144 s) and of 0.1 ns (212 s). A longest step of 0.25 ns is still about ten regeneration time constants, so it passed by where the steps fell, while chgtol of 1 fC makes truncation-error control follow the latch's charge.

Fix: chgtol of 1 fC for every deck again (channel.toml), now with xtrtol of 7. The cost of that setting is in doc/cost.md, section 4, and the whole sign-off run under it is recorded there and in doc/design_review.rst, section 5.

## 21. Comparator bench step

The comparator bench held its longest step at 0.1 ns, because a longer step could meet a latch as it left its trip point and stall the solver. Its 60 mismatch samples took about 49 minutes of one thread in the sign-off run of attempt 7 (doc/cost.md), a fifth of the whole. Under the charge tolerance of 1 fC of entry 20, the bench was run on 24 December 2026 with no longest step and with 0.25 ns, 60 samples each (`signoff sim signoff/channel.toml comparator`, extracted core). With no longest step one sample (slow_cold, sample 6) stopped with "timestep too small" at 0.874 µs on node_p, as a trip point was left, so the bound is needed. With 0.25 ns every sample finished, and the least trip distances less 3σ moved by at most 0.05 mV from those at 0.1 ns (71.08, 71.16, 68.70 and 69.42 mV against 71.11, 71.19, 68.73 and 69.47 mV at slow_cold), in 19 minutes of one thread against 49 (other runs shared the machine in both). The bench now holds its step at 0.25 ns.

## 22. Channel model: trip points read on too fast a ramp

The model bench's trip deck first ramped each node at 2 mV/ns, four times the comparator bench's rate, to save time. At typical (`signoff sim signoff/channel.toml model`, 24 December 2026, extracted core) it read every trip distance 6.5 mV wide, 120.6 mV against 114.1 mV at 0.5 mV/ns, because near its trip point the latch takes tens of ns to decide and the ramp moves on meanwhile. The deck now ramps at 0.5 mV/ns over ±0.13 V.

## 23. Channel model: comparator delay counted from the wrong moment

The first parameter set counted each comparator delay from the moment at which the transistors' node crossed the trip point. The model's node is a linear ramp into R and C, while the driver's edge is set by a resistor into the barrier, so the model's node reaches the trip point earlier on the edge. The model was 0.28 ns fast at typical (tpd 3.80 ns over the first 40 bits against 4.08 ns, an error of 6.8%). Each comparator delay is now counted from the moment at which the model's own node reaches the trip point, computed from the model's equation, so that the model repeats the block run's isolated edges. The error fell to 1.9% at typical and 0.7% to 1.1% at the other corners.

## 24. Channel model: a ground triangle that missed the data

The model's ground triangle was first the ground_ramp deck's, 10 V up and down. The search for the slew at which the model errs found no error up to 20480 V/µs. At high slew the triangle lasts a few ns, and it fell between data edges of the PRBS. A common-mode shift with no data edge under it only makes the comparators disagree, and the C-element holds, so nothing is wrong until the next edge, by which time the shift has decayed. The model's triangle now lasts 400 ns each way at any slew, so that every slew holds its shift over 40 bits.

## 25. Channel model: a slew limit that read as met

The planted fault of the driver's edge resistor (tests/faults/driver_resistor_length.patch) made the model err at the first slew that the search tried, 20 V/µs, and the search printed that slew, which met the model_ground_slew row (at least 20 V/µs). The search now prints 0 when the model errs with no triangle, and otherwise bisects from 0 when the first slew errs, so a limit below 20 V/µs reads as one.

## 26. Comparator noise estimate

The comparator_noise deck stopped at every corner with "Noise simulation is not (yet) supported with 'option KLU'", since the configuration sets KLU for every deck. It now sets the sparse solver itself. At fast_cold its operating point then settled on the latch's balanced point (latch voltage 7e-11 V), where the preamp gain is not the linear one, so no figure was printed. With the latch's nodesets at 0.2 V and 1.2 V below vdd, in place of 0.3 V and 1.0 V, the latch holds a state at all four corners.

## 27. Channel model: a glitch reordered by unequal delays

Each stage of the model first delayed its edges by a transport delay chosen by the edge's direction. With rise and fall delays 0.05 ns apart, a line glitch of zero width (1 to 0 to 1, from the logic with its abort latches removed) reached the top plate in the wrong order, and the plate stayed at 0 V while the line was at 1 (found by the logic bench around the model). No stage's edge may now overtake the edge before it, so such a glitch is swallowed.

## 28. Logic flows: data as a clock before the tree

With data declared as a clock from the start of the flow, the tree builder gave data its own clock tree of about 150 delay buffers (2.3 ns from the port to the line multiplexers), and timing repair then removed most of them again. A second clock on one port also stopped the tree builder (CTS-0114). Both data clocks are now created once the tree is built.

## 29. Logic flows: gates taken for clock gates

The timer took the gates that form pending, which open the abort latches, for clock gates, and reported −6.7 ns of clock-gating hold on the synthesised netlist. Clock-gate inference is now turned off on the cells that feed the latch gates. The SDC that the flow writes drops that setting, so the block's own SDC is read again before global routing and by each timing session.

## 30. A held ground ramp moved the shared tap out of the comparators' range

The plan counted only the node's move against its replica under a ground ramp (R·C_s·S, about 0.1 V at 100 V/µs). It missed the tap. Every barrier's common-mode current returns through the node and replica resistors to the divider tap, whose Thevenin resistance was 20.5 kΩ at typical and about 30 kΩ with wcs rhigh at −40 °C, so the tap, and with it every node and replica, followed the ramp. The held_ramp deck (127-bit PRBS with a triangle held 400 ns each way, 100 ns into the PRBS) was run at slow_cold at 100 V/µs on the extracted core as it stood on 24 December 2026 (`signoff sim signoff/channel.toml held_ramp --corner slow_cold --at ground_slew=100`, then rerun by hand in its run folder with the tap, nodes, replicas and comparator outputs saved). The tap moved from 1.337 V at rest to 1.828 V at the end of the rising slope (40 V of transmit ground) and down to 0.880 V at the end of the falling one. Delays stayed near 5.5 ns until 260 ns into the falling slope, when the tap had fallen below about 1.0 V. There the NMOS input pairs starved their tails, a data edge 660 ns into the triangle took 8.2 ns, and edges from 690 ns on took 86 to 166 ns. The run had 66 bit errors and a tpd of 166 ns. The fix is a buffered tap at 0.6 vdd that sinks and sources four lanes' current, replica barriers, and node and replica resistors of half the length (circuits/shared_bias.spice, circuits/node_network.spice, circuits/tap_buffer.spice, circuits/barrier.spice, doc/design_review.rst section 9).

## 31. Tap buffer: slewing after the triangle's peak, and a thin phase margin

The tap buffer's first cut had Miller capacitors of 0.5 pF on each output gate and a 20 µA input tail. Driven by scratch current steps of four lanes' ramp current (600 µA reversing to −600 µA at the triangle's peak), the tap recovered from its dip at about 13 mV/ns, slewing for about 25 ns, and Tian's method gave 38° to 48° of phase margin with four lanes' load, because the output pole (about 1.5 mS into the tap capacitor and the lanes' capacitance) sat near the unity-gain frequency. A nulling resistor of 1 to 4 kΩ gained only 2° to 6°. The capacitors are now 0.3 pF with a 40 µA tail, and the output devices' rest current is doubled (translinear copies at 1/16 of the output devices): 52° to 55° at every corner, recovery within about 10 ns.

## 32. Comparator benches ramped about half the supply

The comparator bench and the model's trip deck ramped each node about vdd/2, which was the replicas' level under the old divider. With the tap at 0.6 vdd the replicas sit 0.27 V to 0.36 V higher, beyond the ramp's ±0.2 V span, so the model's trip deck never tripped. Both now ramp each node about its replica: the comparator bench drives the replicas through 50 Ω from a source that follows the tap plus cm_offset, and the model's deck follows the tap.

## 33. Channel model: an edge that could not show a decision counted as undecided

The model bench finds the span in which the comparators decide by sending the model's node pulses at eleven common-mode levels from the tap − 0.9 V upwards. Below the span a comparator holds whatever state it had, so at the first level inside the span one comparator could already sit where the first pulse sends it, and that edge was counted as undecided. At slow_cold and slow_hot on the extracted core the span's floor read −0.45 V, while the same comparator decided the other edge there and the trip and delay benches decided at −0.6 V. An edge whose output already sits at its target before the pulse is now left out, and the floor reads −0.6 V at both slow corners, with 0.30 and 0.39 ns of added delay there.

## 34. supply_current stopped in a kit buffer of the rig

In the CI run of commit 3d9304c, supply_current at typical, the one channel deck besides logic_gates that runs the logic as kit cells at transistor level, stopped with "timestep too small" at 243.7 ns, naming an inner node of the kit buffer that drives reset_rx_n. Its run folder was rerun by hand, four runs on the machine: unchanged, it stopped at the same instant. With method=gear it finished (1.798 mA), with a longest step of 0.5 ns it finished (1.802 mA), and with chgtol of 0.1 fC it finished (1.801 mA) in about 12 minutes against 9.3. The same deck in the working tree, whose extracted nets are named after the new subcircuit hierarchy and so are ordered differently, finished unchanged (1.802 mA). The stop is the one of entries 12 and 20: a kit cell's inner node holds a few fF, so the 1 fC charge tolerance lets its truncation error reach about half a volt and nothing shortens the step while it regenerates. The deck now sets chgtol to 0.1 fC for itself.

## 35. A stopped comparison deck hid the model's delay under a planted fault

In the CI run of commit 3d9304c the planted fault of the driver's edge resistor (ten times too long) was not caught. Under the fault the model bench's held-triangle deck, whose transmit side reaches 200 V at the 500 V/µs peak, stopped with "timestep too small" at the transmit Schmitt input at typical and at one more corner. The bench then exited non-zero, so signoff read the run as one without figures, and model_delay, the row that the fault must fail, had no value at those corners. The held deck feeds only the comparison rows. The bench now runs the two comparison decks (the 40-bit reference PRBS and the held triangles) as optional parts: a failed one leaves out only its own figures, with the reason on stderr, so that its rows read as not measured and fail, while the model's own figures, which come from the block decks and Icarus, still stand. A failed block deck still exits non-zero with no figure.

## 36. Comparator noise estimate on the balanced latch

The comparator_noise bench (outside CI, no row) takes the preamp's gain and noise with the latch holding a state, which its .nodeset lines were meant to give. Rerun on 24 December 2026 with the tap at 0.6 vdd (`make noise`), the operating point settled on the balanced latch at typical, slow_hot and slow_cold (latch_v near 10 nV, gain 2 dB against about 10 dB held), and the bench printed no input noise there. The run log shows why: ngspice 45 ignores both .nodeset lines as set on a non-existent node, so dynamic gmin stepping chose the point. An input offset of 10 or 20 mV tried by hand in the run folder gave a held state at some corners and not at others. The noise estimate is left out of the datasheet's tables until the bench sets the latch state in a way that the simulator honours.

## 37. Four-lane core: a Metal5 plate that needed slits

In the one-lane core the node shunts' vss plates end on the tap capacitor's bottom plate. The first drawing of the four-lane core, which has one tap capacitor in the shared bias and none in the lanes, put a Metal5 plate of the capacitor's outline in each lane's bay to join those plates, and the kit's DRC flagged it under Slt.c.M5, as a Metal5 area that wide needs slits. Each lane's bay now joins them with a Metal5 bar as high as the lowest row of capacitors, tied down to the lane's ring (layout/receiver_core_quad.py, draw_lane_bay), and the core is DRC clean.

## 38. Four-lane core: one lane's node facing the next lane's

The first extraction of the four-lane core (the pex check of signoff/receiver_quad.toml, 24 December 2026) showed about 0.22 fF between a node line of one lane and a node line of the next, where two lanes' comparators stand side by side, so a lane's node could be kicked by its neighbour's edges. A vss line on Metal3 now runs beside every comparator's outer edge, over the height of the node lines, so that no node faces another lane's and the outer lanes' nodes see the same neighbours as the inner ones; in the next extraction the coupling between lanes was about 0.03 fF.

## 39. The four-lane model slowed the one-lane model tests threefold

The four-lane wrapper, channel_model_quad, first went into model/channel_model.sv beside channel_model. The model tests compiled that file without naming their top module, so Icarus took the uninstantiated wrapper as a second root and ran its four lanes and tap beside the test, one loop a step: the pulses test took 386 s against 122 s before, which the CI run of `make test` would have paid in full. The wrapper now has a file of its own, model/channel_model_quad.sv, and every model test is compiled with its top module named (-s), as the model bench already was.

## 40. The four-lane model's comparator delay on the 500 V/µs triangle at slow_cold

In the sign-off run of signoff/quad.toml at commit 32cb984 (by hand, extracted four-lane core, 24 December 2026), model_quad_held_compare was 0.343 ns at slow_cold against at most 0.3 ns, the tolerance of the one-lane comparison; it was 0.102 to 0.202 ns at the other corners, and every other row of quad.toml was met at every corner. The run folder's records (quad_held.dat and model_quad_held.dat) were read: on the 500 V/µs triangle the transistors' worst delay from data_in to a comparator is 4.78 ns on every lane and the model's 4.44 ns, while on the 20 V/µs triangle both are 4.41 to 4.42 ns. The model's shared tap follows the transistors' through the slope reversals within 11 mV (lowest 1.351 against 1.354 V, highest 1.747 against 1.758 V), so the tap, which the model takes once for the four lanes, is not the cause. The nodes go lower in the transistors (node_p0 0.852 V against 0.876 V, on a different edge), and the model's delay hardly grows on the fast triangle (4.42 to 4.44 ns) where the transistors' grows by 0.37 ns; the one-lane model showed the same sign at slow_cold with 0.246 ns (attempt 11). The model adds delay by the comparators' input common mode from model_range, a static curve at offsets 0.15 V apart from the tap's rest: at slow_cold the run's parameters give 0.06 ns at −0.45 V and 0.30 ns at −0.6 V, the floor of the range. The replicas reach 1.078 V in the transistors, about −0.54 V from the tap's rest of 1.61 V, and the transistors' delay grows by 0.37 ns, more than the static curve gives even at the floor. So a finer grid of the same static curve would not close the gap alone, and the cause is not found yet. One thing that the static curve leaves out is the common mode moving at 500 V/µs while a comparator decides, which a block run of a comparator on a ramped common mode would measure. Not fixed yet: the row stands in signoff/pending with its figure after this first attempt.

## 41. The four-lane cases outside CI stopped at the runs' time-out

The first `make quad-extra` runs (24 December 2026, 23:55, on the extracted four-lane core) were lowered to the least CPU priority when a CI run started beside them at 23:58. The four runs of ground_ramp_quad then stopped at signoff's default time-out of 30 minutes a run with no figure, and the aggressor and power-up runs were stopped by hand at 00:29, because signoff starts each ngspice at the normal priority and they took CPU from the CI run. A power-up run of the four lanes simulates 4 µs, about 20 to 40 minutes of one thread even on an idle machine, past that time-out. quad.toml now gives the four-lane benches their own time-outs (60 minutes for the 1.74 µs decks, 90 for the aggressor's trip deck and 120 for the power-up), and the cases were rerun alone after the CI run.

## 42. The channel model's defaults lagged the bias and core that it models

The defaults of model/channel_model.sv, repeated in channel_lane, channel_tap and model/channel_model_quad.sv, came from an earlier parameter run and were not brought up to date when the receive bias and the core changed (DIVIDER 0.219 against 0.199 at typical, TAU_NS 1.95 against 2.07, COMPARE_RISE_NS 1.40 against 2.14, VDD_RX_MIN 1.17 against 1.24). The model bench set every parameter by defparam at every corner, so no row ran the model as shipped, and the logic bench and the model tests, which do run the defaults, check function and not delay. On its defaults the model's largest delay over the 127-bit PRBS at typical was 3.22 ns against the extracted transistors' 3.94 ns, 18.3% short of them against the specification's 15%. The model bench now also runs the model on its own defaults at typical, and the row model_defaults_tpd holds that delay to the transistors'; a `signoff sim` of the bench at typical on the extracted core (25 December 2026) gave 18.34% before the fix. Every default is now the figure that the bench prints at typical (the tap curve and the delay table included), from a `signoff sim` of the bench at typical on the same day, whose figures equal the typical column of the datasheet's table 6.2 (the CI run of commit 9a7663d) to every digit tabled; the circuits and benches of the one-lane channel are unchanged since that commit. The same sim then gave 3.95 ns and 0.17% for the model on its defaults, and so did the CI run of commit 461dc4a.
