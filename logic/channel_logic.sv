// =============================================================================
// channel_logic.sv  Both sides' sequential logic for one d_cosim instance
// =============================================================================

`timescale 1ns / 10ps

// Icarus runs one simulation per loaded library, so a channel deck can hold
// only one ivlng instance. Both sides share it, unconnected to each other.
// d_cosim maps the inputs and the outputs in the order declared here.
module channel_logic (
    // transmit side
    input  logic clock_tx,
    input  logic reset_tx_n,
    input  logic data,
    output logic select_p,
    output logic select_n,
    output logic captured,

    // receive side
    input  logic clock_rx,
    input  logic reset_rx_n,
    input  logic monitor_p,
    input  logic monitor_n,
    output logic force_high
);

    tx_control transmit (
        .clock(clock_tx), .reset_n(reset_tx_n), .data(data),
        .select_p(select_p), .select_n(select_n), .captured(captured));

    rx_watchdog receive (
        .clock(clock_rx), .reset_n(reset_rx_n),
        .monitor_p(monitor_p), .monitor_n(monitor_n), .force_high(force_high));

endmodule
