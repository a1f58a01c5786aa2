* clock_stop.sp  Watchdog forces the output high when refresh stops

.include $ROOT/circuits/channel.spice
.include $ROOT/circuits/logic_events.spice

* conditions
* clock_tx stops while low and restarts 1.2 us later
.include $ROOT/benches/settled_start.inc
.param clock_tx_stop = {settled + 12n}
.param clock_tx_restart = 1652n
.param run_end = 2440n
.csparam clock_tx_stop = {clock_tx_stop}
.csparam clock_tx_restart = {clock_tx_restart}
.csparam run_end = {run_end}

.include $ROOT/benches/channel_rig.inc

* data held at 0
Vdata      data_src vss_tx 0
Vvss_tx    vss_tx 0 0

.tran 1n {run_end}
.control
set num_threads=1
save v(data_out) v(vdd_rx)
run
set wr_singlescale
set wr_vecnames
let data_out = v(data_out)
let vdd_rx = v(vdd_rx)
wrdata stop.dat data_out vdd_rx
echo "stop $&clock_tx_stop" > stop.info
echo "restart $&clock_tx_restart" >> stop.info
echo "end $&run_end" >> stop.info
.endc
.end
