# WORST PATHS AT EACH CORNER
set report $::env(REPORTS_DIR)/6_final_checks.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $report a]
    puts $out "\n==== corner $corner $check ===="
    close $out
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew cap fanout} -digits 4 >> $report
  }
}

# UNROUTED NETS
# A signal net with two or more pins and no wire is open
set out [open $report a]
puts $out "\n==== unrouted nets ===="
set nets 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] } {
    continue
  }
  incr nets
  set pins [expr { [$net getITermCount] + [$net getBTermCount] }]
  if { $pins > 1 && [$net getWire] eq "NULL" } {
    incr unrouted
    puts $out "open [$net getName]"
  }
}
puts $out "unrouted nets $unrouted of $nets"
close $out
