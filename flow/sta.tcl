# ==============================================================================
# sta.tcl : slack of the routed blep_cal at one library corner
# ==============================================================================

# ------------------------------------------------------------------------------
# Design and parasitics
# ------------------------------------------------------------------------------

# One library a session, so that no clock latency mixes two corners
read_db      $::env(BLEP_ODB)
read_liberty $::env(BLEP_LIB)

set ::clock_tree_built 1
read_sdc $::env(BLEP_SDC)

# The sign-off derate, set here whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late  1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BLEP_RCX)
write_spef $::env(BLEP_SPEF)
read_spef  $::env(BLEP_SPEF)

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

report_parasitic_annotation -report_unannotated
check_setup -verbose
report_clock_properties
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Worst slack over every group, with recovery and removal, in ns
foreach side {max min} name {setup hold} {
    set slack [sta::worst_slack_cmd $side]
    if {$slack > 1e-6} {
        puts "no $name path is timed"
        exit 1
    }
    puts [format "%s_slack_ns = %.4f" $name [expr {$slack * 1e9}]]
}

set cells 0
set area  0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set dbu [$block getDbUnitsPerMicron]
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" [expr {$area / $dbu / $dbu}]]
