* =============================================================================
* quad_logic_events.spice  Four lanes' logic event-driven in Icarus through d_cosim
* =============================================================================

* The synthesised gate netlists of four tx_control and four rx_watchdog run in
* one d_cosim instance (logic/quad_logic.sv, compiled by make logic), because
* a deck holds one ivlng instance. Each lane keeps the pins of the one-lane
* view (circuits/logic_events.spice): its own input buffers with the pin loads
* of its block, clock and reset included, and its own output buffers on its
* side's rail. Every bridge reads and drives against its own side's ground.
.subckt quad_logic clock_tx reset_tx_n data0 select_p0 select_n0 captured0 data1 select_p1 select_n1
+ captured1 data2 select_p2 select_n2 captured2 data3 select_p3 select_n3 captured3
+ clock_rx reset_rx_n monitor_p0 monitor_n0 force_high0 monitor_p1 monitor_n1 force_high1 monitor_p2
+ monitor_n2 force_high2 monitor_p3 monitor_n3 force_high3 vdd_logic_tx vss_tx vdd_logic_rx vss_rx

* -----------------------------------------------------------------------------
* Input pins
* -----------------------------------------------------------------------------
* Each buffer's own pin and the cparasitic beside it make up the pin load of
* one lane's synthesised block on that net (Liberty, typical).
Xpin_clock_tx0   clock_tx_pin0   clock_tx     vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_reset_tx0   reset_tx_pin0   reset_tx_n   vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_data0       data_pin0       data0        vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_clock_rx0   clock_rx_pin0   clock_rx     vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_reset_rx0   reset_rx_pin0   reset_rx_n   vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_monitor_p0  monitor_p_pin0  monitor_p0   vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_monitor_n0  monitor_n_pin0  monitor_n0   vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_clock_tx1   clock_tx_pin1   clock_tx     vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_reset_tx1   reset_tx_pin1   reset_tx_n   vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_data1       data_pin1       data1        vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_clock_rx1   clock_rx_pin1   clock_rx     vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_reset_rx1   reset_rx_pin1   reset_rx_n   vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_monitor_p1  monitor_p_pin1  monitor_p1   vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_monitor_n1  monitor_n_pin1  monitor_n1   vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_clock_tx2   clock_tx_pin2   clock_tx     vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_reset_tx2   reset_tx_pin2   reset_tx_n   vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_data2       data_pin2       data2        vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_clock_rx2   clock_rx_pin2   clock_rx     vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_reset_rx2   reset_rx_pin2   reset_rx_n   vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_monitor_p2  monitor_p_pin2  monitor_p2   vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_monitor_n2  monitor_n_pin2  monitor_n2   vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_clock_tx3   clock_tx_pin3   clock_tx     vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_reset_tx3   reset_tx_pin3   reset_tx_n   vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_data3       data_pin3       data3        vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_clock_rx3   clock_rx_pin3   clock_rx     vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_reset_rx3   reset_rx_pin3   reset_rx_n   vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_monitor_p3  monitor_p_pin3  monitor_p3   vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_monitor_n3  monitor_n_pin3  monitor_n3   vdd_logic_rx vss_rx  sg13g2_buf_1
* one set of pin loads a lane, on the nets that the lane's blocks load
XCclock_tx0      clock_tx        vss_tx       cparasitic c=23f    ; nine flop clocks
XCreset_tx0      reset_tx_n      vss_tx       cparasitic c=36f    ; seven flop resets
XCdata0          data0           vss_tx       cparasitic c=7f     ; catcher clock, sampler, abort gates
XCclock_rx0      clock_rx        vss_rx       cparasitic c=17f    ; seven flop clocks
XCreset_rx0      reset_rx_n      vss_rx       cparasitic c=38f    ; seven flop resets
XCclock_tx1      clock_tx        vss_tx       cparasitic c=23f    ; nine flop clocks
XCreset_tx1      reset_tx_n      vss_tx       cparasitic c=36f    ; seven flop resets
XCdata1          data1           vss_tx       cparasitic c=7f     ; catcher clock, sampler, abort gates
XCclock_rx1      clock_rx        vss_rx       cparasitic c=17f    ; seven flop clocks
XCreset_rx1      reset_rx_n      vss_rx       cparasitic c=38f    ; seven flop resets
XCclock_tx2      clock_tx        vss_tx       cparasitic c=23f    ; nine flop clocks
XCreset_tx2      reset_tx_n      vss_tx       cparasitic c=36f    ; seven flop resets
XCdata2          data2           vss_tx       cparasitic c=7f     ; catcher clock, sampler, abort gates
XCclock_rx2      clock_rx        vss_rx       cparasitic c=17f    ; seven flop clocks
XCreset_rx2      reset_rx_n      vss_rx       cparasitic c=38f    ; seven flop resets
XCclock_tx3      clock_tx        vss_tx       cparasitic c=23f    ; nine flop clocks
XCreset_tx3      reset_tx_n      vss_tx       cparasitic c=36f    ; seven flop resets
XCdata3          data3           vss_tx       cparasitic c=7f     ; catcher clock, sampler, abort gates
XCclock_rx3      clock_rx        vss_rx       cparasitic c=17f    ; seven flop clocks
XCreset_rx3      reset_rx_n      vss_rx       cparasitic c=38f    ; seven flop resets

* -----------------------------------------------------------------------------
* Bridges and the logic
* -----------------------------------------------------------------------------
* Bridges and d_cosim default to 1 ns of delay each, so every delay is set.
* The inputs switch at half the corner's logic rail, and the outputs are
* 50 ps edges at that rail. d_cosim takes its inputs and outputs in the order
* of quad_logic.sv: transmit, then receive. The four lanes' blocks share one
* clock and one reset a side in quad_logic.sv, so the bridges read them at
* lane 0's pins; the other lanes' clock and reset pins are their loads alone.
Aadc_tx    [%vd(clock_tx_pin0 vss_tx) %vd(reset_tx_pin0 vss_tx) %vd(data_pin0 vss_tx)
+          %vd(data_pin1 vss_tx) %vd(data_pin2 vss_tx) %vd(data_pin3 vss_tx)]
+          [clock_tx_d reset_tx_d data_d0 data_d1 data_d2 data_d3] input_bridge
Aadc_rx    [%vd(clock_rx_pin0 vss_rx) %vd(reset_rx_pin0 vss_rx) %vd(monitor_p_pin0 vss_rx)
+          %vd(monitor_n_pin0 vss_rx) %vd(monitor_p_pin1 vss_rx) %vd(monitor_n_pin1 vss_rx)
+          %vd(monitor_p_pin2 vss_rx) %vd(monitor_n_pin2 vss_rx) %vd(monitor_p_pin3 vss_rx)
+          %vd(monitor_n_pin3 vss_rx)]
+          [clock_rx_d reset_rx_d monitor_p_d0 monitor_n_d0 monitor_p_d1 monitor_n_d1
+          monitor_p_d2 monitor_n_d2 monitor_p_d3 monitor_n_d3] input_bridge
Alogic     [clock_tx_d reset_tx_d data_d0 data_d1 data_d2 data_d3 clock_rx_d reset_rx_d
+          monitor_p_d0 monitor_n_d0 monitor_p_d1 monitor_n_d1 monitor_p_d2 monitor_n_d2 monitor_p_d3 monitor_n_d3]
+          [select_p_d0 select_n_d0 captured_d0 select_p_d1 select_n_d1 captured_d1 select_p_d2 select_n_d2
+          captured_d2 select_p_d3 select_n_d3 captured_d3 force_high_d0 force_high_d1 force_high_d2 force_high_d3] quad_logic_vvp
Adac_tx    [select_p_d0 select_n_d0 captured_d0 select_p_d1 select_n_d1 captured_d1
+          select_p_d2 select_n_d2 captured_d2 select_p_d3 select_n_d3 captured_d3]
+          [%vd(select_p_pin0 vss_tx) %vd(select_n_pin0 vss_tx) %vd(captured_pin0 vss_tx)
+          %vd(select_p_pin1 vss_tx) %vd(select_n_pin1 vss_tx) %vd(captured_pin1 vss_tx)
+          %vd(select_p_pin2 vss_tx) %vd(select_n_pin2 vss_tx) %vd(captured_pin2 vss_tx)
+          %vd(select_p_pin3 vss_tx) %vd(select_n_pin3 vss_tx) %vd(captured_pin3 vss_tx)] output_bridge
Adac_rx    [force_high_d0 force_high_d1 force_high_d2 force_high_d3]
+          [%vd(force_high_pin0 vss_rx) %vd(force_high_pin1 vss_rx)
+          %vd(force_high_pin2 vss_rx) %vd(force_high_pin3 vss_rx)] output_bridge

.model input_bridge  adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1e-12 fall_delay=1e-12
.model output_bridge dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=50e-12 t_fall=50e-12
.model quad_logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/quad_logic.vvp"] delay=1e-12

* -----------------------------------------------------------------------------
* Output pins
* -----------------------------------------------------------------------------
Xpin_select_p0   select_p0   select_p_pin0   vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_select_n0   select_n0   select_n_pin0   vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_captured0   captured0   captured_pin0   vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_force_high0 force_high0 force_high_pin0 vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_select_p1   select_p1   select_p_pin1   vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_select_n1   select_n1   select_n_pin1   vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_captured1   captured1   captured_pin1   vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_force_high1 force_high1 force_high_pin1 vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_select_p2   select_p2   select_p_pin2   vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_select_n2   select_n2   select_n_pin2   vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_captured2   captured2   captured_pin2   vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_force_high2 force_high2 force_high_pin2 vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_select_p3   select_p3   select_p_pin3   vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_select_n3   select_n3   select_n_pin3   vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_captured3   captured3   captured_pin3   vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_force_high3 force_high3 force_high_pin3 vdd_logic_rx vss_rx  sg13g2_buf_1

.ends quad_logic
