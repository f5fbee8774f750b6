# ------------------------------------------------------------------------------
# timing.tcl: routed golif_ctrl timed at one corner with derate
# ------------------------------------------------------------------------------
# One corner a run, so that no clock latency mixes the slow and fast libraries.
foreach name {GOLIF_RESULTS GOLIF_LIBERTY} {
    if {![info exists ::env($name)]} {
        puts "error: $name is not set"
        exit 1
    }
}
set results $::env(GOLIF_RESULTS)

read_liberty $::env(GOLIF_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# check_setup returns 1 when nothing is unclocked, unconstrained or looped
if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]} {
    puts "error: the constraints leave paths untimed"
    exit 1
}

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout

# An untimed design reports a slack near 1e30 s, which must not read as a pass.
foreach {name delay} {setup_slack_ns max hold_slack_ns min} {
    set slack [sta::worst_slack_cmd $delay]
    if {abs($slack) >= 1.0} {
        puts "error: no $delay path was timed"
        exit 1
    }
    puts [format "%s = %.4f" $name [expr {$slack * 1e9}]]
}
