* =============================================================================
* shared_bias.spice  Reference, tap buffer and tail bias shared by the lanes
* =============================================================================

.include tap_buffer.spice

* One instance serves every lane of a core: the tap holds each lane's node and
* replica resistors, and vbias sets every comparator tail and the buffer's.
.subckt shared_bias tap vbias vdd vss

* reference divider
* The reference sits at 0.6 vdd, so the comparators' NMOS pairs keep 0.3 V above
* their floor when the nodes swing 0.3 V below the tap on a falling ground ramp.
XRD1  vdd        ref        vss  rhigh    w=1u    l=22u   b=0        ; 41 kohm with XRD2, 40 uA at 3.3 V
XRD2  ref        vss        vss  rhigh    w=1u    l=33u   b=0
XCR   ref        vss        cap_cmim      w=18u   l=18u              ; 0.5 pF, 10 ns against the divider

* tap buffer
Xbuffer ref      tap        tap   vbias vdd vss tap_buffer
XCT   tap        vss        cap_cmim      w=36.5u l=36.5u            ; 2 pF takes a refresh edge before the buffer answers

* tail bias
XRB   vdd        vbias      vss  rhigh    w=1u    l=39.5u b=0        ; 59 kohm, 40 uA at 3.3 V
XMB   vbias      vbias      vss  vss      sg13_hv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; 2 um unit finger for the tail mirrors

.ends shared_bias
