package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing runner.tcl]
source [file join $here .. sizing rules.tcl]

namespace eval glean::crosscheck {
    variable root [file normalize [file join $::here ..]]
    variable cases [file join $::here cases crosscheck]
    variable build [file join $root build tests crosscheck]
    variable models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    variable figures [dict create]

    foreach candidate [glean::sizing::read_corners [file join $root signoff glean.limits.toml]] {
        if {[dict get $candidate name] eq "typ"} { variable corner $candidate }
    }
    variable vdd [dict get $corner vdd]
    variable vddh [dict get $corner vddh]
}

# files of each cell

proc glean::crosscheck::text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc glean::crosscheck::cdl {dir} {
    variable root
    set cell [dict get $glean::sizing::designs $dir cell]
    return [file join $root cells $cell $cell.cdl]
}

proc glean::crosscheck::published {dir} {
    variable root
    return [file join $root sizing published ${dir}_published.cdl]
}

proc glean::crosscheck::deck {dir gate} {
    variable root
    return [file join $root sizing $dir $gate.sp]
}

proc glean::crosscheck::case {dir name} {
    variable cases
    return [file join $cases $dir $name.sp]
}

# netlists from the cell

proc glean::crosscheck::devices {dir} {
    return [lmap device [glean::sizing::devices [text [cdl $dir]]] {string toupper [lindex $device 0]}]
}

proc glean::crosscheck::netlist {dir drop {extra {}}} {
    set path [cdl $dir]
    set text [glean::sizing::form_netlist $path $drop]
    if {$extra ne ""} {
        if {![regsub -nocase {\n\.ENDS} $text "\n$extra\n.ENDS" text]} { error "$path: no .ENDS to add '$extra' before" }
    }
    return $text
}

proc glean::crosscheck::part {dir keep extra} {
    return [netlist $dir [lmap name [devices $dir] {if {$name in $keep} continue; set name}] $extra]
}

# edits of a run's deck

proc glean::crosscheck::rewrite {folder pattern replacement what} {
    set path [file join $folder deck.sp]
    set text [text $path]
    if {[regsub -all -line -nocase $pattern $text $replacement text] != 1} { error "$path: no single $what" }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc glean::crosscheck::set_param {folder name value} {
    rewrite $folder "^(\\.param\\s.*\\m$name=)\\S+" "\\1$value" ".param $name"
}

proc glean::crosscheck::set_element {folder name value} {
    rewrite $folder "^($name\\s+\\S+\\s+\\S+\\s+)\\S+\\s*$" "\\1$value" "element $name"
}

# runs at the typ corner

proc glean::crosscheck::simulate {runs} {
    variable build
    variable corner
    variable figures
    set folders {}
    foreach run $runs {
        lassign $run name deck netlist edits
        if {[dict exists $figures $name]} continue
        set folder [file join $build $name]
        file delete -force $folder
        glean::sizing::prepare $folder $deck $netlist $corner
        foreach {kind key value} $edits { set_$kind $folder $key $value }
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

proc glean::crosscheck::log {run} {
    variable build
    return [text [file join $build $run run.log]]
}

proc glean::crosscheck::toggle {dir load} {
    switch -- $dir {
        lsdn { set edits [list param load $load] }
        lsup { set edits [list element cload $load] }
        default { error "no load to set in $dir" }
    }
    return [list ${dir}_toggle_$load [deck $dir toggle] [netlist $dir {}] $edits]
}

# both stress checks ask for both cells' runs, so that the two long runs share the pool
proc glean::crosscheck::gate_stress {} {
    return [lmap dir {lsdn lsup} {list ${dir}_gate_stress [deck $dir gate_stress] [netlist $dir {}]}]
}

# trigger and target measures

proc glean::crosscheck::probe {run name} {
    set lines [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s+targ=" [log $run]]
    if {[llength $lines] != 2} { error "$run printed no single $name" }
    set value [lindex $lines 1]
    if {![string is double -strict $value]} { error "$run: $name is not a number: $value" }
    return $value
}

# start-up errors by case

proc glean::crosscheck::errors {run} {
    set errors [dict create]
    set case {}
    foreach line [split [log $run] \n] {
        regexp {^case (.*\S)\s*$} $line -> case
        if {[regexp {^y_error_v = (\S+)} $line -> value]} {
            if {$case eq ""} { error "$run: y_error_v before any case" }
            dict set errors $case $value
        }
    }
    if {[dict size $errors] == 0} { error "$run: no start-up case" }
    return $errors
}

proc glean::crosscheck::error_of {errors case} {
    if {![dict exists $errors $case]} { error "no start-up case '$case'" }
    return [dict get $errors $case]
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

proc glean::crosscheck::near {label value reference band} {
    if {abs($value - $reference) <= $band} { return {} }
    return [list [format "%s %.4g against %.4g, apart by more than %.3g" $label $value $reference $band]]
}

# these also fail when twice or half the value would pass, so that a band is never a factor of 2 wide.
proc glean::crosscheck::compare {label value reference tolerance} {
    set misses [agree $label $value $reference $tolerance]
    foreach factor {2 0.5} {
        if {[agree $label [expr {$factor * $value}] $reference $tolerance] eq ""} {
            lappend misses "$label: $factor times [format %.4g $value] would also pass"
        }
    }
    return $misses
}

proc glean::crosscheck::bound {label value low high} {
    set misses [between $label $value $low $high]
    foreach factor {2 0.5} {
        if {[between $label [expr {$factor * $value}] $low $high] eq ""} {
            lappend misses "$label: $factor times [format %.4g $value] would also pass"
        }
    }
    return $misses
}

# gate capacitance from the kit

proc glean::crosscheck::area {dir name} {
    foreach device [glean::sizing::devices [text [cdl $dir]]] {
        lassign $device device drain gate source bulk model width length
        if {[string equal -nocase $device $name]} { return [expr {$width * $length * 1e-12}] }
    }
    error "[cdl $dir]: no device $name"
}

# take toxo and epsroxo from the hv PSP card, scaled by the corner's sg13g2_hv_<kind>_toxo
proc glean::crosscheck::cox {kind} {
    variable models
    variable corner
    set card [text [file join $models sg13g2_moshv_parm.lib]]
    set pattern "toxo\\s*=\\s*'(\[0-9.eE+-\]+)\\*sg13g2_hv_${kind}_toxo'\\s+epsroxo\\s*=\\s*(\[0-9.\]+)"
    if {![regexp $pattern $card -> thickness permittivity]} { error "no toxo for hv $kind in the model card" }

    set text [text [file join $models cornerMOShv.lib]]
    set section "mos_[dict get $corner process]"
    if {![regexp -nocase -line -indices "^\\.lib\\s+$section\\s*$" $text span]} { error "no section $section" }
    set begin [lindex $span 1]
    set body [string range $text $begin [string first .ENDL [string toupper $text] $begin]]
    if {![regexp "sg13g2_hv_${kind}_toxo\\s*=\\s*(\[0-9.\]+)" $body -> scale]} { error "no toxo scale for hv $kind in $section" }

    return [expr {$permittivity * 8.854e-12 / ($thickness * $scale)}]
}

# pairs that gate_stress measures

proc glean::crosscheck::node {name} {
    switch -regexp -matchvar match -- $name {
        {^rail$} { return {{} VDD} }
        {^high_rail$} { return {{} VDDH} }
        {^(low|high)_([a-z][a-z0-9]*)$} { return [list [lindex $match 1] [string toupper [lindex $match 2]]] }
    }
    error "unread node '$name'"
}

proc glean::crosscheck::pair {token} {
    if {![regexp {^abs\(([a-z_0-9]+)(?:-([a-z_0-9]+))?\)$} $token -> first second]} {
        error "unread pair '$token'"
    }
    lassign [node $first] instance net
    if {$second eq ""} {
        set other {{} VSS}
    } else {
        set other [node $second]
    }
    lassign $other where across
    if {$instance ne "" && $where ne "" && $instance ne $where} { error "pair '$token' spans two instances" }
    if {$instance eq ""} { set instance $where }
    if {$net eq $across} { error "pair '$token' has one net" }
    return [list $instance [lsort [list $net $across]]]
}

# follow the deck's branches on `grep -ci '^ *xNAME ' dut.cir` to find the pairs lists that this
# netlist gets
proc glean::crosscheck::pair_lists {deck netlist} {
    set found [dict create]
    foreach {line variable device} [regexp -all -inline -line {^\s*set\s+(\w+)\s*=\s*`grep -ci '\^ \*x(\w+) ' dut\.cir`\s*$} $deck] {
        dict set found $variable [regexp -all -nocase -line "^ *x$device " $netlist]
    }

    set stack {}
    set lists {}
    foreach line [split $deck \n] {
        set line [string trim $line]
        if {[regexp {^if\s+(.*)$} $line -> condition]} {
            set taken {}
            if {[regexp {^\$(\w+)\s*>\s*0$} $condition -> variable] && [dict exists $found $variable]} {
                set taken [expr {[dict get $found $variable] > 0}]
            }
            lappend stack $taken
        } elseif {$line eq "else"} {
            if {[llength $stack] == 0} { error "else outside an if" }
            set taken [lindex $stack end]
            if {$taken ne ""} { set taken [expr {!$taken}] }
            lset stack end $taken
        } elseif {$line eq "end"} {
            if {[llength $stack] == 0} { error "end outside a block" }
            set stack [lrange $stack 0 end-1]
        } elseif {[regexp {^set\s+pairs\s*=} $line]} {
            if {![regexp {^set\s+pairs\s*=\s*\(\s(.*)\s\)$} $line -> body]} { error "unread pairs line '$line'" }
            if {0 ni $stack} { lappend lists [string trim $body] }
        } elseif {[regexp {^(foreach|while|dowhile|repeat)\M} $line]} {
            lappend stack {}
        }
    }
    if {[llength $stack] > 0} { error "block left open" }
    if {[llength $lists] == 0} { error "no pairs list for this netlist" }
    return $lists
}

proc glean::crosscheck::measured {deck netlist} {
    set pairs [dict create low {} high {}]
    foreach list [pair_lists $deck $netlist] {
        foreach token $list {
            lassign [pair $token] instance nets
            set instances [expr {$instance eq "" ? {low high} : [list $instance]}]
            foreach instance $instances { dict lappend pairs $instance $nets }
        }
    }
    return $pairs
}

proc glean::crosscheck::unmeasured {deck netlist cdl} {
    set pairs [measured $deck $netlist]
    set misses {}
    foreach device [glean::sizing::devices $cdl] {
        lassign $device name drain gate source bulk model
        if {![string match -nocase sg13_lv_* $model]} continue
        set nets [lsort -unique [string toupper [list $drain $gate $source $bulk]]]
        foreach first $nets {
            foreach second $nets {
                if {[string compare $first $second] >= 0} continue
                foreach instance {low high} {
                    if {[list $first $second] ni [dict get $pairs $instance]} {
                        lappend misses "$name $first to $second in the $instance instance"
                    }
                }
            }
        }
    }
    return $misses
}

# comparison helpers

test crosscheck-0.1 {values just inside and just past the relative band} -body {
    list [glean::crosscheck::agree x 1.149 1 0.15] [llength [glean::crosscheck::agree x 1.151 1 0.15]] \
        [glean::crosscheck::agree x 0.851 1 0.15] [llength [glean::crosscheck::agree x 0.849 1 0.15]]
} -result {{} 1 {} 1}

test crosscheck-0.2 {values just past either end of a range fail} -body {
    list [glean::crosscheck::between x 1 1 1.65] [glean::crosscheck::between x 1.65 1 1.65] \
        [llength [glean::crosscheck::between x 0.999 1 1.65]] [llength [glean::crosscheck::between x 1.651 1 1.65]]
} -result {{} {} 1 1}

test crosscheck-0.3 {a band wide enough to pass twice or half the value fails} -body {
    list [glean::crosscheck::compare x 1 1 0.3] [llength [glean::crosscheck::compare x 1 1 0.5]] \
        [llength [glean::crosscheck::compare x 1 1 1.0]] [glean::crosscheck::bound x 1.2 1.2 1.65] \
        [llength [glean::crosscheck::bound x 1 0.4 1.65]] [llength [glean::crosscheck::bound x 0.6 0.5 1.65]]
} -result {{} 1 2 {} 1 1}

test crosscheck-0.4 {an absolute band just past its edge fails} -body {
    list [glean::crosscheck::near x 1.2009 1.2 0.001] [llength [glean::crosscheck::near x 1.2011 1.2 0.001]] \
        [llength [glean::crosscheck::near x 1.1989 1.2 0.001]]
} -result {{} 1 1}

# down-shifter

test crosscheck-1.1 {down-shifter delay of both edges matches one falling and one rising edge} -body {
    glean::crosscheck::simulate [list [glean::crosscheck::toggle lsdn 10f] \
        [list lsdn_edges [glean::crosscheck::case lsdn edges] [glean::crosscheck::netlist lsdn {}]]]
    set misses {}
    foreach edge {rise fall} {
        set reported($edge) [glean::crosscheck::figure lsdn_toggle_10f delay_${edge}_ns]
        set single($edge) [glean::crosscheck::figure lsdn_edges delay_${edge}_ns]
        lappend misses {*}[glean::crosscheck::compare delay_${edge}_ns $reported($edge) $single($edge) 0.15]
    }
    if {[glean::crosscheck::agree delay_rise_ns $reported(rise) $reported(fall) 0.15] eq ""} {
        lappend misses "rise and fall are within 15 % of each other, so a swap would pass"
    }
    set misses
} -result {}

test crosscheck-1.2 {down-shifter: a rise taken as a fall fails the delay comparison} -body {
    glean::crosscheck::simulate [list [glean::crosscheck::toggle lsdn 10f] \
        [list lsdn_edges [glean::crosscheck::case lsdn edges] [glean::crosscheck::netlist lsdn {}]]]
    llength [concat \
        [glean::crosscheck::agree delay_rise_ns [glean::crosscheck::figure lsdn_toggle_10f delay_rise_ns] \
            [glean::crosscheck::figure lsdn_edges delay_fall_ns] 0.15] \
        [glean::crosscheck::agree delay_fall_ns [glean::crosscheck::figure lsdn_toggle_10f delay_fall_ns] \
            [glean::crosscheck::figure lsdn_edges delay_rise_ns] 0.15]]
} -result 2

test crosscheck-2.1 {down-shifter: another 10 fF of load draws C VDD^2 more from VDD} -body {
    glean::crosscheck::simulate [list [glean::crosscheck::toggle lsdn 10f] [glean::crosscheck::toggle lsdn 20f]]
    set expected [expr {10e-15 * $glean::crosscheck::vdd ** 2 * 1e15}]
    set misses {}
    foreach name {energy_vdd_fj energy_total_fj} {
        set step [expr {[glean::crosscheck::figure lsdn_toggle_20f $name] - [glean::crosscheck::figure lsdn_toggle_10f $name]}]
        lappend misses {*}[glean::crosscheck::compare "step of $name" $step $expected 0.25]
    }
    set misses
} -result {}

test crosscheck-2.2 {down-shifter: a load twice the deck's fails the energy comparison} -body {
    glean::crosscheck::simulate [list [glean::crosscheck::toggle lsdn 10f] [glean::crosscheck::toggle lsdn 20f]]
    set step [expr {[glean::crosscheck::figure lsdn_toggle_20f energy_vdd_fj] - [glean::crosscheck::figure lsdn_toggle_10f energy_vdd_fj]}]
    llength [glean::crosscheck::agree "step of energy_vdd_fj" $step [expr {20e-15 * $glean::crosscheck::vdd ** 2 * 1e15}] 0.25]
} -result 1

# the driver of A charges the oxide of MN2 and MP6 over A's swing, MC's over CTRL's swing, and
# the channels of MN1 and MN5 over N1's swing. Overlap, junctions and the current that MN3 takes
# while X is pulled both ways are left out.
proc glean::crosscheck::energy_a_hand {} {
    variable vddh
    set cn [cox nmos]
    set cp [cox pmos]
    set a_load [expr {$cn * [area lsdn MN2] + $cp * [area lsdn MP6]}]
    set ctrl_load [expr {$cn * [area lsdn MC]}]
    set n1_load [expr {$cn * ([area lsdn MN1] + [area lsdn MN5])}]
    set swing [figure lsdn_ctrl_swing ctrl_swing_v]
    set n1_swing [figure lsdn_ctrl_swing n1_swing_v]
    return [expr {($a_load * $vddh + $ctrl_load * $swing + $n1_load * $n1_swing) * $vddh * 1e15}]
}

test crosscheck-3.1 {down-shifter energy from A matches the charge on the gates and nodes that A drives} -body {
    glean::crosscheck::simulate [list [glean::crosscheck::toggle lsdn 10f] \
        [list lsdn_ctrl_swing [glean::crosscheck::case lsdn ctrl_swing] [glean::crosscheck::netlist lsdn {}]]]
    glean::crosscheck::compare energy_a_fj [glean::crosscheck::figure lsdn_toggle_10f energy_a_fj] \
        [glean::crosscheck::energy_a_hand] 0.20
} -result {}

test crosscheck-3.2 {down-shifter: energy from A over two periods fails the comparison} -body {
    glean::crosscheck::simulate [list [glean::crosscheck::toggle lsdn 10f] \
        [list lsdn_ctrl_swing [glean::crosscheck::case lsdn ctrl_swing] [glean::crosscheck::netlist lsdn {}]]]
    llength [glean::crosscheck::agree energy_a_fj [expr {2 * [glean::crosscheck::figure lsdn_toggle_10f energy_a_fj]}] \
        [glean::crosscheck::energy_a_hand] 0.20]
} -result 1

test crosscheck-4 {down-shifter CTRL charge time matches MP1 alone charging CTRL} -body {
    set alone [glean::crosscheck::part lsdn {MP1 MC MN1} "VOUTB OUTB VSS 0"]
    glean::crosscheck::simulate [list \
        [list lsdn_ctrl_charge [glean::crosscheck::deck lsdn ctrl_charge] [glean::crosscheck::netlist lsdn {}]] \
        [list lsdn_ctrl_alone [glean::crosscheck::case lsdn ctrl_alone] $alone]]
    glean::crosscheck::compare ctrl_80_ns [glean::crosscheck::figure lsdn_ctrl_charge ctrl_80_ns] \
        [glean::crosscheck::figure lsdn_ctrl_alone ctrl_80_ns] 0.30
} -result {}

# X's floor in the cell is near 0.1 uV, below ngspice's vntol of 1 uV, and moves by a factor of 3
# with the solver's tolerances. Both runs therefore feed X 1 uA from VDD, which lifts it to millivolts.
test crosscheck-5 {down-shifter X at the end of the low phase matches X at DC with CTRL held} -body {
    set feed "IFEED VDD X 1u"
    glean::crosscheck::simulate [list \
        [list lsdn_x_floor_fed [glean::crosscheck::deck lsdn x_floor] [glean::crosscheck::netlist lsdn {} $feed]]]
    set ctrl [glean::crosscheck::figure lsdn_x_floor_fed ctrl_at_fall_v]
    glean::crosscheck::simulate [list \
        [list lsdn_x_hold [glean::crosscheck::case lsdn x_hold] [glean::crosscheck::netlist lsdn {} "$feed\nVHOLD CTRL VSS $ctrl"]]]
    set misses [glean::crosscheck::near ctrl_dc_v [glean::crosscheck::figure lsdn_x_hold ctrl_dc_v] $ctrl 1e-3]
    set x_end [glean::crosscheck::figure lsdn_x_floor_fed x_end_v]
    lappend misses {*}[glean::crosscheck::between x_end_v $x_end 1e-3 0.1]
    lappend misses {*}[glean::crosscheck::compare x_end_v $x_end [glean::crosscheck::figure lsdn_x_hold x_dc_v] 0.25]
} -result {}

test crosscheck-6 {down-shifter stress figures match a thin inverter at VDD and the worst reported junction} -body {
    glean::crosscheck::simulate [glean::crosscheck::gate_stress]
    set vdd $glean::crosscheck::vdd
    set run lsdn_gate_stress
    set misses [glean::crosscheck::near thin_oxide_held_v [glean::crosscheck::figure $run thin_oxide_held_v] $vdd 1e-3]
    lappend misses {*}[glean::crosscheck::bound thin_oxide_peak_v [glean::crosscheck::figure $run thin_oxide_peak_v] $vdd 1.65]

    set biases [list \
        [expr {-[glean::crosscheck::figure $run outb_min_v]}] \
        [expr {-[glean::crosscheck::figure $run x_min_v]}] \
        [expr {-[glean::crosscheck::figure $run y_min_v]}] \
        [expr {[glean::crosscheck::figure $run x_max_v] - $vdd}] \
        [expr {[glean::crosscheck::figure $run y_max_v] - $vdd}] \
        [glean::crosscheck::figure $run mp1_source_forward_v] \
        [glean::crosscheck::figure $run mp1_drain_forward_v]]
    set forward [glean::crosscheck::figure $run junction_forward_v]
    lappend misses {*}[glean::crosscheck::near "junction_forward_v against the largest reported bias" \
        $forward [glean::sizing::worst $biases max] 1e-4]
    lappend misses {*}[glean::crosscheck::between junction_forward_v $forward 0 0.3]
} -result {}

test crosscheck-7 {down-shifter: a stuck output sits on its rail and the keeper clears it} -body {
    set keeper [dict get $glean::sizing::designs lsdn keeper]
    glean::crosscheck::simulate [list \
        [list lsdn_startup_library [glean::crosscheck::deck lsdn startup] [glean::crosscheck::netlist lsdn {}]] \
        [list lsdn_startup_no_keeper [glean::crosscheck::deck lsdn startup] [glean::crosscheck::netlist lsdn $keeper]]]
    set vdd $glean::crosscheck::vdd
    set stuck [glean::crosscheck::errors lsdn_startup_no_keeper]
    set kept [glean::crosscheck::errors lsdn_startup_library]
    set misses {}
    foreach case {"vdd_first ctrl low a low" "vdd_first ctrl high a low"} {
        lappend misses {*}[glean::crosscheck::compare "no_keeper $case y_error_v" [glean::crosscheck::error_of $stuck $case] $vdd 0.02]
        lappend misses {*}[glean::crosscheck::between "library $case y_error_v" [glean::crosscheck::error_of $kept $case] 0 [expr {0.1 * $vdd}]]
    }
    set misses
} -result {}

# up-shifter

proc glean::crosscheck::edges {dir} {
    return [list ${dir}_edges [case $dir edges] [netlist $dir {}]]
}

test crosscheck-11.1 {up-shifter delay of both edges matches one falling and one rising edge} -body {
    glean::crosscheck::simulate [list [glean::crosscheck::toggle lsup 10f] [glean::crosscheck::edges lsup]]
    set misses {}
    foreach edge {rise fall} {
        set reported($edge) [glean::crosscheck::figure lsup_toggle_10f delay_${edge}_ns]
        set single($edge) [glean::crosscheck::figure lsup_edges delay_${edge}_ns]
        lappend misses {*}[glean::crosscheck::compare delay_${edge}_ns $reported($edge) $single($edge) 0.15]
    }
    if {[glean::crosscheck::agree delay_rise_ns $reported(rise) $reported(fall) 0.15] eq ""} {
        lappend misses "rise and fall are within 15 % of each other, so a swap would pass"
    }
    set misses
} -result {}

test crosscheck-11.2 {up-shifter: a rise taken as a fall fails the delay comparison} -body {
    glean::crosscheck::simulate [list [glean::crosscheck::toggle lsup 10f] [glean::crosscheck::edges lsup]]
    llength [concat \
        [glean::crosscheck::agree delay_rise_ns [glean::crosscheck::figure lsup_toggle_10f delay_rise_ns] \
            [glean::crosscheck::figure lsup_edges delay_fall_ns] 0.15] \
        [glean::crosscheck::agree delay_fall_ns [glean::crosscheck::figure lsup_toggle_10f delay_fall_ns] \
            [glean::crosscheck::figure lsup_edges delay_rise_ns] 0.15]]
} -result 2

test crosscheck-12.1 {up-shifter: another 10 fF of load draws C VDDH^2 more from VDDH} -body {
    glean::crosscheck::simulate [list [glean::crosscheck::toggle lsup 10f] [glean::crosscheck::toggle lsup 20f]]
    set expected [expr {10e-15 * $glean::crosscheck::vddh ** 2 * 1e15}]
    set misses {}
    foreach name {energy_vddh_fj energy_total_fj} {
        set step [expr {[glean::crosscheck::figure lsup_toggle_20f $name] - [glean::crosscheck::figure lsup_toggle_10f $name]}]
        lappend misses {*}[glean::crosscheck::compare "step of $name" $step $expected 0.25]
    }
    set misses
} -result {}

test crosscheck-12.2 {up-shifter: the load step taken from VDD fails the energy comparison} -body {
    glean::crosscheck::simulate [list [glean::crosscheck::toggle lsup 10f] [glean::crosscheck::toggle lsup 20f]]
    set step [expr {[glean::crosscheck::figure lsup_toggle_20f energy_vddh_fj] - [glean::crosscheck::figure lsup_toggle_10f energy_vddh_fj]}]
    llength [concat \
        [glean::crosscheck::agree "step of energy_vddh_fj" $step [expr {10e-15 * $glean::crosscheck::vdd ** 2 * 1e15}] 0.25] \
        [glean::crosscheck::agree "step of energy_vddh_fj" $step [expr {20e-15 * $glean::crosscheck::vddh ** 2 * 1e15}] 0.25]]
} -result 2

# MP1 turns on only as OUTB falls, so OUTB keeps the devices that move it. X is held low, which
# leaves MP3 on for the whole edge.
test crosscheck-14 {up-shifter CTRL charge time matches MP1 charging CTRL while MN2 pulls OUTB down} -body {
    set part [glean::crosscheck::part lsup {MP1 MC MN1 MN2 MP3 MCO} "VX X VSS 0"]
    glean::crosscheck::simulate [list \
        [list lsup_ctrl_charge [glean::crosscheck::deck lsup ctrl_charge] [glean::crosscheck::netlist lsup {}]] \
        [list lsup_ctrl_outb [glean::crosscheck::case lsup ctrl_outb] $part]]
    glean::crosscheck::compare ctrl_80_ns [glean::crosscheck::figure lsup_ctrl_charge ctrl_80_ns] \
        [glean::crosscheck::figure lsup_ctrl_outb ctrl_80_ns] 0.25
} -result {}

# at the end of the low phase MP2 still feeds X while OUTB rises slowly on MCO, and a DC run with
# OUTB and CTRL held there gives half the X of the transient. The reference is therefore a second run
# of the same phase, written apart from the deck. X sits a thousand times above vntol.
test crosscheck-15 {up-shifter X at the end of the low phase matches a second run of that phase} -body {
    glean::crosscheck::simulate [list \
        [list lsup_x_floor [glean::crosscheck::deck lsup x_floor] [glean::crosscheck::netlist lsup {}]] \
        [list lsup_x_fall [glean::crosscheck::case lsup x_fall] [glean::crosscheck::netlist lsup {}]]]
    set x_end [glean::crosscheck::figure lsup_x_floor x_end_v]
    set misses [glean::crosscheck::between x_end_v $x_end 1e-3 [expr {0.1 * $glean::crosscheck::vddh}]]
    lappend misses {*}[glean::crosscheck::compare x_end_v $x_end [glean::crosscheck::figure lsup_x_fall x_end_v] 0.10]
} -result {}

test crosscheck-16 {up-shifter stress figures match a thin inverter at VDD and the worst reported junction} -body {
    glean::crosscheck::simulate [glean::crosscheck::gate_stress]
    set vdd $glean::crosscheck::vdd
    set run lsup_gate_stress
    set misses [glean::crosscheck::near thin_oxide_held_v [glean::crosscheck::figure $run thin_oxide_held_v] $vdd 1e-3]
    lappend misses {*}[glean::crosscheck::bound thin_oxide_peak_v [glean::crosscheck::figure $run thin_oxide_peak_v] $vdd 1.65]

    set biases [list \
        [expr {-[glean::crosscheck::figure $run outb_min_v]}] \
        [expr {-[glean::crosscheck::figure $run x_min_v]}] \
        [expr {-[glean::crosscheck::figure $run n1_min_v]}] \
        [glean::crosscheck::figure $run ctrl_over_v] \
        [glean::crosscheck::figure $run ab_overshoot_v]]
    set forward [glean::crosscheck::figure $run junction_forward_v]
    lappend misses {*}[glean::crosscheck::near "junction_forward_v against the largest reported bias" \
        $forward [glean::sizing::worst $biases max] 1e-4]
    lappend misses {*}[glean::crosscheck::between junction_forward_v $forward 0 0.3]
} -result {}

# only the no_keeper form is run, because its twelve cases hold both a stuck output and outputs
# on the right rail, and each run of this deck takes about five minutes.
test crosscheck-17 {up-shifter: without the static pull-down, Y stays on VDDH with A held low} -body {
    set keeper [dict get $glean::sizing::designs lsup keeper]
    glean::crosscheck::simulate [list \
        [list lsup_startup_no_keeper [glean::crosscheck::deck lsup startup] [glean::crosscheck::netlist lsup $keeper]]]
    set vddh $glean::crosscheck::vddh
    set errors [glean::crosscheck::errors lsup_startup_no_keeper]
    set stuck {"vddh first a low ctrl zero" "vddh first a low ctrl vs" "vdd first a low ctrl zero"}
    set misses {}
    if {[dict size $errors] != 12} { lappend misses "[dict size $errors] cases, not 12" }
    dict for {case error} $errors {
        if {$case in $stuck} {
            lappend misses {*}[glean::crosscheck::compare "$case y_error_v" $error $vddh 0.02]
        } else {
            lappend misses {*}[glean::crosscheck::between "$case y_error_v" $error 0 [expr {0.01 * $vddh}]]
        }
    }
    set misses
} -result {}

test crosscheck-18 {up-shifter input limits match the edges and width that A has, and Y reaches its rails} -body {
    set probes {}
    foreach case {limit edge width} {
        append probes ".meas tran probe_${case}_rise trig v(a_$case) val='0.2*vdd' rise=1 targ v(a_$case) val='0.8*vdd' rise=1\n"
        append probes ".meas tran probe_${case}_fall trig v(a_$case) val='0.8*vdd' fall=1 targ v(a_$case) val='0.2*vdd' fall=1\n"
        append probes ".meas tran probe_${case}_width trig v(a_$case) val='0.5*vdd' rise=1 targ v(a_$case) val='0.5*vdd' fall=1\n"
    }
    glean::crosscheck::simulate [list \
        [list lsup_input_limits [glean::crosscheck::deck lsup input_limits] "[glean::crosscheck::netlist lsup {}]$probes"]]
    set run lsup_input_limits
    set transition [glean::crosscheck::figure $run max_transition_ns]
    set width [glean::crosscheck::figure $run min_pulse_width_ns]
    set misses {}
    foreach {case stretch narrow} {limit 1 1 edge 1.1 1 width 1 0.9} {
        foreach edge {rise fall} {
            lappend misses {*}[glean::crosscheck::compare "$case $edge in ns" \
                [expr {1e9 * [glean::crosscheck::probe $run probe_${case}_$edge]}] [expr {$stretch * $transition}] 0.02]
        }
        lappend misses {*}[glean::crosscheck::compare "$case width in ns" \
            [expr {1e9 * [glean::crosscheck::probe $run probe_${case}_width]}] [expr {$narrow * $width}] 0.02]
    }

    set vddh $glean::crosscheck::vddh
    foreach prefix {y past_edge_y past_width_y} {
        lappend misses {*}[glean::crosscheck::compare ${prefix}_high_v [glean::crosscheck::figure $run ${prefix}_high_v] $vddh 0.05]
        lappend misses {*}[glean::crosscheck::near ${prefix}_low_v [glean::crosscheck::figure $run ${prefix}_low_v] 0 0.01]
    }
    set misses
} -result {}

# thin devices under stress

test crosscheck-20 {every pair of nets of every thin device is among the pairs that gate_stress measures} -body {
    set misses {}
    foreach dir {lsdn lsup} {
        set deck [glean::crosscheck::text [glean::crosscheck::deck $dir gate_stress]]
        foreach path [list [glean::crosscheck::cdl $dir] [glean::crosscheck::published $dir]] {
            set netlist [glean::sizing::form_netlist $path {}]
            foreach miss [glean::crosscheck::unmeasured $deck $netlist [glean::crosscheck::text $path]] {
                lappend misses "[file tail $path]: $miss"
            }
        }
    }
    set misses
} -result {}

set stress_deck {
set library = `grep -ci '^ *xmp7 ' dut.cir`
foreach run 1 2
  if $library > 0
    set pairs = ( abs(low_a-low_ab) abs(low_ab) abs(low_ab-rail) abs(low_a-rail) abs(low_a) abs(high_a-high_ab) abs(high_ab) abs(high_ab-rail) abs(high_a-rail) abs(high_a) )
  else
    set pairs = ( abs(low_ctrl) abs(high_ctrl) )
  end
  foreach across $pairs
    if $run = 2
      let rest = 0
    end
  end
end
}
set stress_netlist "XMP7 AB A VDD VDD sg13_lv_pmos w=300n l=130n\n"
set inverter "MP7 AB A VDD VDD sg13_lv_pmos w=300n l=130n\nMN7 AB A VSS VSS sg13_lv_nmos w=300n l=400n\n"

test crosscheck-20.1 {a thin inverter whose pairs are all measured passes} -body {
    glean::crosscheck::unmeasured $stress_deck $stress_netlist $inverter
} -result {}

test crosscheck-20.2 {a pair measured in one instance only is missed in the other} -body {
    glean::crosscheck::unmeasured [string map {{abs(high_ab-rail) } {}} $stress_deck] $stress_netlist $inverter
} -result {{MP7 AB to VDD in the high instance}}

test crosscheck-20.3 {the branch is picked by the device that the deck looks for} -body {
    glean::crosscheck::unmeasured $stress_deck "XMN7 AB A VSS VSS sg13_lv_nmos w=300n l=400n\n" \
        "MN7 CTRL A VSS VSS sg13_lv_nmos w=300n l=400n\n"
} -result {{MN7 A to CTRL in the low instance} {MN7 A to CTRL in the high instance} {MN7 A to VSS in the low instance} {MN7 A to VSS in the high instance}}

test crosscheck-20.4 {thick devices are not asked for} -body {
    glean::crosscheck::unmeasured $stress_deck $stress_netlist "MN2 OUTB A VSS VSS sg13_hv_nmos w=4u l=450n\n"
} -result {}

test crosscheck-20.5 {a garbled pair fails} -body {
    glean::crosscheck::unmeasured [string map {abs(low_ab) abs(low_ab*2)} $stress_deck] $stress_netlist $inverter
} -returnCodes error -result {unread pair 'abs(low_ab*2)'}

test crosscheck-20.6 {a pair across both instances fails} -body {
    glean::crosscheck::unmeasured [string map {abs(low_ab) abs(low_ab-high_ab)} $stress_deck] $stress_netlist $inverter
} -returnCodes error -result {pair 'abs(low_ab-high_ab)' spans two instances}

test crosscheck-20.7 {a deck without a pairs list for the netlist fails} -body {
    glean::crosscheck::unmeasured [regsub -all -line {^\s*set pairs.*$} $stress_deck {}] $stress_netlist $inverter
} -returnCodes error -result {no pairs list for this netlist}

test crosscheck-20.8 {a pairs line without its brackets fails} -body {
    glean::crosscheck::unmeasured [string map {"abs(low_ctrl) abs(high_ctrl) )" "abs(low_ctrl) abs(high_ctrl)"} $stress_deck] \
        "XMN7 AB A VSS VSS sg13_lv_nmos w=300n l=400n\n" $inverter
} -returnCodes error -match glob -result {unread pairs line *}

test crosscheck-20.9 {a garbled device size fails} -body {
    glean::crosscheck::unmeasured $stress_deck $stress_netlist "MP7 AB A VDD VDD sg13_lv_pmos w=8oon l=130n\n"
} -returnCodes error -result {size '8oon' is not a length}

cleanupTests
