# tcltest driver: every suite of tests/ in a tclsh of its own, several at a time

namespace eval suites {
    # the suites that simulate, longest first, so that the workers finish together
    variable slow {char energy_hand char_tables chain captable energy hold magic_load}
    variable running 0
    variable queue {}
    variable results [dict create]
}

# Options of this driver; the rest goes to every suite
proc suites::options {arguments} {
    set workers [expr {[info exists ::env(TEST_WORKERS)] ? $::env(TEST_WORKERS) : [exec nproc]}]
    set out [file join [file dirname [file dirname [file normalize [info script]]]] build tests]
    set folder [file dirname [file normalize [info script]]]
    set rest {}
    foreach {key value} $arguments {
        switch -- $key {
            -workers { set workers $value }
            -out { set out $value }
            -dir { set folder [file normalize $value] }
            default { lappend rest $key $value }
        }
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "tests: '$workers' is not a number of workers"
    }
    dict create workers $workers out $out folder $folder rest $rest
}

# Last closing line of tcltest in a suite's output, as {total passed skipped failed}
proc suites::closing {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $line -> total passed skipped failed]} {
            set found [list $total $passed $skipped $failed]
        }
    }
    return $found
}

# One job: a suite in one pass, its output to a file of its own
proc suites::launch {job} {
    variable running
    dict with job {}
    file mkdir $scratch
    set command [list [info nameofexecutable] $suite -tmpdir $scratch {*}$arguments]
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0
    set output [open $log w]
    fileevent $channel readable [list suites::drain $channel $output $job]
    dict set ::suites::results [dict get $job key] started [clock seconds]
    incr running
}

proc suites::drain {channel output job} {
    variable running
    variable results
    puts -nonewline $output [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set exit 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set exit [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    close $output
    dict set results [dict get $job key] exit $exit
    dict set results [dict get $job key] took [expr {[clock seconds] - [dict get $results [dict get $job key] started]}]
    incr running -1
    suites::next
}

proc suites::next {} {
    variable running
    variable queue
    variable workers
    while {[llength $queue] > 0 && $running < $workers} {
        set queue [lassign $queue job]
        launch $job
    }
    if {$running == 0 && [llength $queue] == 0} {
        set ::suites::done 1
    }
}

# Jobs of one pass: every suite, or only those that name the constraint
proc suites::jobs {pass files out rest} {
    set jobs {}
    foreach file $files {
        set name [file rootname [file tail $file]]
        set arguments $rest
        if {$pass eq "miss"} {
            set channel [open $file r]
            set text [read $channel]
            close $channel
            if {[string first knownMiss $text] < 0} {
                continue
            }
            lappend arguments -constraints knownMiss -limitconstraints 1
        }
        lappend jobs [dict create key "$pass $name" pass $pass name $name suite $file arguments $arguments \
            scratch [file join $out $pass $name] log [file join $out $name.$pass.out]]
    }
    return $jobs
}

# Prints every suite's output and the sum of a pass; returns the problems
proc suites::report {jobs} {
    variable results
    set sums {0 0 0 0}
    set problems {}
    foreach job $jobs {
        set channel [open [dict get $job log] r]
        set text [read $channel]
        close $channel
        puts -nonewline $text
        set name [dict get $job name]
        set exit [dict get $results [dict get $job key] exit]
        set counts [closing $text]
        if {$counts eq ""} {
            lappend problems "$name printed no closing line"
            continue
        }
        if {$exit ne "0"} {
            lappend problems "$name exited with $exit"
        }
        set sums [lmap sum $sums count $counts {expr {$sum + $count}}]
        if {[lindex $counts 3] > 0} {
            lappend problems "$name failed [lindex $counts 3]"
        }
    }
    lassign $sums total passed skipped failed
    puts "\nall.tcl:\tTotal\t$total\tPassed\t$passed\tSkipped\t$skipped\tFailed\t$failed"
    return $problems
}

proc suites::main {arguments} {
    variable queue
    variable results
    variable workers
    variable slow
    set settings [options $arguments]
    set workers [dict get $settings workers]
    set out [dict get $settings out]
    file delete -force $out
    file mkdir $out

    set files [lsort [glob -nocomplain -directory [dict get $settings folder] *.test]]
    if {[llength $files] == 0} {
        error "tests: no suites in [dict get $settings folder]"
    }
    set main [jobs main $files $out [dict get $settings rest]]
    set miss [jobs miss $files $out [dict get $settings rest]]

    set queue {}
    foreach job [concat $main $miss] {
        set rank [lsearch -exact $slow [dict get $job name]]
        lappend queue [list [expr {$rank < 0 || [dict get $job pass] eq "miss" ? [llength $slow] : $rank}] $job]
    }
    set queue [lmap item [lsort -integer -index 0 $queue] {lindex $item 1}]
    set count [llength $queue]
    set started [clock seconds]
    set ::suites::done 0
    next
    vwait ::suites::done
    set problems [report $main]
    puts "tests: $count suite runs on $workers workers took [expr {[clock seconds] - $started}] s"
    set times {}
    foreach job [concat $main $miss] {
        lappend times "[dict get $job name] ([dict get $job pass]) [dict get $results [dict get $job key] took] s"
    }
    puts "tests: [join $times {, }]"

    # Known misses run again on their own and are printed, but do not gate.
    puts "\nKnown misses (listed in signoff/pending, not gating):"
    set broken {}
    foreach problem [report $miss] {
        if {![string match "* failed *" $problem]} {
            lappend broken $problem
        }
    }
    set problems [concat $problems $broken]
    if {[llength $problems] > 0} {
        puts "tests: [join $problems {; }]"
        return 1
    }
    return 0
}

exit [suites::main $argv]
