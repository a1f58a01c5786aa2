// =============================================================================
// rx_watchdog.sv  Forces the receiver output high when no edge arrives
// =============================================================================

`timescale 1ns / 10ps

module rx_watchdog (
    input  logic clock,
    input  logic reset_n,
    input  logic monitor_p,
    input  logic monitor_n,
    output logic force_high
);

    logic       caught_p;
    logic       caught_n;
    logic       sample;
    logic [4:0] count;

    // -------------------------------------------------------------------------
    // Edge catchers
    // -------------------------------------------------------------------------
    // A data edge moves both monitors the same way and a refresh moves one
    // monitor away and back, so a rise of monitor_p and a fall of monitor_n
    // between them catch every data edge and every refresh. Both catchers are
    // cleared while sample is high, and an edge lost then comes at most one
    // clock after the edge that restarted the count.

    always_ff @(posedge monitor_p or negedge reset_n or posedge sample)
        if (!reset_n)    caught_p <= 1'b0;
        else if (sample) caught_p <= 1'b0;
        else             caught_p <= 1'b1;

    always_ff @(negedge monitor_n or negedge reset_n or posedge sample)
        if (!reset_n)    caught_n <= 1'b0;
        else if (sample) caught_n <= 1'b0;
        else             caught_n <= 1'b1;

    // The monitors are asynchronous to clock. A single sampling stage is kept
    // because its output has most of a 20 ns period to settle before any
    // flop uses it.
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) sample <= 1'b0;
        else          sample <= caught_p | caught_n;

    // -------------------------------------------------------------------------
    // Timeout
    // -------------------------------------------------------------------------
    // force_high comes straight from a flop because it drives the set input of
    // the C-element, where a glitch would be a wrong output.

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            count      <= 5'd0;
            force_high <= 1'b1;
        end else if (sample) begin
            count      <= 5'd0;
            force_high <= 1'b0;
        end else if (count == 5'd31) begin
            force_high <= 1'b1;
        end else begin
            count      <= count + 5'd1;
        end

endmodule
