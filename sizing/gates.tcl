#!/usr/bin/env tclsh
source [file join [file dirname [info script]] runner.tcl]
source [file join [file dirname [info script]] rules.tcl]

namespace eval glean::sizing {
    variable corners [read_corners [file join $root signoff glean.limits.toml]]
    variable build [file join $root build sizing]
    variable results [file join $root sizing results]
}

proc glean::sizing::netlist_path {dir form} {
    variable root
    variable designs
    switch -- $form {
        library - no_keeper {
            set cell [dict get $designs $dir cell]
            return [file join $root cells $cell $cell.cdl]
        }
        published { return [file join $root sizing published ${dir}_published.cdl] }
        default { error "unknown form $form" }
    }
}

proc glean::sizing::select {selection} {
    variable designs
    variable gates
    foreach item $selection {
        set found 0
        foreach dir [dict keys $designs] {
            if {$item eq $dir} { set found 1 }
            foreach gate [dict keys $gates] {
                if {$item eq "$dir/$gate"} { set found 1 }
            }
        }
        if {!$found} { error "'$item' names no design or design/gate" }
    }

    set pairs {}
    foreach dir [dict keys $designs] {
        foreach gate [dict keys $gates] {
            if {$selection ne "" && "$dir/$gate" ni $selection && $dir ni $selection} continue
            lappend pairs $dir $gate
        }
    }
    return $pairs
}

proc glean::sizing::plan {selection} {
    variable root
    variable designs
    variable gates
    variable corners
    variable build
    set runs {}
    foreach {dir gate} [select $selection] {
        set deck [file join $root sizing $dir $gate.sp]
        if {![file exists $deck]} { error "missing deck $deck" }
        foreach form [dict keys [dict get $gates $gate forms]] {
            set drop {}
            if {$form eq "no_keeper"} { set drop [dict get $designs $dir keeper] }
            set netlist [form_netlist [netlist_path $dir $form] $drop]
            foreach corner $corners {
                set folder [file join $build $dir $gate $form [dict get $corner name]]
                file delete -force $folder
                prepare $folder $deck $netlist $corner
                lappend runs [dict create dir $dir gate $gate form $form corner $corner folder $folder]
            }
        }
    }
    return $runs
}

# A run failure fails at every form and corner. Only a measure that found no value, or a figure
# past its rule, is a miss, and a miss is listed where the form or corner is not judged.
proc glean::sizing::verdicts {runs outcome} {
    variable gates
    set rows {}
    foreach run $runs {
        dict with run {
            set figures {}
            set failure {}
            set misses {}
            set rules [dict get $gates $gate rules $dir]
            if {[dict get $outcome $folder] ne "ok"} {
                set failure [dict get $outcome $folder]
            } elseif {[catch {read_run $folder} result options]} {
                if {[dict get $options -errorcode] eq {GLEAN MISS}} {
                    set misses [list $result]
                } else {
                    set failure $result
                }
            } else {
                set figures $result
                set absent [lmap rule $rules {
                    if {[dict exists $figures [lindex $rule 0]]} continue
                    lindex $rule 0
                }]
                if {$absent ne ""} {
                    set failure "[join $absent {, }] never printed"
                } else {
                    set misses [judge $figures $rules $corner]
                }
            }

            set judged [dict get $gates $gate judged]
            if {$failure ne ""} {
                set status fail
                set misses [list "run failed: $failure"]
            } elseif {$misses eq ""} {
                set status pass
            } elseif {[dict get $gates $gate forms $form] eq "judged" &&
                      ($judged eq "all" || [dict get $corner name] in $judged)} {
                set status fail
            } else {
                set status miss
            }
            lappend rows [dict create dir $dir gate $gate form $form corner [dict get $corner name] \
                figures $figures misses $misses status $status]
        }
    }
    return $rows
}

proc glean::sizing::format_value {value} {
    if {abs($value) >= 100 || $value == 0} { return [format %.0f $value] }
    if {abs($value) >= 1} { return [format %.2f $value] }
    return [format %.3g $value]
}

proc glean::sizing::write_tables {rows command} {
    variable results
    variable gates
    variable designs
    file mkdir $results
    set groups [dict create]
    foreach row $rows {
        dict lappend groups "[dict get $row dir]_[dict get $row gate]" $row
    }
    dict for {group members} $groups {
        set gate [dict get [lindex $members 0] gate]
        set dir [dict get [lindex $members 0] dir]
        set shown [dict get $gates $gate shown $dir]
        set handle [open [file join $results $group.rst] w]
        puts $handle ".. generated by $command"
        puts $handle ""
        puts $handle ".. list-table:: $gate of [dict get $designs $dir cell]"
        puts $handle "   :header-rows: 1"
        puts $handle ""
        puts $handle "   * - Form"
        puts $handle "     - Corner"
        foreach name $shown { puts $handle "     - $name" }
        puts $handle "     - Verdict"
        foreach row $members {
            puts $handle "   * - [dict get $row form]"
            puts $handle "     - [dict get $row corner]"
            foreach name $shown {
                set text "none"
                if {[dict exists $row figures $name]} {
                    set text [join [lmap value [dict get $row figures $name] {format_value $value}] ", "]
                }
                puts $handle "     - $text"
            }
            set misses [join [lsort -unique [dict get $row misses]] {; }]
            switch -- [dict get $row status] {
                pass { puts $handle "     - pass" }
                miss { puts $handle "     - miss, listed: $misses" }
                fail { puts $handle "     - fail: $misses" }
            }
        }
        close $handle
    }
}

proc glean::sizing::write_sizes {command} {
    variable results
    variable designs
    set tables {}
    foreach dir [dict keys $designs] {
        set path [netlist_path $dir library]
        set source [open $path]
        set text [read $source]
        close $source
        if {[catch {devices $text} devices]} { error "$path: $devices" }
        lappend tables [dict get $designs $dir cell] $devices
    }

    file mkdir $results
    set path [file join $results sizes.rst]
    set handle [open $path.new w]
    puts $handle ".. generated by $command"
    foreach {cell devices} $tables {
        puts $handle ""
        puts $handle ".. list-table:: $cell"
        puts $handle "   :header-rows: 1"
        puts $handle ""
        foreach column {Device Drain Gate Source Bulk Model W L} {
            puts $handle "   [expr {$column eq "Device" ? "* -" : "  -"}] $column"
        }
        foreach device $devices {
            lassign $device name drain gate source bulk model w l
            foreach value [list $name $drain $gate $source $bulk $model $w $l] {
                puts $handle "   [expr {$value eq $name ? "* -" : "  -"}] $value"
            }
        }
    }
    close $handle
    file rename -force $path.new $path
}

proc glean::sizing::main {arguments} {
    set runs [plan $arguments]
    set outcome [run_pool [lmap run $runs {dict get $run folder}] [cores]]
    set rows [verdicts $runs $outcome]
    set command "tclsh sizing/gates.tcl"
    if {$arguments ne ""} { append command " $arguments" }
    write_tables $rows $command
    write_sizes "tclsh sizing/gates.tcl"

    set failed 0
    foreach row $rows {
        if {[dict get $row status] ne "fail"} continue
        incr failed
        set misses [lsort -unique [dict get $row misses]]
        puts "fail [dict get $row dir] [dict get $row gate] [dict get $row form] [dict get $row corner]: [join $misses {; }]"
    }
    set passed [llength [lsearch -all -index 0 [lmap row $rows {dict get $row status}] pass]]
    puts "[expr {[llength $rows] - $passed - $failed}] listed misses of forms or corners that are not judged"
    puts "$passed passed, $failed failed"
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {glean::sizing::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
