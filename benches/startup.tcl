namespace eval glean::bench {
    variable ramp_begin_ns 1
    variable ramp_ns 10
    variable judged_ns 15

    # A's edges, shared by the toggling cases
    variable clock_start_ns 0.5
}

# CTRL charges from A, so it can hold charge only up to A's rail and only while that rail is up,
# since MP1's well lies on it in both forms
proc glean::bench::startup_cases {cell} {
    set cases {}
    set a_supply [lindex [dict get $cell pins A] 1]
    foreach first {VDD VDDH} {
        set starts {zero}
        if {[dict get $cell stored] && $first eq $a_supply} { lappend starts supply }
        foreach ctrl $starts {
            foreach a {low high toggling} {
                lappend cases [dict create first $first ctrl $ctrl a $a name [string tolower $first]_first_${ctrl}_$a]
            }
        }
    }
    return $cases
}

proc glean::bench::startup_times {} {
    variable ramp_begin_ns
    variable ramp_ns
    variable judged_ns
    set up [expr {$ramp_begin_ns + $ramp_ns}]
    return [list $up [expr {$up + $judged_ns}]]
}

# the instants at which A begins an edge after the second supply is up, with A's level before each
proc glean::bench::startup_samples {} {
    variable clock_start_ns
    variable period_ns
    lassign [startup_times] up stop
    set samples {}
    for {set index 0} {1} {incr index} {
        set at [expr {$clock_start_ns + $index * $period_ns / 2.0}]
        if {$at > $stop} break
        if {$at > $up} { lappend samples [list $at [expr {$index % 2 ? "high" : "low"}]] }
    }
    return $samples
}

proc glean::bench::startup_deck {cell netlist run includes} {
    variable ramp_begin_ns
    variable clock_start_ns
    variable period_ns
    variable stated_slew_ns

    set name [dict get $cell name]
    set ports [dict get $netlist ports]
    set a_supply [lindex [dict get $cell pins A] 1]
    set y_supply [lindex [dict get $cell pins Y] 1]
    set y_rail [rail $run $y_supply]
    lassign [startup_times] up stop
    set ramp [expr {$stated_slew_ns / 0.6}]
    set junctions [lindex [stress_terms [dict get $netlist devices]] 1]
    set names {}

    set body [list "vclock clock 0 pulse(0 1 [ns $clock_start_ns] [ns $ramp] [ns $ramp] [ns [expr {$period_ns / 2.0 - $ramp}]] [ns $period_ns])"]
    set initial {}
    set measures {}
    foreach case [startup_cases $cell] {
        set suffix [dict get $case name]
        foreach supply {VDD VDDH} {
            set level [volts [rail $run $supply]]
            set node [string tolower $supply]_$suffix
            if {$supply eq [dict get $case first]} {
                lappend body "v[string tolower $supply]_$suffix $node 0 $level"
            } else {
                lappend body "v[string tolower $supply]_$suffix $node 0 pwl(0 0 [ns $ramp_begin_ns] 0 [ns $up] $level)"
            }
        }
        set a_node [string tolower $a_supply]_$suffix
        switch -- [dict get $case a] {
            low { lappend body "va_$suffix a_$suffix 0 0" }
            high { lappend body "ba_$suffix a_$suffix 0 v=v($a_node)" }
            toggling { lappend body "ba_$suffix a_$suffix 0 v=v($a_node)*v(clock)" }
        }
        lappend body [instance $name $ports $suffix] "cload_$suffix y_$suffix 0 10f"

        # only the nodes on the supply that is already up can start in the wrong state
        set state [expr {[dict get $case a] eq "high" ? "held_low" : "held_high"}]
        set wrong {}
        dict for {net net_rail} [dict get $cell $state] {
            if {$net_rail in [list VSS [dict get $case first]]} { dict set wrong $net $net_rail }
        }
        set start [dict replace $cell $state $wrong]

        set ctrl [expr {[dict get $case ctrl] eq "zero" ? 0 : [rail $run $a_supply]}]
        lappend initial {*}[initial $start $netlist $run $suffix $state $ctrl]

        # forward bias from the start of the ramp on
        foreach junction $junctions {
            set index [llength $names]
            set bias "[probe $name $netlist $suffix [lindex $junction 0]]-[probe $name $netlist $suffix [lindex $junction 1]]"
            lappend measures "let bias_$index = $bias" "meas tran m_bias_$index max bias_$index from=[ns $ramp_begin_ns] to=[ns $stop]"
            lappend measures "echo \"forward_$index = \$&m_bias_$index\""
            lappend names [list $suffix {*}$junction]
        }

        if {[dict get $case a] eq "toggling"} {
            set index 0
            foreach sample [startup_samples] {
                incr index
                lappend measures "meas tran m_sample_${suffix}_$index find v(y_$suffix) at=[ns [lindex $sample 0]]"
                lappend measures "echo \"sample_${suffix}_$index = \$&m_sample_${suffix}_$index\""
            }
        } else {
            set band [expr {[dict get $case a] eq "high" ? "lt [volts [expr {0.9 * $y_rail}]]" : "gt [volts [expr {0.1 * $y_rail}]]"}]
            lappend measures "let bad_$suffix = (v(y_$suffix) $band)*(time gt [format %.6e [expr {$up * 1e-9}]])"
            lappend measures "let last_bad_$suffix = vecmax(time*bad_$suffix)"
            lappend measures "echo \"last_bad_$suffix = \$&last_bad_$suffix\""
        }
    }
    return [list [deck "$name start-up with either supply first" $includes $body $initial [list [list [step startup] $stop]] $measures] $names]
}

# time from the second supply's arrival until Y follows A for good; a case that never settles
# takes the whole judged window
proc glean::bench::startup_valid {cell run measured case} {
    variable period_ns
    lassign [startup_times] up stop
    set y_rail [rail $run [lindex [dict get $cell pins Y] 1]]
    set suffix [dict get $case name]
    if {[dict get $case a] ne "toggling"} {
        set last [value $measured last_bad_$suffix startup]
        if {$last >= $stop * 1e-9 * (1 - 1e-6)} { return [expr {$stop - $up}] }
        return [expr {max(0.0, $last * 1e9 - $up)}]
    }

    # a last run of good samples that saw only one level of A shows no Y that follows A
    set valid ""
    set levels {}
    set index 0
    foreach sample [startup_samples] {
        incr index
        lassign $sample at level
        set y [value $measured sample_${suffix}_$index startup]
        set good [expr {$level eq "high" ? $y >= 0.9 * $y_rail : $y <= 0.1 * $y_rail}]
        if {!$good} {
            set valid ""
            set levels {}
            continue
        }
        if {$valid eq ""} { set valid [expr {max(0.0, $at - $period_ns / 2.0 - $up)}] }
        if {$level ni $levels} { lappend levels $level }
    }
    if {$index == 0} { fail "startup: no sample lies in the judged window" }
    if {$valid eq "" || [llength $levels] < 2} { return [expr {$stop - $up}] }
    return $valid
}

proc glean::bench::startup_figures {cell run measured names} {
    set values {}
    set figures {}
    set forward {}
    set where {}
    set index 0
    foreach name $names {
        set bias [value $measured forward_$index startup]
        if {$where eq "" || $bias > $forward} { lassign [list $bias $name] forward where }
        incr index
    }
    foreach case [startup_cases $cell] {
        set valid [expr {round([startup_valid $cell $run $measured $case] * 1000) / 1000.0}]
        lappend values $valid
        lappend figures y_valid_ns_[dict get $case name] $valid
    }
    if {$where eq ""} { fail "startup: the netlist has no junction" }
    return [list [concat [list y_valid_ns [worst $values max] junction_v $forward] $figures] $where]
}
