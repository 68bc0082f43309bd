# Late capture window

source [file join [file dirname [file normalize [info script]]] bench.tcl]

# A preparation resets the flop, captures the previous value at a first edge
# and moves the selected input to the opposite of the data. Its node voltages
# at the store time are kept for each data, select and previous Q, and the
# probes of that state start from them in one ngspice session, so the reset
# and the first edge are simulated once. The selected input holds the
# opposite of the data through the judged edge, and switches to the data so
# that its 50% point comes the arrival time after the CLK 50% point. The other
# input holds the opposite of the data and S is constant. The data is
# captured when Q stays within 10% of VDD of the data's rail from 2 ns after
# the judged edge to the end, 0.8 ns after CLK falls again. Q may dip before
# it settles, and only the settled value counts. The deck procedure builds
# the whole sequence in one deck, for the CLK-to-Q run of d0_hold and the
# sizing study.
namespace eval window {
    # Times (ns)
    variable release 0.2
    variable first 0.6
    variable first_fall 1.6
    variable opposite 2.0
    variable edge 3.0
    variable check 2.0
    variable high 2.5
    variable end 3.3
    # Slew of the data, of RESET_B and of the first edge (ns)
    variable sharp 0.0186
    variable load 0.0234p
    variable max_step 20p
    # Search bracket (ps after the CLK edge)
    variable early 0
    variable late 1000
    # Combination searched first at the fastest CLK slew, and its seed (ps).
    # This is the worst combination at the fastest slew at every corner, and
    # the seed is its latest capture at typ_1p20V_25C on the extracted netlist.
    variable lead {data 0 select 0 previous 0}
    variable nominal 94
    # Probes start from the state that the preparation reaches at this time
    # (ns), after the first edge and the move to the opposite level and before
    # the judged CLK ramp at any slew up to max_transition
    variable store 2.4
    variable states [dict create]
    variable sessions [dict create]
}

# List data, select, previous Q and CLK slew
proc window::combinations {slews} {
    set result {}
    foreach slew $slews {
        foreach data {0 1} {
            foreach select {0 1} {
                foreach previous {0 1} {
                    lappend result [dict create data $data select $select previous $previous slew $slew]
                }
            }
        }
    }
    return $result
}

proc window::label {combination} {
    dict with combination {}
    return "data $data S $select previous Q $previous CLK slew $slew ns"
}

proc window::deck {combination arrival vdd header netlist} {
    variable release
    variable first
    variable first_fall
    variable opposite
    variable edge
    variable check
    variable high
    variable end
    variable sharp
    variable load
    variable max_step
    dict with combination {}

    set level [lmap bit {0 1} {expr {$bit ? $vdd : 0}}]
    set to [lindex $level $data]
    set from [lindex $level [expr {!$data}]]
    set before [lindex $level $previous]
    set arrive [expr {$edge + $arrival / 1000.0}]

    # Drive the selected input and hold the other
    set ramps [list [bench::ramp $opposite $sharp $before $from] [bench::ramp $arrive $sharp $from $to]]
    set selected [bench::pwl vsel "sel 0" $before $ramps]
    set other "vother other 0 $from"
    if {$select} {
        set pins "other sel"
    } else {
        set pins "sel other"
    }

    # Clock the first edge and the judged one
    set clock [list [bench::ramp $first $sharp 0 $vdd] [bench::ramp $first_fall $sharp $vdd 0] \
        [bench::ramp $edge $slew 0 $vdd] [bench::ramp [expr {$edge + $high}] $slew $vdd 0]]
    set stop [expr {$edge + $end}]

    return [join [list \
        "* late capture, [label $combination], arrival $arrival ps" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "xdut $pins s clk reset_b q vdd 0 $bench::cell" \
        "vvdd vdd 0 $vdd" \
        "vs s 0 [lindex $level $select]" \
        $selected \
        $other \
        [bench::pwl vclk "clk 0" 0 $clock] \
        [bench::pwl vreset "reset_b 0" 0 [list [bench::ramp $release $sharp 0 $vdd]]] \
        "cload q 0 $load" \
        .control \
        "tran 1p [bench::time_ns $stop] 0 $max_step" \
        "meas tran q_before find v(q) at=[bench::time_ns [expr {$edge - 0.3}]]" \
        "meas tran q_low min v(q) from=[bench::time_ns [expr {$edge + $check}]] to=[bench::time_ns $stop]" \
        "meas tran q_high max v(q) from=[bench::time_ns [expr {$edge + $check}]] to=[bench::time_ns $stop]" \
        .endc \
        .end] \n]\n
}

# Judge the capture, stopping when the previous Q was not set
proc window::captured {combination values vdd} {
    set data [dict get $combination data]
    set previous [dict get $combination previous]
    set before [expr {[dict get $values q_before] / $vdd}]
    if {$previous ? $before < 0.9 : $before > 0.1} {
        error "Q is [format %.1f [expr {100 * $before}]]% of VDD before the judged edge, so the previous Q of $previous was not set ([label $combination])"
    }
    if {$data} {
        return [expr {[dict get $values q_low] >= 0.9 * $vdd}]
    }
    return [expr {[dict get $values q_high] <= 0.1 * $vdd}]
}

# Name the stored state of a combination: data, select and previous Q
proc window::key {combination} {
    return [list [dict get $combination data] [dict get $combination select] [dict get $combination previous]]
}

proc window::key_label {key} {
    lassign $key data select previous
    return "data $data S $select previous Q $previous"
}

# List the stored nodes: Q and every inner net of the cell
proc window::nodes {netlist} {
    set nodes [list q]
    foreach net [bench::nets [bench::subckt $netlist $bench::cell]] {
        lappend nodes xdut.$net
    }
    return $nodes
}

# Levels of the selected input, the other input and S for a stored state
proc window::levels {key vdd} {
    lassign $key data select previous
    set level [lmap bit {0 1} {expr {$bit ? $vdd : 0}}]
    return [dict create before [lindex $level $previous] from [lindex $level [expr {!$data}]] \
        to [lindex $level $data] select [lindex $level $select]]
}

# Ramps of the selected input up to the stored state
proc window::preparing_ramps {key vdd} {
    variable opposite
    variable sharp
    variable store
    set levels [levels $key $vdd]
    set ramp [bench::ramp $opposite $sharp [dict get $levels before] [dict get $levels from]]
    if {[lindex $ramp 2] >= $store} {
        error "the move to the opposite level ends after the state stored at $store ns, so the store time must come later"
    }
    return [list $ramp]
}

# Circuit of the preparation: reset, the first edge storing the previous Q,
# and the move of the selected input to the opposite of the data, as in deck
proc window::preparation {vdd header netlist} {
    variable release
    variable first
    variable first_fall
    variable sharp
    variable load
    set clock [list [bench::ramp $first $sharp 0 $vdd] [bench::ramp $first_fall $sharp $vdd 0]]
    return [join [list \
        "* late capture, preparation of the stored states" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "xdut d0 d1 s clk reset_b q vdd 0 $bench::cell" \
        "vvdd vdd 0 $vdd" \
        "vs s 0 pwl(0 0)" \
        "vd0 d0 0 pwl(0 0)" \
        "vd1 d1 0 pwl(0 0)" \
        [bench::pwl vclk "clk 0" 0 $clock] \
        [bench::pwl vreset "reset_b 0" 0 [list [bench::ramp $release $sharp 0 $vdd]]] \
        "cload q 0 $load" \
        .end] \n]\n
}

# Key the stored state of a combination by the run folder and the load too,
# so a state is never taken into another run
proc window::slot {folder key} {
    variable load
    return [list $folder $load $key]
}

# Simulate each stored state up to the store time and keep its node voltages
proc window::prepare {folder keys} {
    variable states
    variable store
    variable max_step
    set keys [lmap key $keys {
        if {[dict exists $states [slot $folder $key]]} continue
        set key
    }]
    if {![llength $keys]} {
        return
    }
    set vdd [bench::vdd]
    set netlist [bench::setting NETLIST]
    set nodes [nodes $netlist]
    set session [bench::open_session $folder preparation [preparation $vdd [bench::setting HEADER] $netlist]]
    foreach key $keys {
        lassign $key data select
        set levels [levels $key $vdd]
        set other [expr {!$select}]
        set commands [list "alter @vs\[pwl\] = [bench::vector [dict get $levels select] {}]" \
            "alter @vd$select\[pwl\] = [bench::vector [dict get $levels before] [preparing_ramps $key $vdd]]" \
            "alter @vd$other\[pwl\] = [bench::vector [dict get $levels from] {}]" \
            "echo preparation: [key_label $key]" \
            "tran 1p [bench::time_ns $store] 0 $max_step" \
            {*}[bench::state_commands $nodes] \
            "destroy all"]
        set values [bench::state_values [bench::command $session $commands] $nodes]
        set stored [expr {[lindex $values 0] / $vdd}]
        bench::say [format "window: stored state of %s at %s ns, Q %.1f%% of VDD" [key_label $key] $store [expr {100 * $stored}]]
        set previous [lindex $key 2]
        if {$previous ? $stored < 0.9 : $stored > 0.1} {
            error "the preparation of [key_label $key] stored Q at [format %.1f [expr {100 * $stored}]]% of VDD, so the first edge did not store the previous Q"
        }
        dict set states [slot $folder $key] [dict create nodes $nodes values $values]
    }
    bench::close_session $session
}

# Times of a probe from the stored state (ns): the judged edge, the data
# arrival and the end keep their places after the first edge
proc window::stored_times {slew arrival} {
    variable edge
    variable store
    variable end
    variable sharp
    set judged [expr {$edge - $store}]
    foreach {what ramp} [list "the judged CLK edge at slew $slew ns" $slew "the data arriving $arrival ps after it" $sharp] \
            at [list $judged [expr {$judged + $arrival / 1000.0}]] {
        if {$at - $ramp / 0.6 / 2 <= 0} {
            error "$what starts before the state stored at $store ns, so the store time must come earlier"
        }
    }
    return [dict create edge $judged arrive [expr {$judged + $arrival / 1000.0}] stop [expr {$judged + $end}]]
}

# Clock of a probe from the stored state
proc window::stored_clock {slew vdd judged} {
    variable high
    return [list [bench::ramp $judged $slew 0 $vdd] [bench::ramp [expr {$judged + $high}] $slew $vdd 0]]
}

# Circuit of the probes of one stored state, which starts at the stored
# voltages and holds RESET_B high
proc window::stored_deck {key vdd header netlist state} {
    variable load
    variable sharp
    lassign $key data select
    set levels [levels $key $vdd]
    set other [expr {!$select}]
    set moments [stored_times $sharp 0]
    set data_ramps [list [bench::ramp [dict get $moments arrive] $sharp [dict get $levels from] [dict get $levels to]]]
    return [join [list \
        "* late capture from the stored state of [key_label $key]" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "xdut d0 d1 s clk reset_b q vdd 0 $bench::cell" \
        "vvdd vdd 0 $vdd" \
        "vs s 0 [dict get $levels select]" \
        [bench::pwl vd$select "d$select 0" [dict get $levels from] $data_ramps] \
        "vd$other d$other 0 [dict get $levels from]" \
        [bench::pwl vclk "clk 0" 0 [stored_clock $sharp $vdd [dict get $moments edge]]] \
        "vreset reset_b 0 $vdd" \
        "cload q 0 $load" \
        [bench::initial_conditions [dict get $state nodes] [dict get $state values]] \
        .end] \n]\n
}

# Open the session of a stored state on first use
proc window::session {folder key} {
    variable sessions
    variable states
    set slot [slot $folder $key]
    if {[dict exists $sessions $slot]} {
        return [dict get $sessions $slot]
    }
    if {![dict exists $states $slot]} {
        error "no stored state of [key_label $key], so window::prepare must run first"
    }
    set name "probes_[join $key {}]"
    set deck [stored_deck $key [bench::vdd] [bench::setting HEADER] [bench::setting NETLIST] [dict get $states $slot]]
    set session [bench::open_session $folder $name $deck]
    dict set sessions $slot $session
    return $session
}

# Quit every session and forget the stored states
proc window::finish {} {
    variable sessions
    variable states
    set states [dict create]
    foreach slot [dict keys $sessions] {
        set session [dict get $sessions $slot]
        dict unset sessions $slot
        if {[bench::is_open $session]} {
            bench::close_session $session
        }
    }
}

# Commands of one probe from the stored state
proc window::probe_commands {combination arrival vdd} {
    variable max_step
    variable check
    variable sharp
    set key [key $combination]
    set select [lindex $key 1]
    set levels [levels $key $vdd]
    set moments [stored_times [dict get $combination slew] $arrival]
    dict with moments {}
    set data_ramps [list [bench::ramp $arrive $sharp [dict get $levels from] [dict get $levels to]]]
    return [list \
        "alter @vd$select\[pwl\] = [bench::vector [dict get $levels from] $data_ramps]" \
        "alter @vclk\[pwl\] = [bench::vector 0 [stored_clock [dict get $combination slew] $vdd $edge]]" \
        "echo probe: [label $combination], arrival $arrival ps" \
        "tran 1p [bench::time_ns $stop] 0 $max_step" \
        "meas tran q_start find v(q) at=0" \
        "meas tran q_before find v(q) at=[bench::time_ns [expr {$edge - 0.3}]]" \
        "meas tran q_low min v(q) from=[bench::time_ns [expr {$edge + $check}]] to=[bench::time_ns $stop]" \
        "meas tran q_high max v(q) from=[bench::time_ns [expr {$edge + $check}]] to=[bench::time_ns $stop]" \
        "destroy all"]
}

# Check that Q starts at the stored level, then judge the capture
proc window::stored_captured {combination values vdd} {
    set previous [dict get $combination previous]
    set start [expr {[dict get $values q_start] / $vdd}]
    if {$previous ? $start < 0.9 : $start > 0.1} {
        error "Q is [format %.1f [expr {100 * $start}]]% of VDD at the start of the probe, so the stored state does not hold the previous Q of $previous ([label $combination])"
    }
    return [captured $combination $values $vdd]
}

# Simulate one arrival time (ps) from the stored state
proc window::probe {folder combination arrival} {
    set vdd [bench::vdd]
    set session [session $folder [key $combination]]
    set output [bench::command $session [probe_commands $combination $arrival $vdd]]
    set result [stored_captured $combination [bench::values $output {q_start q_before q_low q_high}] $vdd]
    bench::say "  arrival $arrival ps: [expr {$result ? {captured} : {missed}}]"
    return $result
}

# List the search order: the lead combination first, if given, then data 1
# after a previous Q of 0, then the rest
proc window::order {combinations {lead ""}} {
    set first {}
    set next {}
    set rest {}
    set index 0
    foreach combination $combinations {
        if {$lead ne "" && [key $combination] eq [key $lead]} {
            lappend first $index
        } elseif {[dict get $combination data] == 1 && [dict get $combination previous] == 0} {
            lappend next $index
        } else {
            lappend rest $index
        }
        incr index
    }
    return [concat $first $next $rest]
}

proc window::tell {combination text} {
    bench::say "window: [label $combination]: $text"
}

# Search the worst combination and its latest capture, the lead first
proc window::search {combinations folder seed {lead ""}} {
    variable early
    variable late
    prepare $folder [lsort -unique [lmap combination $combinations {key $combination}]]
    return [bench::lowest [list window::probe $folder] $combinations [order $combinations $lead] \
        $seed $early $late window::tell]
}

# Seed the search at the next slew (ps) on the line through the worst results
# at the two slews before, or from the one result or the nominal seed
proc window::seed {slews latest nominal} {
    set count [llength $latest]
    if {$count == 0} {
        return $nominal
    }
    if {$count == 1} {
        return [lindex $latest 0]
    }
    lassign [lrange $slews [expr {$count - 2}] $count] before last next
    lassign [lrange $latest end-1 end] at_before at_last
    return [expr {round($at_last + ($at_last - $at_before) * ($next - $last) / ($last - $before))}]
}

proc window::main {} {
    variable lead
    variable nominal
    set folder [bench::setting DIR]
    bench::say "window: corner [bench::setting CORNER], VDD [bench::vdd] V"
    set limit [bench::clk_max_transition]
    set slews [bench::clk_slews $limit]
    bench::say "window: CLK slews $slews ns, up to the max_transition of $limit ns"

    # Search each slew first with the worst of the one before
    set first $lead
    set results {}
    foreach slew $slews {
        set seed [seed $slews [lmap result $results {lindex $result 1}] $nominal]
        set worst [search [combinations $slew] $folder $seed $first]
        bench::say "window: worst at CLK slew $slew ns: [label [lindex $worst 0]], [lindex $worst 1] ps"
        lappend results $worst
        set first [lindex $worst 0]
    }
    finish

    lassign [bench::worst $results] combination latest
    bench::say "window: worst of all: [label $combination]"
    puts "late_capture_ps = $latest"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main window window::main
}
