# Combinational arcs

namespace eval arcs::combinational {
    variable measures {delay slew qsupply isupply qinput iinput vstart vfinal}
    # Settling time is 3 ns plus 40 ns per pF of the heaviest load
    variable lead 50e-12
    variable settle 3e-9
    variable settle_per_farad 4e4
    variable longest_step 10e-12
    # From this load (pF) up, a transient steps by the longest step at every
    # slew, because the output then moves far slower than a fast input ramp
    # and a tenth of that ramp only lengthened the settling tail. Against a
    # tenth of the ramp there, no entry at tt, ss or ff moved by more than 1%
    # or 0.5 ps.
    variable heavy 0.108
}

# Side states in which the related pin moves the output, with both its edges.
# Each case is a dict of side levels, input edge and output edge.
proc arcs::combinational::cases {description arc} {
    set from [dict get $arc from]
    set to [dict get $arc to]
    set pins [dict get $description pins]
    if {![dict exists $pins $from] || [dict get $pins $from direction] ne "input"} {
        error "arc $from to $to: $from is no input"
    }
    if {![dict exists $pins $to] || [dict get $pins $to direction] ne "output"} {
        error "arc $from to $to: $to is no output"
    }
    set function [dict get $pins $to function]
    set sides [lsearch -all -inline -not -exact [cell::inputs $description] $from]

    set found {}
    foreach state [function::states $sides] {
        set low [function::evaluate $function [dict merge $state [list $from 0]]]
        set high [function::evaluate $function [dict merge $state [list $from 1]]]
        if {$low == $high} {
            continue
        }
        foreach edge {rise fall} {
            set output [expr {($edge eq "rise") == ($high > $low) ? "rise" : "fall"}]
            lappend found [dict create side $state input $edge output $output]
        }
    }
    if {![llength $found]} {
        error "arc $from to $to: by the function of $to, $from never moves it"
    }
    return $found
}

proc arcs::combinational::side_label {state} {
    if {![dict size $state]} {
        return all
    }
    set label ""
    dict for {pin level} $state {
        append label $pin$level
    }
    return $label
}

# Time frame of one transient, in seconds.
# The input ramp lasts slew/0.6 because the index gives its 20-80% time. The
# stop time leaves the load (pF), by default the heaviest, time to settle.
proc arcs::combinational::window {slew {load ""}} {
    variable lead
    variable settle
    variable settle_per_farad
    variable longest_step
    variable heavy
    if {$load eq ""} {
        set load [lindex $library::loads end]
    }
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set stop [expr {$lead + $ramp + $settle + $settle_per_farad * $load * 1e-12}]
    set step [expr {min($longest_step, max($ramp / 10, 1e-12))}]
    if {$load >= $heavy * (1 - 1e-9)} {
        set step $longest_step
    }
    return [dict create ramp $ramp stop $stop step $step]
}

# The measures of one load, as ngspice control lines
proc arcs::combinational::measure_lines {from to case window vdd} {
    variable lead
    set input_node [deck::node $from]
    set output_node [deck::node $to]
    set input [dict get $case input]
    set output [dict get $case output]
    set middle [expr {$vdd * $library::middle}]
    set lower [expr {$vdd * $library::lower}]
    set upper [expr {$vdd * $library::upper}]
    set stop [deck::number [dict get $window stop]]
    set end [deck::number [expr {[dict get $window stop] - 1e-12}]]
    if {$output eq "rise"} {
        set transition "trig v($output_node) val=$lower rise=1 targ v($output_node) val=$upper rise=1"
    } else {
        set transition "trig v($output_node) val=$upper fall=1 targ v($output_node) val=$lower fall=1"
    }
    return [list \
        "meas tran delay trig v($input_node) val=$middle $input=1 targ v($output_node) val=$middle $output=1" \
        "meas tran slew $transition" \
        "meas tran qsupply integ i(vvdd) from=0 to=$stop" \
        "meas tran isupply find i(vvdd) at=$end" \
        "meas tran qinput integ i(v$input_node) from=0 to=$stop" \
        "meas tran iinput find i(v$input_node) at=$end" \
        "meas tran vstart find v($output_node) at=[deck::number [expr {$lead / 2}]]" \
        "meas tran vfinal find v($output_node) at=$end"]
}

# One deck per case, looping over the slews and within each over the loads,
# with one transient for each load that stops once that load has settled.
# Each slew after the first alters the input's ramp.
proc arcs::combinational::jobs {context arc} {
    variable measures
    variable lead
    set description [dict get $context cell]
    set name [dict get $description name]
    set corner [dict get $context corner]
    set vdd [dict get $corner vdd]
    set from [dict get $arc from]
    set to [dict get $arc to]
    set input_node [deck::node $from]
    set output_node [deck::node $to]
    set farads [lmap load $library::loads {deck::number [expr {$load * 1e-12}]}]

    set jobs {}
    foreach case [cases $description $arc] {
        set label [side_label [dict get $case side]]
        set input [dict get $case input]
        set levels [expr {$input eq "rise" ? [list 0 $vdd] : [list $vdd 0]}]

        # Hold side inputs and load every output
        set sides {}
        dict for {pin level} [dict get $case side] {
            lappend sides [deck::level $pin [expr {$level * $vdd}]]
        }
        set loads {}
        foreach output [cell::outputs $description] {
            set node [deck::node $output]
            lappend loads "cload_$node $node 0 [lindex $farads 0]"
        }

        set control {}
        set points {}
        set stops [dict create]
        set index 0
        foreach slew [library::pin_axis $description $from] {
            set ramp [deck::ramp $from $lead [dict get [window $slew] ramp] {*}$levels]
            if {$index == 0} {
                set source $ramp
            } else {
                regexp {pwl\((.*)\)} $ramp -> pairs
                lappend control "alter @v$input_node\[pwl\] = \[ $pairs \]"
            }
            set column 0
            foreach load $library::loads point $farads {
                set frame [window $slew $load]
                set step [dict get $frame step]
                dict lappend stops $index [dict get $frame stop]
                lappend points s$index.l$column
                lappend control "alter cload_$output_node $point" \
                    "tran [deck::number [expr {$step / 10}]] [deck::number [dict get $frame stop]] 0 [deck::number $step]" \
                    "echo point s$index.l$column" \
                    {*}[measure_lines $from $to $case $frame $vdd] \
                    "destroy all"
                incr column
            }
            incr index
        }
        set spec [dict create title "$from to $to, $input" corner $corner \
            netlist [dict get $context netlist] cell $description \
            sources [list $source {*}$sides] loads $loads control $control]
        lappend jobs [dict create \
            id "[dict get $context prefix].$from-$to.$label.$input" \
            label "$name $from>$to $label $input" \
            deck [deck::text $spec] points $points measures $measures transients [llength $points] \
            case $case stops $stops]
    }
    return $jobs
}

# Turn one point's measures into delay and slew (ns), energy (pJ) and input charge over swing (pF).
# Energy is what VDD delivers beyond its end current, less the load's C*VDD^2 when VDD charges it.
proc arcs::combinational::point {values case stop load vdd what} {
    dict with values {}
    set rails [expr {[dict get $case output] eq "rise" ? [list 0 $vdd] : [list $vdd 0]}]
    limits::settled "$what: output before the edge" $vstart [lindex $rails 0] $vdd
    limits::settled "$what: output at the end" $vfinal [lindex $rails 1] $vdd
    set energy [expr {-$vdd * ($qsupply - $isupply * $stop)}]
    if {[dict get $case output] eq "rise"} {
        set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
    }
    set charge [expr {$qinput - $iinput * $stop}]
    return [dict create delay [expr {$delay * 1e9}] slew [expr {$slew * 1e9}] \
        energy [expr {$energy * 1e12}] capacitance [expr {abs($charge) / $vdd * 1e12}]]
}

proc arcs::combinational::collect {context arc results} {
    set description [dict get $context cell]
    set name [dict get $description name]
    set vdd [dict get $context corner vdd]
    set from [dict get $arc from]
    set to [dict get $arc to]
    set loads $library::loads
    set slews [library::pin_axis $description $from]

    # Gather the rows of each case
    set measured [dict create]
    foreach {job values} [arcs::matching $results "[dict get $context prefix].$from-$to."] {
        set case [dict get $job case]
        dict for {index stops} [dict get $job stops] {
            set slew [lindex $slews $index]
            set row {}
            set column 0
            foreach load $loads stop $stops {
                set what "$name $from>$to [side_label [dict get $case side]] [dict get $case input] slew $slew load $load"
                lappend row [point [dict get $values s$index.l$column] $case $stop $load $vdd $what]
                incr column
            }
            dict set measured $case $index $row
        }
    }

    # Build the tables of each output edge
    set contributions {}
    set senses {}
    set tables [dict create]
    set count [llength $slews]
    foreach edge {rise fall} {
        set gathered [dict create delay {} slew {} energy {}]
        dict for {case rows} $measured {
            if {[dict get $case output] ne $edge} {
                continue
            }
            if {[dict size $rows] != $count} {
                error "$name $from>$to: [dict size $rows] of $count slews were measured"
            }
            lappend senses [expr {[dict get $case input] eq $edge ? "positive_unate" : "negative_unate"}]
            foreach key {delay slew energy} {
                dict lappend gathered $key [tables::build $count [llength $loads] [list apply {{rows key i j} {
                    dict get [lindex [dict get $rows $i] $j] $key
                }} $rows $key]]
            }
            set first [lindex [dict get $rows 0] 0]
            lappend contributions [list capacitance $from [dict get $case input] [dict get $first capacitance]]
        }
        if {![llength [dict get $gathered delay]]} {
            error "$name $from>$to: no case makes $to $edge"
        }

        # Keep the slowest side state for timing and the mean for energy
        set delay [tables::greatest [dict get $gathered delay]]
        set slew [tables::greatest [dict get $gathered slew]]
        limits::positive "$name $from>$to cell_$edge" $delay
        limits::growing "$name $from>$to cell_$edge" $delay $loads
        limits::positive "$name $from>$to ${edge}_transition" $slew
        limits::growing "$name $from>$to ${edge}_transition" $slew $loads
        dict set tables $edge [dict create delay $delay slew $slew energy [tables::mean [dict get $gathered energy]]]
    }

    # Write the timing and power groups
    set senses [lsort -unique $senses]
    set timing [list [list string related_pin $from]]
    lappend timing [list attr timing_sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]]
    lappend timing {attr timing_type combinational}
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
