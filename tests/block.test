package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set fixture [file join $root tests cases block fixture.tcl]
set checker [file join $root block check.tcl]
set scratch [file join $root build tests block-[pid]]
set patterns {din_hv* dout_hv*}
set checks 0
file delete -force $scratch
file mkdir $scratch

# exit status and output of one openroad script, with its environment given as NAME=value words
proc run {script variables log} {
    set status 0
    if {[catch {exec env {*}$variables openroad -no_init -no_splash -exit $script 2>@1} output options]} {
        lassign [dict get $options -errorcode] class pid code
        if {$class ne "CHILDSTATUS"} { return -options $options $output }
        set status $code
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set handle [open $log w]
    puts $handle $output
    close $handle
    return [list $status $output]
}

proc build {name} {
    global fixture scratch
    set path [file join $scratch $name.odb]
    if {[file exists $path]} { return $path }
    lassign [run $fixture [list CASE=$name OUT=$path] [file join $scratch $name.build.log]] status output
    if {$status} { error "fixture $name failed: [lindex [split [string trim $output] \n] end]" }
    return $path
}

# the check's output is kept in ::output, and its verdict reduced to the exit status, the rule and
# name of every fault line, and pass, FAIL or none from the last line
proc check {path {ports {}}} {
    global checker scratch patterns checks output
    if {$ports eq ""} { set ports $patterns }
    set log [file join $scratch [file rootname [file tail $path]]-[incr checks].check.log]
    lassign [run $checker [list BLOCK_ODB=$path HIGH_VOLTAGE_PORTS=$ports] $log] status output
    set faults {}
    foreach line [split $output \n] {
        if {[regexp {^fault: (\w+)(?: (\S+))?} $line -> rule name]} {
            lappend faults [expr {$rule eq "block" ? "block" : "$rule $name"}]
        }
    }
    set last [lindex [split [string trim $output] \n] end]
    set verdict none
    if {[string match "block check: pass*" $last]} { set verdict pass }
    if {[string match "block check: FAIL*" $last]} { set verdict FAIL }
    list [expr {$status != 0}] [lsort -unique $faults] $verdict
}

test block-1 {the healthy bank passes} -body {
    check [build healthy]
} -result {0 {} pass}

test block-2 {a kit buffer between din_hv[0] and the down-shifter fails the port and the pin} -body {
    check [build buffer]
} -result {1 {{pin shift_in_0/A} {port din_hv[0]}} FAIL}

test block-3 {din_hv[0] on the 1.2 V input of an up-shifter fails the port and the unserved pin} -body {
    check [build wrong_pin]
} -result {1 {{pin shift_in_0/A} {port din_hv[0]}} FAIL}

test block-4 {din_hv[0] on two down-shifters fails, and so does the emptied din_hv[1]} -body {
    check [build two_pins]
} -result {1 {{port din_hv[0]} {port din_hv[1]}} FAIL}

test block-5 {a down-shifter's A on no net fails the pin and its port} -body {
    check [build unconnected]
} -result {1 {{pin shift_in_1/A} {port din_hv[1]}} FAIL}

test block-6 {a shifter without stacks fails} -body {
    check [build no_stack]
} -result {1 {{stack shift_out_1}} FAIL}

test block-7 {one missing stack of the MX shifter fails} -body {
    check [build one_drop_missing]
} -result {1 {{stack shift_out_0}} FAIL}

test block-8 {stacks of the MY shifter drawn as if it were R0 fail} -body {
    check [build unmirrored]
} -result {1 {{stack shift_in_1}} FAIL}

test block-9 {stacks without a Metal4 strap over them fail} -body {
    check [build no_strap]
} -result {1 {{stack shift_in_0}} FAIL}

test block-10 {the VSS strap across a shifter fails} -body {
    check [build under_strap]
} -result {1 {{strap shift_out_0}} FAIL}

test block-11 {the VSS strap 1.30 um from a shifter fails} -body {
    check [build strap_1p30]
} -result {1 {{strap shift_out_0}} FAIL}

test block-12 {the VSS strap exactly 1.31 um from a shifter passes} -body {
    check [build strap_1p31]
} -result {0 {} pass}

test block-17 {din_hv[1] on the net of din_hv[0] fails both ports and the unserved pin} -body {
    check [build shared_port]
} -result {1 {{pin shift_in_1/A} {port din_hv[0]} {port din_hv[1]}} FAIL}

test block-18 {an up-shifter's A on a net with no driver fails, with the down-shifter Y left open} -body {
    check [build undriven]
} -result {1 {{pin shift_in_1/Y} {pin shift_out_1/A}} FAIL}

test block-19 {a Via2 that holds the drop point but overhangs the strip fails} -body {
    check [build off_strip]
} -result {1 {{stack shift_in_0}} FAIL}

test block-20 {a Metal4 strap that stops short of the VDDH bar fails} -body {
    check [build unfed]
} -result {1 {{stack shift_in_1}} FAIL}

test block-21 {a shifter's VDDH pin on no net fails} -body {
    check [build supply_open]
} -result {1 {{supply shift_out_0/VDDH}} FAIL}

test block-13 {a block without GLEAN cells fails} -body {
    lassign [check [build no_glean]] failed faults verdict
    list $failed [expr {"block" in $faults}] $verdict
} -result {1 1 FAIL}

test block-14 {port patterns that match no port fail} -body {
    lassign [check [build healthy] {hv_in* hv_out*}] failed faults verdict
    list $failed [expr {"block" in $faults}] $verdict
} -result {1 1 FAIL}

test block-15 {a missing database fails} -body {
    lassign [check [file join $scratch absent.odb]] failed faults verdict
    list $failed [string match *ORD-0007* $output] [expr {$verdict ne "pass"}]
} -result {1 1 1}

test block-16 {a file that is no database fails} -setup {
    set path [file join $scratch garbled.odb]
    set handle [open $path w]
    puts $handle "not a database"
    close $handle
} -body {
    lassign [check $path] failed faults verdict
    list $failed [string match {*not an OpenDB Database*} $output] [expr {$verdict ne "pass"}]
} -result {1 1 1}

source [file join $root block geometry.tcl]

test block-22 {straps of the block's core lie every half pitch from the offset} -body {
    lmap strap [glean::block::straps 30.24 129.6] {
        format %.2f [expr {([lindex $strap 0] + [lindex $strap 1]) / 2}]
    }
} -result {43.84 81.64 119.44}

test block-23 {a cell exactly the clearance from a strap on either side is clear, 10 nm nearer is not} -body {
    set straps {{42.74 44.94}}
    list [glean::block::conflict 46.25 58.00 $straps 1.31] [glean::block::conflict 46.24 58.00 $straps 1.31] \
        [glean::block::conflict 30.00 41.43 $straps 1.31] [glean::block::conflict 30.00 41.44 $straps 1.31]
} -result {{} {42.74 44.94} {} {42.74 44.94}}

test block-24 {the first strap within reach is named, in either order} -body {
    list [glean::block::conflict 44.00 82.00 {{42.74 44.94} {80.54 82.74}} 1.31] \
        [glean::block::conflict 44.00 82.00 {{80.54 82.74} {42.74 44.94}} 1.31]
} -result {{42.74 44.94} {80.54 82.74}}

test block-25 {drop points follow each orientation} -body {
    lmap orient {R0 MX MY R180} {
        lmap value [glean::block::point {10.0 20.0 21.52 27.56} $orient 0.48 0.90] { format %.2f $value }
    }
} -result {{10.48 20.90} {10.48 26.66} {21.04 20.90} {21.04 26.66}}

test block-26 {an orientation that no row gives is refused} -body {
    glean::block::point {10.0 20.0 21.52 27.56} R90 0.48 0.90
} -returnCodes error -result {orientation R90 is not one that a row cell takes}

# placement on the block's own floorplan, with the columns given
proc place {columns} {
    global root scratch
    set log [file join $scratch place-[string map {{ } _} $columns].log]
    lassign [run [file join $root tests cases block floorplan.tcl] [list GLEAN_COLUMNS=$columns] $log] \
        status output
    list $status [lsort [regexp -all -inline {placed \S+ R0 FIRM|strip at [0-9.]+|from [0-9.]+ to [0-9.]+ um comes} $output]]
}

test block-27 {the block's columns are placed FIRM} -body {
    place {down 17.76 up 55.20}
} -result {0 {{placed shift_in R0 FIRM} {placed shift_out R0 FIRM}}}

test block-28 {a down-shifter 0.66 um from a VDD strap is refused} -body {
    place {down 15.36 up 55.20}
} -result {1 {{from 45.600 to 57.120 um comes}}}

test block-29 {a VDDH strip 2.58 um from a VDD strap is refused, one site further is placed} -body {
    list [place {down 16.80 up 55.20}] [place {down 17.28 up 55.20}]
} -result {{1 {{strip at 47.520}}} {0 {{placed shift_in R0 FIRM} {placed shift_out R0 FIRM}}}}

test block-30 {an up-shifter 0.86 um short of the VSS strap on its right is refused, one site further is placed} -body {
    list [place {down 17.76 up 29.76}] [place {down 17.76 up 29.28}]
} -result {{1 {{from 60.000 to 79.680 um comes}}} {0 {{placed shift_in R0 FIRM} {placed shift_out R0 FIRM}}}}

cleanupTests
