# =============================================================================
# timing.tcl    routed logic timed at one library corner
# =============================================================================
proc fail {message} {
    puts "timing error: $message"
    exit 1
}

foreach name {GORELOCK_RESULTS GORELOCK_SDC GORELOCK_CORNER GORELOCK_LIBS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}

set results $::env(GORELOCK_RESULTS)
set corner  $::env(GORELOCK_CORNER)

foreach file [list $results/6_final.odb $results/6_final.spef $::env(GORELOCK_SDC)] {
    if {![file exists $file]} {
        fail "missing $file"
    }
}

# -----------------------------------------------------------------------------
# Design at one corner
# -----------------------------------------------------------------------------
foreach lib $::env(GORELOCK_LIBS) {
    read_liberty $lib
}
read_db $results/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(GORELOCK_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------
puts "corner = $corner"
puts "time_unit_s = [sta::unit_scale time]"

check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}

puts "setup_slack = [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "hold_slack = [sta::time_sta_ui [sta::worst_slack_cmd min]]"
puts "timing done"
exit 0
