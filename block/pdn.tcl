source [file join [file dirname [file normalize [info script]]] geometry.tcl]

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDDH} -pin_pattern {^VDDH$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDH}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring -nets {VDD VSS}

# VDD and VSS straps
set strap_spacing [expr {$glean::block::strap_pitch / 2.0 - $glean::block::strap_width}]
foreach layer {TopMetal1 TopMetal2} {
  add_pdn_stripe -grid {grid} -layer $layer -width $glean::block::strap_width \
    -pitch $glean::block::strap_pitch -offset $glean::block::strap_offset -spacing $strap_spacing \
    -extend_to_core_ring -nets {VDD VSS}
}

# one VDDH strap over each column of shifters
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set core_left [expr {[[$block getCoreArea] xMin] / double($dbu)}]
set columns {}
foreach inst [$block getInsts] {
  if {![string match glean_* [[$inst getMaster] getName]]} { continue }
  set strip [lindex [glean::block::drops [glean::block::instance_box $inst $dbu] [$inst getOrient]] 0 0]
  dict set columns [expr {round($strip * $dbu)}] [$inst getName]
}
foreach x [lsort -integer [dict keys $columns]] {
  add_pdn_stripe -grid {grid} -layer {Metal4} -width $glean::block::vddh_strap_width \
    -pitch [expr {2 * $glean::block::strap_pitch}] -number_of_straps 1 \
    -offset [expr {$x / double($dbu) - $core_left}] -extend_to_core_ring -nets {VDDH}
}

add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
add_pdn_connect -grid {grid} -layers {Metal4 TopMetal2}
