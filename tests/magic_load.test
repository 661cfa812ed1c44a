# Tests of the committed layouts as Magic loads them

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech magic draw.tcl]

# batch Magic on a script of LINES, run in FOLDER; returns what it printed
proc magic_batch {folder lines} {
    global env
    set script [file join [temporaryDirectory] magic_batch_[pid].tcl]
    set channel [open $script w]
    puts $channel [join [concat $lines [list "quit -noprompt"]] \n]
    close $channel
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1} output]
    cd $here
    file delete $script
    if {$failed} {
        error "magic_load: Magic failed in $folder: $output"
    }
    return $output
}

# Load CELL from FOLDER in a batch Magic; returns a dict of the warnings
# Magic printed about mask hints and the hints it holds afterwards
proc load_cell {folder cell} {
    set path [file join $folder $cell.mag]
    if {![file readable $path]} {
        error "magic_load: no layout $path"
    }
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    if {$first ne "magic"} {
        error "magic_load: $path is not a Magic layout"
    }

    set output [magic_batch $folder [list "load $cell" {foreach item [property] {
        if {[string match MASKHINTS_* [lindex $item 0]]} {puts "hint $item"}
    }} "puts loaded"]]
    if {![regexp "\nCell $cell read from " "\n$output"] || ![regexp {\nloaded\n?$} $output]
            || [regexp -line {^(Creating new cell|File .* contained format error|Cell .* has technology .*)$} $output]} {
        error "magic_load: Magic did not read $path:\n$output"
    }

    set warnings {}
    set hints [dict create]
    foreach line [split $output \n] {
        if {[string match -nocase *mask-hint* $line]} {
            lappend warnings $line
        } elseif {[regexp {^hint (MASKHINTS_\S+) (.*)$} $line -> name value]} {
            dict set hints $name $value
        }
    }
    dict create warnings $warnings hints $hints
}

# hints as a file writes them
proc file_hints {path} {
    set hints [dict create]
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        if {[regexp {^string (MASKHINTS_\S+) (.*)$} $line -> name value]} {
            dict set hints $name $value
        }
    }
    close $channel
    return $hints
}

# a layout of one metal1 box with the given properties section
proc small_layout {name properties} {
    set folder [file join [temporaryDirectory] magic_load_case]
    file mkdir $folder
    set channel [open [file join $folder $name.mag] w]
    puts $channel "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1797708667"
    puts $channel "<< metal1 >>\nrect 0 0 100 100"
    puts $channel "<< properties >>\n$properties<< end >>"
    close $channel
    return $folder
}

# the committed layouts
foreach cell {sc16_dpfa_1 sc16_dpdly_1 sc16_dpand2_1 sc16_inv_2 sc16_tap_1} {
    test hints-whole-$cell "$cell: Magic holds every mask hint of the file" -body {
        set loaded [load_cell [file join $root mag] $cell]
        set written [file_hints [file join $root mag $cell.mag]]
        set result {}
        foreach name [lsort [dict keys $written]] {
            lappend result $name [expr {[dict exists $loaded hints $name]
                && [draw::boxes [dict get $loaded hints $name]] eq [draw::boxes [dict get $written $name]]}]
        }
        list [dict size $written] $result
    } -result [list 2 {MASKHINTS_NSDM 1 MASKHINTS_PSDM 1}]

    # Magic 8.3.629 prints this warning once for every complete box of a
    # MASKHINTS_ line, also on the kit's own cells and on a file it saved
    # itself (signoff/pending, brief:miss:magic_hint_warning)
    test hints-quiet-$cell "$cell: loads with no mask-hint warning" -constraints knownMiss -body {
        dict get [load_cell [file join $root mag] $cell] warnings
    } -result {}
}

# the loader itself
test load-no-hints {a layout without hints loads quietly} -body {
    set folder [small_layout quiet "string LEFclass CORE\n"]
    load_cell $folder quiet
} -result {warnings {} hints {}}

test load-hint-warning {a hint of five values is reported} -body {
    set folder [small_layout loud "string MASKHINTS_NSDM 0 0 100 50 7\n"]
    set loaded [load_cell $folder loud]
    list [llength [dict get $loaded warnings]] [dict get $loaded hints]
} -result {1 {MASKHINTS_NSDM {0 0 100 50}}}

test load-kit-cell {the kit's tap cell gives the same warning} -body {
    global env
    set folder [file join [temporaryDirectory] magic_load_kit]
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag sky130_fd_sc_hd__tapvpwrvgnd_1.mag] $folder
    set loaded [load_cell $folder sky130_fd_sc_hd__tapvpwrvgnd_1]
    list [llength [dict get $loaded warnings]] [dict size [dict get $loaded hints]]
} -cleanup {
    file delete -force $folder
} -result {2 2}

test load-missing {a missing layout fails} -body {
    load_cell [file join [temporaryDirectory] magic_load_case] nothere
} -returnCodes error -match glob -result {magic_load: no layout *nothere.mag}

test load-garbled {a file that is not a layout fails} -setup {
    set folder [file join [temporaryDirectory] magic_load_case]
    file mkdir $folder
    set channel [open [file join $folder garbled.mag] w]
    puts $channel "garbage\n<< end >>"
    close $channel
} -body {
    load_cell $folder garbled
} -returnCodes error -match glob -result {magic_load: * is not a Magic layout}

test load-cut {a layout cut inside a box is not read} -setup {
    set folder [file join [temporaryDirectory] magic_load_case]
    file mkdir $folder
    set channel [open [file join $folder cut.mag] w]
    puts $channel "magic\ntech sky130A\n<< metal1 >>\nrect 0 0"
    close $channel
} -body {
    load_cell $folder cut
} -returnCodes error -match glob -result {magic_load: Magic did not read *}

test load-kit-name {a layout of another kit is not read} -setup {
    set folder [file join [temporaryDirectory] magic_load_case]
    file mkdir $folder
    set channel [open [file join $folder other.mag] w]
    puts $channel "magic\ntech nokit\n<< metal1 >>\nrect 0 0 100 100\n<< end >>"
    close $channel
} -body {
    load_cell $folder other
} -returnCodes error -match glob -result {magic_load: Magic did not read *}

# the shared save step of the draw scripts, in a batch Magic; the box is
# 101 internal units wide, so that Magic keeps the internal grid in the file
proc save_small {hints} {
    global root
    set folder [file join [temporaryDirectory] magic_save]
    file delete -force $folder
    file mkdir $folder
    set output [magic_batch $folder [list \
        "source [list [file join $root tech magic draw.tcl]]" \
        "snap internal" "tech unlock *" "cellname rename (UNNAMED) small" \
        "draw::paint_box metal1 0 0 0.505 0.5" \
        "if {\[catch {draw::save_generated small [list $folder] mag/draw/small.tcl [list $hints]} message\]} {puts \"save failed: \$message\"}"]]
    if {[regexp -line {^save failed: (.*)$} $output -> message]} {
        file delete -force $folder
        error $message
    }
    set channel [open [file join $folder small.mag] r]
    set text [read $channel]
    close $channel
    file delete -force $folder
    return $text
}

test save-hints {hints reach the saved file, header line and stamp pinned} -body {
    set text [save_small {MASKHINTS_NSDM {0 0 100 50} MASKHINTS_PSDM {0 50 100 100 0 0 10 10}}]
    list [regexp -line {^string MASKHINTS_NSDM 0 0 100 50$} $text] \
        [regexp -line {^string MASKHINTS_PSDM (.*)$} $text -> psdm] [draw::boxes $psdm] \
        [string range $text 0 [string first "\ntech" $text]] \
        [regexp -line "^timestamp $draw::timestamp\$" $text]
} -result [list 1 1 {{0 0 10 10} {0 50 100 100}} "magic\n# generated by mag/draw/small.tcl (make draw), do not edit\n" 1]

test save-hint-short {a hint one value short of a box fails} -body {
    save_small {MASKHINTS_NSDM {0 0 100}}
} -returnCodes error -result {draw: mask hint MASKHINTS_NSDM needs four coordinates a box, not '0 0 100'}

test save-hint-long {a hint one value past a box fails} -body {
    save_small {MASKHINTS_NSDM {0 0 100 50 7}}
} -returnCodes error -result {draw: mask hint MASKHINTS_NSDM needs four coordinates a box, not '0 0 100 50 7'}

test save-hint-empty {an empty hint fails} -body {
    save_small {MASKHINTS_NSDM {}}
} -returnCodes error -result {draw: mask hint MASKHINTS_NSDM needs four coordinates a box, not ''}

test save-hint-text {a hint Magic cannot hold fails} -body {
    save_small {MASKHINTS_NSDM {0 0 ab 50}}
} -returnCodes error -match glob -result {draw: Magic holds mask hint MASKHINTS_NSDM as *}

file delete -force [file join [temporaryDirectory] magic_load_case]
cleanupTests
