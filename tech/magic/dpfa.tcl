# Layout generator of the dual-rail adder and the cells built from it
#
# A script in mag/draw/ sets the cell's name, its pins and, for a cell that
# ties inputs or joins nets inside, its ties and joins, and sources this
# file from mag/ (tech/magic/draw_cell.tcl, make mag). The cell is
# mirror-symmetric about its vertical centre line: the left half holds the
# true-rail side of each pair and the right half its mirror image. All nfets
# sit in one row at the bottom and all pfets in one row at the top. Data
# inputs run on li1 lines in the channel between the rows, reached by poly
# stubs, and EC runs on li1 just under the pfet row. Internal nodes run on
# met2 lines, reached by met1 stubs.
#
#   pins   layout net and pin name, in port order (supplies follow)
#   ties   input net and the rail it is tied to, by a met1 strap
#   joins  input line and the output net that drives it

source ../tech/magic/draw.tcl
source ../tech/magic/place.tcl

foreach name {cell pins ties joins} {
    if {![info exists $name]} {
        error "the draw script sets no $name"
    }
}
if {![info exists ::env(OUT)]} {
    error "OUT must name the output folder"
}
set output $::env(OUT)
set sites 56
set cell_width [expr {$sites * 0.46}]
set height 5.44
set axis [expr {$cell_width / 2.0}]

# rows
set nfet_bottom 0.60
set pfet_bottom 4.20

# The carry feet share the VGND region on the axis. cc1 and its partner dc0,
# and cm and its partner dm, sit in matching places of the first island, and
# the second island joins cc1 and dc0 from its two ends. The gate tied to
# VGND is the off device of dc0.
set nfet_row {
    {0.65 scnmos {{d VGND c} {g EC} {d cfoot c} {g CI_T} {d cc1 c} {g B_F} {d cm c} {g A_T}
                  {d dco_t c} {g A_F} {d dm c} {g B_T} {d dc0 c} {g VGND} {d VGND c}}}
    {0.65 scnmos {{d cc1 c} {g B_T} {d cx1 c} {g A_T} {d dco_t c} {g A_F} {d cx1 c} {g B_F} {d dc0 c}}}
    {0.65 scnmos {{d VGND c} {g ES} {d sfoot c} {g CI_T} {d sc1 c} {g B_T} {d sp0 c} {g A_T}
                  {d ds_t c} {g A_F} {d sp1 c} {g B_F} {d sc1 c}}}
    {0.42 scnmos {{d S_T c} {g ds_t} {d VGND c} {g dco_t} {d CO_T c}}}
}

# The gaps put the sum foot under the ds_t precharge and the output
# inverters under their pfets, so those gates are single poly columns.
set nfet_gaps {0.27 1.315 1.05}

# The pfet row leaves the axis free, where the B pair crosses over.
set pfet_start 0.6
set pfet_gaps {0.51 0.27 0.27 0.27 0.27 0.27}
set pfet_row {
    {0.42 scpmos {{d dm c} {g EC} {d VPWR c} {g EC} {d cm c}}}
    {0.42 scpmos {{d sp1 c} {g ES} {d VPWR c} {g ES} {d sp0 c}}}
    {0.42 scpmos {{d cc1 c} {g EC} {d VPWR c} {g EC} {d dc0 c}}}
    {0.42 scpmos {{d cx1 c} {g EC} {d VPWR c} {g EC} {d dco_t c}}}
    {0.42 scpmos {{d ds_t c} {g ES} {d VPWR c} {g ES} {d sc1 c}}}
    {0.84 scpmoshvt {{d ds_t c} {g S_T 1.0} {d VPWR c} {g CO_T 1.0} {d dco_t c}}}
    {1.00 scpmos {{d S_T c} {g ds_t} {d VPWR c} {g dco_t} {d CO_T c}}}
}

# contact of the keeper gates, clear of the pfet diffusion, and of the
# tied gate, between the nfet diffusion and the VGND rail; the tied
# contact keeps the licon and poly spacing to its mirror image in the
# row below
set keeper_contact_y 3.88
set tie_contact_y 0.32

# channel levels, on the pin grid; the EC line under the pfet row sits
# 0.03 um under its grid point to keep its poly contacts clear of the pfet
# diffusion
proc level {k} {
    if {$k == 7} {
        return 3.88
    }
    return [expr {1.53 + 0.34 * $k}]
}

# li1 lines of the gate inputs; ES and EC sit above every data pad, so
# that pfet gates can reach them over any nfet gate
array set input_level {
    B_T 0  B_F 1  A_T 2  A_F 3  CI_T 4  CI_F 4  ES 5  EC 7
}

# The B rails swap levels at the axis, so that each rail lies on both
# levels and both couple alike to the full-width A rails above. The CI
# lines run to the edge and the axis for the same reason.
set twisted {B_T B_F}
set extended {CI_T CI_F}

# met2 lines of the nodes, 0.34 apart from 0.85. Where an nfet and a pfet
# contact of two nets nearly line up, the nfet net sits at least two
# levels lower, so that their met1 stubs never meet.
array set node_level {
    cfoot 0.85  cc1 0.85  cc0 0.85
    sfoot 1.19
    dco_t 1.53  dco_f 1.53
    sc1 1.87  sc0 1.87
    dm 2.21  dc0 2.21  dc1 2.21
    cm 2.55  ds_t 2.55  ds_f 2.55
    sp0 3.23  CO_T 3.23  CO_F 3.23
    sp1 3.57
    cx1 4.25  cx0 4.25  S_T 4.25  S_F 4.25
}

# partners whose met2 lines are drawn equally long
set matched_lines {{cm dm} {sp0 sp1}}

# the false-rail name of every net on the right half
proc mirror_name {name} {
    array set swap {
        A_T A_F A_F A_T B_T B_F B_F B_T CI_T CI_F CI_F CI_T
        CO_T CO_F CO_F CO_T S_T S_F S_F S_T
        dco_t dco_f dco_f dco_t ds_t ds_f ds_f ds_t
        cx1 cx0 cx0 cx1 cc1 cc0 cc0 cc1 sc1 sc0 sc0 sc1 dc0 dc1 dc1 dc0
    }
    if {[info exists swap($name)]} {
        return $swap($name)
    }
    return $name
}

# level of an input pad; a twisted rail takes its partner's level on the
# right half
proc input_y {net x} {
    global input_level twisted axis
    if {$net in $twisted && $x > $axis} {
        set net [mirror_name $net]
    }
    return [level $input_level($net)]
}

# both halves of a placed row: {KIND NET X SIDE ITEM}, X the centre in the cell
proc both_halves {placed} {
    global axis
    set result {}
    foreach item $placed {
        set name [lindex $item 1]
        set centre [lindex $item 5]
        lappend result [list [lindex $item 0] $name [expr {$axis - $centre}] left $item]
        if {$centre > 1e-9} {
            lappend result [list [lindex $item 0] [mirror_name $name] \
                [expr {$axis + $centre}] right $item]
        }
    }
    return $result
}

set nfet_placed [place::layout $nfet_row 0.0 1 $nfet_gaps]
set pfet_placed [place::layout $pfet_row $pfet_start 0 $pfet_gaps]
set nfet_points [both_halves $nfet_placed]
set pfet_points [both_halves $pfet_placed]

snap internal
tech unlock *
cellname rename (UNNAMED) $cell
set draw::axis $axis
set draw::mirror 1

# rails, li1 under met1, an mcon on every site
foreach {net y} {VGND 0.0 VPWR 5.44} {
    draw::rect metal1 0 [expr {$y - 0.325}] $axis [expr {$y + 0.325}]
    draw::rect locali 0 [expr {$y - 0.085}] $axis [expr {$y + 0.085}]
    for {set i 0} {$i < $sites} {incr i} {
        set x [expr {0.23 + 0.46 * $i}]
        if {$x < $axis} {
            draw::cbox viali $x $y 0.17 0.17
        }
    }
}

# wells
draw::rect nwell -0.19 2.72 $axis [expr {$height + 0.19}]
draw::rect pwell 0 -0.085 $axis 2.40

# node contacts stay clear of the li1 under the VPWR rail
proc contact_top {net top} {
    if {$net ne "VPWR" && $top > 5.105} {
        return 5.105
    }
    return $top
}

# diffusion, gates and contacts of one row
proc draw_row {placed bottom diffusion contact rail_net rail_y} {
    global axis
    foreach item $placed {
        set kind [lindex $item 0]
        if {$kind eq "d"} {
            lassign $item kind net option d1 d2 centre width
            set top [expr {$bottom + $width}]
            draw::rect $diffusion [expr {$axis - $d2}] $bottom [expr {$axis - $d1}] $top
            if {$option eq "c"} {
                draw::dcont $contact [expr {$axis - $centre}] \
                    [expr {$bottom + 0.06}] [contact_top $net [expr {$top - 0.06}]]
                if {$net eq $rail_net} {
                    set x [expr {$axis - $centre}]
                    draw::rect locali [expr {$x - 0.085}] [expr {min($rail_y, $bottom)}] \
                        [expr {$x + 0.085}] [expr {max($rail_y, $top)}]
                }
            }
        } else {
            lassign $item kind net length d1 d2 centre width device
            draw::rect $device [expr {$axis - $d2}] $bottom [expr {$axis - $d1}] \
                [expr {$bottom + $width}]
        }
    }
}

draw_row $nfet_placed $nfet_bottom ndiff ndiffc VGND 0.0
draw_row $pfet_placed $pfet_bottom pdiff pdiffc VPWR 5.44

# Routing is drawn once over the whole cell, because the two rails of an
# input pair need lines on different levels.
set draw::mirror 0

# li1 pad, mcon, met1 and via1 up to a met2 line at y_line
proc node_stack {net x y_from y_line} {
    global node_vias stack_boxes
    draw::cbox viali $x $y_from 0.17 0.17
    set low [expr {$y_from < $y_line ? $y_from - 0.145 : $y_line - 0.16}]
    set high [expr {$y_from < $y_line ? $y_line + 0.16 : $y_from + 0.145}]
    if {abs($y_from - $y_line) < 1e-6} {
        set low [expr {$y_line - 0.16}]
        set high [expr {$y_line + 0.16}]
    }
    draw::rect metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    draw::cbox via1 $x $y_line 0.26 0.26
    draw::cbox metal2 $x $y_line 0.32 0.26
    lappend node_vias [list $net $x]
    lappend stack_boxes [list $net $x $low $high]
}

set input_pads {}
set node_vias {}
set stack_boxes {}

proc pfet_width_at {x} {
    global pfet_points
    foreach point $pfet_points {
        lassign $point kind net other_x side item
        if {$kind eq "g" && abs($other_x - $x) < 1e-6} {
            return [lindex $item 6]
        }
    }
    error "no pfet gate at $x"
}

# gate columns, joined where a pfet sits over an nfet of the same signal
set columns {}
foreach point $nfet_points {
    lassign $point kind net x side item
    if {$kind eq "g"} {
        lappend columns [list $net $x n [lindex $item 6] [lindex $item 2]]
    }
}
foreach point $pfet_points {
    lassign $point kind net x side item
    if {$kind ne "g"} continue
    set joined -1
    set index 0
    foreach column $columns {
        lassign $column other other_x
        if {$other eq $net && abs($other_x - $x) < 1e-6} {
            set joined $index
        }
        incr index
    }
    if {$joined >= 0} {
        lset columns $joined 2 np
    } else {
        lappend columns [list $net $x p [lindex $item 6] [lindex $item 2]]
    }
}

# poly of a column from y1 to y2, leaving out the gates over diffusion
proc column_poly {x half y1 y2 gaps} {
    set from $y1
    foreach gap [lsort -real -index 0 $gaps] {
        lassign $gap low high
        if {$low > $from && $low < $y2} {
            draw::rect poly [expr {$x - $half}] $from [expr {$x + $half}] $low
        }
        set from [expr {max($from, $high)}]
    }
    if {$from < $y2} {
        draw::rect poly [expr {$x - $half}] $from [expr {$x + $half}] $y2
    }
}

set nfet_poly_bottom [expr {$nfet_bottom - 0.13}]
foreach column $columns {
    lassign $column net x rows width length
    set pfet_poly_top [expr {$pfet_bottom + $width + 0.13}]
    switch -- $rows {
        n {
            set y1 $nfet_poly_bottom
            set y2 [expr {$nfet_bottom + $width + 0.13}]
            set gaps [list [list $nfet_bottom [expr {$nfet_bottom + $width}]]]
        }
        p {
            # a keeper's endcap reaches down to its contact, to leave no notch
            set y1 [expr {$pfet_bottom - 0.13}]
            if {$length > 0.15} {
                set y1 [expr {$keeper_contact_y + 0.165}]
            }
            set y2 $pfet_poly_top
            set gaps [list [list $pfet_bottom [expr {$pfet_bottom + $width}]]]
        }
        np {
            # nfet width from the nfet row, pfet width from the pfet row
            set pfet_width [pfet_width_at $x]
            set y1 $nfet_poly_bottom
            set y2 [expr {$pfet_bottom + $pfet_width + 0.13}]
            set gaps [list [list $nfet_bottom [expr {$nfet_bottom + $width}]] \
                [list $pfet_bottom [expr {$pfet_bottom + $pfet_width}]]]
        }
    }

    # the long keeper gates keep their endcaps and drop a thin stem
    if {$length > 0.15} {
        column_poly $x [expr {$length / 2.0}] $y1 $y2 $gaps
    }

    if {$net eq "VGND"} {
        # tied gate: contact below the row, its li1 pad on the VGND rail
        set y $tie_contact_y
        column_poly $x 0.075 $y $y2 $gaps
        draw::cbox poly $x $y 0.33 0.27
        draw::cbox polycont $x $y 0.17 0.17
        draw::rect locali [expr {$x - 0.165}] 0.0 [expr {$x + 0.165}] [expr {$y + 0.085}]
    } elseif {[info exists input_level($net)]} {
        set y [input_y $net $x]
        lappend input_pads [list $net $x $y]
        set y1 [expr {min($y1, $y)}]
        set y2 [expr {max($y2, $y)}]
        column_poly $x 0.075 $y1 $y2 $gaps
        draw::pcont $x $y
    } elseif {$rows eq "p"} {
        # keeper gate: contact under the row, met1 up to its line
        set y $keeper_contact_y
        column_poly $x 0.075 $y $y2 $gaps
        draw::pcont $x $y
        node_stack $net $x $y $node_level($net)
    } else {
        # inverter gate: contact on the column, stack beside it over the
        # shared supply contact of the two inverters
        set y $node_level($net)
        column_poly $x 0.075 $y1 $y2 $gaps
        draw::pcont $x $y
        set side [expr {$x < $axis ? 1 : -1}]
        set stack_x [expr {$x + $side * 0.23 * ($net eq "dco_t" || $net eq "dco_f" ? 1 : -1)}]
        draw::hwire locali $x $stack_x $y
        node_stack $net $stack_x $y $y
    }
}

# internal nodes at the diffusion contacts
proc region_stacks {points bottom row} {
    global node_level node_vias
    foreach point $points {
        lassign $point kind net x side item
        if {$kind ne "d" || [lindex $item 2] ne "c"} continue
        if {![info exists node_level($net)]} continue
        set width [lindex $item 6]
        set rows [draw::contact_rows [expr {$bottom + 0.06}] \
            [contact_top $net [expr {$bottom + $width - 0.06}]]]
        # the contact row nearest the line, a lower line taking the lower row
        set y [expr {$row eq "n" ? [lindex $rows end] : [lindex $rows 0]}]
        if {$row eq "n" && $node_level($net) < [lindex $rows end]} {
            set y [lindex $rows 0]
        }
        node_stack $net $x $y $node_level($net)
    }
}
region_stacks $nfet_points $nfet_bottom n
region_stacks $pfet_points $pfet_bottom p

# stubs of one net too close for the spacing rule are joined where
# they overlap, so that no narrow notch is left between them
foreach first $stack_boxes {
    foreach second $stack_boxes {
        lassign $first net x1 low1 high1
        lassign $second other x2 low2 high2
        if {$net ne $other || $x2 <= $x1 || $x2 - $x1 >= 0.40} continue
        set low [expr {max($low1, $low2)}]
        set high [expr {min($high1, $high2)}]
        if {$high > $low} {
            draw::rect metal1 [expr {$x1 - 0.13}] $low [expr {$x2 + 0.13}] $high
        }
    }
}

# pad positions of an input on the left and on the right half, in order
proc pad_halves {net} {
    global input_pads axis
    set left {}
    set right {}
    foreach pad $input_pads {
        lassign $pad name x
        if {$name ne $net} continue
        if {$x < $axis} {lappend left $x} else {lappend right $x}
    }
    list [lsort -real $left] [lsort -real $right]
}

# input lines on li1. At the crossing of a twisted pair the rail that
# climbs takes a met2 bridge on the dco level, which is free at the axis,
# and the rail that drops steps down in li1 on the axis.
set bridge_offset 0.34
set line_segments {}
foreach net [lsort [array names input_level]] {
    lassign [pad_halves $net] left right
    if {$net in $twisted} {
        set y_left [input_y $net 0.0]
        set y_right [input_y $net $cell_width]
        if {$y_left < $y_right} {
            set x_a [expr {$axis - $bridge_offset}]
            set x_b [expr {$axis + $bridge_offset}]
            draw::hwire locali [lindex $left 0] $x_a $y_left
            draw::hwire locali $x_b [lindex $right end] $y_right
            lappend line_segments [list $net $y_left [lindex $left 0] $x_a] \
                [list $net $y_right $x_b [lindex $right end]]
            draw::cbox viali $x_a $y_left 0.17 0.17
            draw::cbox viali $x_b $y_right 0.17 0.17
            draw::rect metal1 [expr {$x_a - 0.13}] [expr {$y_left - 0.16}] \
                [expr {$x_a + 0.13}] [expr {$y_left + 0.16}]
            draw::rect metal1 [expr {$x_b - 0.13}] [expr {$y_left - 0.16}] \
                [expr {$x_b + 0.13}] [expr {$y_right + 0.145}]
            foreach x [list $x_a $x_b] {
                draw::cbox via1 $x $y_left 0.26 0.26
                draw::cbox metal2 $x $y_left 0.32 0.26
            }
            draw::hwire metal2 $x_a $x_b $y_left 0.14
        } else {
            draw::hwire locali [lindex $left 0] $axis $y_left
            draw::vwire locali $axis $y_left $y_right
            draw::hwire locali $axis [lindex $right end] $y_right
            lappend line_segments [list $net $y_left [lindex $left 0] $axis] \
                [list $net $y_right $axis [lindex $right end]]
        }
    } elseif {$net in $extended} {
        set y [level $input_level($net)]
        if {[llength $left] > 0} {
            set ends [list 0.255 [expr {$axis - 0.255}]]
        } else {
            set ends [list [expr {$axis + 0.255}] [expr {$cell_width - 0.255}]]
        }
        draw::hwire locali {*}$ends $y
        lappend line_segments [list $net $y {*}$ends]
    } else {
        set xs [concat $left $right]
        if {[llength $xs] < 2} continue
        draw::hwire locali [lindex $xs 0] [lindex $xs end] [level $input_level($net)]
        lappend line_segments [list $net [level $input_level($net)] [lindex $xs 0] [lindex $xs end]]
    }
}

# node lines on met2, partners drawn to the longer of the two
array set extent {}
foreach via $node_vias {
    lassign $via net x
    if {![info exists extent($net)]} {
        set extent($net) [list $x $x]
    }
    lassign $extent($net) low high
    set extent($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}
foreach pair $matched_lines {
    set low [expr {min([lindex $extent([lindex $pair 0]) 0], [lindex $extent([lindex $pair 1]) 0])}]
    set high [expr {max([lindex $extent([lindex $pair 0]) 1], [lindex $extent([lindex $pair 1]) 1])}]
    foreach net $pair {
        set extent($net) [list $low $high]
    }
}
foreach net [lsort [array names extent]] {
    lassign $extent($net) low high
    if {$high - $low < 1e-6} {
        puts "warning: $net has a single connection"
        continue
    }
    draw::hwire metal2 $low $high $node_level($net) 0.14
}

# via pads of one net closer than the spacing rule are filled across
foreach first $node_vias {
    foreach second $node_vias {
        lassign $first net x1
        lassign $second other x2
        if {$net ne $other || $x2 <= $x1 || $x2 - $x1 >= 0.46} continue
        draw::rect metal2 [expr {$x1 - 0.16}] [expr {$node_level($net) - 0.13}] \
            [expr {$x2 + 0.16}] [expr {$node_level($net) + 0.13}]
    }
}

# every input line has a pin, a tie or a driver
set input_nets {A_T A_F B_T B_F CI_T CI_F EC ES}
foreach net $input_nets {
    set uses [expr {[dict exists $pins $net] + [dict exists $ties $net] + [dict exists $joins $net]}]
    if {$uses != 1} {
        error "input line $net has $uses of pin, tie and driver"
    }
}
dict for {net rail} $ties {
    if {$rail ni {VPWR VGND}} {
        error "$net is tied to $rail, not a rail"
    }
}

# input line carried on li1 to the nearest met1 stub of its driver that
# crosses the line's level, and dropped onto it by an mcon
dict for {net driver} $joins {
    set y [level $input_level($net)]
    set best ""
    foreach segment [lsearch -all -inline -index 0 $line_segments $net] {
        lassign $segment name line_y x1 x2
        foreach stack [lsearch -all -inline -index 0 $stack_boxes $driver] {
            lassign $stack name x low high
            if {$low > $y - 0.145 || $high < $y + 0.145} continue
            set distance [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0.0)}]
            if {$best eq "" || $distance < [lindex $best 0]} {
                set best [list $distance $x [expr {$x < $x1 ? $x1 : $x2}]]
            }
        }
    }
    if {$best eq ""} {
        error "no met1 stub of $driver crosses the $net line"
    }
    lassign $best distance x end
    draw::hwire locali $x $end $y
    draw::cbox viali $x $y 0.17 0.17
}

# met1 boxes of the cell between the rails
proc met1_boxes {} {
    set result {}
    foreach shape $draw::painted {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "metal1" && $y1 > 0 && $y2 < 5.44} {
            lappend result [list $x1 $y1 $x2 $y2]
        }
    }
    return $result
}

# met1 strap of a tie from the line at (x, y) into its rail
proc strap_box {x y rail} {
    if {$rail eq "VPWR"} {
        return [list [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] 5.2]
    }
    return [list [expr {$x - 0.13}] 0.24 [expr {$x + 0.13}] [expr {$y + 0.145}]]
}

proc strap_clear {strap boxes} {
    lassign $strap x1 y1 x2 y2
    foreach box $boxes {
        lassign $box bx1 by1 bx2 by2
        if {$bx1 < $x2 + 0.14 && $bx2 > $x1 - 0.14 && $by1 < $y2 + 0.14 && $by2 > $y1 - 0.14} {
            return 0
        }
    }
    return 1
}

# strap places of a tied line: middles of the free windows along it
proc strap_places {net rail boxes} {
    global line_segments
    set places {}
    foreach segment [lsearch -all -inline -index 0 $line_segments $net] {
        lassign $segment name y x1 x2
        set window {}
        for {set step [expr {int(ceil($x1 * 200 - 1e-6))}]} {$step <= int(floor($x2 * 200 + 1e-6))} {incr step} {
            set x [expr {$step / 200.0}]
            if {[strap_clear [strap_box $x $y $rail] $boxes]} {
                lappend window $step
                continue
            }
            if {[llength $window] > 0} {
                lappend places [list [expr {([lindex $window 0] + [lindex $window end]) / 2 / 200.0}] $y]
                set window {}
            }
        }
        if {[llength $window] > 0} {
            lappend places [list [expr {([lindex $window 0] + [lindex $window end]) / 2 / 200.0}] $y]
        }
    }
    return $places
}

# ties, the line with the fewest free places first
set boxes [met1_boxes]
set pending [dict keys $ties]
while {[llength $pending] > 0} {
    set chosen ""
    foreach net $pending {
        set places [strap_places $net [dict get $ties $net] $boxes]
        if {$chosen eq "" || [llength $places] < [llength [lindex $chosen 1]]} {
            set chosen [list $net $places]
        }
    }
    lassign $chosen net places
    if {[llength $places] == 0} {
        error "no free place for the met1 tie of $net to [dict get $ties $net]"
    }
    lassign [lindex $places 0] x y
    set strap [strap_box $x $y [dict get $ties $net]]
    draw::rect metal1 {*}$strap
    draw::cbox viali $x $y 0.17 0.17
    lappend boxes $strap
    set pending [lsearch -all -inline -exact -not $pending $net]
}

# pins on li1, centred on the 0.46 x 0.34 grid
set port_order [concat [dict values $pins] {VGND VNB VPB VPWR}]
proc index_of {name} {
    global port_order
    return [expr {[lsearch $port_order $name] + 1}]
}
proc grid_pin {net layer x y class use} {
    global pins
    set name [dict get $pins $net]
    draw::pin $name [index_of $name] $layer [expr {$x - 0.085}] [expr {$y - 0.085}] \
        [expr {$x + 0.085}] [expr {$y + 0.085}] $class $use
}

# inputs on their lines, at the grid point nearest the middle of the pads
# of the left half, or of the right half for a rail that has none there
foreach net $input_nets {
    if {![dict exists $pins $net]} continue
    lassign [pad_halves $net] left right
    set xs [expr {[llength $left] > 0 ? $left : $right}]
    set middle [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set x [expr {0.23 + 0.46 * round(($middle - 0.23) / 0.46)}]
    if {$x < [lindex $xs 0] - 0.08 || $x > [lindex $xs end] + 0.08} {
        error "no grid point on the $net line"
    }
    set y [input_y $net [lindex $xs 0]]
    set grid_y [expr {0.17 + 0.34 * round(($y - 0.17) / 0.34)}]
    if {abs($grid_y - $y) > 1e-6} {
        draw::rect locali [expr {$x - 0.085}] [expr {min($y, $grid_y) - 0.085}] \
            [expr {$x + 0.085}] [expr {max($y, $grid_y) + 0.085}]
    }
    grid_pin $net locali $x $grid_y input signal
}

# outputs on li1 stubs from the inverter nfet drains, CO to the cell edge
# and S into the gap before the inverters
set inverter_drain [expr {$axis - [lindex [lsearch -inline -index 1 $nfet_placed CO_T] 5]}]
set sum_drain [expr {$axis - [lindex [lsearch -inline -index 1 $nfet_placed S_T] 5]}]
foreach {net x_drain x_pin y_pin} [list \
        CO_T $inverter_drain 0.23 0.85 \
        CO_F [expr {$cell_width - $inverter_drain}] [expr {$cell_width - 0.23}] 0.85 \
        S_T $sum_drain 1.61 0.85 \
        S_F [expr {$cell_width - $sum_drain}] [expr {$cell_width - 1.61}] 0.85] {
    draw::hwire locali $x_drain $x_pin $y_pin
    if {[dict exists $pins $net]} {
        grid_pin $net locali $x_pin $y_pin output signal
    }
}

# supplies
draw::pin VGND [index_of VGND] metal1 0 -0.325 $cell_width 0.325 inout ground
draw::pin VPWR [index_of VPWR] metal1 0 5.115 $cell_width 5.765 inout power
draw::pin VNB [index_of VNB] pwell 0.145 -0.085 0.315 0.085 inout ground
draw::pin VPB [index_of VPB] nwell 0.145 5.355 0.315 5.525 inout power

# implants reach the cell edges so that neighbours abut cleanly
property FIXED_BBOX "0 0 [draw::internal $cell_width] [draw::internal $height]"
property LEFclass CORE
property LEFsite sc16site
property LEFsymmetry "X Y"

select top cell
set hints [dict create \
    MASKHINTS_NSDM "0 0 [draw::internal $cell_width] [draw::internal 1.375]" \
    MASKHINTS_PSDM "0 [draw::internal 4.075] [draw::internal $cell_width] [draw::internal $height]"]
draw::save_generated $cell $output mag/draw/$cell.tcl $hints
