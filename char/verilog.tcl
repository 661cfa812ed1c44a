#!/usr/bin/env tclsh
# Verilog models with specify of the sc16 cells, from the Liberty file

source [file join [file dirname [file normalize [info script]]] cell.tcl]
source [file join [file dirname [file normalize [info script]]] liberty_read.tcl]

namespace eval verilog {
    # look-up point of every specify value, ns and pF
    variable slew 0.1
    variable load 0.01
}

# cell description, with the keys a model needs
proc verilog::describe {path} {
    set description [cell::load $path]
    set kind [dict get $description kind]
    if {$kind eq "tap"} {
        if {[dict size [dict get $description outputs]] || [llength [dict get $description clocks]]} {
            error "$path: a tap cell has no clocks and no outputs"
        }
        return $description
    }
    if {$kind eq "static"} {
        if {![dict size [dict get $description outputs]]} {
            error "$path: a static cell has no outputs"
        }
        return $description
    }
    if {$kind ne "precharge"} {
        error "$path: unknown kind $kind"
    }
    if {![dict size [dict get $description outputs]]} {
        error "$path: a precharge cell has no outputs"
    }
    dict for {output spec} [dict get $description outputs] {
        foreach key {clock function} {
            if {![dict exists $spec $key]} {
                error "$path: output $output has no $key"
            }
        }
        if {[dict get $spec clock] ni [dict get $description clocks]} {
            error "$path: clock [dict get $spec clock] of $output is not among the clocks"
        }
    }
    return $description
}

# Liberty expression to Verilog
namespace eval verilog {
    variable Words {}
    variable At 0
    variable Rails {}
    variable Where ""
    variable Read {}
    variable Noun ""
}

proc verilog::expression {text rails where {noun "data rail"}} {
    variable Words
    variable At
    variable Rails
    variable Where
    variable Read
    variable Noun
    set Words [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $text]
    set At 0
    set Rails $rails
    set Where $where
    set Noun $noun
    set Read {}
    set result [lindex [either] 0]
    if {$At < [llength $Words]} {
        error "$Where: unexpected '[lindex $Words $At]' in the function"
    }
    list $result $Read
}

proc verilog::word {} {
    variable Words
    variable At
    lindex $Words $At
}

# operands joined by one operator, mixed operators in parentheses
proc verilog::join_terms {terms operator rank} {
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    set parts {}
    foreach term $terms {
        lassign $term text term_rank
        if {$term_rank != $rank && $term_rank < 4} {
            set text "($text)"
        }
        lappend parts $text
    }
    list [join $parts " $operator "] $rank
}

# Liberty ranks ^ above & and & above |
proc verilog::either {} {
    variable At
    set terms [list [both]]
    while {[word] in {| +}} {
        incr At
        lappend terms [both]
    }
    join_terms $terms | 1
}

proc verilog::both {} {
    variable At
    set terms [list [exclusive]]
    while {1} {
        set word [word]
        if {$word in {& *}} {
            incr At
        } elseif {!($word eq "(" || $word eq "!" || [regexp {^[A-Za-z_0-9]} $word])} {
            break
        }
        lappend terms [exclusive]
    }
    join_terms $terms & 3
}

proc verilog::exclusive {} {
    variable At
    set terms [list [unary]]
    while {[word] eq "^"} {
        incr At
        lappend terms [unary]
    }
    join_terms $terms ^ 2
}

proc verilog::negate {term} {
    lassign $term text rank
    if {$rank < 4} {
        set text "($text)"
    }
    list "!$text" 4
}

proc verilog::unary {} {
    variable At
    variable Words
    variable Rails
    variable Where
    variable Read
    variable Noun
    set word [word]
    incr At
    if {$word eq ""} {
        error "$Where: the function ends early"
    }
    if {$word eq "!"} {
        set term [negate [unary]]
    } elseif {$word eq "("} {
        set term [either]
        if {[word] ne ")"} {
            error "$Where: missing ')' in the function"
        }
        incr At
    } elseif {$word in {0 1}} {
        set term [list "1'b$word" 4]
    } elseif {[regexp {^[A-Za-z_]} $word]} {
        if {$word ni $Rails} {
            error "$Where: the function reads $word, which is no $Noun"
        }
        if {$word ni $Read} {
            lappend Read $word
        }
        set term [list $word 4]
    } else {
        error "$Where: unexpected '$word' in the function"
    }
    while {[word] eq "'"} {
        incr At
        set term [negate $term]
    }
    return $term
}

# the single pin group of a name, of the given direction
proc verilog::pin {library cell name direction} {
    set path [dict get $library path]
    set cell_name [lindex [dict get $cell args] 0]
    set pins [liberty_read::pins $cell $name]
    if {![llength $pins]} {
        error "$path: cell $cell_name has no pin $name"
    }
    if {[llength $pins] > 1} {
        error "$path: cell $cell_name has [llength $pins] groups of pin $name"
    }
    set pin [lindex $pins 0]
    if {[liberty_read::attribute $pin direction] ne $direction} {
        error "$path: pin $name of $cell_name is not an $direction"
    }
    return $pin
}

# The single timing group to a related pin. A group with a when condition
# counts only if there is no plain one.
proc verilog::timing {pin related types where} {
    set found {}
    foreach group [liberty_read::children $pin timing] {
        if {$related in [liberty_read::attribute $group related_pin]
                && [liberty_read::attribute $group timing_type] in $types} {
            lappend found $group
        }
    }
    if {[llength $found] > 1} {
        set plain {}
        foreach group $found {
            if {[liberty_read::attribute $group when] eq ""} {
                lappend plain $group
            }
        }
        set found $plain
    }
    if {![llength $found]} {
        error "$where is missing"
    }
    if {[llength $found] > 1} {
        error "$where is given [llength $found] times"
    }
    lindex $found 0
}

# table value at the look-up point, ns
proc verilog::value {library timing kind where} {
    variable slew
    variable load
    set tables [liberty_read::children $timing $kind]
    if {![llength $tables]} {
        error "$where has no $kind"
    }
    if {[llength $tables] > 1} {
        error "$where has [llength $tables] $kind tables"
    }
    set where "$where $kind"
    set table [liberty_read::table $library [lindex $tables 0] $where]
    set units [dict get $library units]
    set point {}
    foreach axis [dict get $table axes] {
        set variable [lindex $axis 0]
        switch -glob -- $variable {
            *transition* {
                dict set point $variable [expr {$slew / [dict get $units time]}]
            }
            total_output_net_capacitance {
                dict set point $variable [expr {$load / [dict get $units load]}]
            }
            default {
                error "$where: no look-up value for $variable"
            }
        }
    }
    format %.4f [expr {[liberty_read::lookup $table $point $where] * [dict get $units time]}]
}

# model text of one cell
proc verilog::model {library description} {
    variable slew
    variable load
    set path [dict get $library path]
    set name [dict get $description name]
    set cell [liberty_read::cell $library $name]
    set lines [list "// Generated by char/verilog.tcl from $path" "`timescale 1ns/1ps"]
    if {[dict get $description kind] eq "tap"} {
        lappend lines "module $name ();" "endmodule"
        return [join $lines \n]\n
    }
    if {[dict get $description kind] eq "static"} {
        return [static_model $library $description $lines]
    }

    # ports
    set rails {}
    dict for {pair both} [dict get $description pairs] {
        lappend rails {*}$both
    }
    set clocks [dict get $description clocks]
    set outputs [dict keys [dict get $description outputs]]
    set ports [concat $rails $clocks $outputs]
    foreach port [concat $rails $clocks] {
        pin $library $cell $port input
    }
    set states {}
    foreach output $outputs {
        set state [string tolower $output]
        if {$state in $ports || $state in $states} {
            error "$path: the state of $output clashes with a pin name of $name"
        }
        lappend states $state
    }

    lappend lines "module $name ([join $ports {, }]);" \
        "  input [join [concat $rails $clocks] {, }];" \
        "  output [join $outputs {, }];"
    set declared {}
    foreach state $states {
        lappend declared "$state = 1'b0"
    }
    lappend lines "  reg [join $declared {, }];" ""

    # evaluate and hold
    set paths {}
    set reads {}
    foreach output $outputs state $states {
        set spec [dict get $description outputs $output]
        set clock [dict get $spec clock]
        set pin [pin $library $cell $output output]
        set logic [lindex [expression [dict get $spec function] $rails "$path: cell $name output $output"] 0]
        set read [cell::data_arcs $description $output]
        lappend lines "  always @*" \
            "    if (!$clock) $state = 1'b0;" \
            "    else if ($logic) $state = 1'b1;"

        set where "$path: cell $name pin $output timing to $clock"
        set rise [value $library [timing $pin $clock rising_edge "$where (rising_edge)"] cell_rise "$where (rising_edge)"]
        set fall [value $library [timing $pin $clock falling_edge "$where (falling_edge)"] cell_fall "$where (falling_edge)"]
        lappend paths "    (posedge $clock => ($output +: 1'b1)) = ($rise, $fall);" \
            "    (negedge $clock => ($output +: 1'b0)) = ($rise, $fall);"

        # Data paths are posedge paths. Simulators take the shortest of the
        # paths whose inputs change together, so a rail falling to the spacer
        # with the clock would otherwise lend its delay to the reset.
        foreach rail $rails {
            if {$rail ni $read} {
                continue
            }
            set where "$path: cell $name pin $output timing to $rail (combinational)"
            set group [timing $pin $rail {combinational ""} $where]
            set sense [liberty_read::attribute $group timing_sense]
            if {$sense ni {positive_unate ""}} {
                error "$where is $sense, not positive_unate"
            }
            set delay [value $library $group cell_rise $where]
            lappend paths "    (posedge $rail => ($output +: 1'b1)) = ($delay, $delay);"
        }
        foreach rail $read {
            dict lappend reads $rail $clock
        }
    }
    lappend lines ""
    foreach output $outputs state $states {
        lappend lines "  assign $output = $state;"
    }

    # setups to each clock that evaluates a rail
    set checks {}
    foreach rail $rails {
        set pin [pin $library $cell $rail input]
        foreach clock $clocks {
            if {![dict exists $reads $rail] || $clock ni [dict get $reads $rail]} {
                continue
            }
            set where "$path: cell $name pin $rail timing to $clock (setup_rising)"
            set setup [value $library [timing $pin $clock setup_rising $where] rise_constraint $where]
            lappend checks "    \$setup($rail, posedge $clock, $setup);"
        }
    }

    lappend lines "" "  // Liberty values at $slew ns input transition and $load pF load" "  specify" \
        {*}$paths {*}$checks "  endspecify" "endmodule"
    return [join $lines \n]\n
}

# A static cell is its function, with one path from every input that moves
# an output. The sense in the Liberty must be that of the function.
proc verilog::static_model {library description lines} {
    variable slew
    variable load
    set path [dict get $library path]
    set name [dict get $description name]
    set cell [liberty_read::cell $library $name]
    set inputs [dict get $description inputs]
    set outputs [cell::output_pins $description]
    foreach port $inputs {
        pin $library $cell $port input
    }
    lappend lines "module $name ([join [concat $inputs $outputs] {, }]);" \
        "  input [join $inputs {, }];" \
        "  output [join $outputs {, }];" ""

    set paths {}
    foreach output $outputs {
        set pin [pin $library $cell $output output]
        set logic [lindex [expression [dict get $description outputs $output function] $inputs "$path: cell $name output $output" input] 0]
        lappend lines "  assign $output = $logic;"
        foreach input $inputs {
            if {![llength [cell::static_side_states $description $output $input]]} continue
            set where "$path: cell $name pin $output timing to $input (combinational)"
            set group [timing $pin $input {combinational ""} $where]
            set sense [cell::timing_sense $description $output $input]
            set given [liberty_read::attribute $group timing_sense]
            if {$given eq ""} {
                error "$where has no timing_sense"
            }
            if {$given ne $sense} {
                error "$where is $given, not $sense"
            }
            set rise [value $library $group cell_rise $where]
            set fall [value $library $group cell_fall $where]
            lappend paths "    ($input => $output) = ($rise, $fall);"
        }
    }

    lappend lines "" "  // Liberty values at $slew ns input transition and $load pF load" "  specify" \
        {*}$paths "  endspecify" "endmodule"
    return [join $lines \n]\n
}

# models of every described cell, written only when all of them are made
proc verilog::write_models {liberty_path cell_folder out_folder} {
    set library [liberty_read::read $liberty_path]
    set descriptions [lsort [glob -nocomplain -types f -directory $cell_folder *.tcl]]
    if {![llength $descriptions]} {
        error "$cell_folder: no cell descriptions"
    }
    set models {}
    foreach path $descriptions {
        set description [describe $path]
        set name [dict get $description name]
        if {[dict exists $models $name]} {
            error "$path: cell $name is described twice"
        }
        dict set models $name [model $library $description]
    }

    if {[catch {file mkdir $out_folder} message]} {
        error "$out_folder: cannot make the folder ($message)"
    }
    set written {}
    dict for {name text} $models {
        set out [file join $out_folder $name.v]
        if {[catch {
            set channel [open $out w]
            puts -nonewline $channel $text
            close $channel
        } message]} {
            error "$out: cannot write the model ($message)"
        }
        lappend written $out
    }
    return $written
}

proc verilog::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh char/verilog.tcl LIBERTY CELLDIR OUTDIR"
        return 2
    }
    if {[catch {write_models {*}$arguments} written]} {
        puts stderr "verilog: $written"
        return 1
    }
    foreach path $written {
        puts "wrote $path"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [verilog::main $argv]
}
