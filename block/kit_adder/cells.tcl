# cell counts and areas of a routed block by kind, core and die area; fill cells counted apart
#   CELLS_ODB=6_final.odb openroad -no_splash -exit block/kit_adder/cells.tcl
proc fail {msg} {
  puts stderr "cells.tcl: $msg"
  exit 1
}
if {![info exists ::env(CELLS_ODB)] || ![file readable $::env(CELLS_ODB)]} {
  fail "CELLS_ODB unset or unreadable"
}
if {[catch {read_db $::env(CELLS_ODB)} err]} {
  fail "$::env(CELLS_ODB): $err"
}
set block [ord::get_db_block]
set dbu [expr {double([$block getDbUnitsPerMicron])}]

# first match wins
set kinds {
  fill        {^sg13g2_(fill|decap)_}
  flip-flop   {^sg13g2_(dfrbp|dfrbpq|sdfbbp|dllr|dlhq|dlhr|dlhrq|dllrq)_}
  converter   {^cpl_(s2d|d2s)_}
  adder       {^(cpl_fa|cpl_ha|cpl_cla4|cmos_fa)_}
  bupal-logic {^cpl_}
  buffer      {^sg13g2_(buf|clkbuf|dlygate4sd[0-9]|dlygate|dlyb)}
  antenna     {^sg13g2_antenna}
  tie         {^sg13g2_tie(hi|lo)$}
  kit-logic   {^sg13g2_}
}
foreach {kind re} $kinds {
  set n($kind) 0
  set a($kind) 0.0
}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  set area [expr {[$master getWidth] * [$master getHeight] / $dbu / $dbu}]
  set hit ""
  foreach {kind re} $kinds {
    if {[regexp $re $name]} {
      set hit $kind
      break
    }
  }
  if {$hit eq ""} {
    fail "[$inst getName]: $name fits no kind"
  }
  incr n($hit)
  set a($hit) [expr {$a($hit) + $area}]
  if {$hit ne "fill"} {
    if {![info exists m($name)]} {
      set m($name) 0
    }
    incr m($name)
  }
}
set cells 0
set cell_area 0.0
puts "kind count area_um2"
foreach {kind re} $kinds {
  puts [format "%-11s %5d %10.2f" $kind $n($kind) $a($kind)]
  if {$kind ne "fill"} {
    incr cells $n($kind)
    set cell_area [expr {$cell_area + $a($kind)}]
  }
}
if {$cells == 0} {
  fail "$::env(CELLS_ODB): no cell"
}
set core [$block getCoreArea]
set die [$block getDieArea]
set core_area [expr {[$core dx] * [$core dy] / $dbu / $dbu}]
set die_area [expr {[$die dx] * [$die dy] / $dbu / $dbu}]
puts [format "cells = %d" $cells]
puts [format "cell_area_um2 = %.2f" $cell_area]
puts [format "core_um = %.2f x %.2f" [expr {[$core dx] / $dbu}] [expr {[$core dy] / $dbu}]]
puts [format "core_area_um2 = %.2f" $core_area]
puts [format "die_area_um2 = %.2f" $die_area]
puts [format "utilisation = %.4f" [expr {$cell_area / $core_area}]]
puts "masters (fill excluded):"
foreach name [lsort [array names m]] {
  puts [format "  %-20s %4d" $name $m($name)]
}
