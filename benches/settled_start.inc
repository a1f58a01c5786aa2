* =============================================================================
* settled_start.inc  Supply ramps and start of the pattern, channel decks
* =============================================================================

* Both sides ramp from 0 to 2.7 V in 50 ns, and on at that slope to vdd; the
* resets release at the end of each ramp (channel_rig.inc). settled, a
* clock_tx rising edge 22 periods in, is where a deck's pattern or judged
* window starts, and data_in is static before it.
.param tx_on = 0  rx_on = 0  tx_ramp = 50n  rx_ramp = 50n
.param settled = 440n
