// =============================================================================
// test_pulses.sv  10 ns data pulses across a whole refresh sequence
// =============================================================================

`timescale 1ns / 10ps

module test_pulses;

`include "harness.svh"

// The setup edge restarts the idle count, and the first flip_p then rises
// 180.5 ns later. Pulse starts from 60 ns to 399 ns after the setup edge
// cover the end of the idle count, both flips and both gaps, and the next
// flip_p.
localparam real    SETUP_EDGE   = 500.5;
localparam real    FIRST_START  = 60.0;
localparam integer PLACEMENTS   = 340;
localparam real    WIDTH        = 10.0;
localparam real    OBSERVE      = 400.0;

realtime case_start;
integer  during_flips = 0;

task automatic wait_until(input realtime offset);
    #(case_start + offset - $realtime);
endtask

task automatic note_flip;
    if (`FLIP_P  === 1'b1 || `FLIP_N  === 1'b1)
        during_flips = during_flips + 1;
endtask

initial begin
    for (integer level = 0; level <= 1; level = level + 1)
        for (integer place = 0; place < PLACEMENTS; place = place + 1) begin
            case_name  = $sformatf("idle %0d, pulse at %0.1f ns", level,
                                   SETUP_EDGE + FIRST_START + place);
            case_start = $realtime;
            reset_both(~level[0], 0.0, 0.0);
            wait_until(SETUP_EDGE - 50.0);
            check_receiver = 1'b1;
            check_lines    = 1'b1;
            wait_until(SETUP_EDGE);
            data = level[0];

            wait_until(SETUP_EDGE + FIRST_START + place);
            note_flip;
            data = ~level[0];
            #(WIDTH);
            note_flip;
            data = level[0];

            #(OBSERVE);
            check_lines = 1'b0;
            end_receiver_check;
            stop_clocks;
        end

    // the placements must reach raised flips, or the test proves nothing
    $display("pulse edges during raised flips: %0d", during_flips);
    if (during_flips == 0) fail("no pulse edge met a raised flip");
    finish;
end

endmodule
