# Running-clock bench

source benches/clock_run.tcl

namespace eval runcases {
    variable vdd 1.2
    variable figures {high 0.178 low 0.308 rise 0.3 fall 0.2}
}

# Values of six edges that store 1, 0, 1, 0, 1, 0 with the given CLK-to-Q (s)
proc runcases::values {rise fall} {
    set values [dict create]
    for {set edge 0} {$edge < 6} {incr edge} {
        set level [expr {$edge % 2 == 0}]
        dict set values q$edge [expr {$level ? 1.2 : 0.0}]
        dict set values d$edge [expr {$level ? $rise : $fall}]
    }
    return $values
}

test "clock_run: the committed Liberty gives the CLK widths and the CLK-to-Q entries" {
    set figures [clock_run::figures [readfile lib/regcells_typ_1p20V_25C.lib]]
    foreach name {high low rise fall} {
        if {![dict exists $figures $name] || [dict get $figures $name] <= 0} {
            error "no positive $name figure in $figures"
        }
    }
    set text {library (x) { cell ("regcells_mxdfr_1") { pin (CLK) { timing () { related_pin : "CLK"; timing_type : min_pulse_width;
        rise_constraint (scalar) { values ("0.178"); } fall_constraint (scalar) { values ("0.308"); } } }
        pin (Q) { timing () { related_pin : "CLK"; timing_type : rising_edge;
        cell_rise (T) { values ( \
          "0.269, 0.3", "0.4, 0.5"); } cell_fall (T) { values ("0.256, 0.3"); } } } } }}
    same {high 0.178 low 0.308 rise 0.269 fall 0.256} [clock_run::figures $text] "figures of a small library"
    fails {no fall_constraint values} {clock_run::figures [string map {fall_constraint other_constraint} $text]}
    fails {no cell_fall values} {clock_run::figures [string map {"0.256, 0.3" "x"} $text]}
    fails {no CLK high width} {clock_run::figures [string map {min_pulse_width other_kind} $text]}
    fails {has no regcells_mxdfr_1} {clock_run::figures {library (x) { cell (nokit_dff) { } }}}
}

test "clock_run: CLK-to-Q just past 5% over the table is reported, on either edge" {
    lassign [clock_run::judge [runcases::values 315e-12 205e-12] $runcases::vdd $runcases::figures] errors worst
    same 0 $errors "wrong captures"
    near 5.0 $worst 1e-6 "worst over the table with rise 5.0% and fall 2.5% over"
    lassign [clock_run::judge [runcases::values 300e-12 210.2e-12] $runcases::vdd $runcases::figures] errors worst
    near 5.1 $worst 1e-6 "worst with the fall edge 5.1% over"
    set values [runcases::values 290e-12 190e-12]
    dict set values d3 211e-12
    lassign [clock_run::judge $values $runcases::vdd $runcases::figures] errors worst
    near 5.5 $worst 1e-6 "one slow edge among fast ones"
}

test "clock_run: a wrong level at an edge counts, and a level without a crossing fails" {
    set values [runcases::values 300e-12 200e-12]
    dict set values q2 1.079
    same 1 [lindex [clock_run::judge $values $runcases::vdd $runcases::figures] 0] "a one just below 90% of VDD"
    dict set values q2 1.08
    same 0 [lindex [clock_run::judge $values $runcases::vdd $runcases::figures] 0] "a one at 90% of VDD"
    dict set values q3 0.121
    same 1 [lindex [clock_run::judge $values $runcases::vdd $runcases::figures] 0] "a zero just above 10% of VDD"
    fails {without crossing VDD/2} {clock_run::judge [dict remove [runcases::values 300e-12 200e-12] d4] $runcases::vdd $runcases::figures}

    # Edge 2 keeps the zero, so edge 3 finds Q low already
    set values [dict remove [runcases::values 300e-12 200e-12] d2 d3]
    dict set values q2 0.0
    same {1 0.0} [clock_run::judge $values $runcases::vdd $runcases::figures] "a wrong edge and the edge after it"
    fails {no such key|not known} {clock_run::judge [dict remove [runcases::values 300e-12 200e-12] q5] $runcases::vdd $runcases::figures}
}

test "clock_run: the deck toggles D1 in the middle of each CLK-low phase" {
    set deck [clock_run::deck 1.2 header.spice flop.spice 1.0]
    set clock [pwl_points $deck vclk]
    set data [pwl_points $deck vd1]
    # D1 rises at 0.1 ns, CLK first at 1.5 ns and D1 falls at 2.25 ns
    near 0.1 [pwl_crossing $data 0.6] 1e-6 "D1 set up"
    near 1.5 [pwl_crossing $clock 0.6] 1e-6 "first CLK edge"
    near 2.25 [pwl_crossing [lrange $data 6 end] 0.6] 1e-6 "first D1 change, 0.75 periods after the edge"
    same 6 [regexp -all -line {^meas tran d[0-5] trig v\(clk\) val=0\.6 rise=1 } $deck] "CLK-to-Q measures"
}
