#!/usr/bin/env tclsh
# Run time of the energy bench deck under other solvers and step control

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench energy.tcl]

namespace eval profile {
    variable counters {
        accepted {Accepted timepoints}
        rejected {Rejected timepoints}
        iterations {Transient iterations}
        analysis {Total analysis time (seconds)}
        elapsed {Total elapsed time (seconds)}
        load {Transient load time}
        factor {Transient factor time}
        solve {Transient solve time}
        trunc {Transient trunc time}
        equations {Circuit Equations}
    }
}

# the adder alone, as the bench describes it
proc profile::adder {} {
    set design [energy_bench::design sc16_dpfa_1]
    set count [llength [dict get $design pairs]]
    list [dict create sc16_dpfa_1 $design] [dict create sc16_dpfa_1 [energy::sequence $count]]
}

# The bench's own deck for a process. The models come in by .lib, where the
# sign-off writes its own header.
proc profile::base_deck {folder process temperature} {
    global root
    file mkdir $folder
    set header [file join $folder header.spice]
    energy::write_header $header $process $temperature
    set path [file join $folder energy.sp]
    lassign [adder] designs sequences
    energy_bench::write_deck $path $header [file join $root build extracted sc16_dpfa_1.spice] \
        [energy_bench::references $folder $designs] $designs [energy_bench::instances $designs $process] \
        $sequences 1.8
    set channel [open $path r]
    set text [read $channel]
    close $channel
    split $text \n
}

# Deck lines of a variant. Every variant prints ngspice's counters (acct).
proc profile::variant {lines name} {
    set result {}
    set blocks {}
    set block {}
    set inside 0
    foreach line $lines {
        if {[regexp {^\.option (.*)$} $line -> options]} {
            set options [lsearch -all -inline -not -exact $options klu]
            switch -- $name {
                klu - reversed_klu { lappend options klu }
                sparse - reversed { }
                chgtol16 { set options [string map {chgtol=1e-17 chgtol=1e-16} $options] }
                step50 - nomeas { if {[string first klu $line] >= 0} { lappend options klu } }
                default { error "profile: no variant $name" }
            }
            lappend result ".option acct $options"
            continue
        }
        if {$name eq "step50" && [regexp {^\.tran (\S+) (\S+) 0 \S+$} $line -> step stop]} {
            lappend result ".tran $step $stop 0 50.0000n"
            continue
        }
        if {$name eq "nomeas" && [string match ".meas *" $line]} {
            continue
        }
        if {$name eq "nomeas" && $line eq ".end"} {
            lappend result ".meas tran kept find v(ec) at=100n"
        }

        # cell blocks between the evaluate sources and .save, reversed
        if {[string match "reversed*" $name]} {
            if {[string match "VES *" $line]} {
                set inside 1
                lappend result $line
                continue
            }
            if {$inside && [string match ".save *" $line]} {
                set inside 0
                lappend blocks $block
                foreach kept [lreverse $blocks] {
                    lappend result {*}$kept
                }
            } elseif {$inside} {
                if {[string match "\\* *" $line] && [llength $block] > 0} {
                    lappend blocks $block
                    set block {}
                }
                lappend block $line
                continue
            }
        }
        lappend result $line
    }
    return $result
}

# ngspice counters of a log with acct
proc profile::counters {log} {
    variable counters
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set result [dict create]
    dict for {key label} $counters {
        if {![regexp -line "^[string map {( \\( ) \\)} $label] = (\\S+)" $text -> value]} {
            error "profile: no '$label' in $log"
        }
        dict set result $key $value
    }
    return $result
}

# Printed figures of a log. The acct counters follow the measurements and
# are cut off, because the bench's reader takes no other lines.
proc profile::figures {log process} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set cut [string first "\nTotal elapsed time" $text]
    if {$cut < 0} {
        error "profile: $log has no closing lines"
    }
    set path $log.measures
    set channel [open $path w]
    puts $channel [string range $text 0 $cut]
    close $channel
    lassign [adder] designs sequences
    set instances [energy_bench::instances $designs $process]
    set evaluated [energy::evaluate $path $designs $instances $sequences 1.8]
    energy_bench::printed $designs $instances $evaluated
}

# All variants at once, one ngspice thread each. Figures are compared with
# the sparse variant, which is the deck as it was before the long cycle moved
# to KLU.
proc profile::main {folder process temperature variants} {
    set lines [base_deck [file join $folder base] $process $temperature]
    set pipes {}
    foreach name $variants {
        set run [file join $folder $name]
        file mkdir $run
        foreach file [glob -directory [file join $folder base] *.spice] {
            file copy -force $file $run
        }
        set channel [open [file join $run energy.sp] w]
        puts $channel [join [string map [list [file join $folder base] $run] [variant $lines $name]] \n]
        close $channel
        energy::spice_settings $run
        lappend pipes $name [open "|sh -c {cd $run && exec ngspice -b energy.sp -o energy.log > ngspice.out 2>&1}" r]
    }
    foreach {name pipe} $pipes {
        read $pipe
        if {[catch {close $pipe} message]} {
            error "profile: ngspice failed on $name: $message"
        }
    }

    set base {}
    if {"sparse" in $variants} {
        set base [figures [file join $folder sparse energy.log] $process]
    }
    puts "| variant | elapsed s | analysis s | accepted | rejected | iterations | load s | factor s | solve s | trunc s | largest change from sparse |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach name $variants {
        set log [file join $folder $name energy.log]
        set counts [counters $log]
        set change "n/a"
        if {$name ne "nomeas" && $base ne ""} {
            set worst 0.0
            set change "0"
            dict for {figure value} [figures $log $process] {
                set old [dict get $base $figure]
                set moved [expr {$old == 0 ? 0.0 : 100.0 * ($value - $old) / abs($old)}]
                if {abs($moved) > abs($worst)} {
                    set worst $moved
                    set change [format "%s %+.3f %%" $figure $moved]
                }
            }
        }
        puts [format "| %s | %.1f | %.1f | %d | %d | %d | %.1f | %.1f | %.1f | %.1f | %s |" $name \
            [dict get $counts elapsed] [dict get $counts analysis] [dict get $counts accepted] [dict get $counts rejected] \
            [dict get $counts iterations] [dict get $counts load] [dict get $counts factor] \
            [dict get $counts solve] [dict get $counts trunc] $change]
    }
    puts "circuit equations: [dict get [counters [file join $folder [lindex $variants 0] energy.log]] equations]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: energy_profile.tcl FOLDER PROCESS TEMPERATURE VARIANT..."
        puts stderr "variants: sparse klu chgtol16 step50 reversed reversed_klu nomeas"
        exit 2
    }
    profile::main [file normalize [lindex $argv 0]] [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]
}
