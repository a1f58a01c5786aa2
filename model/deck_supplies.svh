// =============================================================================
// deck_supplies.svh  Supplies, resets and clocks of the channel decks
// =============================================================================
// Included inside a testbench module that sets VDD and RAMP_NS and declares
// the channel's supplies, clocks and resets, after its channel instance.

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
