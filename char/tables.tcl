namespace eval glean::char {
    variable margin 1.1
    variable bend_share 0.05
    variable bend_ps 2
}

# figures of one run

proc glean::char::figure {figures name deck} {
    if {![dict exists $figures $name]} { error "$deck: measure $name is missing" }
    set values [dict get $figures $name]
    if {[llength $values] != 1} { error "$deck: measure $name is printed [llength $values] times" }
    set value [lindex $values 0]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$deck: measure $name is not a number: '$value'"
    }
    return $value
}

# pulse verdict
proc glean::char::pulse_passes {polarity y_rail pre peak end} {
    set low [expr {0.1 * $y_rail}]
    set high [expr {0.9 * $y_rail}]
    switch -- $polarity {
        high { return [expr {$pre <= $low && $peak >= $high && $end <= $low}] }
        low { return [expr {$pre >= $high && $peak <= $low && $end >= $high}] }
        default { error "unknown pulse polarity '$polarity'" }
    }
}

# Candidates come in ascending order. The edge is the last candidate that passes with every
# candidate below it passing; the first failure ends the passing run even if a later one passes.
proc glean::char::passing_run {candidates passes} {
    if {[llength $candidates] != [llength $passes] || [llength $candidates] == 0} {
        error "candidates and verdicts do not pair up"
    }
    set previous {}
    foreach candidate $candidates {
        if {$previous ne "" && !($candidate > $previous)} { error "candidates are not in ascending order" }
        set previous $candidate
    }
    set last -1
    foreach pass $passes {
        if {!$pass} break
        incr last
    }
    return $last
}

# passing tail of widths
proc glean::char::passing_tail {candidates passes} {
    set reversed [passing_run [lreverse [lmap value $candidates {expr {-$value}}]] [lreverse $passes]]
    if {$reversed < 0} { return -1 }
    return [expr {[llength $candidates] - 1 - $reversed}]
}

proc glean::char::between {low high count} {
    if {!($low < $high)} { error "refinement from $low to $high is empty" }
    set points {}
    for {set step 1} {$step <= $count} {incr step} {
        lappend points [expr {$low + ($high - $low) * $step / ($count + 1.0)}]
    }
    return $points
}

# grids

proc glean::char::round_ns {value} {
    return [format %.4g $value]
}

# bends past 5% and 2 ps
proc glean::char::bends {axis values} {
    variable bend_share
    variable bend_ps
    if {[llength $axis] != [llength $values]} { error "axis and values differ in length" }
    set found {}
    for {set index 1} {$index < [llength $axis] - 1} {incr index} {
        set x0 [lindex $axis [expr {$index - 1}]]
        set x1 [lindex $axis $index]
        set x2 [lindex $axis [expr {$index + 1}]]
        set y0 [lindex $values [expr {$index - 1}]]
        set y1 [lindex $values $index]
        set y2 [lindex $values [expr {$index + 1}]]
        set line [expr {$y0 + ($y2 - $y0) * ($x1 - $x0) / ($x2 - $x0)}]
        set miss [expr {abs($line - $y1)}]
        if {$miss > $bend_share * abs($y1) && $miss > $bend_ps * 1e-3} { lappend found $index }
    }
    return $found
}

# linear interpolation in a table of ascending index values

proc glean::char::interpolate {axis values point} {
    if {[llength $axis] != [llength $values] || [llength $axis] < 2} { error "table and axis do not pair up" }
    set last [expr {[llength $axis] - 2}]
    for {set index 0} {$index < $last} {incr index} {
        if {$point <= [lindex $axis [expr {$index + 1}]]} break
    }
    set x0 [lindex $axis $index]
    set x1 [lindex $axis [expr {$index + 1}]]
    set y0 [lindex $values $index]
    set y1 [lindex $values [expr {$index + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($point - $x0) / double($x1 - $x0)}]
}
