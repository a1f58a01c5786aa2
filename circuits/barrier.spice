* =============================================================================
* barrier.spice  Series cap_cmim isolation barrier, two lines
* =============================================================================

.subckt barrier tx_p tx_n rx_p rx_n

* true line
* 9.95 um square gives 148.5 fF of area and 1.6 fF of edge, 150 fF typical
XC1P tx_p  mid_p cap_cmim w=9.95u l=9.95u
XC2P rx_p  mid_p cap_cmim w=9.95u l=9.95u

* complement line
XC1N tx_n  mid_n cap_cmim w=9.95u l=9.95u
XC2N rx_n  mid_n cap_cmim w=9.95u l=9.95u

.ends barrier
