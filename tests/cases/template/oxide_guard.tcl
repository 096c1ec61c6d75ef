source [file join [file dirname [file normalize [info script]]] .. .. .. cells template.tcl]

lassign [lrange $argv end-1 end] x y
glean::cell glean_case_oxide_guard 20
glean::column 0.65 3.05
glean::frame
glean::device MN2 sg13_hv_nmos $x $y w 1.0 l 0.45 nf 1 guard 1 topc 0
glean::finish
