package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build block]

proc slurp {path} {
    if {![file exists $path]} { error "no file $path; make block builds it" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc figure {pattern} {
    global folder
    if {![regexp -line $pattern [slurp [file join $folder figures.txt]] -> value]} {
        error "figures.txt has no line for $pattern"
    }
    return $value
}

# masters of the final netlist with their LEF sizes, summed by hand
proc cell_area {} {
    global root folder
    set lefs [list [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lef sg13g2_stdcell.lef]]
    lappend lefs {*}[glob [file join $root lef glean_ls*.lef]]
    set sizes [dict create]
    foreach lef $lefs {
        foreach line [split [slurp $lef] \n] {
            regexp {^MACRO (\S+)} $line -> name
            if {[regexp {^\s*SIZE ([0-9.]+) BY ([0-9.]+)} $line -> width height]} {
                dict set sizes $name [expr {$width * $height}]
            }
        }
    }
    set area 0.0
    set counts [dict create]
    foreach {-> master} [regexp -all -inline -line {^\s*((?:sg13g2|glean)_\w+)\s+\S+\s*\(} \
            [slurp [file join $folder 6_final.v]]] {
        set area [expr {$area + [dict get $sizes $master]}]
        dict incr counts $master
    }
    list $area $counts
}

test bank-1 {the typical setup slack agrees with the flow's own finish report} -body {
    regexp {worst slack max ([-0-9.]+)} [slurp [file join $folder reports ihp-sg13g2 glean_bank base \
        6_finish.rpt]] -> flow
    set own [figure {^view typ setup slack ([-0-9.]+) ns}]
    expr {abs($own - $flow) <= 0.005 ? "agree" : "own $own against the flow's $flow"}
} -result agree

test bank-2 {the cell area agrees with the LEF sizes of the final netlist's cells} -body {
    lassign [cell_area] area counts
    set own [figure {^cells .*, ([0-9.]+) um2}]
    expr {abs($own - $area) <= 0.1 ? "agree" : "own $own against $area"}
} -result agree

test bank-3 {the final netlist holds four shifters of each kind} -body {
    lassign [cell_area] area counts
    list [dict get $counts glean_lsdn_ss_x1] [dict get $counts glean_lsup_ss_x1]
} -result {4 4}

test bank-4 {the block check passes on the routed bank} -body {
    set ports [exec sed -n {s/^export HIGH_VOLTAGE_PORTS = //p} [file join $root block config.mk]]
    exec env BLOCK_ODB=[file join $folder 6_final.odb] HIGH_VOLTAGE_PORTS=$ports \
        openroad -no_init -no_splash -exit [file join $root block check.tcl] 2>@1
} -match glob -result {*block check: pass, 8 shifters, 8 3.3 V ports, 24 VDDH stacks*}

test bank-5 {the figures fail on a folder without the routed bank} -setup {
    set empty [file join $root build tests bank-[pid]]
    file mkdir $empty
} -body {
    list [catch {exec env BLOCK_FOLDER=$empty openroad -no_init -no_splash -exit \
        [file join $root block figures.tcl] 2>@1} output] [string match *ORD-0007* $output]
} -cleanup {
    file delete -force $empty
} -result {1 1}

cleanupTests
