* idle_quad.sp  Four lanes static at one level, idle refresh aligned

.include $ROOT/circuits/channel_quad.spice
.include $ROOT/circuits/quad_logic_events.spice

* conditions
* Every lane shares clock_tx and one reset release, and no data edge restarts
* an idle count, so the four encoders run their refresh sequence on the same
* clock edges every 160 ns: the four true lines flip together, then the four
* complement lines. The first sequence starts at 80 ns, so an edge falls every
* 40 ns from then on. The judged window opens 5 ns before the edge at 480 ns,
* where the tap has settled from the one before, and spans three sequences.
.param data_level = 0
.include $ROOT/benches/settled_start.inc
.param clock_tx_stop = 1  clock_tx_restart = 2
.param judge_from = 475n
.param run_end = {judge_from + 485n}
.csparam data_level = {data_level}
.csparam judge_from = {judge_from}
.csparam run_end = {run_end}

.include $ROOT/benches/quad_rig.inc

* data from gates on the transmit logic rail
Edata0     data_src0 vss_tx vdd_logic_tx vss_tx {data_level}
Edata1     data_src1 vss_tx vdd_logic_tx vss_tx {data_level}
Edata2     data_src2 vss_tx vdd_logic_tx vss_tx {data_level}
Edata3     data_src3 vss_tx vdd_logic_tx vss_tx {data_level}
Vvss_tx    vss_tx 0 0

.tran 1n {run_end}
.control
set num_threads=1
save v(data_out0) v(data_out1) v(data_out2) v(data_out3) v(vdd_rx) v(vdd_tx) v(vss_tx)
+ v(xchannel.tx_p0) v(xchannel.tx_n0) v(xchannel.tx_p1) v(xchannel.tx_n1)
+ v(xchannel.tx_p2) v(xchannel.tx_n2) v(xchannel.tx_p3) v(xchannel.tx_n3)
+ v(xchannel.xreceiver.node_p0) v(xchannel.xreceiver.replica_p0) v(xchannel.xreceiver.node_n0) v(xchannel.xreceiver.replica_n0)
+ v(xchannel.xreceiver.node_p1) v(xchannel.xreceiver.replica_p1) v(xchannel.xreceiver.node_n1) v(xchannel.xreceiver.replica_n1)
+ v(xchannel.xreceiver.node_p2) v(xchannel.xreceiver.replica_p2) v(xchannel.xreceiver.node_n2) v(xchannel.xreceiver.replica_n2)
+ v(xchannel.xreceiver.node_p3) v(xchannel.xreceiver.replica_p3) v(xchannel.xreceiver.node_n3) v(xchannel.xreceiver.replica_n3)
+ v(xchannel.xreceiver.tap)
run
set wr_singlescale
set wr_vecnames

* each lane's columns carry its number
let vdd_rx = v(vdd_rx)
let vdd_tx = v(vdd_tx) - v(vss_tx)
let tap = v(xchannel.xreceiver.tap)
foreach lane 0 1 2 3
  let data_out$lane = v(data_out$lane)
  let tx_p$lane = v(xchannel.tx_p$lane) - v(vss_tx)
  let tx_n$lane = v(xchannel.tx_n$lane) - v(vss_tx)
  let node_p$lane = v(xchannel.xreceiver.node_p$lane)
  let replica_p$lane = v(xchannel.xreceiver.replica_p$lane)
  let node_n$lane = v(xchannel.xreceiver.node_n$lane)
  let replica_n$lane = v(xchannel.xreceiver.replica_n$lane)
end
wrdata idle.dat vdd_rx vdd_tx tap
+ data_out0 tx_p0 tx_n0 node_p0 replica_p0 node_n0 replica_n0
+ data_out1 tx_p1 tx_n1 node_p1 replica_p1 node_n1 replica_n1
+ data_out2 tx_p2 tx_n2 node_p2 replica_p2 node_n2 replica_n2
+ data_out3 tx_p3 tx_n3 node_p3 replica_p3 node_n3 replica_n3

* wrong output and the tap's move over the window
echo "lanes 4" > static.info
echo "data_level $&data_level" >> static.info
echo "from $&judge_from" >> static.info
echo "end $&run_end" >> static.info
echo "line_from $&judge_from" >> static.info
echo "line_to $&run_end" >> static.info

* each quiet line against its replica while the other line of every lane flips
echo "lanes 4" > kick.info
echo "from $&judge_from" >> kick.info
echo "window 20e-9" >> kick.info
echo "guard 30e-9" >> kick.info

let cpu_seconds = `python3 $ROOT/scripts/cpu_seconds.py`
let cpu_minutes_per_us = cpu_seconds/60/(run_end*1e6)
print cpu_minutes_per_us
.endc
.end
