* prbs.sp  127-bit PRBS through the whole channel

.include $ROOT/circuits/channel.spice
.include $ROOT/circuits/logic_events.spice
.include $ROOT/benches/stimulus.inc

* conditions
.param bitrate = 1e8
.include $ROOT/benches/settled_start.inc
.param clock_tx_stop = 1  clock_tx_restart = 2
* data edges fall 5 ns after a clock_tx rising edge, mid-way in the allowed 3 to 7 ns
.param prbs_start = {settled + 5n}
.param prbs_end = {prbs_start + 127/bitrate}
.csparam bit_time = {1/bitrate}
.csparam prbs_start = {prbs_start}
.csparam run_us = {(prbs_end + 20n)*1e6}

.include $ROOT/benches/channel_rig.inc

* data: the complement of the first bit for 400 ns while a refresh runs, then the PRBS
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
