* =============================================================================
* receiver_lane.spice  One lane of a receiver core, on a shared tap and bias
* =============================================================================

.include barrier.spice
.include node_network.spice
.include comparator.spice
.include celement.spice

* Everything that one lane repeats: the barrier with its replica barriers, the
* node network, both comparators and the C-element. The tap and vbias come
* from the core's one shared_bias.
.subckt receiver_lane tx_p tx_n tx_ground node_p node_n replica_p replica_n tap vbias
+ monitor_in_p monitor_in_n set data_out vdd vss

* barrier and node network
Xbarrier   tx_p tx_n tx_ground node_p node_n replica_p replica_n     barrier
Xnetwork   node_p node_n replica_p replica_n tap vss                 node_network

* one comparator per line, each against its own replica
Xcomp_p    node_p replica_p compare_p monitor_in_p vbias vdd vss     comparator
Xcomp_n    node_n replica_n monitor_in_n compare_nb vbias vdd vss    comparator

* recombination
* The C-element takes comparator n's complementary output, not an added inverter,
* so both signal paths pass through the same gates. Each comparator's other
* output goes to the monitor, so every comparator output carries one gate load.
Xcelement  compare_p compare_nb set data_out vdd vss                 celement

.ends receiver_lane
