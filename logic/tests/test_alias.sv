// =============================================================================
// test_alias.sv  1010 at half the clock rate over every clock phase
// =============================================================================

`timescale 1ns / 10ps

module test_alias;

`include "harness.svh"

localparam real    IDLE_BEFORE = 500.5;
localparam real    SETTLE      = 3 * PERIOD;
localparam integer BITS        = 200;
localparam real    IDLE_AFTER  = 1000.0;

// live data
logic check_live = 1'b0;

always @(posedge `FLIP_P  or posedge `FLIP_N )
    if (check_live) fail("flip raised during live data");

always @(force_high)
    if (check_live && force_high !== 1'b0) fail("force_high during live data");

initial begin
    for (integer phase = 0; phase <= 20; phase = phase + 1) begin
        case_name = $sformatf("clock phase %0d ns", phase);
        reset_both(1'b0, phase, phase);
        #(IDLE_BEFORE - 100.0);
        check_receiver = 1'b1;
        check_lines    = 1'b1;

        // 1010 at 100 Mb/s
        for (integer bit_index = 0; bit_index < BITS; bit_index = bit_index + 1) begin
            if (bit_index * 10.0 == SETTLE) begin
                check_live = 1'b1;
                if (`FLIP_P  !== 1'b0 || `FLIP_N  !== 1'b0)
                    fail("flip still raised after the first data edges");
                if (force_high !== 1'b0) fail("force_high set after the first data edges");
            end
            data = ~data;
            #10.0;
        end
        check_live = 1'b0;

        // refresh takes over
        #(IDLE_AFTER);
        if (force_high !== 1'b0) fail("force_high set while refresh runs");
        check_lines = 1'b0;
        end_receiver_check;
        stop_clocks;
    end
    finish;
end

endmodule
