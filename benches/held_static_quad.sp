* held_static_quad.sp  Four lanes static through a ground triangle held 400 ns each way

.include $ROOT/circuits/channel_quad.spice
.include $ROOT/circuits/quad_logic_events.spice

* conditions
* With every lane static, idle refresh is aligned: the four true lines flip
* together while the triangle's current already moves the tap. At 1 the
* falling slope takes the comparators' inputs lowest. Judged from 440 ns; the
* triangle runs from 540 ns, and the run ends 200 ns after it.
.param data_level = 1
.param ground_slew = 500
.include $ROOT/benches/settled_start.inc
.param clock_tx_stop = 1  clock_tx_restart = 2
.param judge_from = {settled}
.param ramp_start = 540n
.param ramp_half = 400n
.param ramp_peak = {ground_slew*1e6*ramp_half}
.param run_end = {ramp_start + 2*ramp_half + 200n}
.csparam data_level = {data_level}
.csparam judge_from = {judge_from}
.csparam run_end = {run_end}
.csparam line_from = {ramp_start}
.csparam line_to = {ramp_start + 2*ramp_half}

.include $ROOT/benches/quad_rig.inc

* data from gates on the transmit logic rail, and the transmit ground
Edata0     data_src0 vss_tx vdd_logic_tx vss_tx {data_level}
Edata1     data_src1 vss_tx vdd_logic_tx vss_tx {data_level}
Edata2     data_src2 vss_tx vdd_logic_tx vss_tx {data_level}
Edata3     data_src3 vss_tx vdd_logic_tx vss_tx {data_level}
Vvss_tx    vss_tx 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp_half} {ramp_peak} {ramp_start + 2*ramp_half} 0)

.tran 1n {run_end}
.control
set num_threads=1
save v(data_out0) v(data_out1) v(data_out2) v(data_out3) v(vdd_rx) v(vdd_tx) v(vss_tx)
+ v(xchannel.tx_p0) v(xchannel.tx_n0) v(xchannel.tx_p1) v(xchannel.tx_n1)
+ v(xchannel.tx_p2) v(xchannel.tx_n2) v(xchannel.tx_p3) v(xchannel.tx_n3)
run
set wr_singlescale
set wr_vecnames
let vdd_rx = v(vdd_rx)
let vdd_tx = v(vdd_tx) - v(vss_tx)
foreach lane 0 1 2 3
  let data_out$lane = v(data_out$lane)
  let tx_p$lane = v(xchannel.tx_p$lane) - v(vss_tx)
  let tx_n$lane = v(xchannel.tx_n$lane) - v(vss_tx)
end
wrdata static.dat vdd_rx vdd_tx data_out0 tx_p0 tx_n0 data_out1 tx_p1 tx_n1
+ data_out2 tx_p2 tx_n2 data_out3 tx_p3 tx_n3
echo "lanes 4" > static.info
echo "data_level $&data_level" >> static.info
echo "from $&judge_from" >> static.info
echo "end $&run_end" >> static.info
echo "line_from $&line_from" >> static.info
echo "line_to $&line_to" >> static.info
let cpu_seconds = `python3 $ROOT/scripts/cpu_seconds.py`
let cpu_minutes_per_us = cpu_seconds/60/(run_end*1e6)
print cpu_minutes_per_us
.endc
.end
