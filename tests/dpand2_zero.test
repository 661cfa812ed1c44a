# Tests of the dual-rail constant zero on the extracted sc16_dpand2_1

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases dpand2_zero.tcl]

# a takes both values, after each value
set values {0 0 1 1 0}
set netlist [file join $root build extracted sc16_dpand2_1.spice]
set runs [file join [temporaryDirectory] dpand2_zero]
file mkdir $runs

proc simulate {tie {path ""}} {
    global runs netlist values
    set folder [file join $runs $tie]
    file mkdir $folder
    zero::write_deck [file join $folder zero.sp] [expr {$path eq "" ? $netlist : $path}] $tie $values
    zero::levels [zero::run $folder zero.sp] [llength $values]
}

# levels of one good cycle, {pre_t pre_f eval_t eval_f}
set good {0.004 0.005 0.004 1.799}

proc one_cycle {index value} {
    global good
    list [lreplace $good $index $index $value]
}

# the extracted cell

test zero-extracted {X_F rises and X_T stays low in every cycle, both low in precharge} -body {
    zero::check [simulate zero] $values
} -result {}

test zero-planted-tie {the swapped tie computes a AND a, and the checker fails it where a is 1} -body {
    lmap failure [zero::check [simulate swapped] $values] {
        lindex [regexp -inline {^cycle \d+ \(a = \d\): X_[TF]} $failure] 0
    }
} -result {{cycle 2 (a = 1): X_T} {cycle 2 (a = 1): X_F} {cycle 3 (a = 1): X_T} {cycle 3 (a = 1): X_F}}

test zero-no-netlist {a missing netlist fails} -body {
    simulate zero [file join $runs absent.spice]
} -returnCodes error -match glob -result {*no netlist*absent.spice*}

test zero-no-ngspice {a missing ngspice fails} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $runs empty]
    set failed [catch {zero::run $runs none.sp} message]
    set ::env(PATH) $saved
    list $failed $message
} -match glob -result {1 {*ngspice failed*}}

# the checker, a case just past each limit of 0.1 and 0.9 VDD

foreach {name index inside past} {
    precharge-x_t 0 0.179 0.181
    precharge-x_f 1 0.179 0.181
    evaluation-x_t 2 0.179 0.181
} {
    test check-$name-inside "$name at 0.179 V passes" -body {
        zero::check [one_cycle $index $inside] 1
    } -result {}
    test check-$name-past "$name at 0.181 V fails" -body {
        llength [zero::check [one_cycle $index $past] 1]
    } -result 1
}

test check-evaluation-x_f-inside {X_F at 1.621 V passes} -body {
    zero::check [one_cycle 3 1.621] 1
} -result {}

test check-evaluation-x_f-past {X_F at 1.619 V fails} -body {
    zero::check [one_cycle 3 1.619] 1
} -result {{cycle 0 (a = 1): X_F at 1.619 V at the end of evaluation}}

test check-count {fewer cycles of levels than values fails} -body {
    zero::check [list $good] {0 1}
} -returnCodes error -match glob -result {*1 cycles of levels for 2 values*}

test check-empty {no cycles fail} -body {
    zero::check {} {}
} -returnCodes error -match glob -result {*0 cycles*}

# the reader

proc read_case {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test levels-garbled {a garbled measure fails} -body {
    zero::levels [read_case dpand2_zero_garbled.txt] 2
} -returnCodes error -match glob -result {*eval_f_1 is '1.79.9'*}

test levels-failed {a failed measure fails} -body {
    zero::levels [read_case dpand2_zero_failed.txt] 2
} -returnCodes error -match glob -result {*no pre_t_1 in the log*}

test levels-empty-window {a max at 0 s, outside its window, fails} -body {
    zero::levels [read_case dpand2_zero_empty_window.txt] 1
} -returnCodes error -match glob -result {*pre_t_0 has no time inside the run*}

test levels-good {the four levels of each cycle in order} -body {
    zero::levels [read_case dpand2_zero_failed.txt] 1
} -result {{3.427773e-03 3.427773e-03 3.705257e-03 1.799999e+00}}

file delete -force $runs
cleanupTests
