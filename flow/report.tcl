proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc need_file {path} {
    if {![file exists $path]} { fail "missing $path" }
    return $path
}

proc violation_count {report} {
    set count 0
    set channel [open $report]
    while {[gets $channel line] >= 0} {
        if {[string match "violation type:*" [string trim $line]]} { incr count }
    }
    close $channel
    return $count
}

# The figures are in seconds inside OpenSTA, and an unconstrained design reads as 1e30.
proc slack_ns {scene min_max} {
    set slack [sta::worst_slack_scene [sta::find_scene $scene] $min_max]
    if {![string is double -strict $slack] || abs($slack) > 1e-6} {
        fail "no $min_max slack at the $scene corner ($slack)"
    }
    return [expr {$slack * 1e9}]
}

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# DESIGN
define_corners slow fast
read_liberty -corner slow [need_file $::env(SLOW_LIB_FILES)]
read_liberty -corner fast [need_file $::env(FAST_LIB_FILES)]
read_db [need_file $results/6_final.odb]
set ::clock_tree_built 1
read_sdc [need_file $::env(CTRL_SDC_FILE)]
read_spef [need_file $results/6_final.spef]

# TIMING
set figures {}
foreach scene {slow fast} {
    dict set figures setup_slack_${scene}_ns [slack_ns $scene max]
    dict set figures hold_slack_${scene}_ns [slack_ns $scene min]
}
dict set figures setup_slack_ns [expr {min([dict get $figures setup_slack_slow_ns], [dict get $figures setup_slack_fast_ns])}]
dict set figures hold_slack_ns [expr {min([dict get $figures hold_slack_slow_ns], [dict get $figures hold_slack_fast_ns])}]

# ROUTING
# The router's own report is empty when it ends clean. The check on the final database also sees
# the fill cells placed after routing.
set router_count [violation_count [need_file $reports/5_route_drc.rpt]]
drt::check_drc -output_file $reports/6_final_drc.rpt
set final_count [violation_count [need_file $reports/6_final_drc.rpt]]
dict set figures route_violations_router $router_count
dict set figures route_violations_final $final_count
dict set figures route_violations [expr {max($router_count, $final_count)}]

# SIZE
set block [ord::get_db_block]
set cells 0
set registers 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    if {[$master isSequential]} { incr registers }
}
set die [$block getDieArea]
set units [$block getDbUnitsPerMicron]
dict set figures cells $cells
dict set figures registers $registers
dict set figures die_width_um [expr {double([$die dx]) / $units}]
dict set figures die_height_um [expr {double([$die dy]) / $units}]

dict for {name value} $figures {
    if {[string is integer -strict $value]} {
        puts "$name = $value"
    } else {
        puts [format "%s = %.3f" $name $value]
    }
}
