model_quad_held  Four lanes through two held ground triangles, quad model
* =============================================================================
* model_quad_held.sp  Shared tap, nodes and comparators through held triangles
* =============================================================================

.include $ROOT/circuits/transmitter.spice
.include $ROOT/circuits/receiver_core_quad.spice
.include $ROOT/circuits/rx_monitor.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* conditions
* The stimulus of model_held.sp on every lane in step: data_in toggles every
* 40 ns, so that no refresh flip would run, and each triangle holds 400 ns
* each way, 20 V/us first and 500 V/us 200 ns after it, each starting on a
* data edge. Edges in step leave each slope's last 40 ns free of other lanes'
* edges, where the common mode is read.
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

* data, one source through each lane's own 50 ohm, and the transmit ground
Vdata      data_src vss_tx pulse(0 {vdd_logic} {pattern_start} 0.2n 0.2n 39.8n 80n)
Rdata0     data_src data_in0 50
Rdata1     data_src data_in1 50
Rdata2     data_src data_in2 50
Rdata3     data_src data_in3 50
Vvss_tx    vss_tx 0 pwl(0 0 {slow_start} 0 {slow_start + half} {slow_slew*1e6*half} {slow_start + 2*half} 0
+                       {fast_start} 0 {fast_start + half} {fast_slew*1e6*half} {fast_start + 2*half} 0)

* transmitters with their line muxes on data, as between refresh flips
* No refresh flip runs in this pattern, so the logic is left out.
Vselect    select   vss_tx 0
Xtx0       data_in0 data0 select select select tx_p0 tx_n0 vdd_tx vdd_logic_tx vss_tx transmitter
Xtx1       data_in1 data1 select select select tx_p1 tx_n1 vdd_tx vdd_logic_tx vss_tx transmitter
Xtx2       data_in2 data2 select select select tx_p2 tx_n2 vdd_tx vdd_logic_tx vss_tx transmitter
Xtx3       data_in3 data3 select select select tx_p3 tx_n3 vdd_tx vdd_logic_tx vss_tx transmitter
Xpin0      data_pin0 data0 vdd_logic_tx vss_tx sg13g2_buf_1
Xpin1      data_pin1 data1 vdd_logic_tx vss_tx sg13g2_buf_1
Xpin2      data_pin2 data2 vdd_logic_tx vss_tx sg13g2_buf_1
Xpin3      data_pin3 data3 vdd_logic_tx vss_tx sg13g2_buf_1
XCpin0     data0    vss_tx cparasitic c=7f
XCpin1     data1    vss_tx cparasitic c=7f
XCpin2     data2    vss_tx cparasitic c=7f
XCpin3     data3    vss_tx cparasitic c=7f

* four-lane receiver core with its loads, every set low
Xcore      tx_p0 tx_n0 tx_p1 tx_n1 tx_p2 tx_n2 tx_p3 tx_n3 vss_tx
+          node_p0 node_n0 replica_p0 replica_n0 node_p1 node_n1 replica_p1 replica_n1
+          node_p2 node_n2 replica_p2 replica_n2 node_p3 node_n3 replica_p3 replica_n3 tap
+          compare_pb0 compare_n0 compare_pb1 compare_n1 compare_pb2 compare_n2 compare_pb3 compare_n3
+          0 0 0 0 data_out0 data_out1 data_out2 data_out3 vdd_rx 0
+          receiver_core_quad
Cout0      data_out0 0 2p
Cout1      data_out1 0 2p
Cout2      data_out2 0 2p
Cout3      data_out3 0 2p
Xmon0      compare_pb0 compare_n0 mon_p0 mon_n0 vdd_logic_rx 0 rx_monitor
Xmon1      compare_pb1 compare_n1 mon_p1 mon_n1 vdd_logic_rx 0 rx_monitor
Xmon2      compare_pb2 compare_n2 mon_p2 mon_n2 vdd_logic_rx 0 rx_monitor
Xmon3      compare_pb3 compare_n3 mon_p3 mon_n3 vdd_logic_rx 0 rx_monitor
XCW0p      mon_p0   0 cparasitic c=10f
XCW0n      mon_n0   0 cparasitic c=10f
XCW1p      mon_p1   0 cparasitic c=10f
XCW1n      mon_n1   0 cparasitic c=10f
XCW2p      mon_p2   0 cparasitic c=10f
XCW2n      mon_n2   0 cparasitic c=10f
XCW3p      mon_p3   0 cparasitic c=10f
XCW3n      mon_n3   0 cparasitic c=10f

.tran 1n {run_end}
.control
set num_threads=1
save v(vss_tx) v(vdd_rx) v(tap)
+ v(data_in0) v(node_p0) v(node_n0) v(replica_p0) v(replica_n0) v(compare_pb0) v(compare_n0) v(data_out0)
+ v(data_in1) v(node_p1) v(node_n1) v(replica_p1) v(replica_n1) v(compare_pb1) v(compare_n1) v(data_out1)
+ v(data_in2) v(node_p2) v(node_n2) v(replica_p2) v(replica_n2) v(compare_pb2) v(compare_n2) v(data_out2)
+ v(data_in3) v(node_p3) v(node_n3) v(replica_p3) v(replica_n3) v(compare_pb3) v(compare_n3) v(data_out3)
run
set wr_singlescale
set wr_vecnames
let tap = v(tap)
let vdd_rx = v(vdd_rx)
let data_in0 = v(data_in0) - v(vss_tx)
let data_in1 = v(data_in1) - v(vss_tx)
let data_in2 = v(data_in2) - v(vss_tx)
let data_in3 = v(data_in3) - v(vss_tx)
wrdata quad_held.dat tap vdd_rx
+ data_in0 node_p0 node_n0 replica_p0 replica_n0 compare_pb0 compare_n0 data_out0
+ data_in1 node_p1 node_n1 replica_p1 replica_n1 compare_pb1 compare_n1 data_out1
+ data_in2 node_p2 node_n2 replica_p2 replica_n2 compare_pb2 compare_n2 data_out2
+ data_in3 node_p3 node_n3 replica_p3 replica_n3 compare_pb3 compare_n3 data_out3
.endc
.end
