* supply_current_quad.sp  Four lanes' rails with 1010 at 100 Mb/s, logic event-driven

.include $ROOT/circuits/channel_quad.spice
.include $ROOT/circuits/quad_logic_events.spice

* -----------------------------------------------------------------------------
* Conditions
* -----------------------------------------------------------------------------
* Edges fall 5 ns after each clock_tx rising edge, every lane in phase. The
* current is averaged over 20 whole clock periods well inside the pattern.
.include $ROOT/benches/settled_start.inc
.param clock_tx_stop = 1  clock_tx_restart = 2
.param pattern_start = {settled + 5n}
.param pattern_bits = 80
.param pattern_end = {pattern_start + pattern_bits*10n}
.param average_from = {pattern_start + 200n}
.param average_to = {average_from + 400n}
.csparam pattern_start = {pattern_start}
.csparam pattern_bits = {pattern_bits}
.csparam average_from = {average_from}
.csparam average_to = {average_to}
.csparam run_us = {(pattern_end + 20n)*1e6}

.include $ROOT/benches/quad_rig.inc

Vdata0     data_src0 vss_tx pulse(0 {vdd_logic} {pattern_start} 0.2n 0.2n 9.8n 20n {pattern_bits/2})
Vdata1     data_src1 vss_tx pulse(0 {vdd_logic} {pattern_start} 0.2n 0.2n 9.8n 20n {pattern_bits/2})
Vdata2     data_src2 vss_tx pulse(0 {vdd_logic} {pattern_start} 0.2n 0.2n 9.8n 20n {pattern_bits/2})
Vdata3     data_src3 vss_tx pulse(0 {vdd_logic} {pattern_start} 0.2n 0.2n 9.8n 20n {pattern_bits/2})
Vvss_tx    vss_tx 0 0

.tran 1n {pattern_end + 20n}
.control
set num_threads=1
save v(data_in0) v(data_in1) v(data_in2) v(data_in3) v(data_out0) v(data_out1) v(data_out2) v(data_out3)
+ v(vdd_rx) v(vss_tx) i(vvdd_tx) i(vlogic_tx) i(vvdd_rx) i(vlogic_rx)
run

* each side's analog supply and logic rail
* The logic rails carry the line cells, the monitors and the logic view's pin
* buffers, not the sequential logic, which runs in Icarus.
let tx_a = 1
let rx_a = 1
let logic_tx_a = 1
let logic_rx_a = 1
meas tran tx_a avg i(vvdd_tx) from=$&average_from to=$&average_to
meas tran rx_a avg i(vvdd_rx) from=$&average_from to=$&average_to
meas tran logic_tx_a avg i(vlogic_tx) from=$&average_from to=$&average_to
meas tran logic_rx_a avg i(vlogic_rx) from=$&average_from to=$&average_to
if tx_a < 0 and rx_a < 0 and logic_tx_a < 0 and logic_rx_a < 0
  let vdd_tx_ma = -tx_a*1e3
  let vdd_rx_ma = -rx_a*1e3
  let event_logic_ma = -(logic_tx_a + logic_rx_a)*1e3
  print vdd_tx_ma vdd_rx_ma event_logic_ma
else
  echo supply current not measured
end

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
wrdata bits.dat data_in0 data_out0 data_in1 data_out1 data_in2 data_out2 data_in3 data_out3 vdd_rx
echo "lanes 4" > bits.info
echo "bit_time 1e-8" >> bits.info
echo "start $&pattern_start" >> bits.info
echo "bits $&pattern_bits" >> bits.info
echo "input_threshold 0.6" >> bits.info
let cpu_seconds = `python3 $ROOT/scripts/cpu_seconds.py`
let cpu_minutes_per_us = cpu_seconds/60/run_us
print cpu_minutes_per_us
.endc
.end
