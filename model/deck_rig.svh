// =============================================================================
// deck_rig.svh  Channel model with the channel decks' supplies and clocks
// =============================================================================
// Included inside a testbench module that sets VDD and RAMP_NS.

logic data_in = 1'b0;
logic clock_tx = 1'b0;
logic clock_rx = 1'b0;
logic reset_tx_n = 1'b0;
logic reset_rx_n = 1'b0;
real  vdd_tx = 0.0;
real  vdd_rx = 0.0;
real  ground_shift = 0.0;
logic data_out;

channel_model channel (.*);

// -------------------------------------------------------------------------
// Supplies, resets and clocks
// -------------------------------------------------------------------------

real up_ns;
initial up_ns = RAMP_NS * VDD / 2.7;

always #(0.1) begin
    vdd_tx = $realtime >= up_ns ? VDD : VDD * $realtime / up_ns;
    vdd_rx = vdd_tx;
end

initial begin
    #(up_ns);
    reset_tx_n = 1'b1;
    reset_rx_n = 1'b1;
end

always #10 clock_tx = ~clock_tx;
initial begin
    #7.3;
    forever #10 clock_rx = ~clock_rx;
end
