#!/usr/bin/env tclsh
# sc16 cells beside their kit cells, from ngspice runs of both extractions

set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]

namespace eval kit_report {
    # our cell, its kit cell and the loads of the static delays, pF
    variable pairs {
        {sc16_dpand2_1 sky130_fd_sc_hd__and2_1 {0.01}}
        {sc16_inv_2 sky130_fd_sc_hd__inv_2 {0.01 0.095}}
    }
    variable slew 0.1
    variable load 0.01
    variable kit_lef {sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef}
}

proc kit_report::description {root name} {
    if {[string match sky130_* $name]} {
        return [cell::load [file join $root char compare $name.tcl]]
    }
    cell::load [file join $root char cells $name.tcl]
}

proc kit_report::greatest {values} {
    if {![llength $values]} {
        error "no value to choose from"
    }
    tcl::mathfunc::max {*}$values
}

proc kit_report::mean {values} {
    if {![llength $values]} {
        error "no value to average"
    }
    char::mean $values
}

# Evaluate and reset of every output rail in every state that raises it.
# The slowest of each is the figure.
proc kit_report::precharge_figures {context} {
    variable slew
    variable load
    set description [dict get $context description]
    set runs {}
    foreach output [cell::output_pins $description] {
        foreach state [cell::clock_side_states $description $output] {
            lappend runs [char::precharge_run $description $output $state $slew $load]
        }
    }
    set operations [char::operation_runs $description $load]
    set results [char::simulate $context [concat $runs $operations]]
    set delays [dict create evaluate {} reset {}]
    foreach result [lrange $results 0 [llength $runs]-1] {
        dict lappend delays evaluate [dict get $result rise delay]
        dict lappend delays reset [dict get $result fall delay]
    }
    set energies [lmap result [lrange $results [llength $runs] end] {dict get $result energy}]
    dict create kind precharge evaluate [greatest [dict get $delays evaluate]] \
        reset [greatest [dict get $delays reset]] energy [mean $energies] operations [llength $energies]
}

# Slowest rise and fall of every arc at each load, input capacitance, and
# the energy of every input step at each load.
proc kit_report::static_figures {loads context} {
    variable slew
    set description [dict get $context description]
    set runs {}
    set keys {}
    foreach load $loads {
        foreach arc [char::static_arcs $description] {
            foreach state [dict get $arc states] {
                lappend runs [char::toggle_run $description [dict get $arc output] [dict get $arc related] $state $slew $load]
                lappend keys [list toggle $load]
            }
        }
        foreach run [char::operation_runs $description $load] {
            lappend runs $run
            lappend keys [list step $load]
        }
    }
    foreach pin [cell::input_pins $description] {
        foreach state [char::static_capacitance_states $description $pin] {
            lappend runs [char::capacitance_run $description $pin $state]
            lappend keys [list charge $pin]
        }
    }
    set collected [dict create]
    foreach key $keys result [char::simulate $context $runs] {
        dict lappend collected $key $result
    }

    set figures [dict create kind static]
    foreach load $loads {
        set toggles [dict get $collected [list toggle $load]]
        set steps [lmap result [dict get $collected [list step $load]] {dict get $result energy}]
        dict set figures $load [dict create \
            rise [greatest [lmap result $toggles {dict get $result rise_delay}]] \
            fall [greatest [lmap result $toggles {dict get $result fall_delay}]] \
            energy [mean $steps] steps [llength $steps]]

        # a one-input cell: the step up and the step down
        if {[llength [cell::input_pins $description]] == 1} {
            lassign $steps stay up down
            dict set figures $load cycle [expr {$up + $down}]
        }
    }
    foreach pin [cell::input_pins $description] {
        set charges [dict get $collected [list charge $pin]]
        dict set figures capacitance $pin [mean [lmap result $charges {
            expr {0.5 * ([dict get $result rise_capacitance] + [dict get $result fall_capacitance])}
        }]]
    }
    return $figures
}

proc kit_report::figures {root corner name loads folder workers netlists} {
    set description [description $root $name]
    set netlist [file join $netlists $name.spice]
    if {![file readable $netlist]} {
        error "netlist $netlist is missing"
    }
    set cell_folder [file join $folder $name]
    file delete -force $cell_folder
    file mkdir $cell_folder
    switch -- [dict get $description kind] {
        precharge {set command kit_report::precharge_figures}
        static {set command [list kit_report::static_figures $loads]}
        default {error "$name is of kind [dict get $description kind], which has no comparison"}
    }
    char::with_workers $corner $description $netlist $cell_folder $workers $command
}

proc kit_report::size {path name} {
    lassign [char::lef_size $path $name] width height
    dict create width $width height $height area [expr {$width * $height}]
}

proc kit_report::picoseconds {ns} {
    format %.0f [expr {$ns * 1000.0}]
}

proc kit_report::femto {pico} {
    format %.1f [expr {$pico * 1000.0}]
}

proc kit_report::fF {pf} {
    format %.0f [expr {$pf * 1000.0}]
}

proc kit_report::row {label ours kit} {
    return "| $label | $ours | $kit |"
}

# Markdown table of one pair; the rows depend on the kind of our cell.
proc kit_report::table {name kit loads size kit_size ours theirs} {
    variable slew
    set lines [list "| figure | $name | $kit |" "|---|---|---|" \
        [row "width x height (um)" [format "%.2f x %.2f" [dict get $size width] [dict get $size height]] \
            [format "%.2f x %.2f" [dict get $kit_size width] [dict get $kit_size height]]] \
        [row "area (um2)" [format %.2f [dict get $size area]] [format %.2f [dict get $kit_size area]]]]
    set first [lindex $loads 0]
    if {[dict get $ours kind] eq "precharge"} {
        lappend lines \
            [row "delay at [fF $first] fF, rising output (ps)" \
                "[picoseconds [dict get $ours evaluate]] (evaluate edge to rail)" \
                "[picoseconds [dict get $theirs $first rise]] (input to output)"] \
            [row "delay at [fF $first] fF, falling output (ps)" \
                "[picoseconds [dict get $ours reset]] (evaluate fall to spacer)" \
                "[picoseconds [dict get $theirs $first fall]] (input to output)"] \
            [row "energy per operation at [fF $first] fF (fJ)" \
                "[femto [dict get $ours energy]] (mean of [dict get $ours operations] cycles)" \
                "[femto [dict get $theirs $first energy]] (mean of [dict get $theirs $first steps] input steps)"]
        return $lines
    }
    foreach load $loads {
        foreach edge {rise fall} {
            lappend lines [row "delay at [fF $load] fF, output $edge (ps)" \
                [picoseconds [dict get $ours $load $edge]] [picoseconds [dict get $theirs $load $edge]]]
        }
    }
    foreach pin [dict keys [dict get $ours capacitance]] {
        if {![dict exists $theirs capacitance $pin]} {
            error "$kit has no input $pin"
        }
        lappend lines [row "input capacitance of $pin (fF)" [format %.2f [expr {1000.0 * [dict get $ours capacitance $pin]}]] \
            [format %.2f [expr {1000.0 * [dict get $theirs capacitance $pin]}]]]
    }
    foreach load $loads {
        lappend lines [row "energy per input rise and fall at [fF $load] fF (fJ)" \
            [femto [dict get $ours $load cycle]] [femto [dict get $theirs $load cycle]]]
    }
    return $lines
}

proc kit_report::main {argv} {
    global env
    variable pairs
    variable kit_lef
    set root [file dirname [file dirname [file normalize [info script]]]]

    # our widths come from the layout, so the built LEF goes first
    set defaults [dict create -netlists [file join $root build extracted] -runs [file join $root build kit_report] \
        -lef [list [file join $root build lef] [file join $root lef]]]
    lassign [char::options $argv $defaults] options argv
    if {[llength $argv] != 1} {
        error "usage: kit_report.tcl ?-netlists DIR? ?-runs DIR? ?-lef DIR? CORNER"
    }
    set corner_name [lindex $argv 0]
    set corner [cell::corner $corner_name]
    set workers [expr {[info exists env(CHAR_WORKERS)] ? $env(CHAR_WORKERS) : [exec nproc]}]
    set netlists [dict get $options -netlists]
    set folders [dict get $options -lef]
    set folder [file join [dict get $options -runs] $corner_name]

    set lines [list "# sc16 cells beside the kit at $corner_name" ""]
    foreach pair $pairs {
        lassign $pair name kit loads
        set ours [figures $root $corner $name $loads $folder $workers $netlists]
        set theirs [figures $root $corner $kit $loads $folder $workers $netlists]
        set size [size [char::cell_lef $folders $name] $name]
        set kit_size [size [file join $env(PDK_ROOT) {*}$kit_lef] $kit]
        lappend lines {*}[table $name $kit $loads $size $kit_size $ours $theirs] ""
    }
    lappend lines "Delays are timed at 50 % with a 100 ps input slew (20 to 80 %) and are the slowest side state of each kind of arc. Energy is the VPWR charge of a 4 ns window times VDD, load included and input drivers excluded."
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit_report::main $argv} message]} {
        puts stderr "kit_report: $message"
        exit 1
    }
}
