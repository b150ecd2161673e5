# ----------------------------------------------------------------------------
# figures.tcl  -  slack and route violations of the routed counter
# ----------------------------------------------------------------------------
foreach name {FLOW_RESULTS FLOW_LOGS FLOW_SDC FLOW_CORNER FLOW_LIB} {
    if {![info exists ::env($name)]} {
        error "figures: $name is not set"
    }
}
set results $::env(FLOW_RESULTS)
set corner  $::env(FLOW_CORNER)
foreach path [list $results/6_final.odb $results/6_final.spef $::env(FLOW_LIB) $::env(FLOW_SDC)] {
    if {![file exists $path]} {
        error "figures: no $path"
    }
}

# ----------------------------------------------------------------------------
# Routed design at one corner
# ----------------------------------------------------------------------------
read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Worst slacks
# ----------------------------------------------------------------------------
# A design with no timed path reports an infinite slack, which must not
# pass as a figure.
foreach {kind figure} {max setup min hold} {
    set paths [find_timing_paths -path_delay $kind -sort_by_slack -group_path_count 1]
    if {[llength $paths] == 0} {
        error "figures: no $figure path at $corner"
    }
    set slack 1e30
    foreach path $paths {
        set slack [expr {min($slack, [sta::time_sta_ui [$path slack]])}]
    }
    if {abs($slack) > 1e6} {
        error "figures: $figure slack $slack at $corner"
    }
    puts [format "%s_slack_%s_ns = %.4f" $figure $corner $slack]
    report_checks -path_delay $kind -format full_clock_expanded -digits 3
}

# ----------------------------------------------------------------------------
# Detailed-route violations
# ----------------------------------------------------------------------------
if {$corner eq "slow"} {
    set metrics $::env(FLOW_LOGS)/5_2_route.json
    if {![file exists $metrics]} {
        error "figures: no $metrics"
    }
    set stream [open $metrics]
    set text [read $stream]
    close $stream
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*([0-9]+)} $text -> violations]} {
        error "figures: $metrics gives no detailed-route violation count"
    }
    puts "violations = $violations"
}
