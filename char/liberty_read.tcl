# Liberty reader: groups, attributes and table look-up

package provide liberty_read 1.0

namespace eval liberty_read {}

# text to tokens, each {kind text line newline}
proc liberty_read::tokens {text path} {
    set tokens {}
    set position 0
    set line 1
    set newline 1
    set length [string length $text]
    while {$position < $length} {
        if {[regexp -start $position -indices {\A(?:(?!\n)\s)+} $text span]} {
            set position [expr {[lindex $span 1] + 1}]
            continue
        }
        set char [string index $text $position]
        set pair [string range $text $position [expr {$position + 1}]]

        if {$char eq "\n"} {
            incr line
            set newline 1
            incr position
        } elseif {$char eq "\\"} {
            # a backslash only continues the line
            if {![regexp -start $position -indices {\A\\[ \t\r]*\n} $text span]} {
                error "$path:$line: stray backslash"
            }
            incr line
            set position [expr {[lindex $span 1] + 1}]
        } elseif {$pair eq "/*"} {
            set end [string first "*/" $text [expr {$position + 2}]]
            if {$end < 0} {
                error "$path:$line: comment is not closed"
            }
            set skipped [regexp -all {\n} [string range $text $position $end]]
            if {$skipped} {
                incr line $skipped
                set newline 1
            }
            set position [expr {$end + 2}]
        } elseif {$pair eq "//"} {
            set end [string first "\n" $text $position]
            set position [expr {$end < 0 ? $length : $end}]
        } elseif {$char eq "\""} {
            set end [string first "\"" $text [expr {$position + 1}]]
            if {$end < 0} {
                error "$path:$line: string is not closed"
            }
            set body [string range $text [expr {$position + 1}] [expr {$end - 1}]]
            lappend tokens [list string [regsub -all {\\[ \t\r]*\n} $body " "] $line $newline]
            incr line [regexp -all {\n} $body]
            set newline 0
            set position [expr {$end + 1}]
        } elseif {[string first $char "(){}:;,"] >= 0} {
            lappend tokens [list punct $char $line $newline]
            set newline 0
            incr position
        } else {
            if {![regexp -start $position -indices {\A(?:[^\s(){}:;,"\\/]|/(?![*/]))+} $text span]} {
                error "$path:$line: unexpected character '$char'"
            }
            lappend tokens [list word [string range $text {*}$span] $line $newline]
            set newline 0
            set position [expr {[lindex $span 1] + 1}]
        }
    }
    return $tokens
}

# parser state
namespace eval liberty_read {
    variable Tokens {}
    variable At 0
    variable Path ""
}

proc liberty_read::peek {} {
    variable Tokens
    variable At
    lindex $Tokens $At
}

proc liberty_read::fail {message} {
    variable Path
    set token [peek]
    if {$token eq ""} {
        error "$Path: $message at the end of the file"
    }
    error "$Path:[lindex $token 2]: $message"
}

proc liberty_read::punct {char} {
    set token [peek]
    expr {[lindex $token 0] eq "punct" && [lindex $token 1] eq $char}
}

proc liberty_read::take {} {
    variable At
    set token [peek]
    incr At
    return $token
}

# comma-separated arguments up to the closing parenthesis
proc liberty_read::arguments {} {
    take
    set arguments {}
    set parts {}
    while {![punct ")"]} {
        set token [peek]
        if {$token eq ""} {
            fail "missing ')'"
        }
        lassign $token kind text
        if {$kind eq "punct" && $text ne ","} {
            fail "unexpected '$text' in arguments"
        }
        take
        if {$kind eq "punct"} {
            lappend arguments [join $parts " "]
            set parts {}
        } else {
            lappend parts $text
        }
    }
    take
    if {[llength $parts] || [llength $arguments]} {
        lappend arguments [join $parts " "]
    }
    return $arguments
}

# statements up to a closing brace, or to the end at the top
proc liberty_read::statements {group top} {
    while {1} {
        set token [peek]
        if {$token eq ""} {
            if {!$top} {
                fail "missing '\}' of [dict get $group kind] group from line [dict get $group line]"
            }
            return $group
        }
        if {[punct "\}"]} {
            if {$top} {
                fail "unexpected '\}' at the top"
            }
            take
            return $group
        }
        if {[punct ";"]} {
            take
            continue
        }
        lassign $token kind name line
        if {$kind ne "word"} {
            fail "expected a name, not '$name'"
        }
        take

        if {[punct ":"]} {
            # simple attribute, ended by a semicolon, a brace or a new line
            take
            set words {}
            while {[set token [peek]] ne "" && ![punct ";"] && ![punct "\}"]
                    && !([llength $words] && [lindex $token 3])} {
                if {[lindex $token 0] eq "punct"} {
                    fail "unexpected '[lindex $token 1]' in the value of $name"
                }
                lappend words [lindex [take] 1]
            }
            if {![llength $words]} {
                fail "$name has no value"
            }
            dict set group simple $name [join $words " "]
        } elseif {[punct "("]} {
            set arguments [arguments]
            if {[punct "\{"]} {
                take
                set child [dict create kind $name args $arguments line $line simple {} complex {} groups {}]
                dict lappend group groups [statements $child 0]
            } else {
                dict set group complex $name $arguments
            }
        } else {
            fail "expected ':' or '(' after $name, not '[lindex [peek] 1]'"
        }
    }
}

# parsed library group of a Liberty file
proc liberty_read::read {path} {
    variable Tokens
    variable At
    variable Path
    if {![file isfile $path]} {
        error "$path: no such Liberty file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set Path $path
    set Tokens [tokens $text $path]
    set At 0
    set top [statements [dict create kind "" args {} line 0 simple {} complex {} groups {}] 1]
    set libraries [children $top library]
    if {[llength $libraries] != 1} {
        error "$path: expected one library group, found [llength $libraries]"
    }
    set library [lindex $libraries 0]
    dict set library path $path
    dict set library units [units $library]
    return $library
}

proc liberty_read::children {group kind} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child kind] eq $kind} {
            lappend found $child
        }
    }
    return $found
}

proc liberty_read::attribute {group name} {
    if {[dict exists $group simple $name]} {
        return [dict get $group simple $name]
    }
    return ""
}

proc liberty_read::complex {group name} {
    if {[dict exists $group complex $name]} {
        return [dict get $group complex $name]
    }
    return ""
}

proc liberty_read::cell {library name} {
    foreach cell [children $library cell] {
        if {[lindex [dict get $cell args] 0] eq $name} {
            return $cell
        }
    }
    error "[dict get $library path]: no cell $name"
}

# pin groups of a cell that name the pin, as several can share one group
proc liberty_read::pins {cell name} {
    set found {}
    foreach pin [children $cell pin] {
        if {$name in [dict get $pin args]} {
            lappend found $pin
        }
    }
    return $found
}

# time unit in ns, load unit in pF
proc liberty_read::units {library} {
    set path [dict get $library path]
    set time [attribute $library time_unit]
    if {![regexp {^\s*([0-9.]+)\s*(fs|ps|ns|us)\s*$} $time -> count prefix] || ![string is double -strict $count]} {
        error "$path: no time_unit or an unknown one ('$time')"
    }
    set load [complex $library capacitive_load_unit]
    lassign $load count_load prefix_load
    if {[llength $load] != 2 || ![string is double -strict $count_load]
            || [set prefix_load [string tolower [string trim $prefix_load]]] ni {ff pf nf}} {
        error "$path: no capacitive_load_unit or an unknown one ('[join $load {, }]')"
    }
    set time_scale [dict get {fs 1e-6 ps 1e-3 ns 1.0 us 1e3} $prefix]
    set load_scale [dict get {ff 1e-3 pf 1.0 nf 1e3} $prefix_load]
    dict create time [expr {$count * $time_scale}] load [expr {$count_load * $load_scale}]
}

proc liberty_read::numbers {text where} {
    set found {}
    foreach word [regexp -all -inline {[^,\s]+} $text] {
        if {![string is double -strict $word]} {
            error "$where: '$word' is not a number"
        }
        lappend found $word
    }
    return $found
}

# table group to {axes {{variable index} ...} values nested-list}
proc liberty_read::table {library group where} {
    set template_name [lindex [dict get $group args] 0]
    set variables {}
    set indexes {}
    if {$template_name ni {"" scalar}} {
        set template ""
        foreach candidate [concat [children $library lu_table_template] [children $library power_lut_template]] {
            if {[lindex [dict get $candidate args] 0] eq $template_name} {
                set template $candidate
            }
        }
        if {$template eq ""} {
            error "$where: no lu_table_template or power_lut_template $template_name"
        }
        foreach number {1 2 3} {
            set variable [attribute $template variable_$number]
            if {$variable eq ""} {
                break
            }
            if {$number == 3} {
                error "$where: three-variable tables are not read"
            }
            lappend variables $variable
            lappend indexes [complex $template index_$number]
        }
    }

    # indexes given in the table group override the template
    set axes {}
    foreach variable $variables index $indexes number {1 2} {
        if {$variable eq ""} {
            continue
        }
        if {[dict exists $group complex index_$number]} {
            set index [complex $group index_$number]
        }
        set points [numbers [join $index ","] "$where index_$number"]
        if {![llength $points]} {
            error "$where: no index_$number"
        }
        foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
            if {$high <= $low} {
                error "$where: index_$number is not increasing"
            }
        }
        lappend axes [list $variable $points]
    }

    if {![dict exists $group complex values]} {
        error "$where: no values"
    }
    set rows [complex $group values]
    switch [llength $axes] {
        0 {
            set values [numbers [join $rows ","] "$where values"]
            if {[llength $values] != 1} {
                error "$where: a scalar table holds [llength $values] values"
            }
            set values [lindex $values 0]
        }
        1 {
            set values [numbers [join $rows ","] "$where values"]
            set expected [llength [lindex $axes 0 1]]
            if {[llength $values] != $expected} {
                error "$where: [llength $values] values for $expected index points"
            }
        }
        2 {
            set expected_rows [llength [lindex $axes 0 1]]
            set expected_columns [llength [lindex $axes 1 1]]
            if {[llength $rows] != $expected_rows} {
                error "$where: [llength $rows] rows of values for $expected_rows points of index_1"
            }
            set values {}
            foreach row $rows {
                set numbers [numbers $row "$where values"]
                if {[llength $numbers] != $expected_columns} {
                    error "$where: a row of [llength $numbers] values for $expected_columns points of index_2"
                }
                lappend values $numbers
            }
        }
    }
    dict create axes $axes values $values
}

# least and greatest value of a table
proc liberty_read::range {table} {
    set all [concat {*}[dict get $table values]]
    list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]
}

# lower index and fraction of x on one axis
proc liberty_read::bracket {points x variable where} {
    set first [lindex $points 0]
    set last [lindex $points end]

    # Unit scaling can leave a point on a grid line a rounding error off it,
    # so a relative slack of 1e-9 is allowed at the ends.
    set slack [expr {1e-9 * max(abs($first), abs($last))}]
    if {$x < $first - $slack || $x > $last + $slack} {
        error "$where: $variable [format %g $x] lies outside the table's [format %g $first] to [format %g $last]"
    }
    set count [llength $points]
    for {set i 0} {$i < $count - 1} {incr i} {
        set low [lindex $points $i]
        set high [lindex $points $i+1]
        if {$x <= $low + $slack} {
            return [list $i 0.0]
        }
        if {$x < $high - $slack} {
            return [list $i [expr {($x - $low) / ($high - $low)}]]
        }
    }
    list [expr {$count - 1}] 0.0
}

proc liberty_read::blend {values brackets} {
    if {![llength $brackets]} {
        return $values
    }
    lassign [lindex $brackets 0] low fraction
    set rest [lrange $brackets 1 end]
    set below [blend [lindex $values $low] $rest]
    if {$fraction == 0.0} {
        return $below
    }
    set above [blend [lindex $values $low+1] $rest]
    expr {$below + $fraction * ($above - $below)}
}

# linear or bilinear look-up at a point {variable value ...}, never beyond the grid
proc liberty_read::lookup {table point where} {
    set brackets {}
    foreach axis [dict get $table axes] {
        lassign $axis variable points
        if {![dict exists $point $variable]} {
            error "$where: no look-up value for $variable"
        }
        lappend brackets [bracket $points [dict get $point $variable] $variable $where]
    }
    blend [dict get $table values] $brackets
}
