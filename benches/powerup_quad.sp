* powerup_quad.sp  One side's supply ramped with every lane's data static

.include $ROOT/circuits/channel_quad.spice
.include $ROOT/circuits/quad_logic_events.spice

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

.include $ROOT/benches/quad_rig.inc

* data from gates on the transmit logic rail
Edata0     data_src0 vss_tx vdd_logic_tx vss_tx {data_level}
Edata1     data_src1 vss_tx vdd_logic_tx vss_tx {data_level}
Edata2     data_src2 vss_tx vdd_logic_tx vss_tx {data_level}
Edata3     data_src3 vss_tx vdd_logic_tx vss_tx {data_level}
Vvss_tx    vss_tx 0 0

.tran 1n 4u
.control
set num_threads=1
save v(data_out0) v(data_out1) v(data_out2) v(data_out3) v(vdd_rx)
run
set wr_singlescale
set wr_vecnames
let data_out0 = v(data_out0)
let data_out1 = v(data_out1)
let data_out2 = v(data_out2)
let data_out3 = v(data_out3)
let vdd_rx = v(vdd_rx)
wrdata settle.dat data_out0 data_out1 data_out2 data_out3 vdd_rx
echo "lanes 4" > settle.info
echo "data_level $&data_level" >> settle.info
echo "supply_reached 1e-6" >> settle.info
echo "end 4e-6" >> settle.info
let cpu_seconds = `python3 $ROOT/scripts/cpu_seconds.py`
let cpu_minutes_per_us = cpu_seconds/60/4
print cpu_minutes_per_us
.endc
.end
