# Tests of bench/stats.tcl

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. bench stats.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc log_file {name body} {
    makeFile "\n  Measurements for Transient Analysis\n\n$body\n\nTotal analysis time (seconds) = 0.1\n" $name
}

# limits
test ned-over {NED just over 3%} {
    format %.2f [stats::ned {100.0 96.9}]
} 3.10
test ned-under {NED just under 3%} {
    format %.2f [stats::ned {100.0 97.1}]
} 2.90
test nsd-over {NSD just over 1%} {
    format %.3f [stats::nsd {101.01 98.99}]
} 1.010
test nsd-under {NSD just under 1%} {
    format %.3f [stats::nsd {100.99 99.01}]
} 0.990

# worst picked in either order
test ned-rising {greatest last, least first} {
    format %.1f [stats::ned {90.0 95.0 100.0}]
} 10.0
test ned-falling {greatest first, least last} {
    format %.1f [stats::ned {100.0 95.0 90.0}]
} 10.0
test ned-middle {least and greatest inside the list} {
    list [format %.1f [stats::ned {95.0 80.0 100.0 90.0}]] [format %.1f [stats::ned {95.0 100.0 80.0 90.0}]]
} {20.0 20.0}
test mean-sigma {population deviation} {
    list [stats::mean {2.0 4.0 4.0 4.0 5.0 5.0 7.0 9.0}] [stats::sigma {2.0 4.0 4.0 4.0 5.0 5.0 7.0 9.0}]
} {5.0 2.0}

# bad figures
test ned-empty {empty list fails} {
    list [catch {stats::ned {}} message] $message
} {1 {stats: empty list}}
test nsd-empty {empty list fails} {
    catch {stats::nsd {}}
} 1
test energies-empty {no charges fails} {
    catch {stats::energies {} 1.8}
} 1
test energies-sign {charge returned to the supply fails} {
    list [catch {stats::energies {-5e-14 2e-15} 1.8} message] $message
} {1 {stats: energy -3.6 fJ is not positive}}
test ned-zero {zero energy fails} {
    catch {stats::ned {100.0 0.0}}
} 1
test ned-text {non-numeric energy fails} {
    catch {stats::ned {100.0 abc}}
} 1

# parser
test read-good {values of integ, find and trig lines} -setup {
    set path [log_file good.log "q1                  =   -1.80000e-14 from=  0.00000e+00 to=  5.00000e-09\nv1                  =  1.800000e+00\nd1                  =  9.975241e-12 targ=  1.059975e-09 trig=  1.050000e-09"]
} -body {
    stats::read_measures $path
} -cleanup {
    removeFile good.log
} -result {q1 -1.8e-14 v1 1.8 d1 9.975241e-12}
test read-missing {missing file fails} -body {
    stats::read_measures [file join [temporaryDirectory] absent.log]
} -returnCodes error -match glob -result {stats: no measurement file *}
test read-failed {failed measure fails} -setup {
    set path [log_file failed.log "Error: measure  tc3  trig(TRIG) : out of interval\n .meas tran tc3 trig v(ec) val=0.9 rise=3 failed!\nq1 = -1.0e-14"]
} -body {
    stats::read_measures $path
} -cleanup {
    removeFile failed.log
} -returnCodes error -result "stats: measure tc3 failed in [file join [temporaryDirectory] failed.log]"
test read-failed-listed {failed measures listed when asked} -setup {
    set path [log_file listed.log "Error: measure  tc3  trig(TRIG) : out of interval\n .meas tran tc3 trig v(ec) val=0.9 rise=3 failed!\n .meas tran tc4 when v(ec)=2.5 rise=1 failed!\nq1 = -1.0e-14"]
} -body {
    list [stats::read_measures $path failed] $failed
} -cleanup {
    removeFile listed.log
} -result {{q1 -1e-14} {tc3 tc4}}
test read-failed-unnamed {failed line without a measure name fails even when listing} -setup {
    set path [log_file unnamed.log "q1 = -1.0e-14\nsomething failed!"]
} -body {
    stats::read_measures $path failed
} -cleanup {
    removeFile unnamed.log
} -returnCodes error -match glob -result {stats: failed measure in *something failed!}
test read-garbled {garbled value fails} -setup {
    set path [log_file garbled.log "q1 = -1.8e-14\nq2 = -1.8e-1x4 from= 0 to= 4e-09"]
} -body {
    stats::read_measures $path
} -cleanup {
    removeFile garbled.log
} -returnCodes error -match glob -result {stats: unparsed line *q2 = -1.8e-1x4*}
test read-empty {log without measurements fails} -setup {
    set path [makeFile "Circuit: empty\n" empty.log]
} -body {
    stats::read_measures $path
} -cleanup {
    removeFile empty.log
} -returnCodes error -match glob -result {stats: no measurements *}
test require-missing {missing measure fails} -body {
    stats::require {q1 -1e-14} {q1 q2}
} -returnCodes error -result {stats: measure q2 missing}

# hand calculation: 10 fF charged to 1.8 V through 1 kOhm draws C V = 18 fC and C V^2 = 32.4 fJ
test rc-charge {ngspice charge of a known capacitor} -setup {
    set folder [file join [temporaryDirectory] rc]
    file mkdir $folder
    set channel [open [file join $folder rc.sp] w]
    puts $channel "rc charge check\nVS in 0 PULSE(0 1.8 1n 100p 100p 1.9n 4n)\nR1 in out 1k\nC1 out 0 10f\n.tran 1p 12n"
    foreach cycle {0 1 2} {
        set start [expr {$cycle * 4 + 0.9}]
        puts $channel ".meas tran q$cycle integ i(VS) from=${start}n to=[expr {$start + 2.0}]n"
    }
    puts $channel ".end"
    close $channel
    set spiceinit [open [file join $folder .spiceinit] w]
    puts $spiceinit "set num_threads=1"
    close $spiceinit
} -body {
    set here [pwd]
    cd $folder
    set ::env(OMP_NUM_THREADS) 1
    exec ngspice -b rc.sp -o rc.log 2>@1
    cd $here
    set charges [stats::require [stats::read_measures [file join $folder rc.log]] {q0 q1 q2}]
    set energies [stats::energies $charges 1.8]
    list [near [lindex $charges 1] -18e-15 0.02] [near [stats::mean $energies] 32.4 0.02] \
        [expr {[stats::ned $energies] < 0.5}]
} -cleanup {
    cd $here
    file delete -force $folder
} -result {1 1 1}

cleanupTests
