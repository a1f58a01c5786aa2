// =============================================================================
// test_watchdog.sv  Watchdog through reset, refresh and a stopped clock_tx
// =============================================================================

`timescale 1ns / 10ps

module test_watchdog;

`include "harness.svh"

// The watchdog counts rises of monitor_p and falls of monitor_n, one of each
// per refresh sequence and one per data edge. Such an edge restarts the count
// one to two clock_rx periods after it comes, so force_high must drop within
// SYNC_BOUND of the first one and rise between 33 and 34 periods after the
// last one.
localparam real SYNC_BOUND   = 2 * PERIOD + 1.0;
localparam real TIMEOUT_LOW  = 33 * PERIOD;
localparam real TIMEOUT_HIGH = 34 * PERIOD + 1.0;

realtime last_monitor_edge = 0.0;
realtime force_rise        = 0.0;
logic    expect_force      = 1'bx;

always @(posedge monitor_p or negedge monitor_n) last_monitor_edge = $realtime;

always @(posedge force_high) force_rise = $realtime;

always @(force_high or expect_force)
    if (expect_force !== 1'bx && force_high !== expect_force)
        fail($sformatf("force_high is %b where %b is due", force_high, expect_force));

task automatic expect_drop;
    logic seen;
    seen = 1'b0;
    fork
        begin
            @(posedge monitor_p or negedge monitor_n);
            seen = 1'b1;
        end
        #(INTERVAL_LIMIT);
    join_any
    disable fork;
    if (!seen) fail("no monitor edge after the transmit side started");
    expect_force = 1'bx;
    #(SYNC_BOUND);
    expect_force = 1'b0;
endtask

initial begin
    for (integer phase = 0; phase < 20; phase = phase + 1) begin
        realtime last_edge;
        case_name = $sformatf("clock_rx phase %0.1f ns", phase + 0.5);

        // both in reset, then receive side alone
        #1.0;
        data       = 1'b0;
        reset_tx_n = 1'b0;
        reset_rx_n = 1'b0;
        start_clocks(0.0, phase + 0.5);
        #1.0;
        expect_force = 1'b1;
        #99.25;
        reset_rx_n = 1'b1;
        #1000.0;

        // transmit side released, its first refresh clears force_high
        reset_tx_n = 1'b1;
        expect_drop;
        #1000.0;

        // clock_tx stopped
        tx_run = 1'b0;
        #(2 * PERIOD + 10.0);
        last_edge = last_monitor_edge;
        #(last_edge + TIMEOUT_LOW - $realtime);
        expect_force = 1'bx;
        #(last_edge + TIMEOUT_HIGH - $realtime);
        expect_force = 1'b1;
        if (force_rise < last_edge + TIMEOUT_LOW)
            fail($sformatf("force_high rose %0.2f ns after the last edge", force_rise - last_edge));
        #500.0;

        // clock_tx restarted
        tx_phase = 0.0;
        tx_run   = 1'b1;
        expect_drop;
        #500.0;

        expect_force = 1'bx;
        stop_clocks;
    end
    finish;
end

endmodule
