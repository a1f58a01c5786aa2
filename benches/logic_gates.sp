logic_gates: synthesised tx_refresh and rx_watchdog on kit standard cells
* =============================================================================
* logic_gates.sp  Synthesised refresh and watchdog logic at transistor level
* =============================================================================

.include $ROOT/build/logic/tx_refresh.spice
.include $ROOT/build/logic/rx_watchdog.spice

.csparam half = {vdd_logic/2}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

Vtx      vdd_tx  0  {vdd_logic}
Vrx      vdd_rx  0  {vdd_logic}

* -----------------------------------------------------------------------------
* Stimulus, 50 ohm and 0.2 ns edges
* -----------------------------------------------------------------------------
* clock_tx crosses half supply at 10 ns + k 20 ns and stops after 890 ns.
* data follows the interface rule, changing data_phase after a rising clock_tx
* edge or one 10 ns bit later: 24 bits from 390 ns + data_phase, then idle at 0.
* The row runs both ends of the 3 ns to 7 ns window.
.param data_phase = 5
.param shift = {(data_phase - 5)*1n}

Vclock_tx  clock_tx_s  0  PULSE(0 {vdd_logic} 9.9n 0.2n 0.2n 9.8n 20n 45)
Rclock_tx  clock_tx_s  clock_tx  50
Vclock_rx  clock_rx_s  0  PULSE(0 {vdd_logic} 13.6n 0.2n 0.2n 9.8n 20n)
Rclock_rx  clock_rx_s  clock_rx  50
Vreset     reset_s     0  PWL(0 0 99.9n 0 100.1n {vdd_logic})
Rreset_tx  reset_s     reset_tx  50
Rreset_rx  reset_s     reset_rx  50

* bits 1010 1010 1100 1110 0010 1100
Vdata  data_s  0  PWL(0 0
+ {394.9n+shift} 0          {395.1n+shift} {vdd_logic}  {404.9n+shift} {vdd_logic}  {405.1n+shift} 0
+ {414.9n+shift} 0          {415.1n+shift} {vdd_logic}  {424.9n+shift} {vdd_logic}  {425.1n+shift} 0
+ {434.9n+shift} 0          {435.1n+shift} {vdd_logic}  {444.9n+shift} {vdd_logic}  {445.1n+shift} 0
+ {454.9n+shift} 0          {455.1n+shift} {vdd_logic}  {464.9n+shift} {vdd_logic}  {465.1n+shift} 0
+ {474.9n+shift} 0          {475.1n+shift} {vdd_logic}  {494.9n+shift} {vdd_logic}  {495.1n+shift} 0
+ {514.9n+shift} 0          {515.1n+shift} {vdd_logic}  {544.9n+shift} {vdd_logic}  {545.1n+shift} 0
+ {574.9n+shift} 0          {575.1n+shift} {vdd_logic}  {584.9n+shift} {vdd_logic}  {585.1n+shift} 0
+ {594.9n+shift} 0          {595.1n+shift} {vdd_logic}  {614.9n+shift} {vdd_logic}  {615.1n+shift} 0)
Rdata  data_s  data  50

* -----------------------------------------------------------------------------
* Devices under test
* -----------------------------------------------------------------------------

Xtx  clock_tx reset_tx data line_p line_n vdd_tx 0 tx_refresh
Xrx  clock_rx reset_rx monitor_p monitor_n force_high vdd_rx 0 rx_watchdog

* monitors as rx_monitor presents them: line_p and the complement of line_n
Xmonitor_p  monitor_p  line_p  vdd_rx  0  sg13g2_buf_1
Xmonitor_n  monitor_n  line_n  vdd_rx  0  sg13g2_inv_1

* loads: level shifter inputs and the wire to them
XCline_p      line_p      0  cparasitic c=10f
XCline_n      line_n      0  cparasitic c=10f
XCforce_high  force_high  0  cparasitic c=10f

.save v(reset_tx) v(data) v(line_p) v(line_n) v(monitor_p) v(monitor_n) v(force_high) i(Vtx) i(Vrx)
.tran 1n 1550n

.control
set num_threads=1
let cpu_start = `python3 $ROOT/scripts/cpu_seconds.py`
run
let cpu_end = `python3 $ROOT/scripts/cpu_seconds.py`
let cpu_s_per_us = (cpu_end - cpu_start) / 1.55

let failed = 0
let line_bound = 1e-9

* refresh from reset release
let first_flip_ns = -1
let flip_width_ns = -1
let flip_n_offset_ns = -1
let refresh_period_ns = -1
meas tran t_reset when v(reset_tx)=half rise=1
meas tran t_p_rise1 when v(line_p)=half rise=1
meas tran t_p_fall1 when v(line_p)=half fall=1
meas tran t_p_rise2 when v(line_p)=half rise=2
meas tran t_n_fall1 when v(line_n)=half fall=1
if t_p_rise1 > t_reset
  let first_flip_ns = (t_p_rise1 - t_reset) * 1e9
  let flip_width_ns = (t_p_fall1 - t_p_rise1) * 1e9
  let flip_n_offset_ns = (t_n_fall1 - t_p_rise1) * 1e9
  let refresh_period_ns = (t_p_rise2 - t_p_rise1) * 1e9
else
  let failed = failed + 1
end

* lines against data, 8 rising and 8 falling data edges after the last
* refresh edge at 390.4 ns; an edge counts only when both lines follow it
* within line_bound, so a refresh flip during the data is a failure
let line_delay_ns = 0
let line_skew_ns = 0
let edges = 0
let k = 1
while k <= 8
  let t_data = -1
  let t_p = -1
  let t_n = -1
  meas tran t_data when v(data)=half td=391n rise=$&k
  meas tran t_p when v(line_p)=half td=391n rise=$&k
  meas tran t_n when v(line_n)=half td=391n fall=$&k
  if t_data > 0 & t_p > t_data & t_n > t_data & t_p < t_data + line_bound & t_n < t_data + line_bound
    let delay_p = (t_p - t_data) * 1e9
    let delay_n = (t_n - t_data) * 1e9
    let skew = abs(delay_p - delay_n)
    if delay_p > line_delay_ns
      let line_delay_ns = delay_p
    end
    if delay_n > line_delay_ns
      let line_delay_ns = delay_n
    end
    if skew > line_skew_ns
      let line_skew_ns = skew
    end
    let edges = edges + 1
  end
  let t_data = -1
  let t_p = -1
  let t_n = -1
  meas tran t_data when v(data)=half td=391n fall=$&k
  meas tran t_p when v(line_p)=half td=391n fall=$&k
  meas tran t_n when v(line_n)=half td=391n rise=$&k
  if t_data > 0 & t_p > t_data & t_n > t_data & t_p < t_data + line_bound & t_n < t_data + line_bound
    let delay_p = (t_p - t_data) * 1e9
    let delay_n = (t_n - t_data) * 1e9
    let skew = abs(delay_p - delay_n)
    if delay_p > line_delay_ns
      let line_delay_ns = delay_p
    end
    if delay_n > line_delay_ns
      let line_delay_ns = delay_n
    end
    if skew > line_skew_ns
      let line_skew_ns = skew
    end
    let edges = edges + 1
  end
  let k = k + 1
end
let failed = failed + 16 - edges

* force_high after reset and after clock_tx stops
let force_high_release_ns = -1
let force_high_delay_ns = -1
meas tran t_monitor_first when v(monitor_p)=half rise=1
meas tran t_force_fall when v(force_high)=half fall=1
meas tran t_monitor_p_last when v(monitor_p)=half rise=last
meas tran t_monitor_n_last when v(monitor_n)=half fall=last
meas tran t_force_rise when v(force_high)=half rise=1 td=900n
let t_caught_last = t_monitor_p_last
if t_monitor_n_last > t_caught_last
  let t_caught_last = t_monitor_n_last
end
if t_force_fall > t_monitor_first & t_force_rise > t_caught_last
  let force_high_release_ns = (t_force_fall - t_monitor_first) * 1e9
  let force_high_delay_ns = (t_force_rise - t_caught_last) * 1e9
else
  let failed = failed + 1
end

* supply current of each side
meas tran i_tx avg i(Vtx) from=150n to=1550n
meas tran i_rx avg i(Vrx) from=150n to=1550n
let tx_current_ua = -i_tx * 1e6
let rx_current_ua = -i_rx * 1e6

echo "first_flip_ns = $&first_flip_ns"
echo "flip_width_ns = $&flip_width_ns"
echo "flip_n_offset_ns = $&flip_n_offset_ns"
echo "refresh_period_ns = $&refresh_period_ns"
echo "line_delay_ns = $&line_delay_ns"
echo "line_skew_ns = $&line_skew_ns"
echo "force_high_release_ns = $&force_high_release_ns"
echo "force_high_delay_ns = $&force_high_delay_ns"
echo "tx_current_ua = $&tx_current_ua"
echo "rx_current_ua = $&rx_current_ua"
echo "cpu_s_per_us = $&cpu_s_per_us"
echo "measure_failures = $&failed"
.endc

.end
