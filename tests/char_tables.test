# Corners of the characterised tables against runs of every side state

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char kit_report.tcl]
source [file join $root char liberty_read.tcl]
source [file join $root tests decks.tcl]

set dpfa [cell::load [file join $root char cells sc16_dpfa_1.tcl]]
set scratch [makeDirectory char_tables_scratch]

# A figure of the Liberty agrees with a simulated one within 5 % of the
# simulated figure or 2 ps, whichever is larger (ns).
proc agrees {simulated liberty} {
    foreach value [list $simulated $liberty] {
        if {![string is double -strict $value]} {
            error "\"$value\" is not a figure"
        }
    }
    expr {abs($liberty - $simulated) <= max(0.05 * abs($simulated), 0.002)}
}

# index of the slowest of a list of {delay transition}; the first wins a tie
proc slowest_run {figures} {
    if {![llength $figures]} {
        error "no run to choose from"
    }
    set best 0
    set index 0
    foreach figure $figures {
        if {[llength $figure] != 2} {
            error "\"$figure\" is not a delay and a transition"
        }
        if {[lindex $figure 0] > [lindex $figures $best 0]} {
            set best $index
        }
        incr index
    }
    return $best
}

test agrees-share {4.9 % off agrees, 5.1 % off does not, either sign} -body {
    list [agrees 0.5 0.5245] [agrees 0.5 0.5255] [agrees 0.5 0.4755] [agrees 0.5 0.4745]
} -result {1 0 1 0}
test agrees-floor {1.9 ps off a 20 ps figure agrees, 2.1 ps off does not} -body {
    list [agrees 0.02 0.0219] [agrees 0.02 0.0221] [agrees 0.02 0.0181] [agrees 0.02 0.0179]
} -result {1 0 1 0}
test agrees-garbled {a figure that is no number fails} -body {
    agrees 0.5 {}
} -returnCodes error -result {"" is not a figure}
test slowest-orders {slowest of unequal delays, either order} -body {
    list [slowest_run {{0.31 0.12} {0.33 0.10} {0.30 0.14}}] [slowest_run {{0.30 0.14} {0.33 0.10} {0.31 0.12}}] \
        [slowest_run {{0.33 0.10} {0.31 0.12}}] [slowest_run {{0.31 0.12} {0.33 0.10}}]
} -result {1 1 0 1}
test slowest-empty {no run fails} -body {
    slowest_run {}
} -returnCodes error -result {no run to choose from}
test slowest-garbled {a run without its transition fails} -body {
    slowest_run {{0.31 0.12} 0.33}
} -returnCodes error -result {"0.33" is not a delay and a transition}

# The carry's data arcs from CI at the four corners of a corner's tables,
# each in every side state, in the characteriser's order but in a deck of
# this file's own: A and B at their levels from the operating point, EC
# rising first, the CI rail from 2 ns on with the table's transition, ES
# high or low, the table's load on every output. The slowest state's delay
# and rise transition must agree with the committed Liberty.
set table_corners {{0.02 0.002} {0.02 0.04} {0.6 0.002} {0.6 0.04}}
set ci_arcs {{CI_T CO_T} {CI_F CO_F}}

proc corner_misses {corner_name} {
    global dpfa root table_corners ci_arcs
    set vdd [dict get [cell::corner $corner_name] vdd]
    set lines {}
    set runs {}
    foreach arc $ci_arcs {
        lassign $arc pin output
        foreach point $table_corners {
            lassign $point slew load
            foreach state [cell::data_side_states $dpfa $output $pin] {
                set key "r[llength $runs]"
                lappend runs [list $arc $point $key]
                foreach other [cell::input_pins $dpfa] {
                    if {$other in [list $pin EC]} continue
                    set level [expr {[dict get $state $other] ? $vdd : 0}]
                    lappend lines "alter @v$other\[pwl\] = \[ 0 $level 1u $level \]"
                }
                set ramp [spice::ramp $slew]
                set clock_ramp [spice::ramp 0.1]
                lappend lines "alter @vEC\[pwl\] = \[ 0 0 0.3n 0 [expr {0.3 + $clock_ramp}]n $vdd 1u $vdd \]" \
                    "alter @v$pin\[pwl\] = \[ 0 0 2.0n 0 [expr {2.0 + $ramp}]n $vdd 1u $vdd \]"
                foreach each [cell::output_pins $dpfa] {
                    lappend lines "alter c$each = [expr {$load * 1e-12}]"
                }
                lappend lines "tran 2p [expr {2.0 + $ramp + 2.5}]n 0 5p" \
                    "meas tran delay TRIG v($pin) VAL=[expr {0.5 * $vdd}] RISE=1 TARG v($output) VAL=[expr {0.5 * $vdd}] RISE=1" \
                    "meas tran rise TRIG v($output) VAL=[expr {0.2 * $vdd}] RISE=1 TARG v($output) VAL=[expr {0.8 * $vdd}] RISE=1" \
                    "echo RESULT delay_$key \$&delay" "echo RESULT rise_$key \$&rise" "destroy all"
            }
        }
    }
    set values [cell_deck tables_$corner_name sc16_dpfa_1 10f $lines $corner_name]

    set library [liberty_read::read [file join $root lib sc16__$corner_name.lib]]
    set cell [liberty_read::cell $library sc16_dpfa_1]
    set misses {}
    foreach arc $ci_arcs {
        lassign $arc pin output
        set timing {}
        foreach group [liberty_read::children [lindex [liberty_read::pins $cell $output] 0] timing] {
            if {[liberty_read::attribute $group related_pin] eq $pin} {
                set timing $group
            }
        }
        if {$timing eq ""} {
            error "no arc of $pin to $output in the Liberty at $corner_name"
        }
        foreach point $table_corners {
            lassign $point slew load
            set figures {}
            foreach run $runs {
                lassign $run run_arc run_point key
                if {$run_arc ne $arc || $run_point ne $point} continue
                foreach kind {delay rise} {
                    if {![dict exists $values ${kind}_$key]} {
                        error "run $key of $pin to $output at $slew ns and $load pF gave no $kind"
                    }
                }
                lappend figures [list [expr {[dict get $values delay_$key] * 1e9}] [expr {[dict get $values rise_$key] * 1e9}]]
            }
            lassign [lindex $figures [slowest_run $figures]] delay transition
            foreach {table simulated} [list cell_rise $delay rise_transition $transition] {
                set where "$pin to $output $table"
                set lookup [liberty_read::table $library [lindex [liberty_read::children $timing $table] 0] $where]
                set liberty [liberty_read::lookup $lookup [dict create input_net_transition $slew total_output_net_capacitance $load] $where]
                if {![agrees $simulated $liberty]} {
                    lappend misses [format "%s to %s %s at %g ns and %g pF: %.4f simulated, %.4f in the Liberty" \
                        $pin $output $table $slew $load $simulated $liberty]
                }
            }
        }
    }
    return $misses
}

test ci-arcs-tt {CI data arcs of the carry at the corners of the tt tables} -body {
    corner_misses tt_025C_1v80
} -result {}
test ci-arcs-ss {CI data arcs of the carry at the corners of the ss 125 C tables} -body {
    corner_misses ss_125C_1v80
} -result {}

cleanupTests
