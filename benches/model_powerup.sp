model_powerup  Least receive supply at which the core passes data
* =============================================================================
* model_powerup.sp  Receiver core on a slow receive supply ramp
* =============================================================================

.include $ROOT/circuits/receiver_core.spice
.include $ROOT/circuits/rx_monitor.spice

* receive supply
* A 2 us ramp from zero to vdd, slow against every time constant of the core,
* so that the first working supply is read as a static threshold.
.param rise = 2u
Vdd      vdd       0  pwl(0 0 {rise} {vdd} {rise + 200n} {vdd})
Vlogic   vdd_logic 0  {vdd_logic}

* plates
* Complementary plates at the transmit supply with 1 ns edges, toggling every
* 20 ns from 10 ns, so that every data bit is a new edge.
Vtxp     tx_p      0  pulse(0 {vdd} 10n 1n 1n 19n 40n)
Vtxn     tx_n      0  pulse({vdd} 0 10n 1n 1n 19n 40n)

* receiver core with its loads, set low
Xcore    tx_p tx_n 0 node_p node_n replica_p replica_n tap out_b_p out_n 0 data_out vdd 0 receiver_core
Cout     data_out 0 2p
Xmon     out_b_p out_n mon_p mon_n vdd_logic 0 rx_monitor
XCW1     mon_p     0  cparasitic c=2f
XCW2     mon_n     0  cparasitic c=2f

.tran 50p {rise + 200n} 0 0.1n

.control
set num_threads=1
save v(tx_p) v(data_out) v(vdd)
run
set wr_singlescale
set wr_vecnames
let data_in = v(tx_p)
let data_out = v(data_out)
let vdd_rx = v(vdd)
wrdata powerup.dat data_in data_out vdd_rx
.endc

.end
