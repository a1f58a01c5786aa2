// =============================================================================
// rig.svh  Channel model with clocks, supplies and output checks
// =============================================================================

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
localparam integer SHOWN        = 10;

// -----------------------------------------------------------------------------
// Channel model
// -----------------------------------------------------------------------------

logic data_in      = 1'b0;
logic clock_tx     = 1'b0;
logic clock_rx     = 1'b0;
logic reset_tx_n   = 1'b0;
logic reset_rx_n   = 1'b0;
real  vdd_tx       = 0.0;
real  vdd_rx       = 0.0;
real  ground_shift = 0.0;
wire  data_out;

channel_model channel (.*);

// -----------------------------------------------------------------------------
// Clocks
// -----------------------------------------------------------------------------
// clock_tx rises on multiples of PERIOD, also after a restart, and stops at
// the end of the period in which tx_run is cleared.

logic    tx_run       = 1'b1;
realtime last_tx_rise = 0.0;

always begin
    wait (tx_run);
    #(PERIOD * $ceil($realtime / PERIOD) - $realtime);
    while (tx_run) begin
        clock_tx = 1'b1;
        #(PERIOD / 2);
        clock_tx = 1'b0;
        #(PERIOD / 2);
    end
end

always @(posedge clock_tx) last_tx_rise = $realtime;

initial begin
    #(RX_PHASE);
    forever begin
        clock_rx = 1'b1;
        #(PERIOD / 2);
        clock_rx = 1'b0;
        #(PERIOD / 2);
    end
end

// the first clock_tx rising edge at or after a time
function automatic realtime tx_edge_after(input realtime moment);
    return PERIOD * $ceil(moment / PERIOD);
endfunction

// -----------------------------------------------------------------------------
// Supplies
// -----------------------------------------------------------------------------

localparam integer TRANSMIT = 0;
localparam integer RECEIVE  = 1;

task automatic ramp_supply(input integer side, input real target, input realtime duration);
    real    from;
    integer steps;
    from  = side == TRANSMIT ? vdd_tx : vdd_rx;
    steps = $rtoi(duration / SUPPLY_STEP + 0.5);
    for (integer step = 1; step <= steps; step = step + 1) begin
        #(SUPPLY_STEP);
        if (side == TRANSMIT) vdd_tx = from + (target - from) * step / steps;
        else                  vdd_rx = from + (target - from) * step / steps;
    end
endtask

task automatic hold_reset(input integer side, input logic level);
    if (side == TRANSMIT) reset_tx_n = level;
    else                  reset_rx_n = level;
endtask

// both sides from 0 V, 2.7 V at 50 ns, resets released at the ramp's end
task automatic power_up;
    fork
        ramp_supply(TRANSMIT, VDD, START_RAMP);
        ramp_supply(RECEIVE, VDD, START_RAMP);
    join
    reset_tx_n = 1'b1;
    reset_rx_n = 1'b1;
endtask

// -----------------------------------------------------------------------------
// Ground triangle
// -----------------------------------------------------------------------------
// ground_shift moves on the model's own integration step, so that the nodes
// see a ramp and not a staircase.

real     triangle_slew  = 0.0;
realtime triangle_delay = 0.0;
realtime triangle_half  = 0.0;
event    triangle_start;

always @(triangle_start) begin : triangle
    realtime start, step;
    integer  steps;
    #(triangle_delay);
    start = $realtime;
    step  = channel.STEP_NS;
    steps = $rtoi(2 * triangle_half / step + 0.5);
    for (integer index = 1; index <= steps; index = index + 1) begin
        #(start + index * step - $realtime);
        ground_shift = triangle_slew * 1e-3 *
            (index * step <= triangle_half ? index * step : 2 * triangle_half - index * step);
    end
    ground_shift = 0.0;
end

// -----------------------------------------------------------------------------
// Failure count
// -----------------------------------------------------------------------------
// In a case that expects wrong outputs, each one counts as an error of that
// case and not as a failure.

integer failures      = 0;
integer errors        = 0;
logic   expect_errors = 1'b0;
string  case_name     = "";

task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= SHOWN)
        $display("FAIL %s at %0.2f ns: %s", case_name, $realtime, message);
endtask

task automatic wrong(input string message);
    if (expect_errors) errors = errors + 1;
    else               fail(message);
endtask

task automatic finish;
    if (failures > SHOWN) $display("(%0d more failures not shown)", failures - SHOWN);
    $display("simulated %0.1f ns", $realtime);
    $display("failures = %0d", failures);
    if (failures != 0) $stop(0);
    $finish(0);
endtask

// a bench that hangs fails
initial begin
    #(TIME_LIMIT);
    fail("time limit reached");
    finish;
end

// -----------------------------------------------------------------------------
// Data
// -----------------------------------------------------------------------------
// data_in holds a value for a duration, with a bit sample every BIT from BIT/2
// on while half a bit remains before the next edge.

logic judging = 1'b0;

task automatic drive(input logic value, input realtime duration);
    realtime start, offset;
    if (duration < 0.0) begin
        fail($sformatf("bench asked to drive data_in for %0.2f ns", duration));
        duration = 0.0;
    end
    start   = $realtime;
    data_in = value;
    offset  = BIT / 2;
    while (offset <= duration - BIT / 2 + 1e-6) begin
        #(start + offset - $realtime);
        if (judging) mark_sample;
        offset = offset + BIT;
    end
    #(start + duration - $realtime);
endtask

task automatic drive_until(input logic value, input realtime moment);
    drive(value, moment - $realtime);
endtask

// PRBS7 (x^7 + x^6 + 1) from all ones, first bit first
task automatic send_prbs(output logic last);
    logic [6:0] state;
    state = 7'h7f;
    repeat (127) begin
        last = state[6];
        state = {state[5:0], state[6] ^ state[5]};
        drive(last, BIT);
    end
endtask

// -----------------------------------------------------------------------------
// Output checks
// -----------------------------------------------------------------------------
// While judging, data_out sampled SAMPLE_DELAY after each bit sample must equal
// data_in at the sample, every data_in edge must reach data_out within
// TPD_LIMIT, data_out may move only to data_in's level, and it may never be
// unknown.

localparam integer RING = 16;

logic    sample_level [0:RING-1];
realtime sample_time  [0:RING-1];
integer  samples      = 0;
integer  sample_due;

logic    awaiting      = 1'b0;
logic    awaited_level = 1'b0;
realtime edge_time     = 0.0;
integer  edges         = 0;
integer  deadline;
real     worst_delay   = 0.0;

task automatic judge(input logic on);
    awaiting = 1'b0;
    judging  = on;
endtask

task automatic begin_case(input string name);
    case_name   = name;
    worst_delay = 0.0;
endtask

task automatic mark_sample;
    sample_level[samples % RING] = data_in;
    sample_time[samples % RING]  = $realtime;
    sample_due <= #(SAMPLE_DELAY) samples;
    samples = samples + 1;
endtask

always @(sample_due)
    if (judging && data_out !== sample_level[sample_due % RING])
        wrong($sformatf("bit sampled at %0.2f ns: expected data_out %b, came %b",
                        sample_time[sample_due % RING], sample_level[sample_due % RING], data_out));

always @(data_in)
    if (judging) begin
        if (awaiting)
            wrong($sformatf("data_in edge at %0.2f ns: expected data_out %b before the next edge, came %b",
                            edge_time, awaited_level, data_out));
        awaiting      = 1'b1;
        awaited_level = data_in;
        edge_time     = $realtime;
        edges         = edges + 1;
        deadline     <= #(TPD_LIMIT) edges;
    end

always @(deadline)
    if (judging && awaiting && deadline == edges) begin
        awaiting = 1'b0;
        wrong($sformatf("data_in edge at %0.2f ns: expected data_out %b within %0.1f ns, came %b",
                        edge_time, awaited_level, TPD_LIMIT, data_out));
    end

always @(data_out)
    if (judging) begin
        if (data_out !== 1'b0 && data_out !== 1'b1)
            wrong($sformatf("expected data_out %b, came %b", data_in, data_out));
        else if (awaiting && data_out === awaited_level) begin
            awaiting = 1'b0;
            if ($realtime - edge_time > worst_delay) worst_delay = $realtime - edge_time;
        end else if (data_out !== data_in)
            wrong($sformatf("expected data_out to hold %b, came an edge to %b with no data_in edge before it",
                            data_in, data_out));
    end

// -----------------------------------------------------------------------------
// Last wrong output
// -----------------------------------------------------------------------------
// right_since is the moment from which data_out has equalled data_in.

logic    output_right = 1'b0;
realtime right_since  = 0.0;

always @(data_out or data_in) begin
    if (data_out === data_in && !output_right) right_since = $realtime;
    output_right = data_out === data_in;
end
