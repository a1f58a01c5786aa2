=============================================================================
datasheet.rst  sumcoupler capacitive isolation channel, IHP SG13G2
=============================================================================

1. Description
==============

sumcoupler carries one bitstream at 100 Mb/s between two sides of a chip that
have separate supplies and grounds. Data is sent differentially on a true and
a complement line, each through two 150 fF cap_cmim capacitors in series, so
each line couples 75 fF across the barrier. Each receiving node is held by a
5 kΩ rhigh resistor at a tap and compared with a replica node by its own
hysteretic comparator. Each replica has the same resistor, the same shunt
capacitor and a barrier of its own returned to the transmit ground, so a
ground ramp moves node and replica alike. A class-AB buffer holds the tap at
0.6 vdd and takes the common-mode current of up to four lanes. A static
C-element recombines the two comparators. A ground transient between the
sides pushes both nodes the same way, the C-element inputs then disagree, and
the output holds.

Two blocks of logic give the output a defined state. On the transmit side a
refresh encoder re-sends the current level on each line in turn when data has
been idle for eight clocks. On the receive side a watchdog forces the output
high when no edge has reached either comparator for 32 clocks, during reset
and after power-up until the transmit side is heard.

The block diagram below shows the signal path and the two logic blocks.

::

   TX side (vdd_tx, vdd_logic_tx, vss_tx)          barrier     RX side (vdd_rx, vdd_logic_rx, vss_rx)

   data_in -> tx_schmitt -> tx_refresh -+-> level_shifter -> tx_driver -||-||-> node_p -> comparator -----------+
              (1.2 V)       (logic, mux)|                                          |  replica_p                 v
                                        +-> level_shifter -> tx_driver -||-||-> node_n -> comparator (out_b) -> celement -> data_out
                                                                                   |  replica_n shared_bias     ^ set
                                          comparator outputs -> rx_monitor -> rx_watchdog (logic) -> level_shifter

Every analog block is a SPICE subcircuit on the kit's sg13_hv devices, rhigh,
rppd and cap_cmim. The receiver core (barrier with its replica barriers, node
bias with the tap buffer, both comparators and the C-element with its
buffer) is drawn and extracted. The logic is
synthesised to the kit's sg13g2_stdcell library.

2. Pin description
==================

The channel's pins are listed below. Each analog supply may lie anywhere from
2.7 V to 3.6 V, independently of the other side, each logic rail is 1.2 V
±10%, and the junction temperature range is −40 °C to 125 °C.

.. list-table::
   :header-rows: 1
   :widths: 22 8 12 58

   * - Pin
     - Side
     - Direction
     - Description
   * - vdd_tx, vss_tx
     - TX
     - supply
     - analog supply and ground of the transmit side
   * - vdd_logic_tx
     - TX
     - supply
     - 1.2 V logic rail of the transmit side
   * - data_in
     - TX
     - input
     - bitstream, 1.2 V levels, Schmitt input
   * - clock_tx
     - TX
     - input
     - 50 MHz clock of the refresh encoder
   * - reset_tx_n
     - TX
     - input
     - reset of the refresh encoder, asserted low
   * - vdd_rx, vss_rx
     - RX
     - supply
     - analog supply and ground of the receive side
   * - vdd_logic_rx
     - RX
     - supply
     - 1.2 V logic rail of the receive side
   * - clock_rx
     - RX
     - input
     - 50 MHz clock of the watchdog, unrelated in phase to clock_tx
   * - reset_rx_n
     - RX
     - input
     - reset of the watchdog, asserted low
   * - data_out
     - RX
     - output
     - received bitstream, vdd_rx levels, rated into 2 pF

3. Interface rule
=================

data_in must change only between 3 ns and 7 ns after a rising edge of
clock_tx, or one 10 ns bit later. A modulator whose bitstream is synchronous
to the clock from which clock_tx is divided meets this rule. It keeps every
data edge at least 3 ns from the clock edges at which the refresh flips rise
and fall, so the encoder samples data in one stage without metastability.

Each reset must be held until that side's supplies are up and released
afterwards. While reset_rx_n is low, data_out is forced high. While
reset_tx_n is low, both lines follow data_in and no refresh is sent. A
refresh sequence starts on the first clock after reset_tx_n is released.

4. Electrical characteristics
=============================

The table below holds every row of the specification and of the project,
with its limit, for nominal devices without mismatch apart from the
trip-distance rows, over the four corners: typical (tt, 3.3 V, 25 °C), slow_hot
(ss, 2.7 V, 125 °C), slow_cold (ss, 2.7 V, −40 °C) and fast_cold (ff,
3.6 V, −40 °C), with the kit's worst-case resistor, capacitor and HBT models
at the slow corners, its best-case ones at fast_cold, and the logic rails at
1.2 V, 1.08 V and 1.32 V. Every channel deck simulates the whole channel at
transistor level with the receiver core as extracted by Magic (capacitance
only) and the rest as schematic with estimated wire loads. The sequential
logic runs event-driven in Icarus inside ngspice, while every cell that data
passes through stays at transistor level. Rows marked "model" are figures of
the channel model (section 6), and the flow rows come from the OpenROAD flow
of each logic block (section 8). A `signoff sim` of the supply-current
deck at typical on the extracted core, after the CI run of commit 3d9304c,
gave 1.80 mA on all rails, as the row does here, and 1.66 mA of it on
vdd_rx. The receive bias (divider, tail bias and tap buffer) takes
388 µA of that at typical on the schematic, against 81 µA for the divider and
tail bias of the one-lane bias that it replaced, and it is shared by up to
four lanes.

The receive bias is sized for four lanes and a ground triangle held 400 ns
each way at 500 V/µs (200 V peak). Its rows are held_ramp (the whole
channel through that triangle), the tap rows of tap_bias (the extracted core
with three more lanes' networks on its tap, driven with four lanes'
common-mode current of the ramp and with four true lines stepping together),
tap_phase_margin (the buffer with its loop broken at the feedback gate and
four lanes' load), and the trip and delay rows at the bottom, middle and top
of the comparators' input range (tap − 0.6 V to tap + 0.6 V).

.. include:: datasheet_tables.rst
   :start-after: .. electrical-start
   :end-before: .. electrical-end

5. Timing
=========

5.1 Propagation
---------------

The propagation delay tpd runs from data_in crossing 0.6 V to data_out
crossing half of vdd_rx, and the pulse-width distortion pwd is the largest
change of delay between the two edges of a pulse, both over the 127-bit PRBS
at 100 Mb/s. A data edge passes the Schmitt input, the line multiplexer, the
level shifter and the driver, whose rppd resistor sets the top plate's edge.
The node pulse crosses the comparator's trip point early on that edge, the
comparator regenerates, and the C-element follows once both comparators
agree. The slower of the two comparators sets each output edge.

5.2 Refresh
-----------

The refresh encoder restarts its idle count on every caught data edge. After
eight idle clocks it raises flip_p for two clocks, waits two, raises flip_n
for two clocks and waits two, and repeats this sequence every eight clocks
while data stays idle. While a flip is raised its line carries the
complement of the data, so the flipped comparator moves away and back while
the other holds, and the C-element output does not move. Each comparator is
thus driven back to its correct state every 160 ns, and the first flip
rises nine clocks after the clock that samples the last data edge, about
175 ns after that edge. The diagram below shows one sequence
after data falls, with one character for each 5 ns.

::

   clock_tx    _|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|
   data_in     ~~~|_________________________________________________________________________
   count        15  14  13  12  11  10   9   8   7   6   5   4   3   2   1   0   7   6   5
   flip_p      ____________________________________|~~~~~~~|_______________________________|~~~
   flip_n      ____________________________________________________|~~~~~~~|_______________
   line_p      ~~~|________________________________|~~~~~~~|_______________________________|~~~
   line_n      ___|~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~|_______|~~~~~~~~~~~~~~~
   data_out    ~~~~~~|______________________________________________________________________

A data edge while a flip is raised sets that line's abort latch at once, so
the flipped line returns to data, which then equals the new level, and the
edge goes out on both lines. The abort clears when the flip drops. The line
multiplexer is the kit's mux2, which cannot glitch when its select moves
with both inputs equal.

5.3 Watchdog
------------

The watchdog catches every rising node on either line (a rising edge of
comparator p's output or a falling edge of comparator n's), and restarts a
five-bit count on each. After 32 clocks (640 ns) without one, it raises
force_high, which sets the C-element through a level shifter, and data_out
goes high. force_high is also raised during reset and drops at the first
caught edge. With the transmit side running, the refresh brings a rising
node every 80 ns, so the watchdog acts only when the transmit side is
unpowered, held in reset or without clock_tx.

::

   clock_tx    ~~|_____________________________________________ stopped ______________|~|_|~
   data_in     ________________________________________________________________________________
   lines       refresh edges ... | (none)                                              | refresh
   force_high  ___________________________________________|~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~|___
   data_out    ___________________________________________|~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~|__
                                 |<---- 32 clocks of clock_rx ---->|                 |<-->|
                                 last caught edge                  forced high        first
                                                                                      caught edge

After a supply ramp or a lost edge, data_out is therefore either correct or
high, and it is correct again within one refresh sequence of the transmit
side being heard. The powerup and clock_stop rows of section 4 give the
measured times. The time from clock_tx restarting to data_out at 0 holds for
the clock_stop run's stop point (clock_tx stopped at 452 ns, with data_in
at 0, and restarted at 1.652 µs). The output returns at the end of the
first refresh flip after the restart, so the time depends on where the
refresh count stopped, and can be up to one refresh sequence (160 ns)
longer.

5.4 Receive sampler
-------------------

Each catcher of the watchdog is clocked by a comparator output, which is
asynchronous to clock_rx, so the flop that samples it (sample) can go
metastable. It has one clock period less its own clock-to-output delay and
the next flop's setup time to resolve, which is the setup slack of the
paths from it at the flow's slow corner. In the flow_rx run of the CI run of
commit a74f5cb, every path into the count and force_high flops had at least
18.76 ns of setup slack at slow (1.08 V, 125 °C, 5% derate), so the sampler
has over 18.7 ns to resolve, against a kit flop's regeneration time
constant of tens of ps. On the transmit side the interface rule keeps data
edges 3 ns from the sampling clock edge, so the data sampler never goes
metastable.

6. Channel model
================

6.1 Equations
-------------

model/channel_model.sv is a timed, real-number SystemVerilog model of the
channel for the integrating chip's simulations. It instantiates the
project's tx_refresh and rx_watchdog, so that refresh and the watchdog are
the RTL's own. The analog path is one lane (channel_lane) on one bias tap
(channel_tap), and the tap takes the summed current of every lane on it, so
that several lanes on one tap move it as far as their currents together do.
The model obeys these equations.

- Each top plate follows its line TX_DELAY_RISE_NS or TX_DELAY_FALL_NS after
  data_in, as a linear ramp from rail to rail of vdd_tx whose 10% to 90%
  time is TX_EDGE_NS.
- Every node and replica, against vss_rx, obeys
  dv/dt = −(v − v_tap)/TAU_NS + DIVIDER · dv_plate/dt
  + GROUND_DIVIDER · dv_ground/dt, where a replica has no plate of its own.
  DIVIDER is C_s/(C_s + C_node) fitted to the node pulse, TAU_NS is
  R·(C_s + C_node), and GROUND_DIVIDER is fitted to the steady shift under a
  ground ramp. A steady slew S therefore holds node and replica alike
  GROUND_DIVIDER · TAU_NS · S (R·C_s·S) from the tap, and their difference
  carries only the data.
- The lane returns (v_node_p + v_node_n + v_replica_p + v_replica_n
  − 4 v_tap)/LINE_R_KOHM to the tap. The tap sits at TAP_SHARE · vdd_rx and
  moves by a curve of the summed current (TAP_MOVE_0_MV to TAP_MOVE_8_MV at
  −1.2 mA to +1.2 mA in steps of TAP_CURRENT_STEP_MA), plus the buffer's
  late answer to a change of current, which peaks TAP_SPIKE_OHM times the
  step after TAP_SPIKE_NS.
- Each comparator's output rises once its node passes TRIP_RISE_MV above
  its replica and falls once it passes TRIP_FALL_MV below, and holds between
  them. It follows COMPARE_RISE_NS or COMPARE_FALL_NS after the model's
  node reaches the trip point, plus a delay read from a table of the input
  common mode (the replica against the tap's rest, COMPARE_EXTRA_0_NS to
  COMPARE_EXTRA_10_NS from −0.9 V to +0.6 V). Outside COMPARE_FLOOR_V to
  COMPARE_CEILING_V a comparator does not decide. Integration and
  decisions share one loop, and the tap steps half a step after the lanes,
  so no order within a step is left to the simulator.
- The C-element follows the comparators where they agree (comparator p high
  and comparator n low gives 1) and holds where they disagree, and its
  buffer adds CELEMENT_RISE_NS or CELEMENT_FALL_NS. force_high from the
  watchdog sets it after SET_DELAY_NS.
- vdd_tx scales the line swing, and with it the node pulse. Below
  VDD_RX_MIN on vdd_rx the comparators and the output are unknown. The logic
  rails are taken to be up, and each side's reset defines its logic.

Because rise and fall delays are separate parameters at every stage, the
model gives pulse-width distortion as well as delay. Under a ground slew
the output holds while the comparators' common mode stays within the span
in which they decide, so the model's erring slew is set by that span, the
shift R·C_s·S and the tap's move.

6.2 Parameters
--------------

The bench model (benches/model.py) takes the parameters from block runs at
each corner, through the same corner models and netlists as every other
bench: the transmitter with its line cells driving the extracted receiver
core for the delays, edges, node pulse and decay, and the comparator and
C-element delays; the extracted core with slow ramps on its nodes for the
trip points; the level shifter and C-element with 2 pF for the set delay; a
DC sweep of current into the core's tap port for the tap curve and a step
for its spike; the model's own node pulses at eleven common-mode levels for
the delay table and the span in which the comparators decide; a 2 µs ramp of
the receive supply for VDD_RX_MIN; and a ground ramp for GROUND_DIVIDER.
Each comparator delay is counted from the moment at which the model's own
node reaches the trip point, so that the model repeats the block run's
isolated edges. The bench then runs the model in Icarus on the 127-bit PRBS
and with ground triangles of rising slew, and runs the first 40 bits of the
PRBS through the whole channel at transistor level. The model's largest
delay over those 40 bits, against the transistors', is the model_tpd row
(at most 15%). At the typical corner the bench also runs the model on its
own defaults, with no parameter set, on the 127-bit PRBS, and its largest
delay there against the transistors' over the 40 bits is the
model_defaults_tpd row (at most 15%).

The model is also held against the whole channel at transistor level on a
short deck (benches/model_held.sp, an edge every 40 ns) with triangles held
400 ns each way at 20 and 500 V/µs, which model/model_held.sv repeats. The
figures compared, and their tolerances, are given below. Each is the largest
error over both slopes and both slews.

.. list-table::
   :header-rows: 1
   :widths: 42 14 44

   * - Figure
     - Tolerance
     - Basis
   * - tap's move at the end of each slope
     - 0.5 mV
     - one lane's current falls between two points of the tap curve's
       0.3 mA grid, where the curve bends
   * - node pair's and replica pair's common mode at the end of each slope
     - 5 mV each
     - ngspice's relative tolerance on a node near 2.3 V (about 2.3 mV), the
       tap's tolerance, and GROUND_DIVIDER read at one slew
   * - worst delay from data_in to a comparator during each triangle
     - 0.3 ns
     - the model's first-order node pulse, read from the solver's time
       points, about 10% of the 1.7 to 3.5 ns delays

The model's erring slew (erring_slew_v_per_us) is a figure of the model
alone, found by bisection on the model's own PRBS with the triangle held
400 ns each way. It is not compared with the transistors by multiples,
because triangles at such slews reach peaks of hundreds of volts, where the
solver's relative tolerance on the transmit side exceeds the logic swing.

.. include:: datasheet_tables.rst
   :start-after: .. model-start
   :end-before: .. model-end

The defaults of channel_model.sv are the typical corner's, as the bench
prints them, and so are those of channel_model_quad.sv, channel_lane and
channel_tap. The tap curve (TAP_MOVE_0_MV to TAP_MOVE_8_MV) and the delay
table (COMPARE_EXTRA_0_NS to COMPARE_EXTRA_10_NS) are not tabled above; the
defaults give typical's, and section 9 plots every corner's. TRIP_RISE_MV
and TRIP_FALL_MV are nominal trip distances without mismatch.

6.3 Use
-------

The model is compiled with the RTL and the kit's cell Verilog, for example:

::

   iverilog -g2012 -s top -o top.vvp top.sv model/channel_model.sv \
       logic/tx_control.sv logic/tx_refresh.sv logic/rx_watchdog.sv \
       $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
       $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v

A corner is chosen by overriding the parameters of table 6.2 at the
instance (benches/model.py writes them as defparam lines). vdd_tx, vdd_rx and ground_shift are real inputs (volts), which a
testbench ramps to model power-up and ground transients. The model steps
its nodes every STEP_NS (10 ps), so a long simulation costs about one
evaluation of two exponentials per step. model/model_prbs.sv, the bench's
PRBS testbench, shows the supplies, resets and clocks that the channel
decks use.

7. Comparator noise
===================

ngspice has no periodic noise analysis and its devices are silent in
transient, so the comparator's noise is an estimate from .noise of the
preamp in its linear region, with the node at the replica level and the
latch holding a state. The output noise from 1 kHz to 10 GHz is referred to
the input through the preamp gain at 1 MHz, with the node network's
resistors as sources. With the tap at 0.6 vdd the bench's operating point
settles on the balanced latch at three corners, because ngspice ignores its
.nodeset lines, so the estimate was not rerun for this design and the table
below holds no figure (doc/failures.md, entry 36). The trip distances less
3σ (section 4) are 67 mV or more, against 0.31 to 0.54 mV of input noise
in the schematic noise run of the earlier bias (tap at 0.5 vdd, 24 December
2026).

.. include:: datasheet_tables.rst
   :start-after: .. noise-start
   :end-before: .. noise-end

8. Logic
========

The logic's Icarus tests run on its RTL, on its synthesised gates, on the
channel decks' event-driven view, and around the channel model (logic_bench).
The reset test fails on any unknown output after reset. Both blocks go
through the kit's stock OpenROAD flow with a 50 MHz clock, slow and fast
corners and a 5% derate, with data and the comparator monitors declared as
clocks so that the edge catchers and abort latches are timed. The flow rows
of section 4 give the worst setup and hold slack and the violation count.

9. Typical performance
======================

The plots below are drawn by scripts/plot_datasheet.py (``make
datasheet-plots``) from the CI run of commit 3d9304c, whose run folder each
plot names at its foot. The first four come from the whole channel at
transistor level with the receiver core extracted and the rest as schematic,
the trip distances from the comparator bench on the extracted core, and the
bias curves from the model bench's block runs of the extracted core.

.. figure:: plots/datasheet_prbs_typical.png

   127-bit PRBS at 100 Mb/s, typical corner.

.. figure:: plots/datasheet_tpd_pwd.png

   Propagation delay and pulse-width distortion over the corners.

.. figure:: plots/datasheet_powerup.png

   Power-up with the receive side ramped, typical corner.

.. figure:: plots/datasheet_ground_triangle.png

   The PRBS through a 10 V ground triangle at 20 V/µs, typical corner.

.. figure:: plots/datasheet_trip_distances.png

   Trip distances of both comparators, 30 mismatch samples at the slow
   corners.

.. figure:: plots/datasheet_bias.png

   The tap's move against the current into it, and the comparators' added
   delay across the input range, as the model bench reads them from block
   runs of the extracted core at each corner.

10. Layout
==========

The receiver core measures 112.5 µm by 169.9 µm. The passive array runs
across the top, with the 2 pF tap capacitor at the centre and each line's
barrier pair, replica barrier pair and node and replica capacitors beside
it. The line resistors and the divider lie below it, then the tap buffer,
and the two comparators sit at the bottom, mirrored about the centre line,
with the C-element between them. Each comparator's input pair, latch pair
and load resistors are common-centroid rows, and so are the tap buffer's
input pair and mirror. The transmit plates (tx_p, tx_n) and the replica
barriers' transmit plates (tx_ground) are labelled on TopMetal1 at the top
edge. The core passes the kit's DRC deck and LVS
against circuits/receiver_core.spice (signoff/receiver.toml).

.. figure:: plots/receiver_core_layout.png

   Receiver core layout.

11. Four lanes on a shared bias
===============================

The four-lane channel (circuits/channel_quad.spice) carries four bitstreams
on one receive bias: four lane slices, each the one-lane channel's barrier,
node network, comparators and C-element, around one shared bias (divider,
tap buffer, 2 pF tap capacitor and tail bias), with a transmitter, refresh
encoder and watchdog for each lane. Its pins are those of section 2, with
data_in0 to data_in3 and data_out0 to data_out3 in place of data_in and
data_out; supplies, clocks and resets are shared. The lanes' refresh
encoders share clock_tx and reset_tx_n, so idle lanes refresh together, and
four true lines then switch on one clock edge.

The characteristics below come from one sign-off run of signoff/quad.toml
at commit 32cb984 (24 December 2026, by hand, 46 minutes on 8 threads), on
Magic's capacitance extraction of the drawn four-lane core with the rest of
the channel as schematic and the logic event-driven. Each figure is the worst
lane's. The rows are the project's own, held to the one-lane limits; they
are not run by CI (README.md, section 5, gives why).

.. list-table:: Four-lane characteristics
   :header-rows: 1
   :widths: 44 14 14 28

   * - Parameter
     - Limit
     - Typical
     - Worst of four corners
   * - PRBS bit errors, four lanes on four phases, 127 bits at 100 Mb/s
     - 0
     - 0
     - 0
   * - Propagation delay, worst lane
     - ≤ 8 ns
     - 4.01 ns
     - 5.84 ns (slow_hot)
   * - Pulse-width distortion, worst lane
     - ≤ 1 ns
     - 0.12 ns
     - 0.19 ns (slow_cold)
   * - Bit errors through a ground triangle held 400 ns each way at
       500 V/µs, four lanes on PRBS
     - 0
     - 0
     - 0
   * - Wrong output spans through that triangle, every lane static at 1
     - 0
     - 0
     - 0
   * - Wrong output spans, every lane static at 0 and at 1, refresh aligned
     - 0
     - 0
     - 0
   * - Quiet line's kick while the other line of four lanes flips together
     - ≤ 10 mV
     - 2.06 mV
     - 2.07 mV (slow_hot)
   * - Tap's largest move under aligned refresh
     - ≤ 150 mV
     - 71.4 mV
     - 98.2 mV (slow_hot)
   * - Tap buffer's phase margin on the four-lane load
     - ≥ 45°
     - 53.0°
     - 52.0° (fast_cold)
   * - Current per lane, all rails, 1010 at 100 Mb/s on every lane
     - ≤ 3 mA
     - 1.51 mA
     - typical only
   * - Four-lane model's delay against the transistors, worst lane
     - ≤ 15%
     - 1.47%
     - 1.47% (typical)
   * - Four-lane model's shared tap move against the transistors'
     - ≤ 0.5 mV
     - 0.05 mV
     - 0.16 mV (slow_cold)
   * - Four-lane model's node and replica common mode against the
       transistors'
     - ≤ 5 mV
     - 0.43 mV
     - 0.45 mV (slow_cold)
   * - Four-lane model's worst comparator delay during a triangle against
       the transistors'
     - ≤ 0.3 ns
     - 0.13 ns
     - 0.34 ns (slow_cold), not met

The current per lane is a quarter of the four-lane deck's analog supplies
plus the logic rails of the one-lane deck with its logic as kit cells. The
four-lane model takes its parameters from the one-lane core's block runs at
each corner and drives one shared tap with the four lanes' summed current;
its comparator delay on the 500 V/µs triangle at slow_cold falls 0.34 ns
short of the transistors' and stands open.

The four-lane core measures 516.0 µm by 169.9 µm: lanes 0 and 1 are the
one-lane slice and lanes 2 and 3 its mirror image, with the shared bias at
the centre and a grounded shield between neighbouring lanes' transmit plates.
It passes the kit's DRC deck and LVS against circuits/receiver_core_quad.spice
(signoff/receiver_quad.toml).

.. figure:: plots/datasheet_quad_held.png

   The four lanes through the held 500 V/µs triangle at typical, and the
   shared tap's move at every corner.

.. figure:: plots/datasheet_quad_delays.png

   Each lane's propagation delay on the PRBS and through the held triangle.

.. figure:: plots/receiver_core_quad_layout.png

   Four-lane receiver core layout.
