* =============================================================================
* channel.spice  Whole isolation channel, transmit to receive
* =============================================================================

.include transmitter.spice
.include receiver.spice

* channel_logic is the sequential logic of both sides. A deck includes one of
* its two views after this file: logic_events.spice (event-driven, d_cosim) or
* logic_cells.spice (kit cells at transistor level).
.subckt channel data_in clock_tx reset_tx_n clock_rx reset_rx_n data_out
+ vdd_tx vdd_logic_tx vss_tx vdd_rx vdd_logic_rx vss_rx

* The barrier is part of the receiver core, so tx_p and tx_n cross the isolation.
Xtransmitter data_in data select_p select_n captured tx_p tx_n
+            vdd_tx vdd_logic_tx vss_tx                                  transmitter
Xreceiver    tx_p tx_n vss_tx monitor_p monitor_n force_high data_out
+            vdd_rx vdd_logic_rx vss_rx                                  receiver
Xlogic       clock_tx reset_tx_n data select_p select_n captured
+            clock_rx reset_rx_n monitor_p monitor_n force_high
+            vdd_logic_tx vss_tx vdd_logic_rx vss_rx                     channel_logic

* wire loads
XCW1         clock_tx   vss_tx cparasitic c=5f
XCW2         reset_tx_n vss_tx cparasitic c=5f
XCW3         clock_rx   vss_rx cparasitic c=5f
XCW4         reset_rx_n vss_rx cparasitic c=5f

.ends channel
