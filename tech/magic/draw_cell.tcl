# Magic batch: redraw one generated layout
# Environment: CELL, and OUT (the output folder, relative to mag/)

if {![info exists ::env(CELL)] || ![info exists ::env(OUT)]} {
    puts stderr "draw_cell: CELL and OUT must be set"
    exit 1
}
if {[catch {source draw/$::env(CELL).tcl} message]} {
    puts stderr "draw_cell: $::env(CELL): $message"
    exit 1
}
exit 0
