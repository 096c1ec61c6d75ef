namespace eval glean::bench {
    # energy is averaged over the third and fourth cycles, after the start-up transient
    variable energy_cycles {3 4}
    variable toggle_figures {
        delay_rise_ns delay_fall_ns settled_rise_ns settled_fall_ns slew_rise_ns slew_fall_ns
        energy_vdd_fj energy_vddh_fj energy_from_a_fj energy_fj
    }
}

# the kit's ESD diodes carry a transit time of 700 ns, which stops ngspice 45 with "Timestep too
# small", so the toggle deck sets it to zero on the two models that have it
proc glean::bench::esd_lines {devices} {
    foreach device $devices {
        if {[lindex $device 1] in {dantenna dpantenna}} {
            return {{altermod darea tt=0} {altermod dperim tt=0}}
        }
    }
    return {}
}

# one cell in two instances: A low and A high at the operating point, then toggling
proc glean::bench::toggle_instances {cell_name ports a_rail y_rail run prefix stop} {
    variable start_ns
    variable period_ns
    variable energy_cycles

    set body {}
    set measures {}
    foreach {state low high} [list low 0 $a_rail high $a_rail 0] {
        set suffix ${prefix}$state
        lappend body {*}[supplies $suffix [dict get $run vdd] [dict get $run vddh]]
        lappend body "va_$suffix a_$suffix 0 pwl([toggle_points $low $high $start_ns $stop])"
        lappend body [instance $cell_name $ports $suffix]
    }

    set a_half [volts [expr {$a_rail / 2.0}]]
    set y_levels [list half [volts [expr {$y_rail / 2.0}]] low [volts [expr {0.2 * $y_rail}]] high [volts [expr {0.8 * $y_rail}]]]
    set low ${prefix}low
    set high ${prefix}high
    set names {}
    foreach {name node level sense} [list \
            a_rise_1 a_$low $a_half rise=1 y_rise_1 y_$low [dict get $y_levels half] rise=1 \
            a_fall_1 a_$high $a_half fall=1 y_fall_1 y_$high [dict get $y_levels half] fall=1 \
            a_rise_3 a_$low $a_half rise=3 y_rise_3 y_$low [dict get $y_levels half] rise=3 \
            a_fall_3 a_$low $a_half fall=3 y_fall_3 y_$low [dict get $y_levels half] fall=3 \
            y_rise_low y_$low [dict get $y_levels low] rise=3 y_rise_high y_$low [dict get $y_levels high] rise=3 \
            y_fall_high y_$low [dict get $y_levels high] fall=3 y_fall_low y_$low [dict get $y_levels low] fall=3] {
        lappend measures "meas tran m_${prefix}$name when v($node)=$level $sense"
        lappend names ${prefix}$name
    }

    set from [expr {$start_ns + ([lindex $energy_cycles 0] - 1) * $period_ns}]
    set to [expr {$start_ns + [lindex $energy_cycles end] * $period_ns}]
    lappend measures "let ${prefix}p_vdd = -v(vdd_$low)*i(vvdd_$low)" "let ${prefix}p_vddh = -v(vddh_$low)*i(vvddh_$low)"
    lappend measures "let ${prefix}i_a = -i(va_$low)" "let ${prefix}i_drawn = ${prefix}i_a*(${prefix}i_a gt 0)"
    foreach {name vector} [list e_vdd ${prefix}p_vdd e_vddh ${prefix}p_vddh q_a ${prefix}i_drawn] {
        lappend measures "meas tran m_${prefix}$name integ $vector from=[ns $from] to=[ns $to]"
        lappend names ${prefix}$name
    }
    foreach name $names { lappend measures "echo \"$name = \$&m_$name\"" }
    return [list $body $measures]
}

# the kit cell runs in a deck of its own, so its diodes' models leave the library's figures alone
proc glean::bench::toggle_deck {cell run includes name netlist prefix} {
    variable start_ns
    variable period_ns
    variable energy_cycles

    set a_rail [rail $run [lindex [dict get $cell pins A] 1]]
    set y_rail [rail $run [lindex [dict get $cell pins Y] 1]]
    set stop [expr {$start_ns + [lindex $energy_cycles end] * $period_ns + 0.2}]
    lassign [toggle_instances $name [dict get $netlist ports] $a_rail $y_rail $run $prefix $stop] body measures
    return [deck "$name toggling at 200 MHz into 10 fF" $includes $body {} \
        [list [list [step toggle] $stop]] $measures [esd_lines [dict get $netlist devices]]]
}

# delays, slews and energy per cycle of one cell from its measures
proc glean::bench::toggle_cell_figures {measured a_rail prefix} {
    variable period_ns
    variable energy_cycles
    set get [list apply {{measured prefix name} { glean::bench::value $measured $prefix$name toggle }} $measured $prefix]
    set figures {}
    foreach {figure from to} {
            settled_rise_ns a_rise_1 y_rise_1 settled_fall_ns a_fall_1 y_fall_1
            delay_rise_ns a_rise_3 y_rise_3 delay_fall_ns a_fall_3 y_fall_3
            slew_rise_ns y_rise_low y_rise_high slew_fall_ns y_fall_high y_fall_low} {
        set time [expr {([{*}$get $to] - [{*}$get $from]) * 1e9}]
        if {!($time > 0 && $time < $period_ns)} {
            fail "toggle: $prefix$figure is [format %.4g $time] ns, outside one period"
        }
        lappend figures $figure $time
    }
    set cycles [llength $energy_cycles]
    set vdd [expr {[{*}$get e_vdd] * 1e15 / $cycles}]
    set vddh [expr {[{*}$get e_vddh] * 1e15 / $cycles}]
    set from_a [expr {[{*}$get q_a] * $a_rail * 1e15 / $cycles}]
    lappend figures energy_vdd_fj $vdd energy_vddh_fj $vddh energy_from_a_fj $from_a energy_fj [expr {$vdd + $vddh + $from_a}]
    return $figures
}

proc glean::bench::toggle_figures {cell run measured} {
    variable toggle_figures
    set a_rail [rail $run [lindex [dict get $cell pins A] 1]]
    set own [toggle_cell_figures $measured $a_rail {}]
    set kit [toggle_cell_figures $measured $a_rail kit_]
    set figures $own
    foreach name $toggle_figures {
        lappend figures kit_$name [dict get $kit $name]
    }
    return $figures
}
