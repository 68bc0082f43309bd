# Register chain bench

source benches/chain.tcl

namespace eval chaincases {
    variable vdd 1.2
}

# Write a stand-in for OpenSTA that prints the given text, and put it first
# on the PATH while a script runs
proc chaincases::with_sta {folder text script} {
    file mkdir $folder
    set path [file join $folder sta]
    bench::writefile $path "#!/bin/sh\ncat <<'EOF'\n$text\nEOF\n"
    file attributes $path -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) "$folder:$saved"
    set failed [catch {uplevel 1 $script} message options]
    set ::env(PATH) $saved
    return -options $options $message
}

test "chain: the netlists hold three flip-flops and 30 pairs between each two" {
    set verilog [chain::verilog]
    same 3 [regexp -all -line {^  regcells_mxdfr_1 f[123] \(\.D0\(1'b0\), \.D1\(d[23]?\), \.S\(1'b1\), \.CLK\(ck\), \.RESET_B\(reset_b\), \.Q\(q[12]?\)\);$} $verilog] "flip-flops"
    same 60 [regexp -all -line {^  regcells_inv_1 i[12]_[0-9]+ } $verilog] "data inverters"
    same 60 [regexp -all -line {^  regcells_nor2_1 n[12]_[0-9]+ \(\.A\(a[12]_[0-9]+\), \.B\(1'b0\), } $verilog] "NOR2 gates with B low"
    same 1 [regexp -all -line {^  regcells_nor2_1 n1_30 \(\.A\(a1_30\), \.B\(1'b0\), \.Y\(d2\)\);$} $verilog] "the last gate before the second flip-flop"
    set spice [join [chain::spice] \n]
    same 3 [regexp -all -line {^xf[123] 0 d[123]? vdd ck reset_b q[123] vdd 0 regcells_mxdfr_1$} $spice] "flip-flops in SPICE"
    same 60 [regexp -all -line {^xn[12]_[0-9]+ a[12]_[0-9]+ 0 \S+ vdd 0 regcells_nor2_1$} $spice] "NOR2 gates in SPICE"
    same 1 [regexp -all -line {^xc3 ck2 ck vdd 0 regcells_buf_2$} $spice] "clock buffer"
}

test "chain: the period moves the worst setup slack to +0.150 ns, whichever path is worse" {
    foreach {second third} {2.40 2.30 2.30 2.40} {
        proc chain::sta {folder liberty netlist period} [string map [list SECOND $second THIRD $third] {
            return [list setup_f2 [expr {$period - SECOND}] hold_f2 0.5 setup_f3 [expr {$period - THIRD}] hold_f3 0.4 width_violations 0]
        }]
        lassign [chain::period /tmp liberty netlist] period figures
        near 2.55 $period 1e-9 "period with the paths at $second and $third ns"
    }
}

test "chain: a failing hold or width check at the period stops the bench" {
    proc chain::sta {folder liberty netlist period} {
        return [list setup_f2 [expr {$period - 2.4}] hold_f2 -0.001 setup_f3 [expr {$period - 2.3}] hold_f3 0.4 width_violations 0]
    }
    fails {a hold check fails} {chain::period /tmp liberty netlist}
    proc chain::sta {folder liberty netlist period} {
        return [list setup_f2 [expr {$period - 2.4}] hold_f2 0 setup_f3 [expr {$period - 2.3}] hold_f3 0.4 width_violations 1]
    }
    fails {1 pulse-width or period checks fail} {chain::period /tmp liberty netlist}
    proc chain::sta {folder liberty netlist period} {
        return [list setup_f2 [expr {$period * 0.5 - 2.4}] hold_f2 0 setup_f3 2 hold_f3 0.4 width_violations 0]
    }
    fails {not 0.150 ns} {chain::period /tmp liberty netlist}
    source benches/chain.tcl
}

test "chain: OpenSTA's report is read, and a garbled one fails" {
    source benches/chain.tcl
    set folder [file join $harness::scratch chain_sta]
    set good "setup_f2 = 0.151\nhold_f2 = 0.9\nsetup_f3 = 0.150\nhold_f3 = 1.0\nchecks from here\n"
    chaincases::with_sta $folder $good {
        set figures [chain::sta $folder lib.lib chain.v 2.5]
    }
    same 0.150 [dict get $figures setup_f3] "setup slack of the third flip-flop"
    same 0 [dict get $figures width_violations] "width violations"
    chaincases::with_sta $folder "$good\nf1/CLK (low) 0.31 0.25 -0.06 (VIOLATED)\n" {
        set figures [chain::sta $folder lib.lib chain.v 2.5]
    }
    same 1 [dict get $figures width_violations] "width violations after the marker"
    chaincases::with_sta $folder "setup_f2 = 0.151\nhold_f2 = 0.9\nhold_f3 = 1.0\nchecks from here\n" {
        fails {printed no setup_f3} {chain::sta $folder lib.lib chain.v 2.5}
    }
    chaincases::with_sta $folder "setup_f2 = 0.151\nhold_f2 = 0.9\nsetup_f3 = 0.150\nhold_f3 = 1.0\n" {
        fails {did not reach its pulse-width} {chain::sta $folder lib.lib chain.v 2.5}
    }
    chaincases::with_sta $folder "Warning: chain.v line 3, module nokit not found\n$good" {
        fails {OpenSTA reported} {chain::sta $folder lib.lib chain.v 2.5}
    }
}

test "chain: a flip-flop just below 90% of VDD at the end counts as lost" {
    set values {q1_end 1.2 q2_end 1.2 q3_end 1.08 ck_f2 3.0e-9 ck_f3 5.5e-9 d_f2 3.1e-9 q_f2 3.4e-9 d_f3 5.3e-9 q_f3 5.8e-9}
    set figures [chain::judge $values $chaincases::vdd]
    same 0 [dict get $figures q_errors] "errors at 90%"
    near 100.0 [dict get $figures d_after_clk_f2_ps] 1e-6 "D1 of the second flip-flop after its edge"
    near -200.0 [dict get $figures d_after_clk_f3_ps] 1e-6 "D1 of the third flip-flop before its edge"
    near 300.0 [dict get $figures clk_q_f3_ps] 1e-6 "CLK-to-Q of the third flip-flop"
    dict set values q3_end 1.0799
    same 1 [dict get [chain::judge $values $chaincases::vdd] q_errors] "errors just below 90%"
    dict set values q1_end 0.0
    same 2 [dict get [chain::judge $values $chaincases::vdd] q_errors] "errors of two flip-flops"
    set missing [dict remove $values q_f3]
    same 0 [dict exists [chain::judge $missing $chaincases::vdd] clk_q_f3_ps] "no CLK-to-Q where Q never rose"
    fails {no such key|key "q2_end" not known} {chain::judge [dict remove $values q2_end] $chaincases::vdd}
}

test "chain: a missing Liberty or netlist stops the bench" {
    fails {regcells_nokit.lib is missing} {chain::inputs nokit}
}
