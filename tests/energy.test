# Tests of the energy bench (bench/energy.tcl, bench/energy_post.tcl)

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench energy.tcl]

set vdd 1.8
set sequence [energy::sequence]
set short_instances [list \
    [dict create name early kind dpfa period short order early] \
    [dict create name fa1 kind fa1 period short order early]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc repeat {value} {
    lrepeat $energy::transitions $value
}

# Measures of one instance that pass the function check, with the energy,
# input energy and delays of each measured cycle
proc instance_values {name kind energies {inputs {}} {carry {}} {sum {}}} {
    global sequence vdd
    set values [dict create]
    set cycle 0
    foreach symbol $sequence {
        if {$kind eq "dpfa"} {
            foreach output $energy::outputs {
                dict set values [energy::precharged $name $output $cycle] 0.001
                dict set values [energy::evaluated $name $output $cycle] 0.001
            }
            foreach output {co s} {
                dict set values [energy::evaluated $name [energy::rising $symbol $output] $cycle] 1.799
            }
        } else {
            dict set values [energy::evaluated $name co $cycle] [expr {[energy::carry $symbol] ? 1.799 : 0.001}]
            dict set values [energy::evaluated $name s $cycle] [expr {[energy::sum $symbol] ? 1.799 : 0.001}]
        }
        if {$cycle > 0} {
            set index [expr {$cycle - 1}]
            dict set values [energy::cell_charge $name $cycle] [expr {-[lindex $energies $index] / $vdd * 1e-15}]
            if {$kind eq "dpfa"} {
                foreach rail $energy::rails {
                    dict set values [energy::driver_charge $name $rail $cycle] [expr {-[lindex $inputs $index] / 6.0 / $vdd * 1e-15}]
                }
                foreach output {co s} line {ec es} delays [list $carry $sum] {
                    set delay [expr {[lindex $delays $index] * 1e-12}]
                    dict set values [energy::delay $name $line $output $cycle] $delay
                    foreach pair $energy::pairs {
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
    set energies {}
    set reference {}
    for {set cycle 1} {$cycle <= $energy::transitions} {incr cycle} {
        lappend energies [expr {$cycle % 2 ? 100.0 : 101.0}]
        lappend reference [expr {$cycle % 2 ? 10.0 : 30.0}]
    }
    dict merge [instance_values early dpfa $energies [repeat 60.0] [repeat 250.0] [repeat 200.0]] \
        [instance_values fa1 fa1 $reference]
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
test truth {carry and sum of A B CI} -body {
    lmap symbol {0 1 2 3 4 5 6 7} {list [energy::carry $symbol] [energy::sum $symbol] [energy::rising $symbol co] [energy::rising $symbol a]}
} -result {{0 0 co_f a_f} {0 1 co_f a_f} {0 1 co_f a_f} {1 0 co_t a_f} {0 1 co_f a_t} {1 0 co_t a_t} {1 0 co_t a_t} {1 1 co_t a_t}}

# function levels, just inside and just past 0.9 VDD and 0.1 VDD
proc level_case {name level} {
    global sequence vdd
    set values [instance_values early dpfa [repeat 100.0] [repeat 60.0] [repeat 250.0] [repeat 200.0]]
    dict set values $name $level
    llength [energy::dpfa_failures $values early $sequence $vdd]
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
    set values [instance_values fa1 fa1 [repeat 10.0]]
    set high [lsearch [lmap symbol $sequence {energy::carry $symbol}] 1]
    set low [lsearch [lmap symbol $sequence {energy::sum $symbol}] 0]
    set results {}
    foreach level {1.621 1.619} {
        dict set values [energy::evaluated fa1 co $high] $level
        lappend results [llength [energy::fa1_failures $values fa1 $sequence $vdd]]
    }
    dict set values [energy::evaluated fa1 co $high] 1.799
    foreach level {0.179 0.181} {
        dict set values [energy::evaluated fa1 s $low] $level
        lappend results [llength [energy::fa1_failures $values fa1 $sequence $vdd]]
    }
    return $results
} -result {0 1 0 1}

# cycle counts
test cycles-63 {63 energies fail} -body {
    energy::instance_figures dpfa [lrange [repeat 100.0] 1 end] [repeat 60.0] [repeat 250.0] [repeat 200.0]
} -returnCodes error -result {energy: 63 cycles of energies, not 64}
test cycles-65 {65 energies fail} -body {
    energy::instance_figures fa1 [concat [repeat 10.0] 10.0]
} -returnCodes error -result {energy: 65 cycles of energies, not 64}
test cycles-inputs {63 input energies fail} -body {
    energy::instance_figures dpfa [repeat 100.0] [lrange [repeat 60.0] 1 end] [repeat 250.0] [repeat 200.0]
} -returnCodes error -result {energy: 63 cycles of inputs, not 64}
test cycles-delays {65 sum delays fail} -body {
    energy::instance_figures dpfa [repeat 100.0] [repeat 60.0] [repeat 250.0] [concat [repeat 200.0] 1.0]
} -returnCodes error -result {energy: 65 cycles of sum, not 64}
test cycles-log {a log with 63 cycles fails} -setup {
    set values [good_values]
    dict unset values [energy::cell_charge early 64]
    set path [write_log short.log $values]
} -body {
    energy::evaluate $path $short_instances $sequence $vdd
} -cleanup {
    removeFile short.log
} -returnCodes error -result {stats: measure q_early_64 missing}

# worst instance, in both orders
proc figures_of {energies {inputs {}} {carry {}} {sum {}}} {
    if {[llength $inputs] == 0} {
        return [energy::instance_figures fa1 $energies]
    }
    energy::instance_figures dpfa $energies $inputs $carry $sum
}
proc with_cycle {value cycle other} {
    lreplace [repeat $other] $cycle $cycle $value
}
set reference [figures_of [with_cycle 50.0 0 10.0]]
set light [figures_of [with_cycle 98.0 0 100.0] [with_cycle 61.0 3 60.0] [with_cycle 240.0 0 250.0] [repeat 200.0]]
set heavy [figures_of [with_cycle 96.0 0 100.0] [with_cycle 59.0 7 60.0] [with_cycle 262.0 5 250.0] [with_cycle 205.0 9 200.0]]
proc worst {first second} {
    global reference
    set instances [list \
        [dict create name first kind dpfa period short order early] \
        [dict create name second kind dpfa period short order late_a] \
        [dict create name fa1 kind fa1 period short order early]]
    set figures [energy::figures $instances [dict create first $first second $second fa1 $reference]]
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

# periods are judged apart, and the worse one counts
proc periods {short_cell short_reference long_cell long_reference} {
    set instances [list \
        [dict create name early kind dpfa period short order early] \
        [dict create name fa1 kind fa1 period short order early] \
        [dict create name long_early kind dpfa period long order early] \
        [dict create name long_fa1 kind fa1 period long order early]]
    set results [dict create early $short_cell fa1 $short_reference long_early $long_cell long_fa1 $long_reference]
    energy::figures $instances $results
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
    energy::figures [list [dict create name early kind dpfa period short order early]] [dict create early $cell]
} -returnCodes error -result {energy: period short needs sc16_dpfa_1 instances, exactly one fa_1 instance and at most one schematic fa_1}

# The ratios take the extracted fa_1, whichever of the two fa_1 lines
# has the larger NED
proc with_schematic {extracted schematic} {
    set cell [figures_of [with_cycle 98.0 0 100.0] [repeat 60.0] [repeat 250.0] [repeat 200.0]]
    set instances [list \
        [dict create name early kind dpfa period short order early] \
        [dict create name fa1 kind fa1 period short order early] \
        [dict create name fa1_schematic kind fa1_schematic period short order early]]
    set figures [energy::figures $instances [dict create early $cell fa1 $extracted fa1_schematic $schematic]]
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
    energy::figures [list [dict create name early kind dpfa period short order early] \
        [dict create name other kind fa2 period short order early]] [dict create early $cell other $cell]
} -returnCodes error -result {energy: no kind fa2}

# delays start at the later of the evaluate edge and the last pair
test delay-late-pair {a pair after the evaluate edge shortens the delay} -body {
    set values [instance_values late_a dpfa [repeat 100.0] [repeat 60.0] [repeat 300.0] [repeat 200.0]]
    dict set values [energy::delay late_a a co 4] 180e-12
    dict set values [energy::delay late_a ci co 9] 150e-12
    set delays [energy::delays $values late_a co]
    lmap value [list [lindex $delays 3] [lindex $delays 8] [lindex $delays 0] [energy::spread $delays]] {format %.1f $value}
} -result {180.0 150.0 300.0 150.0}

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
    list [catch {energy::instance_figures fa1 [lreplace [repeat 10.0] 5 5 nan]} message] $message \
        [catch {energy::spread {1.0 inf}} message] $message
} -result {1 {energy: 'nan' in energies is not a number} 1 {energy: 'inf' is not a number}}

# whole logs
test log-good {figures of a written log} -setup {
    set path [write_log good.log [good_values]]
} -body {
    set evaluated [energy::evaluate $path $short_instances $sequence $vdd]
    set figures [dict get $evaluated figures]
    set charges [dict get $evaluated results early charges]
    list [format %.4f [dict get $figures dpfa_ned_pct]] [format %.4f [dict get $figures fa1_ned_pct]] \
        [format %.4f [dict get $figures dpfa_input_spread_pct]] [format %.2f [dict get $figures dpfa_ec_to_co_spread_ps]] \
        [format %.3f [dict get $charges a_t]] [format %.3f [dict get $evaluated results early mean]]
} -cleanup {
    removeFile good.log
} -result [list [format %.4f [expr {100.0 / 101.0}]] [format %.4f [expr {2000.0 / 30.0}]] 0.0000 0.00 \
    [format %.3f [expr {60.0 / 6 / 1.8}]] 100.500]
test log-missing {missing measure fails} -setup {
    set values [good_values]
    dict unset values [energy::driver_charge early b_f 17]
    set path [write_log missing.log $values]
} -body {
    energy::evaluate $path $short_instances $sequence $vdd
} -cleanup {
    removeFile missing.log
} -returnCodes error -result {stats: measure d_early_b_f_17 missing}
test log-failed {failed delay measure fails} -setup {
    set values [good_values]
    set name [energy::delay early ec co 12]
    dict unset values $name
    set path [write_log failed.log $values "Error: measure  $name  trig(TRIG) : out of interval\n .meas tran $name trig v(ec_short) val=0.9 td=49.9n rise=1 failed!"]
} -body {
    energy::evaluate $path $short_instances $sequence $vdd
} -cleanup {
    removeFile failed.log
} -returnCodes error -match glob -result {energy: 1 measures failed in *, first t_early_ec_co_12}
test log-failed-level {failed level measure fails} -setup {
    set values [good_values]
    set name [energy::evaluated early s_t 30]
    dict unset values $name
    set path [write_log failed_level.log $values "Error: measure  $name  find(AT) : out of interval\n .meas tran $name find v(s_t_early) at=123.95n failed!"]
} -body {
    energy::evaluate $path $short_instances $sequence $vdd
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
    energy::evaluate $path $short_instances $sequence $vdd
} -cleanup {
    removeFile garbled.log
} -returnCodes error -match glob -result {stats: unparsed line *q_early_20*}
test log-nan {a nan charge fails} -setup {
    set values [good_values]
    set path [write_log nan.log [dict replace $values [energy::cell_charge early 3] nan]]
} -body {
    energy::evaluate $path $short_instances $sequence $vdd
} -cleanup {
    removeFile nan.log
} -returnCodes error -match glob -result {stats: unparsed line *}
test log-empty {log with no measures fails} -setup {
    set path [makeFile "Circuit: energy\nTimestep too small\n" empty.log]
} -body {
    energy::evaluate $path $short_instances $sequence $vdd
} -cleanup {
    removeFile empty.log
} -returnCodes error -match glob -result {stats: no measurements in *}
test log-absent {no log fails} -body {
    energy::evaluate [file join [temporaryDirectory] absent.log] $short_instances $sequence $vdd
} -returnCodes error -match glob -result {stats: no measurement file *}
test log-function {a wrong output fails before any energy is read} -setup {
    set values [good_values]
    dict unset values [energy::cell_charge early 2]
    dict set values [energy::evaluated early [energy::rising [lindex $sequence 40] s] 40] 0.002
    set path [write_log wrong.log $values]
} -body {
    energy::evaluate $path $short_instances $sequence $vdd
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
test deck-instances {long cycle only at ff, schematic fa_1 only on the short one} {
    list [lmap item [energy_bench::instances tt] {dict get $item name}] [lmap item [energy_bench::instances ff] {energy_bench::cell_of $item}]
} {{early late_a late_b late_ci fa1 fa1_schematic} {early late_a late_b late_ci fa1 early late_a late_b late_ci fa1 fa1_schematic}}

# option line of a deck written for a process
proc option_line {process} {
    global root
    set folder [file join [temporaryDirectory] energy_solver_$process]
    file mkdir $folder
    energy_bench::write_deck [file join $folder deck.sp] header.spice [file join $root cdl sc16_dpfa_1.cdl] \
        [energy_bench::references $folder] [energy_bench::instances $process] [energy::sequence] 1.8
    set channel [open [file join $folder deck.sp] r]
    set text [read $channel]
    close $channel
    file delete -force $folder
    lsearch -all -inline -regexp [split $text \n] {^\.option}
}
test deck-solver {KLU only on the deck with the long cycle} -body {
    list [option_line tt] [option_line ss] [option_line ff]
} -result {{{.option reltol=1e-3 chgtol=1e-17}} {{.option reltol=1e-3 chgtol=1e-17}} {{.option reltol=1e-3 chgtol=1e-17 klu}}}

# fa_1 netlists
test reference-extracted {the extracted fa_1 of the build} -body {
    set channel [open [energy_bench::extracted_reference] r]
    set text [read $channel]
    close $channel
    list [regexp -line {^\* sky130_fd_sc_hd__fa_1, extracted by Magic$} $text] [regexp {\nC\S* } $text]
} -result {1 1}
test reference-missing {no extracted fa_1 fails} -setup {
    set saved $energy_bench::root
    set energy_bench::root [file join [temporaryDirectory] noproject]
} -body {
    energy_bench::extracted_reference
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
    energy_bench::extracted_reference
} -cleanup {
    file delete -force $energy_bench::root
    set energy_bench::root $saved
} -returnCodes error -match glob -result {energy: no complete sky130_fd_sc_hd__fa_1 in *}
test reference-schematic {the kit's schematic fa_1 is renamed for the deck} -setup {
    set folder [file join [temporaryDirectory] energy_copy]
    file mkdir $folder
} -body {
    set path [energy_bench::copy_reference $folder]
    list [file tail $path] [energy_bench::ports $path sky130_fd_sc_hd__fa_1_schematic] \
        [catch {energy_bench::ports $path sky130_fd_sc_hd__fa_1}]
} -cleanup {
    file delete -force $folder
} -result {sky130_fd_sc_hd__fa_1_schematic.spice {A B CIN VGND VNB VPB VPWR COUT SUM} 1}
test deck-reference-kind {an instance of a kind with no netlist fails} -setup {
    set folder [file join [temporaryDirectory] energy_kind]
    file mkdir $folder
} -body {
    energy_bench::write_deck [file join $folder deck.sp] header.spice [file join $root cdl sc16_dpfa_1.cdl] \
        [dict create fa1 [list [energy_bench::extracted_reference] sky130_fd_sc_hd__fa_1]] \
        [energy_bench::instances tt] $sequence $vdd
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

cleanupTests
