# Input pin energy and capacitance of flip-flops, with the outputs held

namespace eval arcs::hidden {}

# One case per stored level in which the pin can move away from its rest
# level and back without moving an output. Data pins move with the clock low.
proc arcs::hidden::cases {description arc} {
    set pin [dict get $arc from]
    if {![dict size [dict get $description ff]]} {
        error "hidden power of $pin: the cell has no ff"
    }
    if {$pin ni [cell::inputs $description]} {
        error "hidden power of $pin: $pin is no input"
    }
    lassign [flop::clear $description] clear active
    set found {}
    foreach stored {0 1} {
        if {$pin eq $clear && [flop::moves $description $stored]} {
            continue
        }
        set data [lindex [flop::states $description $stored] 0]
        if {$pin eq $clear} {
            set rest [expr {!$active}]
        } elseif {$pin eq [flop::clock $description]} {
            set rest 0
        } else {
            set rest [dict get $data $pin]
        }
        lappend found [dict create stored $stored data $data rest $rest away [expr {$rest ? "fall" : "rise"}]]
    }
    return $found
}

# Output levels of a stored level as a Liberty condition, such as "!Q"
proc arcs::hidden::when {description stored} {
    set levels [dict create]
    foreach pin [cell::outputs $description] {
        dict set levels $pin [flop::output $description $pin $stored]
    }
    return [function::condition $levels]
}

# Times (s) of one deck: after the preparation, the pin moves away and back
# at each slew in turn, and every move has the load's settling time. A data
# pin first moves away and back once with a sharp edge, because the first
# move after a clock pulse cost up to 2 fJ more than the next ones, by
# charge sharing in the evaluation stack, and a data pin moves more often
# than the clock in a held state.
proc arcs::hidden::train {description pin case slews} {
    set load [lindex $library::loads 0]
    set settle [flop::settling $load]
    set sharp [flop::sharp]
    set clock [flop::clock $description]
    set prepared [flop::prepare $description [dict get $case data] $load]
    set time [dict get $prepared ready]
    set moves {}
    set windows {}
    lassign [flop::clear $description] clear active
    if {$pin ni [list $clock $clear]} {
        set rest [dict get $case rest]
        set back [expr {$time + $sharp + $settle}]
        lappend moves [list $pin $time $sharp [expr {!$rest}]] [list $pin $back $sharp $rest]
        set time [expr {$back + $sharp + $settle}]
    }
    set index 0
    foreach slew $slews {
        set ramp [expr {$slew * 1e-9 / 0.6}]
        set back [expr {$time + $ramp + $settle}]
        set stop [expr {$back + $ramp + $settle}]
        lappend windows [dict create slew $index ramp $ramp away $time back $back stop $stop]
        set time $stop
        incr index
    }
    return [dict create prepared $prepared moves $moves windows $windows stop $time]
}

proc arcs::hidden::measure_lines {description pin away back stop} {
    set node [deck::node $pin]
    set begin [deck::number $away]
    set middle [deck::number $back]
    set end [deck::number $stop]
    set lines [list \
        "meas tran qaway integ i(vvdd) from=$begin to=$middle" \
        "meas tran raway integ i(vvddref) from=$begin to=$middle" \
        "meas tran qback integ i(vvdd) from=$middle to=$end" \
        "meas tran rback integ i(vvddref) from=$middle to=$end" \
        "meas tran caway integ i(v$node) from=$begin to=$middle" \
        "meas tran jaway find i(v$node) at=[deck::number [expr {$back - 1e-12}]]" \
        "meas tran cback integ i(v$node) from=$middle to=$end" \
        "meas tran jback find i(v$node) at=[deck::number [expr {$stop - 1e-12}]]"]
    foreach output [cell::outputs $description] {
        set out [deck::node $output]
        lappend lines "meas tran vbefore_$out find v($out) at=$begin" \
            "meas tran vaway_$out find v($out) at=[deck::number [expr {$back - 1e-12}]]" \
            "meas tran vback_$out find v($out) at=[deck::number [expr {$stop - 1e-12}]]"
    }
    return $lines
}

proc arcs::hidden::measures {description} {
    set names {qaway raway qback rback caway jaway cback jback}
    foreach output [cell::outputs $description] {
        set out [deck::node $output]
        lappend names vbefore_$out vaway_$out vback_$out
    }
    return $names
}

# A second instance whose pin only takes the preparing ramps, on a supply of
# its own. Its supply charge is taken off the measured one, because the
# internal nodes of a slow corner are still settling when the pin moves,
# which a leakage current read at one instant does not cancel.
proc arcs::hidden::reference {description pin vdd load prepared} {
    set name [dict get $description name]
    set node [deck::node $pin]
    set nodes {}
    foreach port [cell::ports $description] {
        set port_node [deck::node $port]
        if {$port eq $pin} {
            set port_node ${node}_rest
        } elseif {$port in [cell::outputs $description]} {
            set port_node ${port_node}_ref
        } elseif {$port eq "VDD"} {
            set port_node vddref
        }
        lappend nodes $port_node
    }
    set held {}
    foreach line [flop::sources $description $vdd [dict get $prepared levels] [dict get $prepared ramps]] {
        if {[string match "v$node $node *" $line]} {
            set held [string replace $line 0 [expr {2 * [string length $node] + 1}] "v${node}_rest ${node}_rest"]
        }
    }
    if {$held eq ""} {
        error "hidden power of $pin: no source for the reference instance"
    }
    set lines [list "xref [join $nodes] $name" "vvddref vddref 0 $vdd" $held]
    foreach output [cell::outputs $description] {
        lappend lines "cref_[deck::node $output] [deck::node $output]_ref 0 $load"
    }
    return $lines
}

# One deck per case, with every slew in one transient
proc arcs::hidden::jobs {context arc} {
    set description [dict get $context cell]
    set name [dict get $description name]
    set corner [dict get $context corner]
    set vdd [dict get $corner vdd]
    set pin [dict get $arc from]
    set slews [library::pin_axis $description $pin]
    set load [deck::number [expr {[lindex $library::loads 0] * 1e-12}]]
    set loads [lmap output [cell::outputs $description] {
        string cat "cload_[deck::node $output] [deck::node $output] 0 $load"
    }]

    set jobs {}
    foreach case [cases $description $arc] {
        set when [when $description [dict get $case stored]]
        set rest [dict get $case rest]
        set train [train $description $pin $case $slews]
        set prepared [dict get $train prepared]
        set stop [dict get $train stop]

        # Move the pin away from its rest level and back at each slew
        set all [list {*}[dict get $prepared ramps] {*}[dict get $train moves]]
        set control [list "tran [deck::number [expr {$flop::step / 10}]] [deck::number $stop] 0 [deck::number $flop::step]"]
        set points {}
        foreach window [dict get $train windows] {
            dict with window {}
            lappend all [list $pin $away $ramp [expr {!$rest}]] [list $pin $back $ramp $rest]
            lappend points s$slew
            lappend control "echo point s$slew" {*}[measure_lines $description $pin $away $back $stop]
        }
        set sources [flop::sources $description $vdd [dict get $prepared levels] $all]
        set spec [dict create title "$pin hidden power, $when" corner $corner \
            netlist [dict get $context netlist] cell $description options $flop::options \
            sources $sources loads $loads control $control \
            extra [reference $description $pin $vdd $load $prepared]]
        lappend jobs [dict create \
            id "[dict get $context prefix].$pin.hidden.q[dict get $case stored]" \
            label "$name $pin hidden $when" \
            deck [deck::text $spec] points $points measures [measures $description] transients 1 \
            case $case windows [dict get $train windows]]
    }
    return $jobs
}

proc arcs::hidden::collect {context arc results} {
    set description [dict get $context cell]
    set name [dict get $description name]
    set vdd [dict get $context corner vdd]
    set pin [dict get $arc from]
    set slews [library::pin_axis $description $pin]

    # Gather energy (pJ) and charge over swing (pF) of each edge
    set measured [dict create]
    foreach {job points} [arcs::matching $results "[dict get $context prefix].$pin.hidden."] {
        set case [dict get $job case]
        set stored [dict get $case stored]
        set away [dict get $case away]
        set back [expr {$away eq "rise" ? "fall" : "rise"}]
        foreach window [dict get $job windows] {
            set index [dict get $window slew]
            set values [dict get $points s$index]
            set what "$name $pin hidden [when $description $stored] slew [lindex $slews $index]"
            foreach output [cell::outputs $description] {
                set rail [expr {[flop::output $description $output $stored] * $vdd}]
                foreach phase {before away back} {
                    limits::settled "$what: $output $phase" [dict get $values v${phase}_[deck::node $output]] $rail $vdd
                }
            }
            set spans [dict create away [expr {[dict get $window back] - [dict get $window away]}] \
                back [expr {[dict get $window stop] - [dict get $window back]}]]
            set point [dict create]
            foreach phase {away back} edge [list $away $back] {
                set span [dict get $spans $phase]
                set supply [expr {[dict get $values q$phase] - [dict get $values r$phase]}]
                set energy [expr {-$vdd * $supply * 1e12}]
                set charge [expr {[dict get $values c$phase] - [dict get $values j$phase] * $span}]
                dict set point $edge [dict create energy $energy capacitance [expr {abs($charge) / $vdd * 1e12}]]
            }
            dict set measured $case $index $point
        }
    }

    # One internal power group for each stored level, in the order of the cases
    set contributions {}
    set count [llength $slews]
    foreach case [cases $description $arc] {
        if {![dict exists $measured $case]} {
            error "$name $pin hidden power: nothing was measured when [when $description [dict get $case stored]]"
        }
        set rows [dict get $measured $case]
        if {[dict size $rows] != $count} {
            error "$name $pin hidden power: [dict size $rows] of $count slews were measured"
        }
        set power [list [list string when [when $description [dict get $case stored]]]]
        foreach edge {rise fall} {
            set energy [lmap index [lsort -integer [dict keys $rows]] {dict get $rows $index $edge energy}]
            lappend power [liberty::table ${edge}_power $library::passive_template $slews {} [list $energy]]
            lappend contributions [list capacitance $pin $edge [dict get $rows 0 $edge capacitance]]
        }
        lappend contributions [list pin $pin [list group internal_power {} $power]]
    }
    if {![dict size $measured]} {
        error "$name $pin hidden power: nothing was measured"
    }
    return $contributions
}
