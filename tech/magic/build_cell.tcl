# Magic batch: GDS, LEF and DRC report of one cell
# Environment: CELL, and BUILD (the build folder, relative to mag/)

proc fail {message} {
    puts stderr "build_cell: $message"
    exit 1
}

if {![info exists ::env(CELL)] || ![info exists ::env(BUILD)]} {
    fail "CELL and BUILD must be set"
}
set cell $::env(CELL)
set build $::env(BUILD)
if {![file readable $cell.mag]} {
    fail "no layout $cell.mag in [pwd]"
}

if {[catch {
    foreach folder {gds lef drc} {
        file mkdir $build/$folder
    }
    load $cell
    if {[cellname list self] ne $cell} {
        error "loaded [cellname list self] instead of $cell"
    }

    # full rule deck
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    set report [open $build/drc/$cell.rpt w]
    puts $report "cell $cell"
    puts $report "style drc(full)"
    foreach {why boxes} [drc listall why] {
        foreach box $boxes {
            puts $report "error \"$why\" [join $box { }]"
        }
    }
    puts $report "total $count"
    close $report

    gds write $build/gds/$cell.gds
    lef write $build/lef/$cell.lef
} message]} {
    fail $message
}
exit 0
