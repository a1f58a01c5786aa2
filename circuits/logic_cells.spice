* =============================================================================
* logic_cells.spice  Channel logic as kit cells at transistor level
* =============================================================================

* synthesised by make logic, not committed
.include ../build/logic/tx_control.spice
.include ../build/logic/rx_watchdog.spice

.subckt channel_logic clock_tx reset_tx_n data select_p select_n captured
+ clock_rx reset_rx_n monitor_p monitor_n force_high
+ vdd_logic_tx vss_tx vdd_logic_rx vss_rx

Xcontrol   clock_tx reset_tx_n data select_p select_n captured vdd_logic_tx vss_tx  tx_control
Xwatchdog  clock_rx reset_rx_n monitor_p monitor_n force_high  vdd_logic_rx vss_rx  rx_watchdog

.ends channel_logic
