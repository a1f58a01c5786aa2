* prbs_quad.sp  127-bit PRBS on each of four lanes on one shared bias

.include $ROOT/circuits/channel_quad.spice
.include $ROOT/circuits/quad_logic_events.spice
.include $ROOT/benches/stimulus.inc

* conditions
.param bitrate = 1e8
.include $ROOT/benches/settled_start.inc
.param clock_tx_stop = 1  clock_tx_restart = 2
* data edges fall 5 ns after a clock_tx rising edge, mid-way in the allowed 3 to 7 ns
.param prbs_start = {settled + 5n}
.param prbs_end = {prbs_start + 127/bitrate}
.param run_end = {prbs_end + 20n}
.csparam bit_time = {1/bitrate}
.csparam prbs_start = {prbs_start}
.csparam run_us = {run_end*1e6}

.include $ROOT/benches/quad_rig.inc

* data
* The lanes carry the sequence from bits 0, 32, 64 and 96 on, so that their
* edges seldom line up. Each is held at the complement of its first bit for
* 400 ns while a refresh runs.
Xdata0     data_src0 vss_tx prbs7        bit_time={1/bitrate} start={prbs_start} high={vdd_logic}
Xdata1     data_src1 vss_tx prbs7_from32 bit_time={1/bitrate} start={prbs_start} high={vdd_logic}
Xdata2     data_src2 vss_tx prbs7_from64 bit_time={1/bitrate} start={prbs_start} high={vdd_logic}
Xdata3     data_src3 vss_tx prbs7_from96 bit_time={1/bitrate} start={prbs_start} high={vdd_logic}
Vvss_tx    vss_tx 0 0

.tran 1n {run_end}
.control
set num_threads=1
save v(data_in0) v(data_in1) v(data_in2) v(data_in3) v(data_out0) v(data_out1) v(data_out2) v(data_out3)
+ v(vdd_rx) v(vss_tx) v(xchannel.xreceiver.tap)
run
set wr_singlescale
set wr_vecnames
let data_in0 = v(data_in0) - v(vss_tx)
let data_in1 = v(data_in1) - v(vss_tx)
let data_in2 = v(data_in2) - v(vss_tx)
let data_in3 = v(data_in3) - v(vss_tx)
let data_out0 = v(data_out0)
let data_out1 = v(data_out1)
let data_out2 = v(data_out2)
let data_out3 = v(data_out3)
let vdd_rx = v(vdd_rx)
let tap = v(xchannel.xreceiver.tap)
wrdata bits.dat data_in0 data_out0 data_in1 data_out1 data_in2 data_out2 data_in3 data_out3 vdd_rx tap
echo "lanes 4" > bits.info
echo "bit_time $&bit_time" >> bits.info
echo "start $&prbs_start" >> bits.info
echo "bits 127" >> bits.info
echo "input_threshold 0.6" >> bits.info
let cpu_seconds = `python3 $ROOT/scripts/cpu_seconds.py`
let cpu_minutes_per_us = cpu_seconds/60/run_us
print cpu_minutes_per_us
.endc
.end
