# Waveform figures of the sc16_dpfa_1 hold and evaluation benches

package provide hold 1.0
source [file join [file dirname [file normalize [info script]]] energy_post.tcl]

namespace eval hold {
    variable orders {early late_a late_b late_ci}
    variable dynamic {co {dco_t dco_f} s {ds_t ds_f}}

    # times within a cycle in ns, each cycle starts as EC and ES fall
    variable timing [dict create \
        short {period 6.0 spacer 0.2 valid 2.4 ec 3.0 late 3.15 es 3.6} \
        long {period 1000.0 spacer 0.2 valid 498.8 ec 499.4 late 499.55 es 500.0}]
}

proc hold::time_of {segment name} {
    variable timing
    if {![dict exists $timing $segment $name]} {
        error "hold: no time $name in segment $segment"
    }
    dict get $timing $segment $name
}

# Cycles of a run, in order: {segment cycle start previous symbol}, start in
# ns. Segments follow each other, each with its own warm-up symbol, which
# is not measured.
proc hold::cycles {segments} {
    set result {}
    set offset 0.0
    foreach {segment sequence} $segments {
        set length [time_of $segment period]
        for {set cycle 1} {$cycle < [llength $sequence]} {incr cycle} {
            lappend result [list $segment $cycle [expr {$offset + $cycle * $length}] \
                [lindex $sequence [expr {$cycle - 1}]] [lindex $sequence $cycle]]
        }
        set offset [expr {$offset + [llength $sequence] * $length}]
    }
    return $result
}

proc hold::stop_time {segments} {
    set stop 0.0
    foreach {segment sequence} $segments {
        set stop [expr {$stop + [llength $sequence] * [time_of $segment period]}]
    }
    return $stop
}

# held and evaluating sides of an output pair for an input combination
proc hold::held_node {symbol output} {
    variable dynamic
    lassign [dict get $dynamic $output] true false
    expr {[string match *_t [energy::rising $symbol $output]] ? $false : $true}
}

proc hold::held_rail {symbol output} {
    set rising [energy::rising $symbol $output]
    expr {[string match *_t $rising] ? "${output}_f" : "${output}_t"}
}

# wrdata columns, written with wr_singlescale and wr_vecnames
proc hold::read_waves {path vectors {scale time}} {
    if {![file exists $path]} {
        error "hold: no waveform file $path"
    }
    set channel [open $path r]
    set header [string tolower [gets $channel]]
    set expected [string tolower [linsert $vectors 0 $scale]]
    if {$header ne $expected && [regexp -all -inline {\S+} $header] ne $expected} {
        close $channel
        error "hold: $path has columns '$header', not '$expected'"
    }
    set count [llength $expected]
    for {set i 0} {$i < $count} {incr i} {
        set column($i) {}
    }
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} {
            continue
        }
        if {[llength $values] != $count} {
            close $channel
            error "hold: $path line $row has [llength $values] values, not $count"
        }
        set i 0
        foreach value $values {
            if {![energy::number $value]} {
                close $channel
                error "hold: $path line $row has '$value'"
            }
            lappend column($i) $value
            incr i
        }
    }
    close $channel

    set times $column(0)
    if {[llength $times] < 2} {
        error "hold: $path holds [llength $times] samples"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time < $previous} {
            error "hold: $scale runs backwards in $path at $time"
        }
        set previous $time
    }
    set waves [dict create $scale $times]
    for {set i 1} {$i < $count} {incr i} {
        dict set waves [lindex $expected $i] $column($i)
    }
    return $waves
}

proc hold::wave {waves vector} {
    set key [string tolower $vector]
    if {![dict exists $waves $key]} {
        error "hold: no waveform of $vector"
    }
    dict get $waves $key
}

# a femtosecond of rounding is allowed at either end
proc hold::check_inside {times t} {
    if {$t < [lindex $times 0] - 1e-15 || $t > [lindex $times end] + 1e-15} {
        error "hold: time $t s lies outside the waveform ([lindex $times 0] to [lindex $times end] s)"
    }
}

proc hold::value_at {times values t} {
    check_inside $times $t
    set i [lsearch -sorted -real -bisect $times $t]
    if {$i < 0} {
        return [lindex $values 0]
    }
    if {$i >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    if {$t1 == $t0} {
        return $v0
    }
    set v1 [lindex $values [expr {$i + 1}]]
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# crossings of a level between two times, each {time rise|fall}
proc hold::crossings {times values from to level} {
    check_inside $times $from
    check_inside $times $to
    set result {}
    set before [value_at $times $values $from]
    set then $from
    set i [expr {[lsearch -sorted -real -bisect $times $from] + 1}]
    set last [llength $times]
    while {$then < $to} {
        if {$i < $last && [lindex $times $i] < $to} {
            set now [lindex $times $i]
            set value [lindex $values $i]
        } else {
            set now $to
            set value [value_at $times $values $to]
        }
        if {($before < $level) != ($value < $level)} {
            set at [expr {$now == $then ? $now : $then + ($level - $before) * ($now - $then) / ($value - $before)}]
            lappend result [list $at [expr {$value >= $level ? "rise" : "fall"}]]
        }
        set before $value
        set then $now
        incr i
    }
    return $result
}

proc hold::extreme {times values from to which} {
    set result [value_at $times $values $from]
    set end [value_at $times $values $to]
    set result [expr {$which eq "max" ? max($result, $end) : min($result, $end)}]
    set i [expr {[lsearch -sorted -real -bisect $times $from] + 1}]
    for {} {$i < [llength $times] && [lindex $times $i] < $to} {incr i} {
        set value [lindex $values $i]
        set result [expr {$which eq "max" ? max($result, $value) : min($result, $value)}]
    }
    return $result
}

# first rise through a level within a window
proc hold::rise_time {times values from to level what} {
    foreach crossing [crossings $times $values $from $to $level] {
        if {[lindex $crossing 1] eq "rise"} {
            return [lindex $crossing 0]
        }
    }
    error "hold: $what does not rise through $level V between $from and $to s"
}

# Longest time from a disturbing edge to the held node's return above the
# level, within a window. A dip is charged to the latest edge before it
# starts. Zero when the node never falls below; a node still below at the
# end of the window is an error, never a figure.
proc hold::recovery {times values from to events level what} {
    set worst 0.0
    set down [expr {[value_at $times $values $from] < $level ? $from : ""}]
    foreach crossing [crossings $times $values $from $to $level] {
        lassign $crossing at direction
        if {$direction eq "fall"} {
            set down $at
            continue
        }
        set cause $from
        foreach event $events {
            if {$event <= $down && $event > $cause} {
                set cause $event
            }
        }
        set worst [expr {max($worst, $at - $cause)}]
        set down ""
    }
    if {$down ne ""} {
        error "hold: $what falls below $level V at $down s and does not recover by $to s"
    }
    return $worst
}

# Figures of one cycle of one instance, times in s. Each output gets the
# held node's recovery, lowest level and level at the end of the phase, the
# held rail's highest level, and the evaluating rail's delays to half and
# 0.9 of the supply from the edge that starts its evaluation.
proc hold::cycle_figures {waves order cycle vdd} {
    lassign $cycle segment number start previous symbol
    set times [dict get $waves time]
    set start [expr {$start * 1e-9}]
    set end [expr {$start + [time_of $segment period] * 1e-9}]
    set half [expr {$vdd / 2.0}]
    set high [expr {0.9 * $vdd}]
    set label "$order cycle $number of $segment ([energy::inputs $previous] to [energy::inputs $symbol])"

    set result [dict create segment $segment cycle $number order $order \
        from [energy::inputs $previous] to [energy::inputs $symbol]]
    foreach output {co s} line {ec es} {
        set edge [expr {$start + ([time_of $segment $line] - 0.1) * 1e-9}]
        set evaluate [rise_time $times [wave $waves v($line)] $edge $end $half "$line in $label"]
        set events [list $evaluate]
        set cause $evaluate
        if {$output eq "co" && [string match late_* $order]} {
            set pair [string range $order 5 end]
            set rail [energy::rising $symbol $pair]
            set edge [expr {$start + ([time_of $segment late] - 0.1) * 1e-9}]
            set arrival [rise_time $times [wave $waves v(${rail}_$order)] $edge $end $half "$rail in $label"]
            lappend events $arrival
            set cause [expr {max($cause, $arrival)}]
        }

        set node [held_node $symbol $output]
        set held [wave $waves v(x$order.$node)]
        set rail [held_rail $symbol $output]
        set rising [energy::rising $symbol $output]
        set evaluating [wave $waves v(${rising}_$order)]
        set item [dict create node $node \
            recovery [recovery $times $held $evaluate $end $events $high "$node in $label"] \
            low [extreme $times $held $evaluate $end min] \
            end [value_at $times $held $end] \
            glitch [extreme $times [wave $waves v(${rail}_$order)] $evaluate $end max] \
            half [expr {[rise_time $times $evaluating $cause $end $half "$rising in $label"] - $cause}] \
            high [expr {[rise_time $times $evaluating $cause $end $high "$rising in $label"] - $cause}]]
        if {[dict get $item glitch] >= $half} {
            error "hold: both rails of $output rise in $label"
        }
        dict set result $output $item
    }
    return $result
}

# Per dynamic node, the held cycle with the longest recovery, the lower held
# level deciding between equal recoveries
proc hold::worst_by_node {records} {
    set worst [dict create]
    foreach record $records {
        foreach output {co s} {
            set item [dict get $record $output]
            set node [dict get $item node]
            if {[dict exists $worst $node]} {
                set best [dict get $worst $node]
                set longer [expr {[dict get $item recovery] > [dict get $best recovery]}]
                set lower [expr {[dict get $item recovery] == [dict get $best recovery]
                                 && [dict get $item low] < [dict get $best low]}]
                if {!$longer && !$lower} {
                    continue
                }
            }
            dict set worst $node [dict merge [dict remove $record co s] $item]
        }
    }
    return $worst
}

# Figures of a whole run from the records of every cycle. tc is the slowest
# carry from the late pair's rail, ts the slowest sum from ES, both to half
# the supply.
proc hold::figures {records} {
    if {[llength $records] == 0} {
        error "hold: no cycles measured"
    }
    set tc ""
    set ts 0.0
    set recovery 0.0
    set glitch ""
    set delay 0.0
    set held_end ""
    set lowest ""
    foreach record $records {
        set carry [dict get $record co]
        set sum [dict get $record s]
        if {[string match late_* [dict get $record order]]} {
            set tc [expr {$tc eq "" ? [dict get $carry half] : max($tc, [dict get $carry half])}]
        }
        set ts [expr {max($ts, [dict get $sum half])}]
        foreach item [list $carry $sum] {
            set recovery [expr {max($recovery, [dict get $item recovery])}]
            set glitch [expr {$glitch eq "" ? [dict get $item glitch] : max($glitch, [dict get $item glitch])}]
            set delay [expr {max($delay, [dict get $item high])}]
            set lowest [expr {$lowest eq "" ? [dict get $item low] : min($lowest, [dict get $item low])}]
            if {[dict get $record segment] eq "long"} {
                set level [dict get $item end]
                set held_end [expr {$held_end eq "" ? $level : min($held_end, $level)}]
            }
        }
    }
    if {$tc eq ""} {
        error "hold: no late-pair cycles, so tc is not measured"
    }
    set stage [expr {$tc + $ts}]
    set result [dict create \
        dpfa_recovery_over_stage [expr {$recovery / $stage}] \
        dpfa_recovery_ps [expr {$recovery * 1e12}] \
        dpfa_tc_ps [expr {$tc * 1e12}] \
        dpfa_ts_ps [expr {$ts * 1e12}] \
        dpfa_output_glitch_v $glitch \
        dpfa_lowest_held_v $lowest \
        dpfa_delay_ns [expr {$delay * 1e9}]]
    if {$held_end ne ""} {
        dict set result dpfa_held_end_v $held_end
    }
    return $result
}

proc hold::table {worst} {
    set lines {}
    lappend lines "| node | transition | order | segment | recovery (ps) | lowest (V) | held rail (V) | end (V) |"
    lappend lines "|---|---|---|---|---:|---:|---:|---:|"
    foreach node [lsort [dict keys $worst]] {
        set item [dict get $worst $node]
        lappend lines [format "| %s | %s to %s | %s | %s | %.1f | %.3f | %.3f | %.3f |" $node \
            [dict get $item from] [dict get $item to] [dict get $item order] [dict get $item segment] \
            [expr {[dict get $item recovery] * 1e12}] [dict get $item low] [dict get $item glitch] [dict get $item end]]
    }
    return [join $lines \n]
}
