# Energy balance figures and ngspice measurement parsing for the sc16 benches

package provide stats 1.0

namespace eval stats {
    namespace export read_measures require energies mean sigma ned nsd
}

# ngspice batch log to a dict of measure name to value. With failedName, a
# failed measure is listed in that variable instead of raising an error.
proc stats::read_measures {path {failedName ""}} {
    if {$failedName ne ""} {
        upvar $failedName failed
        set failed {}
    }
    if {![file isfile $path]} {
        error "stats: no measurement file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values [dict create]
    set inside 0
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "Measurements for *" $line]} {
            set inside 1
            continue
        }
        if {!$inside || $line eq ""} {
            continue
        }
        if {[string match "Total analysis time*" $line]} {
            set inside 0
            continue
        }
        if {[regexp {^Error: measure\s+(\S+)} $line -> name]} {
            if {$failedName eq ""} {
                error "stats: measure $name failed in $path"
            }
            if {$name ni $failed} {
                lappend failed $name
            }
            continue
        }
        if {[string match "*failed!" $line]} {
            if {$failedName eq "" || ![regexp {^\.meas\S*\s+\S+\s+(\S+)\s} $line -> name]} {
                error "stats: failed measure in $path: $line"
            }
            if {$name ni $failed} {
                lappend failed $name
            }
            continue
        }
        if {![regexp "^(\[A-Za-z_\]\[A-Za-z0-9_\]*)\\s*=\\s*($number)(\\s+\\S+=.*)?\$" $line -> name value]} {
            error "stats: unparsed line in $path: $line"
        }
        if {[dict exists $values $name]} {
            error "stats: measure $name appears twice in $path"
        }
        dict set values $name [expr {double($value)}]
    }
    if {[dict size $values] == 0} {
        error "stats: no measurements in $path"
    }
    return $values
}

# Value of each name, in order, or an error for the first one missing
proc stats::require {values names} {
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "stats: measure $name missing"
        }
        lappend result [dict get $values $name]
    }
    return $result
}

# Supply charges (C, as integrated, negative when drawn) to energies in fJ
proc stats::energies {charges vdd} {
    if {[llength $charges] == 0} {
        error "stats: no charges"
    }
    if {$vdd <= 0} {
        error "stats: supply $vdd is not positive"
    }
    set result {}
    foreach charge $charges {
        if {![string is double -strict $charge]} {
            error "stats: charge '$charge' is not a number"
        }
        set energy [expr {-$charge * $vdd * 1e15}]
        if {$energy <= 0} {
            error "stats: energy $energy fJ is not positive"
        }
        lappend result $energy
    }
    return $result
}

proc stats::check {values} {
    if {[llength $values] == 0} {
        error "stats: empty list"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "stats: '$value' is not a number"
        }
        if {$value <= 0} {
            error "stats: energy $value is not positive"
        }
    }
}

proc stats::mean {values} {
    check $values
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Population deviation, because the bench covers every transition once
proc stats::sigma {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# Normalized energy deviation in percent
proc stats::ned {values} {
    check $values
    set low [lindex $values 0]
    set high $low
    foreach value $values {
        if {$value < $low} { set low $value }
        if {$value > $high} { set high $value }
    }
    return [expr {100.0 * ($high - $low) / $high}]
}

# Normalized standard deviation in percent
proc stats::nsd {values} {
    return [expr {100.0 * [sigma $values] / [mean $values]}]
}
