package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing gates.tcl]

namespace eval runs {
    variable root [file normalize [file join $::here ..]]
    variable cases [file join $::here cases runner]
    variable build [file join $root build tests runs]
    variable outcome {}
    foreach candidate [glean::sizing::read_corners [file join $root signoff glean.limits.toml]] {
        if {[dict get $candidate name] eq "typ"} { variable corner $candidate }
    }
}

# every case deck at typ, once, in a pool of two

proc runs::folder {name} {
    variable build
    return [file join $build $name]
}

proc runs::simulate {} {
    variable cases
    variable corner
    variable outcome
    if {$outcome ne ""} return
    set folders {}
    foreach deck [glob -directory $cases *.sp] {
        set folder [folder [file rootname [file tail $deck]]]
        file delete -force $folder
        glean::sizing::prepare $folder $deck "* no cell\n" $corner
        lappend folders $folder
    }
    set outcome [glean::sizing::run_pool $folders 2]
}

proc runs::read {name} {
    variable outcome
    simulate
    set status [dict get $outcome [folder $name]]
    if {$status ne "ok"} { return [list RUN $status] }
    if {[catch {glean::sizing::read_run [folder $name]} result options]} {
        return [list [lindex [dict get $options -errorcode] 1] $result]
    }
    return [list OK $result]
}

test runs-1 {windows inside the run give figures and no guard values} -body {
    lassign [runs::read window_good] class figures
    set log [file join [runs::folder window_good] run.log]
    set handle [open $log]
    set text [read $handle]
    close $handle
    list $class [expr {[dict get $figures area_vns] > 0}] [dict exists $figures rise_ns] \
        [lsearch -all -inline -glob [dict keys $figures] window*] [regexp -all -line {^window line=} $text]
} -result {OK 1 1 {} 6}

test runs-2 {an integral from 40 to 45 ns in a 32 ns run fails the run} -body {
    runs::read window_late
} -result {RUN {measure charge on line 13: from=4E-08 lies outside the run from 0 to 3.2E-08}}

test runs-3 {an integral from 30 to 45 ns in a 32 ns run fails the run} -body {
    runs::read window_straddle
} -result {RUN {measure charge on line 13: to=4.5E-08 lies outside the run from 0 to 3.2E-08}}

test runs-4 {an integral from 30 to 20 ns fails the run} -body {
    runs::read window_swapped
} -result {RUN {measure charge on line 13: from=3E-08 is not below to=2E-08}}

test runs-5 {a crossing looked for after the end of the run fails the run, not as a miss} -body {
    runs::read window_delay
} -result {RUN {measure rise on line 13: td=4E-08 lies outside the run from 0 to 3.2E-08}}

test runs-6 {a value sampled after the end of the run fails the run, not as a miss} -body {
    runs::read window_at
} -result {RUN {measure level on line 13: at=4E-08 lies outside the run from 0 to 3.2E-08}}

test runs-7 {a run that needs more points than its stop after count fails} -body {
    runs::read points
} -result {RUN {ngspice reported 'tran simulation interrupted'}}

test runs-8 {an output that never crosses, and the lets built on it, are a miss} -body {
    runs::read never_crosses
} -result {MISS {measure high found no value in the run}}

test runs-9 {a let on a vector that does not exist fails the run} -body {
    lindex [runs::read bad_let] 0
} -result RUN

test runs-10 {a crash fails the run at a form and corner that are not judged} -body {
    runs::simulate
    set run [dict create dir lsdn gate x_floor form published corner $runs::corner folder [runs::folder crash]]
    set row [lindex [glean::sizing::verdicts [list $run] $runs::outcome] 0]
    list [dict get $row status] [string match "run failed: ngspice failed: *" [lindex [dict get $row misses] 0]]
} -result {fail 1}

# a cell whose ports come in another order

test runs-11 {a cell with its ports in another order gives the same figures} -body {
    set cell [file join $runs::root cells glean_lsdn_ss_x1 glean_lsdn_ss_x1.cdl]
    set handle [open $cell]
    set text [read $handle]
    close $handle
    if {![regsub -line {^\.SUBCKT (\S+) A Y VDD VDDH VSS$} $text {.SUBCKT \1 VSS VDDH Y VDD A} text]} { error "no .SUBCKT line to reorder" }
    set reordered [makeFile $text reordered.cdl]

    set deck [file join $runs::root sizing lsdn x_floor.sp]
    set folders {}
    foreach {name path} [list cell $cell reordered $reordered] {
        set folder [runs::folder ports_$name]
        file delete -force $folder
        glean::sizing::prepare $folder $deck [glean::sizing::form_netlist $path {}] $runs::corner
        lappend folders $folder
    }
    set outcome [glean::sizing::run_pool $folders 2]
    set figures [lmap folder $folders {glean::sizing::read_run $folder}]
    list [regexp {X1 VSS VDDH Y VDD A glean_lsdn_ss_x1} [glean::sizing::form_netlist $reordered {}]] \
        [expr {[lindex $figures 0] eq [lindex $figures 1]}] [dict exists [lindex $figures 0] x_end_v]
} -cleanup {
    removeFile reordered.cdl
} -result {1 1 1}

cleanupTests
