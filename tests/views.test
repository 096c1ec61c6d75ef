package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root char check.tcl]

set corners [glean::sizing::read_corners [file join $root signoff glean.limits.toml]]
set views {typ slow fast ss_cold sf_cold_lo}
set cells {glean_lsup_ss_x1 glean_lsdn_ss_x1}
set run_folder [file join $root build tests views-[pid]]

proc view_path {view} {
    global root corners
    file join $root lib [glean::char::view_name $view [glean::char::corner_of $corners $view]].lib
}

proc netlist {name} {
    global root
    set path [file join $root build extracted $name.spice]
    if {![file exists $path]} { error "no extracted netlist $path; make extract builds it" }
    glean::char::slurp $path
}

# groups of a committed Liberty view, read with the Liberty check's reader
proc library_of {view} {
    glean::check::read_liberty [view_path $view]
}

proc subgroups {group kind} {
    glean::check::items $group group $kind
}

proc named {groups name} {
    foreach group $groups {
        if {[lindex [dict get $group arguments] 0] eq $name} { return $group }
    }
    error "no group $name"
}

proc attribute {group name} {
    lindex [glean::check::values $group $name] 0
}

proc numbers {text} {
    regexp -all -inline {[-0-9.eE+]+} $text
}

proc complex_numbers {group name} {
    set item [lindex [glean::check::items $group complex $name] 0]
    lmap argument [dict get $item arguments] {numbers $argument}
}

proc cell_group {view name} {
    named [subgroups [library_of $view] cell] $name
}

proc pin_timing {view name pin type} {
    set pin_group [named [subgroups [cell_group $view $name] pin] $pin]
    foreach timing [subgroups $pin_group timing] {
        if {[attribute $timing timing_type] eq $type} { return $timing }
    }
    error "no $type timing on $name/$pin at $view"
}

proc table_of {timing kind} {
    complex_numbers [lindex [subgroups $timing $kind] 0] values
}

proc template_index {view template axis} {
    lindex [complex_numbers [named [subgroups [library_of $view] lu_table_template] $template] $axis] 0
}

# A hand-written deck, apart from the characteriser's own decks: each pulse from a 3 ns lead-in
# with CTRL at 0 V and the latch at A's starting level, judged 5 ns after its closing ramp.
proc pulse_check {name view polarity slew widths} {
    global corners run_folder
    set corner [glean::char::corner_of $corners $view]
    set cell [glean::library::find $name]
    set a_rail [glean::char::rail_volts $corner [lindex [dict get $cell pins A] 1]]
    set y_rail [glean::char::rail_volts $corner [lindex [dict get $cell pins Y] 1]]
    set held [expr {$polarity eq "high" ? "held_low" : "held_high"}]
    set rest [expr {$polarity eq "high" ? 0 : $a_rail}]
    set peak [expr {$polarity eq "high" ? $a_rail : 0}]
    set ramp [expr {$slew / 0.6}]
    set text "pulse check of $name at $view\n.include corner.inc\n.include dut.cir\n"
    set stop 0
    set index 0
    foreach width $widths {
        incr index
        set close [expr {3 + $width}]
        set judge [expr {$close + $ramp + 5}]
        set stop [expr {max($stop, $judge)}]
        append text "vs$index s$index 0 $a_rail\n"
        append text "vd$index d$index 0 [dict get $corner vdd]\nvh$index h$index 0 [dict get $corner vddh]\n"
        append text "va$index a$index 0 pwl(0 $rest 3n $rest [expr {3 + $ramp}]n $peak ${close}n $peak [expr {$close + $ramp}]n $rest)\n"
        append text "x$index a$index y$index d$index h$index 0 $name\nc$index y$index 0 10f\n"
        append text ".ic v(x$index.ctrl)=0"
        dict for {node rail} [dict get $cell $held] {
            append text " v(x$index.$node)=[glean::char::rail_volts $corner $rail]"
        }
        append text "\n"
    }
    append text ".option klu\n.control\nset num_threads=1\nstop after 200000\ntran 50p [expr {$stop + 0.5}]n 0 50p\n"
    set index 0
    foreach width $widths {
        incr index
        set ramp [expr {$slew / 0.6}]
        set judge [expr {3 + $width + $ramp + 5}]
        set sense [expr {$polarity eq "high" ? "max" : "min"}]
        append text "meas tran m_peak_$index $sense v(y$index) from=3n to=${judge}n\necho \"peak_$index = \$&m_peak_$index\"\n"
        append text "meas tran m_end_$index find v(y$index) at=${judge}n\necho \"end_$index = \$&m_end_$index\"\n"
    }
    append text "quit\n.endc\n.end\n"

    set folder [file join $run_folder pulse_${name}_${view}_$polarity]
    glean::char::prepare_run $folder $text [netlist $name] $corner
    set outcome [glean::sizing::run_pool [list $folder] 1]
    if {[dict get $outcome $folder] ne "ok"} { error "pulse check failed to run" }
    set figures [glean::sizing::read_run $folder]
    set verdicts {}
    set index 0
    foreach width $widths {
        incr index
        set peak_value [glean::char::figure $figures peak_$index $folder]
        set end_value [glean::char::figure $figures end_$index $folder]
        if {$polarity eq "high"} {
            lappend verdicts [expr {$peak_value >= 0.9 * $y_rail && $end_value <= 0.1 * $y_rail}]
        } else {
            lappend verdicts [expr {$peak_value <= 0.1 * $y_rail && $end_value >= 0.9 * $y_rail}]
        }
    }
    return $verdicts
}

test views-1 {the committed views pass the Liberty check} -body {
    glean::check::problems [lmap view $views {view_path $view}]
} -result {}

test views-2 {each Verilog delay is the typical table entry at 0.1 ns and 10 fF, rise and fall in place} -body {
    set found {}
    foreach name $cells {
        set text [glean::char::slurp [file join $root verilog $name.v]]
        regexp {\(A => Y\) = \(([-0-9.e]+), ([-0-9.e]+)\);} $text -> rise fall
        set row [lsearch -real [template_index typ ${name}_delay index_1] 0.1]
        set column [lsearch -real [template_index typ ${name}_delay index_2] 0.01]
        set timing [pin_timing typ $name Y combinational]
        set cell_rise [lindex [table_of $timing cell_rise] $row $column]
        set cell_fall [lindex [table_of $timing cell_fall] $row $column]
        lappend found [expr {$row >= 0 && $column >= 0 && $rise == $cell_rise && $fall == $cell_fall && $rise != $fall}]
    }
    set found
} -result {1 1}

# second simulation of the Verilog delays: the hold deck's instance from the operating point
test views-3 {a second simulation gives each Verilog delay within 2%} -body {
    set found {}
    set corner [glean::char::corner_of $corners typ]
    foreach name $cells {
        set cell [glean::library::find $name]
        set text [netlist $name]
        set ports [glean::char::ports $text $name]
        set job [glean::char::job $cell typ $corner $text $ports]
        dict set job folder [file join $run_folder hold_$name]
        lassign [glean::char::hold_deck $cell $ports typ $corner {20 40}] deck map
        set run [glean::char::run_of $job hold $deck]
        set results [glean::char::run_stage [list $run] 1]
        set delays [glean::char::hold_values $map [dict get $results [dict get $run folder]] hold]
        set verilog [glean::char::slurp [file join $root verilog $name.v]]
        regexp {\(A => Y\) = \(([-0-9.e]+), ([-0-9.e]+)\);} $verilog -> rise fall
        lappend found [expr {abs([dict get $delays rise operating_point] - $rise) <= 0.02 * $rise &&
            abs([dict get $delays fall operating_point] - $fall) <= 0.02 * $fall}]
    }
    set found
} -result {1 1}

# The up-shifter at the slow view is the case whose delay depends on how long A was held.
test views-4 {two holds before an edge give delays within 1%, and the operating point is slower} -body {
    set corner [glean::char::corner_of $corners slow]
    set name glean_lsup_ss_x1
    set cell [glean::library::find $name]
    set text [netlist $name]
    set ports [glean::char::ports $text $name]
    set job [glean::char::job $cell slow $corner $text $ports]
    dict set job folder [file join $run_folder settle]
    lassign [glean::char::hold_deck $cell $ports slow $corner {20 40}] deck map
    set run [glean::char::run_of $job hold $deck]
    set results [glean::char::run_stage [list $run] 1]
    set delays [glean::char::hold_values $map [dict get $results [dict get $run folder]] hold]
    list [glean::char::hold_verdict $delays] \
        [expr {[dict get $delays rise operating_point] >= [dict get $delays rise 40]}] \
        [expr {[dict get $delays fall operating_point] >= [dict get $delays fall 40]}]
} -result {{} 1 1}

# Between grid points, the high-pulse table of the up-shifter at typ is checked at 0.05 ns: a
# pulse 30% longer than the interpolated found width switches, one 30% shorter does not.
test views-5 {the min_pulse_width table between its points agrees with a second simulation} -body {
    set name glean_lsup_ss_x1
    set timing [pin_timing typ $name A min_pulse_width]
    set index [template_index typ ${name}_width_high index_1]
    set values [lindex [table_of $timing rise_constraint] 0]
    set stated [glean::char::interpolate $index $values 0.05]
    set found [expr {$stated / 1.1}]
    pulse_check $name typ high 0.05 [list [expr {0.7 * $found}] [expr {1.3 * $found}]]
} -result {0 1}

# No edge fails within the search's 2.5 ns ceiling, so the stated limit is the ceiling less 10%.
test views-6 {max_transition is the search ceiling less 10% and a 2.5 ns edge switches} -body {
    set found {}
    foreach name $cells {
        foreach view $views {
            lappend found [attribute [named [subgroups [cell_group $view $name] pin] A] max_transition]
        }
    }
    list [lsort -unique $found] [format %.4g [expr {2.5 / 1.1}]] \
        [pulse_check glean_lsdn_ss_x1 slow low 2.5 {12.5}] [pulse_check glean_lsup_ss_x1 slow high 2.5 {12.5}]
} -result {2.273 2.273 1 1}

cleanupTests
file delete -force $run_folder
