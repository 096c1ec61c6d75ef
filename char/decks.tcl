namespace eval glean::char {
    variable start_ns 0.05
    variable pulse_start_ns 3
    variable stated_slew 0.1
    variable stated_load 10
    variable half_period_ns 2.5
    variable judge_ns 5
    variable step_ps 100
    variable points 400000

    # the supply currents of the up-shifter take about 20 ns to fall back to leakage after a fall
    variable settle_ns 20

    # a 100 ps step cap with these tolerances keeps delays within 0.2% and slews within 2.6% of a
    # 2 ps step on the up-shifter's slow deck, in about an eighth of its run time
    variable arc_options {reltol=1e-4 trtol=1}

    # ngspice may end a hair short of its stop time, so a run goes on past the last measured instant
    variable tail_ns 0.2
}

# netlist ports

proc glean::char::ports {text cell} {
    if {![regexp -line -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $text -> name ports]} {
        error "netlist of $cell has no .subckt line"
    }
    if {$name ne $cell} { error "netlist holds $name, not $cell" }
    set ports [string toupper [regexp -all -inline {\S+} $ports]]
    if {[llength [lsort -unique $ports]] != [llength $ports]} { error "netlist of $cell lists a port twice" }
    if {![regexp -line -nocase {^\s*\.ends} $text]} { error "netlist of $cell has no .ends line" }
    if {![regexp -line -nocase {^\s*X\S+\s.*\msg13_(lv|hv)_(n|p)mos\M} $text]} { error "netlist of $cell has no kit device" }
    return $ports
}

# supply values of one view

proc glean::char::rail_volts {corner rail} {
    switch -- $rail {
        VDD { return [dict get $corner vdd] }
        VDDH { return [dict get $corner vddh] }
        VSS { return 0 }
        default { error "unknown rail $rail" }
    }
}

proc glean::char::pin_rail {cell pin} {
    return [lindex [dict get $cell pins $pin] 1]
}

proc glean::char::rails {cell corner} {
    return [list [rail_volts $corner [pin_rail $cell A]] [rail_volts $corner [pin_rail $cell [output_pin $cell]]]]
}

proc glean::char::output_pin {cell} {
    dict for {pin kind} [dict get $cell pins] {
        if {[lindex $kind 0] eq "output"} { return $pin }
    }
    error "cell [dict get $cell name] has no output"
}

# side input levels
proc glean::char::side_levels {cell} {
    set sides {}
    dict for {pin kind} [dict get $cell pins] {
        if {$pin ne "A" && [lindex $kind 0] eq "input"} { lappend sides $pin }
    }
    set count [llength $sides]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set levels {}
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set levels [lindex $sides $bit] [expr {($code >> $bit) & 1}]
        }
        if {[evaluate [dict get $cell function] [dict merge $levels {A 0}]] == 0 &&
                [evaluate [dict get $cell function] [dict merge $levels {A 1}]] == 1} {
            return $levels
        }
    }
    error "no side input state lets A through [dict get $cell name]"
}

proc glean::char::evaluate {function levels} {
    set text [string map {! "!" & "&&" | "||"} $function]
    dict for {pin level} $levels {
        set text [regsub -all "\\m$pin\\M" $text $level]
    }
    if {![regexp {^[01 !&|()]+$} $text]} { error "function '$function' names an input without a level" }
    return [expr $text]
}

# one instance of the cell with its own supplies

proc glean::char::instance {cell ports corner index wave load} {
    set name [dict get $cell name]
    set nodes {}
    set sides [side_levels $cell]
    set lines [list \
        "vvdd$index vdd$index 0 {vdd}" \
        "vvddh$index vddh$index 0 {vddh}" \
        "va$index a$index 0 pwl($wave)"]
    foreach port $ports {
        switch -- $port {
            A { lappend nodes a$index }
            VDD { lappend nodes vdd$index }
            VDDH { lappend nodes vddh$index }
            VSS { lappend nodes 0 }
            default {
                if {$port eq [output_pin $cell]} {
                    lappend nodes y$index
                } elseif {[dict exists $sides $port]} {
                    set level [expr {[dict get $sides $port] ? [string tolower [pin_rail $cell $port]]$index : 0}]
                    lappend nodes $level
                } else {
                    error "port $port of $name is neither a supply nor a pin of the cell table"
                }
            }
        }
    }
    foreach pin [dict keys [dict get $cell pins]] {
        if {$pin ni $ports} { error "$name has no port $pin" }
    }
    foreach supply {VDD VDDH VSS} {
        if {$supply ni $ports} { error "$name has no port $supply" }
    }
    lappend lines "x$index [join $nodes] $name" "cload$index y$index 0 [format %g $load]f"
    return [join $lines \n]
}

proc glean::char::ns {value} {
    return [format %.6gn $value]
}

proc glean::char::header {cell view kind} {
    return "[dict get $cell name] $kind at $view\n.include corner.inc\n.include dut.cir\n"
}

# arcs, energy, capacitance and leakage from the operating point

proc glean::char::arcs_deck {cell ports view corner points} {
    variable start_ns
    variable settle_ns
    variable step_ps
    variable arc_options
    variable tail_ns

    lassign [rails $cell $corner] a_rail y_rail
    if {[llength $points] == 0} { error "an arcs deck of [dict get $cell name] has no point" }
    set ramp_max [expr {[tcl::mathfunc::max {*}[lmap point $points {lindex $point 0}]] / 0.6}]
    set stop [expr {$start_ns + $ramp_max + $settle_ns}]

    set body {}
    set measures [list "echo \"span = [format %.9g [expr {$stop * 1e-9}]]\""]
    set saves {}
    set map {}
    set index 0
    foreach edge {rise fall} {
        set from [expr {$edge eq "rise" ? 0 : $a_rail}]
        set to [expr {$edge eq "rise" ? $a_rail : 0}]
        set sense [expr {$edge eq "rise" ? "rise=1" : "fall=1"}]
        foreach point $points {
            lassign $point slew load
            incr index
            set ramp [expr {$slew / 0.6}]
            set wave "0 $from [ns $start_ns] $from [ns [expr {$start_ns + $ramp}]] $to"
            lappend body [instance $cell $ports $corner $index $wave $load]
            lappend saves v(a$index) v(y$index) i(vvdd$index) i(vvddh$index) i(va$index)
            dict set map $index [list edge $edge slew $slew load $load]
            foreach {name node rail share} [list in a $a_rail 0.5 out y $y_rail 0.5 low y $y_rail 0.2 high y $y_rail 0.8] {
                set level [format %.6g [expr {$share * $rail}]]
                lappend measures "meas tran m_${name}_$index when v($node$index)=$level $sense"
                lappend measures "echo \"${name}_$index = \$&m_${name}_$index\""
            }
            foreach {name source} {qvdd vvdd qvddh vvddh qa va} {
                lappend measures "meas tran m_${name}_$index integ i($source$index) from=0 to=[ns $stop]"
                lappend measures "echo \"${name}_$index = \$&m_${name}_$index\""
            }
            lappend measures "meas tran m_final_$index find v(y$index) at=[ns $stop]"
            lappend measures "echo \"final_$index = \$&m_final_$index\""
            foreach {name source} {ivdd vvdd ivddh vvddh ia va} {
                lappend measures "let ${name}_$index = i($source$index)\[0\]"
                lappend measures "echo \"${name}_$index = \$&${name}_$index\""
            }
        }
    }
    return [list [deck $cell $view arcs $body {} $arc_options $saves $measures $step_ps [expr {$stop + $tail_ns}]] $map]
}

proc glean::char::deck {cell view kind body initial options saves measures step_ps stop_ns} {
    variable points
    set text [header $cell $view $kind]
    append text [join $body \n] \n
    if {[llength $initial] > 0} { append text ".ic [join $initial]\n" }

    # With 50 instances the operating point fails its gmin and source stepping at ss_cold unless
    # KLU solves it, and ngspice's transient fallback leaves charging currents in the leakage.
    append text ".option [join [concat klu $options]]\n"
    append text ".control\nset num_threads=1\nsave [join $saves]\n"
    append text "stop after $points\ntran ${step_ps}p [ns $stop_ns] 0 ${step_ps}p\n"

    # a run that stop after cut short would still measure, so its last instant is printed
    append text "let last_time = time\[length(time)-1\]\necho \"last_time = \$&last_time\"\n"
    append text "echo \"stop_time = [format %.9g [expr {$stop_ns * 1e-9}]]\"\n"
    append text [join $measures \n] \n
    append text "quit\n.endc\n.end\n"
    return $text
}

# Input-limit searches: A rests 3 ns at its starting level from an operating point with CTRL at
# 0 V and the latch in the state of that level, which the pulse must overturn. The low pulse's
# result depends on this lead-in, because CTRL charges during it.
proc glean::char::pulse_deck {cell ports view corner kind pulses} {
    variable pulse_start_ns
    variable judge_ns
    variable step_ps
    variable tail_ns

    lassign [rails $cell $corner] a_rail y_rail
    set body {}
    set initial {}
    set measures {}
    set saves {}
    set stop 0
    set index 0
    foreach pulse $pulses {
        incr index
        set polarity [dict get $pulse polarity]
        set ramp [expr {[dict get $pulse slew] / 0.6}]
        set width [dict get $pulse width]
        if {$width < $ramp * (1 - 1e-9)} { error "pulse $index is narrower than its own ramp" }
        switch -- $polarity {
            high { set rest 0; set peak $a_rail; set held held_low; set sense max }
            low { set rest $a_rail; set peak 0; set held held_high; set sense min }
            default { error "unknown pulse polarity '$polarity'" }
        }
        set begin $pulse_start_ns
        set close [expr {$begin + $width}]
        set judge [expr {$close + $ramp + $judge_ns}]
        set stop [expr {max($stop, $judge)}]
        set wave "0 $rest [ns $begin] $rest [ns [expr {$begin + $ramp}]] $peak [ns $close] $peak [ns [expr {$close + $ramp}]] $rest"
        lappend body [instance $cell $ports $corner $index $wave 10]
        lappend saves v(y$index)

        if {[dict get $cell stored]} { lappend initial "v(x$index.ctrl)=0" }
        dict for {node rail} [dict get $cell $held] {
            lappend initial "v(x$index.$node)=[rail_volts $corner $rail]"
        }

        lappend measures "meas tran m_pre_$index find v(y$index) at=[ns $begin]"
        lappend measures "meas tran m_peak_$index $sense v(y$index) from=[ns $begin] to=[ns $judge]"
        lappend measures "meas tran m_end_$index find v(y$index) at=[ns $judge]"
        foreach name {pre peak end} {
            lappend measures "echo \"${name}_$index = \$&m_${name}_$index\""
        }
    }
    if {$index == 0} { error "a $kind search of [dict get $cell name] has no candidate" }
    return [deck $cell $view $kind $body $initial {} $saves $measures $step_ps [expr {$stop + $tail_ns}]]
}

# settled, held and toggling delays
proc glean::char::hold_deck {cell ports view corner holds} {
    variable start_ns
    variable settle_ns
    variable step_ps
    variable arc_options
    variable tail_ns
    variable stated_slew
    variable stated_load
    variable half_period_ns

    lassign [rails $cell $corner] a_rail y_rail
    set ramp [expr {$stated_slew / 0.6}]
    set half_period $half_period_ns
    set longest [tcl::mathfunc::max [expr {6 * $half_period}] {*}$holds]
    set stop [expr {$start_ns + 2 * $ramp + $longest + $settle_ns}]
    set body {}
    set measures {}
    set saves {}
    set map {}
    set index 0
    foreach edge {rise fall} {
        set from [expr {$edge eq "rise" ? 0 : $a_rail}]
        set to [expr {$edge eq "rise" ? $a_rail : 0}]
        foreach hold [concat operating_point $holds toggling] {
            incr index
            set count 1
            if {$hold eq "operating_point"} {
                set wave "0 $from [ns $start_ns] $from [ns [expr {$start_ns + $ramp}]] $to"
            } elseif {$hold eq "toggling"} {
                set wave "0 $from"
                set level $from
                for {set step 0} {$step < 7} {incr step} {
                    set at [expr {$start_ns + $step * $half_period}]
                    set next [expr {$level == $from ? $to : $from}]
                    append wave " [ns $at] $level [ns [expr {$at + $ramp}]] $next"
                    set level $next
                }
                set count 4
            } else {
                set edge_at [expr {$start_ns + $ramp + $hold}]
                set wave "0 $to [ns $start_ns] $to [ns [expr {$start_ns + $ramp}]] $from [ns $edge_at] $from [ns [expr {$edge_at + $ramp}]] $to"
            }
            lappend body [instance $cell $ports $corner $index $wave $stated_load]
            lappend saves v(a$index) v(y$index)
            dict set map $index [list edge $edge hold $hold]
            foreach {name node rail} [list in a $a_rail out y $y_rail] {
                lappend measures "meas tran m_${name}_$index when v($node$index)=[format %.6g [expr {0.5 * $rail}]] $edge=$count"
                lappend measures "echo \"${name}_$index = \$&m_${name}_$index\""
            }
        }
    }
    return [list [deck $cell $view hold $body {} $arc_options $saves $measures $step_ps [expr {$stop + $tail_ns}]] $map]
}
