package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells library.tcl]

set up [lindex $glean::library::cells 0]
set down [lindex $glean::library::cells 1]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test library-1 {every row of the table is read} -body {
    llength [glean::library::cells]
} -result 10

test library-2 {a type that does not suit the direction fails, both ways} -body {
    list [catch {glean::library::cell [dict merge $up {type HL}]} message] $message \
        [catch {glean::library::cell [dict merge $down {type LH}]}]
} -result {1 {cell glean_lsup_ss_x1: type 'HL' does not suit direction up} 1}

test library-3 {pins on the rails of the other direction fail} -body {
    list [catch {glean::library::cell [dict merge $up {pins {A {input VDDH} Y {output VDDH}}}]}] \
        [catch {glean::library::cell [dict merge $down {pins {A {input VDDH} Y {output VDDH}}}]}] \
        [catch {glean::library::cell [dict merge $up {pins {A {input VDD} Y {output VDD}}}]}]
} -result {1 1 1}

test library-4 {a function that names no input, or not A, fails} -body {
    list [catch {glean::library::cell [dict merge $up {function {A & EN}}]}] \
        [catch {glean::library::cell [dict merge $up {function {B}}]}] \
        [catch {glean::library::cell [dict merge $up {function {A + 1}}]}]
} -result {1 1 1}

test library-5 {latch states must name the same nodes, and a stored cell needs them} -body {
    list [catch {glean::library::cell [dict merge $up {held_low {x VSS}}]}] \
        [catch {glean::library::cell [dict merge $up {held_high {} held_low {}}]}] \
        [catch {glean::library::cell [dict merge $up {held_high {x VDDQ outb VSS}}]}]
} -result {1 1 1}

test library-6 {a missing, unknown or repeated column fails} -body {
    list [catch {glean::library::cell [dict remove $up stored]}] \
        [catch {glean::library::cell [concat $up {drive 1}]}] \
        [catch {glean::library::cell [concat $up {stored 1}]}]
} -result {1 1 1}

test library-7 {a cell named twice fails} -body {
    set child [interp create]
    $child eval [list source [file join $root cells library.tcl]]
    $child eval {lappend glean::library::cells [lindex $glean::library::cells 0]}
    list [catch {$child eval glean::library::cells} message] $message
} -cleanup {
    interp delete $child
} -result {1 {cell 'glean_lsup_ss_x1' is given twice}}

# The sign-off configuration drives A and judges Y by its own levels, which must name the rails
# of the table.
test library-8 {the levels of each configured cell use the rails of the table} -body {
    set text [slurp [file join $root signoff glean.toml]]
    set found {}
    foreach {all name levels} [regexp -all -inline {name = "(glean_[a-z0-9_]+)"\nlevels = \{([^\n]*)\}} $text] {
        set cell [glean::library::find $name]
        set a_rail [string tolower [lindex [dict get $cell pins A] 1]]
        set y_rail [string tolower [lindex [dict get $cell pins Y] 1]]
        regexp {A = \[0, "([a-z]+)"\]} $levels -> a_level
        regexp {Y = \["0.1 \* ([a-z]+)", "0.9 \* ([a-z]+)"\]} $levels -> y_low y_high
        lappend found [expr {$a_level eq $a_rail && $y_low eq $y_rail && $y_high eq $y_rail}]
    }
    set found
} -result {1 1}

cleanupTests
