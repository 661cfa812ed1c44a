# Cell descriptions, Liberty expressions and side states
namespace eval cell {}

proc cell::read_file {path what} {
    if {![file readable $path]} {
        error "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc cell::load {path} {
    if {![file readable $path]} {
        error "cell description $path is missing"
    }
    set description [uplevel #0 [list source $path]]
    foreach key {name kind pairs clocks outputs supplies} {
        if {![dict exists $description $key]} {
            error "cell description $path has no $key"
        }
    }
    if {[dict get $description kind] eq "static"} {
        if {![dict exists $description inputs] || ![llength [dict get $description inputs]]} {
            error "cell description $path has no inputs"
        }
        dict for {output spec} [dict get $description outputs] {
            if {![dict exists $spec function]} {
                error "cell description $path gives no function of $output"
            }
        }
    }
    return $description
}

proc cell::data_pins {description} {
    set pins {}
    dict for {pair rails} [dict get $description pairs] {
        lappend pins {*}$rails
    }
    return $pins
}

# static cells list their inputs under inputs
proc cell::input_pins {description} {
    set pins [concat [data_pins $description] [dict get $description clocks]]
    if {[dict exists $description inputs]} {
        lappend pins {*}[dict get $description inputs]
    }
    return $pins
}

proc cell::output_pins {description} {
    dict keys [dict get $description outputs]
}

# Liberty expression, with a precharge output's evaluate pin in front
proc cell::liberty_function {description output} {
    set spec [dict get $description outputs $output]
    if {[dict get $description kind] eq "static"} {
        return [dict get $spec function]
    }
    return "[dict get $spec clock] & ([dict get $spec function])"
}

# value of a Liberty expression (& | ! ^ parentheses, 0 and 1) for a dict of pin levels
proc cell::evaluate {expression levels} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[&|!^()]|\S} $expression]
    set script ""
    foreach token $tokens {
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                if {![dict exists $levels $token]} {
                    error "expression \"$expression\" reads $token, which has no level"
                }
                append script " [expr {[dict get $levels $token] ? 1 : 0}]"
            }
            {^[01]$} {append script " $token"}
            {^&$} {append script " &&"}
            {^\|$} {append script " ||"}
            {^\^$} {append script " ^"}
            {^!$} {append script " !"}
            {^[()]$} {append script " $token"}
            default {error "expression \"$expression\" has an unknown token \"$token\""}
        }
    }
    if {[catch {expr $script} value]} {
        error "expression \"$expression\" cannot be read: $value"
    }
    return [expr {$value ? 1 : 0}]
}

# every pair at spacer, one or zero
proc cell::data_states {description} {
    set states [list [dict create]]
    dict for {pair rails} [dict get $description pairs] {
        lassign $rails true false
        set next {}
        foreach state $states {
            foreach {t f} {0 0 1 0 0 1} {
                lappend next [dict merge $state [dict create $true $t $false $f]]
            }
        }
        set states $next
    }
    return $states
}

proc cell::pair_of {description pin} {
    dict for {pair rails} [dict get $description pairs] {
        if {$pin in $rails} {
            return $pair
        }
    }
    error "$pin is not a data rail of [dict get $description name]"
}

proc cell::partner {description pin} {
    set rails [dict get $description pairs [pair_of $description $pin]]
    lindex $rails [expr {1 - [lsearch -exact $rails $pin]}]
}

proc cell::other_clocks {description clock} {
    lsearch -all -inline -exact -not [dict get $description clocks] $clock
}

# levels of the other evaluate pins, every combination
proc cell::clock_states {description clock} {
    set states [list [dict create]]
    foreach other [other_clocks $description $clock] {
        set next {}
        foreach state $states {
            foreach level {0 1} {
                lappend next [dict merge $state [dict create $other $level]]
            }
        }
        set states $next
    }
    return $states
}

# Side states of the evaluate and precharge arcs: data that raise the output.
proc cell::clock_side_states {description output} {
    set clock [dict get $description outputs $output clock]
    set function [dict get $description outputs $output function]
    set result {}
    foreach data [data_states $description] {
        if {![evaluate $function $data]} continue
        foreach others [clock_states $description $clock] {
            lappend result [dict merge $data $others]
        }
    }
    return $result
}

# Side states of a data arc: the pin's pair at spacer, the output low, and
# the output high once the pin rises.
proc cell::data_side_states {description output pin} {
    set clock [dict get $description outputs $output clock]
    set function [dict get $description outputs $output function]
    set partner [partner $description $pin]
    set result {}
    foreach data [data_states $description] {
        if {[dict get $data $pin] || [dict get $data $partner]} continue
        if {[evaluate $function $data]} continue
        if {![evaluate $function [dict replace $data $pin 1]]} continue
        foreach others [clock_states $description $clock] {
            lappend result [dict merge $data $others]
        }
    }
    return $result
}

# data rails whose rise can raise the output
proc cell::data_arcs {description output} {
    set pins {}
    foreach pin [data_pins $description] {
        if {[llength [data_side_states $description $output $pin]]} {
            lappend pins $pin
        }
    }
    return $pins
}

# kit corner names, such as tt_025C_1v80 and ss_n40C_1v60
proc cell::corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]+)$} $name -> process sign degrees volts hundredths]} {
        error "corner name \"$name\" is not of the form tt_025C_1v80"
    }
    set temp [scan $degrees %d]
    if {$sign eq "n"} {
        set temp [expr {-$temp}]
    }
    dict create name $name process $process temp $temp vdd [expr {$volts + [scan $hundredths %d] / 100.0}]
}

# every word of the pins, the first pin toggling fastest
proc cell::words {pins} {
    set words {}
    for {set word 0} {$word < (1 << [llength $pins])} {incr word} {
        set levels [dict create]
        set bit 0
        foreach pin $pins {
            dict set levels $pin [expr {($word >> $bit) & 1}]
            incr bit
        }
        lappend words $levels
    }
    return $words
}

# Side states of a static arc: levels of the other inputs in which the
# output follows the pin.
proc cell::static_side_states {description output pin} {
    set function [dict get $description outputs $output function]
    set others [lsearch -all -inline -exact -not [input_pins $description] $pin]
    set result {}
    foreach state [words $others] {
        if {[evaluate $function [dict replace $state $pin 0]] != [evaluate $function [dict replace $state $pin 1]]} {
            lappend result $state
        }
    }
    return $result
}

# Sense of a static arc: how the output moves when the pin rises, over
# every level of the other inputs.
proc cell::timing_sense {description output pin} {
    set function [dict get $description outputs $output function]
    set rises 0
    set falls 0
    foreach state [static_side_states $description $output $pin] {
        if {[evaluate $function [dict replace $state $pin 1]]} {
            set rises 1
        } else {
            set falls 1
        }
    }
    if {$rises && $falls} {
        return non_unate
    }
    if {$rises} {
        return positive_unate
    }
    if {$falls} {
        return negative_unate
    }
    error "$output of [dict get $description name] does not depend on $pin"
}
