# Register chain against OpenSTA

source [file join [file dirname [file normalize [info script]]] bench.tcl]

# Three flip-flops take a one down a chain. Each takes D1 with S high, D0 low
# and RESET_B high after a first clear, and the last drives 1 fF. Between two
# flip-flops sit 30 pairs of regcells_inv_1 and regcells_nor2_1 with B low, so
# the rising data edge is the slow one. The clock comes from one ramp through
# regcells_inv_1, regcells_inv_1 and regcells_buf_2 to every CLK pin.
#
# OpenSTA reads the committed Liberty of the corner, with the clock
# propagated, 0.0186 ns on every input and 1 fF on Q, and the period is set
# where the worst setup slack of the two flip-flop-to-flip-flop paths is
# +0.150 ns. The bench stops when a hold or pulse-width check fails there.
# ngspice then runs the chain at that period on the extracted netlists, and
# every flip-flop must hold the one at the end.
namespace eval chain {
    variable pairs 30
    variable flops 3
    # Slew of every input (ns), load on the last Q (pF), and the aimed slack (ns)
    variable slew 0.0186
    variable load 0.001
    variable slack 0.150
    # Period of the first OpenSTA run (ns), and how near the second must come
    variable trial 20.0
    variable tolerance 0.0005
    # Times of the run (ns): the clear ends, then the first CLK edge
    variable release 0.5
    variable first 1.5
    variable max_step 20p
    variable liberty {lib regcells_%s.lib}
    variable cells {regcells_inv_1 regcells_nor2_1 regcells_buf_2}
}

# The Verilog netlist of the chain, with constants for the tied pins
proc chain::verilog {} {
    variable pairs
    variable flops
    set wires {ck1 ck2 ck}
    set lines [list "  regcells_inv_1 c1 (.A(clk), .Y(ck1));" "  regcells_inv_1 c2 (.A(ck1), .Y(ck2));" \
        "  regcells_buf_2 c3 (.A(ck2), .X(ck));"]
    for {set flop 1} {$flop <= $flops} {incr flop} {
        set data [expr {$flop == 1 ? "d" : "d$flop"}]
        set output [expr {$flop == $flops ? "q" : "q$flop"}]
        lappend lines "  regcells_mxdfr_1 f$flop (.D0(1'b0), .D1($data), .S(1'b1), .CLK(ck), .RESET_B(reset_b), .Q($output));"
        if {$flop == $flops} {
            break
        }
        lappend wires $output
        set from $output
        for {set pair 1} {$pair <= $pairs} {incr pair} {
            set middle "a${flop}_$pair"
            set to [expr {$pair == $pairs ? "d[expr {$flop + 1}]" : "b${flop}_$pair"}]
            lappend wires $middle $to
            lappend lines "  regcells_inv_1 i${flop}_$pair (.A($from), .Y($middle));" \
                "  regcells_nor2_1 n${flop}_$pair (.A($middle), .B(1'b0), .Y($to));"
            set from $to
        }
    }
    return [join [list "module chain (clk, d, reset_b, q);" "  input clk, d, reset_b;" "  output q;" \
        "  wire [join $wires {, }];" {*}$lines endmodule] \n]\n
}

# The OpenSTA script: the slacks and checks of one period
proc chain::sta_script {liberty netlist period} {
    variable slew
    variable load
    variable flops
    set lines [list "read_liberty \{$liberty\}" "read_verilog \{$netlist\}" "link_design chain" \
        "create_clock -name clk -period $period \[get_ports clk\]" "set_propagated_clock \[all_clocks\]" \
        "set_input_transition $slew \[all_inputs\]" "set_load $load \[get_ports q\]"]
    for {set flop 2} {$flop <= $flops} {incr flop} {
        foreach {check kind} {setup max hold min} {
            lappend lines "set end \[find_timing_paths -path_delay $kind -to \[get_pins f$flop/D1\]\]" \
                "puts \"${check}_f$flop = \[get_property \$end slack\]\""
        }
    }
    lappend lines "puts \"checks from here\"" "report_check_types -min_pulse_width -min_period -violators"
    return [join $lines \n]\n
}

# Run OpenSTA on one period and read its figures
proc chain::sta {folder liberty netlist period} {
    variable flops
    set script [file join $folder sta_[format %.4f $period].tcl]
    bench::writefile $script [sta_script $liberty $netlist $period]
    if {[catch {exec sta -no_splash -exit $script 2>@1} output]} {
        error "OpenSTA failed on $script: $output"
    }
    bench::writefile [file rootname $script].log $output
    foreach line [split $output \n] {
        if {[regexp -nocase {^(Error|Warning)} $line]} {
            error "OpenSTA reported \"$line\" on $script"
        }
    }
    set names {}
    for {set flop 2} {$flop <= $flops} {incr flop} {
        lappend names setup_f$flop hold_f$flop
    }
    set figures [bench::values $output $names]
    set at [string first "checks from here" $output]
    if {$at < 0} {
        error "OpenSTA did not reach its pulse-width and period checks on $script"
    }
    dict set figures width_violations [regexp -all {\(VIOLATED\)} [string range $output $at end]]
    return $figures
}

# The worst setup slack and the worst hold slack of some figures
proc chain::worst {figures check} {
    return [tcl::mathfunc::min {*}[lmap {name value} $figures {
        if {![string match ${check}_* $name]} continue
        set value
    }]]
}

# The period (ns) where the worst setup slack is the aimed one. The slack
# falls by the period's change, because every path is launched and captured
# by the same clock.
proc chain::period {folder liberty netlist} {
    variable trial
    variable slack
    variable tolerance
    set figures [sta $folder $liberty $netlist $trial]
    set period [expr {round(($trial - [worst $figures setup] + $slack) * 1e4) / 1e4}]
    if {$period <= 0} {
        error "OpenSTA gives a period of $period ns"
    }
    set figures [sta $folder $liberty $netlist $period]
    set found [worst $figures setup]
    if {abs($found - $slack) > $tolerance} {
        error "the worst setup slack is $found ns at $period ns, not $slack ns"
    }
    if {[worst $figures hold] < 0} {
        error "a hold check fails at $period ns (worst hold slack [worst $figures hold] ns)"
    }
    if {[dict get $figures width_violations] != 0} {
        error "[dict get $figures width_violations] pulse-width or period checks fail at $period ns"
    }
    return [list $period $figures]
}

# The SPICE netlist of the chain, from the Verilog one
proc chain::spice {} {
    variable pairs
    variable flops
    set lines [list "xc1 clk ck1 vdd 0 regcells_inv_1" "xc2 ck1 ck2 vdd 0 regcells_inv_1" "xc3 ck2 ck vdd 0 regcells_buf_2"]
    for {set flop 1} {$flop <= $flops} {incr flop} {
        set data [expr {$flop == 1 ? "d" : "d$flop"}]
        lappend lines "xf$flop 0 $data vdd ck reset_b q$flop vdd 0 $bench::cell"
        if {$flop == $flops} {
            break
        }
        set from q$flop
        for {set pair 1} {$pair <= $pairs} {incr pair} {
            set middle "a${flop}_$pair"
            set to [expr {$pair == $pairs ? "d[expr {$flop + 1}]" : "b${flop}_$pair"}]
            lappend lines "xi${flop}_$pair $from $middle vdd 0 regcells_inv_1" \
                "xn${flop}_$pair $middle 0 $to vdd 0 regcells_nor2_1"
            set from $to
        }
    }
    return $lines
}

# The deck: a clear, then one CLK edge for each flip-flop and a last period
proc chain::deck {vdd header netlists period} {
    variable slew
    variable load
    variable release
    variable first
    variable flops
    variable max_step
    set end [expr {$first + $flops * $period}]
    set clock {}
    for {set edge 0} {$edge < $flops} {incr edge} {
        set rise [expr {$first + $edge * $period}]
        lappend clock [bench::ramp $rise $slew 0 $vdd] [bench::ramp [expr {$rise + $period / 2}] $slew $vdd 0]
    }
    set middle [expr {$vdd / 2}]
    set lines [list "* register chain at $period ns" ".include \"$header\""]
    foreach path $netlists {
        lappend lines ".include \"$path\""
    }
    lappend lines "vvdd vdd 0 $vdd" "vd d 0 $vdd" [bench::pwl vclk "clk 0" 0 $clock] \
        [bench::pwl vreset "reset_b 0" 0 [list [bench::ramp $release $slew 0 $vdd]]] \
        {*}[spice] "cload q$flops 0 ${load}p" .control \
        "tran 1p [bench::time_ns $end] 0 $max_step"
    for {set flop 1} {$flop <= $flops} {incr flop} {
        lappend lines "meas tran q${flop}_end find v(q$flop) at=[bench::time_ns [expr {$end - 0.001}]]"
    }
    for {set flop 2} {$flop <= $flops} {incr flop} {
        lappend lines "meas tran ck_f$flop when v(ck)=$middle rise=$flop" \
            "meas tran d_f$flop when v(d$flop)=$middle rise=1" \
            "meas tran q_f$flop when v(q$flop)=$middle rise=1"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# The committed Liberty of a corner, and the netlists of every cell
proc chain::inputs {corner} {
    variable liberty
    variable cells
    set path [file join $bench::root {*}[lreplace $liberty end end [format [lindex $liberty end] $corner]]]
    if {![file readable $path]} {
        error "$path is missing, so OpenSTA cannot time the chain at $corner"
    }
    set netlists [list [bench::setting NETLIST]]
    foreach cell $cells {
        set netlist [file join $bench::root build extracted $cell.spice]
        if {![file readable $netlist]} {
            error "$netlist is missing, so the chain cannot be simulated (make extract)"
        }
        lappend netlists [file normalize $netlist]
    }
    return [list $path $netlists]
}

# Count the flip-flops that do not hold the one at the end, and the arrival
# of each rising D1 after its CLK edge and CLK-to-Q (ps), where they happened
proc chain::judge {values vdd} {
    variable flops
    set errors 0
    for {set flop 1} {$flop <= $flops} {incr flop} {
        if {[dict get $values q${flop}_end] < 0.9 * $vdd} {
            incr errors
        }
    }
    set figures [dict create q_errors $errors]
    for {set flop 2} {$flop <= $flops} {incr flop} {
        if {[dict exists $values d_f$flop]} {
            dict set figures d_after_clk_f${flop}_ps [expr {([dict get $values d_f$flop] - [dict get $values ck_f$flop]) * 1e12}]
        }
        if {[dict exists $values q_f$flop]} {
            dict set figures clk_q_f${flop}_ps [expr {([dict get $values q_f$flop] - [dict get $values ck_f$flop]) * 1e12}]
        }
    }
    return $figures
}

proc chain::main {} {
    variable flops
    set folder [bench::setting DIR]
    set vdd [bench::vdd]
    set corner [bench::setting CORNER]
    bench::say "chain: corner $corner, VDD $vdd V"
    lassign [inputs $corner] liberty netlists
    set netlist [file join $folder chain.v]
    bench::writefile $netlist [verilog]
    lassign [period $folder $liberty $netlist] period timing
    bench::say [format "chain: period %.4f ns, worst setup slack %.4f ns, worst hold slack %.4f ns" \
        $period [worst $timing setup] [worst $timing hold]]
    set optional {}
    for {set flop 2} {$flop <= $flops} {incr flop} {
        lappend optional d_f$flop q_f$flop
    }
    set output [bench::simulate $folder chain [deck $vdd [bench::setting HEADER] $netlists $period] $optional]
    set names {}
    for {set flop 1} {$flop <= $flops} {incr flop} {
        lappend names q${flop}_end
    }
    for {set flop 2} {$flop <= $flops} {incr flop} {
        lappend names ck_f$flop
    }
    set figures [judge [bench::values $output $names $optional] $vdd]
    puts [format "period_ns = %.4f" $period]
    dict for {name value} $figures {
        if {$name eq "q_errors"} {
            puts "q_errors = $value"
        } else {
            puts [format "%s = %.1f" $name $value]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main chain chain::main
}
