model_quad_reference  First 40 bits of the PRBS on four lanes, quad model
* =============================================================================
* model_quad_reference.sp  Four-lane delay against which the quad model is held
* =============================================================================

.include $ROOT/circuits/channel_quad.spice
.include $ROOT/circuits/quad_logic_events.spice
.include $ROOT/benches/stimulus.inc

* conditions as in prbs_quad.sp, with the record cut after 40 bits
.param bitrate = 1e8
.include $ROOT/benches/settled_start.inc
.param clock_tx_stop = 1  clock_tx_restart = 2
.param prbs_start = {settled + 5n}
.param prbs_end = {prbs_start + 40/bitrate}
.csparam bit_time = {1/bitrate}
.csparam prbs_start = {prbs_start}

.include $ROOT/benches/quad_rig.inc

* the sequence from bits 0, 32, 64 and 96 on, one phase a lane
Xdata0     data_src0 vss_tx prbs7        bit_time={1/bitrate} start={prbs_start} high={vdd_logic}
Xdata1     data_src1 vss_tx prbs7_from32 bit_time={1/bitrate} start={prbs_start} high={vdd_logic}
Xdata2     data_src2 vss_tx prbs7_from64 bit_time={1/bitrate} start={prbs_start} high={vdd_logic}
Xdata3     data_src3 vss_tx prbs7_from96 bit_time={1/bitrate} start={prbs_start} high={vdd_logic}
Vvss_tx    vss_tx 0 0

.tran 1n {prbs_end + 20n}
.control
set num_threads=1
save v(data_in0) v(data_in1) v(data_in2) v(data_in3) v(data_out0) v(data_out1) v(data_out2) v(data_out3)
+ v(vdd_rx) v(vss_tx)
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
wrdata quad_reference.dat data_in0 data_in1 data_in2 data_in3 data_out0 data_out1 data_out2 data_out3 vdd_rx
echo "lanes 4" > quad_reference.info
echo "bit_time $&bit_time" >> quad_reference.info
echo "start $&prbs_start" >> quad_reference.info
echo "bits 40" >> quad_reference.info
echo "input_threshold 0.6" >> quad_reference.info
.endc
.end
