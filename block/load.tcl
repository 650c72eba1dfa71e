# the sourcing script defines fail {msg} first
proc need_env {vars} {
  foreach var $vars {
    if {![info exists ::env($var)] || [string trim $::env($var)] eq ""} {
      fail "$var is not set"
    }
  }
}

# STA_LIBERTY, STA_NETLIST linked as STA_TOP, STA_SDC with one clock, propagated; spef unless empty
proc load_block {spef {more {}}} {
  foreach f [concat $::env(STA_LIBERTY) [list $::env(STA_NETLIST) $::env(STA_SDC)] $spef $more] {
    if {![file readable $f]} {
      fail "$f missing"
    }
  }
  foreach lib $::env(STA_LIBERTY) {
    if {[catch {read_liberty $lib} err]} {
      fail "$lib: $err"
    }
  }
  if {[catch {read_verilog $::env(STA_NETLIST)} err] || [catch {link_design $::env(STA_TOP)} err]} {
    fail "$::env(STA_NETLIST): $err"
  }
  # a cell missing from the Liberty links as a black box: no arcs and no power
  set insts [get_cells -hierarchical *]
  if {[llength $insts] == 0} {
    fail "$::env(STA_NETLIST): no instance in $::env(STA_TOP)"
  }
  foreach inst $insts {
    set ref [get_property $inst ref_name]
    if {[llength [get_lib_cells -quiet */$ref]] == 0} {
      fail "[get_full_name $inst]: $ref is in none of $::env(STA_LIBERTY)"
    }
  }
  if {[catch {read_sdc $::env(STA_SDC)} err]} {
    fail "$::env(STA_SDC): $err"
  }
  if {[llength [all_clocks]] != 1} {
    fail "$::env(STA_SDC): [llength [all_clocks]] clocks, one expected"
  }
  set_propagated_clock [all_clocks]
  if {$spef ne ""} {
    if {[catch {read_spef $spef} err]} {
      fail "$spef: $err"
    }
  }
}
