package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing highest_rate.tcl]
set ::env(PDK) ihp-sg13g2

set cases [file join $root tests cases benchcheck]
set scratch [file join $root build tests benchcheck-[pid]]
file delete -force $scratch
file mkdir $scratch
set corners [glean::sizing::read_corners [file join $root signoff glean.limits.toml]]

# stated stimulus and limits
set period_ns 5
set ramp_ns [expr {0.1 / 0.6}]
set load_f 10e-15
set judged_ns 15
set valid_limit_ns 10
set peak_limit_v 1.65
set held_allowance_v 0.010
set junction_limit_v 0.3

# elements of the ideal cells
set follower_delay_ns 0.3
set follower_a_f 100e-15
set follower_vdd_ohm 1e6
set follower_vddh_ohm 500e3
set square_ohm 50e3
set square_delay_ns 0.1
set stress_gain 1.25
set stress_forward_v 0.4
set late_share 0.1

proc corner {name} {
    global corners
    foreach corner $corners {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "no corner $name"
}

# one corner's run
proc run_at {name netlist folder} {
    set corner [corner $name]
    file mkdir $folder
    set header [file join $folder header.spice]
    glean::bench::spill $header [glean::rate::header $corner]
    dict create dir $folder header $header netlist $netlist corner $name process [dict get $corner process] \
        vdd [dict get $corner vdd] vddh [dict get $corner vddh] temp [dict get $corner temp]
}

proc includes {run} {
    list [dict get $run header] [dict get $run netlist]
}

# ideal cell at typ
proc ideal {name} {
    global cases scratch
    set path [file join $cases $name.spice]
    set cell [dict create name $name pins {A {input VDD} Y {output VDDH}} stored 0 held_high {} held_low {}]
    set run [run_at typ $path [file join $scratch $name]]
    list $cell $run [glean::bench::netlist [glean::bench::slurp $path] $name]
}

# comparisons

proc near {label value reference band} {
    if {abs($value - $reference) <= $band} { return {} }
    list [format "%s is %.6g against %.6g, apart by more than %.3g" $label $value $reference $band]
}

proc agree {label value reference share} {
    near $label $value $reference [expr {abs($reference) * $share}]
}

proc hand_misses {figures hand band} {
    set misses {}
    dict for {name value} $hand {
        if {![dict exists $figures $name]} {
            lappend misses "no figure $name"
            continue
        }
        lappend misses {*}[near $name [dict get $figures $name] $value $band]
    }
    return $misses
}

# The steady trough of the square cell, a half period H after its switch, is x/(1+x) of the rail
# with x = exp(-H/tau). The swing bench reads it the line's delay before the trough.
proc square_fraction {rate_mhz} {
    global square_ohm load_f square_delay_ns
    set tau_ns [expr {$square_ohm * $load_f * 1e9}]
    set x [expr {exp(-500.0 / $rate_mhz / $tau_ns)}]
    expr {$x / (1 + $x) * exp($square_delay_ns / $tau_ns)}
}

proc square_rate {} {
    global square_ohm load_f square_delay_ns
    set tau_ns [expr {$square_ohm * $load_f * 1e9}]
    set share [expr {0.1 * exp(-$square_delay_ns / $tau_ns)}]
    set half_ns [expr {$tau_ns * log((1 - $share) / $share)}]
    expr {500.0 / $half_ns}
}

# glean::rate::search reads its netlist from build/extracted, so its bisection is repeated here
proc bracket {cell netlist run} {
    set devices [dict get $netlist devices]
    set folder [dict get $run dir]
    set low $glean::rate::lowest_mhz
    set high $glean::rate::highest_mhz
    if {![glean::rate::passes $cell $netlist $devices $run $folder $low]} { return [list {} $low] }
    if {[glean::rate::passes $cell $netlist $devices $run $folder $high]} { return [list $high {}] }
    for {set step 0} {$step < $glean::rate::steps} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[glean::rate::passes $cell $netlist $devices $run $folder $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    list $low $high
}

# bench figures with finer steps
proc measured_with_steps {bench divisor} {
    global root scratch
    set path [file join $root build extracted glean_lsup_ss_x1.spice]
    if {![file isfile $path]} { error "no extracted netlist $path; make extract writes it" }
    set run [run_at typ $path [file join $scratch steps $bench-$divisor]]
    foreach {key name} {dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST corner SIGNOFF_CORNER
            process SIGNOFF_PROCESS vdd SIGNOFF_VDD vddh SIGNOFF_VDDH temp SIGNOFF_TEMP} {
        set ::env($name) [dict get $run $key]
    }
    set caps $glean::bench::steps_ps
    set glean::bench::steps_ps [dict map {name step} $caps {expr {$step / double($divisor)}}]
    try {
        lindex [glean::bench::measure $bench glean_lsup_ss_x1] 0
    } finally {
        set glean::bench::steps_ps $caps
    }
}

# voltages agree within 1 % of the fine run or 1 mV, whichever is larger, and the other kinds
# within an absolute band that holds near zero
proc step_band {name figures} {
    set share [expr {0.01 * abs([dict get $figures $name])}]
    switch -glob -- $name {
        switched_* { return 0 }
        *_fraction { return 0.001 }
        y_valid_ns* { return 0.05 }
        *_ns { return 0.001 }
        kit_*_fj { return [expr {0.005 * [dict get $figures kit_energy_fj]}] }
        *_fj { return [expr {0.005 * [dict get $figures energy_fj]}] }
        *_v { return [expr {max(0.001, $share)}] }
    }
    error "no band for figure $name"
}

proc step_misses {bench} {
    set coarse [measured_with_steps $bench 1]
    set fine [measured_with_steps $bench 4]
    if {[lsort [dict keys $coarse]] ne [lsort [dict keys $fine]]} {
        return [list "the two runs report different figures"]
    }
    set misses {}
    dict for {name value} $fine {
        lappend misses {*}[near "$name with the caps" [dict get $coarse $name] $value [step_band $name $fine]]
    }
    return $misses
}

# The kit's own diode models stop ngspice at some corners, so the comparison takes the first
# corner of the list where they run.
proc esd_check {} {
    global root scratch
    set cell [glean::library::find glean_lsdn_ss_x1]
    set path [file join $root build extracted sg13g2_LevelDown.spice]
    set netlist [glean::bench::netlist [glean::bench::slurp $path] sg13g2_LevelDown]
    set refused {}
    foreach name {fast ss_cold sf_cold_hi fs_cold_lo fs_cold_hi} {
        set run [run_at $name $path [file join $scratch esd $name]]
        set text [glean::bench::toggle_deck $cell $run [includes $run] sg13g2_LevelDown $netlist kit_]
        if {[regsub -all -line {^altermod .*\n} $text {} own] != 2} { error "the toggle deck does not alter two diode models" }
        if {[catch {glean::bench::run_deck [dict get $run dir] own_models $own} measured]} {
            lappend refused "$name: $measured"
            continue
        }
        set a_rail [glean::bench::rail $run VDDH]
        set kit_models [glean::bench::toggle_cell_figures $measured $a_rail kit_]
        set bench [glean::bench::toggle_cell_figures [glean::bench::run_deck [dict get $run dir] bench $text] $a_rail kit_]
        set misses {}
        dict for {figure value} $kit_models {
            lappend misses {*}[agree "$figure with altermod" [dict get $bench $figure] $value 0.01]
        }
        return [list $name $misses]
    }
    return [list none $refused]
}

# toggle

test benchcheck-1 {toggle delays, slews and energies of a follower behind a 0.3 ns line match the hand values} -body {
    lassign [ideal ideal_follower] cell run netlist
    set text [glean::bench::toggle_deck $cell $run [includes $run] ideal_follower $netlist {}]
    set vdd [dict get $run vdd]
    set vddh [dict get $run vddh]
    set figures [glean::bench::toggle_cell_figures [glean::bench::run_deck [dict get $run dir] toggle $text] $vdd {}]

    # Y is half way at 0.7 of A's swing and spans 0.58 to 0.82 between 20 % and 80 %
    set rise [expr {$follower_delay_ns + 0.2 * $ramp_ns}]
    set fall [expr {$follower_delay_ns - 0.2 * $ramp_ns}]
    set slew [expr {0.24 * $ramp_ns}]
    set misses [hand_misses $figures [dict create delay_rise_ns $rise settled_rise_ns $rise \
        delay_fall_ns $fall settled_fall_ns $fall slew_rise_ns $slew slew_fall_ns $slew] 0.002]

    set energies [dict create \
        energy_vdd_fj [expr {$vdd ** 2 / $follower_vdd_ohm * $period_ns * 1e6}] \
        energy_vddh_fj [expr {$vddh ** 2 / $follower_vddh_ohm * $period_ns * 1e6}] \
        energy_from_a_fj [expr {$follower_a_f * $vdd ** 2 * 1e15}]]
    dict set energies energy_fj [tcl::mathop::+ {*}[dict values $energies]]
    dict for {name value} $energies {
        lappend misses {*}[agree $name [dict get $figures $name] $value 0.02]
    }
    set misses
} -result {}

# highest rate

test benchcheck-2.1 {swing shares of a square wave into 50 kohm and 10 fF match the RC trough about the hand rate} -setup {
    set period $glean::bench::period_ns
} -body {
    lassign [ideal ideal_square] cell run netlist
    set misses {}
    foreach factor {0.9 1.1} {
        set rate [expr {$factor * [square_rate]}]
        set glean::bench::period_ns [expr {1000.0 / $rate}]
        set text [glean::bench::swing_deck $cell $netlist $run [includes $run]]
        set figures [glean::bench::swing_figures $cell $run [glean::bench::run_deck [dict get $run dir] swing_$factor $text]]
        foreach name {vol_fraction voh_drop_fraction} {
            lappend misses {*}[agree "$name at $factor times the hand rate" [dict get $figures $name] [square_fraction $rate] 0.02]
        }
    }
    set misses
} -cleanup {
    set glean::bench::period_ns $period
} -result {}

test benchcheck-2.2 {glean::rate::passes passes the square cell at 0.9 times the hand rate and fails it at 1.1 times} -setup {
    set period $glean::bench::period_ns
} -body {
    lassign [ideal ideal_square] cell run netlist
    lmap factor {0.9 1.1} {
        glean::rate::passes $cell $netlist [dict get $netlist devices] $run [dict get $run dir] [expr {$factor * [square_rate]}]
    }
} -cleanup {
    set glean::bench::period_ns $period
} -result {1 0}

test benchcheck-2.3 {the search's bisection brackets the hand rate of the square cell within 5 %} -setup {
    set period $glean::bench::period_ns
} -body {
    lassign [ideal ideal_square] cell run netlist
    lassign [bracket $cell $netlist $run] low high
    set hand [square_rate]
    expr {$low ne "" && $high ne "" && $low >= 0.95 * $hand && $high <= 1.05 * $hand}
} -cleanup {
    set glean::bench::period_ns $period
} -result 1

# gate stress

test benchcheck-3 {thin-oxide peak and held voltage and junction bias of ideal nodes match the hand values} -body {
    lassign [ideal ideal_stress] cell run netlist
    lassign [glean::bench::gate_stress_deck $cell $netlist $run [includes $run]] text names
    set measured [glean::bench::run_deck [dict get $run dir] gate_stress $text]
    lassign [glean::bench::gate_stress_figures $run $measured $names] figures where
    set vdd [dict get $run vdd]
    set thin [expr {$stress_gain * $vdd}]
    set misses [hand_misses $figures [dict create \
        thin_oxide_peak_v $thin thin_oxide_peak_margin_v [expr {$peak_limit_v - $thin}] \
        thin_oxide_held_v $thin thin_oxide_held_margin_v [expr {$vdd + $held_allowance_v - $thin}] \
        junction_v $stress_forward_v junction_margin_v [expr {$junction_limit_v - $stress_forward_v}]] 0.005]
    if {[dict get $where thin_oxide_held] ne {high across N VSS}} {
        lappend misses "held voltage highest at [dict get $where thin_oxide_held], not in the instance that holds A high"
    }
    set misses
} -result {}

# start-up

test benchcheck-4.1 {a Y 4 ns behind A is never valid while A toggles, valid at once while A is held} -body {
    lassign [ideal ideal_late] cell run netlist
    lassign [glean::bench::startup_deck $cell $netlist $run [includes $run]] text names
    set measured [glean::bench::run_deck [dict get $run dir] startup $text]
    set figures [lindex [glean::bench::startup_figures $cell $run $measured $names] 0]

    # each sample sees A from two half periods back, the opposite level
    set hand [dict create y_valid_ns $judged_ns]
    foreach first {vdd vddh} {
        dict set hand y_valid_ns_${first}_first_zero_low 0
        dict set hand y_valid_ns_${first}_first_zero_high 0
        dict set hand y_valid_ns_${first}_first_zero_toggling $judged_ns
    }
    set misses [hand_misses $figures $hand 0.05]

    # worst with VDDH up and VDD still at 0 V as the ramps begin
    lappend misses {*}[near junction_v [dict get $figures junction_v] [expr {$late_share * [dict get $run vddh]}] 0.005]
} -result {}

test benchcheck-4.2 {a Y tied to VSS takes the whole judged window, past the limit} -body {
    lassign [ideal ideal_stuck] cell run netlist
    lassign [glean::bench::startup_deck $cell $netlist $run [includes $run]] text names
    set measured [glean::bench::run_deck [dict get $run dir] startup $text]
    set valid [dict get [lindex [glean::bench::startup_figures $cell $run $measured $names] 0] y_valid_ns]
    list [expr {abs($valid - $judged_ns) <= 0.05}] [expr {$valid > $valid_limit_ns}]
} -result {1 1}

test benchcheck-4.3 {a Y tied to VSS is never valid in any case but the one that holds A low} -body {
    lassign [ideal ideal_stuck] cell run netlist
    lassign [glean::bench::startup_deck $cell $netlist $run [includes $run]] text names
    set measured [glean::bench::run_deck [dict get $run dir] startup $text]
    set figures [lindex [glean::bench::startup_figures $cell $run $measured $names] 0]
    set hand {}
    foreach first {vdd vddh} {
        dict set hand y_valid_ns_${first}_first_zero_low 0
        dict set hand y_valid_ns_${first}_first_zero_high $judged_ns
        dict set hand y_valid_ns_${first}_first_zero_toggling $judged_ns
    }
    hand_misses $figures $hand 0.05
} -result {}

# swing

test benchcheck-5 {swing shares are near 1 for an inverter and near 0 for a follower} -body {
    set found {}
    foreach name {ideal_inverter ideal_follower} {
        lassign [ideal $name] cell run netlist
        set text [glean::bench::swing_deck $cell $netlist $run [includes $run]]
        set figures [glean::bench::swing_figures $cell $run [glean::bench::run_deck [dict get $run dir] swing $text]]
        foreach figure {vol_fraction voh_drop_fraction} {
            lappend found [format %.2f [dict get $figures $figure]]
        }
    }
    set found
} -result {1.00 1.00 0.00 0.00}

# diode models

test benchcheck-6 {sg13g2_LevelDown toggles within 1 % with its diodes' transit time at zero and at the kit's value} -body {
    esd_check
} -result {fast {}}

# fine-step reference

test benchcheck-7.1 {swing of glean_lsup_ss_x1 at typ agrees with a quarter of the step caps} -body {
    step_misses swing
} -result {}

test benchcheck-7.2 {startup of glean_lsup_ss_x1 at typ agrees with a quarter of the step caps} -body {
    step_misses startup
} -result {}

test benchcheck-7.3 {input_limits of glean_lsup_ss_x1 at typ agrees with a quarter of the step caps} -body {
    step_misses input_limits
} -result {}

test benchcheck-7.4 {gate_stress of glean_lsup_ss_x1 at typ agrees with a quarter of the step caps} -body {
    step_misses gate_stress
} -result {}

test benchcheck-7.5 {toggle of glean_lsup_ss_x1 at typ agrees with a quarter of the step caps} -body {
    step_misses toggle
} -result {}

cleanupTests
file delete -force $scratch
