# ------------------------------------------------------------------------------
# checks.tcl: routed golif_ctrl rule and antenna checks, cell count
# ------------------------------------------------------------------------------
foreach name {GOLIF_RESULTS GOLIF_REPORTS} {
    if {![info exists ::env($name)]} {
        puts "error: $name is not set"
        exit 1
    }
}
set results $::env(GOLIF_RESULTS)
set reports $::env(GOLIF_REPORTS)

read_db $results/6_final.odb

# cells other than fill
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {![[$instance getMaster] isFiller]} {
        incr cells
    }
}
puts "cells = $cells"

# antennas
set antenna_nets [check_antennas -report_file $reports/antennas.rpt]
puts "antenna_violations = $antenna_nets"

# detailed-route rules on the final layout, fill included
drt::check_drc -output_file $reports/drc.rpt
