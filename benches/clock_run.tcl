# Running clock at the shortest periods

source [file join [file dirname [file normalize [info script]]] bench.tcl]

# One flip-flop takes D1 with S high, D0 low and RESET_B high after a first
# clear, and drives 1 fF. CLK is a 50% clock with 18.6 ps ramps, and D1
# toggles in the middle of every CLK-low phase, so each rising edge stores
# the other level. The shortest period is twice the greater of the CLK-high
# and CLK-low widths of the committed Liberty of the corner, and the bench
# runs from there to twice that. Every edge must store its level, with
# CLK-to-Q within 5% of the Liberty's entry at 0.0186 ns and 1 fF for Q's
# edge; 5% is at least 9 ps at every corner, more than the 2 ps floor.
namespace eval clock_run {
    variable factors {1.0 1.1 1.25 1.5 1.75 2.0}
    variable edges 6
    variable slew 0.0186
    variable load 0.001
    # Times (ns): the clear ends, then the first CLK edge, with D1 set up
    variable release 0.2
    variable first 1.5
    variable max_step 10p
    variable liberty {lib regcells_%s.lib}
}

# The text of one group of a Liberty file that begins with a header matched
# by a pattern from a start index, as {text end}, balancing braces
proc clock_run::group {text pattern {start 0}} {
    if {![regexp -indices -start $start -- $pattern $text found]} {
        return {}
    }
    set open [string first "\{" $text [lindex $found 1]]
    if {$open < 0} {
        return {}
    }
    set depth 0
    for {set index $open} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {!$depth} {
                    return [list [string range $text [lindex $found 0] $index] $index]
                }
            }
        }
    }
    return {}
}

# The first value of a table or constraint inside a group of Liberty text
proc clock_run::first_value {text name} {
    set found [group $text "\\y$name\\s*\\("]
    if {![llength $found] || ![regexp {values\s*\(\s*(?:\\\s*)?"\s*([-+0-9.eE]+)} [lindex $found 0] -> value]} {
        error "no $name values"
    }
    return $value
}

# Read the CLK widths and the CLK-to-Q entries (ns) of the flip-flop from
# Liberty text
proc clock_run::figures {text} {
    set cell [group $text {cell\s*\(\s*"?regcells_mxdfr_1"?\s*\)}]
    if {![llength $cell]} {
        error "the Liberty has no regcells_mxdfr_1"
    }
    set cell [lindex $cell 0]
    set figures [dict create]
    set at 0
    while {[llength [set found [group $cell {timing\s*\(\s*\)} $at]]]} {
        lassign $found timing at
        if {![regexp {related_pin\s*:\s*"?CLK"?} $timing]} {
            continue
        }
        if {[regexp {timing_type\s*:\s*"?min_pulse_width"?} $timing]} {
            dict set figures high [first_value $timing rise_constraint]
            dict set figures low [first_value $timing fall_constraint]
        } elseif {[regexp {timing_type\s*:\s*"?rising_edge"?} $timing]} {
            dict set figures rise [first_value $timing cell_rise]
            dict set figures fall [first_value $timing cell_fall]
        }
    }
    foreach name {high low rise fall} {
        if {![dict exists $figures $name]} {
            error "the Liberty gives regcells_mxdfr_1 no CLK [dict get {high "high width" low "low width" rise "to Q rise" fall "to Q fall"} $name]"
        }
        if {![bench::number [dict get $figures $name]] || [dict get $figures $name] <= 0} {
            error "the Liberty's CLK $name figure \"[dict get $figures $name]\" is no positive number"
        }
    }
    return $figures
}

# The deck at one period (ns): the first edge stores a one, and each edge
# after it the other level
proc clock_run::deck {vdd header netlist period} {
    variable edges
    variable slew
    variable load
    variable release
    variable first
    variable max_step
    set clock {}
    set data [list [bench::ramp 0.1 $slew 0 $vdd]]
    set level 1
    for {set edge 0} {$edge < $edges} {incr edge} {
        set rise [expr {$first + $edge * $period}]
        lappend clock [bench::ramp $rise $slew 0 $vdd] [bench::ramp [expr {$rise + $period / 2}] $slew $vdd 0]
        set next [expr {$level ? 0 : $vdd}]
        lappend data [bench::ramp [expr {$rise + 0.75 * $period}] $slew [expr {$level * $vdd}] $next]
        set level [expr {!$level}]
    }
    set end [expr {$first + $edges * $period}]
    set middle [expr {$vdd / 2}]
    set lines [list "* running clock at $period ns" ".include \"$header\"" ".include \"$netlist\"" \
        "xdut 0 d1 vdd clk reset_b q vdd 0 $bench::cell" "vvdd vdd 0 $vdd" \
        [bench::pwl vclk "clk 0" 0 $clock] [bench::pwl vd1 "d1 0" 0 $data] \
        [bench::pwl vreset "reset_b 0" 0 [list [bench::ramp $release $slew 0 $vdd]]] \
        "cload q 0 ${load}p" .control "tran 1p [bench::time_ns $end] 0 $max_step"]
    for {set edge 0} {$edge < $edges} {incr edge} {
        set rise [expr {$first + $edge * $period}]
        set from [bench::time_ns [expr {$rise - 0.1 * $period}]]
        lappend lines "meas tran q$edge find v(q) at=[bench::time_ns [expr {$rise + $period - 0.05 * $period}]]" \
            "meas tran d$edge trig v(clk) val=$middle rise=1 td=$from targ v(q) val=$middle cross=1 td=$from"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Judge the edges of one run against the table: the wrong captures, and the
# worst CLK-to-Q over the table entry of its edge, in percent. An edge after
# a wrong one may find Q at its level already, and then has no CLK-to-Q.
proc clock_run::judge {values vdd figures} {
    variable edges
    set errors 0
    set worst ""
    set level 1
    set right 1
    for {set edge 0} {$edge < $edges} {incr edge} {
        set q [dict get $values q$edge]
        if {$level ? $q < 0.9 * $vdd : $q > 0.1 * $vdd} {
            incr errors
            set right 0
        } elseif {![dict exists $values d$edge]} {
            if {$right} {
                error "Q took the level of edge $edge without crossing VDD/2 after it"
            }
            set right 1
        } else {
            set right 1
            set table [dict get $figures [expr {$level ? "rise" : "fall"}]]
            set over [expr {100.0 * ([dict get $values d$edge] * 1e9 - $table) / $table}]
            if {$worst eq "" || $over > $worst} {
                set worst $over
            }
        }
        set level [expr {!$level}]
    }
    return [list $errors $worst]
}

proc clock_run::main {} {
    variable factors
    variable liberty
    variable edges
    set folder [bench::setting DIR]
    set vdd [bench::vdd]
    set corner [bench::setting CORNER]
    bench::say "clock_run: corner $corner, VDD $vdd V"
    set path [file join $bench::root {*}[lreplace $liberty end end [format [lindex $liberty end] $corner]]]
    if {![file readable $path]} {
        error "$path is missing, so the shortest period is unknown at $corner"
    }
    set figures [figures [bench::readfile $path]]
    set shortest [expr {2 * max([dict get $figures high], [dict get $figures low])}]
    bench::say [format "clock_run: CLK high %.4f ns and low %.4f ns in the Liberty, shortest 50%% period %.4f ns" \
        [dict get $figures high] [dict get $figures low] $shortest]
    set optional {}
    set names {}
    for {set edge 0} {$edge < $edges} {incr edge} {
        lappend names q$edge
        lappend optional d$edge
    }
    set errors 0
    set worst ""
    foreach factor $factors {
        set period [expr {$factor * $shortest}]
        set output [bench::simulate $folder run_$factor [deck $vdd [bench::setting HEADER] [bench::setting NETLIST] $period] $optional]
        lassign [judge [bench::values $output $names $optional] $vdd $figures] wrong over
        bench::say [format "clock_run: period %.4f ns (%.2f times the shortest), %d wrong captures, worst CLK-to-Q %s%% over the table" \
            $period $factor $wrong [expr {$over eq "" ? "none" : [format %+.1f $over]}]]
        incr errors $wrong
        if {$over ne "" && ($worst eq "" || $over > $worst)} {
            set worst $over
        }
    }
    if {$worst eq ""} {
        error "no edge stored its level, so no CLK-to-Q was measured"
    }
    puts [format "shortest_period_ns = %.4f" $shortest]
    puts "q_errors = $errors"
    puts [format "clk_q_over_pct = %.2f" $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main clock_run clock_run::main
}
