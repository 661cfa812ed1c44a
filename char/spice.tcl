# ngspice decks, worker pool and wave measurements of the characteriser
namespace eval spice {
    variable round 0
    variable marks {}
    variable pending 0
    # slew thresholds of the library, as shares of the swing
    variable low 0.2
    variable high 0.8
}

# ramp time from 0 to 100 % for a slew between the thresholds
proc spice::ramp {slew} {
    variable low
    variable high
    expr {$slew / ($high - $low)}
}

proc spice::subckt_ports {netlist cell} {
    set text [cell::read_file $netlist netlist]
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "netlist $netlist has no subcircuit $cell"
}

# PWL points of one input: level at time 0, then a ramp per edge
proc spice::pwl {vdd level edges} {
    set points [list 0 [expr {$level * $vdd}]]
    set last 0.0
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge start slew to
        if {$start < $last} {
            error "edges overlap at $start ns"
        }
        set end [expr {$start + [ramp $slew]}]
        lappend points [format %.6gn $start] [expr {$level * $vdd}] [format %.6gn $end] [expr {$to * $vdd}]
        set level $to
        set last $end
    }
    lappend points 1u [expr {$level * $vdd}]
    return $points
}

# The circuit of one worker: the cell, its supplies, a PWL source on every
# input and a load on every output, which each run alters.
proc spice::write_circuit {path corner netlist cell ports inputs outputs supplies} {
    global env
    set vdd [dict get $corner vdd]
    set channel [open $path w]
    puts $channel "* [file tail $path]: $cell at [dict get $corner name]"
    puts $channel ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" [dict get $corner process]"
    puts $channel ".temp [dict get $corner temp]"
    puts $channel ".include \"[file normalize $netlist]\""
    puts $channel ".option method=gear reltol=1e-4 trtol=1"
    puts $channel "xdut [join $ports] $cell"
    dict for {pin role} $supplies {
        set level [expr {$role in {power nwell} ? $vdd : 0}]
        puts $channel "v$pin $pin 0 $level"
    }
    foreach pin $inputs {
        puts $channel "v$pin $pin 0 pwl(0 0 1u 0)"
    }
    foreach pin $outputs {
        puts $channel "cload_$pin $pin 0 1f"
    }
    puts $channel ".end"
    close $channel
}

# Commands of one run: a dict with levels (input -> 0/1 at the start),
# edges (input -> list of {start_ns slew_ns to}), load_pf, stop_ns, vectors
# and name. The run writes time and its vectors to NAME.txt.
proc spice::run_commands {vdd inputs outputs run} {
    set lines {}
    foreach pin $inputs {
        set edges [expr {[dict exists $run edges $pin] ? [dict get $run edges $pin] : {}}]
        lappend lines "alter @v$pin\[pwl\] = \[ [pwl $vdd [dict get $run levels $pin] $edges] \]"
    }
    foreach pin $outputs {
        lappend lines "alter cload_$pin = [format %.6g [expr {[dict get $run load_pf] * 1e-12}]]"
    }
    if {[dict exists $run analysis] && [dict get $run analysis] eq "op"} {
        lappend lines "op"
    } else {
        set stop [dict get $run stop_ns]
        set step [expr {[dict exists $run step_ns] ? [dict get $run step_ns] : 0.01}]
        lappend lines "tran [format %.6gn $step] [format %.6gn $stop] 0 [format %.6gn [expr {5 * $step}]]"
    }
    lappend lines "wrdata [dict get $run name].txt [join [dict get $run vectors]]"
    lappend lines "destroy all"
    return $lines
}

# One ngspice per worker, in pipe mode, so the models load once per corner.
proc spice::start {folder circuit} {
    set ::env(OMP_NUM_THREADS) 1
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set wr_singlescale"
    close $channel
    set here [pwd]
    cd $folder
    set pipe [open "|ngspice -p [file tail $circuit] 2>@1" r+]
    cd $here
    fconfigure $pipe -blocking 0 -buffering line
    return [dict create pipe $pipe folder $folder log [open [file join $folder ngspice.log] w]]
}

# Sends each worker its commands and waits until every one has echoed its mark.
proc spice::run_round {workers commands} {
    variable pending
    variable marks
    variable round
    incr round
    set pending 0
    set busy {}
    foreach worker $workers lines $commands {
        if {![llength $lines]} continue
        lappend busy $worker
        set pipe [dict get $worker pipe]
        set mark "@@round$round"
        dict set marks $pipe [dict create mark $mark log [dict get $worker log]]
        fileevent $pipe readable [list spice::listen $pipe]
        puts $pipe [join $lines \n]
        puts $pipe "echo $mark"
        flush $pipe
        incr pending
    }
    while {$pending > 0} {
        vwait spice::pending
    }
    foreach worker $busy {
        set state [dict get $marks [dict get $worker pipe]]
        if {[dict exists $state failed]} {
            error "ngspice in [dict get $worker folder] [dict get $state failed]"
        }
    }
}

proc spice::listen {pipe} {
    variable pending
    variable marks
    set log [dict get $marks $pipe log]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[string trim $line] eq [dict get $marks $pipe mark]} {
            fileevent $pipe readable {}
            incr pending -1
            return
        }
    }
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        dict set marks $pipe failed "ended before its mark"
        incr pending -1
    }
}

proc spice::stop {workers} {
    foreach worker $workers {
        set pipe [dict get $worker pipe]
        fconfigure $pipe -blocking 1
        catch {puts $pipe quit; flush $pipe}
        catch {read $pipe} rest
        catch {puts -nonewline [dict get $worker log] $rest}
        catch {close $pipe}
        close [dict get $worker log]
    }
}

# columns of a wrdata file, as a dict name -> list
proc spice::read_waves {path names {least 3}} {
    set text [cell::read_file $path "wave file"]
    set columns [llength $names]
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $columns} {
            error "$path: line [expr {$count + 1}] has [llength $line] values, not $columns"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || $value != $value} {
                error "$path: \"$value\" in $name is not a number"
            }
            dict lappend data $name $value
        }
        incr count
    }
    if {$count < $least} {
        error "$path holds $count points"
    }
    return $data
}

# time at which a wave crosses level in the given direction after a time
proc spice::cross {times values level direction {after 0.0}} {
    set previous_time {}
    foreach t $times v $values {
        if {$previous_time ne "" && $t > $after} {
            if {($direction eq "rise" && $previous_value < $level && $v >= $level)
                || ($direction eq "fall" && $previous_value > $level && $v <= $level)} {
                return [expr {$previous_time + ($level - $previous_value) * ($t - $previous_time) / ($v - $previous_value)}]
            }
        }
        set previous_time $t
        set previous_value $v
    }
    error "no $direction crossing of [format %.3g $level] after [format %.4g $after]"
}

# level of a wave at a time, between its samples
proc spice::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "no sample at [format %.4g $time], the wave runs from [format %.4g [lindex $times 0]] to [format %.4g [lindex $times end]]"
    }
    set index [lsearch -bisect -real $times $time]
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    if {$t1 == $t0} {
        return $v0
    }
    expr {$v0 + ([lindex $values $index+1] - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# integral of a wave between two times, trapezoids
proc spice::integral {times values from to} {
    set total 0.0
    set previous_time {}
    foreach t $times v $values {
        if {$previous_time ne ""} {
            set a [expr {max($previous_time, $from)}]
            set b [expr {min($t, $to)}]
            if {$b > $a} {
                set slope [expr {($v - $previous_value) / ($t - $previous_time)}]
                set va [expr {$previous_value + $slope * ($a - $previous_time)}]
                set vb [expr {$previous_value + $slope * ($b - $previous_time)}]
                set total [expr {$total + 0.5 * ($va + $vb) * ($b - $a)}]
            }
        }
        set previous_time $t
        set previous_value $v
    }
    return $total
}

# mean of a wave over the part of the run that ends at a time, else at its end
proc spice::tail_mean {times values length {end ""}} {
    if {$end eq ""} {
        set end [lindex $times end]
    }
    expr {[integral $times $values [expr {$end - $length}] $end] / $length}
}
