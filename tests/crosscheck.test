package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing runner.tcl]
source [file join $here .. sizing rules.tcl]

namespace eval glean::crosscheck {
    variable root [file normalize [file join $::here ..]]
    variable cases [file join $::here cases crosscheck]
    variable decks [file join $root sizing lsdn]
    variable build [file join $root build tests crosscheck]
    variable cell [file join $root cells glean_lsdn_ss_x1 glean_lsdn_ss_x1.cdl]
    variable models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    variable figures [dict create]

    foreach candidate [glean::sizing::read_corners [file join $root signoff glean.limits.toml]] {
        if {[dict get $candidate name] eq "typ"} { variable corner $candidate }
    }
    variable vdd [dict get $corner vdd]
    variable vddh [dict get $corner vddh]
}

# netlists from the cell

proc glean::crosscheck::devices {} {
    variable cell
    set handle [open $cell]
    set text [read $handle]
    close $handle
    return [lmap {line name} [regexp -all -inline -line -nocase {^\s*(M\S+)\s} $text] {string toupper $name}]
}

proc glean::crosscheck::netlist {drop {extra {}}} {
    variable cell
    set text [glean::sizing::form_netlist $cell $drop]
    if {$extra ne ""} {
        if {![regsub -nocase {\n\.ENDS} $text "\n$extra\n.ENDS" text]} { error "$cell: no .ENDS to add '$extra' before" }
    }
    return $text
}

proc glean::crosscheck::part {keep extra} {
    return [netlist [lmap name [devices] {if {$name in $keep} continue; set name}] $extra]
}

# runs at the typ corner

proc glean::crosscheck::set_param {folder name value} {
    set path [file join $folder deck.sp]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[regsub -all -line "^(\\.param\\s.*\\m$name=)\\S+" $text "\\1$value" text] != 1} {
        error "$path: no single .param $name"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc glean::crosscheck::simulate {runs} {
    variable build
    variable corner
    variable figures
    set folders {}
    foreach run $runs {
        lassign $run name deck text params
        if {[dict exists $figures $name]} continue
        set folder [file join $build $name]
        file delete -force $folder
        glean::sizing::prepare $folder $deck $text $corner
        dict for {param value} $params { set_param $folder $param $value }
        dict set folders $name $folder
    }
    if {[dict size $folders] == 0} return
    set outcome [glean::sizing::run_pool [dict values $folders] 2]
    dict for {name folder} $folders {
        if {[dict get $outcome $folder] ne "ok"} { error "$name: [dict get $outcome $folder]" }
        dict set figures $name [glean::sizing::read_run $folder]
    }
}

proc glean::crosscheck::figure {run name} {
    variable figures
    if {![dict exists $figures $run $name]} { error "$run printed no $name" }
    set values [dict get $figures $run $name]
    if {[llength $values] != 1} { error "$run printed $name [llength $values] times" }
    return [lindex $values 0]
}

proc glean::crosscheck::toggle {load} {
    variable decks
    return [list toggle_$load [file join $decks toggle.sp] [netlist {}] [list load $load]]
}

# start-up errors by case

proc glean::crosscheck::errors {run} {
    variable build
    glean::sizing::read_run [file join $build $run]
    set handle [open [file join $build $run run.log]]
    set text [read $handle]
    close $handle
    set errors [dict create]
    set case {}
    foreach line [split $text \n] {
        regexp {^case (.*\S)\s*$} $line -> case
        if {[regexp {^y_error_v = (\S+)} $line -> value]} { dict set errors $case $value }
    }
    return $errors
}

# comparisons

proc glean::crosscheck::agree {label value reference tolerance} {
    set off [expr {abs($value - $reference) / abs($reference)}]
    if {$off <= $tolerance} { return {} }
    return [list [format "%s %.4g against %.4g, off by %.0f %%, allowed %.0f %%" \
        $label $value $reference [expr {100 * $off}] [expr {100 * $tolerance}]]]
}

proc glean::crosscheck::between {label value low high} {
    if {$value >= $low && $value <= $high} { return {} }
    return [list [format "%s %.4g outside %.4g to %.4g" $label $value $low $high]]
}

# gate capacitance from the kit

proc glean::crosscheck::number {text} {
    if {![regexp -nocase {^([0-9.]+(?:e[+-]?[0-9]+)?)([fpnum]?)$} $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    return [expr {$mantissa * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} [string tolower $suffix]]}]
}

proc glean::crosscheck::area {device} {
    variable cell
    set handle [open $cell]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase "^\\s*$device\\s.*\\sw=(\\S+)\\s+l=(\\S+)" $text -> width length]} {
        error "$cell: no w and l on $device"
    }
    return [expr {[number $width] * [number $length]}]
}

# take toxo and epsroxo from the hv PSP card, scaled by the corner's sg13g2_hv_<kind>_toxo
proc glean::crosscheck::cox {kind} {
    variable models
    variable corner
    set handle [open [file join $models sg13g2_moshv_parm.lib]]
    set card [read $handle]
    close $handle
    set pattern "toxo\\s*=\\s*'(\[0-9.eE+-\]+)\\*sg13g2_hv_${kind}_toxo'\\s+epsroxo\\s*=\\s*(\[0-9.\]+)"
    if {![regexp $pattern $card -> thickness permittivity]} { error "no toxo for hv $kind in the model card" }

    set handle [open [file join $models cornerMOShv.lib]]
    set text [read $handle]
    close $handle
    set section "mos_[dict get $corner process]"
    if {![regexp -nocase -line -indices "^\\.lib\\s+$section\\s*$" $text span]} { error "no section $section" }
    set begin [lindex $span 1]
    set body [string range $text $begin [string first .ENDL [string toupper $text] $begin]]
    if {![regexp "sg13g2_hv_${kind}_toxo\\s*=\\s*(\[0-9.\]+)" $body -> scale]} { error "no toxo scale for hv $kind in $section" }

    return [expr {$permittivity * 8.854e-12 / ($thickness * $scale)}]
}

test crosscheck-1.1 {delay of both edges matches one falling and one rising edge} -body {
    glean::crosscheck::simulate [list [glean::crosscheck::toggle 10f] \
        [list edges [file join $glean::crosscheck::cases edges.sp] [glean::crosscheck::netlist {}]]]
    set misses {}
    foreach edge {rise fall} {
        set reported($edge) [glean::crosscheck::figure toggle_10f delay_${edge}_ns]
        set single($edge) [glean::crosscheck::figure edges delay_${edge}_ns]
        lappend misses {*}[glean::crosscheck::agree delay_${edge}_ns $reported($edge) $single($edge) 0.15]
    }
    if {[glean::crosscheck::agree delay_rise_ns $reported(rise) $reported(fall) 0.15] eq ""} {
        lappend misses "rise and fall are within 15 % of each other, so a swap would pass"
    }
    set misses
} -result {}

test crosscheck-1.2 {a rise taken as a fall fails the delay comparison} -body {
    glean::crosscheck::simulate [list [glean::crosscheck::toggle 10f] \
        [list edges [file join $glean::crosscheck::cases edges.sp] [glean::crosscheck::netlist {}]]]
    llength [concat \
        [glean::crosscheck::agree delay_rise_ns [glean::crosscheck::figure toggle_10f delay_rise_ns] \
            [glean::crosscheck::figure edges delay_fall_ns] 0.15] \
        [glean::crosscheck::agree delay_fall_ns [glean::crosscheck::figure toggle_10f delay_fall_ns] \
            [glean::crosscheck::figure edges delay_rise_ns] 0.15]]
} -result 2

test crosscheck-2.1 {another 10 fF of load draws C VDD^2 more from VDD} -body {
    glean::crosscheck::simulate [list [glean::crosscheck::toggle 10f] [glean::crosscheck::toggle 20f]]
    set expected [expr {10e-15 * $glean::crosscheck::vdd ** 2 * 1e15}]
    set misses {}
    foreach name {energy_vdd_fj energy_total_fj} {
        set step [expr {[glean::crosscheck::figure toggle_20f $name] - [glean::crosscheck::figure toggle_10f $name]}]
        lappend misses {*}[glean::crosscheck::agree "step of $name" $step $expected 0.25]
    }
    set misses
} -result {}

test crosscheck-2.2 {a load twice the deck's fails the energy comparison} -body {
    glean::crosscheck::simulate [list [glean::crosscheck::toggle 10f] [glean::crosscheck::toggle 20f]]
    set step [expr {[glean::crosscheck::figure toggle_20f energy_vdd_fj] - [glean::crosscheck::figure toggle_10f energy_vdd_fj]}]
    llength [glean::crosscheck::agree "step of energy_vdd_fj" $step [expr {20e-15 * $glean::crosscheck::vdd ** 2 * 1e15}] 0.25]
} -result 1

# the hand figure counts only the gate charge drawn from A, so the deck's figure lies above it
test crosscheck-3 {energy from A lies between the gate charge on A and CTRL and twice that} -body {
    glean::crosscheck::simulate [list [glean::crosscheck::toggle 10f] \
        [list ctrl_swing [file join $glean::crosscheck::cases ctrl_swing.sp] [glean::crosscheck::netlist {}]]]
    set swing [glean::crosscheck::figure ctrl_swing ctrl_swing_v]
    set rail $glean::crosscheck::vddh
    set cn [glean::crosscheck::cox nmos]
    set cp [glean::crosscheck::cox pmos]
    set ctrl_load [expr {$cn * ([glean::crosscheck::area MC] + [glean::crosscheck::area MN1])}]
    set a_load [expr {$cn * [glean::crosscheck::area MN2] + $cp * [glean::crosscheck::area MP6]}]
    set hand [expr {($ctrl_load * $swing + $a_load * $rail) * $rail * 1e15}]
    glean::crosscheck::between energy_a_fj [glean::crosscheck::figure toggle_10f energy_a_fj] $hand [expr {2 * $hand}]
} -result {}

test crosscheck-4 {CTRL charge time matches MP1 alone charging CTRL} -body {
    set alone [glean::crosscheck::part {MP1 MC MN1} "VOUTB OUTB VSS 0"]
    glean::crosscheck::simulate [list \
        [list ctrl_charge [file join $glean::crosscheck::decks ctrl_charge.sp] [glean::crosscheck::netlist {}]] \
        [list ctrl_alone [file join $glean::crosscheck::cases ctrl_alone.sp] $alone]]
    glean::crosscheck::agree ctrl_80_ns [glean::crosscheck::figure ctrl_charge ctrl_80_ns] \
        [glean::crosscheck::figure ctrl_alone ctrl_80_ns] 0.30
} -result {}

test crosscheck-5 {X at the end of the low phase matches X at DC with CTRL held} -body {
    glean::crosscheck::simulate [list \
        [list x_floor [file join $glean::crosscheck::decks x_floor.sp] [glean::crosscheck::netlist {}]]]
    set ctrl [glean::crosscheck::figure x_floor ctrl_at_fall_v]
    glean::crosscheck::simulate [list \
        [list x_hold [file join $glean::crosscheck::cases x_hold.sp] [glean::crosscheck::netlist {} "VHOLD CTRL VSS $ctrl"]]]
    set misses {}
    if {abs([glean::crosscheck::figure x_hold ctrl_dc_v] - $ctrl) > 1e-3} { lappend misses "CTRL is not held" }
    set x_end [glean::crosscheck::figure x_floor x_end_v]
    set x_dc [glean::crosscheck::figure x_hold x_dc_v]
    if {abs($x_end - $x_dc) > 0.010} {
        lappend misses [format "x_end_v %.4g against %.4g at DC, apart by more than 10 mV" $x_end $x_dc]
    }
    set misses
} -result {}

test crosscheck-6 {stress figures match a thin inverter at VDD and the worst reported junction} -body {
    glean::crosscheck::simulate [list \
        [list gate_stress [file join $glean::crosscheck::decks gate_stress.sp] [glean::crosscheck::netlist {}]]]
    set vdd $glean::crosscheck::vdd
    set misses [glean::crosscheck::between thin_oxide_v [glean::crosscheck::figure gate_stress thin_oxide_v] $vdd [expr {1.1 * $vdd}]]

    set biases [list \
        [expr {-[glean::crosscheck::figure gate_stress outb_min_v]}] \
        [expr {-[glean::crosscheck::figure gate_stress x_min_v]}] \
        [expr {-[glean::crosscheck::figure gate_stress y_min_v]}] \
        [expr {[glean::crosscheck::figure gate_stress x_max_v] - $vdd}] \
        [expr {[glean::crosscheck::figure gate_stress y_max_v] - $vdd}] \
        [glean::crosscheck::figure gate_stress mp1_source_forward_v] \
        [glean::crosscheck::figure gate_stress mp1_drain_forward_v]]
    set worst [glean::sizing::worst $biases max]
    set forward [glean::crosscheck::figure gate_stress junction_forward_v]
    if {abs($forward - $worst) > 1e-4} {
        lappend misses [format "junction_forward_v %.4g is not the largest reported bias %.4g" $forward $worst]
    }
    lappend misses {*}[glean::crosscheck::between junction_forward_v $forward 0 0.3]
} -result {}

test crosscheck-7 {a stuck output sits on its rail and the keeper clears it} -body {
    set keeper [dict get $glean::sizing::designs lsdn keeper]
    glean::crosscheck::simulate [list \
        [list startup_library [file join $glean::crosscheck::decks startup.sp] [glean::crosscheck::netlist {}]] \
        [list startup_no_keeper [file join $glean::crosscheck::decks startup.sp] [glean::crosscheck::netlist $keeper]]]
    set vdd $glean::crosscheck::vdd
    set stuck [glean::crosscheck::errors startup_no_keeper]
    set kept [glean::crosscheck::errors startup_library]
    set misses {}
    foreach case {"vdd_first ctrl low a low" "vdd_first ctrl high a low"} {
        lappend misses {*}[glean::crosscheck::agree "no_keeper $case y_error_v" [dict get $stuck $case] $vdd 0.02]
        lappend misses {*}[glean::crosscheck::between "library $case y_error_v" [dict get $kept $case] 0 [expr {0.1 * $vdd}]]
    }
    set misses
} -result {}

cleanupTests
