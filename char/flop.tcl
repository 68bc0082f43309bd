# Flip-flop states and preparation

namespace eval flop {
    # Preparation times (s): the clear is released, then one clock pulse stores a state
    variable release 0.2e-9
    variable clock_up 0.5e-9
    variable clock_high 1e-9
    variable pause 0.5e-9
    # An output settles within 3 ns plus 40 ns per pF of its load
    variable settle 3e-9
    variable settle_per_farad 4e4
    # Longest transient step (s). Step control resolves the edges. Against
    # 10 ps steps and a reltol of 1e-5, no delay or slew of the library at tt
    # and ss moved by more than 1% or 1 ps, and the CPU time fell by a
    # quarter against 20 ps steps.
    variable step 50e-12
    # Transient options of every flip-flop run. Against a reltol of 1e-5,
    # delays moved by 0.1 ps, slews by 0.3 ps and the supply charge of a
    # heavy load by 0.003%, at half the CPU time.
    variable options "method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17"
    # A probe's stored state is taken this long (s) after the preparation
    # is ready, before the first ramp of the probe itself
    variable capture 0.1e-9
}

proc flop::check {description} {
    set ff [dict get $description ff]
    set inputs [cell::inputs $description]
    set clock [dict get $ff clocked_on]
    if {$clock ni $inputs} {
        error "ff: clocked_on \"$clock\" is no input pin (only a rising clock is handled)"
    }
    if {![dict exists $ff clear]} {
        error "ff: -clear is missing, and every run is prepared from a clear"
    }
    if {![regexp {^\s*!?\s*([A-Za-z][A-Za-z0-9_]*)\s*$} [dict get $ff clear] -> pin] || $pin ni $inputs || $pin eq $clock} {
        error "ff: clear \"[dict get $ff clear]\" is neither an input other than the clock nor its negation"
    }
    set data [data $description]
    foreach name [function::names [dict get $ff next_state]] {
        if {$name ni $data} {
            error "ff: next_state reads $name, which is no data input"
        }
    }
    foreach level {0 1} {
        states $description $level
    }
}

proc flop::clock {description} {
    return [dict get $description ff clocked_on]
}

# The clear pin and the level at which it clears
proc flop::clear {description} {
    regexp {^\s*(!?)\s*([A-Za-z0-9_]+)\s*$} [dict get $description ff clear] -> negated pin
    return [list $pin [expr {$negated eq "" ? 1 : 0}]]
}

# Inputs other than the clock and the clear, in pin order
proc flop::data {description} {
    set others [list [clock $description] [lindex [clear $description] 0]]
    set found {}
    foreach pin [cell::inputs $description] {
        if {$pin ni $others} {
            lappend found $pin
        }
    }
    return $found
}

# Every data state that stores a level
proc flop::states {description level} {
    set next [dict get $description ff next_state]
    set found {}
    foreach state [function::states [data $description]] {
        if {[function::evaluate $next $state] == $level} {
            lappend found $state
        }
    }
    if {![llength $found]} {
        error "ff: no data state stores $level"
    }
    return $found
}

# The data state nearest to a state that stores the other level: the first
# pin flipped where one pin will do, else the fewest pins, in pin order
proc flop::prior {description state} {
    set next [dict get $description ff next_state]
    set level [function::evaluate $next $state]
    set pins [dict keys $state]
    for {set count 1} {$count <= [llength $pins]} {incr count} {
        foreach flipped [Choices $pins $count] {
            set other $state
            foreach pin $flipped {
                dict set other $pin [expr {![dict get $state $pin]}]
            }
            if {[function::evaluate $next $other] != $level} {
                return $other
            }
        }
    }
    error "ff: no data state stores the other level than [label $state]"
}

# Every choice of count items from a list, in list order
proc flop::Choices {items count} {
    if {$count == 0} {
        return {{}}
    }
    set found {}
    for {set at 0} {$at <= [llength $items] - $count} {incr at} {
        foreach rest [Choices [lrange $items [expr {$at + 1}] end] [expr {$count - 1}]] {
            lappend found [list [lindex $items $at] {*}$rest]
        }
    }
    return $found
}

# An output's level for a stored level
proc flop::output {description pin stored} {
    set ff [dict get $description ff]
    set levels [list [dict get $ff state] $stored [dict get $ff inverted] [expr {!$stored}]]
    return [function::evaluate [dict get $description pins $pin function] $levels]
}

# Whether storing a level moves any output away from where the clear left it
proc flop::moves {description stored} {
    foreach pin [cell::outputs $description] {
        if {[output $description $pin $stored] != [output $description $pin 0]} {
            return 1
        }
    }
    return 0
}

proc flop::label {state} {
    return [join [lmap {pin level} $state {string cat $pin=$level}]]
}

# Settling time (s) of an output with a load in pF
proc flop::settling {load} {
    variable settle
    variable settle_per_farad
    return [expr {$settle + $settle_per_farad * $load * 1e-12}]
}

# The input ramp (s) at the first index slew
proc flop::sharp {} {
    return [expr {[lindex $library::slews 0] * 1e-9 / 0.6}]
}

# Clear the flip-flop, release the clear and store a data state with one
# clock pulse, after which the clock can stay high. Returns the start level of
# every input, the ramps {pin start duration level} and the time at which the
# outputs have settled, for a load in pF.
proc flop::prepare {description data load {clock_stays_high 0}} {
    variable release
    variable clock_up
    variable clock_high
    variable pause
    set sharp [sharp]
    lassign [clear $description] clear active
    set clock [clock $description]

    set levels [dict create]
    foreach pin [cell::inputs $description] {
        if {$pin eq $clear} {
            dict set levels $pin $active
        } elseif {$pin eq $clock} {
            dict set levels $pin 0
        } else {
            dict set levels $pin [dict get $data $pin]
        }
    }
    set ramps [list [list $clear $release $sharp [expr {!$active}]] [list $clock $clock_up $sharp 1]]
    if {!$clock_stays_high} {
        lappend ramps [list $clock [expr {$clock_up + $clock_high}] $sharp 0]
    }

    # Wait for an output that the pulse moved
    set ready [expr {$clock_up + $clock_high + $pause}]
    set stored [function::evaluate [dict get $description ff next_state] $data]
    if {[moves $description $stored]} {
        set ready [expr {max($ready, $clock_up + [settling $load])}]
    }
    return [dict create levels $levels ramps $ramps ready $ready stored $stored]
}

# Ramps that take the data inputs from one state to another
proc flop::change {from to start} {
    set ramps {}
    dict for {pin level} $to {
        if {[dict get $from $pin] != $level} {
            lappend ramps [list $pin $start [sharp] $level]
        }
    }
    return $ramps
}

# The ramps of one pin in volts, each {start duration volts}
proc flop::volts {pin vdd ramps} {
    set own {}
    foreach ramp $ramps {
        lassign $ramp name start duration level
        if {$name eq $pin} {
            lappend own [list $start $duration [expr {$level * $vdd}]]
        }
    }
    return $own
}

# The time and level pairs of every input, as a list of pin and pairs
proc flop::vectors {description vdd levels ramps} {
    set found {}
    foreach pin [cell::inputs $description] {
        lappend found $pin [deck::points $pin [expr {[dict get $levels $pin] * $vdd}] [volts $pin $vdd $ramps]]
    }
    return $found
}

# Source lines of every input
proc flop::sources {description vdd levels ramps} {
    return [lmap pin [cell::inputs $description] {
        deck::waveform $pin [expr {[dict get $levels $pin] * $vdd}] [volts $pin $vdd $ramps]
    }]
}
