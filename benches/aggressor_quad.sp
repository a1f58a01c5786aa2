* aggressor_quad.sp  Lane 0 static while the other three lanes toggle 1010

.include $ROOT/circuits/channel_quad.spice
.include $ROOT/circuits/quad_logic_events.spice

* conditions
* Lanes 1 to 3 carry 1010 at 100 Mb/s in phase, edges 5 ns after each rising
* clock_tx edge, from the settled start on. Their true and complement lines
* move oppositely, so their charge into the tap cancels, and what reaches the
* quiet lane comes through the shared tap, tail bias, supplies and grounds.
* Lane 0 stays at data_level and refreshes every 160 ns. The judged window
* spans three of its refresh sequences.
.param data_level = 0
.include $ROOT/benches/settled_start.inc
.param clock_tx_stop = 1  clock_tx_restart = 2
.param pattern_start = {settled + 5n}
.param judge_from = {settled + 35n}
.param run_end = {judge_from + 485n}
.csparam data_level = {data_level}
.csparam judge_from = {judge_from}
.csparam run_end = {run_end}

.include $ROOT/benches/quad_rig.inc

* data
Edata0     data_src0 vss_tx vdd_logic_tx vss_tx {data_level}
Vdata1     data_src1 vss_tx pulse(0 {vdd_logic} {pattern_start} 0.2n 0.2n 9.8n 20n)
Vdata2     data_src2 vss_tx pulse(0 {vdd_logic} {pattern_start} 0.2n 0.2n 9.8n 20n)
Vdata3     data_src3 vss_tx pulse(0 {vdd_logic} {pattern_start} 0.2n 0.2n 9.8n 20n)
Vvss_tx    vss_tx 0 0

.tran 1n {run_end}
.control
set num_threads=1
save v(data_out0) v(vdd_rx) v(vdd_tx) v(vss_tx) v(xchannel.tx_p0) v(xchannel.tx_n0)
+ v(xchannel.xreceiver.node_p0) v(xchannel.xreceiver.replica_p0)
+ v(xchannel.xreceiver.node_n0) v(xchannel.xreceiver.replica_n0)
run
set wr_singlescale
set wr_vecnames
let vdd_rx = v(vdd_rx)
let vdd_tx = v(vdd_tx) - v(vss_tx)
let data_out0 = v(data_out0)
let tx_p0 = v(xchannel.tx_p0) - v(vss_tx)
let tx_n0 = v(xchannel.tx_n0) - v(vss_tx)
let node_p0 = v(xchannel.xreceiver.node_p0)
let replica_p0 = v(xchannel.xreceiver.replica_p0)
let node_n0 = v(xchannel.xreceiver.node_n0)
let replica_n0 = v(xchannel.xreceiver.replica_n0)
wrdata quiet.dat vdd_rx vdd_tx data_out0 tx_p0 tx_n0 node_p0 replica_p0 node_n0 replica_n0

* lane 0 alone is judged
echo "lanes 1" > static.info
echo "data_level $&data_level" >> static.info
echo "from $&judge_from" >> static.info
echo "end $&run_end" >> static.info
echo "line_from $&judge_from" >> static.info
echo "line_to $&run_end" >> static.info
echo "lanes 1" > quiet.info
echo "from $&judge_from" >> quiet.info
echo "end $&run_end" >> quiet.info
echo "guard 30e-9" >> quiet.info

let cpu_seconds = `python3 $ROOT/scripts/cpu_seconds.py`
let cpu_minutes_per_us = cpu_seconds/60/(run_end*1e6)
print cpu_minutes_per_us
.endc
.end
