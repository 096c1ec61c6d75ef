source [file join [file dirname [file normalize [info script]]] .. .. .. cells template.tcl]

set x [lindex $argv end]
glean::cell glean_case_pin_grid 20
glean::frame
glean::pin A $x 4.50 6.50 input
glean::finish
