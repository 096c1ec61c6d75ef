namespace eval glean::bench {
    variable pulse_start_ns 3
    variable judge_ns 5
    variable past_share 0.1
}

# the Liberty view that stands for a corner: its own, else one of the same process, else one at
# the same temperature, with the fewest supplies that differ and the first of the list among equals
proc glean::bench::nearest_view {corners name} {
    variable views
    set corner ""
    foreach candidate $corners {
        if {[dict get $candidate name] eq $name} { set corner $candidate }
    }
    if {$corner eq ""} { fail "corner $name is not in the locked limits" }
    if {$name in $views} { return $name }
    set best ""
    foreach view $views {
        set other ""
        foreach candidate $corners {
            if {[dict get $candidate name] eq $view} { set other $candidate }
        }
        if {$other eq ""} { fail "view $view is not a corner of the locked limits" }
        if {[dict get $other process] eq [dict get $corner process]} {
            set rank 0
        } elseif {[dict get $other temp] == [dict get $corner temp]} {
            set rank 10
        } else {
            continue
        }
        foreach key {vdd vddh} {
            if {[dict get $other $key] != [dict get $corner $key]} { incr rank }
        }
        if {$best eq "" || $rank < [lindex $best 1]} { set best [list $view $rank] }
    }
    if {$best eq ""} { fail "no Liberty view shares the process or the temperature of corner $name" }
    return [lindex $best 0]
}

# A's max_transition and pulse-width tables of a cell in one Liberty file
proc glean::bench::input_limits_of {path name} {
    set library [glean::check::read_liberty $path]
    set templates {}
    foreach template [glean::check::items $library group lu_table_template] {
        set index [glean::check::items $template complex index_1]
        if {[llength $index] != 1} continue
        set arguments [dict get [lindex $index 0] arguments]
        if {[llength $arguments] != 1} { fail "$path: a template's index_1 has [llength $arguments] rows" }
        dict set templates [lindex [dict get $template arguments] 0] [numbers [lindex $arguments 0] "$path: template"]
    }
    set cell ""
    foreach candidate [glean::check::items $library group cell] {
        if {[lindex [dict get $candidate arguments] 0] eq $name} { set cell $candidate }
    }
    if {$cell eq ""} { fail "$path holds no cell $name" }
    set pin ""
    foreach candidate [glean::check::items $cell group pin] {
        if {[lindex [dict get $candidate arguments] 0] eq "A"} { set pin $candidate }
    }
    if {$pin eq ""} { fail "$path: $name has no pin A" }
    set transition [glean::check::values $pin max_transition]
    if {[llength $transition] != 1 || ![string is double -strict [lindex $transition 0]]} {
        fail "$path: pin A of $name has no single max_transition"
    }
    set limits [dict create max_transition [lindex $transition 0]]
    foreach timing [glean::check::items $pin group timing] {
        if {[glean::check::values $timing timing_type] ne "min_pulse_width"} continue
        foreach {group polarity} {rise_constraint high fall_constraint low} {
            set tables [glean::check::items $timing group $group]
            if {[llength $tables] != 1} { fail "$path: $name has [llength $tables] $group tables of min_pulse_width" }
            set table [lindex $tables 0]
            set template [lindex [dict get $table arguments] 0]
            if {![dict exists $templates $template]} { fail "$path: no template $template" }
            set rows [glean::check::items $table complex values]
            if {[llength $rows] != 1 || [llength [dict get [lindex $rows 0] arguments]] != 1} {
                fail "$path: $group of $name is not one row of values"
            }
            set values [numbers [lindex [dict get [lindex $rows 0] arguments] 0] "$path: $group"]
            if {[llength $values] != [llength [dict get $templates $template]]} {
                fail "$path: $group of $name has [llength $values] values for [llength [dict get $templates $template]] transitions"
            }
            dict set limits $polarity [list [dict get $templates $template] $values]
        }
    }
    foreach polarity {high low} {
        if {![dict exists $limits $polarity]} { fail "$path: $name has no min_pulse_width for a $polarity pulse" }
    }
    return $limits
}

proc glean::bench::numbers {text where} {
    set values [lmap word [split $text ,] {string trim $word}]
    foreach value $values {
        if {![string is double -strict $value]} { fail "$where: '$value' is not a number" }
    }
    return $values
}

# a one-dimensional table read as OpenSTA reads it: between the nearest two points, and past the
# ends along the line through the last two
proc glean::bench::lookup {table at} {
    lassign $table index values
    set count [llength $index]
    if {$count == 0 || $count != [llength $values]} { fail "a table has [llength $index] points and [llength $values] values" }
    if {$count == 1} { return [lindex $values 0] }
    for {set i 1} {$i < $count} {incr i} {
        if {!([lindex $index $i] > [lindex $index [expr {$i - 1}]])} { fail "a table's index does not ascend" }
    }
    set i 1
    while {$i < $count - 1 && $at > [lindex $index $i]} { incr i }
    set x0 [lindex $index [expr {$i - 1}]]
    set x1 [lindex $index $i]
    set y0 [lindex $values [expr {$i - 1}]]
    set y1 [lindex $values $i]
    return [expr {$y0 + ($y1 - $y0) * ($at - $x0) / ($x1 - $x0)}]
}

# pulses at the limits and 10 % past each; a width never falls below the whole ramp at the limit
proc glean::bench::limit_pulses {limits} {
    variable past_share
    set slew [dict get $limits max_transition]
    set slower [expr {$slew * (1 + $past_share)}]
    set pulses {}
    foreach polarity {high low} {
        set table [dict get $limits $polarity]
        set width [expr {max([lookup $table $slew], $slew / 0.6)}]
        lappend pulses [dict create name ${polarity}_at_limits polarity $polarity slew $slew width $width past 0]
        lappend pulses [dict create name ${polarity}_slower_edges polarity $polarity slew $slower \
            width [expr {max([lookup $table $slower], $slower / 0.6)}] past 1]
        lappend pulses [dict create name ${polarity}_shorter_pulse polarity $polarity slew $slew width [expr {$width * (1 - $past_share)}] past 1]
    }
    return $pulses
}

# A's waveform for one pulse; a pulse narrower than its ramp turns back before it reaches the rail
proc glean::bench::pulse_points {rest peak begin slew width} {
    set ramp [expr {$slew / 0.6}]
    set rise [expr {min($width, $ramp)}]
    set reached [expr {$rest + ($peak - $rest) * $rise / $ramp}]
    set points "0 [volts $rest] [ns $begin] [volts $rest] [ns [expr {$begin + $rise}]] [volts $reached]"
    if {$width > $rise} { append points " [ns [expr {$begin + $width}]] [volts $reached]" }
    return "$points [ns [expr {$begin + $width + $rise}]] [volts $rest]"
}

proc glean::bench::input_limits_deck {cell netlist run includes pulses} {
    variable pulse_start_ns
    variable judge_ns

    set name [dict get $cell name]
    set ports [dict get $netlist ports]
    set a_rail [rail $run [lindex [dict get $cell pins A] 1]]
    set body {}
    set initial {}
    set measures {}
    set stop 0
    foreach pulse $pulses {
        set suffix [dict get $pulse name]
        set ramp [expr {[dict get $pulse slew] / 0.6}]
        if {[dict get $pulse polarity] eq "high"} {
            lassign [list 0 $a_rail held_low max] rest peak state sense
        } else {
            lassign [list $a_rail 0 held_high min] rest peak state sense
        }
        set begin $pulse_start_ns
        set judge [expr {$begin + [dict get $pulse width] + min([dict get $pulse width], $ramp) + $judge_ns}]
        set stop [expr {max($stop, $judge)}]
        lappend body {*}[supplies $suffix [dict get $run vdd] [dict get $run vddh]]
        lappend body "va_$suffix a_$suffix 0 pwl([pulse_points $rest $peak $begin [dict get $pulse slew] [dict get $pulse width]])"
        lappend body [instance $name $ports $suffix]
        lappend initial {*}[initial $cell $netlist $run $suffix $state 0]
        lappend measures "meas tran m_pre_$suffix find v(y_$suffix) at=[ns $begin]"
        lappend measures "meas tran m_peak_$suffix $sense v(y_$suffix) from=[ns $begin] to=[ns $judge]"
        lappend measures "meas tran m_end_$suffix find v(y_$suffix) at=[ns $judge]"
        foreach measure {pre peak end} { lappend measures "echo \"${measure}_$suffix = \$&m_${measure}_$suffix\"" }
    }
    return [deck "$name pulses at A's input limits" $includes $body $initial [list [list [step input_limits] [expr {$stop + 0.2}]]] $measures]
}

proc glean::bench::input_limits_figures {cell run measured pulses} {
    set y_rail [rail $run [lindex [dict get $cell pins Y] 1]]
    set at 1
    set past 1
    set figures {}
    foreach pulse $pulses {
        set suffix [dict get $pulse name]
        set values [lmap measure {pre peak end} {value $measured ${measure}_$suffix input_limits}]
        set passes [glean::char::pulse_passes [dict get $pulse polarity] $y_rail {*}$values]
        lappend figures switched_$suffix $passes
        if {[dict get $pulse past]} {
            set past [expr {$past && $passes}]
        } else {
            set at [expr {$at && $passes}]
            lappend figures [dict get $pulse polarity]_width_ns [dict get $pulse width]
        }
    }
    lappend figures edge_ns [dict get [lindex $pulses 0] slew]
    return [concat [list switched_at_limits $at switched_past_limits $past] $figures]
}
