package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases template]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

proc draw {script args} {
    global root magicrc
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $script {*}$args 2>@1} output]
    set messages [lsearch -all -inline -regexp [split $output \n] {^glean: }]
    return [list $status [join $messages \n]]
}

proc built {cell} {
    global root
    expr {[file size [file join $root build gds $cell.gds]] > 0 && [file size [file join $root build lef $cell.lef]] > 0}
}

test template-1 {the demo cell builds with its site, rails and pins in the LEF} -body {
    draw [file join $root tests cases glean_template_demo glean_template_demo.tcl]
    set handle [open [file join $root build lef glean_template_demo.lef]]
    set lef [read $handle]
    close $handle
    list [built glean_template_demo] [regexp {SITE GleanSite} $lef] [regexp {SIZE 9\.6[0 ]*BY 7\.56} $lef] \
        [lmap pin {A Y VDD VDDH VSS} {regexp "PIN $pin\n" $lef}]
} -result {1 1 1 {1 1 1 1 1}}

test template-2 {ThickGateOx 0.43 um inside the edge is drawn} -body {
    lindex [draw [file join $cases oxide_edge.tcl] 1.265] 1
} -result {}

test template-3 {ThickGateOx 0.425 um inside the edge is refused} -body {
    draw [file join $cases oxide_edge.tcl] 1.26
} -result {1 {glean: glean_case_oxide_edge: MN2: ThickGateOx comes within 0.43 um of a cell edge}}

test template-4 {an island 0.89 um inside the bottom edge is refused} -body {
    draw [file join $cases island_margin.tcl]
} -match glob -result {1 {glean: glean_case_island_margin: island 3.96 to 6.36 must stay 0.9* um inside the top and bottom edges}}

test template-5 {pins on the grid inside the side edges are drawn} -body {
    list [lindex [draw [file join $cases pin_grid.tcl] 0.48] 1] [lindex [draw [file join $cases pin_grid.tcl] 9.12] 1]
} -result {{} {}}

test template-6 {pins off the grid or on a side edge are refused} -body {
    lmap x {2.90 0.0 9.60} {lindex [draw [file join $cases pin_grid.tcl] $x] 0}
} -result {1 1 1}

cleanupTests
