#!/usr/bin/env tclsh
# Evaluation delays of the bench's reader against ngspice's own measure
# statements on the same transient, schematic of sc16_dpfa_1 at tt, 25 C
# usage: tclsh tests/cases/hold_eval_meas.tcl FOLDER

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench hold.tcl]

set folder [lindex $argv 0]
if {$folder eq ""} {
    puts stderr "usage: tclsh tests/cases/hold_eval_meas.tcl FOLDER"
    exit 2
}
set folder [file normalize $folder]
file mkdir $folder
set vdd 1.8
set high [expr {0.9 * $vdd}]
set half [expr {$vdd / 2.0}]

set header [file join $folder header.spice]
energy::write_header $header tt 25

# three cycles that move every rail
set segments {short {0 7 3 4}}
set deck [file join $folder eval.sp]
hold_bench::write_deck $deck $header [file join $root cdl sc16_dpfa_1.cdl] eval $segments $vdd

# one measure per output, order and cycle: the cause edge at half the
# supply to the evaluating rail at 0.9 of it
set measures {}
foreach order $hold::orders {
    foreach cycle [hold::cycles $segments] {
        lassign $cycle segment number start previous symbol
        foreach output {co s} line {ec es} {
            set from [expr {$start + [hold::time_of $segment $line] - 0.1}]
            set trigger "v($line) val=$half td=${from}n rise=1"
            if {$output eq "co" && $order ne "early"} {
                set pair [string range $order 5 end]
                set late [expr {$start + [hold::time_of $segment late] - 0.1}]
                set trigger "v([energy::rising $symbol $pair]_$order) val=$half td=${late}n rise=1"
            }
            lappend measures "meas tran d_${order}_${number}_$output trig $trigger targ v([energy::rising $symbol $output]_$order) val=$high td=${from}n rise=1"
        }
    }
}
set channel [open $deck r]
set text [read $channel]
close $channel
set text [string map [list "\nrun\n" "\nrun\n[join $measures \n]\n"] $text]
set channel [open $deck w]
puts -nonewline $channel $text
close $channel

set channel [open [energy::run_ngspice $folder eval.sp] r]
set log [read $channel]
close $channel
set measured [dict create]
foreach line [split $log \n] {
    if {[regexp {^(d_\w+)\s*=\s*(\S+)} $line -> name value]} {
        dict set measured $name $value
    }
}

# largest difference over every cycle
set worst 0.0
set count 0
set records [hold_bench::records $folder $segments $vdd]
foreach record $records {
    foreach output {co s} {
        set name d_[dict get $record order]_[dict get $record cycle]_$output
        if {![dict exists $measured $name] || ![energy::number [dict get $measured $name]]} {
            error "eval case: ngspice gave no $name"
        }
        set difference [expr {abs([dict get $record $output high] - [dict get $measured $name])}]
        set worst [expr {max($worst, $difference)}]
        incr count
    }
}
puts [format "%d delays, largest difference %.3f ps, slowest %.1f ps" $count [expr {$worst * 1e12}] \
    [expr {[dict get [hold::figures $records] dpfa_delay_ns] * 1e3}]]
