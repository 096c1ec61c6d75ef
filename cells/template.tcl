namespace eval glean {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable site 0.48
    variable height 7.56
    variable rail_width 0.44
    variable vdd_y 3.78
    variable band_bottom 1.75
    variable band_top 5.81
    variable overhang 0.24
    variable strip_x 0.48
    variable strip_width 0.30
    variable strip_end 0.105
    variable pin_width 0.24

    variable well_gap 1.80
    variable well_width 0.62
    variable island_margin 0.90
    variable oxide_margin 0.43
    variable oxide_grow 0.27
    variable oxide_min 0.86
    variable thin_tie_enclosure 0.24
    variable thick_tie_enclosure 0.62
    variable tie_height 0.30
    variable tie_area 0.122
    variable contact 0.16
    variable contact_offset 0.16
    variable contact_enclosure 0.07
    variable via 0.20
    variable via_enclosure 0.05

    variable cell ""
    variable width 0
    variable islands {}
    variable columns {}
    variable signals {}
    variable sizes {}
    variable placed {}
}

source [file join $glean::root sizing runner.tcl]

proc glean::fail {message} {
    variable cell
    puts stderr "glean: $cell: $message"
    exit 1
}

proc glean::um {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc glean::rect {x0 y0 x1 y1 type} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $type
}

proc glean::terminal {name layer x0 y0 x1 y1 use class} {
    variable signals

    # supplies numbered after the signal pins, so netlists read A Y ... VDD VDDH VSS
    set index [lsearch -exact {VDD VDDH VSS} $name]
    if {$index >= 0} {
        set index [expr {101 + $index}]
    } else {
        if {$name ni $signals} {
            lappend signals $name
        }
        set index [expr {1 + [lsearch -exact $signals $name]}]
    }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
    port use $use
    port class $class
}

proc glean::cell {name sites} {
    variable site
    variable height
    variable cell $name
    variable width [expr {$sites * $site}]
    variable islands {}
    variable columns {}
    variable signals {}
    variable sizes {}
    variable placed {}

    if {![string is integer -strict $sites] || $sites < 1} {
        fail "width must be a whole number of sites, not $sites"
    }

    # no DigiBnd, as in sg13g2_stdcell: Magic draws it as digisub and would extract that area as its own substrate
    drc off
    load $name -silent
    units microns

    box values 0 0 [um $width] [um $height]
    units internal
    property FIXED_BBOX [box values]
    units microns
    property LEFclass CORE
    property LEFsite GleanSite
    property LEFsymmetry "X Y"
}

proc glean::contacts {x0 x1 yc type} {
    variable site
    variable contact
    variable contact_offset
    variable contact_enclosure

    set count 0
    set first [expr {int(ceil(($x0 + $contact_enclosure - $contact_offset) / $site - 1e-6))}]
    for {set k $first} {1} {incr k} {
        set cx [expr {$contact_offset + $k * $site}]
        if {$cx + $contact + $contact_enclosure > $x1 + 1e-6} break
        rect $cx [expr {$yc - $contact / 2}] [expr {$cx + $contact}] [expr {$yc + $contact / 2}] $type
        incr count
    }
    return $count
}

proc glean::rails {} {
    variable width
    variable height
    variable rail_width
    variable vdd_y
    variable tie_height

    set half [expr {$rail_width / 2}]
    set tie [expr {$tie_height / 2}]

    # substrate ties
    foreach y [list 0 $height] {
        rect 0 [expr {$y - $tie}] $width [expr {$y + $tie}] psd
        contacts 0 $width $y psc
    }

    # metal1 rails
    foreach y [list 0 $height] {
        rect 0 [expr {$y - $half}] $width [expr {$y + $half}] m1
        terminal VSS m1 0 [expr {$y - $half}] $width [expr {$y + $half}] ground inout
    }
    rect 0 [expr {$vdd_y - $half}] $width [expr {$vdd_y + $half}] m1
    terminal VDD m1 0 [expr {$vdd_y - $half}] $width [expr {$vdd_y + $half}] power inout
}

proc glean::strip {} {
    variable height
    variable strip_x
    variable strip_width
    variable strip_end

    # the strip stops short of the top and bottom edges, because a cell stacked one site to the side
    # would otherwise put its strip end 0.18 um from this one, under M2.b
    set x0 [expr {$strip_x - $strip_width / 2}]
    set x1 [expr {$strip_x + $strip_width / 2}]
    rect $x0 $strip_end $x1 [expr {$height - $strip_end}] m2
    terminal VDDH m2 $x0 $strip_end $x1 [expr {$height - $strip_end}] power inout
}

proc glean::island {x0 x1 {y0 {}} {y1 {}}} {
    variable islands
    variable island_margin
    variable height

    if {$y0 eq {}} {
        set y0 $island_margin
    }
    if {$y1 eq {}} {
        set y1 [expr {$height - $island_margin}]
    }
    lappend islands [list $x0 $x1 $y0 $y1]
}

proc glean::column {x0 x1} {
    variable columns
    lappend columns [list $x0 $x1]
}

proc glean::cuts {} {
    variable islands
    variable columns
    variable well_gap

    set spans {}
    foreach island $islands {
        lassign $island x0 x1
        lappend spans [list [expr {$x0 - $well_gap}] [expr {$x1 + $well_gap}]]
    }
    foreach column $columns {
        lappend spans $column
    }
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span a b
        if {[llength $merged] && $a <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $b)}]
        } else {
            lappend merged [list $a $b]
        }
    }
    return $merged
}

proc glean::pieces {} {
    variable width
    variable overhang

    set pieces {}
    set left [expr {-$overhang}]
    foreach cut [cuts] {
        lassign $cut a b
        lappend pieces [list $left $a]
        set left $b
    }
    lappend pieces [list $left [expr {$width + $overhang}]]
    return $pieces
}

proc glean::check_wells {} {
    variable width
    variable height
    variable islands
    variable overhang
    variable well_gap
    variable well_width
    variable island_margin
    variable thick_tie_enclosure
    variable tie_height
    variable contact
    variable contact_enclosure

    foreach cut [cuts] {
        lassign $cut a b
        if {$a + $overhang < $well_width - 1e-6 || $width + $overhang - $b < $well_width - 1e-6} {
            fail "band cut [um $a] to [um $b] leaves no VDD band piece at a side edge"
        }
    }
    foreach island $islands {
        lassign $island x0 x1 y0 y1
        if {$y0 < $island_margin - 1e-6 || $y1 > $height - $island_margin + 1e-6} {
            fail "island $x0 to $x1 must stay $island_margin um inside the top and bottom edges"
        }
        set room [expr {2 * $thick_tie_enclosure + $contact + 2 * $contact_enclosure}]
        if {$x1 - $x0 < $room - 1e-6 || $y1 - $y0 < 2 * $thick_tie_enclosure + $tie_height - 1e-6} {
            fail "island $x0 to $x1 is too small for its tie"
        }
    }
    set sorted [lsort -real -index 0 $islands]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        if {[lindex $sorted $i 0] - [lindex $sorted [expr {$i - 1}] 1] < $well_gap - 1e-6} {
            fail "islands closer than $well_gap um"
        }
    }
}

proc glean::tie {what x0 x1 y0 y1 type contact_type {contact_x0 {}}} {
    variable tie_area

    if {($x1 - $x0) * ($y1 - $y0) < $tie_area - 1e-6} {
        fail "$what: tie [um $x0] to [um $x1] is below the $tie_area um2 Activ area"
    }
    rect $x0 $y0 $x1 $y1 $type
    if {$contact_x0 eq {}} {
        set contact_x0 $x0
    }
    if {[contacts $contact_x0 $x1 [expr {($y0 + $y1) / 2}] $contact_type] == 0} {
        fail "$what: no room for a tie contact"
    }
}

proc glean::wells {} {
    variable width
    variable islands
    variable band_bottom
    variable band_top
    variable vdd_y
    variable thin_tie_enclosure
    variable thick_tie_enclosure
    variable tie_height
    variable strip_x
    variable strip_width
    variable via
    variable via_enclosure

    check_wells
    set tie [expr {$tie_height / 2}]

    # vdd band pieces and their ties under the vdd rail
    foreach piece [pieces] {
        lassign $piece a b
        rect $a $band_bottom $b $band_top nwell
        set t0 [expr {max($a + $thin_tie_enclosure, 0)}]
        set t1 [expr {min($b - $thin_tie_enclosure, $width)}]
        tie "VDD band piece [um $a] to [um $b]" $t0 $t1 [expr {$vdd_y - $tie}] [expr {$vdd_y + $tie}] nsd nsc
    }

    # vddh islands, each tied at its foot and strapped to the strip on metal2
    foreach island $islands {
        lassign $island x0 x1 y0 y1
        rect $x0 $y0 $x1 $y1 nwell
        set t0 [expr {$x0 + $thick_tie_enclosure}]
        set t1 [expr {$x1 - $thick_tie_enclosure}]
        set ty0 [expr {$y0 + $thick_tie_enclosure}]
        set ty1 [expr {$ty0 + $tie_height}]
        set yc [expr {($ty0 + $ty1) / 2}]
        set v0 [expr {$t0 + $via_enclosure}]
        set v1 [expr {$v0 + $via}]
        tie "island [um $x0] to [um $x1]" $t0 $t1 $ty0 $ty1 hvnsd hvnsc [expr {$v1 + $via_enclosure}]
        rect $t0 $ty0 $t1 $ty1 m1
        rect $v0 [expr {$yc - $via / 2}] $v1 [expr {$yc + $via / 2}] via1
        rect [expr {$strip_x - $strip_width / 2}] [expr {$yc - $strip_width / 2}] \
            [expr {$v1 + $via_enclosure}] [expr {$yc + $strip_width / 2}] m2
    }
}

proc glean::frame {} {
    rails
    strip
    wells
}

# orientations of getcell as x = a u + b v and y = c u + d v of the child's (u, v)
proc glean::oriented {extent orientation} {
    set matrices {
        0 {1 0 0 1} 90 {0 1 -1 0} 180 {-1 0 0 -1} 270 {0 -1 1 0}
        h {-1 0 0 1} v {1 0 0 -1} 90h {0 -1 -1 0} 90v {0 1 1 0}
    }
    lassign [dict get $matrices $orientation] a b c d
    lassign $extent u0 v0 u1 v1
    set xs {}
    set ys {}
    foreach u [list $u0 $u1] {
        foreach v [list $v0 $v1] {
            lappend xs [expr {$a * $u + $b * $v}]
            lappend ys [expr {$c * $u + $d * $v}]
        }
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# bounding box of each set of types in a cell, or {} for a set that the cell lacks
proc glean::extents {def args} {
    variable cell

    load $def
    select top cell
    set whole [box values]
    set result {}
    foreach types $args {
        select clear
        box values {*}$whole
        select area $types
        if {[llength [lindex [what -list] 0]]} {
            lappend result [select bbox]
        } else {
            lappend result {}
        }
    }
    select clear
    load $cell
    return $result
}

proc glean::device {name type x y args} {
    variable width
    variable height
    variable oxide_margin
    variable oxide_grow
    variable oxide_min

    set orientation 0
    if {[dict exists $args orient]} {
        set orientation [dict get $args orient]
        set args [dict remove $args orient]
    }
    if {$orientation ni {0 90 180 270 h v 90h 90v}} {
        fail "$name: orientation $orientation is not one of 0 90 180 270 h v 90h 90v"
    }

    # metal1-only devices unless asked, since generator vias would put metal2 across the vddh straps
    set args [dict merge {viasrc 0 viadrn 0 viagate 0} $args]

    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    set def [instance list celldef $name]
    if {$def eq ""} {
        fail "generator made no $type for $name"
    }
    select cell $name
    delete
    getcell $def $orientation child 0 0 parent [um $x] [um $y]
    identify $name

    # Magic grows ThickGateOx from every thick-oxide active type, taps and guard rings included
    lassign [extents $def alldiff,allpolynonres alldiffhv,var,pvar] outline thick
    if {$outline eq {}} {
        fail "$name: generator drew no active or poly for $type"
    }

    # active and poly inside the cell
    lassign [oriented $outline $orientation] x0 y0 x1 y1
    if {$x + $x0 < -1e-6 || $y + $y0 < -1e-6 || $x + $x1 > $width + 1e-6 || $y + $y1 > $height + 1e-6} {
        fail "$name: active or poly lies outside the cell"
    }

    # thick-oxide keep-out at the cell edges
    if {$thick eq {}} {
        return $name
    }
    lassign [oriented $thick $orientation] x0 y0 x1 y1
    foreach {lo hi centre limit} [list $x0 $x1 $x $width $y0 $y1 $y $height] {
        set grow [expr {max($oxide_grow, ($oxide_min - ($hi - $lo)) / 2)}]
        if {$centre + $lo - $grow < $oxide_margin - 1e-6 ||
            $centre + $hi + $grow > $limit - $oxide_margin + 1e-6} {
            fail "$name: ThickGateOx comes within $oxide_margin um of a cell edge"
        }
    }
    return $name
}

# device of the cell's CDL with its W split over the fingers, which LVS merges back into one device
proc glean::place {name x y args} {
    variable sizes
    variable placed

    if {![dict exists $sizes $name]} {
        fail "$name is not in the netlist"
    }
    set options [dict merge {nf 1 orient 0} $args]
    set fingers [dict get $options nf]
    lassign [dict get $sizes $name] model w l
    lappend placed $name
    device $name $model $x $y w [expr {double($w) / $fingers}] l $l nf $fingers \
        guard 0 topc 0 botc 0 orient [dict get $options orient]
}

# sizes from the cell's CDL through the study's strict reader
proc glean::read_sizes {} {
    variable root
    variable cell
    variable sizes

    set path [file join $root cells $cell $cell.cdl]
    if {[catch {open $path} handle]} {
        fail "cannot read [file tail $path]: $handle"
    }
    set text [read $handle]
    close $handle
    if {[catch {
        lassign [glean::sizing::subckt_name $text] name
        set devices [glean::sizing::devices $text]
    } message]} {
        fail "[file tail $path]: $message"
    }
    if {$name ne $cell} {
        fail "[file tail $path] holds $name, not $cell"
    }
    foreach device $devices {
        lassign $device name drain gate source bulk model w l
        dict set sizes $name [list $model $w $l]
    }
}

# poly contact with its own pad, so gate wiring stays clear of the neighbouring strips
proc glean::gate_contact {x y {along x}} {
    rect [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] poly
    if {$along eq "x"} {
        rect [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}] m1
    } else {
        rect [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}] m1
    }
    rect [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}] pc
}

proc glean::via {x y} {
    rect [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] m1
    rect [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] m2
    rect [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}] via1
}

proc glean::pin {name x y0 y1 {direction input}} {
    variable site
    variable width
    variable pin_width

    set k [expr {round($x / $site)}]
    if {abs($k * $site - $x) > 1e-6 || $k < 1 || $k * $site > $width - $site + 1e-6} {
        fail "pin $name at x = $x is not on the $site um grid inside the side edges"
    }
    set x0 [expr {$x - $pin_width / 2}]
    set x1 [expr {$x + $pin_width / 2}]
    rect $x0 $y0 $x1 $y1 m1
    terminal $name m1 $x0 $y0 $x1 $y1 signal $direction
}

# GDS and LEF into the working folder
proc glean::finish {} {
    variable cell
    variable sizes
    variable placed

    foreach name [dict keys $sizes] {
        if {$name ni $placed} {
            fail "$name of the netlist is not drawn"
        }
    }

    set folder [pwd]
    file delete [file join $folder $cell.gds] [file join $folder $cell.lef]
    select top cell
    box values 0 0 0 0
    gds write [file join $folder $cell.gds]
    lef write [file join $folder $cell]
    foreach kind {gds lef} {
        if {![file exists [file join $folder $cell.$kind]]} {
            fail "Magic wrote no $kind file"
        }
    }
}
