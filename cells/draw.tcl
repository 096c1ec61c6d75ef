# Magic reports a Tcl error in a script from its command line and carries on to exit 0, so the
# layout script is sourced here under catch and an error ends Magic with exit status 1.

set driver [file normalize [info script]]
set position [lsearch -exact [lmap word $argv {file normalize $word}] $driver]
set script [lindex $argv [expr {$position + 1}]]
if {$position < 0 || $script eq ""} {
    puts stderr "glean: draw.tcl needs a layout script after it on the command line"
    exit 1
}

if {[catch {source $script} message]} {
    set name [file rootname [file tail $script]]
    if {[info exists glean::cell] && $glean::cell ne ""} {
        set name $glean::cell
    }
    set where ""
    if {[regexp {\(file "([^"]+)" line ([0-9]+)\)} $::errorInfo -> file line]} {
        set where " ([file tail $file] line $line)"
    }
    puts stderr "glean: $name: $message$where"
    exit 1
}
# feedback entries, one line each, for the build's check of the log
for {set entry 1} {$entry <= [feedback count]} {incr entry} {
    feedback find $entry
}
quit -noprompt
