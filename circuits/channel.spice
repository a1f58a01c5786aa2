* =============================================================================
* channel.spice  Whole isolation channel, transmit to receive
* =============================================================================

.include transmitter.spice
.include receiver.spice

.subckt channel data_in clock_tx reset_tx_n clock_rx reset_rx_n data_out
+ vdd_tx vdd_logic_tx vss_tx vdd_rx vdd_logic_rx vss_rx

* The barrier is part of the receiver core, so tx_p and tx_n cross the isolation.
Xtransmitter data_in clock_tx reset_tx_n tx_p tx_n vdd_tx vdd_logic_tx vss_tx      transmitter
Xreceiver    tx_p tx_n clock_rx reset_rx_n data_out vdd_rx vdd_logic_rx vss_rx     receiver

.ends channel
