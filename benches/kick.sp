* kick.sp  Quiet line's node against its replica during refresh edges

.include $ROOT/circuits/channel.spice

* conditions
* data static, so every refresh edge is on one line alone
.param tx_on = 0  rx_on = 0  tx_ramp = 200n  rx_ramp = 200n
.param clock_tx_stop = 1  clock_tx_restart = 2
.param judge_from = 350n
.param run_end = 900n
.csparam judge_from = {judge_from}

.include $ROOT/benches/channel_rig.inc

* data held at 0
Vdata      data_src vss_tx 0
Vvss_tx    vss_tx 0 0

.tran 1n {run_end}
.control
set num_threads=1
save v(xchannel.tx_p) v(xchannel.tx_n) v(xchannel.rx_p) v(xchannel.rx_n) v(xchannel.xreceiver.replica_p) v(xchannel.xreceiver.replica_n) v(vdd_tx) v(vss_tx)
run
set wr_singlescale
set wr_vecnames
let tx_p = v(xchannel.tx_p) - v(vss_tx)
let tx_n = v(xchannel.tx_n) - v(vss_tx)
let node_p = v(xchannel.rx_p)
let node_n = v(xchannel.rx_n)
let replica_p = v(xchannel.xreceiver.replica_p)
let replica_n = v(xchannel.xreceiver.replica_n)
let vdd_tx = v(vdd_tx) - v(vss_tx)
wrdata kick.dat tx_p tx_n node_p replica_p node_n replica_n vdd_tx
echo "from $&judge_from" > kick.info
echo "window 20e-9" >> kick.info
echo "guard 30e-9" >> kick.info
.endc
.end
