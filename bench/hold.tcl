#!/usr/bin/env tclsh
# Keeper hold (ff) and evaluation (ss) benches of the precharge cells

source [file join [file dirname [file normalize [info script]]] hold_post.tcl]
source [file join [file dirname [file normalize [info script]]] energy.tcl]

namespace eval hold_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable load 10f
    variable edge 0.1
    variable largest_step 10.0

    # low level of every data rail: the off network's inputs sit at 0.36 V
    # in the hold bench
    variable modes [dict create \
        hold {low 0.36 segments {short long}} \
        eval {low 0.0 segments {short}}]

    # Times within a cycle in ns, each cycle starts as the evaluate pins
    # fall. A late pair rises 150 ps after the first evaluate pin. The
    # stage terms add up to the time that a held node may take to recover.
    variable cells [dict create \
        sc16_dpfa_1 {
            timing {
                short {period 6.0 spacer 0.2 valid 2.4 ec 3.0 late 3.15 es 3.6}
                long {period 1000.0 spacer 0.2 valid 498.8 ec 499.4 late 499.55 es 500.0}
            }
            late {a b ci}
            stage {tc {co late_*} ts {s *}}
        } \
        sc16_dpand2_1 {
            timing {
                short {period 6.0 spacer 0.2 valid 2.4 e 3.0 late 3.15}
                long {period 1000.0 spacer 0.2 valid 499.4 e 500.0 late 500.15}
            }
            late {a b}
            stage {tx {x early}}
        }]
}

proc hold_bench::cell {name} {
    variable root
    variable cells
    if {![dict exists $cells $name]} {
        error "hold: no settings for $name, only [dict keys $cells]"
    }
    hold::describe [cell::load [file join $root char cells $name.tcl]] [dict get $cells $name]
}

# every ordered pair of combinations, then each combination held for the
# long phase after a warm-up
proc hold_bench::segments {cell mode} {
    variable modes
    set result {}
    foreach segment [dict get $modes $mode segments] {
        if {$segment eq "short"} {
            set sequence [hold::sequence $cell]
            hold::check_sequence $cell $sequence
        } else {
            set symbols [hold::combinations $cell]
            set sequence [linsert $symbols 0 [lindex $symbols end]]
        }
        lappend result $segment $sequence
    }
    return $result
}

proc hold_bench::ns {value} {
    format %.4fn $value
}

# PWL points of a signal that is high from rise in each listed cycle to fall
# in the next, for every segment
proc hold_bench::pulse_points {cell segments rise fall selected low high} {
    variable edge
    set points {}
    foreach cycle [hold::cycles $cell $segments] {
        lassign $cycle segment number start previous symbol
        if {![{*}$selected $symbol]} {
            continue
        }
        set length [hold::time_of $cell $segment period]
        set up [expr {$start + [hold::time_of $cell $segment $rise]}]
        set down [expr {$start + $length + [hold::time_of $cell $segment $fall]}]
        lappend points [ns $up] $low [ns [expr {$up + $edge}]] $high \
            [ns $down] $high [ns [expr {$down + $edge}]] $low
    }
    return $points
}

proc hold_bench::always {symbol} {
    return 1
}

proc hold_bench::rail_high {cell pair value symbol} {
    expr {[hold::bit $cell $symbol $pair] == $value}
}

proc hold_bench::vectors {cell instance} {
    set result {}
    foreach line [dict get $cell clocks] {
        lappend result v($line)
    }
    dict for {pair rails} [dict get $cell pairs] {
        foreach rail $rails {
            lappend result v(${rail}_$instance)
        }
    }
    dict for {output item} [dict get $cell outputs] {
        foreach rail [dict get $item rails] {
            lappend result v(${rail}_$instance)
        }
    }
    dict for {output item} [dict get $cell outputs] {
        foreach node [dict get $item dynamic] {
            lappend result v(x$instance.$node)
        }
    }
    return $result
}

proc hold_bench::deck_name {cell mode} {
    return ${mode}_[dict get $cell prefix].sp
}

proc hold_bench::wave_file {cell order} {
    return [dict get $cell prefix]_$order.txt
}

proc hold_bench::write_deck {path header netlist cell mode segments vdd} {
    variable load
    variable largest_step
    variable modes
    set low [dict get $modes $mode low]
    set name [dict get $cell name]
    set orders [dict get $cell orders]

    set deck {}
    lappend deck "* $name $mode bench, [llength $orders] data orders, data rails low at $low V"
    lappend deck ".include \"$header\""
    lappend deck ".include \"$netlist\""
    lappend deck ".option reltol=1e-3"
    lappend deck ""
    lappend deck ".subckt sc16_hold_driver in out supply low"
    lappend deck "XP out in supply supply sky130_fd_pr__pfet_01v8 w=1 l=0.15"
    lappend deck "XN out in low 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
    lappend deck ".ends"
    lappend deck ""
    lappend deck "VPWR vpwr 0 $vdd"
    lappend deck "VLOW vlow 0 $low"
    foreach line [dict get $cell clocks] {
        lappend deck "V[string toupper $line] $line 0 PWL(0 0 [join [pulse_points $cell $segments $line spacer hold_bench::always 0 $vdd] " "])"
    }
    lappend deck ""

    set ports [energy_bench::ports $netlist $name]
    foreach order $orders {
        set nodes [dict create vgnd 0 vnb 0 vpb vpwr vpwr vpwr]
        foreach line [dict get $cell clocks] {
            dict set nodes $line $line
        }
        lappend deck "* $order"
        dict for {pair rails} [dict get $cell pairs] {
            set rise [expr {$order eq "late_$pair" ? "late" : "valid"}]
            foreach rail $rails value {1 0} {
                set node ${rail}_$order
                set points [pulse_points $cell $segments $rise spacer [list hold_bench::rail_high $cell $pair $value] $vdd 0]
                lappend deck "VIN_$node in_$node 0 PWL(0 $vdd [join $points " "])"
                lappend deck "XDRV_$node in_$node $node vpwr vlow sc16_hold_driver"
                dict set nodes $rail $node
            }
        }
        dict for {output item} [dict get $cell outputs] {
            foreach rail [dict get $item rails] {
                dict set nodes $rail ${rail}_$order
                lappend deck "CLOAD_${rail}_$order ${rail}_$order 0 $load"
            }
        }
        lappend deck [energy_bench::instance_line $order $name $ports $nodes]
        lappend deck ""
    }

    set stop [hold::stop_time $cell $segments]
    lappend deck ".tran [ns $largest_step] [ns [expr {$stop + 1.0}]] 0 [ns $largest_step]"
    lappend deck ".control"
    lappend deck "set wr_singlescale"
    lappend deck "set wr_vecnames"
    lappend deck "run"
    foreach order $orders {
        lappend deck "wrdata [wave_file $cell $order] [join [vectors $cell $order] " "]"
    }
    lappend deck ".endc"
    lappend deck ".end"

    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

proc hold_bench::records {folder cell segments vdd} {
    set records {}
    foreach order [dict get $cell orders] {
        set waves [hold::read_waves [file join $folder [wave_file $cell $order]] [vectors $cell $order]]
        foreach cycle [hold::cycles $cell $segments] {
            lappend records [hold::cycle_figures $cell $waves $order $cycle $vdd]
        }
    }
    return $records
}

# figures printed for the sign-off, in order
proc hold_bench::printed {cell mode figures} {
    set prefix [dict get $cell prefix]
    if {$mode eq "hold"} {
        set names [lmap name {recovery_over_stage output_glitch_v held_end_v lowest_held_v recovery_ps} {
            string cat ${prefix}_ $name
        }]
    } else {
        set names [list ${prefix}_delay_ns]
    }
    foreach {term rule} [dict get $cell stage] {
        lappend names ${prefix}_${term}_ps
    }
    set result {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "hold: no figure $name"
        }
        lappend result $name [dict get $figures $name]
    }
    return $result
}

proc hold_bench::run_cell {folder header netlist cell mode vdd corner} {
    set name [dict get $cell name]
    set segments [segments $cell $mode]
    set deck [deck_name $cell $mode]
    write_deck [file join $folder $deck] $header $netlist $cell $mode $segments $vdd
    set started [clock seconds]
    energy::run_ngspice $folder $deck
    puts stderr "$mode: ngspice took [expr {[clock seconds] - $started}] s for $name at $corner"

    set records [records $folder $cell $segments $vdd]
    set figures [hold::figures $cell $records]
    set lines [list "## $name" "" [hold::table [hold::worst_by_node $records]] ""]
    foreach figure [lsort [dict keys $figures]] {
        lappend lines "- $figure = [format %.4f [dict get $figures $figure]]"
    }
    lappend lines ""
    list [printed $cell $mode $figures] [join $lines \n]
}

proc hold_bench::main {mode} {
    variable cells
    variable modes
    global env
    if {![dict exists $modes $mode]} {
        error "hold: no bench '$mode', only [dict keys $modes]"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "hold: $name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : ""}]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "hold: SIGNOFF_VDD '$vdd' is not a supply voltage"
    }
    set corner $env(SIGNOFF_CORNER)
    if {[info exists env(SIGNOFF_TEMP)] && $env(SIGNOFF_TEMP) ne ""} {
        append corner " at $env(SIGNOFF_TEMP) C"
    }
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]

    # every cell of the table, all found in the netlist before any runs
    set served {}
    foreach name [dict keys $cells] {
        set cell [cell $name]
        hold::check_dynamic $cell $netlist
        lappend served $cell
    }

    # one ngspice session each
    set printed {}
    set sections [list "# $mode bench at $corner" ""]
    foreach cell $served {
        lassign [run_cell $folder $header $netlist $cell $mode $vdd $corner] figures section
        lappend printed {*}$figures
        lappend sections $section
    }
    set channel [open [file join $folder ${mode}_table.md] w]
    puts $channel [join $sections \n]
    close $channel
    puts [energy::format_figures $printed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {hold_bench::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
