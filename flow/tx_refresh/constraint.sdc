# =============================================================================
# constraint.sdc  Timing of tx_refresh at 50 MHz
# =============================================================================

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------

create_clock -name clock -period 20 [get_ports clock]

# data clocks the edge catcher and, through pending, the gates of the abort
# latches, so it is a clock as well. It is related to clock: every data edge
# comes 3 ns to 7 ns after a rising edge of clock or one 10 ns bit later. Two
# 20 ns clocks with edges at 3 ns and 13 ns, each spread by 4 ns of source
# latency, place rising and falling edges at both bit positions and nowhere
# else, so recovery and removal at the catcher and the latches, and setup and
# hold at the samplers, are checked against the real edge window. Both stand
# for the one data port, so no path runs between them.
#
# The data clocks are created only once the tree is built. As a clock before
# that, data got a tree of its own with about 150 delay buffers between the port
# and the line multiplexers, and a second clock at one port stops the tree
# builder (CTS-0114).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_clock -name data      -period 20 -waveform {3 13}  [get_ports data]
    create_clock -name data_late -period 20 -waveform {13 23} [get_ports data] -add
    set_clock_latency -source -early 0 [get_clocks {data data_late}]
    set_clock_latency -source -late  4 [get_clocks {data data_late}]
    set_clock_groups -physically_exclusive -group data -group data_late
}

# The same window as a level, for data_sample and the line multiplexers.
set_input_delay -min 3  -clock clock [get_ports data]
set_input_delay -max 17 -clock clock [get_ports data]

# -----------------------------------------------------------------------------
# Abort latch gates
# -----------------------------------------------------------------------------
# pending is the OR of the catcher, its sample and data against captured, and
# opens the latches on purpose whichever input moves. The timer would take
# each gate where the data clock meets those signals for a clock gate and
# check it, so inference is turned off on every cell between the latch gates
# and the registers and ports behind them.
proc gate_cone {pins} {
    set registers [lmap cell [all_registers -cells] {get_full_name $cell}]
    set names {}
    set cone {}
    while {[llength $pins] > 0} {
        set inputs {}
        foreach pin $pins {
            foreach driver [get_pins -quiet -of_objects [get_nets -quiet -of_objects $pin] -filter "direction==output"] {
                set cell [get_cells -of_objects $driver]
                set name [get_full_name $cell]
                if {$name in $registers || $name in $names} continue
                lappend names $name
                lappend cone $cell
                lappend inputs {*}[get_pins -of_objects $cell -filter "direction==input"]
            }
        }
        set pins $inputs
    }
    return $cone
}
set_disable_inferred_clock_gating [gate_cone [get_pins -hierarchical *abort_*_latch/GATE]]

# -----------------------------------------------------------------------------
# Reset
# -----------------------------------------------------------------------------
# reset_n is released once the supplies are up, asynchronous to every clock.
# It gets a bound of half a clock period from the port to each reset pin in
# place of recovery against one clock. Flops that leave reset one clock apart
# are harmless because every state of the count is legal.
set_input_delay 0 -clock clock [get_ports reset_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]

# -----------------------------------------------------------------------------
# Outputs and electrical
# -----------------------------------------------------------------------------
# Each line drives a level shifter and has no register behind it, so it is
# only required to settle within the clock period that moved it. Its load is
# the shifter's input gates and wire, about 20 fF.
set_output_delay 0 -clock clock [get_ports {line_p line_n}]
set_load 0.02 [get_ports {line_p line_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
