* ground_ramp.sp  PRBS through a 10 V ground triangle between the sides

.include $ROOT/circuits/channel.spice
.include $ROOT/circuits/logic_events.spice
.include $ROOT/benches/stimulus.inc

* conditions
.param bitrate = 1e8
.param ground_slew = 20
.include $ROOT/benches/settled_start.inc
.param clock_tx_stop = 1  clock_tx_restart = 2
.param prbs_start = {settled + 5n}
.param prbs_end = {prbs_start + 127/bitrate}
* the triangle starts 100 ns into the PRBS and ends within it at 20 V/us and faster
.param ramp_start = {prbs_start + 100n}
.param ramp_half = {10/(ground_slew*1e6)}
.csparam bit_time = {1/bitrate}
.csparam prbs_start = {prbs_start}

.include $ROOT/benches/channel_rig.inc

* data and the transmit ground
Xdata      data_src vss_tx prbs7 bit_time={1/bitrate} start={prbs_start} high={vdd_logic}
Vvss_tx    vss_tx 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp_half} 10 {ramp_start + 2*ramp_half} 0)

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
wrdata bits.dat data_in data_out vdd_rx v(vss_tx)
echo "bit_time $&bit_time" > bits.info
echo "start $&prbs_start" >> bits.info
echo "bits 127" >> bits.info
echo "input_threshold 0.6" >> bits.info
.endc
.end
