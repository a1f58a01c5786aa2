* =============================================================================
* quad_rig.inc  Supplies, clocks, resets and loads around the four-lane channel
* =============================================================================

.include $ROOT/benches/supply_rig.inc

* data inputs through 50 ohm, one a lane
Rdata0     data_src0 data_in0 50
Rdata1     data_src1 data_in1 50
Rdata2     data_src2 data_in2 50
Rdata3     data_src3 data_in3 50

* channel and its loads
Xchannel   data_in0 data_in1 data_in2 data_in3 clock_tx reset_tx_n clock_rx reset_rx_n
+          data_out0 data_out1 data_out2 data_out3
+          vdd_tx vdd_logic_tx vss_tx vdd_rx vdd_logic_rx vss_rx channel_quad
Cload0     data_out0 vss_rx 2p
Cload1     data_out1 vss_rx 2p
Cload2     data_out2 vss_rx 2p
Cload3     data_out3 vss_rx 2p
