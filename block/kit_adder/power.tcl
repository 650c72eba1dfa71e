# power of a routed block at one corner, clock from the SDC; the same env as block/sta.tcl and one
# of: STA_VCD, net activity from activity_tb's VCD (scope activity_tb/dut); STA_ACTIVITY, every data
# input toggling that many times a clock period, reset held, propagated by OpenSTA
#   STA_TOP=kit_adder8 STA_NETLIST=6_final.v STA_SDC=6_final.sdc STA_SPEF=6_final.spef \
#   STA_LIBERTY="sg13g2_stdcell_typ_1p20V_25C.lib" STA_VCD=kit.vcd sta -exit block/kit_adder/power.tcl
proc fail {msg} {
  puts stderr "power.tcl: $msg"
  exit 1
}
source [file join [file dirname [file dirname [info script]]] load.tcl]
need_env {STA_TOP STA_NETLIST STA_SDC STA_SPEF STA_LIBERTY}
set vcd [expr {[info exists ::env(STA_VCD)] ? [string trim $::env(STA_VCD)] : ""}]
set activity [expr {[info exists ::env(STA_ACTIVITY)] ? [string trim $::env(STA_ACTIVITY)] : ""}]
if {($vcd eq "") == ($activity eq "")} {
  fail "set one of STA_VCD and STA_ACTIVITY"
}
if {$activity ne "" && (![string is double -strict $activity] || $activity < 0 || $activity > 2)} {
  fail "STA_ACTIVITY $activity: transitions a period, 0 to 2"
}
load_block [string trim $::env(STA_SPEF)] $vcd

if {$vcd ne ""} {
  if {[catch {read_vcd -scope activity_tb/dut $vcd} err]} {
    fail "$vcd: $err"
  }
  # a pin the VCD leaves out would take a default activity
  sta::redirect_string_begin
  report_activity_annotation
  set ann [sta::redirect_string_end]
  if {![regexp -line {^vcd\s+(\d+)$} $ann -> annotated] || $annotated == 0
      || ![regexp -line {^unannotated\s+(\d+)$} $ann -> unannotated] || $unannotated != 0} {
    fail "$vcd: pins left unannotated in scope activity_tb/dut:\n$ann"
  }
  set source "vcd [file tail $vcd]"
} else {
  set_power_activity -input -activity $activity
  # reset is held high in operation
  set_power_activity -input_ports [get_ports rst_n] -activity 0
  set source "inputs $activity a period, rst_n 0, propagated"
}
set period [get_property [lindex [all_clocks] 0] period]

# total row: internal, switching, leakage, total in W
sta::redirect_string_begin
report_power -digits 6
set text [sta::redirect_string_end]
set total ""
foreach line [split $text "\n"] {
  if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> int sw leak tot]} {
    set total [list $int $sw $leak $tot]
  }
}
if {$total eq "" || ![string is double -strict [lindex $total 3]] || [lindex $total 3] <= 0} {
  fail "report_power unreadable:\n$text"
}
lassign $total int sw leak tot
puts "top = $::env(STA_TOP)"
puts "liberty = [join [lmap f $::env(STA_LIBERTY) {file tail $f}] {, }]"
puts "parasitics = [file tail $::env(STA_SPEF)]"
puts [format "period_ns = %.4f" $period]
puts "activity = $source"
puts [format "internal_uw = %.3f" [expr {$int * 1e6}]]
puts [format "switching_uw = %.3f" [expr {$sw * 1e6}]]
puts [format "leakage_uw = %.4f" [expr {$leak * 1e6}]]
puts [format "total_uw = %.3f" [expr {$tot * 1e6}]]
puts $text
