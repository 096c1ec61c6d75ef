source [file join [file dirname [file normalize [info script]]] .. .. .. cells template.tcl]

glean::cell glean_case_island_margin 20
glean::island 3.96 6.36 0.89 6.66
glean::frame
glean::finish
