#!/usr/bin/env tclsh
# Energy balance and delay of sc16_dpfa_1 variants at tt, 25 C, 1.8 V
#
# usage: tclsh doc/study/energy_study.tcl ?-run DIR? ?-orders LIST? ?-junctions? ?-delay CDL? CDL ...

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root bench stats.tcl]
source [file join $root bench energy_post.tcl]

# bench settings
set vdd 1.8
set period 4.0
set edge 0.1
set load 10f
set corner tt
set temperature 25

# times within a cycle in ns, the cycle starts as EC and ES fall
set spacer_at 0.2
set valid_at 1.4
set ec_at 2.0
set es_at 2.6
set late_at 2.15
set precharge_check 1.95
set sum_precharge_check 2.55
set evaluate_check 3.95

set pairs {A B CI}

proc usage {} {
    puts stderr "usage: tclsh energy_study.tcl ?-run DIR? ?-orders LIST? ?-junctions? ?-delay CDL? CDL ..."
    exit 2
}

# symbol 4A + 2B + CI
proc bit {symbol pair} {
    switch -- $pair {
        A { return [expr {($symbol >> 2) & 1}] }
        B { return [expr {($symbol >> 1) & 1}] }
        CI { return [expr {$symbol & 1}] }
    }
}

proc carry {symbol} {
    set a [bit $symbol A]
    set b [bit $symbol B]
    set c [bit $symbol CI]
    return [expr {($a + $b + $c) >= 2}]
}

proc sum {symbol} {
    return [expr {[bit $symbol A] ^ [bit $symbol B] ^ [bit $symbol CI]}]
}

proc ns {value} {
    return [format %.4fn $value]
}

# PWL of a rail that is high in every cycle listed in highs
proc rail_pwl {highs rise fall} {
    global vdd period edge
    set points [list 0 0]
    foreach cycle $highs {
        set start [expr {$cycle * $period}]
        lappend points [ns [expr {$start + $rise}]] 0 \
            [ns [expr {$start + $rise + $edge}]] $vdd \
            [ns [expr {$start + $period + $fall}]] $vdd \
            [ns [expr {$start + $period + $fall + $edge}]] 0
    }
    return "PWL([join $points " "])"
}

proc subckt_name {cdl} {
    set channel [open $cdl r]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^\.subckt\s+(\S+)} $text -> name]} {
        error "no .SUBCKT in $cdl"
    }
    return $name
}

proc transistor_count {cdl} {
    set channel [open $cdl r]
    set count 0
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^[xm]\S*\s.*sky130_fd_pr__[np]fet} $line]} {
            incr count
        }
    }
    close $channel
    return $count
}

# Copy of a variant with drain and source areas for an unshared diffusion
# 0.29 um long. The CDL carries none, so the kit's models would leave the
# internal nodes without junction capacitance.
proc with_junctions {cdl path} {
    set channel [open $cdl r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^x\S*\s.*sky130_fd_pr__[np]fet\S*\s.*\mw=([0-9.]+)} $line -> width]} {
            set area [format %.4f [expr {$width * 0.29}]]
            set perimeter [format %.4f [expr {2 * ($width + 0.29)}]]
            append line " ad=$area as=$area pd=$perimeter ps=$perimeter"
        }
        lappend result $line
    }
    set channel [open $path w]
    puts -nonewline $channel [join $result \n]
    close $channel
    return $path
}

proc write_deck {path cdl sequence order delays} {
    global vdd period load corner temperature pairs env
    global spacer_at valid_at ec_at es_at late_at
    global precharge_check sum_precharge_check evaluate_check

    set cycles [llength $sequence]
    set stop [expr {$cycles * $period}]
    set name [subckt_name $cdl]
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

    set deck {}
    lappend deck "* $name energy balance, order $order, $cycles cycles"
    lappend deck ".lib \"$lib\" $corner"
    lappend deck ".include \"[file normalize $cdl]\""
    lappend deck ".temp $temperature"
    lappend deck ".option reltol=1e-4 chgtol=1e-17"
    lappend deck ""

    # supplies and cell
    lappend deck "VSUPPLY vpwr 0 $vdd"
    lappend deck "XDUT a_t a_f b_t b_f ci_t ci_f ec es co_t co_f s_t s_f 0 0 vpwr vpwr $name"
    foreach rail {co_t co_f s_t s_f} {
        lappend deck "CLOAD_$rail $rail 0 $load"
    }
    lappend deck ""

    # evaluate lines
    set all {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} { lappend all $cycle }
    lappend deck "VEC ec 0 [rail_pwl $all $ec_at 0]"
    lappend deck "VES es 0 [rail_pwl $all $es_at 0]"

    # data rails, the late pair rises after EC
    foreach pair $pairs {
        set rise [expr {$order eq "late$pair" ? $late_at : $valid_at}]
        set ones {}
        set zeros {}
        set cycle 0
        foreach symbol $sequence {
            if {[bit $symbol $pair]} { lappend ones $cycle } else { lappend zeros $cycle }
            incr cycle
        }
        set node [string tolower $pair]
        lappend deck "V${pair}_T ${node}_t 0 [rail_pwl $ones $rise $spacer_at]"
        lappend deck "V${pair}_F ${node}_f 0 [rail_pwl $zeros $rise $spacer_at]"
    }
    lappend deck ""
    lappend deck ".tran 2p [ns $stop]"
    lappend deck ""

    # charge and rail levels per cycle
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set start [expr {$cycle * $period}]
        lappend deck ".meas tran q$cycle integ i(VSUPPLY) from=[ns $start] to=[ns [expr {$start + $period}]]"
        foreach rail {co_t co_f} {
            lappend deck ".meas tran p_${rail}_$cycle find v($rail) at=[ns [expr {$start + $precharge_check}]]"
        }
        foreach rail {s_t s_f} {
            lappend deck ".meas tran p_${rail}_$cycle find v($rail) at=[ns [expr {$start + $sum_precharge_check}]]"
        }
        foreach rail {co_t co_f s_t s_f} {
            lappend deck ".meas tran e_${rail}_$cycle find v($rail) at=[ns [expr {$start + $evaluate_check}]]"
        }
    }

    # delay to the rising rail
    if {$delays} {
        set half [expr {$vdd / 2}]
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            set symbol [lindex $sequence $cycle]
            set start [expr {$cycle * $period}]
            set co [expr {[carry $symbol] ? "co_t" : "co_f"}]
            set s [expr {[sum $symbol] ? "s_t" : "s_f"}]
            set from [ns [expr {$start + $ec_at - 0.1}]]
            lappend deck ".meas tran tc$cycle trig v(ec) val=$half td=$from rise=1 targ v($co) val=$half td=$from rise=1"
            set from [ns [expr {$start + $es_at - 0.1}]]
            lappend deck ".meas tran ts$cycle trig v(es) val=$half td=$from rise=1 targ v($s) val=$half td=$from rise=1"
        }
    }
    lappend deck ".end"

    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

# Function check, returns a list of failures
proc check_function {values sequence} {
    global vdd
    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    set failures {}
    set cycle 0
    foreach symbol $sequence {
        foreach {rail phase} {co_t p co_f p s_t p s_f p} {
            set level [dict get $values ${phase}_${rail}_$cycle]
            if {$level >= $low} {
                lappend failures "cycle $cycle: $rail at [format %.2f $level] V after precharge"
            }
        }
        foreach {output value} [list co [carry $symbol] s [sum $symbol]] {
            set on [expr {$value ? "${output}_t" : "${output}_f"}]
            set off [expr {$value ? "${output}_f" : "${output}_t"}]
            set level_on [dict get $values e_${on}_$cycle]
            set level_off [dict get $values e_${off}_$cycle]
            if {$level_on <= $high || $level_off >= $low} {
                lappend failures "cycle $cycle: $on [format %.2f $level_on] V, $off [format %.2f $level_off] V after evaluate"
            }
        }
        incr cycle
    }
    return $failures
}

# arguments
set run_folder [file join $root build study]
set orders {early lateA lateB lateCI}
set delay_variants {}
set variants {}
set junctions 0
for {set index 0} {$index < $argc} {incr index} {
    set argument [lindex $argv $index]
    switch -- $argument {
        -run { set run_folder [file normalize [lindex $argv [incr index]]] }
        -orders { set orders [lindex $argv [incr index]] }
        -junctions { set junctions 1 }
        -delay {
            set cdl [file normalize [lindex $argv [incr index]]]
            lappend delay_variants $cdl
            if {$cdl ni $variants} { lappend variants $cdl }
        }
        default {
            if {[string match -* $argument]} usage
            set cdl [file normalize $argument]
            if {$cdl ni $variants} { lappend variants $cdl }
        }
    }
}
if {[llength $variants] == 0} usage
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
foreach cdl $variants {
    if {![file isfile $cdl]} {
        error "no variant file $cdl"
    }
}
if {[llength $delay_variants] > 0 && "early" ni $orders} {
    error "delays need the early order"
}

# one warm-up cycle, the last symbol of the cyclic sequence
set cyclic [energy::de_bruijn 8 2]
set sequence [linsert $cyclic 0 [lindex $cyclic end]]
set measured [expr {[llength $sequence] - 1}]

set delays [dict create]
puts "| variant | transistors | order | NED % | NSD % | mean fJ | function ok |"
puts "|---|---|---|---|---|---|---|"
flush stdout
foreach cdl $variants {
    set variant [file rootname [file tail $cdl]]
    set count [transistor_count $cdl]
    if {$junctions} {
        append variant _junctions
    }
    foreach order $orders {
        set folder [file join $run_folder ${variant}_$order]
        file mkdir $folder
        set netlist $cdl
        if {$junctions} {
            set netlist [with_junctions $cdl [file join $folder cell.cdl]]
        }
        set delayed [expr {$order eq "early" && $cdl in $delay_variants}]
        write_deck [file join $folder deck.sp] $netlist $sequence $order $delayed
        set started [clock seconds]
        set values [stats::read_measures [energy::run_ngspice $folder deck.sp]]

        set names {}
        for {set cycle 1} {$cycle <= $measured} {incr cycle} { lappend names q$cycle }
        set energies [stats::energies [stats::require $values $names] $vdd]
        set failures [check_function $values $sequence]

        set channel [open [file join $folder energies.txt] w]
        set cycle 1
        foreach energy $energies {
            puts $channel "$cycle [lindex $sequence [expr {$cycle - 1}]] [lindex $sequence $cycle] [format %.3f $energy]"
            incr cycle
        }
        foreach failure $failures { puts $channel "function: $failure" }
        close $channel

        set row [list $variant $count $order \
            [format %.2f [stats::ned $energies]] [format %.2f [stats::nsd $energies]] \
            [format %.1f [stats::mean $energies]] \
            [expr {[llength $failures] == 0 ? "yes" : "no ([llength $failures])"}]]
        puts "| [join $row " | "] |"
        flush stdout
        puts stderr "[join $row " "] ([expr {[clock seconds] - $started}] s)"

        if {$delayed} {
            set cycle 0
            foreach symbol $sequence {
                lassign [stats::require $values [list tc$cycle ts$cycle]] carry_delay sum_delay
                set seen {}
                if {[dict exists $delays $variant $symbol]} {
                    set seen [dict get $delays $variant $symbol]
                }
                lappend seen [list $carry_delay $sum_delay]
                dict set delays $variant $symbol $seen
                incr cycle
            }
        }
    }
}

# delay tables, worst of each combination over its predecessors
dict for {variant table} $delays {
    puts ""
    puts "$variant, early order, worst over predecessors (ps)"
    puts ""
    puts "| A B CI | CO | S | EC to CO | ES to S | sum |"
    puts "|---|---|---|---|---|---|"
    set totals [dict create]
    foreach symbol [lsort -integer [dict keys $table]] {
        set carry_worst 0
        set sum_worst 0
        foreach pair [dict get $table $symbol] {
            lassign $pair carry_delay sum_delay
            set carry_worst [expr {max($carry_worst, $carry_delay)}]
            set sum_worst [expr {max($sum_worst, $sum_delay)}]
        }
        set total [expr {$carry_worst + $sum_worst}]
        dict set totals $symbol $total
        puts [format "| %d %d %d | %d | %d | %.1f | %.1f | %.1f |" \
            [bit $symbol A] [bit $symbol B] [bit $symbol CI] [carry $symbol] [sum $symbol] \
            [expr {$carry_worst * 1e12}] [expr {$sum_worst * 1e12}] [expr {$total * 1e12}]]
    }

    # combinations within 0.5 ps of the slowest count as ties
    set slowest_total [tcl::mathfunc::max {*}[dict values $totals]]
    set slowest {}
    dict for {symbol total} $totals {
        if {$total >= $slowest_total - 0.5e-12} {
            lappend slowest "[bit $symbol A][bit $symbol B][bit $symbol CI]"
        }
    }
    puts ""
    puts "slowest carry plus sum (A B CI): [join $slowest ", "]"
}
