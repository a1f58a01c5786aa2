* =============================================================================
* alternating.inc  1010 at half the clock rate after the settled start
* =============================================================================

* Edges fall 5 ns after each clock_tx rising edge, so a 50 MHz sampler reads
* a constant and only the edge catchers see the activity.
.include $ROOT/benches/settled_start.inc
.param clock_tx_stop = 1  clock_tx_restart = 2
.param pattern_start = {settled + 5n}
.param pattern_bits = 80
.param pattern_end = {pattern_start + pattern_bits*10n}
.csparam pattern_start = {pattern_start}
.csparam pattern_bits = {pattern_bits}

.include $ROOT/benches/channel_rig.inc

* data: 0 before the pattern, then 1010 with 0.2 ns edges
Vdata      data_src vss_tx pulse(0 {vdd_logic} {pattern_start} 0.2n 0.2n 9.8n 20n {pattern_bits/2})
Vvss_tx    vss_tx 0 0
