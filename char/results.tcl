# ngspice output

namespace eval results {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable fatal {^\s*(?:error|fatal)\y|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|is not a valid .* line|undefined parameter|unable to open|too (?:few|many) parameters for subcircuit|could not find|singular matrix|failed!\s*$}
}

# Lines that make the run worthless, failed measures among them, except
# the failure of a measure named in optional
proc results::errors {text {optional {}}} {
    variable fatal
    set found {}
    foreach line [split $text \n] {
        if {[failed $line $optional]} {
            continue
        }
        if {[regexp -nocase -- $fatal $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Tell whether a line reports the failure of one of some measures, as
# "Error: measure  tq  when(WHEN) : out of interval" and then
# "meas tran tq when ... failed!"
proc results::failed {line names} {
    foreach name $names {
        if {[regexp -nocase "^\\s*error: measure\\s+$name\\s" $line]
                || [regexp -nocase "^\\s*meas\\s+\\S+\\s+$name\\s.*failed!\\s*\$" $line]} {
            return 1
        }
    }
    return 0
}

# Read the measures of each point.
# A point starts at the line "point KEY" that the deck echoes. Every measure
# must then appear once as "NAME = NUMBER", which ngspice may follow with its
# own fields such as "targ= trig=". A measure in optional may fail, and is
# then missing from its point.
proc results::parse {text points measures {optional {}}} {
    variable number
    set found [errors $text $optional]
    if {[llength $found]} {
        error "ngspice reported: [join [lrange $found 0 2] {; }]"
    }

    set values [dict create]
    set point ""
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[regexp {^point\s+(\S+)\s*$} $line -> key]} {
            if {$key ni $points} {
                error "line $row: unexpected point \"$key\""
            }
            if {[dict exists $values $key]} {
                error "line $row: point $key appears twice"
            }
            set point $key
            dict set values $point {}
            continue
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=} $line -> name] || ($name ni $measures && $name ni $optional)} {
            continue
        }
        set field "\\s+\[a-z\]+=\\s*$number"
        if {![regexp -- "^\\s*$name\\s*=\\s*($number)(?:$field)*\\s*\$" $line -> value]} {
            error "line $row: cannot read \"[string trim $line]\""
        }
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "line $row: $name is no finite number"
        }
        if {$point eq ""} {
            error "line $row: $name comes before any point"
        }
        if {[dict exists $values $point $name]} {
            error "line $row: $name appears twice at point $point"
        }
        dict set values $point $name $value
    }

    foreach key $points {
        foreach name $measures {
            if {![dict exists $values $key $name]} {
                error "no $name at point $key"
            }
        }
    }
    return $values
}

# CPU seconds of the children, from the second line of the shell's "times"
proc results::cpu {text} {
    set lines [split [string trim $text] \n]
    set pattern {^\s*([0-9]+)m([0-9.]+)s\s+([0-9]+)m([0-9.]+)s\s*$}
    if {[llength $lines] < 2 || ![regexp $pattern [lindex $lines end] -> user_minutes user_seconds system_minutes system_seconds]} {
        error "cannot read the CPU time from \"[join $lines { / }]\""
    }
    return [expr {60 * ($user_minutes + $system_minutes) + $user_seconds + $system_seconds}]
}
