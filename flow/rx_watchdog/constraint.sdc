# =============================================================================
# constraint.sdc  Timing of rx_watchdog at 50 MHz
# =============================================================================

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------

create_clock -name clock -period 20 [get_ports clock]

# Each monitor clocks its own edge catcher (monitor_n on its falling edge), so
# both are clocks. Edges come at 100 Mb/s at most, one every 10 ns.
create_clock -name monitor_p -period 20 [get_ports monitor_p]
create_clock -name monitor_n -period 20 [get_ports monitor_n]

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------
# The monitors follow the barrier and are asynchronous to clock, so a setup
# or recovery check against one phase of them would mean nothing. Each
# crossing gets a bound of half a clock period instead (catcher to sampler,
# and sampler to the catchers' clears), short beside the one clock for which
# sample is high. Hold and removal have no meaning between unrelated clocks.
set monitors [get_clocks {monitor_p monitor_n}]
set_max_delay 10 -ignore_clock_latency -from $monitors -to [get_clocks clock]
set_max_delay 10 -ignore_clock_latency -from [get_clocks clock] -to $monitors
set_false_path -hold -from $monitors -to [get_clocks clock]
set_false_path -hold -from [get_clocks clock] -to $monitors

# -----------------------------------------------------------------------------
# Reset
# -----------------------------------------------------------------------------
# reset_n is released once the supplies are up, asynchronous to every clock.
# It gets the same bound from the port to each reset pin in place of
# recovery against one clock. Flops that leave reset one clock apart are
# harmless because every state of the count is legal.
set_input_delay 0 -clock clock [get_ports reset_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]

# -----------------------------------------------------------------------------
# Output and electrical
# -----------------------------------------------------------------------------
# force_high drives a level shifter and has no register behind it, so it is
# only required to settle within the clock period that moved it. Its load is
# the shifter's input gates and wire, about 20 fF.
set_output_delay 0 -clock clock [get_ports force_high]
set_load 0.02 [get_ports force_high]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
