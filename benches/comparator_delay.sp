comparator delay for a node pulse, across the input range
* =============================================================================
* comparator_delay.sp  Delay of both comparators for a node pulse
* =============================================================================

.include $ROOT/circuits/receiver_core.spice
.include $ROOT/circuits/rx_monitor.spice

* -----------------------------------------------------------------------------
* Conditions
* -----------------------------------------------------------------------------
* The node pulse is a 0.4 V step with a 0.2 ns edge through a high-pass of
* 1.3 ns, as a line edge arrives through the barrier at the node's own RC, so
* it peaks at 0.37 V. Delay is taken from the start of the step to vdd/2 at
* the comparator's output.
.param cm_offset = 0
.param amplitude = 0.4
.param tau       = 1.3n
.param edge      = 0.2n
.param set_low   = 300n
.param first     = 400n
.param second    = 500n
.param run_end   = 600n
.csparam first   = {first}
.csparam second  = {second}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Supplies ramp up from zero, as in the comparator bench, so that both latches
* start from a defined state.
Vdd      vdd       0  pwl(0 0 100n {vdd})
Vlogic   vdd_logic 0  pwl(0 0 100n {vdd_logic})

* -----------------------------------------------------------------------------
* Common mode and node pulses
* -----------------------------------------------------------------------------
* The replicas sit at the tap plus cm_offset. The pulse moves the nodes in
* opposite directions, as a data edge does. The step at set_low sets
* comparator p low and comparator n high, and the steps at first and second
* are measured.
Bcommon  common    0  v = v(tap) + {cm_offset}*v(vdd)/{vdd}
Rcommp   common    replica_p  50
Rcommn   common    replica_n  50

Vsquare  square    0  pwl(0 0 {set_low} 0 {set_low + edge} {-amplitude}
+                          {first} {-amplitude} {first + edge} 0
+                          {second} 0 {second + edge} {-amplitude})
Cpulse   square    pulse  {tau/1k}
Rpulse   pulse     0      1k
Bnodep   drivep    0  v = v(common) + v(pulse)
Bnoden   driven    0  v = v(common) - v(pulse)
Rdrivep  drivep    node_p  50
Rdriven  driven    node_n  50

* -----------------------------------------------------------------------------
* Receiver core and its loads, as in the comparator bench
* -----------------------------------------------------------------------------
Xcore    0 0 0 node_p node_n replica_p replica_n tap out_b_p out_n 0 data_out vdd 0 receiver_core
Cout     data_out  0  2p
Xmon     out_b_p out_n mon_p mon_n vdd_logic 0 rx_monitor
XCW1     mon_p     0  cparasitic c=2f
XCW2     mon_n     0  cparasitic c=2f

.tran 10p {run_end} 0 0.1n

.control
set num_threads=1
save v(out_b_p) v(out_n) v(vdd)
run

let half = v(vdd)[length(v(vdd))-1]/2
let before_first = first - 5e-9
let before_second = second - 5e-9
let first_end = first + 50e-9
let second_end = second + 50e-9

* comparator p: its complement falls on the rising pulse, rises on the falling one
let state_low = -1
let state_high = 1000
let t_rise = -1
let t_fall = -1
meas tran state_low find v(out_b_p) at=$&before_first
meas tran state_high find v(out_b_p) at=$&before_second
meas tran t_rise when v(out_b_p)=$&half fall=1 from=$&first to=$&first_end
meas tran t_fall when v(out_b_p)=$&half rise=1 from=$&second to=$&second_end
if state_low > half and state_high < half and t_rise > first and t_fall > second
  let delay_p_rise_ns = 1e9*(t_rise - first)
  let delay_p_fall_ns = 1e9*(t_fall - second)
  print delay_p_rise_ns delay_p_fall_ns
else
  echo comparator p did not follow the pulses
end

* comparator n: its output falls on the first measured pulse, rises on the second
let state_low = 1000
let state_high = -1
let t_rise = -1
let t_fall = -1
meas tran state_high find v(out_n) at=$&before_first
meas tran state_low find v(out_n) at=$&before_second
meas tran t_fall when v(out_n)=$&half fall=1 from=$&first to=$&first_end
meas tran t_rise when v(out_n)=$&half rise=1 from=$&second to=$&second_end
if state_high > half and state_low < half and t_fall > first and t_rise > second
  let delay_n_fall_ns = 1e9*(t_fall - first)
  let delay_n_rise_ns = 1e9*(t_rise - second)
  print delay_n_rise_ns delay_n_fall_ns
else
  echo comparator n did not follow the pulses
end
.endc

.end
