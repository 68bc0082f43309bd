# Boundary searches of constraint arcs

# A search looks for the greatest x (ps) at which a probe still ends on the
# early side, given that every x below that boundary does and none above it.
# Each probe ends captured (the new level), late (the aimed level, but with
# the output moving later than the case allows), kept (the old level) or
# disturbed (neither rail). The early side is a list of outcomes (side), by
# default captured alone. The history is a list of {x outcome}.
namespace eval search {
    # Least bracket (ps), or this share of the boundary, whichever is larger
    variable least 2.0
    variable share 0.02
    # First step of the gallop from the seed (ps), and the limits on x
    variable step 8.0
    variable early -8000.0
    variable late 8000.0
    # Most probes of one search
    variable probes 30
}

proc search::tolerance {value} {
    variable least
    variable share
    return [expr {max($least, $share * abs($value))}]
}

# The greatest x on the early side and the least other x, with a check that
# no outcome of the early side lies above one of the other
proc search::ends {history {side {captured}}} {
    set captured ""
    set missed ""
    foreach item $history {
        lassign $item x outcome
        if {$outcome ni {captured late kept disturbed}} {
            error "probe at $x ps ended \"$outcome\", which is no outcome"
        }
        if {$outcome in $side} {
            if {$captured eq "" || $x > $captured} {
                set captured $x
            }
        } elseif {$missed eq "" || $x < $missed} {
            set missed $x
        }
    }
    if {$captured ne "" && $missed ne "" && $captured > $missed} {
        error "a probe at $captured ps ended on the early side after one at $missed ps did not, so the outcome is not monotonic"
    }
    return [list $captured $missed]
}

# The x of the next probe, or "" when the bracket is narrow enough. The
# gallop starts with the given step, or the default one. A ceiling is the
# greatest x that a deck can apply. A capture there ends the search, because
# every x above it gives the same deck.
proc search::next {history seed {first ""} {ceiling ""} {side {captured}}} {
    variable early
    variable probes
    set step $search::step
    set late $search::late
    if {$ceiling ne ""} {
        set late [expr {min($late, $ceiling)}]
    }
    if {![llength $history]} {
        return [expr {min(max($seed, $early), $late)}]
    }
    if {[llength $history] >= $probes} {
        error "no boundary within [llength $history] probes"
    }
    lassign [ends $history $side] captured missed
    set count [llength $history]
    if {$first ne ""} {
        set step $first
    }

    # Gallop away from the seed until the outcome flips
    if {$missed eq ""} {
        if {$captured >= $late && $ceiling ne ""} {
            return ""
        }
        if {$captured >= $late} {
            error "a probe at $late ps still ended on the early side, so the bracket $early to $late ps does not hold the boundary"
        }
        return [expr {min($captured + $step * 2 ** ($count - 1), $late)}]
    }
    if {$captured eq ""} {
        if {$missed <= $early} {
            error "a probe at $early ps did not end on the early side, so the bracket $early to $late ps does not hold the boundary"
        }
        return [expr {max($missed - $step * 2 ** ($count - 1), $early)}]
    }

    # Halve the bracket
    if {$missed - $captured <= [tolerance $captured]} {
        return ""
    }
    return [expr {round(5 * ($captured + $missed)) / 10.0}]
}

# The boundary of a finished search: the greatest x on the early side, the
# least x on the other, and the outcome there. A search that captured at its
# ceiling ends there, with no miss.
proc search::result {history {ceiling ""} {side {captured}}} {
    lassign [ends $history $side] captured missed
    if {$ceiling ne "" && $missed eq "" && $captured ne "" && $captured >= $ceiling} {
        return [list $captured "" ceiling]
    }
    if {$captured eq "" || $missed eq ""} {
        error "the search ended without a bracket"
    }
    if {$missed - $captured > [tolerance $captured]} {
        error "the search ended with a bracket of [expr {$missed - $captured}] ps"
    }
    foreach item $history {
        if {[lindex $item 0] == $missed} {
            set outcome [lindex $item 1]
        }
    }
    return [list $captured $missed $outcome]
}

# Judge an output level against the new and the old rail, within 10% of VDD
proc search::outcome {low high new old vdd} {
    set margin [expr {0.1 * $vdd}]
    foreach {name level} [list captured $new kept $old] {
        set rail [expr {$level * $vdd}]
        if {abs($low - $rail) <= $margin && abs($high - $rail) <= $margin} {
            return $name
        }
    }
    return disturbed
}
