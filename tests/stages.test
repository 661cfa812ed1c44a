# Tests of the stage timer of make test (.ci/stage)

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set stage [file normalize [file join [file dirname [info script]] .. .ci stage]]

# exit code, output and notes of one stage, run in a folder of its own
proc run_stage {name command} {
    set folder [file join [temporaryDirectory] stage_$name]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    set failed [catch {exec $::stage $name sh -c $command 2>@1} output options]
    cd $here
    set code [expr {$failed ? [lindex [dict get $options -errorcode] 2] : 0}]
    set notes [file join $folder build stages.txt]
    set text ""
    if {[file exists $notes]} {
        set channel [open $notes r]
        set text [string trim [read $channel]]
        close $channel
    }
    file delete -force $folder
    list $code $output $text
}

test stage-pass {a passing stage prints and notes its time} -body {
    lassign [run_stage build {echo built}] code output notes
    list $code [regexp {^built\nstage build: \d+ s$} $output] [regexp {^build \d+ 0$} $notes]
} -result {0 1 1}

test stage-fail {a failing stage prints its time, then fails with its own exit code} -body {
    lassign [run_stage unit {exit 3}] code output notes
    list $code [regexp -line {^stage unit: \d+ s, failed with exit 3$} $output] [regexp {^unit \d+ 3$} $notes]
} -result {3 1 1}

test stage-time {the time of a stage is counted} -body {
    lassign [run_stage benches {sleep 1}] code output notes
    regexp {^benches (\d+) 0$} $notes -> took
    expr {$took >= 1 && $took <= 3}
} -result 1

test stage-no-command {a stage without a command fails and notes nothing} -body {
    set failed [catch {exec $::stage build 2>@1} output]
    list $failed [string match "usage: stage*" $output]
} -result {1 1}

cleanupTests
