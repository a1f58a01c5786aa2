comparator trip points, receiver with quasi-static node ramps
* =============================================================================
* comparator.sp  Trip points of both comparators against their replicas
* =============================================================================

.include $ROOT/circuits/receiver_core.spice
.include $ROOT/circuits/rx_monitor.spice

.param span = 0.2
.param cm_offset = 0

* supplies
* Supplies ramp up from zero, because the operating point of both latches and
* the C-element at -40 C fails to converge for some mismatch samples.
Vdd      vdd       0  pwl(0 0 100n {vdd})
Vlogic   vdd_logic 0  pwl(0 0 100n {vdd_logic})

* common mode
* Both replicas are held at the tap plus cm_offset, which spans the input range
* that a ground ramp and the tap's own move take the comparators through. The
* offset comes in with the supply, so no input is driven below ground.
Bcommon  common    0  v = v(tap) + {cm_offset}*v(vdd)/{vdd}
Rcommp   common    replica_p  50
Rcommn   common    replica_n  50

* node ramps
* Each node ramps about its replica. The nodes move in opposite directions,
* so that the charge that each pushes into the tap cancels. 0.5 mV/ns keeps
* the delay error of a trip point under 1 mV.
Vramp    ramp      0  pwl(0 {-span} 300n {-span} 1100n {span} 1900n {-span})
Brampp   rampp     0  v = v(common) + v(ramp)
Brampn   rampn     0  v = v(common) - v(ramp)
Rrampp   rampp     node_p  50
Rrampn   rampn     node_n  50

* receiver core
* The core's own comparators are driven through its node ports. The transmit
* plates sit at ground, and set is low. Comparator p's output is read at its
* complement, the core's monitor port, because only ports reach a probe of the
* drawn core.
Xcore    0 0 0 node_p node_n replica_p replica_n tap out_b_p out_n 0 data_out vdd 0 receiver_core

* loads, as in the receiver
Cout     data_out 0 2p
Xmon     out_b_p out_n mon_p mon_n vdd_logic 0 rx_monitor
XCW1     mon_p     0  cparasitic c=2f
XCW2     mon_n     0  cparasitic c=2f

* The step is held to a fraction of the ramp's 0.5 mV/ns, because a step that
* meets a latch leaving its trip point can stall the solver (doc/failures.md,
* entry 21).
.tran 1n 1900n 0 0.25n

.control
set num_threads=1
save v(node_p) v(replica_p) v(node_n) v(replica_n) v(out_b_p) v(out_n) v(vdd)
run

let half = v(vdd)[length(v(vdd))-1]/2
let dp = v(node_p) - v(replica_p)
let dn = v(node_n) - v(replica_n)

* comparator p: its complement idles high, falls on the up ramp, rises on the down ramp
let idle = -1
let t_rise = -1
let t_fall = -1
meas tran idle find v(out_b_p) at=250n
meas tran t_rise when v(out_b_p)=$&half fall=1 from=250n
meas tran t_fall when v(out_b_p)=$&half rise=1 from=250n
if idle > half and t_rise > 0 and t_fall > t_rise
  let at_rise = 1
  let at_fall = -1
  meas tran at_rise find dp at=$&t_rise
  meas tran at_fall find dp at=$&t_fall
  let trip_p_rise_mv = 1000*at_rise
  let trip_p_fall_mv = -1000*at_fall
  print trip_p_rise_mv
  print trip_p_fall_mv
else
  echo comparator p did not trip in order
end

* comparator n: idles high, falls on the first ramp, rises on the second
let idle = -1
let t_rise = -1
let t_fall = -1
meas tran idle find v(out_n) at=250n
meas tran t_fall when v(out_n)=$&half fall=1 from=250n
meas tran t_rise when v(out_n)=$&half rise=1 from=250n
if idle > half and t_fall > 0 and t_rise > t_fall
  let at_rise = 1
  let at_fall = -1
  meas tran at_rise find dn at=$&t_rise
  meas tran at_fall find dn at=$&t_fall
  let trip_n_rise_mv = 1000*at_rise
  let trip_n_fall_mv = -1000*at_fall
  print trip_n_rise_mv
  print trip_n_fall_mv
else
  echo comparator n did not trip in order
end
.endc

.end
