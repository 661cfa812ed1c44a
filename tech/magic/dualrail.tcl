# Layout generator of the row cells
#
# A script in mag/draw/ sets the cell's name, its pins, its ties and joins,
# and its network, and sources this file from mag/ (tech/magic/draw_cell.tcl,
# make mag).
#
# A cell is a row of blocks, each mirror-symmetric about its own centre
# line. The left half of a block holds the true-rail side of each pair and
# the right half the same devices at mirrored places, named by the mirror
# map or, for a network that is not its own dual, by the block's right
# description. A precharge block has the output inverter and keeper of each
# rail at its outer edges. Only li1 and met1 are drawn. Internal nodes run on
# two met1 tracks over the nfet row (N1, N2) and one under the VPWR rail (P),
# reached through the li1 of the diffusion contacts. Inputs run on li1 lines
# across the channel between the rows, and met1 links cross the channel
# where a node joins its pfets.
#
#   pins          layout net and pin name, in port order (supplies follow)
#   ties          input net and the rail it is tied to, by a met1 strap
#   joins         input line and the output net that drives it
#   input_level   li1 level of each input line
#   data_inputs   lines across the whole cell; local_inputs run between their gates
#   twisted       pairs whose rails swap levels in twist_block, on its axis
#                 where twist_place is axis
#   mirror        false-rail name of each true-rail net
#   blocks        devices, tracks and output group of each block

source ../tech/magic/draw.tcl
source ../tech/magic/place.tcl

foreach name {cell pins ties joins data_inputs local_inputs twisted mirror blocks} {
    if {![info exists $name]} {
        error "the draw script sets no $name"
    }
}
if {![info exists ::env(OUT)]} {
    error "OUT must name the output folder"
}
if {![info exists extra_sites]} {
    set extra_sites 0
}
set output $::env(OUT)
set height 5.44

# rows
set nfet_bottom 0.60
set pfet_bottom 4.23

# met1 tracks of the nodes
array set track_y {N1 0.755 N2 1.095 P 4.86}

# mcons at the ends of a link: the top of an nfet contact column, which
# stays clear of the lowest input line, and the contact row of a pfet
set link_low 1.53
set link_high 4.44

proc partner_of {net} {
    global twisted
    foreach pair $twisted {
        set at [lsearch $pair $net]
        if {$at >= 0} {
            return [lindex $pair [expr {1 - $at}]]
        }
    }
    return ""
}

# level of an input line at x
proc level_at {net x} {
    global input_level twist_x
    set partner [partner_of $net]
    if {$partner ne "" && $x > $twist_x} {
        return $input_level($partner)
    }
    return $input_level($net)
}

# the false-rail name of every net on the right half
proc mirror_name {name} {
    global mirror
    if {[dict exists $mirror $name]} {
        return [dict get $mirror $name]
    }
    return $name
}

# cell width
set cell_width [expr {$extra_sites * 0.46}]
foreach block $blocks {
    set cell_width [expr {$cell_width + 2.0 * [dict get $block half]}]
}
set sites [expr {round($cell_width / 0.46)}]

# the twist lies in the left group of one block, between the output
# column and the node's riser, where no met1 crosses the channel, or on
# the block's axis where the draw script asks for it
set twist_x $cell_width
if {[llength $twisted] > 0} {
    set twist_axis 0.0
    foreach block [lrange $blocks 0 [expr {$twist_block - 1}]] {
        set twist_axis [expr {$twist_axis + 2.0 * [dict get $block half]}]
    }
    set twister [lindex $blocks $twist_block]
    set twist_axis [expr {$twist_axis + [dict get $twister half]}]
    set supply [dict get $twister group supply]
    set twist_x [expr {$twist_axis - (($supply + 2.51) + ($supply + 0.89)) / 2.0}]
    if {[info exists twist_place] && $twist_place eq "axis"} {
        set twist_x $twist_axis
    }
}
if {abs($sites * 0.46 - $cell_width) > 1e-6} {
    error "the blocks are not a whole number of sites wide"
}

snap internal
tech unlock *
cellname rename (UNNAMED) $cell

# rails, li1 under met1, an mcon on every site; wells and rails are drawn
# once over the whole cell
set draw::mirror 0
foreach {net y} {VGND 0.0 VPWR 5.44} {
    draw::rect metal1 0 [expr {$y - 0.325}] $cell_width [expr {$y + 0.325}]
    draw::rect locali 0 [expr {$y - 0.085}] $cell_width [expr {$y + 0.085}]
    for {set i 0} {$i < $sites} {incr i} {
        draw::cbox viali [expr {0.23 + 0.46 * $i}] $y 0.17 0.17
    }
}
draw::rect nwell -0.19 2.72 [expr {$cell_width + 0.19}] [expr {$height + 0.19}]
draw::rect pwell 0 -0.085 $cell_width 2.40

# device islands of a block half: {ROW DEVICE WIDTH LENGTH CONTACTS GATES},
# contacts {NET D CONTACT} and gates {SIGNAL D}, D from the axis
proc nfet_islands {block} {
    set result {}
    set placed [place::layout [dict get $block nfet] 0.0 1 [dict get $block gaps]]
    set islands [dict get $block nfet]
    set index 0
    set contacts {}
    set gates {}
    set count [llength [lindex [lindex $islands 0] 2]]
    set island 0
    foreach item $placed {
        if {[lindex $item 0] eq "d"} {
            lassign $item kind net option d1 d2 centre width
            lappend contacts [list $net $centre $option $d1 $d2]
        } else {
            lassign $item kind net length d1 d2 centre width device
            lappend gates [list $net $centre $length]
        }
        incr index
        if {$index == $count} {
            lassign [lindex $islands $island] width device
            lappend result [list n $device $width 0.15 $contacts $gates]
            set contacts {}
            set gates {}
            set index 0
            incr island
            set count [llength [lindex [lindex $islands $island] 2]]
        }
    }
    return $result
}

# an island of contacts at given D, a gate centred between each pair
proc explicit_island {row device width length signal layout {bare {}}} {
    set contacts {}
    set gates {}
    set previous ""
    foreach {net d} $layout {
        if {$previous ne ""} {
            lappend gates [list $signal [expr {($previous + $d) / 2.0}] $length]
        }
        set option [expr {$d in $bare ? "n" : "c"}]
        lappend contacts [list $net $d $option [expr {$d - 0.145}] [expr {$d + 0.145}]]
        set previous $d
    }
    list $row $device $width $length $contacts $gates
}

proc block_islands {block} {
    set islands [nfet_islands $block]
    foreach spec [dict get $block pfet] {
        lassign $spec device width length signal layout bottom
        set island [explicit_island p $device $width $length $signal $layout]
        if {$bottom ne ""} {
            lappend island $bottom
        }
        lappend islands $island
    }
    if {![dict exists $block group]} {
        return $islands
    }
    set group [dict get $block group]
    set node [dict get $group node]
    set out [dict get $group out]
    set supply [dict get $group supply]
    set keeper [expr {$supply + 0.59}]
    set inverter [expr {$keeper + 1.44}]

    # One island holds a precharge pfet of another node, the node's own
    # precharge pfet, its keeper and the output inverter. The node's contact
    # is drawn by the keeper and the shared VPWR contact by the inverter.
    # Both are wider than usual, so that the endcaps of the shorter devices
    # keep the poly spacing to the taller diffusion beside them.
    lappend islands [explicit_island p scpmos 0.42 0.15 [dict get $group signal] \
        [list [dict get $group before] [expr {$supply - 0.43}] VPWR $supply $node $keeper] $keeper]
    lappend islands [explicit_island p scpmoshvt 0.84 1.0 $out \
        [list $node $keeper VPWR $inverter] $inverter]

    # The inverter pfet sits 0.03 lower than the others, so that its
    # endcap keeps the poly spacing to the row above across the VPWR rail.
    set pfet [explicit_island p scpmos 1.00 0.15 $node \
        [list VPWR $inverter $out [expr {$inverter + 0.48}]]]
    lappend islands [lappend pfet 4.20]
    lappend islands [explicit_island n scnmos 0.42 0.15 $node \
        [list VGND $inverter $out [expr {$inverter + 0.48}]]]
    return $islands
}

proc row_bottom {row} {
    global nfet_bottom pfet_bottom
    expr {$row eq "n" ? $nfet_bottom : $pfet_bottom}
}

# node contacts stay clear of the li1 under the VPWR rail
proc contact_top {net top} {
    if {$net ne "VPWR" && $top > 5.105} {
        return 5.105
    }
    return $top
}

# x of a distance from the axis on the half being drawn
set side -1
proc at {d} {
    expr {$draw::axis + $::side * $d}
}

# box between two x in either order
proc span_rect {layer xa y1 xb y2} {
    draw::rect $layer [expr {min($xa, $xb)}] $y1 [expr {max($xa, $xb)}] $y2
}

# diffusion, devices and contacts of one island
proc draw_island {island} {
    lassign $island row device width length contacts gates bottom
    if {$bottom eq ""} {set bottom [row_bottom $row]}
    set top [expr {$bottom + $width}]
    set diffusion [expr {$row eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$row eq "n" ? "ndiffc" : "pdiffc"}]
    set rail [expr {$row eq "n" ? "VGND" : "VPWR"}]
    set rail_y [expr {$row eq "n" ? 0.0 : 5.44}]

    set low [lindex [lindex $contacts 0] 3]
    set high [lindex [lindex $contacts end] 4]
    span_rect $diffusion [at $high] $bottom [at $low] $top
    foreach gate $gates {
        lassign $gate signal d gate_length
        set half [expr {$gate_length / 2.0}]
        span_rect $device [at [expr {$d + $half}]] $bottom [at [expr {$d - $half}]] $top
    }
    foreach item $contacts {
        lassign $item net d option
        if {$option ne "c"} continue
        set x [at $d]
        draw::dcont $contact $x [expr {$bottom + 0.06}] [contact_top $net [expr {$top - 0.06}]]
        if {$net eq $rail} {
            draw::rect locali [expr {$x - 0.085}] [expr {min($rail_y, $bottom)}] \
                [expr {$x + 0.085}] [expr {max($rail_y, $top)}]
        }
    }
}

# li1 of a contact column stretched to y, mcon and met1 pad there
proc column_mcon {d y {direction h}} {
    set x [at $d]
    draw::rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw::mcon $x $y $direction
}

proc stretch_column {d y1 y2} {
    set x [at $d]
    draw::rect locali [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}]
}

# met1 vertical at D from y1 to y2, 0.23 wide
proc met1_riser {d y1 y2} {
    set x [at $d]
    draw::rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

proc met1_trunk {d1 d2 y} {
    span_rect metal1 [at $d1] [expr {$y - 0.07}] [at $d2] [expr {$y + 0.07}]
}

# contacts of a net in a block half: {ROW D}
proc net_contacts {islands net} {
    set result {}
    foreach island $islands {
        lassign $island row device width length contacts
        foreach item $contacts {
            lassign $item name d option
            if {$name eq $net && $option eq "c"} {
                lappend result [list $row $d]
            }
        }
    }
    return $result
}

# the routing of one block half
proc draw_nodes {block islands shared} {
    global track_y link_low link_high nfet_bottom
    set nfet_top [expr {$nfet_bottom + 0.65}]
    set group_node ""
    set keeper -1.0
    if {[dict exists $block group]} {
        set group [dict get $block group]
        set group_node [dict get $group node]
        set out [dict get $group out]
        set keeper [expr {[dict get $group supply] + 0.59}]
        set inverter [expr {$keeper + 1.44}]
        set riser [expr {$keeper + 0.30}]
    }

    foreach {net track} [dict get $block tracks] {
        set y $track_y($track)
        set nfets {}
        set pfets {}
        foreach contact [net_contacts $islands $net] {
            lassign $contact row d
            if {$row eq "n"} {lappend nfets $d} else {lappend pfets $d}
        }
        if {[llength $nfets] == 0} {
            error "$net has no nfet contact"
        }
        set span $nfets
        if {$net in $shared} {
            lappend span 0.0
        }

        if {$track eq "P"} {
            # links from every nfet contact, pfets dropped onto the track
            foreach d $nfets {
                column_mcon $d $link_low v
                stretch_column $d $nfet_top $link_low
                met1_riser $d [expr {$link_low - 0.145}] [expr {$y + 0.115}]
            }
            foreach d $pfets {
                stretch_column $d $link_high $y
                column_mcon $d $y
                lappend span $d
            }
        } else {
            foreach d $nfets {
                column_mcon $d $y
            }
            # a pfet over an nfet contact takes a link, any other a riser
            # from the track
            foreach p $pfets {
                if {$net eq $group_node && abs($p - $keeper) < 1e-6} continue
                set below ""
                foreach d $nfets {
                    if {abs($d - $p) < 0.11} {set below $d}
                }
                column_mcon $p $link_high v
                if {$below ne ""} {
                    # a pfet up to 0.11 um aside takes a jog half way up
                    stretch_column $below $nfet_top $link_low
                    column_mcon $below $link_low v
                    met1_riser $below [expr {$link_low - 0.145}] 3.0
                    met1_riser $p 2.77 [expr {$link_high + 0.145}]
                } else {
                    met1_riser $p [expr {$y - 0.07}] [expr {$link_high + 0.145}]
                    lappend span $p
                }
            }
        }

        # the group's node reaches its keeper and its inverter gate
        if {$net eq $group_node} {
            # The riser stands beside the keeper's drain, joined to it by
            # li1 over the gate's edge, to keep clear of a link at the end
            # of the nfet strip and of the place where a join comes down.
            draw::hwire locali [at $keeper] [at $riser] 4.44
            column_mcon $riser 4.44 v
            met1_riser $riser [expr {$y - 0.07}] [expr {$link_high + 0.145}]
            set pad [expr {$inverter - 0.10}]
            draw::mcon [at $pad] 1.36
            met1_riser $pad [expr {$y - 0.07}] 1.36
            lappend span $riser $pad
        }

        if {[dict exists $block extend $net]} {
            lappend span [dict get $block extend $net]
        }
        set low [tcl::mathfunc::min {*}$span]
        set high [tcl::mathfunc::max {*}$span]
        if {$high - $low > 1e-6} {
            met1_trunk $low $high $y
        }
    }

    foreach {net d} [dict get $block dummies] {
        stretch_column $d $nfet_top $link_low
        column_mcon $d $link_low v
        met1_riser $d [expr {$link_low - 0.145}] [expr {$link_high + 0.145}]
    }

    if {$group_node eq ""} {
        return
    }

    # output rail: nfet drain to pfet drain, the keeper gate joined on li1
    set drain [expr {$inverter + 0.48}]
    stretch_column $drain 0.8 $link_low
    column_mcon $drain $link_low v
    column_mcon $drain $link_high v
    met1_riser $drain [expr {$link_low - 0.145}] [expr {$link_high + 0.145}]
    set keeper_gate [expr {$keeper + 0.72}]
    draw::hwire locali [at $keeper_gate] [at $drain] 3.91
    draw::cbox viali [at $drain] 3.91 0.17 0.17
}

# gate columns of a block, both halves, each with its contact
proc draw_gates {block left_islands right_islands} {
    global input_level nfet_bottom pfet_bottom data_inputs
    set axis $draw::axis
    set pads {}
    foreach island $left_islands other $right_islands {
        lassign $island row device width length contacts gates bottom
        if {$bottom eq ""} {set bottom [row_bottom $row]}
        set top [expr {$bottom + $width}]
        foreach gate $gates right_gate [lindex $other 5] {
            lassign $gate signal d gate_length
            foreach side {left right} {
                set x [expr {$side eq "left" ? $axis - $d : $axis + $d}]
                set net [expr {$side eq "left" ? $signal : [lindex $right_gate 0]}]
                set half [expr {$gate_length / 2.0}]
                if {$row eq "n" && $net eq "VGND"} {
                    # tied gate: contact below the row, its li1 pad on the rail
                    draw::rect poly [expr {$x - 0.075}] 0.32 [expr {$x + 0.075}] $bottom
                    draw::rect poly [expr {$x - 0.075}] $top [expr {$x + 0.075}] [expr {$top + 0.13}]
                    draw::cbox poly $x 0.32 0.33 0.27
                    draw::cbox polycont $x 0.32 0.17 0.17
                    draw::rect locali [expr {$x - 0.165}] 0.0 [expr {$x + 0.165}] 0.405
                } elseif {[info exists input_level($net)]} {
                    # input gate: poly to its line
                    set y [level_at $net $x]
                    if {$row eq "n"} {
                        # Both rails of a pair run their poly up to the upper
                        # of their two lines, so that each crosses the other
                        # rail's line once and their gates load them alike.
                        set reach $y
                        if {$net in $data_inputs} {
                            set reach [expr {max($y, [level_at [mirror_name $net] $x])}]
                        }
                        draw::rect poly [expr {$x - 0.075}] [expr {$bottom - 0.13}] [expr {$x + 0.075}] $bottom
                        draw::rect poly [expr {$x - 0.075}] $top [expr {$x + 0.075}] [expr {$reach + 0.165}]
                    } else {
                        draw::rect poly [expr {$x - 0.075}] $y [expr {$x + 0.075}] $bottom
                        draw::rect poly [expr {$x - 0.075}] $top [expr {$x + 0.075}] [expr {$top + 0.13}]
                    }
                    draw::pcont $x $y
                    lappend pads [list $net $x [expr {$row eq "p" ? 4.0 : 1.0}]]
                } elseif {$gate_length > 0.15} {
                    # keeper: full endcaps, a stem down to its contact
                    draw::rect poly [expr {$x - $half}] 4.075 [expr {$x + $half}] $bottom
                    draw::rect poly [expr {$x - $half}] $top [expr {$x + $half}] [expr {$top + 0.13}]
                    draw::rect poly [expr {$x - 0.075}] 3.91 [expr {$x + 0.075}] 4.075
                    draw::pcont $x 3.91
                } elseif {$row eq "p"} {
                    # inverter: one column over both rows, contact beside it
                    # on the supply side, clear of the output column
                    draw::rect poly [expr {$x - 0.075}] [expr {$nfet_bottom - 0.13}] \
                        [expr {$x + 0.075}] [expr {$top + 0.13}]
                    set pad [expr {$side eq "left" ? $x + 0.34 : $x - 0.34}]
                    draw::rect poly [expr {min($x, $pad) - 0.135}] 1.195 [expr {max($x, $pad) + 0.135}] 1.525
                    draw::cbox polycont $pad 1.36 0.17 0.17
                    draw::cbox locali $pad 1.36 0.17 0.33
                }
            }
        }
    }
    # pfet gates of one signal closer than the poly spacing share a pad
    foreach first $pads {
        foreach second $pads {
            lassign $first net x1 y1
            lassign $second other x2 y2
            if {$net eq $other && $y1 > 3.0 && $y2 > 3.0 && $x2 > $x1 && $x2 - $x1 < 0.47} {
                draw::rect poly $x1 3.745 $x2 4.075
            }
        }
    }
    return $pads
}

# names of the right half: a block's own right description, or the mirror
# image of its left half
proc mirror_island {island} {
    lassign $island width device items
    set mapped {}
    foreach item $items {
        lassign $item kind name option
        lappend mapped [lreplace $item 1 1 [mirror_name $name]]
    }
    list $width $device $mapped
}

proc mirror_pairs {pairs} {
    set result {}
    foreach {name value} $pairs {
        lappend result [mirror_name $name] $value
    }
    return $result
}

# devices and places of a half without its net names
proc half_shape {block} {
    set shape {}
    foreach island [dict get $block nfet] {
        lassign $island width device items
        lappend shape [list $width $device [lmap item $items {lreplace $item 1 1 {}}]]
    }
    foreach spec [dict get $block pfet] {
        lassign $spec device width length signal layout bottom
        set places {}
        foreach {net d} $layout {lappend places $d}
        lappend shape [list $device $width $length $places $bottom]
    }
    return $shape
}

proc right_half {block} {
    if {[dict exists $block right]} {
        set right [dict merge $block [dict get $block right]]
        if {[half_shape $right] ne [half_shape $block]} {
            error "the right half of block [dict get $block name] differs from the left in its devices or places"
        }
        return $right
    }
    set right $block
    dict set right nfet [lmap island [dict get $block nfet] {mirror_island $island}]
    set pfets {}
    foreach spec [dict get $block pfet] {
        lassign $spec device width length signal layout
        lappend pfets [lreplace $spec 3 4 [mirror_name $signal] [mirror_pairs $layout]]
    }
    dict set right pfet $pfets
    foreach key {tracks dummies extend} {
        dict set right $key [mirror_pairs [dict get $block $key]]
    }
    if {[dict exists $block group]} {
        foreach key {node out signal before} {
            dict set right group $key [mirror_name [dict get $block group $key]]
        }
    }
    return $right
}

proc track_nets {block} {
    dict keys [dict get $block tracks]
}

# each half of a block drawn on its own, the right one at mirrored places
set draw::mirror 0
set input_pads {}
set placed_blocks {}
set left_edge 0.0
foreach block $blocks {
    set half [dict get $block half]
    set draw::axis [expr {$left_edge + $half}]
    set right [right_half $block]
    set left_islands [block_islands $block]
    set right_islands [block_islands $right]
    foreach spec [list $block $right] islands [list $left_islands $right_islands] \
            other [list $right $block] ::side {-1 1} {
        foreach island $islands {
            draw_island $island
        }
        draw_nodes $spec $islands [track_nets $other]
    }
    set ::side -1

    # a net whose two halves meet near the axis joins on li1 above the
    # nfet row, below the lowest input line
    if {[dict exists $block bridges]} {
        foreach net [dict get $block bridges] {
            set ends {}
            foreach islands [list $left_islands $right_islands] sign {-1 1} {
                set near ""
                foreach contact [net_contacts $islands $net] {
                    lassign $contact row d
                    if {$row eq "n" && ($near eq "" || $d < $near)} {set near $d}
                }
                if {$near eq ""} {
                    error "bridge $net has no nfet contact on both halves"
                }
                set x [expr {$draw::axis + $sign * $near}]
                draw::rect locali [expr {$x - 0.085}] [expr {$nfet_bottom + 0.65}] [expr {$x + 0.085}] 1.605
                lappend ends $x
            }
            draw::hwire locali {*}$ends 1.52
        }
    }
    lappend input_pads {*}[draw_gates $block $left_islands $right_islands]
    dict set block axis $draw::axis
    dict set block islands $left_islands
    if {[dict exists $right group]} {
        dict set block right_group [dict get $right group]
    }
    lappend placed_blocks $block
    set left_edge [expr {$left_edge + 2.0 * $half}]
}

# input lines on li1: data lines across the whole cell, EC and ES from
# their first pad to their last
set line_segments {}
foreach net [lsort [array names input_level]] {
    set xs {}
    foreach pad $input_pads {
        lassign $pad name x
        if {$name eq $net} {lappend xs $x}
    }
    if {[llength $xs] == 0} {
        error "input $net has no gate"
    }
    if {[partner_of $net] ne ""} {
        set low $input_level($net)
        set high $input_level([partner_of $net])
        set jumps [expr {$low < $high}]
        set step 0.34
        if {$jumps} {
            # left line, mcon, met1 over the partner's step, mcon, right line
            set x_a [expr {$twist_x - $step}]
            set x_b [expr {$twist_x + $step}]
            draw::hwire locali 0.255 $x_a $low
            draw::hwire locali $x_b [expr {$cell_width - 0.255}] $high
            draw::cbox viali $x_a $low 0.17 0.17
            draw::cbox viali $x_b $high 0.17 0.17
            draw::rect metal1 [expr {$x_a - 0.145}] [expr {$low - 0.115}] \
                [expr {$x_b + 0.145}] [expr {$high + 0.115}]
            lappend line_segments [list $net $low 0.255 $x_a] \
                [list $net $high $x_b [expr {$cell_width - 0.255}]]
        } else {
            draw::hwire locali 0.255 $twist_x $low
            draw::vwire locali $twist_x $low $high
            draw::hwire locali $twist_x [expr {$cell_width - 0.255}] $high
            lappend line_segments [list $net $low 0.255 $twist_x] \
                [list $net $high $twist_x [expr {$cell_width - 0.255}]]
        }
        continue
    }
    if {$net in $data_inputs} {
        set x1 0.255
        set x2 [expr {$cell_width - 0.255}]
    } else {
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
    }
    draw::hwire locali $x1 $x2 $input_level($net)
    lappend line_segments [list $net $input_level($net) $x1 $x2]
}

# every input line has a pin, a tie or a driver
set input_nets [concat $data_inputs $local_inputs]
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

# boxes of a layer, the met1 rails left out
proc layer_boxes {layer} {
    set result {}
    foreach shape $draw::painted {
        lassign $shape painted x1 y1 x2 y2
        if {$painted ne $layer} continue
        if {$layer eq "metal1" && ($y1 <= 0 || $y2 >= 5.44)} continue
        lappend result [list $x1 $y1 $x2 $y2]
    }
    return $result
}

proc met1_boxes {} {
    layer_boxes metal1
}

# does a box keep the spacing from every box of a list
proc box_clear {box boxes {spacing 0.14}} {
    lassign $box x1 y1 x2 y2
    foreach other $boxes {
        lassign $other bx1 by1 bx2 by2
        if {$bx1 < $x2 + $spacing && $bx2 > $x1 - $spacing && $by1 < $y2 + $spacing && $by2 > $y1 - $spacing} {
            return 0
        }
    }
    return 1
}

# output rails: x of the drain column and of the pin at the grid point
# nearest it, or the next one outwards where the nearest lies over the gate
proc outputs {} {
    global placed_blocks
    set result {}
    foreach block $placed_blocks {
        set axis [dict get $block axis]

        # a static block's output: its contact column farthest out on the
        # left, and a pin on the grid point nearest it
        if {[dict exists $block output]} {
            lassign [dict get $block output] net pin_y
            set far ""
            foreach contact [net_contacts [dict get $block islands] $net] {
                lassign $contact row d
                if {$row eq "n" && ($far eq "" || $d > $far)} {set far $d}
            }
            set drain [expr {$axis - $far}]
            set x [expr {0.23 + 0.46 * round(($drain - 0.23) / 0.46)}]
            lappend result [list $net $drain $x $pin_y]
            continue
        }
        set group [dict get $block group]
        set out [dict get $group out]
        set d [expr {[dict get $group supply] + 2.51}]
        foreach side {left right} net [list $out [dict get $block right_group out]] {
            set drain [expr {$side eq "left" ? $axis - $d : $axis + $d}]
            set index [expr {round(($drain - 0.23) / 0.46)}]
            set x [expr {0.23 + 0.46 * $index}]
            if {$side eq "left" && $x > $drain + 0.1} {incr index -1}
            if {$side eq "right" && $x < $drain - 0.1} {incr index}
            lappend result [list $net $drain [expr {0.23 + 0.46 * $index}] [dict get $group pin_y]]
        }
    }
    return $result
}

# Join: the driver's output column carried up to the P track, along it
# and down onto the input line at the nearest free place, which may lie
# up to 1 um past the line's end.
dict for {net driver} $joins {
    set found [lsearch -inline -index 0 [outputs] $driver]
    if {$found eq ""} {
        error "$driver is no output rail"
    }
    lassign $found name drain
    set boxes [met1_boxes]
    set wires [layer_boxes locali]
    set best ""
    foreach segment [lsearch -all -inline -index 0 $line_segments $net] {
        lassign $segment name y x1 x2
        set from [expr {int(ceil(($x1 - 1.0) * 200 - 1e-6))}]
        set to [expr {int(floor(($x2 + 1.0) * 200 + 1e-6))}]
        for {set step $from} {$step <= $to} {incr step} {
            set x [expr {$step / 200.0}]
            set strap [list [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] 4.93]
            set run [list [expr {min($x, $drain) + 0.3}] 4.79 [expr {max($x, $drain) - 0.3}] 4.93]
            if {![box_clear $strap $boxes]} continue
            if {[lindex $run 2] > [lindex $run 0] && ![box_clear $run $boxes]} continue
            set extension ""
            if {$x > $x2 + 0.085} {
                set extension [list [expr {$x2 + 0.2}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]]
            } elseif {$x < $x1 - 0.085} {
                set extension [list [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]]
            }
            if {$extension ne ""} {
                # the line and its own pads are left out
                set others {}
                foreach wire $wires {
                    lassign $wire bx1 by1 bx2 by2
                    if {$by1 <= $y && $by2 >= $y && $bx1 >= $x1 - 0.2 && $bx2 <= $x2 + 0.2} continue
                    lappend others $wire
                }
                if {![box_clear $extension $others 0.17]} continue
            }
            set distance [expr {abs($x - $drain)}]
            if {$best eq "" || $distance < [lindex $best 0]} {
                set best [list $distance $x $x1 $x2 $y]
            }
        }
    }
    if {$best eq ""} {
        error "no free place to join $net to $driver"
    }
    lassign $best distance x x1 x2 y
    draw::hwire locali [expr {min($x, $x1)}] [expr {max($x, $x2)}] $y
    draw::rect metal1 [expr {$drain - 0.115}] 4.3 [expr {$drain + 0.115}] 4.93
    draw::rect metal1 [expr {min($x, $drain) - 0.115}] 4.79 [expr {max($x, $drain) + 0.115}] 4.93
    draw::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] 4.93
    draw::cbox viali $x $y 0.17 0.17
}

# met1 strap of a tie from the line at (x, y) into its rail
proc strap_box {x y rail} {
    if {$rail eq "VPWR"} {
        return [list [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] 5.2]
    }
    return [list [expr {$x - 0.13}] 0.24 [expr {$x + 0.13}] [expr {$y + 0.145}]]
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
            if {[box_clear [strap_box $x $y $rail] $boxes]} {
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

# A line tied to VGND is tied through the poly of one of its nfet gates,
# by a contact under the nfet row as for the off device of dc0.
set tied {}
dict for {net rail} $ties {
    if {$rail ne "VGND"} continue
    set x ""
    foreach gate [lsearch -all -inline -index 0 $input_pads $net] {
        lassign $gate name candidate row
        if {$row > 3.0} continue
        set free 1
        foreach other $tied {
            if {abs($other - $candidate) < 0.6} {set free 0}
        }
        if {$free} {
            set x $candidate
            break
        }
    }
    if {$x eq ""} {
        error "$net has no nfet gate free to tie to VGND"
    }
    lappend tied $x
    draw::rect poly [expr {$x - 0.075}] 0.32 [expr {$x + 0.075}] $nfet_bottom
    draw::cbox poly $x 0.32 0.33 0.27
    draw::cbox polycont $x 0.32 0.17 0.17
    draw::rect locali [expr {$x - 0.165}] 0.0 [expr {$x + 0.165}] 0.405
}

# lines tied to VPWR take a met1 strap, the line with the fewest free
# places first
set boxes [met1_boxes]
set pending {}
dict for {net rail} $ties {
    if {$rail eq "VPWR"} {lappend pending $net}
}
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

# Inputs take the grid point nearest the middle of their line where the
# router's mcon and via1 pads keep clear of the cell's met1.
set boxes [met1_boxes]
foreach net $input_nets {
    if {![dict exists $pins $net]} continue
    set segments [lsearch -all -inline -index 0 $line_segments $net]
    set x1 [tcl::mathfunc::min {*}[lmap segment $segments {lindex $segment 2}]]
    set x2 [tcl::mathfunc::max {*}[lmap segment $segments {lindex $segment 3}]]
    set middle [expr {($x1 + $x2) / 2.0}]
    set candidates {}
    foreach segment $segments {
        lassign $segment name y low high
        for {set i 0} {0.23 + 0.46 * $i < $cell_width} {incr i} {
            set x [expr {0.23 + 0.46 * $i}]
            if {$x < $low || $x > $high} continue
            lappend candidates [list [expr {abs($x - $middle)}] $x $y]
        }
    }
    set chosen ""
    foreach candidate [lsort -real -index 0 $candidates] {
        lassign $candidate distance x y
        if {[box_clear [list [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]] $boxes]} {
            set chosen [list $x $y]
            break
        }
    }
    if {$chosen eq ""} {
        error "no clear grid point on the $net line"
    }
    grid_pin $net locali {*}$chosen input signal
}

# outputs on li1 stubs from the inverter nfet drains to the grid point
# outside them
foreach rail [outputs] {
    lassign $rail net drain x y
    draw::rect locali [expr {min($drain, $x) - 0.085}] [expr {$y - 0.085}] \
        [expr {max($drain, $x) + 0.085}] [expr {$y + 0.085}]
    if {$y > 0.975} {
        draw::rect locali [expr {$drain - 0.085}] 0.645 [expr {$drain + 0.085}] [expr {$y + 0.085}]
    }
    if {[dict exists $pins $net]} {
        grid_pin $net locali $x $y output signal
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
