# Clock to output arcs of flip-flops

namespace eval arcs::rising_edge {
    variable measures {delay slew qsupply isupply qinput iinput vstart vfinal}
    # Data settles this long (s) before the measured clock edge
    variable setup 1e-9
}

# One case per output edge and data state that stores the edge's end level.
# The preparation stores the other level from the same state with one data
# pin flipped, so the measured edge captures a change.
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
    foreach edge {rise fall} {
        set stored [expr {[flop::output $description $to 1] == ($edge eq "rise")}]
        foreach state [flop::states $description $stored] {
            lappend found [dict create side $state prior [flop::prior $description $state] output $edge stored $stored]
        }
    }
    return $found
}

# Times (s) of one deck. Every load of the deck shares them, so the
# preparation and the end wait for the heaviest load to settle.
proc arcs::rising_edge::window {description case slew setup} {
    set heaviest [lindex $library::loads end]
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set prepared [flop::prepare $description [dict get $case prior] $heaviest]
    set data [dict get $prepared ready]
    set edge [expr {$data + $setup}]
    set stop [expr {$edge + $ramp + [flop::settling $heaviest]}]
    return [dict create prepared $prepared data $data edge $edge ramp $ramp stop $stop step $flop::step]
}

# The deck of one case and clock slew, which loops over the loads. The data
# moves the setup time (s) before the clock edge starts.
proc arcs::rising_edge::job {context arc case number slew index {setup ""}} {
    variable measures
    if {$setup eq ""} {
        set setup $arcs::rising_edge::setup
    }
    set description [dict get $context cell]
    set name [dict get $description name]
    set corner [dict get $context corner]
    set vdd [dict get $corner vdd]
    set from [dict get $arc from]
    set to [dict get $arc to]
    set output [dict get $case output]
    set side [flop::label [dict get $case side]]
    set points [lmap load $library::loads {deck::number [expr {$load * 1e-12}]}]
    set loads [lmap pin [cell::outputs $description] {
        string cat "cload_[deck::node $pin] [deck::node $pin] 0 [lindex $points 0]"
    }]
    set window [window $description $case $slew $setup]
    dict with window {}

    # Store the other level, set the data up and raise the clock
    set all [dict get $prepared ramps]
    lappend all {*}[flop::change [dict get $case prior] [dict get $case side] $data]
    lappend all [list $from $edge $ramp 1]
    set sources [flop::sources $description $vdd [dict get $prepared levels] $all]

    set control [list "foreach load [join $points]" \
        "alter cload_[deck::node $to] \$load" \
        "tran [deck::number [expr {$step / 10}]] [deck::number $stop] 0 [deck::number $step]" \
        "echo point \$load" \
        {*}[arcs::measure_lines $from rise $to $output $edge $stop $vdd] \
        "destroy all" \
        end]
    set spec [dict create title "$from to $to, $output, $side, slew $slew ns" corner $corner \
        netlist [dict get $context netlist] cell $description \
        sources $sources loads $loads control $control]
    return [dict create \
        id "[dict get $context prefix].$from-$to.$output.c$number.s$index" \
        label "$name $from>$to $output $side slew $slew" \
        deck [deck::text $spec] points $points measures $measures transients [llength $points] \
        case $case slew $index edge $edge stop $stop]
}

proc arcs::rising_edge::jobs {context arc} {
    set description [dict get $context cell]
    set jobs {}
    set number 0
    foreach case [cases $description $arc] {
        set index 0
        foreach slew [library::pin_axis $description [dict get $arc from]] {
            lappend jobs [job $context $arc $case $number $slew $index]
            incr index
        }
        incr number
    }
    return $jobs
}

proc arcs::rising_edge::collect {context arc results} {
    set description [dict get $context cell]
    set name [dict get $description name]
    set vdd [dict get $context corner vdd]
    set from [dict get $arc from]
    set to [dict get $arc to]
    set slews [library::pin_axis $description $from]
    set loads $library::loads
    set points [lmap load $loads {deck::number [expr {$load * 1e-12}]}]

    # Gather the rows of each case
    set measured [dict create]
    foreach id [dict keys $results] {
        if {![string match "[dict get $context prefix].$from-$to.*" $id]} {
            continue
        }
        set job [dict get $results $id job]
        set case [dict get $job case]
        set values [dict get $results $id values]
        set slew [lindex $slews [dict get $job slew]]
        set row {}
        foreach key $points load $loads {
            set what "$name $from>$to [flop::label [dict get $case side]] [dict get $case output] slew $slew load $load"
            lappend row [arcs::point [dict get $values $key] [dict get $case output] [dict get $job edge] \
                [dict get $job stop] $load $vdd $what]
        }
        dict set measured $case [dict get $job slew] $row
    }

    # Keep the slowest data state for timing and the mean for energy
    set contributions {}
    set tables [dict create]
    set count [llength $slews]
    foreach edge {rise fall} {
        set gathered [dict create delay {} slew {} energy {}]
        set slowest ""
        dict for {case rows} $measured {
            if {[dict get $case output] ne $edge} {
                continue
            }
            if {[dict size $rows] != $count} {
                error "$name $from>$to: [dict size $rows] of $count slews were measured"
            }
            foreach key {delay slew energy} {
                dict lappend gathered $key [tables::build $count [llength $loads] [list apply {{rows key i j} {
                    dict get [lindex [dict get $rows $i] $j] $key
                }} $rows $key]]
            }
            set first [lindex [dict get $rows 0] 0]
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
