// =============================================================================
// test_reset.sv  No unknown output once reset has been asserted
// =============================================================================

`timescale 1ns / 10ps

module test_reset;

`include "harness.svh"

localparam real SAMPLE = 5.0;

integer unknown_outputs = 0;
logic   incomplete      = 1'b0;
logic   checking        = 1'b0;

task automatic check_outputs(input string when);
    if (^{line_p, line_n, force_high} === 1'bx) begin
        if (line_p !== 1'b0 && line_p !== 1'b1) unknown_outputs = unknown_outputs + 1;
        if (line_n !== 1'b0 && line_n !== 1'b1) unknown_outputs = unknown_outputs + 1;
        if (force_high !== 1'b0 && force_high !== 1'b1) unknown_outputs = unknown_outputs + 1;
        if (unknown_outputs <= SHOWN)
            $display("UNKNOWN at %0.2f ns (%s): line_p %b, line_n %b, force_high %b",
                     $realtime, when, line_p, line_n, force_high);
    end
endtask

always @(line_p or line_n or force_high)
    if (checking) begin
        #0;
        check_outputs("output change");
    end

always begin
    #(SAMPLE);
    if (checking) check_outputs("sample");
end

// random bits of 10 ns, changing 5 ns after each clock_tx edge
integer seed = 7;

task automatic random_bits(input integer count);
    for (integer bit_index = 0; bit_index < count; bit_index = bit_index + 1) begin
        data = $random(seed);
        #10.0;
    end
endtask

initial begin
    // power-up with every flop unknown, clocks still, then reset
    #5.0;
    reset_tx_n = 1'b0;
    reset_rx_n = 1'b0;
    #1.0;
    checking = 1'b1;
    check_outputs("reset asserted, no clock");
    #4.0;

    // clocks under reset
    start_clocks(0.0, 3.5);
    #5.0;
    random_bits(10);
    reset_tx_n = 1'b1;
    reset_rx_n = 1'b1;

    // operation, idle refresh, operation
    random_bits(100);
    data = 1'b0;
    #1500.0;
    random_bits(50);

    // reset again in the middle of a refresh
    data = 1'b1;
    #1000.0;
    fork
        @(posedge `FLIP_P );
        #(INTERVAL_LIMIT);
    join_any
    disable fork;
    if (`FLIP_P  !== 1'b1) begin
        $display("no refresh to reset into");
        incomplete = 1'b1;
    end
    #7.0;
    reset_tx_n = 1'b0;
    reset_rx_n = 1'b0;
    #100.0;
    reset_tx_n = 1'b1;
    reset_rx_n = 1'b1;
    #1000.0;

    checking = 1'b0;
    stop_clocks;
    $display("simulated %0.1f ns", $realtime);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0 || incomplete) $stop(0);
    $finish(0);
end

endmodule
