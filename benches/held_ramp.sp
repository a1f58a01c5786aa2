* held_ramp.sp  PRBS through a ground triangle held 400 ns each way

.include $ROOT/circuits/channel.spice
.include $ROOT/circuits/logic_events.spice
.include $ROOT/benches/stimulus.inc

* conditions
.param bitrate = 1e8
.param ground_slew = 500
.include $ROOT/benches/settled_start.inc
.param clock_tx_stop = 1  clock_tx_restart = 2
.param prbs_start = {settled + 5n}
.param prbs_end = {prbs_start + 127/bitrate}
* Each slope lasts 400 ns whatever the slew, so the peak is the slew times
* 400 ns (200 V at 500 V/us), and the triangle ends 370 ns before the PRBS.
.param ramp_start = {prbs_start + 100n}
.param ramp_half = 400n
.param ramp_peak = {ground_slew*1e6*ramp_half}
.csparam bit_time = {1/bitrate}
.csparam prbs_start = {prbs_start}
.csparam run_us = {(prbs_end + 20n)*1e6}

.include $ROOT/benches/channel_rig.inc

* data and the transmit ground
Xdata      data_src vss_tx prbs7 bit_time={1/bitrate} start={prbs_start} high={vdd_logic}
Vvss_tx    vss_tx 0 pwl(0 0 {ramp_start} 0 {ramp_start + ramp_half} {ramp_peak} {ramp_start + 2*ramp_half} 0)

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
wrdata bits.dat data_in data_out vdd_rx
echo "bit_time $&bit_time" > bits.info
echo "start $&prbs_start" >> bits.info
echo "bits 127" >> bits.info
echo "input_threshold 0.6" >> bits.info
let cpu_seconds = `python3 $ROOT/scripts/cpu_seconds.py`
let cpu_minutes_per_us = cpu_seconds/60/run_us
print cpu_minutes_per_us
.endc
.end
