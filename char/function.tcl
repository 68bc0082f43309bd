# Liberty boolean functions

namespace eval function {}

# Split a function into operator, name and constant tokens
proc function::tokens {text} {
    set tokens {}
    set rest $text
    while {[set rest [string trimleft $rest]] ne ""} {
        if {[regexp {^[A-Za-z_][A-Za-z0-9_\[\]]*} $rest token]} {
            lappend tokens [list name $token]
        } elseif {[regexp {^[01]} $rest token]} {
            lappend tokens [list constant $token]
        } elseif {[regexp {^[!'^&*|+()]} $rest token]} {
            lappend tokens [list op $token]
        } else {
            error "function \"$text\": cannot read \"[string range $rest 0 9]\""
        }
        set rest [string range $rest [string length $token] end]
    }
    return $tokens
}

# Translate a function into a Tcl expression over the array "level"
proc function::compile {text} {
    variable tokens [tokens $text]
    variable at 0
    variable source $text
    if {![llength $tokens]} {
        error "function is empty"
    }
    set result [ParseOr]
    if {$at < [llength $tokens]} {
        error "function \"$text\": unexpected \"[lindex $tokens $at 1]\""
    }
    return $result
}

proc function::Peek {} {
    variable tokens
    variable at
    return [lindex $tokens $at]
}

proc function::ParseOr {} {
    variable at
    set terms [list [ParseAnd]]
    while {[Peek] in {{op |} {op +}}} {
        incr at
        lappend terms [ParseAnd]
    }
    return [Join $terms ||]
}

# Juxtaposed operands are ANDed, as Liberty allows
proc function::ParseAnd {} {
    variable at
    set terms [list [ParseXor]]
    while 1 {
        set token [Peek]
        if {$token in {{op &} {op *}}} {
            incr at
        } elseif {!([lindex $token 0] in {name constant} || $token in {{op !} {op (}})} {
            break
        }
        lappend terms [ParseXor]
    }
    return [Join $terms &&]
}

proc function::ParseXor {} {
    variable at
    set terms [list [ParseUnary]]
    while {[Peek] eq {op ^}} {
        incr at
        lappend terms [ParseUnary]
    }
    return [Join $terms ^]
}

proc function::ParseUnary {} {
    variable at
    if {[Peek] eq {op !}} {
        incr at
        return "!([ParseUnary])"
    }
    set result [ParsePrimary]
    while {[Peek] eq {op '}} {
        incr at
        set result "!($result)"
    }
    return $result
}

proc function::ParsePrimary {} {
    variable at
    variable source
    lassign [Peek] type token
    incr at
    switch -- $type {
        name {
            return "\$level($token)"
        }
        constant {
            return $token
        }
    }
    if {$token eq "("} {
        set inner [ParseOr]
        if {[Peek] ne {op )}} {
            error "function \"$source\": missing \")\""
        }
        incr at
        return "($inner)"
    }
    if {$token eq ""} {
        error "function \"$source\" ends early"
    }
    error "function \"$source\": unexpected \"$token\""
}

proc function::Join {terms operator} {
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return "([join $terms " $operator "])"
}

# List the pin names that a function reads
proc function::names {text} {
    set found {}
    foreach token [tokens $text] {
        lassign $token type value
        if {$type eq "name" && $value ni $found} {
            lappend found $value
        }
    }
    return $found
}

# Evaluate a function for a dict of pin levels (0 or 1)
proc function::evaluate {text levels} {
    set code [compile $text]
    foreach name [names $text] {
        if {![dict exists $levels $name]} {
            error "function \"$text\" reads $name, which has no level"
        }
        set level($name) [expr {[dict get $levels $name] ? 1 : 0}]
    }
    return [expr "($code) ? 1 : 0"]
}

# Write a state as a Liberty condition, such as "!A&B"
proc function::condition {levels} {
    set terms {}
    dict for {name level} $levels {
        lappend terms [expr {$level ? $name : "!$name"}]
    }
    return [join $terms &]
}

# Every assignment of 0 and 1 to the names, the first name slowest
proc function::states {names} {
    set states [list {}]
    foreach name $names {
        set next {}
        foreach state $states {
            lappend next [dict merge $state [list $name 0]] [dict merge $state [list $name 1]]
        }
        set states $next
    }
    return $states
}
