* =============================================================================
* channel_rig.inc  Supplies, clocks, resets and load around the channel
* =============================================================================

.include $ROOT/benches/supply_rig.inc

* data input through 50 ohm
Rdata      data_src data_in 50

* channel and its load
Xchannel   data_in clock_tx reset_tx_n clock_rx reset_rx_n data_out
+          vdd_tx vdd_logic_tx vss_tx vdd_rx vdd_logic_rx vss_rx channel
Cload      data_out vss_rx 2p
