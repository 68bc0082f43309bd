# Setup and hold of flip-flop data pins

namespace eval arcs::constraint {
    # Start of each case's first search (ps after the CLK 50% point)
    variable seed 150.0
    # The data ramp starts this long (s) after the preparation at the earliest,
    # after the capture of a hold case
    variable lead 0.3e-9
}

# The probes are timed against the CLK-to-Q tables of these kinds
proc arcs::constraint::needs {} {
    return rising_edge
}

proc arcs::constraint::seed {} {
    variable seed
    return $seed
}

proc arcs::constraint::axes {description arc} {
    return [list [library::pin_axis $description [dict get $arc from]] \
        [library::pin_axis $description [flop::clock $description]]]
}

# For each check and edge of the pin, one side state for each level that the
# edge can store, the first in state order, so a select pin has a case
# storing a one and one storing a zero on each edge. A setup case starts with
# the old level stored and captures the new one. A hold case starts with the
# new level stored, so the edge must change Q to the old level while the pin
# moves to the new one after it. At tt, both levels of the unselected data
# input gave the same D0 hold at every grid point. A setup case aims to
# capture the new level and a hold case to keep the old one, each with Q
# timed against the CLK-to-Q table.
proc arcs::constraint::cases {description arc} {
    set pin [dict get $arc from]
    set data [flop::data $description]
    if {$pin ni $data} {
        error "setup and hold of $pin: $pin is no data input of the ff"
    }
    set next [dict get $description ff next_state]
    set sides [lsearch -all -inline -not -exact $data $pin]
    set found {}
    foreach check {setup hold} {
        foreach edge {rise fall} {
            set seen {}
            foreach side [function::states $sides] {
                set before [dict merge $side [list $pin [expr {$edge eq "fall"}]]]
                set after [dict merge $side [list $pin [expr {$edge eq "rise"}]]]
                set old [function::evaluate $next $before]
                set new [function::evaluate $next $after]
                if {$old == $new || $new in $seen} {
                    continue
                }
                lappend seen $new
                set aimed [expr {$check eq "setup" ? $new : $old}]
                set output [lindex [cell::outputs $description] 0]
                lappend found [dict create name "$pin $check $edge [flop::label $side]" check $check edge $edge \
                    before [concat {*}[lmap name $data {list $name [dict get $before $name]}]] \
                    after [concat {*}[lmap name $data {list $name [dict get $after $name]}]] old $old new $new \
                    aim [expr {$check eq "setup" ? "captured" : "kept"}] \
                    timed [expr {[flop::output $description $output $aimed] ? "rise" : "fall"}]]
            }
        }
    }
    if {![llength $found]} {
        error "setup and hold of $pin: $pin never changes the stored level"
    }
    return $found
}

# Store the old level, then move the pin x ps after the CLK 50% point. A hold
# case stores the new level and sets the old data up at the capture of the
# setup case with that preparation, and captures its own state one capture
# time later, so that both cases share a state job.
proc arcs::constraint::deck {context arc case slew clock_slew x} {
    variable lead
    set description [dict get $context cell]
    set pin [dict get $arc from]
    set clock [flop::clock $description]
    set load [lindex $library::loads 0]
    set before [dict get $case before]
    set after [dict get $case after]
    if {[dict get $case check] eq "setup"} {
        set prepared [flop::prepare $description $before $load]
        set prepare [dict get $prepared ramps]
        set held [dict get $case old]
        set capture [expr {[dict get $prepared ready] + $flop::capture}]
    } else {
        set prepared [flop::prepare $description $after $load]
        set change [expr {[dict get $prepared ready] + $flop::capture}]
        set prepare [list {*}[dict get $prepared ramps] {*}[flop::change $after $before $change]]
        set held [dict get $case new]
        set capture [expr {$change + $flop::capture}]
    }
    set ready [dict get $prepared ready]
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set clock_ramp [expr {$clock_slew * 1e-9 / 0.6}]
    set arrival [expr {$x * 1e-12}]

    # Place the edge so that the data ramp starts after the preparation
    set middle [expr {max($ready + 1e-9 + $clock_ramp / 2, $ready + $lead + $ramp / 2 - $arrival)}]
    set data [expr {$middle + $arrival - $ramp / 2}]
    set ramps [list [list $clock [expr {$middle - $clock_ramp / 2}] $clock_ramp 1] \
        [list $pin $data $ramp [expr {[dict get $case edge] eq "rise"}]]]
    set settled [expr {max($middle + $clock_ramp / 2, $data + $ramp) + [flop::settling $load]}]
    return [probe::parts $description $case "$pin [dict get $case name], $slew ns against $clock_slew ns, $x ps" \
        [dict get $prepared levels] $prepare $ramps $capture $held $settled $load]
}

proc arcs::constraint::jobs {context arc} {
    return [probe::jobs $context $arc constraint]
}

# Setup is the latest arrival of a setup case that captures with CLK-to-Q
# within the push-out, negated, and hold the earliest arrival of a hold case
# at which the edge stores the old level within it, each the greatest over
# the cases of an edge
proc arcs::constraint::collect {context arc results} {
    set description [dict get $context cell]
    set name [dict get $description name]
    set pin [dict get $arc from]
    set found [probe::boundaries $context $arc constraint $results]
    lassign [probe::grid $description $arc constraint] rows columns
    set cases [cases $description $arc]
    dict for {number rows_found} $found {
        if {[dict get [lindex $cases $number] check] ne "hold"} {
            continue
        }
        dict for {row columns_found} $rows_found {
            dict for {column boundary} $columns_found {
                if {[lindex $boundary 2] ne "kept"} {
                    error "$name $pin [dict get [lindex $cases $number] name]: the first late arrival at [lindex $boundary 1] ps leaves Q [lindex $boundary 2], not at the old level"
                }
            }
        }
    }
    set groups {}
    foreach {check type command} {
        setup setup_rising {apply {{boundary} {expr {-[lindex $boundary 0] / 1000.0}}}}
        hold hold_rising {apply {{boundary} {expr {[lindex $boundary 1] / 1000.0}}}}
    } {
        set timing [list [list string related_pin [flop::clock $description]] [list attr timing_type $type]]
        foreach edge {rise fall} {
            set numbers {}
            set index 0
            foreach case $cases {
                if {[dict get $case check] eq $check && [dict get $case edge] eq $edge} {
                    lappend numbers $index
                }
                incr index
            }
            if {![llength $numbers]} {
                continue
            }
            lappend timing [liberty::table ${edge}_constraint $library::constraint_template $rows $columns \
                [probe::table $found $numbers $rows $columns $command]]
        }
        lappend groups [list pin $pin [list group timing {} $timing]]
    }
    return [list {*}$groups {*}[probe::seeds $context $arc constraint $found $results]]
}
