# X2 retention with the clock stopped

source [file join [file dirname [file normalize [info script]]] bench.tcl]

# A one is captured with D0 and D1 high and S low. CLK then stops low for
# 10 us while 1 nA is sunk from X2 to VSS. X2 and Q are judged from 10 ns
# after the CLK fall to the end of the stop, which leaves out the fall's
# coupling onto X2 and its recovery. CLK then runs again for an edge with D0
# and D1 high and one with both low. Each of these checks that fails counts
# as one Q error:
#   Q falls below 90% of VDD during the stop
#   Q is below 90% of VDD just before the second edge after the stop
#   Q is above 10% of VDD 1.5 ns after that edge
namespace eval x2_hold {
    variable net X2
    # Times (ns)
    variable release 0.2
    variable first 0.6
    variable first_fall 1.6
    variable settle 10.0
    variable stop 10000.0
    variable sink 1n
    # Slew of every input (ns)
    variable sharp 0.0186
    variable load 0.0234p
    # Nothing switches during the stop, where the step may grow to this. The
    # tight reltol keeps the large steps from leaving errors of some mV on X2
    # after the edges, against a droop of some tens of uV.
    variable max_step 10n
    variable options "reltol=1e-6"
}

# Copy the cell with X2 as a ninth port
proc x2_hold::netlist {source target} {
    variable net
    set lines [bench::expose [bench::subckt $source $bench::cell] $net ${bench::cell}_x2]
    bench::writefile $target "[join $lines \n]\n"
}

# List the times of the sequence (ns)
proc x2_hold::times {} {
    variable first_fall
    variable settle
    variable stop
    set restart [expr {$first_fall + $stop}]
    return [dict create \
        stop_from [expr {$first_fall + $settle}] \
        restart $restart \
        one [expr {$restart + 0.5}] \
        one_fall [expr {$restart + 1.5}] \
        zero_data [expr {$restart + 2.0}] \
        zero [expr {$restart + 2.5}] \
        zero_fall [expr {$restart + 3.5}] \
        before_zero [expr {$restart + 2.4}] \
        after_zero [expr {$restart + 4.0}] \
        end [expr {$restart + 4.1}]]
}

proc x2_hold::deck {vdd header netlist} {
    variable release
    variable first
    variable first_fall
    variable sink
    variable sharp
    variable load
    variable max_step
    variable options
    set moments [times]
    dict with moments {}

    set clock [list [bench::ramp $first $sharp 0 $vdd] [bench::ramp $first_fall $sharp $vdd 0] \
        [bench::ramp $one $sharp 0 $vdd] [bench::ramp $one_fall $sharp $vdd 0] \
        [bench::ramp $zero $sharp 0 $vdd] [bench::ramp $zero_fall $sharp $vdd 0]]
    set data [list [bench::ramp $zero_data $sharp $vdd 0]]
    set current [list [list [expr {$first_fall - 0.01}] 0 $first_fall $sink] \
        [list $restart $sink [expr {$restart + 0.01}] 0]]

    return [join [list \
        "* X2 retention with $sink sunk during a [expr {$restart - $first_fall}] ns clock stop" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "xdut d d 0 clk reset_b q vdd 0 x2 ${bench::cell}_x2" \
        "vvdd vdd 0 $vdd" \
        [bench::pwl vd "d 0" $vdd $data] \
        [bench::pwl vclk "clk 0" 0 $clock] \
        [bench::pwl vreset "reset_b 0" 0 [list [bench::ramp $release $sharp 0 $vdd]]] \
        [bench::pwl isink "x2 0" 0 $current] \
        "cload q 0 $load" \
        ".option $options" \
        .control \
        "tran 1p [bench::time_ns $end] 0 $max_step" \
        "meas tran x2_edge_min min v(x2) from=[bench::time_ns [expr {$first_fall - 0.1}]] to=[bench::time_ns $stop_from]" \
        "meas tran q_before find v(q) at=[bench::time_ns $stop_from]" \
        "let droop = v(vdd) - v(x2)" \
        "meas tran x2_drop max droop from=[bench::time_ns $stop_from] to=[bench::time_ns $restart]" \
        "meas tran q_stop_min min v(q) from=[bench::time_ns $stop_from] to=[bench::time_ns $restart]" \
        "meas tran q_one find v(q) at=[bench::time_ns $before_zero]" \
        "meas tran q_zero find v(q) at=[bench::time_ns $after_zero]" \
        .endc \
        .end] \n]\n
}

# Count the Q errors and scale X2
proc x2_hold::judge {values vdd} {
    set errors 0
    if {[dict get $values q_stop_min] < 0.9 * $vdd} {
        incr errors
    }
    if {[dict get $values q_one] < 0.9 * $vdd} {
        incr errors
    }
    if {[dict get $values q_zero] > 0.1 * $vdd} {
        incr errors
    }
    return [dict create x2_min_pct [expr {100.0 * ($vdd - [dict get $values x2_drop]) / $vdd}] q_errors $errors]
}

proc x2_hold::main {} {
    set folder [bench::setting DIR]
    set vdd [bench::vdd]
    bench::say "x2_hold: corner [bench::setting CORNER], VDD $vdd V"

    # Expose X2 in a copy of the cell
    set copy [file join $folder ${bench::cell}_x2.spice]
    netlist [bench::setting NETLIST] $copy
    bench::say "x2_hold: X2 exposed in $copy"

    set output [bench::simulate $folder x2_hold [deck $vdd [bench::setting HEADER] $copy]]
    set values [bench::values $output {x2_edge_min q_before x2_drop q_stop_min q_one q_zero}]

    # Report the levels, then the figures
    foreach {name text} {
        x2_edge_min "lowest X2 at the CLK fall, not judged"
        q_before "Q before the stop"
        q_stop_min "lowest Q during the stop"
        q_one "Q after the edge with D0 and D1 high"
        q_zero "Q after the edge with D0 and D1 low"
    } {
        bench::say [format "x2_hold: %-40s %6.1f%% of VDD" $text [expr {100.0 * [dict get $values $name] / $vdd}]]
    }
    set figures [judge $values $vdd]
    bench::say [format "x2_hold: %-40s %6.1f uV" "largest X2 droop during the stop" [expr {1e6 * [dict get $values x2_drop]}]]
    puts [format "x2_min_pct = %.6f" [dict get $figures x2_min_pct]]
    puts "q_errors = [dict get $figures q_errors]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main x2_hold x2_hold::main
}
