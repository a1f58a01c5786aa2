// =============================================================================
// test_pulses.sv  Data pulses across a refresh sequence, through the model
// =============================================================================

`timescale 1ns / 1ps

module test_pulses;

localparam real TIME_LIMIT = 200000.0;

`include "rig.svh"

// -----------------------------------------------------------------------------
// Placement
// -----------------------------------------------------------------------------
// The idle count that the last pulse restarted is read once that pulse has
// passed the edge catcher, and flip_p rises when the count reaches 7. Pulses
// start FIRST to LAST ns after that rise, from before flip_p rises to after
// flip_n drops. OFFSET keeps every edge off the clock_tx edges, which
// zero-delay logic would resolve by process order.

localparam real    SETTLE   = 400.0;
localparam integer FIRST    = -20;
localparam integer LAST     = 130;
localparam real    OFFSET   = 0.5;
localparam real    WIDTH    = 10.0;
localparam integer CATCH    = 4;
localparam real    RESPONSE = 2 * BIT;
localparam real    OBSERVE  = 400.0;

realtime flip_rise    = 0.0;
integer  during_flips = 0;

always @(posedge channel.refresh.control.flip_p) flip_rise = $realtime;

task automatic note_flip;
    if (channel.refresh.control.flip_p === 1'b1 || channel.refresh.control.flip_n === 1'b1)
        during_flips = during_flips + 1;
endtask

// -----------------------------------------------------------------------------
// Interface rule
// -----------------------------------------------------------------------------
// data_in may change only 3 ns to 7 ns after a clock_tx rising edge, or a bit
// later. A pulse outside the rule can meet a flip edge within a nanosecond,
// and the line then carries a runt that the receiver may half follow. Such a
// placement is run and judged like any other, but its wrong outputs are
// counted and shown apart from the failures.

localparam real RULE_EARLY = 3.0;
localparam real RULE_LATE  = 7.0;

integer outside_placements = 0;
integer outside_wrong      = 0;
integer outside_shown      = 0;

function automatic logic within_rule(input realtime moment);
    realtime phase;
    phase = moment - BIT * $floor(moment / BIT);
    return phase >= RULE_EARLY && phase <= RULE_LATE;
endfunction

// -----------------------------------------------------------------------------
// Pulses
// -----------------------------------------------------------------------------

task automatic place_pulse(input logic level, input integer place);
    realtime flip, start;
    integer  count;
    logic    outside;
    begin_case($sformatf("idle %b, pulse %0.1f ns after flip_p rises", level, place + OFFSET));

    // idle count
    drive_until(level, tx_edge_after($realtime) + (CATCH - 1) * PERIOD + 1.0);
    count = channel.refresh.control.count;
    if (^count === 1'bx || count < 8) begin
        fail($sformatf("expected the idle count (15 to 8), came %0d", count));
        return;
    end
    flip  = last_tx_rise + (count - 7) * PERIOD;
    start = flip + place + OFFSET;

    drive_until(level, start);
    if (place >= 0 && (flip_rise < flip - 0.01 || flip_rise > flip + 0.01))
        fail($sformatf("expected flip_p to rise at %0.2f ns, it last rose at %0.2f ns", flip, flip_rise));

    // pulse
    outside       = !within_rule(start);
    expect_errors = outside;
    errors        = 0;
    note_flip;
    drive(~level, WIDTH);
    note_flip;
    drive(level, RESPONSE);
    expect_errors = 1'b0;

    if (outside) begin
        outside_placements = outside_placements + 1;
        outside_wrong      = outside_wrong + errors;
        if (errors > 0 && outside_shown < SHOWN) begin
            outside_shown = outside_shown + 1;
            $display("OUTSIDE THE RULE %s: %0d wrong outputs", case_name, errors);
        end
    end
endtask

initial begin
    power_up;
    drive_until(1'b0, SETTLE);
    judge(1'b1);

    for (integer level = 0; level <= 1; level = level + 1) begin
        drive_until(data_in, DATA_PHASE + BIT * $ceil(($realtime - DATA_PHASE) / BIT));
        if (data_in === level[0]) drive(~level[0], BIT);
        for (integer place = FIRST; place <= LAST; place = place + 1)
            place_pulse(level[0], place);
    end
    drive(data_in, OBSERVE);

    $display("placements outside the interface rule: %0d of %0d, with %0d wrong outputs (not failures)",
             outside_placements, 2 * (LAST - FIRST + 1), outside_wrong);

    // the placements must reach raised flips, or the bench proves nothing
    $display("pulse edges during raised flips: %0d", during_flips);
    if (during_flips == 0) fail("expected pulse edges during raised flips, came none");
    finish;
end

endmodule
