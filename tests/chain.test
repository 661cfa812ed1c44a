# Tests of the evaluate-chain bench (bench/chain.tcl, bench/chain_post.tcl)

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench chain.tcl]

set vdd 1.8

# run as the bench plans it, without a deck
proc run_of {folder corner stages} {
    file mkdir $folder
    dict create folder $folder deck chain.sp corner $corner stages $stages \
        cycles $chain_bench::cycles timing $chain_bench::timing adders [chain_bench::adders $stages]
}

# Measures of a run that passes every check. Stage k rises [lindex $rises
# k-1] ps after the line before it and falls [lindex $falls k-1] ps after
# it. Every sum-role adder takes ts ps from its tap and every carry-role
# adder tc ps from its last pair, unless delays names the adder.
proc run_values {run rises falls ts tc {delays {}}} {
    set timing [dict get $run timing]
    set values [dict create]
    for {set cycle 0} {$cycle < [dict get $run cycles]} {incr cycle} {
        set start [expr {[dict get $timing start] + $cycle * [dict get $timing period]}]
        set rise [expr {$start + [dict get $timing chain] + 0.1}]
        set fall [expr {$start + [dict get $timing fall] + 0.1}]
        set times [dict create]
        for {set line 0} {$line <= [dict get $run stages]} {incr line} {
            if {$line > 0} {
                set rise [expr {$rise + [lindex $rises [expr {$line - 1}]] * 1e-3}]
                set fall [expr {$fall + [lindex $falls [expr {$line - 1}]] * 1e-3}]
            }
            dict set times $line $rise
            dict set values [chain::line_rise $line $cycle] [expr {$rise * 1e-9}]
            dict set values [chain::line_fall $line $cycle] [expr {$fall * 1e-9}]
            dict set values [chain::line_high $line $cycle] 1.8
            dict set values [chain::line_low $line $cycle] 0.0
        }
        dict for {name adder} [dict get $run adders] {
            lassign [dict get $adder cases $cycle] combo late
            set rising [list [energy::rising $combo co] [energy::rising $combo s]]
            foreach rail $energy::outputs {
                dict set values [chain::evaluated $name $rail $cycle] [expr {$rail in $rising ? 1.799 : 0.001}]
                dict set values [chain::precharged $name $rail $cycle] 0.001
            }
            if {[dict get $adder role] eq "sum"} {
                set from [dict get $times [dict get $adder line]]
                set delay $ts
                dict set values [chain::tap_rise $name $cycle] [expr {$from * 1e-9}]
            } else {
                set from [expr {$start + [dict get $timing late] + 0.1}]
                set delay $tc
                dict set values [chain::late_rise $name $cycle] [expr {$from * 1e-9}]
            }
            if {[dict exists $delays $name]} {
                set delay [dict get $delays $name]
            }
            dict set values [chain::output_rise $name $cycle] [expr {$from * 1e-9 + $delay * 1e-12}]
        }
    }
    return $values
}

# ngspice batch log of the values, with extra lines inside the measurement block
proc write_log {path values {extra {}}} {
    set lines [list "Circuit: * chain" "" "  Measurements for Transient Analysis" ""]
    dict for {name value} $values {
        lappend lines [format "%-20s=  %.12e" $name $value]
    }
    lappend lines {*}$extra "" "Total analysis time (seconds) = 1.0"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Finished runs of every corner and chain length, each stage rising rise ps
# and falling 800 ps after its input, with overrides by corner and length:
# rises (list by stage) and delays (adder -> ps)
proc fake_bench {folder rise ts tc {overrides {}}} {
    set runs {}
    foreach {process temperature} $chain::corners {
        set corner [chain::corner_name $process $temperature]
        foreach length $chain::lengths {
            set run [run_of [file join $folder ${corner}_chain$length] $corner $length]
            set rises [lrepeat $length $rise]
            set delays {}
            if {[dict exists $overrides $corner $length rises]} {
                set rises [dict get $overrides $corner $length rises]
            }
            if {[dict exists $overrides $corner $length delays]} {
                set delays [dict get $overrides $corner $length delays]
            }
            write_log [file join [dict get $run folder] chain.log] \
                [run_values $run $rises [lrepeat $length 800] $ts $tc $delays]
            lappend runs $run
        }
    }
    return $runs
}

proc summary_value {summary name} {
    if {![regexp -line "^$name = (\\S+)\$" $summary -> value]} {
        error "no $name in the summary"
    }
    return $value
}

# names and picks

test corner-names {kit-style corner names} {
    list [chain::corner_name tt 25] [chain::corner_name ss 125] [chain::corner_name ss -40]
} {tt_025C ss_125C ss_n40C}

test largest-ascending {largest delay, larger one last} {
    chain::largest {{480.0 s00} {490.0 s10}}
} {490.0 s10}

test largest-descending {largest delay, larger one first} {
    chain::largest {{490.0 s10} {480.0 s00}}
} {490.0 s10}

test least-ascending {least delay, smaller one first} {
    chain::least {{990.0 1 1} {1000.0 2 1}}
} {990.0 1 1}

test least-descending {least delay, smaller one last} {
    chain::least {{1000.0 2 1} {990.0 1 1}}
} {990.0 1 1}

test largest-empty {no delays is an error} -body {
    chain::largest {}
} -returnCodes error -result {chain: no delays}

# margin around zero

test margin-minus-1 {a margin of -1 ps is reported and does not stop the bench} -setup {
    set folder [file join [temporaryDirectory] chain_minus]
} -body {
    set summary [chain::summary [chain_bench::results [fake_bench $folder 1000.0 450.0 551.0]]]
    list [summary_value $summary chain_tt_025C_margin_ps] [summary_value $summary chain_ss_n40C_margin_ps] \
        [summary_value $summary chain_tt_025C_ts_ps] [summary_value $summary chain_tt_025C_tc_ps]
} -cleanup {
    file delete -force $folder
} -result {-1.0000 -1.0000 450.0000 551.0000}

test margin-plus-1 {a margin of +1 ps is reported} -setup {
    set folder [file join [temporaryDirectory] chain_plus]
} -body {
    set summary [chain::summary [chain_bench::results [fake_bench $folder 1000.0 450.0 549.0]]]
    list [summary_value $summary chain_tt_025C_margin_ps] [summary_value $summary chain_ff_125C_d_rise_ps]
} -cleanup {
    file delete -force $folder
} -result {1.0000 1000.0000}

# worst picks across runs, in both orders

foreach {order first second} {ascending 480.0 490.0 descending 490.0 480.0} {
    test ts-worst-$order "slowest sum over two runs, $order" -setup {
        set folder [file join [temporaryDirectory] chain_ts]
    } -body {
        set overrides [dict create tt_025C [dict create \
            1 [dict create delays [dict create s00 $first]] \
            3 [dict create delays [dict create s20 $second]]]]
        set item [dict get [chain_bench::results [fake_bench $folder 1000.0 400.0 500.0 $overrides]] tt_025C]
        set ts [dict get $item ts]
        list [format %.1f [lindex $ts 0]] "[lindex $ts 1] [lindex $ts end]" [format %.1f [dict get $item margin]]
    } -cleanup {
        file delete -force $folder
    } -result [list 490.0 [expr {$order eq "ascending" ? "s20 3" : "s00 1"}] 10.0]

    test tc-worst-$order "slowest carry over two adders of one run, $order" -setup {
        set folder [file join [temporaryDirectory] chain_tc]
    } -body {
        set overrides [dict create ss_125C [dict create 2 [dict create delays [dict create c10 $first c21 $second]]]]
        set item [dict get [chain_bench::results [fake_bench $folder 1000.0 400.0 450.0 $overrides]] ss_125C]
        list [format %.1f [lindex [dict get $item tc] 0]] [lindex [dict get $item tc] 1] [format %.1f [dict get $item margin]]
    } -cleanup {
        file delete -force $folder
    } -result [list 490.0 [expr {$order eq "ascending" ? "c21" : "c10"}] 110.0]

    test margin-least-$order "least stage delay sets the margin, $order" -setup {
        set folder [file join [temporaryDirectory] chain_least]
    } -body {
        set rises [expr {$order eq "ascending" ? {990.0 1000.0 1010.0} : {1010.0 1000.0 990.0}}]
        set overrides [dict create ff_125C [dict create 3 [dict create rises $rises]]]
        set item [dict get [chain_bench::results [fake_bench $folder 1000.0 450.0 500.0 $overrides]] ff_125C]
        lassign [dict get $item least_stage] least length stage
        list [format %.1f $least] $length $stage [format %.1f [dict get $item margin]]
    } -cleanup {
        file delete -force $folder
    } -result [list 990.0 3 [expr {$order eq "ascending" ? 1 : 3}] 40.0]
}

# sum and carry records of every adder of a chain, all with one delay each
proc records_of {length ts tc} {
    set result [dict create sums {} carries {}]
    dict for {name adder} [chain_bench::adders $length] {
        dict for {cycle case} [dict get $adder cases] {
            lassign $case combo late
            if {[dict get $adder role] eq "sum"} {
                dict lappend result sums [list $ts $name $cycle $combo $late]
            } else {
                dict lappend result carries [list $tc $name $cycle $combo $late]
            }
        }
    }
    return $result
}

test stage-rise-fall {each stage keeps its least rise and its largest fall over the cycles} -body {
    set runs [dict create]
    foreach length $chain::lengths {
        set run [records_of $length 450.0 500.0]
        for {set stage 1} {$stage <= $length} {incr stage} {
            dict set run rise $stage {1001.0 1000.0 1002.0}
            dict set run fall $stage {700.0 720.0 710.0}
        }
        dict set runs $length $run
    }
    set item [chain::corner_figures $runs]
    list [lindex [dict get $item stages] 0] [format %.1f [dict get $item margin]]
} -result {{1000.0 1 1 720.0} 50.0}

# missing or garbled measures

proc one_run {folder} {
    set run [run_of $folder tt_025C 1]
    return [list $run [run_values $run {1000.0} {800.0} 450.0 500.0]]
}

test measure-complete {a complete log of one run is read} -setup {
    set folder [file join [temporaryDirectory] chain_complete]
} -body {
    lassign [one_run $folder] run values
    write_log [file join $folder chain.log] $values
    set figures [chain_bench::evaluate $run]
    list [format %.1f [lindex [dict get $figures rise 1] 0]] [format %.1f [lindex [dict get $figures fall 1] 0]] \
        [llength [dict get $figures sums]] [llength [dict get $figures carries]]
} -cleanup {
    file delete -force $folder
} -result {1000.0 800.0 2 6}

test measure-missing {a missing measure stops the bench} -setup {
    set folder [file join [temporaryDirectory] chain_missing]
} -body {
    lassign [one_run $folder] run values
    write_log [file join $folder chain.log] [dict remove $values [chain::line_rise 1 0]]
    chain_bench::evaluate $run
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {tt_025C, chain of 1: stats: measure lr_1_0 missing}

test measure-failed {a measure that ngspice could not take stops the bench} -setup {
    set folder [file join [temporaryDirectory] chain_failed]
} -body {
    lassign [one_run $folder] run values
    set name [chain::output_rise c10 0]
    write_log [file join $folder chain.log] [dict remove $values $name] \
        [list "Error: measure  $name  when(WHEN) : out of interval" " .meas tran $name when v(c10_co_t)=0.9 rise=1 failed!"]
    chain_bench::evaluate $run
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {tt_025C, chain of 1: stats: measure or_c10_0 failed in *}

test measure-garbled {a garbled value stops the bench} -setup {
    set folder [file join [temporaryDirectory] chain_garbled]
} -body {
    lassign [one_run $folder] run values
    write_log [file join $folder chain.log] [dict remove $values [chain::tap_rise s00 0]] [list "tr_s00_0 = 1.6e-0x9"]
    chain_bench::evaluate $run
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {tt_025C, chain of 1: stats: unparsed line in *: tr_s00_0 = 1.6e-0x9}

test measure-nan {a value that is not a number stops the bench} -setup {
    set folder [file join [temporaryDirectory] chain_nan]
} -body {
    lassign [one_run $folder] run values
    write_log [file join $folder chain.log] [dict remove $values [chain::late_rise c00 0]] [list "pr_c00_0 = nan"]
    chain_bench::evaluate $run
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {tt_025C, chain of 1: stats: unparsed line in *: pr_c00_0 = nan}

test measure-no-log {a run without a log stops the bench} -setup {
    set folder [file join [temporaryDirectory] chain_nolog]
} -body {
    lassign [one_run $folder] run values
    chain_bench::evaluate $run
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {tt_025C, chain of 1: stats: no measurement file *chain.log}

# levels and edges that make a delay meaningless

test wrong-output {both carry rails high stops the bench} -setup {
    set folder [file join [temporaryDirectory] chain_wrong]
} -body {
    lassign [one_run $folder] run values
    dict set values [chain::evaluated c00 co_t 0] 1.799
    dict set values [chain::evaluated c00 co_f 0] 1.799
    write_log [file join $folder chain.log] $values
    chain_bench::evaluate $run
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {tt_025C, chain of 1: chain: 1 wrong adder outputs*c00 cycle 0*not low}

test not-precharged {an output still high after the precharge stops the bench} -setup {
    set folder [file join [temporaryDirectory] chain_precharge]
} -body {
    lassign [one_run $folder] run values
    dict set values [chain::precharged s10 s_f 0] 0.181
    write_log [file join $folder chain.log] $values
    chain_bench::evaluate $run
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*s10 cycle 0: s_f at 0.181 V after the precharge}

test line-late {a line below 0.9 VDD when the late pairs arrive stops the bench} -setup {
    set folder [file join [temporaryDirectory] chain_rising]
} -body {
    lassign [one_run $folder] run values
    dict set values [chain::line_high 1 0] 1.61
    write_log [file join $folder chain.log] $values
    chain_bench::evaluate $run
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {tt_025C, chain of 1: chain: line 1 at 1.610 V when the late pairs of cycle 0 arrive, still rising}

test line-not-low {a line above 0.1 VDD at the end of the cycle stops the bench} -setup {
    set folder [file join [temporaryDirectory] chain_falling]
} -body {
    lassign [one_run $folder] run values
    dict set values [chain::line_low 0 0] 0.19
    write_log [file join $folder chain.log] $values
    chain_bench::evaluate $run
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {tt_025C, chain of 1: chain: line 0 at 0.190 V at the end of cycle 0, still falling}

test line-leads {a line that rises before its input stops the bench} -setup {
    set folder [file join [temporaryDirectory] chain_leads]
} -body {
    set run [run_of $folder tt_025C 1]
    write_log [file join $folder chain.log] [run_values $run {-10.0} {800.0} 450.0 500.0]
    chain_bench::evaluate $run
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {tt_025C, chain of 1: chain: stage 1 rise delay -10.0 ps in cycle 0, the line leads its input}

test carry-early {a carry rail before its last pair stops the bench} -setup {
    set folder [file join [temporaryDirectory] chain_early]
} -body {
    set run [run_of $folder tt_025C 1]
    write_log [file join $folder chain.log] [run_values $run {1000.0} {800.0} 450.0 500.0 {c01 -20.0}]
    chain_bench::evaluate $run
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {tt_025C, chain of 1: chain: c01 cycle 0, A B CI *: co rail -20.0 ps after its cause}

# missing corners, runs and cases

test corner-missing {results without ss -40 C stop the bench} -setup {
    set folder [file join [temporaryDirectory] chain_corner]
} -body {
    set runs [lsearch -all -inline -not -glob [fake_bench $folder 1000.0 450.0 500.0] {*ss_n40C*}]
    chain_bench::results $runs
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {chain: no results at ss_n40C}

test length-missing {a corner without its chain of two stops the bench} -setup {
    set folder [file join [temporaryDirectory] chain_length]
} -body {
    set runs [lsearch -all -inline -not -glob [fake_bench $folder 1000.0 450.0 500.0] {*ff_125C_chain2*}]
    chain_bench::results $runs
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {chain: no run of 2 stages at ff_125C}

test cases-covered {the runs of a corner cover every sum and carry case} -body {
    set sums {}
    set carries {}
    foreach length $chain::lengths {
        dict for {name adder} [chain_bench::adders $length] {
            dict for {cycle case} [dict get $adder cases] {
                lassign $case combo late
                lappend [expr {[dict get $adder role] eq "sum" ? "sums" : "carries"}] [list 1.0 $name $cycle $combo $late]
            }
        }
    }
    chain::check_cases $sums $carries
    list [llength $sums] [llength $carries]
} -result {9 27}

test cases-short {one chain alone leaves carry cases out} -body {
    set sums {}
    set carries {}
    dict for {name adder} [chain_bench::adders 3] {
        dict for {cycle case} [dict get $adder cases] {
            lassign $case combo late
            lappend [expr {[dict get $adder role] eq "sum" ? "sums" : "carries"}] [list 1.0 $name $cycle $combo $late]
        }
    }
    chain::check_cases $sums $carries
} -returnCodes error -match glob -result {chain: no delay of * cases, first *}

# netlists and settings

proc project_with {folder files} {
    file mkdir [file join $folder build extracted] [file join $folder bench]
    dict for {path text} $files {
        set channel [open [file join $folder $path] w]
        puts $channel $text
        close $channel
    }
}

set inverter_text [read [set channel [open [file join $root bench chain_inverter.cdl]]]][close $channel]

test netlist-stage-missing {no extracted sc16_dpdly_1 stops the bench} -setup {
    set folder [file join [temporaryDirectory] chain_nostage]
    project_with $folder [dict create \
        build/extracted/sc16_dpfa_1.spice ".subckt sc16_dpfa_1 A B\n.ends" \
        bench/chain_inverter.cdl $inverter_text]
    set saved $chain_bench::root
    set chain_bench::root $folder
} -body {
    chain_bench::netlists
} -cleanup {
    set chain_bench::root $saved
    file delete -force $folder
} -returnCodes error -result "chain: no sc16_dpdly_1 netlist at [file join [temporaryDirectory] chain_nostage build extracted sc16_dpdly_1.spice] (make extract)"

test netlist-adder-missing {no extracted sc16_dpfa_1 stops the bench} -setup {
    set folder [file join [temporaryDirectory] chain_noadder]
    project_with $folder [dict create \
        build/extracted/sc16_dpdly_1.spice ".subckt sc16_dpdly_1 E Z VGND VNB VPB VPWR\n.ends" \
        bench/chain_inverter.cdl $inverter_text]
    set saved $chain_bench::root
    set chain_bench::root $folder
} -body {
    chain_bench::netlists
} -cleanup {
    set chain_bench::root $saved
    file delete -force $folder
} -returnCodes error -result "chain: no sc16_dpfa_1 netlist at [file join [temporaryDirectory] chain_noadder build extracted sc16_dpfa_1.spice] (make extract)"

test netlist-cut {a stage netlist without its .ends stops the bench} -setup {
    set folder [file join [temporaryDirectory] chain_cut]
    project_with $folder [dict create \
        build/extracted/sc16_dpdly_1.spice ".subckt sc16_dpdly_1 E Z VGND VNB VPB VPWR\nX1 a b c d e" \
        build/extracted/sc16_dpfa_1.spice ".subckt sc16_dpfa_1 A B\n.ends" \
        bench/chain_inverter.cdl $inverter_text]
    set saved $chain_bench::root
    set chain_bench::root $folder
} -body {
    chain_bench::netlists
} -cleanup {
    set chain_bench::root $saved
    file delete -force $folder
} -returnCodes error -match glob -result {chain: no complete sc16_dpdly_1 in *sc16_dpdly_1.spice (make extract)}

test entry-missing-netlist {the command line fails with the message of a missing netlist} -setup {
    set folder [file join [temporaryDirectory] chain_entry]
    file mkdir [file join $folder bench]
    foreach file {chain.tcl chain_post.tcl energy.tcl energy_post.tcl stats.tcl chain_inverter.cdl} {
        file copy [file join $root bench $file] [file join $folder bench $file]
    }
} -body {
    set failed [catch {exec tclsh [file join $folder bench chain.tcl] [file join $folder run] 2>@1} output]
    list $failed [string match "chain: no sc16_dpdly_1 netlist at *build/extracted/sc16_dpdly_1.spice (make extract)*" $output]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test entry-usage {the command line wants a folder} -body {
    catch {exec tclsh [file join $root bench chain.tcl] 2>@1} output
    set output
} -match glob -result {usage: tclsh bench/chain.tcl FOLDER ?WORKERS?*}

test workers-bad {a worker count that is not a positive number stops the bench} -body {
    chain_bench::execute {} 0
} -returnCodes error -result {chain: '0' is not a number of workers}

test inverter-size {the stand-in inverter has the device sizes of sky130_fd_sc_hd__inv_2} -body {
    set sizes {}
    foreach path [list [file join $root bench chain_inverter.cdl] \
            [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]] \
        name {sc16_chain_inv sky130_fd_sc_hd__inv_2} {
        set inside 0
        set devices {}
        foreach line [split [read [set channel [open $path]]][close $channel] \n] {
            if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
                set inside 1
            } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
                break
            } elseif {$inside && [regexp {sky130_fd_pr__([np])fet_01v8\S*\s+w=(\S+)\s+l=(\S+)} $line -> kind w l]} {
                set size {}
                foreach value [list $w $l] {
                    lappend size [expr {[string match *u $value] ? [string trimright $value u] * 1e-6 : $value}]
                }
                lappend devices [format "%s %.2f/%.2f" $kind {*}$size]
            }
        }
        lappend sizes [lsort $devices]
    }
    expr {[lindex $sizes 0] eq [lindex $sizes 1] && [llength [lindex $sizes 0]] == 4 ? "ok" : $sizes}
} -result ok

# The deck puts exactly three EC pins and one ES pin on every line, the next
# stage's E on every line but the last, and the stand-in inverters in front.
test deck-line-load {every line carries three EC, one ES and the next stage} -setup {
    set folder [file join [temporaryDirectory] chain_deck]
} -body {
    set run [chain_bench::prepare $folder tt 25 2 [chain_bench::netlists]]
    set adder_ports [energy_bench::ports [file join $root build extracted sc16_dpfa_1.spice] sc16_dpfa_1]
    set stage_ports [energy_bench::ports [file join $root build extracted sc16_dpdly_1.spice] sc16_dpdly_1]
    set pins [dict create]
    foreach line [split [read [set channel [open [file join [dict get $run folder] chain.sp]]]][close $channel] \n] {
        set words [regexp -all -inline {\S+} $line]
        set subckt [lindex $words end]
        set ports [expr {$subckt eq "sc16_dpfa_1" ? $adder_ports : ($subckt eq "sc16_dpdly_1" ? $stage_ports : {})}]
        foreach port $ports node [lrange $words 1 end-1] {
            if {[regexp {^l(\d)_\d$} $node -> number] && $port in {EC ES E}} {
                dict lappend pins $number $port
            }
        }
    }
    lmap number {0 1 2} {lsort [dict get $pins $number]}
} -cleanup {
    file delete -force $folder
} -result {{E EC EC EC ES} {E EC EC EC ES} {EC EC EC ES}}

# ngspice runs

test nokit-corner {a corner the kit does not have stops the bench} -setup {
    set folder [file join [temporaryDirectory] chain_nokit]
} -body {
    set run [chain_bench::prepare $folder nokit 25 1 [chain_bench::netlists]]
    chain_bench::execute [list $run] 1
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {chain: ngspice failed*nokit_025C_chain1:*section definition nokit not found}

# Stage delay against a second simulation, at tt, 25 C: the bench's first
# stage on the extracted sc16_dpdly_1 and a deck of the extracted adder
# wired as the stage with an ideal input edge and the line as one
# capacitor, timed by ngspice's own measure. They agreed within 5 %
# (1138.3 ps against 1087.0 ps) when this test was written. The bounds
# catch a stage counted twice or half a line.
test stage-second {bench D within 0.8 to 1.25 of the second simulation} -setup {
    set folder [file join [temporaryDirectory] chain_second]
} -body {
    set output [exec tclsh [file join $root tests cases chain_stage_check.tcl] $folder 2>@1]
    if {![regexp {ratio (\S+)} $output -> ratio]} {
        error "no ratio in: $output"
    }
    expr {$ratio > 0.8 && $ratio < 1.25 ? "ok" : $output}
} -cleanup {
    file delete -force $folder
} -result ok

cleanupTests
