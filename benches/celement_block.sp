* celement_block.sp  C-element and output buffer into 2 pF

.include $ROOT/circuits/celement.spice

* supplies
Vdd  vdd 0 {vdd}

* inputs as comparator outputs, 0.3 ns edges through 200 ohm
* a rises at 5 ns, b at 15 ns, a falls at 25 ns, b at 35 ns, set pulses at 45 ns
Va   a_src   0 pwl(0 0 5n 0 5.3n {vdd} 25n {vdd} 25.3n 0)
Vb   b_src   0 pwl(0 0 15n 0 15.3n {vdd} 35n {vdd} 35.3n 0)
Vs   set_src 0 pwl(0 0 45n 0 45.3n {vdd} 55n {vdd} 55.3n 0)
Ra   a_src   a   200
Rb   b_src   b   200
Rs   set_src set 200

* device under test, 2 pF load
Xdut a b set out vdd 0 celement
Cload out 0 2p

.tran 5p 70n
.control
set num_threads=1
run
let vdd_value = v(vdd)[0]
let half = vdd_value/2
let low = vdd_value*0.1
let high = vdd_value*0.9
meas tran hold_a     find v(out) at=14n
meas tran delay_rise trig v(b) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran hold_b     find v(out) at=34n
meas tran delay_fall trig v(b) val=$&half fall=1 targ v(out) val=$&half fall=1
meas tran edge_rise  trig v(out) val=$&low rise=1 targ v(out) val=$&high rise=1
meas tran edge_fall  trig v(out) val=$&high fall=1 targ v(out) val=$&low fall=1
meas tran set_level  find v(out) at=54n
meas tran after_set  find v(out) at=69n
let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
let edge_rise_ns = edge_rise*1e9
let edge_fall_ns = edge_fall*1e9
print hold_a hold_b set_level after_set delay_rise_ns delay_fall_ns edge_rise_ns edge_fall_ns
.endc
.end
