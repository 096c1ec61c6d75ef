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
        if {[regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} { error "figure $name is not a number: $value" }
            dict lappend figures $name $value
        }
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

# runs in a pool of ngspice processes

proc glean::sizing::prepare {folder deck netlist corner} {
    variable root
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    file copy -force $deck [file join $folder deck.sp]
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

proc glean::sizing::read_run {folder} {
    set path [file join $folder run.log]
    if {![file exists $path]} { error "no run.log" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach pattern {{^Error} {error:} {Simulation interrupted} {doAnalyses:} {measure .* failed}} {
        if {[regexp -line -nocase $pattern $text]} { error "ngspice reported '[regexp -inline -line -nocase "$pattern.*" $text]'" }
    }
    return [parse_figures $text]
}

proc glean::sizing::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} { return 1 }
    return $count
}
