package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases template]
set driver [file join $root cells draw.tcl]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# each case is drawn in an empty folder of its own, which then holds its GDS and LEF
proc draw {script args} {
    global root driver magicrc folder
    set folder [file join $root build tests template [file rootname [file tail $script]]]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $driver $script {*}$args 2>@1} output]
    cd $here
    set messages [lsearch -all -inline -regexp [split $output \n] {^glean: }]
    return [list $status [join $messages \n]]
}

proc written {cell} {
    global folder
    set found [lmap kind {gds lef} {
        set path [file join $folder $cell.$kind]
        expr {[file exists $path] && [file size $path] > 0}
    }]
    expr {$found eq {1 1}}
}

proc drawn {script cell args} {
    list {*}[draw $script {*}$args] [written $cell]
}

test template-1 {the demo cell builds with its site, rails and pins in the LEF} -body {
    lassign [draw [file join $root tests cases glean_template_demo glean_template_demo.tcl]] status
    set handle [open [file join $folder glean_template_demo.lef]]
    set lef [read $handle]
    close $handle
    list $status [written glean_template_demo] [regexp {SITE GleanSite} $lef] [regexp {SIZE 9\.6[0 ]*BY 7\.56} $lef] \
        [lmap pin {A Y VDD VDDH VSS} {regexp "PIN $pin\n" $lef}]
} -result {0 1 1 1 {1 1 1 1 1}}

test template-2 {ThickGateOx 0.43 um inside the left edge is drawn} -body {
    drawn [file join $cases oxide_edge.tcl] glean_case_oxide_edge 1.265 1.40
} -result {0 {} 1}

test template-3 {ThickGateOx 0.425 um inside the left edge is refused} -body {
    drawn [file join $cases oxide_edge.tcl] glean_case_oxide_edge 1.26 1.40
} -result {1 {glean: glean_case_oxide_edge: MN2: ThickGateOx comes within 0.43 um of a cell edge} 0}

test template-4 {ThickGateOx 0.43 um inside the right edge is drawn} -body {
    drawn [file join $cases oxide_edge.tcl] glean_case_oxide_edge 8.335 1.40
} -result {0 {} 1}

test template-5 {ThickGateOx 0.425 um inside the right edge is refused} -body {
    drawn [file join $cases oxide_edge.tcl] glean_case_oxide_edge 8.34 1.40
} -result {1 {glean: glean_case_oxide_edge: MN2: ThickGateOx comes within 0.43 um of a cell edge} 0}

test template-6 {ThickGateOx 0.43 um inside the top edge is drawn} -body {
    drawn [file join $cases oxide_edge.tcl] glean_case_oxide_edge 1.77 6.265
} -result {0 {} 1}

test template-7 {ThickGateOx 0.425 um inside the top edge is refused} -body {
    drawn [file join $cases oxide_edge.tcl] glean_case_oxide_edge 1.77 6.27
} -result {1 {glean: glean_case_oxide_edge: MN2: ThickGateOx comes within 0.43 um of a cell edge} 0}

test template-8 {ThickGateOx 0.43 um inside the bottom edge is drawn} -body {
    drawn [file join $cases oxide_edge.tcl] glean_case_oxide_edge 1.77 1.105
} -result {0 {} 1}

test template-9 {ThickGateOx 0.425 um inside the bottom edge is refused} -body {
    drawn [file join $cases oxide_edge.tcl] glean_case_oxide_edge 1.77 1.10
} -result {1 {glean: glean_case_oxide_edge: MN2: ThickGateOx comes within 0.43 um of a cell edge} 0}

test template-10 {ThickGateOx of a guard ring 0.43 um inside the edge is drawn} -body {
    drawn [file join $cases oxide_guard.tcl] glean_case_oxide_guard 1.775 2.50
} -result {0 {} 1}

test template-11 {ThickGateOx of a guard ring 0.425 um inside the edge is refused} -body {
    drawn [file join $cases oxide_guard.tcl] glean_case_oxide_guard 1.77 2.50
} -result {1 {glean: glean_case_oxide_guard: MN2: ThickGateOx comes within 0.43 um of a cell edge} 0}

test template-12 {a thin-oxide device outside the cell is refused} -body {
    drawn [file join $cases device_outline.tcl] glean_case_device_outline -0.5 0.95
} -result {1 {glean: glean_case_device_outline: MN1: active or poly lies outside the cell} 0}

test template-13 {active on the left edge is drawn} -body {
    drawn [file join $cases device_outline.tcl] glean_case_device_outline 0.405 0.95
} -result {0 {} 1}

test template-14 {active 0.005 um past the left edge is refused} -body {
    drawn [file join $cases device_outline.tcl] glean_case_device_outline 0.40 0.95
} -result {1 {glean: glean_case_device_outline: MN1: active or poly lies outside the cell} 0}

test template-15 {poly on the top edge is drawn} -body {
    drawn [file join $cases device_outline.tcl] glean_case_device_outline 1.20 7.035
} -result {0 {} 1}

test template-16 {poly 0.005 um past the top edge is refused, with its active inside} -body {
    drawn [file join $cases device_outline.tcl] glean_case_device_outline 1.20 7.04
} -result {1 {glean: glean_case_device_outline: MN1: active or poly lies outside the cell} 0}

test template-17 {an island 0.90 um inside the top and bottom edges is drawn} -body {
    drawn [file join $cases island_margin.tcl] glean_case_island_margin 0.90 6.66
} -result {0 {} 1}

test template-18 {an island 0.89 um inside the bottom edge is refused} -body {
    drawn [file join $cases island_margin.tcl] glean_case_island_margin 0.89 6.66
} -match glob -result {1 {glean: glean_case_island_margin: island 3.96 to 6.36 must stay 0.9* um inside the top and bottom edges} 0}

test template-19 {an island 0.89 um inside the top edge is refused} -body {
    drawn [file join $cases island_margin.tcl] glean_case_island_margin 0.90 6.67
} -match glob -result {1 {glean: glean_case_island_margin: island 3.96 to 6.36 must stay 0.9* um inside the top and bottom edges} 0}

test template-20 {pins on the grid inside the side edges are drawn} -body {
    list [drawn [file join $cases pin_grid.tcl] glean_case_pin_grid 0.48] \
        [drawn [file join $cases pin_grid.tcl] glean_case_pin_grid 9.12]
} -result {{0 {} 1} {0 {} 1}}

test template-21 {pins off the grid or on a side edge are refused} -body {
    lmap x {2.90 0.0 9.60} {
        lassign [drawn [file join $cases pin_grid.tcl] glean_case_pin_grid $x] status message written
        list $status $written
    }
} -result {{1 0} {1 0} {1 0}}

test template-22 {an error in a layout script ends Magic with exit status 1 and its cause} -setup {
    set script [makeFile "source [list [file join $root cells template.tcl]]\nglean::cell glean_case_error 20\nglean::nonsense\n" error.tcl]
} -body {
    drawn $script glean_case_error
} -cleanup {
    removeFile error.tcl
} -result {1 {glean: glean_case_error: invalid command name "glean::nonsense" (error.tcl line 3)} 0}

cleanupTests
