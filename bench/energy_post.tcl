# Figures of the energy bench from its ngspice measurements

package provide energy 1.0
source [file join [file dirname [file normalize [info script]]] stats.tcl]

# the adder's pairs and rails, which the chain and hold benches share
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

# Symbols count the operand pairs in binary, the first pair highest (4A + 2B
# + CI for the adder). One warm-up cycle comes first (the last symbol of the
# cyclic sequence), so the measured cycles cover every ordered pair once.
proc energy::sequence {{count 3}} {
    set cyclic [de_bruijn [expr {1 << $count}] 2]
    return [linsert $cyclic 0 [lindex $cyclic end]]
}

proc energy::check_sequence {sequence {count 3}} {
    set symbols [expr {1 << $count}]
    set transitions [expr {$symbols * $symbols}]
    set measured [expr {[llength $sequence] - 1}]
    if {$measured != $transitions} {
        error "energy: $measured transitions in the sequence, not $transitions"
    }
    set seen [dict create]
    for {set cycle 1} {$cycle <= $measured} {incr cycle} {
        set from [lindex $sequence [expr {$cycle - 1}]]
        set to [lindex $sequence $cycle]
        foreach symbol [list $from $to] {
            if {![string is integer -strict $symbol] || $symbol < 0 || $symbol >= $symbols} {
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

# Bit of an operand pair in a symbol, the first pair highest. The pairs
# default to the adder's, which the chain and hold benches use.
proc energy::bit {symbol pair {pairs {a b ci}}} {
    set index [lsearch -exact $pairs $pair]
    if {$index < 0} {
        error "energy: no pair $pair"
    }
    expr {($symbol >> ([llength $pairs] - 1 - $index)) & 1}
}

proc energy::carry {symbol} {
    expr {([bit $symbol a] + [bit $symbol b] + [bit $symbol ci]) >= 2}
}

proc energy::sum {symbol} {
    expr {[bit $symbol a] ^ [bit $symbol b] ^ [bit $symbol ci]}
}

proc energy::inputs {symbol {pairs {a b ci}}} {
    join [lmap pair $pairs {bit $symbol $pair $pairs}] ""
}

# Rising rail of a pair or output in a cycle, from the truth table of a
# design when one is given and from the adder's carry and sum otherwise
proc energy::rising {symbol signal {design {}}} {
    if {$design eq ""} {
        switch -- $signal {
            co { set value [carry $symbol] }
            s { set value [sum $symbol] }
            default { set value [bit $symbol $signal] }
        }
    } elseif {$signal in [dict get $design pairs]} {
        set value [bit $symbol $signal [dict get $design pairs]]
    } elseif {[dict exists $design truth $symbol $signal]} {
        set value [dict get $design truth $symbol $signal]
    } else {
        error "energy: [dict get $design name] has no $signal in combination $symbol"
    }
    return [expr {$value ? "${signal}_t" : "${signal}_f"}]
}

# Bench view of a cell description, as a dict. Pairs, rails and outputs are
# in lower case, as the deck names its nodes. Output pairs are the output
# rails less _T and _F. The bench entry of the description adds the
# evaluate time of each clock, the pairs to run late and the kit cell.
proc energy::design {description} {
    set name [dict get $description name]
    if {![dict exists $description bench energy]} {
        error "energy: the description of $name has no bench energy entry"
    }
    set entry [dict get $description bench energy]
    foreach key {evaluate late reference} {
        if {![dict exists $entry $key]} {
            error "energy: the energy entry of $name has no $key"
        }
    }
    if {![regexp {^[^_]+_(.+)_[0-9]+$} $name -> prefix]} {
        error "energy: $name is not a library cell name such as sc16_dpfa_1"
    }

    # operand pairs, true rail first
    set pairs {}
    set pair_rails [dict create]
    dict for {pair rails} [dict get $description pairs] {
        if {[llength $rails] != 2} {
            error "energy: pair $pair of $name has rails '$rails'"
        }
        set pair [string tolower $pair]
        lappend pairs $pair
        dict set pair_rails $pair [string tolower $rails]
    }
    if {[llength $pairs] == 0} {
        error "energy: $name has no operand pairs"
    }

    # output pairs and their clocks
    set outputs {}
    set clock_of [dict create]
    set functions [dict create]
    dict for {pin spec} [dict get $description outputs] {
        if {![regexp -nocase {^(.+)_([tf])$} $pin -> output side]} {
            error "energy: output $pin of $name is not one rail of a pair"
        }
        set output [string tolower $output]
        set clock [string tolower [dict get $spec clock]]
        if {[dict exists $clock_of $output] && [dict get $clock_of $output] ne $clock} {
            error "energy: the rails of [string toupper $output] of $name evaluate on different clocks"
        }
        if {$output ni $outputs} {
            lappend outputs $output
        }
        dict set clock_of $output $clock
        dict set functions $output [string tolower $side] [dict get $spec function]
    }
    foreach output $outputs {
        foreach side {t f} {
            if {![dict exists $functions $output $side]} {
                error "energy: output pair [string toupper $output] of $name has no [string toupper ${output}_$side]"
            }
        }
    }

    # evaluate edge of every clock, ns into the 4 ns cycle
    set clocks [lmap clock [dict get $description clocks] {string tolower $clock}]
    set evaluate [dict create]
    dict for {clock time} [dict get $entry evaluate] {
        set clock [string tolower $clock]
        if {$clock ni $clocks} {
            error "energy: $name has no clock [string toupper $clock]"
        }
        if {![number $time] || $time <= 0} {
            error "energy: evaluate time '$time' of [string toupper $clock] is not a time"
        }
        dict set evaluate $clock $time
    }
    foreach clock $clocks {
        if {![dict exists $evaluate $clock]} {
            error "energy: the energy entry of $name gives no evaluate time of [string toupper $clock]"
        }
    }

    set late {}
    foreach pair [dict get $entry late] {
        set pair [string tolower $pair]
        if {$pair ni $pairs} {
            error "energy: $name has no pair [string toupper $pair] to run late"
        }
        lappend late $pair
    }

    # kit cell and its pin for every pair and output pair
    set reference [dict get $entry reference]
    foreach key {cell name pins} {
        if {![dict exists $reference $key]} {
            error "energy: the kit cell of $name has no $key"
        }
    }
    set ports [dict create]
    dict for {signal port} [dict get $reference pins] {
        dict set ports [string tolower $signal] [string tolower $port]
    }
    foreach signal [concat $pairs $outputs] {
        if {![dict exists $ports $signal]} {
            error "energy: no pin of [dict get $reference cell] stands for [string toupper $signal]"
        }
    }

    # truth table, exactly one rail of every output pair high
    set truth [dict create]
    for {set symbol 0} {$symbol < (1 << [llength $pairs])} {incr symbol} {
        set levels [dict create]
        dict for {pair rails} [dict get $description pairs] {
            set value [bit $symbol [string tolower $pair] $pairs]
            dict set levels [lindex $rails 0] $value
            dict set levels [lindex $rails 1] [expr {!$value}]
        }
        foreach output $outputs {
            set true [cell::evaluate [dict get $functions $output t] $levels]
            set false [cell::evaluate [dict get $functions $output f] $levels]
            if {$true == $false} {
                set level [expr {$true ? "high" : "low"}]
                error "energy: both rails of [string toupper $output] of $name are $level for [inputs $symbol $pairs]"
            }
            dict set truth $symbol $output $true
        }
    }

    set output_rails {}
    foreach output $outputs {
        lappend output_rails ${output}_t ${output}_f
    }
    dict create name $name prefix $prefix pairs $pairs pair_rails $pair_rails \
        rails [concat {*}[dict values $pair_rails]] outputs $outputs output_rails $output_rails \
        clock_of $clock_of evaluate $evaluate late $late truth $truth \
        reference [dict create cell [dict get $reference cell] name [dict get $reference name] ports $ports] \
        transitions [expr {1 << (2 * [llength $pairs])}]
}

# column title of the input combinations, such as A B CI
proc energy::label {design} {
    string toupper [join [dict get $design pairs] " "]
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
proc energy::cell_failures {design values instance sequence vdd} {
    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    set pairs [dict get $design pairs]
    set failures {}
    set cycle 0
    foreach symbol $sequence {
        set where "$instance cycle $cycle ([label $design] [inputs $symbol $pairs])"
        foreach output [dict get $design output_rails] {
            set level [stats::require $values [list [precharged $instance $output $cycle]]]
            if {!($level < $low)} {
                lappend failures "$where: $output at [format %.3f $level] V at the end of precharge"
            }
        }
        foreach output [dict get $design outputs] {
            set on [rising $symbol $output $design]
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

# Wrong cycles of the single-rail kit cell, levels at the end of each cycle
proc energy::reference_failures {design values instance sequence vdd} {
    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    set pairs [dict get $design pairs]
    set failures {}
    set cycle 0
    foreach symbol $sequence {
        foreach output [dict get $design outputs] {
            set value [dict get $design truth $symbol $output]
            set level [stats::require $values [list [evaluated $instance $output $cycle]]]
            if {$value ? !($level > $high) : !($level < $low)} {
                lappend failures "$instance cycle $cycle ([label $design] [inputs $symbol $pairs]): $output at [format %.3f $level] V, expected $value"
            }
        }
        incr cycle
    }
    return $failures
}

proc energy::charge_names {design instance} {
    set names {}
    for {set cycle 1} {$cycle <= [dict get $design transitions]} {incr cycle} {
        lappend names [cell_charge $instance $cycle]
    }
    return $names
}

# Cell energy per measured cycle in fJ
proc energy::cell_energies {design values instance vdd} {
    stats::energies [stats::require $values [charge_names $design $instance]] $vdd
}

# A kit cell can hand a little charge back to VPWR in a cycle where its
# inputs change and its outputs hold (0.7 fJ for fa_1 at tt), so its energy
# is not checked for sign
proc energy::reference_energies {design values instance vdd} {
    set result {}
    foreach charge [stats::require $values [charge_names $design $instance]] {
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
proc energy::rail_charges {design values instance} {
    set transitions [dict get $design transitions]
    set result [dict create]
    foreach rail [dict get $design rails] {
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

# Energy drawn by all driver supplies together in each measured cycle, fJ
proc energy::input_energies {design values instance vdd} {
    set result {}
    for {set cycle 1} {$cycle <= [dict get $design transitions]} {incr cycle} {
        set names {}
        foreach rail [dict get $design rails] {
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
# the rising rail of an output pair, for each measured cycle. The deck
# measures from each of them, and the later start gives the shortest delay.
proc energy::delays {design values instance output} {
    set line [dict get $design clock_of $output]
    set result {}
    for {set cycle 1} {$cycle <= [dict get $design transitions]} {incr cycle} {
        set names {}
        foreach from [list $line {*}[dict get $design pairs]] {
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

# Figures of one instance from its per-cycle lists, kind cell or reference.
# Delays map each output pair to its list.
proc energy::instance_figures {design kind energies {inputs {}} {delays {}}} {
    set transitions [dict get $design transitions]
    set lists [list energies $energies]
    if {$kind eq "cell"} {
        lappend lists inputs $inputs
        foreach output [dict get $design outputs] {
            if {![dict exists $delays $output]} {
                error "energy: no delays of [string toupper $output]"
            }
            lappend lists "delays of [string toupper $output]" [dict get $delays $output]
        }
    } elseif {$kind ne "reference"} {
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
    if {$kind eq "reference"} {
        return [dict create energies $energies ned [signed_ned $energies] nsd [signed_nsd $energies] \
            mean [expr {[tcl::mathop::+ {*}$energies] / double($transitions)}]]
    }
    set delay_spreads [dict create]
    foreach output [dict get $design outputs] {
        dict set delay_spreads $output [spread [dict get $delays $output]]
    }
    dict create energies $energies inputs $inputs delays $delays \
        ned [stats::ned $energies] nsd [stats::nsd $energies] mean [stats::mean $energies] \
        input_spread [spread $inputs] delay_spreads $delay_spreads
}

# Library figures from the figures of every instance. Designs map each cell
# to its design. Each instance is a dict with name, cell, kind (cell,
# reference or schematic), period and order, and results maps its name to
# its instance_figures. The ratios are taken to the extracted kit cell.
# Periods are judged apart, because the long cycle adds the leakage of a
# whole microsecond to every cycle, and the worst one counts.
proc energy::figures {designs instances results} {
    foreach instance $instances {
        set name [dict get $instance name]
        if {![dict exists $designs [dict get $instance cell]]} {
            error "energy: no description of [dict get $instance cell]"
        }
        if {[dict get $instance kind] ni {cell reference schematic}} {
            error "energy: no kind [dict get $instance kind]"
        }
        if {![dict exists $results $name]} {
            error "energy: no results for $name"
        }
    }

    set figures [dict create]
    dict for {cell design} $designs {
        set prefix [dict get $design prefix]
        set kit [dict get $design reference name]
        set periods {}
        foreach instance $instances {
            if {[dict get $instance cell] eq $cell && [dict get $instance period] ni $periods} {
                lappend periods [dict get $instance period]
            }
        }
        if {[llength $periods] == 0} {
            error "energy: no instances of $cell"
        }

        foreach period $periods {
            set groups [dict create cell {} reference {} schematic {}]
            foreach instance $instances {
                if {[dict get $instance cell] eq $cell && [dict get $instance period] eq $period} {
                    dict lappend groups [dict get $instance kind] [dict get $results [dict get $instance name]]
                }
            }
            set own [dict get $groups cell]
            set reference [dict get $groups reference]
            set schematic [dict get $groups schematic]
            if {[llength $own] == 0 || [llength $reference] != 1 || [llength $schematic] > 1} {
                set kit_cell [dict get $design reference cell]
                error "energy: period $period needs $cell instances, exactly one $kit_cell instance and at most one schematic $kit_cell"
            }
            set reference [lindex $reference 0]

            set ned [tcl::mathfunc::max {*}[lmap item $own {dict get $item ned}]]
            set nsd [tcl::mathfunc::max {*}[lmap item $own {dict get $item nsd}]]
            set reference_ned [dict get $reference ned]
            set reference_nsd [dict get $reference nsd]
            set energies [concat {*}[lmap item $own {dict get $item energies}]]
            set inputs [concat {*}[lmap item $own {dict get $item inputs}]]

            set row [dict create \
                ${prefix}_ned_pct $ned \
                ${prefix}_nsd_pct $nsd \
                ${kit}_ned_pct $reference_ned \
                ${kit}_nsd_pct $reference_nsd \
                ${prefix}_ned_over_$kit [expr {$ned / $reference_ned}] \
                ${prefix}_nsd_over_$kit [expr {$nsd / $reference_nsd}] \
                ${prefix}_input_spread_pct [expr {100.0 * [spread $inputs] / [stats::mean $energies]}]]
            foreach output [dict get $design outputs] {
                set delays [concat {*}[lmap item $own {dict get $item delays $output}]]
                dict set row ${prefix}_[dict get $design clock_of $output]_to_${output}_spread_ps [spread $delays]
            }
            if {[llength $schematic] == 1} {
                dict set row ${kit}_schematic_ned_pct [dict get [lindex $schematic 0] ned]
                dict set row ${kit}_schematic_nsd_pct [dict get [lindex $schematic 0] nsd]
            }
            dict for {figure value} $row {
                if {![dict exists $figures $figure] || $value > [dict get $figures $figure]} {
                    dict set figures $figure $value
                }
            }
        }
    }
    return $figures
}

# Figures and per-instance results from an ngspice log, as a dict with keys
# figures and results. Sequences map each cell to its sequence. The function
# is checked before anything else, because the energy of a wrong cell means
# nothing.
proc energy::evaluate {log designs instances sequences vdd} {
    dict for {cell design} $designs {
        if {![dict exists $sequences $cell]} {
            error "energy: no sequence for $cell"
        }
        check_sequence [dict get $sequences $cell] [llength [dict get $design pairs]]
    }
    foreach instance $instances {
        if {![dict exists $designs [dict get $instance cell]]} {
            error "energy: no description of [dict get $instance cell]"
        }
    }
    set values [stats::read_measures $log failed]

    set failures {}
    foreach instance $instances {
        set name [dict get $instance name]
        set design [dict get $designs [dict get $instance cell]]
        set sequence [dict get $sequences [dict get $instance cell]]
        if {[dict get $instance kind] eq "cell"} {
            lappend failures {*}[cell_failures $design $values $name $sequence $vdd]
        } else {
            lappend failures {*}[reference_failures $design $values $name $sequence $vdd]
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
        set design [dict get $designs [dict get $instance cell]]
        if {[dict get $instance kind] eq "cell"} {
            set delays [dict create]
            foreach output [dict get $design outputs] {
                dict set delays $output [delays $design $values $name $output]
            }
            dict set results $name [instance_figures $design cell [cell_energies $design $values $name $vdd] \
                [input_energies $design $values $name $vdd] $delays]
            dict set results $name charges [rail_charges $design $values $name]
        } else {
            dict set results $name [instance_figures $design reference [reference_energies $design $values $name $vdd]]
        }
    }
    dict create figures [figures $designs $instances $results] results $results
}

# Per-cycle rows and instance figures in Markdown
proc energy::table {designs instances results sequences} {
    set lines {}
    foreach instance $instances {
        dict with instance {}
        set design [dict get $designs $cell]
        set sequence [dict get $sequences $cell]
        set pairs [dict get $design pairs]
        set label [label $design]
        set item [dict get $results $name]
        lappend lines "## $name ($cell, $kind, $period period, data $order)" ""
        set titles [list cycle "$label from" "$label to" "cell fJ"]
        if {$kind eq "cell"} {
            lappend titles "inputs fJ"
            foreach output [dict get $design outputs] {
                lappend titles "[string toupper [dict get $design clock_of $output]] to [string toupper $output] ps"
            }
        }
        lappend lines "| [join $titles " | "] |" "|[string repeat ---| [llength $titles]]"
        set index 0
        foreach energy [dict get $item energies] {
            set row [list [expr {$index + 1}] [inputs [lindex $sequence $index] $pairs] [inputs [lindex $sequence $index+1] $pairs] \
                [format %.3f $energy]]
            if {$kind eq "cell"} {
                lappend row [format %.3f [lindex [dict get $item inputs] $index]]
                foreach output [dict get $design outputs] {
                    lappend row [format %.2f [lindex [dict get $item delays $output] $index]]
                }
            }
            lappend lines "| [join $row " | "] |"
            incr index
        }
        lappend lines "" "| figure | value |" "|---|---|"
        lappend lines "| mean energy | [format %.3f [dict get $item mean]] fJ |"
        lappend lines "| NED | [format %.3f [dict get $item ned]] % |"
        lappend lines "| NSD | [format %.3f [dict get $item nsd]] % |"
        if {$kind eq "cell"} {
            lappend lines "| input energy, largest minus smallest | [format %.3f [dict get $item input_spread]] fJ |"
            foreach output [dict get $design outputs] {
                set clock [string toupper [dict get $design clock_of $output]]
                lappend lines "| $clock to [string toupper $output] spread | [format %.2f [dict get $item delay_spreads $output]] ps |"
            }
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
