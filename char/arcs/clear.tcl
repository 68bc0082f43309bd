# Asynchronous clear arcs of flip-flops

namespace eval arcs::clear {
    variable measures {delay slew qsupply isupply qinput iinput vstart vfinal}
}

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

proc arcs::clear::window {description case slew} {
    set heaviest [lindex $library::loads end]
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set prepared [flop::prepare $description [dict get $case data] $heaviest [dict get $case clock]]
    set edge [dict get $prepared ready]
    set stop [expr {$edge + $ramp + [flop::settling $heaviest]}]
    set step $flop::step
    return [dict create prepared $prepared edge $edge ramp $ramp stop $stop step $step]
}

# One deck per clock level and clear slew, looping over the loads
proc arcs::clear::jobs {context arc} {
    variable measures
    set description [dict get $context cell]
    set name [dict get $description name]
    set corner [dict get $context corner]
    set vdd [dict get $corner vdd]
    set from [dict get $arc from]
    set to [dict get $arc to]
    set clock [flop::clock $description]
    set points [lmap load $library::loads {deck::number [expr {$load * 1e-12}]}]
    set loads [lmap output [cell::outputs $description] {
        string cat "cload_[deck::node $output] [deck::node $output] 0 [lindex $points 0]"
    }]

    set jobs {}
    foreach case [cases $description $arc] {
        set input [dict get $case input]
        set output [dict get $case output]
        set index 0
        foreach slew [library::pin_axis $description $from] {
            set window [window $description $case $slew]
            dict with window {}

            # Store a one, then clear it
            set all [dict get $prepared ramps]
            lappend all [list $from $edge $ramp [expr {$input eq "rise"}]]
            set sources [flop::sources $description $vdd [dict get $prepared levels] $all]

            set control [list "foreach load [join $points]" \
                "alter cload_[deck::node $to] \$load" \
                "tran [deck::number [expr {$step / 10}]] [deck::number $stop] 0 [deck::number $step]" \
                "echo point \$load" \
                {*}[arcs::measure_lines $from $input $to $output $edge $stop $vdd] \
                "destroy all" \
                end]
            set level "$clock=[dict get $case clock]"
            set spec [dict create title "$from to $to, $output, $level, slew $slew ns" corner $corner \
                netlist [dict get $context netlist] cell $description \
                sources $sources loads $loads control $control]
            lappend jobs [dict create \
                id "[dict get $context prefix].$from-$to.$output.c[dict get $case clock].s$index" \
                label "$name $from>$to $output $level slew $slew" \
                deck [deck::text $spec] points $points measures $measures transients [llength $points] \
                case $case slew $index edge $edge stop $stop]
            incr index
        }
    }
    return $jobs
}

proc arcs::clear::collect {context arc results} {
    set description [dict get $context cell]
    set name [dict get $description name]
    set vdd [dict get $context corner vdd]
    set from [dict get $arc from]
    set to [dict get $arc to]
    set clock [flop::clock $description]
    set slews [library::pin_axis $description $from]
    set loads $library::loads
    set points [lmap load $loads {deck::number [expr {$load * 1e-12}]}]
    set count [llength $slews]

    # Gather the tables of each clock level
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
            set what "$name $from>$to $clock=[dict get $case clock] slew $slew load $load"
            lappend row [arcs::point [dict get $values $key] [dict get $case output] [dict get $job edge] \
                [dict get $job stop] $load $vdd $what]
        }
        dict set measured $case [dict get $job slew] $row
    }
    if {[dict size $measured] != 2} {
        error "$name $from>$to: [dict size $measured] of 2 clock levels were measured"
    }

    set contributions {}
    set gathered [dict create delay {} slew {} energy {}]
    set slowest ""
    dict for {case rows} $measured {
        if {[dict size $rows] != $count} {
            error "$name $from>$to: [dict size $rows] of $count slews were measured"
        }
        foreach key {delay slew energy} {
            dict lappend gathered $key [tables::build $count [llength $loads] [list apply {{rows key i j} {
                dict get [lindex [dict get $rows $i] $j] $key
            }} $rows $key]]
        }
        set input [dict get $case input]
        set output [dict get $case output]
        set first [lindex [dict get $rows 0] 0]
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
