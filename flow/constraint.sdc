# ==============================================================================
# constraint.sdc : clocks, ports and crossings of blep_cal
# ==============================================================================

current_design blep_cal

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk -period 62.5 [get_ports clk]
create_clock -name div -period 4.0  [get_ports div]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
set_clock_transition  0.15 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs  [get_ports {rst_n en cal_req}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk div rst_n en cal_req}]
set_load 0.01 $outputs

set_input_delay  -clock clk 0.0 $inputs
set_output_delay -clock clk -max 12.5 $outputs
set_output_delay -clock clk -min 0.0  $outputs

set_max_transition 1.5 [current_design]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------

# rst_n, en and cal_req change at any time. They enter through two-stage
# synchronisers, and en also sets cal and dropped without a clock, so each
# path from them is bounded and none has a hold check.
set_max_delay 10.0 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# window enters the div domain through window_sync, and clear resets the div
# registers from the clk domain. Neither keeps a hold or removal check, as the
# synchroniser takes window at any phase and clear is released only while
# window is low. Both are held to one div period.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk] \
    -to [get_pins {window_sync*/D window_sync*/RESET_B edges*/RESET_B}]
set_false_path -hold -from [get_clocks clk] \
    -to [get_pins {window_sync*/D window_sync*/RESET_B edges*/RESET_B}]

# The Gray count is sampled 2 clk cycles after the window closes. Its bits
# are held to one div period, so a late count reads at most one step off.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks div] -to [get_pins sample_gray*/D]
set_false_path -hold -from [get_clocks div] -to [get_pins sample_gray*/D]
