#!/usr/bin/env tclsh
# Characterisation of sc16 cells on their extracted netlists

set here [file dirname [file normalize [info script]]]
source [file join $here cell.tcl]
source [file join $here spice.tcl]
source [file join $here liberty.tcl]

namespace eval char {
    variable slews {0.02 0.05 0.1 0.25 0.6}
    variable loads {0.002 0.005 0.01 0.02 0.04}
    # point of the side-state search and of the setup's reference delay
    variable middle 2
    # start of every first edge, after the operating point
    variable start 0.3
    # time an output is given to settle after its input ramp
    variable settle 2.0
    # setup: the evaluate delay pushed out by this share
    variable pushout 0.1
    variable setup_rounds 8
    variable setup_tolerance 0.0005
    variable rounds 0
}

proc char::levels_of {description state} {
    set levels [dict create]
    foreach pin [cell::input_pins $description] {
        dict set levels $pin [expr {[dict exists $state $pin] ? [dict get $state $pin] : 0}]
    }
    return $levels
}

# Run builders. Times are in ns; every run starts from the operating point
# of its initial levels.

# The evaluate pin rises and falls once with the same transition, so one run
# times the evaluate arc and the precharge reset of the output.
proc char::precharge_run {description output state slew load} {
    variable start
    variable settle
    set clock [dict get $description outputs $output clock]
    set fall_start [expr {$start + [spice::ramp $slew] + $settle}]
    set edges [list [list $start $slew 1] [list $fall_start $slew 0]]
    set rise [dict create kind rise input $clock output $output edge $start until $fall_start slew $slew load $load]
    set fall [dict create kind fall input $clock output $output edge $fall_start slew $slew load $load]
    dict create levels [levels_of $description $state] edges [dict create $clock $edges] \
        load_pf $load stop_ns [expr {$fall_start + [spice::ramp $slew] + $settle}] \
        vectors [list "v($clock)" "v($output)" "i(vVPWR)"] \
        measure [dict create kind cycle rise $rise fall $fall]
}

proc char::data_run {description output pin state slew load} {
    variable start
    variable settle
    variable slews
    variable middle
    set clock [dict get $description outputs $output clock]
    set rise [lindex $slews $middle]
    set data_start [expr {$start + [spice::ramp $rise] + 1.0}]
    dict create levels [levels_of $description $state] \
        edges [dict create $clock [list [list $start $rise 1]] $pin [list [list $data_start $slew 1]]] \
        load_pf $load stop_ns [expr {$data_start + [spice::ramp $slew] + $settle}] \
        vectors [list "v($pin)" "v($output)" "i(vVPWR)"] \
        measure [dict create kind rise input $pin output $output edge $data_start slew $slew load $load]
}

# The data rail rises offset ns after the evaluate edge, both timed at 50 %.
proc char::setup_run {description output pin state data_slew clock_slew load offset} {
    variable start
    variable settle
    set clock [dict get $description outputs $output clock]
    set lead 2.0
    set clock_start [expr {$start + $lead}]
    set clock_half [expr {$clock_start + 0.5 * [spice::ramp $clock_slew]}]
    set data_start [expr {$clock_half + $offset - 0.5 * [spice::ramp $data_slew]}]
    if {$data_start < 0.05} {
        error "setup offset $offset ns starts the data ramp before the run"
    }
    set stop [expr {max($clock_start + [spice::ramp $clock_slew], $data_start + [spice::ramp $data_slew]) + $settle}]
    dict create levels [levels_of $description $state] \
        edges [dict create $clock [list [list $clock_start $clock_slew 1]] $pin [list [list $data_start $data_slew 1]]] \
        load_pf $load stop_ns $stop \
        vectors [list "v($clock)" "v($output)" "i(vVPWR)"] \
        measure [dict create kind rise input $clock output $output edge $clock_start slew $clock_slew load $load]
}

# A static arc: the pin rises and falls once, and the output follows.
proc char::toggle_run {description output pin state slew load} {
    variable start
    variable settle
    set levels [levels_of $description $state]
    dict set levels $pin 0
    set fall [expr {$start + [spice::ramp $slew] + $settle}]
    dict create levels $levels edges [dict create $pin [list [list $start $slew 1] [list $fall $slew 0]]] \
        load_pf $load stop_ns [expr {$fall + [spice::ramp $slew] + $settle}] \
        vectors [list "v($pin)" "v($output)" "i(vVPWR)"] \
        measure [dict create kind toggle input $pin output $output rise $start fall $fall slew $slew load $load]
}

# Runs of one operation each, for the energy per operation, with the load
# on every output. A precharge cell evaluates each valid word once from the
# spacer and precharges again, with the data ahead of its evaluate pins. A
# static cell steps from one input word to the next, every ordered pair
# once. The window is the 4 ns cycle of the energy bench, and each run
# checks its outputs before and after the step.
proc char::operation_runs {description load} {
    variable slews
    variable middle
    set slew [lindex $slews $middle]
    set outputs [cell::output_pins $description]
    set vectors [concat [lmap output $outputs {string cat v( $output )}] [list "i(vVPWR)"]]
    set runs {}
    if {[dict get $description kind] eq "precharge"} {
        set pairs [dict size [dict get $description pairs]]
        foreach data [cell::data_states $description] {
            if {[llength [lsearch -all -exact [dict values $data] 1]] != $pairs} continue
            set edges [dict create]
            dict for {pin level} $data {
                if {$level} {
                    dict set edges $pin [list [list 0.4 $slew 1] [list 3.2 $slew 0]]
                }
            }
            foreach clock [dict get $description clocks] {
                dict set edges $clock [list [list 1.0 $slew 1] [list 3.0 $slew 0]]
            }
            set checks {}
            foreach output $outputs {
                lappend checks $output [cell::evaluate [dict get $description outputs $output function] $data] 2.9 $output 0 4.1
            }
            lappend runs [dict create levels [levels_of $description {}] edges $edges load_pf $load stop_ns 4.2 \
                vectors $vectors measure [dict create kind supply from 0.2 to 4.2 checks $checks]]
        }
        return $runs
    }
    set pins [cell::input_pins $description]
    foreach first [cell::words $pins] {
        foreach second [cell::words $pins] {
            set edges [dict create]
            dict for {pin level} $second {
                if {$level != [dict get $first $pin]} {
                    dict set edges $pin [list [list 1.0 $slew $level]]
                }
            }
            set checks {}
            foreach output $outputs {
                set function [dict get $description outputs $output function]
                lappend checks $output [cell::evaluate $function $first] 0.9 $output [cell::evaluate $function $second] 4.1
            }
            lappend runs [dict create levels $first edges $edges load_pf $load stop_ns 4.2 \
                vectors $vectors measure [dict create kind supply from 0.2 to 4.2 checks $checks]]
        }
    }
    return $runs
}

# Input charge over a ramp of one pin up and down. Evaluate pins that are
# high in the state rise first, so the inner nodes start precharged.
proc char::capacitance_run {description pin state} {
    variable start
    variable slews
    variable loads
    variable middle
    set slew [lindex $slews $middle]
    set levels [levels_of $description $state]
    set edges [dict create]
    set pin_start $start
    foreach clock [dict get $description clocks] {
        if {$clock ne $pin && [dict get $levels $clock]} {
            dict set levels $clock 0
            dict set edges $clock [list [list $start $slew 1]]
            set pin_start [expr {$start + [spice::ramp $slew] + 1.0}]
        }
    }
    set fall [expr {$pin_start + [spice::ramp $slew] + 2.0}]
    dict set edges $pin [list [list $pin_start $slew 1] [list $fall $slew 0]]
    dict create levels $levels edges $edges load_pf [lindex $loads $middle] \
        stop_ns [expr {$fall + [spice::ramp $slew] + 2.0}] \
        vectors [list "i(v$pin)" "i(vVPWR)"] \
        measure [dict create kind charge input $pin rise $pin_start fall $fall slew $slew]
}

# Supply current at the operating point of a state.
proc char::leakage_run {description state} {
    variable loads
    variable middle
    dict create levels [levels_of $description $state] edges {} load_pf [lindex $loads $middle] \
        analysis op vectors [list "i(vVPWR)" "i(vVPB)"] measure [dict create kind leakage]
}

# Every run goes to one of the workers, in turn.
proc char::simulate {context runs} {
    variable rounds
    set round [incr rounds]
    set workers [dict get $context workers]
    set count [llength $workers]
    set vdd [dict get $context corner vdd]
    set description [dict get $context description]
    set inputs [cell::input_pins $description]
    set outputs [cell::output_pins $description]
    set commands [lrepeat $count {}]
    set paths {}
    set index 0
    foreach run $runs {
        set worker [expr {$index % $count}]
        set name "r${round}_$index"
        dict set run name $name
        set lines [concat [lindex $commands $worker] [spice::run_commands $vdd $inputs $outputs $run]]
        lset commands $worker $lines
        set path [file join [dict get [lindex $workers $worker] folder] $name.txt]
        file delete $path
        lappend paths $path
        incr index
    }
    spice::run_round $workers $commands
    set results {}
    foreach run $runs path $paths {
        set least [expr {[dict exists $run analysis] ? 1 : 3}]
        if {[catch {measure $context $run [spice::read_waves $path [concat time [dict get $run vectors]] $least]} result]} {
            error "[file tail $path]: $result"
        }
        lappend results $result
        file delete $path
    }
    return $results
}

# a saved vector by kind (v or i) and name, as ngspice lowercases it
proc char::vector {waves kind name} {
    set key "$kind\([string tolower $name]\)"
    foreach saved [dict keys $waves] {
        if {[string tolower $saved] eq $key} {
            return [dict get $waves $saved]
        }
    }
    error "no vector $kind\($name\) in the waves"
}

proc char::wave {waves pin} {
    vector $waves v $pin
}

proc char::current {waves source} {
    vector $waves i $source
}

# delay, transition and internal energy of one run, in ns and pJ
proc char::measure {context run waves} {
    set vdd [dict get $context corner vdd]
    set measure [dict get $run measure]
    set times [dict get $waves time]
    set power_current [lmap value [current $waves vVPWR] {expr {-$value}}]
    switch -- [dict get $measure kind] {
        rise - fall {
            set direction [dict get $measure kind]
            set input [dict get $measure input]
            set edge [expr {[dict get $measure edge] * 1e-9}]
            set input_direction [expr {$direction eq "fall" && $input in [dict get $context description clocks] ? "fall" : "rise"}]
            set input_half [spice::cross $times [wave $waves $input] [expr {0.5 * $vdd}] $input_direction [expr {$edge - 1e-12}]]
            set output [wave $waves [dict get $measure output]]
            set half [spice::cross $times $output [expr {0.5 * $vdd}] $direction $edge]
            set first [expr {$direction eq "rise" ? $spice::low : $spice::high}]
            set last [expr {$direction eq "rise" ? $spice::high : $spice::low}]
            set t_first [spice::cross $times $output [expr {$first * $vdd}] $direction $edge]
            set t_last [spice::cross $times $output [expr {$last * $vdd}] $direction $edge]

            # window up to the next edge of the run, else its end
            set end [expr {[dict exists $measure until] ? [dict get $measure until] * 1e-9 : [lindex $times end]}]
            set settled [spice::value_at $times $output $end]
            if {abs($settled - ($direction eq "rise" ? $vdd : 0.0)) > 0.1 * $vdd} {
                error "[dict get $measure output] ends at [format %.3f $settled] V"
            }
            set leakage [spice::tail_mean $times $power_current 0.2e-9 $end]
            set charge [expr {[spice::integral $times $power_current $edge $end] - $leakage * ($end - $edge)}]
            set energy [expr {$charge * $vdd}]
            if {$direction eq "rise"} {
                set energy [expr {$energy - [dict get $measure load] * 1e-12 * $vdd * $vdd}]
            }
            return [dict create delay [expr {($half - $input_half) * 1e9}] \
                transition [expr {($t_last - $t_first) * 1e9}] energy [expr {$energy * 1e12}]]
        }
        cycle {
            set result [dict create]
            foreach edge {rise fall} {
                dict set result $edge [measure $context [dict replace $run measure [dict get $measure $edge]] $waves]
            }
            return $result
        }
        toggle {
            set input [wave $waves [dict get $measure input]]
            set name [dict get $measure output]
            set output [wave $waves $name]
            set half [expr {0.5 * $vdd}]
            set rise [expr {[dict get $measure rise] * 1e-9}]
            set fall [expr {[dict get $measure fall] * 1e-9}]
            set end [lindex $times end]
            set result [dict create]
            foreach {direction time until} [list rise $rise $fall fall $fall $end] {
                set input_half [spice::cross $times $input $half $direction [expr {$time - 1e-12}]]
                set start_level [expr {[lindex $output [lsearch -bisect -real $times $time]] > $half}]
                set output_direction [expr {$start_level ? "fall" : "rise"}]
                set level [lindex $output [lsearch -bisect -real $times $until]]
                if {abs($level - ($start_level ? 0.0 : $vdd)) > 0.1 * $vdd} {
                    error "$name ends its $output_direction at [format %.3f $level] V"
                }
                set output_half [spice::cross $times $output $half $output_direction $time]
                set first [expr {$start_level ? $spice::high : $spice::low}]
                set last [expr {$start_level ? $spice::low : $spice::high}]
                set t_first [spice::cross $times $output [expr {$first * $vdd}] $output_direction $time]
                set t_last [spice::cross $times $output [expr {$last * $vdd}] $output_direction $time]

                # leakage of the settled state, over the end of the window
                set leakage [spice::tail_mean $times $power_current 0.2e-9 $until]
                set charge [expr {[spice::integral $times $power_current $time $until] - $leakage * ($until - $time)}]
                set energy [expr {$charge * $vdd}]
                if {$output_direction eq "rise"} {
                    set energy [expr {$energy - [dict get $measure load] * 1e-12 * $vdd * $vdd}]
                }
                dict set result ${output_direction}_delay [expr {($output_half - $input_half) * 1e9}]
                dict set result ${output_direction}_transition [expr {($t_last - $t_first) * 1e9}]
                dict set result ${output_direction}_energy [expr {$energy * 1e12}]
            }
            if {![dict exists $result rise_delay] || ![dict exists $result fall_delay]} {
                error "$name does not rise and fall once"
            }
            return $result
        }
        charge {
            set input [dict get $measure input]
            set current [lmap value [current $waves v$input] {expr {-$value}}]
            set rise [expr {[dict get $measure rise] * 1e-9}]
            set fall [expr {[dict get $measure fall] * 1e-9}]
            set end [lindex $times end]
            set up [spice::integral $times $current $rise $fall]
            set down [expr {-[spice::integral $times $current $fall $end]}]
            set leakage [spice::tail_mean $times $power_current 0.2e-9]
            set supply_up [expr {([spice::integral $times $power_current $rise $fall] - $leakage * ($fall - $rise)) * $vdd}]
            set supply_down [expr {([spice::integral $times $power_current $fall $end] - $leakage * ($end - $fall)) * $vdd}]
            return [dict create rise_capacitance [expr {$up / $vdd * 1e12}] \
                fall_capacitance [expr {$down / $vdd * 1e12}] \
                rise_energy [expr {$supply_up * 1e12}] fall_energy [expr {$supply_down * 1e12}]]
        }
        supply {
            foreach {pin level time} [dict get $measure checks] {
                set value [spice::value_at $times [wave $waves $pin] [expr {$time * 1e-9}]]
                if {abs($value - $level * $vdd) > 0.1 * $vdd} {
                    error "$pin is at [format %.3f $value] V at $time ns, not at $level"
                }
            }
            set charge [spice::integral $times $power_current [expr {[dict get $measure from] * 1e-9}] [expr {[dict get $measure to] * 1e-9}]]
            return [dict create energy [expr {$charge * $vdd * 1e12}]]
        }
        leakage {
            set total 0.0
            foreach source {vVPWR vVPB} {
                set total [expr {$total - [lindex [current $waves $source] 0] * $vdd}]
            }
            return [dict create leakage [expr {$total * 1e9}]]
        }
    }
    error "unknown measurement [dict get $measure kind]"
}

# Arcs of a precharge cell: evaluate and precharge-reset arcs from each
# output's evaluate pin, and a rising arc from each data rail it reads.
proc char::arcs {description} {
    set arcs {}
    foreach output [cell::output_pins $description] {
        set clock [dict get $description outputs $output clock]
        lappend arcs [dict create output $output related $clock type rising_edge \
            states [cell::clock_side_states $description $output]]
        lappend arcs [dict create output $output related $clock type falling_edge \
            states [cell::clock_side_states $description $output]]
        foreach pin [cell::data_arcs $description $output] {
            lappend arcs [dict create output $output related $pin type combinational \
                states [cell::data_side_states $description $output $pin]]
        }
    }
    return $arcs
}

proc char::arc_run {description arc state slew load} {
    set output [dict get $arc output]
    switch -- [dict get $arc type] {
        rising_edge - falling_edge {return [precharge_run $description $output $state $slew $load]}
        combinational {return [data_run $description $output [dict get $arc related] $state $slew $load]}
    }
    error "unknown arc type [dict get $arc type]"
}

# figures of an arc from the result of its run
proc char::arc_figures {arc result} {
    switch -- [dict get $arc type] {
        rising_edge {return [dict get $result rise]}
        falling_edge {return [dict get $result fall]}
        combinational {return $result}
    }
    error "unknown arc type [dict get $arc type]"
}

# index of the slowest of a list of delays; the first one wins a tie
proc char::slowest {delays} {
    if {![llength $delays]} {
        error "no delay to choose from"
    }
    set best 0
    for {set index 1} {$index < [llength $delays]} {incr index} {
        if {[lindex $delays $index] > [lindex $delays $best]} {
            set best $index
        }
    }
    return $best
}

# Tables of an arc from the runs of its side states, each a list of results
# over the grid, slews outer and loads inner. At every point the slowest state
# gives the delay, and its run the transition. The energy table is that of
# the state that is slowest at the middle point, which comes back too: the
# states' energies differ by up to eight times (a data rail can fire both
# outputs when the other evaluate pin is high), and a table that jumps
# between them where the slowest state changes would model no operation. The
# prefix picks an edge of a toggle run (rise_ or fall_).
proc char::worst_tables {states grids prefix} {
    variable slews
    variable loads
    variable middle
    if {[llength $states] != [llength $grids]} {
        error "[llength $grids] grids of runs for [llength $states] side states"
    }
    set points [expr {[llength $slews] * [llength $loads]}]
    foreach grid $grids {
        if {[llength $grid] != $points} {
            error "[llength $grid] runs in a grid of $points points"
        }
    }
    set chosen {}
    for {set point 0} {$point < $points} {incr point} {
        lappend chosen [slowest [lmap grid $grids {dict get [lindex $grid $point] ${prefix}delay}]]
    }
    set reference [lindex $chosen [expr {$middle * [llength $loads] + $middle}]]
    set tables [dict create state [lindex $states $reference]]
    foreach kind {delay transition energy} {
        set table {}
        set point 0
        foreach slew $slews {
            set row {}
            foreach load $loads {
                set state [expr {$kind eq "energy" ? $reference : [lindex $chosen $point]}]
                lappend row [dict get [lindex $grids $state $point] $prefix$kind]
                incr point
            }
            lappend table $row
        }
        dict set tables $kind $table
    }
    return $tables
}

# States of a pin's charge: precharge first, then evaluating with every
# other pair at spacer, so that no output moves.
proc char::capacitance_states {description pin} {
    set clocks [dict get $description clocks]
    set low [dict create]
    set high [dict create]
    foreach clock $clocks {
        dict set low $clock 0
        dict set high $clock 1
    }
    if {$pin in $clocks} {
        return [list $low]
    }
    return [list $low $high]
}

# leakage states: every data word in precharge, and every valid word evaluated
proc char::leakage_states {description} {
    set pairs [dict size [dict get $description pairs]]
    set states {}
    foreach data [cell::data_states $description] {
        set valid [expr {[llength [lsearch -all -exact [dict values $data] 1]] == $pairs}]
        foreach level {0 1} {
            if {$level && !$valid} continue
            set state $data
            foreach clock [dict get $description clocks] {
                dict set state $clock $level
            }
            lappend states $state
        }
    }
    return $states
}

proc char::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc char::precharge_cell {context} {
    variable slews
    variable loads
    set description [dict get $context description]

    # every arc in every side state at every point; the evaluate and reset
    # arcs of an output share their runs
    set arcs [arcs $description]
    set runs {}
    set first [dict create]
    foreach arc $arcs {
        set key [list [dict get $arc output] [dict get $arc related]]
        if {[dict exists $first $key]} continue
        dict set first $key [llength $runs]
        foreach state [dict get $arc states] {
            foreach slew $slews {
                foreach load $loads {
                    lappend runs [arc_run $description $arc $state $slew $load]
                }
            }
        }
    }
    set table_runs [llength $runs]

    # capacitance and leakage
    set capacitance_pins {}
    foreach pin [cell::input_pins $description] {
        foreach state [capacitance_states $description $pin] {
            lappend runs [capacitance_run $description $pin $state]
            lappend capacitance_pins $pin
        }
    }
    set leakage_states [leakage_states $description]
    foreach state $leakage_states {
        lappend runs [leakage_run $description $state]
    }
    set results [simulate $context $runs]

    set timed {}
    foreach arc $arcs {
        set index [dict get $first [list [dict get $arc output] [dict get $arc related]]]
        set grids {}
        foreach state [dict get $arc states] {
            set grid {}
            foreach slew $slews {
                foreach load $loads {
                    lappend grid [arc_figures $arc [lindex $results $index]]
                    incr index
                }
            }
            lappend grids $grid
        }
        lappend timed [dict merge $arc [worst_tables [dict get $arc states] $grids {}]]
    }
    set index $table_runs
    set pins [dict create]
    foreach pin $capacitance_pins {
        dict lappend pins $pin [lindex $results $index]
        incr index
    }
    set leakage {}
    foreach state $leakage_states {
        lappend leakage [dict get [lindex $results $index] leakage]
        incr index
    }

    set setups [setups context $timed]

    set pin_results [dict create]
    dict for {pin list} $pins {
        set rise [mean [lmap result $list {dict get $result rise_capacitance}]]
        set fall [mean [lmap result $list {dict get $result fall_capacitance}]]
        # a pin's own energy is taken where it moves freely, in precharge
        set rise_energy [dict get [lindex $list 0] rise_energy]
        set fall_energy [dict get [lindex $list 0] fall_energy]
        dict set pin_results $pin [dict create rise_capacitance $rise fall_capacitance $fall \
            capacitance [expr {0.5 * ($rise + $fall)}] rise_energy $rise_energy fall_energy $fall_energy]
    }
    dict create name [dict get $description name] arcs $timed setups $setups pins $pin_results \
        leakage [mean $leakage]
}

# Arcs of a static cell: each input that moves an output, with its side states
proc char::static_arcs {description} {
    set arcs {}
    foreach output [cell::output_pins $description] {
        foreach pin [cell::input_pins $description] {
            set states [cell::static_side_states $description $output $pin]
            if {![llength $states]} continue
            lappend arcs [dict create output $output related $pin type combinational \
                sense [cell::timing_sense $description $output $pin] states $states]
        }
    }
    return $arcs
}

# states of an input's charge: those in which it moves an output
proc char::static_capacitance_states {description pin} {
    set states {}
    foreach output [cell::output_pins $description] {
        foreach state [cell::static_side_states $description $output $pin] {
            if {$state ni $states} {
                lappend states $state
            }
        }
    }
    if {![llength $states]} {
        return [list [dict create]]
    }
    return $states
}

proc char::static_cell {context} {
    variable slews
    variable loads
    set description [dict get $context description]

    # every arc in every side state at every point
    set arcs [static_arcs $description]
    set runs {}
    foreach arc $arcs {
        foreach state [dict get $arc states] {
            foreach slew $slews {
                foreach load $loads {
                    lappend runs [toggle_run $description [dict get $arc output] [dict get $arc related] $state $slew $load]
                }
            }
        }
    }
    set table_runs [llength $runs]

    # capacitance and leakage
    set capacitance_pins {}
    foreach pin [cell::input_pins $description] {
        foreach state [static_capacitance_states $description $pin] {
            lappend runs [capacitance_run $description $pin $state]
            lappend capacitance_pins $pin
        }
    }
    set leakage_states [cell::words [cell::input_pins $description]]
    foreach state $leakage_states {
        lappend runs [leakage_run $description $state]
    }
    set results [simulate $context $runs]

    # rise and fall each from the slowest state at every point, so a
    # non-unate arc can take them from different states
    set index 0
    set timed {}
    foreach arc $arcs {
        set grids {}
        foreach state [dict get $arc states] {
            lappend grids [lrange $results $index [expr {$index + [llength $slews] * [llength $loads] - 1}]]
            incr index [expr {[llength $slews] * [llength $loads]}]
        }
        foreach edge {rise fall} {
            dict set arc $edge [worst_tables [dict get $arc states] $grids ${edge}_]
        }
        lappend timed $arc
    }
    set pins [dict create]
    foreach pin $capacitance_pins {
        dict lappend pins $pin [lindex $results $index]
        incr index
    }
    set leakage {}
    foreach state $leakage_states {
        lappend leakage [list $state [dict get [lindex $results $index] leakage]]
        incr index
    }

    set pin_results [dict create]
    dict for {pin list} $pins {
        set rise [mean [lmap result $list {dict get $result rise_capacitance}]]
        set fall [mean [lmap result $list {dict get $result fall_capacitance}]]
        dict set pin_results $pin [dict create rise_capacitance $rise fall_capacitance $fall \
            capacitance [expr {0.5 * ($rise + $fall)}]]
    }
    dict create name [dict get $description name] arcs $timed setups {} pins $pin_results \
        leakage [mean [lmap entry $leakage {lindex $entry 1}]] leakage_states $leakage
}

# Setup of each data rail to each evaluate pin whose outputs read it: the
# offset at which the evaluate delay is pushed out by the set share. The
# state is the one in which the data arc of the pin is slowest at the middle
# point; of the outputs, the one with the longest setup there sets the table.
proc char::setups {contextName arcs} {
    upvar 1 $contextName context
    variable slews
    variable middle
    set description [dict get $context description]
    set slew [lindex $slews $middle]

    set candidates {}
    foreach arc $arcs {
        if {[dict get $arc type] ne "combinational"} continue
        set output [dict get $arc output]
        set pin [dict get $arc related]
        set clock [dict get $description outputs $output clock]
        lappend candidates [dict create pin $pin clock $clock output $output state [dict get $arc state] \
            data_delays [lmap row [dict get $arc delay] {lindex $row $middle}]]
    }

    set points {}
    foreach candidate $candidates {
        lappend points [dict merge $candidate [dict create data_slew $slew clock_slew $slew \
            data_delay [lindex [dict get $candidate data_delays] $middle]]]
    }
    set solved [solve_setups context $points]

    set best [dict create]
    foreach point $solved {
        set key "[dict get $point pin] [dict get $point clock]"
        if {![dict exists $best $key] || [dict get $point setup] > [dict get $best $key setup]} {
            dict set best $key $point
        }
    }

    set points {}
    dict for {key choice} $best {
        foreach data_index [lsearch -all $slews *] {
            foreach clock_slew $slews {
                lappend points [dict merge $choice [dict create data_slew [lindex $slews $data_index] \
                    clock_slew $clock_slew data_delay [lindex [dict get $choice data_delays] $data_index]]]
            }
        }
    }
    set solved [solve_setups context $points]

    set result {}
    set index 0
    dict for {key choice} $best {
        set table {}
        foreach data_slew $slews {
            set row {}
            foreach clock_slew $slews {
                lappend row [dict get [lindex $solved $index] setup]
                incr index
            }
            lappend table $row
        }
        lappend result [dict create pin [dict get $choice pin] related [dict get $choice clock] \
            output [dict get $choice output] state [dict get $choice state] table $table]
    }
    return $result
}

# Next offset to try: a secant step from the last two tries, with the slope
# held between bounds because the delay is flat while the data is early, and
# a halving step once the target is bracketed.
proc char::next_offset {tries target} {
    lassign [lindex $tries end] offset delay
    set error [expr {$delay - $target}]
    set slope 1.0
    if {[llength $tries] >= 2} {
        lassign [lindex $tries end-1] previous_offset previous_delay
        if {$offset != $previous_offset} {
            set slope [expr {($delay - $previous_delay) / ($offset - $previous_offset)}]
        }
    }
    set slope [expr {min(1.5, max(0.2, $slope))}]
    set next [expr {$offset - $error / $slope}]
    lassign [bracket $tries $target] early late
    if {$early ne "" && $late ne "" && ($next <= $early || $next >= $late)} {
        set next [expr {0.5 * ($early + $late)}]
    }
    return $next
}

# latest offset below the target and earliest above it
proc char::bracket {tries target} {
    set early {}
    set late {}
    foreach try $tries {
        lassign $try offset delay
        if {$delay < $target && ($early eq "" || $offset > $early)} {
            set early $offset
        }
        if {$delay >= $target && ($late eq "" || $offset < $late)} {
            set late $offset
        }
    }
    list $early $late
}

proc char::solve_setups {contextName points} {
    upvar 1 $contextName context
    variable loads
    variable middle
    variable pushout
    variable setup_rounds
    variable setup_tolerance
    set description [dict get $context description]
    set load [lindex $loads $middle]

    # reference delay with the data long before the edge, which the data
    # slew does not change
    set keys {}
    set runs {}
    foreach point $points {
        set key [list [dict get $point output] [dict get $point pin] [dict get $point state] [dict get $point clock_slew]]
        if {$key in $keys} continue
        lappend keys $key
        lappend runs [setup_run $description [dict get $point output] [dict get $point pin] \
            [dict get $point state] [lindex $char::slews $middle] [dict get $point clock_slew] $load -1.5]
    }
    set references [dict create]
    foreach key $keys result [simulate $context $runs] {
        dict set references $key [dict get $result delay]
    }
    set states {}
    foreach point $points {
        set reference [dict get $references [list [dict get $point output] [dict get $point pin] [dict get $point state] [dict get $point clock_slew]]]
        set target [expr {(1.0 + $pushout) * $reference}]
        set offset [expr {$target - [dict get $point data_delay]}]
        lappend states [dict merge $point [dict create reference $reference target $target tries {} next $offset done 0]]
    }

    for {set round 0} {$round < $setup_rounds} {incr round} {
        set open [lsearch -all -exact [lmap state $states {dict get $state done}] 0]
        if {![llength $open]} break
        set runs {}
        foreach index $open {
            set state [lindex $states $index]
            lappend runs [setup_run $description [dict get $state output] [dict get $state pin] \
                [dict get $state state] [dict get $state data_slew] [dict get $state clock_slew] \
                $load [dict get $state next]]
        }
        set results [simulate $context $runs]
        foreach index $open result $results {
            set state [lindex $states $index]
            set offset [dict get $state next]
            set delay [dict get $result delay]
            dict lappend state tries [list $offset $delay]
            lassign [bracket [dict get $state tries] [dict get $state target]] early late
            if {abs($delay - [dict get $state target]) <= $setup_tolerance} {
                dict set state done 1
                dict set state setup [expr {-$offset}]
            } elseif {$early ne "" && $late ne "" && $late - $early <= $setup_tolerance} {
                # the delay moves in steps of the time step here
                dict set state done 1
                dict set state setup [expr {-0.5 * ($early + $late)}]
            } else {
                dict set state next [next_offset [dict get $state tries] [dict get $state target]]
            }
            lset states $index $state
        }
    }
    foreach state $states {
        if {![dict get $state done]} {
            error "setup of [dict get $state pin] to [dict get $state clock] not found in $setup_rounds rounds: [dict get $state tries]"
        }
    }
    return $states
}

proc char::lef_area {path cell} {
    lassign [lef_size $path $cell] width height
    expr {$width * $height}
}

proc char::lef_size {path cell} {
    set text [cell::read_file $path LEF]
    set inside 0
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "MACRO"} {
            set inside [expr {[lindex $line 1] eq $cell}]
        } elseif {$inside && [lindex $line 0] eq "SIZE" && [lindex $line 2] eq "BY"} {
            set width [lindex $line 1]
            set height [lindex $line 3]
            if {[string is double -strict $width] && [string is double -strict $height]} {
                return [list $width $height]
            }
        }
    }
    error "LEF $path gives no size of $cell"
}

# Starts the workers of a cell, one folder each, calls the command with the
# run context, and stops them whatever the command did.
proc char::with_workers {corner description netlist folder workers command} {
    set name [dict get $description name]
    set ports [spice::subckt_ports $netlist $name]
    set pool {}
    for {set worker 0} {$worker < $workers} {incr worker} {
        set worker_folder [file join $folder w$worker]
        file mkdir $worker_folder
        set circuit [file join $worker_folder circuit.sp]
        spice::write_circuit $circuit $corner $netlist $name $ports \
            [cell::input_pins $description] [cell::output_pins $description] \
            [dict get $description supplies]
        lappend pool [spice::start $worker_folder $circuit]
    }
    set context [dict create corner $corner description $description workers $pool]
    set failed [catch {{*}$command $context} result options]
    spice::stop $pool
    if {$failed} {
        return -options $options $result
    }
    return $result
}

# Measured figures of a cell in a fresh run folder; a tap has none.
proc char::characterise {corner description netlist folder workers} {
    variable loads
    set kind [dict get $description kind]
    if {$kind eq "tap"} {
        return [dict create]
    }
    set commands {precharge char::precharge_cell static char::static_cell}
    if {![dict exists $commands $kind]} {
        error "[dict get $description name] is of unknown kind $kind"
    }
    set cell_loads [cell_loads $description]
    file delete -force $folder
    file mkdir $folder

    # a cell with its own load axis runs on it, and the library's comes back after
    set library_loads $loads
    set loads $cell_loads
    set failed [catch {with_workers $corner $description $netlist $folder $workers [dict get $commands $kind]} result options]
    set loads $library_loads
    if {$failed} {
        return -options $options $result
    }
    dict set result loads $cell_loads
    return $result
}

# Load axis of a cell, pF. A cell that drives a long line gives its own in
# the description, as many points as the library's and rising, so that the
# middle point and the 10 fF look-up of the models stay on the axis.
proc char::cell_loads {description} {
    variable loads
    variable middle
    if {![dict exists $description loads]} {
        return $loads
    }
    set name [dict get $description name]
    set given [dict get $description loads]
    if {[llength $given] != [llength $loads]} {
        error "$name gives [llength $given] loads, not [llength $loads]"
    }
    set previous 0.0
    foreach load $given {
        if {![string is double -strict $load] || $load <= $previous} {
            error "$name gives loads that are not positive and rising: $given"
        }
        set previous $load
    }
    if {[lindex $given $middle] != [lindex $loads $middle]} {
        error "$name gives [lindex $given $middle] pF as its middle load, not [lindex $loads $middle]"
    }
    return $given
}

# LEF of a cell: the committed one, else the one built from the layout
proc char::cell_lef {folders name} {
    foreach folder $folders {
        set path [file join $folder $name.lef]
        if {[file readable $path]} {
            return $path
        }
    }
    error "no LEF of $name in [join $folders {, }]"
}

# options ahead of the arguments, each with one value, over the defaults
proc char::options {argv options} {
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        if {![dict exists $options $option]} {
            error "unknown option $option"
        }
        if {$value eq ""} {
            error "option $option has no value"
        }
        dict set options $option [expr {$option eq "-lef" ? [list $value] : $value}]
    }
    list $options $argv
}

proc char::main {argv} {
    set usage "usage: char.tcl ?-netlists DIR? ?-runs DIR? ?-lef DIR? CORNER OUTPUT.lib CELL ..."
    set root [file dirname [file dirname [file normalize [info script]]]]
    set defaults [dict create -netlists [file join $root build extracted] -runs [file join $root build char] \
        -lef [list [file join $root lef] [file join $root build lef]]]
    lassign [options $argv $defaults] options argv
    if {[llength $argv] < 3} {
        error $usage
    }
    set cells [lassign $argv corner_name output]
    set corner [cell::corner $corner_name]
    set workers [expr {[info exists ::env(CHAR_WORKERS)] ? $::env(CHAR_WORKERS) : [exec nproc]}]
    set results {}
    foreach name $cells {
        set started [clock milliseconds]
        set description [cell::load [file join $root char cells $name.tcl]]
        set lef [cell_lef [dict get $options -lef] $name]
        set result [dict create name $name area [lef_area $lef $name]]
        set netlist [file join [dict get $options -netlists] $name.spice]
        set folder [file join [dict get $options -runs] $corner_name $name]
        set result [dict merge $result [characterise $corner $description $netlist $folder $workers]]
        dict set result description $description
        lappend results $result
        puts "char: $name at $corner_name in [expr {([clock milliseconds] - $started) / 1000}] s"
    }
    file mkdir [file dirname $output]
    liberty::write $output $corner $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
