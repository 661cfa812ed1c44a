#!/usr/bin/env tclsh
# Stage time of sc16_dpand2_1 (E to the rising rail at half the supply, the
# denominator of its recovery figure) from the bench's reader, and again
# from a plain deck of our own with ideal data levels, schematic at tt, 25 C
# usage: tclsh tests/cases/hold_dpand2_stage.tcl FOLDER

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench hold.tcl]

set folder [lindex $argv 0]
if {$folder eq ""} {
    puts stderr "usage: tclsh tests/cases/hold_dpand2_stage.tcl FOLDER"
    exit 2
}
set folder [file normalize $folder]
file mkdir $folder
set vdd 1.8
set half [expr {$vdd / 2.0}]
set netlist [file join $root cdl sc16_dpand2_1.cdl]
set header [file join $folder header.spice]
energy::write_header $header tt 25

# the bench's eval deck and reader
set cell [hold_bench::cell sc16_dpand2_1]
set segments [hold_bench::segments $cell eval]
hold_bench::write_deck [file join $folder eval_dpand2.sp] $header $netlist $cell eval $segments $vdd
energy::run_ngspice $folder eval_dpand2.sp
set bench [dict get [hold::figures $cell [hold_bench::records $folder $cell $segments $vdd]] dpand2_tx_ps]

# One instance per combination, data held from the start, E rising at
# 1 ns. The rising rail is written out by hand: X_T for A B = 1 1 only.
set combinations {00 {0 1 0 1 X_F} 01 {0 1 1 0 X_F} 10 {1 0 0 1 X_F} 11 {1 0 1 0 X_T}}
set deck {}
lappend deck "* sc16_dpand2_1 E to the rising rail, one instance per combination"
lappend deck ".include \"$header\"" ".include \"$netlist\""
lappend deck "VPWR vpwr 0 $vdd"
lappend deck "VE e 0 PWL(0 0 1n 0 1.1n $vdd 4n $vdd)"
foreach {inputs levels} $combinations {
    lassign $levels a_t a_f b_t b_f rising
    set nodes {}
    foreach pin {A_T A_F B_T B_F} level [list $a_t $a_f $b_t $b_f] {
        lappend deck "V${pin}_$inputs ${pin}_$inputs 0 [expr {$level * $vdd}]"
        lappend nodes ${pin}_$inputs
    }
    lappend deck "CT_$inputs X_T_$inputs 0 10f" "CF_$inputs X_F_$inputs 0 10f"
    lappend deck "X$inputs [join $nodes] e X_T_$inputs X_F_$inputs 0 0 vpwr vpwr sc16_dpand2_1"
}
lappend deck ".tran 1p 4n"
foreach {inputs levels} $combinations {
    set rising [lindex $levels end]
    lappend deck ".meas tran t_$inputs trig v(e) val=$half rise=1 targ v(${rising}_$inputs) val=$half rise=1"
}
lappend deck ".end"
set channel [open [file join $folder plain.sp] w]
puts $channel [join $deck \n]
close $channel

set channel [open [energy::run_ngspice $folder plain.sp] r]
set log [read $channel]
close $channel
set slowest ""
foreach inputs [dict keys $combinations] {
    if {![regexp -line "^t_$inputs\\s*=\\s*(\\S+)" $log -> value] || ![energy::number $value]} {
        error "stage case: ngspice gave no t_$inputs"
    }
    set value [expr {$value * 1e12}]
    set slowest [expr {$slowest eq "" ? $value : max($slowest, $value)}]
}
puts [format "tx %.1f ps by the bench, %.1f ps by the plain deck, ratio %.3f" $bench $slowest [expr {$bench / $slowest}]]
