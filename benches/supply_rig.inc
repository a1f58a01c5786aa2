* =============================================================================
* supply_rig.inc  Supplies, clocks and resets of the channel decks
* =============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* A deck sets these before including a rig, and drives its data sources and
* vss_tx itself.
* tx_on, rx_on        start of each side's supply ramp
* tx_ramp, rx_ramp    ramp time from 0 to 2.7 V (the ramp goes on at that slope to vdd)
* clock_tx_stop       time after which clock_tx stays low, until clock_tx_restart
* Each side's supply is vdd unless a row sets vdd_tx_level or vdd_rx_level.

.param vdd_tx_level = {vdd}
.param vdd_rx_level = {vdd}
.param tx_up = {tx_on + tx_ramp*vdd_tx_level/2.7}
.param rx_up = {rx_on + rx_ramp*vdd_rx_level/2.7}

* supplies, each side on its own ground
Vvss_rx    vss_rx       0      0
Vvdd_rx    vdd_rx       vss_rx pwl(0 0 {rx_on + 1p} 0 {rx_up} {vdd_rx_level})
Vlogic_rx  vdd_logic_rx vss_rx pwl(0 0 {rx_on + 1p} 0 {rx_on + (rx_up - rx_on)*vdd_logic/vdd_rx_level} {vdd_logic})
Vvdd_tx    vdd_tx       vss_tx pwl(0 0 {tx_on + 1p} 0 {tx_up} {vdd_tx_level})
Vlogic_tx  vdd_logic_tx vss_tx pwl(0 0 {tx_on + 1p} 0 {tx_on + (tx_up - tx_on)*vdd_logic/vdd_tx_level} {vdd_logic})

* port drivers
* Each clock and reset port is driven as the integrating chip drives it, by a
* kit buffer on that side's logic rail and 20 fF of wire, not by a 50 ohm
* source straight into the kit cells' gates (doc/failures.md, entry 12).
Xreset_tx  reset_tx_n reset_tx_src vdd_logic_tx vss_tx sg13g2_buf_2
Xreset_rx  reset_rx_n reset_rx_src vdd_logic_rx vss_rx sg13g2_buf_2
Xclock_tx  clock_tx   clock_tx_src vdd_logic_tx vss_tx sg13g2_buf_2
Xclock_rx  clock_rx   clock_rx_src vdd_logic_rx vss_rx sg13g2_buf_2
XCreset_tx reset_tx_n vss_tx cparasitic c=20f
XCreset_rx reset_rx_n vss_rx cparasitic c=20f
XCclock_tx clock_tx   vss_tx cparasitic c=20f
XCclock_rx clock_rx   vss_rx cparasitic c=20f

* resets released at the end of each side's ramp
Vreset_tx  reset_tx_src vss_tx pwl(0 0 {tx_up} 0 {tx_up + 0.2n} {vdd_logic})
Vreset_rx  reset_rx_src vss_rx pwl(0 0 {rx_up} 0 {rx_up + 0.2n} {vdd_logic})

* 50 MHz clocks, the receive clock unrelated in phase to the transmit clock.
* Each clock swings its side's logic rail, as a clock made on that rail does,
* so that no buffer input is driven above its own supply during a ramp.
Vclock_tx  clock_tx_run vss_tx pulse(0 1 0 0.2n 0.2n 9.8n 20n)
Vclock_gate clock_tx_gate vss_tx pwl(0 1 {clock_tx_stop} 1 {clock_tx_stop + 1n} 0 {clock_tx_restart} 0 {clock_tx_restart + 1n} 1)
Bclock_tx  clock_tx_src vss_tx v = v(clock_tx_run, vss_tx) * v(clock_tx_gate, vss_tx) * v(vdd_logic_tx, vss_tx)
Vclock_rx  clock_rx_run vss_rx pulse(0 1 7.3n 0.2n 0.2n 9.8n 20n)
Bclock_rx  clock_rx_src vss_rx v = v(clock_rx_run, vss_rx) * v(vdd_logic_rx, vss_rx)
