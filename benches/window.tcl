# Late capture window

source [file join [file dirname [file normalize [info script]]] bench.tcl]

# Each probe resets the flop and captures the previous value at a first edge.
# The selected input then holds the opposite of the data through the judged
# edge, and switches to the data so that its 50% point comes the arrival time
# after the CLK 50% point. The other input holds the opposite of the data and
# S is constant. The data is captured when Q stays within 10% of VDD of the
# data's rail from 2 ns after the judged edge to the end, 0.8 ns after CLK
# falls again. Q may dip before it settles, and only the settled value counts.
namespace eval window {
    # Times (ns)
    variable release 0.2
    variable first 0.6
    variable first_fall 1.6
    variable opposite 2.0
    variable edge 3.0
    variable check 2.0
    variable high 2.5
    variable end 3.3
    # Slew of the data, of RESET_B and of the first edge (ns)
    variable sharp 0.0186
    variable load 0.0234p
    variable max_step 20p
    # Search bracket (ps after the CLK edge)
    variable early 0
    variable late 1000
    # Seed of the first search (ps). This is the latest capture of data 1 with
    # S 0 after a previous Q of 0 at the fastest CLK slew, as window found it
    # at typ_1p20V_25C on the extracted netlist.
    variable nominal 101
}

# List data, select, previous Q and CLK slew
proc window::combinations {slews} {
    set result {}
    foreach slew $slews {
        foreach data {0 1} {
            foreach select {0 1} {
                foreach previous {0 1} {
                    lappend result [dict create data $data select $select previous $previous slew $slew]
                }
            }
        }
    }
    return $result
}

proc window::label {combination} {
    dict with combination {}
    return "data $data S $select previous Q $previous CLK slew $slew ns"
}

proc window::deck {combination arrival vdd header netlist} {
    variable release
    variable first
    variable first_fall
    variable opposite
    variable edge
    variable check
    variable high
    variable end
    variable sharp
    variable load
    variable max_step
    dict with combination {}

    set level [lmap bit {0 1} {expr {$bit ? $vdd : 0}}]
    set to [lindex $level $data]
    set from [lindex $level [expr {!$data}]]
    set before [lindex $level $previous]
    set arrive [expr {$edge + $arrival / 1000.0}]

    # Drive the selected input and hold the other
    set ramps [list [bench::ramp $opposite $sharp $before $from] [bench::ramp $arrive $sharp $from $to]]
    set selected [bench::pwl vsel "sel 0" $before $ramps]
    set other "vother other 0 $from"
    if {$select} {
        set pins "other sel"
    } else {
        set pins "sel other"
    }

    # Clock the first edge and the judged one
    set clock [list [bench::ramp $first $sharp 0 $vdd] [bench::ramp $first_fall $sharp $vdd 0] \
        [bench::ramp $edge $slew 0 $vdd] [bench::ramp [expr {$edge + $high}] $slew $vdd 0]]
    set stop [expr {$edge + $end}]

    return [join [list \
        "* late capture, [label $combination], arrival $arrival ps" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "xdut $pins s clk reset_b q vdd 0 $bench::cell" \
        "vvdd vdd 0 $vdd" \
        "vs s 0 [lindex $level $select]" \
        $selected \
        $other \
        [bench::pwl vclk "clk 0" 0 $clock] \
        [bench::pwl vreset "reset_b 0" 0 [list [bench::ramp $release $sharp 0 $vdd]]] \
        "cload q 0 $load" \
        .control \
        "tran 1p [bench::time_ns $stop] 0 $max_step" \
        "meas tran q_before find v(q) at=[bench::time_ns [expr {$edge - 0.3}]]" \
        "meas tran q_low min v(q) from=[bench::time_ns [expr {$edge + $check}]] to=[bench::time_ns $stop]" \
        "meas tran q_high max v(q) from=[bench::time_ns [expr {$edge + $check}]] to=[bench::time_ns $stop]" \
        .endc \
        .end] \n]\n
}

# Judge the capture, stopping when the previous Q was not set
proc window::captured {combination values vdd} {
    set data [dict get $combination data]
    set previous [dict get $combination previous]
    set before [expr {[dict get $values q_before] / $vdd}]
    if {$previous ? $before < 0.9 : $before > 0.1} {
        error "Q is [format %.1f [expr {100 * $before}]]% of VDD before the judged edge, so the previous Q of $previous was not set ([label $combination])"
    }
    if {$data} {
        return [expr {[dict get $values q_low] >= 0.9 * $vdd}]
    }
    return [expr {[dict get $values q_high] <= 0.1 * $vdd}]
}

# Simulate one arrival time (ps)
proc window::probe {folder combination arrival} {
    set vdd [bench::vdd]
    set name [format "run_%s%s%s_%s_%d" [dict get $combination data] [dict get $combination select] \
        [dict get $combination previous] [dict get $combination slew] $arrival]
    set deck [deck $combination $arrival $vdd [bench::setting HEADER] [bench::setting NETLIST]]
    set output [bench::simulate $folder $name $deck]
    set result [captured $combination [bench::values $output {q_before q_low q_high}] $vdd]
    bench::say "  arrival $arrival ps: [expr {$result ? {captured} : {missed}}]"
    return $result
}

# List the search order, data 1 after a previous Q of 0 first
proc window::order {combinations} {
    set first {}
    set rest {}
    set index 0
    foreach combination $combinations {
        if {[dict get $combination data] == 1 && [dict get $combination previous] == 0} {
            lappend first $index
        } else {
            lappend rest $index
        }
        incr index
    }
    return [concat $first $rest]
}

proc window::tell {combination text} {
    bench::say "window: [label $combination]: $text"
}

# Search the worst combination and its latest capture
proc window::search {combinations folder seed} {
    variable early
    variable late
    return [bench::lowest [list window::probe $folder] $combinations [order $combinations] \
        $seed $early $late window::tell]
}

proc window::main {} {
    variable nominal
    set folder [bench::setting DIR]
    bench::say "window: corner [bench::setting CORNER], VDD [bench::vdd] V"
    set limit [bench::clk_max_transition]
    set slews [bench::clk_slews $limit]
    bench::say "window: CLK slews $slews ns, up to the max_transition of $limit ns"

    # Search each slew from the result of the one before
    set seed $nominal
    set results {}
    foreach slew $slews {
        set worst [search [combinations $slew] $folder $seed]
        bench::say "window: worst at CLK slew $slew ns: [label [lindex $worst 0]], [lindex $worst 1] ps"
        lappend results $worst
        set seed [lindex $worst 1]
    }

    lassign [bench::worst $results] combination latest
    bench::say "window: worst of all: [label $combination]"
    puts "late_capture_ps = $latest"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main window window::main
}
