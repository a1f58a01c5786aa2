model_tap  Bias tap against its current, channel model
* =============================================================================
* model_tap.sp  Tap move against a current into the tap port
* =============================================================================

.include $ROOT/circuits/receiver_core.spice
.include $ROOT/circuits/rx_monitor.spice

* supplies
* Supplies ramp up from zero, so that both latches and the C-element start clean.
Vdd      vdd       0  pwl(0 0 100n {vdd})
Vlogic   vdd_logic 0  pwl(0 0 100n {vdd_logic})

* current into the tap
* Nine levels from -1.2 mA to 1.2 mA, twice the four-lane current at
* 500 V/us, each held 80 ns after a 10 ns ramp, then a 0.3 mA step up and
* back down with 0.1 ns edges for the buffer's first answer.
.param hold = 90n
Itap     0         tap  pwl(0 0 300n 0
+                            310n -1.2m {300n+hold} -1.2m {310n+hold} -0.9m {300n+2*hold} -0.9m
+                            {310n+2*hold} -0.6m {300n+3*hold} -0.6m {310n+3*hold} -0.3m {300n+4*hold} -0.3m
+                            {310n+4*hold} 0 {300n+5*hold} 0 {310n+5*hold} 0.3m {300n+6*hold} 0.3m
+                            {310n+6*hold} 0.6m {300n+7*hold} 0.6m {310n+7*hold} 0.9m {300n+8*hold} 0.9m
+                            {310n+8*hold} 1.2m {300n+9*hold} 1.2m {310n+9*hold} 0
+                            1200n 0 1200.1n 0.3m 1300n 0.3m 1300.1n 0 1400n 0)

* current into node p
* 20 uA from 1400 ns, whose drop across the node resistor gives its value.
Inode    0         node_p  pwl(0 0 1400n 0 1410n 20u)

* transmit plates and ground
* All six far plates ramp together at 100 V/us from 1500 ns, so that each
* replica settles R C_s times the slew from the tap.
Vfar     far       0  pwl(0 0 1500n 0 1600n 10)

* receiver core with its loads, set low
Xcore    far far far node_p node_n replica_p replica_n tap out_b_p out_n 0 data_out vdd 0 receiver_core
Cout     data_out 0 2p
Xmon     out_b_p out_n mon_p mon_n vdd_logic 0 rx_monitor
XCW1     mon_p     0  cparasitic c=2f
XCW2     mon_n     0  cparasitic c=2f

.tran 50p 1600n 0 0.1n

.control
set num_threads=1
save v(tap) v(node_p) v(replica_p) v(vdd)
run
set wr_singlescale
set wr_vecnames
let tap = v(tap)
let node_p = v(node_p)
let replica_p = v(replica_p)
let vdd = v(vdd)
wrdata tap.dat tap node_p replica_p vdd
.endc

.end
