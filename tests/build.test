package require tcltest 2.5
package require sha256
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# a copy of the sources, so that no test touches the real build outputs
proc copy {name} {
    global root
    set folder [file join $root build tests build $name]
    file delete -force $folder
    file mkdir $folder
    foreach item {Makefile cells sizing} {
        file copy [file join $root $item] $folder
    }
    return $folder
}

proc edit {path from to} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "[file tail $path] has no '$from'"
    }
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
}

proc build {folder cell args} {
    set status [catch {exec {*}$args make -C $folder -B build/gds/$cell.gds 2>@1} output]
    return [list $status $output]
}

proc outputs {folder cell} {
    lmap path [list build/gds/$cell.gds build/lef/$cell.lef] {file exists [file join $folder $path]}
}

proc checksums {folder cell} {
    lmap path [list build/gds/$cell.gds build/lef/$cell.lef] {sha2::sha256 -file [file join $folder $path]}
}

proc activ {folder cell x y} {
    global root python
    exec $python [file join $root tests activ_box.py] [file join $folder build gds $cell.gds] $cell $x $y
}

set up {cells/glean_lsup_ss_x1/glean_lsup_ss_x1}
set down {cells/glean_lsdn_ss_x1/glean_lsdn_ss_x1}

test build-1 {an error in a cell script fails the build with its cause and leaves no GDS or LEF} -setup {
    set folder [copy script_error]
    build $folder glean_lsup_ss_x1
} -body {
    edit [file join $folder $up.tcl] {glean::pin Y } {glean::pim Y }
    lassign [build $folder glean_lsup_ss_x1] status output
    list $status [string match {*invalid command name "glean::pim"*} $output] [outputs $folder glean_lsup_ss_x1]
} -result {1 1 {0 0}}

test build-2 {a garbled size in the CDL fails the build with its cause and leaves no GDS or LEF} -setup {
    set folder [copy garbled_size]
    build $folder glean_lsup_ss_x1
} -body {
    edit [file join $folder $up.cdl] {MN9 Y XB VSS VSS sg13_hv_nmos m=1 w=800n} {MN9 Y XB VSS VSS sg13_hv_nmos m=1 w=8oon}
    lassign [build $folder glean_lsup_ss_x1] status output
    list $status [string match {*size '8oon' is not a length*} $output] [outputs $folder glean_lsup_ss_x1]
} -result {1 1 {0 0}}

test build-3 {a misspelled layer fails the build with Magic's message and leaves no GDS or LEF} -setup {
    set folder [copy misspelled_layer]
    build $folder glean_lsdn_ss_x1
} -body {
    edit [file join $folder $down.tcl] {glean::rect 1.34 0 2.20 0.98 m1} {glean::rect 1.34 0 2.20 0.98 mt1}
    lassign [build $folder glean_lsdn_ss_x1] status output
    list $status [string match {*Unrecognized layer: mt1*} $output] [outputs $folder glean_lsdn_ss_x1]
} -result {1 1 {0 0}}

test build-4 {a second build of a cell is refused while one holds its lock, and the outputs stay} -setup {
    set folder [copy lock]
    build $folder glean_lsdn_ss_x1
    set before [checksums $folder glean_lsdn_ss_x1]
} -body {
    lassign [build $folder glean_lsdn_ss_x1 flock [file join $folder build magic glean_lsdn_ss_x1.lock]] status output
    list $status [string match {*another build of glean_lsdn_ss_x1 is running*} $output] \
        [expr {[checksums $folder glean_lsdn_ss_x1] eq $before}]
} -result {1 1 1}

test build-5 {a build after a refused one draws the cell} -setup {
    set folder [copy after_lock]
    build $folder glean_lsdn_ss_x1 flock [file join $folder build magic glean_lsdn_ss_x1.lock]
} -body {
    list [lindex [build $folder glean_lsdn_ss_x1] 0] [outputs $folder glean_lsdn_ss_x1]
} -result {0 {1 1}}

test build-6 {a width changed in the down-shifter's CDL reaches the drawn device} -setup {
    set folder [copy width]
    build $folder glean_lsdn_ss_x1
    set before [activ $folder glean_lsdn_ss_x1 10.76 6.64]
} -body {
    edit [file join $folder $down.cdl] {MN9 Y XB VSS VSS sg13_lv_nmos m=1 w=740n} {MN9 Y XB VSS VSS sg13_lv_nmos m=1 w=600n}
    lassign [build $folder glean_lsdn_ss_x1] status
    list $status $before [activ $folder glean_lsdn_ss_x1 10.76 6.64]
} -result {0 {0.810 0.740} {0.810 0.600}}

test build-7 {a device of the CDL that the script does not draw fails the build} -setup {
    set folder [copy undrawn]
} -body {
    edit [file join $folder $down.tcl] "glean::place MN9 " "# glean::place MN9 "
    lassign [build $folder glean_lsdn_ss_x1] status output
    list $status [string match {*MN9 of the netlist is not drawn*} $output] [outputs $folder glean_lsdn_ss_x1]
} -result {1 1 {0 0}}

test build-8 {a drawn device that the CDL lacks fails the build} -setup {
    set folder [copy unlisted]
} -body {
    edit [file join $folder $down.tcl] "glean::place MN9 " "glean::place MN19 "
    lassign [build $folder glean_lsdn_ss_x1] status output
    list $status [string match {*MN19 is not in the netlist*} $output] [outputs $folder glean_lsdn_ss_x1]
} -result {1 1 {0 0}}

test build-9 {a CDL that holds another cell fails the build} -setup {
    set folder [copy other_cell]
} -body {
    edit [file join $folder $down.cdl] {.SUBCKT glean_lsdn_ss_x1 } {.SUBCKT glean_lsdn_ss_x2 }
    lassign [build $folder glean_lsdn_ss_x1] status output
    list $status [string match {*holds glean_lsdn_ss_x2, not glean_lsdn_ss_x1*} $output] [outputs $folder glean_lsdn_ss_x1]
} -result {1 1 {0 0}}

test build-10 {each planted fault applies to a copy and its cell builds} -body {
    lmap patch [lsort [glob [file join $root tests faults *.patch]]] {
        set folder [copy [file rootname [file tail $patch]]]
        exec patch -d $folder -p1 -s -i $patch
        set handle [open $patch]
        regexp -line {^--- a/cells/(\w+)/} [read $handle] -> cell
        close $handle
        list [lindex [build $folder $cell] 0] [outputs $folder $cell]
    }
} -result {{0 {1 1}} {0 {1 1}} {0 {1 1}}}

cleanupTests
