=============================================================================
design_review.rst  Findings of the plan reviews and what covers them
=============================================================================

1. Review table
===============

The plan was read twice against the specification, by reading and hand
calculation, before any circuit was simulated. Each finding below is a case
that fails in the plan as first written, with its fix and the bench, row or
test that covers it. "Run" says whether that coverage has been simulated on
the current design, and where.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by (run)
   * - 1
     - A refresh edge on one line moves the shared divider tap, and the quiet
       line's node lags it by its own time constant, so the quiet comparator
       sees up to 80 mV against a shared reference and flips with its input
       static.
     - serious
     - Each comparator compares its node with a replica node that has the
       same rhigh resistor to the tap and the same capacitance, so both follow
       the tap alike. The tap is decoupled by 2 pF.
     - Rows ``kick`` and ``kick_crossing`` (benches/kick.sp), the powerup
       rows at fast_cold and the ``triangle_static`` rows. Run at all four corners in the whole sign-off run recorded in
       doc/cost.md.
   * - 2
     - A 1010 pattern at 100 Mb/s sampled by a 50 MHz flop reads as a
       constant, so level-sampling activity detection flips lines during live
       data and the watchdog forces the output high.
     - serious
     - Activity is detected by edge catchers in both logic blocks.
     - logic/tests/test_alias.sv (clock phase swept 0 to 20 ns), row
       ``pattern_1010`` (its own deck, at every corner). Run in Icarus and
       at all four corners.
   * - 3
     - A data pulse during a raised flip goes out on one line only, so the
       next edges can be lost.
     - serious
     - Per-line abort latch, set while a flip is raised by a pending data
       change, clears when the flip drops. Hazard-free kit mux.
     - logic/tests/test_pulses.sv (1 ns steps), row ``pulses`` at both ends
       of the data phase window. Icarus run; channel row run at all four
       corners in the whole sign-off run of attempt 7 recorded in
       doc/cost.md, where every run finished.
   * - 4
     - A 200 ns settle before the PRBS leaves the first bits undefined and
       never overlaps refresh with data.
     - moderate
     - Resets are released at the end of the supply ramp, and data_in holds
       the complement of the first bit for 400 ns before the PRBS.
     - Locked rows ``prbs``, ``tpd``, ``pwd``. Run at all four corners.
   * - 5
     - A drawn receiver listed only in a configuration of kind models is never
       checked by DRC or LVS.
     - moderate
     - A configuration of kind analog for the drawn receiver.
     - signoff/receiver.toml: DRC, LVS, a 32-bit pattern through the core
       alone and two planted faults (findings 17 below). Run in CI,
       SIGNOFF PASS (run, extracted).
   * - 6
     - The pulse-width budget left out terms that do not cancel between the
       lines.
     - moderate
     - Matched lines, the complement taken from comparator n's complementary
       output, budget 0.7 ns.
     - Locked row ``pwd``, and the prbs bench prints the mean delay of each
       edge by the length of the run before it. Run at all four corners.
   * - 7
     - CI time was budgeted per run, not per simulated time.
     - moderate
     - A budget per simulated microsecond, measured before the rows were
       written.
     - doc/cost.md records the measured cost, which is over the budget.
   * - 8
     - Small numbers: the ground-ramp node shift left out the wcs capacitor,
       the node's low point at the 3.6 V to 2.7 V crossing, the residue of the
       previous bit at the typical time constant, and the current total.
     - minor
     - Corrected in the plan.
     - No test of its own.
   * - 9
     - A refresh flip that rises just after a data edge (the edge still in
       the synchroniser, data equal to captured) makes a line runt shorter
       than the driver's edge, so one comparator misses the edge and the
       output holds a wrong level until the flip drops.
     - serious
     - Interface rule: data_in changes only 3 ns to 7 ns after a clock_tx
       rising edge, so every flip change is at least 3 ns from a data edge.
       The logic also holds off a flip while a caught edge is pending.
     - Row ``pulses`` at data phases of 3 ns and 7 ns, and
       logic/tests/test_pulses.sv. Run in Icarus and at all four corners
       in the whole sign-off run of attempt 7 recorded in doc/cost.md, where
       every run finished.
   * - 10
     - No row shows that the output is forced high when refresh stops: every
       power-up row passes on refresh alone, so a dead force_high path goes
       unseen.
     - serious
     - A channel row that stops clock_tx with data_in at 0.
     - Rows ``clock_stop_high``, ``clock_stop_held`` and
       ``clock_stop_return`` (benches/clock_stop.sp). Run at all four
       corners.
   * - 11
     - The refresh interval counted the rising flip, but only a flip's fall
       repairs a comparator, so a missed edge could stay wrong for 420 ns.
     - moderate
     - The idle count is 8 clocks, not 12.
     - logic/tests/test_interval.sv checks every interval between
       correct-level edges on each line against 400 ns at every clock phase.
       Icarus run.

2. PRBS waveform at typical
===========================

The prbs deck that ``signoff run signoff/channel.toml`` wrote for typical was
run again by hand with the inner nodes saved (same netlist and options, so the
same solution: 0 errors, tpd 3.475 ns, pwd 0.161 ns, schematic), and read from
60 ns to 700 ns (doc/plots/prbs_typical.png, made by scripts/plot_waves.py).
Each node pulses about ±610 mV against its replica, far past the trip distance
of about 80 mV, and decays back to the replica within about 10 ns. Before the
PRBS, with data_in at 0, a refresh flip reaches each idle line every 160 ns
(line p rises at 82 ns and falls at 122 ns, line n at 162 ns and 202 ns, and so
on). The C-element holds its output while comparator p alone or comparator n
alone is flipped, and data_out stays high from reset release until the first
refresh flip on line p has fallen (data_out falls at 124 ns, 2.1 ns after it),
which is the watchdog's intended state after power-up. The quiet line's node
moved by 0.9 mV against its replica during the line p fall at 282 ns.

A refresh edge was read step by step for trapezoidal ringing (the line p fall
at 282 ns). The driver's last stage output alternates from one time step to the
next by up to ±30 mV for about 6 ns after the edge, and comparator p's output
by up to ±70 mV just after it switches low, until a clock breakpoint shortens
the step. Both are low-impedance nodes much faster than the 0.1 to 1 ns steps.
The top plate behind the driver's edge resistor, both receiving nodes and both
replicas show no step-to-step alternation, and the ringing is far from every
logic threshold, so it moves no figure. The same reading at 1 ns steps in a
static state of the fast_cold powerup deck showed ±12 mV on the driver output
(doc/failures.md, entry 12).

The same look was taken again under the chgtol of 1 fC on the kick deck at
typical (schematic, ``signoff sim signoff/channel.toml kick --corner
typical``), against the same deck under the default chgtol: the largest
step-to-step alternation after 280 ns, two successive changes of opposite
sign, fell from 6.4 to 3.3 mV on the driver outputs tx_p and tx_n and from
22 to 8.4 mV on node_p within 2 ns of a refresh edge, and stayed at 1.3 mV on
replica_p; kick went from 1.090 to 1.089 mV. The whole-channel prbs deck was
not read this way under the new setting.

The look was repeated for trtol of 14 with a longest step of 0.5 ns, a setting
tried for its cost and not kept (doc/failures.md, entry 19), on the
kick deck at typical with the extracted core (hand runs of the ``signoff sim``
deck, 23 December 2026), against the setting before it. The largest
alternation after 280 ns fell from 3.1 to 2.5 mV on tx_p and tx_n and from
1.5 to 0.6 mV on replica_p, and rose from 3.5 to 5.7 mV on node_p and from
3.4 to 10.4 mV on node_n, each within 2 ns of a refresh edge. Where both lines
had been still for 5 ns it was at most 1.9 mV on the lines and 0.6 mV on the
nodes. kick went from 0.923 to 0.919 mV.

3. Findings of the corner review
================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by (run)
   * - 12
     - Runs stop with "timestep too small", at -40 °C and at typical. In the
       stopping step the Newton iterates of a regenerating latch (an edge
       catcher, a flop or a comparator latch) run away to 1e5 to 1e9 V, where
       PSP103 gives NaN, and ngspice retries a rejected step from the last
       iterate for OSDI devices, so one NaN ends the run.
     - serious
     - Clock and reset ports driven by kit buffers on each side's logic rail,
       clocks that swing that rail, cshunt of 10 aF, trapezoidal and KLU for
       every deck, and chgtol of 1 fC, below a kit cell's internal-node
       charge, so that truncation-error control shortens the step while the
       logic switches. Sparse and a longest step of 0.25 ns only moved the
       stops.
     - doc/failures.md entries 12 and 13 (hand reruns listed there, read with
       a wrapper around the OSDI models' eval); the CI run of commit 434db78,
       in which every run of every channel bench finished and met its row
       (run).
   * - 13
     - CI takes longer than the 30 minutes aimed at.
     - moderate
     - The kick row on a front-end deck without logic, the block benches out
       of CI (``make blocks``), supply ramps of 50 ns in place of 200 ns, so
       each channel deck starts its pattern 160 ns sooner, trapezoidal and
       KLU. The chgtol of 1 fC that ends the time-step stops costs about 58%
       more a simulated microsecond.
     - doc/cost.md records each whole run's wall time (72.5 minutes for
       commit 434db78) and the cost of each deck, and that the machine's
       speed varied by up to 2 times between runs; ci_time stays in
       signoff/pending with its figure.
   * - 41
     - Documents implied mismatch behind every figure, and one
       clock-restart time for any stop point.
     - minor
     - Nominal devices stated, trip distances aside; restart time up to
       160 ns longer at other stop points.
     - README sections 3 and 6; datasheet sections 4 and 5.3.

4. Findings of the layout review
================================

The receiver core was drawn (layout/receiver_core.py) and the channel is now
simulated with Magic's capacitance extraction of it. Each finding below comes
from reading the extracted netlist (build/extracted/receiver_core.spice, from
``signoff extract signoff/receiver.toml receiver_core``) or from a run on it,
named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by (run)
   * - 14
     - The drawn wiring loads the fast nodes far more than the wire loads
       that the schematic carried: 12.4 and 13.2 fF on the preamp drains dm
       and dp against 2 fF, 15.6 and 15.1 fF on the C-element's inputs
       against 5 fF, and 24.5 fF on the buffer's inner node cb against 5 fF
       (sums of every extracted capacitor on the net). The receiver core's
       own delay rises from 2.20 to 2.93 ns at typical and from 2.95 to
       4.04 ns at slow_cold.
     - moderate
     - None needed: tpd keeps its margin on the extraction (figures in the
       last column). The dm and dp wiring is the first place to look if
       delay margin is needed later.
     - receiver_pattern, ``signoff sim signoff/receiver.toml`` at typical
       and slow_cold, schematic and extracted (run); prbs in the CI run of commit bb3d2a2:
       tpd 4.09 ns at typical and 5.89 ns at slow_hot, pwd 0.31 ns at
       slow_cold, fast_cold stopped (run, extracted).
   * - 15
     - Node and replica capacitance after extraction. Each capacitor of node
       and replica is drawn with its top plate (TopMetal1) on the node or
       replica, so that Metal5's larger capacitance to the substrate lands on
       vss or the barrier's middle node. The extracted wiring is 19.3 fF on
       each node against 17.1 fF on each replica, 2.2 fF more, from the node
       top plate's fringe to the middle node and the transmit plate and from
       its comparator input wiring. The barrier's series pair with its
       middle node's 6.6 fF comes to about 76.4 fF against the stand-in's
       75 fF, so the node carries about 3.6 fF more in all, 1.4% of its
       capacitance.
     - minor
     - Both lines are mirror images, so both carry the same difference, and
       the kick stays far inside its 10 mV.
     - kick and kick_crossing in the CI run of commit bb3d2a2: 0.92 and
       0.97 mV at typical, 1.03 and 1.07 mV at worst (run, extracted).
   * - 16
     - The trip rows must be judged on the drawn comparators, but the
       comparator bench drove schematic comparators of its own.
     - moderate
     - The comparator bench instantiates the receiver core and drives its
       node ports, and reads comparator p at its monitor port, since only
       ports reach a probe of the drawn core.
     - comparator, 30 mismatch samples at slow_hot and slow_cold, in the
       CI run of commit bb3d2a2: least trip distance less 3σ 68.7 mV
       (slow_cold, trip_n_rise) (run, extracted).
   * - 17
     - A drawn replica could be wired to its node, or a latch tail sized for
       the preamp's current in schematic and drawing alike, and no channel
       row would name it quickly.
     - moderate
     - signoff/receiver.toml runs a 32-bit PRBS through the core alone, with
       two planted faults: each replica tied to its node by a via
       (tests/faults/replica_tied_to_node.patch, caught by LVS) and the two
       comparator tails exchanged (tests/faults/latch_tail_for_preamp.patch,
       21 errors at every corner).
     - ``signoff run signoff/receiver.toml``, SIGNOFF PASS, both faults
       caught (run, extracted).
   * - 18
     - Process, passives and supply were only moved together.
     - moderate
     - ``make crossings`` runs each block's shortest bench at crossed
       corners and the prbs deck with the two sides' supplies crossed.
     - doc/crossings.md: every block worked and every crossed prbs run had
       zero errors (run, schematic before the layout; not rerun on the
       extraction).
   * - 19
     - With the extracted core, 17 channel runs stop again with "timestep
       too small" on a reset port buffer's internal node: every fast_cold
       channel deck at 0.282 µs, 7 of 16 powerup runs and one pulses run.
     - serious
     - The flops run event-driven in Icarus through d_cosim, and every
       cell in the data path stays at transistor level (finding 21 and
       section 5). The one stop left under the default chgtol, a comparator
       latch of the extracted core, ended with chgtol of 1 fC.
     - doc/failures.md entries 16, 18, 19 and 20; the whole sign-off run of
       attempt 7 (doc/cost.md), in which every channel run finished (run,
       extracted).
   * - 20
     - The whole CI run took 93.5 to 100.3 minutes with the extracted
       core, near its 120-minute limit.
     - serious
     - The logic event-driven in every channel deck but supply_current,
       with xtrtol of 7 (finding 25). Earlier, trtol of 14 with a longest
       step of 0.5 ns took about a third fewer time points for the same
       figures but stopped more runs, so it was not kept.
     - doc/cost.md, attempts 4 to 8 and sections 3 and 4: the whole of
       .ci/run on a clean clone of commit 5ac3c2f took 23.3 minutes (run,
       extracted).

5. Findings of the logic view review
====================================

The channel decks now run the sequential logic of both sides event-driven
(circuits/logic_events.spice): the synthesised gate netlists of tx_control and
rx_watchdog run in Icarus inside ngspice through one d_cosim instance, and
every cell that data passes through stays at transistor level. The change was
reviewed by reading, against the specification and the built design, and two
findings (21 and 22) were checked on small decks before it was built. The
findings and what covers each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by (run)
   * - 21
     - A second ivlng instance in one deck stops with "This VVP simulation
       has already run", so one d_cosim instance a side cannot run.
     - serious
     - One wrapper module (logic/channel_logic.sv) holds tx_control and
       rx_watchdog side by side, unconnected, transmit ports first, in one
       instance at the channel level. The transmitter and receiver netlists
       expose the crossing nets as ports.
     - Every channel deck but supply_current runs this view at every corner
       in the whole sign-off run of attempt 7 (doc/cost.md), every run
       finished (run, extracted). The Icarus tests run the wrapper with the
       transmitter's line cells as a third view beside the RTL and the gates
       (``make logic-test``, ``make logic-reset``, run).
   * - 22
     - Bridges read against node 0 see clock_tx high for about 940 ns while
       vss_tx is lifted by the 20 V/µs triangle, so no refresh leaves the
       transmitter and the watchdog forces data_out high.
     - serious
     - Every bridge reads and drives against its own side's ground (%vd).
     - triangle_static now also prints refresh_gap_ns, the longest time on
       either line without an edge during the triangle, against 400 ns
       (row ``triangle_refresh``), besides ``triangle_static`` and
       ``ground_ramp``. Attempt 7: 120.0 to 120.1 ns at every corner and
       both data levels, 0 wrong spans, 0 errors (run, extracted).
   * - 23
     - pattern_1010 read the supply_current deck at every corner, so it
       would have kept the transistor-level logic, and its stops, at every
       corner.
     - serious
     - pattern_1010 has its own deck (benches/pattern_1010.sp) with the
       event-driven view. supply_current keeps the whole logic as kit cells
       at typical alone, where its locked row is, because it counts the
       logic rails' current.
     - Rows ``pattern_1010`` (four corners) and ``supply_current``
       (typical) in attempt 7: 0 errors at every corner, and 1.49 mA with 0
       errors at typical (run, extracted).
   * - 24
     - Icarus resolves the races of the edge catchers (clocked by data and
       by the monitors) and of the abort latches ideally, so a recovery
       failure against a data edge 3 ns after clock_tx would pass every
       event-driven row.
     - moderate
     - logic_gates (the whole logic as kit cells, data edges 3 ns and 7 ns
       after clock_tx) runs in CI at slow_cold and fast_cold, and a line
       edge that does not follow data within 1 ns counts as a failure (row
       ``logic_gates``). The flow scripts (flow/) declare data as two
       related clocks in the 3 ns to 7 ns window of the interface rule, so
       the samplers' setup and the catchers' recovery and removal are timed
       on the transmit side. On the receive side the monitors are declared
       as clocks asynchronous to clock_rx, and each crossing (catcher to
       sampler, sampler to the catchers' clears) gets a 10 ns bound in
       place of a setup or recovery check against one phase.
     - Row ``logic_gates`` in attempt 7: 0 failures in all four runs, line
       delay 0.30 ns at slow_cold and 0.13 ns at fast_cold (run, kit
       cells). Rows ``flow_tx_*`` and ``flow_rx_*`` in the CI run of
       commit a74f5cb: worst setup slack 1.34 ns (tx, slow) and 9.08 ns
       (rx, slow, the reset bound), worst hold slack 0.16 ns (tx, fast) and
       0.19 ns (rx, fast), 0 violations (run, routed with the flow's
       extraction).
   * - 25
     - The cost of the new view was not measured: both clocks, the data and
       every bridge edge add breakpoints that the logic-free front end does
       not have.
     - moderate
     - The first 0.8 µs of the prbs deck were run in both views at typical
       and fast_cold, eight runs together, counting time points, before any
       row moved; xtrtol of 7 keeps the step control that XSPICE devices
       would cut.
     - doc/cost.md, section 4 (run, extracted), and the whole CI run's wall
       time there.

A refresh sequence and a forced-high sequence were read in the event-driven
view, in a hand run of the clock_stop deck at typical (extracted core, the
setting of channel.toml, 24 December 2026). With data_in at 0, select_p rose
0.19 ns after clock_tx crossed half its rail (at 400.26 ns), line_p followed
0.14 ns later, tx_p crossed half supply 0.95 ns after that and monitor_p 2.0 ns
after tx_p. Each flip lasted 40 ns, the flips alternated between the lines
every 80 ns, and each line was refreshed every 160 ns. clock_tx stopped at
452 ns, 8.7 ns after the last monitor edge. force_high rose 0.20 ns after the
clock_rx edge at 1067.56 ns, 624 ns after that monitor edge, and data_out
rose 1.2 ns after force_high. After clock_tx restarted at 1652 ns the first
refresh went out on line n at 1680 ns, its monitor_n fall at 1723.1 ns was
caught, force_high fell at the second clock_rx edge after it (1747.77 ns) and
data_out was low again 1.3 ns later. No logic output held an unknown level
after the supplies were up: in a hand run of the first 300 ns of the prbs deck
at typical, no output pin of the view sat between 0.2 V and 1.0 V for longer
than its 50 ps edge.

6. Both logic views at typical
==============================

``make views`` ran prbs, the four powerup runs, clock_stop and pulses at
typical in both logic views on 24 December 2026, each deck once with
logic_events.spice and once with logic_cells.spice, on the same extracted
receiver core and the setting of channel.toml. The figures are compared
below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Run and figure
     - Event-driven
     - Kit cells
   * - prbs, errors
     - 0
     - 0
   * - prbs, tpd (ns)
     - 4.077
     - 4.088
   * - prbs, pwd (ns)
     - 0.155
     - 0.168
   * - powerup, transmit side ramped, data 0, settle (µs)
     - 0.3641
     - 0.3642
   * - powerup, receive side ramped, data 0, settle (µs)
     - 0.3092
     - 0.3091
   * - powerup, transmit side ramped, data 1, settle (µs)
     - 0
     - stopped at 2.283 µs
   * - powerup, receive side ramped, data 1, settle (µs)
     - 0
     - stopped at 1.563 µs
   * - clock_stop, forced high after the stop (µs)
     - 0.6170
     - 0.6170
   * - clock_stop, back at 0 after the restart (µs)
     - 0.0971
     - 0.0971
   * - pulses, data phase 3 ns, errors, tpd (ns), pwd (ns)
     - 0, 4.540, 0.575
     - 0, 4.571, 0.605
   * - pulses, data phase 7 ns, errors, tpd (ns), pwd (ns)
     - 0, 4.017, 0.299
     - 0, 4.022, 0.294

Every figure agrees within the integration error, which the prbs deck shows
as 16 ps of tpd and 27 ps of pwd between chgtol of 1 fC and the default
10 fC in the event-driven view. The largest difference, 31 ps of tpd and
30 ps of pwd in pulses at a data phase of 3 ns, falls to 5 ps at a data
phase of 7 ns, so it sits on the edges that follow a flip change by 3 ns,
whose delay depends on how far the line's previous edge has decayed. The
select edges of the two views leave at different instants (a bridge and a
kit buffer in the event-driven view, a flop's clock-to-output delay in the
other), which would move those edges. This was not traced edge by edge. The two powerup
runs with data at 1 stopped in the kit-cell view with "timestep too small"
on the receive reset buffer's internal node, as in doc/failures.md, entry 16.
The event-driven view cost 1.0 to 1.4 min/µs and the kit-cell view 5.0 to
7.6 min/µs from the decks' own readings, with up to 14 runs on the 8 cores.

7. Findings of the model and flow review
========================================

The channel model, its bench and the two logic flows were read against
their own runs before their rows were written. Each finding below is a case
that failed as first built, with its fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - No.
     - Failing case
     - Fix
     - Covered by (run)
   * - 26
     - The model's comparator delay, counted from the transistors' node
       crossing the trip point, left the model 0.28 ns fast at typical
       (6.8%), because the model's linear plate ramp reaches the trip point
       earlier on the edge than the driver's resistor-set edge.
     - Each comparator delay is counted from the moment at which the
       model's own node reaches the trip point (doc/failures.md, entry 23).
     - Row ``model_tpd``: 0.72% to 1.88% over the four corners in the CI
       run of commit a74f5cb (model against extracted).
   * - 27
     - A 10 V ground triangle at high slew lasts a few ns and falls between
       data edges, so the model's slew limit could not be found.
     - The model's triangle lasts 400 ns each way at any slew (entry 24),
       and the search prints 0 where the model errs with no triangle
       (entry 25).
     - Row ``model_ground_slew`` (at least 20 V/µs): 330 V/µs at slow_cold
       to 850 V/µs at fast_cold (model). The logic bench checks that the
       model errs at twice its own limit and not at half of it.
   * - 28
     - With unequal rise and fall delays, the model's transport delays
       reordered a line glitch shorter than their difference and left the
       top plate at the glitch's level.
     - No stage's edge may overtake the edge before it (channel_model.sv).
     - logic_bench (run in Icarus).
   * - 29
     - A data pulse 0.5 ns after a refresh flip drops makes a 0.5 ns runt
       on that line in the model, which trips its comparator one way only,
       and the pulse is lost (3 wrong outputs). This is the case of
       finding 9.
     - The interface rule keeps every data edge 3 ns from the clock edges
       at which the flips move. The logic bench runs the placements
       outside the rule and prints their wrong outputs apart from its
       failures.
     - model/tests/test_pulses.sv: 0 failures in the 120 placements inside
       the rule, 12 wrong outputs in 4 of the 182 outside it (run in
       Icarus).
   * - 30
     - Declared as a clock from the start, data got its own clock tree of
       about 150 buffers (2.3 ns to the line multiplexers), and a second
       clock on one port stopped the tree builder (CTS-0114).
     - Both data clocks are created once the tree is built.
     - Rows ``flow_tx_*`` (run, routed).
   * - 31
     - The timer took the gates that form ``pending`` for clock gates and
       reported −6.7 ns of gating hold.
     - Clock-gate inference is turned off on the cells that feed the
       latch gates, and the block's SDC is read again before global
       routing and by each timing session.
     - Rows ``flow_tx_*`` (run, routed).
   * - 40
     - Defaults left from an earlier parameter run put the model 18% fast
       at typical (3.22 against 3.94 ns).
     - Every default is the model bench's typical figure (doc/failures.md,
       entry 42).
     - Row ``model_defaults_tpd``: 0.17% (CI run of commit 461dc4a,
       extracted).

8. Planted faults
=================

Each fault below is a patch that signoff applies to a copy of the project,
whose first lines say that it is a deliberate test bug. signoff reruns the
named row at every corner on the copy, and the fault is caught when that row
goes from pass to fail.

.. list-table::
   :header-rows: 1
   :widths: 26 38 36

   * - Patch
     - Slip
     - Caught by
   * - tests/faults/replica_tied_to_node.patch
     - Each replica is tied to its node by a via in the drawing.
     - LVS (signoff/receiver.toml).
   * - tests/faults/latch_tail_for_preamp.patch
     - The comparator's latch and preamp tails are exchanged in schematic
       and drawing alike, so LVS still matches.
     - Row ``pattern_errors`` (signoff/receiver.toml): 21 errors at every
       corner.
   * - tests/faults/missing_compensation.patch
     - The tap buffer's two Miller capacitors are left out, in schematic
       and drawing alike, so LVS still matches.
     - Row ``tap_phase_margin`` (signoff/channel.toml): 12.5° on a
       patched copy by hand, schematic, against at least 45°.
   * - tests/faults/driver_resistor_length.patch
     - The line driver's edge resistor is ten times too long (205 µm for
       20.5 µm). The model bench takes its parameters from the slower
       block, and the model's PRBS is received late and wrong.
     - Row ``model_delay`` (signoff/channel.toml). Caught in the CI run of
       commit a74f5cb: the model's tpd was 1290 ns at every corner (run,
       model from the extracted core and the patched schematic driver).
       Missed in the CI run of commit 3d9304c, where a comparison deck of
       the model bench stopped under the fault at two corners and took the
       model's own figures with it (doc/failures.md, entry 35); the
       comparison decks now leave out only their own figures.
   * - tests/faults/missing_compensation.patch (run)
     - As above.
     - Caught in the CI run of commit 3d9304c: tap_phase_margin 9.1° to
       14.2° on the patched copy at the four corners (schematic buffer),
       against at least 45°. missing_abort was caught in the same run
       (logic_bench, 120 failures).
   * - tests/faults/missing_abort.patch
     - The abort latches are removed, and each line select is its flip
       gated by pending alone.
     - Row ``logic_bench`` (signoff/channel.toml), through the RTL view
       of logic/tests/test_pulses.sv: caught in the CI run of commit
       a74f5cb with 120 failures (run, Icarus). The
       gate and wrapper views and the bench around the model pass the
       patched logic. Without the latches the hazard is a select glitch at
       the clock edge at which pending falls and the flip drops, which
       Icarus resolves to zero width in those views, and which the latch
       removes by construction.

9. Findings of the common-mode headroom review
==============================================

A ground triangle held 400 ns each way was run on the extracted core as it
stood before this review. The channel erred between 75 and 100 V/µs at
slow_cold, while the channel model put its limit at 330 V/µs. The plan was
then read again for a receive bias that holds a 500 V/µs ramp with four lanes
on one tap, by reading and hand calculation, and the fixes below were
simulated before the rows were written. Each finding gives the failing case,
its fix and what covers it. Every row of channel.toml named below was met at
every corner in the CI run of commit 9a7663d (extracted receiver core,
doc/cost.md, attempt 11), whose figures README.md section 3 gives. The rows of
quad.toml named below ran in a whole sign-off run of that configuration by
hand on the extracted four-lane core at commit 32cb984 (24 December 2026),
which README.md section 5
gives; quad.toml is not run by CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by (run)
   * - 32
     - The plan counted only a node's move against its replica under a
       ground ramp. Every barrier's common-mode current returns through the
       node and replica resistors to the divider tap (about 30 kΩ at
       slow_cold), so at 100 V/µs the tap went from 1.34 V to 1.83 V and
       down to 0.88 V, the NMOS input pairs starved, and 66 bits were lost
       (doc/failures.md, entry 30).
     - serious
     - A class-AB buffer holds the tap at 0.6 vdd and sinks and sources
       four lanes' current. Each replica gets a barrier of its own to the
       transmit ground, and node and replica resistors are halved to
       5 kΩ.
     - Row ``held_ramp`` (500 V/µs) and the tap rows of bench
       ``tap_bias``. The failing case was run once at slow_cold on the old
       core and recorded.
   * - 33
     - Four lanes' rows repeat one-lane cases of fixed length, about 59 µs
       over four corners, and would not fit the CI time as first planned.
     - serious
     - The four-lane channel's cost is measured on a prefix before any
       row moves to it. Its triangle and power-up cases become make
       targets.
     - The prefix of the four-lane PRBS deck was run on the schematic at
       typical and fast_cold beside the one-lane deck (doc/cost.md,
       section 7): 3.3 against 0.5 to 0.6 minutes of one thread per
       simulated µs, six times and not four. Each four-lane bench was
       then timed at typical on the extracted core (section 7.1): the
       rows of quad.toml need about 345 minutes of one thread, so
       quad.toml is not run by CI and stands in signoff/pending as such.
       The triangle, aggressor and power-up cases are make targets
       (``make quad-extra``), whose runs README.md section 5 lists.
   * - 34
     - Idle lanes share clock_tx and reset_tx_n, so they refresh on one
       clock edge. Four true lines then switch together, up to 1.08 pC at
       3.6 V, which no row excited (1010 aggressors cancel between true
       and complement lines).
     - serious
     - The bias block bench steps four true lines together at the corner's
       supply and holds the tap's answer and a quiet line's kick.
     - Rows ``tap_refresh_up``, ``tap_refresh_down``,
       ``kick_aligned_up`` and ``kick_aligned_down``, and on the
       four-lane channel rows ``idle_quad``, ``idle_quad_kick`` and
       ``idle_quad_tap`` of quad.toml (every lane static at 0 and at 1
       after one reset release): 0 wrong spans, kick at most 2.07 mV and
       the tap's move at most 98.2 mV at every corner.
   * - 35
     - A bracket of the transistors at multiples of the model's erring
       slew reaches triangle peaks of hundreds of volts, where the solver's
       relative tolerance on the transmit-side nodes exceeds the logic
       swing, so such a row could pass or fail on the solver.
     - serious
     - Model and transistors are compared at fixed slews, 20 and 500 V/µs,
       on continuous figures. The model's erring slew is printed as a
       figure of the model alone.
     - The model's comparison rows (section 7 of the datasheet).
   * - 36
     - A lane model that takes the tap's move from its own current moves it
       a quarter as far as four lanes do.
     - moderate
     - The tap is modelled once per shared bias, driven by the summed
       current of the lanes on it, from a curve of its move against current
       to twice the four-lane design current in both directions.
     - The model's tap figures against the transistors on the held ramp,
       and on the four-lane channel row ``model_quad_held_tap`` of
       quad.toml (the four-lane model's one tap against the four-lane
       transistors, at most 0.16 mV at every corner).
   * - 37
     - A level-shifted input does not reach the range at ss, 2.7 V and
       −40 °C, and a complementary input changes its trip distance across
       the range, while the trip rows are taken at the nominal tap alone.
     - moderate
     - The NMOS pairs are kept, and the range is moved up to them: the
       reference sits at 0.6 vdd, so the bottom of the range stays above
       the pairs' floor. Trip distance and delay are characterised at the
       bottom, middle and top of the range.
     - Rows ``trip_*_range`` (30 samples at both slow corners) and
       ``delay_*`` (every corner).
   * - 38
     - The buffer is a feedback amplifier loaded by the 2 pF tap capacitor
       and every lane's network. Its second pole sits near its unity-gain
       frequency unless it is compensated for that load.
     - serious
     - Miller capacitors of 0.3 pF from the tap to both output gates. The
       buffer takes its bias from the resistor-fed diode, so no part of it
       is self-biased and it needs no start-up circuit.
     - Row ``tap_phase_margin`` (four lanes' load) and the planted fault
       tests/faults/missing_compensation.patch.
   * - 39
     - With four lanes the triangle's peak reverses 600 µA into the tap at
       once, and before the buffer answers the tap dips 0.15 to 0.32 V. A
       node then sits up to 0.53 V below the tap's rest at slow_cold, past
       a range of tap ± 0.45 V that counted only the held move.
     - moderate
     - The input range is taken as tap ± 0.6 V (the node's own 0.3 V and
       the four-lane dip), and the comparators are characterised there.
       The dip is left for the four-lane work to shrink (a larger tap
       capacitor or a faster buffer).
     - Rows ``tap_input_below`` and ``tap_input_above`` (bench
       ``tap_bias``), ``trip_*_range`` and ``delay_*`` at ±0.6 V.
