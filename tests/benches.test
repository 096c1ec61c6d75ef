package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bench.tcl]
source [file join $root signoff comparison.tcl]

set cases [file join $root tests cases benches]
set folder [makeDirectory bench_scratch]
set corners [glean::sizing::read_corners [file join $root signoff glean.limits.toml]]
set up [glean::library::find glean_lsup_ss_x1]
set down [glean::library::find glean_lsdn_ss_x1]
set run {dir run header corner.inc netlist cell.spice corner typ process tt vdd 1.2 vddh 3.3 temp 25}
set own_text [glean::bench::slurp [file join $cases glean_lsup_ss_x1.spice]]
set own [glean::bench::netlist $own_text glean_lsup_ss_x1]
set kit_up [glean::bench::netlist [glean::bench::slurp [file join $cases sg13g2_LevelUp.spice]] sg13g2_LevelUp]
set kit_down [glean::bench::netlist [glean::bench::slurp [file join $cases sg13g2_LevelDown.spice]] sg13g2_LevelDown]

# one edit that must land exactly once, so a stale pattern fails the test instead of passing it
proc change {text old new} {
    set first [string first $old $text]
    if {$first < 0 || [string first $old $text [expr {$first + 1}]] >= 0} {
        error "'$old' is not found exactly once"
    }
    string replace $text $first [expr {$first + [string length $old] - 1}] $new
}

# the error code and message of a refusal, or ok and the result
proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    list ok $message
}

proc rounded {values {digits 4}} {
    lmap value $values {
        if {[string is double -strict $value]} { format %.${digits}g $value } else { set value }
    }
}

# swing measures with Y at its rails, then the given changes
proc swing_measured {y_rail changes} {
    set measured {}
    foreach case {zero supply} {
        foreach cycle {3 4 5 6} {
            dict set measured high_${case}_$cycle $y_rail
            dict set measured low_${case}_$cycle 0
        }
    }
    dict merge $measured $changes
}

# start-up measures of a cell whose Y is good from the start and whose junctions stay off, then
# the given changes
proc startup_measured {cell y_rail changes} {
    global startup_names
    set measured {}
    foreach case [glean::bench::startup_cases $cell] {
        set name [dict get $case name]
        if {[dict get $case a] ne "toggling"} {
            dict set measured last_bad_$name 0
            continue
        }
        set index 0
        foreach sample [glean::bench::startup_samples] {
            incr index
            dict set measured sample_${name}_$index [expr {[lindex $sample 1] eq "high" ? $y_rail : 0}]
        }
    }
    set index 0
    foreach junction $startup_names {
        dict set measured forward_$index -0.5
        incr index
    }
    dict merge $measured $changes
}

proc toggling {name} {
    dict create first VDD ctrl zero a toggling name $name
}

# pulse measures in which every pulse switches, then the given changes
proc pulse_measured {pulses y_rail changes} {
    set measured {}
    foreach pulse $pulses {
        set suffix [dict get $pulse name]
        if {[dict get $pulse polarity] eq "high"} {
            dict set measured pre_$suffix 0
            dict set measured peak_$suffix $y_rail
            dict set measured end_$suffix 0
        } else {
            dict set measured pre_$suffix $y_rail
            dict set measured peak_$suffix 0
            dict set measured end_$suffix $y_rail
        }
    }
    dict merge $measured $changes
}

proc verdicts {figures} {
    lmap name {switched_at_limits switched_past_limits} { dict get $figures $name }
}

# crossing times in seconds and energies of one toggling cell
proc toggle_measured {prefix scale {changes {}}} {
    set measured {}
    foreach {name at} {
            a_rise_1 1.05 y_rise_1 1.55 a_fall_1 3.55 y_fall_1 3.75
            a_rise_3 11.05 y_rise_3 11.45 a_fall_3 13.55 y_fall_3 13.85
            y_rise_low 11.40 y_rise_high 11.50 y_fall_high 13.80 y_fall_low 13.88} {
        dict set measured $prefix$name [expr {$at * 1e-9}]
    }
    dict set measured ${prefix}e_vdd [expr {3.0e-14 * $scale}]
    dict set measured ${prefix}e_vddh [expr {8.0e-14 * $scale}]
    dict set measured ${prefix}q_a [expr {1.0e-14 * $scale}]
    dict merge $measured $changes
}

# the tran lines of a deck, each of which must follow a point count
proc tran_lines {text} {
    set lines [split $text \n]
    set found {}
    foreach line $lines previous [concat {{}} $lines] {
        if {![string match "tran *" $line]} continue
        if {![regexp {^stop after [1-9][0-9]*$} $previous]} { error "'$line' follows '$previous'" }
        lappend found $line
    }
    return $found
}

proc environment_with {settings} {
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $settings
    glean::bench::environment
}

set signoff {
    SIGNOFF_DIR run SIGNOFF_HEADER corner.inc SIGNOFF_NETLIST cell.spice SIGNOFF_CORNER typ
    SIGNOFF_PROCESS tt SIGNOFF_VDD 1.2 SIGNOFF_VDDH 3.3 SIGNOFF_TEMP 25
}
set saved_environment [array get ::env SIGNOFF_*]
set restore_environment {
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $saved_environment
}

# a run folder holding one of the logs under tests/cases/benches/runs
proc run_case {name} {
    global cases folder
    set run [makeDirectory run_$name $folder]
    file copy -force [file join $cases runs $name.txt] [file join $run run.log]
    return $run
}

proc liberty_case {name text} {
    global folder
    set path [file join $folder $name.lib]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set liberty [file join $cases input_limits.lib]
set liberty_text [glean::bench::slurp $liberty]
set limits {max_transition 0.6 high {{0.3 0.9} {0.5 0.5}} low {{0.3 0.9} {2.0 3.2}}}
set pulses [glean::bench::limit_pulses $limits]
set startup_names {{vdd_first_zero_low VSS n1} {vddh_first_supply_toggling ab VDD}}

# netlists

test benches-1 {a subcircuit is read with its continuation lines, X and M devices and nets} -body {
    list [dict get $own ports] [dict get $own devices] [dict get $own nets]
} -result {{A Y VDD VDDH VSS} {{X0 sg13_lv_nmos {ab A VSS VSS}} {X1 sg13_lv_pmos {ab A VDD VDD}} {X2 sg13_lv_nmos {n1 ctrl A VSS}} {M3 sg13_hv_nmos {x VDD n1 VSS}} {M4 sg13_hv_pmos {outb x VDDH VDDH}} {X5 sg13_hv_nmos {x outb VSS VSS}} {X6 sg13_hv_pmos {ctrl outb A VDD}} {X7 sg13_hv_nmos {Y outb VSS VSS}} {X8 sg13_hv_pmos {Y outb VDDH VDDH}}} {a ab ctrl n1 outb vdd vddh vss x y}}

test benches-2 {the kit cells are read under their own names and ports} -body {
    list [dict get $kit_up ports] [dict get $kit_down ports] [llength [dict get $kit_down devices]]
} -result {{i iovdd o vdd vss} {vdd vss iovdd pad core} 7}

test benches-3 {a netlist of another cell, a cell given twice, no .ends, no device or no ports fails} -body {
    set other [string map {glean_lsup_ss_x1 glean_lsdn_ss_x1} $own_text]
    list [refusal {glean::bench::netlist $other glean_lsup_ss_x1}] \
        [refusal {glean::bench::netlist "$own_text$own_text" glean_lsup_ss_x1}] \
        [refusal {glean::bench::netlist [change $own_text ".ends\n" ""] glean_lsup_ss_x1}] \
        [refusal {glean::bench::netlist ".subckt glean_lsup_ss_x1 A Y VDD VDDH VSS\nCw0 A VSS 1f\n.ends\n" glean_lsup_ss_x1}] \
        [refusal {glean::bench::netlist [change $own_text ".subckt glean_lsup_ss_x1 A Y VDD\n+ VDDH VSS\n" ".subckt glean_lsup_ss_x1\n"] glean_lsup_ss_x1}]
} -result {{{GLEAN BENCH} {the netlist holds glean_lsdn_ss_x1, not glean_lsup_ss_x1}} {{GLEAN BENCH} {the netlist holds 2 subcircuits named glean_lsup_ss_x1}} {{GLEAN BENCH} {glean_lsup_ss_x1 has no .ends line}} {{GLEAN BENCH} {glean_lsup_ss_x1 has no device}} {{GLEAN BENCH} {glean_lsup_ss_x1 has no ports}}}

test benches-4 {a cell whose .ends is missing before the next subcircuit fails} -body {
    set text [change $own_text ".ends\n" ".subckt glean_lsdn_ss_x1 A Y VDD VDDH VSS\nX0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n"]
    glean::bench::netlist $text glean_lsup_ss_x1
} -returnCodes error -result {glean_lsup_ss_x1 has no .ends line}

test benches-5 {a netlist that begins with a continuation line fails} -body {
    glean::bench::netlist "+ A Y\n$own_text" glean_lsup_ss_x1
} -returnCodes error -result {the netlist begins with a continuation line}

# ports and nodes

test benches-6 {a GLEAN cell and the kit cells map their ports by name in any order} -body {
    list [glean::bench::instance glean_lsup_ss_x1 {A Y VDD VDDH VSS} s] \
        [glean::bench::instance glean_lsup_ss_x1 {VSS VDDH Y A VDD} s] \
        [glean::bench::instance sg13g2_LevelUp {i iovdd o vdd vss} s] \
        [glean::bench::instance sg13g2_LevelUp {vss vdd o iovdd i} s] \
        [glean::bench::instance sg13g2_LevelDown {vdd vss iovdd pad core} s] \
        [glean::bench::instance sg13g2_LevelDown {core pad iovdd vss vdd} s]
} -result {{x_s a_s y_s vdd_s vddh_s 0 glean_lsup_ss_x1} {x_s 0 vddh_s y_s a_s vdd_s glean_lsup_ss_x1} {x_s a_s vddh_s y_s vdd_s 0 sg13g2_LevelUp} {x_s 0 vdd_s y_s vddh_s a_s sg13g2_LevelUp} {x_s vdd_s 0 vddh_s a_s y_s sg13g2_LevelDown} {x_s y_s a_s vddh_s 0 vdd_s sg13g2_LevelDown}}

test benches-7 {the roles of a cell's ports} -body {
    list [glean::bench::roles glean_lsup_ss_x1 {VSS VDDH Y A VDD}] [glean::bench::roles sg13g2_LevelDown {core pad iovdd vss vdd}]
} -result {{VSS VSS VDDH VDDH Y Y A A VDD VDD} {A pad Y core VDD vdd VDDH iovdd VSS vss}}

test benches-8 {a port with no role fails} -body {
    list [refusal {glean::bench::instance glean_lsdn_ss_iso_x1 {A EN Y VDD VDDH VSS} s}] \
        [refusal {glean::bench::instance sg13g2_LevelUp {i iovdd iovss o vdd vss} s}]
} -result {{{GLEAN BENCH} {port EN of glean_lsdn_ss_iso_x1 has no role in a bench}} {{GLEAN BENCH} {port iovss of sg13g2_LevelUp has no role in a bench}}}

test benches-9 {a missing role fails} -body {
    list [refusal {glean::bench::roles glean_lsup_ss_x1 {A Y VDD VSS}}] \
        [refusal {glean::bench::roles sg13g2_LevelDown {vdd vss iovdd core}}] \
        [refusal {glean::bench::instance sg13g2_LevelUp {i iovdd o vss} s}]
} -result {{{GLEAN BENCH} {glean_lsup_ss_x1 has no port for VDDH}} {{GLEAN BENCH} {sg13g2_LevelDown has no port pad}} {{GLEAN BENCH} {sg13g2_LevelUp has no port vdd}}}

test benches-10 {a probe reads a port's node, an inner net, and VSS as the literal 0} -body {
    list [glean::bench::probe glean_lsup_ss_x1 $own s A] \
        [glean::bench::probe glean_lsup_ss_x1 $own s vddh] \
        [glean::bench::probe glean_lsup_ss_x1 $own s OUTB] \
        [glean::bench::probe glean_lsup_ss_x1 $own s VSS] \
        [glean::bench::probe sg13g2_LevelUp $kit_up s vss] \
        [glean::bench::probe sg13g2_LevelUp $kit_up s iovdd] \
        [glean::bench::probe sg13g2_LevelUp $kit_up s net4] \
        [glean::bench::node sg13g2_LevelDown [dict get $kit_down ports] s VSS]
} -result {v(a_s) v(vddh_s) v(x_s.outb) 0 0 v(vddh_s) v(x_s.net4) 0}

test benches-11 {a probe or check of a net the netlist does not hold fails} -body {
    list [refusal {glean::bench::probe glean_lsup_ss_x1 $own s xb}] \
        [refusal {glean::bench::known $own xb}] \
        [refusal {glean::bench::probe sg13g2_LevelUp $kit_up s VSSX}] \
        [refusal {glean::bench::known $own X}]
} -result {{{GLEAN BENCH} {the netlist has no net xb}} {{GLEAN BENCH} {the netlist has no net xb}} {{GLEAN BENCH} {the netlist has no net VSSX}} {ok {}}}

# initial conditions

test benches-12 {the latch nodes start at the rails of their state, with CTRL for a stored cell} -body {
    list [glean::bench::initial $up $own $run zero held_high 0] \
        [glean::bench::initial $up $own $run supply held_low 3.3] \
        [glean::bench::initial $up $own {vdd 1.08 vddh 3.6} zero held_low ""] \
        [glean::bench::initial [dict replace $up stored 0] $own $run zero held_high 3.3] \
        [glean::bench::initial [glean::library::find glean_lsup_cc_x1] $own $run zero held_high 3.3]
} -result {{v(x_zero.x)=3.3 v(x_zero.outb)=0 v(x_zero.ctrl)=0} {v(x_supply.x)=0 v(x_supply.outb)=3.3 v(x_supply.ctrl)=3.3} {v(x_zero.x)=0 v(x_zero.outb)=3.6} {v(x_zero.x)=3.3 v(x_zero.outb)=0} {}}

test benches-13 {a latch node or CTRL missing from the netlist fails} -body {
    set no_outb [glean::bench::netlist [string map {outb outn} $own_text] glean_lsup_ss_x1]
    set no_ctrl [glean::bench::netlist [string map {ctrl gate} $own_text] glean_lsup_ss_x1]
    list [refusal {glean::bench::initial $up $no_outb $run zero held_high 0}] \
        [refusal {glean::bench::initial $up $no_ctrl $run zero held_high 0}] \
        [refusal {glean::bench::initial $up $no_ctrl $run zero held_high ""}]
} -result {{{GLEAN BENCH} {the netlist has no net outb}} {{GLEAN BENCH} {the netlist has no net ctrl}} {ok {v(x_zero.x)=3.3 v(x_zero.outb)=0}}}

# run environment

test benches-14 {a full environment gives the run} -body {
    environment_with $signoff
} -cleanup $restore_environment -result {dir run header corner.inc netlist cell.spice corner typ process tt vdd 1.2 vddh 3.3 temp 25}

test benches-15 {each missing or empty SIGNOFF variable fails} -body {
    set found {}
    foreach name [dict keys $signoff] {
        lappend found [lindex [refusal {environment_with [dict remove $signoff $name]}] 1]
    }
    lappend found [lindex [refusal {environment_with [dict replace $signoff SIGNOFF_NETLIST ""]}] 1]
} -cleanup $restore_environment -result {{SIGNOFF_DIR is not set} {SIGNOFF_HEADER is not set} {SIGNOFF_NETLIST is not set} {SIGNOFF_CORNER is not set} {SIGNOFF_PROCESS is not set} {SIGNOFF_VDD is not set} {SIGNOFF_VDDH is not set} {SIGNOFF_TEMP is not set} {SIGNOFF_NETLIST is not set}}

test benches-16 {a supply that is not a number or an unknown process fails} -body {
    list [refusal {environment_with [dict replace $signoff SIGNOFF_VDD 1.2V]}] \
        [refusal {environment_with [dict replace $signoff SIGNOFF_TEMP cold]}] \
        [refusal {environment_with [dict replace $signoff SIGNOFF_PROCESS nokit]}] \
        [dict get [environment_with [dict replace $signoff SIGNOFF_TEMP -40 SIGNOFF_PROCESS fs]] temp]
} -cleanup $restore_environment -result {{{GLEAN BENCH} {vdd is '1.2V', not a number}} {{GLEAN BENCH} {temp is 'cold', not a number}} {{GLEAN BENCH} {process 'nokit' is unknown}} -40}

# swing

test benches-17 {swing takes the worst VOL and VOH drop over cases and cycles, in both orders} -body {
    set first [swing_measured 3.3 {low_zero_3 0.33 low_supply_6 0.165 high_zero_4 3.135 high_supply_5 2.97}]
    set second [swing_measured 3.3 {low_zero_3 0.165 low_supply_6 0.33 high_zero_4 2.97 high_supply_5 3.135}]
    list [rounded [glean::bench::swing_figures $up $run $first]] [rounded [glean::bench::swing_figures $up $run $second]]
} -result {{vol_fraction 0.1 voh_drop_fraction 0.1} {vol_fraction 0.1 voh_drop_fraction 0.1}}

test benches-18 {swing counts the distance from the rail either side of it} -body {
    list [rounded [glean::bench::swing_figures $up $run [swing_measured 3.3 {high_supply_6 3.63 low_zero_5 -0.066}]]] \
        [rounded [glean::bench::swing_figures $down $run [swing_measured 1.2 {high_zero_3 1.08}]]]
} -result {{vol_fraction 0.02 voh_drop_fraction 0.1} {vol_fraction 0 voh_drop_fraction 0.1}}

test benches-19 {a missing or garbled swing measure fails} -body {
    list [refusal {glean::bench::swing_figures $up $run [dict remove [swing_measured 3.3 {}] low_supply_6]}] \
        [refusal {glean::bench::swing_figures $up $run [swing_measured 3.3 {high_zero_4 nan}]}] \
        [refusal {glean::bench::swing_figures $up $run [swing_measured 3.3 {high_zero_4 {}}]}]
} -result {{{GLEAN BENCH} {swing: measure low_supply_6 is missing}} {{GLEAN BENCH} {swing: measure high_zero_4 is not a number: 'nan'}} {{GLEAN BENCH} {swing: measure high_zero_4 is printed 0 times}}}

# start-up

test benches-20 {start-up samples every edge of A from the second supply to the end of the run} -body {
    list [glean::bench::startup_times] [glean::bench::startup_samples] [llength [glean::bench::startup_cases $up]] \
        [llength [glean::bench::startup_cases [glean::library::find glean_lsup_cc_x1]]]
} -result {{11 26} {{13.0 high} {15.5 low} {18.0 high} {20.5 low} {23.0 high} {25.5 low}} 9 6}

test benches-21 {a held case is valid from its last bad instant} -body {
    set held [dict create first VDDH ctrl supply a low name vddh_first_supply_low]
    lmap last {0 14e-9 25.9e-9 26e-9} {
        rounded [glean::bench::startup_valid $up $run [startup_measured $up 3.3 [list last_bad_vddh_first_supply_low $last]] $held]
    }
} -result {0 3 14.9 15}

test benches-22 {a toggling case is valid from the start of its last good run} -body {
    set case [toggling vdd_first_zero_toggling]
    set measured [startup_measured $up 3.3 {}]
    list [glean::bench::startup_valid $up $run $measured $case] \
        [glean::bench::startup_valid $up $run [dict replace $measured sample_vdd_first_zero_toggling_2 3.3] $case] \
        [glean::bench::startup_valid $up $run [dict replace $measured sample_vdd_first_zero_toggling_6 3.3] $case] \
        [glean::bench::startup_valid $up $run [dict replace $measured sample_vdd_first_zero_toggling_1 0 sample_vdd_first_zero_toggling_4 3.3] $case]
} -result {0.0 4.5 15 9.5}

test benches-65 {a last good run that saw only one level of A is never valid} -body {
    set case [toggling vdd_first_zero_toggling]
    set stuck {}
    foreach index {1 2 3 4 5 6} { dict set stuck sample_vdd_first_zero_toggling_$index 0 }
    list [glean::bench::startup_valid $up $run [startup_measured $up 3.3 $stuck] $case] \
        [glean::bench::startup_valid $up $run [startup_measured $up 3.3 {sample_vdd_first_zero_toggling_5 0}] $case]
} -result {15 15}

test benches-66 {CTRL starts at A's rail only in the cases where that rail is up first} -body {
    lmap cell [list $up $down] {
        lmap case [glean::bench::startup_cases $cell] {
            if {[dict get $case ctrl] ne "supply"} continue
            dict get $case first
        }
    }
} -result {{VDD VDD VDD} {VDDH VDDH VDDH}}

test benches-23 {a sample is good just inside 10 % of either rail and bad just outside} -body {
    set case [toggling vdd_first_zero_toggling]
    set measured [startup_measured $up 3.3 {}]
    lmap {index share} {2 0.0999 2 0.1001 1 0.9001 1 0.8999} {
        glean::bench::startup_valid $up $run [dict replace $measured sample_vdd_first_zero_toggling_$index [expr {$share * 3.3}]] $case
    }
} -result {0.0 4.5 0.0 2.0}

test benches-24 {start-up reports the worst case, in both orders} -body {
    set early [startup_measured $up 3.3 {last_bad_vdd_first_zero_low 13e-9 sample_vdd_first_supply_toggling_2 3.3}]
    set late [startup_measured $up 3.3 {last_bad_vdd_first_zero_low 15.5e-9 sample_vdd_first_supply_toggling_1 0}]
    set figures [lindex [glean::bench::startup_figures $up $run $early $startup_names] 0]
    list [dict get $figures y_valid_ns] [dict get $figures y_valid_ns_vdd_first_zero_low] [dict get $figures y_valid_ns_vdd_first_supply_toggling] \
        [dict get [lindex [glean::bench::startup_figures $up $run $late $startup_names] 0] y_valid_ns] [llength $figures]
} -result {4.5 2.0 4.5 4.5 22}

test benches-25 {start-up reports the highest junction bias and where it lies, in both orders} -body {
    list [glean::bench::startup_figures $up $run [startup_measured $up 3.3 {forward_0 0.2 forward_1 0.1}] $startup_names] \
        [glean::bench::startup_figures $up $run [startup_measured $up 3.3 {forward_0 0.1 forward_1 0.2}] $startup_names]
} -match glob -result {{{y_valid_ns 0.0 junction_v 0.2 *} {vdd_first_zero_low VSS n1}} {{y_valid_ns 0.0 junction_v 0.2 *} {vddh_first_supply_toggling ab VDD}}}

test benches-26 {a missing or garbled start-up measure, or no junction, fails} -body {
    list [refusal {glean::bench::startup_figures $up $run [dict remove [startup_measured $up 3.3 {}] sample_vddh_first_zero_toggling_4] $startup_names}] \
        [refusal {glean::bench::startup_figures $up $run [dict remove [startup_measured $up 3.3 {}] last_bad_vdd_first_supply_high] $startup_names}] \
        [refusal {glean::bench::startup_figures $up $run [startup_measured $up 3.3 {sample_vdd_first_zero_toggling_3 high}] $startup_names}] \
        [refusal {glean::bench::startup_figures $up $run [dict remove [startup_measured $up 3.3 {}] forward_1] $startup_names}] \
        [refusal {glean::bench::startup_figures $up $run [startup_measured $up 3.3 {}] {}}]
} -result {{{GLEAN BENCH} {startup: measure sample_vddh_first_zero_toggling_4 is missing}} {{GLEAN BENCH} {startup: measure last_bad_vdd_first_supply_high is missing}} {{GLEAN BENCH} {startup: measure sample_vdd_first_zero_toggling_3 is not a number: 'high'}} {{GLEAN BENCH} {startup: measure forward_1 is missing}} {{GLEAN BENCH} {startup: the netlist has no junction}}}

# input limits

test benches-27 {each corner takes its own view, one of its process, or one at its temperature} -body {
    lmap corner $corners {
        list [dict get $corner name] [glean::bench::nearest_view $corners [dict get $corner name]]
    }
} -result {{typ typ} {slow slow} {fast fast} {fast_hot fast} {ss_cold ss_cold} {sf_cold_lo sf_cold_lo} {sf_cold_hi sf_cold_lo} {fs_cold_lo ss_cold} {fs_cold_hi fast} {sf_hot_lo sf_cold_lo} {sf_hot_hi sf_cold_lo} {fs_hot_lo slow} {fs_hot_hi slow}}

test benches-28 {an unknown corner, or one that shares neither process nor temperature with a view, fails} -body {
    set lone [concat [lrange $corners 0 5] [list {name fs_warm process fs vdd 1.2 vddh 3.3 temp 85}]]
    list [refusal {glean::bench::nearest_view $corners fs_warm}] [refusal {glean::bench::nearest_view $lone fs_warm}]
} -result {{{GLEAN BENCH} {corner fs_warm is not in the locked limits}} {{GLEAN BENCH} {no Liberty view shares the process or the temperature of corner fs_warm}}}

test benches-29 {a table is read between its points and along its end lines past both ends} -body {
    set table {{1 2 4} {10 20 40}}
    list [rounded [lmap at {1.5 2 3 0 6} {glean::bench::lookup $table $at}]] [glean::bench::lookup {{2} {7}} 9]
} -result {{15 20 30 0 60} 7}

test benches-30 {a table whose index does not ascend or whose lengths differ fails} -body {
    list [refusal {glean::bench::lookup {{1 3 2} {1 2 3}} 1}] \
        [refusal {glean::bench::lookup {{1 1 2} {1 2 3}} 1}] \
        [refusal {glean::bench::lookup {{1 2 3} {1 2}} 1}] \
        [refusal {glean::bench::lookup {{} {}} 1}]
} -result {{{GLEAN BENCH} {a table's index does not ascend}} {{GLEAN BENCH} {a table's index does not ascend}} {{GLEAN BENCH} {a table has 3 points and 2 values}} {{GLEAN BENCH} {a table has 0 points and 0 values}}}

test benches-31 {pulses at the limits never fall below the ramp, and 10 % past each limit} -body {
    lmap pulse $pulses {
        rounded [list [dict get $pulse name] [dict get $pulse slew] [dict get $pulse width] [dict get $pulse past]]
    }
} -result {{high_at_limits 0.6 1 0} {high_slower_edges 0.66 1.1 1} {high_shorter_pulse 0.6 0.9 1} {low_at_limits 0.6 2.6 0} {low_slower_edges 0.66 2.72 1} {low_shorter_pulse 0.6 2.34 1}}

test benches-32 {a pulse's times ascend whether it is wider or narrower than its ramp} -body {
    set found {}
    foreach {rest peak width} {0 1.2 2 0 1.2 1 0 1.2 0.5 1.2 0 0.5} {
        set points [glean::bench::pulse_points $rest $peak 3 0.6 $width]
        set times [lmap {at level} $points {string trimright $at n}]
        set ascending 1
        foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
            if {!($later > $earlier)} { set ascending 0 }
        }
        lappend found $points $ascending
    }
    set found
} -result {{0 0 3n 0 4n 1.2 5n 1.2 6n 0} 1 {0 0 3n 0 4n 1.2 5n 0} 1 {0 0 3n 0 3.5n 0.6 4n 0} 1 {0 1.2 3n 1.2 3.5n 0.6 4n 1.2} 1}

test benches-33 {A's limits are read from a Liberty view} -body {
    glean::bench::input_limits_of $liberty glean_lsup_ss_x1
} -result {max_transition 2.273 high {{0.02 0.1 2.159} {3.117 2.823 4.178}} low {{0.02 0.1} {0.4767 0.6233}}}

test benches-34 {a view without max_transition or a width table, or with a short, long or garbled row fails} -body {
    set found {}
    set rise "        rise_constraint (glean_lsup_ss_x1_width_high) \{\n          values (\"3.117, 2.823, 4.178\");\n        \}\n"
    foreach {name old new} [list \
            no_max_transition "      max_transition : 2.273;\n" "" \
            no_rise_constraint $rise "" \
            short_row "\"3.117, 2.823, 4.178\"" "\"3.117, 2.823\"" \
            long_row "\"0.4767, 0.6233\"" "\"0.4767, 0.6233, 0.7\"" \
            garbled_value "0.6233" "0.62x3"] {
        set path [liberty_case $name [change $liberty_text $old $new]]
        lappend found [string map [list "$path: " ""] [lindex [refusal {glean::bench::input_limits_of $path glean_lsup_ss_x1}] 1]]
    }
    set found
} -result {{pin A of glean_lsup_ss_x1 has no single max_transition} {glean_lsup_ss_x1 has 0 rise_constraint tables of min_pulse_width} {rise_constraint of glean_lsup_ss_x1 has 2 values for 3 transitions} {fall_constraint of glean_lsup_ss_x1 has 3 values for 2 transitions} {fall_constraint: '0.62x3' is not a number}}

test benches-35 {a cell the view does not hold, or no view at all, fails} -body {
    list [refusal {glean::bench::input_limits_of $liberty glean_lsdn_ss_x1}] \
        [lindex [refusal {glean::bench::input_limits_of [file join $folder none.lib] glean_lsup_ss_x1}] 1]
} -match glob -result {{{GLEAN BENCH} {*input_limits.lib holds no cell glean_lsdn_ss_x1}} {no such file}}

test benches-36 {switched_at_limits needs both pulses at the limits, whichever fails} -body {
    list [verdicts [glean::bench::input_limits_figures $up $run [pulse_measured $pulses 3.3 {}] $pulses]] \
        [verdicts [glean::bench::input_limits_figures $up $run [pulse_measured $pulses 3.3 {peak_high_at_limits 1.0}] $pulses]] \
        [verdicts [glean::bench::input_limits_figures $up $run [pulse_measured $pulses 3.3 {peak_low_at_limits 2.0}] $pulses]]
} -result {{1 1} {0 1} {0 1}}

test benches-37 {switched_past_limits needs all four pulses past the limits} -body {
    lmap name {high_slower_edges high_shorter_pulse low_slower_edges low_shorter_pulse} {
        verdicts [glean::bench::input_limits_figures $up $run [pulse_measured $pulses 3.3 [list end_$name 1.65]] $pulses]
    }
} -result {{1 0} {1 0} {1 0} {1 0}}

test benches-38 {a pulse passes just inside 10 % and 90 % of the rail and fails just outside} -body {
    lmap {name measure share} {
            high_at_limits pre 0.0999 high_at_limits pre 0.1001 high_at_limits peak 0.9001 high_at_limits peak 0.8999
            high_at_limits end 0.0999 high_at_limits end 0.1001 low_at_limits pre 0.9001 low_at_limits pre 0.8999
            low_at_limits peak 0.0999 low_at_limits peak 0.1001 low_at_limits end 0.9001 low_at_limits end 0.8999} {
        set measured [pulse_measured $pulses 3.3 [list ${measure}_$name [expr {$share * 3.3}]]]
        dict get [glean::bench::input_limits_figures $up $run $measured $pulses] switched_$name
    }
} -result {1 0 1 0 1 0 1 0 1 0 1 0}

test benches-39 {the input limits report the widths and edge used} -body {
    set figures [glean::bench::input_limits_figures $up $run [pulse_measured $pulses 3.3 {}] $pulses]
    rounded [dict remove $figures switched_at_limits switched_past_limits]
} -result {switched_high_at_limits 1 high_width_ns 1 switched_high_slower_edges 1 switched_high_shorter_pulse 1 switched_low_at_limits 1 low_width_ns 2.6 switched_low_slower_edges 1 switched_low_shorter_pulse 1 edge_ns 0.6}

test benches-40 {a missing or garbled pulse measure fails} -body {
    list [refusal {glean::bench::input_limits_figures $up $run [dict remove [pulse_measured $pulses 3.3 {}] end_low_shorter_pulse] $pulses}] \
        [refusal {glean::bench::input_limits_figures $up $run [pulse_measured $pulses 3.3 {pre_high_at_limits 0,1}] $pulses}]
} -result {{{GLEAN BENCH} {input_limits: measure end_low_shorter_pulse is missing}} {{GLEAN BENCH} {input_limits: measure pre_high_at_limits is not a number: '0,1'}}}

# gate stress

test benches-41 {a thin device gives its six terminal pairs and its junctions} -body {
    list [glean::bench::stress_terms {{X2 sg13_lv_nmos {n1 ctrl A VSS}}}] \
        [glean::bench::stress_terms {{X1 sg13_lv_pmos {ab A VDD VDD}}}] \
        [glean::bench::stress_terms {{X3 sg13_lv_nmos {VSS ctrl VSS VSS}}}] \
        [glean::bench::stress_terms {{M4 sg13_hv_pmos {outb x VDDH VDDH}} {X5 sg13_hv_nmos {x outb VSS VSS}}}]
} -result {{{{A ctrl} {A n1} {A VSS} {ctrl n1} {ctrl VSS} {n1 VSS}} {{VSS A} {VSS n1}}} {{{A ab} {A VDD} {ab VDD}} {{ab VDD} {VSS VDD}}} {{{ctrl VSS}} {}} {{} {{outb VDDH} {VSS VDDH} {VSS x}}}}

test benches-42 {the junctions of a netlist are forward when the p side is higher} -body {
    lindex [glean::bench::stress_terms [dict get $own devices]] 1
} -result {{A VDD} {ab VDD} {ctrl VDD} {outb VDDH} {VSS A} {VSS ab} {VSS n1} {VSS VDD} {VSS VDDH} {VSS x} {VSS Y} {Y VDDH}}

test benches-43 {an unknown model, an upper-case model or three terminals fail} -body {
    list [refusal {glean::bench::stress_terms {{X0 sg13_lv_nmos {ab A VSS VSS}} {X9 rppd {a b VSS}}}}] \
        [refusal {glean::bench::stress_terms {{X1 dantenna {VSS padres}}}}] \
        [refusal {glean::bench::stress_terms {{X0 SG13_LV_NMOS {ab A VSS VSS}}}}] \
        [refusal {glean::bench::stress_terms {{X0 sg13_lv_nmos {ab A VSS}}}}]
} -result {{{GLEAN BENCH} {gate_stress: device X9 is a rppd, which the bench does not know}} {{GLEAN BENCH} {gate_stress: device X1 is a dantenna, which the bench does not know}} {{GLEAN BENCH} {gate_stress: device X0 is a SG13_LV_NMOS, which the bench does not know}} {{GLEAN BENCH} {gate_stress: device X0 has 3 terminals}}}

test benches-44 {a netlist with fewer thin devices than the schematic fails} -body {
    set drawn [glean::bench::netlist [change $own_text "Cw0" "X9 VSS ctrl VSS VSS sg13_lv_nmos w=0.6u l=0.6u\nCw0"] glean_lsup_ss_x1]
    set split [glean::bench::netlist [change $own_text "Cw0" "X9 ab A VSS VSS sg13_lv_nmos w=0.3u l=0.4u\nCw0"] glean_lsup_ss_x1]
    list [refusal {glean::bench::check_thin $own $drawn}] [refusal {glean::bench::check_thin $own $own}] [refusal {glean::bench::check_thin $split $own}]
} -result {{{GLEAN BENCH} {gate_stress: the netlist holds 3 thin-oxide devices and the schematic 4}} {ok {}} {ok {}}}

set stress_names {1 {low across A ctrl} 2 {high across ab VDD} 3 {low junction VSS n1} 4 {high junction ab VDD}}
set stress_measured {
    peak_fine_1 1.30 peak_coarse_1 1.25 held_1 1.20 peak_fine_2 1.10 peak_coarse_2 1.40 held_2 1.00
    forward_fine_3 0.05 forward_coarse_3 0.10 forward_fine_4 0.20 forward_coarse_4 -0.10
}

test benches-45 {gate stress margins are each limit less the worst value} -body {
    lassign [glean::bench::gate_stress_figures $run $stress_measured $stress_names] figures worst
    list [rounded $figures] $worst
} -result {{thin_oxide_peak_margin_v 0.25 thin_oxide_peak_v 1.4 thin_oxide_held_margin_v 0.01 thin_oxide_held_v 1.2 junction_margin_v 0.1 junction_v 0.2} {thin_oxide_peak {high across ab VDD} thin_oxide_held {low across A ctrl} junction {high junction ab VDD}}}

test benches-46 {gate stress takes the worst term whichever comes first} -body {
    set swapped [dict merge $stress_measured {
        peak_fine_1 1.10 peak_coarse_1 1.40 held_1 1.00 peak_fine_2 1.30 peak_coarse_2 1.25 held_2 1.20
        forward_fine_3 0.20 forward_coarse_3 -0.10 forward_fine_4 0.05 forward_coarse_4 0.10
    }]
    lassign [glean::bench::gate_stress_figures $run $swapped $stress_names] figures worst
    list [rounded $figures] $worst
} -result {{thin_oxide_peak_margin_v 0.25 thin_oxide_peak_v 1.4 thin_oxide_held_margin_v 0.01 thin_oxide_held_v 1.2 junction_margin_v 0.1 junction_v 0.2} {thin_oxide_peak {low across A ctrl} thin_oxide_held {high across ab VDD} junction {low junction VSS n1}}}

test benches-47 {the higher of the fine and coarse windows counts, in both orders} -body {
    list [glean::bench::both {peak_fine_7 1.3 peak_coarse_7 1.1} peak 7] [glean::bench::both {peak_fine_7 1.1 peak_coarse_7 1.3} peak 7] \
        [glean::bench::both {forward_fine_7 -0.2 forward_coarse_7 -0.1} forward 7]
} -result {1.3 1.3 -0.1}

test benches-48 {a cell without thin devices keeps the whole limit, and one without junctions fails} -body {
    set junctions_only {3 {low junction VSS n1} 4 {high junction ab VDD}}
    list [rounded [lindex [glean::bench::gate_stress_figures $run $stress_measured $junctions_only] 0]] \
        [refusal {glean::bench::gate_stress_figures $run $stress_measured {1 {low across A ctrl} 2 {high across ab VDD}}}]
} -result {{thin_oxide_peak_margin_v 1.65 thin_oxide_held_margin_v 1.21 junction_margin_v 0.1 junction_v 0.2} {{GLEAN BENCH} {gate_stress: the netlist has no junction}}}

test benches-49 {a missing gate stress measure fails} -body {
    list [refusal {glean::bench::gate_stress_figures $run [dict remove $stress_measured peak_coarse_2] $stress_names}] \
        [refusal {glean::bench::gate_stress_figures $run [dict remove $stress_measured held_1] $stress_names}] \
        [refusal {glean::bench::gate_stress_figures $run [dict remove $stress_measured forward_fine_4] $stress_names}]
} -result {{{GLEAN BENCH} {gate_stress: measure peak_coarse_2 is missing}} {{GLEAN BENCH} {gate_stress: measure held_1 is missing}} {{GLEAN BENCH} {gate_stress: measure forward_fine_4 is missing}}}

# toggle

test benches-50 {delays, slews and energies come from the crossing times and integrals} -body {
    rounded [glean::bench::toggle_cell_figures [toggle_measured "" 1] 1.2 ""]
} -result {settled_rise_ns 0.5 settled_fall_ns 0.2 delay_rise_ns 0.4 delay_fall_ns 0.3 slew_rise_ns 0.1 slew_fall_ns 0.08 energy_vdd_fj 15 energy_vddh_fj 40 energy_from_a_fj 6 energy_fj 61}

test benches-51 {a delay just past one period or below zero fails} -body {
    list [refusal {glean::bench::toggle_cell_figures [toggle_measured "" 1 {y_rise_3 16.0501e-9}] 1.2 ""}] \
        [rounded [dict get [glean::bench::toggle_cell_figures [toggle_measured "" 1 {y_rise_3 16.0499e-9}] 1.2 ""] delay_rise_ns]] \
        [refusal {glean::bench::toggle_cell_figures [toggle_measured kit_ 1 {kit_y_fall_3 13.50e-9}] 1.2 kit_}] \
        [refusal {glean::bench::toggle_cell_figures [toggle_measured "" 1 {y_fall_low 13.75e-9}] 1.2 ""}]
} -result {{{GLEAN BENCH} {toggle: delay_rise_ns is 5 ns, outside one period}} 5 {{GLEAN BENCH} {toggle: kit_delay_fall_ns is -0.05 ns, outside one period}} {{GLEAN BENCH} {toggle: slew_fall_ns is -0.05 ns, outside one period}}}

test benches-52 {the kit figures are taken from the kit measures} -body {
    set measured [dict merge [toggle_measured "" 1] [toggle_measured kit_ 2 {kit_y_rise_3 11.65e-9}]]
    set figures [glean::bench::toggle_figures $up $run $measured]
    rounded [list [dict get $figures delay_rise_ns] [dict get $figures kit_delay_rise_ns] [dict get $figures energy_fj] \
        [dict get $figures kit_energy_fj] [dict get $figures kit_energy_from_a_fj] [llength $figures]]
} -result {0.4 0.6 61 122 12 40}

test benches-53 {a missing kit measure fails} -body {
    glean::bench::toggle_figures $up $run [toggle_measured "" 1]
} -returnCodes error -result {toggle: measure kit_y_rise_1 is missing}

test benches-54 {the ESD diode models are altered only when a diode is present} -body {
    list [glean::bench::esd_lines [dict get $kit_down devices]] \
        [glean::bench::esd_lines {{X4 dpantenna {padres iovdd}}}] \
        [glean::bench::esd_lines [dict get $kit_up devices]] \
        [glean::bench::esd_lines [dict get $own devices]]
} -result {{{altermod darea tt=0} {altermod dperim tt=0}} {{altermod darea tt=0} {altermod dperim tt=0}} {} {}}

# decks and runs

test benches-55 {each bench's deck bounds every tran with a point count and passes the deck check} -body {
    set includes {corner.inc glean_lsup_ss_x1.spice}
    set decks [list \
        [glean::bench::swing_deck $up $own $run $includes] \
        [lindex [glean::bench::startup_deck $up $own $run $includes] 0] \
        [glean::bench::input_limits_deck $up $own $run $includes $pulses] \
        [lindex [glean::bench::gate_stress_deck $up $own $run $includes] 0] \
        [glean::bench::toggle_deck $up $run $includes glean_lsup_ss_x1 $own {}] \
        [glean::bench::toggle_deck $down $run {corner.inc sg13g2_LevelDown.spice} sg13g2_LevelDown $kit_down kit_]]
    lmap text $decks {
        glean::sizing::check_deck $text
        tran_lines $text
    }
} -result {{{tran 20p 31.5n 0 20p}} {{tran 50p 26n 0 50p}} {{tran 20p 12.02n 0 20p}} {{tran 20p 42.1667n 0 20p} {tran 500p 541.167n 0 500p}} {{tran 5p 21.2n 0 5p}} {{tran 5p 21.2n 0 5p}}}

test benches-56 {each bench has its largest time step} -body {
    list [lmap bench {swing toggle startup input_limits gate_stress hold} {glean::bench::step $bench}] \
        [catch {glean::bench::step leakage}]
} -result {{20 5 50 20 20 500} 1}

# ngspice must never start in these tests, even should the run folder check give way
test benches-57 {a deck that fails the deck check, or a folder that is no run folder, is not run} -setup {
    rename ::exec ::unit_exec
    proc ::exec {args} { error "exec $args" }
} -body {
    set runs [makeDirectory runs $folder]
    file mkdir [file join $runs swing]
    close [open [file join $runs swing notes.txt] w]
    set text [glean::bench::swing_deck $up $own $run {corner.inc glean_lsup_ss_x1.spice}]
    list [lindex [refusal {glean::bench::run_deck $runs swing [string map {"stop after" "set interp\nstop after"} $text]}] 1] \
        [string map [list $runs RUNS] [lindex [refusal {glean::bench::run_deck $runs swing $text}] 1]] \
        [file exists [file join $runs swing notes.txt]]
} -cleanup {
    rename ::exec {}
    rename ::unit_exec ::exec
} -match glob -result {{swing: line * set interp counts interpolated rows} {swing: RUNS/swing holds notes.txt, so it is no run folder} 1}

test benches-58 {a clean run gives its figures, and one that ends within its stop passes} -body {
    list [glean::bench::read_run [run_case clean] swing] [dict get [glean::bench::read_run [run_case just_within] swing] last_time]
} -result {{last_time 3.15e-08 stop_time 3.15e-08 high_zero_3 3.29 low_zero_3 0.004} 3.14998e-08}

test benches-59 {a run with a missing node, an invalid vector, a backward PWL or a short end fails} -body {
    lmap name {ic_missing checkvalid pwl just_short} {
        refusal {glean::bench::read_run [run_case $name] swing}
    }
} -result {{{GLEAN BENCH} {swing: ngspice warned 'Warning : IC on non-existent node - x_zero.outb, ignored'}} {{GLEAN BENCH} {swing: ngspice warned 'Warning from checkvalid: vector across_3 is not available or has zero length.'}} {{GLEAN BENCH} {swing: ngspice warned 'Warning : voltage source va_zero has non-increasing PWL time points.'}} {{GLEAN BENCH} {swing: the run ended at 3.14996e-08 s, short of its stop at 3.15e-08 s}}}

test benches-60 {a folder without a run log fails} -body {
    glean::bench::read_run [makeDirectory run_empty $folder] swing
} -returnCodes error -result {swing: no run.log}

# kit comparison

test benches-61 {the comparison text equals the committed file} -body {
    expr {[glean::comparison::text {glean_lsup_ss_x1 glean_lsdn_ss_x1}] eq [glean::bench::slurp [file join $root signoff comparison.toml]]}
} -result 1

test benches-62 {the down-shifter has no ratio of its VDDH energy} -body {
    set text [glean::comparison::text {glean_lsup_ss_x1 glean_lsdn_ss_x1}]
    list [regexp -all {figure = "kit_ratio_lsup_ss_x1_energy_vddh_at_} $text] \
        [regexp -all {figure = "kit_ratio_lsdn_ss_x1_energy_vddh_at_} $text] \
        [regexp -all {figure = "kit_ratio_lsdn_ss_x1_energy_vdd_at_} $text] \
        [regexp -all {name = "toggle_lsdn_ss_x1_kit_energy_vddh_fj_at_} $text]
} -result {13 0 13 13}

test benches-63 {a cell with no kit comparison or a name without glean_ fails} -body {
    list [refusal {glean::comparison::text {glean_lsup_ss_x1 glean_lsdn_ss_iso_x1}}] \
        [refusal {glean::comparison::text {lsup_ss_x1}}] \
        [refusal {glean::comparison::short lsup_ss_x1}]
} -match glob -result {{* {cell glean_lsdn_ss_iso_x1 has no comparison cell}} {* {cell lsup_ss_x1 is not in the cell table}} {* {cell lsup_ss_x1 has no glean_ prefix}}}

test benches-64 {a kit column that is not an sg13g2_ name fails} -body {
    set row [lindex $glean::library::cells 0]
    list [refusal {glean::library::cell [dict replace $row kit LevelUp]}] \
        [refusal {glean::library::cell [dict replace $row kit sg13g2_]}] \
        [refusal {glean::library::cell [dict replace $row kit {sg13g2_Level Up}]}] \
        [dict get [glean::library::cell [dict replace $row kit {}]] kit]
} -result {{NONE {cell glean_lsup_ss_x1: comparison cell 'LevelUp' is not a kit cell name}} {NONE {cell glean_lsup_ss_x1: comparison cell 'sg13g2_' is not a kit cell name}} {NONE {cell glean_lsup_ss_x1: comparison cell 'sg13g2_Level Up' is not a kit cell name}} {}}

removeDirectory bench_scratch
cleanupTests
