# detailed route ends with zero violations: the route report lists none and the route log's last
# count is 0; anything else, a missing file or a log without a count, fails
#   tclsh block/route_check.tcl REPORTS/5_route_drc.rpt LOGS/5_2_route.log
proc fail {msg} {
  puts stderr "route_check: $msg"
  exit 1
}
if {$argc != 2} {
  fail "usage: route_check.tcl 5_route_drc.rpt 5_2_route.log"
}
lassign $argv report log
foreach f [list $report $log] {
  if {![file readable $f]} {
    fail "$f missing"
  }
}
set fh [open $report]
set listed [regexp -all -line {^\s*violation type:} [read $fh]]
close $fh
set fh [open $log]
set counts [regexp -all -inline -line {Number of violations = (\d+)\.} [read $fh]]
close $fh
if {[llength $counts] == 0} {
  fail "$log: no violation count (did detailed route run?)"
}
set last [lindex $counts end]
if {$listed != 0 || $last != 0} {
  fail "detailed route ends with $last violations, $listed listed in $report"
}
puts "route_check: detailed route ends with 0 violations ($report empty of violations)"
