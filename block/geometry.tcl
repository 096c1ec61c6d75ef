namespace eval glean::block {
    # VDD and VSS straps on TopMetal1, in um from the core's left edge to the first centre
    variable strap_width 2.2
    variable strap_pitch 75.6
    variable strap_offset 13.6
    variable strap_clearance 1.31

    # the VDDH strap meets the ring under a TopMetal1 pad 1.9 um wide, which must keep the
    # layer's 1.64 um spacing from a VDD or VSS strap
    variable feed_clearance 2.59

    # VDDH strip of every cell and the via stacks onto it, in the cell's own um
    variable vddh_strap_width 0.30
    variable vddh_strip_x 0.48
    variable vddh_drop_y {0.90 3.78 6.66}
}

# VDD and VSS straps alternate at half the pitch, as pdn.tcl draws them
proc glean::block::straps {core_left core_right} {
    variable strap_width
    variable strap_pitch
    variable strap_offset
    set straps {}
    set centre [expr {$core_left + $strap_offset}]
    while {$centre - $strap_width / 2.0 < $core_right} {
        lappend straps [list [expr {$centre - $strap_width / 2.0}] [expr {$centre + $strap_width / 2.0}]]
        set centre [expr {$centre + $strap_pitch / 2.0}]
    }
    return $straps
}

# compared in nm, so that a cell exactly the clearance away is clear
proc glean::block::conflict {left right straps clearance} {
    set left [expr {round($left * 1000)}]
    set right [expr {round($right * 1000)}]
    set clearance [expr {round($clearance * 1000)}]
    foreach strap $straps {
        set strap_left [expr {round([lindex $strap 0] * 1000)}]
        set strap_right [expr {round([lindex $strap 1] * 1000)}]
        if {$left < $strap_right + $clearance && $right > $strap_left - $clearance} {
            return $strap
        }
    }
    return {}
}

# a point of the cell's own frame in the block, for a cell box {left bottom right top}
proc glean::block::point {box orient x y} {
    lassign $box left bottom right top
    switch -- $orient {
        R0 { return [list [expr {$left + $x}] [expr {$bottom + $y}]] }
        MX { return [list [expr {$left + $x}] [expr {$top - $y}]] }
        MY { return [list [expr {$right - $x}] [expr {$bottom + $y}]] }
        R180 { return [list [expr {$right - $x}] [expr {$top - $y}]] }
        default { error "orientation $orient is not one that a row cell takes" }
    }
}

proc glean::block::drops {box orient} {
    variable vddh_strip_x
    variable vddh_drop_y
    set points {}
    foreach y $vddh_drop_y {
        lappend points [point $box $orient $vddh_strip_x $y]
    }
    return $points
}

proc glean::block::instance_box {inst dbu} {
    set box [$inst getBBox]
    return [list [expr {[$box xMin] / double($dbu)}] [expr {[$box yMin] / double($dbu)}] \
        [expr {[$box xMax] / double($dbu)}] [expr {[$box yMax] / double($dbu)}]]
}
