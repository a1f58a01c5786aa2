tap buffer loop gain on the four-lane core's own load, Tian's method
* =============================================================================
* tap_loop_quad.sp  Tap buffer phase margin on the four-lane core's load
* =============================================================================

.include $ROOT/circuits/tap_buffer.spice
.include $ROOT/circuits/receiver_lane.spice

* supplies
Vdd      vdd       0  {vdd}

* reference divider and tail bias, as in shared_bias
XRD1     vdd       ref   0  rhigh    w=1u    l=22u   b=0
XRD2     ref       0     0  rhigh    w=1u    l=33u   b=0
XCR      ref       0        cap_cmim w=18u   l=18u
XRB      vdd       vbias 0  rhigh    w=1u    l=39.5u b=0
XMB      vbias     vbias 0  0        sg13_hv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* buffer, loop broken at the feedback gate
* Vprobe carries the tap to the gate at DC, so the operating point is that of
* the closed loop. Run 1 injects its voltage, run 2 the current of Iprobe.
Xbuffer  ref       feedback tap vbias vdd 0 tap_buffer
Vprobe   feedback  tap   dc 0 ac 1
Iprobe   0         tap   dc 0 ac 0

* tap load
* The four lanes of receiver_core_quad, each with its barrier, node network,
* comparators and C-element, and the tap capacitor. The transmit plates are
* taken to ground directly: the driver's edge resistor puts its pole near
* 400 MHz, above the loop's crossover. The tap wire of the four-lane core runs
* past four lane slices, and is taken as 200 fF, twice the one-lane block
* benches' figure, until the drawn core's extraction gives it.
XCT      tap       0        cap_cmim w=36.5u l=36.5u
XCW      tap       0        cparasitic c=200f
Xlane0   0 0 0 node_p0 node_n0 replica_p0 replica_n0 tap vbias monitor_p0 monitor_n0 0 data_out0 vdd 0 receiver_lane
Xlane1   0 0 0 node_p1 node_n1 replica_p1 replica_n1 tap vbias monitor_p1 monitor_n1 0 data_out1 vdd 0 receiver_lane
Xlane2   0 0 0 node_p2 node_n2 replica_p2 replica_n2 tap vbias monitor_p2 monitor_n2 0 data_out2 vdd 0 receiver_lane
Xlane3   0 0 0 node_p3 node_n3 replica_p3 replica_n3 tap vbias monitor_p3 monitor_n3 0 data_out3 vdd 0 receiver_lane
XCM0     monitor_p0 0       cparasitic c=10f
XCM1     monitor_n0 0       cparasitic c=10f
XCM2     monitor_p1 0       cparasitic c=10f
XCM3     monitor_n1 0       cparasitic c=10f
XCM4     monitor_p2 0       cparasitic c=10f
XCM5     monitor_n2 0       cparasitic c=10f
XCM6     monitor_p3 0       cparasitic c=10f
XCM7     monitor_n3 0       cparasitic c=10f
Cout0    data_out0 0        2p
Cout1    data_out1 0        2p
Cout2    data_out2 0        2p
Cout3    data_out3 0        2p

.control
set num_threads=1

* voltage injection
ac dec 20 1 10g
let tv = -v(tap)/v(feedback)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 10g
let into_gate = -i(vprobe)
let ti = (1 - into_gate)/into_gate

* return ratio, 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

let loop_gain_db = loop_db[0]
print loop_gain_db

let unity_hz = -1
let phase_deg = 1000
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=$&unity_hz
if unity_hz > 0 and phase_deg < 1000
  let unity_mhz = unity_hz/1e6
  let phase_margin_deg = 180 + phase_deg
  print unity_mhz
  print phase_margin_deg
else
  echo loop gain does not cross unity
end
.endc

.end
