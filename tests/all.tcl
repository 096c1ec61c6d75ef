package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
configure -testdir $here {*}$argv

# Each run keeps its summary and scratch files in a folder named by its process id, because the
# driver's own test runs a nested copy of this script while the outer run is still writing.
set run [file join $root build tests run-[pid]]
file delete -force $run
file mkdir [file join $run scratch]
set summary [open [file join $run summary.txt] w]

proc report {text} {
    global summary
    puts $text
    puts $summary $text
    flush stdout
}

# test files of the folder
set files {}
foreach pattern [matchFiles] {
    foreach path [glob -nocomplain -types f -directory [testsDirectory] $pattern] {
        set skip 0
        foreach other [skipFiles] {
            if {[string match $other [file tail $path]]} { set skip 1 }
        }
        if {!$skip && $path ni $files} { lappend files $path }
    }
}

# one interpreter a file
set totals {Total 0 Passed 0 Skipped 0 Failed 0}
set errors {}
foreach path [lsort $files] {
    set name [file tail $path]
    report $name
    set stderr [file join $run $name.stderr]
    set command [list [info nameofexecutable] $path {*}$argv -tmpdir [file join $run scratch] 2> $stderr]
    set lines {}
    set pipe [open |$command r]
    while {[gets $pipe line] >= 0} {
        lappend lines $line
        report $line
    }
    set problems {}
    if {[catch {close $pipe} message]} { lappend problems "exited with an error: [lindex [split $message \n] 0]" }
    set handle [open $stderr]
    set text [string trim [read $handle]]
    close $handle
    if {$text ne ""} {
        report $text
        lappend problems "wrote to stderr"
    }

    set counts [lsearch -all -inline -regexp $lines "^[regsub -all {\W} $name {\\&}]:\\tTotal\\t"]
    if {[llength $counts] != 1} {
        lappend problems "printed [llength $counts] summary lines, not one"
    } elseif {![regexp {\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} [lindex $counts 0] -> total passed skipped failed]} {
        lappend problems "printed an unread summary line"
    } else {
        foreach key {Total Passed Skipped Failed} value [list $total $passed $skipped $failed] {
            dict incr totals $key $value
        }
        if {$total == 0} { lappend problems "ran no test" }
        if {$skipped > 0} { lappend problems "skipped $skipped tests" }
        if {$failed > 0} { lappend problems "failed $failed tests" }
    }
    foreach line $lines {
        if {[regexp {^Test file error|^Test files exiting with errors} $line]} {
            lappend problems "printed '$line'"
        }
    }
    foreach problem $problems {
        report "Test file error: $name $problem"
    }
    if {$problems ne ""} { lappend errors $name }
}

# summary
set line "all.tcl:"
dict for {key value} $totals { append line "\t$key\t$value" }
report $line
if {[llength $files] == 0} {
    report "Test file error: no test file in [testsDirectory]"
    lappend errors none
}
if {$errors ne ""} {
    report "Test files exiting with errors: [join $errors {, }]"
}
report "[dict get $totals Passed] passed, [dict get $totals Failed] failed, [llength $errors] files with errors"
close $summary
exit [expr {$errors ne ""}]
