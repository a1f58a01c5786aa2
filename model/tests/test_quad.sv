// =============================================================================
// test_quad.sv  Four lanes of the channel model on one tap
// =============================================================================

`timescale 1ns / 1ps

module test_quad;

// -----------------------------------------------------------------------------
// Timing and limits
// -----------------------------------------------------------------------------
// A bit is sampled at its centre and data_out SAMPLE_DELAY later, half the
// tpd limit, so that a sample holds for any delay within the limit.

localparam real    VDD          = 3.3;
localparam real    PERIOD       = 20.0;
localparam real    BIT          = 10.0;
localparam real    DATA_PHASE   = 5.0;
localparam real    RX_PHASE     = 7.3;
localparam real    START_RAMP   = 50.0 * VDD / 2.7;
localparam real    SUPPLY_STEP  = 0.1;
localparam real    TPD_LIMIT    = 8.0;
localparam real    SAMPLE_DELAY = TPD_LIMIT / 2;
localparam real    SETTLE       = 400.0;
localparam real    IDLE         = 100.0;
localparam real    TIME_LIMIT   = 10000.0;
localparam integer SHOWN        = 10;
localparam integer LANES        = 4;
localparam integer QUIET        = 2;

// the triangles, each slope ten data edges of 1010 at 40 ns a level
localparam real    LEVEL        = 40.0;
localparam real    HALF         = 200.0;
localparam real    READ         = 20.0;
localparam real    GUARD        = 2.0;
localparam real    LINEAR_SLEW  = 200.0;   // V/us, four lanes within one segment of the curve
localparam real    BENT_SLEW    = 500.0;   // four lanes across its bend
localparam real    MOVE_TOLERANCE = 0.03;

// the PRBS, one phase a lane, and the quiet lane's case
localparam integer BITS         = 127;
localparam integer QUIET_BITS   = 40;

// -----------------------------------------------------------------------------
// Four lanes, and one lone lane that repeats the quiet lane
// -----------------------------------------------------------------------------
// The lone lane gets the quiet lane's data, clocks and resets, so its logic
// runs in step with that lane, and only the tap differs between them.

logic [3:0] data_in      = 4'b0000;
logic       clock_tx     = 1'b0;
logic       clock_rx     = 1'b0;
logic       reset_tx_n   = 1'b0;
logic       reset_rx_n   = 1'b0;
real        vdd_tx       = 0.0;
real        vdd_rx       = 0.0;
real        ground_shift = 0.0;
wire  [3:0] data_out;
wire        lone_out;

channel_model_quad quad (
    .data_in(data_in), .clock_tx(clock_tx), .reset_tx_n(reset_tx_n), .vdd_tx(vdd_tx),
    .clock_rx(clock_rx), .reset_rx_n(reset_rx_n), .vdd_rx(vdd_rx), .data_out(data_out),
    .ground_shift(ground_shift));

channel_model lone (
    .data_in(data_in[QUIET]), .clock_tx(clock_tx), .reset_tx_n(reset_tx_n), .vdd_tx(vdd_tx),
    .clock_rx(clock_rx), .reset_rx_n(reset_rx_n), .vdd_rx(vdd_rx), .data_out(lone_out),
    .ground_shift(ground_shift));

// -----------------------------------------------------------------------------
// Clocks and supplies
// -----------------------------------------------------------------------------

initial forever begin
    clock_tx = 1'b1;
    #(PERIOD / 2);
    clock_tx = 1'b0;
    #(PERIOD / 2);
end

initial begin
    #(RX_PHASE);
    forever begin
        clock_rx = 1'b1;
        #(PERIOD / 2);
        clock_rx = 1'b0;
        #(PERIOD / 2);
    end
end

task automatic power_up;
    integer steps;
    steps = $rtoi(START_RAMP / SUPPLY_STEP + 0.5);
    for (integer step = 1; step <= steps; step = step + 1) begin
        #(SUPPLY_STEP);
        vdd_tx = VDD * step / steps;
        vdd_rx = vdd_tx;
    end
    reset_tx_n = 1'b1;
    reset_rx_n = 1'b1;
endtask

function automatic realtime data_slot_after(input realtime moment);
    return DATA_PHASE + BIT * $ceil((moment - DATA_PHASE) / BIT);
endfunction

// -----------------------------------------------------------------------------
// Failure count
// -----------------------------------------------------------------------------

integer failures  = 0;
string  case_name = "";

task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= SHOWN)
        $display("FAIL %s at %0.2f ns: %s", case_name, $realtime, message);
endtask

task automatic finish;
    if (failures > SHOWN) $display("(%0d more failures not shown)", failures - SHOWN);
    $display("simulated %0.1f ns", $realtime);
    $display("failures = %0d", failures);
    if (failures != 0) $stop(0);
    $finish(0);
endtask

initial begin
    #(TIME_LIMIT);
    fail("time limit reached");
    finish;
end

// -----------------------------------------------------------------------------
// Each lane's delay and output moves
// -----------------------------------------------------------------------------
// delay is the time from a lane's last data_in edge to its data_out reaching
// that level; moves counts every data_out change.

for (genvar lane = 0; lane < LANES; lane++) begin : watch
    realtime edge_time = 0.0;
    real     worst     = 0.0;
    integer  moves     = 0;

    always @(data_in[lane]) edge_time = $realtime;

    always @(data_out[lane]) begin
        moves = moves + 1;
        if (data_out[lane] === data_in[lane] && $realtime - edge_time > worst) worst = $realtime - edge_time;
    end
end

task automatic clear_worst;
    watch[0].worst = 0.0;
    watch[1].worst = 0.0;
    watch[2].worst = 0.0;
    watch[3].worst = 0.0;
endtask

function automatic real worst_of(input integer lane);
    case (lane)
        0:       return watch[0].worst;
        1:       return watch[1].worst;
        2:       return watch[2].worst;
        default: return watch[3].worst;
    endcase
endfunction

function automatic integer moves_of(input integer lane);
    case (lane)
        0:       return watch[0].moves;
        1:       return watch[1].moves;
        2:       return watch[2].moves;
        default: return watch[3].moves;
    endcase
endfunction

// -----------------------------------------------------------------------------
// Quiet lane against the lone lane
// -----------------------------------------------------------------------------
// Node and replica follow the tap alike, so the node's lead over its replica
// must be the lone lane's whatever the other lanes send, and both outputs must
// move as often.

localparam real LEAD_TOLERANCE = 1e-6;

function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
endfunction

integer lone_moves = 0;
real    worst_lead = 0.0;

always @(lone_out) lone_moves = lone_moves + 1;

always #(1.0) begin : leads
    real quad_lead, lone_lead;
    quad_lead = quad.slice[QUIET].lane.node_p - quad.slice[QUIET].lane.replica_p;
    lone_lead = lone.lane.node_p - lone.lane.replica_p;
    if (magnitude(quad_lead - lone_lead) > worst_lead) worst_lead = magnitude(quad_lead - lone_lead);
    quad_lead = quad.slice[QUIET].lane.node_n - quad.slice[QUIET].lane.replica_n;
    lone_lead = lone.lane.node_n - lone.lane.replica_n;
    if (magnitude(quad_lead - lone_lead) > worst_lead) worst_lead = magnitude(quad_lead - lone_lead);
end

// -----------------------------------------------------------------------------
// Tap's held move with four lanes against one
// -----------------------------------------------------------------------------
// A steady slew S holds every node and replica GROUND_DIVIDER * TAU * S from
// the tap, so each lane sends four times that over LINE_R into it. The tap's
// move is read as its mean over READ before each slope ends, against its mean
// before the triangle, while every lane and the lone lane send 1010 in step.

function automatic real curve_point(input integer index);
    case (index)
        0:       return quad.TAP_MOVE_0_MV;
        1:       return quad.TAP_MOVE_1_MV;
        2:       return quad.TAP_MOVE_2_MV;
        3:       return quad.TAP_MOVE_3_MV;
        4:       return quad.TAP_MOVE_4_MV;
        5:       return quad.TAP_MOVE_5_MV;
        6:       return quad.TAP_MOVE_6_MV;
        7:       return quad.TAP_MOVE_7_MV;
        default: return quad.TAP_MOVE_8_MV;
    endcase
endfunction

// the curve's move in mV at a current in A, within its nine points
function automatic real curve_at(input real amps);
    real    position;
    integer below;
    position = amps * 1e3 / quad.TAP_CURRENT_STEP_MA + 4.0;
    below = $floor(position);
    return curve_point(below) + (position - below) * (curve_point(below + 1) - curve_point(below));
endfunction

function automatic real lane_current(input real slew);
    return 4.0 * quad.GROUND_DIVIDER * quad.TAU_NS * slew * 1e-3 / (quad.LINE_R_KOHM * 1e3);
endfunction

real    quad_sum = 0.0;
real    lone_sum = 0.0;
integer reads    = 0;

task automatic read_taps(input realtime duration, output real quad_mean, output real lone_mean);
    quad_sum = 0.0;
    lone_sum = 0.0;
    reads = 0;
    repeat ($rtoi(duration / 0.1)) begin
        #(0.1);
        quad_sum = quad_sum + quad.tap_voltage;
        lone_sum = lone_sum + lone.tap_voltage;
        reads = reads + 1;
    end
    quad_mean = quad_sum / reads;
    lone_mean = lone_sum / reads;
endtask

// 1010 on every lane in step, one level every LEVEL
logic toggling = 1'b0;

initial forever begin
    wait (toggling);
    while (toggling) begin
        data_in = ~data_in;
        #(LEVEL);
    end
end

// The ground moves on the model's steps, 3 ps off them, so that no step reads
// it in the instant that it changes.
task automatic triangle(input real slew);
    realtime start, step;
    integer  steps;
    start = $realtime + 0.003;
    step  = quad.STEP_NS;
    steps = $rtoi(2 * HALF / step + 0.5);
    for (integer index = 1; index <= steps; index = index + 1) begin
        #(start + index * step - $realtime);
        ground_shift = slew * 1e-3 * (index * step <= HALF ? index * step : 2 * HALF - index * step);
    end
    ground_shift = 0.0;
endtask

task automatic check_move(input string what, input real found, input real expected);
    if (magnitude(found - expected) > MOVE_TOLERANCE * magnitude(expected))
        fail($sformatf("expected the %s tap to move %0.4f mV, came %0.4f mV", what, expected, found));
endtask

task automatic tap_case(input real slew);
    real quad_rest, lone_rest, quad_rise, lone_rise, quad_fall, lone_fall, current;
    realtime start;
    case_name = $sformatf("held triangle at %0.0f V/us", slew);

    // data edges on the triangle's corners
    data_in = 4'b0000;
    #(data_slot_after($realtime + IDLE) - $realtime);
    toggling = 1'b1;
    #(3 * LEVEL - READ - GUARD);
    read_taps(READ, quad_rest, lone_rest);
    #(GUARD);
    start = $realtime;

    fork
        triangle(slew);
        begin
            #(start + HALF - READ - GUARD - $realtime);
            read_taps(READ, quad_rise, lone_rise);
            #(start + 2 * HALF - READ - GUARD - $realtime);
            read_taps(READ, quad_fall, lone_fall);
        end
    join
    toggling = 1'b0;

    current = lane_current(slew);
    quad_rise = (quad_rise - quad_rest) * 1e3;
    lone_rise = (lone_rise - lone_rest) * 1e3;
    quad_fall = (quad_fall - quad_rest) * 1e3;
    lone_fall = (lone_fall - lone_rest) * 1e3;
    $display("%s: tap moves %0.4f and %0.4f mV with four lanes, %0.4f and %0.4f mV with one",
             case_name, quad_rise, quad_fall, lone_rise, lone_fall);

    check_move("four lanes' rising", quad_rise, curve_at(4 * current));
    check_move("four lanes' falling", quad_fall, curve_at(-4 * current));
    check_move("lone lane's rising", lone_rise, curve_at(current));
    check_move("lone lane's falling", lone_fall, curve_at(-current));
    if (4 * current < quad.TAP_CURRENT_STEP_MA * 1e-3) begin
        check_move("four lanes' rising, four times one lane's,", quad_rise, 4 * lone_rise);
        check_move("four lanes' falling, four times one lane's,", quad_fall, 4 * lone_fall);
    end
endtask

// -----------------------------------------------------------------------------
// PRBS, one phase a lane
// -----------------------------------------------------------------------------
// Lane k sends the PRBS7 from its bit 32k on, held at the complement of that
// bit for IDLE before it starts. A lane given -1 as its phase holds level.

function automatic logic [6:0] prbs_state(input integer phase);
    logic [6:0] state;
    state = 7'h7f;
    repeat (phase) state = {state[5:0], state[6] ^ state[5]};
    return state;
endfunction

task automatic send_lane(input integer lane, input integer phase, input integer bits, input logic level);
    logic [6:0] state;
    logic       bit_sent;
    state = prbs_state(phase < 0 ? 0 : phase);
    data_in[lane] = phase < 0 ? level : ~state[6];
    #(IDLE);
    repeat (bits) begin
        if (phase >= 0) begin
            data_in[lane] = state[6];
            state = {state[5:0], state[6] ^ state[5]};
        end
        bit_sent = data_in[lane];
        #(BIT / 2 + SAMPLE_DELAY);
        if (data_out[lane] !== bit_sent)
            fail($sformatf("lane %0d: bit sent at %0.2f ns: expected data_out %b, came %b",
                           lane, $realtime - BIT / 2 - SAMPLE_DELAY, bit_sent, data_out[lane]));
        #(BIT / 2 - SAMPLE_DELAY);
    end
    #(IDLE);
endtask

task automatic prbs_case;
    case_name = "PRBS7 on four phases";
    #(data_slot_after($realtime) - $realtime);
    clear_worst;
    fork
        send_lane(0, 0, BITS, 1'b0);
        send_lane(1, 32, BITS, 1'b0);
        send_lane(2, 64, BITS, 1'b0);
        send_lane(3, 96, BITS, 1'b0);
    join
    for (integer lane = 0; lane < LANES; lane = lane + 1) begin
        $display("%s: lane %0d largest delay %0.2f ns", case_name, lane, worst_of(lane));
        if (worst_of(lane) <= 0.0 || worst_of(lane) > TPD_LIMIT)
            fail($sformatf("lane %0d: expected its largest delay within %0.1f ns, came %0.2f ns",
                           lane, TPD_LIMIT, worst_of(lane)));
    end
endtask

// the quiet lane holds a level while the others send the PRBS
task automatic quiet_case(input logic level);
    integer earlier;
    case_name = $sformatf("lane %0d held at %b", QUIET, level);
    #(data_slot_after($realtime) - $realtime);
    data_in[QUIET] = level;
    #(IDLE);
    earlier = moves_of(QUIET);
    fork
        send_lane(0, 0, QUIET_BITS, 1'b0);
        send_lane(1, 32, QUIET_BITS, 1'b0);
        send_lane(QUIET, -1, QUIET_BITS, level);
        send_lane(3, 96, QUIET_BITS, 1'b0);
    join
    if (moves_of(QUIET) != earlier)
        fail($sformatf("expected lane %0d's output to hold %b, came %0d moves", QUIET, level, moves_of(QUIET) - earlier));
    $display("%s: %0d output moves while the other lanes sent %0d bits", case_name, moves_of(QUIET) - earlier, QUIET_BITS);
endtask

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------

initial begin
    power_up;
    #(SETTLE - $realtime);

    tap_case(LINEAR_SLEW);
    tap_case(BENT_SLEW);
    prbs_case;
    quiet_case(1'b1);
    quiet_case(1'b0);

    case_name = "lone lane";
    $display("%s: quiet lane's node leads off the lone lane's by at most %0.3g V; outputs moved %0d and %0d times",
             case_name, worst_lead, moves_of(QUIET), lone_moves);
    if (worst_lead > LEAD_TOLERANCE)
        fail($sformatf("expected the quiet lane's node leads within %0.1g V of the lone lane's, came %0.3g V",
                       LEAD_TOLERANCE, worst_lead));
    if (lone_moves != moves_of(QUIET) || lone_moves == 0)
        fail($sformatf("expected the quiet lane's output to move as often as the lone lane's, came %0d and %0d",
                       moves_of(QUIET), lone_moves));
    finish;
end

endmodule
