* =============================================================================
* receiver.spice  Receive side: core, monitor, force_high shifter
* =============================================================================

.include receiver_core.spice
.include rx_monitor.spice
.include level_shifter.spice

* The watchdog is outside, in the channel's logic view, so monitor_p,
* monitor_n and force_high are ports.
.subckt receiver tx_p tx_n tx_ground monitor_p monitor_n force_high data_out vdd vdd_logic vss

* barrier, bias, comparators and C-element
Xcore      tx_p tx_n tx_ground node_p node_n replica_p replica_n tap compare_pb compare_n
+          force_high_hv data_out vdd vss                                receiver_core

* comparator outputs to the logic rail, force_high to the analog supply
Xmonitor   compare_pb compare_n monitor_p monitor_n vdd_logic vss        rx_monitor
Xshift_f   force_high force_high_hv force_high_b vdd_logic vdd vss       level_shifter

.ends receiver
