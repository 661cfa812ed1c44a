# Stage, sum and carry delays of the evaluate-chain bench from its ngspice measurements

package provide chain 1.0
source [file join [file dirname [file normalize [info script]]] energy_post.tcl]

namespace eval chain {
    variable corners {tt 25 ss 125 ff 125 ss -40}
    variable lengths {1 2 3}
}

# kit style, tt_025C or ss_n40C
proc chain::corner_name {process temperature} {
    if {![string is integer -strict $temperature]} {
        error "chain: temperature '$temperature' is not a whole number"
    }
    if {$temperature < 0} {
        return [format %s_n%02dC $process [expr {-$temperature}]]
    }
    format %s_%03dC $process $temperature
}

# measure names, shared by the deck writer and the readers
proc chain::line_rise {line cycle} { return lr_${line}_$cycle }
proc chain::line_fall {line cycle} { return lf_${line}_$cycle }
proc chain::line_low {line cycle} { return ll_${line}_$cycle }
proc chain::line_high {line cycle} { return lh_${line}_$cycle }
proc chain::tap_rise {adder cycle} { return tr_${adder}_$cycle }
proc chain::late_rise {adder cycle} { return pr_${adder}_$cycle }
proc chain::output_rise {adder cycle} { return or_${adder}_$cycle }
proc chain::precharged {adder rail cycle} { return p_${adder}_${rail}_$cycle }
proc chain::evaluated {adder rail cycle} { return e_${adder}_${rail}_$cycle }

# output of an adder that the bench times: the sum of a sum-role adder, the
# carry of a carry-role one
proc chain::timed_output {role} {
    switch -- $role {
        sum { return s }
        carry { return co }
    }
    error "chain: no role '$role'"
}

proc chain::value {values name} {
    set value [lindex [stats::require $values [list $name]] 0]
    if {![energy::number $value]} {
        error "chain: measure $name is '$value'"
    }
    return $value
}

# Wrong levels of one adder in every cycle, as messages. At the end of each
# evaluation the right rail of each pair must be high and the other low,
# and at the end of the cycle both must be low again.
proc chain::adder_failures {values run name vdd} {
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    set adder [dict get $run adders $name]
    set failures {}
    dict for {cycle case} [dict get $adder cases] {
        set combo [lindex $case 0]
        set rising [list [energy::rising $combo co] [energy::rising $combo s]]
        foreach rail $energy::outputs {
            set level [value $values [precharged $name $rail $cycle]]
            if {$level > $low} {
                lappend failures "$name cycle $cycle: $rail at [format %.3f $level] V after the precharge"
            }
            set level [value $values [evaluated $name $rail $cycle]]
            if {$rail in $rising && $level < $high} {
                lappend failures "$name cycle $cycle, A B CI [energy::inputs $combo]: $rail at [format %.3f $level] V, not high"
            } elseif {$rail ni $rising && $level > $low} {
                lappend failures "$name cycle $cycle, A B CI [energy::inputs $combo]: $rail at [format %.3f $level] V, not low"
            }
        }
    }
    return $failures
}

# Figures of one run. The run is the dict that the deck writer used: stages,
# cycles (a count, numbered from 0), timing (ns) and adders (name -> role,
# line, cases by cycle). Delays come back in ps, stage delays by stage as
# one list over the cycles, sum and carry delays as records
# {delay adder cycle combination late_pair}.
proc chain::run_figures {values run vdd} {
    set stages [dict get $run stages]
    set cycles [dict get $run cycles]
    set timing [dict get $run timing]
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]

    set failures {}
    dict for {name adder} [dict get $run adders] {
        lappend failures {*}[adder_failures $values $run $name $vdd]
    }
    if {[llength $failures] > 0} {
        set message "chain: [llength $failures] wrong adder outputs"
        foreach failure [lrange $failures 0 19] {
            append message "\n  $failure"
        }
        error $message
    }

    # line edges, each inside its own window
    set rises [dict create]
    set falls [dict create]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set start [expr {[dict get $timing start] + $cycle * [dict get $timing period]}]
        foreach name {chain late fall period} {
            set at($name) [expr {$start + [dict get $timing $name]}]
        }
        for {set line 0} {$line <= $stages} {incr line} {
            set level [value $values [line_high $line $cycle]]
            if {$level < $high} {
                error "chain: line $line at [format %.3f $level] V when the late pairs of cycle $cycle arrive, still rising"
            }
            set level [value $values [line_low $line $cycle]]
            if {$level > $low} {
                error "chain: line $line at [format %.3f $level] V at the end of cycle $cycle, still falling"
            }
            set rise [expr {[value $values [line_rise $line $cycle]] * 1e9}]
            if {$rise < $at(chain) || $rise > $at(late)} {
                error "chain: line $line rises at [format %.3f $rise] ns, outside the evaluation of cycle $cycle"
            }
            set fall [expr {[value $values [line_fall $line $cycle]] * 1e9}]
            if {$fall < $at(fall) || $fall > $at(period)} {
                error "chain: line $line falls at [format %.3f $fall] ns, outside the precharge of cycle $cycle"
            }
            dict set rises $line $cycle $rise
            dict set falls $line $cycle $fall
        }
    }

    set rise_delays [dict create]
    set fall_delays [dict create]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set previous [expr {$stage - 1}]
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            foreach kind {rise fall} edges [list $rises $falls] {
                set delay [expr {([dict get $edges $stage $cycle] - [dict get $edges $previous $cycle]) * 1e3}]
                if {$delay <= 0} {
                    error "chain: stage $stage $kind delay [format %.1f $delay] ps in cycle $cycle, the line leads its input"
                }
                dict lappend ${kind}_delays $stage $delay
            }
        }
    }

    # sum delays from the adder's own ES tap, carry delays from its last pair
    set sums {}
    set carries {}
    dict for {name adder} [dict get $run adders] {
        set role [dict get $adder role]
        dict for {cycle case} [dict get $adder cases] {
            lassign $case combo late
            set output [value $values [output_rise $name $cycle]]
            if {$role eq "sum"} {
                set from [value $values [tap_rise $name $cycle]]
            } else {
                set from [value $values [late_rise $name $cycle]]
            }
            set delay [expr {($output - $from) * 1e12}]
            if {$delay <= 0} {
                error "chain: $name cycle $cycle, A B CI [energy::inputs $combo]: [timed_output $role] rail [format %.1f $delay] ps after its cause"
            }
            set record [list $delay $name $cycle $combo $late]
            if {$role eq "sum"} {
                lappend sums $record
            } else {
                lappend carries $record
            }
        }
    }
    if {[llength $sums] == 0 || [llength $carries] == 0} {
        error "chain: run without sum or carry delays"
    }

    dict create rise $rise_delays fall $fall_delays sums $sums carries $carries
}

# first record with the largest or least delay (the first field)
proc chain::largest {records} {
    if {[llength $records] == 0} {
        error "chain: no delays"
    }
    set best [lindex $records 0]
    foreach record [lrange $records 1 end] {
        if {[lindex $record 0] > [lindex $best 0]} {
            set best $record
        }
    }
    return $best
}

proc chain::least {records} {
    if {[llength $records] == 0} {
        error "chain: no delays"
    }
    set best [lindex $records 0]
    foreach record [lrange $records 1 end] {
        if {[lindex $record 0] < [lindex $best 0]} {
            set best $record
        }
    }
    return $best
}

# Figures of one corner from the figures of each chain length. Every stage
# keeps its least rise delay, which is the one that limits the margin, and
# its largest fall delay, which limits how soon the next evaluation may
# start. ts and tc are the largest over every adder of every run.
proc chain::corner_figures {runs} {
    variable lengths
    set stages {}
    set sums {}
    set carries {}
    foreach length $lengths {
        if {![dict exists $runs $length]} {
            error "chain: no run of $length stages"
        }
        set run [dict get $runs $length]
        for {set stage 1} {$stage <= $length} {incr stage} {
            foreach kind {rise fall} {
                if {![dict exists $run $kind $stage]} {
                    error "chain: no $kind delay of stage $stage in the run of $length stages"
                }
            }
            set rise [lindex [least [lmap delay [dict get $run rise $stage] {list $delay}]] 0]
            set fall [lindex [largest [lmap delay [dict get $run fall $stage] {list $delay}]] 0]
            lappend stages [list $rise $length $stage $fall]
        }
        lappend sums {*}[lmap record [dict get $run sums] {linsert $record end $length}]
        lappend carries {*}[lmap record [dict get $run carries] {linsert $record end $length}]
    }
    check_cases $sums $carries
    set ts [largest $sums]
    set tc [largest $carries]
    set slowest [least $stages]
    set margin [expr {[lindex $slowest 0] - ([lindex $ts 0] + [lindex $tc 0])}]
    dict create stages $stages ts $ts tc $tc least_stage $slowest margin $margin
}

# every combination among the sum delays, and every combination with each
# pair last among the carry delays
proc chain::check_cases {sums carries} {
    set missing {}
    for {set combo 0} {$combo < 8} {incr combo} {
        if {[lsearch -index 3 -exact $sums $combo] < 0} {
            lappend missing "sum of [energy::inputs $combo]"
        }
        foreach pair $energy::pairs {
            set found 0
            foreach record $carries {
                if {[lindex $record 3] == $combo && [lindex $record 4] eq $pair} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                lappend missing "carry of [energy::inputs $combo] with [string toupper $pair] last"
            }
        }
    }
    if {[llength $missing] > 0} {
        error "chain: no delay of [llength $missing] cases, first [lindex $missing 0]"
    }
}

# Corner figures of every corner, from a dict corner name -> length -> run figures
proc chain::figures {results} {
    variable corners
    variable lengths
    set figures [dict create]
    foreach {process temperature} $corners {
        set name [corner_name $process $temperature]
        if {![dict exists $results $name]} {
            error "chain: no results at $name"
        }
        foreach length $lengths {
            if {![dict exists $results $name $length]} {
                error "chain: no run of $length stages at $name"
            }
        }
        dict set figures $name [corner_figures [dict get $results $name]]
    }
    return $figures
}

proc chain::describe {record} {
    lassign $record delay name cycle combo late length
    set text "$name, chain of $length, A B CI [energy::inputs $combo]"
    if {$late ne ""} {
        append text ", [string toupper $late] last"
    }
    return $text
}

# Markdown tables of every corner
proc chain::table {figures title} {
    set lines [list "# $title" ""]
    dict for {corner item} $figures {
        lappend lines "## $corner" "" "| chain | stage | D rise ps | D fall ps |" "|---|---|---|---|"
        foreach stage [dict get $item stages] {
            lassign $stage rise length number fall
            lappend lines "| $length | $number | [format %.1f $rise] | [format %.1f $fall] |"
        }
        set ts [dict get $item ts]
        set tc [dict get $item tc]
        lassign [dict get $item least_stage] least length number
        lappend lines "" "| figure | ps | case |" "|---|---|---|" \
            "| ts, slowest sum | [format %.1f [lindex $ts 0]] | [describe $ts] |" \
            "| tc, slowest carry | [format %.1f [lindex $tc 0]] | [describe $tc] |" \
            "| least D | [format %.1f $least] | chain of $length, stage $number |" \
            "| margin D - (ts + tc) | [format %.1f [dict get $item margin]] | |" ""
    }
    return [join $lines \n]
}

# name = value lines of every corner
proc chain::summary {figures} {
    set printed [dict create]
    dict for {corner item} $figures {
        set rises [lmap stage [dict get $item stages] {lindex $stage 0}]
        set falls [lmap stage [dict get $item stages] {lindex $stage 3}]
        dict set printed chain_${corner}_d_rise_ps [tcl::mathfunc::min {*}$rises]
        dict set printed chain_${corner}_d_fall_ps [tcl::mathfunc::max {*}$falls]
        dict set printed chain_${corner}_ts_ps [lindex [dict get $item ts] 0]
        dict set printed chain_${corner}_tc_ps [lindex [dict get $item tc] 0]
        dict set printed chain_${corner}_margin_ps [dict get $item margin]
    }
    energy::format_figures $printed
}
