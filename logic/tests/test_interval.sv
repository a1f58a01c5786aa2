// =============================================================================
// test_interval.sv  Refresh interval on each line after a data edge
// =============================================================================

`timescale 1ns / 10ps

module test_interval;

`include "harness.svh"

// Edge times from 500.5 ns to 659.5 ns after the case start fall at every
// 1 ns step of one whole refresh sequence, so at every clock phase too.
localparam real    EDGE_TIME  = 500.5;
localparam integer PLACEMENTS = 160;
localparam real    OBSERVE    = 1500.0;

realtime case_start;
realtime released;
realtime first_line_p = -1.0;

// refresh starts on the first clock after reset release
always @(line_p)
    if (check_intervals && first_line_p < 0.0) first_line_p = $realtime;

initial begin
    for (integer level = 0; level <= 1; level = level + 1)
        for (integer place = 0; place < PLACEMENTS; place = place + 1) begin
            case_name  = $sformatf("idle %0d, edge at %0.1f ns", level, EDGE_TIME + place);
            case_start = $realtime;
            reset_both(level[0], 0.0, 0.0);
            released     = $realtime;
            first_line_p = -1.0;
            start_intervals;
            #(case_start + EDGE_TIME + place - $realtime);
            if (first_line_p < 0.0 || first_line_p - released > PERIOD + 1.0)
                fail("no refresh on the first clock after reset release");
            data = ~level[0];
            #(OBSERVE);
            end_intervals;
            stop_clocks;
        end
    $display("longest interval between correct-level edges: %0.2f ns", worst_interval);
    finish;
end

endmodule
