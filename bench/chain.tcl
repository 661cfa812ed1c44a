#!/usr/bin/env tclsh
# Evaluate-chain bench: sc16_dpdly_1 stages driving loaded lines, with the
# adder's own sum and carry delays on the same lines

source [file join [file dirname [file normalize [info script]]] chain_post.tcl]
source [file join [file dirname [file normalize [info script]]] energy.tcl]

namespace eval chain_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable stage sc16_dpdly_1
    variable adder sc16_dpfa_1
    variable inverter sc16_chain_inv
    variable vdd 1.8
    variable edge 0.1

    # One cycle per run is enough, because the operating point is the
    # precharged state that every cycle starts from, and the runs of a
    # corner together cover every case.
    variable cycles 1

    # Times within a cycle in ns, from the cycle start. Each cycle starts as
    # the data leave the spacer, and the first one 0.5 ns into the transient.
    # Every line must be high by the late pairs and low by the period's end,
    # at every corner, and the reader stops the bench when one is not.
    variable timing [dict create start 0.5 period 15.5 valid 0.0 early 0.5 chain 1.0 late 7.5 sum 9.0 fall 10.5 spacer 11.0]

    # Line wire: 110 um of minimum met1 with neighbours on both sides, in
    # four RC segments with one load adder at the end of each. Row wire: 31 um
    # on every data rail and output rail of the load adders, lumped. An
    # output that the bench does not time takes the A_F pin of
    # doc/sc16_dpfa_1_captable.md in place of a receiver. The estimate is
    # worked out in doc/chain_bench.md.
    variable line_um 110.0
    variable row_um 31.0
    variable wire_ff_per_um 0.28
    variable wire_ohm_per_um 0.893
    variable pin_ff 12.9

    # load adders in order along each line
    variable taps {carry carry carry sum}

    variable largest_step 0.1
}

# Load adders of a chain, carry-role ones with EC on the line and sum-role
# ones with ES on it. The cases are dealt out over the runs of a corner,
# shorter chains first, so that the sum-role adders see all eight
# combinations and the carry-role ones all 24 combinations of data and
# last pair.
proc chain_bench::adders {stages} {
    variable cycles
    variable taps
    set counts [dict create sum 0 carry 0]
    foreach role $taps {
        dict incr counts $role
    }
    set first [dict create sum 0 carry 0]
    foreach length $chain::lengths {
        if {$length >= $stages} {
            break
        }
        dict for {role count} $counts {
            dict incr first $role [expr {($length + 1) * $cycles * $count}]
        }
    }

    set result [dict create]
    for {set line 0} {$line <= $stages} {incr line} {
        set indices [dict create sum 0 carry 0]
        set tap 0
        foreach role $taps {
            incr tap
            set index [dict get $indices $role]
            dict incr indices $role
            set cases [dict create]
            for {set cycle 0} {$cycle < $cycles} {incr cycle} {
                set slot [expr {[dict get $first $role] + ($line * $cycles + $cycle) * [dict get $counts $role] + $index}]
                if {$role eq "sum"} {
                    dict set cases $cycle [list [expr {$slot % 8}] {}]
                } else {
                    set case [expr {$slot % 24}]
                    dict set cases $cycle [list [expr {$case % 8}] [lindex $energy::pairs [expr {$case / 8}]]]
                }
            }
            dict set result [string index $role 0]$line$index \
                [dict create role $role line $line tap $tap cases $cases]
        }
    }
    return $result
}

proc chain_bench::ns {value} {
    format %.4fn $value
}

proc chain_bench::cycle_start {cycle} {
    variable timing
    expr {[dict get $timing start] + $cycle * [dict get $timing period]}
}

# PWL points of a signal that moves from low to high at each listed
# {cycle time} and back at fall in the same cycle
proc chain_bench::pulses {edges fall low high} {
    variable edge
    set points {}
    foreach item $edges {
        lassign $item cycle rise
        set start [cycle_start $cycle]
        set up [expr {$start + $rise}]
        set down [expr {$start + $fall}]
        lappend points [ns $up] $low [ns [expr {$up + $edge}]] $high [ns $down] $high [ns [expr {$down + $edge}]] $low
    }
    return $points
}

proc chain_bench::every_cycle {time} {
    variable cycles
    set result {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend result [list $cycle $time]
    }
    return $result
}

# netlist that the bench needs, with its subcircuit complete
proc chain_bench::require_netlist {path subckt hint} {
    if {![file readable $path]} {
        error "chain: no $subckt netlist at $path ($hint)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$subckt\\s" $text] || ![regexp -nocase -line {^\s*\.ends} $text]} {
        error "chain: no complete $subckt in $path ($hint)"
    }
    return [file normalize $path]
}

proc chain_bench::write_deck {path header netlists stages adders} {
    variable stage
    variable adder
    variable inverter
    variable vdd
    variable timing
    variable cycles
    variable line_um
    variable row_um
    variable wire_ff_per_um
    variable wire_ohm_per_um
    variable pin_ff
    variable taps
    variable largest_step
    set half [expr {$vdd / 2.0}]
    set segment_r [expr {$line_um * $wire_ohm_per_um / [llength $taps]}]
    set segment_c [expr {$line_um * $wire_ff_per_um / [llength $taps]}]
    set row_c [expr {$row_um * $wire_ff_per_um}]

    set stage_ports [energy_bench::ports [dict get $netlists stage] $stage]
    set adder_ports [energy_bench::ports [dict get $netlists adder] $adder]
    set inverter_ports [energy_bench::ports [dict get $netlists inverter] $inverter]
    set supplies [dict create vgnd 0 vnb 0 vpb vpwr vpwr vpwr]

    set deck {}
    lappend deck "* $stage chain of $stages, [dict size $adders] load adders"
    lappend deck ".include \"$header\""
    foreach kind {adder stage inverter} {
        lappend deck ".include \"[dict get $netlists $kind]\""
    }
    lappend deck ".option reltol=1e-4"
    lappend deck ""
    lappend deck ".subckt sc16_chain_driver in out supply"
    lappend deck "XP out in supply supply sky130_fd_pr__pfet_01v8 w=1 l=0.15"
    lappend deck "XN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
    lappend deck ".ends"
    lappend deck ""

    # chain input and the evaluate edges that are not on a line, ideal
    lappend deck "VPWR vpwr 0 $vdd"
    foreach source {VX VEP VEL} node {x ep el} time {chain early sum} {
        lappend deck "$source $node 0 PWL(0 0 [join [pulses [every_cycle [dict get $timing $time]] [dict get $timing fall] 0 $vdd] " "])"
    }
    lappend deck ""

    # stages, inverters and lines
    for {set line 0} {$line <= $stages} {incr line} {
        if {$line == 0} {
            set input x
        } else {
            set input z$line
            set nodes [dict merge $supplies [dict create e l[expr {$line - 1}]_[llength $taps] z z$line]]
            lappend deck [energy_bench::instance_line S$line $stage $stage_ports $nodes]
        }
        lappend deck [energy_bench::instance_line I${line}a $inverter $inverter_ports [dict merge $supplies [dict create a $input y y$line]]]
        lappend deck [energy_bench::instance_line I${line}b $inverter $inverter_ports [dict merge $supplies [dict create a y$line y l${line}_0]]]
        for {set tap 1} {$tap <= [llength $taps]} {incr tap} {
            lappend deck "RL${line}_$tap l${line}_[expr {$tap - 1}] l${line}_$tap [format %.3f $segment_r]"
            lappend deck "CL${line}_$tap l${line}_$tap 0 [format %.3ff $segment_c]"
        }
        lappend deck ""
    }

    # load adders with their data drivers
    set timed_pairs [dict create]
    dict for {name item} $adders {
        set line [dict get $item line]
        set role [dict get $item role]
        set tap l${line}_[dict get $item tap]
        set nodes [dict merge $supplies [dict create \
            ec [expr {$role eq "carry" ? $tap : "ep"}] \
            es [expr {$role eq "sum" ? $tap : "el"}]]]
        foreach pair $energy::pairs {
            foreach rail [list ${pair}_t ${pair}_f] value {1 0} {
                set edges {}
                dict for {cycle case} [dict get $item cases] {
                    lassign $case combo late
                    if {[energy::bit $combo $pair] == $value} {
                        lappend edges [list $cycle [dict get $timing [expr {$late eq $pair ? "late" : "valid"}]]]
                    }
                }
                set node ${name}_$rail
                lappend deck "VIN_$node in_$node 0 PWL(0 $vdd [join [pulses $edges [dict get $timing spacer] $vdd 0] " "])"
                lappend deck "XDRV_$node in_$node $node vpwr sc16_chain_driver"
                lappend deck "CROW_$node $node 0 [format %.3ff $row_c]"
                dict set nodes $rail $node
            }
        }
        set timed [chain::timed_output $role]
        dict lappend timed_pairs $line ${name}_$timed
        foreach output $energy::outputs {
            set node ${name}_$output
            dict set nodes $output $node
            set load [expr {[string match ${timed}_* $output] ? $row_c : $row_c + $pin_ff}]
            lappend deck "CROW_$node $node 0 [format %.3ff $load]"
        }
        lappend deck [energy_bench::instance_line $name $adder $adder_ports $nodes]
        lappend deck ""
    }

    # The timed output pairs of each line drive the A and B pins of
    # receivers, adders evaluated early with CI valid, so that those pins
    # take the charge of a conducting network as in the next row.
    dict for {line pairs} $timed_pairs {
        set index 0
        foreach {first second} $pairs {
            set receiver r$line$index
            set nodes [dict merge $supplies [dict create \
                a_t ${first}_t a_f ${first}_f ci_t vpwr ci_f 0 ec ep es ep \
                co_t ${receiver}_co_t co_f ${receiver}_co_f s_t ${receiver}_s_t s_f ${receiver}_s_f]]
            if {$second eq ""} {
                dict set nodes b_t vpwr
                dict set nodes b_f 0
            } else {
                dict set nodes b_t ${second}_t
                dict set nodes b_f ${second}_f
            }
            lappend deck [energy_bench::instance_line $receiver $adder $adder_ports $nodes]
            incr index
        }
    }
    lappend deck ""

    # measures
    set measures {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set start [cycle_start $cycle]
        set at [dict create]
        foreach time {valid chain late fall period} {
            dict set at $time [ns [expr {$start + [dict get $timing $time] - 0.05}]]
        }
        for {set line 0} {$line <= $stages} {incr line} {
            set far v(l${line}_[llength $taps])
            lappend measures ".meas tran [chain::line_rise $line $cycle] when $far=$half rise=1 td=[dict get $at chain]"
            lappend measures ".meas tran [chain::line_fall $line $cycle] when $far=$half fall=1 td=[dict get $at fall]"
            lappend measures ".meas tran [chain::line_high $line $cycle] find $far at=[dict get $at late]"
            lappend measures ".meas tran [chain::line_low $line $cycle] find $far at=[dict get $at period]"
        }
        dict for {name item} $adders {
            lassign [dict get $item cases $cycle] combo late
            foreach rail $energy::outputs {
                lappend measures ".meas tran [chain::evaluated $name $rail $cycle] find v(${name}_$rail) at=[dict get $at fall]"
                lappend measures ".meas tran [chain::precharged $name $rail $cycle] find v(${name}_$rail) at=[dict get $at period]"
            }
            set output [energy::rising $combo [chain::timed_output [dict get $item role]]]
            lappend measures ".meas tran [chain::output_rise $name $cycle] when v(${name}_$output)=$half rise=1 td=[dict get $at valid]"
            if {[dict get $item role] eq "sum"} {
                set tap v(l[dict get $item line]_[dict get $item tap])
                lappend measures ".meas tran [chain::tap_rise $name $cycle] when $tap=$half rise=1 td=[dict get $at chain]"
            } else {
                set rail [energy::rising $combo $late]
                lappend measures ".meas tran [chain::late_rise $name $cycle] when v(${name}_$rail)=$half rise=1 td=[dict get $at late]"
            }
        }
    }

    # only the nodes that the measures read
    set saved {}
    foreach measure $measures {
        foreach node [regexp -all -inline {v\([^)]+\)} $measure] {
            if {$node ni $saved} {
                lappend saved $node
            }
        }
    }
    lappend deck ".save [join $saved " "]"
    lappend deck ".tran 1p [ns [cycle_start $cycles]] 0 [ns $largest_step]"
    lappend deck {*}$measures
    lappend deck ".end"

    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

# Run folder with its deck for one corner and chain length, as a dict
proc chain_bench::prepare {folder process temperature stages netlists} {
    variable cycles
    variable timing
    set corner [chain::corner_name $process $temperature]
    set run_folder [file join [file normalize $folder] ${corner}_chain$stages]
    file mkdir $run_folder
    set header [file join $run_folder header.spice]
    energy::write_header $header $process $temperature
    set adders [adders $stages]
    write_deck [file join $run_folder chain.sp] $header $netlists $stages $adders
    dict create folder $run_folder deck chain.sp corner $corner \
        stages $stages cycles $cycles timing $timing adders $adders
}

# ngspice in batch mode on one thread, not waited for, so that several can
# run at once
proc chain_bench::launch {run} {
    set folder [dict get $run folder]
    energy::spice_settings $folder
    set here [pwd]
    cd $folder
    set pipe [open [list |ngspice -b [dict get $run deck] -o chain.log 2>@1] r]
    cd $here
    fconfigure $pipe -blocking 0
    return $pipe
}

proc chain_bench::collect {pipe key} {
    variable running
    variable outcomes
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        set outcomes($key) $message
    } else {
        set outcomes($key) ok
    }
    incr running -1
}

proc chain_bench::first_error {log} {
    if {![file readable $log]} {
        return "no log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^.*error.*$} $text line]} {
        return [string trim $line]
    }
    return "no error in the log"
}

# Every run, at most workers at a time. A run whose ngspice exits with an
# error stops the bench after the others have finished.
proc chain_bench::execute {runs workers} {
    variable running
    variable outcomes
    if {![string is integer -strict $workers] || $workers < 1} {
        error "chain: '$workers' is not a number of workers"
    }
    array unset outcomes
    set running 0
    set queue $runs
    set index 0
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < $workers} {
            set pipe [launch [lindex $queue 0]]
            set queue [lrange $queue 1 end]
            set outcomes($index) ""
            fileevent $pipe readable [list chain_bench::collect $pipe $index]
            incr running
            incr index
        }
        vwait chain_bench::running
    }

    set failures {}
    set index 0
    foreach run $runs {
        if {$outcomes($index) ne "ok"} {
            set folder [dict get $run folder]
            lappend failures "$folder: $outcomes($index), [first_error [file join $folder chain.log]]"
        }
        incr index
    }
    if {[llength $failures] > 0} {
        error "chain: ngspice failed\n  [join $failures "\n  "]"
    }
}

proc chain_bench::evaluate {run} {
    variable vdd
    set log [file join [dict get $run folder] chain.log]
    if {[catch {chain::run_figures [stats::read_measures $log] $run $vdd} result]} {
        error "[dict get $run corner], chain of [dict get $run stages]: $result"
    }
    return $result
}

# netlists of the sign-off extraction and the stand-in inverter
proc chain_bench::netlists {} {
    variable root
    variable stage
    variable adder
    variable inverter
    dict create \
        stage [require_netlist [file join $root build extracted $stage.spice] $stage "make extract"] \
        adder [require_netlist [file join $root build extracted $adder.spice] $adder "make extract"] \
        inverter [require_netlist [file join $root bench chain_inverter.cdl] $inverter "the bench's stand-in inverter"]
}

# Run folders and decks of every corner and chain length, longest chains
# first so that the workers finish together
proc chain_bench::plan {folder netlists} {
    global env
    if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)]} {
        error "chain: PDK_ROOT is not set to a folder"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "chain: no model library at $library"
    }
    file mkdir $folder
    set runs {}
    foreach length [lreverse $chain::lengths] {
        foreach {process temperature} $chain::corners {
            lappend runs [prepare $folder $process $temperature $length $netlists]
        }
    }
    return $runs
}

# figures of every corner from the logs of finished runs
proc chain_bench::results {runs} {
    set results [dict create]
    foreach run $runs {
        dict set results [dict get $run corner] [dict get $run stages] [evaluate $run]
    }
    chain::figures $results
}

proc chain_bench::main {folder workers} {
    variable stage
    set netlists [netlists]
    set runs [plan $folder $netlists]
    set started [clock seconds]
    execute $runs $workers
    puts stderr "chain: [llength $runs] ngspice runs on $workers workers took [expr {[clock seconds] - $started}] s"
    set figures [results $runs]
    set channel [open [file join $folder chain_table.md] w]
    puts $channel [chain::table $figures "$stage chain bench on [dict get $netlists stage]"]
    close $channel
    puts [chain::summary $figures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh bench/chain.tcl FOLDER ?WORKERS?"
        exit 2
    }
    set workers [expr {[llength $argv] > 1 ? [lindex $argv 1] : 1}]
    if {[catch {chain_bench::main [lindex $argv 0] $workers} message]} {
        puts stderr $message
        exit 1
    }
}
