# Tests of the energy bench profile (doc/study/energy_profile.tcl)

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root doc study energy_profile.tcl]

set deck {{* title} {.option reltol=1e-3 chgtol=1e-17} {VES es 0 PWL(0 0)} {} {* early} {Xearly a b sc16_dpfa_1} {}
    {* fa1} {Xfa1 c d sky130_fd_sc_hd__fa_1} {} {.save v(ec)} {.tran 10.0000n 261.0000n 0 10.0000n} {.meas tran q find v(ec) at=1n} .end}

proc acct_log {name skip} {
    set lines {"Total elapsed time (seconds) = 12.5" "Circuit Equations = 2205" "Accepted timepoints = 100"
        "Rejected timepoints = 20" "Transient iterations = 400" "Transient iterations for the last time point = 0"
        "Total analysis time (seconds) = 10.0" "Transient load time = 7.0" "Transient factor time = 1.5"
        "Transient solve time = 0.5" "Transient trunc time = 0.5"}
    makeFile [join [lsearch -all -inline -not -glob $lines "$skip*"] \n] $name
}

test profile-klu {KLU added once to the option line} -body {
    lsearch -all -inline -glob [profile::variant $deck klu] .option*
} -result {{.option acct reltol=1e-3 chgtol=1e-17 klu}}

test profile-sparse {KLU taken off a deck that has it} -body {
    lsearch -all -inline -glob [profile::variant [lreplace $deck 1 1 {.option reltol=1e-3 chgtol=1e-17 klu}] sparse] .option*
} -result {{.option acct reltol=1e-3 chgtol=1e-17}}

test profile-chgtol {charge tolerance ten times looser} -body {
    lsearch -all -inline -glob [profile::variant $deck chgtol16] .option*
} -result {{.option acct reltol=1e-3 chgtol=1e-16}}

test profile-step {largest step of 50 ns} -body {
    lsearch -all -inline -glob [profile::variant $deck step50] .tran*
} -result {{.tran 10.0000n 261.0000n 0 50.0000n}}

test profile-nomeas {measures dropped, one kept for batch mode} -body {
    lsearch -all -inline -glob [profile::variant $deck nomeas] .meas*
} -result {{.meas tran kept find v(ec) at=100n}}

test profile-reversed {cell blocks in reverse order, the rest in place} -body {
    set lines [profile::variant $deck reversed]
    list [lsearch -all -inline -glob $lines X*] [lindex $lines end-3] [llength $lines]
} -result {{{Xfa1 c d sky130_fd_sc_hd__fa_1} {Xearly a b sc16_dpfa_1}} {.save v(ec)} 14}

test profile-unknown {an unknown variant fails} -body {
    profile::variant $deck fast
} -returnCodes error -result {profile: no variant fast}

test profile-counters {counters of an acct log} -setup {
    set path [acct_log acct.log none]
} -body {
    set counts [profile::counters $path]
    list [dict get $counts accepted] [dict get $counts rejected] [dict get $counts iterations] [dict get $counts analysis] [dict get $counts elapsed]
} -cleanup {
    removeFile acct.log
} -result {100 20 400 10.0 12.5}

test profile-counter-missing {a log without a counter fails} -setup {
    set path [acct_log cut.log "Rejected"]
} -body {
    profile::counters $path
} -cleanup {
    removeFile cut.log
} -returnCodes error -match glob -result {profile: no 'Rejected timepoints' in *}

test profile-figures-cut {a log without its closing lines fails} -setup {
    set path [makeFile "Measurements for Transient Analysis\nq = 1" open.log]
} -body {
    profile::figures $path tt
} -cleanup {
    removeFile open.log
} -returnCodes error -match glob -result {profile: * has no closing lines}

cleanupTests
