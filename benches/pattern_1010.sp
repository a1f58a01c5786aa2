* pattern_1010.sp  1010 at exactly half the clock rate

.include $ROOT/circuits/channel.spice
.include $ROOT/circuits/logic_events.spice

* conditions
.include $ROOT/benches/alternating.inc

.tran 1n {pattern_end + 20n}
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
echo "bit_time 1e-8" > bits.info
echo "start $&pattern_start" >> bits.info
echo "bits $&pattern_bits" >> bits.info
echo "input_threshold 0.6" >> bits.info
.endc
.end
