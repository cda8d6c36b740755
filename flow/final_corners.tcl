# Worst slack of each corner in the final timing, after extraction, for the flow bench

set path $::env(REPORTS_DIR)/6_finish_corners.rpt
set report [open $path w]
puts $report "finish report_units"
close $report
sta::redirect_file_append_begin $path
report_units
sta::redirect_file_end

foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set report [open $path a]
        puts $report "\nfinish corner $corner $check"
        close $report
        report_checks -scenes $corner -path_delay $side -format slack_only -digits 3 >> $path
    }
}
