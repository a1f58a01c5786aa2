* =============================================================================
* tx_schmitt.spice  Non-inverting Schmitt input on the 1.2 V rail
* =============================================================================

.subckt tx_schmitt in out vdd vss

* trigger, inverting
XMN1  x     in    n1    vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; upper stack
XMN2  n1    in    vss   vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; against MN3 sets the rising threshold
XMN3  vdd   x     n1    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; feedback, half of MN2
XMP1  x     in    p1    vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for mobility
XMP2  p1    in    vdd   vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3  vss   x     p1    vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; feedback, half of MP2

* output inverter
XMN4  out   x     vss   vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives about 15 fF of logic input
XMP4  out   x     vdd   vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends tx_schmitt
