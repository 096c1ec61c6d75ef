set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
set case $::env(CASE)
set cases {healthy buffer wrong_pin two_pins unconnected no_stack one_drop_missing unmirrored no_strap
    under_strap strap_1p30 strap_1p31 no_glean shared_port undriven off_strip unfed supply_open}
if {$case ni $cases} { error "no fixture case '$case'" }

# shifters as name, master, orientation and lower-left corner in um
set shifters {
    shift_in_0 {glean_lsdn_ss_x1 R0 10.08 7.56}
    shift_out_0 {glean_lsup_ss_x1 MX 10.08 15.12}
    shift_in_1 {glean_lsdn_ss_x1 MY 40.32 7.56}
    shift_out_1 {glean_lsup_ss_x1 R180 40.32 15.12}
}
set kit_cells {
    relay_0 {sg13g2_buf_1 R0 64.80 7.56}
}

# ports and the instance pins of every signal net
set ports {
    din_hv[0] INPUT
    din_hv[1] INPUT
    dout_hv[0] OUTPUT
    dout_hv[1] OUTPUT
}
set signals {
    din_hv[0] {shift_in_0 A}
    din_hv[1] {shift_in_1 A}
    dout_hv[0] {shift_out_0 Y}
    dout_hv[1] {shift_out_1 Y}
    din_0 {shift_in_0 Y relay_0 A}
    hold_0 {relay_0 X shift_out_0 A}
    din_1 {shift_in_1 Y shift_out_1 A}
}

# VDDH via stacks on the strip of each shifter, and the Metal4 strap over it
set drops {
    shift_in_0 {{10.56 8.46} {10.56 11.34} {10.56 14.22}}
    shift_out_0 {{10.56 21.78} {10.56 18.90} {10.56 16.02}}
    shift_in_1 {{51.36 8.46} {51.36 11.34} {51.36 14.22}}
    shift_out_1 {{59.52 21.78} {59.52 18.90} {59.52 16.02}}
}
set vddh_straps {
    shift_in_0 {10.41 7.56 10.71 15.62}
    shift_out_0 {10.41 15.12 10.71 25.00}
    shift_in_1 {51.21 7.56 51.51 25.00}
    shift_out_1 {59.37 15.12 59.67 25.00}
}

# VDDH enters on a Metal4 bar along the top that every strap reaches
set vddh_bar {0.00 24.00 75.00 25.00}
set vddh_pin {0.00 24.00 1.00 25.00}

# Metal1 rails, and the VSS strap 1.32 um right of shift_out_0 with a Via1 on a rail
set rails {
    VSS {7.56 15.12 22.68}
    VDD {11.34 18.90}
}
set vss_strap {31.08 5.00 33.28 25.20}
set vss_via {32.18 15.12}

# the TopMetal2 strap crosses both up-shifters, which the clearance rule allows
set vdd_top_strap {5.00 17.80 75.00 20.00}

switch -- $case {
    buffer {
        dict set kit_cells hv_relay {sg13g2_buf_1 R0 67.20 7.56}
        dict set signals din_hv[0] {hv_relay A}
        dict set signals din_hv_relayed {hv_relay X shift_in_0 A}
    }
    wrong_pin {
        dict set signals din_hv[0] {shift_out_0 A}
        dict set signals hold_0 {relay_0 X}
    }
    two_pins {
        dict set signals din_hv[0] {shift_in_0 A shift_in_1 A}
        dict set signals din_hv[1] {}
    }
    unconnected {
        dict set signals din_hv[1] {}
    }
    no_stack {
        dict unset drops shift_out_1
    }
    one_drop_missing {
        dict set drops shift_out_0 {{10.56 21.78} {10.56 16.02}}
    }
    unmirrored {
        dict set drops shift_in_1 {{40.80 8.46} {40.80 11.34} {40.80 14.22}}
    }
    no_strap {
        dict unset vddh_straps shift_in_0
    }
    under_strap {
        set vss_strap {23.90 5.00 26.10 25.20}
        set vss_via {25.00 15.12}
    }
    strap_1p30 {
        set vss_strap {31.06 5.00 33.26 25.20}
        set vss_via {32.16 15.12}
    }
    strap_1p31 {
        set vss_strap {31.07 5.00 33.27 25.20}
        set vss_via {32.17 15.12}
    }
    shared_port {
        dict unset signals din_hv[1]
        set shared {din_hv[1] din_hv[0]}
    }
    undriven {
        dict set signals din_1 {shift_out_1 A}
    }
    off_strip {
        dict set drops shift_in_0 {{10.64 8.46} {10.56 11.34} {10.56 14.22}}
    }
    unfed {
        dict set vddh_straps shift_in_1 {51.21 7.56 51.51 20.00}
    }
    supply_open {
        set open_supply {shift_out_0 VDDH}
    }
    no_glean {
        set shifters {}
        set signals {
            din_hv[0] {}
            din_hv[1] {}
            dout_hv[0] {}
            dout_hv[1] {}
            din_0 {relay_0 A}
            hold_0 {relay_0 X}
        }
        set drops {}
        set vddh_straps {}
    }
}

# libraries
set kit [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lef]
read_lef [file join $kit sg13g2_tech.lef]
read_lef [file join $kit sg13g2_stdcell.lef]
foreach name {glean_site glean_lsdn_ss_x1 glean_lsup_ss_x1} {
    read_lef [file join $root lef $name.lef]
}

set db [ord::get_db]
set tech [$db getTech]
set chip [odb::dbChip_create $db $tech]
set block [odb::dbBlock_create $chip glean_bank]

# a new block keeps 100 DEF units per um while its shapes are in the tech's 1000, and the check
# scales by the block's units, so they are set to the tech's
set dbu [$tech getDbUnitsPerMicron]
$block setDefUnits $dbu

proc dbu {value} {
    global dbu
    expr {round($value * $dbu)}
}

proc layer {name} {
    global tech
    set layer [$tech findLayer $name]
    if {$layer eq "NULL"} { error "no layer $name" }
    return $layer
}

proc via {name} {
    global tech
    set via [$tech findVia $name]
    if {$via eq "NULL"} { error "no via $name" }
    return $via
}

proc rectangle {wire layer box type} {
    lassign $box x1 y1 x2 y2
    odb::dbSBox_create $wire [layer $layer] [dbu $x1] [dbu $y1] [dbu $x2] [dbu $y2] $type
}

proc cut {wire name point} {
    lassign $point x y
    odb::dbSBox_create $wire [via $name] [dbu $x] [dbu $y] STRIPE
}

$block setDieArea [odb::new_Rect [dbu 0] [dbu 0] [dbu 80.00] [dbu 30.24]]

# instances
set instances {}
foreach {name placement} [dict merge $shifters $kit_cells] {
    lassign $placement master_name orient x y
    set master [$db findMaster $master_name]
    if {$master eq "NULL"} { error "no master $master_name" }
    set inst [odb::dbInst_create $block $master $name]
    $inst setOrient $orient
    $inst setLocation [dbu $x] [dbu $y]
    $inst setPlacementStatus PLACED
    dict set instances $name $inst
}

# supply nets
foreach {name type} {VDD POWER VSS GROUND VDDH POWER} {
    set net [odb::dbNet_create $block $name]
    $net setSpecial
    $net setSigType $type
    foreach inst [dict values $instances] {
        set iterm [$inst findITerm $name]
        if {[info exists open_supply] && $open_supply eq [list [$inst getName] $name]} { continue }
        if {$iterm ne "NULL"} {
            $iterm connect $net
            $iterm setSpecial
        }
    }
}

# signal nets and ports
foreach {name pins} $signals {
    set net [odb::dbNet_create $block $name]
    dict set nets $name $net
    foreach {inst_name pin} $pins {
        set iterm [[dict get $instances $inst_name] findITerm $pin]
        if {$iterm eq "NULL"} { error "$inst_name has no pin $pin" }
        $iterm connect $net
    }
    if {[dict exists $ports $name]} {
        set bterm [odb::dbBTerm_create $net $name]
        $bterm setIoType [dict get $ports $name]
        $bterm setSigType SIGNAL
    }
}

# a second port on the net of another
if {[info exists shared]} {
    lassign $shared name net_name
    set bterm [odb::dbBTerm_create [dict get $nets $net_name] $name]
    $bterm setIoType [dict get $ports $name]
    $bterm setSigType SIGNAL
}

# VDDH port
set bterm [odb::dbBTerm_create [$block findNet VDDH] VDDH]
$bterm setIoType INOUT
$bterm setSigType POWER
set bpin [odb::dbBPin_create $bterm]
lassign $vddh_pin x1 y1 x2 y2
odb::dbBox_create $bpin [layer Metal4] [dbu $x1] [dbu $y1] [dbu $x2] [dbu $y2]
$bpin setPlacementStatus FIRM

# special wiring
set wires {}
foreach name {VDD VSS VDDH} {
    dict set wires $name [odb::dbSWire_create [$block findNet $name] ROUTED]
}

foreach {name levels} $rails {
    foreach y $levels {
        set box [list 5.00 [expr {$y - 0.22}] 75.00 [expr {$y + 0.22}]]
        rectangle [dict get $wires $name] Metal1 $box FOLLOWPIN
    }
}
rectangle [dict get $wires VSS] TopMetal1 $vss_strap STRIPE
cut [dict get $wires VSS] Via1_XX $vss_via
rectangle [dict get $wires VDD] TopMetal2 $vdd_top_strap STRIPE

foreach {name points} $drops {
    foreach point $points {
        cut [dict get $wires VDDH] Via2_XY_s $point
        cut [dict get $wires VDDH] Via3_YY $point
    }
}
foreach {name box} $vddh_straps {
    rectangle [dict get $wires VDDH] Metal4 $box STRIPE
}
rectangle [dict get $wires VDDH] Metal4 $vddh_bar STRIPE

write_db $::env(OUT)
