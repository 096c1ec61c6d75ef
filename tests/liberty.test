package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set checker [file join $root char check.tcl]
source $checker

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set typ glean_typ_1p20V_3p30V_25C.lib
set good [slurp [file join $root tests cases liberty $typ]]
set corners [glean::check::corners]
set folder [makeDirectory liberty]

# one edit that must land exactly once, so a stale pattern fails the test instead of passing it
proc change {text old new} {
    set first [string first $old $text]
    if {$first < 0 || [string first $old $text [expr {$first + 1}]] >= 0} {
        error "'$old' is not found exactly once"
    }
    string replace $text $first [expr {$first + [string length $old] - 1}] $new
}

proc cell_span {text cell} {
    set first [string first "\n  cell ($cell) \{\n" $text]
    if {$first < 0} { error "no cell $cell" }
    set last [string first "\n  \}\n" $text $first]
    list [expr {$first + 1}] [expr {$last + 4}]
}

proc in_cell {text cell old new} {
    lassign [cell_span $text $cell] first last
    string replace $text $first $last [change [string range $text $first $last] $old $new]
}

proc drop_pin {text cell pin} {
    lassign [cell_span $text $cell] first last
    set block [string range $text $first $last]
    set start [string first "    pin ($pin) \{\n" $block]
    if {$start < 0} { error "no pin $pin in $cell" }
    set end [expr {[string first "\n    \}\n" $block $start] + 6}]
    string replace $text $first $last [string replace $block $start $end ""]
}

proc with_isolation_cell {text} {
    lassign [cell_span $text glean_lsdn_ss_x1] first last
    set block [string range $text $first $last]
    set block [change $block "cell (glean_lsdn_ss_x1)" "cell (glean_lsdn_ss_iso_x1)"]
    set block [change $block "    is_level_shifter : true;\n" "    is_level_shifter : true;\n    is_isolation_cell : true;\n"]
    set block [change $block "function : \"A\";" "function : \"A & EN\";"]
    set enable [join {
        "    pin (EN) \{"
        "      direction : input;"
        "      related_power_pin : VDD;"
        "      related_ground_pin : VSS;"
        "      isolation_cell_enable_pin : true;"
        "      level_shifter_enable_pin : true;"
        "      capacitance : 0.0012;"
        "    \}"
        "    pin (Y) \{"
    } \n]
    set block [change $block "    pin (Y) \{" $enable]
    change $text "\n\}\n" "\n$block\}\n"
}

# problems of one text written under a file name, without the path in front
proc problems_of {text {name glean_typ_1p20V_3p30V_25C.lib} {against {}}} {
    global folder corners
    if {$against eq ""} { set against $corners }
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    try {
        lassign [glean::check::check_files [list $path] $against] problems
    } finally {
        file delete $path
    }
    lmap problem $problems { string map [list "$path: " ""] $problem }
}

proc to_sf_cold_lo {text} {
    foreach {old new} {
        "library (glean_typ_1p20V_3p30V_25C)" "library (glean_sf_cold_lo_1p08V_3p60V_m40C)"
        "nom_temperature : 25;" "nom_temperature : -40;"
        "nom_voltage : 1.2;" "nom_voltage : 1.08;"
        "voltage_map (VDD, 1.2);" "voltage_map (VDD, 1.08);"
        "voltage_map (VDDH, 3.3);" "voltage_map (VDDH, 3.6);"
        "temperature : 25;" "temperature : -40;"
        "voltage : 1.2;" "voltage : 1.08;"
    } {
        set text [change $text $old $new]
    }
    return $text
}

# good views

test liberty-1 {the good case passes} -body {
    problems_of $good
} -result {}

test liberty-2 {the command passes the good case with one line} -body {
    exec tclsh $checker [file join $root tests cases liberty $typ]
} -result {liberty check: 1 files, 2 cells, no problem}

test liberty-3 {the command counts files and cells} -body {
    set path [file join $root tests cases liberty $typ]
    exec tclsh $checker $path $path
} -result {liberty check: 2 files, 4 cells, no problem}

test liberty-4 {a cold view whose name has underscores passes} -body {
    problems_of [to_sf_cold_lo $good] glean_sf_cold_lo_1p08V_3p60V_m40C.lib
} -result {}

test liberty-5 {an isolation cell with its attributes passes} -body {
    problems_of [with_isolation_cell $good]
} -result {}

test liberty-6 {a cell that stores nothing needs no max_transition} -body {
    set text [in_cell $good glean_lsup_ss_x1 "cell (glean_lsup_ss_x1)" "cell (glean_lsup_cc_x1)"]
    problems_of [in_cell $text glean_lsup_cc_x1 "      max_transition : 1.0;\n" ""]
} -result {}

test liberty-7 {the default views are the five named files} -body {
    lmap path [glean::check::default_paths] { file tail $path }
} -result {glean_typ_1p20V_3p30V_25C.lib glean_slow_1p08V_3p00V_125C.lib glean_fast_1p32V_3p60V_m40C.lib glean_ss_cold_1p08V_3p60V_m40C.lib glean_sf_cold_lo_1p08V_3p60V_m40C.lib}

# command

test liberty-8 {the command fails with one problem a line on stderr} -setup {
    set path [file join $folder $typ]
    set handle [open $path w]
    puts -nonewline $handle [in_cell $good glean_lsdn_ss_x1 "level_shifter_type : HL;" "level_shifter_type : LH;"]
    close $handle
} -body {
    set failed [catch {exec tclsh $checker $path 2> [file join $folder stderr.txt]} message]
    list $failed [lrange $::errorCode 0 0] [lindex $::errorCode 2] [string map [list "$path: " ""] [slurp [file join $folder stderr.txt]]]
} -cleanup {
    file delete $path [file join $folder stderr.txt]
} -result {1 CHILDSTATUS 1 {cell glean_lsdn_ss_x1: level_shifter_type is LH, where the cell table gives HL and direction down
}}

test liberty-9 {the command fails on a missing file} -body {
    list [catch {exec tclsh $checker [file join $folder $typ] 2>@1} message] [string map [list "[file join $folder $typ]: " ""] $message]
} -match glob -result {1 {no such file*}}

test liberty-10 {no file to check is a problem} -body {
    lindex [glean::check::check_files {} $corners] 0
} -result {{no Liberty file to check}}

test liberty-11 {no corner to check against is a problem} -body {
    lindex [glean::check::check_files [list [file join $root tests cases liberty $typ]] {}] 0
} -result {{no corner to check against}}

# level shifter attributes

test liberty-12 {a down-shifter typed LH fails} -body {
    problems_of [in_cell $good glean_lsdn_ss_x1 "level_shifter_type : HL;" "level_shifter_type : LH;"]
} -result {{cell glean_lsdn_ss_x1: level_shifter_type is LH, where the cell table gives HL and direction down}}

test liberty-13 {an up-shifter typed HL fails} -body {
    problems_of [in_cell $good glean_lsup_ss_x1 "level_shifter_type : LH;" "level_shifter_type : HL;"]
} -result {{cell glean_lsup_ss_x1: level_shifter_type is HL, where the cell table gives LH and direction up}}

test liberty-14 {a missing is_level_shifter fails} -body {
    problems_of [in_cell $good glean_lsup_ss_x1 "    is_level_shifter : true;\n" ""]
} -result {{cell glean_lsup_ss_x1: no is_level_shifter}}

test liberty-15 {is_level_shifter false fails} -body {
    problems_of [in_cell $good glean_lsdn_ss_x1 "is_level_shifter : true;" "is_level_shifter : false;"]
} -result {{cell glean_lsdn_ss_x1: is_level_shifter is false, not true}}

test liberty-16 {the VDD range on A of the down-shifter fails} -body {
    problems_of [in_cell $good glean_lsdn_ss_x1 "input_voltage_range (3, 3.6);" "input_voltage_range (1.08, 1.32);"]
} -result {{cell glean_lsdn_ss_x1: input_voltage_range (1.08, 1.32), the rail spans 3.00 to 3.60 V over the corners}}

test liberty-17 {a wrong output range fails} -body {
    problems_of [in_cell $good glean_lsup_ss_x1 "output_voltage_range (3, 3.6);" "output_voltage_range (3, 3.3);"]
} -result {{cell glean_lsup_ss_x1: output_voltage_range (3, 3.3), the rail spans 3.00 to 3.60 V over the corners}}

test liberty-18 {a missing output range fails} -body {
    problems_of [in_cell $good glean_lsdn_ss_x1 "    output_voltage_range (1.08, 1.32);\n" ""]
} -result {{cell glean_lsdn_ss_x1: output_voltage_range is given 0 times, not once}}

test liberty-19 {a range 0.5 mV off passes and 2 mV off fails, at either end} -body {
    lmap range {{1.0805, 1.32} {1.0795, 1.32} {1.08, 1.3205} {1.082, 1.32} {1.078, 1.32} {1.08, 1.322}} {
        llength [problems_of [in_cell $good glean_lsup_ss_x1 "input_voltage_range (1.08, 1.32);" "input_voltage_range ($range);"]]
    }
} -result {0 0 0 1 1 1}

# pins

test liberty-20 {A of the up-shifter related to VDDH fails} -body {
    problems_of [in_cell $good glean_lsup_ss_x1 "      related_power_pin : VDD;\n" "      related_power_pin : VDDH;\n"]
} -result {{cell glean_lsup_ss_x1: pin A: related_power_pin is VDDH, the pin sits on VDD}}

test liberty-21 {Y without related_power_pin fails} -body {
    problems_of [in_cell $good glean_lsdn_ss_x1 "      related_power_pin : VDD;\n" ""]
} -result {{cell glean_lsdn_ss_x1: pin Y: no related_power_pin}}

test liberty-22 {a missing related_ground_pin fails} -body {
    set text [in_cell $good glean_lsup_ss_x1 "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n" "      related_power_pin : VDD;\n"]
    problems_of $text
} -result {{cell glean_lsup_ss_x1: pin A: no related_ground_pin}}

test liberty-23 {a related_ground_pin other than VSS fails} -body {
    set text [in_cell $good glean_lsdn_ss_x1 "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n" "      related_power_pin : VDD;\n      related_ground_pin : VDD;\n"]
    problems_of $text
} -result {{cell glean_lsdn_ss_x1: pin Y: related_ground_pin is VDD, not VSS}}

test liberty-24 {a missing pin fails} -body {
    problems_of [drop_pin $good glean_lsdn_ss_x1 A]
} -result {{cell glean_lsdn_ss_x1: no pin A}}

test liberty-25 {an extra pin fails} -body {
    set extra "    pin (B) \{\n      direction : input;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n    \}\n    pin (Y) \{"
    problems_of [in_cell $good glean_lsup_ss_x1 "    pin (Y) \{" $extra]
} -result {{cell glean_lsup_ss_x1: pin B is not in the cell table}}

test liberty-26 {a pin with the wrong direction fails} -body {
    problems_of [in_cell $good glean_lsup_ss_x1 "direction : output;" "direction : inout;"]
} -result {{cell glean_lsup_ss_x1: pin Y: direction is inout, not output}}

test liberty-27 {a pin given twice fails} -body {
    set twice "    pin (A) \{\n      direction : input;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n    \}\n    pin (Y) \{"
    problems_of [in_cell $good glean_lsup_ss_x1 "    pin (Y) \{" $twice]
} -result {{cell glean_lsup_ss_x1: pin A is given twice}}

test liberty-28 {a wrong function fails} -body {
    problems_of [in_cell $good glean_lsdn_ss_x1 "function : \"A\";" "function : \"!A\";"]
} -result {{cell glean_lsdn_ss_x1: pin Y: function is "!A", the cell table gives "A"}}

test liberty-29 {the function is compared without spaces} -body {
    set text [with_isolation_cell $good]
    problems_of [in_cell $text glean_lsdn_ss_iso_x1 "function : \"A & EN\";" "function : \"A&EN\";"]
} -result {}

test liberty-30 {a missing pg_pin fails} -body {
    set text [in_cell $good glean_lsup_ss_x1 "    pg_pin (VDDH) \{\n      pg_type : primary_power;\n      voltage_name : VDDH;\n    \}\n" ""]
    problems_of $text
} -result {{cell glean_lsup_ss_x1: no pg_pin VDDH}}

test liberty-31 {VSS typed as power fails} -body {
    problems_of [in_cell $good glean_lsdn_ss_x1 "pg_type : primary_ground;" "pg_type : primary_power;"]
} -result {{cell glean_lsdn_ss_x1: pg_pin VSS has pg_type primary_power, not primary_ground}}

test liberty-32 {a pg_pin with another voltage_name fails} -body {
    problems_of [in_cell $good glean_lsup_ss_x1 "voltage_name : VDDH;" "voltage_name : VDD;"]
} -result {{cell glean_lsup_ss_x1: pg_pin VDDH has voltage_name VDD}}

test liberty-33 {a stored cell without max_transition on A fails} -body {
    problems_of [in_cell $good glean_lsdn_ss_x1 "      max_transition : 1.2;\n" ""]
} -result {{cell glean_lsdn_ss_x1: pin A has no max_transition, which a cell that stores its state needs}}

# isolation

test liberty-34 {an isolation cell without its isolation attributes fails} -body {
    set text [with_isolation_cell $good]
    foreach line {"    is_isolation_cell : true;\n" "      isolation_cell_enable_pin : true;\n" "      level_shifter_enable_pin : true;\n"} {
        set text [in_cell $text glean_lsdn_ss_iso_x1 $line ""]
    }
    problems_of $text
} -result {{cell glean_lsdn_ss_iso_x1: pin EN: the enable of an isolation cell needs isolation_cell_enable_pin : true} {cell glean_lsdn_ss_iso_x1: pin EN: the enable of an isolation cell needs level_shifter_enable_pin : true} {cell glean_lsdn_ss_iso_x1: function A & EN gates A, so is_isolation_cell must be true}}

test liberty-35 {each isolation attribute is needed on its own} -body {
    set text [with_isolation_cell $good]
    lmap line {"    is_isolation_cell : true;\n" "      isolation_cell_enable_pin : true;\n" "      level_shifter_enable_pin : true;\n"} {
        llength [problems_of [in_cell $text glean_lsdn_ss_iso_x1 $line ""]]
    }
} -result {1 1 1}

test liberty-36 {a cell that reads only A and claims isolation fails} -body {
    set text [in_cell $good glean_lsup_ss_x1 "    is_level_shifter : true;\n" "    is_level_shifter : true;\n    is_isolation_cell : true;\n"]
    set text [in_cell $text glean_lsup_ss_x1 "      level_shifter_data_pin : true;\n" "      level_shifter_data_pin : true;\n      isolation_cell_enable_pin : true;\n      level_shifter_enable_pin : true;\n"]
    problems_of $text
} -result {{cell glean_lsup_ss_x1: pin A: isolation_cell_enable_pin is true on a pin that enables nothing} {cell glean_lsup_ss_x1: pin A: level_shifter_enable_pin is true on a pin that enables nothing} {cell glean_lsup_ss_x1: function A reads only A, yet is_isolation_cell is true}}

# library level

test liberty-37 {a wrong voltage_map value fails} -body {
    problems_of [change $good "voltage_map (VDDH, 3.3);" "voltage_map (VDDH, 3.0);"]
} -result {{library: voltage_map gives VDDH 3.0 V, corner typ has 3.30 V}}

test liberty-38 {a missing voltage_map entry fails} -body {
    problems_of [change $good "  voltage_map (VSS, 0);\n" ""]
} -result {{library: no voltage_map for VSS}}

test liberty-39 {voltage_map 0.5 mV off passes and 2 mV off fails, either way} -body {
    lmap value {1.2005 1.1995 1.202 1.198} {
        llength [problems_of [change $good "voltage_map (VDD, 1.2);" "voltage_map (VDD, $value);"]]
    }
} -result {0 0 1 1}

test liberty-40 {VSS mapped 2 mV off ground fails} -body {
    problems_of [change $good "voltage_map (VSS, 0);" "voltage_map (VSS, 0.002);"]
} -result {{library: voltage_map gives VSS 0.002 V, corner typ has 0 V}}

test liberty-41 {a voltage_map for an unknown rail fails} -body {
    problems_of [change $good "  voltage_map (VSS, 0);\n" "  voltage_map (VSS, 0);\n  voltage_map (VDDX, 2.5);\n"]
} -result {{library: voltage_map names VDDX, which is no rail of the library}}

test liberty-42 {nom_voltage 0.5 mV off passes and 2 mV off fails} -body {
    lmap value {1.2005 1.202} {
        problems_of [change $good "nom_voltage : 1.2;" "nom_voltage : $value;"]
    }
} -result {{} {{library: nom_voltage is 1.202 V, VDD of corner typ is 1.20 V}}}

test liberty-43 {nom_temperature off the corner fails} -body {
    lmap value {25.0 25.5} {
        problems_of [change $good "nom_temperature : 25;" "nom_temperature : $value;"]
    }
} -result {{} {{library: nom_temperature is 25.5 C, corner typ is at 25 C}}}

test liberty-44 {an operating_conditions temperature off the corner fails} -body {
    problems_of [change $good "    temperature : 25;" "    temperature : 125;"]
} -result {{library: operating_conditions (typ): temperature is 125 C, corner typ is at 25 C}}

test liberty-45 {an operating_conditions voltage off VDD fails} -body {
    problems_of [change $good "    voltage : 1.2;" "    voltage : 1.08;"]
} -result {{library: operating_conditions (typ): voltage is 1.08 V, VDD of corner typ is 1.20 V}}

test liberty-46 {a library named other than its file fails} -body {
    problems_of [change $good "library (glean_typ_1p20V_3p30V_25C)" "library (glean_typ)"]
} -result {{library (glean_typ) is not named glean_typ_1p20V_3p30V_25C}}

test liberty-47 {an unknown cell fails} -body {
    problems_of [in_cell $good glean_lsup_ss_x1 "cell (glean_lsup_ss_x1)" "cell (glean_lsup_ss_x4)"]
} -result {{cell glean_lsup_ss_x4: the cell is not in the cell table}}

test liberty-48 {a cell given twice fails} -body {
    lassign [cell_span $good glean_lsup_ss_x1] first last
    problems_of [change $good "\n\}\n" "\n[string range $good $first $last]\}\n"]
} -result {{cell glean_lsup_ss_x1: the cell is given twice}}

test liberty-49 {a library without cells fails} -body {
    lassign [cell_span $good glean_lsup_ss_x1] first
    problems_of "[string range $good 0 [expr {$first - 1}]]\}\n"
} -result {{no cell}}

# file names

test liberty-50 {a view that is no corner fails} -body {
    problems_of [change $good "library (glean_typ_1p20V_3p30V_25C)" "library (glean_nokit_1p20V_3p30V_25C)"] glean_nokit_1p20V_3p30V_25C.lib
} -result {{view nokit is not a corner}}

test liberty-51 {supplies in the name that disagree with the corner fail} -body {
    problems_of [change $good "library (glean_typ_1p20V_3p30V_25C)" "library (glean_typ_1p08V_3p60V_25C)"] glean_typ_1p08V_3p60V_25C.lib
} -result {{the name gives VDD 1.08 V, corner typ has 1.20 V} {the name gives VDDH 3.60 V, corner typ has 3.30 V}}

test liberty-52 {a temperature in the name that disagrees with the corner fails} -body {
    problems_of [change $good "library (glean_typ_1p20V_3p30V_25C)" "library (glean_typ_1p20V_3p30V_m40C)"] glean_typ_1p20V_3p30V_m40C.lib
} -result {{the name gives temperature -40 C, corner typ has 25 C}}

test liberty-53 {a corner without a Liberty view fails} -body {
    set text [to_sf_cold_lo $good]
    problems_of [change $text "library (glean_sf_cold_lo_1p08V_3p60V_m40C)" "library (glean_fs_cold_lo_1p08V_3p60V_m40C)"] glean_fs_cold_lo_1p08V_3p60V_m40C.lib
} -result {{corner fs_cold_lo has no Liberty view}}

test liberty-54 {a name outside the pattern fails} -body {
    problems_of $good glean_typ.lib
} -result {{the name is not glean_VIEW_VDD_VDDH_TEMP.lib}}

# unreadable files

test liberty-55 {a missing file fails} -body {
    lindex [glean::check::check_files [list [file join $folder $typ]] $corners] 0
} -result [list "[file join $folder $typ]: no such file"]

test liberty-56 {an empty file fails} -body {
    problems_of ""
} -result {{the file is empty}}

test liberty-57 {a file of comments only fails} -body {
    problems_of "/* generated by tclsh char/char.tcl; do not edit */\n"
} -result {{the file holds comments only}}

test liberty-58 {a first line that names no generator fails} -body {
    problems_of [change $good "/* generated by tclsh char/char.tcl; do not edit */" "/* GLEAN level shifters */"]
} -result {{line 1: the first line does not name char/ as the generator}}

test liberty-59 {a first line that names another generator fails} -body {
    problems_of [change $good "generated by tclsh char/char.tcl" "generated by tclsh sizing/char.tcl"]
} -result {{line 1: the first line does not name char/ as the generator}}

test liberty-60 {an unclosed group fails} -body {
    problems_of [string range $good 0 end-2]
} -result {{line 3: group library is never closed}}

test liberty-61 {an extra closing brace fails} -body {
    lindex [problems_of [change $good "      max_transition : 1.2;\n" "      max_transition : 1.2;\n    \}\n"]] 0
} -result "line 332: '\}' after the end of the library group"

test liberty-62 {a brace missing inside a cell fails} -body {
    lindex [problems_of [in_cell $good glean_lsdn_ss_x1 "    pin (Y) \{\n" "    pin (Y)\n"]] 0
} -result "line 255: 'direction' after pin (...), not ';' or '\{'"

test liberty-63 {an unparsed line fails} -body {
    problems_of [in_cell $good glean_lsup_ss_x1 "    area : 148.7808;\n" "    area : 148.7808;\n    this line means nothing\n"]
} -result {{line 67: 'line' after this, not ':' or '('}}

test liberty-64 {a sign the reader does not know fails} -body {
    problems_of [change $good "nom_process : 1;" "nom_process = 1;"]
} -result {{line 12: cannot read '='}}

test liberty-65 {an attribute without its semicolon fails} -body {
    problems_of [change $good "nom_process : 1;" "nom_process : 1"]
} -result {{line 13: 'nom_temperature' where ';' belongs}}

test liberty-66 {an unclosed comment fails} -body {
    problems_of [change $good "  comment : " "  /* comment : "]
} -result {{line 4: comment is never closed}}

test liberty-67 {an unclosed string fails} -body {
    problems_of [change $good "time_unit : \"1ns\";" "time_unit : \"1ns;"]
} -result {{line 6: string is not closed on its line}}

test liberty-68 {a backslash that continues no line fails} -body {
    problems_of [change $good "nom_process : 1;" "nom_process : 1 \\ ;"]
} -result {{line 12: cannot read '\'}}

test liberty-69 {the line count follows continued lines} -body {
    set text [in_cell $good glean_lsdn_ss_x1 "    area : 87.0912;\n" "    area : 87.0912;\n    area = 1;\n"]
    problems_of $text
} -result {{line 200: cannot read '='}}

test liberty-69.1 {a file that opens with another group fails} -body {
    problems_of [change $good "library (glean_typ_1p20V_3p30V_25C)" "cell (glean_typ_1p20V_3p30V_25C)"]
} -result {{line 3: the file does not open with a library group}}

test liberty-69.2 {a file cut inside a statement fails} -body {
    problems_of [string range $good 0 [expr {[string first "nom_process : 1;" $good] + 12}]]
} -result {{line 12: the file ends inside a statement or group}}

# ranges over the corners

test liberty-70 {the rail ranges do not depend on the order of the corners} -body {
    set two {{name a vdd 1.08 vddh 3.60 temp 25} {name b vdd 1.32 vddh 3.00 temp 25}}
    list [glean::check::rail_range $two VDD] [glean::check::rail_range [lreverse $two] VDD] \
        [glean::check::rail_range $two VDDH] [glean::check::rail_range [lreverse $two] VDDH]
} -result {{1.08 1.32} {1.08 1.32} {3.00 3.60} {3.00 3.60}}

test liberty-71 {the extremes are found in the middle of the corners too} -body {
    set three {{name a vdd 1.20 vddh 3.30 temp 25} {name b vdd 1.08 vddh 3.60 temp 25} {name c vdd 1.32 vddh 3.00 temp 25}}
    list [glean::check::rail_range $three VDD] [glean::check::rail_range $three VDDH]
} -result {{1.08 1.32} {3.00 3.60}}

test liberty-72 {the file checks alike with the corners reversed} -body {
    set bad [in_cell $good glean_lsdn_ss_x1 "input_voltage_range (3, 3.6);" "input_voltage_range (3, 3.3);"]
    list [problems_of $good $typ [lreverse $corners]] [problems_of $bad $typ $corners] [problems_of $bad $typ [lreverse $corners]]
} -result {{} {{cell glean_lsdn_ss_x1: input_voltage_range (3, 3.3), the rail spans 3.00 to 3.60 V over the corners}} {{cell glean_lsdn_ss_x1: input_voltage_range (3, 3.3), the rail spans 3.00 to 3.60 V over the corners}}}

test liberty-73 {the ranges follow the corners given} -body {
    set narrow [lmap corner $corners { dict merge $corner {vddh 3.30} }]
    problems_of $good $typ $narrow
} -result {{cell glean_lsup_ss_x1: output_voltage_range (3, 3.6), the rail spans 3.30 to 3.30 V over the corners} {cell glean_lsdn_ss_x1: input_voltage_range (3, 3.6), the rail spans 3.30 to 3.30 V over the corners}}

removeDirectory liberty
cleanupTests
