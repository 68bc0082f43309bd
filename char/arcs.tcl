# Arc kinds

# Each arc kind lives in arcs/KIND.tcl as namespace arcs::KIND with two procs:
#   jobs CONTEXT ARC              the pool jobs that measure the arc
#   collect CONTEXT ARC RESULTS   contributions to the cell, each one of
#       {pin PIN NODE}               a Liberty node under the pin
#       {cell NODE}                  a Liberty node under the cell
#       {capacitance PIN EDGE PF}    an input charge over swing, of which the greatest is kept
#       {note TEXT}                  a line for the log
#       {reference PIN EDGE SLEWS LOADS TABLE}
#                                    a CLK-to-Q table (ns), which the kinds that
#                                    time their probes against it read
# The context holds cell, corner, netlist and the job id prefix. A kind with
# a procedure "needs" runs after the others, and its context then also holds
# references, a dict of the first output's edge to {slews loads table}.
# A search, such as for a setup time, starts with one job whose "next"
# command reads its values and returns the following jobs, or none when the
# search has converged. collect then finds them all by their id prefix.
namespace eval arcs {
    variable folder [file join [file dirname [file normalize [info script]]] arcs]
    variable measures {delay slew qsupply isupply qinput iinput vstart vfinal}
}

proc arcs::path {kind} {
    variable folder
    if {![regexp {^[a-z_]+$} $kind]} {
        return [file join $folder unknown.tcl]
    }
    return [file join $folder $kind.tcl]
}

proc arcs::require {kind} {
    if {![namespace exists ::arcs::$kind]} {
        set path [path $kind]
        if {![file readable $path]} {
            error "arc kind $kind is unknown"
        }
        uplevel #0 [list source $path]
    }
    foreach command {jobs collect} {
        if {[info commands ::arcs::${kind}::$command] eq ""} {
            error "arc kind $kind has no $command"
        }
    }
}

# Control lines that measure one output edge after a related input edge,
# both counted from a start time so that earlier edges are passed over
proc arcs::measure_lines {from input to output start stop vdd} {
    set input_node [deck::node $from]
    set output_node [deck::node $to]
    set middle [deck::number [expr {$vdd * $library::middle}]]
    set lower [deck::number [expr {$vdd * $library::lower}]]
    set upper [deck::number [expr {$vdd * $library::upper}]]
    set after "td=[deck::number $start]"
    set begin [deck::number $start]
    set stop [deck::number $stop]
    set end [deck::number [expr {$stop - 1e-12}]]
    if {$output eq "rise"} {
        set transition "trig v($output_node) val=$lower rise=1 $after targ v($output_node) val=$upper rise=1 $after"
    } else {
        set transition "trig v($output_node) val=$upper fall=1 $after targ v($output_node) val=$lower fall=1 $after"
    }
    return [list \
        "meas tran delay trig v($input_node) val=$middle $input=1 $after targ v($output_node) val=$middle $output=1 $after" \
        "meas tran slew $transition" \
        "meas tran qsupply integ i(vvdd) from=$begin to=$stop" \
        "meas tran isupply find i(vvdd) at=$end" \
        "meas tran qinput integ i(v$input_node) from=$begin to=$stop" \
        "meas tran iinput find i(v$input_node) at=$end" \
        "meas tran vstart find v($output_node) at=$begin" \
        "meas tran vfinal find v($output_node) at=$end"]
}

# Delay and slew (ns), energy (pJ) and input charge over swing (pF) of one
# point measured by measure_lines. The energy is what VDD delivers beyond its
# end current, less the load's C*VDD^2 when VDD charges it.
proc arcs::point {values output start stop load vdd what} {
    dict with values {}
    set rails [expr {$output eq "rise" ? [list 0 $vdd] : [list $vdd 0]}]
    limits::settled "$what: output before the edge" $vstart [lindex $rails 0] $vdd
    limits::settled "$what: output at the end" $vfinal [lindex $rails 1] $vdd
    set window [expr {$stop - $start}]
    set energy [expr {-$vdd * ($qsupply - $isupply * $window)}]
    if {$output eq "rise"} {
        set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
    }
    set charge [expr {$qinput - $iinput * $window}]
    return [dict create delay [expr {$delay * 1e9}] slew [expr {$slew * 1e9}] \
        energy [expr {$energy * 1e12}] capacitance [expr {abs($charge) / $vdd * 1e12}]]
}

# One ngspice run of the trains of one input slew, a transient for each load.
# Each train is a dict of column (the load's index), levels, ramps, segments
# and stop, and each segment a dict of case, point, edge and stop, with the
# input and output edges of its case. The first train's waveforms are the
# sources, and every later train alters them and the loads before its
# transient. Points and segments are renamed l<column>.<point>. The options
# default to those of every flip-flop run.
proc arcs::train_job {context arc id label title index trains {options ""}} {
    set description [dict get $context cell]
    set corner [dict get $context corner]
    set vdd [dict get $corner vdd]
    set from [dict get $arc from]
    set to [dict get $arc to]
    set control {}
    set points {}
    set segments {}
    foreach train $trains {
        set column [dict get $train column]
        set farads [deck::number [expr {[lindex $library::loads $column] * 1e-12}]]
        set vectors [flop::vectors $description $vdd [dict get $train levels] [dict get $train ramps]]
        if {![llength $points]} {
            set sources [lmap {pin pairs} $vectors {deck::pwl $pin $pairs}]
            set loads [lmap output [cell::outputs $description] {
                string cat "cload_[deck::node $output] [deck::node $output] 0 $farads"
            }]
        } else {
            foreach {pin pairs} $vectors {
                lappend control "alter @v[deck::node $pin]\[pwl\] = \[ [join $pairs] \]"
            }
            foreach output [cell::outputs $description] {
                lappend control "alter cload_[deck::node $output] $farads"
            }
        }
        lappend control "tran [deck::number [expr {$flop::step / 10}]] [deck::number [dict get $train stop]] 0 [deck::number $flop::step]"
        foreach segment [dict get $train segments] {
            set case [dict get $segment case]
            set point l$column.[dict get $segment point]
            lappend points $point
            lappend segments [dict replace $segment point $point column $column]
            lappend control "echo point $point" {*}[measure_lines $from [dict get $case input] $to [dict get $case output] \
                [dict get $segment edge] [dict get $segment stop] $vdd]
        }
        lappend control "destroy all"
    }
    if {$options eq ""} {
        set options $flop::options
    }
    set spec [dict create title $title corner $corner netlist [dict get $context netlist] cell $description \
        options $options sources $sources loads $loads control $control]
    return [dict create id $id label $label deck [deck::text $spec] points $points \
        measures $arcs::measures transients [llength $trains] \
        segments $segments slew $index]
}

# The job and values of every result whose id starts with a prefix, in turn
proc arcs::matching {results prefix} {
    set found {}
    dict for {id result} $results {
        if {[string match "$prefix*" $id]} {
            lappend found [dict get $result job] [dict get $result values]
        }
    }
    return $found
}

# The measured points of a train arc, as a dict of case, slew index and
# load index to delay, slew, energy and capacitance, and the label of a case
proc arcs::train_points {context arc results label} {
    set description [dict get $context cell]
    set name [dict get $description name]
    set vdd [dict get $context corner vdd]
    set from [dict get $arc from]
    set to [dict get $arc to]
    set slews [library::pin_axis $description $from]
    set measured [dict create]
    foreach {job values} [matching $results "[dict get $context prefix].$from-$to."] {
        set slew [lindex $slews [dict get $job slew]]
        foreach segment [dict get $job segments] {
            set case [dict get $segment case]
            set load [lindex $library::loads [dict get $segment column]]
            set what "$name $from>$to [{*}$label $case] slew $slew load $load"
            set point [point [dict get $values [dict get $segment point]] [dict get $case output] \
                [dict get $segment edge] [dict get $segment stop] $load $vdd $what]
            dict set measured $case [dict get $job slew] [dict get $segment column] $point
        }
    }
    return $measured
}
