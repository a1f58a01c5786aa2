* =============================================================================
* lane_network.inc  One more lane's node network on a shared tap
* =============================================================================
* Needs barrier.spice, node_network.spice and comparator.spice, which
* receiver_core.spice includes.

.subckt lane_network tx_p tx_n tx_ground tap vbias vdd vss

* barrier, replicas on the transmit ground
Xbarrier  tx_p tx_n tx_ground node_p node_n replica_p replica_n barrier

* node and replica resistors and shunts, as in the core
Xnetwork  node_p node_n replica_p replica_n tap vss node_network

* comparators as the input load
* Their outputs carry one gate each, as in the core.
Xcomp_p   node_p replica_p out_p out_b_p vbias vdd vss comparator
Xcomp_n   node_n replica_n out_n out_b_n vbias vdd vss comparator
XCW1      out_p      vss  cparasitic c=10f
XCW2      out_b_p    vss  cparasitic c=10f
XCW3      out_n      vss  cparasitic c=10f
XCW4      out_b_n    vss  cparasitic c=10f

.ends lane_network
