set block_folder [file dirname [file normalize [info script]]]
source [file join $block_folder geometry.tcl]
source [file join [file dirname $block_folder] cells library.tcl]

namespace eval glean::place {}

proc glean::place::run {columns} {
    set block [ord::get_db_block]
    set dbu [$block getDefUnits]
    set core [$block getCoreArea]
    set core_left [expr {[$core xMin] / double($dbu)}]
    set core_right [expr {[$core xMax] / double($dbu)}]
    set straps [glean::block::straps $core_left $core_right]

    # double-height rows, bottom up
    set rows {}
    foreach row [$block getRows] {
        if {[[$row getSite] getName] eq "GleanSite"} {
            lappend rows [list [lindex [$row getOrigin] 1] [$row getOrient] [[$row getSite] getWidth]]
        }
    }
    if {[llength $rows] == 0} { error "the floorplan has no GleanSite row" }
    set rows [lsort -integer -index 0 $rows]
    set site [lindex $rows 0 2]

    # shifters by direction
    set groups [dict create]
    foreach inst [$block getInsts] {
        set master [[$inst getMaster] getName]
        if {![string match glean_* $master]} { continue }
        dict lappend groups [dict get [glean::library::find $master] direction] $inst
    }

    foreach {direction offset} $columns {
        if {![dict exists $groups $direction]} { error "no shifter for the $direction column" }
        set insts [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} \
            [dict get $groups $direction]]
        dict unset groups $direction
        if {[llength $insts] > [llength $rows]} {
            error "the $direction column holds [llength $insts] shifters and the core [llength $rows] rows"
        }
        set x [expr {round($offset * $dbu) + [$core xMin]}]
        if {($x - [$core xMin]) % $site} { error "the $direction column at $offset um is off the site grid" }

        set index [expr {([llength $rows] - [llength $insts]) / 2}]
        foreach inst $insts {
            lassign [lindex $rows $index] y orient
            incr index
            set left [expr {$x / double($dbu)}]
            set right [expr {$left + [[$inst getMaster] getWidth] / double($dbu)}]
            set strap [glean::block::conflict $left $right $straps $glean::block::strap_clearance]
            if {$strap ne ""} {
                error [format "%s from %.3f to %.3f um comes within %.2f um of the strap from %.3f to %.3f um" \
                    [$inst getName] $left $right $glean::block::strap_clearance {*}$strap]
            }
            set strip [expr {$left + $glean::block::vddh_strip_x}]
            set strap [glean::block::conflict $strip $strip $straps $glean::block::feed_clearance]
            if {$strap ne ""} {
                error [format "%s has its VDDH strip at %.3f um, within %.2f um of the strap from %.3f to %.3f um" \
                    [$inst getName] $strip $glean::block::feed_clearance {*}$strap]
            }
            $inst setOrient $orient
            $inst setLocation $x $y
            $inst setPlacementStatus FIRM
            puts [format "placed %s at %.3f %.3f %s" [$inst getName] $left [expr {$y / double($dbu)}] $orient]
        }
    }
    if {[dict size $groups]} { error "no column for the [dict keys $groups] shifters" }
}

if {[info commands ord::get_db_block] ne ""} {
    glean::place::run $::env(GLEAN_COLUMNS)
}
