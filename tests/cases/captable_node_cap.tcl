#!/usr/bin/env tclsh
# Net capacitance of an extracted netlist measured in ngspice, beside bench/captable.tcl

source [file join [file dirname [file normalize [info script]]] .. .. bench captable.tcl]

namespace eval node_cap {
    variable vdd 1.8
    variable window 2.5
}

proc node_cap::nets {netlist} {
    set result [dict get $netlist ports]
    foreach capacitor [dict get $netlist capacitors] {
        lappend result {*}[lrange $capacitor 0 1]
    }
    foreach device [dict get $netlist devices] {
        lappend result {*}[lrange $device 1 4]
    }
    lsort -unique $result
}

# Subcircuit body with its continuation lines, for the top level of the deck
proc node_cap::body {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    set inside 0
    foreach line $lines {
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$word eq ".subckt"} {
            set inside 1
        } elseif {$word eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lappend result $line
        }
    }
    return $result
}

proc node_cap::deck {path measured} {
    variable vdd
    variable window
    global env
    set netlist [captable::read_netlist $path]
    set all [nets $netlist]
    foreach net $measured {
        if {$net ni $all} {
            error "node_cap: net $net is not in $path"
        }
    }

    set lines {}
    lappend lines "* net capacitance of [file tail $path], every net held by a source"
    lappend lines ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt"
    lappend lines {*}[body $path]
    lappend lines ""

    # Every net is held by a source and all but VPWR and VPB sit at 0 V, so
    # every nfet is off and the junctions of a measured nfet net are at zero
    # bias for the AC run. Each measured net ramps to 1.8 V in its own window.
    set index 0
    set sources {}
    foreach net $all {
        set name v[incr index]
        dict set sources $net $name
        set bias [expr {$net in {VPWR VPB} ? $vdd : 0}]
        set position [lsearch -exact $measured $net]
        if {$position < 0} {
            lappend lines "$name $net 0 DC $bias"
            continue
        }
        set start [expr {$position * $window + 0.5}]
        lappend lines [format "%s %s 0 DC 0 AC 0 PWL(0 0 %.2fn 0 %.2fn %g %.2fn %g %.2fn 0)" $name $net \
            $start [expr {$start + 0.5}] $vdd [expr {$start + 1.5}] $vdd [expr {$start + 2.0}]]
    }
    lappend lines ""

    lappend lines ".control" "set num_threads=1"
    lappend lines [format "tran 5p %.2fn" [expr {[llength $measured] * $window + 0.5}]]
    foreach net $measured {
        set start [expr {[lsearch -exact $measured $net] * $window + 0.5}]
        lappend lines [format "meas tran q_%s integ i(%s) from=%.2fn to=%.2fn" \
            [dict get $sources $net] [dict get $sources $net] [expr {$start - 0.1}] [expr {$start + 1.2}]]
    }
    foreach net $measured {
        set name [dict get $sources $net]
        lappend lines "alter @$name\[acmag\] = 1" "ac lin 1 1meg 1meg" \
            "let c = imag(-i($name))/(2*pi*1meg)" "echo \"ac_$name = \$&c\"" "alter @$name\[acmag\] = 0"
    }
    lappend lines ".endc" ".end"
    dict create text "[join $lines \n]\n" sources $sources
}

# Per net, the AC capacitance at 0 V and the charge over the swing, both in fF
proc node_cap::measure {path folder measured} {
    variable vdd
    set deck [deck $path $measured]
    file mkdir $folder
    set channel [open [file join $folder node_cap.sp] w]
    puts -nonewline $channel [dict get $deck text]
    close $channel

    set ::env(OMP_NUM_THREADS) 1
    set log [file join $folder node_cap.log]
    exec ngspice -b [file join $folder node_cap.sp] >$log 2>@1
    set channel [open $log r]
    set text [read $channel]
    close $channel

    set result {}
    dict for {net name} [dict get $deck sources] {
        if {$net ni $measured} {
            continue
        }
        if {![regexp -nocase -line "^q_$name\\s*=\\s*(\\S+)" $text -> charge]
            || ![regexp -nocase -line "^ac_$name = (\\S+)" $text -> small]} {
            error "node_cap: no result for $net in $log"
        }
        dict set result $net [dict create ac [expr {$small * 1e15}] charge [expr {-$charge / $vdd * 1e15}]]
    }
    return $result
}

proc node_cap::main {arguments} {
    if {[llength $arguments] < 3} {
        puts stderr "usage: tclsh tests/cases/captable_node_cap.tcl NETLIST FOLDER NET ?NET...?"
        return 2
    }
    set measured [lassign $arguments path folder]
    set table [captable::net_table [captable::read_netlist $path]]
    set results [measure $path $folder $measured]

    puts "| net | table fF | ngspice AC at 0 V fF | ratio | ngspice charge 0 to 1.8 V fF | ratio |"
    puts "|---|---|---|---|---|---|"
    foreach net $measured {
        set total [dict get $table $net total]
        dict with results $net {}
        puts [format "| %s | %.3f | %.3f | %.3f | %.3f | %.3f |" $net $total $ac [expr {$ac / $total}] \
            $charge [expr {$charge / $total}]]
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [node_cap::main $argv]
}
