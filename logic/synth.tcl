# =============================================================================
# synth.tcl  Synthesis of one logic block to sg13g2_stdcell
# =============================================================================

yosys -import

set top     $::env(TOP)
set sources $::env(SOURCES)
set out     $::env(OUT)
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# read
read_liberty -lib $liberty
read_verilog -sv {*}$sources
hierarchy -check -top $top

# map
synth -top $top -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# constants to tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge

# checks
check -assert -noinit
stat -liberty $liberty

# write
write_verilog -noattr -noexpr $out/$top.v
write_json $out/$top.json
