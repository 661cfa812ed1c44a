# Figures of the sc16_dpfa_1 energy bench from its ngspice measurements

package provide energy 1.0
source [file join [file dirname [file normalize [info script]]] stats.tcl]

namespace eval energy {
    variable pairs {a b ci}
    variable rails {a_t a_f b_t b_f ci_t ci_f}
    variable outputs {co_t co_f s_t s_f}
    variable transitions 64
}

# ngspice settings of a run folder: one thread
proc energy::spice_settings {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    close $channel
    set ::env(OMP_NUM_THREADS) 1
}

# ngspice in batch mode on one thread, in the deck's folder; returns the log
proc energy::run_ngspice {folder deck} {
    spice_settings $folder
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck -o [file rootname $deck].log > ngspice.out 2>@1} message]
    cd $here
    if {$failed} {
        error "energy: ngspice failed in $folder: $message"
    }
    return [file join $folder [file rootname $deck].log]
}

# de Bruijn sequence B(k, n), FKM algorithm
proc energy::de_bruijn {k n} {
    set a [lrepeat [expr {$k * $n}] 0]
    set sequence {}
    de_bruijn_step 1 1 $k $n a sequence
    return $sequence
}

proc energy::de_bruijn_step {t p k n arrayName sequenceName} {
    upvar $arrayName a $sequenceName sequence
    if {$t > $n} {
        if {$n % $p == 0} {
            foreach symbol [lrange $a 1 $p] { lappend sequence $symbol }
        }
        return
    }
    lset a $t [lindex $a [expr {$t - $p}]]
    de_bruijn_step [expr {$t + 1}] $p $k $n a sequence
    for {set j [expr {[lindex $a [expr {$t - $p}]] + 1}]} {$j < $k} {incr j} {
        lset a $t $j
        de_bruijn_step [expr {$t + 1}] $t $k $n a sequence
    }
}

# Symbols 4A + 2B + CI, one warm-up cycle first (the last symbol of the
# cyclic sequence), so cycles 1 to 64 cover every ordered pair once
proc energy::sequence {} {
    set cyclic [de_bruijn 8 2]
    return [linsert $cyclic 0 [lindex $cyclic end]]
}

proc energy::check_sequence {sequence} {
    variable transitions
    set count [expr {[llength $sequence] - 1}]
    if {$count != $transitions} {
        error "energy: $count transitions in the sequence, not $transitions"
    }
    set seen [dict create]
    for {set cycle 1} {$cycle <= $count} {incr cycle} {
        set from [lindex $sequence [expr {$cycle - 1}]]
        set to [lindex $sequence $cycle]
        foreach symbol [list $from $to] {
            if {![string is integer -strict $symbol] || $symbol < 0 || $symbol > 7} {
                error "energy: '$symbol' is not an input combination"
            }
        }
        if {[dict exists $seen "$from $to"]} {
            error "energy: transition $from to $to appears twice"
        }
        dict set seen "$from $to" $cycle
    }
}

# model header of a run outside the sign-off, which writes its own
proc energy::write_header {path process temperature} {
    global env
    set channel [open $path w]
    puts $channel "* $process, $temperature C"
    puts $channel ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" $process"
    puts $channel ".temp $temperature"
    close $channel
}

# a finite number; Tcl reads nan and inf as doubles
proc energy::number {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

proc energy::bit {symbol pair} {
    switch -- $pair {
        a { return [expr {($symbol >> 2) & 1}] }
        b { return [expr {($symbol >> 1) & 1}] }
        ci { return [expr {$symbol & 1}] }
    }
    error "energy: no pair $pair"
}

proc energy::carry {symbol} {
    expr {([bit $symbol a] + [bit $symbol b] + [bit $symbol ci]) >= 2}
}

proc energy::sum {symbol} {
    expr {[bit $symbol a] ^ [bit $symbol b] ^ [bit $symbol ci]}
}

proc energy::inputs {symbol} {
    return "[bit $symbol a][bit $symbol b][bit $symbol ci]"
}

# rising rail of a pair or output in a cycle
proc energy::rising {symbol signal} {
    switch -- $signal {
        co { set value [carry $symbol] }
        s { set value [sum $symbol] }
        default { set value [bit $symbol $signal] }
    }
    return [expr {$value ? "${signal}_t" : "${signal}_f"}]
}

# measure names, shared by the deck writer and the readers below
proc energy::cell_charge {instance cycle} { return q_${instance}_$cycle }
proc energy::driver_charge {instance rail cycle} { return d_${instance}_${rail}_$cycle }
proc energy::precharged {instance output cycle} { return p_${instance}_${output}_$cycle }
proc energy::evaluated {instance output cycle} { return e_${instance}_${output}_$cycle }
proc energy::delay {instance from output cycle} { return t_${instance}_${from}_${output}_$cycle }
proc energy::pin_charge {instance rail window cycle} { return ${window}_${instance}_${rail}_$cycle }

# Wrong cycles of a dual-rail instance, as messages. Levels are taken at the
# end of each precharge and evaluation, warm-up cycle included.
proc energy::dpfa_failures {values instance sequence vdd} {
    variable outputs
    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    set failures {}
    set cycle 0
    foreach symbol $sequence {
        set where "$instance cycle $cycle (A B CI [inputs $symbol])"
        foreach output $outputs {
            set level [stats::require $values [list [precharged $instance $output $cycle]]]
            if {!($level < $low)} {
                lappend failures "$where: $output at [format %.3f $level] V at the end of precharge"
            }
        }
        foreach output {co s} {
            set on [rising $symbol $output]
            set off [expr {$on eq "${output}_t" ? "${output}_f" : "${output}_t"}]
            lassign [stats::require $values [list [evaluated $instance $on $cycle] [evaluated $instance $off $cycle]]] level_on level_off
            if {!($level_on > $high && $level_off < $low)} {
                lappend failures "$where: $on [format %.3f $level_on] V and $off [format %.3f $level_off] V at the end of evaluation"
            }
        }
        incr cycle
    }
    return $failures
}

# Wrong cycles of the single-rail reference, levels at the end of each cycle
proc energy::fa1_failures {values instance sequence vdd} {
    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    set failures {}
    set cycle 0
    foreach symbol $sequence {
        foreach output {co s} value [list [carry $symbol] [sum $symbol]] {
            set level [stats::require $values [list [evaluated $instance $output $cycle]]]
            if {$value ? !($level > $high) : !($level < $low)} {
                lappend failures "$instance cycle $cycle (A B CI [inputs $symbol]): $output at [format %.3f $level] V, expected $value"
            }
        }
        incr cycle
    }
    return $failures
}

# Cell energy per measured cycle in fJ
proc energy::cell_energies {values instance vdd} {
    variable transitions
    set names {}
    for {set cycle 1} {$cycle <= $transitions} {incr cycle} {
        lappend names [cell_charge $instance $cycle]
    }
    stats::energies [stats::require $values $names] $vdd
}

# fa_1 can hand a little charge back to VPWR in a cycle where its inputs change
# and its outputs hold (0.7 fJ at tt), so its energy is not checked for sign
proc energy::reference_energies {values instance vdd} {
    variable transitions
    set names {}
    for {set cycle 1} {$cycle <= $transitions} {incr cycle} {
        lappend names [cell_charge $instance $cycle]
    }
    set result {}
    foreach charge [stats::require $values $names] {
        if {![number $charge]} {
            error "energy: charge '$charge' is not a number"
        }
        lappend result [expr {-$charge * $vdd * 1e15}]
    }
    return $result
}

# NED and NSD in percent of a list that may hold values of either sign
proc energy::signed_ned {values} {
    set high [tcl::mathfunc::max {*}$values]
    if {$high <= 0} {
        error "energy: largest energy $high is not positive"
    }
    expr {100.0 * ($high - [tcl::mathfunc::min {*}$values]) / $high}
}

proc energy::signed_nsd {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean <= 0} {
        error "energy: mean energy $mean is not positive"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {100.0 * sqrt($sum / [llength $values]) / $mean}
}

# Mean driver charge per cycle of each input rail in fC, as a dict
proc energy::rail_charges {values instance} {
    variable rails
    variable transitions
    set result [dict create]
    foreach rail $rails {
        set names {}
        for {set cycle 1} {$cycle <= $transitions} {incr cycle} {
            lappend names [driver_charge $instance $rail $cycle]
        }
        set total 0.0
        foreach charge [stats::require $values $names] {
            if {![number $charge]} {
                error "energy: driver charge '$charge' is not a number"
            }
            set total [expr {$total - $charge * 1e15}]
        }
        dict set result $rail [expr {$total / $transitions}]
    }
    return $result
}

# Energy drawn by the six driver supplies together in each measured cycle, fJ
proc energy::input_energies {values instance vdd} {
    variable rails
    variable transitions
    set result {}
    for {set cycle 1} {$cycle <= $transitions} {incr cycle} {
        set names {}
        foreach rail $rails {
            lappend names [driver_charge $instance $rail $cycle]
        }
        set charge 0.0
        foreach value [stats::require $values $names] {
            if {![number $value]} {
                error "energy: driver charge '$value' is not a number"
            }
            set charge [expr {$charge + $value}]
        }
        lappend result [lindex [stats::energies [list $charge] $vdd] 0]
    }
    return $result
}

# Delay in ps from the later of the evaluate edge and the last input pair to
# the rising rail of an output, for each measured cycle. The deck measures
# from each of them, and the later start gives the shortest delay.
proc energy::delays {values instance output} {
    variable pairs
    variable transitions
    set line [expr {$output eq "co" ? "ec" : "es"}]
    set result {}
    for {set cycle 1} {$cycle <= $transitions} {incr cycle} {
        set names {}
        foreach from [list $line {*}$pairs] {
            lappend names [delay $instance $from $output $cycle]
        }
        set delays [stats::require $values $names]
        foreach value $delays {
            if {![number $value]} {
                error "energy: delay '$value' is not a number"
            }
        }
        lappend result [expr {[tcl::mathfunc::min {*}$delays] * 1e12}]
    }
    return $result
}

proc energy::spread {values} {
    if {[llength $values] == 0} {
        error "energy: empty list"
    }
    foreach value $values {
        if {![number $value]} {
            error "energy: '$value' is not a number"
        }
    }
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}

# Figures of one instance from its per-cycle lists, kind dpfa or fa1
proc energy::instance_figures {kind energies {inputs {}} {carry_delays {}} {sum_delays {}}} {
    variable transitions
    set lists [list energies $energies]
    if {$kind eq "dpfa"} {
        lappend lists inputs $inputs carry $carry_delays sum $sum_delays
    } elseif {$kind ne "fa1"} {
        error "energy: no kind $kind"
    }
    foreach {name list} $lists {
        if {[llength $list] != $transitions} {
            error "energy: [llength $list] cycles of $name, not $transitions"
        }
        foreach value $list {
            if {![number $value]} {
                error "energy: '$value' in $name is not a number"
            }
        }
    }
    if {$kind eq "fa1"} {
        return [dict create energies $energies ned [signed_ned $energies] nsd [signed_nsd $energies] \
            mean [expr {[tcl::mathop::+ {*}$energies] / double($transitions)}]]
    }
    dict create energies $energies inputs $inputs carry $carry_delays sum $sum_delays \
        ned [stats::ned $energies] nsd [stats::nsd $energies] mean [stats::mean $energies] \
        input_spread [spread $inputs] carry_spread [spread $carry_delays] sum_spread [spread $sum_delays]
}

# Library figures from the figures of every instance. Each instance is a dict
# with name, kind (dpfa, fa1 or fa1_schematic), period and order, and results
# maps its name to its instance_figures. The ratios are taken to fa1, the
# extracted fa_1. Periods are judged apart, because the long cycle adds the
# leakage of a whole microsecond to every cycle, and the worst one counts.
proc energy::figures {instances results} {
    set periods {}
    foreach instance $instances {
        dict with instance {}
        if {$period ni $periods} {
            lappend periods $period
        }
        if {![dict exists $results $name]} {
            error "energy: no results for $name"
        }
    }

    set figures [dict create]
    foreach period $periods {
        set cell {}
        set reference {}
        set schematic {}
        foreach instance $instances {
            if {[dict get $instance period] ne $period} {
                continue
            }
            set figures_of_instance [dict get $results [dict get $instance name]]
            switch -- [dict get $instance kind] {
                dpfa { lappend cell $figures_of_instance }
                fa1 { lappend reference $figures_of_instance }
                fa1_schematic { lappend schematic $figures_of_instance }
                default { error "energy: no kind [dict get $instance kind]" }
            }
        }
        if {[llength $cell] == 0 || [llength $reference] != 1 || [llength $schematic] > 1} {
            error "energy: period $period needs sc16_dpfa_1 instances, exactly one fa_1 instance and at most one schematic fa_1"
        }
        set reference [lindex $reference 0]

        set ned [tcl::mathfunc::max {*}[lmap item $cell {dict get $item ned}]]
        set nsd [tcl::mathfunc::max {*}[lmap item $cell {dict get $item nsd}]]
        set reference_ned [dict get $reference ned]
        set reference_nsd [dict get $reference nsd]
        set energies [concat {*}[lmap item $cell {dict get $item energies}]]
        set inputs [concat {*}[lmap item $cell {dict get $item inputs}]]
        set carry [concat {*}[lmap item $cell {dict get $item carry}]]
        set sum [concat {*}[lmap item $cell {dict get $item sum}]]

        set row [dict create \
            dpfa_ned_pct $ned \
            dpfa_nsd_pct $nsd \
            fa1_ned_pct $reference_ned \
            fa1_nsd_pct $reference_nsd \
            dpfa_ned_over_fa1 [expr {$ned / $reference_ned}] \
            dpfa_nsd_over_fa1 [expr {$nsd / $reference_nsd}] \
            dpfa_input_spread_pct [expr {100.0 * [spread $inputs] / [stats::mean $energies]}] \
            dpfa_ec_to_co_spread_ps [spread $carry] \
            dpfa_es_to_s_spread_ps [spread $sum]]
        if {[llength $schematic] == 1} {
            dict set row fa1_schematic_ned_pct [dict get [lindex $schematic 0] ned]
            dict set row fa1_schematic_nsd_pct [dict get [lindex $schematic 0] nsd]
        }
        dict for {figure value} $row {
            if {![dict exists $figures $figure] || $value > [dict get $figures $figure]} {
                dict set figures $figure $value
            }
        }
    }
    return $figures
}

# Figures and per-instance results from an ngspice log, as a dict with keys
# figures and results. The function is checked before anything else, because
# the energy of a wrong cell means nothing.
proc energy::evaluate {log instances sequence vdd} {
    check_sequence $sequence
    set values [stats::read_measures $log failed]

    set failures {}
    foreach instance $instances {
        set name [dict get $instance name]
        if {[dict get $instance kind] eq "dpfa"} {
            lappend failures {*}[dpfa_failures $values $name $sequence $vdd]
        } else {
            lappend failures {*}[fa1_failures $values $name $sequence $vdd]
        }
    }
    if {[llength $failures] > 0} {
        set message "energy: [llength $failures] wrong outputs in $log"
        foreach failure [lrange $failures 0 19] {
            append message "\n  $failure"
        }
        error $message
    }
    if {[llength $failed] > 0} {
        error "energy: [llength $failed] measures failed in $log, first [lindex $failed 0]"
    }

    set results [dict create]
    foreach instance $instances {
        set name [dict get $instance name]
        if {[dict get $instance kind] eq "dpfa"} {
            dict set results $name [instance_figures dpfa [cell_energies $values $name $vdd] \
                [input_energies $values $name $vdd] [delays $values $name co] [delays $values $name s]]
            dict set results $name charges [rail_charges $values $name]
        } else {
            dict set results $name [instance_figures fa1 [reference_energies $values $name $vdd]]
        }
    }
    dict create figures [figures $instances $results] results $results
}

# Per-cycle rows and instance figures in Markdown
proc energy::table {instances results sequence} {
    set lines {}
    foreach instance $instances {
        dict with instance {}
        set item [dict get $results $name]
        set title "$name ($kind, $period period, data $order)"
        lappend lines "## $title" ""
        if {$kind eq "dpfa"} {
            lappend lines "| cycle | A B CI from | A B CI to | cell fJ | inputs fJ | EC to CO ps | ES to S ps |" \
                "|---|---|---|---|---|---|---|"
        } else {
            lappend lines "| cycle | A B CI from | A B CI to | cell fJ |" "|---|---|---|---|"
        }
        set cycle 1
        foreach energy [dict get $item energies] {
            set row [list $cycle [inputs [lindex $sequence [expr {$cycle - 1}]]] [inputs [lindex $sequence $cycle]] [format %.3f $energy]]
            if {$kind eq "dpfa"} {
                set index [expr {$cycle - 1}]
                lappend row [format %.3f [lindex [dict get $item inputs] $index]] \
                    [format %.2f [lindex [dict get $item carry] $index]] \
                    [format %.2f [lindex [dict get $item sum] $index]]
            }
            lappend lines "| [join $row " | "] |"
            incr cycle
        }
        lappend lines "" "| figure | value |" "|---|---|"
        lappend lines "| mean energy | [format %.3f [dict get $item mean]] fJ |"
        lappend lines "| NED | [format %.3f [dict get $item ned]] % |"
        lappend lines "| NSD | [format %.3f [dict get $item nsd]] % |"
        if {$kind eq "dpfa"} {
            lappend lines "| input energy, largest minus smallest | [format %.3f [dict get $item input_spread]] fJ |"
            lappend lines "| EC to CO spread | [format %.2f [dict get $item carry_spread]] ps |"
            lappend lines "| ES to S spread | [format %.2f [dict get $item sum_spread]] ps |"
        }
        lappend lines ""
    }
    return [join $lines \n]
}

proc energy::format_figures {figures} {
    set lines {}
    dict for {name value} $figures {
        if {![number $value]} {
            error "energy: figure $name is '$value'"
        }
        lappend lines "$name = [format %.4f $value]"
    }
    return [join $lines \n]
}
