package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test limits-1 {the committed limits are what the generator writes} -setup {
    set path [makeFile {} limits.toml]
} -body {
    exec tclsh [file join $root signoff limits.tcl] $path
    expr {[slurp $path] eq [slurp [file join $root signoff glean.limits.toml]]}
} -cleanup {
    removeFile limits.toml
} -result 1

test limits-2 {every drawn cell has its eight leakage rows} -body {
    set text [slurp [file join $root signoff glean.limits.toml]]
    lmap cell {lsdn_ss_x1 lsup_ss_x1} {llength [regexp -all -inline "name = \"leakage_${cell}_\[a-z_\]+\"" $text]}
} -result {8 8}

cleanupTests
