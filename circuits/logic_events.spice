* =============================================================================
* logic_events.spice  Channel logic event-driven in Icarus through d_cosim
* =============================================================================

* The synthesised gate netlists of tx_control and rx_watchdog run in one
* d_cosim instance (logic/channel_logic.sv, compiled by make logic), because
* Icarus runs one simulation per loaded library. Every pin stays analog on
* kit cells: each input reaches its bridge through a buffer, and each output
* leaves through a buffer on its own side's rail, which makes the real edge
* from the real rail. Every bridge reads and drives against its own side's
* ground, since a ground ramp moves vss_tx by 10 V against node 0.
.subckt channel_logic clock_tx reset_tx_n data select_p select_n captured
+ clock_rx reset_rx_n monitor_p monitor_n force_high
+ vdd_logic_tx vss_tx vdd_logic_rx vss_rx

* -----------------------------------------------------------------------------
* Input pins
* -----------------------------------------------------------------------------
* Each buffer's own pin and the cparasitic beside it make up the pin load of
* the synthesised block on that net (Liberty, typical).
Xpin_clock_tx    clock_tx_pin   clock_tx     vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_reset_tx    reset_tx_pin   reset_tx_n   vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_data        data_pin       data         vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_clock_rx    clock_rx_pin   clock_rx     vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_reset_rx    reset_rx_pin   reset_rx_n   vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_monitor_p   monitor_p_pin  monitor_p    vdd_logic_rx vss_rx  sg13g2_buf_1
Xpin_monitor_n   monitor_n_pin  monitor_n    vdd_logic_rx vss_rx  sg13g2_buf_1
XCclock_tx       clock_tx       vss_tx       cparasitic c=23f    ; nine flop clocks
XCreset_tx       reset_tx_n     vss_tx       cparasitic c=36f    ; seven flop resets
XCdata           data           vss_tx       cparasitic c=7f     ; catcher clock, sampler, abort gates
XCclock_rx       clock_rx       vss_rx       cparasitic c=17f    ; seven flop clocks
XCreset_rx       reset_rx_n     vss_rx       cparasitic c=38f    ; seven flop resets

* -----------------------------------------------------------------------------
* Bridges and the logic
* -----------------------------------------------------------------------------
* Bridges and d_cosim default to 1 ns of delay each, so every delay is set.
* The inputs switch at half the corner's logic rail, and the outputs are
* 50 ps edges at that rail.
Aadc_tx    [%vd(clock_tx_pin vss_tx) %vd(reset_tx_pin vss_tx) %vd(data_pin vss_tx)]
+          [clock_tx_d reset_tx_d data_d]                                       input_bridge
Aadc_rx    [%vd(clock_rx_pin vss_rx) %vd(reset_rx_pin vss_rx) %vd(monitor_p_pin vss_rx) %vd(monitor_n_pin vss_rx)]
+          [clock_rx_d reset_rx_d monitor_p_d monitor_n_d]                      input_bridge
Alogic     [clock_tx_d reset_tx_d data_d clock_rx_d reset_rx_d monitor_p_d monitor_n_d]
+          [select_p_d select_n_d captured_d force_high_d]                     channel_logic_vvp
Adac_tx    [select_p_d select_n_d captured_d]
+          [%vd(select_p_pin vss_tx) %vd(select_n_pin vss_tx) %vd(captured_pin vss_tx)] output_bridge
Adac_rx    [force_high_d] [%vd(force_high_pin vss_rx)]                          output_bridge

.model input_bridge  adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1e-12 fall_delay=1e-12
.model output_bridge dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=50e-12 t_fall=50e-12
.model channel_logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/channel_logic.vvp"] delay=1e-12

* -----------------------------------------------------------------------------
* Output pins
* -----------------------------------------------------------------------------
Xpin_select_p    select_p       select_p_pin    vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_select_n    select_n       select_n_pin    vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_captured    captured       captured_pin    vdd_logic_tx vss_tx  sg13g2_buf_1
Xpin_force_high  force_high     force_high_pin  vdd_logic_rx vss_rx  sg13g2_buf_1

.ends channel_logic
