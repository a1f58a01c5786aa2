* =============================================================================
* rx_monitor.spice  Comparator outputs to the 1.2 V logic rail
* =============================================================================

.subckt rx_monitor in_p in_n out_p out_n vdd_logic vss

* Inputs swing to vdd_rx above the logic rail, so the PMOS is off hard when high.
* hv devices carry that gate voltage, and the PMOS is wide to pull up at 1.08 V.

* true line
XMN1 out_p in_p vss       vss       sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; light load on the comparator
XMP1 out_p in_p vdd_logic vdd_logic sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; under 0.5 V overdrive at 1.08 V

* complement line
XMN2 out_n in_n vss       vss       sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 out_n in_n vdd_logic vdd_logic sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends rx_monitor
