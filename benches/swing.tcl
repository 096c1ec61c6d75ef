namespace eval glean::bench {
    variable swing_cycles {3 4 5 6}
}

# two instances that start in the wrong latch state, with CTRL at 0 V and at Y's supply
proc glean::bench::swing_cases {cell} {
    if {[dict get $cell stored]} { return {zero supply} }
    return {zero}
}

proc glean::bench::swing_deck {cell netlist run includes {before {}}} {
    variable start_ns
    variable period_ns
    variable swing_cycles

    set name [dict get $cell name]
    set ports [dict get $netlist ports]
    set a_rail [rail $run [lindex [dict get $cell pins A] 1]]
    set y_rail [rail $run [lindex [dict get $cell pins Y] 1]]
    set last [tcl::mathfunc::max {*}$swing_cycles]
    set stop [expr {$start_ns + $last * $period_ns + 0.5}]

    set body {}
    set initial {}
    set measures {}
    set a_half [volts [expr {$a_rail / 2.0}]]
    foreach case [swing_cases $cell] {
        lappend body {*}[supplies $case [dict get $run vdd] [dict get $run vddh]]
        lappend body "va_$case a_$case 0 pwl([toggle_points 0 $a_rail $start_ns $stop])"
        lappend body [instance $name $ports $case]
        set ctrl [expr {$case eq "zero" ? 0 : $y_rail}]
        lappend initial {*}[initial $cell $netlist $run $case held_high $ctrl]

        # Y is read as A crosses its middle, at the end of each half period, so a late or
        # inverted Y shows as well as a short swing
        foreach cycle $swing_cycles {
            foreach level {high low} sense [list fall=$cycle rise=[expr {$cycle + 1}]] {
                lappend measures "meas tran m_${level}_${case}_$cycle find v(y_$case) when v(a_$case)=$a_half $sense"
                lappend measures "echo \"${level}_${case}_$cycle = \$&m_${level}_${case}_$cycle\""
            }
        }
    }
    return [deck "$name swing into 10 fF" $includes $body $initial [list [list [step swing] $stop]] $measures $before]
}

# VOL and VOH are Y's levels at the end of each half period, judged by their distance from their rail
proc glean::bench::swing_figures {cell run measured} {
    variable swing_cycles
    set y_rail [rail $run [lindex [dict get $cell pins Y] 1]]
    set highs {}
    set lows {}
    foreach case [swing_cases $cell] {
        foreach cycle $swing_cycles {
            lappend highs [value $measured high_${case}_$cycle swing]
            lappend lows [value $measured low_${case}_$cycle swing]
        }
    }
    set vol [worst [lmap low $lows {expr {abs($low)}}] max]
    set voh_drop [worst [lmap high $highs {expr {abs($y_rail - $high)}}] max]
    return [list vol_fraction [expr {$vol / $y_rail}] voh_drop_fraction [expr {$voh_drop / $y_rail}]]
}
