# Unrouted signal nets after detailed routing
# The flow stops on an unrouted net without saying how many, so we write our own count
# into its reports for rtl/flow.sh.
set unrouted 0
set report [open $::env(REPORTS_DIR)/5_route_unrouted.rpt w]
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals > 1 && [$net getWire] eq "NULL"} {
    puts $report "unrouted net [$net getName]"
    incr unrouted
  }
}
puts $report "unrouted_nets $unrouted"
close $report
