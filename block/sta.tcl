# reg-to-reg timing of a routed netlist at the corner its Liberty files describe: delay, slack and
# the critical path by cell; every figure in ns from OpenSTA, the path table in ps
#   STA_TOP=bupal_adder8 STA_NETLIST=6_final.v STA_SDC=6_final.sdc STA_SPEF=6_final.spef \
#   STA_LIBERTY="sg13g2_stdcell_slow_1p08V_125C.lib bupal_slow_1p08V_125C.lib" sta -exit block/sta.tcl
# STA_SPEF empty or unset: no parasitics (the report says so)
proc fail {msg} {
  puts stderr "sta.tcl: $msg"
  exit 1
}
source [file join [file dirname [info script]] load.tcl]
need_env {STA_TOP STA_NETLIST STA_SDC STA_LIBERTY}
set spef [expr {[info exists ::env(STA_SPEF)] ? [string trim $::env(STA_SPEF)] : ""}]
load_block $spef
set clk [lindex [all_clocks] 0]
set period [get_property $clk period]

if {[llength [all_registers]] == 0 || [catch {find_timing_paths -from [all_registers -clock_pins] \
  -to [all_registers -data_pins] -path_delay max -group_path_count 1 -endpoint_path_count 1} r2r]
  || [llength $r2r] == 0} {
  fail "no register-to-register path in $::env(STA_TOP)"
}
# path ends die with the next search: read them now
set r2r_slack [expr {[[lindex $r2r 0] slack] * 1e9}]
set r2r_arrival [expr {[[lindex $r2r 0] data_arrival_time] * 1e9}]
set worst_max [expr {1e30}]
foreach pe [find_timing_paths -path_delay max -group_path_count 1] {
  set worst_max [expr {min($worst_max, [$pe slack] * 1e9)}]
}
set worst_min [expr {1e30}]
foreach pe [find_timing_paths -path_delay min -group_path_count 1] {
  set worst_min [expr {min($worst_min, [$pe slack] * 1e9)}]
}

# the same worst path as text: OpenSTA gives no per-point arrival through Tcl
sta::redirect_string_begin
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] \
  -format full -fields {input_pins} -digits 4
set text [sta::redirect_string_end]
set points {}
set arrival ""
foreach line [split $text "\n"] {
  if {[regexp {^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$} $line -> incr at edge pin cell]} {
    lappend points [list $incr $at $edge $pin $cell]
  } elseif {[regexp {^\s*(-?[0-9.]+)\s+data arrival time} $line -> at]} {
    set arrival $at
    break
  }
}
if {$arrival eq "" || [llength $points] < 3} {
  fail "worst reg-to-reg path unreadable:\n$text"
}
# the text is in the Liberty's time unit: it must give the arrival that the API gives in seconds
if {abs($arrival - $r2r_arrival) > 1e-3} {
  fail "worst reg-to-reg path read as arriving at $arrival, not in ns"
}
# first point: the launching register's clock pin
set launch [lindex $points 0 1]
set delay [expr {$arrival - $launch}]

puts "top = $::env(STA_TOP)"
puts "liberty = [join [lmap f $::env(STA_LIBERTY) {file tail $f}] {, }]"
puts "parasitics = [expr {$spef eq {} ? {none} : [file tail $spef]}]"
puts [format "period_ns = %.4f" $period]
puts [format "reg2reg_delay_ns = %.4f" $delay]
puts [format "reg2reg_slack_ns = %.4f" $r2r_slack]
puts [format "reg2reg_min_period_ns = %.4f" [expr {$period - $r2r_slack}]]
puts [format "worst_setup_slack_ns = %.4f" $worst_max]
puts [format "worst_hold_slack_ns = %.4f" $worst_min]
puts "critical path by cell (ps): instance cell arc edge cell wire_in"
set wire ""
set prev ""
foreach p $points {
  lassign $p incr at edge pin cell
  set inst [file dirname $pin]
  set port [file tail $pin]
  set ps [expr {$incr * 1000.0}]
  if {$prev ne "" && [lindex $prev 0] eq $inst} {
    puts [format "  %-12s %-16s %-9s %s %8.1f %8s" $inst $cell "[lindex $prev 1]->$port" $edge $ps \
      [expr {$wire eq "" ? "-" : [format %.1f $wire]}]]
    set prev ""
    set wire ""
  } else {
    if {$prev ne ""} {
      # an input with no output after it: the capturing register's data pin
      puts [format "  %-12s %-16s %-9s %s %8s %8.1f" [lindex $prev 0] [lindex $prev 2] [lindex $prev 1] \
        [lindex $prev 3] - $wire]
    }
    set prev [list $inst $port $cell $edge]
    set wire [expr {$p eq [lindex $points 0] ? "" : $ps}]
  }
}
if {$prev ne ""} {
  puts [format "  %-12s %-16s %-9s %s %8s %8s" [lindex $prev 0] [lindex $prev 2] [lindex $prev 1] \
    [lindex $prev 3] - [expr {$wire eq "" ? "-" : [format %.1f $wire]}]]
}
