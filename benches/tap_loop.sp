tap buffer loop gain with four lanes' load, Tian's method
* =============================================================================
* tap_loop.sp  Tap buffer phase margin with four lanes on the tap
* =============================================================================
* The buffer takes its bias from the resistor-fed diode and has no self-biased
* loop, so it needs no start-up bench.

.include $ROOT/circuits/tap_buffer.spice
.include $ROOT/circuits/barrier.spice
.include $ROOT/circuits/node_network.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/benches/lane_network.inc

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
* The transmit plates are taken to ground directly: the driver's edge
* resistor puts its pole near 400 MHz, above the loop's crossover.
XCT      tap       0        cap_cmim w=36.5u l=36.5u
XCW      tap       0        cparasitic c=100f
Xlane1   0 0 0 tap vbias vdd 0 lane_network
Xlane2   0 0 0 tap vbias vdd 0 lane_network
Xlane3   0 0 0 tap vbias vdd 0 lane_network
Xlane4   0 0 0 tap vbias vdd 0 lane_network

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
