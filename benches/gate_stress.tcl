namespace eval glean::bench {
    variable stress_cycles 8
    variable hold_ns 500
    variable held_window_ns 100
    variable thin_models {sg13_lv_nmos sg13_lv_pmos}
    variable mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
}

# Extraction may split a device but never drops one, so a netlist with fewer thin-oxide devices
# than the schematic has been read wrong, and its stress would pass unseen.
proc glean::bench::thin_count {devices} {
    variable thin_models
    set count 0
    foreach device $devices {
        if {[string tolower [lindex $device 1]] in $thin_models} { incr count }
    }
    return $count
}

proc glean::bench::check_thin {netlist schematic} {
    set found [thin_count [dict get $netlist devices]]
    set drawn [thin_count [dict get $schematic devices]]
    if {$found < $drawn} { fail "gate_stress: the netlist holds $found thin-oxide devices and the schematic $drawn" }
}

# terminal pairs of every thin-oxide device, and every junction with its forward sense
proc glean::bench::stress_terms {devices} {
    variable thin_models
    variable mos_models
    set pairs {}
    set junctions {}
    foreach device $devices {
        lassign $device name model nodes
        if {$model ni $mos_models} { fail "gate_stress: device $name is a $model, which the bench does not know" }
        if {[llength $nodes] != 4} { fail "gate_stress: device $name has [llength $nodes] terminals" }
        lassign $nodes drain gate source bulk
        if {$model in $thin_models} {
            foreach {first second} [list $gate $drain $gate $source $gate $bulk $drain $source $drain $bulk $source $bulk] {
                if {[string equal -nocase $first $second]} continue
                lappend pairs [lsort -nocase [list $first $second]]
            }
        }
        foreach terminal [list $drain $source] {
            if {[string equal -nocase $terminal $bulk]} continue
            if {[string match *pmos $model]} {
                lappend junctions [list $terminal $bulk]
            } else {
                lappend junctions [list $bulk $terminal]
            }
        }

        # an NWell against the substrate
        if {[string match *pmos $model]} { lappend junctions [list VSS $bulk] }
    }
    return [list [lsort -unique -nocase $pairs] [lsort -unique -nocase $junctions]]
}

proc glean::bench::gate_stress_deck {cell netlist run includes} {
    variable start_ns
    variable period_ns
    variable stated_slew_ns
    variable stress_cycles
    variable hold_ns
    variable held_window_ns

    set name [dict get $cell name]
    set ports [dict get $netlist ports]
    set devices [dict get $netlist devices]
    set a_rail [rail $run [lindex [dict get $cell pins A] 1]]
    set ramp [expr {$stated_slew_ns / 0.6}]
    set hold_start [expr {$start_ns + $stress_cycles * $period_ns}]
    set cycles_end [expr {$hold_start + $ramp + 1}]
    set stop [expr {$hold_start + $ramp + $hold_ns}]
    lassign [stress_terms $devices] pairs junctions

    set body {}
    set initial {}
    foreach state {low high} {
        lappend body {*}[supplies $state [dict get $run vdd] [dict get $run vddh]]
        set points [toggle_points 0 $a_rail $start_ns [expr {$hold_start - 0.01}]]
        if {$state eq "high"} { append points " [ns $hold_start] 0 [ns [expr {$hold_start + $ramp}]] [volts $a_rail]" }
        lappend body "va_$state a_$state 0 pwl($points)"
        lappend body [instance $name $ports $state]
        lappend initial {*}[initial $cell $netlist $run $state held_low 0]
    }

    # Peak and forward bias come from the fine run up to the end of the cycles and from the coarse run
    # after it, because the coarse steps overshoot at A's edges. The held voltage comes from the coarse run.
    set windows [list fine tran1 0 $cycles_end coarse tran2 $cycles_end $stop]
    set measures {}
    set index 0
    set names {}
    foreach state {low high} {
        foreach pair $pairs {
            incr index
            set across "abs([probe $name $netlist $state [lindex $pair 0]]-[probe $name $netlist $state [lindex $pair 1]])"
            foreach {run plot from to} $windows {
                lappend measures "setplot $plot" "let across_$index = $across"
                lappend measures "meas tran m_peak_${run}_$index max across_$index from=[ns $from] to=[ns $to]"
                lappend measures "echo \"peak_${run}_$index = \$&m_peak_${run}_$index\""
            }
            lappend measures "meas tran m_held_$index avg across_$index from=[ns [expr {$stop - $held_window_ns}]] to=[ns $stop]"
            lappend measures "echo \"held_$index = \$&m_held_$index\""
            lappend names $index [list $state across [lindex $pair 0] [lindex $pair 1]]
        }
        foreach junction $junctions {
            incr index
            set forward "[probe $name $netlist $state [lindex $junction 0]]-[probe $name $netlist $state [lindex $junction 1]]"
            foreach {run plot from to} $windows {
                lappend measures "setplot $plot" "let bias_$index = $forward"
                lappend measures "meas tran m_forward_${run}_$index max bias_$index from=[ns $from] to=[ns $to]"
                lappend measures "echo \"forward_${run}_$index = \$&m_forward_${run}_$index\""
            }
            lappend names $index [list $state junction [lindex $junction 0] [lindex $junction 1]]
        }
    }
    set text [deck "$name gate stress over full cycles and in each held state" $includes $body $initial \
        [list [list [step gate_stress] $cycles_end] [list [step hold] $stop]] $measures]
    return [list $text $names]
}

# the higher of the two windows
proc glean::bench::both {measured name index} {
    return [worst [list [value $measured ${name}_fine_$index gate_stress] [value $measured ${name}_coarse_$index gate_stress]] max]
}

proc glean::bench::gate_stress_figures {run measured names} {
    variable peak_limit_v
    variable held_allowance_v
    variable junction_limit_v
    set peaks {}
    set helds {}
    set forwards {}
    foreach {index what} $names {
        if {[lindex $what 1] eq "across"} {
            lappend peaks [both $measured peak $index] $what
            lappend helds [value $measured held_$index gate_stress] $what
        } else {
            lappend forwards [both $measured forward $index] $what
        }
    }
    set figures {}
    set worst_terms {}
    foreach {figure values limit} [list \
            thin_oxide_peak $peaks $peak_limit_v \
            thin_oxide_held $helds [expr {[dict get $run vdd] + $held_allowance_v}] \
            junction $forwards $junction_limit_v] {
        if {[llength $values] == 0} {
            if {$figure eq "junction"} { fail "gate_stress: the netlist has no junction" }

            # a cell with no thin-oxide device has no thin-oxide stress
            lappend figures ${figure}_margin_v $limit
            continue
        }
        set top [worst [lmap {value what} $values {set value}] max]
        set where {}
        foreach {value what} $values {
            if {$value == $top} { set where $what; break }
        }
        lappend figures ${figure}_margin_v [expr {$limit - $top}] ${figure}_v $top
        lappend worst_terms $figure $where
    }
    return [list $figures $worst_terms]
}
