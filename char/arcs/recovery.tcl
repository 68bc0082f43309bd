# Recovery and removal of flip-flop clears

namespace eval arcs::recovery {
    # Start of the first search (ps after the CLK 50% point)
    variable seed 0.0
}

# The probes are timed against the CLK-to-Q tables of these kinds
proc arcs::recovery::needs {} {
    return rising_edge
}

proc arcs::recovery::seed {} {
    variable seed
    return $seed
}

proc arcs::recovery::axes {description arc} {
    return [list [library::pin_axis $description [dict get $arc from]] \
        [library::pin_axis $description [flop::clock $description]]]
}

# Two cases of one deck: the clear is released around an edge that stores a
# one. The recovery case aims to capture it with CLK-to-Q within the
# push-out, and the removal case to keep Q cleared, quiet from the edge on.
proc arcs::recovery::cases {description arc} {
    lassign [flop::clear $description] pin active
    if {[dict get $arc from] ne $pin} {
        error "recovery of [dict get $arc from]: [dict get $arc from] is not the clear of the ff"
    }
    set data [lindex [flop::states $description 1] 0]
    set edge [expr {$active ? "fall" : "rise"}]
    set output [lindex [cell::outputs $description] 0]
    set timed [expr {[flop::output $description $output 1] ? "rise" : "fall"}]
    return [list \
        [dict create name "recovery [flop::label $data]" data $data edge $edge new 1 old 0 aim captured timed $timed] \
        [dict create name "removal [flop::label $data]" data $data edge $edge new 1 old 0 aim kept quiet 1]]
}

# Hold the clear, then release it x ps after the CLK 50% point
proc arcs::recovery::deck {context arc case slew clock_slew x} {
    set description [dict get $context cell]
    lassign [flop::clear $description] pin active
    set clock [flop::clock $description]
    set load [lindex $library::loads 0]
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set clock_ramp [expr {$clock_slew * 1e-9 / 0.6}]
    set arrival [expr {$x * 1e-12}]

    set levels [dict create]
    foreach input [cell::inputs $description] {
        if {$input eq $pin} {
            dict set levels $input $active
        } elseif {$input eq $clock} {
            dict set levels $input 0
        } else {
            dict set levels $input [dict get $case data $input]
        }
    }
    set middle [expr {max(1e-9 + $clock_ramp / 2, $flop::release + $ramp / 2 - $arrival)}]
    set release [expr {$middle + $arrival - $ramp / 2}]
    set ramps [list [list $clock [expr {$middle - $clock_ramp / 2}] $clock_ramp 1] \
        [list $pin $release $ramp [expr {!$active}]]]
    set settled [expr {max($middle + $clock_ramp / 2, $release + $ramp) + [flop::settling $load]}]
    return [probe::parts $description $case "$pin recovery and removal, $slew ns against $clock_slew ns, $x ps" \
        $levels {} $ramps "" "" $settled $load]
}

proc arcs::recovery::jobs {context arc} {
    return [probe::jobs $context $arc recovery]
}

# Recovery is the latest release at which the edge stores within the
# push-out, negated, and removal the earliest release that the edge leaves
# alone, with Q quiet
proc arcs::recovery::collect {context arc results} {
    set description [dict get $context cell]
    set name [dict get $description name]
    set pin [dict get $arc from]
    set found [probe::boundaries $context $arc recovery $results]
    lassign [probe::grid $description $arc recovery] rows columns
    set edge [dict get [lindex [cases $description $arc] 0] edge]
    set groups {}
    foreach {type number command} {
        recovery_rising 0 {apply {{boundary} {expr {-[lindex $boundary 0] / 1000.0}}}}
        removal_rising 1 {apply {{boundary} {expr {[lindex $boundary 1] / 1000.0}}}}
    } {
        set timing [list [list string related_pin [flop::clock $description]] [list attr timing_type $type] \
            [liberty::table ${edge}_constraint $library::constraint_template $rows $columns \
                [probe::table $found $number $rows $columns $command]]]
        lappend groups [list pin $pin [list group timing {} $timing]]
    }
    return [list {*}$groups {*}[probe::seeds $context $arc recovery $found $results]]
}
