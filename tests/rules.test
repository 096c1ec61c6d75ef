package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] sizing gates.tcl]

foreach candidate $glean::sizing::corners {
    set corner([dict get $candidate name]) $candidate
}

# Each rule of the study with its limit at typ and at slow, whose VDD and VDDH both differ from
# typ's, so that a limit taken from the wrong rail or corner falls outside the pair.
set table {
    ctrl_charge  lsdn ctrl_80_ns         max 2.5   2.5
    ctrl_charge  lsup ctrl_80_ns         max 2.5   2.5
    x_floor      lsdn x_end_v            max 0.12  0.108
    x_floor      lsup x_end_v            max 0.33  0.30
    startup      lsdn y_error_v          max 0.12  0.108
    startup      lsup y_error_v          max 0.33  0.30
    input_limits lsdn y_high_v           min 1.08  0.972
    input_limits lsdn y_low_v            max 0.12  0.108
    input_limits lsup y_high_v           min 2.97  2.70
    input_limits lsup y_low_v            max 0.33  0.30
    gate_stress  lsdn thin_oxide_peak_v  max 1.65  1.65
    gate_stress  lsdn thin_oxide_held_v  max 1.21  1.09
    gate_stress  lsdn junction_forward_v max 0.3   0.3
    gate_stress  lsup thin_oxide_peak_v  max 1.65  1.65
    gate_stress  lsup thin_oxide_held_v  max 1.21  1.09
    gate_stress  lsup junction_forward_v max 0.3   0.3
    toggle       lsdn delay_rise_ns      max 2.5   2.5
    toggle       lsdn delay_fall_ns      max 2.5   2.5
    toggle       lsup delay_rise_ns      max 2.5   2.5
    toggle       lsup delay_fall_ns      max 2.5   2.5
}

test rules-1 {the study judges exactly the rules of the table} -body {
    set loaded {}
    dict for {gate entry} $glean::sizing::gates {
        dict for {dir rules} [dict get $entry rules] {
            foreach rule $rules { lappend loaded [list $gate $dir [lindex $rule 0] [lindex $rule 1]] }
        }
    }
    set listed [lmap {gate dir figure sense typ slow} $table {list $gate $dir $figure $sense}]
    list [lsort $loaded] [expr {[lsort $loaded] eq [lsort $listed]}]
} -match glob -result {* 1}

set number 1
foreach {gate dir figure sense typ slow} $table {
    foreach name {typ slow} limit [list $typ $slow] {
        incr number
        test rules-$number "$dir $gate $figure passes just inside $limit and fails just past it at $name" -body {
            set rules [dict get $glean::sizing::gates $gate rules $dir]
            set rule [lsearch -inline -index 0 $rules $figure]
            set step [expr {$limit * 1e-4}]
            if {$sense eq "max"} {
                set inside [expr {$limit - $step}]
                set past [expr {$limit + $step}]
            } else {
                set inside [expr {$limit + $step}]
                set past [expr {$limit - $step}]
            }
            list [glean::sizing::judge [list $figure $inside] [list $rule] $corner($name)] \
                [llength [glean::sizing::judge [list $figure $past] [list $rule] $corner($name)]]
        } -result {{} 1}
    }
}

test rules-[incr number] {the start-up gate fails when one of its twelve cases is stuck} -body {
    set text ""
    foreach error {0.001 0.002 0.001 1.2 0.003 0.001 0.002 0.001 0.001 0.002 0.001 0.003} {
        append text "case\ny_error_v = $error\n"
    }
    set figures [glean::sizing::parse_figures $text]
    list [llength [dict get $figures y_error_v]] \
        [glean::sizing::judge $figures [dict get $glean::sizing::gates startup rules lsdn] $corner(typ)]
} -result {12 {{y_error_v = 1.2 above 0.12}}}

cleanupTests
