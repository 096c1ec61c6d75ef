namespace eval glean::char {}

proc glean::char::number {value} {
    set text [format %.5g $value]
    if {$text eq "-0"} { set text 0 }
    return $text
}

proc glean::char::row {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

proc glean::char::table {indent name template rows} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    set quoted [lmap values $rows {row $values}]
    lappend lines "$pad  values ([join $quoted ", \\\n$pad          "]);"
    lappend lines "$pad\}"
    return [join $lines \n]
}

# one figure over the grid
proc glean::char::grid_rows {result edge key} {
    set rows {}
    foreach slew [dict get $result slews] {
        set values {}
        foreach load [dict get $result loads] {
            set point [list $edge $slew $load]
            if {![dict exists $result arcs $point]} { error "no arc at $point" }
            lappend values [dict get $result arcs $point $key]
        }
        lappend rows $values
    }
    return $rows
}

proc glean::char::leakage_groups {cell result state} {
    set a_rail [pin_rail $cell A]
    set values [dict get $result leakage $state]
    set groups [dict create VDD [dict get $values VDD] VDDH [dict get $values VDDH]]
    dict set groups $a_rail [expr {[dict get $groups $a_rail] + [dict get $values A]}]
    return $groups
}

proc glean::char::pin_group {cell pin result} {
    set kind [dict get $cell pins $pin]
    lassign $kind direction rail
    set lines [list "    pin ($pin) \{" "      direction : $direction;" \
        "      related_power_pin : $rail;" "      related_ground_pin : VSS;"]
    if {$direction eq "input"} {
        set isolation [expr {[llength [dict keys [dict get $cell pins]]] > 2}]
        if {$pin eq "A"} {
            lappend lines "      level_shifter_data_pin : true;"
            if {$isolation} { lappend lines "      isolation_cell_data_pin : true;" }
            set rise [dict get $result capacitance rise]
            set fall [dict get $result capacitance fall]
            lappend lines "      capacitance : [number [expr {($rise + $fall) / 2}]];" \
                "      rise_capacitance : [number $rise];" "      fall_capacitance : [number $fall];" \
                "      max_transition : [number [dict get $result max_transition]];"
            set name [dict get $cell name]
            set timing {}
            foreach {polarity constraint} {high rise_constraint low fall_constraint} {
                set widths [dict get $result widths $polarity]
                if {[dict size $widths] == 0} continue
                lappend timing [table 8 $constraint ${name}_width_$polarity [list [dict values $widths]]]
            }
            if {[llength $timing] > 0} {
                lappend lines "      timing () \{" "        related_pin : \"A\";" "        timing_type : min_pulse_width;"
                lappend lines {*}$timing "      \}"
            }
        } else {
            lappend lines "      isolation_cell_enable_pin : true;" "      level_shifter_enable_pin : true;"
        }
        lappend lines "    \}"
        return [join $lines \n]
    }

    set name [dict get $cell name]
    lappend lines "      function : \"[dict get $cell function]\";" \
        "      max_capacitance : [number [expr {[lindex [dict get $result loads] end] * 1e-3}]];"
    lappend lines "      timing () \{" "        related_pin : \"A\";" "        timing_sense : positive_unate;" \
        "        timing_type : combinational;"
    foreach {label edge key} {cell_rise rise delay rise_transition rise transition cell_fall fall delay fall_transition fall transition} {
        lappend lines [table 8 $label ${name}_delay [grid_rows $result $edge $key]]
    }
    lappend lines "      \}"
    foreach supply {VDD VDDH} {
        set key energy_[string tolower $supply]
        lappend lines "      internal_power () \{" "        related_pin : \"A\";" "        related_pg_pin : $supply;"
        lappend lines [table 8 rise_power ${name}_energy [grid_rows $result rise $key]]
        lappend lines [table 8 fall_power ${name}_energy [grid_rows $result fall $key]]
        lappend lines "      \}"
    }
    lappend lines "    \}"
    return [join $lines \n]
}

proc glean::char::index {values} {
    return "(\"[join [lmap value $values {number $value}] {, }]\")"
}

proc glean::char::cell_group {result ranges} {
    set cell [dict get $result cell]
    set name [dict get $cell name]
    set a_rail [pin_rail $cell A]
    set y_rail [pin_rail $cell [output_pin $cell]]
    set lines [list "  cell ($name) \{" "    area : [number [dict get $result area]];" \
        "    is_level_shifter : true;" "    level_shifter_type : [dict get $cell type];"]
    if {[llength [dict keys [dict get $cell pins]]] > 2} { lappend lines "    is_isolation_cell : true;" }
    lappend lines "    input_voltage_range ([join [lmap value [dict get $ranges $a_rail] {number $value}] {, }]);" \
        "    output_voltage_range ([join [lmap value [dict get $ranges $y_rail] {number $value}] {, }]);"

    set total 0
    foreach {state when} {low !A high A} {
        set groups [leakage_groups $cell $result $state]
        dict for {supply value} $groups {
            lappend lines "    leakage_power () \{" "      when : \"$when\";" "      related_pg_pin : $supply;" \
                "      value : [number $value];" "    \}"
            set total [expr {$total + $value / 2.0}]
        }
    }
    lappend lines "    cell_leakage_power : [number $total];"

    foreach {pin type} {VDD primary_power VDDH primary_power VSS primary_ground} {
        lappend lines "    pg_pin ($pin) \{" "      pg_type : $type;" "      voltage_name : $pin;" "    \}"
    }
    foreach pin [dict keys [dict get $cell pins]] {
        lappend lines [pin_group $cell $pin $result]
    }
    lappend lines "  \}"
    return [join $lines \n]
}

proc glean::char::templates {result} {
    set name [dict get [dict get $result cell] name]
    set slews [index [dict get $result slews]]
    set loads [index [lmap load [dict get $result loads] {expr {$load * 1e-3}}]]
    set lines {}
    lappend lines "  lu_table_template (${name}_delay) \{" "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" "    index_1 $slews;" "    index_2 $loads;" "  \}"
    lappend lines "  power_lut_template (${name}_energy) \{" "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" "    index_1 $slews;" "    index_2 $loads;" "  \}"
    foreach polarity {high low} {
        set widths [dict get $result widths $polarity]
        if {[dict size $widths] == 0} continue
        lappend lines "  lu_table_template (${name}_width_$polarity) \{" "    variable_1 : constrained_pin_transition;" \
            "    index_1 [index [dict keys $widths]];" "  \}"
    }
    return [join $lines \n]
}

proc glean::char::liberty {library view corner ranges results} {
    set vdd [dict get $corner vdd]
    set vddh [dict get $corner vddh]
    set temp [dict get $corner temp]
    set lines [list "/* generated by tclsh char/char.tcl from the extracted netlists at the $view corner */" \
        "library ($library) \{" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" "  voltage_unit : \"1V\";" "  current_unit : \"1uA\";" \
        "  pulling_resistance_unit : \"1kohm\";" "  leakage_power_unit : \"1pW\";" \
        "  capacitive_load_unit (1, pf);" \
        "  nom_process : 1;" "  nom_temperature : $temp;" "  nom_voltage : [number $vdd];"]
    foreach edge {rise fall} {
        lappend lines "  input_threshold_pct_$edge : 50;" "  output_threshold_pct_$edge : 50;" \
            "  slew_lower_threshold_pct_$edge : 20;" "  slew_upper_threshold_pct_$edge : 80;"
    }
    lappend lines "  slew_derate_from_library : 1;" \
        "  voltage_map (VDD, [number $vdd]);" "  voltage_map (VDDH, [number $vddh]);" "  voltage_map (VSS, 0);" \
        "  operating_conditions ($view) \{" "    process : 1;" "    temperature : $temp;" \
        "    voltage : [number $vdd];" "  \}" "  default_operating_conditions : $view;"
    foreach result $results {
        lappend lines [templates $result]
    }
    foreach result $results {
        lappend lines [cell_group $result $ranges]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# verilog

proc glean::char::verilog_delays {result load} {
    set slews [dict get $result slews]
    set middle [lindex [dict get $result base_slews] 2]
    if {$middle ni $slews} { error "the middle slew $middle is not in the table" }
    if {$load ni [dict get $result loads]} { error "the stated load $load fF is not in the table" }
    return [list [dict get $result arcs [list rise $middle $load] delay] [dict get $result arcs [list fall $middle $load] delay]]
}

proc glean::char::verilog {result load} {
    set cell [dict get $result cell]
    set name [dict get $cell name]
    set inputs {}
    dict for {pin kind} [dict get $cell pins] {
        if {[lindex $kind 0] eq "input"} { lappend inputs $pin }
    }
    set output [output_pin $cell]
    lassign [verilog_delays $result $load] rise fall
    set function [string trim [dict get $cell function]]
    if {[regexp {^[A-Z][A-Z0-9]*$} $function]} {
        set body "  buf ($output, $function);"
    } else {
        set body "  assign $output = [string map {! ~} $function];"
    }
    set lines [list "// generated by tclsh char/char.tcl from the typ view" \
        "`timescale 1ns/1ps" "`celldefine" \
        "module $name ([join [concat $inputs $output] {, }]);" \
        "  input [join $inputs {, }];" "  output $output;" "" \
        $body "" \
        "  specify" "    (A => $output) = ([number $rise], [number $fall]);" "  endspecify" \
        "endmodule" "`endcelldefine"]
    return "[join $lines \n]\n"
}
