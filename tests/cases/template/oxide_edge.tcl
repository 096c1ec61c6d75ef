source [file join [file dirname [file normalize [info script]]] .. .. .. cells template.tcl]

set x [lindex $argv end]
glean::cell glean_case_oxide_edge 20
glean::column 0.65 3.05
glean::frame
glean::device MN2 sg13_hv_nmos $x 1.40 w 1.0 l 0.45 nf 1 guard 0 topc 0
glean::finish
