# Held one

source [file join [file dirname [file normalize [info script]]] bench.tcl]

# The first CLK edge writes a one through D1 with S high. S then falls, so
# D0, which is tied to Q, selects the stored one at each of the five edges
# that follow, as in every storage bit of a register file. Q and QB are
# judged from 0.1 ns before the second edge to the end.
namespace eval held_one {
    # Times (ns)
    variable release 0.3
    variable first 1.0
    variable period 2.0
    variable high 0.95
    variable select 1.5
    variable edges 6
    # Slew of every input (ns)
    variable sharp 0.0186
    variable max_step 10p
}

# Read the load on Q from SIGNOFF_CLOAD
proc held_one::load {} {
    set text [bench::setting CLOAD]
    if {[catch {bench::spice_number $text} farads] || $farads <= 0 || $farads > 1e-12} {
        error "SIGNOFF_CLOAD \"$text\" is no load between 0 and 1 pF"
    }
    return $text
}

proc held_one::deck {vdd load header netlist} {
    variable release
    variable first
    variable period
    variable high
    variable select
    variable edges
    variable sharp
    variable max_step

    # Clock the write and the held edges
    set clock {}
    for {set edge 0} {$edge < $edges} {incr edge} {
        set rise [expr {$first + $edge * $period}]
        lappend clock [bench::ramp $rise $sharp 0 $vdd] [bench::ramp [expr {$rise + $high}] $sharp $vdd 0]
    }
    set stop [expr {$first + $edges * $period}]
    set from [expr {$first + $period - 0.1}]

    return [join [list \
        "* held one, load $load" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "xdut q d1 s clk reset_b q vdd 0 $bench::cell" \
        "vvdd vdd 0 $vdd" \
        "vd1 d1 0 $vdd" \
        [bench::pwl vs "s 0" $vdd [list [bench::ramp $select $sharp $vdd 0]]] \
        [bench::pwl vclk "clk 0" 0 $clock] \
        [bench::pwl vreset "reset_b 0" 0 [list [bench::ramp $release $sharp 0 $vdd]]] \
        "cload q 0 $load" \
        .control \
        "tran 1p [bench::time_ns $stop] 0 $max_step" \
        "meas tran q_written find v(q) at=[bench::time_ns $from]" \
        "meas tran q_low min v(q) from=[bench::time_ns $from] to=[bench::time_ns $stop]" \
        "meas tran qb_high max v(xdut.qb) from=[bench::time_ns $from] to=[bench::time_ns $stop]" \
        .endc \
        .end] \n]\n
}

# Scale Q and QB, stopping when the first edge wrote no one
proc held_one::judge {values vdd} {
    set written [expr {[dict get $values q_written] / $vdd}]
    if {$written < 0.9} {
        error "Q is [format %.1f [expr {100 * $written}]]% of VDD after the write through D1, so no one was written"
    }
    return [dict create q_min_pct [expr {100.0 * [dict get $values q_low] / $vdd}] \
        qb_max_pct [expr {100.0 * [dict get $values qb_high] / $vdd}]]
}

proc held_one::main {} {
    set folder [bench::setting DIR]
    set vdd [bench::vdd]
    set load [load]
    bench::say "held_one: corner [bench::setting CORNER], VDD $vdd V, load $load"
    set output [bench::simulate $folder held_one [deck $vdd $load [bench::setting HEADER] [bench::setting NETLIST]]]
    set figures [judge [bench::values $output {q_written q_low qb_high}] $vdd]
    puts [format "q_min_pct = %.3f" [dict get $figures q_min_pct]]
    puts [format "qb_max_pct = %.3f" [dict get $figures qb_max_pct]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main held_one held_one::main
}
