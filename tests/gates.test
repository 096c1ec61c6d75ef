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
