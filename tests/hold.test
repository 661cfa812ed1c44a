# Tests of the hold and evaluation benches (bench/hold.tcl, bench/hold_post.tcl)

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench hold.tcl]

set vdd 1.8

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
    foreach rail $energy::rails {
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

set short_cycle [lindex [hold::cycles {short {0 3}}] 0]

# record of one cycle, for the picks
proc record {order segment recovery low glitch {end 1.79} {half 3e-10} {high 5e-10} {sum_half 1e-10}} {
    set item [dict create node dco_f recovery $recovery low $low end $end glitch $glitch half $half high $high]
    set sum [dict create node ds_t recovery 0.0 low 1.79 end 1.79 glitch 0.001 half $sum_half high 3e-10]
    dict create segment $segment cycle 1 order $order from 000 to 011 co $item s $sum
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# schedule

test cycles-two-segments {cycles follow each other, warm-ups unmeasured} -body {
    set cycles [hold::cycles {short {7 0 1} long {7 3}}]
    list [llength $cycles] [lindex $cycles 0] [lindex $cycles end]
} -result {3 {short 1 6.0 7 0} {long 1 1018.0 7 3}}

test held-sides {held node and rail for each output} -body {
    list [hold::held_node 3 co] [hold::held_rail 3 co] [hold::held_node 3 s] [hold::held_rail 3 s] \
        [hold::held_node 0 co] [hold::held_node 7 s]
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
    set item [hold::cycle_figures [cycle_waves early] early $short_cycle $vdd]
    set carry [dict get $item co]
    list [dict get $carry node] [format %.1f [expr {[dict get $carry recovery] * 1e12}]] \
        [format %.3f [dict get $carry low]] [format %.3f [dict get $carry glitch]] \
        [format %.1f [expr {[dict get $carry half] * 1e12}]] [format %.1f [expr {[dict get $carry high] * 1e12}]] \
        [dict get $item s node] [format %.1f [expr {[dict get $item s high] * 1e12}]]
} -result {dco_f 200.0 1.500 0.010 200.0 360.0 ds_t 270.0}

test cycle-late {a late pair is the cause of the carry delay} -body {
    set item [hold::cycle_figures [cycle_waves late_b] late_b $short_cycle $vdd]
    format %.1f [expr {[dict get $item co half] * 1e12}]
} -result 212.5

test cycle-both-rails {both carry rails rising fails} -body {
    hold::cycle_figures [cycle_waves early v(co_f_early) {0 0 9.0e-9 0 9.4e-9 1.8 12e-9 1.8}] \
        early $short_cycle $vdd
} -returnCodes error -match glob -result {*both rails of co rise*}

test cycle-held-rail-inside {a held rail up to 0.89 V is a glitch, not a rise} -body {
    set item [hold::cycle_figures [cycle_waves early v(co_f_early) {0 0 9.0e-9 0 9.2e-9 0.89 12e-9 0.01}] \
        early $short_cycle $vdd]
    format %.2f [dict get $item co glitch]
} -result 0.89

test cycle-held-rail-past {a held rail at 0.91 V fails} -body {
    hold::cycle_figures [cycle_waves early v(co_f_early) {0 0 9.0e-9 0 9.2e-9 0.91 12e-9 0.01}] \
        early $short_cycle $vdd
} -returnCodes error -match glob -result {*both rails of co rise*}

test cycle-no-evaluation {an evaluating rail that stays low fails} -body {
    hold::cycle_figures [cycle_waves early v(s_f_early) {0 0 12e-9 0}] early $short_cycle $vdd
} -returnCodes error -match glob -result {*s_f in early cycle 1 of short*does not rise*}

test cycle-missing-vector {a waveform without a held node fails} -body {
    hold::cycle_figures [dict remove [cycle_waves early] v(xearly.dco_f)] early $short_cycle $vdd
} -returnCodes error -match glob -result {*no waveform of v(xearly.dco_f)*}

# picks and figures

test stage-past {recovery 1 ps past tc + ts} -body {
    set figures [hold::figures [list [record late_a short 301e-12 1.5 0.01 1.79 200e-12] [record early short 0 1.7 0.01 1.79 150e-12 1e-10]]]
    expr {[dict get $figures dpfa_recovery_over_stage] > 1}
} -result 1

test stage-inside {recovery 1 ps inside tc + ts} -body {
    set figures [hold::figures [list [record late_a short 299e-12 1.5 0.01 1.79 200e-12] [record early short 0 1.7 0.01 1.79 150e-12 1e-10]]]
    expr {[dict get $figures dpfa_recovery_over_stage] < 1}
} -result 1

test stage-tc-late-only {tc comes from late-pair cycles only} -body {
    set figures [hold::figures [list [record late_a short 0 1.7 0.01 1.79 200e-12] [record early short 0 1.7 0.01 1.79 900e-12]]]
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
        set figures [hold::figures [lmap key $order {dict get $records $key}]]
        list [dict get $figures dpfa_output_glitch_v] [dict get $figures dpfa_held_end_v]
    } -result {0.05 1.7}
}

test figures-empty {no cycles fail} -body {
    hold::figures {}
} -returnCodes error -match glob -result {*no cycles*}

test figures-no-late {no late-pair cycle leaves tc unmeasured and fails} -body {
    hold::figures [list [record early short 0 1.7 0.01]]
} -returnCodes error -match glob -result {*tc is not measured*}

test figures-short-only {no long cycle prints no end level} -body {
    dict exists [hold::figures [list [record late_a short 0 1.7 0.01]]] dpfa_held_end_v
} -result 0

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
        hold_bench::write_deck $deck header.spice $netlist $mode [hold_bench::segments $mode] 1.8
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

test mode-unknown {an unknown bench fails} -body {
    hold_bench::main nokeeper
} -returnCodes error -match glob -result {*no bench 'nokeeper'*}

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

test eval-meas {reader delays equal ngspice's measures on the same run} -setup {
    set folder [file join [temporaryDirectory] hold_eval]
} -body {
    set output [exec tclsh [file join $root tests cases hold_eval_meas.tcl] $folder 2>@1]
    regexp {(\d+) delays, largest difference (\S+) ps} $output -> count difference
    expr {$count == 24 && $difference < 1.0 ? "ok" : $output}
} -cleanup {
    file delete -force $folder
} -result ok

cleanupTests
