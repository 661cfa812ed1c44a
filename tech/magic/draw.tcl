# Drawing procedures for the mag/draw scripts, in um on the 5 nm grid
#
# Every shape is painted twice, as given and mirrored about the vertical
# line x = $draw::axis, so one half of a cell describes both rails of each
# pair. A shape that straddles the axis is painted onto itself.

namespace eval draw {
    variable axis 0.0
    variable mirror 1
    variable painted {}
}

proc draw::internal {value} {
    set units [expr {$value * 200.0}]
    set rounded [expr {round($units)}]
    if {abs($units - $rounded) > 1e-6} {
        error "draw: $value um is off the 5 nm grid"
    }
    return $rounded
}

proc draw::paint_box {layer x1 y1 x2 y2} {
    if {$x1 >= $x2 || $y1 >= $y2} {
        error "draw: empty $layer box $x1 $y1 $x2 $y2"
    }
    variable painted
    box [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
    lappend painted [list $layer $x1 $y1 $x2 $y2]
}

proc draw::rect {layer x1 y1 x2 y2} {
    variable axis
    variable mirror
    paint_box $layer $x1 $y1 $x2 $y2
    if {$mirror} {
        paint_box $layer [expr {2 * $axis - $x2}] $y1 [expr {2 * $axis - $x1}] $y2
    }
}

# centred box
proc draw::cbox {layer xc yc width height} {
    rect $layer [expr {$xc - $width / 2.0}] [expr {$yc - $height / 2.0}] \
        [expr {$xc + $width / 2.0}] [expr {$yc + $height / 2.0}]
}

# centres of the contacts that fit between y1 and y2, 0.34 apart
proc draw::contact_rows {y1 y2} {
    set count [expr {int(floor(($y2 - $y1 - 0.17) / 0.34 + 1e-9)) + 1}]
    set span [expr {0.17 + ($count - 1) * 0.34}]
    set base [expr {floor(($y1 + $y2 - $span) * 100.0 + 1e-6) / 200.0}]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [expr {$base + 0.085 + $i * 0.34}]
    }
    return $rows
}

# diffusion contacts in a column, with their li1
proc draw::dcont {type xc y1 y2} {
    set rows [contact_rows $y1 $y2]
    foreach yc $rows {
        cbox $type $xc $yc 0.17 0.17
    }
    rect locali [expr {$xc - 0.085}] [expr {[lindex $rows 0] - 0.165}] \
        [expr {$xc + 0.085}] [expr {[lindex $rows end] + 0.165}]
}

# poly pad, contact and li1 pad centred at (xc, yc); the li1 pad is wide
# and flat so that li1 lines can run on the next channel level
proc draw::pcont {xc yc} {
    cbox poly $xc $yc 0.27 0.33
    cbox polycont $xc $yc 0.17 0.17
    cbox locali $xc $yc 0.33 0.17
}

# li1 to met1 via with its met1 pad, long side vertical unless told
proc draw::mcon {xc yc {direction v}} {
    cbox viali $xc $yc 0.17 0.17
    if {$direction eq "v"} {
        cbox metal1 $xc $yc 0.23 0.29
    } else {
        cbox metal1 $xc $yc 0.29 0.23
    }
}

# transistor gate: device over the diffusion, bare poly beyond it
proc draw::gate {device xc y1 y2 {length 0.15} {poly_bottom ""} {poly_top ""}} {
    set x1 [expr {$xc - $length / 2.0}]
    set x2 [expr {$xc + $length / 2.0}]
    if {$poly_bottom eq ""} {set poly_bottom [expr {$y1 - 0.13}]}
    if {$poly_top eq ""} {set poly_top [expr {$y2 + 0.13}]}
    rect $device $x1 $y1 $x2 $y2
    if {$poly_bottom < $y1} {rect poly $x1 $poly_bottom $x2 $y1}
    if {$poly_top > $y2} {rect poly $x1 $y2 $x2 $poly_top}
}

# wires as centre lines of a given width
proc draw::hwire {layer x1 x2 yc {width 0.17}} {
    rect $layer [expr {min($x1, $x2) - $width / 2.0}] [expr {$yc - $width / 2.0}] \
        [expr {max($x1, $x2) + $width / 2.0}] [expr {$yc + $width / 2.0}]
}

proc draw::vwire {layer xc y1 y2 {width 0.17}} {
    rect $layer [expr {$xc - $width / 2.0}] [expr {min($y1, $y2) - $width / 2.0}] \
        [expr {$xc + $width / 2.0}] [expr {max($y1, $y2) + $width / 2.0}]
}

# a port label over a box, painted once (the mirror image is another pin)
proc draw::pin {name index layer x1 y1 x2 y2 class use} {
    box [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
    port class $class
    port use $use
}

# Magic stamps a saved cell with the time of the save, so a redraw would
# never equal the committed file. The stamp is pinned to one value, which
# is harmless for a leaf cell.
namespace eval draw {
    variable timestamp 1797708667
}

# boxes of a hint value, sorted, one list each
proc draw::boxes {value} {
    set result {}
    foreach {x1 y1 x2 y2} $value {
        lappend result [list $x1 $y1 $x2 $y2]
    }
    lsort $result
}

# save the edit cell as FOLDER/CELL.mag, marked as written by GENERATOR
# after its header; Magic reads a line that starts with # as a comment.
# Each mask hint is given to Magic as four separate coordinates a box,
# because a quoted value is stored as an empty hint.
proc draw::save_generated {cell folder generator hints} {
    variable timestamp
    file mkdir $folder
    set path [file join $folder $cell.mag]
    property generator $generator
    dict for {name value} $hints {
        if {[llength $value] == 0 || [llength $value] % 4 != 0} {
            error "draw: mask hint $name needs four coordinates a box, not '$value'"
        }
        property $name {*}$value
        if {[boxes [property $name]] ne [boxes $value]} {
            error "draw: Magic holds mask hint $name as '[property $name]', not '$value'"
        }
    }
    save [file rootname $path]

    set channel [open $path r]
    set text [read $channel]
    close $channel

    if {![string match "magic\n*<< end >>\n" $text]
            || ![regexp -indices {\ntimestamp [0-9]+\n} $text stamp]} {
        error "draw: unexpected layout of $path"
    }
    lassign $stamp first last
    set text [string replace $text $first $last "\ntimestamp $timestamp\n"]
    set text "magic\n# generated by $generator (make draw), do not edit\n[string range $text 6 end]"

    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
