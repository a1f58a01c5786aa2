* aggressor_trip_quad.sp  Lane 0's trip points while the other three lanes toggle 1010

.include $ROOT/circuits/channel_quad.spice
.include $ROOT/circuits/quad_logic_events.spice

* -----------------------------------------------------------------------------
* Conditions
* -----------------------------------------------------------------------------
* Lanes 1 to 3 carry 1010 at 100 Mb/s in phase from the settled start on.
* Lane 0's nodes are driven through 50 ohm with slow ramps about replicas held
* at the tap, as in the comparator bench, so what moves its trip points is
* what reaches the comparators through the shared tail bias, tap and supplies.
* aggressors = 0 holds lanes 1 to 3 at 0 for a reference.
.param aggressors = 1
.param span = 0.2
.include $ROOT/benches/settled_start.inc
.param clock_tx_stop = 1  clock_tx_restart = 2
.param pattern_start = {settled + 5n}
.param ramp_start = {settled}
.param ramp_time = 800n
.param run_end = {ramp_start + 2*ramp_time}
.csparam ramp_start = {ramp_start}
.csparam run_end = {run_end}

.include $ROOT/benches/quad_rig.inc

* data
Vdata0     data_src0 vss_tx 0
Vdata1     data_src1 vss_tx pulse(0 {aggressors*vdd_logic} {pattern_start} 0.2n 0.2n 9.8n 20n)
Vdata2     data_src2 vss_tx pulse(0 {aggressors*vdd_logic} {pattern_start} 0.2n 0.2n 9.8n 20n)
Vdata3     data_src3 vss_tx pulse(0 {aggressors*vdd_logic} {pattern_start} 0.2n 0.2n 9.8n 20n)
Vvss_tx    vss_tx 0 0

* -----------------------------------------------------------------------------
* Lane 0's comparator inputs
* -----------------------------------------------------------------------------
* 0.5 mV/ns keeps the delay error of a trip point under 1 mV. The nodes move
* oppositely, so that the charge that each pushes into the tap cancels.
Bcommon    common  vss_rx v = v(xchannel.xreceiver.tap, vss_rx)
Rcommp     common  xchannel.xreceiver.replica_p0 50
Rcommn     common  xchannel.xreceiver.replica_n0 50
Vramp      ramp    vss_rx pwl(0 {-span} {ramp_start} {-span} {ramp_start + ramp_time} {span}
+                         {ramp_start + 2*ramp_time} {-span})
Brampp     rampp   vss_rx v = v(common, vss_rx) + v(ramp, vss_rx)
Brampn     rampn   vss_rx v = v(common, vss_rx) - v(ramp, vss_rx)
Rrampp     rampp   xchannel.xreceiver.node_p0 50
Rrampn     rampn   xchannel.xreceiver.node_n0 50

.tran 1n {run_end} 0 0.25n
.control
set num_threads=1
save v(xchannel.xreceiver.node_p0) v(xchannel.xreceiver.replica_p0) v(xchannel.xreceiver.node_n0)
+ v(xchannel.xreceiver.replica_n0) v(xchannel.xreceiver.compare_pb0) v(xchannel.xreceiver.compare_n0) v(vdd_rx)
run

let half = v(vdd_rx)[length(v(vdd_rx))-1]/2
let dp = v(xchannel.xreceiver.node_p0) - v(xchannel.xreceiver.replica_p0)
let dn = v(xchannel.xreceiver.node_n0) - v(xchannel.xreceiver.replica_n0)
let out_b_p = v(xchannel.xreceiver.compare_pb0)
let out_n = v(xchannel.xreceiver.compare_n0)
let idle_at = ramp_start - 10e-9

* comparator p: its complement idles high, falls on the up ramp, rises on the down ramp
let idle = -1
let t_rise = -1
let t_fall = -1
meas tran idle find out_b_p at=$&idle_at
meas tran t_rise when out_b_p=$&half fall=1 from=$&ramp_start
meas tran t_fall when out_b_p=$&half rise=1 from=$&ramp_start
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
meas tran idle find out_n at=$&idle_at
meas tran t_fall when out_n=$&half fall=1 from=$&ramp_start
meas tran t_rise when out_n=$&half rise=1 from=$&ramp_start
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

let cpu_seconds = `python3 $ROOT/scripts/cpu_seconds.py`
let cpu_minutes_per_us = cpu_seconds/60/(run_end*1e6)
print cpu_minutes_per_us
.endc
.end
