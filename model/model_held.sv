// =============================================================================
// model_held.sv  Channel model through two held ground triangles
// =============================================================================

`timescale 1ns / 1ps

// The stimulus of benches/model_held.sp. The channel's parameters are its
// defaults, or a corner's set by defparam (benches/model.py).
module model_held #(
    parameter real VDD = 3.3
);

    // the deck's timing
    localparam real RAMP_NS       = 50.0;      // 0 to 2.7 V
    localparam real SETTLED_NS    = 440.0;
    localparam real START_NS      = SETTLED_NS + 5.0;
    localparam real LEVEL_NS      = 40.0;
    localparam real HALF_NS       = 400.0;
    localparam real SLOW_START_NS = START_NS + 120.0;
    localparam real FAST_START_NS = SLOW_START_NS + 2 * HALF_NS + 200.0;
    localparam real END_NS        = FAST_START_NS + 2 * HALF_NS + 60.0;
    localparam real SLOW_SLEW     = 20.0;      // V/us
    localparam real FAST_SLEW     = 500.0;
    localparam real SAMPLE_NS     = 0.02;

    `include "deck_rig.svh"

    // -------------------------------------------------------------------------
    // Data, four bits a level, and the transmit ground
    // -------------------------------------------------------------------------
    // Each data edge is placed where the deck's 0.2 ns source edge crosses
    // 0.6 V. The ground is set 3 ps off the model's steps, so that no step
    // reads it in the instant that it changes.

    initial begin
        #(START_NS + 0.1);
        forever begin
            data_in = ~data_in;
            #(LEVEL_NS);
        end
    end

    function automatic real triangle(input real moment, input real start, input real slew);
        if (moment <= start || moment >= start + 2 * HALF_NS) return 0.0;
        if (moment <= start + HALF_NS) return slew * 1e-3 * (moment - start);
        return slew * 1e-3 * (start + 2 * HALF_NS - moment);
    endfunction

    initial begin
        #(0.003);
        forever begin
            ground_shift = triangle($realtime, SLOW_START_NS, SLOW_SLEW) + triangle($realtime, FAST_START_NS, FAST_SLEW);
            #(channel.STEP_NS);
        end
    end

    // -------------------------------------------------------------------------
    // Waveform file, in the columns of benches/model_held.sp
    // -------------------------------------------------------------------------
    // An unknown comparator or output is written at -1 V.

    function automatic real level(input logic value, input real high);
        return value === 1'b1 ? high : value === 1'b0 ? 0.0 : -1.0;
    endfunction

    string path;
    integer file;

    initial begin
        if (!$value$plusargs("out=%s", path)) path = "model_held.dat";
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("model_held: cannot write %s", path);
            $finish(1);
        end
        $fdisplay(file, "time data_in tap node_p node_n replica_p replica_n compare_pb compare_n data_out vdd_rx");
        #(START_NS - 20.0 + 0.001);
        while ($realtime < END_NS) begin
            $fdisplay(file, "%.6e %.4f %.6f %.6f %.6f %.6f %.6f %.4f %.4f %.4f %.4f", $realtime * 1e-9,
                      data_in ? 1.2 : 0.0, channel.tap_voltage,
                      channel.lane.node_p, channel.lane.node_n, channel.lane.replica_p, channel.lane.replica_n,
                      level(~channel.lane.compare_p, vdd_rx), level(channel.lane.compare_n, vdd_rx),
                      level(data_out, vdd_rx), vdd_rx);
            #(SAMPLE_NS);
        end
        $fclose(file);
        $display("model_held: done");
        $finish;
    end

endmodule
