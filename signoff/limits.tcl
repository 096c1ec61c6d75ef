#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] .. cells library.tcl]

namespace eval glean::limits {
    variable cells $::glean::library::cells
    variable processes {tt ss ff sf fs}
    variable vdd_range {1.08 1.32}
    variable vddh_range {3.00 3.60}
    variable temp_range {-40 125}
    variable leakage_range {1 10000000}

    variable corners {
        {name typ        process tt vdd 1.20 vddh 3.30 temp  25}
        {name slow       process ss vdd 1.08 vddh 3.00 temp 125}
        {name fast       process ff vdd 1.32 vddh 3.60 temp -40}
        {name fast_hot   process ff vdd 1.32 vddh 3.60 temp 125}
        {name ss_cold    process ss vdd 1.08 vddh 3.60 temp -40}
        {name sf_cold_lo process sf vdd 1.08 vddh 3.60 temp -40}
        {name sf_cold_hi process sf vdd 1.32 vddh 3.00 temp -40}
        {name fs_cold_lo process fs vdd 1.08 vddh 3.60 temp -40}
        {name fs_cold_hi process fs vdd 1.32 vddh 3.00 temp -40}
        {name sf_hot_lo  process sf vdd 1.08 vddh 3.60 temp 125}
        {name sf_hot_hi  process sf vdd 1.32 vddh 3.00 temp 125}
        {name fs_hot_lo  process fs vdd 1.08 vddh 3.60 temp 125}
        {name fs_hot_hi  process fs vdd 1.32 vddh 3.00 temp 125}
    }

    # a value that names a leakage column takes the cell's limit
    variable rows {
        {bench swing figure vol_fraction bound max value 0.1 unit {} scope all
            about {VOL of Y at 200 MHz into 10 fF, as a share of the output rail}}
        {bench swing figure voh_drop_fraction bound max value 0.1 unit {} scope all
            about {output rail less VOH of Y, as a share of the output rail}}
        {bench toggle figure delay_rise_ns bound stretch value {} unit ns scope all
            about {delay A to Y, Y rising, 200 MHz into 10 fF}}
        {bench toggle figure delay_fall_ns bound stretch value {} unit ns scope all
            about {delay A to Y, Y falling, 200 MHz into 10 fF}}
        {bench toggle figure energy_fj bound stretch value {} unit fJ scope all
            about {energy per cycle from VDD, VDDH and the driver of A}}
        {bench toggle figure energy_from_a_fj bound stretch value {} unit fJ scope all
            about {energy per cycle drawn from the driver of A}}
        {bench leakage figure a_low_vdd_pa bound max value vdd_pa unit pA scope all
            about {static current from VDD, A low}}
        {bench leakage figure a_low_vddh_pa bound max value vddh_pa unit pA scope all
            about {static current from VDDH, A low}}
        {bench leakage figure a_low_a_pa bound max value a_pa unit pA scope all
            about {static current from A, A low}}
        {bench leakage figure a_high_vdd_pa bound max value vdd_pa unit pA scope all
            about {static current from VDD, A high}}
        {bench leakage figure a_high_vddh_pa bound max value vddh_pa unit pA scope all
            about {static current from VDDH, A high}}
        {bench leakage figure a_high_a_pa bound max value a_pa unit pA scope all
            about {static current from A, A high}}
        {bench leakage figure a_low_y_error bound max value 0.1 unit {} scope all
            about {Y off its rail after 500 ns with A low, from the wrong latch state}}
        {bench leakage figure a_high_y_error bound max value 0.1 unit {} scope all
            about {Y off its rail after 500 ns with A high, from the wrong latch state}}
        {bench startup figure y_valid_ns bound max value 10 unit ns scope all
            about {Y valid after both supplies are up, from either order and state}}
        {bench input_limits figure switched_at_limits bound min value 1 unit {} scope stored
            about {switches with both edges at max_transition and the pulse at min_pulse_width}}
        {bench input_limits figure switched_past_limits bound stretch value {} unit {} scope stored
            about {switches 10 % past either limit}}
        {bench gate_stress figure thin_oxide_peak_margin_v bound min value 0 unit V scope all
            about {1.65 V less the highest voltage across any thin oxide at any instant over full input cycles}}
        {bench gate_stress figure thin_oxide_held_margin_v bound min value 0 unit V scope all
            about {corner VDD plus 10 mV less the highest voltage across any thin oxide held in either input state}}
        {bench gate_stress figure junction_margin_v bound min value 0 unit V scope all
            about {0.3 V less the highest forward bias of any junction}}
        {bench noise_margin figure nmh_v bound stretch value {} unit V scope all
            about {high noise margin with the shifter in the path}}
        {bench noise_margin figure nml_v bound stretch value {} unit V scope all
            about {low noise margin with the shifter in the path}}
    }

    variable mismatch {
        bound min value 0.99
        about {share of 500 samples that switch with full swing within two input periods and stay within the leakage limit}
        corners {typ slow ss_cold}
        reason {the specification runs the mismatch study at the typical corner, the slow view and the corner where CTRL charges weakest, because 500 samples at all thirteen corners do not fit the CI time}
    }
}

# row checks

# Tcl takes NaN, 0x10 and 010 (octal) as numbers, so only plain decimals are read.
proc glean::limits::decimal {value} {
    regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?$} $value
}

proc glean::limits::number {kind record key low high} {
    set value [dict get $record $key]
    if {![decimal $value]} { error "$kind [dict get $record name]: $key '$value' is not a plain decimal number" }
    if {!($value >= $low && $value <= $high)} {
        error "$kind [dict get $record name]: $key $value lies outside $low to $high"
    }
    return $value
}

proc glean::limits::identifier {kind record key {empty 0}} {
    set value [dict get $record $key]
    if {$empty && $value eq ""} { return $value }
    if {![regexp {^[a-z][a-z0-9_]*$} $value]} { error "$kind row: $key '$value' is not a lower-case name" }
    return $value
}

proc glean::limits::corner {row} {
    variable processes
    variable vdd_range
    variable vddh_range
    variable temp_range

    set corner [glean::library::record corner $row {name process vdd vddh temp}]
    identifier corner $corner name
    if {[dict get $corner process] ni $processes} {
        error "corner [dict get $corner name]: process '[dict get $corner process]' is not one of $processes"
    }
    set vdd [number corner $corner vdd {*}$vdd_range]
    set vddh [number corner $corner vddh {*}$vddh_range]
    if {$vdd >= $vddh} { error "corner [dict get $corner name]: VDD $vdd is not below VDDH $vddh" }
    number corner $corner temp {*}$temp_range
    if {![string is integer -strict [dict get $corner temp]]} {
        error "corner [dict get $corner name]: temp '[dict get $corner temp]' is not a whole number of degrees"
    }
    return $corner
}

proc glean::limits::cell {row} {
    variable leakage_range

    set cell [glean::library::cell $row]
    identifier cell $cell mismatch 1
    foreach key {vdd_pa vddh_pa a_pa} {
        number cell $cell $key {*}$leakage_range
    }
    return $cell
}

proc glean::limits::bound {kind record} {
    set value [dict get $record value]
    switch -- [dict get $record bound] {
        stretch {
            if {$value ne ""} { error "$kind [dict get $record figure]: a stretch row takes no value" }
        }
        max - min {
            if {$value ni {vdd_pa vddh_pa a_pa} && ![decimal $value]} {
                error "$kind [dict get $record figure]: value '$value' is neither a plain decimal nor a leakage column"
            }
        }
        default { error "$kind [dict get $record figure]: bound '[dict get $record bound]' is not max, min or stretch" }
    }
}

proc glean::limits::row {row} {
    set spec [glean::library::record spec $row {bench figure bound value unit scope about}]
    identifier spec $spec bench
    identifier spec $spec figure
    bound spec $spec
    if {[dict get $spec unit] ni {{} V ns fJ pA}} { error "spec [dict get $spec figure]: unknown unit '[dict get $spec unit]'" }
    if {[dict get $spec scope] ni {all stored}} { error "spec [dict get $spec figure]: scope is not all or stored" }
    if {[string trim [dict get $spec about]] eq ""} { error "spec [dict get $spec figure]: no about" }
    if {[string match *_margin_v [dict get $spec figure]] && [dict get $spec bound] ne "min"} {
        error "spec [dict get $spec figure]: a margin is bounded from below"
    }
    return $spec
}

proc glean::limits::unique {kind names} {
    set seen {}
    foreach name $names {
        if {$name in $seen} { error "$kind '$name' is given twice" }
        lappend seen $name
    }
    return $seen
}

# whole tables

proc glean::limits::tables {} {
    variable corners
    variable cells
    variable rows
    variable mismatch

    set corner_records [lmap row $corners {corner $row}]
    set cell_records [lmap row $cells {cell $row}]
    set row_records [lmap row $rows {row $row}]
    set names [unique corner [lmap record $corner_records {dict get $record name}]]
    unique cell [lmap record $cell_records {dict get $record name}]
    unique figure [lmap record $row_records {string cat [dict get $record bench] . [dict get $record figure]}]

    set study [glean::library::record mismatch $mismatch {bound value about corners reason}]
    bound mismatch [dict merge $study {figure yield}]
    if {[llength [dict get $study corners]] == 0} { error "mismatch names no corner" }
    unique "mismatch corner" [dict get $study corners]
    foreach name [dict get $study corners] {
        if {$name ni $names} { error "mismatch corner '$name' is not a corner of the table" }
    }
    return [list $corner_records $cell_records $row_records $study]
}

# toml

proc glean::limits::quote {text} { return "\"[string map {\\ \\\\ \" \\\"} $text]\"" }

proc glean::limits::write {out} {
    lassign [tables] corner_records cell_records row_records study

    puts $out "# generated by tclsh signoff/limits.tcl"
    puts $out "kind = \"cells\""
    puts $out "kit = \"ihp-sg13g2\""

    foreach corner $corner_records {
        dict with corner {}
        puts $out "\n\[\[corner\]\]"
        puts $out "name = [quote $name]"
        puts $out "process = [quote $process]"
        puts $out "vdd = $vdd"
        puts $out "temp = $temp"
        puts $out "params = {vddh = $vddh}"
    }

    foreach cell $cell_records {
        set name [dict get $cell name]
        set short [string range $name 6 end]
        foreach spec $row_records {
            if {[dict get $spec scope] eq "stored" && ![dict get $cell stored]} continue
            set value [dict get $spec value]
            if {[dict exists $cell $value]} { set value [dict get $cell $value] }
            set figure [dict get $spec figure]
            set bench [dict get $spec bench]
            puts $out "\n\[\[spec\]\]"
            puts $out "name = [quote ${bench}_${short}_$figure]"
            puts $out "figure = [quote ${bench}_$name.$figure]"
            if {[dict get $spec bound] eq "stretch"} {
                puts $out "stretch = true"
            } else {
                puts $out "[dict get $spec bound] = $value"
            }
            if {[dict get $spec unit] ne ""} { puts $out "unit = [quote [dict get $spec unit]]" }
            puts $out "about = [quote [dict get $spec about]]"
            puts $out "cell = [quote $name]"
        }
        set topology [dict get $cell mismatch]
        if {$topology ne ""} {
            puts $out "\n\[\[spec\]\]"
            puts $out "name = [quote mismatch_$topology]"
            puts $out "figure = [quote mismatch_$topology.yield]"
            puts $out "[dict get $study bound] = [dict get $study value]"
            puts $out "about = [quote [dict get $study about]]"
            puts $out "corners = \[[join [lmap corner [dict get $study corners] {quote $corner}] {, }]\]"
            puts $out "reason = [quote [dict get $study reason]]"
            puts $out "cell = [quote $name]"
        }
    }
}

# the file is written whole or not at all
proc glean::limits::main {path} {
    tables
    set partial $path.partial
    set out [open $partial w]
    if {[catch {write $out} message options]} {
        close $out
        file delete $partial
        return -options $options $message
    }
    close $out
    file rename -force $partial $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [file join [file dirname [info script]] glean.limits.toml]
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh signoff/limits.tcl ?PATH?"
        exit 2
    }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    }
    if {[catch {glean::limits::main $path} message]} {
        puts stderr "limits: $message"
        exit 1
    }
}
