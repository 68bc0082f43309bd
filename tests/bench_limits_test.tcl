# Bench limits and stimuli

source benches/window.tcl
source benches/x2_hold.tcl
source benches/reset_clocked.tcl

namespace eval limitcases {
    variable vdd 1.2
    variable tiny 1e-6
    variable one [dict create data 1 select 0 previous 0 slew 0.0186]
    variable zero [dict create data 0 select 1 previous 1 slew 0.6408]
    variable held [dict create x2_drop 1.5e-05 q_stop_min 1.2 q_one 1.2 q_zero 0.0]
}

test "bench limits: a one is captured with Q at 90% of VDD and missed just below" {
    set vdd $limitcases::vdd
    set values [dict create q_before 0 q_low [expr {0.9 * $vdd}] q_high $vdd]
    same 1 [window::captured $limitcases::one $values $vdd] "at 90%"
    dict set values q_low [expr {0.9 * $vdd - $limitcases::tiny}]
    same 0 [window::captured $limitcases::one $values $vdd] "just below 90%"
}

test "bench limits: a zero is captured with Q at 10% of VDD and missed just above" {
    set vdd $limitcases::vdd
    set values [dict create q_before $vdd q_low 0 q_high [expr {0.1 * $vdd}]]
    same 1 [window::captured $limitcases::zero $values $vdd] "at 10%"
    dict set values q_high [expr {0.1 * $vdd + $limitcases::tiny}]
    same 0 [window::captured $limitcases::zero $values $vdd] "just above 10%"
}

test "bench limits: a previous Q of 0 just above 10% of VDD stops the window bench" {
    set vdd $limitcases::vdd
    set values [dict create q_before [expr {0.1 * $vdd + $limitcases::tiny}] q_low $vdd q_high $vdd]
    fails {previous Q of 0 was not set} {
        window::captured $limitcases::one $values $vdd
    }
}

test "bench limits: a previous Q of 1 just below 90% of VDD stops the window bench" {
    set vdd $limitcases::vdd
    set values [dict create q_before [expr {0.9 * $vdd - $limitcases::tiny}] q_low 0 q_high 0]
    fails {previous Q of 1 was not set} {
        window::captured $limitcases::zero $values $vdd
    }
}

test "bench limits: the window deck moves the selected input at the arrival time" {
    set deck [window::deck $limitcases::one 37 1.2 header.spice cells.spice]
    set points [pwl_points $deck vsel]
    near 3.037 [pwl_crossing [lrange $points 4 end] 0.6] 1e-9 "arrival of the data"
    same 1.2 [lindex $points end] "final level of the data"
    if {![regexp -line {^vother other 0 0$} $deck]} {
        error "the other input does not hold the opposite value"
    }
    if {![regexp -line {^xdut sel other s clk reset_b q vdd 0 regcells_mxdfr_1$} $deck]} {
        error "the selected input is not D0 with S 0"
    }
    near 3.0 [pwl_crossing [lrange [pwl_points $deck vclk] 8 end] 0.6] 1e-9 "judged CLK edge"
}

test "bench limits: with S 1 the data moves on D1" {
    set deck [window::deck $limitcases::zero 0 1.2 header.spice cells.spice]
    if {![regexp -line {^xdut other sel s clk reset_b q vdd 0 regcells_mxdfr_1$} $deck]} {
        error "the selected input is not D1 with S 1"
    }
    same 0 [lindex [pwl_points $deck vsel] end] "final level of the data"
}

test "bench limits: x2_hold counts no error with Q at its limits" {
    set vdd $limitcases::vdd
    set values [dict merge $limitcases::held [dict create q_stop_min [expr {0.9 * $vdd}] q_one [expr {0.9 * $vdd}] q_zero [expr {0.1 * $vdd}]]]
    same 0 [dict get [x2_hold::judge $values $vdd] q_errors] "Q errors"
}

test "bench limits: x2_hold counts each check just past its limit" {
    set vdd $limitcases::vdd
    set tiny $limitcases::tiny
    foreach {name value} [list q_stop_min [expr {0.9 * $vdd - $tiny}] q_one [expr {0.9 * $vdd - $tiny}] q_zero [expr {0.1 * $vdd + $tiny}]] {
        same 1 [dict get [x2_hold::judge [dict replace $limitcases::held $name $value] $vdd] q_errors] "Q errors with $name $value"
    }
    set values [dict create x2_drop 0 q_stop_min 0 q_one 0 q_zero $vdd]
    same 3 [dict get [x2_hold::judge $values $vdd] q_errors] "Q errors with all wrong"
}

test "bench limits: x2_hold gives X2 as a share of VDD" {
    near 99.99875 [dict get [x2_hold::judge $limitcases::held 1.2] x2_min_pct] 1e-9 "x2_min_pct"
    near 90.0 [dict get [x2_hold::judge [dict replace $limitcases::held x2_drop 0.12] 1.2] x2_min_pct] 1e-9 "x2_min_pct"
}

test "bench limits: the x2_hold sink is 1 nA over the 10 us stop" {
    set deck [x2_hold::deck 1.2 header.spice cells.spice]
    set points [pwl_points $deck isink]
    same {0 0 1.59 0 1.6 1n 10001.6 1n 10001.61 0} $points "sink"
    if {![regexp -line {^xdut d d 0 clk reset_b q vdd 0 x2 regcells_mxdfr_1_x2$} $deck]} {
        error "the cell is not the copy with X2 as a port"
    }
    if {![regexp -line {^meas tran x2_drop max droop from=11.6n to=10001.6n$} $deck]} {
        error "X2 is not judged from 10 ns after the CLK fall to the end of the stop"
    }
}

test "bench limits: reset_clocked gives the highest Q as a share of VDD" {
    near 10.0 [reset_clocked::judge {q_before 1.2 q_max 0.12} 1.2 0] 1e-9 "q_max_pct"
}

test "bench limits: reset_clocked stops when Q before the reset is just below 90% of VDD" {
    set vdd $limitcases::vdd
    reset_clocked::judge [list q_before [expr {0.9 * $vdd}] q_max 0] $vdd 0
    fails {no one was captured} {
        reset_clocked::judge [list q_before [expr {0.9 * $vdd - $limitcases::tiny}] q_max 0] $vdd 1
    }
}

test "bench limits: the reset deck holds RESET_B low over six rising CLK edges" {
    set deck [reset_clocked::deck 1 1.2 header.spice cells.spice]
    set reset [pwl_points $deck vreset]
    set fall [pwl_crossing [lrange $reset 4 end] 0.6]
    set rise [pwl_crossing [lrange $reset 8 end] 0.6]
    set edges 0
    set clock [pwl_points $deck vclk]
    foreach {time value} [lrange $clock 2 end] {
        if {$time > $fall && $time < $rise && $value == 1.2 && [info exists before] && $before == 0} {
            incr edges
        }
        set before $value
    }
    same 6 $edges "rising CLK edges while RESET_B is low"
    if {![regexp -line {^vs s 0 1.2$} $deck] || ![regexp -line {^xdut vdd vdd s } $deck]} {
        error "S is not 1 or D0 and D1 are not high"
    }
}
