# Cell descriptions the dual-rail generator must draw or refuse

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]

# Draw a cell of the given description in a scratch copy of mag/, whose
# tech/ is the project's; returns what the draw printed on failure. The
# adder's network is sourced first unless the body brings its own.
proc draw_description {name body {network adder}} {
    global env root
    set folder [file join [temporaryDirectory] draw_[pid]_$name]
    file delete -force $folder
    file mkdir [file join $folder mag draw]
    file link -symbolic [file join $folder tech] [file join $root tech]
    set channel [open [file join $folder mag draw $name.tcl] w]
    puts $channel $body
    if {$network eq "adder"} {
        puts $channel "source [file join $root mag draw adder.tcl]"
    }
    puts $channel "source ../tech/magic/dualrail.tcl"
    close $channel

    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd [file join $folder mag]
    set env(CELL) $name
    set env(OUT) out
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc ../tech/magic/draw_cell.tcl < /dev/null 2>@1} output]
    unset env(CELL) env(OUT)
    cd $here
    set drawn [file exists [file join $folder mag out $name.mag]]
    file delete -force $folder
    if {$failed} {
        if {![regexp -line {^draw_cell: .*$} $output line]} {
            error "magic failed without a message from the draw: $output"
        }
        return $line
    }
    expr {$drawn ? "drawn" : "no layout written"}
}

set adder_pins {
    set pins {A_T A_T  A_F A_F  B_T B_T  B_F B_F  CI_T CI_T  CI_F CI_F  EC EC  ES ES
        CO_T CO_T  CO_F CO_F  S_T S_T  S_F S_F}
}

test draw-adder {the adder's own description draws} -body {
    draw_description adder_copy "set cell adder_copy\n$adder_pins\nset ties {}\nset joins {}"
} -result drawn

test draw-floating-line {an input line with no pin, tie or driver is refused} -body {
    draw_description floating {
        set cell floating
        set pins {A_F A_F  B_T B_T  B_F B_F  CI_T CI_T  CI_F CI_F  EC EC  ES ES  S_T S_T}
        set ties {}
        set joins {}
    }
} -result {draw_cell: floating: input line A_T has 0 of pin, tie and driver}

test draw-pin-and-tie {an input line with a pin and a tie is refused} -body {
    draw_description twice "set cell twice\n$adder_pins\nset ties {A_T VPWR}\nset joins {}"
} -result {draw_cell: twice: input line A_T has 2 of pin, tie and driver}

test draw-tie-not-rail {a tie to a net other than a rail is refused} -body {
    draw_description not_rail {
        set cell not_rail
        set pins {A_F A_F  B_T B_T  B_F B_F  CI_T CI_T  CI_F CI_F  EC EC  ES ES  S_T S_T}
        set ties {A_T VDD}
        set joins {}
    }
} -result {draw_cell: not_rail: A_T is tied to VDD, not a rail}

test draw-join-no-output {a join from a net that is no output rail is refused} -body {
    draw_description no_output {
        set cell no_output
        set pins {A_T A_T  A_F A_F  B_T B_T  B_F B_F  CI_T CI_T  CI_F CI_F  EC EC  S_T S_T}
        set ties {}
        set joins {ES cfoot}
    }
} -result {draw_cell: no_output: cfoot is no output rail}

test draw-no-ties {a description that sets no ties is refused} -body {
    draw_description no_ties "set cell no_ties\n$adder_pins\nset joins {}"
} -result {draw_cell: no_ties: the draw script sets no ties}

# a committed draw script renamed, without its last line
proc own_description {cell name {map {}}} {
    global root
    set channel [open [file join $root mag draw $cell.tcl] r]
    set text [read $channel]
    close $channel
    set text [string map [list "set cell $cell" "set cell $name" "source ../tech/magic/dualrail.tcl" ""] $text]
    string map $map $text
}

test draw-and {the AND's own description draws} -body {
    draw_description and_copy [own_description sc16_dpand2_1 and_copy] own
} -result drawn

test draw-inverter {the inverter's own description draws} -body {
    draw_description inverter_copy [own_description sc16_inv_2 inverter_copy] own
} -result drawn

test draw-right-shape {a right half with other places than the left is refused} -body {
    draw_description lopsided [own_description sc16_dpand2_1 lopsided \
        {"{n0 1.44 VPWR 1.92}" "{n0 1.44 VPWR 1.96}"}] own
} -result {draw_cell: lopsided: the right half of block and differs from the left in its devices or places}

test draw-right-device {a right half with one device fewer is refused} -body {
    draw_description short_half [own_description sc16_dpand2_1 short_half \
        {"{d m0 c} {g A_F} {d dx_t c} {g A_T} {d m0 c} {g VGND} {d VGND c}" "{d m0 c} {g A_F} {d dx_t c} {g A_T} {d m0 c}"}] own
} -result {draw_cell: short_half: the right half of block and differs from the left in its devices or places}

test draw-bridge-missing {a bridge of a net with no nfet contact is refused} -body {
    draw_description no_bridge [own_description sc16_dpand2_1 no_bridge {"bridges {xfoot}" "bridges {nonet}"}] own
} -result {draw_cell: no_bridge: bridge nonet has no nfet contact on both halves}

cleanupTests
