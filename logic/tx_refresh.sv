// =============================================================================
// tx_refresh.sv  Refresh encoder for the true and complement lines
// =============================================================================

`timescale 1ns / 10ps

module tx_refresh (
    input  logic clock,
    input  logic reset_n,
    // data changes only 3 ns to 7 ns after a rising edge of clock, or one
    // 10 ns bit later (tx_control)
    input  logic data,
    output logic line_p,
    output logic line_n
);

    logic select_p;
    logic select_n;
    logic captured;
    logic data_inverted;
    logic captured_inverted;

    // -------------------------------------------------------------------------
    // Control
    // -------------------------------------------------------------------------
    // The control is a module of its own so that the channel benches can run
    // it event-driven while the line cells below stay transistors.

    tx_control control (
        .clock(clock), .reset_n(reset_n), .data(data),
        .select_p(select_p), .select_n(select_n), .captured(captured));

    // -------------------------------------------------------------------------
    // Line multiplexers
    // -------------------------------------------------------------------------
    // The kit mux2 is used for both lines because it cannot glitch when its
    // select moves with both inputs equal: each pull network runs through the
    // data inputs, so no path to the other rail exists. Each line has one mux
    // and one inverter on one of its inputs.

    (* keep *) sg13g2_inv_1  data_invert     (.Y(data_inverted), .A(data));
    (* keep *) sg13g2_inv_1  captured_invert (.Y(captured_inverted), .A(captured));

    (* keep *) sg13g2_mux2_1 line_p_mux (
        .X(line_p), .A0(data), .A1(captured_inverted), .S(select_p));
    (* keep *) sg13g2_mux2_1 line_n_mux (
        .X(line_n), .A0(data_inverted), .A1(captured), .S(select_n));

endmodule
