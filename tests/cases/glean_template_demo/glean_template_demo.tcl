source [file join [file dirname [file normalize [info script]]] .. .. .. cells template.tcl]

glean::cell glean_template_demo 20

glean::island 3.96 6.36
glean::column 6.36 8.73
glean::frame

glean::device MP1 sg13_lv_pmos 1.20 2.75 w 0.5 l 0.13 nf 1 guard 0 botc 0
glean::device MN1 sg13_lv_nmos 1.20 0.95 w 0.5 l 0.13 nf 1 guard 0 botc 0
glean::device MP2 sg13_hv_pmos 5.16 2.75 w 0.6 l 0.40 nf 1 guard 0 topc 0
glean::device MN2 sg13_hv_nmos 7.545 1.40 w 1.0 l 0.45 nf 1 guard 0 topc 0

# each device held off by its own supply
glean::rect 0.815 2.57 1.585 3.56 m1
glean::rect 0.815 0.22 1.585 1.405 m1
glean::rect 4.64 1.82 5.68 2.98 m1
glean::rect 7.00 0.22 8.09 1.83 m1

glean::pin A 2.88 4.50 6.50 input
glean::pin Y 8.16 4.50 6.50 output

glean::finish
