# the final report is timed with both corners loaded, so its worst slack is the worse of the two
package require json
proc load {path} {
    set f [open $path]; set d [json::json2dict [read $f]]; close $f
    return $d
}
lassign $argv report route
set final [load $report]
set routed [load $route]
puts [format "setup_slack_ns = %.3f" [dict get $final finish__timing__setup__ws]]
puts [format "hold_slack_ns = %.3f" [dict get $final finish__timing__hold__ws]]
puts "violations = [dict get $routed detailedroute__route__drc_errors]"
puts "antenna_nets = [dict get $routed detailedroute__antenna__violating__nets]"
puts "cells = [dict get $final finish__design__instance__count__stdcell]"
puts [format "core_area_um2 = %.0f" [dict get $final finish__design__core__area]]
