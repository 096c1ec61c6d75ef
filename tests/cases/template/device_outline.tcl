source [file join [file dirname [file normalize [info script]]] .. .. .. cells template.tcl]

lassign [lrange $argv end-1 end] x y
glean::cell glean_case_device_outline 20
glean::frame
glean::device MN1 sg13_lv_nmos $x $y w 0.5 l 0.13 nf 1 guard 0 botc 0
glean::finish
