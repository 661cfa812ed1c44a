# Hand calculations of the energy bench on stand-in cells of known charges

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench energy.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Runs of the bench, in a folder of their own, on both stand-ins in one
# netlist
proc run_bench {folder process corner} {
    global root env
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel "* $corner"
    puts $channel ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" $process"
    puts $channel ".temp 25"
    close $channel
    set netlist [file join $folder cells.spice]
    set channel [open $netlist w]
    foreach name {energy_cap_cell.spice energy_cap_dpand2.spice} {
        set source [open [file join $root tests cases $name] r]
        puts $channel [read $source]
        close $source
    }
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

# The hand calculation of one stand-in: the cell takes C VDD^2 = 100 fF x
# (1.8 V)^2 = 324 fJ from VPWR in every cycle, and the 20 fF on A_T costs its
# driver C VDD = 36 fC and C VDD^2 = 64.8 fJ in each of the cycles where A is
# 1, which is half of them. The driver's own short-circuit charge grows with
# its load by about 2 %, which the tolerances allow.
proc hand_checks {figures prefix} {
    list [near [dict get $figures ${prefix}_energy_fj] 324.0 1.0] \
        [expr {[dict get $figures ${prefix}_ned_pct] < 0.2}] \
        [near [expr {[dict get $figures ${prefix}_charge_a_t_fc] - [dict get $figures ${prefix}_charge_a_f_fc]}] 18.0 0.6] \
        [near [expr {[dict get $figures ${prefix}_charge_b_t_fc] - [dict get $figures ${prefix}_charge_b_f_fc]}] 0.0 0.3] \
        [near [dict get $figures ${prefix}_input_spread_pct] [expr {100.0 * 64.8 / 324.0}] 0.6]
}

# The kit cells draw next to nothing in the cycles where their inputs hold,
# so their NED is near 100 %.
test hand-calculation {bench on cells of known charges} -setup {
    set folder [file join [temporaryDirectory] energy_cap]
} -body {
    set figures [run_bench $folder tt tt_hand]
    list [hand_checks $figures dpfa] [hand_checks $figures dpand2] \
        [expr {[dict get $figures fa1_ned_pct] > 90}] [expr {[dict get $figures and2_1_ned_pct] > 90}]
} -cleanup {
    file delete -force $folder
} -result {{1 1 1 1 1} {1 1 1 1 1} 1 1}

# The same cells through the long cycle at ff, which runs on KLU. The switch
# leaks 1.8 fA, nothing in a microsecond, so both periods give 324 fJ and the
# printed input spread, the worse of the two, stays at 20 %.
test hand-calculation-long {bench on cells of known charges with the long cycle} -setup {
    set folder [file join [temporaryDirectory] energy_cap_long]
} -body {
    set figures [run_bench $folder ff ff_hand]
    set table [open [file join $folder energy_table.md] r]
    set text [read $table]
    close $table
    set result {}
    foreach prefix {dpfa dpand2} {
        lappend result [near [dict get $figures ${prefix}_energy_fj] 324.0 1.0] \
            [regexp "## long_${prefix}_early .*?mean energy \\| (\[0-9.\]+) fJ" $text -> long] [near $long 324.0 1.0] \
            [expr {[dict get $figures ${prefix}_ned_pct] < 0.2}] \
            [near [dict get $figures ${prefix}_input_spread_pct] [expr {100.0 * 64.8 / 324.0}] 0.6]
    }
    return $result
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1 1 1 1 1 1 1}

cleanupTests
