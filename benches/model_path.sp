model_path  Transmit path, barrier and receiver core, channel model
* =============================================================================
* model_path.sp  Isolated data edges from data_in to data_out
* =============================================================================

.include $ROOT/circuits/transmitter.spice
.include $ROOT/circuits/receiver_core.spice
.include $ROOT/circuits/rx_monitor.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies on one ground
* They ramp up from zero, so that the latches and the C-element start clean.
Vdd_tx   vdd_tx    0  pwl(0 0 100n {vdd})
Vdd_rx   vdd_rx    0  pwl(0 0 100n {vdd})
Vlogic   vdd_logic 0  pwl(0 0 100n {vdd_logic})

* data edges 40 ns apart, ten node time constants at the slowest corner
* The first pair sets the comparators; the model reads the second.
Vdata    data_src  0  pwl(0 0 300n 0 300.2n {vdd_logic} 340n {vdd_logic} 340.2n 0
+                         380n 0 380.2n {vdd_logic} 420n {vdd_logic} 420.2n 0)
Rdata    data_src  data_in 50

* line muxes on data, as between refresh flips
Vselect  select    0  0
Xtx      data_in data select select select tx_p tx_n vdd_tx vdd_logic 0 transmitter

* the logic's pin on data
Xpin     data_pin  data vdd_logic 0 sg13g2_buf_1
XCpin    data      0    cparasitic c=7f

* receiver core with its loads, set low
Vset     set       0  0
Xcore    tx_p tx_n 0 node_p node_n replica_p replica_n tap out_b_p out_n set data_out vdd_rx 0 receiver_core
Cout     data_out  0  2p
Xmon     out_b_p out_n mon_p mon_n vdd_logic 0 rx_monitor
XCW1     mon_p     0  cparasitic c=2f
XCW2     mon_n     0  cparasitic c=2f

.tran 10p 460n 0 0.1n

.control
set num_threads=1
save v(data_in) v(tx_p) v(tx_n) v(node_p) v(replica_p) v(node_n) v(replica_n)
+ v(out_b_p) v(out_n) v(data_out) v(vdd_rx)
run
set wr_singlescale
set wr_vecnames
let data_in = v(data_in)
let tx_p = v(tx_p)
let tx_n = v(tx_n)
let node_p = v(node_p) - v(replica_p)
let node_n = v(node_n) - v(replica_n)
let compare_pb = v(out_b_p)
let compare_n = v(out_n)
let data_out = v(data_out)
let vdd_rx = v(vdd_rx)
wrdata path.dat data_in tx_p tx_n node_p node_n compare_pb compare_n data_out vdd_rx
.endc

.end
