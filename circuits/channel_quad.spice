* =============================================================================
* channel_quad.spice  Four isolation channels on one shared receive bias
* =============================================================================

.include transmitter.spice
.include receiver_quad.spice

* quad_logic is the four lanes' sequential logic of both sides; a deck
* includes its event-driven view, quad_logic_events.spice, after this file.
.subckt channel_quad data_in0 data_in1 data_in2 data_in3 clock_tx reset_tx_n clock_rx reset_rx_n
+ data_out0 data_out1 data_out2 data_out3 vdd_tx vdd_logic_tx vss_tx vdd_rx
+ vdd_logic_rx vss_rx

* one transmitter a lane; every lane's barrier is part of the receiver core
Xtransmitter0 data_in0 data0 select_p0 select_n0 captured0 tx_p0 tx_n0
+             vdd_tx vdd_logic_tx vss_tx                                  transmitter
Xtransmitter1 data_in1 data1 select_p1 select_n1 captured1 tx_p1 tx_n1
+             vdd_tx vdd_logic_tx vss_tx                                  transmitter
Xtransmitter2 data_in2 data2 select_p2 select_n2 captured2 tx_p2 tx_n2
+             vdd_tx vdd_logic_tx vss_tx                                  transmitter
Xtransmitter3 data_in3 data3 select_p3 select_n3 captured3 tx_p3 tx_n3
+             vdd_tx vdd_logic_tx vss_tx                                  transmitter
Xreceiver    tx_p0 tx_n0 tx_p1 tx_n1 tx_p2 tx_n2 tx_p3 tx_n3 vss_tx
+            monitor_p0 monitor_n0 monitor_p1 monitor_n1 monitor_p2 monitor_n2 monitor_p3 monitor_n3 force_high0
+            force_high1 force_high2 force_high3 data_out0 data_out1 data_out2 data_out3 vdd_rx vdd_logic_rx
+            vss_rx
+            receiver_quad
Xlogic       clock_tx reset_tx_n data0 select_p0 select_n0 captured0 data1 select_p1
+            select_n1 captured1 data2 select_p2 select_n2 captured2 data3 select_p3
+            select_n3 captured3 clock_rx reset_rx_n monitor_p0 monitor_n0 force_high0 monitor_p1
+            monitor_n1 force_high1 monitor_p2 monitor_n2 force_high2 monitor_p3 monitor_n3 force_high3
+            vdd_logic_tx vss_tx vdd_logic_rx vss_rx
+            quad_logic

* wire loads
* The clock and reset wires run past all four lanes, four times the one-lane wire.
XCW1         clock_tx   vss_tx cparasitic c=20f
XCW2         reset_tx_n vss_tx cparasitic c=20f
XCW3         clock_rx   vss_rx cparasitic c=20f
XCW4         reset_rx_n vss_rx cparasitic c=20f

.ends channel_quad
