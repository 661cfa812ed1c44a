# Tests of the suite driver (tests/all.tcl)

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set driver [file join [file dirname [file normalize [info script]]] all.tcl]

# a folder of made-up suites, each given as name and body
proc suites {name args} {
    set folder [file join [temporaryDirectory] runner_$name]
    file delete -force $folder
    file mkdir $folder
    foreach {suite body} $args {
        set channel [open [file join $folder $suite.test] w]
        puts $channel "package require tcltest 2\nnamespace import ::tcltest::*\nconfigure {*}\$argv\n$body"
        close $channel
    }
    return $folder
}

# exit code and output of the driver on a folder
proc drive {folder {workers 2}} {
    set failed [catch {exec [info nameofexecutable] $::driver -dir $folder -out [file join $folder out] -workers $workers 2>@1} output]
    file delete -force $folder
    list $failed $output
}

set passing {test one {} -body {expr 1} -result 1
cleanupTests}
set failing {test two {} -body {expr 1} -result 2
cleanupTests}
set miss {test three {} -constraints knownMiss -body {expr 1} -result 2
test four {} -body {expr 1} -result 1
cleanupTests}

test runner-pass {two passing suites sum to one closing line} -body {
    lassign [drive [suites pass a $passing b $passing]] failed output
    list $failed [regexp {\nall.tcl:\tTotal\t2\tPassed\t2\tSkipped\t0\tFailed\t0\n} $output]
} -result {0 1}

test runner-fail-first {a failing suite before a passing one fails the run} -body {
    lassign [drive [suites fail_first a $failing b $passing]] failed output
    list $failed [regexp {Failed\t1\n} $output] [string match "*a failed 1*" $output]
} -result {1 1 1}

test runner-fail-last {a failing suite after a passing one fails the run} -body {
    lassign [drive [suites fail_last a $passing b $failing]] failed output
    list $failed [string match "*b failed 1*" $output]
} -result {1 1}

test runner-no-closing {a suite that stops before its closing line fails the run} -body {
    lassign [drive [suites cut a $passing b {test five {} -body {expr 1} -result 1
error "stopped early"}]] failed output
    list $failed [string match "*b printed no closing line*" $output]
} -result {1 1}

test runner-exit {a suite that exits non-zero after its closing line fails the run} -body {
    lassign [drive [suites exit a "$passing\nexit 3"]] failed output
    list $failed [string match "*a exited with 3*" $output]
} -result {1 1}

test runner-known-miss {a failing known miss is printed and does not gate} -body {
    lassign [drive [suites miss a $miss]] failed output
    list $failed [regexp {Known misses.*\nall.tcl:\tTotal\t2\tPassed\t0\tSkipped\t1\tFailed\t1$} $output]
} -result {0 1}

test runner-one-worker {one worker runs every suite} -body {
    lassign [drive [suites serial a $passing b $passing c $passing] 1] failed output
    list $failed [regexp {Total\t3\tPassed\t3} $output]
} -result {0 1}

test runner-empty {a folder without suites fails} -body {
    lassign [drive [suites empty]] failed output
    list $failed [string match "*no suites in*" $output]
} -result {1 1}

test runner-workers {a number of workers that is not one fails} -body {
    lassign [drive [suites workers a $passing] none] failed output
    list $failed [string match "*'none' is not a number of workers*" $output]
} -result {1 1}

cleanupTests
