* supply_current.sp  All four rails with a 100 Mb/s 1010 pattern

.include $ROOT/circuits/channel.spice
.include $ROOT/circuits/logic_cells.spice

* conditions
* The logic is kit cells at transistor level here, so that its rails' current
* is counted; the current is averaged over 20 whole clock periods well inside
* the pattern.
.include $ROOT/benches/alternating.inc
.param average_from = {pattern_start + 200n}
.param average_to = {average_from + 400n}
.csparam average_from = {average_from}
.csparam average_to = {average_to}

* The kit cells' inner nodes hold a few fF, on which the 1 fC charge tolerance
* of the other decks lets a regenerating cell run away within one step
* (doc/failures.md, entry 34), so this deck tightens it tenfold.
.option chgtol=1e-16

.tran 1n {pattern_end + 20n}
.control
set num_threads=1
save v(data_in) v(data_out) v(vdd_rx) v(vss_tx) i(vvdd_tx) i(vlogic_tx) i(vvdd_rx) i(vlogic_rx)
run
let total = -(i(vvdd_tx) + i(vlogic_tx) + i(vvdd_rx) + i(vlogic_rx))
meas tran total_a avg total from=$&average_from to=$&average_to
meas tran tx_a avg i(vvdd_tx) from=$&average_from to=$&average_to
meas tran rx_a avg i(vvdd_rx) from=$&average_from to=$&average_to
let total_ma = total_a*1e3
let vdd_tx_ma = -tx_a*1e3
let vdd_rx_ma = -rx_a*1e3
print total_ma vdd_tx_ma vdd_rx_ma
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
