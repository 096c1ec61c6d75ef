source [file join [file dirname [file normalize [info script]]] .. .. .. cells template.tcl]

glean::cell glean_case_oxide_near_top 20
glean::island 3.96 6.36
glean::column 6.36 8.73
glean::frame

# Thick diffusion is painted past the device check, so that its ThickGateOx ends 0.425 um below
# the top edge and 0.275 um from the substrate tie.
glean::rect 7.00 6.40 8.00 6.865 hvndiff
glean::rect 7.00 6.40 8.00 6.865 m1

glean::finish
