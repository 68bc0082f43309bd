# Comparison with the kit

source [file join [file dirname [file normalize [info script]]] bench.tcl]

# Every design sees the same 0.0186 ns ramps, 0.0234 pF on Q and 50% points.
# Timing probes come in pairs of CLK edges: a preparing edge stores the old
# level, and the probed edge sees the data move to the new level at the
# arrival time after the CLK 50% point. The preparing edge is simulated once
# for each old level, and every probe starts from its stored node voltages in
# an ngspice session of that level. Energy decks run a 10 ns clock with D0 (or
# the mux's A0) tied to Q, as in a storage bit of a register file.
namespace eval compare {
    variable sharp 0.0186
    variable load 0.0234p
    variable light 0.001p
    variable period 4.0
    variable high 1.5
    variable first 1.5
    variable release 0.3
    variable setup 1.0
    variable max_step 100p
    # Timing decks take reltol 1e-3, which moved no delay by 1 ps against
    # 1e-4, and energy decks 1e-4
    variable options {
        timing "method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-17"
        energy "method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17"
    }

    # Arrivals (ps after the CLK 50% point)
    variable coarse {-1000 -600 -300 0 300 600 900}
    variable inner 4
    variable resolution 5
    variable reach 600

    # Energy decks (ns)
    variable cycle 10.0
    variable held_edges 5
    variable toggle_edges 6
    variable measured 4
    variable pause 12.0

    variable directions {rise fall}

    # Timing probes start from the state that the preparing edge of a first
    # probe leaves at this time (ns), before the data of the earliest arrival
    # moves
    variable store 4.4
    variable states [dict create]
    variable sessions [dict create]

    # The kit pair's figures depend on nothing that the project draws, so
    # they are recorded for each corner with a fingerprint of everything that
    # they depend on, and simulated again only when that changes
    variable kit {dfrbp dfrbpq}
    variable record [file join [file dirname [file normalize [info script]]] compare_kit.txt]
}

# Designs and the data path of each
proc compare::designs {} {
    return {
        mxdfr {cells regcells_mxdfr_1 path d1 energy 1 label "regcells_mxdfr_1, D1 with S = 1"}
        mxdfr_d0 {cells regcells_mxdfr_1 path d0 energy 0 label "regcells_mxdfr_1, D0 with S = 0"}
        dfrbp {cells {sg13g2_mux2_1 sg13g2_dfrbp_1} path d1 energy 1 label "sg13g2_mux2_1 with sg13g2_dfrbp_1, A1 with S = 1"}
        dfrbpq {cells {sg13g2_mux2_1 sg13g2_dfrbpq_1} path d1 energy 1 label "sg13g2_mux2_1 with sg13g2_dfrbpq_1, A1 with S = 1"}
    }
}

proc compare::design {name} {
    set designs [designs]
    if {![dict exists $designs $name]} {
        error "no design $name"
    }
    return [dict get $designs $name]
}

# Instantiate a design between D0, D1 and S nodes, on its own supply
proc compare::instances {name d0 d1 s} {
    switch -- [lindex [dict get [design $name] cells] end] {
        regcells_mxdfr_1 {
            return [list "xdut $d0 $d1 $s clk rst q vddd 0 regcells_mxdfr_1"]
        }
        sg13g2_dfrbp_1 {
            return [list "xmux dm $d0 $d1 $s vddd 0 sg13g2_mux2_1" "xff q qn clk dm rst vddd 0 sg13g2_dfrbp_1"]
        }
        sg13g2_dfrbpq_1 {
            return [list "xmux dm $d0 $d1 $s vddd 0 sg13g2_mux2_1" "xff q clk dm rst vddd 0 sg13g2_dfrbpq_1"]
        }
    }
}

# Find the extracted netlists, the own cell's from signoff and the kit's from make
proc compare::netlists {name} {
    set result {}
    foreach cell [dict get [design $name] cells] {
        if {[string match regcells_* $cell]} {
            set path [bench::setting NETLIST]
        } else {
            set path [file join $bench::root build extracted $cell.spice]
        }
        if {![file readable $path]} {
            error "$path is missing, so $cell cannot be simulated (make extract)"
        }
        lappend result [file normalize $path]
    }
    return $result
}

# Read a cell's area (um2) from a LEF file
proc compare::area {path cell} {
    if {![file readable $path]} {
        error "$path is missing, so the area of $cell is unknown"
    }
    set inside 0
    foreach line [split [bench::readfile $path] \n] {
        set words [bench::words $line]
        if {[lrange $words 0 1] eq [list MACRO $cell]} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq "SIZE"} {
            lassign $words - width by height
            if {$by ne "BY" || ![bench::number $width] || ![bench::number $height]} {
                error "$path: cannot read the SIZE of $cell from \"[string trim $line]\""
            }
            return [expr {$width * $height}]
        } elseif {$inside && [lrange $words 0 1] eq [list END $cell]} {
            break
        }
    }
    error "$path gives no SIZE for $cell"
}

proc compare::design_area {name} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set total 0.0
    foreach cell [dict get [design $name] cells] {
        if {[string match regcells_* $cell]} {
            set path [file join $bench::root lef regcells.lef]
        } else {
            set path [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
        }
        set total [expr {$total + [area $path $cell]}]
    }
    return $total
}

# Write a time in ns
proc compare::ns {value} {
    return [bench::time_ns $value]
}

# Common lines of every deck
proc compare::deck {kind title name load vdd sources measures stop} {
    variable options
    variable max_step
    set lines [list "* $title" ".include \"[bench::setting HEADER]\""]
    foreach path [netlists $name] {
        lappend lines ".include \"$path\""
    }
    lappend lines ".options [dict get $options $kind]"
    lappend lines {*}$sources "vvdd vddd 0 $vdd" "cload q 0 $load" .control \
        "tran 1p [ns $stop] 0 $max_step" {*}$measures .endc .end
    return "[join $lines \n]\n"
}

# Lay out timing probes on the clock. Each probe is a dict of direction
# (rise or fall) and arrival (ps), and gets a preparing edge and its own edge.
proc compare::schedule {probes} {
    variable first
    variable period
    variable setup
    set edges {}
    set changes {}
    set level 0
    set at $first
    foreach probe $probes {
        set arrival [dict get $probe arrival]
        if {$arrival < -1000 * $setup || $arrival > 1000 * ($period - $setup - 0.1)} {
            error "arrival $arrival ps is outside the probe's cycle"
        }
        set old [expr {[dict get $probe direction] eq "rise" ? 0 : 1}]

        # Store the old level
        if {$level != $old} {
            lappend changes [list [expr {$at - $setup}] $old]
            set level $old
        }
        lappend edges $at
        set at [expr {$at + $period}]

        # Move the data at the arrival time
        lappend changes [list [expr {$at + $arrival / 1000.0}] [expr {!$old}]]
        set level [expr {!$old}]
        lappend edges $at
        set at [expr {$at + $period}]
    }
    return [list $edges $changes $at]
}

# Build a timing deck for a list of probes on a data path
proc compare::timing_deck {name probes load vdd} {
    variable sharp
    variable high
    variable period
    variable release
    lassign [schedule $probes] edges changes stop
    set middle [expr {$vdd / 2}]

    # Clock, reset and data
    set clock {}
    foreach edge $edges {
        lappend clock [bench::ramp $edge $sharp 0 $vdd] [bench::ramp [expr {$edge + $high}] $sharp $vdd 0]
    }
    set ramps {}
    set level 0
    foreach change $changes {
        lassign $change at to
        lappend ramps [bench::ramp $at $sharp [expr {$level * $vdd}] [expr {$to * $vdd}]]
        set level $to
    }
    set data [bench::pwl vdata "data 0" 0 $ramps]
    if {[dict get [design $name] path] eq "d0"} {
        set pins {data zero zero}
    } else {
        set pins {zero data one}
    }
    set sources [list {*}[instances $name {*}$pins] "vzero zero 0 0" "vone one 0 $vdd" $data \
        [bench::pwl vclk "clk 0" 0 $clock] \
        [bench::pwl vrst "rst 0" 0 [list [bench::ramp $release $sharp 0 $vdd]]]]

    # Q before each probed edge, its settled level and its 50% crossing
    set measures {}
    set index 0
    foreach probe $probes {
        set edge [lindex $edges [expr {2 * $index + 1}]]
        set sense [dict get $probe direction]
        set extreme [expr {$sense eq "rise" ? "min" : "max"}]
        set end [expr {$edge + $period - 1.05}]
        lappend measures "meas tran qp_$index find v(q) at=[ns [expr {$edge - 0.05}]]" \
            "meas tran qs_$index $extreme v(q) from=[ns [expr {$edge + $high + 0.5}]] to=[ns $end]" \
            "meas tran tq_$index when v(q)=$middle $sense=1 from=[ns $edge] to=[ns $end]"
        incr index
    }
    return [deck timing "timing of $name, [llength $probes] probes, load $load" $name $load $vdd $sources $measures $stop]
}

# Judge each probe: captured or not, and its CLK-to-Q and D-to-Q (ps)
proc compare::judge {probes values vdd edges} {
    set results {}
    set index 0
    foreach probe $probes {
        set edge [lindex $edges [expr {2 * $index + 1}]]
        set rise [expr {[dict get $probe direction] eq "rise"}]
        set before [expr {[dict get $values qp_$index] / $vdd}]
        if {$rise ? $before > 0.1 : $before < 0.9} {
            error "Q is [format %.1f [expr {100 * $before}]]% of VDD before probe $index, so the old level was not stored"
        }
        set settled [expr {[dict get $values qs_$index] / $vdd}]
        set captured [expr {$rise ? $settled >= 0.9 : $settled <= 0.1}]
        set result [dict merge $probe [dict create captured $captured]]
        if {$captured} {
            if {![dict exists $values tq_$index]} {
                error "Q settled at the new level after probe $index but never crossed 50% of VDD"
            }
            set clock_q [expr {1e12 * [dict get $values tq_$index] - 1000 * $edge}]
            dict set result clock_q $clock_q
            dict set result data_q [expr {$clock_q - [dict get $probe arrival]}]
        }
        lappend results $result
        incr index
    }
    return $results
}

# Data pins of a design: D0, D1 and S of the flip-flop, or A0, A1 and S of the mux
proc compare::pins {name} {
    if {[dict get [design $name] path] eq "d0"} {
        return {data zero zero}
    }
    return {zero data one}
}

# Old level of Q before a probe of a direction
proc compare::old {direction} {
    return [expr {$direction eq "rise" ? 0 : 1}]
}

# Circuit of a design between its sources, without analyses
proc compare::circuit {title name load vdd sources} {
    variable options
    set lines [list "* $title" ".include \"[bench::setting HEADER]\""]
    foreach path [netlists $name] {
        lappend lines ".include \"$path\""
    }
    lappend lines ".options [dict get $options timing]" {*}[instances $name {*}[pins $name]] \
        "vzero zero 0 0" "vone one 0 $vdd" {*}$sources "vvdd vddd 0 $vdd" "cload q 0 $load" .end
    return "[join $lines \n]\n"
}

# Store the old level of each direction with a preparing edge, as the first
# probe of a timing deck does, and keep every node's voltage
proc compare::prepare {folder name} {
    variable states
    variable sharp
    variable high
    variable first
    variable setup
    variable release
    variable store
    variable max_step
    variable load
    variable directions
    set vdd [bench::vdd]
    set clock [list [bench::ramp $first $sharp 0 $vdd] [bench::ramp [expr {$first + $high}] $sharp $vdd 0]]
    set sources [list "vdata data 0 pwl(0 0)" [bench::pwl vclk "clk 0" 0 $clock] \
        [bench::pwl vrst "rst 0" 0 [list [bench::ramp $release $sharp 0 $vdd]]]]
    set session [bench::open_session $folder ${name}_preparation \
        [circuit "preparation of the old levels of $name" $name $load $vdd $sources]]
    set nodes [nodes $name]
    foreach direction $directions {
        set old [old $direction]
        set ramps {}
        if {$old} {
            lappend ramps [bench::ramp [expr {$first - $setup}] $sharp 0 $vdd]
        }
        set commands [list "alter @vdata\[pwl\] = [bench::vector 0 $ramps]" "echo preparation: $name, old level $old" \
            "tran 1p [ns $store] 0 $max_step" {*}[bench::state_commands $nodes] "destroy all"]
        set values [bench::state_values [bench::command $session $commands] $nodes]
        set stored [expr {[lindex $values [lsearch -exact $nodes q]] / $vdd}]
        if {$old ? $stored < 0.9 : $stored > 0.1} {
            error "$name: Q is [format %.1f [expr {100 * $stored}]]% of VDD after the preparing edge, so the old level $old was not stored"
        }
        dict set states [list $folder $name] $direction [dict create nodes $nodes values $values]
    }
    bench::close_session $session
}

# Times of a probe from the stored state (ns): its edge, the data move and
# the end keep their places after the preparing edge
proc compare::stored_times {arrival} {
    variable first
    variable period
    variable setup
    variable store
    variable sharp
    if {$arrival < -1000 * $setup || $arrival > 1000 * ($period - $setup - 0.1)} {
        error "arrival $arrival ps is outside the probe's cycle"
    }
    set edge [expr {$first + $period - $store}]
    set move [expr {$edge + $arrival / 1000.0}]
    if {$move - $sharp / 0.6 / 2 <= 0} {
        error "data arriving $arrival ps after the edge moves before the state stored at $store ns"
    }
    return [dict create edge $edge move $move end [expr {$edge + $period - 1.05}]]
}

# Open the session of a design and direction on first use
proc compare::session {folder name direction} {
    variable sessions
    variable states
    variable sharp
    variable high
    variable load
    set design [list $folder $name]
    if {[dict exists $sessions $design $direction]} {
        return [dict get $sessions $design $direction]
    }
    if {![dict exists $states $design $direction]} {
        prepare $folder $name
    }
    set vdd [bench::vdd]
    set edge [dict get [stored_times 0] edge]
    set clock [list [bench::ramp $edge $sharp 0 $vdd] [bench::ramp [expr {$edge + $high}] $sharp $vdd 0]]
    set level [expr {[old $direction] * $vdd}]
    set state [dict get $states $design $direction]
    set sources [list "vdata data 0 $level" [bench::pwl vclk "clk 0" 0 $clock] "vrst rst 0 $vdd" \
        [bench::initial_conditions [dict get $state nodes] [dict get $state values]]]
    set session [bench::open_session $folder ${name}_$direction \
        [circuit "timing of $name from the stored old level of a $direction" $name $load $vdd $sources]]
    dict set sessions $design $direction $session
    return $session
}

# Quit the sessions of a design and forget its stored states
proc compare::finish {folder name} {
    variable sessions
    variable states
    set design [list $folder $name]
    dict unset states $design
    if {![dict exists $sessions $design]} {
        return
    }
    set open [dict get $sessions $design]
    dict unset sessions $design
    dict for {direction session} $open {
        if {[bench::is_open $session]} {
            bench::close_session $session
        }
    }
}

# Commands of one probe from the stored state
proc compare::probe_commands {probe tag load vdd} {
    variable sharp
    variable high
    variable max_step
    set direction [dict get $probe direction]
    set old [old $direction]
    set moments [stored_times [dict get $probe arrival]]
    dict with moments {}
    set extreme [expr {$direction eq "rise" ? "min" : "max"}]
    set ramps [list [bench::ramp $move $sharp [expr {$old * $vdd}] [expr {!$old * $vdd}]]]
    return [list "alter cload = $load" "alter @vdata\[pwl\] = [bench::vector [expr {$old * $vdd}] $ramps]" \
        "echo probe $tag: $direction, arrival [dict get $probe arrival] ps, load $load" \
        "tran 1p [ns $end] 0 $max_step" \
        "meas tran q_start find v(q) at=0" \
        "meas tran qp_0 find v(q) at=[ns [expr {$edge - 0.05}]]" \
        "meas tran qs_0 $extreme v(q) from=[ns [expr {$edge + $high + 0.5}]] to=[ns $end]" \
        "meas tran tq_0 when v(q)=[expr {$vdd / 2}] $direction=1 from=[ns $edge] to=[ns $end]" \
        "destroy all"]
}

# Judge a probe from the stored state, checking that Q starts at the old level
proc compare::stored_judge {name probe values vdd} {
    set old [old [dict get $probe direction]]
    set start [expr {[dict get $values q_start] / $vdd}]
    if {$old ? $start < 0.9 : $start > 0.1} {
        error "$name: Q is [format %.1f [expr {100 * $start}]]% of VDD at the start of the probe, so the stored state does not hold the old level $old"
    }
    return [lindex [judge [list $probe] $values $vdd [list 0 [dict get [stored_times 0] edge]]] 0]
}

# Simulate a list of probes, each from the stored old level of its direction
proc compare::probe {folder name tag probes {load ""}} {
    if {$load eq ""} {
        set load $compare::load
    }
    set vdd [bench::vdd]
    set results {}
    foreach probe $probes {
        set session [session $folder $name [dict get $probe direction]]
        set output [bench::command $session [probe_commands $probe $tag $load $vdd] tq_0]
        set values [bench::values $output {q_start qp_0 qs_0} tq_0]
        lappend results [stored_judge $name $probe $values $vdd]
    }
    return $results
}

# Bracket the latest capture: the earliest miss and the latest capture before it
proc compare::bracket {results} {
    set missed ""
    foreach result $results {
        if {![dict get $result captured]} {
            set arrival [dict get $result arrival]
            if {$missed eq "" || $arrival < $missed} {
                set missed $arrival
            }
        }
    }
    if {$missed eq ""} {
        set latest [lindex [lsort -integer [lmap result $results {dict get $result arrival}]] end]
        error "data arriving $latest ps after the edge is still captured, so the arrivals do not bracket the latest capture"
    }
    set captured ""
    foreach result $results {
        set arrival [dict get $result arrival]
        if {[dict get $result captured] && $arrival < $missed && ($captured eq "" || $arrival > $captured)} {
            set captured $arrival
        }
    }
    if {$captured eq ""} {
        error "data arriving $missed ps after the edge is not captured and no earlier arrival was probed, so the arrivals do not bracket the latest capture"
    }
    return [list $captured $missed]
}

# Spread probes evenly inside a bracket
proc compare::inside {low high count} {
    set points {}
    for {set index 1} {$index <= $count} {incr index} {
        set point [expr {round($low + ($high - $low) * $index / double($count + 1))}]
        if {$point > $low && $point < $high && $point ni $points} {
            lappend points $point
        }
    }
    return $points
}

# Pick the least D-to-Q of the captured results, the earlier arrival of equals
proc compare::least {results} {
    set best ""
    foreach result $results {
        if {![dict get $result captured]} {
            continue
        }
        if {$best eq "" || [dict get $result data_q] < [dict get $best data_q]
                || ([dict get $result data_q] == [dict get $best data_q]
                    && [dict get $result arrival] < [dict get $best arrival])} {
            set best $result
        }
    }
    if {$best eq ""} {
        error "no probe captured the data, so there is no D-to-Q"
    }
    return $best
}

# Keep the results of one direction
proc compare::only {results direction} {
    return [lmap result $results {
        if {[dict get $result direction] ne $direction} continue
        set result
    }]
}

proc compare::probes {direction arrivals} {
    return [lmap arrival $arrivals {dict create direction $direction arrival $arrival}]
}

# Probe arrivals that lie between a capture and a miss until the first miss
# among them is known. As long as capture ends at one arrival, halving finds
# the bracket that probing every arrival would, with fewer probes.
proc compare::halve {folder name tag direction arrivals} {
    set arrivals [lsort -integer $arrivals]
    set captured -1
    set missed [llength $arrivals]
    set results {}
    while {$missed - $captured > 1} {
        set middle [expr {($captured + $missed) / 2}]
        set result [lindex [probe $folder $name $tag [probes $direction [list [lindex $arrivals $middle]]]] 0]
        lappend results $result
        if {[dict get $result captured]} {
            set captured $middle
        } else {
            set missed $middle
        }
    }
    return $results
}

# Probe the setup arrival of both directions, then bracket the latest capture
# among the coarse arrivals after it
proc compare::coarse {folder name} {
    variable coarse
    variable setup
    variable directions
    set early [expr {round(-1000 * $setup)}]
    if {[lindex [lsort -integer $coarse] 0] != $early} {
        error "the coarse arrivals must start at the setup arrival of $early ps"
    }
    set results {}
    foreach direction $directions {
        set result [lindex [probe $folder $name coarse [probes $direction [list $early]]] 0]
        lappend results $result
        if {[dict get $result captured]} {
            lappend results {*}[halve $folder $name coarse $direction [lrange [lsort -integer $coarse] 1 end]]
        }
    }
    return $results
}

# Search the latest capture of both directions to the resolution
proc compare::latest {folder name results} {
    variable inner
    variable resolution
    variable directions
    foreach direction $directions {
        set round 0
        while 1 {
            lassign [bracket [only $results $direction]] captured missed
            if {$missed - $captured <= $resolution} {
                break
            }
            lappend results {*}[halve $folder $name latest_[incr round] $direction [inside $captured $missed $inner]]
        }
    }
    return $results
}

# Step a golden-section search of the least D-to-Q as far as the known
# results allow, and name the arrival that it needs next, or none when done
proc compare::golden {state known} {
    variable resolution
    set ratio [expr {(sqrt(5) - 1) / 2}]
    dict with state {}
    if {![info exists inner_low]} {
        set inner_low [expr {round($high - $ratio * ($high - $low))}]
        set inner_high [expr {round($low + $ratio * ($high - $low))}]
    }
    set needed ""
    while {$high - $low > $resolution} {
        set at_low [delay_at $known $inner_low]
        if {$at_low eq "none"} {
            set needed $inner_low
            break
        }
        set at_high [delay_at $known $inner_high]
        if {$at_high eq "none"} {
            set needed $inner_high
            break
        }
        if {$at_low <= $at_high} {
            set high $inner_high
            set inner_high $inner_low
            set inner_low [expr {round($high - $ratio * ($high - $low))}]
        } else {
            set low $inner_low
            set inner_low $inner_high
            set inner_high [expr {round($low + $ratio * ($high - $low))}]
        }
    }
    return [list [dict create low $low high $high inner_low $inner_low inner_high $inner_high] $needed]
}

# Search the least D-to-Q of both directions below the latest capture.
# A probe that is not captured counts as the slowest.
proc compare::fastest {folder name results} {
    variable reach
    variable directions
    set state [dict create]
    foreach direction $directions {
        set high [lindex [bracket [only $results $direction]] 0]
        dict set state $direction [dict create low [expr {$high - $reach}] high $high]
    }
    set round 0
    while 1 {
        set probes {}
        foreach direction $directions {
            lassign [golden [dict get $state $direction] [only $results $direction]] next needed
            dict set state $direction $next
            if {$needed ne ""} {
                lappend probes [dict create direction $direction arrival $needed]
            }
        }
        if {![llength $probes]} {
            return $results
        }
        lappend results {*}[probe $folder $name fastest_[incr round] $probes]
    }
}

# D-to-Q at an arrival already probed, slowest when not captured, none when not probed
proc compare::delay_at {results arrival} {
    foreach result $results {
        if {[dict get $result arrival] == $arrival} {
            if {![dict get $result captured]} {
                return 1e9
            }
            return [dict get $result data_q]
        }
    }
    return none
}

# Timing of one data path
proc compare::timing {folder name} {
    variable light
    variable directions
    variable setup
    set results [coarse $folder $name]
    set results [latest $folder $name $results]
    set results [fastest $folder $name $results]

    # CLK-to-Q with the data set up long before the edge
    set early [expr {round(-1000 * $setup)}]
    set figures [dict create]
    set light_results [probe $folder $name light [concat [probes rise $early] [probes fall $early]] $light]
    finish $folder $name
    foreach direction $directions {
        set known [only $results $direction]
        set setup_result [lindex [lmap result $known {
            if {[dict get $result arrival] != $early} continue
            set result
        }] 0]
        if {$setup_result eq "" || ![dict get $setup_result captured]} {
            error "$name did not capture a $direction set up $setup ns before the edge"
        }
        dict set figures clk_q_${direction}_ps [dict get $setup_result clock_q]
        set light_result [lindex [only $light_results $direction] 0]
        if {![dict get $light_result captured]} {
            error "$name did not capture a $direction into $light"
        }
        dict set figures clk_q_${direction}_1f_ps [dict get $light_result clock_q]
        set best [least $known]
        dict set figures d_q_${direction}_ps [dict get $best data_q]
        dict set figures d_q_${direction}_setup_ps [expr {-[dict get $best arrival]}]
        dict set figures latest_${direction}_ps [lindex [bracket $known] 0]
    }
    return $figures
}

# Clock and data of the energy deck. Each phase writes a level through D1
# with S high, then holds it with S low, or toggles D1 with S high.
proc compare::energy_plan {} {
    variable cycle
    variable held_edges
    variable toggle_edges
    variable pause
    variable first
    set phases {}
    set at [expr {$first + 1.0}]
    foreach {phase level} {held0 0 held1 1} {
        set edges {}
        for {set edge 0} {$edge <= $held_edges} {incr edge} {
            lappend edges [expr {$at + $edge * $cycle}]
        }
        lappend phases [dict create name $phase level $level edges $edges]
        set at [expr {[lindex $edges end] + $cycle + $pause}]
    }
    set edges {}
    for {set edge 0} {$edge < $toggle_edges} {incr edge} {
        lappend edges [expr {$at + $edge * $cycle}]
    }
    lappend phases [dict create name toggle level 0 edges $edges]
    return [list $phases [expr {[lindex $edges end] + $cycle}]]
}

proc compare::energy_deck {name vdd} {
    variable sharp
    variable cycle
    variable measured
    variable release
    lassign [energy_plan] phases stop
    set half [expr {$cycle / 2}]
    set lead 2.0

    # Clock, select and data
    set clock {}
    set select {}
    set data {}
    set level 0
    set selected 1
    foreach phase $phases {
        set edges [dict get $phase edges]
        foreach edge $edges {
            lappend clock [bench::ramp $edge $sharp 0 $vdd] [bench::ramp [expr {$edge + $half}] $sharp $vdd 0]
        }
        set write [lindex $edges 0]
        if {!$selected} {
            lappend select [bench::ramp [expr {$write - $lead - 1.0}] $sharp 0 $vdd]
            set selected 1
        }
        if {[dict get $phase name] eq "toggle"} {
            foreach edge $edges {
                lappend data [bench::ramp [expr {$edge - $lead}] $sharp [expr {$level * $vdd}] [expr {!$level * $vdd}]]
                set level [expr {!$level}]
            }
        } else {
            set to [dict get $phase level]
            if {$to != $level} {
                lappend data [bench::ramp [expr {$write - $lead}] $sharp [expr {$level * $vdd}] [expr {$to * $vdd}]]
                set level $to
            }
            lappend select [bench::ramp [expr {$write + $half + 1.0}] $sharp $vdd 0]
            set selected 0
        }
    }
    set sources [list {*}[instances $name q data select] \
        [bench::pwl vdata "data 0" 0 $data] [bench::pwl vselect "select 0" $vdd $select] \
        [bench::pwl vclk "clk 0" 0 $clock] [bench::pwl vrst "rst 0" 0 [list [bench::ramp $release $sharp 0 $vdd]]]]

    # Energy from VDD over the measured cycles, from the CLK source while it is high
    set measures {}
    set ramp [expr {$sharp / 0.6 / 2}]
    foreach phase $phases {
        set tag [dict get $phase name]
        set edges [lrange [dict get $phase edges] end-[expr {$measured - 1}] end]
        set from [expr {[lindex $edges 0] - 1.0}]
        lappend measures "meas tran vdd_$tag integ i(vvdd) from=[ns $from] to=[ns [expr {$from + $measured * $cycle}]]"
        set index 0
        foreach edge $edges {
            lappend measures "meas tran clk_${tag}_$index integ i(vclk) from=[ns [expr {$edge - $ramp}]] to=[ns [expr {$edge + $half - $ramp}]]"
            lappend measures "meas tran q_${tag}_$index find v(q) at=[ns [expr {$edge - 0.1}]]"
            incr index
        }
        if {$tag ne "toggle"} {
            set last [lindex [dict get $phase edges] end]
            # The next phase moves S and D1 from 3 ns before its first edge
            set quiet [expr {$last + $cycle + $compare::pause - $lead - 1.5}]
            foreach node [nodes $name] {
                lappend measures "meas tran [node_measure $tag $node] find v($node) at=[ns $quiet]"
            }
            set held_from [expr {[lindex [dict get $phase edges] 1] - 0.1}]
            lappend measures "meas tran qlow_$tag min v(q) from=[ns $held_from] to=[ns $quiet]" \
                "meas tran qhigh_$tag max v(q) from=[ns $held_from] to=[ns $quiet]"
            if {$name eq "mxdfr"} {
                lappend measures "meas tran qblow_$tag min v(xdut.qb) from=[ns $held_from] to=[ns $quiet]" \
                    "meas tran qbhigh_$tag max v(xdut.qb) from=[ns $held_from] to=[ns $quiet]"
            }
        }
    }
    return [deck energy "energy of $name" $name $compare::load $vdd $sources $measures $stop]
}

# Turn the energy deck's values into figures, checking the stored levels
proc compare::energy_figures {name values vdd} {
    variable measured
    set figures [dict create]
    foreach tag {held0 held1 toggle} {
        for {set index 0} {$index < $measured} {incr index} {
            set q [expr {[dict get $values q_${tag}_$index] / $vdd}]
            switch -- $tag {
                held0 {set want 0}
                held1 {set want 1}
                toggle {set want [expr {($index + 1) % 2}]}
            }
            if {$want ? $q < 0.9 : $q > 0.1} {
                error "$name: Q is [format %.1f [expr {100 * $q}]]% of VDD before measured edge $index of $tag, not at $want"
            }
        }
        set clock 0.0
        for {set index 0} {$index < $measured} {incr index} {
            set clock [expr {$clock - $vdd * [dict get $values clk_${tag}_$index]}]
        }
        set supply [expr {-$vdd * [dict get $values vdd_$tag]}]
        dict set figures ${tag}_vdd_fj [expr {1e15 * $supply / $measured}]
        dict set figures ${tag}_clk_fj [expr {1e15 * $clock / $measured}]
        dict set figures ${tag}_fj [expr {1e15 * ($supply + $clock) / $measured}]
    }
    set move [expr {max($vdd - [dict get $values qlow_held1], [dict get $values qhigh_held1] - $vdd)}]
    dict set figures held_q_pct [expr {100.0 * $move / $vdd}]
    if {$name eq "mxdfr"} {
        set move [expr {max([dict get $values qbhigh_held1], -[dict get $values qblow_held1])}]
        dict set figures held_qb_pct [expr {100.0 * $move / $vdd}]
    }
    return $figures
}

proc compare::energy {folder name} {
    variable measured
    set vdd [bench::vdd]
    set names {}
    foreach tag {held0 held1 toggle} {
        lappend names vdd_$tag
        for {set index 0} {$index < $measured} {incr index} {
            lappend names clk_${tag}_$index q_${tag}_$index
        }
    }
    lappend names qlow_held1 qhigh_held1 qlow_held0 qhigh_held0
    if {$name eq "mxdfr"} {
        lappend names qblow_held1 qbhigh_held1 qblow_held0 qbhigh_held0
    }
    foreach tag {held0 held1} {
        foreach node [nodes $name] {
            lappend names [node_measure $tag $node]
        }
    }
    set output [bench::simulate $folder ${name}_energy [energy_deck $name $vdd]]
    set values [bench::values $output $names]
    set figures [energy_figures $name $values $vdd]

    # Leakage at the operating point of each stored level
    foreach tag {held0 held1} level {0 1} {
        set guesses [lmap node [nodes $name] {
            string cat "v($node)=" [dict get $values [node_measure $tag $node]]
        }]
        set output [bench::simulate $folder ${name}_leakage_$level [leakage_deck $name $level $guesses $vdd]]
        set found [bench::values $output {leakage qlevel}]
        set q [expr {[dict get $found qlevel] / $vdd}]
        if {$level ? $q < 0.9 : $q > 0.1} {
            error "$name: Q is [format %.1f [expr {100 * $q}]]% of VDD at the operating point of a stored $level"
        }
        dict set figures leak_q${level}_pw [expr {1e12 * [dict get $found leakage]}]
    }
    return $figures
}

# Nodes that no source drives: the inner nets of each instance and the
# nets between instances
proc compare::nodes {name} {
    set driven {0 data select clk rst vddd zero one}
    set result {}
    set paths [netlists $name]
    foreach line [instances $name q data select] {
        set words [bench::words $line]
        set instance [lindex $words 0]
        set cell [lindex $words end]
        foreach node [lrange $words 1 end-1] {
            if {$node ni $driven && $node ni $result} {
                lappend result $node
            }
        }
        set body ""
        foreach path $paths {
            if {![catch {bench::subckt $path $cell} body]} {
                break
            }
        }
        if {$body eq ""} {
            error "no netlist holds $cell"
        }
        set ports [lrange [bench::words [lindex $body 0]] 2 end]
        set inner {}
        foreach device [bench::devices $body] {
            switch -- [string tolower [string index [lindex $device 0] 0]] {
                x - m {set nets [lrange $device 1 4]}
                c - r {set nets [lrange $device 1 2]}
                default {error "$cell holds a device that the bench does not know: [lindex $device 0]"}
            }
            foreach net $nets {
                if {[lsearch -exact -nocase $ports $net] < 0 && [string tolower $net] ni $inner} {
                    lappend inner [string tolower $net]
                }
            }
        }
        foreach net $inner {
            lappend result $instance.$net
        }
    }
    return $result
}

proc compare::node_measure {tag node} {
    return "v_${tag}_[string map {. _} $node]"
}

# Operating point of a stored level with CLK low, from the held phase's node voltages
proc compare::leakage_deck {name level guesses vdd} {
    set data [expr {$level * $vdd}]
    set sources [list {*}[instances $name q data select] "vdata data 0 $data" "vselect select 0 0" \
        "vclk clk 0 0" "vrst rst 0 $vdd" ".nodeset [join $guesses]"]
    set lines [list "* leakage of $name with $level stored" ".include \"[bench::setting HEADER]\""]
    foreach path [netlists $name] {
        lappend lines ".include \"$path\""
    }
    lappend lines ".options gmin=1e-15 abstol=1e-15" {*}$sources "vvdd vddd 0 $vdd" .control op \
        "let leakage = -($vdd * i(vvdd) + $vdd * i(vrst) + $data * i(vdata))" "let qlevel = v(q)" \
        "print leakage qlevel" .endc .end
    return "[join $lines \n]\n"
}

# Ratio to the kit pair, where the pair's figure is positive
proc compare::ratio {value reference} {
    if {$reference <= 0} {
        return ""
    }
    return [expr {double($value) / $reference}]
}

# Print every figure of every design, with its ratio to the kit pair
proc compare::report {figures} {
    set reference [dict get $figures dfrbp]
    foreach name [dict keys $figures] {
        dict for {figure value} [dict get $figures $name] {
            puts [format "%s_%s = %.3f" $name $figure $value]
            if {$name eq "dfrbp" || [string match latest_* $figure] || [string match *_setup_ps $figure]
                    || ![dict exists $reference $figure]} {
                continue
            }
            set ratio [ratio $value [dict get $reference $figure]]
            if {$ratio ne ""} {
                puts [format "%s_%s_ratio = %.4f" $name $figure $ratio]
            }
        }
    }
}

# List the figures of a design, in the order that the bench finds them
proc compare::figure_names {name} {
    variable directions
    variable measured
    set names {}
    set energy [dict get [design $name] energy]
    if {$energy} {
        lappend names area_um2
    }
    foreach direction $directions {
        lappend names clk_q_${direction}_ps clk_q_${direction}_1f_ps d_q_${direction}_ps \
            d_q_${direction}_setup_ps latest_${direction}_ps
    }
    if {$energy} {
        foreach tag {held0 held1 toggle} {
            lappend names ${tag}_vdd_fj ${tag}_clk_fj ${tag}_fj
        }
        lappend names held_q_pct
        if {$name eq "mxdfr"} {
            lappend names held_qb_pct
        }
        lappend names leak_q0_pw leak_q1_pw
    }
    return $names
}

# Fingerprint the inputs of the kit pair's figures: this bench's code, the
# corner's header, the kit netlists and LEF, the kit's model and OSDI files,
# the ngspice start-up file and the ngspice version. Comments of the header
# and the start-up file's source path, which names the project's folder, are
# left out, so that a clone elsewhere finds the same fingerprint.
proc compare::fingerprint {} {
    variable kit
    set files [list [file join $bench::root benches compare.tcl] [file join $bench::root benches bench.tcl]]
    foreach name $kit {
        lappend files {*}[netlists $name]
    }
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    lappend files [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    foreach folder {models osdi} {
        lappend files {*}[lsort [glob -nocomplain -types f -directory [file join $pdk ihp-sg13g2 libs.tech ngspice $folder] *]]
    }
    set sums [lmap line [split [exec md5sum {*}$files] \n] {lindex $line 0}]

    # Hash the header and the start-up file without the lines named above
    set texts [list [bench::readfile [bench::setting HEADER]] ""]
    if {[info exists ::env(SPICE_USERINIT_DIR)] && [file exists [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        lset texts 1 [bench::readfile [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]
    }
    foreach text $texts {
        set kept [lmap line [split $text \n] {
            if {[string match {\**} [string trimleft $line]] || [string match "setcs sourcepath*" [string trimleft $line]]} continue
            set line
        }]
        lappend sums [lindex [exec md5sum << [join $kept \n]] 0]
    }
    if {[bench::simulator] eq "ngspice"} {
        lappend sums [exec ngspice -v]
    } else {
        lappend sums [bench::simulator]
    }
    return [lindex [exec md5sum << [join $sums \n]] 0]
}

# Read the recorded figures as a dict of corner, fingerprint, design and figure
proc compare::read_record {path} {
    variable kit
    set record [dict create]
    if {![file exists $path]} {
        return $record
    }
    set where ""
    set number 0
    foreach line [split [bench::readfile $path] \n] {
        incr number
        set words [bench::words $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {[lindex $words 0] eq "corner" && [llength $words] == 4 && [lindex $words 2] eq "fingerprint"} {
            set where [list [lindex $words 1] [lindex $words 3]]
            if {[dict exists $record {*}$where]} {
                error "$path line $number: corner [lindex $where 0] is recorded twice with one fingerprint"
            }
            dict set record {*}$where [dict create]
            continue
        }
        lassign $words name figure value
        if {[llength $words] != 3 || $name ni $kit || ![bench::number $value]} {
            error "$path line $number: \"$line\" is no figure of the kit pair"
        }
        if {$where eq ""} {
            error "$path line $number: a figure before the first corner"
        }
        dict set record {*}$where $name $figure $value
    }

    # Check that every design holds exactly its figures
    dict for {corner prints} $record {
        dict for {print designs} $prints {
            foreach name $kit {
                set names [expr {[dict exists $designs $name] ? [dict keys [dict get $designs $name]] : {}}]
                if {$names ne [figure_names $name]} {
                    error "$path: the figures of $name at $corner are \"$names\", not \"[figure_names $name]\""
                }
            }
        }
    }
    return $record
}

# Write the kit pair's figures of this corner as a record
proc compare::record_text {corner print figures} {
    variable kit
    set lines [list "corner $corner fingerprint $print"]
    foreach name $kit {
        dict for {figure value} [dict get $figures $name] {
            lappend lines [format "%s %s %.17g" $name $figure $value]
        }
    }
    return "[join $lines \n]\n"
}

proc compare::main {} {
    variable kit
    variable record
    set folder [bench::setting DIR]
    set corner [bench::setting CORNER]
    bench::say "compare: corner $corner, VDD [bench::vdd] V"

    # Take the kit pair's recorded figures when their inputs are unchanged
    set print [fingerprint]
    set recorded [read_record $record]
    set figures [dict create]
    if {[dict exists $recorded $corner $print]} {
        set figures [dict get $recorded $corner $print]
        bench::say "compare: kit pair from [file tail $record], recorded with the same inputs (fingerprint $print)"
    } else {
        bench::say "compare: no kit pair in [file tail $record] for fingerprint $print, so it is simulated"
    }

    foreach name {dfrbp dfrbpq mxdfr mxdfr_d0} {
        if {[dict exists $figures $name]} {
            continue
        }
        set design [design $name]
        set found [dict create]
        if {[dict get $design energy]} {
            dict set found area_um2 [design_area $name]
        }
        bench::say "compare: timing of [dict get $design label]"
        set found [dict merge $found [timing $folder $name]]
        if {[dict get $design energy]} {
            bench::say "compare: energy of [dict get $design label]"
            set found [dict merge $found [energy $folder $name]]
        }
        dict set figures $name $found
    }

    # Keep simulated kit figures for the record
    if {![dict exists $recorded $corner $print]} {
        set path [file join $folder compare_kit.txt]
        bench::writefile $path [record_text $corner $print $figures]
        bench::say "compare: kit pair figures for [file tail $record] written to $path"
    }
    report $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main compare compare::main
}
