model_trip  Trip points of both comparators, channel model
* =============================================================================
* model_trip.sp  Comparator trip points for the channel model
* =============================================================================

.include $ROOT/circuits/receiver_core.spice
.include $ROOT/circuits/rx_monitor.spice

.param span = 0.13

* supplies
* Supplies ramp up from zero, so that both latches and the C-element start clean.
Vdd      vdd       0  pwl(0 0 100n {vdd})
Vlogic   vdd_logic 0  pwl(0 0 100n {vdd_logic})

* node ramps
* Opposite directions about the tap, which the replicas sit at, so that the
* tap stays put. 0.5 mV/ns, as in the comparator bench, because near its trip
* point a latch takes tens of ns to decide, and a faster ramp read 40 mV wide
* at typical.
Brampp   rampp     0  v = v(tap) + pwl(time, 0, -span, 300n, -span, 820n, span, 1340n, -span)
Brampn   rampn     0  v = v(tap) + pwl(time, 0, span, 300n, span, 820n, -span, 1340n, span)
Rrampp   rampp     node_p  50
Rrampn   rampn     node_n  50

* receiver core, read at its monitor ports
Xcore    0 0 0 node_p node_n replica_p replica_n tap out_b_p out_n 0 data_out vdd 0 receiver_core
Cout     data_out 0 2p
Xmon     out_b_p out_n mon_p mon_n vdd_logic 0 rx_monitor
XCW1     mon_p     0  cparasitic c=2f
XCW2     mon_n     0  cparasitic c=2f

.tran 1n 1340n 0 0.25n

.control
set num_threads=1
save v(node_p) v(replica_p) v(node_n) v(replica_n) v(out_b_p) v(out_n) v(vdd)
run
let half = v(vdd)[length(v(vdd))-1]/2
let dp = v(node_p) - v(replica_p)
let dn = v(node_n) - v(replica_n)

* comparator p's complement falls on the up ramp and rises on the down ramp
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(out_b_p)=$&half fall=1 from=250n
meas tran t_fall when v(out_b_p)=$&half rise=1 from=250n
if t_rise > 0 and t_fall > t_rise
  let at_rise = 1
  let at_fall = -1
  meas tran at_rise find dp at=$&t_rise
  meas tran at_fall find dp at=$&t_fall
  let trip_p_rise_mv = 1000*at_rise
  let trip_p_fall_mv = -1000*at_fall
  print trip_p_rise_mv trip_p_fall_mv
else
  echo comparator p did not trip in order
end

* comparator n falls on the first ramp and rises on the second
let t_rise = -1
let t_fall = -1
meas tran t_fall when v(out_n)=$&half fall=1 from=250n
meas tran t_rise when v(out_n)=$&half rise=1 from=250n
if t_fall > 0 and t_rise > t_fall
  let at_rise = 1
  let at_fall = -1
  meas tran at_rise find dn at=$&t_rise
  meas tran at_fall find dn at=$&t_fall
  let trip_n_rise_mv = 1000*at_rise
  let trip_n_fall_mv = -1000*at_fall
  print trip_n_rise_mv trip_n_fall_mv
else
  echo comparator n did not trip in order
end
.endc

.end
