package require tcltest 2.5
package require sha256
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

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

cleanupTests
