package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set cells [file join $root build tests arrange cells]

proc arrange {name args} {
    global root python output
    set folder [file join $root build tests arrange $name]
    file delete -force $folder
    set status [catch {exec $python [file join $root tests arrange_drc.py] --run-dir $folder {*}$args 2>@1} output]
    return [list $status [lsearch -inline -regexp [split $output \n] {^\d+ passed, \d+ failed$}]]
}

# markers of one arrangement in the last run, as its count and its rules
proc markers {arrangement} {
    global output
    foreach line [split $output \n] {
        if {[regexp {^\s*(\d+)  (.*)$} $line -> count rest] && [string first $arrangement $rest] == 0} {
            return [list $count [string trim [string range $rest [string length $arrangement] end]]]
        }
    }
    return {}
}

file delete -force $cells
file mkdir $cells
set here [pwd]
cd $cells
foreach script {glean_template_demo/glean_template_demo.tcl template/oxide_near_top.tcl} {
    exec magic -dnull -noconsole -rcfile $magicrc [file join $root cells draw.tcl] [file join $root tests cases $script]
}
cd $here

test arrange-1 {the demo cell is clean in every arrangement} -body {
    arrange demo [file join $cells glean_template_demo.gds]
} -result {0 {25 passed, 0 failed}}

test arrange-2 {ThickGateOx 0.425 um below the top edge is clean alone and fails TGO.e stacked across the VSS rail} -body {
    set cell glean_case_oxide_near_top
    lassign [arrange near_top [file join $cells $cell.gds]] status last
    list $status $last [markers "$cell alone"] [markers "$cell R0 under $cell MX"]
} -match glob -result {1 {24 passed, 1 failed} {0 {}} {[1-9]* {TGO.e [1-9]*}}}

test arrange-3 {a missing GDS fails} -body {
    lindex [arrange missing [file join $root build gds glean_absent.gds]] 0
} -result 1

test arrange-4 {a file that is no GDS fails} -setup {
    set path [makeFile "not a layout" garbled.gds]
} -body {
    lindex [arrange garbled $path] 0
} -cleanup {
    removeFile garbled.gds
} -result 1

cleanupTests
