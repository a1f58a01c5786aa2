* =============================================================================
* receiver_core_quad.spice  Four lanes on one shared bias
* =============================================================================

.include receiver_lane.spice
.include shared_bias.spice

* Lanes 0 to 3 are the one-lane core's lane four times, around one
* shared_bias: one divider, one tap buffer and one tail bias. Every node and
* replica is a port, so that a bench can read each lane's kick against its
* replica, and so is the tap. tx_ground is the transmit side's ground, the far
* plate of every replica barrier.
.subckt receiver_core_quad tx_p0 tx_n0 tx_p1 tx_n1 tx_p2 tx_n2 tx_p3 tx_n3 tx_ground
+ node_p0 node_n0 replica_p0 replica_n0 node_p1 node_n1 replica_p1 replica_n1 node_p2
+ node_n2 replica_p2 replica_n2 node_p3 node_n3 replica_p3 replica_n3 tap monitor_in_p0
+ monitor_in_n0 monitor_in_p1 monitor_in_n1 monitor_in_p2 monitor_in_n2 monitor_in_p3 monitor_in_n3 set0 set1
+ set2 set3 data_out0 data_out1 data_out2 data_out3 vdd vss

Xlane0     tx_p0 tx_n0 tx_ground node_p0 node_n0 replica_p0 replica_n0 tap vbias
+          monitor_in_p0 monitor_in_n0 set0 data_out0 vdd vss          receiver_lane
Xlane1     tx_p1 tx_n1 tx_ground node_p1 node_n1 replica_p1 replica_n1 tap vbias
+          monitor_in_p1 monitor_in_n1 set1 data_out1 vdd vss          receiver_lane
Xlane2     tx_p2 tx_n2 tx_ground node_p2 node_n2 replica_p2 replica_n2 tap vbias
+          monitor_in_p2 monitor_in_n2 set2 data_out2 vdd vss          receiver_lane
Xlane3     tx_p3 tx_n3 tx_ground node_p3 node_n3 replica_p3 replica_n3 tap vbias
+          monitor_in_p3 monitor_in_n3 set3 data_out3 vdd vss          receiver_lane
Xbias      tap vbias vdd vss                                         shared_bias

.ends receiver_core_quad
