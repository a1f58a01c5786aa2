* =============================================================================
* node_network.spice  One lane's node and replica resistors and shunts
* =============================================================================

.subckt node_network node_p node_n replica_p replica_n tap vss

* line resistors
* node and replica resistors are one size so that both follow the tap alike
XRLP  tap        node_p     vss  rhigh    w=2u    l=6.95u b=0        ; 5 kohm, tau 1.3 ns with the node
XRLN  tap        node_n     vss  rhigh    w=2u    l=6.95u b=0
XRRP  tap        replica_p  vss  rhigh    w=2u    l=6.95u b=0
XRRN  tap        replica_n  vss  rhigh    w=2u    l=6.95u b=0

* node shunts
XCNP  node_p     vss        cap_cmim      w=9.95u l=9.95u            ; 150 fF, same cell as the barrier
XCNN  node_n     vss        cap_cmim      w=9.95u l=9.95u

* replica shunts
XCRP  replica_p  vss        cap_cmim      w=9.95u l=9.95u
XCRN  replica_n  vss        cap_cmim      w=9.95u l=9.95u

.ends node_network
