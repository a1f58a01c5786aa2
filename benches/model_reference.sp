model_reference  First 40 bits of the PRBS through the whole channel
* =============================================================================
* model_reference.sp  Transistor-level delay against which the model is held
* =============================================================================

.include $ROOT/circuits/channel.spice
.include $ROOT/circuits/logic_events.spice
.include $ROOT/benches/stimulus.inc

* conditions as in prbs.sp, with the record cut after 40 bits
.param bitrate = 1e8
.include $ROOT/benches/settled_start.inc
.param clock_tx_stop = 1  clock_tx_restart = 2
.param prbs_start = {settled + 5n}
.param prbs_end = {prbs_start + 40/bitrate}
.csparam bit_time = {1/bitrate}
.csparam prbs_start = {prbs_start}

.include $ROOT/benches/channel_rig.inc

Xdata      data_src vss_tx prbs7 bit_time={1/bitrate} start={prbs_start} high={vdd_logic}
Vvss_tx    vss_tx 0 0

.tran 1n {prbs_end + 20n}
.control
set num_threads=1
save v(data_in) v(data_out) v(vdd_rx) v(vss_tx)
run
set wr_singlescale
set wr_vecnames
let data_in = v(data_in) - v(vss_tx)
let data_out = v(data_out)
let vdd_rx = v(vdd_rx)
wrdata reference.dat data_in data_out vdd_rx
echo "bit_time $&bit_time" > reference.info
echo "start $&prbs_start" >> reference.info
echo "bits 40" >> reference.info
echo "input_threshold 0.6" >> reference.info
.endc
.end
