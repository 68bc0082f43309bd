# Arc kinds

# Each arc kind lives in arcs/KIND.tcl as namespace arcs::KIND with two procs:
#   jobs CONTEXT ARC              the pool jobs that measure the arc
#   collect CONTEXT ARC RESULTS   contributions to the cell, each one of
#       {pin PIN NODE}               a Liberty node under the pin
#       {cell NODE}                  a Liberty node under the cell
#       {capacitance PIN EDGE PF}    an input charge over swing, of which the greatest is kept
#       {note TEXT}                  a line for the log
# The context holds cell, corner, netlist and the job id prefix.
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
