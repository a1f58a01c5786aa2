* pulses.sp  Single-bit pulses placed across a refresh sequence

.include $ROOT/circuits/channel.spice
.include $ROOT/circuits/logic_events.spice
.include $ROOT/benches/stimulus.inc

* conditions
* data_phase is the delay of each data edge after a clock_tx rising edge (ns),
* 3 to 7 by the interface rule; the row runs both ends.
* Each pulse starts a refresh sequence after the idle count, and the next
* pulse comes one 20 ns step later in that sequence than the one before, from
* 10 ns before its first flip rises to past the last flip's fall. The 170 ns
* gap puts successive pulses in alternate halves of the clock period, so at
* each phase of the row both rising and falling edges come data_phase and
* data_phase + 10 ns after a clock_tx rising edge, 3 ns from a flip change at
* the ends of the window.
.param data_phase = 5
.include $ROOT/benches/settled_start.inc
.param clock_tx_stop = 1  clock_tx_restart = 2
.param train_start = {settled+data_phase*1n}
.param train_gap = 170n
.param train_end = {train_start + 9*train_gap + 36*20n}
.csparam train_start = {train_start}
.csparam train_bits = {floor((train_end - train_start)/10n) + 2}

.include $ROOT/benches/channel_rig.inc

* data
Xdata      data_src vss_tx pulse_train start={train_start} gap={train_gap} high={vdd_logic}
Vvss_tx    vss_tx 0 0

.tran 1n {train_end + 40n}
.control
set num_threads=1
save v(data_in) v(data_out) v(vdd_rx) v(vss_tx)
run
set wr_singlescale
set wr_vecnames
let data_in = v(data_in) - v(vss_tx)
let data_out = v(data_out)
let vdd_rx = v(vdd_rx)
wrdata bits.dat data_in data_out vdd_rx
echo "bit_time 1e-8" > bits.info
echo "start $&train_start" >> bits.info
echo "bits $&train_bits" >> bits.info
echo "input_threshold 0.6" >> bits.info
.endc
.end
