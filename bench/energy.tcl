#!/usr/bin/env tclsh
# Energy-balance bench of sc16_dpfa_1 beside sky130_fd_sc_hd__fa_1, one ngspice session per corner

source [file join [file dirname [file normalize [info script]]] energy_post.tcl]

namespace eval energy_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell sc16_dpfa_1
    variable reference sky130_fd_sc_hd__fa_1
    variable load 10f
    variable edge 0.1

    # times within a cycle in ns, each cycle starts as EC and ES fall
    variable timing [dict create \
        short {period 4.0 spacer 0.2 valid 1.4 ec 2.0 es 2.6 late 2.15} \
        long {period 1000.0 spacer 0.2 valid 499.4 ec 500.0 es 500.6 late 500.15}]

    # The truncation error sets the steps. The largest step only matters in
    # the quiet half microseconds of the long cycle.
    variable largest_step 10.0

    # KLU only on decks that hold the long cycle, where it took 15 % less
    # analysis time and moved no printed figure by more than 0.5 %. On the
    # 4 ns decks it moved NED and the input spread by up to 0.7 %
    # (doc/energy_bench.md).
    variable long_solver klu
}

# Measured runs: every data order and fa_1 on the short cycle and, at ff, the
# same cells again on the long cycle, which follows in the same transient.
# fa_1 runs from its extraction, and from the kit's schematic netlist on the
# short cycle as a second line.
proc energy_bench::instances {process} {
    set periods [expr {$process eq "ff" ? {short long} : {short}}]
    set result {}
    foreach period $periods {
        set prefix [expr {$period eq "short" ? "" : "long_"}]
        foreach order {early late_a late_b late_ci} {
            lappend result [dict create name $prefix$order kind dpfa period $period order $order]
        }
        lappend result [dict create name ${prefix}fa1 kind fa1 period $period order early]
    }
    lappend result [dict create name fa1_schematic kind fa1_schematic period short order early]
    return $result
}

# cell instance that carries a run
proc energy_bench::cell_of {instance} {
    set kind [dict get $instance kind]
    expr {$kind eq "dpfa" ? [dict get $instance order] : $kind}
}

proc energy_bench::ns {value} {
    return [format %.4fn $value]
}

proc energy_bench::time_of {period name} {
    variable timing
    dict get $timing $period $name
}

# PWL points of a signal that goes high at rise and low at the next cycle's
# fall in every cycle listed, after offset ns
proc energy_bench::pulse_points {period offset cycles rise fall low high} {
    variable edge
    set length [time_of $period period]
    set points {}
    foreach cycle $cycles {
        set start [expr {$offset + $cycle * $length}]
        lappend points [ns [expr {$start + $rise}]] $low \
            [ns [expr {$start + $rise + $edge}]] $high \
            [ns [expr {$start + $length + $fall}]] $high \
            [ns [expr {$start + $length + $fall + $edge}]] $low
    }
    return $points
}

# PWL points of a single-rail input that takes each new bit at the valid time
proc energy_bench::level_points {period offset bits lastName low high} {
    variable edge
    upvar $lastName last
    set length [time_of $period period]
    set points {}
    set cycle 0
    foreach bit $bits {
        if {$bit != $last} {
            set start [expr {$offset + $cycle * $length + [time_of $period valid]}]
            lappend points [ns $start] [expr {$last ? $high : $low}] [ns [expr {$start + $edge}]] [expr {$bit ? $high : $low}]
            set last $bit
        }
        incr cycle
    }
    return $points
}

# Port names of a subcircuit, in order, from a SPICE or CDL netlist
proc energy_bench::ports {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> found rest] && [string equal -nocase $found $name]} {
            set result {}
            foreach word $rest {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend result $word
            }
            return $result
        }
    }
    error "energy: no subcircuit $name in $path"
}

# Instance line that connects ports by name
proc energy_bench::instance_line {instance subckt ports nodes} {
    set line "X$instance"
    foreach port $ports {
        set key [string tolower $port]
        if {![dict exists $nodes $key]} {
            error "energy: port $port of $subckt is not known to the bench"
        }
        append line " [dict get $nodes $key]"
    }
    if {[llength $ports] != [dict size $nodes]} {
        error "energy: $subckt has ports $ports, the bench connects [dict keys $nodes]"
    }
    return "$line $subckt"
}

# Integrator of the current through a voltage source, 1 V per pC. We take
# charges from these rather than from .meas integ of the saved currents, which
# at 10 ns steps missed the simulator's own charge by up to 8 fJ in a long
# cycle. The .ic holds the node during the operating point, where it has no
# DC path.
proc energy_bench::integrator {source} {
    set node q_[string tolower $source]
    list "FQ_$source 0 $node $source 1" "CQ_$source $node 0 1p" ".ic v($node)=0"
}

# Charge in C through a source between two times, from its integrator
# sampled at both ends. Samples are shared between windows that meet.
proc energy_bench::charge_measure {measuresName samplesName name source from to} {
    upvar $measuresName measures $samplesName samples
    set ends {}
    foreach time [list $from $to] {
        set key "$source [ns $time]"
        if {![dict exists $samples $key]} {
            set sample at[expr {[dict size $samples] + 1}]
            dict set samples $key $sample
            lappend measures ".meas tran $sample find v(q_[string tolower $source]) at=[ns $time]"
        }
        lappend ends [dict get $samples $key]
    }
    lappend measures ".meas tran $name param='([lindex $ends 1] - [lindex $ends 0]) * 1e-12'"
}

# fa_1 as `signoff extract` wrote it for the build (make reference)
proc energy_bench::extracted_reference {} {
    variable reference
    variable root
    set path [file join $root build extracted $reference.spice]
    if {![file readable $path]} {
        error "energy: no extracted $reference at $path (make reference)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$reference\\s" $text] || ![regexp -nocase -line {^\.ends} $text]} {
        error "energy: no complete $reference in $path"
    }
    return $path
}

# Copy the kit's fa_1 subcircuit into the run folder, renamed with a
# _schematic suffix so that it can sit beside the extracted one
proc energy_bench::copy_reference {folder} {
    variable reference
    global env
    set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set channel [open $library r]
    set lines {}
    set inside 0
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase "^\\.subckt\\s+${reference}(\\s.*)$" $line -> rest]} {
            set inside 1
            set line ".subckt ${reference}_schematic$rest"
        }
        if {$inside} {
            lappend lines $line
            if {[regexp -nocase {^\.ends} $line]} {
                break
            }
        }
    }
    close $channel
    if {[llength $lines] == 0 || ![regexp -nocase {^\.ends} [lindex $lines end]]} {
        error "energy: no complete $reference in $library"
    }
    set path [file join $folder ${reference}_schematic.spice]
    set channel [open $path w]
    puts $channel "* $reference, copied from the PDK's schematic netlist"
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# fa_1 netlists of the deck by kind: the build's extraction and the kit's
# schematic copied into the folder
proc energy_bench::references {folder} {
    variable reference
    dict create \
        fa1 [list [extracted_reference] $reference] \
        fa1_schematic [list [copy_reference $folder] ${reference}_schematic]
}

# Deck of one corner. References map each kind of reference instance to
# its netlist and subcircuit. With pins, a zero-volt ammeter sits between
# each driver and its input pin, and the pin charge is measured as well.
proc energy_bench::write_deck {path header netlist references instances sequence vdd {pins 0}} {
    variable cell
    variable reference
    variable load
    variable largest_step
    variable long_solver
    set half [expr {$vdd / 2.0}]
    set cycles [llength $sequence]
    set all [lsearch -all $sequence *]

    # periods in the order they run, each after the last
    set periods {}
    foreach instance $instances {
        if {[dict get $instance period] ni $periods} {
            lappend periods [dict get $instance period]
        }
    }
    set offsets [dict create]
    set stop 0.0
    foreach period $periods {
        dict set offsets $period $stop
        set stop [expr {$stop + $cycles * [time_of $period period]}]
    }

    # runs of each cell instance, by period
    set cells [dict create]
    foreach instance $instances {
        dict set cells [cell_of $instance] [dict get $instance period] $instance
    }

    set deck {}
    lappend deck "* $cell energy balance beside $reference, $cycles cycles of each period"
    lappend deck ".include \"$header\""
    lappend deck ".include \"$netlist\""
    dict for {kind item} $references {
        lappend deck ".include \"[lindex $item 0]\""
    }
    set solver [expr {"long" in $periods ? " $long_solver" : ""}]
    lappend deck ".option reltol=1e-3 chgtol=1e-17$solver"
    lappend deck ""
    lappend deck ".subckt sc16_energy_driver in out supply"
    lappend deck "XP out in supply supply sky130_fd_pr__pfet_01v8 w=1 l=0.15"
    lappend deck "XN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
    lappend deck ".ends"
    lappend deck ""

    # evaluate lines, ideal
    foreach line {ec es} {
        set points {}
        foreach period $periods {
            lappend points {*}[pulse_points $period [dict get $offsets $period] $all [time_of $period $line] 0 0 $vdd]
        }
        lappend deck "V[string toupper $line] $line 0 PWL(0 0 [join $points " "])"
    }
    set saved {v(ec) v(es)}
    lappend deck ""

    # cells with their drivers, loads and supplies
    dict for {name runs} $cells {
        set kind [dict get [lindex [dict values $runs] 0] kind]
        lappend deck "* $name"
        lappend deck "VCELL_$name vpwr_$name 0 $vdd" {*}[integrator VCELL_$name]
        lappend saved v(q_vcell_$name)
        set nodes [dict create vgnd 0 vnb 0 vpb vpwr_$name vpwr vpwr_$name]

        if {$kind eq "dpfa"} {
            dict set nodes ec ec
            dict set nodes es es
            foreach pair $energy::pairs {
                foreach rail [list ${pair}_t ${pair}_f] value {1 0} {
                    set points {}
                    dict for {period run} $runs {
                        set rise [time_of $period [expr {[dict get $run order] eq "late_$pair" ? "late" : "valid"}]]
                        set highs [lsearch -all [lmap symbol $sequence {expr {[energy::bit $symbol $pair] == $value}}] 1]
                        lappend points {*}[pulse_points $period [dict get $offsets $period] $highs $rise [time_of $period spacer] $vdd 0]
                    }
                    set node ${rail}_$name
                    set driven [expr {$pins ? "${node}_driver" : $node}]
                    lappend deck "VIN_${name}_$rail in_$node 0 PWL(0 $vdd [join $points " "])"
                    lappend deck "VDRV_${name}_$rail supply_$node 0 $vdd"
                    lappend deck "XDRV_${name}_$rail in_$node $driven supply_$node sc16_energy_driver"
                    if {$pins} {
                        lappend deck "VPIN_${name}_$rail $driven $node 0" {*}[integrator VPIN_${name}_$rail]
                        lappend saved v(q_vpin_${name}_$rail)
                    }
                    lappend deck {*}[integrator VDRV_${name}_$rail]
                    lappend saved v(q_vdrv_${name}_$rail) v($node)
                    dict set nodes $rail $node
                }
            }
            foreach output $energy::outputs {
                dict set nodes $output ${output}_$name
                lappend deck "CLOAD_${name}_$output ${output}_$name 0 $load"
                lappend saved v(${output}_$name)
            }
            lappend deck [instance_line $name $cell [ports $netlist $cell] $nodes]
        } else {
            lappend deck "VDRV_$name supply_$name 0 $vdd"
            foreach pair $energy::pairs port {a b cin} {
                set points {}
                set last 0
                dict for {period run} $runs {
                    set bits [lmap symbol $sequence {energy::bit $symbol $pair}]
                    lappend points {*}[level_points $period [dict get $offsets $period] $bits last $vdd 0]
                }
                lappend deck "VIN_${name}_$pair in_${pair}_$name 0 PWL(0 $vdd [join $points " "])"
                lappend deck "XDRV_${name}_$pair in_${pair}_$name ${pair}_$name supply_$name sc16_energy_driver"
                dict set nodes $port ${pair}_$name
            }
            foreach output {co s} port {cout sum} {
                dict set nodes $port ${output}_$name
                lappend deck "CLOAD_${name}_$output ${output}_$name 0 $load"
                lappend saved v(${output}_$name)
            }
            if {![dict exists $references $kind]} {
                error "energy: no netlist for the $kind instance"
            }
            lassign [dict get $references $kind] reference_netlist subckt
            lappend deck [instance_line $name $subckt [ports $reference_netlist $subckt] $nodes]
        }
        lappend deck ""
    }

    set measures {}
    set samples [dict create]
    foreach instance $instances {
        dict with instance {}
        set host [cell_of $instance]
        set offset [dict get $offsets $period]
        set length [time_of $period period]

        # charge per cycle
        for {set cycle 1} {$cycle < $cycles} {incr cycle} {
            set start [expr {$offset + $cycle * $length}]
            set end [expr {$start + $length}]
            charge_measure measures samples [energy::cell_charge $name $cycle] VCELL_$host $start $end
            if {$kind eq "dpfa"} {
                foreach rail $energy::rails {
                    charge_measure measures samples [energy::driver_charge $name $rail $cycle] VDRV_${host}_$rail $start $end
                }
            }
        }

        # levels at the end of precharge and evaluation
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            set start [expr {$offset + $cycle * $length}]
            set evaluated [ns [expr {$start + $length - 0.05}]]
            if {$kind eq "dpfa"} {
                foreach output $energy::outputs {
                    set line [expr {[string match co* $output] ? "ec" : "es"}]
                    set precharged [ns [expr {$start + [time_of $period $line] - 0.05}]]
                    lappend measures ".meas tran [energy::precharged $name $output $cycle] find v(${output}_$host) at=$precharged"
                    lappend measures ".meas tran [energy::evaluated $name $output $cycle] find v(${output}_$host) at=$evaluated"
                }
            } else {
                foreach output {co s} {
                    lappend measures ".meas tran [energy::evaluated $name $output $cycle] find v(${output}_$host) at=$evaluated"
                }
            }
        }
        if {$kind ne "dpfa"} {
            continue
        }

        # delays to the rising output rails at half the supply, from the
        # evaluate edge and from each pair's rising rail
        set data_from [expr {([time_of $period spacer] + [time_of $period valid]) / 2.0}]
        for {set cycle 1} {$cycle < $cycles} {incr cycle} {
            set symbol [lindex $sequence $cycle]
            set start [expr {$offset + $cycle * $length}]
            foreach output {co s} line {ec es} {
                set from [ns [expr {$start + [time_of $period $line] - 0.1}]]
                set target "v([energy::rising $symbol $output]_$host) val=$half td=$from rise=1"
                lappend measures ".meas tran [energy::delay $name $line $output $cycle] trig v($line) val=$half td=$from rise=1 targ $target"
                foreach pair $energy::pairs {
                    set trigger "v([energy::rising $symbol $pair]_$host) val=$half td=[ns [expr {$start + $data_from}]] rise=1"
                    lappend measures ".meas tran [energy::delay $name $pair $output $cycle] trig $trigger targ $target"
                }
            }
        }

        # charge through each input pin while its driver holds it high
        if {$pins} {
            for {set cycle 1} {$cycle < $cycles} {incr cycle} {
                set start [expr {$offset + $cycle * $length}]
                foreach pair $energy::pairs {
                    set rise [time_of $period [expr {$order eq "late_$pair" ? "late" : "valid"}]]
                    foreach rail [list ${pair}_t ${pair}_f] {
                        charge_measure measures samples [energy::pin_charge $name $rail tail $cycle] VPIN_${host}_$rail \
                            $start [expr {$start + [time_of $period spacer]}]
                        charge_measure measures samples [energy::pin_charge $name $rail head $cycle] VPIN_${host}_$rail \
                            [expr {$start + $rise}] [expr {$start + $length}]
                    }
                }
            }
        }
    }

    lappend deck ".save [join $saved " "]"
    lappend deck ".tran [ns $largest_step] [ns [expr {$stop + 1.0}]] 0 [ns $largest_step]"
    lappend deck ""
    lappend deck {*}$measures
    lappend deck ".end"

    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

proc energy_bench::main {} {
    variable cell
    variable reference
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "energy: $name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "energy: SIGNOFF_VDD '$vdd' is not a supply voltage"
    }
    set corner $env(SIGNOFF_CORNER)

    set sequence [energy::sequence]
    energy::check_sequence $sequence
    set instances [instances $env(SIGNOFF_PROCESS)]
    set references [references $folder]
    write_deck [file join $folder energy.sp] [file normalize $env(SIGNOFF_HEADER)] \
        [file normalize $env(SIGNOFF_NETLIST)] $references $instances $sequence $vdd

    set started [clock seconds]
    set log [energy::run_ngspice $folder energy.sp]
    puts stderr "energy: ngspice took [expr {[clock seconds] - $started}] s at $corner"
    set evaluated [energy::evaluate $log $instances $sequence $vdd]
    set results [dict get $evaluated results]

    set channel [open [file join $folder energy_table.md] w]
    puts $channel "# $cell energy bench at $corner\n"
    puts $channel [energy::table $instances $results $sequence]
    close $channel

    puts [energy::format_figures [printed $evaluated]]
}

# every figure the bench prints, from the evaluated log
proc energy_bench::printed {evaluated} {
    set results [dict get $evaluated results]
    set figures [dict get $evaluated figures]
    dict set figures dpfa_energy_fj [dict get $results early mean]
    dict set figures fa1_energy_fj [dict get $results fa1 mean]
    dict set figures fa1_schematic_energy_fj [dict get $results fa1_schematic mean]
    dict for {rail charge} [dict get $results early charges] {
        dict set figures dpfa_charge_${rail}_fc $charge
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {energy_bench::main} message]} {
        puts stderr $message
        exit 1
    }
}
