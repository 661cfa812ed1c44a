# Liberty writer of the characteriser
namespace eval liberty {}

proc liberty::number {value} {
    if {![string is double -strict $value] || $value != $value} {
        error "\"$value\" is not a number"
    }
    format %.6g $value
}

proc liberty::index {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# A cell with a load axis of its own gives its indexes in every table.
proc liberty::table {channel indent group template table {indexes {}}} {
    set rows [lmap row $table {return -level 0 "\"[join [lmap value $row {number $value}] {, }]\""}]
    puts $channel "$indent$group (\"$template\") \{"
    set number 0
    foreach values $indexes {
        puts $channel "$indent    index_[incr number] ([index $values]);"
    }
    puts $channel "$indent    values ([join $rows ", \\\n$indent        "]);"
    puts $channel "$indent\}"
}

proc liberty::header {channel corner} {
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    puts $channel "/* sc16 at $name, written by char/char.tcl from ngspice runs on the extracted netlists */"
    puts $channel "library (\"sc16__$name\") \{"
    foreach line [list \
        {technology ("cmos");} \
        {delay_model : "table_lookup";} \
        {time_unit : "1ns";} \
        {voltage_unit : "1V";} \
        {current_unit : "1mA";} \
        {leakage_power_unit : "1nW";} \
        {pulling_resistance_unit : "1kohm";} \
        {capacitive_load_unit (1.0, "pf");} \
        {input_threshold_pct_rise : 50;} \
        {input_threshold_pct_fall : 50;} \
        {output_threshold_pct_rise : 50;} \
        {output_threshold_pct_fall : 50;} \
        "slew_lower_threshold_pct_rise : [expr {round($spice::low * 100)}];" \
        "slew_lower_threshold_pct_fall : [expr {round($spice::low * 100)}];" \
        "slew_upper_threshold_pct_rise : [expr {round($spice::high * 100)}];" \
        "slew_upper_threshold_pct_fall : [expr {round($spice::high * 100)}];" \
        {slew_derate_from_library : 1.0;} \
        "nom_process : 1.0;" \
        "nom_temperature : [number [dict get $corner temp]];" \
        "nom_voltage : [number $vdd];" \
        "default_operating_conditions : \"$name\";" \
        ] {
        puts $channel "    $line"
    }
    puts $channel "    operating_conditions (\"$name\") \{"
    puts $channel "        process : 1.0;"
    puts $channel "        temperature : [number [dict get $corner temp]];"
    puts $channel "        voltage : [number $vdd];"
    puts $channel "    \}"
    foreach {supply level} [list VPWR $vdd VGND 0 VPB $vdd VNB 0] {
        puts $channel "    voltage_map (\"$supply\", [number $level]);"
    }
    set slews [index $char::slews]
    set loads [index $char::loads]
    puts $channel "    lu_table_template (\"delay_template\") \{"
    puts $channel "        variable_1 : input_net_transition;"
    puts $channel "        variable_2 : total_output_net_capacitance;"
    puts $channel "        index_1 ($slews);"
    puts $channel "        index_2 ($loads);"
    puts $channel "    \}"
    puts $channel "    lu_table_template (\"setup_template\") \{"
    puts $channel "        variable_1 : constrained_pin_transition;"
    puts $channel "        variable_2 : related_pin_transition;"
    puts $channel "        index_1 ($slews);"
    puts $channel "        index_2 ($slews);"
    puts $channel "    \}"
    puts $channel "    power_lut_template (\"energy_template\") \{"
    puts $channel "        variable_1 : input_transition_time;"
    puts $channel "        variable_2 : total_output_net_capacitance;"
    puts $channel "        index_1 ($slews);"
    puts $channel "        index_2 ($loads);"
    puts $channel "    \}"
}

proc liberty::pg_pins {channel description} {
    set types {power primary_power ground primary_ground nwell nwell pwell pwell}
    dict for {pin role} [dict get $description supplies] {
        puts $channel "        pg_pin (\"$pin\") \{"
        puts $channel "            pg_type : \"[dict get $types $role]\";"
        puts $channel "            voltage_name : \"$pin\";"
        puts $channel "        \}"
    }
}

# Liberty condition of a word of input levels
proc liberty::when {levels} {
    join [lmap {pin level} $levels {expr {$level ? $pin : "!$pin"}}] " & "
}

proc liberty::cell {channel result} {
    set description [dict get $result description]
    set name [dict get $result name]
    set loads [expr {[dict exists $result loads] ? [dict get $result loads] : $char::loads}]
    set indexes {}
    if {$loads ne $char::loads} {
        set indexes [list $char::slews $loads]
    }
    puts $channel "    cell (\"$name\") \{"
    puts $channel "        area : [number [dict get $result area]];"
    if {[dict get $description kind] eq "tap"} {
        puts $channel "        dont_touch : true;"
        puts $channel "        dont_use : true;"
    }
    pg_pins $channel $description
    if {[dict exists $result leakage]} {
        puts $channel "        cell_leakage_power : [number [dict get $result leakage]];"
    }
    if {[dict exists $result leakage_states]} {
        foreach entry [dict get $result leakage_states] {
            lassign $entry levels value
            puts $channel "        leakage_power () \{"
            puts $channel "            when : \"[when $levels]\";"
            puts $channel "            value : [number $value];"
            puts $channel "        \}"
        }
    }
    foreach pin [cell::input_pins $description] {
        set figures [dict get $result pins $pin]
        puts $channel "        pin (\"$pin\") \{"
        puts $channel "            direction : input;"
        if {$pin in [dict get $description clocks]} {
            puts $channel "            clock : true;"
        }
        puts $channel "            related_power_pin : \"VPWR\";"
        puts $channel "            related_ground_pin : \"VGND\";"
        puts $channel "            max_transition : [number [lindex $char::slews end]];"
        puts $channel "            capacitance : [number [dict get $figures capacitance]];"
        puts $channel "            rise_capacitance : [number [dict get $figures rise_capacitance]];"
        puts $channel "            fall_capacitance : [number [dict get $figures fall_capacitance]];"

        # the energy of a static input is that of the output it moves
        if {[dict get $description kind] ne "static"} {
            puts $channel "            internal_power () \{"
            puts $channel "                rise_power (\"scalar\") \{ values (\"[number [dict get $figures rise_energy]]\"); \}"
            puts $channel "                fall_power (\"scalar\") \{ values (\"[number [dict get $figures fall_energy]]\"); \}"
            puts $channel "            \}"
        }
        foreach setup [dict get $result setups] {
            if {[dict get $setup pin] ne $pin} continue
            puts $channel "            timing () \{"
            puts $channel "                related_pin : \"[dict get $setup related]\";"
            puts $channel "                timing_type : setup_rising;"
            table $channel "                " rise_constraint setup_template [dict get $setup table]
            puts $channel "            \}"
        }
        puts $channel "        \}"
    }
    foreach output [cell::output_pins $description] {
        puts $channel "        pin (\"$output\") \{"
        puts $channel "            direction : output;"
        puts $channel "            function : \"[cell::liberty_function $description $output]\";"
        puts $channel "            related_power_pin : \"VPWR\";"
        puts $channel "            related_ground_pin : \"VGND\";"
        puts $channel "            max_capacitance : [number [lindex $loads end]];"
        puts $channel "            max_transition : [number [lindex $char::slews end]];"
        set energies [dict create]
        foreach arc [dict get $result arcs] {
            if {[dict get $arc output] ne $output} continue
            if {[dict exists $arc sense]} {
                static_arc $channel $arc $indexes
                foreach edge {rise fall} {
                    dict set energies [dict get $arc related] ${edge}_power [dict get $arc $edge energy]
                }
                continue
            }
            set type [dict get $arc type]
            set edge [expr {$type eq "falling_edge" ? "fall" : "rise"}]
            puts $channel "            timing () \{"
            puts $channel "                related_pin : \"[dict get $arc related]\";"
            if {$type eq "combinational"} {
                puts $channel "                timing_sense : positive_unate;"
            }
            puts $channel "                timing_type : $type;"
            table $channel "                " cell_$edge delay_template [dict get $arc delay] $indexes
            table $channel "                " ${edge}_transition delay_template [dict get $arc transition] $indexes
            puts $channel "            \}"
            dict set energies [dict get $arc related] ${edge}_power [dict get $arc energy]
        }
        dict for {pin powers} $energies {
            puts $channel "            internal_power () \{"
            puts $channel "                related_pin : \"$pin\";"
            dict for {group table} $powers {
                table $channel "                " $group energy_template $table $indexes
            }
            puts $channel "            \}"
        }
        puts $channel "        \}"
    }
    puts $channel "    \}"
}

proc liberty::static_arc {channel arc indexes} {
    set indent "                "
    puts $channel "            timing () \{"
    puts $channel "                related_pin : \"[dict get $arc related]\";"
    puts $channel "                timing_sense : [dict get $arc sense];"
    puts $channel "                timing_type : combinational;"
    table $channel $indent cell_rise delay_template [dict get $arc rise delay] $indexes
    table $channel $indent cell_fall delay_template [dict get $arc fall delay] $indexes
    table $channel $indent rise_transition delay_template [dict get $arc rise transition] $indexes
    table $channel $indent fall_transition delay_template [dict get $arc fall transition] $indexes
    puts $channel "            \}"
}

proc liberty::write {path corner results} {
    set temporary $path.partial
    set channel [open $temporary w]
    if {[catch {
        header $channel $corner
        foreach result $results {
            cell $channel $result
        }
        puts $channel "\}"
    } message]} {
        close $channel
        file delete $temporary
        error "liberty: $message"
    }
    close $channel
    file rename -force $temporary $path
}
