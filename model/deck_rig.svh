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

`include "deck_supplies.svh"
