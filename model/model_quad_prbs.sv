// =============================================================================
// model_quad_prbs.sv  127-bit PRBS on four phases through the quad model
// =============================================================================

`timescale 1ns / 1ps

// The timing of benches/model_quad_reference.sp. The channel's parameters are
// its defaults, or a corner's set by defparam (benches/model_quad.py).
module model_quad_prbs #(
    parameter real VDD = 3.3
);

    localparam real RAMP_NS     = 50.0;      // 0 to 2.7 V
    localparam real SETTLED_NS  = 440.0;
    localparam real START_NS    = SETTLED_NS + 5.0;
    localparam real BIT_NS      = 10.0;
    localparam int  BITS        = 127;
    localparam int  LANES       = 4;
    localparam int  PHASE_BITS  = 32;        // lane k sends the PRBS from its bit 32k
    localparam real SAMPLE_NS   = 0.01;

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
    // PRBS7 on every lane, each held at the complement of its first bit
    // -------------------------------------------------------------------------
    // Each edge is placed where the decks' 0.2 ns source edge crosses 0.6 V.

    logic [6:0] state [0:LANES-1];

    initial begin
        for (int lane = 0; lane < LANES; lane++) begin
            state[lane] = 7'h7f;
            repeat (lane * PHASE_BITS) state[lane] = {state[lane][5:0], state[lane][6] ^ state[lane][5]};
            data_in[lane] = ~state[lane][6];
        end
        #(START_NS + 0.1);
        repeat (BITS) begin
            for (int lane = 0; lane < LANES; lane++) begin
                data_in[lane] = state[lane][6];
                state[lane] = {state[lane][5:0], state[lane][6] ^ state[lane][5]};
            end
            #(BIT_NS);
        end
    end

    // -------------------------------------------------------------------------
    // Ground triangle
    // -------------------------------------------------------------------------
    // As in model_prbs.sv: up and down at +ground_slew=S V/us, 400 ns each way
    // from 100 ns into the PRBS, 3 ps off the model's steps; none without it.

    localparam real TRIANGLE_NS = 400.0;

    real slew;
    initial begin
        if (!$value$plusargs("ground_slew=%f", slew)) slew = 0.0;
        if (slew > 0) begin
            #(START_NS + 100.0 + 0.003);
            repeat (int'(TRIANGLE_NS / SAMPLE_NS)) #(SAMPLE_NS) ground_shift = ground_shift + slew * 1e-3 * SAMPLE_NS;
            repeat (int'(TRIANGLE_NS / SAMPLE_NS)) #(SAMPLE_NS) ground_shift = ground_shift - slew * 1e-3 * SAMPLE_NS;
            ground_shift = 0.0;
        end
    end

    // -------------------------------------------------------------------------
    // Waveform file, in the columns of benches/model_quad_reference.sp
    // -------------------------------------------------------------------------
    // An unknown output is written at -1 V and counted, so that it can never
    // pass for a bit.

    function automatic real level(input logic value);
        return value === 1'b1 ? vdd_rx : value === 1'b0 ? 0.0 : -1.0;
    endfunction

    string path;
    integer file;
    integer unknown_samples = 0;

    initial begin
        if (!$value$plusargs("out=%s", path)) path = "model_quad_bits.dat";
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("model_quad_prbs: cannot write %s", path);
            $finish(1);
        end
        $fdisplay(file, "time data_in0 data_in1 data_in2 data_in3 data_out0 data_out1 data_out2 data_out3 vdd_rx");
        #(START_NS - 2 * BIT_NS);
        forever begin
            for (int lane = 0; lane < LANES; lane++)
                if (data_out[lane] !== 1'b0 && data_out[lane] !== 1'b1) unknown_samples = unknown_samples + 1;
            $fdisplay(file, "%.6e %.4f %.4f %.4f %.4f %.4f %.4f %.4f %.4f %.4f", $realtime * 1e-9,
                      data_in[0] ? 1.2 : 0.0, data_in[1] ? 1.2 : 0.0, data_in[2] ? 1.2 : 0.0, data_in[3] ? 1.2 : 0.0,
                      level(data_out[0]), level(data_out[1]), level(data_out[2]), level(data_out[3]), vdd_rx);
            #(SAMPLE_NS);
        end
    end

    initial begin
        #(START_NS + BITS * BIT_NS + 20.0);
        $fclose(file);
        $display("unknown_samples = %0d", unknown_samples);
        $finish;
    end

endmodule
