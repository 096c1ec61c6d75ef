source [file join [file dirname [file normalize [info script]]] .. template.tcl]

glean::cell glean_lsup_ss_x1 41

# the wiring is drawn around the present sizes, so a W or L change in the CDL needs DRC and LVS again
glean::read_sizes

glean::column 3.36 12.26
glean::island 12.26 17.14
glean::column 17.14 19.00
glean::frame

# vdd band piece
glean::place MN1 1.95 0.855 orient 90
# MP1 sits high enough that its own NWell starts at the band edge. Any lower, it leaves an NWell
# notch under 0.62 um against a cell abutted on the left.
glean::place MP1 1.81 2.67 nf 2
glean::place MP7 2.00 4.62
glean::place MN7 2.00 6.62

# left column, lower half
glean::place MC 3.97 1.10 orient 90
glean::place MN5 6.20 1.68 nf 2 orient 90
glean::place MN6 8.53 1.265 orient 90
glean::place MN3 9.97 1.265 orient 90

# left column, upper half
glean::place MN2 4.98 5.88 nf 2 orient 90
glean::place MCO 9.11 6.05 nf 2

# vddh island
glean::place MP3 13.72 2.75
glean::place MP2 15.68 2.75
glean::place MP8 13.72 4.90
glean::place MP9 15.68 5.15

# right column
glean::place MN8 17.91 2.15 orient 90
glean::place MN9 17.96 5.88 nf 2 orient 90

# VSS
glean::rect 1.48 6.54 1.74 7.56 m1
glean::rect 3.74 0 4.20 0.74 m1
glean::rect 4.04 0 4.20 1.72 m1
glean::rect 8.10 0 8.96 0.98 m1
glean::rect 9.74 0 10.20 0.98 m1
glean::rect 5.91 5.75 6.86 6.01 m1
foreach x {6.60 8.98 11.36} {
    glean::rect $x 5.37 [expr {$x + 0.26}] 7.56 m1
}
glean::rect 17.83 0 17.99 1.865 m1
glean::rect 18.27 4.92 18.43 7.56 m1
glean::rect 17.83 4.92 18.43 5.18 m1
glean::rect 17.83 6.58 18.43 6.84 m1

# VDD
glean::rect 1.615 3.78 1.875 4.70 m1
glean::rect 4.66 1.04 4.86 3.40 poly
glean::gate_contact 4.76 3.25 y
glean::rect 4.68 3.12 4.84 3.78 m1

# VDDH
glean::rect 12.90 1.67 13.16 2.83 m1
glean::rect 16.24 1.67 16.50 2.83 m1
glean::rect 13.20 4.26 15.42 4.42 m1
glean::rect 13.20 4.26 13.46 5.13 m1
glean::via 15.29 1.67
glean::via 15.29 4.36
glean::rect 15.14 1.67 15.44 4.36 m2

# A
glean::rect 0.84 0.47 1.27 0.73 m1
glean::rect 0.84 2.44 1.16 3.24 m1
glean::rect 0.84 3.08 2.72 3.24 m1
glean::rect 2.46 2.90 2.72 3.24 m1
glean::via 1.10 3.18
glean::via 1.10 5.60
glean::rect 0.95 3.18 1.25 5.60 m2
glean::gate_contact 1.40 5.60
glean::rect 0.95 5.45 1.53 5.75 m1
glean::rect 1.25 5.45 3.82 5.75 poly
glean::rect 1.935 4.95 2.065 6.29 poly
glean::rect 3.62 5.24 3.82 6.52 poly

# AB
glean::rect 2.26 4.23 2.42 6.70 m1
glean::rect 2.26 4.23 9.31 4.39 m1
glean::rect 9.11 1.04 9.31 4.45 poly
glean::gate_contact 9.21 4.31

# CTRL
glean::rect 2.83 0.79 3.54 0.92 poly
glean::rect 3.15 0.79 3.49 2.20 poly
glean::gate_contact 3.30 2.05
glean::rect 1.68 1.97 3.43 2.13 m1
glean::rect 1.68 1.97 1.94 2.44 m1

# N1
glean::via 2.30 1.11
glean::via 4.74 1.11
glean::rect 2.30 1.01 4.74 1.21 m2
glean::rect 4.66 0.72 4.82 2.64 m1
glean::rect 4.66 0.72 5.08 0.98 m1
glean::rect 4.66 2.38 5.08 2.64 m1

# OUTB
glean::rect 1.22 3.08 3.20 3.28 poly
glean::gate_contact 3.05 3.20
glean::rect 2.92 2.70 3.35 3.28 m1
glean::via 3.20 2.85
glean::rect 3.05 2.60 14.56 2.90 m2
glean::rect 3.05 2.60 3.75 3.00 m2
glean::rect 3.45 4.90 3.75 6.84 m1
glean::rect 3.45 4.92 4.05 5.18 m1
glean::rect 3.45 6.58 4.05 6.84 m1
glean::via 3.60 5.05
glean::rect 3.45 2.60 3.75 5.05 m2
glean::rect 5.91 4.80 6.41 5.18 m1
glean::gate_contact 6.28 4.88
glean::rect 6.13 4.85 6.95 5.04 poly
glean::rect 6.92 4.90 11.30 5.15 poly
glean::rect 10.35 1.04 10.55 2.55 poly
glean::gate_contact 10.45 2.40 y
glean::via 10.45 2.75
glean::rect 10.30 2.27 10.60 2.90 m1
glean::via 14.41 2.75
glean::rect 14.28 2.04 14.54 2.90 m1
glean::rect 14.28 2.04 15.81 2.20 m1
glean::rect 15.53 1.97 15.83 2.42 poly
glean::gate_contact 15.68 2.12

# X
glean::rect 7.33 1.55 10.94 1.81 m1
glean::rect 10.78 1.55 10.94 3.33 m1
glean::rect 10.78 3.17 18.40 3.33 m1
glean::rect 13.52 3.08 13.92 4.50 poly
glean::gate_contact 13.72 3.25
glean::rect 14.86 2.67 15.12 3.33 m1
glean::rect 18.14 1.925 18.34 3.40 poly
glean::gate_contact 18.24 3.25

# XB
glean::rect 13.98 4.67 14.24 6.38 m1
glean::rect 13.98 6.22 17.60 6.38 m1
glean::rect 15.48 6.08 15.88 6.45 poly
glean::gate_contact 15.68 6.30
glean::rect 17.37 2.60 17.60 6.52 poly
glean::gate_contact 17.47 6.30
glean::gate_contact 17.47 2.75 y
glean::rect 17.39 2.53 17.99 2.69 m1

# Y
glean::rect 15.94 5.75 18.09 5.91 m1

glean::pin A 0.96 0.47 3.24 input
glean::pin Y 16.80 4.60 5.91 output

glean::finish
