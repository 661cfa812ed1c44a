#!/usr/bin/env tclsh
# Driver-supply charge of the energy bench against the charge through each input pin
# usage: tclsh tests/cases/energy_pin_charge.tcl NETLIST FOLDER ?CORNER? ?CELL?

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench energy.tcl]

lassign $argv netlist folder corner cell
if {$folder eq ""} {
    puts stderr "usage: tclsh tests/cases/energy_pin_charge.tcl NETLIST FOLDER ?CORNER? ?CELL?"
    exit 2
}
if {$corner eq ""} {
    set corner tt
}
if {$cell eq ""} {
    set cell sc16_dpfa_1
}
set netlist [file normalize $netlist]
set folder [file normalize $folder]
file mkdir $folder
set vdd 1.8

set header [file join $folder header.spice]
energy::write_header $header $corner 25

# early order only, with an ammeter in front of every input pin
set design [energy_bench::design $cell]
set pairs [dict get $design pairs]
set sequence [energy::sequence [llength $pairs]]
set instances [list [dict create name early host early cell $cell kind cell period short order early]]
energy_bench::write_deck [file join $folder pins.sp] $header $netlist \
    [dict create] [dict create $cell $design] $instances [dict create $cell $sequence] $vdd 1
set values [stats::read_measures [energy::run_ngspice $folder pins.sp]]

# The driver supply gives the pin current only while its rail is high, which
# is the tail of a cycle after a high rail and the head of a cycle with one.
# What remains is the driver's own charge, which must depend only on the
# edges of its own rail.
set own [dict create]
set driver_sums {}
set pin_sums {}
for {set cycle 1} {$cycle <= [dict get $design transitions]} {incr cycle} {
    set before [lindex $sequence [expr {$cycle - 1}]]
    set now [lindex $sequence $cycle]
    set driver_sum 0.0
    set pin_sum 0.0
    foreach pair $pairs {
        foreach rail [dict get $design pair_rails $pair] value {1 0} {
            set fell [expr {[energy::bit $before $pair $pairs] == $value}]
            set rose [expr {[energy::bit $now $pair $pairs] == $value}]
            set driver [expr {-1e15 * [dict get $values [energy::driver_charge early $rail $cycle]]}]
            set pin 0.0
            if {$fell} {
                set pin [expr {$pin + 1e15 * [dict get $values [energy::pin_charge early $rail tail $cycle]]}]
            }
            if {$rose} {
                set pin [expr {$pin + 1e15 * [dict get $values [energy::pin_charge early $rail head $cycle]]}]
            }
            dict lappend own "$fell$rose" [expr {$driver - $pin}]
            set driver_sum [expr {$driver_sum + $driver}]
            set pin_sum [expr {$pin_sum + $pin}]
        }
    }
    lappend driver_sums [expr {$driver_sum * $vdd}]
    lappend pin_sums [expr {$pin_sum * $vdd}]
}

# figures, charges in fC and energies in fJ
set own_spread 0.0
foreach edges {00 01 10 11} {
    set list [dict get $own $edges]
    puts [format "own_mean_%s_fc = %.4f" $edges [expr {[tcl::mathop::+ {*}$list] / [llength $list]}]]
    set own_spread [expr {max($own_spread, [energy::spread $list])}]
}
puts [format "own_spread_fc = %.4f" $own_spread]
puts [format "driver_spread_fj = %.4f" [energy::spread $driver_sums]]
puts [format "pin_spread_fj = %.4f" [energy::spread $pin_sums]]
set differences [lmap driver $driver_sums pin $pin_sums {expr {$driver - $pin}}]
puts [format "difference_spread_fj = %.4f" [energy::spread $differences]]
puts [format "bench_spread_fj = %.4f" [energy::spread [energy::input_energies $design $values early $vdd]]]
