# Routing violations and worst slack of the routed startup_cal, run through the stock flow's make run
set results $::env(RESULTS_DIR)

# detailed routing's own count, from its metrics
set channel [open [file join $::env(LOG_DIR) 5_2_route.json] r]
set metrics [read $channel]
close $channel
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $metrics -> violations]} {
    error "no routing violation count in 5_2_route.json"
}

read_db [file join $results 6_final.odb]
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_sdc $::env(SDC_FILE)
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

puts "route_violations = $violations"
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set slack [sta::worst_slack -corner $corner -$delay]
        if {abs($slack) > 1e6} {
            error "no constrained $check path at the $corner corner"
        }
        puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
    }
}
