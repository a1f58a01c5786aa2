* triangle_static.sp  Ground triangle at 20 V/us with data_in static

.include $ROOT/circuits/channel.spice
.include $ROOT/circuits/logic_events.spice

* conditions
.param data_level = 1
.param ground_slew = 20
.include $ROOT/benches/settled_start.inc
.param clock_tx_stop = 1  clock_tx_restart = 2
* judged from 440 ns, the triangle runs from 540 ns, and the run ends 200 ns after it
.param judge_from = {settled}
.param ramp_start = 540n
.param ramp_half = {10/(ground_slew*1e6)}
.param run_end = {ramp_start + 2*ramp_half + 200n}
.csparam data_level = {data_level}
.csparam judge_from = {judge_from}
.csparam run_end = {run_end}
.csparam line_from = {ramp_start}
.csparam line_to = {ramp_start + 2*ramp_half}

.include $ROOT/benches/channel_rig.inc

* data from a gate on the transmit logic rail, and the transmit ground
Edata      data_src vss_tx vdd_logic_tx vss_tx {data_level}
Vvss_tx    vss_tx 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp_half} 10 {ramp_start + 2*ramp_half} 0)

.tran 1n {run_end}
.control
set num_threads=1
save v(data_out) v(vdd_rx) v(xchannel.tx_p) v(xchannel.tx_n) v(vdd_tx) v(vss_tx)
run
set wr_singlescale
set wr_vecnames
let data_out = v(data_out)
let vdd_rx = v(vdd_rx)
let tx_p = v(xchannel.tx_p) - v(vss_tx)
let tx_n = v(xchannel.tx_n) - v(vss_tx)
let vdd_tx = v(vdd_tx) - v(vss_tx)
wrdata static.dat data_out vdd_rx tx_p tx_n vdd_tx
echo "data_level $&data_level" > static.info
echo "from $&judge_from" >> static.info
echo "end $&run_end" >> static.info
echo "line_from $&line_from" >> static.info
echo "line_to $&line_to" >> static.info
.endc
.end
