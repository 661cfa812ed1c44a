# Dual-rail constant zero: sc16_dpand2_1 computing a AND (NOT a), a deck of
# a few cycles, its reader and its checker (tests/dpand2_zero.test)

namespace eval zero {
    variable vdd 1.8
    variable load 10f

    # the architecture's tie, and the swap that computes a AND a
    variable ties [dict create \
        zero {A_T a_t A_F a_f B_T a_f B_F a_t} \
        swapped {A_T a_t A_F a_f B_T a_t B_F a_f}]

    # times within a 4 ns cycle in ns, each cycle starts as E falls
    variable period 4.0
    variable spacer 0.2
    variable valid 1.0
    variable evaluate 2.0
    variable edge 0.1
}

proc zero::ns {value} {
    format %.4fn $value
}

# PWL of a rail that is high from the valid time to the next spacer in the
# cycles where it is selected
proc zero::rail_points {values selected} {
    variable period
    variable spacer
    variable valid
    variable edge
    variable vdd
    set points [list 0 0]
    set cycle 0
    foreach value $values {
        if {$value == $selected} {
            set up [expr {$cycle * $period + $valid}]
            set down [expr {($cycle + 1) * $period + $spacer}]
            lappend points [ns $up] 0 [ns [expr {$up + $edge}]] $vdd [ns $down] $vdd [ns [expr {$down + $edge}]] 0
        }
        incr cycle
    }
    return $points
}

proc zero::write_deck {path netlist tie values} {
    variable ties
    variable vdd
    variable load
    variable period
    variable evaluate
    variable edge
    global env
    if {![file readable $netlist]} {
        error "zero: no netlist $netlist"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "zero: PDK_ROOT is not set"
    }
    if {![dict exists $ties $tie]} {
        error "zero: no tie $tie, only [dict keys $ties]"
    }
    foreach value $values {
        if {$value ni {0 1}} {
            error "zero: '$value' is not a value of a"
        }
    }
    set stop [expr {[llength $values] * $period}]

    set deck {}
    lappend deck "* sc16_dpand2_1 as a AND (NOT a), tie $tie, a = [join $values {, }]"
    lappend deck ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt"
    lappend deck ".temp 25"
    lappend deck ".include \"$netlist\""
    lappend deck "VPWR vpwr 0 $vdd"
    set points [list 0 0]
    for {set cycle 0} {$cycle < [llength $values]} {incr cycle} {
        set up [expr {$cycle * $period + $evaluate}]
        set down [expr {($cycle + 1) * $period}]
        lappend points [ns $up] 0 [ns [expr {$up + $edge}]] $vdd [ns $down] $vdd [ns [expr {$down + $edge}]] 0
    }
    lappend deck "VE e 0 PWL([join $points])"
    lappend deck "VAT a_t 0 PWL([join [rail_points $values 1]])"
    lappend deck "VAF a_f 0 PWL([join [rail_points $values 0]])"
    lappend deck "CXT x_t 0 $load" "CXF x_f 0 $load"
    set pins [dict get $ties $tie]
    lappend deck "XAND [dict get $pins A_T] [dict get $pins A_F] [dict get $pins B_T] [dict get $pins B_F] e x_t x_f 0 0 vpwr vpwr sc16_dpand2_1"
    lappend deck ".tran 2p [ns $stop] 0 20p"

    # both rails over the late precharge, X_T over the evaluation and X_F
    # at its end
    for {set cycle 0} {$cycle < [llength $values]} {incr cycle} {
        set start [expr {$cycle * $period}]
        set from [ns [expr {$start + 0.5}]]
        set to [ns [expr {$start + $evaluate - 0.05}]]
        lappend deck ".meas tran pre_t_$cycle max v(x_t) from=$from to=$to"
        lappend deck ".meas tran pre_f_$cycle max v(x_f) from=$from to=$to"
        set from [ns [expr {$start + $evaluate}]]
        set to [ns [expr {$start + $period - 0.05}]]
        lappend deck ".meas tran eval_t_$cycle max v(x_t) from=$from to=$to"
        lappend deck ".meas tran eval_f_$cycle find v(x_f) at=$to"
    }
    lappend deck ".end"

    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

# ngspice in batch mode on one thread, in the deck's folder; returns the log
proc zero::run {folder deck} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > [file rootname $deck].log 2>@1} message]
    cd $here
    if {$failed} {
        error "zero: ngspice failed in $folder: $message"
    }
    set channel [open [file join $folder [file rootname $deck].log] r]
    set log [read $channel]
    close $channel
    return $log
}

# The four levels of every cycle from the log, each a finite number. ngspice
# gives 0 at 0 s for a max whose window lies outside the run, so every max
# must come with a time inside the run.
proc zero::levels {log count} {
    set found [dict create]
    set times [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*((?:pre|eval)_[tf]_\d+)\s*=\s*(\S+)(?:\s+at=\s*(\S+))?} $line -> name value at]} {
            dict set found $name $value
            dict set times $name $at
        }
    }
    set result {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set levels {}
        foreach name [list pre_t_$cycle pre_f_$cycle eval_t_$cycle eval_f_$cycle] {
            if {![dict exists $found $name]} {
                error "zero: no $name in the log"
            }
            set value [dict get $found $name]
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e3} {
                error "zero: $name is '$value'"
            }
            set at [dict get $times $name]
            if {$name ne "eval_f_$cycle" && !([string is double -strict $at] && $at > 0)} {
                error "zero: $name has no time inside the run"
            }
            lappend levels $value
        }
        lappend result $levels
    }
    return $result
}

# Wrong cycles, as messages. Both rails must stay below 0.1 VDD over the
# late precharge, X_T below it over the evaluation, and X_F above 0.9 VDD at
# the end of the evaluation.
proc zero::check {levels values} {
    variable vdd
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    if {[llength $levels] != [llength $values] || [llength $levels] == 0} {
        error "zero: [llength $levels] cycles of levels for [llength $values] values of a"
    }
    set failures {}
    set cycle 0
    foreach cycle_levels $levels value $values {
        lassign $cycle_levels pre_t pre_f eval_t eval_f
        set where "cycle $cycle (a = $value)"
        if {!($pre_t < $low && $pre_f < $low)} {
            lappend failures "$where: X_T [format %.3f $pre_t] V and X_F [format %.3f $pre_f] V in precharge"
        }
        if {!($eval_t < $low)} {
            lappend failures "$where: X_T reaches [format %.3f $eval_t] V in evaluation"
        }
        if {!($eval_f > $high)} {
            lappend failures "$where: X_F at [format %.3f $eval_f] V at the end of evaluation"
        }
        incr cycle
    }
    return $failures
}
