# Hand calculations of the energy bench on a stand-in cell of known charges

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench energy.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# runs of the bench, in a folder of their own
proc run_bench {folder netlist process corner} {
    global root env
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel "* $corner"
    puts $channel ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" $process"
    puts $channel ".temp 25"
    close $channel
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
        SIGNOFF_CORNER=$corner SIGNOFF_PROCESS=$process SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25 \
        tclsh [file join $root bench energy.tcl] 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Hand calculation: the stand-in cell takes C VDD^2 = 100 fF x (1.8 V)^2 = 324 fJ
# from VPWR in every cycle, and the 20 fF on A_T costs its driver C VDD =
# 36 fC and C VDD^2 = 64.8 fJ in each of the 32 cycles where A is 1. The
# driver's own short-circuit charge grows with its load by about 2 %, which
# the tolerances allow.
test hand-calculation {bench on a cell of known charges} -setup {
    set folder [file join [temporaryDirectory] energy_cap]
} -body {
    set figures [run_bench $folder [file join $root tests cases energy_cap_cell.spice] tt tt_hand]
    list [near [dict get $figures dpfa_energy_fj] 324.0 1.0] \
        [expr {[dict get $figures dpfa_ned_pct] < 0.2}] \
        [near [expr {[dict get $figures dpfa_charge_a_t_fc] - [dict get $figures dpfa_charge_a_f_fc]}] 18.0 0.6] \
        [near [expr {[dict get $figures dpfa_charge_b_t_fc] - [dict get $figures dpfa_charge_b_f_fc]}] 0.0 0.3] \
        [near [dict get $figures dpfa_input_spread_pct] [expr {100.0 * 64.8 / 324.0}] 0.6] \
        [expr {[dict get $figures fa1_ned_pct] > 90}]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1 1 1}

# The same cell through the long cycle at ff, which runs on KLU. The switch
# leaks 1.8 fA, nothing in a microsecond, so both periods give 324 fJ and the
# printed input spread, the worse of the two, stays at 20 %.
test hand-calculation-long {bench on a cell of known charges with the long cycle} -setup {
    set folder [file join [temporaryDirectory] energy_cap_long]
} -body {
    set figures [run_bench $folder [file join $root tests cases energy_cap_cell.spice] ff ff_hand]
    set table [open [file join $folder energy_table.md] r]
    set text [read $table]
    close $table
    list [near [dict get $figures dpfa_energy_fj] 324.0 1.0] \
        [regexp {## long_early.*?mean energy \| ([0-9.]+) fJ} $text -> long] [near $long 324.0 1.0] \
        [expr {[dict get $figures dpfa_ned_pct] < 0.2}] \
        [near [dict get $figures dpfa_input_spread_pct] [expr {100.0 * 64.8 / 324.0}] 0.6]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1 1}

cleanupTests
