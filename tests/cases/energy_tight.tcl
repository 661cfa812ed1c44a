#!/usr/bin/env tclsh
# The bench's deck of one cell at tight tolerances, against its own settings
# usage: tclsh tests/cases/energy_tight.tcl NETLIST FOLDER CELL ?CORNER? ?ORDER?

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench energy.tcl]

lassign $argv netlist folder cell corner order
if {$cell eq ""} {
    puts stderr "usage: tclsh tests/cases/energy_tight.tcl NETLIST FOLDER CELL ?CORNER? ?ORDER?"
    exit 2
}
if {$corner eq ""} {
    set corner tt
}
if {$order eq ""} {
    set order early
}
set netlist [file normalize $netlist]
set folder [file normalize $folder]
file mkdir $folder
set vdd 1.8
set header [file join $folder header.spice]
energy::write_header $header $corner 25

set design [energy_bench::design $cell]
set sequence [energy::sequence [llength [dict get $design pairs]]]
set name [dict get $design prefix]_$order
set instances [list [dict create name $name host $name cell $cell kind cell period short order $order]]
set designs [dict create $cell $design]
set sequences [dict create $cell $sequence]

# Same deck twice: as the bench writes it, and with reltol 1e-5 and steps of
# at most 5 ps
foreach variant {bench tight} {
    set deck [file join $folder $variant.sp]
    energy_bench::write_deck $deck $header $netlist [dict create] $designs $instances $sequences $vdd
    if {$variant eq "tight"} {
        set channel [open $deck r]
        set text [read $channel]
        close $channel
        regsub -line {^\.option .*$} $text {.option reltol=1e-5 chgtol=1e-17} text
        regsub -line {^\.tran (\S+) (\S+) 0 \S+$} $text {.tran \1 \2 0 0.005n} text
        set channel [open $deck w]
        puts -nonewline $channel $text
        close $channel
    }
    set values [stats::read_measures [energy::run_ngspice $folder $variant.sp]]
    set energies [energy::cell_energies $design $values $name $vdd]
    set inputs [energy::input_energies $design $values $name $vdd]
    puts [format "%s_mean_fj = %.4f" $variant [stats::mean $energies]]
    puts [format "%s_ned_pct = %.4f" $variant [stats::ned $energies]]
    puts [format "%s_nsd_pct = %.4f" $variant [stats::nsd $energies]]
    puts [format "%s_input_spread_fj = %.4f" $variant [energy::spread $inputs]]
    foreach output [dict get $design outputs] {
        set delays [energy::delays $design $values $name $output]
        set clock [dict get $design clock_of $output]
        puts [format "%s_%s_to_%s_ps = %.2f to %.2f" $variant $clock $output \
            [tcl::mathfunc::min {*}$delays] [tcl::mathfunc::max {*}$delays]]
    }
    set $variant $energies
}
puts [format "largest_cycle_difference_fj = %.4f" [tcl::mathfunc::max {*}[lmap a $bench b $tight {expr {abs($a - $b)}}]]]
