# Arc kinds

# Each arc kind lives in arcs/KIND.tcl as namespace arcs::KIND with two procs:
#   jobs CONTEXT ARC              the pool jobs that measure the arc
#   collect CONTEXT ARC RESULTS   contributions to the cell, each one of
#       {pin PIN NODE}               a Liberty node under the pin
#       {cell NODE}                  a Liberty node under the cell
#       {capacitance PIN EDGE PF}    an input charge over swing, of which the greatest is kept
#       {note TEXT}                  a line for the log
# The context holds cell, corner, netlist and the job id prefix.
# A search, such as for a setup time, starts with one job whose "next"
# command reads its values and returns the following jobs, or none when the
# search has converged. collect then finds them all by their id prefix.
namespace eval arcs {
    variable folder [file join [file dirname [file normalize [info script]]] arcs]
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
