* kick.sp  Quiet line's node against its replica during refresh edges

.include $ROOT/circuits/level_shifter.spice
.include $ROOT/circuits/tx_driver.spice
.include $ROOT/circuits/receiver_core.spice
.include $ROOT/circuits/rx_monitor.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* -----------------------------------------------------------------------------
* Conditions
* -----------------------------------------------------------------------------
* Data is static at 0, so line_p sits at 0 and line_n at 1, and each refresh
* edge is on one line alone. The line sources follow the refresh encoder's
* sequence: flip_p high for two clocks, low for two, then flip_n likewise.
* The kick needs no logic, so the lines come from kit buffers on the logic rail
* in place of the encoder's output muxes.
.param vdd_tx_level = {vdd}
.param vdd_rx_level = {vdd}
.param ramp = 20n
.param clock = 20n
.param first = 300n
.param second = 500n
.param judge_from = 280n
.param run_end = 680n
.csparam judge_from = {judge_from}

* -----------------------------------------------------------------------------
* Supplies, each side on its own ground
* -----------------------------------------------------------------------------
Vvss_tx    vss_tx       0      0
Vvss_rx    vss_rx       0      0
Vvdd_tx    vdd_tx       vss_tx pwl(0 0 {ramp} {vdd_tx_level})
Vlogic_tx  vdd_logic_tx vss_tx pwl(0 0 {ramp} {vdd_logic})
Vvdd_rx    vdd_rx       vss_rx pwl(0 0 {ramp} {vdd_rx_level})
Vlogic_rx  vdd_logic_rx vss_rx pwl(0 0 {ramp} {vdd_logic})

* -----------------------------------------------------------------------------
* Refresh sequence on the lines, twice
* -----------------------------------------------------------------------------
Vflip_p    flip_p_src vss_tx pwl(0 0
+          {first} 0 {first + 0.1n} {vdd_logic} {first + 2*clock} {vdd_logic} {first + 2*clock + 0.1n} 0
+          {second} 0 {second + 0.1n} {vdd_logic} {second + 2*clock} {vdd_logic} {second + 2*clock + 0.1n} 0)
Vflip_n    flip_n_src vss_tx pwl(0 {vdd_logic}
+          {first + 4*clock} {vdd_logic} {first + 4*clock + 0.1n} 0 {first + 6*clock} 0 {first + 6*clock + 0.1n} {vdd_logic}
+          {second + 4*clock} {vdd_logic} {second + 4*clock + 0.1n} 0 {second + 6*clock} 0 {second + 6*clock + 0.1n} {vdd_logic})
Xline_p    line_p flip_p_src vdd_logic_tx vss_tx sg13g2_buf_1
Xline_n    line_n flip_n_src vdd_logic_tx vss_tx sg13g2_buf_1

* -----------------------------------------------------------------------------
* Transmit drivers, as in the transmitter
* -----------------------------------------------------------------------------
Xshift_p   line_p  level_p level_pb vdd_logic_tx vdd_tx vss_tx level_shifter
Xshift_n   line_n  level_n level_nb vdd_logic_tx vdd_tx vss_tx level_shifter
Xdrive_p   level_p tx_p    vdd_tx   vss_tx              tx_driver
Xdrive_n   level_n tx_n    vdd_tx   vss_tx              tx_driver
XCW1       line_p  vss_tx  cparasitic c=5f
XCW2       line_n  vss_tx  cparasitic c=5f
XCW3       tx_p    vss_tx  cparasitic c=10f
XCW4       tx_n    vss_tx  cparasitic c=10f

* -----------------------------------------------------------------------------
* Receiver core and its loads
* -----------------------------------------------------------------------------
* The watchdog is idle, so set is held low through its level shifter, and the
* monitor outputs carry the watchdog's edge-catcher clock pins as wire.
Vforce     force_high vss_rx 0
Xshift_f   force_high force_high_hv force_high_b vdd_logic_rx vdd_rx vss_rx level_shifter
Xcore      tx_p tx_n vss_tx node_p node_n replica_p replica_n tap compare_pb compare_n
+          force_high_hv data_out vdd_rx vss_rx receiver_core
Xmonitor   compare_pb compare_n monitor_p monitor_n vdd_logic_rx vss_rx rx_monitor
XCW5       monitor_p vss_rx cparasitic c=10f
XCW6       monitor_n vss_rx cparasitic c=10f
Cload      data_out  vss_rx 2p

.tran 1n {run_end}
.control
set num_threads=1
save v(tx_p) v(tx_n) v(node_p) v(node_n) v(replica_p) v(replica_n) v(vdd_tx) v(vss_tx)
run
set wr_singlescale
set wr_vecnames
let tx_p = v(tx_p) - v(vss_tx)
let tx_n = v(tx_n) - v(vss_tx)
let node_p = v(node_p)
let node_n = v(node_n)
let replica_p = v(replica_p)
let replica_n = v(replica_n)
let vdd_tx = v(vdd_tx) - v(vss_tx)
wrdata kick.dat tx_p tx_n node_p replica_p node_n replica_n vdd_tx
echo "from $&judge_from" > kick.info
echo "window 20e-9" >> kick.info
echo "guard 30e-9" >> kick.info
.endc
.end
