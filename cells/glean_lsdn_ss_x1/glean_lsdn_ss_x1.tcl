source [file join [file dirname [file normalize [info script]]] .. template.tcl]

glean::cell glean_lsdn_ss_x1 24

# the wiring is drawn around the present sizes, so a W or L change in the CDL needs DRC and LVS again
glean::read_sizes

glean::column 0.65 2.89
glean::island 2.89 4.85
glean::column 4.85 7.09
glean::frame

# left column
glean::place MCO 1.77 1.79 orient 90
glean::place MC 1.77 6.02 orient 90

# vddh island
glean::place MP1 3.87 4.94 orient 90

# right column
glean::place MN3 5.97 1.265 orient 90
glean::place MN2 5.97 2.605 orient 90
glean::place MN1 5.97 4.725 orient 90
glean::place MN5 5.97 5.555 orient 90

# vdd band
glean::place MP3 8.43 2.57
glean::place MP2 9.21 2.57
glean::place MP6 8.25 4.89
glean::place MP8 9.74 4.84
glean::place MP9 10.76 4.84
glean::place MN8 9.74 6.64
glean::place MN9 10.76 6.64

# VSS
glean::rect 1.34 0 2.20 0.98 m1
glean::rect 0.95 0 1.15 2.86 m1
glean::rect 0.95 2.60 1.34 2.86 m1
glean::rect 0.95 5.20 1.15 7.56 m1
glean::rect 0.95 5.20 1.34 5.46 m1
glean::rect 1.34 6.58 2.20 7.56 m1
glean::rect 5.89 1.55 6.05 2.32 m1
glean::rect 5.10 2.06 5.74 2.32 m1
glean::rect 5.10 0 5.26 2.32 m1
glean::rect 9.865 6.56 10.125 7.56 m1
glean::rect 10.375 6.34 10.635 7.56 m1

# VDD
glean::rect 8.69 2.49 8.95 3.78 m1
glean::rect 8.51 3.78 8.77 5.12 m1
glean::rect 9.865 3.78 10.125 5.02 m1
glean::rect 10.375 3.78 10.635 5.33 m1
glean::rect 6.47 5.33 7.15 5.78 poly
glean::rect 6.95 3.78 7.15 5.78 poly
glean::gate_contact 7.05 3.78

# OUTB
glean::rect 2.27 1.04 2.70 2.54 poly
glean::rect 2.40 1.04 2.70 3.17 poly
glean::gate_contact 2.55 3.02
glean::rect 2.55 2.94 6.56 3.10 m1
glean::rect 3.20 2.87 3.40 5.14 poly
glean::rect 3.20 4.74 3.72 5.14 poly
glean::gate_contact 3.30 3.02
glean::rect 6.12 1.04 6.63 1.49 poly
glean::gate_contact 6.48 1.265 y
glean::rect 6.40 1.135 6.56 3.10 m1
glean::rect 6.40 2.12 9.29 2.28 m1
glean::rect 7.91 2.12 8.17 2.65 m1
glean::rect 9.01 2.05 9.41 2.42 poly
glean::gate_contact 9.21 2.20 y
glean::via 7.40 2.20
glean::via 7.40 4.83
glean::rect 7.25 2.05 7.55 4.98 m2
glean::rect 7.40 4.68 7.99 4.98 m1

# X
glean::rect 5.89 0.77 9.73 0.93 m1
glean::rect 9.47 0.77 9.73 2.65 m1
glean::rect 8.23 0.70 8.63 2.42 poly
glean::gate_contact 8.43 0.85
glean::via 6.85 0.85
glean::via 6.85 5.97
glean::rect 6.70 0.70 7.00 6.12 m2
glean::rect 6.40 5.89 9.03 6.05 m1
glean::gate_contact 8.95 5.97
glean::rect 8.95 5.89 9.805 6.05 poly
glean::rect 9.675 5.09 9.805 6.49 poly

# A
glean::rect 4.85 2.38 5.67 2.83 poly
glean::rect 4.85 2.38 5.05 4.46 poly
glean::gate_contact 4.95 4.31
glean::rect 3.79 4.22 8.33 4.39 m1
glean::rect 3.79 4.22 3.95 4.68 m1
glean::rect 8.05 4.16 8.45 4.59 poly
glean::gate_contact 8.25 4.31 y

# CTRL
glean::rect 2.27 5.52 2.64 6.52 poly
glean::gate_contact 2.49 6.02
glean::rect 2.49 5.94 3.60 6.10 m1
glean::rect 3.44 5.25 3.60 6.10 m1
glean::rect 3.44 5.25 5.28 5.41 m1
glean::rect 5.10 4.65 5.47 4.95 poly
glean::gate_contact 5.25 4.80
glean::rect 5.12 4.80 5.28 5.41 m1

# XB and Y
glean::rect 9.355 4.66 9.615 6.72 m1
glean::rect 9.615 5.75 10.76 5.91 m1
glean::rect 10.695 5.40 10.825 6.27 poly
glean::gate_contact 10.76 5.83 y
glean::rect 11.10 4.35 11.30 6.94 m1

# The pSD over the upper band pieces is squared off and carried to the side edge, where it merges
# with the pSD of the kit cells.
box values 7.53 3.96 11.55 5.80
units internal
property MASKHINTS_PSD [box values]
units microns

glean::pin A 4.32 4.22 5.07 input
glean::pin Y 11.04 4.35 5.45 output

glean::finish
