// =============================================================================
// model_quad_held.sv  Quad model through two held ground triangles
// =============================================================================

`timescale 1ns / 1ps

// The stimulus of benches/model_quad_held.sp, which is that of
// model_held.sv on four lanes in step. The channel's parameters are its
// defaults, or a corner's set by defparam (benches/model_quad.py).
module model_quad_held #(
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

    logic [3:0] data_in = 4'b0000;
    logic       clock_tx = 1'b0;
    logic       clock_rx = 1'b0;
    logic       reset_tx_n = 1'b0;
    logic       reset_rx_n = 1'b0;
    real        vdd_tx = 0.0;
    real        vdd_rx = 0.0;
    real        ground_shift = 0.0;
    logic [3:0] data_out;

    channel_model_quad channel (.*);

    `include "deck_supplies.svh"

    // -------------------------------------------------------------------------
    // Data, four bits a level on every lane, and the transmit ground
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
    // Waveform file, in the columns of benches/model_quad_held.sp
    // -------------------------------------------------------------------------
    // An unknown comparator or output is written at -1 V.

    function automatic real level(input logic value, input real high);
        return value === 1'b1 ? high : value === 1'b0 ? 0.0 : -1.0;
    endfunction

    function automatic string lane_columns(input int lane);
        return $sformatf("data_in%0d node_p%0d node_n%0d replica_p%0d replica_n%0d compare_pb%0d compare_n%0d data_out%0d",
                         lane, lane, lane, lane, lane, lane, lane, lane);
    endfunction

    `define QUAD_HELD_LANE(k) \
        data_in[k] ? 1.2 : 0.0, \
        channel.slice[k].lane.node_p, channel.slice[k].lane.node_n, \
        channel.slice[k].lane.replica_p, channel.slice[k].lane.replica_n, \
        level(~channel.slice[k].lane.compare_p, vdd_rx), level(channel.slice[k].lane.compare_n, vdd_rx), \
        level(data_out[k], vdd_rx)

    string path;
    integer file;

    initial begin
        if (!$value$plusargs("out=%s", path)) path = "model_quad_held.dat";
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("model_quad_held: cannot write %s", path);
            $finish(1);
        end
        $fdisplay(file, "time tap vdd_rx %s %s %s %s", lane_columns(0), lane_columns(1), lane_columns(2), lane_columns(3));
        #(START_NS - 20.0 + 0.001);
        while ($realtime < END_NS) begin
            $fdisplay(file, {"%.6e %.6f %.4f", {4{" %.4f %.6f %.6f %.6f %.6f %.4f %.4f %.4f"}}},
                      $realtime * 1e-9, channel.tap_voltage, vdd_rx,
                      `QUAD_HELD_LANE(0), `QUAD_HELD_LANE(1), `QUAD_HELD_LANE(2), `QUAD_HELD_LANE(3));
            #(SAMPLE_NS);
        end
        $fclose(file);
        $display("model_quad_held: done");
        $finish;
    end

    `undef QUAD_HELD_LANE

endmodule
