#!/usr/bin/env tclsh
# One-page datasheet of sc16_dpfa_1 beside sky130_fd_sc_hd__fa_1

set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here liberty_read.tcl]

namespace eval datasheet {
    variable cell sc16_dpfa_1
    variable kit sky130_fd_sc_hd__fa_1
    variable corners {tt_025C_1v80 ss_125C_1v80 ff_125C_1v80}
    variable slew 0.1
    variable load 0.01
}

# slowest table value at the datasheet point over the arcs of one kind
proc datasheet::liberty_delay {library outputs related type table} {
    variable cell
    variable slew
    variable load
    set worst {}
    foreach output $outputs {
        set pin [lindex [liberty_read::pins [liberty_read::cell $library $cell] $output] 0]
        foreach group [liberty_read::children $pin timing] {
            if {[liberty_read::attribute $group timing_type] ne $type} continue
            if {$related ne "*" && [liberty_read::attribute $group related_pin] ne $related} continue
            set values [liberty_read::table $library [lindex [liberty_read::children $group $table] 0] "$output $table"]
            set value [liberty_read::lookup $values [dict create input_net_transition $slew total_output_net_capacitance $load] "$output $table"]
            if {$worst eq "" || $value > $worst} {
                set worst $value
            }
        }
    }
    if {$worst eq ""} {
        error "no $type arc of $outputs in the Liberty"
    }
    expr {$worst * 1000.0}
}

# slowest rise and fall of each output of the kit cell, over inputs and states
proc datasheet::kit_delays {root corner_name} {
    variable kit
    variable slew
    variable load
    set corner [cell::corner $corner_name]
    set description [cell::load [file join $root char compare $kit.tcl]]
    set netlist [file join $root build extracted $kit.spice]
    set folder [file join $root build datasheet $corner_name]
    file delete -force $folder
    file mkdir $folder
    set runs {}
    set keys {}
    foreach output [cell::output_pins $description] {
        foreach pin [cell::input_pins $description] {
            foreach state [cell::static_side_states $description $output $pin] {
                lappend runs [char::toggle_run $description $output $pin $state $slew $load]
                lappend keys $output
            }
        }
    }
    set results [char::with_workers $corner $description $netlist $folder 1 [list apply {{runs context} {char::simulate $context $runs}} $runs]]
    worst_edges $keys $results
}

# slowest delay of each output and edge over its runs
proc datasheet::worst_edges {keys results} {
    set worst [dict create]
    foreach key $keys result $results {
        dict for {edge delay} $result {
            if {![dict exists $worst $key $edge] || $delay > [dict get $worst $key $edge]} {
                dict set worst $key $edge $delay
            }
        }
    }
    return $worst
}

# figures the energy bench printed for one corner
proc datasheet::energy {folder corner} {
    set path [file join $folder $corner command.log]
    set text [cell::read_file $path "energy log"]
    set figures [dict create]
    foreach name {dpfa_energy_fj fa1_energy_fj dpfa_ned_pct dpfa_nsd_pct fa1_ned_pct fa1_nsd_pct} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "$path has no $name"
        }
        dict set figures $name $value
    }
    return $figures
}

proc datasheet::row {label values format} {
    return "| $label | [join [lmap value $values {format $format $value}] { | }] |"
}

proc datasheet::main {argv} {
    variable cell
    variable kit
    variable corners
    if {[llength $argv] != 3} {
        error "usage: datasheet.tcl OUTPUT.md ENERGY_FOLDER RUN"
    }
    lassign $argv output energy_folder run
    set root [file dirname [file dirname [file normalize [info script]]]]
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]

    set rows [dict create]
    foreach corner $corners {
        set library [liberty_read::read [file join $root lib sc16__$corner.lib]]
        dict lappend rows evaluate_carry [liberty_delay $library {CO_T CO_F} EC rising_edge cell_rise]
        dict lappend rows data_carry [liberty_delay $library {CO_T CO_F} * combinational cell_rise]
        dict lappend rows evaluate_sum [liberty_delay $library {S_T S_F} ES rising_edge cell_rise]
        dict lappend rows data_sum [liberty_delay $library {S_T S_F} * combinational cell_rise]
        dict lappend rows reset_carry [liberty_delay $library {CO_T CO_F} EC falling_edge cell_fall]
        dict lappend rows reset_sum [liberty_delay $library {S_T S_F} ES falling_edge cell_fall]
        set kit_delays [kit_delays $root $corner]
        foreach kit_output {COUT SUM} {
            foreach edge {rise_delay fall_delay} {
                dict lappend rows kit_${kit_output}_$edge [expr {1000.0 * [dict get $kit_delays $kit_output $edge]}]
            }
        }
        set figures [energy $energy_folder $corner]
        dict for {name value} $figures {
            dict lappend rows $name $value
        }
    }
    set size [char::lef_size [file join $root lef $cell.lef] $cell]
    set kit_size [char::lef_size [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef] $kit]

    set lines [list "# $cell" "" \
        "<!-- written by char/datasheet.tcl at commit $commit; do not edit -->" "" \
        "$cell is a dual-rail precharge full adder. Its carry pair is evaluated by EC and its sum pair by ES. While an evaluate pin is low, both rails of its output pair are low (the spacer). After the evaluate pin rises, exactly one rail of the pair rises once every input pair has left the spacer, and it stays high until the evaluate pin falls, even if the inputs return to the spacer first, as they do while the precharge ripples down the chain. The discharged dynamic node behind the rail then floats, so the rail holds for a short time only, not over a long evaluate phase at high temperature." "" \
        "| pin | direction | function |" "|---|---|---|" \
        "| A_T A_F, B_T B_F, CI_T CI_F | input | operand pairs, rails low in precharge |" \
        "| EC | input, clock | evaluates the carry pair, precharges it while low |" \
        "| ES | input, clock | evaluates the sum pair, precharges it while low |" \
        "| CO_T CO_F | output | carry, A B + A CI + B CI |" \
        "| S_T S_F | output | sum, A xor B xor CI |" \
        "| VPWR VGND VPB VNB | supply | |" "" \
        "## Figures" "" \
        "Delays are at 10 fF on every output with a 100 ps input slew (20 to 80 %), timed at 50 %, and are the slowest side state of each kind of arc. The delays of $cell are read from the committed Liberty (lib/, char/char.tcl on the extracted netlist). Those of $kit come from ngspice runs of its extraction by signoff extract, made by char/datasheet.tcl." "" \
        "Energies and the balance figures come from the energy bench ($run) on both extractions, over the 64 ordered transitions on a 4 ns cycle. A cycle runs from one falling evaluate edge to the next, so it holds the precharge after the word before and the evaluation of this one, with 10 fF on every output, ES 0.6 ns after EC and the inputs back at the spacer 0.2 ns after the evaluate pins fall. The data are valid 0.6 ns before EC, or one pair 150 ps after EC in a late order, and NED and NSD are those of the worst of the four orders. They depend on this window and timing. Counted over one word's evaluation and its own precharge, NSD comes out higher, and with the inputs at the spacer before the evaluate pins fall and the data later, both do." "" \
        "| figure | tt 25 C | ss 125 C | ff 125 C |" "|---|---|---|---|" \
        [row "$cell EC rise to carry rail (ps)" [dict get $rows evaluate_carry] %.0f] \
        [row "$cell last data rail to carry rail (ps)" [dict get $rows data_carry] %.0f] \
        [row "$cell ES rise to sum rail (ps)" [dict get $rows evaluate_sum] %.0f] \
        [row "$cell last data rail to sum rail (ps)" [dict get $rows data_sum] %.0f] \
        [row "$cell EC fall to carry rail low (ps)" [dict get $rows reset_carry] %.0f] \
        [row "$cell ES fall to sum rail low (ps)" [dict get $rows reset_sum] %.0f] \
        [row "$kit input to COUT rise (ps)" [dict get $rows kit_COUT_rise_delay] %.0f] \
        [row "$kit input to COUT fall (ps)" [dict get $rows kit_COUT_fall_delay] %.0f] \
        [row "$kit input to SUM rise (ps)" [dict get $rows kit_SUM_rise_delay] %.0f] \
        [row "$kit input to SUM fall (ps)" [dict get $rows kit_SUM_fall_delay] %.0f] \
        [row "$cell energy per cycle (fJ)" [dict get $rows dpfa_energy_fj] %.1f] \
        [row "$kit energy per cycle (fJ)" [dict get $rows fa1_energy_fj] %.1f] \
        [row "$cell NED (%)" [dict get $rows dpfa_ned_pct] %.2f] \
        [row "$kit NED (%)" [dict get $rows fa1_ned_pct] %.1f] \
        [row "$cell NSD (%)" [dict get $rows dpfa_nsd_pct] %.2f] \
        [row "$kit NSD (%)" [dict get $rows fa1_nsd_pct] %.1f] \
        "" \
        "| cell | width (um) | height (um) | area (um2) |" "|---|---|---|---|" \
        "| $cell | [join $size { | }] | [format %.2f [tcl::mathop::* {*}$size]] |" \
        "| $kit | [join $kit_size { | }] | [format %.2f [tcl::mathop::* {*}$kit_size]] |" "" \
        "An operation of $cell is one precharge and one evaluation of both pairs, so the energy per cycle is also the energy per operation. The figure of $kit is its mean over the same 64 transitions, in which its outputs switch only with the data. EVAL must be low at power-up, because a cell that starts evaluating holds both rails high." \
        ]
    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
