model_celement  force_high through the shifter and the C-element set, 2 pF
* =============================================================================
* model_celement.sp  Set path and C-element delays into 2 pF
* =============================================================================

.include $ROOT/circuits/level_shifter.spice
.include $ROOT/circuits/celement.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd      vdd       0  pwl(0 0 50n {vdd})
Vlogic   vdd_logic 0  pwl(0 0 50n {vdd_logic})

* inputs as comparator outputs, 0.3 ns edges through 200 ohm
* a rises at 100 ns, b at 110 ns, a falls at 120 ns, b at 130 ns; force_high
* pulses from 150 ns to 170 ns with both inputs low
Va       a_src     0  pwl(0 0 100n 0 100.3n {vdd} 120n {vdd} 120.3n 0)
Vb       b_src     0  pwl(0 0 110n 0 110.3n {vdd} 130n {vdd} 130.3n 0)
Ra       a_src     a  200
Rb       b_src     b  200

* force_high leaves the logic through a kit buffer, as in the channel
Vforce   force_src 0  pwl(0 0 150n 0 150.05n {vdd_logic} 170n {vdd_logic} 170.05n 0)
Xforce   force_high force_src vdd_logic 0 sg13g2_buf_1
Xshift   force_high set set_b vdd_logic vdd 0 level_shifter

Xdut     a b set out vdd 0 celement
Cload    out 0 2p

.tran 10p 190n 0 0.1n

.control
set num_threads=1
save v(a) v(b) v(force_high) v(out) v(vdd) v(vdd_logic)
run
let half = v(vdd)[length(v(vdd))-1]/2
let half_logic = v(vdd_logic)[length(v(vdd_logic))-1]/2
let delay_rise = -1
let delay_fall = -1
let delay_set = -1
meas tran delay_rise trig v(b) val=$&half rise=1 td=105n targ v(out) val=$&half rise=1 td=105n
meas tran delay_fall trig v(b) val=$&half fall=1 td=125n targ v(out) val=$&half fall=1 td=125n
meas tran delay_set trig v(force_high) val=$&half_logic rise=1 td=140n targ v(out) val=$&half rise=1 td=140n
let celement_schematic_rise_ns = delay_rise*1e9
let celement_schematic_fall_ns = delay_fall*1e9
let set_delay_ns = delay_set*1e9
print celement_schematic_rise_ns celement_schematic_fall_ns set_delay_ns
.endc

.end
