* =============================================================================
* channel_rig.inc  Supplies, clocks, resets and load around the channel
* =============================================================================

* A deck sets these before including the rig, and drives data_src and vss_tx itself.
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

* resets released at the end of each side's ramp
Vreset_tx  reset_tx_src vss_tx pwl(0 0 {tx_up} 0 {tx_up + 0.2n} {vdd_logic})
Vreset_rx  reset_rx_src vss_rx pwl(0 0 {rx_up} 0 {rx_up + 0.2n} {vdd_logic})
Rreset_tx  reset_tx_src reset_tx_n 50
Rreset_rx  reset_rx_src reset_rx_n 50

* 50 MHz clocks, the receive clock unrelated in phase to the transmit clock
Vclock_tx  clock_tx_run vss_tx pulse(0 {vdd_logic} 0 0.2n 0.2n 9.8n 20n)
Vclock_gate clock_tx_gate vss_tx pwl(0 1 {clock_tx_stop} 1 {clock_tx_stop + 1n} 0 {clock_tx_restart} 0 {clock_tx_restart + 1n} 1)
Bclock_tx  clock_tx_src vss_tx v = v(clock_tx_run, vss_tx) * v(clock_tx_gate, vss_tx)
Rclock_tx  clock_tx_src clock_tx 50
Vclock_rx  clock_rx_src vss_rx pulse(0 {vdd_logic} 7.3n 0.2n 0.2n 9.8n 20n)
Rclock_rx  clock_rx_src clock_rx 50

* data input through 50 ohm
Rdata      data_src data_in 50

* channel and its load
Xchannel   data_in clock_tx reset_tx_n clock_rx reset_rx_n data_out
+          vdd_tx vdd_logic_tx vss_tx vdd_rx vdd_logic_rx vss_rx channel
Cload      data_out vss_rx 2p
