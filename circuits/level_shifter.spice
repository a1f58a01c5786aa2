* =============================================================================
* level_shifter.spice  Cross-coupled shifter, 1.2 V to analog supply
* =============================================================================

.subckt level_shifter in out out_b vdd_low vdd vss

* input complement on the low rail
* sg13_lv here because hv devices at 1.08 V and -40 C have under 0.3 V of overdrive
XMN0  in_b  in    vss     vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   ; drives one hv gate
XMP0  in_b  in    vdd_low vdd_low sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* cross-coupled pair
XMN1  a     in    vss     vss     sg13_hv_nmos w=6u   l=0.45u ng=1 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u  ; beats MP1 with 1.08 V on its gate at slow_cold
XMN2  b     in_b  vss     vss     sg13_hv_nmos w=6u   l=0.45u ng=1 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XMP1  a     b     vdd     vdd     sg13_hv_pmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u  pd=2.08u   ; weak, but sets the slow edge of a
XMP2  b     a     vdd     vdd     sg13_hv_pmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u  pd=2.08u

* output inverters
* XMN3 is skewed strong so that out falls early on the slow rise of a, evening the two delays
XMN3  out   a     vss     vss     sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; low threshold
XMP3  out   a     vdd     vdd     sg13_hv_pmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u  pd=2.08u   ; slows the fast rise to match
XMN4  out_b b     vss     vss     sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMP4  out_b b     vdd     vdd     sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends level_shifter
