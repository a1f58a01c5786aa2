transmitter_block  Schmitt input, level shifter and driver into one barrier line
* =============================================================================
* transmitter_block.sp  Transmit path of one line into the barrier
* =============================================================================

.include $ROOT/circuits/tx_schmitt.spice
.include $ROOT/circuits/level_shifter.spice
.include $ROOT/circuits/tx_driver.spice
.include $ROOT/circuits/barrier.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vtx    vdd_tx    0  {vdd}
Vlogic vdd_logic 0  {vdd_logic}
Vrx    vdd_rx    0  {vdd}

* -----------------------------------------------------------------------------
* Data path
* -----------------------------------------------------------------------------
* 1010 at 100 Mb/s, first rise at 10 ns
Vdata  data_src  0  pulse(0 {vdd_logic} 10n 0.2n 0.2n 9.8n 20n)
Rdata  data_src  data_in  50

Xschmitt data_in schmitt_out vdd_logic 0 tx_schmitt

* logic inputs on the Schmitt output
Xbuffer   line   schmitt_out vdd_logic 0 sg13g2_buf_1
Xload1    load1  schmitt_out vdd_logic 0 sg13g2_inv_1
Xload2    load2  schmitt_out vdd_logic 0 sg13g2_inv_1
XCschmitt schmitt_out 0 cparasitic c=6f

Xshifter line shifted shifted_b vdd_logic vdd_tx 0 level_shifter
Xdriver  shifted top vdd_tx 0 tx_driver

* one barrier line, the other held at both grounds
Xbarrier top 0 node 0 barrier

* -----------------------------------------------------------------------------
* Receiving node
* -----------------------------------------------------------------------------
XCnode  node   0      cap_cmim w=9.95u l=9.95u
XCinput node   0      cparasitic c=30f
XRnode  node   tap    0 rhigh w=1u l=7u b=0
XCtap   tap    0      cap_cmim w=36.5u l=36.5u
XRupper vdd_rx tap    0 rhigh w=1u l=70u b=0
XRlower tap    0      0 rhigh w=1u l=70u b=0

* -----------------------------------------------------------------------------
* Hysteresis copy
* -----------------------------------------------------------------------------
* slow triangle, 100 ns up and 100 ns down
Vramp  ramp_src  0  pwl(0 0 10n 0 110n {vdd_logic} 210n 0)
Rramp  ramp_src  ramp_in  50
Xramp  ramp_in ramp_out vdd_logic 0 tx_schmitt
Xrampload1 rampload1 ramp_out vdd_logic 0 sg13g2_inv_1
Xrampload2 rampload2 ramp_out vdd_logic 0 sg13g2_inv_1
Xrampload3 rampload3 ramp_out vdd_logic 0 sg13g2_buf_1
XCramp ramp_out 0 cparasitic c=6f

.tran 5p 220n

.control
set num_threads=1
save vdd_logic vdd_tx data_in schmitt_out line shifted top node tap ramp_in ramp_out vtx#branch
run

* thresholds from the supplies, since .param values do not reach the control section
let logic_level = v(vdd_logic)
let tx_level    = v(vdd_tx)
let half_logic  = logic_level[0]/2
let half_tx     = tx_level[0]/2
let low_tx      = tx_level[0]*0.1
let high_tx     = tx_level[0]*0.9

* reset every figure so that a failed measure prints a negative value
let up_trip = -1
let down_trip = 1
let schmitt_rise = -1
let schmitt_fall = -1
let shifter_rise = -1
let shifter_fall = -1
let driver_rise = -1
let driver_fall = -1
let edge_rise = -1
let edge_fall = -1
let path_rise = -1
let path_fall = -1
let node_peak = -1
let supply_avg = -1

* hysteresis
meas tran up_trip   find v(ramp_in) when v(ramp_out)=half_logic rise=1
meas tran down_trip find v(ramp_in) when v(ramp_out)=half_logic fall=1

* stage delays on the third period
meas tran schmitt_rise trig v(data_in) val=half_logic rise=1 td=48n targ v(schmitt_out) val=half_logic rise=1 td=48n
meas tran schmitt_fall trig v(data_in) val=half_logic fall=1 td=58n targ v(schmitt_out) val=half_logic fall=1 td=58n
meas tran shifter_rise trig v(line) val=half_logic rise=1 td=48n targ v(shifted) val=half_tx rise=1 td=48n
meas tran shifter_fall trig v(line) val=half_logic fall=1 td=58n targ v(shifted) val=half_tx fall=1 td=58n
meas tran driver_rise  trig v(shifted) val=half_tx rise=1 td=48n targ v(top) val=half_tx rise=1 td=48n
meas tran driver_fall  trig v(shifted) val=half_tx fall=1 td=58n targ v(top) val=half_tx fall=1 td=58n
meas tran edge_rise    trig v(top) val=low_tx rise=1 td=48n targ v(top) val=high_tx rise=1 td=48n
meas tran edge_fall    trig v(top) val=high_tx fall=1 td=58n targ v(top) val=low_tx fall=1 td=58n
meas tran path_rise    trig v(data_in) val=0.6 rise=1 td=48n targ v(top) val=half_tx rise=1 td=48n
meas tran path_fall    trig v(data_in) val=0.6 fall=1 td=58n targ v(top) val=half_tx fall=1 td=58n

* receiving node against its tap
let node_pulse = v(node) - v(tap)
meas tran node_peak max node_pulse from=50n to=60n

* vdd_tx current over four whole periods
meas tran supply_avg avg vtx#branch from=30n to=110n

let schmitt_hysteresis_mv = (up_trip - down_trip)*1e3
let schmitt_delay_ns      = max(schmitt_rise, schmitt_fall)*1e9
let shifter_delay_rise_ns = shifter_rise*1e9
let shifter_delay_fall_ns = shifter_fall*1e9
let driver_delay_rise_ns  = driver_rise*1e9
let driver_delay_fall_ns  = driver_fall*1e9
let driver_edge_rise_ns   = edge_rise*1e9
let driver_edge_fall_ns   = edge_fall*1e9
let path_delay_rise_ns    = path_rise*1e9
let path_delay_fall_ns    = path_fall*1e9
let node_pulse_mv         = node_peak*1e3
let tx_current_ma         = -supply_avg*1e3
print schmitt_hysteresis_mv schmitt_delay_ns
print shifter_delay_rise_ns shifter_delay_fall_ns
print driver_delay_rise_ns driver_delay_fall_ns driver_edge_rise_ns driver_edge_fall_ns
print path_delay_rise_ns path_delay_fall_ns node_pulse_mv tx_current_ma
.endc
.end
