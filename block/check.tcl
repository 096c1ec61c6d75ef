set block_folder [file dirname [file normalize [info script]]]
source [file join $block_folder geometry.tcl]
source [file join [file dirname $block_folder] cells library.tcl]

namespace eval glean::check_block {
    variable faults {}
    variable dbu 1000
    variable table [dict create]
    foreach record [glean::library::cells] {
        dict set table [dict get $record name] [dict get $record pins]
    }
}

proc glean::check_block::fault {text} {
    variable faults
    lappend faults $text
    puts "fault: $text"
}

proc glean::check_block::pins {master} {
    variable table
    if {[dict exists $table $master]} { return [dict get $table $master] }
    return {}
}

proc glean::check_block::high_port {name patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $name]} { return 1 }
    }
    return 0
}

proc glean::check_block::um {value} {
    variable dbu
    format %.3f [expr {$value / double($dbu)}]
}

proc glean::check_block::inside {inner outer} {
    lassign $inner left bottom right top
    lassign $outer outer_left outer_bottom outer_right outer_top
    expr {$left >= $outer_left && $bottom >= $outer_bottom && $right <= $outer_right && $top <= $outer_top}
}

proc glean::check_block::contains {box x y} {
    lassign $box left bottom right top
    expr {$x >= $left && $x <= $right && $y >= $bottom && $y <= $top}
}

proc glean::check_block::touches {first second} {
    lassign $first left bottom right top
    lassign $second other_left other_bottom other_right other_top
    expr {$left <= $other_right && $other_left <= $right && $bottom <= $other_top && $other_bottom <= $top}
}

# shapes of a special net as {layer kind box part}, with the boxes of each via at its place and
# in one part
proc glean::check_block::special_shapes {net} {
    set shapes {}
    set part 0
    foreach wire [$net getSWires] {
        foreach sbox [$wire getWires] {
            incr part
            if {![$sbox isVia]} {
                lappend shapes [list [[$sbox getTechLayer] getName] wire \
                    [list [$sbox xMin] [$sbox yMin] [$sbox xMax] [$sbox yMax]] $part]
                continue
            }
            set via [$sbox getTechVia]
            if {$via eq "NULL"} { set via [$sbox getBlockVia] }
            lassign [$sbox getViaXY] x y
            foreach box [$via getBoxes] {
                lappend shapes [list [[$box getTechLayer] getName] via \
                    [list [expr {$x + [$box xMin]}] [expr {$y + [$box yMin]}] \
                        [expr {$x + [$box xMax]}] [expr {$y + [$box yMax]}]] $part]
            }
        }
    }
    return $shapes
}

proc glean::check_block::root {parents index} {
    upvar $parents parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

# indices of the shapes joined to a pin of the net through touching shapes on one layer
proc glean::check_block::fed {net shapes} {
    set index 0
    foreach bterm [$net getBTerms] {
        foreach bpin [$bterm getBPins] {
            foreach box [$bpin getBoxes] {
                lappend shapes [list [[$box getTechLayer] getName] pin \
                    [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] pin]
            }
        }
    }
    set count [llength $shapes]
    for {set index 0} {$index < $count} {incr index} { set parent($index) $index }
    set layers [dict create]
    set parts [dict create]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $shapes $index] layer kind box part
        dict lappend layers $layer $index
        dict lappend parts $part $index
    }
    dict for {part members} $parts {
        foreach member [lrange $members 1 end] {
            set parent([root parent $member]) [root parent [lindex $members 0]]
        }
    }
    dict for {layer members} $layers {
        foreach first $members {
            foreach second $members {
                if {$second <= $first} { continue }
                if {[touches [lindex $shapes $first 2] [lindex $shapes $second 2]]} {
                    set parent([root parent $second]) [root parent $first]
                }
            }
        }
    }
    set roots {}
    foreach index [dict get $parts pin] { lappend roots [root parent $index] }
    set joined {}
    for {set index 0} {$index < $count} {incr index} {
        if {[root parent $index] in $roots} { lappend joined $index }
    }
    return $joined
}

# a master's pin shapes on one layer, in the block
proc glean::check_block::pin_boxes {inst pin layer} {
    set mterm [[$inst getMaster] findMTerm $pin]
    if {$mterm eq "NULL"} { return {} }
    set box [$inst getBBox]
    set frame [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    set orient [$inst getOrient]
    set boxes {}
    foreach mpin [$mterm getMPins] {
        foreach shape [$mpin getGeometry] {
            if {[$shape getTechLayer] eq "NULL" || [[$shape getTechLayer] getName] ne $layer} { continue }
            lassign [glean::block::point $frame $orient [$shape xMin] [$shape yMin]] x1 y1
            lassign [glean::block::point $frame $orient [$shape xMax] [$shape yMax]] x2 y2
            lappend boxes [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
        }
    }
    return $boxes
}

proc glean::check_block::ports {block shifters patterns} {
    set matched 0
    foreach bterm [$block getBTerms] {
        set name [$bterm getName]
        if {![high_port $name $patterns]} { continue }
        incr matched
        set net [$bterm getNet]
        if {$net eq "NULL"} {
            fault "port $name is on no net"
            continue
        }
        set others [lmap other [$net getBTerms] {
            if {[$other getName] eq $name} { continue }
            $other getName
        }]
        if {[llength $others]} { fault "port $name shares its net with port [join $others {, }]" }

        set wanted [string tolower [$bterm getIoType]]
        set iterms [$net getITerms]
        if {[llength $iterms] != 1} {
            set reached [lmap iterm $iterms {
                string cat [[$iterm getInst] getName] / [[$iterm getMTerm] getName]
            }]
            fault "port $name reaches [llength $iterms] pins ([join $reached {, }]), not one shifter pin"
            continue
        }
        set iterm [lindex $iterms 0]
        set inst [$iterm getInst]
        set master [[$inst getMaster] getName]
        set pin [[$iterm getMTerm] getName]
        set where "[$inst getName]/$pin of $master"
        set table [pins $master]
        if {![dict exists $table $pin]} {
            fault "port $name reaches $where, which is not a GLEAN shifter pin"
            continue
        }
        lassign [dict get $table $pin] direction rail
        if {$rail ne "VDDH"} { fault "port $name reaches $where, a pin on $rail" }
        if {$direction ne $wanted} { fault "port $name is an $wanted and reaches $where, an $direction" }
    }
    if {$matched == 0} { fault "block has no port that matches $patterns" }

    # every shifter pin driven or loaded, and each 3.3 V one on a 3.3 V port
    foreach inst $shifters {
        dict for {pin entry} [pins [[$inst getMaster] getName]] {
            lassign $entry direction rail
            set iterm [$inst findITerm $pin]
            set net [expr {$iterm eq "NULL" ? "NULL" : [$iterm getNet]}]
            if {$net eq "NULL"} {
                fault "pin [$inst getName]/$pin is on no net"
                continue
            }
            set other [expr {$direction eq "input" ? "OUTPUT" : "INPUT"}]
            set ends [llength [lmap term [$net getITerms] {
                if {[$term getIoType] ne $other} { continue }
                set term
            }]]
            incr ends [llength [lmap bterm [$net getBTerms] {
                if {[$bterm getIoType] ne [string toupper $direction]} { continue }
                set bterm
            }]]
            if {$ends == 0} {
                set missing [expr {$direction eq "input" ? "no driver" : "no load"}]
                fault "pin [$inst getName]/$pin is on net [$net getName], which has $missing"
            }
            if {$rail ne "VDDH"} { continue }
            set high [lmap bterm [$net getBTerms] {
                if {![high_port [$bterm getName] $patterns]} { continue }
                $bterm getName
            }]
            if {![llength $high]} {
                fault "pin [$inst getName]/$pin is on net [$net getName], which reaches no 3.3 V port"
            }
        }
    }
    return $matched
}

# supply pins on the nets of their names, which global_connect skips on a dont_touch instance
proc glean::check_block::supplies {shifters} {
    foreach inst $shifters {
        foreach mterm [[$inst getMaster] getMTerms] {
            if {[$mterm getSigType] ni {POWER GROUND}} { continue }
            set pin [$mterm getName]
            set net [[$inst findITerm $pin] getNet]
            if {$net eq "NULL"} {
                fault "supply [$inst getName]/$pin is on no net"
            } elseif {[$net getName] ne $pin} {
                fault "supply [$inst getName]/$pin is on net [$net getName]"
            }
        }
    }
}

proc glean::check_block::stacks {block shifters} {
    variable dbu
    set net [$block findNet VDDH]
    if {$net eq "NULL"} {
        fault "block has no VDDH net"
        return 0
    }
    set shapes [special_shapes $net]
    if {![llength [$net getBTerms]]} {
        fault "block has no VDDH pin"
        return 0
    }
    set supplied [fed $net $shapes]
    set count 0
    foreach inst $shifters {
        set name [$inst getName]
        set strip [pin_boxes $inst VDDH Metal2]
        set box [$inst getBBox]
        set frame [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
        set drops [glean::block::drops [lmap value $frame {expr {$value / double($dbu)}}] [$inst getOrient]]
        foreach point $drops {
            lassign [lmap value $point {expr {round($value * $dbu)}}] x y
            set at "([um $x], [um $y])"
            set cut [lsearch -inline -all -index 0 $shapes Via2]
            set cut [lindex [lmap shape $cut {
                if {![contains [lindex $shape 2] $x $y]} { continue }
                lindex $shape 2
            }] 0]
            if {$cut eq ""} {
                fault "stack $name has no VDDH Via2 at $at"
                continue
            }
            if {![llength [lmap piece $strip { if {![inside $cut $piece]} { continue } ; set piece }]]} {
                fault "stack $name has its Via2 at $at off the cell's VDDH Metal2 strip"
                continue
            }
            set upper [lmap shape [lsearch -inline -all -index 0 $shapes Via3] {
                if {![contains [lindex $shape 2] $x $y]} { continue }
                lindex $shape 2
            }]
            set upper [lindex $upper 0]
            if {$upper eq ""} {
                fault "stack $name has no VDDH Via3 at $at"
                continue
            }
            set straps [lmap index [lsearch -all -index 0 $shapes Metal4] {
                set shape [lindex $shapes $index]
                if {[lindex $shape 1] ne "wire" || ![inside $upper [lindex $shape 2]]} { continue }
                set index
            }]
            if {![llength $straps]} {
                fault "stack $name has no VDDH Metal4 strap over its Via3 at $at"
                continue
            }
            if {![llength [lmap index $straps { if {$index ni $supplied} { continue } ; set index }]]} {
                fault "stack $name has a Metal4 strap at $at that reaches no VDDH pin"
                continue
            }
            incr count
        }
    }
    return $count
}

proc glean::check_block::clearance {block shifters} {
    variable dbu
    set clearance [expr {round($glean::block::strap_clearance * $dbu)}]
    foreach name {VDD VSS} {
        set net [$block findNet $name]
        if {$net eq "NULL"} {
            fault "block has no $name net"
            continue
        }
        foreach shape [special_shapes $net] {
            lassign $shape layer kind box
            if {$layer in {Metal1 TopMetal2}} { continue }
            lassign $box left bottom right top
            foreach inst $shifters {
                set cell [$inst getBBox]
                set dx [expr {max(0, $left - [$cell xMax], [$cell xMin] - $right)}]
                set dy [expr {max(0, $bottom - [$cell yMax], [$cell yMin] - $top)}]
                if {$dx < $clearance && $dy < $clearance} {
                    dict set near [$inst getName] "$name $layer $kind" \
                        "([um $left], [um $bottom]) to ([um $right], [um $top])"
                }
            }
        }
    }
    if {[info exists near]} {
        dict for {inst found} $near {
            dict for {what where} $found {
                fault "strap $inst lies within $glean::block::strap_clearance um of a $what at $where"
            }
        }
    }
}

proc glean::check_block::run {path patterns} {
    variable faults
    variable dbu
    read_db $path
    set block [ord::get_db_block]
    if {$block eq "NULL"} { error "$path holds no block" }
    set dbu [$block getDefUnits]

    set shifters {}
    foreach inst [$block getInsts] {
        if {[llength [pins [[$inst getMaster] getName]]]} { lappend shifters $inst }
    }
    if {![llength $shifters]} { fault "block holds no GLEAN cell" }

    set ports [ports $block $shifters $patterns]
    supplies $shifters
    set stacks [stacks $block $shifters]
    clearance $block $shifters

    if {[llength $faults]} {
        puts "block check: FAIL, [llength $faults] faults in $path"
        exit 1
    }
    puts "block check: pass, [llength $shifters] shifters, $ports 3.3 V ports, $stacks VDDH stacks in $path"
}

glean::check_block::run $::env(BLOCK_ODB) $::env(HIGH_VOLTAGE_PORTS)
