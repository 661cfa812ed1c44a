#!/usr/bin/env tclsh
# Keeper hold (ff) and evaluation (ss) benches of sc16_dpfa_1

source [file join [file dirname [file normalize [info script]]] hold_post.tcl]
source [file join [file dirname [file normalize [info script]]] energy.tcl]

namespace eval hold_bench {
    variable cell sc16_dpfa_1
    variable load 10f
    variable edge 0.1
    variable largest_step 10.0

    # low level of every data rail: the off network's inputs sit at 0.36 V
    # in the hold bench
    variable modes [dict create \
        hold {low 0.36 segments {short long}} \
        eval {low 0.0 segments {short}}]
}

# every ordered pair of combinations, then each combination held for the
# long phase after a warm-up
proc hold_bench::segments {mode} {
    variable modes
    set result {}
    foreach segment [dict get $modes $mode segments] {
        if {$segment eq "short"} {
            set sequence [energy::sequence]
            energy::check_sequence $sequence
        } else {
            set sequence {7 0 1 2 3 4 5 6 7}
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
proc hold_bench::pulse_points {segments rise fall selected low high} {
    variable edge
    set points {}
    foreach cycle [hold::cycles $segments] {
        lassign $cycle segment number start previous symbol
        if {![{*}$selected $symbol]} {
            continue
        }
        set length [hold::time_of $segment period]
        set up [expr {$start + [hold::time_of $segment $rise]}]
        set down [expr {$start + $length + [hold::time_of $segment $fall]}]
        lappend points [ns $up] $low [ns [expr {$up + $edge}]] $high \
            [ns $down] $high [ns [expr {$down + $edge}]] $low
    }
    return $points
}

proc hold_bench::always {symbol} {
    return 1
}

proc hold_bench::rail_high {pair value symbol} {
    expr {[energy::bit $symbol $pair] == $value}
}

proc hold_bench::vectors {instance} {
    set result {v(ec) v(es)}
    foreach rail $energy::rails {
        lappend result v(${rail}_$instance)
    }
    foreach output $energy::outputs {
        lappend result v(${output}_$instance)
    }
    foreach node {dco_t dco_f ds_t ds_f} {
        lappend result v(x$instance.$node)
    }
    return $result
}

proc hold_bench::write_deck {path header netlist mode segments vdd} {
    variable cell
    variable load
    variable largest_step
    variable modes
    set low [dict get $modes $mode low]

    set deck {}
    lappend deck "* $cell $mode bench, four data orders, data rails low at $low V"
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
    foreach line {ec es} {
        lappend deck "V[string toupper $line] $line 0 PWL(0 0 [join [pulse_points $segments $line spacer hold_bench::always 0 $vdd] " "])"
    }
    lappend deck ""

    set ports [energy_bench::ports $netlist $cell]
    foreach order $hold::orders {
        set nodes [dict create vgnd 0 vnb 0 vpb vpwr vpwr vpwr ec ec es es]
        lappend deck "* $order"
        foreach pair $energy::pairs {
            set rise [expr {$order eq "late_$pair" ? "late" : "valid"}]
            foreach rail [list ${pair}_t ${pair}_f] value {1 0} {
                set node ${rail}_$order
                set points [pulse_points $segments $rise spacer [list hold_bench::rail_high $pair $value] $vdd 0]
                lappend deck "VIN_$node in_$node 0 PWL(0 $vdd [join $points " "])"
                lappend deck "XDRV_$node in_$node $node vpwr vlow sc16_hold_driver"
                dict set nodes $rail $node
            }
        }
        foreach output $energy::outputs {
            dict set nodes $output ${output}_$order
            lappend deck "CLOAD_${output}_$order ${output}_$order 0 $load"
        }
        lappend deck [energy_bench::instance_line $order $cell $ports $nodes]
        lappend deck ""
    }

    set stop [hold::stop_time $segments]
    lappend deck ".tran [ns $largest_step] [ns [expr {$stop + 1.0}]] 0 [ns $largest_step]"
    lappend deck ".control"
    lappend deck "set wr_singlescale"
    lappend deck "set wr_vecnames"
    lappend deck "run"
    foreach order $hold::orders {
        lappend deck "wrdata $order.txt [join [vectors $order] " "]"
    }
    lappend deck ".endc"
    lappend deck ".end"

    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

proc hold_bench::records {folder segments vdd} {
    set records {}
    foreach order $hold::orders {
        set waves [hold::read_waves [file join $folder $order.txt] [vectors $order]]
        foreach cycle [hold::cycles $segments] {
            lappend records [hold::cycle_figures $waves $order $cycle $vdd]
        }
    }
    return $records
}

proc hold_bench::main {mode} {
    variable cell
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

    set segments [segments $mode]
    write_deck [file join $folder $mode.sp] [file normalize $env(SIGNOFF_HEADER)] \
        [file normalize $env(SIGNOFF_NETLIST)] $mode $segments $vdd
    set started [clock seconds]
    energy::run_ngspice $folder $mode.sp
    puts stderr "$mode: ngspice took [expr {[clock seconds] - $started}] s at $corner"

    set records [records $folder $segments $vdd]
    set figures [hold::figures $records]
    set channel [open [file join $folder ${mode}_table.md] w]
    puts $channel "# $cell $mode bench at $corner\n"
    puts $channel [hold::table [hold::worst_by_node $records]]
    puts $channel ""
    foreach name [lsort [dict keys $figures]] {
        puts $channel "- $name = [format %.4f [dict get $figures $name]]"
    }
    close $channel

    if {$mode eq "hold"} {
        set names {dpfa_recovery_over_stage dpfa_output_glitch_v dpfa_held_end_v dpfa_lowest_held_v dpfa_recovery_ps dpfa_tc_ps dpfa_ts_ps}
    } else {
        set names {dpfa_delay_ns dpfa_tc_ps dpfa_ts_ps}
    }
    set printed {}
    foreach name $names {
        lappend printed $name [dict get $figures $name]
    }
    puts [energy::format_figures $printed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {hold_bench::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
