#!/usr/bin/env tclsh
# E-to-Z delay of the delay stage for each of the eight tied combinations
#
# usage: tclsh doc/study/stage_ties.tcl NETLIST FOLDER ?STAGE?
# NETLIST is the extracted adder (build/extracted/sc16_dpfa_1.spice). Each
# combination is the adder wired as the stage: data rails on the supplies,
# EC driven by E, ES by the carry rail that rises, Z the sum rail that rises.
# STAGE, the extracted sc16_dpdly_1, is timed beside them on the same load.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench energy_post.tcl]

lassign $argv netlist folder stage
if {$folder eq "" || ![file readable $netlist] || ($stage ne "" && ![file readable $stage])} {
    puts stderr "usage: tclsh doc/study/stage_ties.tcl NETLIST FOLDER ?STAGE? (a netlist is not readable)"
    exit 2
}
set netlist [file normalize $netlist]
if {$stage ne ""} {
    set stage [file normalize $stage]
}
set folder [file normalize $folder]
file mkdir $folder

set corners {tt 25 ss 125 ff 125 ss -40}
set vdd 1.8
set load 10f
set rise 1.0
set fall 6.0
set edge 0.1

proc bits_of {code} {
    list [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]
}

proc deck {path process temp} {
    global env netlist stage vdd load rise fall edge
    set lines {}
    lappend lines "* delay stage ties at $process $temp C"
    lappend lines ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" $process"
    lappend lines ".temp $temp"
    lappend lines ".include \"$netlist\""
    if {$stage ne ""} {
        lappend lines ".include \"$stage\""
    }
    lappend lines ".option method=gear reltol=1e-4"
    lappend lines "VDD vdd 0 $vdd"
    lappend lines "VE e 0 PWL(0 0 ${rise}n 0 [expr {$rise + $edge}]n $vdd ${fall}n $vdd [expr {$fall + $edge}]n 0)"
    set half [expr {$vdd / 2.0}]
    set measures {}
    for {set code 0} {$code < 8} {incr code} {
        lassign [bits_of $code] a b ci
        set carry [expr {$a + $b + $ci >= 2}]
        set sum [expr {($a + $b + $ci) % 2}]
        set rails {}
        foreach bit [list $a $b $ci] {
            lappend rails [expr {$bit ? "vdd" : "0"}] [expr {$bit ? "0" : "vdd"}]
        }
        set co_t [expr {$carry ? "es$code" : "co_t$code"}]
        set co_f [expr {$carry ? "co_f$code" : "es$code"}]
        set s_t [expr {$sum ? "z$code" : "s_t$code"}]
        set s_f [expr {$sum ? "s_f$code" : "z$code"}]
        lappend lines "X$code $rails e es$code $co_t $co_f $s_t $s_f 0 0 vdd vdd sc16_dpfa_1"
        foreach node [list $co_t $co_f $s_t $s_f] {
            if {![string match es* $node]} {
                lappend lines "C$node $node 0 $load"
            }
        }
        lappend measures ".meas tran rise$code trig v(e) val=$half rise=1 targ v(z$code) val=$half rise=1"
        lappend measures ".meas tran fall$code trig v(e) val=$half fall=1 targ v(z$code) val=$half fall=1"
    }
    if {$stage ne ""} {
        lappend lines "XSTAGE e zstage 0 0 vdd vdd sc16_dpdly_1" "Czstage zstage 0 $load"
        lappend measures ".meas tran risestage trig v(e) val=$half rise=1 targ v(zstage) val=$half rise=1"
        lappend measures ".meas tran fallstage trig v(e) val=$half fall=1 targ v(zstage) val=$half fall=1"
    }
    lappend lines ".tran 1p 10n" {*}$measures ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

set results {}
foreach {process temp} $corners {
    set name ${process}_[string map {- m} $temp]C
    set sub [file join $folder $name]
    file mkdir $sub
    deck [file join $sub ties.sp] $process $temp
    set log [energy::run_ngspice $sub ties.sp]
    set text [read [set channel [open $log r]]][close $channel]
    set codes {0 1 2 3 4 5 6 7}
    if {$stage ne ""} {
        lappend codes stage
    }
    foreach code $codes {
        foreach kind {rise fall} {
            if {![regexp -line "^${kind}$code\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
                error "no $kind$code measurement at $name in $log"
            }
            dict set results $name $code $kind [expr {$value * 1e12}]
        }
    }
}

puts "| A B CI | [join [dict keys $results] { | }] |"
puts "|---|[string repeat ---| [dict size $results]]"
for {set code 0} {$code < 8} {incr code} {
    set row "| [join [bits_of $code] { }] |"
    dict for {name values} $results {
        append row [format " %.1f / %.1f |" [dict get $values $code rise] [dict get $values $code fall]]
    }
    puts $row
}
if {$stage ne ""} {
    set row "| sc16_dpdly_1 |"
    dict for {name values} $results {
        append row [format " %.1f / %.1f |" [dict get $values stage rise] [dict get $values stage fall]]
    }
    puts $row
}
