// =============================================================================
// quad_logic.sv  Four lanes' sequential logic for one d_cosim instance
// =============================================================================

`timescale 1ns / 10ps

// A deck holds one ivlng instance, so the four lanes' tx_control and
// rx_watchdog share it, every transmit port before every receive port. The
// lanes share clock_tx and reset_tx_n on the transmit side and clock_rx and
// reset_rx_n on the receive side, as on the integrating chip, so idle lanes
// refresh on one clock edge. d_cosim maps the inputs and the outputs in the
// order declared here.
module quad_logic (
    // transmit side
    input  logic clock_tx,
    input  logic reset_tx_n,
    input  logic data0,
    output logic select_p0,
    output logic select_n0,
    output logic captured0,
    input  logic data1,
    output logic select_p1,
    output logic select_n1,
    output logic captured1,
    input  logic data2,
    output logic select_p2,
    output logic select_n2,
    output logic captured2,
    input  logic data3,
    output logic select_p3,
    output logic select_n3,
    output logic captured3,

    // receive side
    input  logic clock_rx,
    input  logic reset_rx_n,
    input  logic monitor_p0,
    input  logic monitor_n0,
    output logic force_high0,
    input  logic monitor_p1,
    input  logic monitor_n1,
    output logic force_high1,
    input  logic monitor_p2,
    input  logic monitor_n2,
    output logic force_high2,
    input  logic monitor_p3,
    input  logic monitor_n3,
    output logic force_high3
);

    tx_control transmit0 (
        .clock(clock_tx), .reset_n(reset_tx_n), .data(data0),
        .select_p(select_p0), .select_n(select_n0), .captured(captured0));

    tx_control transmit1 (
        .clock(clock_tx), .reset_n(reset_tx_n), .data(data1),
        .select_p(select_p1), .select_n(select_n1), .captured(captured1));

    tx_control transmit2 (
        .clock(clock_tx), .reset_n(reset_tx_n), .data(data2),
        .select_p(select_p2), .select_n(select_n2), .captured(captured2));

    tx_control transmit3 (
        .clock(clock_tx), .reset_n(reset_tx_n), .data(data3),
        .select_p(select_p3), .select_n(select_n3), .captured(captured3));

    rx_watchdog receive0 (
        .clock(clock_rx), .reset_n(reset_rx_n),
        .monitor_p(monitor_p0), .monitor_n(monitor_n0), .force_high(force_high0));

    rx_watchdog receive1 (
        .clock(clock_rx), .reset_n(reset_rx_n),
        .monitor_p(monitor_p1), .monitor_n(monitor_n1), .force_high(force_high1));

    rx_watchdog receive2 (
        .clock(clock_rx), .reset_n(reset_rx_n),
        .monitor_p(monitor_p2), .monitor_n(monitor_n2), .force_high(force_high2));

    rx_watchdog receive3 (
        .clock(clock_rx), .reset_n(reset_rx_n),
        .monitor_p(monitor_p3), .monitor_n(monitor_n3), .force_high(force_high3));

endmodule
