model_range  Comparator delay against input common mode, channel model
* =============================================================================
* model_range.sp  Comparator delay at eleven input common-mode levels
* =============================================================================

* The bench (benches/model.py) sets tap_rest, pulse_scale, tau and ramp from
* the tap and path runs before this deck is run, so that each node pulse here
* is the model's own node pulse.

.include $ROOT/circuits/receiver_core.spice
.include $ROOT/circuits/rx_monitor.spice

* supplies
* Supplies ramp up from zero, so that both latches and the C-element start clean.
Vdd      vdd       0  pwl(0 0 100n {vdd})
Vlogic   vdd_logic 0  pwl(0 0 100n {vdd_logic})

* common-mode levels
* Eleven levels from tap_rest - 0.9 V to tap_rest + 0.6 V, 100 ns each from
* 300 ns, reached by a 10 ns ramp. Nodes and replicas move together.
.param first = 300n  period = 100n  low = -0.9  pitch = 0.15  levels = 11
.func level(t) = floor(min(max((t - first)/period, 0), levels - 1))
.func since(t) = t - first - period*level(t)
.func offset(t) = t < first ? 0 : low + pitch*level(t)
+                 - (level(t) < 1 ? low : pitch)*max(1 - since(t)/10n, 0)

* node pulses
* At 30 ns into each level node p rises and node n falls, each by the model's
* ramp response, and at 65 ns both return the other way. One return pulse
* 50 ns before the first level sets both comparators.
.func shape(x) = x <= 0 ? 0 : x < ramp ? pulse_scale*tau/ramp*(1 - exp(-x/tau))
+                : pulse_scale*tau/ramp*(1 - exp(-ramp/tau))*exp(-(x - ramp)/tau)
.func pulses(t) = t < first ? -shape(t - first + 50n) : shape(since(t) - 30n) - shape(since(t) - 65n)

Bnodep   drive_np  0  v = tap_rest + offset(time) + pulses(time)
Bnoden   drive_nn  0  v = tap_rest + offset(time) - pulses(time)
Brepp    drive_rp  0  v = tap_rest + offset(time)
Brepn    drive_rn  0  v = tap_rest + offset(time)
Rnodep   drive_np  node_p     50
Rnoden   drive_nn  node_n     50
Rrepp    drive_rp  replica_p  50
Rrepn    drive_rn  replica_n  50

* receiver core with its loads, plates at ground, set low
Xcore    0 0 0 node_p node_n replica_p replica_n tap out_b_p out_n 0 data_out vdd 0 receiver_core
Cout     data_out 0 2p
Xmon     out_b_p out_n mon_p mon_n vdd_logic 0 rx_monitor
XCW1     mon_p     0  cparasitic c=2f
XCW2     mon_n     0  cparasitic c=2f

.tran 20p 1400n 0 0.1n

.control
set num_threads=1
save v(node_p) v(replica_p) v(node_n) v(replica_n) v(out_b_p) v(out_n) v(vdd)
run
set wr_singlescale
set wr_vecnames
let replica_p = v(replica_p)
let replica_n = v(replica_n)
let node_p = v(node_p) - v(replica_p)
let node_n = v(node_n) - v(replica_n)
let compare_pb = v(out_b_p)
let compare_n = v(out_n)
let vdd = v(vdd)
wrdata range.dat replica_p replica_n node_p node_n compare_pb compare_n vdd
.endc

.end
