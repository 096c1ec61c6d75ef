namespace eval glean::library {
    variable columns {name direction type function pins stored held_high held_low mismatch vdd_pa vddh_pa a_pa kit}

    # held_high and held_low give the latch nodes at rest with A high and with A low, each at its
    # rail, and an input-limit search starts the latch at rest for A's level before the pulse
    variable cells {
        {name glean_lsup_ss_x1 direction up type LH function A stored 1
            pins {A {input VDD} Y {output VDDH}}
            held_high {x VDDH outb VSS} held_low {x VSS outb VDDH}
            mismatch lsup_ss vdd_pa 100000 vddh_pa 10000 a_pa 100000 kit sg13g2_LevelUp}
        {name glean_lsdn_ss_x1 direction down type HL function A stored 1
            pins {A {input VDDH} Y {output VDD}}
            held_high {x VDD outb VSS} held_low {x VSS outb VDD}
            mismatch lsdn_ss vdd_pa 100000 vddh_pa 1000 a_pa 1000 kit sg13g2_LevelDown}
        {name glean_lsup_cc_x1 direction up type LH function A stored 0
            pins {A {input VDD} Y {output VDDH}}
            held_high {} held_low {}
            mismatch lsup_cc vdd_pa 100000 vddh_pa 100000 a_pa 100000 kit sg13g2_LevelUp}
        {name glean_lsdn_hvinv_x1 direction down type HL function A stored 0
            pins {A {input VDDH} Y {output VDD}}
            held_high {} held_low {}
            mismatch lsdn_hvinv vdd_pa 100000 vddh_pa 100000 a_pa 100000 kit sg13g2_LevelDown}
        {name glean_lsdn_ss_iso_x1 direction down type HL function {A & EN} stored 1
            pins {A {input VDDH} EN {input VDD} Y {output VDD}}
            held_high {x VDD outb VSS} held_low {x VSS outb VDD}
            mismatch {} vdd_pa 100000 vddh_pa 1000 a_pa 1000 kit {}}
        {name glean_lsup_mc_x1 direction up type LH function A stored 1
            pins {A {input VDD} Y {output VDDH}}
            held_high {x VDDH outb VSS} held_low {x VSS outb VDDH}
            mismatch lsup_mc vdd_pa 100000 vddh_pa 100000 a_pa 100000 kit sg13g2_LevelUp}
        {name glean_lsup_hsls_x1 direction up type LH function A stored 0
            pins {A {input VDD} Y {output VDDH}}
            held_high {} held_low {}
            mismatch lsup_hsls vdd_pa 100000 vddh_pa 100000 a_pa 100000 kit sg13g2_LevelUp}
        {name glean_lsdn_hsls_x1 direction down type HL function A stored 0
            pins {A {input VDDH} Y {output VDD}}
            held_high {} held_low {}
            mismatch lsdn_hsls vdd_pa 100000 vddh_pa 100000 a_pa 100000 kit sg13g2_LevelDown}
        {name glean_lsup_ss_x2 direction up type LH function A stored 1
            pins {A {input VDD} Y {output VDDH}}
            held_high {x VDDH outb VSS} held_low {x VSS outb VDDH}
            mismatch {} vdd_pa 100000 vddh_pa 100000 a_pa 100000 kit sg13g2_LevelUp}
        {name glean_lsdn_ss_x2 direction down type HL function A stored 1
            pins {A {input VDDH} Y {output VDD}}
            held_high {x VDD outb VSS} held_low {x VSS outb VDD}
            mismatch {} vdd_pa 100000 vddh_pa 1000 a_pa 1000 kit sg13g2_LevelDown}
    }
}

proc glean::library::fail {name message} {
    error "cell $name: $message"
}

proc glean::library::record {kind row keys} {
    if {[catch {llength $row} count] || $count % 2} {
        error "$kind row is not a list of names and values: $row"
    }
    set record [dict create]
    foreach {key value} $row {
        if {$key ni $keys} { error "$kind row has an unknown column '$key': $row" }
        if {[dict exists $record $key]} { error "$kind row gives '$key' twice: $row" }
        dict set record $key $value
    }
    foreach key $keys {
        if {![dict exists $record $key]} { error "$kind row has no '$key': $row" }
    }
    return $record
}

proc glean::library::cell {row} {
    variable columns
    set cell [record cell $row $columns]

    set name [dict get $cell name]
    if {![regexp {^glean_[a-z0-9_]+$} $name]} { error "cell row: '$name' is not a glean_ name" }
    set direction [dict get $cell direction]
    set types {up LH down HL}
    if {![dict exists $types $direction]} { fail $name "direction '$direction' is not up or down" }
    if {[dict get $cell type] ne [dict get $types $direction]} {
        fail $name "type '[dict get $cell type]' does not suit direction $direction"
    }
    if {[dict get $cell stored] ni {0 1}} { fail $name "stored is '[dict get $cell stored]', not 0 or 1" }

    # pins
    set pins [dict get $cell pins]
    if {[catch {dict size $pins}]} { fail $name "pins is not a list of pins and their kinds" }
    set inputs {}
    set outputs {}
    dict for {pin kind} $pins {
        if {![regexp {^[A-Z][A-Z0-9]*$} $pin]} { fail $name "pin '$pin' is not an upper-case name" }
        if {$pin in {VDD VDDH VSS}} { fail $name "supply $pin is listed as a signal pin" }
        if {[llength $kind] != 2} { fail $name "pin $pin is not given as a direction and a rail" }
        lassign $kind pin_direction rail
        if {$rail ni {VDD VDDH}} { fail $name "pin $pin has rail '$rail', not VDD or VDDH" }
        switch -- $pin_direction {
            input { lappend inputs $pin }
            output { lappend outputs $pin }
            default { fail $name "pin $pin has direction '$pin_direction'" }
        }
    }
    if {"A" ni $inputs || [llength $outputs] != 1} { fail $name "a cell needs input A and one output" }
    set low [expr {$direction eq "up" ? "VDD" : "VDDH"}]
    set high [expr {$direction eq "up" ? "VDDH" : "VDD"}]
    if {[lindex [dict get $pins A] 1] ne $low || [lindex [dict get $pins [lindex $outputs 0]] 1] ne $high} {
        fail $name "A and the output do not sit on the rails of an $direction shifter"
    }

    # function over the inputs
    set function [dict get $cell function]
    if {![regexp {^[A-Z0-9 &|!()]+$} $function]} { fail $name "function '$function' holds other signs than & | ! ( )" }
    foreach word [regexp -all -inline {[A-Z][A-Z0-9]*} $function] {
        if {$word ni $inputs} { fail $name "function names '$word', which is no input" }
    }
    if {"A" ni [regexp -all -inline {[A-Z][A-Z0-9]*} $function]} { fail $name "function does not read A" }

    # latch states
    foreach key {held_high held_low} {
        set nodes [dict get $cell $key]
        if {[catch {dict size $nodes}]} { fail $name "$key is not a list of nodes and rails" }
        dict for {node rail} $nodes {
            if {![regexp {^[a-z][a-z0-9_]*$} $node]} { fail $name "$key node '$node' is not a lower-case net" }
            if {$rail ni {VDD VDDH VSS}} { fail $name "$key node $node has rail '$rail'" }
        }
    }
    if {[lsort [dict keys [dict get $cell held_high]]] ne [lsort [dict keys [dict get $cell held_low]]]} {
        fail $name "held_high and held_low name different nodes"
    }
    set kit [dict get $cell kit]
    if {$kit ne "" && ![regexp {^sg13g2_[A-Za-z0-9_]+$} $kit]} { fail $name "comparison cell '$kit' is not a kit cell name" }
    if {[dict get $cell stored] && [dict size [dict get $cell held_high]] == 0} {
        fail $name "a cell that stores its state on CTRL needs its latch nodes"
    }
    return $cell
}

proc glean::library::cells {} {
    variable cells
    set records {}
    set names {}
    foreach row $cells {
        set record [cell $row]
        if {[dict get $record name] in $names} { error "cell '[dict get $record name]' is given twice" }
        lappend names [dict get $record name]
        lappend records $record
    }
    return $records
}

proc glean::library::find {name} {
    foreach record [cells] {
        if {[dict get $record name] eq $name} { return $record }
    }
    error "cell $name is not in the cell table"
}
