# Reset with the clock running

source [file join [file dirname [file normalize [info script]]] bench.tcl]

# A one is captured with D0 and D1 high, which they stay throughout. RESET_B
# then falls while CLK is high and stays low over six rising CLK edges. Q is
# judged from 1 ns after RESET_B falls until its release starts. One run is
# made for each value of S, and the higher Q of both is printed. The captured
# one is checked just before the second CLK edge, because a held one dips on
# every edge at sf, which the held_one bench judges.
namespace eval reset_clocked {
    # Times (ns)
    variable release 0.2
    variable first 0.6
    variable period 2.0
    variable assert 3.1
    variable edges 6
    variable settle 1.0
    # Slew of every input (ns)
    variable sharp 0.0186
    variable load 0.0234p
    variable max_step 20p
}

# List the times of the sequence (ns)
proc reset_clocked::times {} {
    variable period
    variable assert
    variable edges
    variable settle
    set deassert [expr {$assert + $edges * $period}]
    return [dict create judge_from [expr {$assert + $settle}] judge_to [expr {$deassert - 0.05}] \
        deassert $deassert end [expr {$deassert + 0.5}]]
}

proc reset_clocked::deck {select vdd header netlist} {
    variable release
    variable first
    variable period
    variable assert
    variable sharp
    variable load
    variable max_step
    set moments [times]
    dict with moments {}

    # Clock from the first edge to the end
    set clock {}
    for {set edge $first} {$edge < $end} {set edge [expr {$edge + $period}]} {
        lappend clock [bench::ramp $edge $sharp 0 $vdd] [bench::ramp [expr {$edge + $period / 2}] $sharp $vdd 0]
    }
    set reset [list [bench::ramp $release $sharp 0 $vdd] [bench::ramp $assert $sharp $vdd 0] \
        [bench::ramp $deassert $sharp 0 $vdd]]

    return [join [list \
        "* reset with CLK running, S $select" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "xdut vdd vdd s clk reset_b q vdd 0 $bench::cell" \
        "vvdd vdd 0 $vdd" \
        "vs s 0 [expr {$select ? $vdd : 0}]" \
        [bench::pwl vclk "clk 0" 0 $clock] \
        [bench::pwl vreset "reset_b 0" 0 $reset] \
        "cload q 0 $load" \
        .control \
        "tran 1p [bench::time_ns $end] 0 $max_step" \
        "meas tran q_before find v(q) at=[bench::time_ns [expr {$first + $period - 0.05}]]" \
        "meas tran q_max max v(q) from=[bench::time_ns $judge_from] to=[bench::time_ns $judge_to]" \
        .endc \
        .end] \n]\n
}

# Scale the highest Q, stopping when no one was captured
proc reset_clocked::judge {values vdd select} {
    set before [expr {[dict get $values q_before] / $vdd}]
    if {$before < 0.9} {
        error "Q is [format %.1f [expr {100 * $before}]]% of VDD before the second CLK edge, so no one was captured (S $select)"
    }
    return [expr {100.0 * [dict get $values q_max] / $vdd}]
}

proc reset_clocked::main {} {
    set folder [bench::setting DIR]
    set vdd [bench::vdd]
    bench::say "reset_clocked: corner [bench::setting CORNER], VDD $vdd V"
    set results {}
    foreach select {0 1} {
        set deck [deck $select $vdd [bench::setting HEADER] [bench::setting NETLIST]]
        set output [bench::simulate $folder reset_s$select $deck]
        set highest [judge [bench::values $output {q_before q_max}] $vdd $select]
        bench::say [format "reset_clocked: S %d, highest Q %.2f%% of VDD" $select $highest]
        lappend results [list $select $highest]
    }
    lassign [bench::worst $results highest] select highest
    puts [format "q_max_pct = %.3f" $highest]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main reset_clocked reset_clocked::main
}
