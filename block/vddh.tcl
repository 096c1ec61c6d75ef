source [file join [file dirname [file normalize [info script]]] geometry.tcl]

# the detailed placer takes a Metal3 wire over a cell with a Metal2 pin as a blocked layer, so the
# Metal3 pad is the enclosure of a long Via2 and not a wire of its own
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set dbu [$block getDefUnits]

# the straps that pdngen drew must be the ones that place.tcl kept the shifters clear of
set core [$block getCoreArea]
set expected [lmap strap [glean::block::straps [expr {[$core xMin] / double($dbu)}] \
  [expr {[$core xMax] / double($dbu)}]] {
  expr {round(([lindex $strap 0] + [lindex $strap 1]) / 2.0 * $dbu)}
}]
set drawn {}
foreach name {VDD VSS} {
  foreach swire [[$block findNet $name] getSWires] {
    foreach sbox [$swire getWires] {
      if {[$sbox isVia] || [[$sbox getTechLayer] getName] ne "TopMetal1" || [$sbox getDY] < [$sbox getDX]} { continue }
      set centre [expr {([$sbox xMin] + [$sbox xMax]) / 2}]
      if {$centre > [$core xMin] && $centre < [$core xMax]} { lappend drawn $centre }
    }
  }
}
if {[lsort -integer $drawn] ne [lsort -integer $expected]} {
  error "pdngen drew TopMetal1 straps at [lsort -integer $drawn] and the shifters were kept clear of $expected"
}
set via2 [$tech findVia Via2_XY_s]
set via3 [$tech findVia Via3_YY]
set wire [odb::dbSWire_create [$block findNet VDDH] ROUTED]

foreach inst [$block getInsts] {
  if {![string match glean_* [[$inst getMaster] getName]]} { continue }
  foreach point [glean::block::drops [glean::block::instance_box $inst $dbu] [$inst getOrient]] {
    lassign $point x y
    set x [expr {round($x * $dbu)}]
    set y [expr {round($y * $dbu)}]
    odb::dbSBox_create $wire $via2 $x $y STRIPE
    odb::dbSBox_create $wire $via3 $x $y STRIPE
  }
}
