package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing runner.tcl]
set cases [file join $here cases]

test corners-1 {the specification's corners are read whole} -body {
    set corners [glean::sizing::read_corners [file join $here .. signoff glean.limits.toml]]
    set typ [lindex $corners 0]
    list [llength $corners] [dict get $typ name] [dict get $typ process] [dict get $typ vdd] [dict get $typ vddh] [dict get $typ temp]
} -result {13 typ tt 1.20 3.30 25}

test corners-2 {a negative temperature is kept} -body {
    set corners [glean::sizing::read_corners [file join $here .. signoff glean.limits.toml]]
    dict get [lindex $corners 2] temp
} -result -40

test corners-3 {an unread corner line fails} -body {
    glean::sizing::read_corners [file join $cases corners garbled.toml]
} -returnCodes error -match glob -result {*unread corner line*}

test corners-4 {a corner without vddh fails} -body {
    glean::sizing::read_corners [file join $cases corners no_vddh.toml]
} -returnCodes error -match glob -result {*corner without vddh*}

test corners-5 {an unknown process fails} -body {
    glean::sizing::read_corners [file join $cases corners nokit_process.toml]
} -returnCodes error -match glob -result {*unknown process*}

test corners-6 {a missing file fails} -body {
    glean::sizing::read_corners [file join $cases corners absent.toml]
} -returnCodes error -match glob -result {*no such file*}

test netlist-1 {M lines become subcircuit calls and PININFO goes} -body {
    glean::sizing::cdl_to_spice ".SUBCKT c A Y VDD VDDH VSS\n*.PININFO A:I Y:O\nMN2 OUTB A VSS VSS sg13_hv_nmos w=1u l=450n\n.ENDS"
} -result ".SUBCKT c A Y VDD VDDH VSS\nXMN2 OUTB A VSS VSS sg13_hv_nmos w=1u l=450n\n.ENDS"

test netlist-2 {a dropped device is left out} -body {
    glean::sizing::cdl_to_spice "MN2 OUTB A VSS VSS sg13_hv_nmos w=1u l=450n\nMP6 OUTB A VDD VDD sg13_hv_pmos w=1u l=400n" MP6
} -result "XMN2 OUTB A VSS VSS sg13_hv_nmos w=1u l=450n"

test netlist-3 {a form without one of the interface ports fails and names it} -setup {
    set path [makeFile ".SUBCKT c Y A VDD VSS\nMN2 Y A VSS VSS sg13_lv_nmos w=1u l=130n\n.ENDS" ports.cdl]
} -body {
    glean::sizing::form_netlist $path {}
} -cleanup {
    removeFile ports.cdl
} -returnCodes error -match glob -result {*c has no port VDDH}

test netlist-5 {a form with a port outside the interface fails and names it} -setup {
    set path [makeFile ".SUBCKT c A Y VDD VDDH VSS BULK\nMN2 Y A VSS BULK sg13_lv_nmos w=1u l=130n\n.ENDS" ports.cdl]
} -body {
    glean::sizing::form_netlist $path {}
} -cleanup {
    removeFile ports.cdl
} -returnCodes error -match glob -result {*port BULK of c is not one of A Y VDD VDDH VSS}

test netlist-6 {the wrapper calls a cell with its own port order} -setup {
    set path [makeFile ".SUBCKT c VSS VDD A VDDH Y\nMN2 Y A VSS VSS sg13_lv_nmos w=1u l=130n\n.ENDS" ports.cdl]
} -body {
    lrange [split [glean::sizing::form_netlist $path {}] \n] end-3 end-1
} -cleanup {
    removeFile ports.cdl
} -result {{.subckt dut A Y VDD VDDH VSS} {X1 VSS VDD A VDDH Y c} .ends}

test netlist-7 {a garbled size in the CDL fails before any run} -setup {
    set path [makeFile ".SUBCKT c A Y VDD VDDH VSS\nMN2 Y A VSS VSS sg13_hv_nmos m=1 w=8oon l=450n ng=1\n.ENDS" sizes.cdl]
} -body {
    glean::sizing::form_netlist $path {}
} -cleanup {
    removeFile sizes.cdl
} -returnCodes error -match glob -result {*sizes.cdl: size '8oon' is not a length}

test netlist-4 {dropping a device that is not there fails} -setup {
    set path [makeFile ".SUBCKT c A Y VDD VDDH VSS\nMN2 Y A VSS VSS sg13_lv_nmos w=1u l=130n\n.ENDS" drop.cdl]
} -body {
    glean::sizing::form_netlist $path MP6
} -cleanup {
    removeFile drop.cdl
} -returnCodes error -match glob -result {*no device MP6*}

test figures-1 {figures are read and ngspice chatter is passed over} -body {
    glean::sizing::parse_figures "Circuit: x\nctrl_80_ns = 1.25\nNo. of Data Rows : 12\nx_end_v = 4.2e-3"
} -result {ctrl_80_ns 1.25 x_end_v 4.2e-3}

test figures-2 {a figure that is not a number fails} -body {
    glean::sizing::parse_figures "ctrl_80_ns = failed"
} -returnCodes error -match glob -result {*not a number*}

test figures-3 {a name printed twice keeps both values in order} -body {
    glean::sizing::parse_figures "y_error_v = 0.02\ny_error_v = 1.2"
} -result {y_error_v {0.02 1.2}}

test figures-4 {measure results with their window are passed over} -body {
    glean::sizing::parse_figures "q_vdd = 3.5e-14 from= 1.7e-08 to= 2.2e-08\ntop = 1.2 at= 3.1e-08\nx_end_v = 4.2e-3"
} -result {x_end_v 4.2e-3}

test figures-5 {a figure without a value fails} -body {
    glean::sizing::parse_figures "ctrl_80_ns = "
} -returnCodes error -match glob -result {*not a number*}

test figures-6 {a figure with two values fails} -body {
    glean::sizing::parse_figures "ctrl_80_ns = 1.2 1.3"
} -returnCodes error -match glob -result {*not a number*}

set corner {name typ process tt vdd 1.20 vddh 3.30 temp 25}

test judge-1 {a figure at its limit passes} -body {
    glean::sizing::judge {x_end_v 0.12} {{x_end_v max 0.1*vdd}} $corner
} -result {}

test judge-2 {a figure just past a max fails} -body {
    glean::sizing::judge {x_end_v 0.1201} {{x_end_v max 0.1*vdd}} $corner
} -result {{x_end_v = 0.1201 above 0.12}}

test judge-3 {a figure just past a min fails} -body {
    glean::sizing::judge {ctrl_v 2.6399} {{ctrl_v min 0.8*vddh}} $corner
} -result {{ctrl_v = 2.6399 below 2.64}}

test judge-4 {a missing figure fails} -body {
    glean::sizing::judge {} {{x_end_v max 0.1}} $corner
} -result {{x_end_v missing}}

test judge-5 {every value printed under a name is judged} -body {
    glean::sizing::judge {x_end_v {0.01 0.5}} {{x_end_v max 0.1}} $corner
} -result {{x_end_v = 0.5 above 0.1}}

test judge-6 {a limit that is no formula of the rails fails} -body {
    glean::sizing::judge {x_end_v 0.01} {{x_end_v max {[exit 1]}}} $corner
} -returnCodes error -match glob -result {*not a number or a formula*}

test worst-1 {the greatest is picked in either order} -body {
    list [glean::sizing::worst {1.5 2.5} max] [glean::sizing::worst {2.5 1.5} max]
} -result {2.5 2.5}

test worst-2 {the least is picked in either order} -body {
    list [glean::sizing::worst {1.5 2.5} min] [glean::sizing::worst {2.5 1.5} min]
} -result {1.5 1.5}

test worst-3 {no values fails} -body {
    glean::sizing::worst {} max
} -returnCodes error -result {no value to pick the worst of}

test worst-4 {a value that is not a number fails} -body {
    glean::sizing::worst {1.5 nan?} max
} -returnCodes error -match glob -result {not a number*}

test devices-1 {sizes are read in micrometres} -body {
    glean::sizing::devices "MN2 OUTB A VSS VSS sg13_hv_nmos m=1 w=600n l=450n ng=1\nMC VSS CTRL VSS VSS sg13_hv_nmos m=1 w=1u l=1.5u ng=1"
} -result {{MN2 OUTB A VSS VSS sg13_hv_nmos 0.6 0.45} {MC VSS CTRL VSS VSS sg13_hv_nmos 1 1.5}}

test devices-2 {a device without a length fails} -body {
    glean::sizing::devices "MN2 OUTB A VSS VSS sg13_hv_nmos m=1 w=600n ng=1"
} -returnCodes error -result {device MN2 has no w or l}

test devices-3 {a size in another unit fails} -body {
    glean::sizing::devices "MN2 OUTB A VSS VSS sg13_hv_nmos m=1 w=600p l=450n ng=1"
} -returnCodes error -result {size '600p' is not a length}

test numbers-1 {SPICE numbers are read with their scale} -body {
    lmap text {32n 0 1.5u 2meg 1e-9 -3p} {glean::sizing::spice_number $text}
} -result {3.2e-8 0.0 1.5e-6 2000000.0 1e-9 -3e-12}

test numbers-2 {a garbled number fails} -body {
    glean::sizing::spice_number 32x
} -returnCodes error -result {'32x' is not a number}

# decks the runner refuses

set refused [file join $cases runner refused]
foreach {number name message} {
    1 no_stop.sp {*line 10: tran before 'stop after'}
    2 stop_late.sp {*line 10: tran before 'stop after'}
    3 tstart.sp {*line 11: tran starts saving at 10n, not at 0}
    4 interp.sp {*line 10: set interp counts interpolated rows}
    5 while.sp {*line 13: control loop 'while' has no bound}
    6 dowhile.sp {*line 13: control loop 'dowhile' has no bound}
    7 repeat.sp {*line 13: control loop 'repeat' has no bound}
    8 goto.sp {*line 17: control loop 'goto' has no bound}
    9 netlist_tran.sp {*line 7: .tran outside the control block}
} {
    test deck-$number "the runner refuses [file rootname $name]" -body {
        glean::sizing::prepare [file join [temporaryDirectory] refused] [file join $refused $name] {} \
            {name typ process tt vdd 1.20 vddh 3.30 temp 25}
    } -returnCodes error -match glob -result $message
}

test deck-10 {a foreach over a written list is accepted} -body {
    glean::sizing::check_deck [join {t .control {stop after 100} {tran 1p 1n} {foreach sample 1p 2p}
        {  meas tran level find v(a) at=$sample} end .endc} \n]
} -result {}

test deck-11 {an operating point needs no count} -body {
    glean::sizing::check_deck [join {t .control op {echo "x_dc_v = $&x"} .endc} \n]
} -result {}

test deck-12 {a deck without a control block is refused} -body {
    glean::sizing::check_deck "t\nR1 a 0 1k\n.end"
} -returnCodes error -result {no control block}

# window guards

test windows-1 {each bound of a measure is printed with the end of its plot} -body {
    lrange [split [glean::sizing::guard_windows "t\n.control\n  meas tran q integ i(v1) from=17n to=$&last\n.endc"] \n] 3 7
} -result {{  let window_1 = 17n} {  let window_2 = $&last} {  let window_end = time[length(time)-1]} {  echo "window line=3 measure=q from=$&window_1 to=$&window_2 end=$&window_end"} {  unlet window_1 window_2 window_end}}

test windows-2 {a node named like a bound is not a bound} -body {
    glean::sizing::guard_windows ".control\nmeas tran t when v(at)=0.5 rise=1\n.endc"
} -result ".control\nmeas tran t when v(at)=0.5 rise=1\n.endc"

test windows-3 {a window that ends on the last point passes} -body {
    glean::sizing::check_windows "window line=3 measure=q from=1.7E-08 to=3.2E-08 end=3.2E-08" 0
} -result {}

test windows-4 {a window that ends just past the last point fails} -body {
    glean::sizing::check_windows "window line=3 measure=q from=1.7E-08 to=3.2001E-08 end=3.2E-08" 0
} -returnCodes error -result {measure q on line 3: to=3.2001E-08 lies outside the run from 0 to 3.2E-08}

test windows-5 {a window that starts before the run fails} -body {
    glean::sizing::check_windows "window line=3 measure=q from=-1E-12 to=3E-08 end=3.2E-08" 0
} -returnCodes error -match glob -result {*from=-1E-12 lies outside the run*}

test windows-6 {a window whose from equals its to fails} -body {
    glean::sizing::check_windows "window line=3 measure=q from=2E-08 to=2E-08 end=3.2E-08" 0
} -returnCodes error -result {measure q on line 3: from=2E-08 is not below to=2E-08}

test windows-7 {a bound left empty fails unless a measure has failed} -body {
    list [catch {glean::sizing::check_windows "window line=3 measure=q at= end=3.2E-08" 0}] \
        [catch {glean::sizing::check_windows "window line=3 measure=q at= end=3.2E-08" 1}]
} -result {1 0}

cleanupTests
