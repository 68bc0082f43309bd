# Late capture window under mismatch

source [file join [file dirname [file normalize [info script]]] window.tcl]

# signoff runs this bench once for each mismatch sample, and every ngspice run
# of a sample draws the same mismatch from the header's seed. To fit the run
# time, a sample searches only the combinations that were worst in the nominal
# window search, which are data 0 after a previous Q of 0 at the fastest and
# the slowest CLK slew. Both values of S are kept because each selects its own
# transistors, whose mismatch differs. In the nominal search of the second
# drawn cell, data 0 with S 0 after a previous Q of 0 at the fastest slew was
# the worst of every combination and slew at each of the five corners, 29 ps
# or more ahead of the next slew. The window bench prints its worst
# combination at each slew, which shows when this no longer holds.
namespace eval window_mc {
    variable data 0
    variable previous 0
    # Seed of the search (ps): the latest capture of data 0 with S 0 after a
    # previous Q of 0 at the fastest CLK slew, at typ_1p20V_25C without
    # mismatch on the extracted netlist
    variable nominal 94
}

proc window_mc::combinations {slews} {
    variable data
    variable previous
    set result {}
    foreach slew [lsort -unique -real [list [lindex $slews 0] [lindex $slews end]]] {
        foreach select {0 1} {
            lappend result [dict create data $data select $select previous $previous slew $slew]
        }
    }
    return $result
}

proc window_mc::main {} {
    variable nominal
    set folder [bench::setting DIR]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    bench::say "window_mc: corner [bench::setting CORNER], VDD [bench::vdd] V, seed [expr {$seed eq {} ? {none} : $seed}]"
    set limit [bench::clk_max_transition]
    set slews [bench::clk_slews $limit]

    # Search from the nominal result
    lassign [window::search [combinations $slews] $folder $nominal] combination latest
    window::finish
    bench::say "window_mc: worst: [window::label $combination]"
    puts "late_capture_ps = $latest"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main window_mc window_mc::main
}
