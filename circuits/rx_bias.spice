* =============================================================================
* rx_bias.spice  Receiving node bias, replicas and comparator tail bias
* =============================================================================

.subckt rx_bias node_p node_n replica_p replica_n tap vbias vdd vss

* mid-supply divider
XRD1  vdd        tap        vss  rhigh    w=1u    l=27.5u b=0        ; 41 kohm, 40 uA at 3.3 V
XRD2  tap        vss        vss  rhigh    w=1u    l=27.5u b=0
XCT   tap        vss        cap_cmim      w=36.5u l=36.5u            ; 2 pF holds the tap through a refresh edge

* line resistors
* node and replica resistors are one size so that both follow the tap alike
XRLP  tap        node_p     vss  rhigh    w=2u    l=13.9u b=0        ; 10 kohm, tau 2.5 ns with the node
XRLN  tap        node_n     vss  rhigh    w=2u    l=13.9u b=0
XRRP  tap        replica_p  vss  rhigh    w=2u    l=13.9u b=0
XRRN  tap        replica_n  vss  rhigh    w=2u    l=13.9u b=0

* node shunts
XCNP  node_p     vss        cap_cmim      w=9.95u l=9.95u            ; 150 fF, same cell as the barrier
XCNN  node_n     vss        cap_cmim      w=9.95u l=9.95u

* replica shunts
XCRP  replica_p  vss        cap_cmim      w=9.95u l=9.95u
XCRN  replica_n  vss        cap_cmim      w=9.95u l=9.95u

* barrier stand-ins
* one cap_cmim of the barrier's 75 fF, because a series pair leaves a floating
* plate that stalls the timestep in slow ramps
XCBP  replica_p  vss        cap_cmim      w=7.02u l=7.02u
XCBN  replica_n  vss        cap_cmim      w=7.02u l=7.02u

* tail bias
XRB   vdd        vbias      vss  rhigh    w=1u    l=39.5u b=0        ; 59 kohm, 40 uA at 3.3 V
XMB   vbias      vbias      vss  vss      sg13_hv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; 2 um unit finger for the tail mirrors

.ends rx_bias
