// =============================================================================
// tx_control.sv  Refresh sequence, edge catcher and abort latches
// =============================================================================

`timescale 1ns / 10ps

module tx_control (
    input  logic clock,
    input  logic reset_n,
    // Interface rule: data changes only 3 ns to 7 ns after a rising edge of
    // clock, or one 10 ns bit later. Every data edge is then at least 3 ns
    // from the rising edges at which the flips change, so one sampling stage
    // is enough and no sample can go metastable.
    input  logic data,
    output logic select_p,
    output logic select_n,
    output logic captured
);

    logic       rise_caught;
    logic       rise_sample;
    logic       data_sample;
    logic [3:0] count;
    logic [3:0] count_next;
    logic       flip_p;
    logic       flip_n;
    logic       edge_seen;
    logic       pending;
    logic       abort_p;
    logic       abort_n;

    // -------------------------------------------------------------------------
    // Edge catcher
    // -------------------------------------------------------------------------
    // A pulse always holds a rising edge and any other activity changes the
    // sampled level, so catching rising edges alone is enough. A rise that
    // comes while the catcher is being cleared is lost, but the idle count
    // restarts on the clock that ends the clearing, which is after it.

    always_ff @(posedge data or negedge reset_n or posedge rise_sample)
        if (!reset_n)         rise_caught <= 1'b0;
        else if (rise_sample) rise_caught <= 1'b0;
        else                  rise_caught <= 1'b1;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) rise_sample <= 1'b0;
        else          rise_sample <= rise_caught;

    // Left without reset so that captured follows data while reset is held,
    // and the first refresh after release already sends the right level.
    always_ff @(posedge clock) begin
        data_sample <= data;
        if (!(flip_p || flip_n)) captured <= data_sample;
    end

    assign edge_seen = rise_sample | (data_sample ^ captured);

    // An edge stays pending from its catch until the clock at which the flip
    // that it cancels drops, so it holds off a flip that rises before the
    // edge is sampled.
    assign pending = rise_caught | rise_sample | (data ^ captured);

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    // count 15 to 8 is the idle count, 7 to 0 one refresh sequence:
    // flip_p at 7 and 6, flip_n at 3 and 2. Reset leaves it at 0, so the
    // first sequence starts on the first clock after release.

    always_comb
        if (edge_seen)        count_next = 4'd15;
        else if (count == 0)  count_next = 4'd7;
        else                  count_next = count - 4'd1;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            count  <= 4'd0;
            flip_p <= 1'b0;
            flip_n <= 1'b0;
        end else begin
            count  <= count_next;
            flip_p <= count_next[3:1] == 3'b011;
            flip_n <= count_next[3:1] == 3'b001;
        end

    // -------------------------------------------------------------------------
    // Abort latches
    // -------------------------------------------------------------------------

    (* keep *) sg13g2_dlhrq_1 abort_p_latch (
        .Q(abort_p), .D(1'b1), .GATE(pending), .RESET_B(flip_p));
    (* keep *) sg13g2_dlhrq_1 abort_n_latch (
        .Q(abort_n), .D(1'b1), .GATE(pending), .RESET_B(flip_n));

    assign select_p = flip_p & ~(pending | abort_p);
    assign select_n = flip_n & ~(pending | abort_n);

endmodule
