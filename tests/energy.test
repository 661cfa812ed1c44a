# Tests of the energy bench (bench/energy.tcl, bench/energy_post.tcl)

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench energy.tcl]

set vdd 1.8
set dpfa [energy_bench::design sc16_dpfa_1]
set dpand2 [energy_bench::design sc16_dpand2_1]
set designs [dict create sc16_dpfa_1 $dpfa]
set sequence [energy::sequence]
set pair_sequence [energy::sequence 2]
set sequences [dict create sc16_dpfa_1 $sequence]
set short_instances [list \
    [dict create name early host early cell sc16_dpfa_1 kind cell period short order early] \
    [dict create name fa1 host fa1 cell sc16_dpfa_1 kind reference period short order early]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc repeat {value {design {}}} {
    if {$design eq ""} {
        set design $::dpfa
    }
    lrepeat [dict get $design transitions] $value
}

proc sequence_of {design} {
    energy::sequence [llength [dict get $design pairs]]
}

# Measures of one instance that pass the function check, with the energy,
# input energy and delays of each measured cycle. Delays map each output
# pair to its list.
proc instance_values {design name kind energies {inputs {}} {delays {}}} {
    global vdd
    set rails [dict get $design rails]
    set values [dict create]
    set cycle 0
    foreach symbol [sequence_of $design] {
        foreach output [dict get $design outputs] {
            set value [dict get $design truth $symbol $output]
            if {$kind eq "cell"} {
                foreach rail [list ${output}_t ${output}_f] {
                    dict set values [energy::precharged $name $rail $cycle] 0.001
                    dict set values [energy::evaluated $name $rail $cycle] 0.001
                }
                dict set values [energy::evaluated $name [energy::rising $symbol $output $design] $cycle] 1.799
            } else {
                dict set values [energy::evaluated $name $output $cycle] [expr {$value ? 1.799 : 0.001}]
            }
        }
        if {$cycle > 0} {
            set index [expr {$cycle - 1}]
            dict set values [energy::cell_charge $name $cycle] [expr {-[lindex $energies $index] / $vdd * 1e-15}]
            if {$kind eq "cell"} {
                foreach rail $rails {
                    dict set values [energy::driver_charge $name $rail $cycle] \
                        [expr {-[lindex $inputs $index] / [llength $rails] / $vdd * 1e-15}]
                }
                dict for {output list} $delays {
                    set delay [expr {[lindex $list $index] * 1e-12}]
                    dict set values [energy::delay $name [dict get $design clock_of $output] $output $cycle] $delay
                    foreach pair [dict get $design pairs] {
                        dict set values [energy::delay $name $pair $output $cycle] [expr {$delay + 1e-9}]
                    }
                }
            }
        }
        incr cycle
    }
    return $values
}

# ngspice log of the values, with extra lines inside the measurement block
proc write_log {name values {extra ""}} {
    set lines {}
    dict for {measure value} $values {
        if {[regexp {^[-+0-9.eE]+$} $value]} {
            set value [format %e $value]
        }
        lappend lines [format "%-20s=  %s" $measure $value]
    }
    makeFile "\nNo. of Data Rows : 100\n\n  Measurements for Transient Analysis\n\n$extra\n[join $lines \n]\n\n\nTotal analysis time (seconds) = 1.0\n" $name
}

# a balanced bench log: the cell alternates 100 and 101 fJ, fa_1 10 and 30 fJ
proc good_values {} {
    global dpfa
    set energies {}
    set reference {}
    for {set cycle 1} {$cycle <= 64} {incr cycle} {
        lappend energies [expr {$cycle % 2 ? 100.0 : 101.0}]
        lappend reference [expr {$cycle % 2 ? 10.0 : 30.0}]
    }
    dict merge [instance_values $dpfa early cell $energies [repeat 60.0] [dict create co [repeat 250.0] s [repeat 200.0]]] \
        [instance_values $dpfa fa1 reference $reference]
}

# sequence
test sequence-pairs {warm-up and every ordered pair once} -body {
    energy::check_sequence $sequence
    list [llength $sequence] [lindex $sequence 0] [lindex $sequence end]
} -result {65 7 7}
test sequence-63 {63 transitions fail} -body {
    energy::check_sequence [lrange $sequence 0 end-1]
} -returnCodes error -result {energy: 63 transitions in the sequence, not 64}
test sequence-65 {65 transitions fail} -body {
    energy::check_sequence [linsert $sequence end 0]
} -returnCodes error -result {energy: 65 transitions in the sequence, not 64}
test sequence-repeat {a transition twice fails} -body {
    energy::check_sequence [lrepeat 65 0]
} -returnCodes error -match glob -result {energy: transition * appears twice}
test sequence-symbol {a symbol out of range fails} -body {
    energy::check_sequence [lreplace $sequence 10 10 8]
} -returnCodes error -result {energy: '8' is not an input combination}
test sequence-two-pairs {two pairs give 16 transitions, every ordered pair once} -body {
    energy::check_sequence $pair_sequence 2
    set seen {}
    for {set cycle 1} {$cycle < [llength $pair_sequence]} {incr cycle} {
        lappend seen "[lindex $pair_sequence $cycle-1] [lindex $pair_sequence $cycle]"
    }
    set every {}
    foreach from {0 1 2 3} {
        foreach to {0 1 2 3} {
            lappend every "$from $to"
        }
    }
    list [llength $pair_sequence] [lindex $pair_sequence 0] [expr {[lsort $seen] eq $every}]
} -result {17 3 1}
test sequence-two-pairs-short {15 transitions of two pairs fail} -body {
    energy::check_sequence [lrange $pair_sequence 0 end-1] 2
} -returnCodes error -result {energy: 15 transitions in the sequence, not 16}
test sequence-two-pairs-symbol {a symbol past two pairs fails} -body {
    energy::check_sequence [lreplace $pair_sequence 4 4 4] 2
} -returnCodes error -result {energy: '4' is not an input combination}
test sequence-adder-as-three-pairs {the adder's sequence is the three-pair one} {
    expr {[energy::sequence] eq [energy::sequence 3]}
} 1
test truth {carry and sum of A B CI} -body {
    lmap symbol {0 1 2 3 4 5 6 7} {list [energy::carry $symbol] [energy::sum $symbol] [energy::rising $symbol co] [energy::rising $symbol a]}
} -result {{0 0 co_f a_f} {0 1 co_f a_f} {0 1 co_f a_f} {1 0 co_t a_f} {0 1 co_f a_t} {1 0 co_t a_t} {1 0 co_t a_t} {1 1 co_t a_t}}
test truth-description {the adder's description gives the carry and sum of its arithmetic} -body {
    set differ {}
    foreach symbol {0 1 2 3 4 5 6 7} {
        foreach signal {co s a b ci} {
            if {[energy::rising $symbol $signal $dpfa] ne [energy::rising $symbol $signal]} {
                lappend differ "$symbol $signal"
            }
        }
    }
    return $differ
} -result {}
test truth-dpand2 {X of sc16_dpand2_1 for A B 00 01 10 11} -body {
    lmap symbol {0 1 2 3} {list [energy::inputs $symbol {a b}] [energy::rising $symbol x $dpand2] [energy::rising $symbol a $dpand2]}
} -result {{00 x_f a_f} {01 x_f a_f} {10 x_f a_t} {11 x_t a_t}}

# descriptions, with and without the bench entry
set plain_path [file join $root tests cases energy_probe.tcl]
set plain [read [set channel [open $plain_path r]]][close $channel]
proc probe {entry {changes {}}} {
    global plain
    set text [string map $changes [string trimright $plain]]
    set path [makeFile "$text \\\n    bench {energy {$entry}}\n" probe.tcl]
    set result [energy::design [cell::load $path]]
    removeFile probe.tcl
    return $result
}
set probe_entry {evaluate {E 2.0} late {B} reference {cell sky130_fd_sc_hd__and2_1 name and2_1 pins {A A B B X X}}}
test description-without-bench {a description without the bench entry loads, and the bench refuses it} -body {
    set description [cell::load $plain_path]
    list [dict get $description name] [catch {energy::design $description} message] $message
} -result {sc16_probe_1 1 {energy: the description of sc16_probe_1 has no bench energy entry}}
test description-with-bench {the loader keeps the bench entry, and the bench reads it} -body {
    set design [probe $probe_entry]
    list [dict get $design prefix] [dict get $design pairs] [dict get $design outputs] [dict get $design evaluate] \
        [dict get $design late] [dict get $design reference ports] [dict get $design transitions]
} -result {probe {a b} x {e 2.0} b {a a b b x x} 16}
test description-dpfa {the adder's entry} -body {
    lmap key {prefix evaluate late clock_of rails output_rails transitions} {dict get $dpfa $key}
} -result {dpfa {ec 2.0 es 2.6} {a b ci} {co ec s es} {a_t a_f b_t b_f ci_t ci_f} {co_t co_f s_t s_f} 64}
test description-missing-time {a clock without an evaluate time fails} -body {
    probe [dict replace $probe_entry evaluate {}]
} -returnCodes error -result {energy: the energy entry of sc16_probe_1 gives no evaluate time of E}
test description-garbled-time {an evaluate time that is not a number fails} -body {
    probe [dict replace $probe_entry evaluate {E 2.0x}]
} -returnCodes error -result {energy: evaluate time '2.0x' of E is not a time}
test description-unknown-clock {an evaluate time of a clock the cell lacks fails} -body {
    probe [dict replace $probe_entry evaluate {E 2.0 EC 2.0}]
} -returnCodes error -result {energy: sc16_probe_1 has no clock EC}
test description-late-pair {a late pair the cell lacks fails} -body {
    probe [dict replace $probe_entry late {C}]
} -returnCodes error -result {energy: sc16_probe_1 has no pair C to run late}
test description-kit-pin {a kit cell without a pin for an output fails} -body {
    probe [dict replace $probe_entry reference {cell sky130_fd_sc_hd__and2_1 name and2_1 pins {A A B B}}]
} -returnCodes error -result {energy: no pin of sky130_fd_sc_hd__and2_1 stands for X}
test description-no-reference {an entry without its kit cell fails} -body {
    probe [dict remove $probe_entry reference]
} -returnCodes error -result {energy: the energy entry of sc16_probe_1 has no reference}
test description-both-rails {functions that raise both rails fail} -body {
    probe $probe_entry {"A_T & B_T" "A_T | B_T"}
} -returnCodes error -result {energy: both rails of X of sc16_probe_1 are high for 01}
test description-neither-rail {functions that raise neither rail fail} -body {
    probe $probe_entry {"A_F | B_F" "A_F & B_F"}
} -returnCodes error -result {energy: both rails of X of sc16_probe_1 are low for 01}

# cells the bench serves
test cells-default {every described cell, in the order of the netlist either way round} -setup {
    set path [makeFile ".subckt sc16_dpand2_1 A\n.ends\n.subckt other B\n.ends\n.SUBCKT sc16_dpfa_1 C\n.ends\n" cells.spice]
    set reversed [makeFile ".subckt sc16_dpfa_1 C\n.ends\n.subckt sc16_dpand2_1 A\n.ends\n" reversed.spice]
} -body {
    list [energy_bench::cells $path {}] [energy_bench::cells $reversed {}] [energy_bench::cells $path sc16_dpfa_1] \
        [energy_bench::cells $reversed {sc16_dpand2_1 sc16_dpfa_1}]
} -cleanup {
    removeFile cells.spice
    removeFile reversed.spice
} -result {{sc16_dpand2_1 sc16_dpfa_1} {sc16_dpfa_1 sc16_dpand2_1} sc16_dpfa_1 {sc16_dpfa_1 sc16_dpand2_1}}
test cells-missing {a described cell missing from the netlist fails} -setup {
    set path [makeFile ".subckt sc16_dpfa_1 A\n.ends\n" cells.spice]
} -body {
    energy_bench::cells $path {}
} -cleanup {
    removeFile cells.spice
} -returnCodes error -match glob -result {energy: no subcircuit sc16_dpand2_1 in *cells.spice}

# function levels, just inside and just past 0.9 VDD and 0.1 VDD
proc dpfa_values {} {
    global dpfa
    instance_values $dpfa early cell [repeat 100.0] [repeat 60.0] [dict create co [repeat 250.0] s [repeat 200.0]]
}
proc level_case {name level} {
    global dpfa sequence vdd
    set values [dpfa_values]
    dict set values $name $level
    llength [energy::cell_failures $dpfa $values early $sequence $vdd]
}
set symbol [lindex $sequence 5]
set on_carry [energy::rising $symbol co]
set off_carry [expr {$on_carry eq "co_t" ? "co_f" : "co_t"}]
test level-high-inside {rising rail at 1.621 V passes} {
    level_case [energy::evaluated early $on_carry 5] 1.621
} 0
test level-high-past {rising rail at 1.619 V fails} {
    level_case [energy::evaluated early $on_carry 5] 1.619
} 1
test level-low-inside {other rail at 0.179 V passes} {
    level_case [energy::evaluated early $off_carry 5] 0.179
} 0
test level-low-past {other rail at 0.181 V fails} {
    level_case [energy::evaluated early $off_carry 5] 0.181
} 1
test level-precharge-inside {rail at 0.179 V after precharge passes} {
    level_case [energy::precharged early s_t 5] 0.179
} 0
test level-precharge-past {rail at 0.181 V after precharge fails} {
    level_case [energy::precharged early s_t 5] 0.181
} 1
test level-warm-up {warm-up cycle is checked too} {
    level_case [energy::precharged early co_f 0] 0.5
} 1
test level-fa1 {fa_1 levels just inside and just past} -body {
    set values [instance_values $dpfa fa1 reference [repeat 10.0]]
    set high [lsearch [lmap symbol $sequence {energy::carry $symbol}] 1]
    set low [lsearch [lmap symbol $sequence {energy::sum $symbol}] 0]
    set results {}
    foreach level {1.621 1.619} {
        dict set values [energy::evaluated fa1 co $high] $level
        lappend results [llength [energy::reference_failures $dpfa $values fa1 $sequence $vdd]]
    }
    dict set values [energy::evaluated fa1 co $high] 1.799
    foreach level {0.179 0.181} {
        dict set values [energy::evaluated fa1 s $low] $level
        lappend results [llength [energy::reference_failures $dpfa $values fa1 $sequence $vdd]]
    }
    return $results
} -result {0 1 0 1}
test level-dpand2 {X_T of sc16_dpand2_1 just inside and just past, and X_F high where X_T should be} -body {
    set values [instance_values $dpand2 and cell [repeat 50.0 $dpand2] [repeat 20.0 $dpand2] [dict create x [repeat 150.0 $dpand2]]]
    set cycle [lsearch $pair_sequence 3]
    set results {}
    foreach level {1.621 1.619} {
        dict set values [energy::evaluated and x_t $cycle] $level
        lappend results [llength [energy::cell_failures $dpand2 $values and $pair_sequence $vdd]]
    }
    dict set values [energy::evaluated and x_t $cycle] 1.799
    dict set values [energy::evaluated and x_f $cycle] 1.799
    lappend results [energy::cell_failures $dpand2 $values and $pair_sequence $vdd]
} -result [list 0 1 [list "and cycle [lsearch $pair_sequence 3] (A B 11): x_t 1.799 V and x_f 1.799 V at the end of evaluation"]]
test level-and2 {and2_1 at 1 where X should be 0 fails} -body {
    set values [instance_values $dpand2 and2 reference [repeat 5.0 $dpand2]]
    set cycle [lsearch $pair_sequence 2]
    set results [llength [energy::reference_failures $dpand2 $values and2 $pair_sequence $vdd]]
    dict set values [energy::evaluated and2 x $cycle] 0.181
    lappend results [energy::reference_failures $dpand2 $values and2 $pair_sequence $vdd]
} -result [list 0 [list "and2 cycle [lsearch $pair_sequence 2] (A B 10): x at 0.181 V, expected 0"]]

# cycle counts
test cycles-63 {63 energies fail} -body {
    energy::instance_figures $dpfa cell [lrange [repeat 100.0] 1 end] [repeat 60.0] [dict create co [repeat 250.0] s [repeat 200.0]]
} -returnCodes error -result {energy: 63 cycles of energies, not 64}
test cycles-65 {65 energies fail} -body {
    energy::instance_figures $dpfa reference [concat [repeat 10.0] 10.0]
} -returnCodes error -result {energy: 65 cycles of energies, not 64}
test cycles-inputs {63 input energies fail} -body {
    energy::instance_figures $dpfa cell [repeat 100.0] [lrange [repeat 60.0] 1 end] [dict create co [repeat 250.0] s [repeat 200.0]]
} -returnCodes error -result {energy: 63 cycles of inputs, not 64}
test cycles-delays {65 sum delays fail} -body {
    energy::instance_figures $dpfa cell [repeat 100.0] [repeat 60.0] [dict create co [repeat 250.0] s [concat [repeat 200.0] 1.0]]
} -returnCodes error -result {energy: 65 cycles of delays of S, not 64}
test cycles-no-delays {an output pair without delays fails} -body {
    energy::instance_figures $dpfa cell [repeat 100.0] [repeat 60.0] [dict create co [repeat 250.0]]
} -returnCodes error -result {energy: no delays of S}
test cycles-dpand2 {64 energies of sc16_dpand2_1 fail} -body {
    energy::instance_figures $dpand2 cell [repeat 50.0] [repeat 20.0 $dpand2] [dict create x [repeat 150.0 $dpand2]]
} -returnCodes error -result {energy: 64 cycles of energies, not 16}
test cycles-log {a log with 63 cycles fails} -setup {
    set values [good_values]
    dict unset values [energy::cell_charge early 64]
    set path [write_log short.log $values]
} -body {
    energy::evaluate $path $designs $short_instances $sequences $vdd
} -cleanup {
    removeFile short.log
} -returnCodes error -result {stats: measure q_early_64 missing}

# worst instance, in both orders
proc figures_of {energies {inputs {}} {carry {}} {sum {}}} {
    global dpfa
    if {[llength $inputs] == 0} {
        return [energy::instance_figures $dpfa reference $energies]
    }
    energy::instance_figures $dpfa cell $energies $inputs [dict create co $carry s $sum]
}
proc with_cycle {value cycle other {design {}}} {
    lreplace [repeat $other $design] $cycle $cycle $value
}
set reference [figures_of [with_cycle 50.0 0 10.0]]
set light [figures_of [with_cycle 98.0 0 100.0] [with_cycle 61.0 3 60.0] [with_cycle 240.0 0 250.0] [repeat 200.0]]
set heavy [figures_of [with_cycle 96.0 0 100.0] [with_cycle 59.0 7 60.0] [with_cycle 262.0 5 250.0] [with_cycle 205.0 9 200.0]]
proc worst {first second} {
    global reference designs
    set instances [list \
        [dict create name first cell sc16_dpfa_1 kind cell period short order early] \
        [dict create name second cell sc16_dpfa_1 kind cell period short order late_a] \
        [dict create name fa1 cell sc16_dpfa_1 kind reference period short order early]]
    set figures [energy::figures $designs $instances [dict create first $first second $second fa1 $reference]]
    lmap name {dpfa_ned_pct dpfa_nsd_pct dpfa_ned_over_fa1 dpfa_input_spread_pct dpfa_ec_to_co_spread_ps dpfa_es_to_s_spread_ps} {
        format %.4f [dict get $figures $name]
    }
}
# NED 4 %, inputs 59 to 61 fJ over a mean of 99.95 fJ, carry 240 to 262 ps, sum 200 to 205 ps
set expected [list 4.0000 [format %.4f [stats::nsd [with_cycle 96.0 0 100.0]]] \
    [format %.4f [expr {4.0 / 80.0}]] [format %.4f [expr {200.0 / 99.953125}]] 22.0000 5.0000]
test worst-second {worst instance second} {
    worst $light $heavy
} $expected
test worst-first {worst instance first} {
    worst $heavy $light
} $expected
test spread-across {input spread takes its least and greatest from different instances} {
    set low [figures_of [repeat 100.0] [with_cycle 50.0 2 60.0] [repeat 250.0] [repeat 200.0]]
    set high [figures_of [repeat 100.0] [with_cycle 70.0 4 60.0] [repeat 250.0] [repeat 200.0]]
    list [lindex [worst $low $high] 3] [lindex [worst $high $low] 3]
} {20.0000 20.0000}

# sc16_dpand2_1 beside the adder: its own figures, its worst order in both orders
proc dpand2_figures {energies inputs delays} {
    global dpand2
    energy::instance_figures $dpand2 cell $energies $inputs [dict create x $delays]
}
proc both_cells {first second} {
    global dpfa dpand2 light reference
    set instances [list \
        [dict create name early cell sc16_dpfa_1 kind cell period short order early] \
        [dict create name fa1 cell sc16_dpfa_1 kind reference period short order early] \
        [dict create name and_early cell sc16_dpand2_1 kind cell period short order early] \
        [dict create name and_late_b cell sc16_dpand2_1 kind cell period short order late_b] \
        [dict create name and2 cell sc16_dpand2_1 kind reference period short order early]]
    set results [dict create early $light fa1 $reference and_early $first and_late_b $second \
        and2 [energy::instance_figures $dpand2 reference [with_cycle 2.0 0 12.0 $dpand2]]]
    set figures [energy::figures [dict create sc16_dpfa_1 $dpfa sc16_dpand2_1 $dpand2] $instances $results]
    lmap name {dpand2_ned_pct dpand2_nsd_pct and2_1_ned_pct dpand2_ned_over_and2_1 dpand2_input_spread_pct dpand2_e_to_x_spread_ps dpfa_ned_pct} {
        format %.4f [dict get $figures $name]
    }
}
# NED 5 %, inputs 19 to 22 fJ over a mean of 49.89 fJ (32 cycles), E to X 140 to 155 ps
set and_light [dpand2_figures [with_cycle 49.0 3 50.0 $dpand2] [with_cycle 19.0 1 20.0 $dpand2] [with_cycle 155.0 2 150.0 $dpand2]]
set and_heavy [dpand2_figures [with_cycle 47.5 6 50.0 $dpand2] [with_cycle 22.0 9 20.0 $dpand2] [with_cycle 140.0 4 150.0 $dpand2]]
set and_expected [list 5.0000 [format %.4f [stats::nsd [with_cycle 47.5 6 50.0 $dpand2]]] [format %.4f [expr {1000.0 / 12.0}]] \
    [format %.4f [expr {5.0 / (1000.0 / 12.0)}]] [format %.4f [expr {300.0 / ((30 * 50.0 + 49.0 + 47.5) / 32)}]] 15.0000 2.0000]
test dpand2-worst-second {worst order of sc16_dpand2_1 second} {
    both_cells $and_light $and_heavy
} $and_expected
test dpand2-worst-first {worst order of sc16_dpand2_1 first} {
    both_cells $and_heavy $and_light
} $and_expected
test dpand2-kit {sc16_dpand2_1 without its and2_1 fails} -body {
    energy::figures [dict create sc16_dpand2_1 $dpand2] \
        [list [dict create name and_early cell sc16_dpand2_1 kind cell period short order early]] [dict create and_early $and_light]
} -returnCodes error -result {energy: period short needs sc16_dpand2_1 instances, exactly one sky130_fd_sc_hd__and2_1 instance and at most one schematic sky130_fd_sc_hd__and2_1}

# periods are judged apart, and the worse one counts
proc periods {short_cell short_reference long_cell long_reference} {
    global designs
    set instances [list \
        [dict create name early cell sc16_dpfa_1 kind cell period short order early] \
        [dict create name fa1 cell sc16_dpfa_1 kind reference period short order early] \
        [dict create name long_early cell sc16_dpfa_1 kind cell period long order early] \
        [dict create name long_fa1 cell sc16_dpfa_1 kind reference period long order early]]
    set results [dict create early $short_cell fa1 $short_reference long_early $long_cell long_fa1 $long_reference]
    energy::figures $designs $instances $results
}
test periods-ratio {ratio to fa_1 is the worse of the two periods} -body {
    set short_cell [figures_of [with_cycle 98.0 0 100.0] [repeat 60.0] [repeat 250.0] [repeat 200.0]]
    set long_cell [figures_of [with_cycle 297.0 0 300.0] [with_cycle 61.0 0 60.0] [repeat 250.0] [repeat 200.0]]
    set short_reference [figures_of [with_cycle 1.0 0 10.0]]
    set long_reference [figures_of [with_cycle 16.0 0 20.0]]
    set figures [periods $short_cell $short_reference $long_cell $long_reference]
    lmap name {dpfa_ned_pct fa1_ned_pct dpfa_ned_over_fa1 dpfa_input_spread_pct} {format %.4f [dict get $figures $name]}
} -result [list 2.0000 90.0000 0.0500 [format %.4f [expr {100.0 / 299.953125}]]]
test periods-apart {inputs of the two periods are not mixed} -body {
    set short_cell [figures_of [repeat 100.0] [repeat 60.0] [repeat 250.0] [repeat 200.0]]
    set long_cell [figures_of [repeat 300.0] [repeat 900.0] [repeat 250.0] [repeat 200.0]]
    set reference [figures_of [with_cycle 1.0 0 10.0]]
    dict get [periods $short_cell $reference $long_cell $reference] dpfa_input_spread_pct
} -result 0.0
test periods-reference {each period needs its fa_1} -body {
    set cell [figures_of [repeat 100.0] [repeat 60.0] [repeat 250.0] [repeat 200.0]]
    energy::figures $designs [list [dict create name early cell sc16_dpfa_1 kind cell period short order early]] [dict create early $cell]
} -returnCodes error -result {energy: period short needs sc16_dpfa_1 instances, exactly one sky130_fd_sc_hd__fa_1 instance and at most one schematic sky130_fd_sc_hd__fa_1}

# The ratios take the extracted fa_1, whichever of the two fa_1 lines
# has the larger NED
proc with_schematic {extracted schematic} {
    global designs
    set cell [figures_of [with_cycle 98.0 0 100.0] [repeat 60.0] [repeat 250.0] [repeat 200.0]]
    set instances [list \
        [dict create name early cell sc16_dpfa_1 kind cell period short order early] \
        [dict create name fa1 cell sc16_dpfa_1 kind reference period short order early] \
        [dict create name fa1_schematic cell sc16_dpfa_1 kind schematic period short order early]]
    set figures [energy::figures $designs $instances [dict create early $cell fa1 $extracted fa1_schematic $schematic]]
    lmap name {fa1_ned_pct fa1_schematic_ned_pct dpfa_ned_over_fa1} {format %.4f [dict get $figures $name]}
}
test schematic-lower {schematic fa_1 below the extracted one} -body {
    with_schematic [figures_of [with_cycle 4.0 0 10.0]] [figures_of [with_cycle 8.0 0 10.0]]
} -result {60.0000 20.0000 0.0333}
test schematic-higher {schematic fa_1 above the extracted one} -body {
    with_schematic [figures_of [with_cycle 8.0 0 10.0]] [figures_of [with_cycle 4.0 0 10.0]]
} -result {20.0000 60.0000 0.1000}
test schematic-kind {an unknown kind fails} -body {
    set cell [figures_of [repeat 100.0] [repeat 60.0] [repeat 250.0] [repeat 200.0]]
    energy::figures $designs [list [dict create name early cell sc16_dpfa_1 kind cell period short order early] \
        [dict create name other cell sc16_dpfa_1 kind fa2 period short order early]] [dict create early $cell other $cell]
} -returnCodes error -result {energy: no kind fa2}
test schematic-cell {an instance of a cell with no description fails} -body {
    set cell [figures_of [repeat 100.0] [repeat 60.0] [repeat 250.0] [repeat 200.0]]
    energy::figures $designs [list [dict create name early cell sc16_dpha_1 kind cell period short order early]] [dict create early $cell]
} -returnCodes error -result {energy: no description of sc16_dpha_1}

# delays start at the later of the evaluate edge and the last pair
test delay-late-pair {a pair after the evaluate edge shortens the delay} -body {
    set values [instance_values $dpfa late_a cell [repeat 100.0] [repeat 60.0] [dict create co [repeat 300.0] s [repeat 200.0]]]
    dict set values [energy::delay late_a a co 4] 180e-12
    dict set values [energy::delay late_a ci co 9] 150e-12
    set delays [energy::delays $dpfa $values late_a co]
    lmap value [list [lindex $delays 3] [lindex $delays 8] [lindex $delays 0] [energy::spread $delays]] {format %.1f $value}
} -result {180.0 150.0 300.0 150.0}
test delay-dpand2 {sc16_dpand2_1 delays are timed from E} -body {
    set values [instance_values $dpand2 and cell [repeat 50.0 $dpand2] [repeat 20.0 $dpand2] [dict create x [repeat 120.0 $dpand2]]]
    dict set values [energy::delay and b x 7] 90e-12
    set delays [energy::delays $dpand2 $values and x]
    list [llength $delays] [format %.1f [lindex $delays 6]] [format %.1f [lindex $delays 0]] [catch {energy::delays $dpand2 [dict remove $values [energy::delay and e x 3]] and x} message] $message
} -result {16 90.0 120.0 1 {stats: measure t_and_e_x_3 missing}}

# fa_1 may give charge back in a cycle
test reference-signed {a negative fa_1 cycle gives NED over 100 %} {
    set figures [figures_of [with_cycle -1.0 0 20.0]]
    list [format %.2f [dict get $figures ned]] [format %.4f [dict get $figures mean]]
} [list 105.00 [format %.4f [expr {(63 * 20.0 - 1.0) / 64}]]]
test reference-mean {fa_1 with no positive mean fails} -body {
    figures_of [with_cycle 10.0 0 -1.0]
} -returnCodes error -match glob -result {energy: * is not positive}
test cell-sign {a cell cycle that gives charge back fails} -body {
    figures_of [with_cycle -1.0 0 100.0] [repeat 60.0] [repeat 250.0] [repeat 200.0]
} -returnCodes error -result {stats: energy -1.0 is not positive}

test not-number {nan and inf are not numbers} -body {
    list [catch {energy::instance_figures $dpfa reference [lreplace [repeat 10.0] 5 5 nan]} message] $message \
        [catch {energy::spread {1.0 inf}} message] $message
} -result {1 {energy: 'nan' in energies is not a number} 1 {energy: 'inf' is not a number}}

# whole logs
test log-good {figures of a written log} -setup {
    set path [write_log good.log [good_values]]
} -body {
    set evaluated [energy::evaluate $path $designs $short_instances $sequences $vdd]
    set figures [dict get $evaluated figures]
    set charges [dict get $evaluated results early charges]
    list [format %.4f [dict get $figures dpfa_ned_pct]] [format %.4f [dict get $figures fa1_ned_pct]] \
        [format %.4f [dict get $figures dpfa_input_spread_pct]] [format %.2f [dict get $figures dpfa_ec_to_co_spread_ps]] \
        [format %.3f [dict get $charges a_t]] [format %.3f [dict get $evaluated results early mean]]
} -cleanup {
    removeFile good.log
} -result [list [format %.4f [expr {100.0 / 101.0}]] [format %.4f [expr {2000.0 / 30.0}]] 0.0000 0.00 \
    [format %.3f [expr {60.0 / 6 / 1.8}]] 100.500]
# both cells in one log, sc16_dpand2_1 with 4 fJ more drawn by A_T where A is 1
proc both_values {} {
    global dpand2 pair_sequence
    set energies {}
    set inputs {}
    for {set cycle 1} {$cycle <= 16} {incr cycle} {
        lappend energies [expr {$cycle % 4 ? 40.0 : 42.0}]
        lappend inputs 20.0
    }
    set values [dict merge [good_values] \
        [instance_values $dpand2 and_early cell $energies $inputs [dict create x [repeat 150.0 $dpand2]]] \
        [instance_values $dpand2 and2 reference [with_cycle 1.0 0 5.0 $dpand2]]]
    for {set cycle 1} {$cycle <= 16} {incr cycle} {
        if {[energy::bit [lindex $pair_sequence $cycle] a {a b}]} {
            dict set values [energy::driver_charge and_early a_t $cycle] [expr {-(5.0 + 4.0) / 1.8 * 1e-15}]
        }
    }
    return $values
}
set both_instances [concat $short_instances [list \
    [dict create name and_early host and_early cell sc16_dpand2_1 kind cell period short order early] \
    [dict create name and2 host and2 cell sc16_dpand2_1 kind reference period short order early]]]
set both_designs [dict create sc16_dpfa_1 $dpfa sc16_dpand2_1 $dpand2]
set both_sequences [dict create sc16_dpfa_1 $sequence sc16_dpand2_1 $pair_sequence]
test log-both {both cells in one log} -setup {
    set path [write_log both.log [both_values]]
} -body {
    set evaluated [energy::evaluate $path $both_designs $both_instances $both_sequences $vdd]
    set figures [dict get $evaluated figures]
    set charges [dict get $evaluated results and_early charges]
    list [format %.4f [dict get $figures dpand2_ned_pct]] [format %.4f [dict get $figures and2_1_ned_pct]] \
        [format %.4f [dict get $figures dpand2_input_spread_pct]] [format %.3f [expr {[dict get $charges a_t] - [dict get $charges a_f]}]] \
        [format %.4f [dict get $figures dpfa_ned_pct]]
} -cleanup {
    removeFile both.log
} -result [list [format %.4f [expr {200.0 / 42.0}]] 80.0000 [format %.4f [expr {400.0 / 40.5}]] \
    [format %.3f [expr {4.0 / 1.8 / 2}]] [format %.4f [expr {100.0 / 101.0}]]]
test log-both-missing {a missing measure of sc16_dpand2_1 fails} -setup {
    set values [both_values]
    dict unset values [energy::driver_charge and_early b_t 16]
    set path [write_log both_missing.log $values]
} -body {
    energy::evaluate $path $both_designs $both_instances $both_sequences $vdd
} -cleanup {
    removeFile both_missing.log
} -returnCodes error -result {stats: measure d_and_early_b_t_16 missing}
test log-both-sequence {a sequence of the wrong length fails before the log is read} -body {
    energy::evaluate [file join [temporaryDirectory] absent.log] $both_designs $both_instances \
        [dict create sc16_dpfa_1 $sequence sc16_dpand2_1 $sequence] $vdd
} -returnCodes error -result {energy: 64 transitions in the sequence, not 16}
test log-missing {missing measure fails} -setup {
    set values [good_values]
    dict unset values [energy::driver_charge early b_f 17]
    set path [write_log missing.log $values]
} -body {
    energy::evaluate $path $designs $short_instances $sequences $vdd
} -cleanup {
    removeFile missing.log
} -returnCodes error -result {stats: measure d_early_b_f_17 missing}
test log-failed {failed delay measure fails} -setup {
    set values [good_values]
    set name [energy::delay early ec co 12]
    dict unset values $name
    set path [write_log failed.log $values "Error: measure  $name  trig(TRIG) : out of interval\n .meas tran $name trig v(ec_short) val=0.9 td=49.9n rise=1 failed!"]
} -body {
    energy::evaluate $path $designs $short_instances $sequences $vdd
} -cleanup {
    removeFile failed.log
} -returnCodes error -match glob -result {energy: 1 measures failed in *, first t_early_ec_co_12}
test log-failed-level {failed level measure fails} -setup {
    set values [good_values]
    set name [energy::evaluated early s_t 30]
    dict unset values $name
    set path [write_log failed_level.log $values "Error: measure  $name  find(AT) : out of interval\n .meas tran $name find v(s_t_early) at=123.95n failed!"]
} -body {
    energy::evaluate $path $designs $short_instances $sequences $vdd
} -cleanup {
    removeFile failed_level.log
} -returnCodes error -result "stats: measure e_early_s_t_30 missing"
test log-garbled {a value that is not a number fails} -setup {
    set values [good_values]
    set path [write_log garbled.log $values]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub {(q_early_20\s*=\s*)\S+} $text {\1-5.6e-1x4} text
    set channel [open $path w]
    puts $channel $text
    close $channel
} -body {
    energy::evaluate $path $designs $short_instances $sequences $vdd
} -cleanup {
    removeFile garbled.log
} -returnCodes error -match glob -result {stats: unparsed line *q_early_20*}
test log-nan {a nan charge fails} -setup {
    set values [good_values]
    set path [write_log nan.log [dict replace $values [energy::cell_charge early 3] nan]]
} -body {
    energy::evaluate $path $designs $short_instances $sequences $vdd
} -cleanup {
    removeFile nan.log
} -returnCodes error -match glob -result {stats: unparsed line *}
test log-empty {log with no measures fails} -setup {
    set path [makeFile "Circuit: energy\nTimestep too small\n" empty.log]
} -body {
    energy::evaluate $path $designs $short_instances $sequences $vdd
} -cleanup {
    removeFile empty.log
} -returnCodes error -match glob -result {stats: no measurements in *}
test log-absent {no log fails} -body {
    energy::evaluate [file join [temporaryDirectory] absent.log] $designs $short_instances $sequences $vdd
} -returnCodes error -match glob -result {stats: no measurement file *}
test log-function {a wrong output fails before any energy is read} -setup {
    set values [good_values]
    dict unset values [energy::cell_charge early 2]
    dict set values [energy::evaluated early [energy::rising [lindex $sequence 40] s] 40] 0.002
    set path [write_log wrong.log $values]
} -body {
    energy::evaluate $path $designs $short_instances $sequences $vdd
} -cleanup {
    removeFile wrong.log
} -returnCodes error -match glob -result {energy: 1 wrong outputs in *early cycle 40 (A B CI *): s_* 0.002 V and s_* 0.001 V at the end of evaluation}

# deck
test deck-ports {cell ports are connected by name, in the netlist's order} -setup {
    set path [makeFile ".SUBCKT sc16_dpfa_1 VPWR VGND VPB VNB A_T A_F B_T B_F CI_T CI_F EC ES CO_T CO_F S_T S_F\n.ENDS\n" ports.spice]
} -body {
    set ports [energy_bench::ports $path sc16_dpfa_1]
    set nodes [dict create vpwr p vgnd 0 vpb p vnb 0 a_t at a_f af b_t bt b_f bf ci_t ct ci_f cf ec ec es es co_t ot co_f of s_t st s_f sf]
    energy_bench::instance_line early sc16_dpfa_1 $ports $nodes
} -cleanup {
    removeFile ports.spice
} -result {Xearly p 0 p 0 at af bt bf ct cf ec es ot of st sf sc16_dpfa_1}
test deck-unknown-port {an unknown port fails} -body {
    energy_bench::instance_line early sc16_dpfa_1 {A_T EXTRA} [dict create a_t at]
} -returnCodes error -result {energy: port EXTRA of sc16_dpfa_1 is not known to the bench}
test deck-missing-cell {a netlist without the cell fails} -setup {
    set path [makeFile "* nothing\n" none.spice]
} -body {
    energy_bench::ports $path sc16_dpfa_1
} -cleanup {
    removeFile none.spice
} -returnCodes error -match glob -result {energy: no subcircuit sc16_dpfa_1 in *}
test deck-pulses {driver input is low while its rail is high} {
    energy_bench::pulse_points short 0 {1 3} 1.4 0.2 1.8 0
} {5.4000n 1.8 5.5000n 0 8.2000n 0 8.3000n 1.8 13.4000n 1.8 13.5000n 0 16.2000n 0 16.3000n 1.8}
test deck-pulses-long {long cycle after the short one} {
    energy_bench::pulse_points long 260.0 {0} 499.4 0.2 1.8 0
} {759.4000n 1.8 759.5000n 0 1260.2000n 0 1260.3000n 1.8}
test deck-levels {fa_1 input changes only with its bit} -body {
    set last 0
    list [energy_bench::level_points short 0 {0 1 1 0} last 1.8 0] $last
} -result {{5.4000n 1.8 5.5000n 0 13.4000n 0 13.5000n 1.8} 0}
test deck-instances {long cycle only at ff, schematic kit cells only on the short one} {
    list [lmap item [energy_bench::instances $designs tt] {dict get $item name}] \
        [lmap item [energy_bench::instances $designs ff] {dict get $item host}]
} {{dpfa_early dpfa_late_a dpfa_late_b dpfa_late_ci fa1 fa1_schematic} {dpfa_early dpfa_late_a dpfa_late_b dpfa_late_ci fa1 dpfa_early dpfa_late_a dpfa_late_b dpfa_late_ci fa1 fa1_schematic}}
test deck-instances-both {both cells, each with its own late orders and kit cell} {
    lmap item [energy_bench::instances $both_designs ss] {list [dict get $item name] [dict get $item kind]}
} {{dpfa_early cell} {dpfa_late_a cell} {dpfa_late_b cell} {dpfa_late_ci cell} {fa1 reference} {dpand2_early cell} {dpand2_late_a cell} {dpand2_late_b cell} {and2_1 reference} {fa1_schematic schematic} {and2_1_schematic schematic}}
test deck-schedule {the cells run side by side, each period as long as the longest sequence} {
    list [energy_bench::schedule [energy_bench::instances $both_designs ff] $both_sequences] \
        [energy_bench::schedule [energy_bench::instances [dict create sc16_dpand2_1 $dpand2] tt] $both_sequences]
} {{{sc16_dpfa_1 {short 0.0 long 260.0} sc16_dpand2_1 {short 0.0 long 260.0}} 65260.0} {{sc16_dpand2_1 {short 0.0}} 68.0}}

# deck written for a process
proc deck_text {process {cells {sc16_dpfa_1}}} {
    global root
    set folder [file join [temporaryDirectory] energy_deck_$process]
    file mkdir $folder
    set netlist [file join $folder cells.spice]
    set channel [open $netlist w]
    set designs [dict create]
    set sequences [dict create]
    foreach cell $cells {
        puts $channel [read [set source [open [file join $root cdl $cell.cdl]]]][close $source]
        set design [energy_bench::design $cell]
        dict set designs $cell $design
        dict set sequences $cell [energy::sequence [llength [dict get $design pairs]]]
    }
    close $channel
    energy_bench::write_deck [file join $folder deck.sp] header.spice $netlist \
        [energy_bench::references $folder $designs] $designs [energy_bench::instances $designs $process] $sequences 1.8
    set channel [open [file join $folder deck.sp] r]
    set text [read $channel]
    close $channel
    file delete -force $folder
    return $text
}
proc option_line {process} {
    lsearch -all -inline -regexp [split [deck_text $process] \n] {^\.option}
}
test deck-solver {KLU only on the deck with the long cycle} -body {
    list [option_line tt] [option_line ss] [option_line ff]
} -result {{{.option reltol=1e-3 chgtol=1e-17}} {{.option reltol=1e-3 chgtol=1e-17}} {{.option reltol=1e-3 chgtol=1e-17 klu}}}
test deck-dpand2 {sc16_dpand2_1 on its own evaluate line, and2_1 on A B and X} -body {
    set lines [split [deck_text tt {sc16_dpfa_1 sc16_dpand2_1}] \n]
    set evaluate [lsearch -inline -glob $lines {VE_dpand2 *}]
    list [lrange $evaluate 0 6] \
        [lsearch -all -inline -glob $lines {Xdpand2_early *}] \
        [lsearch -all -inline -glob $lines {Xand2_1 *}] \
        [llength [lsearch -all -glob $lines {.meas tran q_dpand2_late_b_*}]] \
        [lsearch -all -inline -glob $lines {.meas tran t_dpand2_early_e_x_16 *}] \
        [lsearch -all -inline -glob $lines {.tran *}]
} -result [list {VE_dpand2 e_dpand2 0 PWL(0 0 2.0000n 0} \
    {{Xdpand2_early a_t_dpand2_early a_f_dpand2_early b_t_dpand2_early b_f_dpand2_early e_dpand2 x_t_dpand2_early x_f_dpand2_early 0 0 vpwr_dpand2_early vpwr_dpand2_early sc16_dpand2_1}} \
    {{Xand2_1 a_and2_1 b_and2_1 0 0 vpwr_and2_1 vpwr_and2_1 x_and2_1 sky130_fd_sc_hd__and2_1}} 16 \
    {{.meas tran t_dpand2_early_e_x_16 trig v(e_dpand2) val=0.9 td=65.9000n rise=1 targ v(x_t_dpand2_early) val=0.9 td=65.9000n rise=1}} \
    {{.tran 10.0000n 261.0000n 0 10.0000n}}]

# kit netlists
test reference-extracted {the extracted fa_1 and and2_1 of the build} -body {
    lmap cell {sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__and2_1} {
        set channel [open [energy_bench::extracted_reference $cell] r]
        set text [read $channel]
        close $channel
        list [regexp -line "^\\* $cell, extracted by Magic\$" $text] [regexp {\nC\S* } $text]
    }
} -result {{1 1} {1 1}}
test reference-missing {no extracted fa_1 fails} -setup {
    set saved $energy_bench::root
    set energy_bench::root [file join [temporaryDirectory] noproject]
} -body {
    energy_bench::extracted_reference sky130_fd_sc_hd__fa_1
} -cleanup {
    set energy_bench::root $saved
} -returnCodes error -match glob -result {energy: no extracted sky130_fd_sc_hd__fa_1 at *noproject/build/extracted/sky130_fd_sc_hd__fa_1.spice (make reference)}
test reference-cut {an extracted fa_1 without its .ends fails} -setup {
    set saved $energy_bench::root
    set energy_bench::root [file join [temporaryDirectory] cutproject]
    file mkdir [file join $energy_bench::root build extracted]
    set channel [open [file join $energy_bench::root build extracted sky130_fd_sc_hd__fa_1.spice] w]
    puts $channel ".subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM\nX0 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
    close $channel
} -body {
    energy_bench::extracted_reference sky130_fd_sc_hd__fa_1
} -cleanup {
    file delete -force $energy_bench::root
    set energy_bench::root $saved
} -returnCodes error -match glob -result {energy: no complete sky130_fd_sc_hd__fa_1 in *}
test reference-schematic {the kit's schematic fa_1 is renamed for the deck} -setup {
    set folder [file join [temporaryDirectory] energy_copy]
    file mkdir $folder
} -body {
    set path [energy_bench::copy_reference $folder sky130_fd_sc_hd__fa_1]
    list [file tail $path] [energy_bench::ports $path sky130_fd_sc_hd__fa_1_schematic] \
        [catch {energy_bench::ports $path sky130_fd_sc_hd__fa_1}]
} -cleanup {
    file delete -force $folder
} -result {sky130_fd_sc_hd__fa_1_schematic.spice {A B CIN VGND VNB VPB VPWR COUT SUM} 1}
test reference-schematic-absent {a kit cell the PDK lacks fails} -setup {
    set folder [file join [temporaryDirectory] energy_copy_absent]
    file mkdir $folder
} -body {
    energy_bench::copy_reference $folder sky130_fd_sc_hd__and9_1
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {energy: no complete sky130_fd_sc_hd__and9_1 in *sky130_fd_sc_hd.spice}
test deck-reference-kind {an instance of a kind with no netlist fails} -setup {
    set folder [file join [temporaryDirectory] energy_kind]
    file mkdir $folder
} -body {
    energy_bench::write_deck [file join $folder deck.sp] header.spice [file join $root cdl sc16_dpfa_1.cdl] \
        [dict create fa1 [list [energy_bench::extracted_reference sky130_fd_sc_hd__fa_1] sky130_fd_sc_hd__fa_1]] \
        $designs [energy_bench::instances $designs tt] $sequences $vdd
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {energy: no netlist for the fa1_schematic instance}

# Second simulation: ammeters in series with every input pin of the schematic.
# The driver charge less the pin charge must depend only on the edges of the
# driver's own rail (a swapped rail would move it by a whole rail charge), and
# the bench's input spread must agree with the spread of the pin charge.
# on the study's base network, whose input spread is large enough to compare
test pin-charge {driver-supply spread against the pin charge} -setup {
    set folder [file join [temporaryDirectory] energy_pins]
} -body {
    set output [exec tclsh [file join $root tests cases energy_pin_charge.tcl] [file join $root doc study dpfa_v0.cdl] $folder 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set bench [dict get $figures bench_spread_fj]
    set pins [dict get $figures pin_spread_fj]
    list [expr {[dict get $figures own_spread_fc] < 0.6}] [expr {$pins > 2.0}] [expr {abs($bench - $pins) < 0.25 * $pins}]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

# The same on an extraction of sc16_dpand2_1, kept under tests/cases
# so that a later layout cannot make the spread too small to compare
test pin-charge-dpand2 {driver-supply spread of sc16_dpand2_1 against the pin charge} -setup {
    set folder [file join [temporaryDirectory] energy_pins_dpand2]
} -body {
    set output [exec tclsh [file join $root tests cases energy_pin_charge.tcl] \
        [file join $root tests cases energy_dpand2_extracted.spice] $folder tt sc16_dpand2_1 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set bench [dict get $figures bench_spread_fj]
    set pins [dict get $figures pin_spread_fj]
    list [expr {[dict get $figures own_spread_fc] < 0.6}] [expr {$pins > 1.0}] [expr {abs($bench - $pins) < 0.25 * $pins}]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

cleanupTests
