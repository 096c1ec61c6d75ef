source [file join [file dirname [file normalize [info script]]] .. .. .. cells template.tcl]

glean::cell glean_case_oxide_near_top 20
glean::island 3.96 6.36
glean::column 6.36 8.73
glean::frame

# thick diffusion painted past the device check, so its oxide ends 0.39 um below the top edge
glean::rect 7.00 6.60 8.00 6.90 hvndiff
glean::rect 7.00 6.60 8.00 6.90 m1

glean::finish
