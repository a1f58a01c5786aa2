tap bias with four lanes, ground triangle, aligned refresh and impedance
* =============================================================================
* tap_bias.sp  Tap move under four lanes' ramp and refresh currents
* =============================================================================

.include $ROOT/circuits/receiver_core.spice
.include $ROOT/benches/lane_network.inc

* -----------------------------------------------------------------------------
* Conditions
* -----------------------------------------------------------------------------
* Each slope of the triangle lasts 400 ns at ground_slew, so the peak is 200 V
* at 500 V/us. The refresh steps come once the tap has settled after it.
.param ground_slew   = 500
.param ramp_start    = 500n
.param ramp_half     = 400n
.param ramp_peak     = {ground_slew*1e6*ramp_half}
.param step_up       = 1700n
.param step_down     = 2000n
.param run_end       = 2200n
.csparam ramp_start  = {ramp_start}
.csparam ramp_half   = {ramp_half}
.csparam step_up     = {step_up}
.csparam step_down   = {step_down}

* -----------------------------------------------------------------------------
* Supplies and the transmit ground
* -----------------------------------------------------------------------------
* The supply ramps from zero in the transient, and its DC value serves the .ac.
Vdd       vdd        0  dc {vdd} pwl(0 0 100n {vdd})
Vground   tx_ground  0  pwl(0 0 {ramp_start} 0 {ramp_start + ramp_half} {ramp_peak}
+                           {ramp_start + 2*ramp_half} 0)

* -----------------------------------------------------------------------------
* Transmit lines of four lanes, data static at 0
* -----------------------------------------------------------------------------
* Every true line flips on the same refresh edge, and every complement line
* stays high. Each plate is driven through the driver's edge resistor by a
* source on the transmit ground, so the plates follow the triangle.
Vline_p   line_p     tx_ground  pwl(0 0 {step_up} 0 {step_up + 0.1n} {vdd}
+                                     {step_down} {vdd} {step_down + 0.1n} 0)
Vline_n   line_n     tx_ground  {vdd}
XRP1      line_p     tx_p1      0  rppd w=1u l=20.5u b=0
XRP2      line_p     tx_p2      0  rppd w=1u l=20.5u b=0
XRP3      line_p     tx_p3      0  rppd w=1u l=20.5u b=0
XRP4      line_p     tx_p4      0  rppd w=1u l=20.5u b=0
XRN1      line_n     tx_n1      0  rppd w=1u l=20.5u b=0
XRN2      line_n     tx_n2      0  rppd w=1u l=20.5u b=0
XRN3      line_n     tx_n3      0  rppd w=1u l=20.5u b=0
XRN4      line_n     tx_n4      0  rppd w=1u l=20.5u b=0

* -----------------------------------------------------------------------------
* Receiver core and three more lanes on its tap
* -----------------------------------------------------------------------------
* The extra lanes' comparators take their tail bias from a copy of the core's
* diode. The tap wire across four lanes is taken as 100 fF.
Xcore     tx_p1 tx_n1 tx_ground node_p node_n replica_p replica_n tap
+         monitor_p monitor_n 0 data_out vdd 0 receiver_core
Cmon_p    monitor_p  0  10f
Cmon_n    monitor_n  0  10f
Cout      data_out   0  2p

Xlane2    tx_p2 tx_n2 tx_ground tap vbias vdd 0 lane_network
Xlane3    tx_p3 tx_n3 tx_ground tap vbias vdd 0 lane_network
Xlane4    tx_p4 tx_n4 tx_ground tap vbias vdd 0 lane_network
XRB       vdd        vbias      0  rhigh    w=1u l=39.5u b=0
XMB       vbias      vbias      0  0        sg13_hv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XCW       tap        0          cparasitic c=100f

* impedance probe, silent in the transient
Iprobe    0          tap        dc 0 ac 1

.tran 1n {run_end}

.control
set num_threads=1
save v(tap) v(node_p) v(node_n) v(replica_p) v(replica_n)
let cpu_start = `python3 $ROOT/scripts/cpu_seconds.py`
run

* rest level, just before the triangle
let tap_rest = -1
let rest_from = ramp_start - 100e-9
meas tran tap_rest avg v(tap) from=$&rest_from to=$&ramp_start
let move = abs(v(tap) - tap_rest)

* triangle, held and peak move of each slope
* The falling slope's window takes in the spike where the triangle stops.
let rise_end = ramp_start + ramp_half
let fall_end = ramp_start + 2*ramp_half
let rise_held_from = rise_end - 300e-9
let fall_held_from = fall_end - 300e-9
let fall_window_end = fall_end + 100e-9
let held_rise = -1
let held_fall = -1
let peak_rise = -1
let peak_fall = -1
meas tran held_rise max move from=$&rise_held_from to=$&rise_end
meas tran held_fall max move from=$&fall_held_from to=$&fall_end
meas tran peak_rise max move from=$&ramp_start to=$&rise_end
meas tran peak_fall max move from=$&rise_end to=$&fall_window_end
if tap_rest > 0 and held_rise >= 0 and held_fall >= 0 and peak_rise >= 0 and peak_fall >= 0
  let tap_held_rise_mv = 1000*held_rise
  let tap_held_fall_mv = 1000*held_fall
  let tap_peak_rise_mv = 1000*peak_rise
  let tap_peak_fall_mv = 1000*peak_fall
  print tap_held_rise_mv tap_held_fall_mv tap_peak_rise_mv tap_peak_fall_mv
else
  echo triangle not measured
end

* comparator inputs during the triangle, below and above the rest level
* These are the ends of the input range that the comparators must work over.
let lowest = 10
let highest = -10
foreach input node_p node_n replica_p replica_n
  let least = 10
  let most = -10
  meas tran least min v($input) from=$&ramp_start to=$&fall_window_end
  meas tran most max v($input) from=$&ramp_start to=$&fall_window_end
  if least < lowest
    let lowest = least
  end
  if most > highest
    let highest = most
  end
end
if lowest < 10 and highest > -10
  let input_below_mv = 1000*(tap_rest - lowest)
  let input_above_mv = 1000*(highest - tap_rest)
  print input_below_mv input_above_mv
else
  echo comparator inputs not measured
end

* aligned refresh, tap and the quiet line's node against its replica
let step_up_before = step_up - 50e-9
let step_up_tap_end = step_up + 100e-9
let step_up_kick_end = step_up + 50e-9
let step_down_before = step_down - 50e-9
let step_down_tap_end = step_down + 100e-9
let step_down_kick_end = step_down + 50e-9
let quiet = v(node_n) - v(replica_n)
let tap_before = -1
let quiet_before = 10
let peak_tap = -1
let peak_quiet = -1
meas tran tap_before avg v(tap) from=$&step_up_before to=$&step_up
meas tran quiet_before avg quiet from=$&step_up_before to=$&step_up
let tap_swing = abs(v(tap) - tap_before)
let quiet_swing = abs(quiet - quiet_before)
meas tran peak_tap max tap_swing from=$&step_up to=$&step_up_tap_end
meas tran peak_quiet max quiet_swing from=$&step_up to=$&step_up_kick_end
if tap_before > 0 and abs(quiet_before) < 1 and peak_tap >= 0 and peak_quiet >= 0
  let tap_step_up_mv = 1000*peak_tap
  let kick_up_mv = 1000*peak_quiet
  print tap_step_up_mv kick_up_mv
else
  echo rising refresh step not measured
end

let tap_before = -1
let quiet_before = 10
let peak_tap = -1
let peak_quiet = -1
meas tran tap_before avg v(tap) from=$&step_down_before to=$&step_down
meas tran quiet_before avg quiet from=$&step_down_before to=$&step_down
let tap_swing = abs(v(tap) - tap_before)
let quiet_swing = abs(quiet - quiet_before)
meas tran peak_tap max tap_swing from=$&step_down to=$&step_down_tap_end
meas tran peak_quiet max quiet_swing from=$&step_down to=$&step_down_kick_end
if tap_before > 0 and abs(quiet_before) < 1 and peak_tap >= 0 and peak_quiet >= 0
  let tap_step_down_mv = 1000*peak_tap
  let kick_down_mv = 1000*peak_quiet
  print tap_step_down_mv kick_down_mv
else
  echo falling refresh step not measured
end

* output impedance at 10 kHz
ac dec 10 1k 100meg
let impedance = -1
meas ac impedance find vm(tap) at=10k
if impedance > 0
  let tap_impedance_ohm = impedance
  print tap_impedance_ohm
else
  echo impedance not measured
end

let cpu_end = `python3 $ROOT/scripts/cpu_seconds.py`
let cpu_minutes = (cpu_end - cpu_start)/60
print cpu_minutes
.endc

.end
