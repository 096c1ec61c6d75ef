set root [file dirname [file dirname [file normalize [info script]]]]
set folder $::env(BLOCK_FOLDER)
set kit $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

# views with a kit Liberty at the same conditions
set views {
    typ {sg13g2_stdcell_typ_1p20V_25C glean_typ_1p20V_3p30V_25C}
    slow {sg13g2_stdcell_slow_1p08V_125C glean_slow_1p08V_3p00V_125C}
    fast {sg13g2_stdcell_fast_1p32V_m40C glean_fast_1p32V_3p60V_m40C}
}

define_corners {*}[dict keys $views]
dict for {view files} $views {
    lassign $files kit_file glean_file
    read_liberty -corner $view [file join $kit $kit_file.lib]
    read_liberty -corner $view [file join $root lib $glean_file.lib]
}
read_db [file join $folder 6_final.odb]
read_sdc [file join $folder 6_final.sdc]
read_spef [file join $folder 6_final.spef]

set block [ord::get_db_block]
set dbu [$block getDefUnits]
set core [$block getCoreArea]
set die [$block getDieArea]
set core_area [expr {[$core dx] * [$core dy] / double($dbu) / $dbu}]
set cell_area 0.0
set counts [dict create]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[string match sg13g2_fill_* [$master getName]]} { continue }
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / double($dbu) / $dbu}]
    dict incr counts [expr {[string match glean_* [$master getName]] ? "glean" : "kit"}]
}

puts [format "die %.2f x %.2f um" [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]]
puts [format "core %.2f x %.2f um" [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}]]
puts [format "cells %d glean, %d kit, %.1f um2, utilisation %.1f %%" [dict get $counts glean] \
    [dict get $counts kit] $cell_area [expr {100 * $cell_area / $core_area}]]
foreach view [dict keys $views] {
    set scene [sta::find_scene $view]
    puts [format "view %s setup slack %.3f ns hold slack %.3f ns" $view \
        [sta::time_sta_ui [sta::worst_slack_scene $scene max]] \
        [sta::time_sta_ui [sta::worst_slack_scene $scene min]]]
}
