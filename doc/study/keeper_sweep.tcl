#!/usr/bin/env tclsh
# Hold and evaluation figures of sc16_dpfa_1 with its keepers resized
#
# usage: tclsh doc/study/keeper_sweep.tcl NETLIST FOLDER ?WORKERS? ?W/L ...?
# NETLIST is the cell's extracted netlist (build/extracted/sc16_dpfa_1.spice).

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench hold.tcl]

lassign $argv netlist folder workers
set sizes [lrange $argv 3 end]
if {$folder eq ""} {
    puts stderr "usage: tclsh doc/study/keeper_sweep.tcl NETLIST FOLDER ?WORKERS? ?W/L ...?"
    exit 2
}
if {$workers eq ""} {
    set workers 2
}
if {[llength $sizes] == 0} {
    set sizes {0.84/1 0.42/1 0.21/1 0.84/2 0.84/4}
}
set netlist [file normalize $netlist]
set folder [file normalize $folder]
file mkdir $folder

# bench, process and temperature of each run
set corners {
    hold ff 125
    eval ss -40
    eval ss 125
}

# every hvt pfet of the netlist takes the new size
proc resized {source target width length} {
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {[string match -nocase *pfet_01v8_hvt* $line]} {
            regsub {\mw=\S+} $line "w=$width" line
            regsub {\ml=\S+} $line "l=$length" line
            incr count
        }
        lappend lines $line
    }
    if {$count != 4} {
        error "keeper sweep: $count hvt pfets in $source, not 4"
    }
    set channel [open $target w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# jobs
set jobs {}
foreach size $sizes {
    lassign [split $size /] width length
    set name w${width}_l$length
    resized $netlist [file join $folder $name.spice] $width $length
    foreach {mode process temperature} $corners {
        set run [file join $folder $name ${mode}_${process}_$temperature]
        file mkdir $run
        energy::write_header [file join $run header.spice] $process $temperature
        lappend jobs [list $size $mode $process $temperature $run [file join $folder $name.spice]]
    }
}

# at most WORKERS benches at once, one ngspice thread each
set running {}
set results [dict create]
proc start {job} {
    global root env
    lassign $job size mode process temperature run netlist
    set env(SIGNOFF_DIR) $run
    set env(SIGNOFF_HEADER) [file join $run header.spice]
    set env(SIGNOFF_NETLIST) $netlist
    set env(SIGNOFF_CORNER) ${process}_$temperature
    set env(SIGNOFF_VDD) 1.8
    set env(SIGNOFF_TEMP) $temperature
    open "|tclsh [file join $root bench hold.tcl] $mode 2>@1" r
}

set queue $jobs
while {[llength $queue] > 0 || [llength $running] > 0} {
    while {[llength $running] < $workers && [llength $queue] > 0} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        lappend running [list [start $job] $job]
    }
    lassign [lindex $running 0] channel job
    set running [lrange $running 1 end]
    set output [read $channel]
    if {[catch {close $channel} message]} {
        error "keeper sweep: [lrange $job 0 3] failed: $output"
    }
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set results [lindex $job 0] [lindex $job 1]_[lindex $job 2]_[lindex $job 3] $name $value
        }
    }
}

# table
puts "| keeper W/L (um) | lowest held node (V) | recovery / stage | held rail (V) | end of 500 ns (V) | eval ss -40 C (ns) | eval ss 125 C (ns) |"
puts "|---|---:|---:|---:|---:|---:|---:|"
foreach size $sizes {
    set hold [dict get $results $size hold_ff_125]
    puts [format "| %s | %.3f | %.3f | %.4f | %.4f | %.4f | %.4f |" $size \
        [dict get $hold dpfa_lowest_held_v] [dict get $hold dpfa_recovery_over_stage] [dict get $hold dpfa_output_glitch_v] [dict get $hold dpfa_held_end_v] \
        [dict get $results $size eval_ss_-40 dpfa_delay_ns] [dict get $results $size eval_ss_125 dpfa_delay_ns]]
}
