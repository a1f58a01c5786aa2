* =============================================================================
* tx_driver.spice  Barrier line driver with resistor-set edges
* =============================================================================

.subckt tx_driver in out vdd vss

* predriver
XMN1  mid   in    vss   vss   sg13_hv_nmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; fast edge into the last stage
XMP1  mid   in    vdd   vdd   sg13_hv_pmos w=4u  l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* last stage
XMN2  drive mid   vss   vss   sg13_hv_nmos w=6u  l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u   ; on-resistance small beside XR1
XMP2  drive mid   vdd   vdd   sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; matches XMN2 so that rise and fall edges agree

* edge resistor
* rppd rather than rhigh, because its corner spread and temperature coefficient are far smaller
XR1   drive out   vss   rppd w=1u l=20.5u b=0                                                     ; 0.85 ns edge at typical in transmitter_block (schematic)

* line wire
XCW1  out   vss   cparasitic c=5f

.ends tx_driver
