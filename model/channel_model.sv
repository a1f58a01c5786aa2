// =============================================================================
// channel_model.sv  Timed real-number model of the isolation channel
// =============================================================================

`timescale 1ns / 1ps

// The defaults are the typical corner's, as bench model prints them; the
// datasheet lists every corner's.
module channel_model #(
    // transmit path, data_in at 0.6 V to the top plate at half swing
    parameter real TX_DELAY_RISE_NS  = 1.28,
    parameter real TX_DELAY_FALL_NS  = 1.33,
    parameter real TX_EDGE_NS        = 1.06,   // top plate, 10% to 90%

    // barrier divider and node bias
    parameter real DIVIDER           = 0.215,  // C_s / (C_s + C_node)
    parameter real TAU_NS            = 3.44,   // R (C_s + C_node)

    // comparators, trip distance from the replica, and delay from the
    // moment that this model's node reaches it
    parameter real TRIP_RISE_MV      = 114.1,
    parameter real TRIP_FALL_MV      = 114.1,
    parameter real COMPARE_RISE_NS   = 2.10,
    parameter real COMPARE_FALL_NS   = 2.17,

    // C-element and its buffer into 2 pF, from the later comparator
    parameter real CELEMENT_RISE_NS  = 0.82,
    parameter real CELEMENT_FALL_NS  = 0.85,
    parameter real SET_DELAY_NS      = 1.27,   // force_high to data_out

    // receive supply below which the comparators do not work
    parameter real VDD_RX_MIN        = 1.8,

    parameter real STEP_NS           = 0.01
) (
    // transmit side
    input  logic data_in,
    input  logic clock_tx,
    input  logic reset_tx_n,
    input  real  vdd_tx,

    // receive side
    input  logic clock_rx,
    input  logic reset_rx_n,
    input  real  vdd_rx,
    output logic data_out,

    // transmit ground against receive ground
    input  real  ground_shift
);

    // -------------------------------------------------------------------------
    // Refresh encoder and watchdog, the RTL itself
    // -------------------------------------------------------------------------

    logic line_p;
    logic line_n;
    logic monitor_p;
    logic monitor_n;
    logic force_high;

    tx_refresh refresh (
        .clock(clock_tx), .reset_n(reset_tx_n), .data(data_in),
        .line_p(line_p), .line_n(line_n));

    rx_watchdog watchdog (
        .clock(clock_rx), .reset_n(reset_rx_n),
        .monitor_p(monitor_p), .monitor_n(monitor_n), .force_high(force_high));

    // -------------------------------------------------------------------------
    // Transmit path
    // -------------------------------------------------------------------------
    // Each top plate ramps linearly from rail to rail, the ramp centred on the
    // transmit delay. Every stage delays its edges as transport delays, so a
    // refresh flip and its abort both reach the plate, but an edge never
    // overtakes the one before it: with unequal rise and fall delays a
    // glitch shorter than their difference would otherwise be reordered and
    // leave the stage at the glitch's level.

    function automatic realtime in_order(realtime due, realtime previous);
        return due > previous ? due : previous;
    endfunction

    localparam real RAMP_NS = TX_EDGE_NS / 0.8;

    logic    driven_p = 1'b0;
    logic    driven_n = 1'b0;
    realtime due_p = 0.0;
    realtime due_n = 0.0;

    always @(line_p) begin
        due_p = in_order($realtime + (line_p ? TX_DELAY_RISE_NS : TX_DELAY_FALL_NS) - RAMP_NS / 2, due_p);
        driven_p <= #(due_p - $realtime) line_p;
    end

    always @(line_n) begin
        due_n = in_order($realtime + (line_n ? TX_DELAY_RISE_NS : TX_DELAY_FALL_NS) - RAMP_NS / 2, due_n);
        driven_n <= #(due_n - $realtime) line_n;
    end

    function automatic real ramp_toward(real plate, real target, real slew);
        if (target > plate + slew) return plate + slew;
        if (target < plate - slew) return plate - slew;
        return target;
    endfunction

    // -------------------------------------------------------------------------
    // Barrier and receiving nodes
    // -------------------------------------------------------------------------
    // Each node, taken against its replica, is charged through the barrier
    // divider by the plate's swing and by the ground difference, and returns
    // through the node resistor:
    //     dv/dt = -v / TAU + DIVIDER * d(plate + ground_shift)/dt
    // A steady ground slew S therefore holds both nodes at DIVIDER * TAU * S,
    // which is R * C_s * S.

    real plate_p = 0.0;    // against vss_tx
    real plate_n = 0.0;
    real node_p  = 0.0;    // against the replica
    real node_n  = 0.0;
    real ground_before = 0.0;

    real decay;
    initial decay = $exp(-STEP_NS / TAU_NS);

    always #(STEP_NS) begin : integrate
        real slew, step_p, step_n, step_ground;
        slew = vdd_tx * STEP_NS / RAMP_NS;
        step_p = ramp_toward(plate_p, driven_p ? vdd_tx : 0.0, slew) - plate_p;
        step_n = ramp_toward(plate_n, driven_n ? vdd_tx : 0.0, slew) - plate_n;
        step_ground = ground_shift - ground_before;

        plate_p = plate_p + step_p;
        plate_n = plate_n + step_n;
        ground_before = ground_shift;

        node_p = node_p * decay + DIVIDER * (step_p + step_ground);
        node_n = node_n * decay + DIVIDER * (step_n + step_ground);
    end

    // -------------------------------------------------------------------------
    // Comparators
    // -------------------------------------------------------------------------
    // Each output rises once its node passes TRIP_RISE above the replica and
    // falls once it passes TRIP_FALL below; between the two it holds. An
    // unpowered receive side has unknown comparators.

    logic receive_on;
    logic trip_p = 1'bx;
    logic trip_n = 1'bx;
    logic compare_p = 1'bx;
    logic compare_n = 1'bx;

    assign receive_on = vdd_rx >= VDD_RX_MIN;

    always #(STEP_NS) begin
        if (!receive_on) begin
            trip_p = 1'bx;
            trip_n = 1'bx;
        end else begin
            if (node_p > TRIP_RISE_MV * 1e-3)  trip_p = 1'b1;
            if (node_p < -TRIP_FALL_MV * 1e-3) trip_p = 1'b0;
            if (node_n > TRIP_RISE_MV * 1e-3)  trip_n = 1'b1;
            if (node_n < -TRIP_FALL_MV * 1e-3) trip_n = 1'b0;
        end
    end

    realtime due_compare_p = 0.0;
    realtime due_compare_n = 0.0;

    always @(trip_p) begin
        due_compare_p = in_order($realtime + (trip_p === 1'b1 ? COMPARE_RISE_NS : COMPARE_FALL_NS), due_compare_p);
        compare_p <= #(due_compare_p - $realtime) trip_p;
    end

    always @(trip_n) begin
        due_compare_n = in_order($realtime + (trip_n === 1'b1 ? COMPARE_RISE_NS : COMPARE_FALL_NS), due_compare_n);
        compare_n <= #(due_compare_n - $realtime) trip_n;
    end

    // the monitors invert comparator n, so that the watchdog catches a rising node on either line
    assign monitor_p = compare_p;
    assign monitor_n = ~compare_n;

    // -------------------------------------------------------------------------
    // C-element with set, and its buffer
    // -------------------------------------------------------------------------
    // The output follows the two comparators where they agree and holds where
    // they disagree; force_high sets it.

    logic set = 1'b0;
    logic held = 1'bx;

    always @(force_high) set <= #(SET_DELAY_NS) force_high;

    always @* begin
        if (!receive_on)                          held = 1'bx;
        else if (set === 1'b1)                    held = 1'b1;
        else if (compare_p === 1'b1 && compare_n === 1'b0) held = 1'b1;
        else if (compare_p === 1'b0 && compare_n === 1'b1) held = 1'b0;
    end

    realtime due_out = 0.0;

    always @(held) begin
        due_out = in_order($realtime + (held === 1'b1 ? CELEMENT_RISE_NS : CELEMENT_FALL_NS), due_out);
        data_out <= #(due_out - $realtime) held;
    end

endmodule
