# ngspice decks of the tests, apart from the characteriser's runs

# Deck of one extracted cell: every input a PWL source at 0 V, every output
# the given load. The lines run in its control block, and each
# "RESULT key value" they echo comes back in a dict.
proc cell_deck {name cell load lines {corner_name tt_025C_1v80}} {
    global root scratch
    set corner [cell::corner $corner_name]
    set vdd [dict get $corner vdd]
    set netlist [file join $root build extracted $cell.spice]
    set description [kit_report::description $root $cell]
    set text "* $name\n.lib \"[file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" [dict get $corner process]\n"
    append text ".temp [dict get $corner temp]\n"
    append text ".include \"$netlist\"\nxdut [join [spice::subckt_ports $netlist $cell]] $cell\n"
    append text "vVPWR VPWR 0 $vdd\nvVPB VPB 0 $vdd\nvVGND VGND 0 0\nvVNB VNB 0 0\n"
    foreach pin [cell::input_pins $description] {
        append text "v$pin $pin 0 pwl(0 0 1u 0)\n"
    }
    foreach pin [cell::output_pins $description] {
        append text "c$pin $pin 0 $load\n"
    }
    append text ".control\n[join $lines \n]\nquit\n.endc\n.end\n"
    set folder [file join $scratch $name]
    file mkdir $folder
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    # ngspice reads .spiceinit from the working folder and writes its model
    # warnings there
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path 2>@1} log options]
    cd $here
    if {$failed} {
        return -options $options $log
    }
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^RESULT (\S+) (\S+)$} [string trim $line] -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}
