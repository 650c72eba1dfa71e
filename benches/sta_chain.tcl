# OpenSTA along the carry chain of benches/chain.v, as benches/chain.sp measures it in ngspice:
# per bit = (arrival at stage 9's carry - arrival at stage 1's) / 8 for each carry pin and edge,
# the worst printed as ps_per_bit.
#   STA_TOP=chain_cpl STA_LIBERTY="build/lib/bupal_typ_1p20V_25C.lib" sta -exit benches/sta_chain.tcl
#   STA_TOP=chain_kit STA_LIBERTY="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib" sta -exit benches/sta_chain.tcl
foreach var {STA_TOP STA_LIBERTY} {
  if {![info exists ::env($var)] || $::env($var) eq ""} {
    puts stderr "sta_chain: $var is not set"
    exit 1
  }
}
set top $::env(STA_TOP)
set benches [file dirname [file normalize [info script]]]
foreach lib $::env(STA_LIBERTY) {
  if {![file readable $lib]} {
    puts stderr "sta_chain: $lib missing"
    exit 1
  }
  read_liberty $lib
}
if {$top eq "chain_cpl"} {
  set cells {cpl_s2d_1 cpl_fa_1}
} elseif {$top eq "chain_kit"} {
  set cells {sg13g2_buf_1 sg13g2_xor2_1 sg13g2_and2_1 sg13g2_a21o_1}
} else {
  puts stderr "sta_chain: STA_TOP is chain_cpl or chain_kit, not $top"
  exit 1
}
# a cell missing from the Liberty would link as a black box and leave no arcs
foreach cell $cells {
  if {[llength [get_lib_cells -quiet */$cell]] == 0} {
    puts stderr "sta_chain: $cell is in none of $::env(STA_LIBERTY)"
    exit 1
  }
}
read_verilog [file join $benches chain.v]
link_design $top

# the ngspice step: 50 ps 20-80%, the Liberty's slew thresholds; A = 1, B = 0 in every stage
set_input_transition 0.05 [get_ports cin]
if {$top eq "chain_cpl"} {
  set_case_analysis 1 [get_ports a]
  set_case_analysis 0 [get_ports a_n]
  set_case_analysis 0 [get_ports b]
  set_case_analysis 1 [get_ports b_n]
  set pins {CO CO_N}
  set inst xf
} else {
  set_case_analysis 1 [get_ports a]
  set_case_analysis 0 [get_ports b]
  set pins {X}
  set inst xc
}

# arrivals are read after a report has timed the design (this OpenSTA crashes on get_property before)
report_checks -unconstrained -format end
# time unit of the Liberty: ns
set worst -1
foreach pin $pins {
  foreach rf {rise fall} {
    set t1 [get_property [get_pins ${inst}1/$pin] arrival_max_$rf]
    set t9 [get_property [get_pins ${inst}9/$pin] arrival_max_$rf]
    if {![string is double -strict $t1] || ![string is double -strict $t9]} {
      puts stderr "sta_chain: no $rf arrival at ${inst}1/$pin or ${inst}9/$pin ($t1, $t9)"
      exit 1
    }
    set ps [expr {($t9 - $t1) / 8.0 * 1000.0}]
    puts [format "%s_%s_ps = %.2f" [string tolower $pin] $rf $ps]
    if {$ps > $worst} {
      set worst $ps
      set worst_at [list $pin $rf]
    }
  }
}
lassign $worst_at pin rf
report_checks -unconstrained -${rf}_through [get_pins ${inst}9/$pin] -format full -digits 4 -fields {slew cap}
puts [format "ps_per_bit = %.2f" $worst]
