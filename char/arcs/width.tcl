# Minimum pulse widths of flip-flop clocks and clears

namespace eval arcs::width {
    # Start of each search: x is the negated width (ps)
    variable seed -400.0
    # Slew of the pulse edges (ns). Sign-off checks pulses with 50 ps edges,
    # which need up to 16 ps more than 18.6 ps edges on the clear.
    variable slew 0.05
    # Edges of the running clock, each a period of twice the width, and the
    # greatest CLK-to-Q of its last edge over the table's
    variable cycles 3
    variable pushout 1.05
}

# The running clock is timed against the CLK-to-Q tables
proc arcs::width::needs {} {
    return rising_edge
}

proc arcs::width::seed {} {
    variable seed
    return $seed
}

# The shortest pulse that a deck applies, as x (ps). A pulse that still works
# at this width gets it as its minimum, because no shorter pulse is tried.
proc arcs::width::ceiling {} {
    variable slew
    return [expr {-1.1 * $slew / 0.6 * 1000}]
}

# Widths are scalars, taken with sharp edges
proc arcs::width::axes {description arc} {
    set sharp [lindex $library::slews 0]
    return [list [list $sharp] [list $sharp]]
}

# Clock: a high pulse that stores each level, and a running clock whose high
# and low phases both last the width, with one data pin toggling in each low
# phase, whose last edge stores each level. That edge must store its level
# with CLK-to-Q at most 5% over the table, because the pulse generator
# recovers in the low phase, and a short one makes the next capture slow or
# lost. Clear: a low pulse that clears a stored one with the clock low and
# with it high.
proc arcs::width::cases {description arc} {
    set pin [dict get $arc from]
    lassign [flop::clear $description] clear active
    set found {}
    if {$pin eq [flop::clock $description]} {
        foreach level {1 0} {
            lappend found [dict create name "high storing $level" pulse high old [expr {!$level}] new $level]
        }
        set output [lindex [cell::outputs $description] 0]
        foreach level {0 1} {
            lappend found [dict create name "low running storing $level" pulse low old [expr {!$level}] new $level \
                aim captured timed [expr {[flop::output $description $output $level] ? "rise" : "fall"}] \
                pushout $arcs::width::pushout]
        }
    } elseif {$pin eq $clear} {
        foreach level {0 1} {
            lappend found [dict create name "clear with CLK $level" pulse clear clock $level old 1 new 0]
        }
    } else {
        error "pulse width of $pin: $pin is neither the clock nor the clear of the ff"
    }
    return $found
}

# A pulse of the width -x ps between 50% points, at the heaviest load
proc arcs::width::deck {context arc case slew clock_slew x} {
    set description [dict get $context cell]
    set pin [dict get $arc from]
    set clock [flop::clock $description]
    lassign [flop::clear $description] clear active
    set load [lindex $library::loads end]
    set sharp [expr {$arcs::width::slew * 1e-9 / 0.6}]
    set width [expr {max(-$x * 1e-12, -[ceiling] * 1e-12)}]
    set settle [flop::settling $load]
    set old [lindex [flop::states $description [dict get $case old]] 0]
    set new [lindex [flop::states $description [dict get $case new]] 0]

    switch -- [dict get $case pulse] {
        high {
            set prepared [flop::prepare $description $old $load]
            set ready [dict get $prepared ready]
            set prepare [list {*}[dict get $prepared ramps] {*}[flop::change $old $new $ready]]
            set held [dict get $case old]
            set rise [expr {$ready + 1e-9}]
            set ramps [list [list $clock $rise $sharp 1] [list $clock [expr {$rise + $width}] $sharp 0]]
            set last [expr {$rise + $width + $sharp}]
        }
        low {
            # Sharp edges and the first index load, as in the CLK-to-Q table.
            # Each edge stores the level that the one before did not, and
            # the last one the new level. One data pin toggles: the first
            # state that stores a one and the state one pin away from it.
            set load [lindex $library::loads 0]
            set sharp [flop::sharp]
            set settle [flop::settling $load]
            set one [lindex [flop::states $description 1] 0]
            set pair [list $one [flop::prior $description $one]]
            set states [list [lindex $pair [expr {![dict get $case new]}]] [lindex $pair [dict get $case new]]]
            set cycles $arcs::width::cycles
            set start [lindex $states [expr {$cycles % 2}]]
            set stored [lindex $states [expr {($cycles - 1) % 2}]]
            set prepared [flop::prepare $description $start $load]
            set ready [dict get $prepared ready]
            set prepare [list {*}[dict get $prepared ramps] {*}[flop::change $start $stored $ready]]
            set held [dict get $case [expr {$cycles % 2 ? "old" : "new"}]]
            set first [expr {$ready + 1e-9}]
            set ramps {}
            for {set cycle 0} {$cycle < $cycles} {incr cycle} {
                set rise [expr {$first + 2 * $cycle * $width}]
                lappend ramps [list $clock $rise $sharp 1]
                if {$cycle < $cycles - 1} {
                    set from [lindex $states [expr {($cycles - 1 - $cycle) % 2}]]
                    set to [lindex $states [expr {($cycles - $cycle) % 2}]]
                    lappend ramps [list $clock [expr {$rise + $width}] $sharp 0] \
                        {*}[flop::change $from $to [expr {$rise + 1.5 * $width}]]
                }
            }
            set last [expr {$rise + $sharp}]
        }
        clear {
            set prepared [flop::prepare $description [lindex [flop::states $description 1] 0] $load [dict get $case clock]]
            set ready [dict get $prepared ready]
            set prepare [dict get $prepared ramps]
            set held 1
            set start [expr {$ready + 0.5e-9}]
            set ramps [list [list $clear $start $sharp $active] [list $clear [expr {$start + $width}] $sharp [expr {!$active}]]]
            set last [expr {$start + $width + $sharp}]
        }
    }
    return [probe::parts $description $case "$pin pulse width, [dict get $case name], $x ps" \
        [dict get $prepared levels] $prepare $ramps [expr {$ready + $flop::capture}] $held \
        [expr {$last + $settle}] $load]
}

proc arcs::width::jobs {context arc} {
    return [probe::jobs $context $arc width]
}

# The least width that works, the greatest over the cases of a pulse
proc arcs::width::collect {context arc results} {
    set description [dict get $context cell]
    set name [dict get $description name]
    set pin [dict get $arc from]
    set found [probe::boundaries $context $arc width $results]
    set widths [dict create]
    set number 0
    foreach case [cases $description $arc] {
        set boundary [dict get $found $number 0 0]
        set width [expr {-[lindex $boundary 0] / 1000.0}]
        set pulse [dict get $case pulse]
        if {![dict exists $widths $pulse] || $width > [dict get $widths $pulse]} {
            dict set widths $pulse $width
        }
        incr number
    }
    set timing [list [list string related_pin $pin] {attr timing_type min_pulse_width}]
    foreach {pulse type} {high rise_constraint low fall_constraint clear fall_constraint} {
        if {[dict exists $widths $pulse]} {
            lappend timing [probe::constraint $type [dict get $widths $pulse]]
        }
    }
    return [list [list pin $pin [list group timing {} $timing]] {*}[probe::seeds $context $arc width $found $results]]
}
