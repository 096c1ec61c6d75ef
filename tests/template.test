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

test template-7 {an error in a layout script ends Magic with exit status 1 and its cause} -setup {
    set script [makeFile "source [list [file join $root cells template.tcl]]\nglean::cell glean_case_error 20\nglean::nonsense\n" error.tcl]
} -body {
    drawn $script glean_case_error
} -cleanup {
    removeFile error.tcl
} -result {1 {glean: glean_case_error: invalid command name "glean::nonsense" (error.tcl line 3)} 0}

cleanupTests
