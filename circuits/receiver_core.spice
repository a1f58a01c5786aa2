* =============================================================================
* receiver_core.spice  Barrier, node bias, comparators and C-element
* =============================================================================

.include barrier.spice
.include rx_bias.spice
.include comparator.spice
.include celement.spice

* The receiving nodes and replicas are ports, so that a bench can drive the
* comparators directly with ramps that the barrier would block. The tap is a
* port so that a bench can read it. tx_ground is the transmit side's ground,
* the far plate of both replica barriers.
.subckt receiver_core tx_p tx_n tx_ground node_p node_n replica_p replica_n tap
+ monitor_in_p monitor_in_n set data_out vdd vss

* barrier and node bias
Xbarrier   tx_p tx_n tx_ground node_p node_n replica_p replica_n     barrier
Xbias      node_p node_n replica_p replica_n tap vbias vdd vss       rx_bias

* one comparator per line, each against its own replica
Xcomp_p    node_p replica_p compare_p monitor_in_p vbias vdd vss     comparator
Xcomp_n    node_n replica_n monitor_in_n compare_nb vbias vdd vss    comparator

* recombination
* The C-element takes comparator n's complementary output, not an added inverter,
* so both signal paths pass through the same gates. Each comparator's other
* output goes to the monitor, so every comparator output carries one gate load.
Xcelement  compare_p compare_nb set data_out vdd vss                 celement

.ends receiver_core
