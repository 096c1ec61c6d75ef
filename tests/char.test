package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]

set cases [file join $root tests cases char]
set corners [glean::sizing::read_corners [file join $root signoff glean.limits.toml]]
set typ [glean::char::corner_of $corners typ]
set up [glean::library::find glean_lsup_ss_x1]
set down [glean::library::find glean_lsdn_ss_x1]
set netlist [glean::char::slurp [file join $cases glean_lsup_ss_x1.spice]]
set ports [glean::char::ports $netlist glean_lsup_ss_x1]
set job [glean::char::job $up typ $typ $netlist $ports]

# figures of a pulse deck in which each pulse passes or not, Y on a 3.3 V rail
proc pulse_figures {pulses passes} {
    set figures {}
    set index 0
    foreach pulse $pulses pass $passes {
        incr index
        if {[dict get $pulse polarity] eq "high"} {
            dict set figures pre_$index 0.0
            dict set figures peak_$index [expr {$pass ? 3.3 : 1.0}]
            dict set figures end_$index 0.0
        } else {
            dict set figures pre_$index 3.3
            dict set figures peak_$index [expr {$pass ? 0.0 : 2.0}]
            dict set figures end_$index 3.3
        }
    }
    return $figures
}

# a view's state for the miss rules
proc settled_job {rise fall widths} {
    global up
    set arcs [dict create [list rise 0.1 10] [dict create delay $rise] [list fall 0.1 10] [dict create delay $fall]]
    dict create cell $up view slow base_slews {0.02 0.04472 0.1 0.4647 2.159} arcs $arcs \
        hold {rise {20 1.0 40 1.0} fall {20 1.0 40 1.0}} widths $widths
}

proc keys_of {misses} {
    lmap miss $misses {lindex $miss 0}
}

# a run folder holding one of the logs under tests/cases/char/runs
proc run_case {name} {
    global cases
    set folder [makeDirectory run_$name]
    file copy -force [file join $cases runs $name.txt] [file join $folder run.log]
    return $folder
}

test char-1 {a pulse passes at 10% and 90% of the rail and fails just past them} -body {
    list [glean::char::pulse_passes high 1.2 0.12 1.08 0.12] \
        [glean::char::pulse_passes high 1.2 0.1201 1.08 0.12] \
        [glean::char::pulse_passes high 1.2 0.12 1.0799 0.12] \
        [glean::char::pulse_passes high 1.2 0.12 1.08 0.1201] \
        [glean::char::pulse_passes low 1.2 1.08 0.12 1.08] \
        [glean::char::pulse_passes low 1.2 1.0799 0.12 1.08] \
        [glean::char::pulse_passes low 1.2 1.08 0.1201 1.08] \
        [glean::char::pulse_passes low 1.2 1.08 0.12 1.0799]
} -result {1 0 0 0 1 0 0 0}

test char-2 {the passing run of edges ends at the first failure} -body {
    list [glean::char::passing_run {1 2 3} {1 1 1}] \
        [glean::char::passing_run {1 2 3} {1 0 1}] \
        [glean::char::passing_run {1 2 3} {0 1 1}] \
        [glean::char::passing_run {1 2 3} {1 1 0}]
} -result {2 0 -1 1}

test char-3 {the passing tail of widths starts after the widest failure} -body {
    list [glean::char::passing_tail {1 2 3 4} {0 0 1 1}] \
        [glean::char::passing_tail {1 2 3 4} {1 0 1 1}] \
        [glean::char::passing_tail {1 2 3 4} {0 1 0 1}] \
        [glean::char::passing_tail {1 2 3 4} {1 1 1 1}] \
        [glean::char::passing_tail {1 2 3 4} {1 1 1 0}]
} -result {2 2 3 0 -1}

test char-4 {candidates out of order or unpaired fail} -body {
    list [catch {glean::char::passing_run {1 3 2} {1 1 1}}] \
        [catch {glean::char::passing_run {1 2} {1 1 1}}] \
        [catch {glean::char::passing_run {} {}}] \
        [catch {glean::char::between 2 2 4}]
} -result {1 1 1 1}

test char-5 {the refinement lies strictly between its bounds} -body {
    lmap value [glean::char::between 0.4 0.8 4] {format %.2f $value}
} -result {0.48 0.56 0.64 0.72}

test char-6 {supply ranges pick the lowest and highest of unequal values in either order} -body {
    set low {name low process tt vdd 1.10 vddh 3.00 temp 25}
    set high {name high process tt vdd 1.30 vddh 3.50 temp 25}
    list [glean::char::supply_ranges [list $low $high]] [glean::char::supply_ranges [list $high $low]]
} -result {{VDD {1.10 1.30} VDDH {3.00 3.50}} {VDD {1.10 1.30} VDDH {3.00 3.50}}}

test char-7 {a supply range over no corner or a garbled supply fails} -body {
    list [catch {glean::char::supply_ranges {}}] \
        [catch {glean::char::supply_ranges {{name bad process tt vdd 1,2 vddh 3.30 temp 25}}}]
} -result {1 1}

test char-8 {supply ranges do not depend on the order of the corners} -body {
    list [glean::char::supply_ranges $corners] [glean::char::supply_ranges [lreverse $corners]]
} -result {{VDD {1.08 1.32} VDDH {3.00 3.60}} {VDD {1.08 1.32} VDDH {3.00 3.60}}}

test char-9 {a point bends a table just past 5% and 2 ps, not before} -body {
    list [glean::char::bends {1 2 3} {1.0 2.0 3.0}] \
        [glean::char::bends {1 2 3} {1.0 2.106 3.0}] \
        [glean::char::bends {1 2 3} {1.0 2.098 3.0}] \
        [glean::char::bends {1 2 3} {1.0 1.894 3.0}] \
        [glean::char::bends {1 2 3} {0.010 0.0211 0.030}] \
        [glean::char::bends {1 2 3 4} {1.0 2.0 3.5 4.0}]
} -result {{} 1 {} 1 {} {1 2}}

test char-10 {interpolation is exact at the index points and straight between them} -body {
    list [glean::char::interpolate {0.02 0.1 2.0} {1.5 1.7 4.0} 0.1] \
        [format %.3f [glean::char::interpolate {0.02 0.1 2.0} {1.5 1.7 4.0} 0.06]] \
        [format %.3f [glean::char::interpolate {0.02 0.1 2.0} {1.5 1.7 4.0} 1.05]]
} -result {1.7 1.600 2.850}

test char-11 {a missing, repeated or garbled measure fails with the deck's name} -body {
    list [catch {glean::char::figure {a 1.0} b arcs} message] $message \
        [catch {glean::char::figure {b {1.0 2.0}} b arcs}] \
        [catch {glean::char::figure {b 1.2.3} b arcs}] \
        [catch {glean::char::figure {b nan} b arcs}] \
        [catch {glean::char::figure {b {}} b arcs}] \
        [glean::char::figure {b -1.5E-09} b arcs]
} -result {1 {arcs: measure b is missing} 1 1 1 1 -1.5E-09}

test char-12 {a garbled netlist fails} -body {
    set good $netlist
    list [catch {glean::char::ports "* nothing here\n" glean_lsup_ss_x1}] \
        [catch {glean::char::ports $good glean_lsdn_ss_x1}] \
        [catch {glean::char::ports [string map {".ends" ""} $good] glean_lsup_ss_x1}] \
        [catch {glean::char::ports [regsub -all {sg13_(lv|hv)_(n|p)mos} $good nfet] glean_lsup_ss_x1}] \
        [catch {glean::char::ports [regsub {A Y VDD VDDH VSS} $good {A A VDD VDDH VSS}] glean_lsup_ss_x1}]
} -result {1 1 1 1 1}

test char-13 {a netlist without a supply port cannot be instantiated} -body {
    set ports [glean::char::ports [regsub {A Y VDD VDDH VSS} $netlist {A Y VDD VSS}] glean_lsup_ss_x1]
    list [catch {glean::char::instance $up $ports $typ 1 {0 0} 10} message] $message
} -result {1 {glean_lsup_ss_x1 has no port VDDH}}

test char-14 {the edge search refines between the last pass and the first failure} -body {
    set pulses [glean::char::edge_pulses $glean::char::edge_candidates]
    set passes {1 1 1 0 0 0 1 1 1 1 0 0}
    lassign [glean::char::edge_refine $job [pulse_figures $pulses $passes]] low slews run
    list $low [lmap slew $slews {format %.2f $slew}] [file tail [dict get $run folder]]
} -result {0.4 {0.48 0.56 0.64 0.72} edge_refine}

test char-15 {an edge search with no failure stops at its ceiling, one failing at once stops the run} -body {
    set pulses [glean::char::edge_pulses $glean::char::edge_candidates]
    set all [lrepeat [llength $pulses] 1]
    set first [lreplace $all 6 6 0]
    list [lrange [glean::char::edge_refine $job [pulse_figures $pulses $all]] 0 1] \
        [catch {glean::char::edge_refine $job [pulse_figures $pulses $first]} message] \
        [string match {*fails even at a 0.1 ns edge} $message]
} -result {{2.5 {}} 1 1}

test char-16 {the found edge is the last refined pass, and the low bound when none passes} -body {
    set slews {0.48 0.56 0.64 0.72}
    set pulses [glean::char::edge_pulses $slews]
    list [glean::char::edge_found $job 0.4 $slews [pulse_figures $pulses {1 1 0 0 1 1 1 1}]] \
        [glean::char::edge_found $job 0.4 $slews [pulse_figures $pulses {1 1 1 1 1 0 1 1}]] \
        [glean::char::edge_found $job 0.4 $slews [pulse_figures $pulses {0 1 1 1 1 1 1 1}]]
} -result {0.56 0.48 0.4}

test char-17 {the stated width is 10% above the narrowest refined pass} -body {
    set searches {{high 0.1} {0.4167 0.6667}}
    set refined {}
    foreach width [glean::char::between 0.4167 0.6667 4] {
        lappend refined [dict create polarity high slew 0.1 width $width]
    }
    set widths [glean::char::width_found $job $searches $refined [pulse_figures $refined {0 0 1 1}]]
    list [dict get $widths high] [dict get $widths low]
} -result {{0.1 0.6234} {}}

test char-18 {a stored cell that shows no failing width stops the characteriser} -body {
    list [catch {glean::char::width_found $job {} {} {}} message] \
        [string match {*stores its state on CTRL but shows no failing pulse width*} $message]
} -result {1 1}

test char-19 {a cell that keeps no state on CTRL may show no failing width} -body {
    set plain [dict merge $job [list cell [dict merge $up {stored 0}]]]
    glean::char::width_found $plain {} {} {}
} -result {high {} low {}}

test char-20 {the widest width failing stops the search} -body {
    set pulses [glean::char::width_pulses {0.1}]
    set passes [lrepeat [llength $pulses] 0]
    list [catch {glean::char::width_refine $job {0.1} [pulse_figures $pulses $passes]} message] \
        [string match {*fails a high pulse of 10.16* ns*} $message]
} -result {1 1}

test char-21 {a settled delay just past the half period is a miss, just below it is not} -body {
    list [keys_of [glean::char::misses [list [settled_job 2.5001 0.7 {high {} low {}}]]]] \
        [keys_of [glean::char::misses [list [settled_job 2.4999 2.4999 {high {} low {}}]]]] \
        [keys_of [glean::char::misses [list [settled_job 0.7 2.5001 {high {} low {}}]]]]
} -result {char:half_period:glean_lsup_ss_x1/slow {} char:half_period:glean_lsup_ss_x1/slow}

test char-22 {a pulse width above the half period at the stated edge or faster is a miss} -body {
    list [keys_of [glean::char::misses [list [settled_job 1 1 {high {0.1 2.5001} low {}}]]]] \
        [keys_of [glean::char::misses [list [settled_job 1 1 {high {0.1 2.4999} low {0.02 2.5}}]]]] \
        [keys_of [glean::char::misses [list [settled_job 1 1 {high {0.4647 3.0} low {}}]]]] \
        [keys_of [glean::char::misses [list [settled_job 1 1 {high {} low {0.02 2.6}}]]]]
} -result {char:min_pulse_width:glean_lsup_ss_x1/slow {} {} char:min_pulse_width:glean_lsup_ss_x1/slow}

test char-23 {two holds that differ just past 1% are a problem, in either order} -body {
    list [glean::char::hold_verdict {rise {20 1.0 40 1.0098}}] \
        [llength [glean::char::hold_verdict {rise {20 1.0 40 1.0102}}]] \
        [llength [glean::char::hold_verdict {fall {20 1.0102 40 1.0}}]] \
        [glean::char::hold_verdict {fall {20 1.0098 40 1.0}}]
} -result {{} 1 1 {}}

test char-24 {the judge counts misses missing from the pending list} -setup {
    set summary [makeFile "glean_lsup_ss_x1 slow max_transition_ns 2.273\nmiss char:half_period:glean_lsup_ss_x1/slow: settled rise\nmiss char:hold:glean_lsup_ss_x1/slow: rise\n" summary.txt]
    set pending [makeFile "char:half_period:glean_lsup_ss_x1/slow   reason\n" pending]
} -body {
    list [glean::char::judge $summary $pending] [catch {glean::char::judge [file join [temporaryDirectory] absent.txt] $pending}]
} -cleanup {
    removeFile summary.txt
    removeFile pending
} -output "listed miss char:half_period:glean_lsup_ss_x1/slow: settled rise\nmiss char:hold:glean_lsup_ss_x1/slow: rise (not in signoff/pending)\ncharacterisation: 2 misses, 1 not listed\n" -result {1 1}

test char-25 {a run whose measure missed, whose operating point failed or that stopped short fails} -body {
    lmap name {measure_missed operating_point cut_short} {
        catch {glean::char::read_folder [run_case $name]} message
        set message
    }
} -match regexp -result {{.*measure m_out_3 found no value.*} {.*operating point did not converge.*} {.*short of its stop.*}}

test char-26 {a complete run is read} -body {
    dict get [glean::char::read_folder [run_case complete]] out_1
} -result 1.2e-09

test char-27 {view names carry the supplies and temperature of the corner} -body {
    lmap view {typ slow fast ss_cold sf_cold_lo} {glean::char::view_name $view [glean::char::corner_of $corners $view]}
} -result {glean_typ_1p20V_3p30V_25C glean_slow_1p08V_3p00V_125C glean_fast_1p32V_3p60V_m40C glean_ss_cold_1p08V_3p60V_m40C glean_sf_cold_lo_1p08V_3p60V_m40C}

test char-28 {a view that is no corner fails} -body {
    catch {glean::char::corner_of $corners nokit}
} -result 1

test char-29 {the base grid puts the stated edge in the middle and stops below max_transition} -body {
    list [glean::char::base_slews 2.273] [catch {glean::char::base_slews 0.2}]
} -result {{0.02 0.04472 0.1 0.4647 2.159} 1}

test char-30 {the side input of a two-input cell is held where A goes through} -body {
    set isolation [glean::library::find glean_lsdn_ss_iso_x1]
    list [glean::char::side_levels $isolation] [glean::char::side_levels $up] \
        [catch {glean::char::side_levels [dict merge $isolation {function {A & !A & EN}}]}]
} -result {{EN 1} {} 1}

cleanupTests
