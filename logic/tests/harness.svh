// =============================================================================
// harness.svh  Both logic blocks with clocks, receiver model and checks
// =============================================================================

// -----------------------------------------------------------------------------
// Bounds
// -----------------------------------------------------------------------------
// Every data edge must put line_p at data and line_n at ~data within
// LINE_BOUND, and no line may move to a wrong level within LINE_WINDOW after
// a data edge, since no refresh may start that soon. The receiver model
// swallows line pulses shorter than RECEIVER_DELAY, as the barrier and the
// comparators do, and must never be wrong for longer than RECEIVER_BOUND.

localparam real    PERIOD         = 20.0;
localparam real    LINE_BOUND     = 1.0;
localparam real    LINE_WINDOW    = 150.0;
localparam real    RECEIVER_DELAY = 2.0;
localparam real    RECEIVER_BOUND = 3.0;
localparam real    MONITOR_DELAY  = 2.0;
localparam real    INTERVAL_LIMIT = 400.0;
localparam real    TIME_LIMIT     = 2.0e6;
localparam integer SHOWN          = 10;

// -----------------------------------------------------------------------------
// Devices under test
// -----------------------------------------------------------------------------

logic clock_tx   = 1'b0;
logic clock_rx   = 1'b0;
logic reset_tx_n = 1'b1;
logic reset_rx_n = 1'b1;
logic data       = 1'b0;
logic monitor_p  = 1'b0;
logic monitor_n  = 1'b0;
wire  line_p;
wire  line_n;
wire  force_high;

// The flips sit in tx_control, which synthesis flattens into tx_refresh.
`ifdef WRAPPER
`define FLIP_P logic_view.transmit.flip_p
`define FLIP_N logic_view.transmit.flip_n
`elsif GATE
`define FLIP_P transmitter.\control.flip_p
`define FLIP_N transmitter.\control.flip_n
`else
`define FLIP_P transmitter.control.flip_p
`define FLIP_N transmitter.control.flip_n
`endif

`ifdef WRAPPER

// the channel decks' event-driven view, with the line cells of the transmitter
wire select_p;
wire select_n;
wire captured;
wire data_inverted;
wire captured_inverted;

channel_logic logic_view (
    .clock_tx(clock_tx), .reset_tx_n(reset_tx_n), .data(data),
    .select_p(select_p), .select_n(select_n), .captured(captured),
    .clock_rx(clock_rx), .reset_rx_n(reset_rx_n),
    .monitor_p(monitor_p), .monitor_n(monitor_n), .force_high(force_high));

sg13g2_inv_1  data_invert     (.Y(data_inverted), .A(data));
sg13g2_inv_1  captured_invert (.Y(captured_inverted), .A(captured));
sg13g2_mux2_1 line_p_mux      (.X(line_p), .A0(data), .A1(captured_inverted), .S(select_p));
sg13g2_mux2_1 line_n_mux      (.X(line_n), .A0(data_inverted), .A1(captured), .S(select_n));

`else

tx_refresh transmitter (
    .clock(clock_tx), .reset_n(reset_tx_n), .data(data),
    .line_p(line_p), .line_n(line_n));

rx_watchdog watchdog (
    .clock(clock_rx), .reset_n(reset_rx_n),
    .monitor_p(monitor_p), .monitor_n(monitor_n), .force_high(force_high));

`endif

// the comparator outputs as rx_monitor presents them
always @(line_p) monitor_p <= #(MONITOR_DELAY) line_p;
always @(line_n) monitor_n <= #(MONITOR_DELAY) ~line_n;

// -----------------------------------------------------------------------------
// Clocks
// -----------------------------------------------------------------------------
// Each clock starts when its run flag is set, with its first rising edge one
// phase later, and stops at the end of the period in which the flag is cleared.

realtime tx_phase = 0.0;
realtime rx_phase = 0.0;
logic    tx_run   = 1'b0;
logic    rx_run   = 1'b0;

always begin
    wait (tx_run);
    #(tx_phase);
    while (tx_run) begin
        clock_tx = 1'b1;
        #(PERIOD / 2);
        clock_tx = 1'b0;
        #(PERIOD / 2);
    end
end

always begin
    wait (rx_run);
    #(rx_phase);
    while (rx_run) begin
        clock_rx = 1'b1;
        #(PERIOD / 2);
        clock_rx = 1'b0;
        #(PERIOD / 2);
    end
end

task automatic start_clocks(input realtime phase_tx, input realtime phase_rx);
    tx_phase = phase_tx;
    rx_phase = phase_rx;
    tx_run   = 1'b1;
    rx_run   = 1'b1;
endtask

task automatic stop_clocks;
    tx_run = 1'b0;
    rx_run = 1'b0;
    #(2 * PERIOD + 1.0);
endtask

// -----------------------------------------------------------------------------
// Failure count
// -----------------------------------------------------------------------------

integer failures = 0;
string  case_name = "";

task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= SHOWN)
        $display("FAIL %s at %0.2f ns: %s", case_name, $realtime, message);
endtask

// a test that hangs fails
initial begin
    #(TIME_LIMIT);
    fail("time limit reached");
    finish;
end

task automatic finish;
    if (failures > SHOWN) $display("(%0d more failures not shown)", failures - SHOWN);
    $display("simulated %0.1f ns", $realtime);
    $display("failures = %0d", failures);
    if (failures != 0) $stop(0);
    $finish(0);
endtask

// -----------------------------------------------------------------------------
// Receiver model
// -----------------------------------------------------------------------------
// A C-element of line_p and ~line_n after an inertial delay on each line.

wire  received_p;
wire  received_n;
logic receiver = 1'bx;

assign #(RECEIVER_DELAY) received_p = line_p;
assign #(RECEIVER_DELAY) received_n = ~line_n;

always @(received_p or received_n)
    if (received_p === received_n) receiver = received_p;

logic    check_receiver = 1'b0;
realtime wrong_since    = 0.0;
logic    receiver_wrong = 1'b0;

always @(receiver or data or check_receiver) begin
    if (check_receiver && receiver !== data && !receiver_wrong) begin
        receiver_wrong = 1'b1;
        wrong_since    = $realtime;
    end else if (!(check_receiver && receiver !== data) && receiver_wrong) begin
        receiver_wrong = 1'b0;
        if (check_receiver && $realtime - wrong_since > RECEIVER_BOUND)
            fail($sformatf("receiver wrong for %0.2f ns", $realtime - wrong_since));
    end
end

task automatic end_receiver_check;
    if (receiver_wrong && $realtime - wrong_since > RECEIVER_BOUND)
        fail($sformatf("receiver still wrong after %0.2f ns", $realtime - wrong_since));
    check_receiver = 1'b0;
endtask

// -----------------------------------------------------------------------------
// Line checks
// -----------------------------------------------------------------------------

logic    check_lines    = 1'b0;
realtime last_data_edge = -1.0e9;

always @(data) begin
    last_data_edge = $realtime;
    if (check_lines) begin
        #(LINE_BOUND);
        if (line_p !== data || line_n !== ~data)
            fail($sformatf("data %b not on the lines %0.1f ns after its edge (p %b, n %b)",
                           data, LINE_BOUND, line_p, line_n));
    end
end

always @(line_p)
    if (check_lines && $realtime - last_data_edge < LINE_WINDOW && line_p !== data)
        fail($sformatf("line_p moved to %b, %0.2f ns after a data edge", line_p,
                       $realtime - last_data_edge));

always @(line_n)
    if (check_lines && $realtime - last_data_edge < LINE_WINDOW && line_n !== ~data)
        fail($sformatf("line_n moved to %b, %0.2f ns after a data edge", line_n,
                       $realtime - last_data_edge));

// -----------------------------------------------------------------------------
// Refresh intervals
// -----------------------------------------------------------------------------
// A line is at the correct level after each of its edges and each data edge
// that leaves it equal to data (~data for line_n). The time between such
// moments must stay within INTERVAL_LIMIT on each line.

logic    check_intervals = 1'b0;
realtime correct_p       = 0.0;
realtime correct_n       = 0.0;
realtime worst_interval  = 0.0;

task automatic interval_mark(input string line, inout realtime last);
    realtime gap;
    gap = $realtime - last;
    if (gap > worst_interval) worst_interval = gap;
    if (gap > INTERVAL_LIMIT)
        fail($sformatf("%s went %0.2f ns without a correct-level edge", line, gap));
    last = $realtime;
endtask

always @(line_p or data)
    if (check_intervals && line_p === data) interval_mark("line_p", correct_p);

always @(line_n or data)
    if (check_intervals && line_n === ~data) interval_mark("line_n", correct_n);

task automatic start_intervals;
    correct_p       = $realtime;
    correct_n       = $realtime;
    check_intervals = 1'b1;
endtask

task automatic end_intervals;
    if ($realtime - correct_p > INTERVAL_LIMIT)
        fail($sformatf("line_p went %0.2f ns without a correct-level edge", $realtime - correct_p));
    if ($realtime - correct_n > INTERVAL_LIMIT)
        fail($sformatf("line_n went %0.2f ns without a correct-level edge", $realtime - correct_n));
    check_intervals = 1'b0;
endtask

// -----------------------------------------------------------------------------
// Common steps
// -----------------------------------------------------------------------------

// The resets fall 1 ns after the call, so that the flops see an edge even at
// time 0, and rise 0.25 ns off the 1 ns grid of the clock edges.
task automatic reset_both(input logic level, input realtime phase_tx, input realtime phase_rx);
    #1.0;
    reset_tx_n = 1'b0;
    reset_rx_n = 1'b0;
    data       = level;
    start_clocks(phase_tx, phase_rx);
    #100.25;
    reset_tx_n = 1'b1;
    reset_rx_n = 1'b1;
endtask
