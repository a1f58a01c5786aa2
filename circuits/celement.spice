* =============================================================================
* celement.spice  Static C-element with set, 2 pF output buffer
* =============================================================================

.subckt celement a b set out vdd vss

* state node x is the complement of the C-element output c
* pull-down of x: both inputs high
XMN1  x    a    n1   vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; series pair, twice the single
XMN2  n1   b    vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull-up of x: both inputs low, cut by set
XMP0  p0   set  vdd  vdd  sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; shared by both pull-up paths
XMP1  x    a    p1   vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; PMOS at twice NMOS for mobility
XMP2  p1   b    p0   vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* keepers, static and ratioless
* x stays low while c is high and either input is high
XMN3  x    c    n3   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; holding only, kept small
XMN4  n3   a    vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN5  n3   b    vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* x stays high while c is low and either input is low
XMP3  x    c    p3   vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4  p3   a    p0   vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP5  p3   b    p0   vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* set forces x low
XMN6  x    set  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output c and keeper drive
XMN7  c    x    vss  vss  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP7  c    x    vdd  vdd  sg13_hv_pmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* tapered buffer into 2 pF
XMN8  cb   c    vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; taper of about 4
XMP8  cb   c    vdd  vdd  sg13_hv_pmos w=20u  l=0.45u ng=4  as=5.3p  ad=3.8p  ps=32.12u pd=21.52u  ; 2.5 times NMOS balances the edges
XMN9  out  cb   vss  vss  sg13_hv_nmos w=32u  l=0.45u ng=8  as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; 2 pF edge under 1 ns at slow
XMP9  out  cb   vdd  vdd  sg13_hv_pmos w=80u  l=0.45u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u  ; rise matched to fall

.ends celement
