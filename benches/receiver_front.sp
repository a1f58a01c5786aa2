receiver front end, barrier lines into node bias and comparators
* =============================================================================
* receiver_front.sp  Node pulse, comparator delay and refresh kick
* =============================================================================

.include $ROOT/circuits/receiver_core.spice
.include $ROOT/circuits/rx_monitor.spice

* transmit swings: delays at the smallest, kick and crossing at the largest
.param swing_low  = 2.7
.param swing_high = 3.6

* receive supplies
* The supplies ramp up from zero to give the latches a clean start. Set is
* held low.
Vdd      vdd       0  pwl(0 0 100n {vdd})
Vlogic   vdd_logic 0  pwl(0 0 100n {vdd_logic})
Vset     set       0  0

* transmit lines
* 1 ns linear edges, 0.8 ns from 10% to 90%.
* 300 to 421 ns   data at the low swing, 1010 at 100 Mb/s from 340 ns
* 450 ns          line n steps from the low swing to the high swing
* 600 to 741 ns   refresh flips, line p alone and then line n alone
* 800 to 881 ns   data at the high swing, the crossing case at 2.7 V receive
Vtxp     sp  0  pwl(0 0 300n 0 301n {swing_low} 340n {swing_low} 341n 0 350n 0 351n {swing_low}
+                 360n {swing_low} 361n 0 370n 0 371n {swing_low} 420n {swing_low} 421n 0
+                 600n 0 601n {swing_high} 640n {swing_high} 641n 0
+                 800n 0 801n {swing_high} 810n {swing_high} 811n 0 820n 0 821n {swing_high}
+                 830n {swing_high} 831n 0 880n 0 881n {swing_high})
Vtxn     sn  0  pwl(0 {swing_low} 300n {swing_low} 301n 0 340n 0 341n {swing_low} 350n {swing_low} 351n 0
+                 360n 0 361n {swing_low} 370n {swing_low} 371n 0 420n 0 421n {swing_low}
+                 450n {swing_low} 451n {swing_high} 700n {swing_high} 701n 0 740n 0 741n {swing_high}
+                 800n {swing_high} 801n 0 810n 0 811n {swing_high} 820n {swing_high} 821n 0
+                 830n 0 831n {swing_high} 880n {swing_high} 881n 0)
Rtxp     sp  tx_p  50
Rtxn     sn  tx_n  50

* receiver core
* Only the core's ports reach a probe of the drawn core, so each comparator is
* read at the output that goes to the monitor. That is the complement for
* comparator p (out_b_p) and the true output for comparator n (out_n).
Xcore    tx_p tx_n 0 node_p node_n replica_p replica_n tap out_b_p out_n set data_out vdd 0 receiver_core

* loads, as in the receiver
Cout     data_out 0 2p
Xmon     out_b_p out_n mon_p mon_n vdd_logic 0 rx_monitor
XCW1     mon_p     0  cparasitic c=2f
XCW2     mon_n     0  cparasitic c=2f

* the step is held under the latch's regeneration time constant
.tran 10p 900n 0 0.1n

.control
set num_threads=1
save v(sp) v(node_p) v(replica_p) v(node_n) v(replica_n) v(out_b_p) v(out_n) v(vdd)
+ i(vdd)
run

let half = v(vdd)[length(v(vdd))-1]/2
let dp = v(node_p) - v(replica_p)
let dn = v(node_n) - v(replica_n)

* node pulse, first edge after a long idle
let pulse = -1
meas tran pulse max dp from=300n to=312n
let node_pulse_mv = 1000*pulse
print node_pulse_mv
let pulse = -1
meas tran pulse max dp from=800n to=812n
let node_pulse_high_mv = 1000*pulse
print node_pulse_high_mv

* comparator delays at the low swing
* from the line edge at half swing to each comparator output at half supply
* Rise and fall name the true output's edge, so comparator p's complement
* falls where its rise is timed.
let rise_worst = 0
let fall_worst = 0
let late = 0
foreach edge 350 370
  let t_half = $edge*1e-9 + 0.5e-9
  let t_p = -1
  let t_n = -1
  meas tran t_p when v(out_b_p)=$&half cross=1 from=$&t_half
  meas tran t_n when v(out_n)=$&half cross=1 from=$&t_half
  if t_p < t_half or t_p > t_half + 8e-9 or t_n < t_half or t_n > t_half + 8e-9
    let late = late + 1
  else
    let rise_worst = (t_p - t_half gt rise_worst) ? t_p - t_half : rise_worst
    let fall_worst = (t_n - t_half gt fall_worst) ? t_n - t_half : fall_worst
  end
end
foreach edge 340 360 420
  let t_half = $edge*1e-9 + 0.5e-9
  let t_p = -1
  let t_n = -1
  meas tran t_p when v(out_b_p)=$&half cross=1 from=$&t_half
  meas tran t_n when v(out_n)=$&half cross=1 from=$&t_half
  if t_p < t_half or t_p > t_half + 8e-9 or t_n < t_half or t_n > t_half + 8e-9
    let late = late + 1
  else
    let fall_worst = (t_p - t_half gt fall_worst) ? t_p - t_half : fall_worst
    let rise_worst = (t_n - t_half gt rise_worst) ? t_n - t_half : rise_worst
  end
end
if late = 0
  let comparator_delay_rise_ns = 1e9*rise_worst
  let comparator_delay_fall_ns = 1e9*fall_worst
  print comparator_delay_rise_ns
  print comparator_delay_fall_ns
else
  echo a comparator missed a delay edge
end

* quiet line against its replica during each refresh flip
let kick_p = 1
let kick_n = 1
let kick_pm = -1
let kick_nm = -1
meas tran kick_n max dn from=598n to=698n
meas tran kick_nm min dn from=598n to=698n
meas tran kick_p max dp from=698n to=798n
meas tran kick_pm min dp from=698n to=798n
let kick_q = (kick_n gt -kick_nm) ? kick_n : -kick_nm
let kick_r = (kick_p gt -kick_pm) ? kick_p : -kick_pm
let kick_mv = 1000*((kick_q gt kick_r) ? kick_q : kick_r)
print kick_mv

* output states 8 ns after every edge, and held before the next
* comparator p's complement is low where its true output is high
let missed_edges = 0
foreach t 308 338 358 378 418 608 638 808 828 888
  let level = 9
  let t_at = $t*1e-9
  meas tran level find v(out_b_p) at=$&t_at
  let missed_edges = missed_edges + (level gt half)
end
foreach t 348 368 428 460 598 648 698 708 748 798 818 838 878
  let level = -1
  let t_at = $t*1e-9
  meas tran level find v(out_b_p) at=$&t_at
  let missed_edges = missed_edges + (level lt half)
end
foreach t 348 368 428 460 598 608 638 648 698 748 798 818 838 878
  let level = -1
  let t_at = $t*1e-9
  meas tran level find v(out_n) at=$&t_at
  let missed_edges = missed_edges + (level lt half)
end
foreach t 308 338 358 378 418 708 738 808 828 888
  let level = 9
  let t_at = $t*1e-9
  meas tran level find v(out_n) at=$&t_at
  let missed_edges = missed_edges + (level gt half)
end
print missed_edges

* supply current
* The core has one supply, so node bias, both comparators and the C-element
* are read together, idle and at 1010.
let receive_idle = 1
let receive_data = 1
meas tran receive_idle avg i(vdd) from=500n to=590n
meas tran receive_data avg i(vdd) from=340n to=380n
let receive_idle_ma = -1000*receive_idle
let receive_1010_ma = -1000*receive_data
print receive_idle_ma
print receive_1010_ma
.endc

.end
