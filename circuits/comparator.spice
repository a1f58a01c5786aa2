* =============================================================================
* comparator.spice  Hysteretic comparator, node against replica
* =============================================================================

.subckt comparator inp inm out out_b vbias vdd vss

* preamp
XM1   dm    inp   tail  vss  sg13_hv_nmos w=12u l=1u    ng=2  as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; 12 um2 for offset, input cap kept near 20 fF
XM2   dp    inm   tail  vss  sg13_hv_nmos w=12u l=1u    ng=2  as=4.08p ad=2.28p ps=25.36u pd=12.76u
XR1   vdd   dm    vss   rhigh w=4u l=21.4u b=0                                                       ; 7.5 kohm, wide for matching
XR2   vdd   dp    vss   rhigh w=4u l=21.4u b=0
XMT1  tail  vbias vss   vss  sg13_hv_nmos w=32u l=1u    ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u  ; 16 units, 160 uA

* latch
XM3   dm    dp    tailx vss  sg13_hv_nmos w=16u l=0.5u  ng=2  as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM4   dp    dm    tailx vss  sg13_hv_nmos w=16u l=0.5u  ng=2  as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMT2  tailx vbias vss   vss  sg13_hv_nmos w=16u l=1u    ng=8  as=3.64p ad=3.04p ps=23.64u pd=19.04u  ; 8 units, sets the hysteresis against the preamp

* rail-to-rail stage
XM5   p1    dp    tailo vss  sg13_hv_nmos w=4u  l=0.5u  ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XM6   p2    dm    tailo vss  sg13_hv_nmos w=4u  l=0.5u  ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMT3  tailo vbias vss   vss  sg13_hv_nmos w=12u l=1u    ng=6  as=2.88p ad=2.28p ps=18.88u pd=14.28u  ; 6 units, 60 uA
XML1  p1    vbias vss   vss  sg13_hv_nmos w=1u  l=2u    ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; bleed keeps the idle mirror defined
XML2  p2    vbias vss   vss  sg13_hv_nmos w=1u  l=2u    ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMP1  p1    p1    vdd   vdd  sg13_hv_pmos w=4u  l=0.5u  ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMP2  p2    p2    vdd   vdd  sg13_hv_pmos w=4u  l=0.5u  ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMP3  a     p1    vdd   vdd  sg13_hv_pmos w=4u  l=0.5u  ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMP4  b     p2    vdd   vdd  sg13_hv_pmos w=4u  l=0.5u  ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMP5  n1    p1    vdd   vdd  sg13_hv_pmos w=4u  l=0.5u  ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMP6  n2    p2    vdd   vdd  sg13_hv_pmos w=4u  l=0.5u  ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMN1  n1    n1    vss   vss  sg13_hv_nmos w=2u  l=0.5u  ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMN2  b     n1    vss   vss  sg13_hv_nmos w=2u  l=0.5u  ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMN3  n2    n2    vss   vss  sg13_hv_nmos w=2u  l=0.5u  ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMN4  a     n2    vss   vss  sg13_hv_nmos w=2u  l=0.5u  ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* output inverters
XMN5  out   b     vss   vss  sg13_hv_nmos w=2u  l=0.45u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMP7  out   b     vdd   vdd  sg13_hv_pmos w=4u  l=0.45u ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMN6  out_b a     vss   vss  sg13_hv_nmos w=2u  l=0.45u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMP8  out_b a     vdd   vdd  sg13_hv_pmos w=4u  l=0.45u ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

.ends comparator
