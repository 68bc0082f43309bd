# Asynchronous clear arcs of flip-flops

namespace eval arcs::clear {}

# One case per clock level, each clearing a stored one. Liberty has a single
# table for the arc, which takes the slower of the two.
proc arcs::clear::cases {description arc} {
    set from [dict get $arc from]
    set to [dict get $arc to]
    if {![dict size [dict get $description ff]]} {
        error "arc $from to $to: the cell has no ff"
    }
    lassign [flop::clear $description] pin active
    if {$from ne $pin} {
        error "arc $from to $to: $from is not the clear of the ff"
    }
    if {$to ni [cell::outputs $description]} {
        error "arc $from to $to: $to is no output"
    }
    set input [expr {$active ? "rise" : "fall"}]
    set output [expr {[flop::output $description $to 0] ? "rise" : "fall"}]
    set data [lindex [flop::states $description 1] 0]
    return [lmap clock {0 1} {
        dict create clock $clock data $data input $input output $output
    }]
}

# The sources and measured segments of one deck: each case stores a one with
# a clock pulse, or with the clock kept high, and then clears it with the
# slew under test. The clear is released and the clock lowered before the
# next case.
proc arcs::clear::train {description cases slew load} {
    set sharp [flop::sharp]
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set settle [flop::settling $load]
    lassign [flop::clear $description] clear active
    set clock [flop::clock $description]
    set gap [expr {$flop::clock_up - $flop::release}]

    set data [dict get [lindex $cases 0] data]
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
    set ramps [list [list $clear $flop::release $sharp [expr {!$active}]]]
    set time $flop::clock_up
    set segments {}
    foreach case $cases {
        lappend ramps {*}[flop::change $data [dict get $case data] [expr {$time - $gap}]]
        set data [dict get $case data]

        # Store a one and wait for the output
        lappend ramps [list $clock $time $sharp 1]
        if {![dict get $case clock]} {
            lappend ramps [list $clock [expr {$time + $flop::clock_high}] $sharp 0]
        }
        set edge [expr {$time + max($flop::clock_high + $flop::pause, $settle)}]

        # Clear it
        set stop [expr {$edge + $ramp + $settle}]
        lappend ramps [list $clear $edge $ramp [expr {[dict get $case input] eq "rise"}]]
        lappend segments [dict create case $case point c[dict get $case clock] edge $edge stop $stop]

        # Lower the clock and release the clear
        set release $stop
        if {[dict get $case clock]} {
            lappend ramps [list $clock $stop $sharp 0]
            set release [expr {$stop + $sharp + $flop::pause}]
        }
        lappend ramps [list $clear $release $sharp [expr {!$active}]]
        set time [expr {$release + $sharp + $gap}]
    }
    return [dict create levels $levels ramps $ramps segments $segments stop [dict get [lindex $segments end] stop]]
}

# One deck per clear slew, with a transient for each load and both clock
# levels as points
proc arcs::clear::jobs {context arc} {
    set description [dict get $context cell]
    set from [dict get $arc from]
    set to [dict get $arc to]
    set cases [cases $description $arc]
    set jobs {}
    set index 0
    foreach slew [library::pin_axis $description $from] {
        set trains {}
        set column 0
        foreach load $library::loads {
            lappend trains [dict replace [train $description $cases $slew $load] column $column]
            incr column
        }
        lappend jobs [arcs::train_job $context $arc "[dict get $context prefix].$from-$to.s$index" \
            "[dict get $description name] $from>$to slew $slew" "$from to $to, slew $slew ns" $index $trains]
        incr index
    }
    return $jobs
}

proc arcs::clear::collect {context arc results} {
    set description [dict get $context cell]
    set name [dict get $description name]
    set from [dict get $arc from]
    set to [dict get $arc to]
    set clock [flop::clock $description]
    set slews [library::pin_axis $description $from]
    set loads $library::loads
    set count [llength $slews]

    # Gather the points of each clock level
    set measured [arcs::train_points $context $arc $results [list apply {{clock case} {
        string cat $clock = [dict get $case clock]
    }} $clock]]
    if {[dict size $measured] != 2} {
        error "$name $from>$to: [dict size $measured] of 2 clock levels were measured"
    }

    set contributions {}
    set gathered [dict create delay {} slew {} energy {}]
    set slowest ""
    dict for {case points} $measured {
        set found [llength [concat {*}[lmap i [dict keys $points] {dict keys [dict get $points $i]}]]]
        if {$found != $count * [llength $loads]} {
            error "$name $from>$to: $found of [expr {$count * [llength $loads]}] points were measured with $clock=[dict get $case clock]"
        }
        foreach key {delay slew energy} {
            dict lappend gathered $key [tables::build $count [llength $loads] [list apply {{points key i j} {
                dict get $points $i $j $key
            }} $points $key]]
        }
        set input [dict get $case input]
        set output [dict get $case output]
        set first [dict get $points 0 0]
        lappend contributions [list capacitance $from $input [dict get $first capacitance]]
        if {$slowest eq "" || [dict get $first delay] > [lindex $slowest 1]} {
            set slowest [list "$clock=[dict get $case clock]" [dict get $first delay]]
        }
    }
    lappend contributions [list note "$from>$to slowest at the first point with [lindex $slowest 0]"]

    # Keep the slower clock level for timing and the mean for energy
    set delay [tables::greatest [dict get $gathered delay]]
    set slew [tables::greatest [dict get $gathered slew]]
    limits::positive "$name $from>$to cell_$output" $delay
    limits::growing "$name $from>$to cell_$output" $delay $loads
    limits::positive "$name $from>$to ${output}_transition" $slew
    limits::growing "$name $from>$to ${output}_transition" $slew $loads
    set energy [tables::mean [dict get $gathered energy]]

    set sense [expr {$input eq $output ? "positive_unate" : "negative_unate"}]
    set timing [list [list string related_pin $from] [list attr timing_sense $sense] {attr timing_type clear} \
        [liberty::table cell_$output $library::delay_template $slews $loads $delay] \
        [liberty::table ${output}_transition $library::delay_template $slews $loads $slew]]
    set power [list [list string related_pin $from] \
        [liberty::table ${output}_power $library::power_template $slews $loads $energy]]
    lappend contributions [list pin $to [list group timing {} $timing]] [list pin $to [list group internal_power {} $power]]
    return $contributions
}
