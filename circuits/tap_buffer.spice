* =============================================================================
* tap_buffer.spice  Class-AB buffer holding the bias tap to its reference
* =============================================================================

.subckt tap_buffer ref feedback tap vbias vdd vss

* pmos bias
XMPB0 vbp   vbias vss   vss  sg13_hv_nmos w=2u   l=1u    ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; one 10 uA unit of the tail mirror
XMPB  vbp   vbp   vdd   vdd  sg13_hv_pmos w=4u   l=1u    ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input stage
* The feedback input drives the diode side, so the loop closes through gp with
* one inversion. It is a port of its own so that a bench can break the loop at
* this gate, where the break leaves the loading alone.
XMT   tail  vbias vss   vss  sg13_hv_nmos w=8u   l=1u    ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u   ; 40 uA, slews the Miller caps at 0.13 V/ns
XM1   d1    feedback tail vss  sg13_hv_nmos w=10u  l=1u    ng=2  as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM2   gp    ref   tail  vss  sg13_hv_nmos w=10u  l=1u    ng=2  as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM3   d1    d1    vdd   vdd  sg13_hv_pmos w=8u   l=1u    ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM4   gp    d1    vdd   vdd  sg13_hv_pmos w=8u   l=1u    ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u

* floating class-AB control
* MA and MB carry 10 uA each at rest and hand the stage's signal from gp to gn.
XMS   gp    vbp   vdd   vdd  sg13_hv_pmos w=8u   l=1u    ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; 20 uA into the floating pair
XMA   gn    va    gp    vdd  sg13_hv_pmos w=5u   l=0.45u ng=1  as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMB   gp    vb    gn    vss  sg13_hv_nmos w=5u   l=0.45u ng=1  as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMK   gn    vbias vss   vss  sg13_hv_nmos w=4u   l=1u    ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u

* translinear stacks
* Each stack copies an output device at 1/16 of its width and its gate device,
* so the rest current of both output devices is 16 times the 10 uA stack current.
XMA2  a1    a1    vdd   vdd  sg13_hv_pmos w=7.5u l=0.45u ng=3  as=1.8p ad=1.8p ps=11.44u pd=11.44u
XMA1  va    va    a1    vdd  sg13_hv_pmos w=5u   l=0.45u ng=1  as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMAK  va    vbias vss   vss  sg13_hv_nmos w=2u   l=1u    ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2  b1    b1    vss   vss  sg13_hv_nmos w=2.5u l=0.45u ng=1  as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMB1  vb    vb    b1    vss  sg13_hv_nmos w=5u   l=0.45u ng=1  as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMBS  vb    vbp   vdd   vdd  sg13_hv_pmos w=4u   l=1u    ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output
* Sized to sink and source 1.2 mA, twice the current of four lanes at 500 V/us.
XMPO  tap   gp    vdd   vdd  sg13_hv_pmos w=120u l=0.45u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u
XMNO  tap   gn    vss   vss  sg13_hv_nmos w=40u  l=0.45u ng=8  as=9.1p ad=7.6p ps=53.64u pd=43.04u

* Miller compensation
* Top plates on the gates, so the bottom plates' substrate capacitance sits on the tap.
XCC1  gp    tap   cap_cmim      w=14.1u l=14.1u                                                        ; 0.3 pF, 52 deg or more with four lanes
XCC2  gn    tap   cap_cmim      w=14.1u l=14.1u

.ends tap_buffer
