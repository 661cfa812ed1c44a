# Tests of bench/captable.tcl

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases captable_node_cap.tcl]

set tiny [file join $root tests cases captable_tiny.spice]

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance}
}

proc partners {name text} {
    makeFile $text $name
}

proc component {table net key} {
    format %.6f [dict get $table $net $key]
}

proc script {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root bench captable.tcl] {*}$args 2>@1} output]
    list $status [string map {"\nchild process exited abnormally" ""} $output]
}

# hand values on captable_tiny.spice, fF, lengths in um
#   nfet 0.5/0.15 drain, ad 0.1, pd 1.0:
#     junction 0.1 x 1.35 + (1.0 - 0.5) x 0.0367354204 + 0.5 x 0.238232788 = 0.272484
#     overlap  0.5 x (0.2449068 + 0.0014067) = 0.123157
#   pfet 1/0.15 drain, ad 0.2, pd 2.0:
#     junction 0.2 x 0.7408 + (2.0 - 1.0) x 0.0992614 + 1.0 x 0.240056 = 0.487477
#     overlap  1.0 x (0.05248925 + 0.00954827 + 0.012) = 0.074038
#   gates, Cox = 3.9 x 8.85418e-12 / tox:
#     nfet 0.5 x 0.15 x 8.324808 + 2 x 0.123157 = 0.870674
#     pfet 1.0 x 0.15 x 8.163428 + 2 x 0.074038 = 1.372589
#   n_t  1.0 + 0.5 wiring + 0.272484 + 0.123157 = 1.895641, n_f 0.2 more
#   IN_T 0.22 wiring + 0.870674 + 1.372589 = 2.463263
test tiny-node {internal node components} -body {
    set table [captable::net_table [captable::read_netlist $tiny]]
    list [component $table n_t wiring] [component $table n_t junction] [component $table n_t overlap] \
        [component $table n_t gate] [component $table n_t total] [component $table n_f total]
} -result {1.500000 0.272484 0.123157 0.000000 1.895641 2.095641}
test tiny-gate {gate net components} -body {
    set table [captable::net_table [captable::read_netlist $tiny]]
    list [component $table IN_T wiring] [component $table IN_T gate] [component $table IN_T total]
} -result {0.220000 2.243263 2.463263}
test tiny-pfet {pfet diffusion components} -body {
    set table [captable::net_table [captable::read_netlist $tiny]]
    list [component $table OUT_T junction] [component $table OUT_T overlap] [component $table OUT_T total]
} -result {0.487477 0.074038 0.861515}
test tiny-supplies {supplies left out} -body {
    set table [captable::net_table [captable::read_netlist $tiny]]
    lsort [dict keys $table]
} -result {IN_F IN_T OUT_F OUT_T n_f n_t}
test tiny-rows {pair row and its partner row} -setup {
    set path [partners tiny.tcl "pair n_t n_f\npair IN_T IN_F\nsingle OUT_T OUT_F"]
} -body {
    set rows [captable::rows [captable::read_netlist $tiny] [captable::read_partners $path]]
    set result {}
    foreach row [lrange $rows 0 1] {
        dict with row {}
        lappend result $net $partner [format %.3f $coupling] [format %.6f $partner_total] \
            [format %+.6f $difference] [format %+.3f $percent]
    }
    return $result
} -cleanup {
    removeFile tiny.tcl
} -result {n_t n_f 0.500 2.095641 -0.200000 -9.544 n_f n_t 0.500 1.895641 +0.200000 +9.544}

# worst pair picked whichever side is larger
proc pairs_netlist {name values} {
    set lines {"* pair test" ".subckt pairs p q r s VGND"}
    set index 0
    foreach {net femtofarads} $values {
        lappend lines "Cw[incr index] $net VGND ${femtofarads}f"
    }
    lappend lines ".ends"
    makeFile [join $lines \n] $name
}
test worst-first-larger {first net of the worst pair larger} -setup {
    set netlist [pairs_netlist first.spice {p 2 q 1 r 3 s 3.5}]
    set path [partners pairs.tcl "pair p q\npair r s"]
} -body {
    captable::summary [captable::rows [captable::read_netlist $netlist] [captable::read_partners $path]]
} -cleanup {
    removeFile first.spice
    removeFile pairs.tcl
} -result {Largest partner mismatch: p over q, 1.000 fF (50.00 %). Largest relative mismatch: p over q, 50.00 % (1.000 fF).}
test worst-second-larger {second net of the worst pair larger} -setup {
    set netlist [pairs_netlist second.spice {p 1 q 2 r 3.5 s 3}]
    set path [partners pairs.tcl "pair p q\npair r s"]
} -body {
    captable::summary [captable::rows [captable::read_netlist $netlist] [captable::read_partners $path]]
} -cleanup {
    removeFile second.spice
    removeFile pairs.tcl
} -result {Largest partner mismatch: q over p, 1.000 fF (50.00 %). Largest relative mismatch: q over p, 50.00 % (1.000 fF).}
test worst-split {largest absolute and largest relative on different pairs} -setup {
    set netlist [pairs_netlist split.spice {p 1 q 2 r 10 s 8.5}]
    set path [partners pairs.tcl "pair p q\npair r s"]
} -body {
    captable::summary [captable::rows [captable::read_netlist $netlist] [captable::read_partners $path]]
} -cleanup {
    removeFile split.spice
    removeFile pairs.tcl
} -result {Largest partner mismatch: r over s, 1.500 fF (15.00 %). Largest relative mismatch: q over p, 50.00 % (1.000 fF).}

# partner list against the netlist
test partner-missing {partner net not in the netlist fails} -setup {
    set path [partners missing.tcl "pair n_t n_f\npair cm dm\nsingle OUT_T"]
} -body {
    captable::rows [captable::read_netlist $tiny] [captable::read_partners $path]
} -cleanup {
    removeFile missing.tcl
} -returnCodes error -result {captable: partner list names nets not in the netlist: cm, dm}
test partner-unlisted {nets in no list are reported} -setup {
    set path [partners unlisted.tcl "pair n_t n_f"]
} -body {
    set rows [captable::rows [captable::read_netlist $tiny] [captable::read_partners $path]]
    list [captable::unlisted $rows] [lindex [split [captable::markdown $rows cmd] \n] end-1]
} -cleanup {
    removeFile unlisted.tcl
} -result {{IN_F IN_T OUT_F OUT_T} {Nets in no pair and no single list: IN_F, IN_T, OUT_F, OUT_T.}}
test partner-twice {net listed twice fails} -setup {
    set path [partners twice.tcl "pair n_t n_f\nsingle n_f"]
} -body {
    captable::read_partners $path
} -cleanup {
    removeFile twice.tcl
} -returnCodes error -match glob -result {captable: net n_f listed twice in *}
test partner-syntax {unknown command in a partner file fails} -setup {
    set path [partners syntax.tcl "pair n_t n_f\ntriple a b c"]
} -body {
    captable::read_partners $path
} -cleanup {
    removeFile syntax.tcl
} -returnCodes error -match glob -result {captable: *invalid command name "triple"}
test partner-absent {missing partner file fails} -body {
    captable::read_partners [file join [temporaryDirectory] absent.tcl]
} -returnCodes error -match glob -result {captable: no partner file *}

# bad netlists
test netlist-absent {missing netlist fails} -body {
    captable::read_netlist [file join [temporaryDirectory] absent.spice]
} -returnCodes error -match glob -result {captable: no netlist *}
test netlist-empty {empty netlist fails} -setup {
    set path [makeFile "" empty.spice]
} -body {
    captable::read_netlist $path
} -cleanup {
    removeFile empty.spice
} -returnCodes error -match glob -result {captable: no devices or capacitors in *}
test netlist-hollow {subcircuit without elements fails} -setup {
    set path [makeFile "* nothing\n.subckt hollow a b\n.ends" hollow.spice]
} -body {
    captable::read_netlist $path
} -cleanup {
    removeFile hollow.spice
} -returnCodes error -match glob -result {captable: no devices or capacitors in *}
test netlist-garbled-value {non-numeric capacitance fails} -setup {
    set path [makeFile ".subckt bad a b\nCw0 a b 1.3e-1x5\n.ends" garbled.spice]
} -body {
    captable::read_netlist $path
} -cleanup {
    removeFile garbled.spice
} -returnCodes error -match glob -result {captable: '1.3e-1x5' is not a number in *garbled.spice:2}
test netlist-garbled-parameter {non-numeric device parameter fails} -setup {
    set path [makeFile ".subckt bad a b\nX0 a b VGND VNB sky130_fd_pr__nfet_01v8 ad=abc w=0.5 l=0.15\n.ends" parameter.spice]
} -body {
    captable::read_netlist $path
} -cleanup {
    removeFile parameter.spice
} -returnCodes error -match glob -result {captable: 'abc' is not a number in *}
test netlist-unknown-element {resistor fails} -setup {
    set path [makeFile ".subckt bad a b\nCw0 a b 1e-15\nR0 a b 100\n.ends" element.spice]
} -body {
    captable::read_netlist $path
} -cleanup {
    removeFile element.spice
} -returnCodes error -match glob -result {captable: unknown element at *element.spice:3: R0 a b 100}
test netlist-unknown-model {device of another model fails} -setup {
    set path [makeFile ".subckt bad a b\nX0 a b VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15\n.ends" model.spice]
} -body {
    captable::read_netlist $path
} -cleanup {
    removeFile model.spice
} -returnCodes error -match glob -result {captable: unknown device at *}
test netlist-short-capacitor {capacitor without a value fails} -setup {
    set path [makeFile ".subckt bad a b\nCw0 a b\n.ends" short.spice]
} -body {
    captable::read_netlist $path
} -cleanup {
    removeFile short.spice
} -returnCodes error -match glob -result {captable: unparsed capacitor at *}

# command line
test script-output {output file names its command on the first line} -setup {
    set path [partners cli.tcl "pair n_t n_f\npair IN_T IN_F\nsingle OUT_T OUT_F"]
    set out [file join [temporaryDirectory] cli.md]
} -body {
    set run [script $tiny $path $out]
    set channel [open $out r]
    set lines [split [read $channel] \n]
    close $channel
    list [lindex $run 0] [string match "Generated by `tclsh bench/captable.tcl $tiny $path $out`*" [lindex $lines 0]] \
        [lindex $lines 5] [lindex $lines end-1]
} -cleanup {
    removeFile cli.tcl
    file delete $out
} -result {0 1 {| n_f | n_t | 1.700 | 0.500 | 0.272 | 0.123 | 0.000 | 2.096 | 1.896 | +0.200 | +9.54 |} {Largest partner mismatch: IN_T over IN_F, 0.220 fF (8.93 %). Largest relative mismatch: n_f over n_t, 9.54 % (0.200 fF).}}
test script-garbled {garbled netlist exits non-zero} -setup {
    set netlist [makeFile ".subckt bad a b\nCw0 a b one\n.ends" cli.spice]
    set path [partners cli.tcl "pair a b"]
} -body {
    script $netlist $path
} -cleanup {
    removeFile cli.spice
    removeFile cli.tcl
} -match glob -result {1 {captable: 'one' is not a number in *}}
test script-missing {missing partner net exits non-zero} -setup {
    set path [partners cli.tcl "pair n_t n_x"]
} -body {
    script $tiny $path
} -cleanup {
    removeFile cli.tcl
} -result {1 {captable: partner list names nets not in the netlist: n_x}}
test script-usage {wrong argument count exits non-zero} -body {
    lindex [script $tiny] 0
} -result 1

# partner list of sc16_dpfa_1 against its schematic and the study's V3t
test partners-schematic {partner list covers the schematic} -body {
    set rows [captable::rows [captable::read_netlist [file join $root cdl sc16_dpfa_1.cdl]] \
        [captable::read_partners [file join $root bench partners sc16_dpfa_1.tcl]]]
    captable::unlisted $rows
} -result {}
test partners-v3t {partner list covers the study's V3t} -body {
    set rows [captable::rows [captable::read_netlist [file join $root doc study dpfa_v3t.cdl]] \
        [captable::read_partners [file join $root bench partners sc16_dpfa_1.tcl]]]
    captable::unlisted $rows
} -result {}
test complements-schematic {every partner falls exactly when its node does not} -body {
    captable::check_complements [captable::read_netlist [file join $root cdl sc16_dpfa_1.cdl]] \
        [captable::read_partners [file join $root bench partners sc16_dpfa_1.tcl]]
} -result {pairs {} singles {}}
test complements-schematic-011 {four carry nodes fall for A B CI = 0 1 1} -body {
    set levels {EC 1 ES 1 A_T 0 A_F 1 B_T 1 B_F 0 CI_T 1 CI_F 0}
    captable::falling [captable::read_netlist [file join $root cdl sc16_dpfa_1.cdl]] $levels
} -result {cc1 cfoot cx1 dc0 dco_t dm ds_f sc1 sfoot sp0}
test models-kit {hard-coded unit values match ngspice at tt} -setup {
    set folder [file join [temporaryDirectory] captable_models]
    file mkdir $folder
    set names {cj cjs cjsw cjsws cjswg cjswgs cgo cgso cgl cgsl cf cf tox toxe}
    set lines [list "model check" ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt"]
    set index 0
    foreach model [dict keys $captable::models] {
        set body [expr {[string match *nfet* $model] ? 0 : "vdd"}]
        lappend lines "X[incr index] d$index 0 $body $body $model w=1 l=0.15"
    }
    lappend lines "V0 vdd 0 1.8" ".control" "op"
    set index 0
    foreach model [dict keys $captable::models] {
        set device [string map {sky130_fd_pr__ msky130_fd_pr__} $model]
        lappend lines "echo \"device $model\"" "showmod m.x[incr index].$device : [join [dict values $names]]"
    }
    lappend lines ".endc" ".end"
    set channel [open [file join $folder models.sp] w]
    puts $channel [join $lines \n]
    close $channel
} -body {
    set ::env(OMP_NUM_THREADS) 1
    set log [exec ngspice -b [file join $folder models.sp] 2>@1]
    set reported {}
    unset -nocomplain model
    foreach line [split $log \n] {
        if {[regexp {^device (\S+)} $line -> model]} {
            continue
        }
        if {[regexp {^\s*(\w+)\s+([-+0-9.eE]+)\s*$} $line -> name value] && [info exists model]} {
            dict set reported $model $name $value
        }
    }
    set differ {}
    dict for {model unit} $captable::models {
        dict for {key name} $names {
            set expected [dict get $unit $key]
            set value [dict get $reported $model $name]
            if {abs($value - $expected) > 1e-5 * abs($expected)} {
                lappend differ "$model $name $value against $expected"
            }
        }
    }
    return $differ
} -cleanup {
    file delete -force $folder
} -result {}

# second method on the tiny cell: AC current into n_t at 0 V
test tiny-ngspice {table total within 3 % of ngspice at zero bias} -body {
    set measured [node_cap::measure $tiny [file join [temporaryDirectory] captable_tiny] {n_t n_f}]
    set table [captable::net_table [captable::read_netlist $tiny]]
    lmap net {n_t n_f} {
        expr {abs([dict get $measured $net ac] / [dict get $table $net total] - 1.0) < 0.03}
    }
} -cleanup {
    file delete -force [file join [temporaryDirectory] captable_tiny]
} -result {1 1}

cleanupTests
