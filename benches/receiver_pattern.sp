receiver core alone, a PRBS on the barrier's transmit plates
* =============================================================================
* receiver_pattern.sp  Bit errors of the receiver core alone
* =============================================================================

.include $ROOT/circuits/receiver_core.spice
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

* transmit plates
* An ideal source at the receive side's vdd behind the driver's edge
* resistor, so that the plates see the transmitter's source resistance. A
* preamble pulse ends 50 ns before the pattern, so that its falling edge sets
* both comparators and the output low, and the first bit's edge shows.
Xdata    pattern  0 prbs7 bit_time={1/bitrate} start={pattern_start} high={vdd}
Vpre     preamble 0 pwl(0 0 {pattern_start - 80n} 0 {pattern_start - 79.8n} {vdd}
+                      {pattern_start - 50n} {vdd} {pattern_start - 49.8n} 0)
Bline_p  line_p   0 v = v(pattern) + v(preamble)
Bline_n  line_n   0 v = {vdd} - v(line_p)
XRp      line_p tx_p 0 rppd w=1u l=20.5u b=0
XRn      line_n tx_n 0 rppd w=1u l=20.5u b=0

* receiver core with its loads
Xcore    tx_p tx_n 0 node_p node_n replica_p replica_n tap monitor_p monitor_n 0 data_out vdd 0 receiver_core
Cmon_p   monitor_p 0 10f
Cmon_n   monitor_n 0 10f
Cout     data_out  0 2p

.tran 1n {run_end}

.control
set num_threads=1
save v(line_p) v(data_out) v(vdd)
run
set wr_singlescale
set wr_vecnames
let data_in = v(line_p)
let data_out = v(data_out)
let vdd_rx = v(vdd)
let threshold = v(vdd)[length(v(vdd))-1]/2
wrdata bits.dat data_in data_out vdd_rx
echo "bit_time $&bit_time" > bits.info
echo "start $&pattern_start" >> bits.info
echo "bits $&bits" >> bits.info
echo "input_threshold $&threshold" >> bits.info
.endc

.end
