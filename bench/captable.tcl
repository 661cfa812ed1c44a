#!/usr/bin/env tclsh
# Net capacitance of an extracted cell, each net beside its partner

package provide captable 1.0

namespace eval captable {
    variable supplies {VPWR VGND VPB VNB 0}

    # Zero-bias device values at tt, in SI units, from
    # $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice (parameters
    # CJS CJSWS CJSWGS CGSO CGSL CF TOXE of nshort_model, pshort_model and
    # phighvt_model, the same in every bin), with sw_nsd_pw_cj and sw_psd_nw_cj
    # from parameters_fet_tt.spice. tests/captable.test compares them with
    # what ngspice reports for the kit.
    variable models {
        sky130_fd_pr__nfet_01v8 {
            cj 1.35e-3 cjsw 3.67354204e-11 cjswg 2.38232788e-10
            cgo 2.449068e-10 cgl 0 cf 1.4067e-12 tox 4.148e-9
        }
        sky130_fd_pr__pfet_01v8 {
            cj 7.408e-4 cjsw 9.92614e-11 cjswg 2.40056e-10
            cgo 5.248925e-11 cgl 9.54827175e-12 cf 1.2e-11 tox 4.23e-9
        }
        sky130_fd_pr__pfet_01v8_hvt {
            cj 7.461e-4 cjsw 9.27832e-11 cjswg 2.4794e-10
            cgo 5.93202e-11 cgl 7.513892e-12 cf 1.2e-11 tox 4.23e-9
        }
    }

    variable epsilon_oxide [expr {3.9 * 8.85418e-12}]
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?(meg|[fpnumkgt])?$}
    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
}

proc captable::value {text where} {
    variable number
    variable scales
    if {![regexp -nocase $number $text -> {} {} suffix]} {
        error "captable: '$text' is not a number in $where"
    }
    set result [expr {double([string range $text 0 end-[string length $suffix]])}]
    if {$suffix ne ""} {
        set result [expr {$result * [dict get $scales [string tolower $suffix]]}]
    }
    return $result
}

proc captable::supply {net} {
    variable supplies
    expr {$net in $supplies}
}

# Netlist to a dict of ports, capacitors {a b farads} and devices
proc captable::read_netlist {path} {
    variable models
    if {![file isfile $path]} {
        error "captable: no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # continuation lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "captable: continuation without a line at $path:$number"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set ports {}
    set capacitors {}
    set devices {}
    set subckts 0
    foreach entry $lines {
        lassign $entry number line
        set where "$path:$number"
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                if {[incr subckts] > 1} {
                    error "captable: more than one subcircuit at $where, the netlist must be flat"
                }
                set ports [lrange $words 2 end]
            }
            .ends - .end {}
            c* {
                if {[llength $words] != 4} {
                    error "captable: unparsed capacitor at $where: $line"
                }
                lassign $words name a b text
                lappend capacitors [list $a $b [value $text $where]]
            }
            x* - m* {
                set model [lindex $words 5]
                if {[llength $words] < 6 || ![dict exists $models $model]} {
                    error "captable: unknown device at $where: $line"
                }
                set parameters {w 0 l 0 ad 0 as 0 pd 0 ps 0 m 1}
                foreach word [lrange $words 6 end] {
                    if {![regexp {^([A-Za-z]+)=(.*)$} $word -> key text]} {
                        error "captable: unparsed parameter '$word' at $where"
                    }
                    set key [string tolower $key]
                    if {$key eq "mult"} {
                        set key m
                    }
                    if {![dict exists $parameters $key]} {
                        error "captable: unknown parameter '$key' at $where"
                    }
                    dict set parameters $key [value $text $where]
                }
                if {[dict get $parameters w] <= 0 || [dict get $parameters l] <= 0} {
                    error "captable: device without w and l at $where: $line"
                }
                lappend devices [list [lindex $words 0] {*}[lrange $words 1 4] $model $parameters]
            }
            default {
                error "captable: unknown element at $where: $line"
            }
        }
    }
    if {[llength $capacitors] + [llength $devices] == 0} {
        error "captable: no devices or capacitors in $path"
    }
    dict create ports $ports capacitors $capacitors devices $devices
}

# Partner file to a dict of pairs and singles
proc captable::read_partners {path} {
    if {![file isfile $path]} {
        error "captable: no partner file $path"
    }
    set reader [interp create -safe]
    $reader eval {
        set pairs {}
        set singles {}
        proc pair {net partner} {
            lappend ::pairs [list $net $partner]
        }
        proc single {args} {
            lappend ::singles {*}$args
        }
    }
    set channel [open $path r]
    set script [read $channel]
    close $channel
    if {[catch {$reader eval $script} message]} {
        interp delete $reader
        error "captable: $path: $message"
    }
    set pairs [$reader eval {set pairs}]
    set singles [$reader eval {set singles}]
    interp delete $reader

    set seen {}
    foreach net [concat {*}$pairs $singles] {
        if {$net in $seen} {
            error "captable: net $net listed twice in $path"
        }
        lappend seen $net
    }
    if {[llength $seen] == 0} {
        error "captable: no nets in $path"
    }
    dict create pairs $pairs singles $singles
}

proc captable::add {table net key amount} {
    upvar 1 $table nets
    if {[supply $net]} {
        return
    }
    if {![dict exists $nets $net]} {
        dict set nets $net {wiring 0.0 junction 0.0 overlap 0.0 gate 0.0}
    }
    dict set nets $net $key [expr {[dict get $nets $net $key] + $amount}]
}

# Components of every net in fF, supplies left out
proc captable::net_table {netlist} {
    variable models
    variable epsilon_oxide
    set nets {}
    foreach port [dict get $netlist ports] {
        add nets $port wiring 0.0
    }

    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b farads
        if {$a eq $b} {
            continue
        }
        add nets $a wiring [expr {$farads * 1e15}]
        add nets $b wiring [expr {$farads * 1e15}]
    }

    # lengths in um, areas in um2, so F/m2 times 1e3 and F/m times 1e9 give fF
    foreach device [dict get $netlist devices] {
        lassign $device name drain gate source body model parameters
        set unit [dict get $models $model]
        dict with parameters {}
        set cox [expr {$epsilon_oxide / [dict get $unit tox] * 1e3}]
        set edge [expr {([dict get $unit cgo] + [dict get $unit cgl] + [dict get $unit cf]) * 1e9 * $w * $m}]

        # BSIM4 with PERMOD 1 takes the gate edge out of PS and PD, and that
        # edge carries CJSWGS, which is six times CJSWS on the nfet.
        foreach {net area perimeter} [list $drain $ad $pd $source $as $ps] {
            set sidewall [expr {max($perimeter - $w, 0.0)}]
            set junction [expr {($area * [dict get $unit cj] * 1e3 + $sidewall * [dict get $unit cjsw] * 1e9
                                 + $w * [dict get $unit cjswg] * 1e9) * $m}]
            add nets $net junction $junction
            if {$net ne $gate} {
                add nets $net overlap $edge
            }
        }

        set channel [expr {$w * $l * $cox * $m}]
        foreach net [list $drain $source] {
            if {$net ne $gate} {
                set channel [expr {$channel + $edge}]
            }
        }
        add nets $gate gate $channel
    }

    dict for {net parts} $nets {
        dict with parts {}
        dict set nets $net total [expr {$wiring + $junction + $overlap + $gate}]
    }
    return $nets
}

# Sum of the capacitors between two nets, in fF
proc captable::coupling {netlist net other} {
    set sum 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b farads
        if {($a eq $net && $b eq $other) || ($a eq $other && $b eq $net)} {
            set sum [expr {$sum + $farads * 1e15}]
        }
    }
    return $sum
}

# One row per net, partner pairs together, then singles, then unlisted nets
proc captable::rows {netlist partners} {
    set nets [net_table $netlist]
    set missing {}
    foreach net [concat {*}[dict get $partners pairs] [dict get $partners singles]] {
        if {![dict exists $nets $net]} {
            lappend missing $net
        }
    }
    if {[llength $missing]} {
        error "captable: partner list names nets not in the netlist: [join $missing {, }]"
    }

    set rows {}
    set listed {}
    foreach pair [dict get $partners pairs] {
        foreach {net partner} [list {*}$pair {*}[lreverse $pair]] {
            set total [dict get $nets $net total]
            set other [dict get $nets $partner total]
            set difference [expr {$total - $other}]
            set larger [expr {max(abs($total), abs($other))}]
            set percent [expr {$larger > 0 ? 100.0 * $difference / $larger : 0.0}]
            lappend rows [dict merge [dict get $nets $net] [dict create net $net partner $partner \
                coupling [coupling $netlist $net $partner] partner_total $other \
                difference $difference percent $percent]]
            lappend listed $net
        }
    }
    foreach net [dict get $partners singles] {
        lappend rows [dict merge [dict get $nets $net] [dict create net $net partner single]]
        lappend listed $net
    }
    foreach net [lsort -dictionary [dict keys $nets]] {
        if {$net ni $listed} {
            lappend rows [dict merge [dict get $nets $net] [dict create net $net partner unlisted]]
        }
    }
    return $rows
}

proc captable::unlisted {rows} {
    set result {}
    foreach row $rows {
        if {[dict get $row partner] eq "unlisted"} {
            lappend result [dict get $row net]
        }
    }
    return $result
}

# Pairs of the largest absolute and the largest relative difference
proc captable::largest {rows} {
    set absolute {}
    set relative {}
    foreach row $rows {
        if {![dict exists $row difference] || [dict get $row difference] < 0} {
            continue
        }
        set entry [list [dict get $row net] [dict get $row partner] \
            [dict get $row difference] [dict get $row percent]]
        if {$absolute eq "" || [lindex $entry 2] > [lindex $absolute 2]} {
            set absolute $entry
        }
        if {$relative eq "" || [lindex $entry 3] > [lindex $relative 3]} {
            set relative $entry
        }
    }
    dict create absolute $absolute relative $relative
}

proc captable::summary {rows} {
    set worst [largest $rows]
    if {[dict get $worst absolute] eq ""} {
        return "No partner pairs."
    }
    lassign [dict get $worst absolute] net partner difference percent
    set text [format "Largest partner mismatch: %s over %s, %.3f fF (%.2f %%)." $net $partner $difference $percent]
    lassign [dict get $worst relative] net partner difference percent
    append text [format " Largest relative mismatch: %s over %s, %.2f %% (%.3f fF)." $net $partner $percent $difference]
    return $text
}

proc captable::femto {value} {
    format %.3f $value
}

# Signed figure without a minus sign on a rounded zero
proc captable::signed {pattern value} {
    set text [format $pattern $value]
    if {[regexp {^[-+]0\.0+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc captable::markdown {rows command} {
    set lines {}
    lappend lines "Generated by `$command`, not to be edited by hand."
    lappend lines ""
    lappend lines "| net | partner | wiring fF | to partner fF | junction fF | overlap fF | gate fF | total fF | partner total fF | difference fF | difference % |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        set cells [list [dict get $row net] [dict get $row partner]]
        lappend cells [femto [dict get $row wiring]]
        if {[dict exists $row coupling]} {
            lappend cells [femto [dict get $row coupling]]
        } else {
            lappend cells ""
        }
        foreach key {junction overlap gate total} {
            lappend cells [femto [dict get $row $key]]
        }
        if {[dict exists $row difference]} {
            lappend cells [femto [dict get $row partner_total]] \
                [signed %+.3f [dict get $row difference]] [signed %+.2f [dict get $row percent]]
        } else {
            lappend cells "" "" ""
        }
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines ""
    lappend lines [summary $rows]
    set unlisted [unlisted $rows]
    if {[llength $unlisted]} {
        lappend lines "Nets in no pair and no single list: [join $unlisted {, }]."
    }
    return "[join $lines \n]\n"
}

# Nets pulled to VGND through nfets whose gates are high in levels
proc captable::falling {netlist levels} {
    set reached {VGND}
    set changed 1
    while {$changed} {
        set changed 0
        foreach device [dict get $netlist devices] {
            lassign $device name drain gate source body model
            if {![string match *nfet* $model] || ![dict exists $levels $gate] || ![dict get $levels $gate]} {
                continue
            }
            foreach {from to} [list $drain $source $source $drain] {
                if {$from in $reached && $to ni $reached} {
                    lappend reached $to
                    set changed 1
                }
            }
        }
    }
    lsort [lrange $reached 1 end]
}

# Pairs not on opposite sides and singles that fall for some A B CI only, at
# switch level with EC and ES high. Output rails and inputs are skipped,
# because only the nfet networks under the input gates can fall.
proc captable::check_complements {netlist partners} {
    set inputs {EC ES A_T A_F B_T B_F CI_T CI_F}
    set network {}
    foreach device [dict get $netlist devices] {
        lassign $device name drain gate source body model
        if {[string match *nfet* $model] && $gate in $inputs} {
            lappend network $drain $source
        }
    }

    set pairs {}
    set singles {}
    set counts {}
    for {set code 0} {$code < 8} {incr code} {
        set bits [list [expr {$code >> 2 & 1}] [expr {$code >> 1 & 1}] [expr {$code & 1}]]
        set levels {EC 1 ES 1}
        foreach input {A B CI} bit $bits {
            dict set levels ${input}_T $bit
            dict set levels ${input}_F [expr {!$bit}]
        }
        set down [falling $netlist $levels]
        foreach pair [dict get $partners pairs] {
            lassign $pair net partner
            if {$net ni $network && $partner ni $network} {
                continue
            }
            if {($net in $down) == ($partner in $down)} {
                lappend pairs [list [join $bits {}] $net $partner [expr {$net in $down}]]
            }
        }
        foreach net [dict get $partners singles] {
            if {$net in $network} {
                dict incr counts $net [expr {$net in $down}]
            }
        }
    }
    dict for {net count} $counts {
        if {$count != 0 && $count != 8} {
            lappend singles $net
        }
    }
    dict create pairs $pairs singles $singles
}

proc captable::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        puts stderr "usage: tclsh bench/captable.tcl NETLIST PARTNERS ?OUT?"
        return 2
    }
    lassign $arguments netlist_path partner_path out
    if {[catch {
        set rows [rows [read_netlist $netlist_path] [read_partners $partner_path]]
    } message]} {
        puts stderr $message
        return 1
    }
    set text [markdown $rows "tclsh bench/captable.tcl [join $arguments]"]
    if {$out eq ""} {
        puts -nonewline $text
    } else {
        file mkdir [file dirname $out]
        set channel [open $out w]
        puts -nonewline $channel $text
        close $channel
        puts [summary $rows]
    }
    set unlisted [unlisted $rows]
    if {[llength $unlisted]} {
        puts stderr "captable: nets in no pair and no single list: [join $unlisted {, }]"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [captable::main $argv]
}
