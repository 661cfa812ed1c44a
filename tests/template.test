# Implant edges of the committed layouts

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]

# Flipped rows meet at their rails, and a cell whose edge band lacks the
# implant its neighbours carry leaves a corner of implant there (psdm.1,
# psdm.2 in the abutment array). Every cell carries NSDM along its VGND
# edge and PSDM along its VPWR edge, the implant's width (0.38 um) deep,
# across its whole width.
namespace eval edges {
    variable depth 76
}

proc edges::properties {path} {
    if {![file readable $path]} {
        error "edges: no layout $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^string (\S+) (.*)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc edges::numbers {name value count} {
    if {[llength $value] == 0 || [llength $value] % $count != 0} {
        error "edges: $name '$value' is not a list of $count-number boxes"
    }
    foreach number $value {
        if {![string is integer -strict $number]} {
            error "edges: $name '$value' holds '$number'"
        }
    }
    return $value
}

# does the union of boxes cover x1..x2 over the band y1..y2
proc edges::covers {boxes x1 y1 x2 y2} {
    set spans {}
    foreach {bx1 by1 bx2 by2} $boxes {
        if {$by1 <= $y1 && $by2 >= $y2} {
            lappend spans [list $bx1 $bx2]
        }
    }
    set reach $x1
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span low high
        if {$low > $reach} break
        set reach [expr {max($reach, $high)}]
    }
    expr {$reach >= $x2}
}

# edge bands a cell misses, as "LAYER EDGE"
proc edges::missing {path} {
    variable depth
    set properties [properties $path]
    if {![dict exists $properties FIXED_BBOX]} {
        error "edges: $path has no FIXED_BBOX"
    }
    lassign [numbers FIXED_BBOX [dict get $properties FIXED_BBOX] 4] x1 y1 x2 y2
    set result {}
    foreach {layer edge low high} [list NSDM VGND $y1 [expr {$y1 + $depth}] PSDM VPWR [expr {$y2 - $depth}] $y2] {
        set name MASKHINTS_$layer
        set boxes {}
        if {[dict exists $properties $name]} {
            set boxes [numbers $name [dict get $properties $name] 4]
        }
        if {![covers $boxes $x1 $low $x2 $high]} {
            lappend result "$layer $edge"
        }
    }
    return $result
}

proc edges::small {name lines} {
    set text "magic\ntech sky130A\nmagscale 1 2\n<< properties >>\n"
    foreach line $lines {
        append text "string $line\n"
    }
    append text "<< end >>"
    makeFile $text $name.mag
}

foreach path [lsort [glob [file join $root mag *.mag]]] {
    set cell [file rootname [file tail $path]]
    test edges-$cell "$cell: both implant bands reach across the cell" -body {
        edges::missing $path
    } -result {}
}

test edges-tap-before {the tap's implants as first drawn leave both bands} -body {
    edges::missing [edges::small tap_before {
        "FIXED_BBOX 0 0 92 1088" "MASKHINTS_NSDM 0 615 92 951" "MASKHINTS_PSDM 0 119 92 455"}]
} -result {{NSDM VGND} {PSDM VPWR}}

test edges-one-short {a band one unit too shallow is missed} -body {
    edges::missing [edges::small one_short {
        "FIXED_BBOX 0 0 92 1088" "MASKHINTS_NSDM 0 0 92 75" "MASKHINTS_PSDM 0 1012 92 1088"}]
} -result {{NSDM VGND}}

test edges-exact {bands exactly the implant width deep are met} -body {
    edges::missing [edges::small exact {
        "FIXED_BBOX 0 0 92 1088" "MASKHINTS_NSDM 0 0 92 76" "MASKHINTS_PSDM 0 1012 92 1088"}]
} -result {}

test edges-gap {two boxes with a gap between them miss the band} -body {
    edges::missing [edges::small gap {
        "FIXED_BBOX 0 0 92 1088" "MASKHINTS_NSDM 50 0 92 80 0 0 40 80" "MASKHINTS_PSDM 0 1000 92 1088"}]
} -result {{NSDM VGND}}

test edges-pieces {boxes in either order that meet cover the band} -body {
    list [edges::missing [edges::small pieces_a {
        "FIXED_BBOX 0 0 92 1088" "MASKHINTS_NSDM 0 0 40 80 40 0 92 80" "MASKHINTS_PSDM 0 1000 92 1088"}]] \
        [edges::missing [edges::small pieces_b {
        "FIXED_BBOX 0 0 92 1088" "MASKHINTS_NSDM 40 0 92 80 0 0 40 80" "MASKHINTS_PSDM 0 1000 92 1088"}]]
} -result {{} {}}

test edges-garbled {a hint that is not whole boxes fails} -body {
    edges::missing [edges::small garbled {"FIXED_BBOX 0 0 92 1088" "MASKHINTS_NSDM 0 0 92"}]
} -returnCodes error -match glob -result {*not a list of 4-number boxes}

test edges-no-bbox {a layout without its outline fails} -body {
    edges::missing [edges::small no_bbox {"MASKHINTS_NSDM 0 0 92 80"}]
} -returnCodes error -result "edges: [file join [temporaryDirectory] no_bbox.mag] has no FIXED_BBOX"

test edges-no-file {a missing layout fails} -body {
    edges::missing [file join [temporaryDirectory] nothing_here.mag]
} -returnCodes error -match glob -result {edges: no layout *}

cleanupTests
