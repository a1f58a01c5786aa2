* =============================================================================
* transmitter.spice  Transmit side: Schmitt input, refresh logic, line drivers
* =============================================================================

.include tx_schmitt.spice
.include level_shifter.spice
.include tx_driver.spice

* synthesised by make logic, not committed
.include ../build/logic/tx_refresh.spice

.subckt transmitter data_in clock reset_n tx_p tx_n vdd vdd_logic vss

* input and refresh encoder on the logic rail
Xschmitt   data_in data      vdd_logic vss                 tx_schmitt
Xrefresh   clock reset_n data line_p line_n vdd_logic vss  tx_refresh

* matched line drivers
Xshift_p   line_p  level_p   level_pb  vdd_logic vdd vss   level_shifter
Xshift_n   line_n  level_n   level_nb  vdd_logic vdd vss   level_shifter
Xdrive_p   level_p tx_p      vdd       vss                 tx_driver
Xdrive_n   level_n tx_n      vdd       vss                 tx_driver

* wire loads
XCW1       data    vss cparasitic c=5f
XCW2       line_p  vss cparasitic c=5f
XCW3       line_n  vss cparasitic c=5f
XCW4       tx_p    vss cparasitic c=10f
XCW5       tx_n    vss cparasitic c=10f
XCW6       data_in    vss cparasitic c=5f
XCW7       clock      vss cparasitic c=5f
XCW8       reset_n    vss cparasitic c=5f

.ends transmitter
