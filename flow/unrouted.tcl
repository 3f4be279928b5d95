# UNROUTED NETS
# Written after detailed routing, so that the count is in a report even when the flow stops on it.
set unrouted {}
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { lappend unrouted [$net getName] }
}

set report [open $::env(REPORTS_DIR)/5_route_unrouted.rpt w]
foreach name $unrouted { puts $report "unrouted net $name" }
puts $report "unrouted nets [llength $unrouted]"
close $report
