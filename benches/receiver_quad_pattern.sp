four-lane receiver core alone, a PRBS phase on each lane's transmit plates
* =============================================================================
* receiver_quad_pattern.sp  Bit errors of the four-lane receiver core alone
* =============================================================================

.include $ROOT/circuits/receiver_core_quad.spice
.include $ROOT/benches/stimulus.inc

* conditions
.param bitrate = 1e8
.param bits = 32
.param pattern_start = 400n
.param run_end = {pattern_start + (bits + 2)/bitrate}
.csparam bit_time = {1/bitrate}
.csparam pattern_start = {pattern_start}
.csparam bits = {bits}

* supplies
* The supply ramps up from zero so that the latches start from a defined state.
Vdd      vdd       0  pwl(0 0 100n {vdd})

* four phases of the sequence, 32 bits apart
Xdata0   pattern0 0 prbs7        bit_time={1/bitrate} start={pattern_start} high={vdd}
Xdata1   pattern1 0 prbs7_from32 bit_time={1/bitrate} start={pattern_start} high={vdd}
Xdata2   pattern2 0 prbs7_from64 bit_time={1/bitrate} start={pattern_start} high={vdd}
Xdata3   pattern3 0 prbs7_from96 bit_time={1/bitrate} start={pattern_start} high={vdd}

* transmit plates
* Each line is an ideal source at the receive side's vdd behind the driver's
* edge resistor. A preamble pulse, inverted on a lane whose pattern is held
* high, ends 50 ns before the pattern, so that every lane's output starts on
* the level opposite to its first bit and the first bit's edge shows.
Vpre     preamble 0 pwl(0 0 {pattern_start - 80n} 0 {pattern_start - 79.8n} {vdd}
+                      {pattern_start - 50n} {vdd} {pattern_start - 49.8n} 0)
Bline_p0 line_p0  0 v = abs(v(pattern0) - v(preamble))
Bline_p1 line_p1  0 v = abs(v(pattern1) - v(preamble))
Bline_p2 line_p2  0 v = abs(v(pattern2) - v(preamble))
Bline_p3 line_p3  0 v = abs(v(pattern3) - v(preamble))
Bline_n0 line_n0  0 v = {vdd} - v(line_p0)
Bline_n1 line_n1  0 v = {vdd} - v(line_p1)
Bline_n2 line_n2  0 v = {vdd} - v(line_p2)
Bline_n3 line_n3  0 v = {vdd} - v(line_p3)
XRp0     line_p0 tx_p0 0 rppd w=1u l=20.5u b=0
XRn0     line_n0 tx_n0 0 rppd w=1u l=20.5u b=0
XRp1     line_p1 tx_p1 0 rppd w=1u l=20.5u b=0
XRn1     line_n1 tx_n1 0 rppd w=1u l=20.5u b=0
XRp2     line_p2 tx_p2 0 rppd w=1u l=20.5u b=0
XRn2     line_n2 tx_n2 0 rppd w=1u l=20.5u b=0
XRp3     line_p3 tx_p3 0 rppd w=1u l=20.5u b=0
XRn3     line_n3 tx_n3 0 rppd w=1u l=20.5u b=0

* four-lane core with its loads
Xcore    tx_p0 tx_n0 tx_p1 tx_n1 tx_p2 tx_n2 tx_p3 tx_n3 0
+        node_p0 node_n0 replica_p0 replica_n0 node_p1 node_n1 replica_p1 replica_n1
+        node_p2 node_n2 replica_p2 replica_n2 node_p3 node_n3 replica_p3 replica_n3 tap
+        monitor_p0 monitor_n0 monitor_p1 monitor_n1 monitor_p2 monitor_n2 monitor_p3 monitor_n3
+        0 0 0 0 data_out0 data_out1 data_out2 data_out3 vdd 0 receiver_core_quad
Cmon_p0  monitor_p0 0 10f
Cmon_n0  monitor_n0 0 10f
Cmon_p1  monitor_p1 0 10f
Cmon_n1  monitor_n1 0 10f
Cmon_p2  monitor_p2 0 10f
Cmon_n2  monitor_n2 0 10f
Cmon_p3  monitor_p3 0 10f
Cmon_n3  monitor_n3 0 10f
Cout0    data_out0 0 2p
Cout1    data_out1 0 2p
Cout2    data_out2 0 2p
Cout3    data_out3 0 2p

.tran 1n {run_end}

.control
set num_threads=1
save v(line_p0) v(line_p1) v(line_p2) v(line_p3) v(data_out0) v(data_out1) v(data_out2) v(data_out3) v(vdd)
run
set wr_singlescale
set wr_vecnames
let data_in0 = v(line_p0)
let data_in1 = v(line_p1)
let data_in2 = v(line_p2)
let data_in3 = v(line_p3)
let data_out0 = v(data_out0)
let data_out1 = v(data_out1)
let data_out2 = v(data_out2)
let data_out3 = v(data_out3)
let vdd_rx = v(vdd)
let threshold = v(vdd)[length(v(vdd))-1]/2
wrdata bits.dat data_in0 data_out0 data_in1 data_out1 data_in2 data_out2 data_in3 data_out3 vdd_rx
echo "bit_time $&bit_time" > bits.info
echo "start $&pattern_start" >> bits.info
echo "bits $&bits" >> bits.info
echo "input_threshold $&threshold" >> bits.info
echo "lanes 4" >> bits.info
.endc

.end
