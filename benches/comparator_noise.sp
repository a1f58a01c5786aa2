comparator input noise, preamp at the replica level
* =============================================================================
* comparator_noise.sp  Input-referred noise of the true-line comparator
* =============================================================================
* The figure is an estimate from .noise: ngspice has no periodic noise analysis
* and its devices are silent in transient. The preamp is taken in its linear
* region with the node at the replica level and the latch holding a state.
* Its output noise from 1 kHz to 10 GHz, past the preamp pole, is referred to
* the input through the preamp gain at 1 MHz.

.include $ROOT/circuits/shared_bias.spice
.include $ROOT/circuits/node_network.spice
.include $ROOT/circuits/comparator.spice

* supplies
Vdd      vdd       0  {vdd}
Vlogic   vdd_logic 0  {vdd_logic}

* node bias, with its resistors and capacitors as noise sources
* The input source sits in series with the node, so that the node network's
* own noise is referred to the input with the comparator's.
Xbias    tap vbias vdd 0 shared_bias
Xnetwork node_p node_n replica_p replica_n tap 0 node_network
Vin      inp  node_p  dc 0 ac 1

* receiver
Xcompp   inp    replica_p out_p out_b_p vbias vdd 0 comparator
Xcompn   node_n replica_n out_n out_b_n vbias vdd 0 comparator

* loads
* Gate-load equivalents of the C-element and the monitor stand in for them,
* because their floating stack nodes defeat the operating point that holds
* the latch state. The outputs do not reach the preamp in small signal.
XCW1     out_p     0  cparasitic c=15f
XCW2     out_b_n   0  cparasitic c=15f
XCW3     out_b_p   0  cparasitic c=10f
XCW4     out_n     0  cparasitic c=10f
XCW5     node_p    0  cparasitic c=10f
XCW6     node_n    0  cparasitic c=10f
XCW7     replica_p 0  cparasitic c=10f
XCW8     replica_n 0  cparasitic c=10f

* KLU, which the configuration sets for every deck, has no noise analysis
.option sparse

* latch states held through the operating point
* Gmin stepping would settle on the balanced, metastable point, so Newton
* gets more iterations from the set states first.
.option itl1=500

.nodeset v(xcompp.dp)={vdd-0.2} v(xcompp.dm)={vdd-1.2}
.nodeset v(xcompn.dp)={vdd-0.2} v(xcompn.dm)={vdd-1.2}

.control
set num_threads=1

* latch state
op
let latch_v = v(xcompp.dp) - v(xcompp.dm)
print latch_v

* preamp gain at 1 MHz
ac lin 1 1meg 1meg
let gain = abs(v(xcompp.dp) - v(xcompp.dm))
let gain_db = db(gain)
print gain_db

* output noise, 1 kHz to 10 GHz, with each device's share
noise v(xcompp.dp, xcompp.dm) Vin dec 20 1k 10g 1
setplot noise2
let input_noise_uv = 1e6*onoise_total/ac1.gain
if op1.latch_v > 0.2
  print input_noise_uv
else
  echo the latch did not hold a state, so the preamp gain is not the linear one
end

* share of the preamp loads in the output noise power
setplot noise1
let total = integ(onoise_spectrum^2)
let loads = integ(onoise_n.xcompp.xr1.nr1^2 + onoise_n.xcompp.xr2.nr1^2)
let pair = integ(onoise_n.xcompp.xm1.nsg13_hv_nmos^2 + onoise_n.xcompp.xm2.nsg13_hv_nmos^2)
let network = integ(onoise_n.xnetwork.xrlp.nr1^2 + onoise_n.xnetwork.xrrp.nr1^2)
let load_noise_pct = 100*loads[length(loads)-1]/total[length(total)-1]
let pair_noise_pct = 100*pair[length(pair)-1]/total[length(total)-1]
let line_resistor_noise_pct = 100*network[length(network)-1]/total[length(total)-1]
print load_noise_pct
print pair_noise_pct
print line_resistor_noise_pct
.endc

.end
