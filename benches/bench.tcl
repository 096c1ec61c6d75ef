#!/usr/bin/env tclsh

namespace eval glean::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $glean::bench::root char check.tcl]
source [file join $glean::bench::root char tables.tcl]
source [file join $glean::bench::root char decks.tcl]

namespace eval glean::bench {
    variable benches {swing startup input_limits gate_stress toggle}
    variable views {typ slow fast ss_cold sf_cold_lo}
    variable period_ns 5
    variable stated_slew_ns 0.1
    variable load_ff 10
    variable start_ns 1

    # kit cells by their own port names
    variable kit_ports {
        sg13g2_LevelUp {A i Y o VDD vdd VDDH iovdd VSS vss}
        sg13g2_LevelDown {A pad Y core VDD vdd VDDH iovdd VSS vss}
    }

    # largest time step of each bench; the slews of the toggle bench need the finest
    variable steps_ps {swing 20 toggle 5 startup 50 input_limits 20 gate_stress 20 hold 500}
    variable points 400000
    variable options {klu method=gear}

    variable peak_limit_v 1.65
    variable held_allowance_v 0.010
    variable junction_limit_v 0.3
}

proc glean::bench::fail {message} {
    return -code error -errorcode {GLEAN BENCH} $message
}

proc glean::bench::slurp {path} {
    if {![file isfile $path]} { fail "no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc glean::bench::spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc glean::bench::ns {value} {
    return [glean::char::ns $value]
}

proc glean::bench::volts {value} {
    return [format %.6g $value]
}

# run environment

proc glean::bench::environment {} {
    set run [dict create]
    foreach {key name} {dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST corner SIGNOFF_CORNER
            process SIGNOFF_PROCESS vdd SIGNOFF_VDD vddh SIGNOFF_VDDH temp SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
        dict set run $key $::env($name)
    }
    foreach key {vdd vddh temp} {
        if {![string is double -strict [dict get $run $key]]} { fail "$key is '[dict get $run $key]', not a number" }
    }
    if {[dict get $run process] ni {tt ss ff sf fs}} { fail "process '[dict get $run process]' is unknown" }
    return $run
}

proc glean::bench::rail {run rail} {
    if {[catch {glean::char::rail_volts $run $rail} volts]} { fail $volts }
    return $volts
}

# netlists

proc glean::bench::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {[llength $lines] == 0} { fail "the netlist begins with a continuation line" }
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc glean::bench::netlist {text name} {
    set ports {}
    set devices {}
    set inside 0
    set found 0
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} { fail "$name has no .ends line" }
            if {[string tolower [lindex $words 1]] ne [string tolower $name]} {
                if {!$found} { fail "the netlist holds [lindex $words 1], not $name" }
                continue
            }
            set ports [lrange $words 2 end]
            set inside 1
            incr found
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp {^[xm]} $first]} continue

        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend nodes $word
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        lappend devices [list [lindex $words 0] $model $nodes]
    }
    if {$found != 1} { fail "the netlist holds $found subcircuits named $name" }
    if {$inside} { fail "$name has no .ends line" }
    if {[llength $ports] == 0} { fail "$name has no ports" }
    if {[llength $devices] == 0} { fail "$name has no device" }
    set nets [lmap port $ports {string tolower $port}]
    foreach device $devices {
        foreach net [lindex $device 2] { lappend nets [string tolower $net] }
    }
    return [dict create ports $ports devices $devices nets [lsort -unique $nets]]
}

# ngspice only warns of an initial condition or a probe on a net that is not there
proc glean::bench::known {netlist net} {
    if {[string tolower $net] ni [dict get $netlist nets]} { fail "the netlist has no net $net" }
}

# the roles A, Y, VDD, VDDH and VSS of a cell's ports
proc glean::bench::roles {name ports} {
    variable kit_ports
    if {[dict exists $kit_ports $name]} {
        set map [dict get $kit_ports $name]
    } else {
        set map {}
        foreach port $ports { dict set map [string toupper $port] $port }
    }
    foreach role {A Y VDD VDDH VSS} {
        if {![dict exists $map $role]} { fail "$name has no port for $role" }
        if {[lsearch -exact -nocase $ports [dict get $map $role]] < 0} { fail "$name has no port [dict get $map $role]" }
    }
    return $map
}

# one instance: nodes a, y, vdd and vddh with its own suffix, and VSS on ground
proc glean::bench::instance {name ports suffix} {
    set map [roles $name $ports]
    set nodes {}
    foreach port $ports {
        set role ""
        dict for {key value} $map {
            if {[string equal -nocase $value $port]} { set role $key }
        }
        switch -- $role {
            A { lappend nodes a_$suffix }
            Y { lappend nodes y_$suffix }
            VDD { lappend nodes vdd_$suffix }
            VDDH { lappend nodes vddh_$suffix }
            VSS { lappend nodes 0 }
            default { fail "port $port of $name has no role in a bench" }
        }
    }
    return "x_$suffix [join $nodes] $name"
}

# the node of one of the cell's nets in the deck
proc glean::bench::node {name ports suffix net} {
    set map [roles $name $ports]
    dict for {role port} $map {
        if {[string equal -nocase $port $net]} {
            if {$role eq "VSS"} { return 0 }
            return [dict get {A a_ Y y_ VDD vdd_ VDDH vddh_} $role]$suffix
        }
    }
    return x_$suffix.[string tolower $net]
}

proc glean::bench::probe {name netlist suffix net} {
    known $netlist $net
    set node [node $name [dict get $netlist ports] $suffix $net]
    if {$node eq "0"} { return 0 }
    return v($node)
}

proc glean::bench::step {bench} {
    variable steps_ps
    return [dict get $steps_ps $bench]
}

proc glean::bench::supplies {suffix vdd vddh} {
    return [list "vvdd_$suffix vdd_$suffix 0 $vdd" "vvddh_$suffix vddh_$suffix 0 $vddh" "cload_$suffix y_$suffix 0 10f"]
}

# A's waveform

proc glean::bench::toggle_points {low high start stop} {
    variable period_ns
    variable stated_slew_ns
    set ramp [expr {$stated_slew_ns / 0.6}]
    set points "0 $low"
    set level $low
    set at $start
    while {$at < $stop} {
        set next [expr {$level == $low ? $high : $low}]
        append points " [ns $at] [volts $level] [ns [expr {$at + $ramp}]] [volts $next]"
        set level $next
        set at [expr {$at + $period_ns / 2.0}]
    }
    return $points
}

# latch nodes in the state of A's other level, and CTRL
proc glean::bench::initial {cell netlist run suffix state ctrl} {
    set values {}
    dict for {net rail} [dict get $cell $state] {
        known $netlist $net
        lappend values "v(x_$suffix.$net)=[volts [rail $run $rail]]"
    }
    if {[dict get $cell stored] && $ctrl ne ""} {
        known $netlist ctrl
        lappend values "v(x_$suffix.ctrl)=[volts $ctrl]"
    }
    return $values
}

proc glean::bench::deck {title includes body initial steps measures {before {}}} {
    variable options
    variable points
    set text "$title\n"
    foreach path $includes { append text ".include \"$path\"\n" }
    append text ".option [join $options]\n"
    append text [join $body \n] \n
    if {[llength $initial] > 0} { append text ".ic [join $initial]\n" }
    append text ".control\nset num_threads=1\n"
    foreach line $before { append text "$line\n" }
    set stop 0
    foreach step $steps {
        lassign $step step_ps stop_ns
        append text "stop after $points\ntran ${step_ps}p [ns $stop_ns] 0 ${step_ps}p\n"
        set stop $stop_ns
    }

    # a run that stop after cut short would still measure, so its last instant is printed
    append text "let last_time = time\[length(time)-1\]\necho \"last_time = \$&last_time\"\n"
    append text "echo \"stop_time = [format %.9g [expr {$stop * 1e-9}]]\"\n"
    append text [join $measures \n] \n
    append text "quit\n.endc\n.end\n"
    return $text
}

proc glean::bench::run_deck {folder name text} {
    if {[catch {glean::sizing::check_deck $text} message]} { fail "$name: $message" }
    set run [file join $folder $name]

    # a wrong folder would be emptied, so only a run folder of an earlier run is deleted
    foreach path [glob -nocomplain -directory $run *] {
        if {[file tail $path] ni {deck.sp run.log}} { fail "$name: $run holds [file tail $path], so it is no run folder" }
    }
    file delete -force $run
    file mkdir $run
    spill [file join $run deck.sp] [glean::sizing::guard_windows $text]
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $run .spiceinit]
    }
    if {[catch {exec sh -c "cd [list $run] && exec ngspice -b deck.sp > run.log 2>&1"} message]} {
        fail "$name: ngspice failed: [lindex [split $message \n] 0]"
    }
    return [read_run $run $name]
}

proc glean::bench::read_run {run name} {
    if {[catch {glean::sizing::read_run $run} figures]} { fail "$name: $figures" }
    set log [slurp [file join $run run.log]]
    if {[regexp -line {^(Warning: source stepping failed|Note: Transient op started)} $log line]} {
        fail "$name: the operating point did not converge ($line)"
    }
    if {[regexp -line -nocase {^.*(IC on non-existent node|Warning from checkvalid|non-increasing PWL).*$} $log line]} {
        fail "$name: ngspice warned '[string trim $line]'"
    }
    set last [value $figures last_time $name]
    set stop [value $figures stop_time $name]
    if {$last < $stop * (1 - 1e-5)} { fail "$name: the run ended at $last s, short of its stop at $stop s" }
    return $figures
}

proc glean::bench::value {figures name deck} {
    if {[catch {glean::char::figure $figures $name $deck} value]} { fail $value }
    return $value
}

# the worst of a list of values, by its sense
proc glean::bench::worst {values sense} {
    if {[catch {glean::sizing::worst $values $sense} value]} { fail $value }
    return $value
}

proc glean::bench::figure_line {name value} {
    if {![string is double -strict $value]} { fail "figure $name is '$value', not a number" }
    return "$name = [format %.6g $value]"
}

foreach part {swing toggle startup input_limits gate_stress} {
    source [file join $glean::bench::root benches $part.tcl]
}

# the committed Liberty view that stands for a corner
proc glean::bench::view_path {corners corner} {
    variable root
    set view [nearest_view $corners $corner]
    foreach candidate $corners {
        if {[dict get $candidate name] eq $view} {
            return [file join $root lib [glean::check::view_file $candidate]]
        }
    }
}

proc glean::bench::kit_netlist {cell} {
    variable root
    set kit [dict get $cell kit]
    if {$kit eq ""} { fail "[dict get $cell name] has no comparison cell in the cell table" }
    set path [file join $root build extracted $kit.spice]
    if {![file isfile $path]} { fail "no extracted netlist of $kit at $path; make kit writes it" }
    return [list $kit $path]
}

proc glean::bench::measure {bench name} {
    variable benches
    if {$bench ni $benches} { fail "unknown bench '$bench', not one of $benches" }
    set cell [glean::library::find $name]
    set run [environment]
    set own [netlist [slurp [dict get $run netlist]] $name]
    set includes [list [dict get $run header] [dict get $run netlist]]
    set folder [dict get $run dir]
    set notes {}

    switch -- $bench {
        swing {
            set measured [run_deck $folder swing [swing_deck $cell $own $run $includes]]
            set figures [swing_figures $cell $run $measured]
        }
        toggle {
            lassign [kit_netlist $cell] kit path
            set other [netlist [slurp $path] $kit]
            set measured [run_deck $folder toggle [toggle_deck $cell $run $includes $name $own {}]]
            set kit_includes [list [dict get $run header] $path]
            set measured [dict merge $measured [run_deck $folder toggle_kit [toggle_deck $cell $run $kit_includes $kit $other kit_]]]
            set figures [toggle_figures $cell $run $measured]
        }
        startup {
            lassign [startup_deck $cell $own $run $includes] text names
            set measured [run_deck $folder startup $text]
            lassign [startup_figures $cell $run $measured $names] figures where
            lappend notes "highest junction bias during the ramps: $where"
        }
        input_limits {
            set corners [glean::sizing::read_corners $glean::check::limits]
            set path [view_path $corners [dict get $run corner]]
            if {[catch {input_limits_of $path $name} limits]} { fail "input_limits: $limits" }
            set pulses [limit_pulses $limits]
            set measured [run_deck $folder input_limits [input_limits_deck $cell $own $run $includes $pulses]]
            set figures [input_limits_figures $cell $run $measured $pulses]
            lappend notes "limits from [file tail $path]"
        }
        gate_stress {
            variable root
            set schematic [file join $root cells $name $name.cdl]
            check_thin $own [netlist [slurp $schematic] $name]
            lassign [gate_stress_deck $cell $own $run $includes] text names
            set measured [run_deck $folder gate_stress $text]
            lassign [gate_stress_figures $run $measured $names] figures worst
            dict for {figure where} $worst { lappend notes "highest $figure: $where" }
        }
    }
    return [list $figures $notes]
}

proc glean::bench::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh benches/bench.tcl BENCH CELL"
        return 2
    }
    if {[catch {
        lassign [measure {*}$arguments] figures notes
        set lines [lmap {name value} $figures {figure_line $name $value}]
    } message]} {
        puts stderr "[lindex $arguments 0] of [lindex $arguments 1]: $message"
        return 1
    }
    foreach note $notes { puts stderr $note }
    puts [join $lines \n]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [glean::bench::main $argv]
}
