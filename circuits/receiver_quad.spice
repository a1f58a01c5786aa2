* =============================================================================
* receiver_quad.spice  Four-lane receive side: core, monitors, force_high shifters
* =============================================================================

.include receiver_core_quad.spice
.include rx_monitor.spice
.include level_shifter.spice

* Each lane's watchdog is outside, in the four-lane logic view, so every
* lane's monitor_p, monitor_n and force_high are ports.
.subckt receiver_quad tx_p0 tx_n0 tx_p1 tx_n1 tx_p2 tx_n2 tx_p3 tx_n3 tx_ground
+ monitor_p0 monitor_n0 monitor_p1 monitor_n1 monitor_p2 monitor_n2 monitor_p3 monitor_n3 force_high0
+ force_high1 force_high2 force_high3 data_out0 data_out1 data_out2 data_out3 vdd vdd_logic
+ vss

* barrier, shared bias, comparators and C-elements
Xcore      tx_p0 tx_n0 tx_p1 tx_n1 tx_p2 tx_n2 tx_p3 tx_n3 tx_ground
+          node_p0 node_n0 replica_p0 replica_n0 node_p1 node_n1 replica_p1 replica_n1 node_p2
+          node_n2 replica_p2 replica_n2 node_p3 node_n3 replica_p3 replica_n3 tap compare_pb0
+          compare_n0 compare_pb1 compare_n1 compare_pb2 compare_n2 compare_pb3 compare_n3 force_high_hv0 force_high_hv1
+          force_high_hv2 force_high_hv3 data_out0 data_out1 data_out2 data_out3 vdd vss
+          receiver_core_quad

* each lane's comparator outputs to the logic rail, force_high to the analog supply
Xmonitor0  compare_pb0 compare_n0 monitor_p0 monitor_n0 vdd_logic vss      rx_monitor
Xmonitor1  compare_pb1 compare_n1 monitor_p1 monitor_n1 vdd_logic vss      rx_monitor
Xmonitor2  compare_pb2 compare_n2 monitor_p2 monitor_n2 vdd_logic vss      rx_monitor
Xmonitor3  compare_pb3 compare_n3 monitor_p3 monitor_n3 vdd_logic vss      rx_monitor
Xshift_f0  force_high0 force_high_hv0 force_high_b0 vdd_logic vdd vss   level_shifter
Xshift_f1  force_high1 force_high_hv1 force_high_b1 vdd_logic vdd vss   level_shifter
Xshift_f2  force_high2 force_high_hv2 force_high_b2 vdd_logic vdd vss   level_shifter
Xshift_f3  force_high3 force_high_hv3 force_high_b3 vdd_logic vdd vss   level_shifter

.ends receiver_quad
