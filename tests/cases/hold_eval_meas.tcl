#!/usr/bin/env tclsh
# Evaluation delays of the bench's reader against ngspice's own measure
# statements on the same transient, schematics at tt, 25 C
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

# a few cycles that move every rail
set runs {
    sc16_dpfa_1 {short {0 7 3 4}}
    sc16_dpand2_1 {short {0 3 1 2 3}}
}

foreach {name segments} $runs {
    set cell [hold_bench::cell $name]
    set prefix [dict get $cell prefix]
    set deck [file join $folder [hold_bench::deck_name $cell eval]]
    hold_bench::write_deck $deck $header [file join $root cdl $name.cdl] $cell eval $segments $vdd

    # Two measures per output, order and cycle: the cause edge at half the
    # supply to the evaluating rail at half and at 0.9 of it. The cause is
    # the evaluate pin, or the late pair where that pin rises first.
    set measures {}
    foreach order [dict get $cell orders] {
        foreach cycle [hold::cycles $cell $segments] {
            lassign $cycle segment number start previous symbol
            dict for {output item} [dict get $cell outputs] {
                set line [dict get $item clock]
                set from [expr {$start + [hold::time_of $cell $segment $line] - 0.1}]
                set trigger "v($line) val=$half td=${from}n rise=1"
                if {$order ne "early" && [hold::time_of $cell $segment late] > [hold::time_of $cell $segment $line]} {
                    set pair [string range $order 5 end]
                    set late [expr {$start + [hold::time_of $cell $segment late] - 0.1}]
                    set trigger "v([hold::rising $cell $symbol $pair]_$order) val=$half td=${late}n rise=1"
                }
                set target "v([hold::rising $cell $symbol $output]_$order)"
                foreach level {half high} value [list $half $high] {
                    lappend measures "meas tran ${level}_${order}_${number}_$output trig $trigger targ $target val=$value td=${from}n rise=1"
                }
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

    set channel [open [energy::run_ngspice $folder [file tail $deck]] r]
    set log [read $channel]
    close $channel
    set measured [dict create]
    foreach line [split $log \n] {
        if {[regexp {^((half|high)_\w+)\s*=\s*(\S+)} $line -> measure level value]} {
            dict set measured $measure $value
        }
    }

    # largest difference over every cycle and level
    set worst 0.0
    set count 0
    set records [hold_bench::records $folder $cell $segments $vdd]
    foreach record $records {
        dict for {output item} [dict get $record outputs] {
            foreach level {half high} {
                set measure ${level}_[dict get $record order]_[dict get $record cycle]_$output
                if {![dict exists $measured $measure] || ![energy::number [dict get $measured $measure]]} {
                    error "eval case: ngspice gave no $measure for $name"
                }
                set difference [expr {abs([dict get $item $level] - [dict get $measured $measure])}]
                set worst [expr {max($worst, $difference)}]
                incr count
            }
        }
    }
    set figures [hold::figures $cell $records]
    puts [format "%s: %d delays, largest difference %.3f ps, slowest %.1f ps" $prefix $count \
        [expr {$worst * 1e12}] [expr {[dict get $figures ${prefix}_delay_ns] * 1e3}]]
}
