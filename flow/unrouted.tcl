set unrouted {}
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { lappend unrouted [$net getName] }
}

# The flow stops on an unrouted net without counting it, so the count is written here, before that check.
set report [open $::env(REPORTS_DIR)/5_route_unrouted.rpt w]
foreach name $unrouted { puts $report "unrouted net $name" }
puts $report "unrouted nets [llength $unrouted]"
close $report
