set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
set kit [file join $::env(FLOW_HOME) platforms ihp-sg13g2]

read_lef [file join $kit lef sg13g2_tech.lef]
read_lef [file join $kit lef sg13g2_stdcell.lef]
foreach name {glean_site glean_lsdn_ss_x1 glean_lsup_ss_x1} {
    read_lef [file join $root lef $name.lef]
}
read_liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
read_liberty [file join $root lib glean_typ_1p20V_3p30V_25C.lib]
read_verilog [file join $root tests cases block pair.v]
link_design glean_pair

# the block's die and core
initialize_floorplan -die_area {0 0 160 160} -core_area {30 30 130 130} -site CoreSite \
    -additional_sites GleanSite
source [file join $root block place.tcl]

foreach inst [[ord::get_db_block] getInsts] {
    puts "placed [$inst getName] [$inst getOrient] [$inst getPlacementStatus]"
}
