* powerup.sp  One side's supply ramped with data_in static

.include $ROOT/circuits/channel.spice
.include $ROOT/circuits/logic_events.spice

* conditions
* ramp_side 0 ramps the transmit side, 1 the receive side, 0 to 2.7 V in 1 us
* at that slope on to vdd; the other side is up within 20 ns
.param ramp_side = 0
.param data_level = 0
.param tx_on = 0  rx_on = 0
.param tx_ramp = {ramp_side == 0 ? 1u : 20n}
.param rx_ramp = {ramp_side == 1 ? 1u : 20n}
.param clock_tx_stop = 1  clock_tx_restart = 2
.csparam data_level = {data_level}

.include $ROOT/benches/channel_rig.inc

* data from a gate on the transmit logic rail
Edata      data_src vss_tx vdd_logic_tx vss_tx {data_level}
Vvss_tx    vss_tx 0 0

.tran 1n 4u
.control
set num_threads=1
save v(data_out) v(vdd_rx)
run
set wr_singlescale
set wr_vecnames
let data_out = v(data_out)
let vdd_rx = v(vdd_rx)
wrdata settle.dat data_out vdd_rx
echo "data_level $&data_level" > settle.info
echo "supply_reached 1e-6" >> settle.info
echo "end 4e-6" >> settle.info
let cpu_seconds = `python3 $ROOT/scripts/cpu_seconds.py`
let cpu_minutes_per_us = cpu_seconds/60/4
print cpu_minutes_per_us
.endc
.end
