# Clock to output arcs of flip-flops

namespace eval arcs::rising_edge {
    # Data settles this long (s) before the measured clock edge
    variable setup 1e-9
    # The clock is low at least this long (s) before a measured edge. After
    # 1.5 ns the fall delay at ss was 5.5 ps shorter than after 2.5 ns or more.
    variable low 3e-9
    # Transient options of the trains. A charge tolerance of 5e-17 C took 15%
    # fewer iterations than 1e-17 C on the train at 0.174 ns and 64.8 fF at
    # tt, and moved no entry of this arc at tt, ss or ff by more than 1% or
    # 0.5 ps. The clear arc keeps 1e-17 C, because 5e-17 C moved one of its
    # slews at ss by 0.7 ps, and 1e-16 C moved a power entry here by 1.7% at ff.
    variable options "method=gear reltol=1e-4 abstol=1e-13 chgtol=5e-17"
}

# One case per output edge and data state that stores the edge's end level
proc arcs::rising_edge::cases {description arc} {
    set from [dict get $arc from]
    set to [dict get $arc to]
    if {![dict size [dict get $description ff]]} {
        error "arc $from to $to: the cell has no ff"
    }
    if {$from ne [flop::clock $description]} {
        error "arc $from to $to: $from is not the clock of the ff"
    }
    if {$to ni [cell::outputs $description]} {
        error "arc $from to $to: $to is no output"
    }
    set found {}
    set number 0
    foreach edge {rise fall} {
        set stored [expr {[flop::output $description $to 1] == ($edge eq "rise")}]
        foreach state [flop::states $description $stored] {
            lappend found [dict create number $number side $state input rise output $edge stored $stored]
            incr number
        }
    }
    return $found
}

# Order the cases so that each follows the capture of its prior state (one
# data pin flipped) wherever it can. Each case's data then moves from the same
# state as in a run of its own, which matters for the floating nodes of the
# evaluation stack: a train in which several pins moved at once gave a
# fall delay 5 ps shorter at ss.
proc arcs::rising_edge::order {description cases} {
    set remaining $cases
    set ordered {}
    set last ""
    while {[llength $remaining]} {
        set at 0
        foreach case $remaining {
            if {[flop::prior $description [dict get $case side]] eq $last} {
                break
            }
            incr at
        }
        if {$at == [llength $remaining]} {
            set at 0
        }
        set case [lindex $remaining $at]
        lappend ordered $case
        set remaining [lreplace $remaining $at $at]
        set last [dict get $case side]
    }
    return $ordered
}

# The sources and measured segments of one deck: every case in turn, with the
# clock slew under test and one load (pF). The data moves the setup time
# before each clock edge. Where the case before did not capture the prior
# state of the next, a capture of that prior state comes first, also before
# the first case. Each edge has its load's settling time before the clock
# falls.
proc arcs::rising_edge::train {description cases slew load setup} {
    set sharp [flop::sharp]
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set settle [flop::settling $load]
    lassign [flop::clear $description] clear active
    set clock [flop::clock $description]

    set data [flop::prior $description [dict get [lindex $cases 0] side]]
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
    set captured ""
    set low [expr {max($arcs::rising_edge::low - $setup, $flop::pause)}]
    set fallen [expr {$flop::clock_up - $flop::pause}]
    set segments {}
    foreach case $cases {
        set side [dict get $case side]

        # Capture the prior state first where the case before did not
        set prior [flop::prior $description $side]
        if {$captured ne $prior} {
            set time [expr {$fallen + $flop::pause}]
            lappend ramps {*}[flop::change $data $prior $time]
            set data $prior
            set rise [expr {$time + $setup}]
            set fall [expr {$rise + $sharp + max($flop::clock_high, $settle)}]
            lappend ramps [list $clock $rise $sharp 1] [list $clock $fall $sharp 0]
            set fallen [expr {$fall + $sharp}]
        }

        # Set the data up and raise the clock
        set time [expr {$fallen + $low}]
        lappend ramps {*}[flop::change $data $side $time]
        set data $side
        set edge [expr {$time + $setup}]
        set stop [expr {$edge + $ramp + $settle}]
        lappend ramps [list $clock $edge $ramp 1]
        lappend segments [dict create case $case point c[dict get $case number] edge $edge stop $stop]
        set captured $side

        # Lower the clock once the output has settled
        set fall [expr {max($stop, $edge + $ramp + $flop::clock_high)}]
        lappend ramps [list $clock $fall $sharp 0]
        set fallen [expr {$fall + $sharp}]
    }
    return [dict create levels $levels ramps $ramps segments $segments stop [dict get [lindex $segments end] stop]]
}

# The deck of one clock slew, with a transient for each load given by its
# index and every case as one point
proc arcs::rising_edge::job {context arc slew index columns {setup ""}} {
    if {$setup eq ""} {
        set setup $arcs::rising_edge::setup
    }
    set description [dict get $context cell]
    set from [dict get $arc from]
    set to [dict get $arc to]
    set cases [order $description [cases $description $arc]]
    set trains [lmap column $columns {
        dict replace [train $description $cases $slew [lindex $library::loads $column] $setup] column $column
    }]
    return [arcs::train_job $context $arc "[dict get $context prefix].$from-$to.s$index" \
        "[dict get $description name] $from>$to slew $slew" "$from to $to, slew $slew ns" $index $trains \
        $arcs::rising_edge::options]
}

proc arcs::rising_edge::jobs {context arc} {
    set columns [lsearch -all $library::loads *]
    set jobs {}
    set index 0
    foreach slew [library::pin_axis [dict get $context cell] [dict get $arc from]] {
        lappend jobs [job $context $arc $slew $index $columns]
        incr index
    }
    return $jobs
}

proc arcs::rising_edge::collect {context arc results} {
    set description [dict get $context cell]
    set name [dict get $description name]
    set from [dict get $arc from]
    set to [dict get $arc to]
    set slews [library::pin_axis $description $from]
    set loads $library::loads

    # Gather the points of each case
    set measured [arcs::train_points $context $arc $results {apply {{case} {
        string cat [flop::label [dict get $case side]] " " [dict get $case output]
    }}}]

    # Keep the slowest data state for timing and the mean for energy
    set contributions {}
    set tables [dict create]
    set rows [llength $slews]
    set columns [llength $loads]
    foreach edge {rise fall} {
        set gathered [dict create delay {} slew {} energy {}]
        set slowest ""
        dict for {case points} $measured {
            if {[dict get $case output] ne $edge} {
                continue
            }
            set count [llength [concat {*}[lmap i [dict keys $points] {dict keys [dict get $points $i]}]]]
            if {$count != $rows * $columns} {
                error "$name $from>$to: $count of [expr {$rows * $columns}] points were measured for [flop::label [dict get $case side]]"
            }
            foreach key {delay slew energy} {
                dict lappend gathered $key [tables::build $rows $columns [list apply {{points key i j} {
                    dict get $points $i $j $key
                }} $points $key]]
            }
            set first [dict get $points 0 0]
            lappend contributions [list capacitance $from rise [dict get $first capacitance]]
            if {$slowest eq "" || [dict get $first delay] > [lindex $slowest 1]} {
                set slowest [list [flop::label [dict get $case side]] [dict get $first delay]]
            }
        }
        if {![llength [dict get $gathered delay]]} {
            error "$name $from>$to: no case makes $to $edge"
        }
        set delay [tables::greatest [dict get $gathered delay]]
        set slew [tables::greatest [dict get $gathered slew]]
        limits::positive "$name $from>$to cell_$edge" $delay
        limits::growing "$name $from>$to cell_$edge" $delay $loads
        limits::positive "$name $from>$to ${edge}_transition" $slew
        limits::growing "$name $from>$to ${edge}_transition" $slew $loads
        dict set tables $edge [dict create delay $delay slew $slew energy [tables::mean [dict get $gathered energy]]]
        lappend contributions [list reference $to $edge $slews $loads $delay]
        lappend contributions [list note "$from>$to $edge slowest at the first point with [lindex $slowest 0]"]
    }

    # Write the timing and power groups
    set timing [list [list string related_pin $from] {attr timing_sense non_unate} {attr timing_type rising_edge}]
    set power [list [list string related_pin $from]]
    foreach edge {rise fall} {
        set edge_tables [dict get $tables $edge]
        lappend timing [liberty::table cell_$edge $library::delay_template $slews $loads [dict get $edge_tables delay]]
        lappend timing [liberty::table ${edge}_transition $library::delay_template $slews $loads [dict get $edge_tables slew]]
        lappend power [liberty::table ${edge}_power $library::power_template $slews $loads [dict get $edge_tables energy]]
    }
    lappend contributions [list pin $to [list group timing {} $timing]] [list pin $to [list group internal_power {} $power]]
    return $contributions
}
