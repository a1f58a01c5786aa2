// =============================================================================
// model_prbs.sv  127-bit PRBS through the channel model
// =============================================================================

`timescale 1ns / 1ps

// The channel's parameters are its defaults, or a corner's set by defparam
// (benches/model.py).
module model_prbs #(
    parameter real VDD = 3.3
);

    // the channel decks' timing (benches/settled_start.inc, benches/prbs.sp)
    localparam real RAMP_NS     = 50.0;      // 0 to 2.7 V
    localparam real SETTLED_NS  = 440.0;
    localparam real START_NS    = SETTLED_NS + 5.0;
    localparam real BIT_NS      = 10.0;
    localparam int  BITS        = 127;
    localparam real SAMPLE_NS   = 0.01;

    `include "deck_rig.svh"

    // -------------------------------------------------------------------------
    // PRBS7, held at the complement of its first bit before it starts
    // -------------------------------------------------------------------------
    // Each edge is placed where the decks' 0.2 ns source edge crosses 0.6 V.

    logic [6:0] state = 7'h7f;

    initial begin
        data_in = ~state[6];
        #(START_NS + 0.1);
        repeat (BITS) begin
            data_in = state[6];
            state = {state[5:0], state[6] ^ state[5]};
            #(BIT_NS);
        end
    end

    // -------------------------------------------------------------------------
    // Ground triangle
    // -------------------------------------------------------------------------
    // Up and down at +ground_slew=S V/us, 400 ns each way from 100 ns into the
    // PRBS, so that every slew holds its shift over 40 bits. The
    // ground_ramp deck's 10 V triangle at 20 V/us has 500 ns halves. No
    // triangle without the argument. The ground is set 3 ps off the model's
    // steps, so that no step reads it in the instant that it changes.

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
    // Waveform file, in the columns of an ngspice wrdata file
    // -------------------------------------------------------------------------
    // An unknown output is written at -1 V and counted, so that it can never
    // pass for a bit.

    string path;
    integer file;
    integer unknown_samples = 0;

    initial begin
        if (!$value$plusargs("out=%s", path)) path = "model_bits.dat";
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("model_prbs: cannot write %s", path);
            $finish(1);
        end
        $fdisplay(file, "time data_in data_out vdd_rx");
        #(START_NS - 2 * BIT_NS);
        forever begin
            if (data_out !== 1'b0 && data_out !== 1'b1) unknown_samples = unknown_samples + 1;
            $fdisplay(file, "%.6e %.4f %.4f %.4f", $realtime * 1e-9, data_in ? 1.2 : 0.0,
                      data_out === 1'b1 ? vdd_rx : data_out === 1'b0 ? 0.0 : -1.0, vdd_rx);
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
