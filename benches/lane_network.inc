* =============================================================================
* lane_network.inc  One more lane's node network on a shared tap
* =============================================================================
* Needs barrier.spice and comparator.spice, which receiver_core.spice includes.

.subckt lane_network tx_p tx_n tx_ground tap vbias vdd vss

* barrier, replicas on the transmit ground
Xbarrier  tx_p tx_n tx_ground node_p node_n replica_p replica_n barrier

* line resistors, as in rx_bias
XRLP      tap        node_p     vss  rhigh    w=2u    l=6.95u b=0
XRLN      tap        node_n     vss  rhigh    w=2u    l=6.95u b=0
XRRP      tap        replica_p  vss  rhigh    w=2u    l=6.95u b=0
XRRN      tap        replica_n  vss  rhigh    w=2u    l=6.95u b=0

* node and replica shunts
XCNP      node_p     vss        cap_cmim      w=9.95u l=9.95u
XCNN      node_n     vss        cap_cmim      w=9.95u l=9.95u
XCRP      replica_p  vss        cap_cmim      w=9.95u l=9.95u
XCRN      replica_n  vss        cap_cmim      w=9.95u l=9.95u

* comparators as the input load
* Their outputs carry one gate each, as in the core.
Xcomp_p   node_p replica_p out_p out_b_p vbias vdd vss comparator
Xcomp_n   node_n replica_n out_n out_b_n vbias vdd vss comparator
XCW1      out_p      vss  cparasitic c=10f
XCW2      out_b_p    vss  cparasitic c=10f
XCW3      out_n      vss  cparasitic c=10f
XCW4      out_b_n    vss  cparasitic c=10f

.ends lane_network
