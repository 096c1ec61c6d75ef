package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set summary [file join [pwd] build tests summary.txt]
file mkdir [file dirname $summary]
file delete $summary
configure -testdir $here -outfile $summary {*}$argv
runAllTests

set handle [open $summary]
set text [read $handle]
close $handle
puts -nonewline $text

if {![regexp {all\.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
    puts "no test summary"
    exit 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $total == 0 || [regexp {Test files exiting with errors} $text]}]
