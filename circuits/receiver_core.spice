* =============================================================================
* receiver_core.spice  One lane on its own shared bias
* =============================================================================

.include receiver_lane.spice
.include shared_bias.spice

* The receiving nodes and replicas are ports, so that a bench can drive the
* comparators directly with ramps that the barrier would block. The tap is a
* port so that a bench can read it. tx_ground is the transmit side's ground,
* the far plate of both replica barriers.
.subckt receiver_core tx_p tx_n tx_ground node_p node_n replica_p replica_n tap
+ monitor_in_p monitor_in_n set data_out vdd vss

Xlane      tx_p tx_n tx_ground node_p node_n replica_p replica_n tap vbias
+          monitor_in_p monitor_in_n set data_out vdd vss            receiver_lane
Xbias      tap vbias vdd vss                                         shared_bias

.ends receiver_core
