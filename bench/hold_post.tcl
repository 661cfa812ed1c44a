# Waveform figures of the hold and evaluation benches of the precharge cells

package provide hold 1.0
source [file join [file dirname [file normalize [info script]]] energy_post.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char cell.tcl]

namespace eval hold {}

# Bench view of a precharge cell from its description and the bench's own
# settings (timing, late pairs and stage terms). Names are lower case, as
# the deck's nodes. The dynamic node of output rail X_T is dx_t.
proc hold::describe {description settings} {
    set name [dict get $description name]
    if {[dict get $description kind] ne "precharge"} {
        error "hold: $name is not a precharge cell"
    }
    if {![regexp {^sc16_(\w+)_\d+$} $name -> prefix]} {
        error "hold: cell name $name is not of the form sc16_NAME_N"
    }
    foreach key {timing late stage} {
        if {![dict exists $settings $key]} {
            error "hold: no $key in the settings of $name"
        }
    }

    set pairs [dict create]
    dict for {pair rails} [dict get $description pairs] {
        if {[llength $rails] != 2} {
            error "hold: pair $pair of $name has rails '$rails'"
        }
        dict set pairs [string tolower $pair] [string tolower $rails]
    }
    if {[dict size $pairs] == 0} {
        error "hold: $name has no data pairs"
    }

    set outputs [dict create]
    dict for {pin spec} [dict get $description outputs] {
        if {![regexp {^(\w+)_([TF])$} $pin -> stem side]} {
            error "hold: output $pin of $name is not a rail of a pair"
        }
        set output [string tolower $stem]
        set clock [string tolower [dict get $spec clock]]
        if {[dict exists $outputs $output clock] && [dict get $outputs $output clock] ne $clock} {
            error "hold: the rails of $output of $name evaluate on different pins"
        }
        dict set outputs $output clock $clock
        dict set outputs $output function [string tolower $side] [dict get $spec function]
    }
    dict for {output item} $outputs {
        if {[dict size [dict get $item function]] != 2} {
            error "hold: output $output of $name lacks a rail"
        }
        dict set outputs $output rails [list ${output}_t ${output}_f]
        dict set outputs $output dynamic [list d${output}_t d${output}_f]
    }

    set orders early
    foreach pair [dict get $settings late] {
        if {![dict exists $pairs $pair]} {
            error "hold: late pair $pair is not a pair of $name"
        }
        lappend orders late_$pair
    }
    foreach {term rule} [dict get $settings stage] {
        lassign $rule output pattern
        if {![dict exists $outputs $output]} {
            error "hold: stage term $term of $name reads output $output, which it does not have"
        }
    }

    set cell [dict create name $name prefix $prefix pairs $pairs outputs $outputs \
        clocks [string tolower [dict get $description clocks]] \
        timing [dict get $settings timing] orders $orders stage [dict get $settings stage]]
    foreach segment [dict keys [dict get $settings timing]] {
        foreach key [concat {period spacer valid late} [dict get $cell clocks]] {
            time_of $cell $segment $key
        }
    }
    foreach symbol [combinations $cell] {
        foreach output [dict keys $outputs] {
            rising $cell $symbol $output
        }
    }
    return $cell
}

proc hold::time_of {cell segment name} {
    if {![dict exists $cell timing $segment $name]} {
        error "hold: no time $name in segment $segment of [dict get $cell name]"
    }
    dict get $cell timing $segment $name
}

# combinations as symbols, the first pair the highest bit (4A + 2B + CI)
proc hold::combinations {cell} {
    set count [expr {1 << [dict size [dict get $cell pairs]]}]
    set result {}
    for {set symbol 0} {$symbol < $count} {incr symbol} {
        lappend result $symbol
    }
    return $result
}

proc hold::bit {cell symbol pair} {
    set pairs [dict keys [dict get $cell pairs]]
    set index [lsearch -exact $pairs $pair]
    if {$index < 0} {
        error "hold: no pair $pair in [dict get $cell name]"
    }
    expr {($symbol >> ([llength $pairs] - 1 - $index)) & 1}
}

proc hold::inputs {cell symbol} {
    set text ""
    foreach pair [dict keys [dict get $cell pairs]] {
        append text [bit $cell $symbol $pair]
    }
    return $text
}

# Rising rail of a pair or output pair. An output pair must raise exactly
# one rail for every combination, or the description is wrong.
proc hold::rising {cell symbol signal} {
    if {[dict exists $cell pairs $signal]} {
        lassign [dict get $cell pairs $signal] true false
        return [expr {[bit $cell $symbol $signal] ? $true : $false}]
    }
    if {![dict exists $cell outputs $signal]} {
        error "hold: no pair or output $signal in [dict get $cell name]"
    }
    set levels [dict create]
    dict for {pair rails} [dict get $cell pairs] {
        set value [bit $cell $symbol $pair]
        lassign $rails true false
        dict set levels [string toupper $true] $value
        dict set levels [string toupper $false] [expr {1 - $value}]
    }
    set up {}
    foreach side {t f} {
        if {[cell::evaluate [dict get $cell outputs $signal function $side] $levels]} {
            lappend up ${signal}_$side
        }
    }
    if {[llength $up] != 1} {
        error "hold: [dict get $cell name] raises [expr {[llength $up] ? [join $up " and "] : "no rail"}] of $signal for [inputs $cell $symbol]"
    }
    return [lindex $up 0]
}

# held dynamic node and held output rail of an output pair
proc hold::held_node {cell symbol output} {
    lassign [dict get $cell outputs $output dynamic] true false
    expr {[string match *_t [rising $cell $symbol $output]] ? $false : $true}
}

proc hold::held_rail {cell symbol output} {
    lassign [dict get $cell outputs $output rails] true false
    expr {[rising $cell $symbol $output] eq $true ? $false : $true}
}

# Every dynamic node must be a net of the cell's subcircuit. Magic keeps
# the label names of the layout, so a missing name means a missing label.
proc hold::check_dynamic {cell netlist} {
    set name [dict get $cell name]
    if {![file readable $netlist]} {
        error "hold: no netlist $netlist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set inside 0
    set nets {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> found]} {
            set inside [string equal -nocase $found $name]
            continue
        }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            break
        }
        if {$inside && [regexp -nocase {^\s*[xmrc]} $line]} {
            foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[string first = $word] < 0} {
                    lappend nets [string tolower $word]
                }
            }
        }
    }
    if {!$inside && [llength $nets] == 0} {
        error "hold: no subcircuit $name in $netlist"
    }
    dict for {output item} [dict get $cell outputs] {
        foreach node [dict get $item dynamic] {
            if {$node ni $nets} {
                error "hold: $name in $netlist has no net $node, the dynamic node of [string toupper $output]"
            }
        }
    }
}

# de Bruijn order over every combination, after a warm-up cycle (the last
# symbol of the cyclic sequence), so every ordered pair is measured once
proc hold::sequence {cell} {
    energy::sequence [dict size [dict get $cell pairs]]
}

proc hold::check_sequence {cell sequence} {
    energy::check_sequence $sequence [dict size [dict get $cell pairs]]
}

# Cycles of a run, in order: {segment cycle start previous symbol}, start in
# ns. Segments follow each other, each with its own warm-up symbol, which
# is not measured.
proc hold::cycles {cell segments} {
    set result {}
    set offset 0.0
    foreach {segment sequence} $segments {
        set length [time_of $cell $segment period]
        for {set cycle 1} {$cycle < [llength $sequence]} {incr cycle} {
            lappend result [list $segment $cycle [expr {$offset + $cycle * $length}] \
                [lindex $sequence [expr {$cycle - 1}]] [lindex $sequence $cycle]]
        }
        set offset [expr {$offset + [llength $sequence] * $length}]
    }
    return $result
}

proc hold::stop_time {cell segments} {
    set stop 0.0
    foreach {segment sequence} $segments {
        set stop [expr {$stop + [llength $sequence] * [time_of $cell $segment period]}]
    }
    return $stop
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

# Figures of one cycle of one instance, times in s. Each output pair gets
# the held node's recovery, lowest level and level at the end of the phase,
# the held rail's highest level, and the evaluating rail's delays to half
# and 0.9 of the supply from the edge that starts its evaluation. A late
# pair starts the evaluation of every output pair whose evaluate pin rises
# before it.
proc hold::cycle_figures {cell waves order cycle vdd} {
    lassign $cycle segment number start previous symbol
    set times [dict get $waves time]
    set start [expr {$start * 1e-9}]
    set end [expr {$start + [time_of $cell $segment period] * 1e-9}]
    set half [expr {$vdd / 2.0}]
    set high [expr {0.9 * $vdd}]
    set label "$order cycle $number of $segment ([inputs $cell $previous] to [inputs $cell $symbol])"

    set items [dict create]
    dict for {output spec} [dict get $cell outputs] {
        set line [dict get $spec clock]
        set edge [expr {$start + ([time_of $cell $segment $line] - 0.1) * 1e-9}]
        set evaluate [rise_time $times [wave $waves v($line)] $edge $end $half "$line in $label"]
        set events [list $evaluate]
        set cause $evaluate
        if {[string match late_* $order] && [time_of $cell $segment late] > [time_of $cell $segment $line]} {
            set pair [string range $order 5 end]
            set rail [rising $cell $symbol $pair]
            set edge [expr {$start + ([time_of $cell $segment late] - 0.1) * 1e-9}]
            set arrival [rise_time $times [wave $waves v(${rail}_$order)] $edge $end $half "$rail in $label"]
            lappend events $arrival
            set cause [expr {max($cause, $arrival)}]
        }

        set node [held_node $cell $symbol $output]
        set held [wave $waves v(x$order.$node)]
        set rail [held_rail $cell $symbol $output]
        set rising [rising $cell $symbol $output]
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
        dict set items $output $item
    }
    dict create segment $segment cycle $number order $order \
        from [inputs $cell $previous] to [inputs $cell $symbol] outputs $items
}

# Per dynamic node, the held cycle with the longest recovery, the lower held
# level deciding between equal recoveries
proc hold::worst_by_node {records} {
    set worst [dict create]
    foreach record $records {
        dict for {output item} [dict get $record outputs] {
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
            dict set worst $node [dict merge [dict remove $record outputs] $item]
        }
    }
    return $worst
}

# Stage time of a run in s: the sum of the cell's stage terms, each the
# slowest delay to half the supply of one output pair over the cycles of
# the matching orders, with the terms in ps as well
proc hold::stage {cell records} {
    set total 0.0
    set terms [dict create]
    foreach {term rule} [dict get $cell stage] {
        lassign $rule output pattern
        set slowest ""
        foreach record $records {
            if {![string match $pattern [dict get $record order]]} {
                continue
            }
            set delay [dict get $record outputs $output half]
            set slowest [expr {$slowest eq "" ? $delay : max($slowest, $delay)}]
        }
        if {$slowest eq ""} {
            error "hold: no cycles of order $pattern, so $term is not measured"
        }
        set total [expr {$total + $slowest}]
        dict set terms [dict get $cell prefix]_${term}_ps [expr {$slowest * 1e12}]
    }
    list $total $terms
}

# Figures of a whole run from the records of every cycle
proc hold::figures {cell records} {
    if {[llength $records] == 0} {
        error "hold: no cycles measured"
    }
    set prefix [dict get $cell prefix]
    set recovery 0.0
    set glitch ""
    set delay 0.0
    set held_end ""
    set lowest ""
    foreach record $records {
        dict for {output item} [dict get $record outputs] {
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
    lassign [stage $cell $records] total terms
    set result [dict create \
        ${prefix}_recovery_over_stage [expr {$recovery / $total}] \
        ${prefix}_recovery_ps [expr {$recovery * 1e12}] \
        ${prefix}_output_glitch_v $glitch \
        ${prefix}_lowest_held_v $lowest \
        ${prefix}_delay_ns [expr {$delay * 1e9}]]
    set result [dict merge $result $terms]
    if {$held_end ne ""} {
        dict set result ${prefix}_held_end_v $held_end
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
