package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root sizing gates.tcl]

foreach candidate $glean::sizing::corners {
    set corner([dict get $candidate name]) $candidate
}

# selection

test select-1 {a design selects each of its gates} -body {
    glean::sizing::select lsdn
} -result {lsdn ctrl_charge lsdn x_floor lsdn startup lsdn input_limits lsdn gate_stress lsdn toggle}

test select-2 {a design/gate selects that gate alone} -body {
    glean::sizing::select {lsup/toggle lsdn/x_floor}
} -result {lsdn x_floor lsup toggle}

test select-3 {a selection item that names nothing fails} -body {
    list [catch {glean::sizing::select lsdnn} message] $message \
        [catch {glean::sizing::select {lsdn lsdn/toggl}} message] $message
} -result {1 {'lsdnn' names no design or design/gate} 1 {'lsdn/toggl' names no design or design/gate}}

test select-4 {the study exits non-zero on a selection that names nothing} -body {
    catch {exec [info nameofexecutable] [file join $root sizing gates.tcl] lsdnn 2>@1} output options
    list [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]
} -result {CHILDSTATUS 1 {'lsdnn' names no design or design/gate}}

# verdicts from fake outcomes

proc outcome {name log} {
    set folder [file join [temporaryDirectory] verdicts $name]
    file mkdir $folder
    if {$log ne "-"} {
        set handle [open [file join $folder run.log] w]
        puts -nonewline $handle $log
        close $handle
    }
    return $folder
}

set failed_fall "Error: measure  a_fall  when(WHEN) : out of interval
Warning from checkvalid: vector a_fall is not available or has zero length.
Error: RHS \"a_fall + 2.5n\" invalid
Error: &x_phase_end: no such variable.
 meas tran a_fall when v(a)=1.65 fall=1 failed!
x_end_v = 
"

test verdicts-1 {a run failure fails where a miss would be listed, and a miss is listed only there} -setup {
    set cases [list \
        crashed      -                                               {ngspice failed: child process exited abnormally} \
        no_log       -                                               ok \
        interrupted  "tran simulation interrupted\nx_end_v = 0.01\n" ok \
        stalled      "doAnalyses: TRAN:  Timestep too small\n"       ok \
        bad_let      "Error: RHS \"nowhere*2\" invalid\nx_end_v = 0.01\n" ok \
        silent       "ctrl_at_fall_v = 0.1\n"                        ok \
        garbled      "x_end_v = 0.01 0.02\n"                         ok \
        failed_fall  $failed_fall                                    ok \
        past         "x_end_v = 0.5\n"                               ok \
        inside       "x_end_v = 0.01\n"                              ok]
    set runs {}
    set outcomes {}
    foreach {name log status} $cases {
        set folder [outcome $name $log]
        dict set outcomes $folder $status
        foreach form {published library} {
            lappend runs [dict create dir lsdn gate x_floor form $form corner $corner(typ) folder $folder]
        }
    }
} -body {
    lmap row [glean::sizing::verdicts $runs $outcomes] {dict get $row status}
} -cleanup {
    file delete -force [file join [temporaryDirectory] verdicts]
} -result {fail fail fail fail fail fail fail fail fail fail fail fail fail fail miss miss miss miss pass pass}

test verdicts-2 {a miss fails at a judged corner of a judged form} -setup {
    set folder [outcome past "x_end_v = 0.5\n"]
    set runs {}
    foreach {form name} {library fast library typ published fast no_keeper ss_cold} {
        lappend runs [dict create dir lsdn gate x_floor form $form corner $corner($name) folder $folder]
    }
} -body {
    lmap row [glean::sizing::verdicts $runs [dict create $folder ok]] {dict get $row status}
} -cleanup {
    file delete -force [file join [temporaryDirectory] verdicts]
} -result {fail miss miss fail}

test verdicts-3 {read_run marks a miss and a run failure apart} -setup {
    set miss [outcome miss $failed_fall]
    set failure [outcome failure "Error: RHS \"nowhere*2\" invalid\nx_end_v = 0.01\n"]
} -body {
    lmap folder [list $miss $failure] {
        catch {glean::sizing::read_run $folder} message options
        list [dict get $options -errorcode] $message
    }
} -cleanup {
    file delete -force [file join [temporaryDirectory] verdicts]
} -result {{{GLEAN MISS} {measure a_fall found no value in the run}} {{GLEAN RUN} {ngspice reported 'Error: RHS "nowhere*2" invalid'}}}

# sizes table

proc tree {lsup_cdl} {
    global root
    set tree [file join [temporaryDirectory] tree]
    file delete -force $tree
    foreach cell {glean_lsdn_ss_x1 glean_lsup_ss_x1} {
        file mkdir [file join $tree cells $cell]
        file copy [file join $root cells $cell $cell.cdl] [file join $tree cells $cell]
    }
    if {$lsup_cdl ne ""} {
        set handle [open [file join $tree cells glean_lsup_ss_x1 glean_lsup_ss_x1.cdl] w]
        puts -nonewline $handle $lsup_cdl
        close $handle
    }
    file mkdir [file join $tree results]
    return $tree
}

proc write_sizes {tree} {
    global root
    set child [interp create]
    try {
        $child eval [list source [file join $root sizing gates.tcl]]
        $child eval [list set glean::sizing::root $tree]
        $child eval [list set glean::sizing::results [file join $tree results]]
        $child eval {glean::sizing::write_sizes "tclsh sizing/gates.tcl"}
    } finally {
        interp delete $child
    }
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test sizes-1 {the committed sizes table is what the study writes} -body {
    set tree [tree {}]
    write_sizes $tree
    expr {[slurp [file join $tree results sizes.rst]] eq [slurp [file join $root sizing results sizes.rst]]}
} -cleanup {
    file delete -force [file join [temporaryDirectory] tree]
} -result 1

test sizes-2 {a garbled size fails and leaves the sizes table as it was} -body {
    set text [slurp [file join $root cells glean_lsup_ss_x1 glean_lsup_ss_x1.cdl]]
    if {[regsub {w=800n} $text {w=8oon} text] != 1} { error "no single w=800n in the up-shifter" }
    set tree [tree $text]
    set handle [open [file join $tree results sizes.rst] w]
    puts -nonewline $handle "earlier table\n"
    close $handle
    list [catch {write_sizes $tree} message] [string match {*glean_lsup_ss_x1.cdl: size '8oon' is not a length} $message] \
        [slurp [file join $tree results sizes.rst]] [glob -nocomplain -tails -directory [file join $tree results] *]
} -cleanup {
    file delete -force [file join [temporaryDirectory] tree]
} -result {1 1 {earlier table
} sizes.rst}

cleanupTests
