#!/usr/bin/env tclsh
# Energy-balance bench of the dual-rail cells beside their kit cells, one ngspice session per corner

source [file join [file dirname [file normalize [info script]]] energy_post.tcl]

namespace eval energy_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable load 10f
    variable edge 0.1

    # Times within a cycle in ns, each cycle starting as the evaluate lines
    # fall. The evaluate edges come from the cell descriptions and move by
    # the shift in the long cycle.
    variable timing [dict create \
        short {period 4.0 spacer 0.2 valid 1.4 late 2.15 shift 0.0} \
        long {period 1000.0 spacer 0.2 valid 499.4 late 500.15 shift 498.0}]

    # The truncation error sets the steps. The largest step only matters in
    # the quiet half microseconds of the long cycle.
    variable largest_step 10.0

    # KLU only on decks that hold the long cycle, where it took 15 % less
    # analysis time and moved no printed figure by more than 0.5 %. On the
    # 4 ns decks it moved NED and the input spread by up to 0.7 %
    # (doc/energy_bench.md).
    variable long_solver klu
}

# A cell description, through the characteriser's loader. The loader is
# sourced only here because the chain bench copies this file without char/.
proc energy_bench::description {path} {
    variable root
    if {[namespace which ::cell::load] eq ""} {
        uplevel #0 [list source [file join $root char cell.tcl]]
    }
    cell::load $path
}

proc energy_bench::design {cell} {
    variable root
    energy::design [description [file join $root char cells $cell.tcl]]
}

# Names of the subcircuits of a netlist, in order
proc energy_bench::subcircuits {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach {line name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend result $name
    }
    return $result
}

# Cells the bench serves, in the order of the netlist: those named on the
# command line, or else every cell whose description has an energy entry
proc energy_bench::cells {netlist arguments} {
    variable root
    set cells $arguments
    if {[llength $cells] == 0} {
        foreach path [lsort [glob -nocomplain -directory [file join $root char cells] *.tcl]] {
            set description [description $path]
            if {[dict exists $description bench energy]} {
                lappend cells [dict get $description name]
            }
        }
    }
    if {[llength $cells] == 0} {
        error "energy: no cell description has an energy entry"
    }
    set found [string tolower [subcircuits $netlist]]
    set positions [dict create]
    foreach cell $cells {
        set position [lsearch -exact $found [string tolower $cell]]
        if {$position < 0} {
            error "energy: no subcircuit $cell in $netlist"
        }
        dict set positions $cell $position
    }
    lsort -command [list apply {{positions first second} {
        expr {[dict get $positions $first] - [dict get $positions $second]}
    }} $positions] [dict keys $positions]
}

proc energy_bench::orders {design} {
    concat early [lmap pair [dict get $design late] {string cat late_ $pair}]
}

# Measured runs: every data order of each cell and its kit cell on the short
# cycle and, at ff, the same again on the long cycle, which follows in the
# same transient. The kit cells run from their extraction, and from the
# kit's schematic netlist on the short cycle as a second line. The host is
# the instance of the deck that carries a run.
proc energy_bench::instances {designs process} {
    set periods [expr {$process eq "ff" ? {short long} : {short}}]
    set result {}
    foreach period $periods {
        set before [expr {$period eq "short" ? "" : "long_"}]
        dict for {cell design} $designs {
            set prefix [dict get $design prefix]
            foreach order [orders $design] {
                lappend result [dict create name $before${prefix}_$order host ${prefix}_$order \
                    cell $cell kind cell period $period order $order]
            }
            set kit [dict get $design reference name]
            lappend result [dict create name $before$kit host $kit cell $cell kind reference period $period order early]
        }
    }
    dict for {cell design} $designs {
        set kit [dict get $design reference name]_schematic
        lappend result [dict create name $kit host $kit cell $cell kind schematic period short order early]
    }
    return $result
}

# Start of every cell's run of every period in ns, as a dict, and the end
# of the last one. The cells run side by side, each period lasting as long as
# the longest sequence, and a cell with a shorter one waits in precharge. Run
# one after another, the cells took a third longer on the schematic at tt and
# moved the adder's figures just as much.
proc energy_bench::schedule {instances sequences} {
    set periods [dict create]
    foreach instance $instances {
        dict set periods [dict get $instance cell] [dict get $instance period] 1
    }
    set offsets [dict create]
    set stop 0.0
    foreach period {short long} {
        set longest 0.0
        dict for {cell used} $periods {
            if {[dict exists $used $period]} {
                dict set offsets $cell $period $stop
                set longest [expr {max($longest, [llength [dict get $sequences $cell]] * [time_of $period period])}]
            }
        }
        set stop [expr {$stop + $longest}]
    }
    list $offsets $stop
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

# A kit cell as `signoff extract` wrote it for the build (make reference)
proc energy_bench::extracted_reference {reference} {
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

# Copy a kit cell's subcircuit into the run folder, renamed with a
# _schematic suffix so that it can sit beside the extracted one
proc energy_bench::copy_reference {folder reference} {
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

# Netlist and subcircuit of every kit cell host: the build's extraction and
# the kit's schematic copied into the folder
proc energy_bench::references {folder designs} {
    set result [dict create]
    dict for {cell design} $designs {
        set reference [dict get $design reference cell]
        set kit [dict get $design reference name]
        dict set result $kit [list [extracted_reference $reference] $reference]
        dict set result ${kit}_schematic [list [copy_reference $folder $reference] ${reference}_schematic]
    }
    return $result
}

# Deck of one corner. References map each kit cell host to its netlist and
# subcircuit. With pins, a zero-volt ammeter sits between each driver and
# its input pin, and the pin charge is measured as well.
proc energy_bench::write_deck {path header netlist references designs instances sequences vdd {pins 0}} {
    variable load
    variable largest_step
    variable long_solver
    set half [expr {$vdd / 2.0}]
    lassign [schedule $instances $sequences] offsets stop
    set periods {}
    foreach instance $instances {
        if {[dict get $instance period] ni $periods} {
            lappend periods [dict get $instance period]
        }
    }

    # runs of each host, by period, hosts grouped by cell
    set hosts [dict create]
    foreach instance $instances {
        dict set hosts [dict get $instance cell] [dict get $instance host] [dict get $instance period] $instance
    }

    set deck {}
    lappend deck "* Energy balance of [join [dict keys $designs] " and "] beside their kit cells"
    lappend deck ".include \"$header\""
    lappend deck ".include \"$netlist\""
    foreach item [dict values $references] {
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

    set saved {}
    dict for {cell design} $designs {
        if {![dict exists $hosts $cell]} {
            error "energy: no instances of $cell"
        }
        set prefix [dict get $design prefix]
        set pairs [dict get $design pairs]
        set sequence [dict get $sequences $cell]
        set all [lsearch -all $sequence *]

        # evaluate lines, ideal
        dict for {clock time} [dict get $design evaluate] {
            set points {}
            dict for {period start} [dict get $offsets $cell] {
                lappend points {*}[pulse_points $period $start $all [expr {$time + [time_of $period shift]}] 0 0 $vdd]
            }
            lappend deck "V[string toupper $clock]_$prefix ${clock}_$prefix 0 PWL(0 0 [join $points " "])"
            lappend saved v(${clock}_$prefix)
        }
        lappend deck ""

        # cells with their drivers, loads and supplies
        dict for {name runs} [dict get $hosts $cell] {
            set kind [dict get [lindex [dict values $runs] 0] kind]
            lappend deck "* $name"
            lappend deck "VCELL_$name vpwr_$name 0 $vdd" {*}[integrator VCELL_$name]
            lappend saved v(q_vcell_$name)
            set nodes [dict create vgnd 0 vnb 0 vpb vpwr_$name vpwr vpwr_$name]

            if {$kind eq "cell"} {
                foreach clock [dict keys [dict get $design evaluate]] {
                    dict set nodes $clock ${clock}_$prefix
                }
                foreach pair $pairs {
                    foreach rail [dict get $design pair_rails $pair] value {1 0} {
                        set points {}
                        dict for {period run} $runs {
                            set rise [time_of $period [expr {[dict get $run order] eq "late_$pair" ? "late" : "valid"}]]
                            set highs [lsearch -all [lmap symbol $sequence {expr {[energy::bit $symbol $pair $pairs] == $value}}] 1]
                            lappend points {*}[pulse_points $period [dict get $offsets $cell $period] $highs $rise [time_of $period spacer] $vdd 0]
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
                foreach output [dict get $design output_rails] {
                    dict set nodes $output ${output}_$name
                    lappend deck "CLOAD_${name}_$output ${output}_$name 0 $load"
                    lappend saved v(${output}_$name)
                }
                lappend deck [instance_line $name $cell [ports $netlist $cell] $nodes]
            } else {
                lappend deck "VDRV_$name supply_$name 0 $vdd"
                foreach pair $pairs {
                    set points {}
                    set last 0
                    dict for {period run} $runs {
                        set bits [lmap symbol $sequence {energy::bit $symbol $pair $pairs}]
                        lappend points {*}[level_points $period [dict get $offsets $cell $period] $bits last $vdd 0]
                    }
                    lappend deck "VIN_${name}_$pair in_${pair}_$name 0 PWL(0 $vdd [join $points " "])"
                    lappend deck "XDRV_${name}_$pair in_${pair}_$name ${pair}_$name supply_$name sc16_energy_driver"
                    dict set nodes [dict get $design reference ports $pair] ${pair}_$name
                }
                foreach output [dict get $design outputs] {
                    dict set nodes [dict get $design reference ports $output] ${output}_$name
                    lappend deck "CLOAD_${name}_$output ${output}_$name 0 $load"
                    lappend saved v(${output}_$name)
                }
                if {![dict exists $references $name]} {
                    error "energy: no netlist for the $name instance"
                }
                lassign [dict get $references $name] reference_netlist subckt
                lappend deck [instance_line $name $subckt [ports $reference_netlist $subckt] $nodes]
            }
            lappend deck ""
        }
    }

    set measures {}
    set samples [dict create]
    foreach instance $instances {
        dict with instance {}
        set design [dict get $designs $cell]
        set prefix [dict get $design prefix]
        set pairs [dict get $design pairs]
        set sequence [dict get $sequences $cell]
        set cycles [llength $sequence]
        set offset [dict get $offsets $cell $period]
        set length [time_of $period period]
        set shift [time_of $period shift]

        # charge per cycle
        for {set cycle 1} {$cycle < $cycles} {incr cycle} {
            set start [expr {$offset + $cycle * $length}]
            set end [expr {$start + $length}]
            charge_measure measures samples [energy::cell_charge $name $cycle] VCELL_$host $start $end
            if {$kind eq "cell"} {
                foreach rail [dict get $design rails] {
                    charge_measure measures samples [energy::driver_charge $name $rail $cycle] VDRV_${host}_$rail $start $end
                }
            }
        }

        # levels at the end of precharge and evaluation
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            set start [expr {$offset + $cycle * $length}]
            set evaluated [ns [expr {$start + $length - 0.05}]]
            if {$kind eq "cell"} {
                foreach output [dict get $design output_rails] {
                    set clock [dict get $design clock_of [string range $output 0 end-2]]
                    set precharged [ns [expr {$start + [dict get $design evaluate $clock] + $shift - 0.05}]]
                    lappend measures ".meas tran [energy::precharged $name $output $cycle] find v(${output}_$host) at=$precharged"
                    lappend measures ".meas tran [energy::evaluated $name $output $cycle] find v(${output}_$host) at=$evaluated"
                }
            } else {
                foreach output [dict get $design outputs] {
                    lappend measures ".meas tran [energy::evaluated $name $output $cycle] find v(${output}_$host) at=$evaluated"
                }
            }
        }
        if {$kind ne "cell"} {
            continue
        }

        # delays to the rising output rails at half the supply, from the
        # evaluate edge and from each pair's rising rail
        set data_from [expr {([time_of $period spacer] + [time_of $period valid]) / 2.0}]
        for {set cycle 1} {$cycle < $cycles} {incr cycle} {
            set symbol [lindex $sequence $cycle]
            set start [expr {$offset + $cycle * $length}]
            foreach output [dict get $design outputs] {
                set line [dict get $design clock_of $output]
                set from [ns [expr {$start + [dict get $design evaluate $line] + $shift - 0.1}]]
                set target "v([energy::rising $symbol $output $design]_$host) val=$half td=$from rise=1"
                lappend measures ".meas tran [energy::delay $name $line $output $cycle] trig v(${line}_$prefix) val=$half td=$from rise=1 targ $target"
                foreach pair $pairs {
                    set trigger "v([energy::rising $symbol $pair $design]_$host) val=$half td=[ns [expr {$start + $data_from}]] rise=1"
                    lappend measures ".meas tran [energy::delay $name $pair $output $cycle] trig $trigger targ $target"
                }
            }
        }

        # charge through each input pin while its driver holds it high
        if {$pins} {
            for {set cycle 1} {$cycle < $cycles} {incr cycle} {
                set start [expr {$offset + $cycle * $length}]
                foreach pair $pairs {
                    set rise [time_of $period [expr {$order eq "late_$pair" ? "late" : "valid"}]]
                    foreach rail [dict get $design pair_rails $pair] {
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

proc energy_bench::main {arguments} {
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
    set netlist [file normalize $env(SIGNOFF_NETLIST)]

    set designs [dict create]
    set sequences [dict create]
    foreach cell [cells $netlist $arguments] {
        set design [design $cell]
        set count [llength [dict get $design pairs]]
        set sequence [energy::sequence $count]
        energy::check_sequence $sequence $count
        dict set designs $cell $design
        dict set sequences $cell $sequence
    }
    set instances [instances $designs $env(SIGNOFF_PROCESS)]
    set references [references $folder $designs]
    write_deck [file join $folder energy.sp] [file normalize $env(SIGNOFF_HEADER)] \
        $netlist $references $designs $instances $sequences $vdd

    set started [clock seconds]
    set log [energy::run_ngspice $folder energy.sp]
    puts stderr "energy: ngspice took [expr {[clock seconds] - $started}] s at $corner"
    set evaluated [energy::evaluate $log $designs $instances $sequences $vdd]

    set channel [open [file join $folder energy_table.md] w]
    puts $channel "# Energy bench at $corner\n"
    puts $channel [energy::table $designs $instances [dict get $evaluated results] $sequences]
    close $channel

    puts [energy::format_figures [printed $designs $instances $evaluated]]
}

# every figure the bench prints, from the evaluated log
proc energy_bench::printed {designs instances evaluated} {
    set results [dict get $evaluated results]
    set figures [dict get $evaluated figures]
    foreach instance $instances {
        if {[dict get $instance period] ne "short"} {
            continue
        }
        set design [dict get $designs [dict get $instance cell]]
        set prefix [dict get $design prefix]
        set kit [dict get $design reference name]
        set item [dict get $results [dict get $instance name]]
        switch -- [dict get $instance kind] {
            cell {
                if {[dict get $instance order] eq "early"} {
                    dict set figures ${prefix}_energy_fj [dict get $item mean]
                    dict for {rail charge} [dict get $item charges] {
                        dict set figures ${prefix}_charge_${rail}_fc $charge
                    }
                }
            }
            reference { dict set figures ${kit}_energy_fj [dict get $item mean] }
            schematic { dict set figures ${kit}_schematic_energy_fj [dict get $item mean] }
        }
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {energy_bench::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
