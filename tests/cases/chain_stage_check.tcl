#!/usr/bin/env tclsh
# Stage delay of the chain bench against a second simulation at tt, 25 C.
# The bench times the first stage of its one-stage chain on the extracted
# sc16_dpdly_1. The second deck wires the extracted adder as the stage,
# drives it from an ideal 100 ps edge, loads the second inverter with one
# capacitor for the whole line and times it with ngspice's own measure.
# usage: tclsh tests/cases/chain_stage_check.tcl FOLDER

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench chain.tcl]

set folder [lindex $argv 0]
if {$folder eq ""} {
    puts stderr "usage: tclsh tests/cases/chain_stage_check.tcl FOLDER"
    exit 2
}
set folder [file normalize $folder]
file mkdir $folder
set netlists [chain_bench::netlists]

# bench
set run [chain_bench::prepare [file join $folder bench] tt 25 1 $netlists]
chain_bench::execute [list $run] 1
set bench [lindex [dict get [chain_bench::evaluate $run] rise 1] 0]

# Line as one capacitor, 82 fF: 31 fF of wire, three EC pins of 13.2 fF
# and one ES pin of 11.9 fF from doc/sc16_dpfa_1_captable.md
set second [file join $folder second]
file mkdir $second
energy::write_header [file join $second header.spice] tt 25
set deck [list \
    "* extracted adder wired as the delay stage, lumped line" \
    ".include \"[file join $second header.spice]\"" \
    ".include \"[dict get $netlists adder]\"" \
    ".include \"[dict get $netlists inverter]\"" \
    ".subckt stage_from_adder E Z VGND VNB VPB VPWR" \
    "X1 VPWR VGND VPWR VGND VGND VPWR E es es co_f s_t Z VGND VNB VPB VPWR sc16_dpfa_1" \
    ".ends" \
    ".option reltol=1e-4" \
    "VPWR vpwr 0 1.8" \
    "VE e 0 PWL(0 0 1n 0 1.1n 1.8 6n 1.8 6.1n 0)" \
    "XS e z 0 0 vpwr vpwr stage_from_adder" \
    "XIA z y 0 0 vpwr vpwr sc16_chain_inv" \
    "XIB y line 0 0 vpwr vpwr sc16_chain_inv" \
    "CLINE line 0 82f" \
    ".tran 1p 10n 0 0.1n" \
    ".meas tran d trig v(e) val=0.9 rise=1 targ v(line) val=0.9 rise=1" \
    ".end"]
set channel [open [file join $second stage.sp] w]
puts $channel [join $deck \n]
close $channel
set values [stats::read_measures [energy::run_ngspice $second stage.sp]]
set other [expr {[lindex [stats::require $values d] 0] * 1e12}]

puts [format "bench D %.1f ps, second deck %.1f ps, ratio %.3f" $bench $other [expr {$bench / $other}]]
