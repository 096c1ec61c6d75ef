namespace eval glean::sizing {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# corner table

proc glean::sizing::read_corners {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    set corners {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {[string match {\[*} $line]} {
            if {$inside} { lappend corners [check_corner $current $path] }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {!$inside} continue
        if {[regexp {^(name|process)\s*=\s*"([A-Za-z0-9_]+)"$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^(vdd|temp)\s*=\s*(-?[0-9]+(?:\.[0-9]+)?)$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^params\s*=\s*\{\s*vddh\s*=\s*([0-9]+(?:\.[0-9]+)?)\s*\}$} $line -> value]} {
            dict set current vddh $value
        } else {
            error "$path:$number: unread corner line: $line"
        }
    }
    if {$inside} { lappend corners [check_corner $current $path] }
    if {[llength $corners] == 0} { error "$path: no corner" }
    return $corners
}

proc glean::sizing::check_corner {corner path} {
    foreach key {name process vdd vddh temp} {
        if {![dict exists $corner $key]} { error "$path: corner without $key: $corner" }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "$path: unknown process in corner [dict get $corner name]"
    }
    return $corner
}

# netlist forms

proc glean::sizing::cdl_to_spice {text {drop {}}} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\*\.PININFO} $line]} continue
        if {[regexp {^\s*([MmXx][A-Za-z0-9_]*)\s} $line -> device]} {
            if {[string toupper $device] in [string toupper $drop]} continue
            if {[string match -nocase m* $device]} { set line "X$line" }
        }
        lappend out $line
    }
    return [join $out \n]
}

proc glean::sizing::size_um {text} {
    if {![regexp -nocase {^([0-9]*\.?[0-9]+)(u|n)?$} $text -> value unit]} { error "size '$text' is not a length" }
    switch -- [string tolower $unit] {
        n { return [format %g [expr {$value / 1000.0}]] }
        default { return [format %g $value] }
    }
}

proc glean::sizing::devices {text} {
    set devices {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name drain gate source bulk model rest]} continue
        if {![regexp -nocase {\mw=(\S+)} $rest -> w] || ![regexp -nocase {\ml=(\S+)} $rest -> l]} {
            error "device $name has no w or l"
        }
        lappend devices [list $name $drain $gate $source $bulk $model [size_um $w] [size_um $l]]
    }
    if {[llength $devices] == 0} { error "netlist has no device" }
    return $devices
}

proc glean::sizing::subckt_name {text} {
    if {![regexp -line -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $text -> name ports]} {
        error "netlist has no .subckt line"
    }
    return [list $name [string toupper [string trim $ports]]]
}

proc glean::sizing::form_netlist {path drop} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    if {[catch {devices $text} message]} { error "$path: $message" }
    lassign [subckt_name $text] name ports
    set interface {A Y VDD VDDH VSS}
    foreach port $interface {
        if {$port ni $ports} { error "$path: $name has no port $port" }
    }
    foreach port $ports {
        if {$port ni $interface} { error "$path: port $port of $name is not one of $interface" }
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} { error "$path: $name lists a port twice" }

    set body [cdl_to_spice $text $drop]
    foreach device $drop {
        if {![regexp -line -nocase "^\\s*$device\\s" $text]} { error "$path: no device $device to drop" }
    }
    append body "\n.subckt dut $interface\nX1 $ports $name\n.ends\n"
    return $body
}

proc glean::sizing::corner_include {corner} {
    dict with corner {
        return [join [list \
            ".lib cornerMOSlv.lib mos_$process" \
            ".lib cornerMOShv.lib mos_$process" \
            ".temp $temp" \
            ".param vdd=$vdd vddh=$vddh" \
            ".option seed=1" ""] \n]
    }
}

# figures printed as name = value

proc glean::sizing::parse_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=(.*)$} $line -> name rest]} continue
        set value [string trim $rest]

        # measure results that carry their window, such as "q = 3.5e-14 from= 1.7e-08 to= 2.2e-08", are not figures
        if {[regexp {^\S+(\s+[a-z]+=\s*\S+)+$} $value]} continue

        if {![string is double -strict $value]} { error "figure $name is not a number: '$value'" }
        dict lappend figures $name $value
    }
    return $figures
}

# limits of one gate on one run

proc glean::sizing::limit_value {limit corner} {
    if {[string is double -strict $limit]} { return $limit }
    set text [string map [list vddh [dict get $corner vddh] vdd [dict get $corner vdd]] $limit]
    if {![regexp {^[0-9.*/+ ()-]+$} $text]} { error "limit '$limit' is not a number or a formula of vdd and vddh" }
    return [expr $text]
}

proc glean::sizing::judge {figures rules corner} {
    set misses {}
    foreach rule $rules {
        lassign $rule name sense limit
        set limit [limit_value $limit $corner]
        if {![dict exists $figures $name]} {
            lappend misses "$name missing"
            continue
        }
        foreach value [dict get $figures $name] {
            switch -- $sense {
                max { if {!($value <= $limit)} { lappend misses "$name = $value above [format %.4g $limit]" } }
                min { if {!($value >= $limit)} { lappend misses "$name = $value below [format %.4g $limit]" } }
                default { error "unknown sense $sense in rule $rule" }
            }
        }
    }
    return $misses
}

# the worst value of a figure over runs

proc glean::sizing::worst {values sense} {
    if {[llength $values] == 0} { error "no value to pick the worst of" }
    set pick [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} { error "not a number: $value" }
        if {($sense eq "max" && $value > $pick) || ($sense eq "min" && $value < $pick)} {
            set pick $value
        }
    }
    return $pick
}

# decks

proc glean::sizing::spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mantissa scale]} {
        error "'$text' is not a number"
    }
    if {$scale eq ""} { return [expr {double($mantissa)}] }
    return [expr {$mantissa * [dict get $scales [string tolower $scale]]}]
}

# Refuse what the point count of "stop after" cannot bound: a loop, interpolated output rows,
# a tran that starts saving late, and any tran before the count is set.
proc glean::sizing::check_deck {text} {
    set inside 0
    set seen 0
    set stop 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".control"} {
            set inside 1
            set seen 1
            continue
        }
        if {$first eq ".endc"} {
            set inside 0
            continue
        }
        if {!$inside} {
            if {$first in {.tran .meas .measure}} { error "line $number: $first outside the control block" }
            continue
        }
        switch -- $first {
            while - dowhile - repeat - goto { error "line $number: control loop '$first' has no bound" }
            set {
                if {[regexp {^interp\M} [lindex $words 1]]} { error "line $number: set interp counts interpolated rows" }
            }
            stop {
                if {![regexp {^\s*stop\s+after\s+([1-9][0-9]*)\s*$} [string tolower $line]]} {
                    error "line $number: stop is not 'stop after' a count of points"
                }
                set stop 1
            }
            tran {
                if {!$stop} { error "line $number: tran before 'stop after'" }
                set fields [lrange $words 1 end]
                if {[lindex $fields end] eq "uic"} { set fields [lrange $fields 0 end-1] }
                if {[llength $fields] < 2 || [llength $fields] > 4} { error "line $number: tran has [llength $fields] values" }
                foreach field $fields {
                    if {[catch {spice_number $field} message]} { error "line $number: tran $message" }
                }
                if {[llength $fields] > 2 && [spice_number [lindex $fields 2]] != 0} {
                    error "line $number: tran starts saving at [lindex $fields 2], not at 0"
                }
            }
        }
    }
    if {!$seen} { error "no control block" }
}

# After each measure, print its window bounds and the end of the plot it reads, so that a bound
# outside the run fails the run rather than giving ngspice's silent zero.
proc glean::sizing::guard_windows {text} {
    set out {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        lappend out $line
        set first [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$first eq ".control"} { set inside 1 }
        if {$first eq ".endc"} { set inside 0 }
        if {!$inside || $first ni {meas measure}} continue

        if {![regexp {^(\s*)\S+\s+\S+\s+(\S+)} $line -> indent name]} { error "line $number: measure without a name" }
        set fields {}
        set names {}
        set index 0
        foreach {match kind bound} [regexp -all -inline -nocase {(?:^|\s)(from|to|at|td)\s*=\s*(\S+)} $line] {
            incr index
            lappend out "${indent}let window_$index = $bound"
            lappend fields "[string tolower $kind]=\$&window_$index"
            lappend names window_$index
        }
        if {$index == 0} continue
        lappend out "${indent}let window_end = time\[length(time)-1\]"
        lappend out "${indent}echo \"window line=$number measure=$name [join $fields] end=\$&window_end\""
        lappend out "${indent}unlet [join $names] window_end"
    }
    return [join $out \n]
}

proc glean::sizing::check_windows {text tolerate} {
    foreach {line number name fields} [regexp -all -inline -line {^window line=(\d+) measure=(\S+) (.*)$} $text] {
        set bounds {}
        foreach {pair kind value} [regexp -all -inline {(\w+)=(\S*)} $fields] {
            if {$value eq "" && $tolerate} continue
            if {![string is double -strict $value]} { error "measure $name on line $number: $kind bound '$value' is not a number" }
            lappend bounds $kind $value
        }
        if {![dict exists $bounds end]} continue
        set end [dict get $bounds end]
        set from {}
        foreach {kind value} $bounds {
            if {$kind eq "end"} continue
            if {$value < 0 || $value > $end * (1 + 1e-6)} {
                error "measure $name on line $number: $kind=$value lies outside the run from 0 to $end"
            }
            if {$kind eq "from"} { set from $value }
            if {$kind eq "to" && $from ne "" && !($from < $value)} {
                error "measure $name on line $number: from=$from is not below to=$value"
            }
        }
    }
}

# runs in a pool of ngspice processes

proc glean::sizing::prepare {folder deck netlist corner} {
    variable root
    set handle [open $deck]
    set text [read $handle]
    close $handle
    if {[catch {check_deck $text} message]} { error "$deck: $message" }
    if {[catch {guard_windows $text} guarded]} { error "$deck: $guarded" }

    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $guarded
    close $handle
    set handle [open [file join $folder corner.inc] w]
    puts -nonewline $handle [corner_include $corner]
    close $handle
    set handle [open [file join $folder dut.cir] w]
    puts -nonewline $handle $netlist
    close $handle
}

proc glean::sizing::run_pool {folders size} {
    variable pending $folders
    variable running 0
    variable outcome [dict create]
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $size && [llength $pending] > 0} {
            set folder [lindex $pending 0]
            set pending [lrange $pending 1 end]
            start $folder
        }
        vwait glean::sizing::running
    }
    return $outcome
}

proc glean::sizing::start {folder} {
    variable running
    set ::env(PDK) ihp-sg13g2
    set handle [open "|[list sh -c "cd [list $folder] && exec ngspice -b deck.sp > run.log 2>&1"]" r]
    fconfigure $handle -blocking 0
    fileevent $handle readable [list glean::sizing::finish $folder $handle]
    incr running
}

proc glean::sizing::finish {folder handle} {
    variable running
    variable outcome
    read $handle
    if {![eof $handle]} return
    fconfigure $handle -blocking 1
    set status ok
    if {[catch {close $handle} message]} { set status "ngspice failed: [lindex [split $message \n] 0]" }
    dict set outcome $folder $status
    incr running -1
}

# outcome of one run

proc glean::sizing::run_failure {message} {
    return -code error -errorcode {GLEAN RUN} $message
}

# A measure that finds no crossing or value fails with "out of interval", and the lets and echoes
# built on it then fail in turn. Only those errors belong to a miss; any other error fails the run.
proc glean::sizing::read_run {folder} {
    set path [file join $folder run.log]
    if {![file exists $path]} { run_failure "no run.log" }
    set handle [open $path]
    set text [read $handle]
    close $handle

    foreach pattern {{.*simulation interrupted.*} {.*timestep too small.*} {doAnalyses.*}} {
        if {[regexp -line -nocase "^$pattern$" $text line]} { run_failure "ngspice reported '[string trim $line]'" }
    }

    set missed {}
    foreach {line name} [regexp -all -inline -line {^Error: measure\s+(\S+)\s.*: out of interval$} $text] {
        lappend missed $name
    }
    set missed [lsort -unique $missed]
    set tolerate [expr {[llength $missed] > 0}]

    if {[catch {check_windows $text $tolerate} message]} { run_failure $message }

    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*error\M|\merror:|^\s*meas\S*\s.*\mfailed} $line]} continue
        if {$tolerate && [regexp {^Error: (measure\s|RHS ".*" invalid$|&\w+: no such variable\.$)|^\s*meas\S*\s.*\mfailed} $line]} continue
        run_failure "ngspice reported '[string trim $line]'"
    }

    if {$tolerate} { regsub -all -line {^\s*[A-Za-z][A-Za-z0-9_]*\s*=\s*$} $text {} text }
    if {[catch {parse_figures $text} figures]} { run_failure $figures }

    if {$tolerate} {
        return -code error -errorcode {GLEAN MISS} "measure [join $missed {, }] found no value in the run"
    }
    return $figures
}

proc glean::sizing::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} { return 1 }
    return $count
}
