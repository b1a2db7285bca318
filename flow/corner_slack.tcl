# worst setup and hold slack at each corner, on the final parasitics
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set path [lindex [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack] 0]
        if {$path eq ""} {
            error "no $check path at corner $corner"
        }
        puts $report "$corner $check [sta::format_time [$path slack] 4] [get_full_name [$path pin]]"
    }
}
close $report
