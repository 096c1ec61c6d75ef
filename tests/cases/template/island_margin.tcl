source [file join [file dirname [file normalize [info script]]] .. .. .. cells template.tcl]

lassign [lrange $argv end-1 end] y0 y1
glean::cell glean_case_island_margin 20
glean::island 3.96 6.36 $y0 $y1
glean::frame
glean::finish
