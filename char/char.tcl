#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing runner.tcl]
source [file join $here .. cells library.tcl]
source [file join $here decks.tcl]
source [file join $here tables.tcl]
source [file join $here liberty.tcl]

namespace eval glean::char {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable views {typ slow fast ss_cold sf_cold_lo}
    variable loads {1 3 10 30 80}
    variable holds {20 40}
    variable hold_share 0.01
    variable first_slew 0.02
    variable edge_candidates {0.1 0.2 0.4 0.8 1.6 2.5}
    variable width_steps {0 0.25 0.5 1 2 4 10}
    variable refine_count 4
}

proc glean::char::view_name {view corner} {
    set volts [lmap key {vdd vddh} {string map {. p} [format %.2f [dict get $corner $key]]}]
    set temp [dict get $corner temp]
    if {$temp < 0} { set temp m[expr {-$temp}] }
    return "glean_${view}_[lindex $volts 0]V_[lindex $volts 1]V_${temp}C"
}

proc glean::char::corner_of {corners view} {
    foreach corner $corners {
        if {[dict get $corner name] eq $view} { return $corner }
    }
    error "view $view is no corner of the locked limits"
}

proc glean::char::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc glean::char::spill {path text} {
    file mkdir [file dirname $path]
    set partial $path.partial
    set handle [open $partial w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $partial $path
}

# runs

proc glean::char::prepare_run {folder text netlist corner} {
    if {[catch {glean::sizing::check_deck $text} message]} { error "[file tail $folder]: $message" }
    set guarded [glean::sizing::guard_windows $text]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    spill [file join $folder deck.sp] $guarded
    spill [file join $folder corner.inc] [glean::sizing::corner_include $corner]
    spill [file join $folder dut.cir] $netlist
}

# one stage of decks
proc glean::char::run_stage {runs jobs} {
    if {[llength $runs] == 0} { return {} }
    set folders [lmap run $runs {dict get $run folder}]
    foreach run $runs {
        prepare_run [dict get $run folder] [dict get $run text] [dict get $run netlist] [dict get $run corner]
    }
    set outcome [glean::sizing::run_pool $folders $jobs]
    set results {}
    foreach folder $folders {
        set status [dict get $outcome $folder]
        if {$status ne "ok"} { error "deck $folder: $status" }
        dict set results $folder [read_folder $folder]
    }
    return $results
}

proc glean::char::read_folder {folder} {
    if {[catch {glean::sizing::read_run $folder} figures]} { error "deck $folder: $figures" }
    if {[regexp -line {^(Warning: source stepping failed|Note: Transient op started)} [slurp [file join $folder run.log]] line]} {
        error "deck $folder: the operating point did not converge ($line)"
    }
    set last [figure $figures last_time $folder]
    set stop [figure $figures stop_time $folder]
    if {$last < $stop * (1 - 1e-5)} { error "deck $folder: the run ended at $last s, short of its stop at $stop s" }
    return $figures
}

# searches

proc glean::char::pulse_verdicts {cell corner pulses figures deck} {
    set y_rail [lindex [rails $cell $corner] 1]
    set verdicts {}
    set index 0
    foreach pulse $pulses {
        incr index
        set values [lmap name {pre peak end} {figure $figures ${name}_$index $deck}]
        lappend verdicts [pulse_passes [dict get $pulse polarity] $y_rail {*}$values]
    }
    return $verdicts
}

proc glean::char::edge_pulses {slews} {
    variable width_steps
    set long [lindex $width_steps end]
    set pulses {}
    foreach polarity {high low} {
        foreach slew $slews {
            lappend pulses [dict create polarity $polarity slew $slew width [expr {$slew / 0.6 + $long}]]
        }
    }
    return $pulses
}

# edge verdicts of both polarities
proc glean::char::edge_verdicts {slews verdicts} {
    set count [llength $slews]
    set passes {}
    for {set index 0} {$index < $count} {incr index} {
        lappend passes [expr {[lindex $verdicts $index] && [lindex $verdicts [expr {$index + $count}]]}]
    }
    return $passes
}

proc glean::char::width_pulses {slews} {
    variable width_steps
    set pulses {}
    foreach polarity {high low} {
        foreach slew $slews {
            foreach step $width_steps {
                lappend pulses [dict create polarity $polarity slew $slew width [expr {$slew / 0.6 + $step}]]
            }
        }
    }
    return $pulses
}

proc glean::char::group_widths {pulses verdicts} {
    set groups {}
    foreach pulse $pulses verdict $verdicts {
        set key [list [dict get $pulse polarity] [dict get $pulse slew]]
        dict lappend groups $key [list [dict get $pulse width] $verdict]
    }
    return $groups
}

# cell and view state

proc glean::char::fields {job args} {
    foreach key $args {
        if {![dict exists $job $key]} { error "job has no $key" }
        uplevel 1 [list set $key [dict get $job $key]]
    }
}

proc glean::char::job {cell view corner netlist ports} {
    variable root
    set folder [file join $root build char [dict get $cell name] $view]
    return [dict create cell $cell view $view corner $corner netlist $netlist ports $ports folder $folder notes {}]
}

proc glean::char::run_of {job deck text} {
    return [dict create folder [file join [dict get $job folder] $deck] text $text \
        netlist [dict get $job netlist] corner [dict get $job corner]]
}

proc glean::char::deck_folder {job deck} {
    return [file join [dict get $job folder] $deck]
}

# stage 1 and 2: the slowest edge

proc glean::char::edge_coarse {job} {
    variable edge_candidates
    fields $job cell view corner ports
    set pulses [edge_pulses $edge_candidates]
    return [run_of $job edge [pulse_deck $cell $ports $view $corner edge $pulses]]
}

proc glean::char::edge_refine {job figures} {
    variable edge_candidates
    variable refine_count
    fields $job cell view corner ports
    set deck [deck_folder $job edge]
    set pulses [edge_pulses $edge_candidates]
    set passes [edge_verdicts $edge_candidates [pulse_verdicts $cell $corner $pulses $figures $deck]]
    set last [passing_run $edge_candidates $passes]
    if {$last < 0} { error "$deck: [dict get $cell name] fails even at a [lindex $edge_candidates 0] ns edge" }
    if {$last == [llength $edge_candidates] - 1} {
        return [list [lindex $edge_candidates end] {} {}]
    }
    set low [lindex $edge_candidates $last]
    set high [lindex $edge_candidates [expr {$last + 1}]]
    set slews [between $low $high $refine_count]
    set pulses [edge_pulses $slews]
    return [list $low $slews [run_of $job edge_refine [pulse_deck $cell $ports $view $corner edge_refine $pulses]]]
}

proc glean::char::edge_found {job low slews figures} {
    if {[llength $slews] == 0} { return $low }
    fields $job cell corner
    set deck [deck_folder $job edge_refine]
    set passes [edge_verdicts $slews [pulse_verdicts $cell $corner [edge_pulses $slews] $figures $deck]]
    set last [passing_run $slews $passes]
    if {$last < 0} { return $low }
    return [lindex $slews $last]
}

# stage 3 and 4: the narrowest pulse at each searched transition

proc glean::char::width_transitions {slews} {
    return [list [lindex $slews 0] [lindex $slews 2] [lindex $slews end]]
}

proc glean::char::width_refine {job slews figures} {
    variable refine_count
    fields $job cell view corner ports
    set deck [deck_folder $job width]
    set pulses [width_pulses $slews]
    set groups [group_widths $pulses [pulse_verdicts $cell $corner $pulses $figures $deck]]
    set searches {}
    set refined {}
    dict for {key pairs} $groups {
        set widths [lmap pair $pairs {lindex $pair 0}]
        set passes [lmap pair $pairs {lindex $pair 1}]
        set tail [passing_tail $widths $passes]
        if {$tail < 0} { error "$deck: [dict get $cell name] fails a [lindex $key 0] pulse of [lindex $widths end] ns at a [lindex $key 1] ns transition" }
        if {$tail == 0} continue
        set low [lindex $widths [expr {$tail - 1}]]
        set high [lindex $widths $tail]
        dict set searches $key [list $low $high]
        foreach width [between $low $high $refine_count] {
            lappend refined [dict create polarity [lindex $key 0] slew [lindex $key 1] width $width]
        }
    }
    if {[llength $refined] == 0} { return [list $searches {} {}] }
    return [list $searches $refined [run_of $job width_refine [pulse_deck $cell $ports $view $corner width_refine $refined]]]
}

proc glean::char::width_found {job searches refined figures} {
    variable margin
    fields $job cell corner
    set deck [deck_folder $job width_refine]
    set verdicts {}
    if {[llength $refined] > 0} { set verdicts [pulse_verdicts $cell $corner $refined $figures $deck] }
    set groups [group_widths $refined $verdicts]
    set tables {high {} low {}}
    dict for {key bounds} $searches {
        lassign $bounds low high
        set widths [list $low]
        set passes [list 0]
        foreach pair [dict get $groups $key] {
            lappend widths [lindex $pair 0]
            lappend passes [lindex $pair 1]
        }
        lappend widths $high
        lappend passes 1
        set tail [passing_tail $widths $passes]
        dict set tables [lindex $key 0] [lindex $key 1] [round_ns [expr {$margin * [lindex $widths $tail]}]]
    }
    if {[dict get $cell stored] && [dict size [dict get $tables high]] == 0 && [dict size [dict get $tables low]] == 0} {
        error "$deck: [dict get $cell name] stores its state on CTRL but shows no failing pulse width at any transition"
    }
    return $tables
}

# arcs and the points added where a table bends

proc glean::char::arc_values {job map figures deck} {
    fields $job cell corner
    lassign [rails $cell $corner] a_rail y_rail
    set y_supply [pin_rail $cell [output_pin $cell]]
    set span [figure $figures span $deck]
    set arcs {}
    dict for {index point} $map {
        lassign [dict values $point] edge slew load
        foreach name {in out low high qvdd qvddh qa ivdd ivddh ia final} {
            set $name [figure $figures ${name}_$index $deck]
        }
        set done [expr {$edge eq "rise" ? $final >= 0.9 * $y_rail : $final <= 0.1 * $y_rail}]
        if {!$done} { error "$deck: Y of instance $index has not settled by the end of the run" }
        set energy [dict create VDD [expr {-[dict get $corner vdd] * ($qvdd - $ivdd * $span)}] \
            VDDH [expr {-[dict get $corner vddh] * ($qvddh - $ivddh * $span)}]]
        if {$edge eq "rise"} {
            dict set energy $y_supply [expr {[dict get $energy $y_supply] - $load * 1e-15 * $y_rail * $y_rail}]
        }
        set charge [expr {-($qa - $ia * $span)}]
        dict set arcs [list $edge $slew $load] [dict create \
            delay [expr {($out - $in) * 1e9}] \
            transition [expr {abs($high - $low) * 1e9}] \
            energy_vdd [expr {[dict get $energy VDD] * 1e12}] \
            energy_vddh [expr {[dict get $energy VDDH] * 1e12}] \
            capacitance [expr {abs($charge) / $a_rail * 1e12}] \
            leakage [dict create VDD [expr {-$ivdd * [dict get $corner vdd] * 1e12}] \
                VDDH [expr {-$ivddh * [dict get $corner vddh] * 1e12}] \
                A [expr {-$ia * ($edge eq "rise" ? 0 : $a_rail) * 1e12}]]]
    }
    return $arcs
}

proc glean::char::hold_values {map figures deck} {
    set values {}
    dict for {index point} $map {
        set in [figure $figures in_$index $deck]
        set out [figure $figures out_$index $deck]
        dict set values [dict get $point edge] [dict get $point hold] [expr {($out - $in) * 1e9}]
    }
    return $values
}

# agreement of the two holds
proc glean::char::hold_verdict {values} {
    variable holds
    variable hold_share
    set problems {}
    dict for {edge delays} $values {
        set first [dict get $delays [lindex $holds 0]]
        set second [dict get $delays [lindex $holds end]]
        if {abs($first - $second) > $hold_share * abs($second)} {
            lappend problems "$edge delay [format %.4f $first] ns after a [lindex $holds 0] ns hold against [format %.4f $second] ns after [lindex $holds end] ns"
        }
    }
    return $problems
}



# The middle slew is the stated 0.1 ns edge, so the Verilog delays and the half-period verdict
# read a grid point.
proc glean::char::base_slews {limit} {
    variable first_slew
    variable stated_slew
    set top [round_ns [expr {0.95 * $limit}]]
    if {$top <= 2 * $stated_slew} { error "max_transition $limit ns leaves no grid above the stated $stated_slew ns edge" }
    return [list $first_slew [round_ns [expr {sqrt($first_slew * $stated_slew)}]] $stated_slew \
        [round_ns [expr {sqrt($stated_slew * $top)}]] $top]
}

proc glean::char::midpoint {low high} {
    return [round_ns [expr {sqrt($low * $high)}]]
}

proc glean::char::product {slews loads} {
    set points {}
    foreach slew $slews {
        foreach load $loads {
            lappend points [list $slew $load]
        }
    }
    return $points
}

# points added at bends
proc glean::char::added_points {slews loads arcs} {
    set added_slews {}
    set added_loads {}
    foreach edge {rise fall} {
        foreach key {delay transition} {
            foreach load $loads {
                set values [lmap slew $slews {dict get $arcs [list $edge $slew $load] $key}]
                foreach index [bends $slews $values] {
                    lappend added_slews [midpoint [lindex $slews [expr {$index - 1}]] [lindex $slews $index]] \
                        [midpoint [lindex $slews $index] [lindex $slews [expr {$index + 1}]]]
                }
            }
            foreach slew $slews {
                set values [lmap load $loads {dict get $arcs [list $edge $slew $load] $key}]
                foreach index [bends $loads $values] {
                    lappend added_loads [midpoint [lindex $loads [expr {$index - 1}]] [lindex $loads $index]] \
                        [midpoint [lindex $loads $index] [lindex $loads [expr {$index + 1}]]]
                }
            }
        }
    }
    set added_slews [lsort -real -unique $added_slews]
    set added_loads [lsort -real -unique $added_loads]
    set all_slews [lsort -real -unique [concat $slews $added_slews]]
    set all_loads [lsort -real -unique [concat $loads $added_loads]]
    set points {}
    foreach point [product $all_slews $all_loads] {
        if {[lindex $point 0] in $slews && [lindex $point 1] in $loads} continue
        lappend points $point
    }
    return [list $all_slews $all_loads $points]
}

proc glean::char::leakage_states {arcs slews loads} {
    set first [list [lindex $slews 0] [lindex $loads 0]]
    return [dict create low [dict get $arcs [list rise {*}$first] leakage] \
        high [dict get $arcs [list fall {*}$first] leakage]]
}

proc glean::char::area {name} {
    variable root
    set path [file join $root lef $name.lef]
    if {![file exists $path]} { error "no LEF for $name at $path" }
    if {![regexp -line {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [slurp $path] -> width height]} {
        error "$path has no SIZE line"
    }
    return [expr {$width * $height}]
}

proc glean::char::supply_ranges {corners} {
    set ranges {}
    foreach {rail key} {VDD vdd VDDH vddh} {
        set values [lmap corner $corners {dict get $corner $key}]
        dict set ranges $rail [list [glean::sizing::worst $values min] [glean::sizing::worst $values max]]
    }
    return $ranges
}

proc glean::char::characterise {names views jobs_count} {
    variable root
    variable holds
    variable margin
    variable loads
    variable stated_load

    set corners [glean::sizing::read_corners [file join $root signoff glean.limits.toml]]
    foreach name $names { glean::library::find $name }

    # views list cells in the order of the table, whatever the order of the command line
    set names [lmap record [glean::library::cells] {
        expr {[dict get $record name] in $names ? [dict get $record name] : [continue]}
    }]
    set jobs {}
    foreach name $names {
        set cell [glean::library::find $name]
        set path [file join $root build extracted $name.spice]
        if {![file exists $path]} { error "no extracted netlist $path; run make extract" }
        set netlist [slurp $path]
        set ports [ports $netlist $name]
        foreach view $views {
            lappend jobs [job $cell $view [corner_of $corners $view] $netlist $ports]
        }
    }

    # slowest edge
    set runs [lmap job $jobs {edge_coarse $job}]
    set results [run_stage $runs $jobs_count]
    set refines {}
    set runs {}
    foreach job $jobs {
        set figures [dict get $results [deck_folder $job edge]]
        lassign [edge_refine $job $figures] low slews run
        lappend refines [list $low $slews]
        if {$run ne ""} { lappend runs $run }
    }
    set results [run_stage $runs $jobs_count]
    set updated {}
    foreach job $jobs refine $refines {
        lassign $refine low slews
        set figures {}
        if {[llength $slews] > 0} { set figures [dict get $results [deck_folder $job edge_refine]] }
        set edge [edge_found $job $low $slews $figures]
        set limit [round_ns [expr {$edge / $margin}]]
        set base [base_slews $limit]
        dict set job edge $edge
        dict set job max_transition $limit
        dict set job base_slews $base
        if {[llength $slews] == 0} { dict lappend job notes "no failing edge up to $edge ns" }
        lappend updated $job
    }
    set jobs $updated

    # grid and pulse widths
    set runs {}
    foreach job $jobs {
        lassign [arcs_deck [dict get $job cell] [dict get $job ports] [dict get $job view] [dict get $job corner] \
            [product [dict get $job base_slews] $loads]] text map
        lappend runs [run_of $job arcs $text]
        lassign [hold_deck [dict get $job cell] [dict get $job ports] [dict get $job view] [dict get $job corner] $holds] text map
        lappend runs [run_of $job hold $text]
        set transitions [width_transitions [dict get $job base_slews]]
        lappend runs [run_of $job width [pulse_deck [dict get $job cell] [dict get $job ports] [dict get $job view] \
            [dict get $job corner] width [width_pulses $transitions]]]
    }
    set results [run_stage $runs $jobs_count]
    set updated {}
    set runs {}
    foreach job $jobs {
        set deck [deck_folder $job arcs]
        set points [product [dict get $job base_slews] $loads]
        lassign [arcs_deck [dict get $job cell] [dict get $job ports] [dict get $job view] [dict get $job corner] $points] text map
        set arcs [arc_values $job $map [dict get $results $deck] $deck]
        lassign [hold_deck [dict get $job cell] [dict get $job ports] [dict get $job view] [dict get $job corner] $holds] text map
        dict set job hold [hold_values $map [dict get $results [deck_folder $job hold]] [deck_folder $job hold]]
        lassign [added_points [dict get $job base_slews] $loads $arcs] slews all_loads added
        dict set job arcs $arcs
        dict set job slews $slews
        dict set job loads $all_loads
        dict set job added $added
        if {[llength $added] > 0} {
            lassign [arcs_deck [dict get $job cell] [dict get $job ports] [dict get $job view] [dict get $job corner] $added] text map
            dict set job bend_map $map
            lappend runs [run_of $job bends $text]
        }
        set transitions [width_transitions [dict get $job base_slews]]
        lassign [width_refine $job $transitions [dict get $results [deck_folder $job width]]] searches refined run
        dict set job searches $searches
        dict set job refined $refined
        if {$run ne ""} { lappend runs $run }
        lappend updated $job
    }
    set jobs $updated
    set results [run_stage $runs $jobs_count]

    # views
    set updated {}
    foreach job $jobs {
        if {[llength [dict get $job added]] > 0} {
            set deck [deck_folder $job bends]
            dict set job arcs [dict merge [dict get $job arcs] \
                [arc_values $job [dict get $job bend_map] [dict get $results $deck] $deck]]
        }
        set figures {}
        if {[llength [dict get $job refined]] > 0} { set figures [dict get $results [deck_folder $job width_refine]] }
        dict set job widths [width_found $job [dict get $job searches] [dict get $job refined] $figures]
        set middle [list [lindex [dict get $job base_slews] 2] $stated_load]
        dict set job capacitance rise [dict get $job arcs [list rise {*}$middle] capacitance]
        dict set job capacitance fall [dict get $job arcs [list fall {*}$middle] capacitance]
        dict set job leakage [leakage_states [dict get $job arcs] [dict get $job base_slews] $loads]
        dict set job area [area [dict get $job cell name]]
        lappend updated $job
    }
    return $updated
}

# views and report

proc glean::char::settled_delays {job} {
    variable stated_load
    set middle [list [lindex [dict get $job base_slews] 2] $stated_load]
    return [list [dict get $job arcs [list rise {*}$middle] delay] [dict get $job arcs [list fall {*}$middle] delay]]
}

proc glean::char::pending_rows {path} {
    set rows {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^(\S+)\s} $line -> key]} { lappend rows $key }
    }
    return $rows
}

proc glean::char::misses {jobs} {
    variable half_period_ns
    variable stated_slew
    set misses {}
    foreach job $jobs {
        lassign [settled_delays $job] rise fall
        foreach {edge delay} [list rise $rise fall $fall] {
            if {$delay > $half_period_ns} {
                lappend misses [list "char:half_period:[dict get $job cell name]/[dict get $job view]" \
                    "settled $edge delay [format %.3f $delay] ns at a 0.1 ns edge into 10 fF, above the $half_period_ns ns half period of 200 MHz"]
            }
        }
        foreach problem [hold_verdict [dict get $job hold]] {
            lappend misses [list "char:hold:[dict get $job cell name]/[dict get $job view]" $problem]
        }
        foreach polarity {high low} {
            set widths [dict get $job widths $polarity]
            foreach transition [dict keys $widths] {
                set width [dict get $widths $transition]
                if {$transition <= $stated_slew && $width > $half_period_ns} {
                    lappend misses [list "char:min_pulse_width:[dict get $job cell name]/[dict get $job view]" \
                        "$polarity pulses need [format %.3f $width] ns at a $transition ns transition, above the $half_period_ns ns half period of 200 MHz"]
                }
            }
        }
    }
    return $misses
}

proc glean::char::summary {jobs} {
    set lines {}
    foreach job $jobs {
        fields $job cell view max_transition edge widths slews loads notes
        lassign [settled_delays $job] rise fall
        lappend lines "[dict get $cell name] $view max_transition_ns $max_transition edge_ns [format %.4g $edge]\
 settled_rise_ns [format %.4f $rise] settled_fall_ns [format %.4f $fall]\
 width_high {[dict get $widths high]} width_low {[dict get $widths low]} slews {$slews} loads {$loads}"
        dict for {edge delays} [dict get $job hold] {
            lappend lines "[dict get $cell name] $view hold $edge [join [lmap {hold delay} $delays {format "%s %.4f" $hold $delay}] { }]"
        }
        foreach note $notes { lappend lines "[dict get $cell name] $view note: $note" }
    }
    return [join $lines \n]
}

proc glean::char::main {arguments} {
    variable root
    variable views
    variable stated_load

    set selected $views
    if {[lindex $arguments 0] eq "--views"} {
        set selected [split [lindex $arguments 1] ,]
        set arguments [lrange $arguments 2 end]
    }
    foreach view $selected {
        if {$view ni $views} { error "unknown view $view; the views are $views" }
    }
    if {[llength $arguments] == 0} { error "usage: tclsh char/char.tcl ?--views typ,slow? CELL..." }
    set jobs_count [glean::sizing::cores]
    if {[info exists ::env(CHAR_JOBS)]} {
        if {![string is integer -strict $::env(CHAR_JOBS)] || $::env(CHAR_JOBS) < 1} { error "CHAR_JOBS '$::env(CHAR_JOBS)' is not a count" }
        set jobs_count $::env(CHAR_JOBS)
    }

    set jobs [characterise $arguments $selected $jobs_count]
    set corners [glean::sizing::read_corners [file join $root signoff glean.limits.toml]]
    set ranges [supply_ranges $corners]
    set out [file join $root build]
    foreach view $selected {
        set corner [corner_of $corners $view]
        set results [lmap job $jobs {expr {[dict get $job view] eq $view ? $job : [continue]}}]
        set library [view_name $view $corner]
        spill [file join $out lib $library.lib] [liberty $library $view $corner $ranges $results]
        if {$view eq "typ"} {
            foreach result $results {
                spill [file join $out verilog [dict get $result cell name].v] [verilog $result $stated_load]
            }
        }
    }
    set lines [list [summary $jobs]]
    foreach miss [misses $jobs] {
        lappend lines "miss [lindex $miss 0]: [lindex $miss 1]"
    }
    spill [file join $out char summary.txt] "[join $lines \n]\n"
    puts [join $lines \n]
}

# Misses are judged apart from the run, so that a change to the pending list does not call for
# a new characterisation.
proc glean::char::judge {path {pending {}}} {
    variable root
    if {$pending eq ""} { set pending [file join $root signoff pending] }
    set listed [pending_rows $pending]
    set unlisted 0
    set count 0
    foreach line [split [slurp $path] \n] {
        if {![regexp {^miss (\S+): (.*)$} $line -> key text]} continue
        incr count
        if {$key in $listed} {
            puts "listed miss $key: $text"
        } else {
            puts "miss $key: $text (not in signoff/pending)"
            incr unlisted
        }
    }
    puts "characterisation: $count misses, $unlisted not listed"
    return $unlisted
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--judge"} {
        if {[llength $argv] != 2} {
            puts stderr "usage: tclsh char/char.tcl --judge SUMMARY"
            exit 2
        }
        if {[catch {glean::char::judge [lindex $argv 1]} unlisted]} {
            puts stderr "char: $unlisted"
            exit 1
        }
        exit [expr {$unlisted > 0}]
    }
    if {[catch {glean::char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
