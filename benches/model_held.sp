model_held  Channel through two held ground triangles, channel model
* =============================================================================
* model_held.sp  Tap, nodes and comparators through held ground triangles
* =============================================================================

.include $ROOT/circuits/transmitter.spice
.include $ROOT/circuits/receiver_core.spice
.include $ROOT/circuits/rx_monitor.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* conditions
* data_in toggles every 40 ns, four bits a level, so that no refresh flip
* would run and every slope carries ten edges. Each triangle holds 400 ns
* each way, 20 V/us first and 500 V/us 200 ns after it, and each starts on a
* data edge, so that a corner of the triangle meets an edge.
.include $ROOT/benches/settled_start.inc
.param pattern_start = {settled + 5n}
.param slow_slew = 20  fast_slew = 500
.param half = 400n
.param slow_start = {pattern_start + 120n}
.param fast_start = {slow_start + 2*half + 200n}
.param run_end = {fast_start + 2*half + 60n}

* supplies, each side on its own ground, ramped as in the channel decks
Vvdd_tx    vdd_tx       vss_tx pwl(0 0 {tx_ramp*vdd/2.7} {vdd})
Vlogic_tx  vdd_logic_tx vss_tx pwl(0 0 {tx_ramp*vdd/2.7} {vdd_logic})
Vvdd_rx    vdd_rx       0      pwl(0 0 {rx_ramp*vdd/2.7} {vdd})
Vlogic_rx  vdd_logic_rx 0      pwl(0 0 {rx_ramp*vdd/2.7} {vdd_logic})

* data and the transmit ground
Vdata      data_src vss_tx pulse(0 {vdd_logic} {pattern_start} 0.2n 0.2n 39.8n 80n)
Rdata      data_src data_in 50
Vvss_tx    vss_tx 0 pwl(0 0 {slow_start} 0 {slow_start + half} {slow_slew*1e6*half} {slow_start + 2*half} 0
+                       {fast_start} 0 {fast_start + half} {fast_slew*1e6*half} {fast_start + 2*half} 0)

* transmitter with its line muxes on data, as between refresh flips
* No refresh flip runs in this pattern, so the logic is left out, which
* keeps the deck a fraction of the whole channel's cost.
Vselect    select   vss_tx 0
Xtx        data_in data select select select tx_p tx_n vdd_tx vdd_logic_tx vss_tx transmitter
Xpin       data_pin data vdd_logic_tx vss_tx sg13g2_buf_1
XCpin      data     vss_tx cparasitic c=7f

* receiver core with its loads, set low
Xcore      tx_p tx_n vss_tx node_p node_n replica_p replica_n tap compare_pb compare_n 0 data_out vdd_rx 0
+          receiver_core
Cout       data_out 0 2p
Xmon       compare_pb compare_n mon_p mon_n vdd_logic_rx 0 rx_monitor
XCW1       mon_p    0 cparasitic c=10f
XCW2       mon_n    0 cparasitic c=10f

.tran 1n {run_end}
.control
set num_threads=1
save v(data_in) v(vss_tx) v(data_out) v(vdd_rx) v(tap) v(node_p) v(node_n)
+ v(replica_p) v(replica_n) v(compare_pb) v(compare_n)
run
set wr_singlescale
set wr_vecnames
let data_in = v(data_in) - v(vss_tx)
let tap = v(tap)
let node_p = v(node_p)
let node_n = v(node_n)
let replica_p = v(replica_p)
let replica_n = v(replica_n)
let compare_pb = v(compare_pb)
let compare_n = v(compare_n)
let data_out = v(data_out)
let vdd_rx = v(vdd_rx)
wrdata held.dat data_in tap node_p node_n replica_p replica_n compare_pb compare_n data_out vdd_rx
.endc
.end
