// =============================================================================
// channel_model_quad.sv  Timed real-number model of four lanes on one bias tap
// =============================================================================
// Compiled beside channel_model.sv, whose channel_tap and channel_lane it
// instantiates; kept in a file of its own so that a one-lane build does not
// elaborate it as a second top level.

// Each lane has its own refresh encoder, watchdog, data_in and data_out. The
// lanes share both sides' clocks, resets and supplies, the ground shift and
// one channel_tap, which takes the sum of the four lanes' currents, so that
// four lanes move the tap as far as their summed current does on its curve.
// The parameters are channel_model's.

module channel_model_quad #(
    parameter real TX_DELAY_RISE_NS  = 1.29013,
    parameter real TX_DELAY_FALL_NS  = 1.33606,
    parameter real TX_EDGE_NS        = 1.17492,
    parameter real DIVIDER           = 0.199476,
    parameter real GROUND_DIVIDER    = 0.181721,
    parameter real TAU_NS            = 2.07145,
    parameter real LINE_R_KOHM       = 5.026,
    parameter real TRIP_RISE_MV      = 113.282,
    parameter real TRIP_FALL_MV      = 112.652,
    parameter real COMPARE_RISE_NS   = 2.14326,
    parameter real COMPARE_FALL_NS   = 2.20002,
    parameter real COMPARE_LOW_V     = -0.9,
    parameter real COMPARE_PITCH_V   = 0.15,
    parameter real COMPARE_EXTRA_0_NS  = 0.199842,
    parameter real COMPARE_EXTRA_1_NS  = 0.072857,
    parameter real COMPARE_EXTRA_2_NS  = 0.0339071,
    parameter real COMPARE_EXTRA_3_NS  = 0.0190451,
    parameter real COMPARE_EXTRA_4_NS  = 0.0117957,
    parameter real COMPARE_EXTRA_5_NS  = 0.006863,
    parameter real COMPARE_EXTRA_6_NS  = 0.0,
    parameter real COMPARE_EXTRA_7_NS  = -0.00197878,
    parameter real COMPARE_EXTRA_8_NS  = -0.00373438,
    parameter real COMPARE_EXTRA_9_NS  = -0.00784603,
    parameter real COMPARE_EXTRA_10_NS = -0.0108061,
    parameter real COMPARE_FLOOR_V   = -0.9,
    parameter real COMPARE_CEILING_V = 0.6,
    parameter real CELEMENT_RISE_NS  = 0.821189,
    parameter real CELEMENT_FALL_NS  = 0.85707,
    parameter real SET_DELAY_NS      = 1.27183,
    parameter real TAP_SHARE         = 0.597298,
    parameter real TAP_CURRENT_STEP_MA = 0.3,
    parameter real TAP_MOVE_0_MV     = -4.86276,
    parameter real TAP_MOVE_1_MV     = -3.99937,
    parameter real TAP_MOVE_2_MV     = -2.9995,
    parameter real TAP_MOVE_3_MV     = -1.73836,
    parameter real TAP_MOVE_4_MV     = 0.0,
    parameter real TAP_MOVE_5_MV     = 1.80634,
    parameter real TAP_MOVE_6_MV     = 2.80386,
    parameter real TAP_MOVE_7_MV     = 3.43037,
    parameter real TAP_MOVE_8_MV     = 3.93835,
    parameter real TAP_SPIKE_OHM     = 262.543,
    parameter real TAP_SPIKE_NS      = 2.32,
    parameter real VDD_RX_MIN        = 1.2351,
    parameter real STEP_NS           = 0.01
) (
    // transmit side
    input  logic [3:0] data_in,
    input  logic       clock_tx,
    input  logic       reset_tx_n,
    input  real        vdd_tx,

    // receive side
    input  logic       clock_rx,
    input  logic       reset_rx_n,
    input  real        vdd_rx,
    output logic [3:0] data_out,

    // transmit ground against receive ground
    input  real        ground_shift
);

    real tap_voltage;

    // -------------------------------------------------------------------------
    // Lanes, each with its own logic
    // -------------------------------------------------------------------------

    for (genvar index = 0; index < 4; index++) begin : slice
        logic line_p;
        logic line_n;
        logic monitor_p;
        logic monitor_n;
        logic force_high;
        real  tap_current;

        tx_refresh refresh (
            .clock(clock_tx), .reset_n(reset_tx_n), .data(data_in[index]),
            .line_p(line_p), .line_n(line_n));

        rx_watchdog watchdog (
            .clock(clock_rx), .reset_n(reset_rx_n),
            .monitor_p(monitor_p), .monitor_n(monitor_n), .force_high(force_high));

        channel_lane #(
            .TX_DELAY_RISE_NS(TX_DELAY_RISE_NS), .TX_DELAY_FALL_NS(TX_DELAY_FALL_NS), .TX_EDGE_NS(TX_EDGE_NS),
            .DIVIDER(DIVIDER), .GROUND_DIVIDER(GROUND_DIVIDER), .TAU_NS(TAU_NS), .LINE_R_KOHM(LINE_R_KOHM),
            .TRIP_RISE_MV(TRIP_RISE_MV), .TRIP_FALL_MV(TRIP_FALL_MV),
            .COMPARE_RISE_NS(COMPARE_RISE_NS), .COMPARE_FALL_NS(COMPARE_FALL_NS),
            .COMPARE_LOW_V(COMPARE_LOW_V), .COMPARE_PITCH_V(COMPARE_PITCH_V),
            .COMPARE_EXTRA_0_NS(COMPARE_EXTRA_0_NS), .COMPARE_EXTRA_1_NS(COMPARE_EXTRA_1_NS),
            .COMPARE_EXTRA_2_NS(COMPARE_EXTRA_2_NS), .COMPARE_EXTRA_3_NS(COMPARE_EXTRA_3_NS),
            .COMPARE_EXTRA_4_NS(COMPARE_EXTRA_4_NS), .COMPARE_EXTRA_5_NS(COMPARE_EXTRA_5_NS),
            .COMPARE_EXTRA_6_NS(COMPARE_EXTRA_6_NS), .COMPARE_EXTRA_7_NS(COMPARE_EXTRA_7_NS),
            .COMPARE_EXTRA_8_NS(COMPARE_EXTRA_8_NS), .COMPARE_EXTRA_9_NS(COMPARE_EXTRA_9_NS),
            .COMPARE_EXTRA_10_NS(COMPARE_EXTRA_10_NS),
            .COMPARE_FLOOR_V(COMPARE_FLOOR_V), .COMPARE_CEILING_V(COMPARE_CEILING_V),
            .CELEMENT_RISE_NS(CELEMENT_RISE_NS), .CELEMENT_FALL_NS(CELEMENT_FALL_NS),
            .SET_DELAY_NS(SET_DELAY_NS), .TAP_SHARE(TAP_SHARE), .VDD_RX_MIN(VDD_RX_MIN), .STEP_NS(STEP_NS)
        ) lane (
            .line_p(line_p), .line_n(line_n), .vdd_tx(vdd_tx), .ground_shift(ground_shift),
            .vdd_rx(vdd_rx), .tap_voltage(tap_voltage), .tap_current(tap_current),
            .force_high(force_high), .monitor_p(monitor_p), .monitor_n(monitor_n), .data_out(data_out[index]));
    end

    // -------------------------------------------------------------------------
    // Shared tap on the summed current
    // -------------------------------------------------------------------------
    // Every lane sets its current on the step and the tap reads the sum half a
    // step later, so the sum is complete whatever order the lanes run in.

    real tap_current;
    assign tap_current = slice[0].tap_current + slice[1].tap_current
                       + slice[2].tap_current + slice[3].tap_current;

    channel_tap #(
        .TAP_SHARE(TAP_SHARE), .TAP_CURRENT_STEP_MA(TAP_CURRENT_STEP_MA),
        .TAP_MOVE_0_MV(TAP_MOVE_0_MV), .TAP_MOVE_1_MV(TAP_MOVE_1_MV), .TAP_MOVE_2_MV(TAP_MOVE_2_MV),
        .TAP_MOVE_3_MV(TAP_MOVE_3_MV), .TAP_MOVE_4_MV(TAP_MOVE_4_MV), .TAP_MOVE_5_MV(TAP_MOVE_5_MV),
        .TAP_MOVE_6_MV(TAP_MOVE_6_MV), .TAP_MOVE_7_MV(TAP_MOVE_7_MV), .TAP_MOVE_8_MV(TAP_MOVE_8_MV),
        .TAP_SPIKE_OHM(TAP_SPIKE_OHM), .TAP_SPIKE_NS(TAP_SPIKE_NS), .STEP_NS(STEP_NS)
    ) tap (
        .vdd_rx(vdd_rx), .current(tap_current), .voltage(tap_voltage));

endmodule
