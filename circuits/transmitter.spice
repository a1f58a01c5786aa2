* =============================================================================
* transmitter.spice  Transmit side: Schmitt input, line cells, line drivers
* =============================================================================

.include tx_schmitt.spice
.include level_shifter.spice
.include tx_driver.spice

* The refresh control (tx_control) is outside, in the channel's logic view, so
* data, select_p, select_n and captured are ports. The line cells are the ones
* that tx_refresh.sv places at its top, and they stay transistors in every view.
.subckt transmitter data_in data select_p select_n captured tx_p tx_n vdd vdd_logic vss

* Schmitt input on the logic rail
Xschmitt          data_in  data               vdd_logic vss                   tx_schmitt

* line cells
Xdata_invert      data_inverted     data      vdd_logic vss                   sg13g2_inv_1
Xcaptured_invert  captured_inverted captured  vdd_logic vss                   sg13g2_inv_1
Xline_p_mux       line_p   data          captured_inverted select_p vdd_logic vss sg13g2_mux2_1
Xline_n_mux       line_n   data_inverted captured          select_n vdd_logic vss sg13g2_mux2_1

* matched line drivers
Xshift_p          line_p   level_p   level_pb  vdd_logic vdd vss              level_shifter
Xshift_n          line_n   level_n   level_nb  vdd_logic vdd vss              level_shifter
Xdrive_p          level_p  tx_p      vdd       vss                            tx_driver
Xdrive_n          level_n  tx_n      vdd       vss                            tx_driver

* wire loads
XCW1              data     vss cparasitic c=5f
XCW2              line_p   vss cparasitic c=5f
XCW3              line_n   vss cparasitic c=5f
XCW4              tx_p     vss cparasitic c=10f
XCW5              tx_n     vss cparasitic c=10f
XCW6              data_in  vss cparasitic c=5f

.ends transmitter
