* =============================================================================
* barrier.spice  Series cap_cmim isolation barrier, lines and replicas
* =============================================================================

.subckt barrier tx_p tx_n tx_ground rx_p rx_n replica_p replica_n

* true line
* 9.95 um square gives 148.5 fF of area and 1.6 fF of edge, 150 fF typical
XC1P tx_p      mid_p  cap_cmim w=9.95u l=9.95u
XC2P rx_p      mid_p  cap_cmim w=9.95u l=9.95u

* complement line
XC1N tx_n      mid_n  cap_cmim w=9.95u l=9.95u
XC2N rx_n      mid_n  cap_cmim w=9.95u l=9.95u

* replica barriers
* Each replica takes the same ground-ramp current as its node, through the same
* pair returned to the transmit ground, so the pair's input loses that term.
XC1RP tx_ground mid_rp cap_cmim w=9.95u l=9.95u
XC2RP replica_p mid_rp cap_cmim w=9.95u l=9.95u
XC1RN tx_ground mid_rn cap_cmim w=9.95u l=9.95u
XC2RN replica_n mid_rn cap_cmim w=9.95u l=9.95u

.ends barrier
