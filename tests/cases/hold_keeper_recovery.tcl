#!/usr/bin/env tclsh
# Keeper recovery of a held node after a known charge, measured by the hold
# bench's reader and estimated from the keeper's own current
# usage: tclsh tests/cases/hold_keeper_recovery.tcl FOLDER

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench hold_post.tcl]

set folder [lindex $argv 0]
if {$folder eq ""} {
    puts stderr "usage: tclsh tests/cases/hold_keeper_recovery.tcl FOLDER"
    exit 2
}
set folder [file normalize $folder]
file mkdir $folder
set vdd 1.8
set level [expr {0.9 * $vdd}]
set charge 4e-15
set start 1e-9
set pulse 20e-12

# device of the schematic by name
proc device {name} {
    global root
    set channel [open [file join $root cdl sc16_dpfa_1.cdl] r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    error "keeper case: no $name in cdl/sc16_dpfa_1.cdl"
}

proc size {line key} {
    if {![regexp "\\m$key=(\\S+)" $line -> value]} {
        error "keeper case: no $key in '$line'"
    }
    return $value
}

# dco_f from the committed capacitance table, with and without the gates
proc node_capacitance {net} {
    global root
    set channel [open [file join $root doc sc16_dpfa_1_captable.md] r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq $net} {
            return [list [expr {[lindex $cells 7] * 1e-15}] [expr {[lindex $cells 6] * 1e-15}]]
        }
    }
    error "keeper case: no $net in the capacitance table"
}

set keeper [device XMCKF]
set inverter_p [device XMCOFP]
set inverter_n [device XMCOFN]
lassign [node_capacitance dco_f] total gates

energy::write_header [file join $folder header.spice] ff 125

# held node, its inverter and keeper, and a charge drawn off in 20 ps
set channel [open [file join $folder keeper.sp] w]
puts $channel "* held node recovery through its keeper, ff 125 C"
puts $channel ".include \"[file join $folder header.spice]\""
puts $channel "VPWR vpwr 0 $vdd"
puts $channel "XK node rail vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=[size $keeper w] l=[size $keeper l]"
puts $channel "XP rail node vpwr vpwr sky130_fd_pr__pfet_01v8 w=[size $inverter_p w] l=[size $inverter_p l]"
puts $channel "XN rail node 0 0 sky130_fd_pr__nfet_01v8 w=[size $inverter_n w] l=[size $inverter_n l]"
puts $channel "CNODE node 0 [expr {$total - $gates}]"
puts $channel "CRAIL rail 0 10f"
puts $channel "ISHARE node 0 PULSE(0 [expr {$charge / $pulse}] $start 0.1p 0.1p [expr {$pulse - 0.1e-12}] 1)"
puts $channel ".tran 1p 3n"
puts $channel ".control"
puts $channel "set wr_singlescale"
puts $channel "set wr_vecnames"
puts $channel "run"
puts $channel "wrdata node.txt v(node)"
puts $channel "dc VD 0 $vdd 0.01"
puts $channel "wrdata keeper.txt i(VD)"
puts $channel ".endc"
puts $channel ""
puts $channel "* the keeper alone, gate low, for its current against the node level"
puts $channel "XKD kd 0 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=[size $keeper w] l=[size $keeper l]"
puts $channel "VD kd 0 0"
puts $channel ".end"
close $channel
energy::run_ngspice $folder keeper.sp

# recovery as the bench measures it
set waves [hold::read_waves [file join $folder node.txt] {v(node)}]
set times [dict get $waves time]
set node [dict get $waves v(node)]
set simulated [hold::recovery $times $node $start [lindex $times end] [list $start] $level "node"]

# Hand estimate: the charge takes the whole node capacitance (wiring and
# gates) down at once, and the keeper refills it with its DC current at
# each level.
set sweep [hold::read_waves [file join $folder keeper.txt] {i(vd)} v-sweep]
set levels [dict get $sweep v-sweep]
set currents [dict get $sweep i(vd)]
set lowest [expr {$vdd - $charge / $total}]
set estimate 0.0
set step 0.001
for {set v [expr {$lowest + $step / 2}]} {$v < $level} {set v [expr {$v + $step}]} {
    set current [hold::value_at $levels $currents $v]
    if {$current <= 0} {
        error "keeper case: keeper current $current A at $v V"
    }
    set estimate [expr {$estimate + $total * $step / $current}]
}

puts [format "lowest level %.3f V by hand, %.3f V simulated" $lowest [hold::extreme $times $node $start [lindex $times end] min]]
puts [format "keeper current %.2f uA at %.2f V" [expr {[hold::value_at $levels $currents $lowest] * 1e6}] $lowest]
puts [format "recovery %.1f ps simulated, %.1f ps by hand, ratio %.3f" \
    [expr {$simulated * 1e12}] [expr {$estimate * 1e12}] [expr {$simulated / $estimate}]]
