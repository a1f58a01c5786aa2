* =============================================================================
* receiver.spice  Receive side: bias, comparators, C-element, watchdog
* =============================================================================

.include rx_bias.spice
.include comparator.spice
.include celement.spice
.include rx_monitor.spice
.include level_shifter.spice

* synthesised by make logic, not committed
.include ../build/logic/rx_watchdog.spice

.subckt receiver rx_p rx_n clock reset_n data_out vdd vdd_logic vss

* node bias and replicas
Xbias      rx_p rx_n replica_p replica_n tap vbias vdd vss   rx_bias

* one comparator per line, each against its own replica
Xcomp_p    rx_p replica_p compare_p compare_pb vbias vdd vss comparator
Xcomp_n    rx_n replica_n compare_n compare_nb vbias vdd vss comparator

* recombination
* The C-element takes comparator n's complementary output, not an added inverter,
* so both signal paths pass through the same gates.
Xcelement  compare_p compare_nb force_high_hv data_out vdd vss celement

* watchdog on the logic rail
* The monitor takes each comparator's other output, so every comparator output
* carries one gate load and both lines stay matched.
Xmonitor   compare_pb compare_n monitor_p monitor_n vdd_logic vss        rx_monitor
Xwatchdog  clock reset_n monitor_p monitor_n force_high vdd_logic vss    rx_watchdog
Xshift_f   force_high force_high_hv force_high_b vdd_logic vdd vss       level_shifter

* wire loads
XCW1       compare_p  vss cparasitic c=5f
XCW2       compare_nb vss cparasitic c=5f
XCW3       compare_pb vss cparasitic c=5f
XCW4       compare_n  vss cparasitic c=5f
XCW5       rx_p       vss cparasitic c=10f
XCW6       rx_n       vss cparasitic c=10f
XCW7       replica_p  vss cparasitic c=10f
XCW8       replica_n  vss cparasitic c=10f
XCW9       clock      vss cparasitic c=5f
XCW10      reset_n    vss cparasitic c=5f
XCW11      data_out   vss cparasitic c=5f

.ends receiver
