# Tests of the hold and evaluation benches (bench/hold.tcl, bench/hold_post.tcl)

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench hold.tcl]

set vdd 1.8
set dpfa [hold_bench::cell sc16_dpfa_1]
set dpand2 [hold_bench::cell sc16_dpand2_1]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# samples every 10 ps of piecewise-linear signals, each {t0 v0 t1 v1 ...} in s
proc sampled {stop signals} {
    set times {}
    for {set i 0} {$i * 10e-12 <= $stop + 1e-15} {incr i} {
        lappend times [expr {$i * 10e-12}]
    }
    set waves [dict create time $times]
    dict for {name points} $signals {
        set values {}
        foreach t $times {
            set value [lindex $points 1]
            foreach {t0 v0} $points {t1 v1} [lrange $points 2 end] {
                if {$t1 eq ""} {
                    set value $v0
                    break
                }
                if {$t <= $t1} {
                    set value [expr {$t <= $t0 ? $v0 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                    break
                }
            }
            lappend values $value
        }
        dict set waves [string tolower $name] $values
    }
    return $waves
}

# One short cycle after a warm-up, combination 011 after 000: the carry
# evaluates on co_t (dco_f held), the sum on s_f (ds_t held). The held
# carry node dips to 1.5 V 50 ps after EC and is back above 1.62 V 200 ps
# after it.
proc cycle_waves {order args} {
    set ns 1e-9
    set start 6.0
    set ec [expr {($start + 3.0) * $ns}]
    set es [expr {($start + 3.6) * $ns}]
    set late [expr {($start + 3.15) * $ns}]
    set stop [expr {($start + 6.0) * $ns}]
    set signals [dict create \
        v(ec) [list 0 0 [expr {$ec - 50e-12}] 0 [expr {$ec + 50e-12}] 1.8 $stop 1.8] \
        v(es) [list 0 0 [expr {$es - 50e-12}] 0 [expr {$es + 50e-12}] 1.8 $stop 1.8]]
    set carry_cause [expr {$order eq "late_b" ? $late : $ec}]
    foreach rail {a_t a_f b_t b_f ci_t ci_f} {
        dict set signals v(${rail}_$order) [list 0 0.36 $stop 0.36]
    }
    foreach rail {b_t ci_t} {
        set up [expr {$rail eq "b_t" && $order eq "late_b" ? $late : ($start + 2.4) * $ns}]
        dict set signals v(${rail}_$order) [list 0 0.36 [expr {$up - 50e-12}] 0.36 [expr {$up + 50e-12}] 1.8 $stop 1.8]
    }
    foreach rail {a_f} {
        dict set signals v(${rail}_$order) [list 0 0.36 [expr {($start + 2.35) * $ns}] 0.36 [expr {($start + 2.45) * $ns}] 1.8 $stop 1.8]
    }
    dict set signals v(co_t_$order) [list 0 0 $carry_cause 0 [expr {$carry_cause + 400e-12}] 1.8 $stop 1.8]
    dict set signals v(co_f_$order) [list 0 0 $ec 0 [expr {$ec + 100e-12}] 0.01 $stop 0.01]
    dict set signals v(s_f_$order) [list 0 0 $es 0 [expr {$es + 300e-12}] 1.8 $stop 1.8]
    dict set signals v(s_t_$order) [list 0 0 $stop 0]
    dict set signals v(x$order.dco_t) [list 0 1.8 $carry_cause 1.8 [expr {$carry_cause + 200e-12}] 0 $stop 0]
    dict set signals v(x$order.dco_f) [list 0 1.8 $ec 1.8 [expr {$ec + 50e-12}] 1.5 [expr {$ec + 300e-12}] 1.7 $stop 1.79]
    dict set signals v(x$order.ds_t) [list 0 1.8 $stop 1.8]
    dict set signals v(x$order.ds_f) [list 0 1.8 $es 1.8 [expr {$es + 150e-12}] 0 $stop 0]
    foreach {name points} $args {
        dict set signals $name $points
    }
    sampled $stop $signals
}

set short_cycle [lindex [hold::cycles $dpfa {short {0 3}}] 0]

# record of one cycle, for the picks
proc record {order segment recovery low glitch {end 1.79} {half 3e-10} {high 5e-10} {sum_half 1e-10}} {
    set item [dict create node dco_f recovery $recovery low $low end $end glitch $glitch half $half high $high]
    set sum [dict create node ds_t recovery 0.0 low 1.79 end 1.79 glitch 0.001 half $sum_half high 3e-10]
    dict create segment $segment cycle 1 order $order from 000 to 011 outputs [dict create co $item s $sum]
}

proc and_record {order segment recovery low glitch half {end 1.79} {high 4e-10}} {
    set item [dict create node dx_t recovery $recovery low $low end $end glitch $glitch half $half high $high]
    dict create segment $segment cycle 1 order $order from 00 to 01 outputs [dict create x $item]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# schedule

test cycles-two-segments {cycles follow each other, warm-ups unmeasured} -body {
    set cycles [hold::cycles $dpfa {short {7 0 1} long {7 3}}]
    list [llength $cycles] [lindex $cycles 0] [lindex $cycles end]
} -result {3 {short 1 6.0 7 0} {long 1 1018.0 7 3}}

test held-sides {held node and rail for each output} -body {
    list [hold::held_node $dpfa 3 co] [hold::held_rail $dpfa 3 co] [hold::held_node $dpfa 3 s] [hold::held_rail $dpfa 3 s] \
        [hold::held_node $dpfa 0 co] [hold::held_node $dpfa 7 s]
} -result {dco_f co_f ds_t s_t dco_t ds_f}

# crossings and recovery

set times {0 1 2 3 4 5}
set dip {1.8 1.8 1.4 1.4 1.8 1.8}

test crossings-dip {one fall and one rise through 1.62 V} -body {
    lmap crossing [hold::crossings $times $dip 0 5 1.62] {
        list [format %.3f [lindex $crossing 0]] [lindex $crossing 1]
    }
} -result {{1.450 fall} {3.550 rise}}

test recovery-none {a node that stays above the level recovers in zero} -body {
    hold::recovery $times {1.8 1.8 1.7 1.7 1.8 1.8} 0 5 {0} 1.62 node
} -result 0.0

test recovery-band-inside {a dip to 1.621 V stays inside the band} -body {
    hold::recovery $times {1.8 1.8 1.621 1.621 1.8 1.8} 0 5 {0} 1.62 node
} -result 0.0

test recovery-band-past {a dip to 1.619 V leaves the band and counts} -body {
    expr {[hold::recovery $times {1.8 1.8 1.619 1.619 1.8 1.8} 0 5 {0} 1.62 node] > 3.0}
} -result 1

test recovery-from-edge {recovery counts from the edge before the dip} -body {
    format %.3f [hold::recovery $times $dip 0 5 {0.5} 1.62 node]
} -result 3.050

test recovery-latest-edge {a later edge before the dip takes over} -body {
    format %.3f [hold::recovery $times $dip 0 5 {0.5 1.2} 1.62 node]
} -result 2.350

test recovery-edge-after {an edge after the dip starts is not its cause} -body {
    format %.3f [hold::recovery $times $dip 0 5 {0.5 2.0} 1.62 node]
} -result 3.050

test recovery-never {a node that never recovers fails} -body {
    hold::recovery $times {1.8 1.8 1.4 1.4 1.4 1.5} 0 5 {0} 1.62 node
} -returnCodes error -match glob -result {*does not recover*}

test recovery-below-at-start {a node below the level from the start counts from it} -body {
    format %.3f [hold::recovery $times {1.5 1.5 1.5 1.5 1.8 1.8} 0.5 5 {0.5} 1.62 node]
} -result 2.900

test recovery-two-dips {the longer of two dips counts} -body {
    format %.3f [hold::recovery {0 1 2 3 4 5 6} {1.8 1.5 1.8 1.8 1.5 1.5 1.8} 0 6 {0 3} 1.62 node]
} -result 2.400

test rise-missing {a rail that never rises fails} -body {
    hold::rise_time $times $dip 0 5 1.9 rail
} -returnCodes error -match glob -result {*does not rise*}

test window-outside {a window past the waveform fails} -body {
    hold::crossings $times $dip 0 6 1.62
} -returnCodes error -match glob -result {*outside the waveform*}

# one cycle from a waveform

test cycle-early {recovery, glitch and delays of one early cycle} -body {
    set item [hold::cycle_figures $dpfa [cycle_waves early] early $short_cycle $vdd]
    set carry [dict get $item outputs co]
    list [dict get $carry node] [format %.1f [expr {[dict get $carry recovery] * 1e12}]] \
        [format %.3f [dict get $carry low]] [format %.3f [dict get $carry glitch]] \
        [format %.1f [expr {[dict get $carry half] * 1e12}]] [format %.1f [expr {[dict get $carry high] * 1e12}]] \
        [dict get $item outputs s node] [format %.1f [expr {[dict get $item outputs s high] * 1e12}]]
} -result {dco_f 200.0 1.500 0.010 200.0 360.0 ds_t 270.0}

test cycle-late {a late pair is the cause of the carry delay} -body {
    set item [hold::cycle_figures $dpfa [cycle_waves late_b] late_b $short_cycle $vdd]
    format %.1f [expr {[dict get $item outputs co half] * 1e12}]
} -result 212.5

test cycle-both-rails {both carry rails rising fails} -body {
    hold::cycle_figures $dpfa [cycle_waves early v(co_f_early) {0 0 9.0e-9 0 9.4e-9 1.8 12e-9 1.8}] \
        early $short_cycle $vdd
} -returnCodes error -match glob -result {*both rails of co rise*}

test cycle-held-rail-inside {a held rail up to 0.89 V is a glitch, not a rise} -body {
    set item [hold::cycle_figures $dpfa [cycle_waves early v(co_f_early) {0 0 9.0e-9 0 9.2e-9 0.89 12e-9 0.01}] \
        early $short_cycle $vdd]
    format %.2f [dict get $item outputs co glitch]
} -result 0.89

test cycle-held-rail-past {a held rail at 0.91 V fails} -body {
    hold::cycle_figures $dpfa [cycle_waves early v(co_f_early) {0 0 9.0e-9 0 9.2e-9 0.91 12e-9 0.01}] \
        early $short_cycle $vdd
} -returnCodes error -match glob -result {*both rails of co rise*}

test cycle-no-evaluation {an evaluating rail that stays low fails} -body {
    hold::cycle_figures $dpfa [cycle_waves early v(s_f_early) {0 0 12e-9 0}] early $short_cycle $vdd
} -returnCodes error -match glob -result {*s_f in early cycle 1 of short*does not rise*}

test cycle-missing-vector {a waveform without a held node fails} -body {
    hold::cycle_figures $dpfa [dict remove [cycle_waves early] v(xearly.dco_f)] early $short_cycle $vdd
} -returnCodes error -match glob -result {*no waveform of v(xearly.dco_f)*}

# picks and figures

test stage-past {recovery 1 ps past tc + ts} -body {
    set figures [hold::figures $dpfa [list [record late_a short 301e-12 1.5 0.01 1.79 200e-12] [record early short 0 1.7 0.01 1.79 150e-12 1e-10]]]
    expr {[dict get $figures dpfa_recovery_over_stage] > 1}
} -result 1

test stage-inside {recovery 1 ps inside tc + ts} -body {
    set figures [hold::figures $dpfa [list [record late_a short 299e-12 1.5 0.01 1.79 200e-12] [record early short 0 1.7 0.01 1.79 150e-12 1e-10]]]
    expr {[dict get $figures dpfa_recovery_over_stage] < 1}
} -result 1

test stage-tc-late-only {tc comes from late-pair cycles only} -body {
    set figures [hold::figures $dpfa [list [record late_a short 0 1.7 0.01 1.79 200e-12] [record early short 0 1.7 0.01 1.79 900e-12]]]
    format %.1f [dict get $figures dpfa_tc_ps]
} -result 200.0

foreach {name order} {first {a b} second {b a}} {
    test worst-$name "the longer recovery is picked, $name in the list" -body {
        set records [dict create a [record early short 100e-12 1.5 0.01] b [record late_b short 200e-12 1.6 0.01]]
        set picked [hold::worst_by_node [lmap key $order {dict get $records $key}]]
        list [dict get $picked dco_f order] [dict get $picked dco_f low]
    } -result {late_b 1.6}

    test worst-tie-$name "equal recoveries go to the lower level, $name in the list" -body {
        set records [dict create a [record early short 0.0 1.65 0.01] b [record late_a short 0.0 1.70 0.01]]
        set picked [hold::worst_by_node [lmap key $order {dict get $records $key}]]
        dict get $picked dco_f order
    } -result early

    test figures-$name "highest glitch and lowest end level, $name in the list" -body {
        set records [dict create a [record late_a long 0 1.7 0.02 1.70] b [record late_b long 0 1.7 0.05 1.75]]
        set figures [hold::figures $dpfa [lmap key $order {dict get $records $key}]]
        list [dict get $figures dpfa_output_glitch_v] [dict get $figures dpfa_held_end_v]
    } -result {0.05 1.7}
}

test figures-empty {no cycles fail} -body {
    hold::figures $dpfa {}
} -returnCodes error -match glob -result {*no cycles*}

test figures-no-late {no late-pair cycle leaves tc unmeasured and fails} -body {
    hold::figures $dpfa [list [record early short 0 1.7 0.01]]
} -returnCodes error -match glob -result {*no cycles of order late_\*, so tc is not measured*}

test figures-short-only {no long cycle prints no end level} -body {
    dict exists [hold::figures $dpfa [list [record late_a short 0 1.7 0.01]]] dpfa_held_end_v
} -result 0

# the cell descriptions

test dpand2-rails {dpand2 raises X_T for 11 only, and holds the other node} -body {
    lmap symbol [hold::combinations $dpand2] {
        list [hold::inputs $dpand2 $symbol] [hold::rising $dpand2 $symbol x] [hold::held_node $dpand2 $symbol x] \
            [hold::held_rail $dpand2 $symbol x]
    }
} -result {{00 x_f dx_t x_t} {01 x_f dx_t x_t} {10 x_f dx_t x_t} {11 x_t dx_f x_f}}

test dpand2-view {dpand2 orders, evaluate pin and dynamic nodes} -body {
    list [dict get $dpand2 prefix] [dict get $dpand2 orders] [dict get $dpand2 clocks] \
        [dict get $dpand2 outputs x clock] [dict get $dpand2 outputs x dynamic]
} -result {dpand2 {early late_a late_b} e e {dx_t dx_f}}

proc broken_and {args} {
    set description [dict create name sc16_dpand2_1 kind precharge pairs {A {A_T A_F} B {B_T B_F}} clocks {E} \
        outputs {X_T {clock E function "A_T & B_T"} X_F {clock E function "(A_F & (B_T | B_F)) | (A_T & B_F)"}} \
        supplies {VPWR power VGND ground VPB nwell VNB pwell}]
    set settings [dict get $hold_bench::cells sc16_dpand2_1]
    foreach {key value} $args {
        if {[string match settings.* $key]} {
            dict set settings [string range $key 9 end] $value
        } else {
            dict set description {*}$key $value
        }
    }
    hold::describe $description $settings
}

test describe-both-rails {a function that raises both rails fails} -body {
    broken_and {outputs X_F function} "A_F | B_F | (A_T & B_T)"
} -returnCodes error -match glob -result {*raises x_t and x_f of x for 11*}

test describe-no-rail {a function that raises no rail fails} -body {
    broken_and {outputs X_F function} "A_F & B_F"
} -returnCodes error -match glob -result {*raises no rail of x for 01*}

test describe-lone-rail {an output without its other rail fails} -body {
    broken_and outputs {X_T {clock E function "A_T & B_T"}}
} -returnCodes error -match glob -result {*output x of sc16_dpand2_1 lacks a rail*}

test describe-late-pair {a late pair the cell does not have fails} -body {
    broken_and settings.late {a ci}
} -returnCodes error -match glob -result {*late pair ci is not a pair*}

test describe-clock-time {timing without the evaluate pin fails} -body {
    broken_and settings.timing {short {period 6.0 spacer 0.2 valid 2.4 ec 3.0 late 3.15}}
} -returnCodes error -match glob -result {*no time e in segment short*}

test describe-stage-output {a stage term on an output the cell lacks fails} -body {
    broken_and settings.stage {tc {co late_*}}
} -returnCodes error -match glob -result {*reads output co*}

test sequence-dpand2 {16 transitions after the warm-up, each once} -body {
    set sequence [hold::sequence $dpand2]
    hold::check_sequence $dpand2 $sequence
    list [llength $sequence] [lindex $sequence 0]
} -result {17 3}

test sequence-repeat {a transition twice fails} -body {
    hold::check_sequence $dpand2 {3 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 0}
} -returnCodes error -match glob -result {*appears twice*}

test sequence-symbol {a combination the cell lacks fails} -body {
    hold::check_sequence $dpand2 {3 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 4}
} -returnCodes error -match glob -result {*'4' is not an input combination*}

# dynamic nodes by name in the netlist

set netfolder [file join [temporaryDirectory] hold_nets]
file mkdir $netfolder

test dynamic-found {the schematic holds dx_t and dx_f} -body {
    hold::check_dynamic $dpand2 [file join $root cdl sc16_dpand2_1.cdl]
} -result {}

test dynamic-missing {a netlist without the dx_f label fails} -body {
    set channel [open [file join $root cdl sc16_dpand2_1.cdl] r]
    set text [read $channel]
    close $channel
    write_file [file join $netfolder unlabelled.spice] [regsub -all {\mdx_f\M} $text a_n12_n40#]
    hold::check_dynamic $dpand2 [file join $netfolder unlabelled.spice]
} -returnCodes error -match glob -result {*has no net dx_f, the dynamic node of X*}

test dynamic-other-cell {dx_f of another subcircuit does not count} -body {
    write_file [file join $netfolder two.spice] ".subckt sc16_dpand2_1 A_T A_F B_T B_F E X_T X_F VGND VNB VPB VPWR\nX0 dx_t E VPWR VPB p w=1 l=1\n.ends\n.subckt other a\nX1 dx_f a a a p w=1 l=1\n.ends\n"
    hold::check_dynamic $dpand2 [file join $netfolder two.spice]
} -returnCodes error -match glob -result {*has no net dx_f*}

test dynamic-no-cell {a netlist without the cell fails} -body {
    write_file [file join $netfolder none.spice] ".subckt other a\n.ends\n"
    hold::check_dynamic $dpand2 [file join $netfolder none.spice]
} -returnCodes error -match glob -result {*no subcircuit sc16_dpand2_1*}

test dynamic-no-file {a missing netlist fails} -body {
    hold::check_dynamic $dpand2 [file join $netfolder absent.spice]
} -returnCodes error -match glob -result {*no netlist*}

file delete -force $netfolder

# One dpand2 cycle, 01 to 11: X_T evaluates and dx_f is held. The held
# node dips to 1.5 V and is back above 1.62 V 200 ps after E. A late rail
# leaves 0.36 V, so it crosses half the supply 12.5 ps before its edge's
# middle.
proc and_waves {order args} {
    set ns 1e-9
    set start 6.0
    set e [expr {($start + 3.0) * $ns}]
    set late [expr {($start + 3.15) * $ns}]
    set stop [expr {($start + 6.0) * $ns}]
    set cause [expr {$order eq "early" ? $e : $late}]
    set signals [dict create v(e) [list 0 0 [expr {$e - 50e-12}] 0 [expr {$e + 50e-12}] 1.8 $stop 1.8]]
    foreach rail {a_f b_f} {
        dict set signals v(${rail}_$order) [list 0 0.36 $stop 0.36]
    }
    foreach rail {a_t b_t} pair {a b} {
        set up [expr {$order eq "late_$pair" ? $late : ($start + 2.4) * $ns}]
        dict set signals v(${rail}_$order) [list 0 0.36 [expr {$up - 50e-12}] 0.36 [expr {$up + 50e-12}] 1.8 $stop 1.8]
    }
    dict set signals v(x_t_$order) [list 0 0 $cause 0 [expr {$cause + 300e-12}] 1.8 $stop 1.8]
    dict set signals v(x_f_$order) [list 0 0 $e 0 [expr {$e + 100e-12}] 0.02 $stop 0.02]
    dict set signals v(x$order.dx_t) [list 0 1.8 $cause 1.8 [expr {$cause + 150e-12}] 0 $stop 0]
    dict set signals v(x$order.dx_f) [list 0 1.8 $e 1.8 [expr {$e + 50e-12}] 1.5 [expr {$e + 300e-12}] 1.7 $stop 1.79]
    foreach {name points} $args {
        dict set signals $name $points
    }
    sampled $stop $signals
}

set and_cycle [lindex [hold::cycles $dpand2 {short {1 3}}] 0]

test and-cycle-early {recovery, glitch and delays of one dpand2 cycle} -body {
    set item [dict get [hold::cycle_figures $dpand2 [and_waves early] early $and_cycle $vdd] outputs x]
    list [dict get $item node] [format %.1f [expr {[dict get $item recovery] * 1e12}]] \
        [format %.3f [dict get $item low]] [format %.3f [dict get $item glitch]] \
        [format %.1f [expr {[dict get $item half] * 1e12}]] [format %.1f [expr {[dict get $item high] * 1e12}]]
} -result {dx_f 200.0 1.500 0.020 150.0 270.0}

test and-cycle-late {a late A rail starts the evaluation of X} -body {
    set item [dict get [hold::cycle_figures $dpand2 [and_waves late_a] late_a $and_cycle $vdd] outputs x]
    format %.1f [expr {[dict get $item half] * 1e12}]
} -result 162.5

test and-cycle-late-recovery {a dip after the late rail counts from it} -body {
    set waves [and_waves late_a v(xlate_a.dx_f) {0 1.8 9.15e-9 1.8 9.2e-9 1.5 9.45e-9 1.7 12e-9 1.79}]
    set item [dict get [hold::cycle_figures $dpand2 $waves late_a $and_cycle $vdd] outputs x]
    format %.1f [expr {[dict get $item recovery] * 1e12}]
} -result 212.5

test and-cycle-wrong-rail {X_F rising for 11 fails} -body {
    hold::cycle_figures $dpand2 [and_waves early v(x_f_early) {0 0 9.0e-9 0 9.3e-9 1.8 12e-9 1.8}] early $and_cycle $vdd
} -returnCodes error -match glob -result {*both rails of x rise in early cycle 1 of short (01 to 11)*}

test and-cycle-no-evaluation {X_T staying low fails} -body {
    hold::cycle_figures $dpand2 [and_waves early v(x_t_early) {0 0 12e-9 0}] early $and_cycle $vdd
} -returnCodes error -match glob -result {*x_t in early cycle 1*does not rise*}

test and-cycle-missing-node {a waveform without dx_f fails} -body {
    hold::cycle_figures $dpand2 [dict remove [and_waves early] v(xearly.dx_f)] early $and_cycle $vdd
} -returnCodes error -match glob -result {*no waveform of v(xearly.dx_f)*}

# dpand2 figures: the stage is the slowest E to X at half the supply of the
# early order

test and-stage-past {recovery 1 ps past the stage} -body {
    set figures [hold::figures $dpand2 [list [and_record late_a short 151e-12 1.5 0.01 300e-12] [and_record early short 0 1.7 0.01 150e-12]]]
    expr {[dict get $figures dpand2_recovery_over_stage] > 1}
} -result 1

test and-stage-inside {recovery 1 ps inside the stage} -body {
    set figures [hold::figures $dpand2 [list [and_record late_a short 149e-12 1.5 0.01 300e-12] [and_record early short 0 1.7 0.01 150e-12]]]
    expr {[dict get $figures dpand2_recovery_over_stage] < 1}
} -result 1

test and-stage-early-only {late cycles do not set the stage} -body {
    set figures [hold::figures $dpand2 [list [and_record late_b short 0 1.7 0.01 900e-12] [and_record early short 0 1.7 0.01 150e-12]]]
    format %.1f [dict get $figures dpand2_tx_ps]
} -result 150.0

test and-stage-no-early {no early cycle leaves the stage unmeasured and fails} -body {
    hold::figures $dpand2 [list [and_record late_a short 0 1.7 0.01 150e-12]]
} -returnCodes error -match glob -result {*no cycles of order early, so tx is not measured*}

foreach {name order} {first {a b} second {b a}} {
    test and-stage-$name "the slower early cycle sets the stage, $name in the list" -body {
        set records [dict create a [and_record early short 0 1.7 0.01 150e-12] b [and_record early short 0 1.7 0.01 180e-12]]
        format %.1f [dict get [hold::figures $dpand2 [lmap key $order {dict get $records $key}]] dpand2_tx_ps]
    } -result 180.0

    test and-figures-$name "worst of each dpand2 figure, $name in the list" -body {
        set records [dict create \
            a [and_record early long 20e-12 1.55 0.02 150e-12 1.70 4e-10] \
            b [and_record late_a long 10e-12 1.60 0.05 150e-12 1.75 6e-10]]
        set figures [hold::figures $dpand2 [lmap key $order {dict get $records $key}]]
        lmap figure {recovery_ps lowest_held_v output_glitch_v held_end_v delay_ns} {
            format %.3g [dict get $figures dpand2_$figure]
        }
    } -result {20 1.55 0.05 1.7 0.6}
}

test and-printed-hold {the hold bench prints the dpand2 figures} -body {
    set figures [hold::figures $dpand2 [list [and_record early long 0 1.7 0.01 150e-12]]]
    dict keys [hold_bench::printed $dpand2 hold $figures]
} -result {dpand2_recovery_over_stage dpand2_output_glitch_v dpand2_held_end_v dpand2_lowest_held_v dpand2_recovery_ps dpand2_tx_ps}

test and-printed-eval {the eval bench prints the delay and the stage} -body {
    set figures [hold::figures $dpand2 [list [and_record early short 0 1.7 0.01 150e-12]]]
    dict keys [hold_bench::printed $dpand2 eval $figures]
} -result {dpand2_delay_ns dpand2_tx_ps}

test and-printed-no-long {a hold run without its long cycle fails} -body {
    hold_bench::printed $dpand2 hold [hold::figures $dpand2 [list [and_record early short 0 1.7 0.01 150e-12]]]
} -returnCodes error -match glob -result {*no figure dpand2_held_end_v*}

# waveform files

set wavefolder [file join [temporaryDirectory] hold_waves]
file mkdir $wavefolder

test waves-good {a wrdata file reads into columns} -body {
    write_file [file join $wavefolder good.txt] " time v(a) v(x1.b)\n 0.0e+00 1.8e+00 0.0e+00\n 1.0e-09 1.7e+00 2.0e-01\n"
    set waves [hold::read_waves [file join $wavefolder good.txt] {v(a) v(x1.b)}]
    list [dict get $waves time] [dict get $waves v(x1.b)]
} -result {{0.0e+00 1.0e-09} {0.0e+00 2.0e-01}}

test waves-missing {a missing file fails} -body {
    hold::read_waves [file join $wavefolder none.txt] {v(a)}
} -returnCodes error -match glob -result {*no waveform file*}

test waves-header {other columns fail} -body {
    write_file [file join $wavefolder header.txt] " time v(a)\n 0 1.8\n 1e-9 1.8\n"
    hold::read_waves [file join $wavefolder header.txt] {v(a) v(b)}
} -returnCodes error -match glob -result {*has columns*}

test waves-short-line {a cut line fails} -body {
    write_file [file join $wavefolder short.txt] " time v(a) v(b)\n 0 1.8 0\n 1e-9 1.8\n"
    hold::read_waves [file join $wavefolder short.txt] {v(a) v(b)}
} -returnCodes error -match glob -result {*line 3 has 2 values*}

test waves-garbled {a value that is not a number fails} -body {
    write_file [file join $wavefolder garbled.txt] " time v(a)\n 0 1.8\n 1e-9 1.8.1\n"
    hold::read_waves [file join $wavefolder garbled.txt] {v(a)}
} -returnCodes error -match glob -result {*has '1.8.1'*}

test waves-nan {a nan fails} -body {
    write_file [file join $wavefolder nan.txt] " time v(a)\n 0 1.8\n 1e-9 nan\n"
    hold::read_waves [file join $wavefolder nan.txt] {v(a)}
} -returnCodes error -match glob -result {*has 'nan'*}

test waves-backwards {time that runs backwards fails} -body {
    write_file [file join $wavefolder backwards.txt] " time v(a)\n 0 1.8\n 2e-9 1.8\n 1e-9 1.8\n"
    hold::read_waves [file join $wavefolder backwards.txt] {v(a)}
} -returnCodes error -match glob -result {*runs backwards*}

test waves-empty {a file with a header only fails} -body {
    write_file [file join $wavefolder empty.txt] " time v(a)\n"
    hold::read_waves [file join $wavefolder empty.txt] {v(a)}
} -returnCodes error -match glob -result {*holds 0 samples*}

# deck

test deck-levels {hold rails idle at 0.36 V, eval rails at 0 V} -body {
    set netlist [file join $wavefolder cell.spice]
    write_file $netlist ".subckt sc16_dpfa_1 A_T A_F B_T B_F CI_T CI_F EC ES CO_T CO_F S_T S_F VGND VNB VPB VPWR\n.ends\n"
    set result {}
    foreach mode {hold eval} {
        set deck [file join $wavefolder $mode.sp]
        hold_bench::write_deck $deck header.spice $netlist $dpfa $mode [hold_bench::segments $dpfa $mode] 1.8
        set channel [open $deck r]
        set text [read $channel]
        close $channel
        regexp -line {^VLOW vlow 0 (\S+)$} $text -> low
        lappend result $low [regexp -all -line {^Xlate_\w+ } $text] [regexp -all -line {^wrdata } $text]
    }
    set result
} -result {0.36 3 4 0.0 3 4}

test deck-late-rail {the late pair's driver input falls at the late time} -body {
    set deck [file join $wavefolder hold.sp]
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    regexp -line {^VIN_b_t_late_b \S+ 0 PWL\(0 1.8 (\S+)n 1.8 (\S+)n 0} $text -> from to
    list [format %.2f [expr {fmod($from, 6.0)}]] [format %.2f [expr {$to - $from}]]
} -result {3.15 0.10}

test deck-dpand2 {dpand2 deck: E alone, two late orders, its own nodes, 500 ns held} -body {
    set deck [file join $wavefolder hold_dpand2.sp]
    set segments [hold_bench::segments $dpand2 hold]
    hold_bench::write_deck $deck header.spice [file join $root cdl sc16_dpand2_1.cdl] $dpand2 hold $segments 1.8
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    regexp -line {^wrdata dpand2_late_b.txt (.*)$} $text -> vectors
    set long [lindex [hold::cycles $dpand2 $segments] end]
    set held [expr {[hold::time_of $dpand2 long period] - [hold::time_of $dpand2 long e]}]
    list [regexp -all -line {^V(E|EC|ES) } $text] [regexp -all -line {^Xlate_\w+ } $text] \
        [llength [lindex $segments 1]] [lindex $vectors end] $held
} -result {1 2 17 v(xlate_b.dx_f) 500.0}

test mode-unknown {an unknown bench fails} -body {
    hold_bench::main nokeeper
} -returnCodes error -match glob -result {*no bench 'nokeeper'*}

test main-cell-missing {a netlist without sc16_dpand2_1 fails before any run} -body {
    set netlist [file join $wavefolder dpfa_only.spice]
    file copy -force [file join $root cdl sc16_dpfa_1.cdl] $netlist
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $wavefolder SIGNOFF_HEADER header.spice SIGNOFF_NETLIST $netlist \
        SIGNOFF_CORNER ff_125C_1v80 SIGNOFF_VDD 1.8]
    set failed [catch {hold_bench::main hold} message]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    list $failed $message [glob -nocomplain -directory $wavefolder *.log]
} -match glob -result {1 {*no subcircuit sc16_dpand2_1*} {}}

file delete -force $wavefolder

# keeper recovery against a hand estimate

test keeper-recovery {measured recovery within a third of the hand estimate} -setup {
    set folder [file join [temporaryDirectory] hold_keeper]
} -body {
    set output [exec tclsh [file join $root tests cases hold_keeper_recovery.tcl] $folder 2>@1]
    regexp {ratio (\S+)} $output -> ratio
    expr {$ratio > 0.75 && $ratio < 1.33 ? "ok" : $output}
} -cleanup {
    file delete -force $folder
} -result ok

# evaluation delays against ngspice's measure statements

test eval-meas {reader delays equal ngspice's measures on the same run, both cells} -setup {
    set folder [file join [temporaryDirectory] hold_eval]
} -body {
    set output [exec tclsh [file join $root tests cases hold_eval_meas.tcl] $folder 2>@1]
    set result {}
    foreach prefix {dpfa dpand2} count {48 24} {
        if {![regexp "$prefix: (\\d+) delays, largest difference (\\S+) ps" $output -> found difference]} {
            return $output
        }
        lappend result [expr {$found == $count && $difference < 1.0 ? "ok" : $output}]
    }
    set result
} -cleanup {
    file delete -force $folder
} -result {ok ok}

# The dpand2 stage, which the sign-off divides by, from a plain deck of its
# own: a swapped edge or rail, or a factor of 2, falls far outside 10 %.

test dpand2-stage {dpand2 stage within 10 % of a second simulation} -setup {
    set folder [file join [temporaryDirectory] hold_stage]
} -body {
    set output [exec tclsh [file join $root tests cases hold_dpand2_stage.tcl] $folder 2>@1]
    regexp {ratio (\S+)} $output -> ratio
    expr {$ratio > 0.9 && $ratio < 1.1 ? "ok" : $output}
} -cleanup {
    file delete -force $folder
} -result ok

cleanupTests
