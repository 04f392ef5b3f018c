# Geosyn calibration logic constraints

# Port budgets count from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl

set ref_period 51.44
set clk_period 4.0

# Create the clocks
# clk is constrained at 250 MHz, not at the locked 155.52 MHz. During
# calibration the ring runs every trim code with its control at mid-supply,
# and reaches about 210 MHz at code 0 at the fast corners, so 4.0 ns covers
# the whole band with margin.
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Apply the sign-off derates
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Set drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Budget the reset input
# rst_n is asynchronous and is released through reset_pipe, so its only
# bound is the one below. The input delay just gives it a clock.
set at_ref [at_mean_arrival ref_clk]
set_input_delay {*}$at_ref 0 [get_ports rst_n]

# Budget the reference-domain outputs
# Every output must settle by the next ref edge of either polarity, because
# the sequence acts on both edges (trim before the window opens, en before
# the next comparison of the PFD).
set ref_outputs [get_ports {trim[*] park en fast fast_out cal_done cal_fail window}]
set_output_delay {*}$at_ref 0 $ref_outputs
set_output_delay {*}$at_ref -clock_fall -add_delay 0 $ref_outputs

# Budget div_run
# div_run leaves on a falling clk edge and releases the divider, whose first
# stage toggles on the rising edge, so it counts against that edge.
set at_clk [at_mean_arrival clk]
set_output_delay {*}$at_clk 0 [get_ports div_run]

# Bound the reset input
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $ref_period
set_false_path -hold -from [get_ports rst_n]

# Bound the window into its synchronisers
# window enters each counter's two-flop synchroniser asynchronously, so the
# path is bounded to one clk period and has no hold check.
set window_syncs [get_pins {rise_sync[0]*/D fall_sync[0]*/D}]
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to $window_syncs $clk_period
set_false_path -hold -from [get_clocks ref_clk] -to $window_syncs

# Bound the counter clear
# clear resets the clk-domain counters asynchronously, because the ring may
# be stopped. It is released as the window opens and the counters see the
# window two clk edges later, so one clk period bounds its release.
set counter_clears [get_pins {rise_*/RESET_B fall_*/RESET_B}]
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to $counter_clears $clk_period
set_false_path -hold -from [get_clocks ref_clk] -to $counter_clears

# Bound the count read
# The counts are read into sum_read 1 T after the window closed and are
# stable for that whole period, so the path is bounded to one ref period.
set sum_inputs [get_pins {sum_read*/D}]
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to $sum_inputs $ref_period
set_false_path -hold -from [get_clocks clk] -to $sum_inputs

# Bound the divider start
# closed is taken into div_run by a single flop on the falling clk edge. A
# late resolution starts the divider one VCO period later, which the loop
# absorbs. The reset of div_run is released while closed is low, so its
# removal cannot change the flop either.
set div_run_inputs [get_pins {div_run*/D div_run*/RESET_B}]
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to $div_run_inputs $clk_period
set_false_path -hold -from [get_clocks ref_clk] -to $div_run_inputs

# Bound the ref watchdog
# ref_toggle enters the clk domain through its own two-flop synchroniser, and
# ref_lost clears the reset pipe asynchronously. Its release passes the pipe's
# two flops on ref, like rst_n, so it is bounded to one ref period.
set ref_syncs [get_pins {ref_sync[0]*/D}]
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to $ref_syncs $clk_period
set_false_path -hold -from [get_clocks ref_clk] -to $ref_syncs

set pipe_resets [get_pins {reset_pipe*/RESET_B}]
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to $pipe_resets $ref_period
set_false_path -hold -from [get_clocks clk] -to $pipe_resets
