# Hold time on D0

source [file join [file dirname [file normalize [info script]]] window.tcl]

# A Q-to-D0 loop needs no hold buffer when the latest D0 fall that a CLK edge
# still stores as a zero comes well before the fastest Q fall, which is
# CLK-to-Q fall into 1 fF. Both are measured with S low after a stored one,
# on the window bench's decks with 1 fF on Q.
namespace eval d0_hold {
    variable load 1f
    # Start of the search (ps), the latest D0 fall at typ_1p20V_25C
    variable seed 94
    # D0 falls this long (ps) before the edge for the CLK-to-Q run
    variable early 1000
}

proc d0_hold::combination {} {
    return [dict create data 0 select 0 previous 1 slew $window::sharp]
}

# Search the latest D0 fall that still stores a zero
proc d0_hold::latest {folder} {
    variable seed
    variable load
    set window::load $load
    window::prepare $folder [list [window::key [combination]]]
    set probe [list window::probe $folder [combination]]
    set latest [bench::latest $probe $window::early $window::late $seed]
    window::finish
    return $latest
}

# Measure CLK-to-Q fall (ps) with D0 set up long before the edge
proc d0_hold::clock_to_q {folder} {
    variable early
    variable load
    set window::load $load
    set vdd [bench::vdd]
    set middle [expr {$vdd / 2}]
    set deck [window::deck [combination] -$early $vdd [bench::setting HEADER] [bench::setting NETLIST]]
    set measure "meas tran tcq trig v(clk) val=$middle rise=2 targ v(q) val=$middle fall=1"
    set deck [string map [list ".endc" "$measure\n.endc"] $deck]
    set output [bench::simulate $folder clock_to_q $deck]
    set values [bench::values $output {q_before q_high tcq}]
    if {![window::captured [combination] $values $vdd]} {
        error "the zero set up $early ps before the edge was not stored"
    }
    return [expr {1e12 * [dict get $values tcq]}]
}

proc d0_hold::main {} {
    variable load
    set folder [bench::setting DIR]
    bench::say "d0_hold: corner [bench::setting CORNER], VDD [bench::vdd] V, load $load"
    set delay [clock_to_q $folder]
    bench::say [format "d0_hold: CLK-to-Q fall %.1f ps" $delay]
    set latest [latest $folder]
    bench::say "d0_hold: latest D0 fall still stored as a zero $latest ps after the edge"
    puts [format "clk_q_fall_ps = %.1f" $delay]
    puts "latest_d0_fall_ps = $latest"
    puts [format "margin_ps = %.1f" [expr {$delay - $latest}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main d0_hold d0_hold::main
}
