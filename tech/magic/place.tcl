# Row placement for the mag/draw scripts
#
# A row is a list of islands read from the axis outward, for the left half
# of a mirror-symmetric cell. An island is {WIDTH DEVICE ITEMS}, where the
# items are {d NET c} (region with contacts), {d NET n} (bare region) and
# {g SIGNAL ?LENGTH?}. Distances d grow outward from the axis, and
# x = axis - d. A row whose first region lies on the axis gets half a
# region there, shared with its mirror image.

namespace eval place {
    variable contact_region 0.33
    variable bare_region 0.33
    variable end_region 0.29
    variable gap 0.27
}

# items with their extents: {d NET CONTACT D1 D2 CENTRE WIDTH}
# and {g SIGNAL LENGTH D1 D2 CENTRE WIDTH DEVICE}
proc place::layout {islands {start 0.0} {on_axis 1} {gaps {}}} {
    variable contact_region
    variable bare_region
    variable end_region
    variable gap

    set d $start
    set result {}
    set index 0
    foreach island $islands {
        lassign $island width device items
        if {$index > 0} {
            set extra [lindex $gaps [expr {$index - 1}]]
            set d [expr {$d + ($extra eq "" ? $gap : $extra)}]
        }
        set count [llength $items]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $items $i] kind name option
            if {$kind eq "d"} {
                if {$on_axis && $index == 0 && $i == 0} {
                    set length [expr {$contact_region / 2.0}]
                    set centre 0.0
                } elseif {$i == 0} {
                    set length $end_region
                    set centre [expr {$d + $length - 0.055 - 0.085}]
                } elseif {$i == $count - 1} {
                    set length $end_region
                    set centre [expr {$d + 0.055 + 0.085}]
                } else {
                    set length [expr {$option eq "c" ? $contact_region : $bare_region}]
                    set centre [expr {$d + $length / 2.0}]
                }
                lappend result [list d $name $option $d [expr {$d + $length}] $centre $width]
                set d [expr {$d + $length}]
            } elseif {$kind eq "g"} {
                set length [expr {$option eq "" ? 0.15 : $option}]
                lappend result [list g $name $length $d [expr {$d + $length}] \
                    [expr {$d + $length / 2.0}] $width $device]
                set d [expr {$d + $length}]
            } else {
                error "place: unknown item [lindex $items $i]"
            }
        }
        incr index
    }
    return $result
}
