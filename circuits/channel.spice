* =============================================================================
* channel.spice  Whole isolation channel, transmit to receive
* =============================================================================

.include transmitter.spice
.include receiver.spice
.include barrier.spice

.subckt channel data_in clock_tx reset_tx_n clock_rx reset_rx_n data_out
+ vdd_tx vdd_logic_tx vss_tx vdd_rx vdd_logic_rx vss_rx

Xtransmitter data_in clock_tx reset_tx_n tx_p tx_n vdd_tx vdd_logic_tx vss_tx      transmitter
Xbarrier     tx_p tx_n rx_p rx_n                                                   barrier
Xreceiver    rx_p rx_n clock_rx reset_rx_n data_out vdd_rx vdd_logic_rx vss_rx     receiver

.ends channel
