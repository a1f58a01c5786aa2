// =============================================================================
// test_channel.sv  Refresh and watchdog logic around the channel model
// =============================================================================

`timescale 1ns / 1ps

module test_channel;

localparam real TIME_LIMIT = 100000.0;

`include "rig.svh"

// -----------------------------------------------------------------------------
// Case timing
// -----------------------------------------------------------------------------
// The 1010 edges sit PHASE_OFFSET after each phase step so that none meets a
// clock_tx edge, which zero-delay logic would resolve by process order.

localparam real    SETTLE         = 400.0;
localparam real    IDLE           = 200.0;
localparam integer PHASES         = 21;
localparam real    PHASE_OFFSET   = 0.5;
localparam integer ALTERNATIONS   = 15;
localparam real    SPEC_SLEW      = 20.0;
localparam real    TRIANGLE_DELAY = 100.0;
localparam real    TRIANGLE_HALF  = 500.0;
localparam real    STOP_LIMIT     = 1000.0;
localparam real    STOPPED        = 1500.0;
localparam real    RETURN_LIMIT   = 1000.0;
localparam real    POWER_DOWN     = 200.0;
localparam real    POWER_OFF      = 200.0;
localparam real    POWER_RAMP     = 1000.0;
localparam real    SETTLE_LIMIT   = 1000.0;
localparam real    POWER_OBSERVE  = 3000.0;

function automatic realtime data_slot_after(input realtime moment);
    return DATA_PHASE + BIT * $ceil((moment - DATA_PHASE) / BIT);
endfunction

// -----------------------------------------------------------------------------
// PRBS
// -----------------------------------------------------------------------------

task automatic prbs_case;
    logic last;
    begin_case("prbs7 at 100 Mb/s");
    judge(1'b1);
    drive(1'b0, IDLE);
    send_prbs(last);
    drive(last, IDLE);
    $display("%s: largest delay %0.2f ns", case_name, worst_delay);
endtask

// -----------------------------------------------------------------------------
// 1010 over the clock phase
// -----------------------------------------------------------------------------

task automatic alternation_cases;
    real worst;
    worst = 0.0;
    for (integer phase = 0; phase < PHASES; phase = phase + 1) begin
        realtime offset, start;
        offset = phase + PHASE_OFFSET;
        begin_case($sformatf("1010, data edges %0.1f ns after clock_tx", offset));
        start = offset + PERIOD * $ceil(($realtime + IDLE - offset) / PERIOD);
        drive_until(1'b0, start);
        repeat (ALTERNATIONS) begin
            drive(1'b1, BIT);
            drive(1'b0, BIT);
        end
        if (worst_delay > worst) worst = worst_delay;
    end
    $display("1010 over %0d phases: largest delay %0.2f ns", PHASES, worst);
endtask

// -----------------------------------------------------------------------------
// Ground triangle during the PRBS
// -----------------------------------------------------------------------------
// A steady slew holds every node and replica GROUND_DIVIDER * TAU * slew
// from the tap, and the model errs once that common mode leaves the span in
// which its comparators decide.

function automatic real slew_limit;
    real span;
    span = channel.COMPARE_CEILING_V < -channel.COMPARE_FLOOR_V ? channel.COMPARE_CEILING_V : -channel.COMPARE_FLOOR_V;
    return span / (channel.GROUND_DIVIDER * channel.TAU_NS) * 1e3;
endfunction

task automatic ground_case(input string name, input real slew, input logic errors_due);
    logic last;
    begin_case($sformatf("ground triangle at %0.1f V/us (%s)", slew, name));
    drive_until(1'b0, data_slot_after($realtime + IDLE));

    triangle_slew  = slew;
    triangle_delay = TRIANGLE_DELAY;
    triangle_half  = TRIANGLE_HALF;
    expect_errors  = errors_due;
    errors         = 0;
    -> triangle_start;
    send_prbs(last);
    drive(last, IDLE);
    expect_errors = 1'b0;

    if (errors_due) begin
        $display("%s: %0d wrong outputs", case_name, errors);
        if (errors == 0) fail("expected wrong outputs above the model's slew limit, came none");
        begin_case($sformatf("after the ground triangle at %0.1f V/us", slew));
        drive(last, IDLE);
    end else
        $display("%s: largest delay %0.2f ns", case_name, worst_delay);
endtask

// -----------------------------------------------------------------------------
// clock_tx stopped and restarted
// -----------------------------------------------------------------------------
// data_out may rise once after the stop, must then stay high until the
// restart, and must fall once after it.

localparam integer RUNNING    = 0;
localparam integer HALTED     = 1;
localparam integer FORCED     = 2;
localparam integer RESTARTED  = 3;

integer stop_state = RUNNING;
integer drops      = 0;

always @(data_out)
    case (stop_state)
        HALTED:
            if (data_out !== 1'b1)
                fail($sformatf("expected data_out 0 or forced high after the stop, came %b", data_out));
        FORCED: begin
            drops = drops + 1;
            fail($sformatf("expected data_out to stay forced high until the restart, came %b", data_out));
        end
        RESTARTED:
            if (data_out !== 1'b0)
                fail($sformatf("expected data_out to fall after the restart, came %b", data_out));
        default: ;
    endcase

task automatic clock_stop_case(input logic during_flip);
    realtime stopped_at, high_at, restarted_at, low_at;
    begin_case(during_flip ? "clock_tx stopped with flip_p raised" : "clock_tx stopped between flips");
    drive(1'b0, IDLE);

    // stop
    if (during_flip) @(posedge channel.refresh.control.flip_p);
    else             @(negedge channel.refresh.control.flip_p);
    #1.0;
    tx_run     = 1'b0;
    stopped_at = last_tx_rise;
    judge(1'b0);
    stop_state = HALTED;
    drops      = 0;

    // forced high
    fork
        wait (data_out === 1'b1);
        #(stopped_at + STOP_LIMIT - $realtime);
    join_any
    disable fork;
    high_at = $realtime;
    if (data_out === 1'b1) stop_state = FORCED;
    else fail($sformatf("expected data_out forced high within %0.1f us of the stop at %0.2f ns, came %b",
                        STOP_LIMIT * 1e-3, stopped_at, data_out));

    // restart
    #(stopped_at + STOPPED - $realtime);
    stop_state = RUNNING;
    tx_run     = 1'b1;
    @(posedge clock_tx);
    restarted_at = $realtime;
    if (data_out !== 1'b0) begin
        stop_state = RESTARTED;
        fork
            wait (data_out === 1'b0);
            #(RETURN_LIMIT);
        join_any
        disable fork;
    end
    low_at     = $realtime;
    stop_state = RUNNING;
    if (data_out !== 1'b0)
        fail($sformatf("expected data_out 0 within %0.1f us of the restart at %0.2f ns, came %b",
                       RETURN_LIMIT * 1e-3, restarted_at, data_out));

    $display("%s: forced high %0.3f us after the stop, %0d drops, back at 0 %0.3f us after the restart",
             case_name, (high_at - stopped_at) * 1e-3, drops, (low_at - restarted_at) * 1e-3);
    judge(1'b1);
    drive(1'b0, IDLE);
endtask

// -----------------------------------------------------------------------------
// Supply ramps
// -----------------------------------------------------------------------------
// One side is switched off and ramped up again over POWER_RAMP with its reset
// held until the ramp's end, while the other side runs. The last wrong output
// is counted from the moment that the ramped supply reaches 2.7 V.

task automatic supply_case(input integer side, input logic level);
    realtime start, reached, last;
    string   side_name;
    side_name = side == TRANSMIT ? "transmit" : "receive";
    begin_case($sformatf("%s supply ramped, data %b", side_name, level));
    drive_until(level, data_slot_after($realtime + IDLE));
    judge(1'b0);

    // off
    hold_reset(side, 1'b0);
    ramp_supply(side, 0.0, POWER_DOWN);
    #(POWER_OFF);

    // ramp
    start   = $realtime;
    reached = start + POWER_RAMP * 2.7 / VDD;
    ramp_supply(side, VDD, POWER_RAMP);
    hold_reset(side, 1'b1);
    #(start + POWER_OBSERVE - $realtime);

    if (!output_right)
        fail($sformatf("expected data_out %b at the end of the ramp's window, came %b", level, data_out));
    last = right_since > reached ? right_since : reached;
    if (last - reached > SETTLE_LIMIT)
        fail($sformatf("expected the last wrong output within %0.1f us of 2.7 V at %0.2f ns, came %0.3f us",
                       SETTLE_LIMIT * 1e-3, reached, (last - reached) * 1e-3));
    $display("%s: last wrong output %0.3f us after 2.7 V", case_name, (last - reached) * 1e-3);

    judge(1'b1);
    drive(level, IDLE);
endtask

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------

initial begin
    real limit;

    power_up;
    drive_until(1'b0, data_slot_after(SETTLE));

    prbs_case;
    alternation_cases;

    limit = slew_limit();
    $display("ground slew limit of the model: %0.1f V/us", limit);
    ground_case("the specification's ramp", SPEC_SLEW, 1'b0);
    ground_case("half the limit", limit / 2, 1'b0);
    ground_case("twice the limit", 2 * limit, 1'b1);

    clock_stop_case(1'b0);
    clock_stop_case(1'b1);

    for (integer side = TRANSMIT; side <= RECEIVE; side = side + 1)
        for (integer level = 0; level <= 1; level = level + 1)
            supply_case(side, level[0]);

    finish;
end

endmodule
