# Write-enable select settling

source [file join [file dirname [file normalize [info script]]] bench.tcl]

# The latch drives the S pins of one word, 16 flip-flops in a row, over a
# Metal3 wire that runs past them from the latch at one end. The latch first
# holds the other level while D changes, then GATE_N falls and opens it. The
# figure is the time from GATE_N at half the supply to the last S pin within
# 10% of its new rail, for a rising and a falling select.
namespace eval wel_select {
    variable latch regcells_wel_2
    variable flop regcells_mxdfr_1
    variable bits 16
    # Pitch of the flip-flops (um) and the Metal3 wire, from the kit's tech LEF
    variable pitch 18.72
    variable wire_width 0.20
    variable sheet 0.103
    variable area_cap 1.20e-5
    variable edge_cap 4.48e-5
    # Times (ns): GATE_N closes and opens twice, D moves while it is closed.
    # D moves 1.5 ns before each opening, because with 0.3 ns the latch was
    # still settling and the fall at ss came 0.8 ps later.
    variable close {0.1 2.4}
    variable data {0.2 2.5}
    variable open {1.7 4.0}
    variable stop 4.9
    variable sharp 0.0186
    variable max_step 5p
}

# Resistance (ohm) and capacitance (F) of the wire past one flip-flop
proc wel_select::segment {} {
    variable pitch
    variable wire_width
    variable sheet
    variable area_cap
    variable edge_cap
    set resistance [expr {$sheet * $pitch / $wire_width}]
    set capacitance [expr {($area_cap * $wire_width + 2 * $edge_cap) * $pitch * 1e-12}]
    return [list $resistance $capacitance]
}

# Check that GATE_N closes, D moves and GATE_N opens in turn, twice
proc wel_select::sequence {} {
    variable close
    variable data
    variable open
    variable stop
    set times [concat {*}[lmap closing $close moving $data opening $open {list $closing $moving $opening}] $stop]
    for {set index 1} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] <= [lindex $times $index-1]} {
            error "the latch times $times (ns) do not follow one another"
        }
    }
}

proc wel_select::deck {vdd header latch_netlist flop_netlist} {
    variable latch
    variable flop
    variable bits
    variable close
    variable data
    variable open
    variable stop
    variable sharp
    variable max_step
    lassign [segment] resistance capacitance
    sequence
    set lines [list "* wel_select, $bits S pins" ".include \"$header\"" ".include \"$latch_netlist\"" \
        ".include \"$flop_netlist\"" "vvdd vdd 0 $vdd" "xlatch d gate_n s0 vdd 0 $latch"]

    # Lay the wire from the latch past every S pin, half a segment of
    # capacitance at each end
    for {set bit 1} {$bit <= $bits} {incr bit} {
        set share [expr {$bit == $bits ? 0.5 : 1.0}]
        lappend lines [format "rw%d s%d s%d %.4g" $bit [expr {$bit - 1}] $bit $resistance] \
            [format "cw%d s%d 0 %.4g" $bit $bit [expr {$share * $capacitance}]] \
            "xbit$bit 0 0 s$bit 0 vdd q$bit vdd 0 $flop"
    }
    lappend lines [format "cw0 s0 0 %.4g" [expr {0.5 * $capacitance}]]

    # Open, close, move D, open again
    set gate {}
    set moves {}
    foreach closing $close moving $data opening $open level {1 0} {
        lappend gate [bench::ramp $closing $sharp 0 $vdd] [bench::ramp $opening $sharp $vdd 0]
        lappend moves [bench::ramp $moving $sharp [expr {(1 - $level) * $vdd}] [expr {$level * $vdd}]]
    }
    set last "s$bits"
    set half [expr {$vdd / 2}]
    lappend lines [bench::pwl vgate "gate_n 0" 0 $gate] [bench::pwl vd "d 0" 0 $moves] .control \
        "tran 1p [bench::time_ns $stop] 0 $max_step" \
        "meas tran held_low find v($last) at=[bench::time_ns [expr {[lindex $open 0] - 0.05}]]" \
        "meas tran held_high find v($last) at=[bench::time_ns [expr {[lindex $open 1] - 0.05}]]" \
        "meas tran rise trig v(gate_n) val=$half fall=1 td=[bench::time_ns [lindex $close 0]] targ v($last) val=[expr {0.9 * $vdd}] rise=1 td=[bench::time_ns [lindex $close 0]]" \
        "meas tran fall trig v(gate_n) val=$half fall=1 td=[bench::time_ns [lindex $close 1]] targ v($last) val=[expr {0.1 * $vdd}] fall=1 td=[bench::time_ns [lindex $close 1]]" \
        "meas tran end_high find v($last) at=[bench::time_ns [expr {[lindex $close 1] - 0.05}]]" \
        "meas tran end_low find v($last) at=[bench::time_ns [expr {$stop - 0.05}]]" \
        .endc .end
    return "[join $lines \n]\n"
}

# Check that the latch held and opened, and take the slower of the two edges
proc wel_select::judge {values vdd} {
    foreach {name level what} {
        held_low 0 "before the first opening, with D high behind a closed latch"
        end_high 1 "after the first opening"
        held_high 1 "before the second opening, with D low behind a closed latch"
        end_low 0 "after the second opening"
    } {
        set volts [dict get $values $name]
        if {abs($volts - $level * $vdd) > 0.1 * $vdd} {
            error "the last S pin is at [format %.3f $volts] V $what, more than 10% of VDD from [expr {$level ? "VDD" : "VSS"}]"
        }
    }
    set rise [expr {1e12 * [dict get $values rise]}]
    set fall [expr {1e12 * [dict get $values fall]}]
    foreach {name value} [list rise $rise fall $fall] {
        if {$value <= 0} {
            error "the $name settling time is [format %.1f $value] ps, not positive"
        }
    }
    lassign [bench::worst [list [list rise $rise] [list fall $fall]] highest] edge worst
    return [dict create rise_ps $rise fall_ps $fall settle_ps $worst edge $edge]
}

# Find the flip-flop's extracted netlist, which make extract writes
proc wel_select::flop_netlist {} {
    variable flop
    set path [file join $bench::root build extracted $flop.spice]
    if {![file readable $path]} {
        error "$path is missing, so the S pins cannot be simulated (make extract)"
    }
    return [file normalize $path]
}

proc wel_select::main {} {
    set folder [bench::setting DIR]
    set vdd [bench::vdd]
    bench::say "wel_select: corner [bench::setting CORNER], VDD $vdd V"
    set deck [deck $vdd [bench::setting HEADER] [bench::setting NETLIST] [flop_netlist]]
    set output [bench::simulate $folder wel_select $deck]
    set figures [judge [bench::values $output {held_low held_high rise fall end_high end_low}] $vdd]
    bench::say "wel_select: slower edge [dict get $figures edge]"
    puts [format "rise_ps = %.1f" [dict get $figures rise_ps]]
    puts [format "fall_ps = %.1f" [dict get $figures fall_ps]]
    puts [format "settle_ps = %.1f" [dict get $figures settle_ps]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main wel_select wel_select::main
}
