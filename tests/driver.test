package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set suite [file join $here cases suite]

proc suite {args} {
    global here suite
    set status [catch {exec [info nameofexecutable] [file join $here all.tcl] -testdir $suite -file $args 2>@1} output]
    return [list $status [lindex [split [string trim $output] \n] end]]
}

test driver-1 {a clean suite passes} -body {
    suite clean.test
} -result {0 {1 passed, 0 failed, 0 files with errors}}

foreach {number case} {
    2 load_error.test
    3 early_exit.test
    4 no_cleanup.test
    5 skipped.test
    6 no_test.test
    7 failing.test
} {
    test driver-$number "a suite with $case fails" -body {
        lindex [suite clean.test $case] 0
    } -result 1
}

test driver-8 {a folder without a test file fails} -body {
    lindex [suite absent.test] 0
} -result 1

test driver-9 {a nested run leaves the summary of the run around it whole} -body {
    set command [list [info nameofexecutable] [file join $here all.tcl] -testdir $suite -file {clean.test failing.test}]
    set outer [open |$command r]
    set process [pid $outer]
    suite clean.test
    read $outer
    catch {close $outer}
    set handle [open [file join $here .. build tests run-$process summary.txt]]
    set text [read $handle]
    close $handle
    lindex [split [string trim $text] \n] end
} -result {1 passed, 1 failed, 1 files with errors}

cleanupTests
