* =============================================================================
* receiver.spice  Receive side: core, monitor, watchdog
* =============================================================================

.include receiver_core.spice
.include rx_monitor.spice
.include level_shifter.spice

* synthesised by make logic, not committed
.include ../build/logic/rx_watchdog.spice

.subckt receiver tx_p tx_n clock reset_n data_out vdd vdd_logic vss

* barrier, bias, comparators and C-element
Xcore      tx_p tx_n node_p node_n replica_p replica_n compare_pb compare_n
+          force_high_hv data_out vdd vss                                receiver_core

* watchdog on the logic rail
Xmonitor   compare_pb compare_n monitor_p monitor_n vdd_logic vss        rx_monitor
Xwatchdog  clock reset_n monitor_p monitor_n force_high vdd_logic vss    rx_watchdog
Xshift_f   force_high force_high_hv force_high_b vdd_logic vdd vss       level_shifter

* wire loads
XCW1       clock      vss cparasitic c=5f
XCW2       reset_n    vss cparasitic c=5f

.ends receiver
