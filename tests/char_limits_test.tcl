# Limit and pick tests

test "limits: tables must be positive" {
    limits::positive delay {{1e-9 0.01} {0.02 0.03}}
    fails {not positive} {limits::positive delay {{0.01 0.02} {0 0.03}}}
    fails {not positive} {limits::positive delay {{0.01 -1e-9} {0.02 0.03}}}
}

test "limits: delay and slew must grow with the load" {
    set index {0.001 0.0234 0.039}
    limits::growing delay {{0.01 0.02 0.020001}} $index
    fails {falls from 0.02 to 0.02 as the load grows to 0.039} {limits::growing delay {{0.01 0.02 0.02}} $index}
    fails {falls from 0.02 to 0.0199990? as the load grows to 0.039} {limits::growing delay {{0.01 0.02 0.019999}} $index}
    fails {falls} {limits::growing delay {{0.01 0.02 0.03} {0.02 0.01 0.03}} $index}
}

test "limits: outputs must settle within 1% of VDD" {
    limits::settled out 0.0119 0 1.2
    limits::settled out 1.1881 1.2 1.2
    fails {more than 1% of VDD} {limits::settled out 0.0121 0 1.2}
    fails {more than 1% of VDD} {limits::settled out 1.1879 1.2 1.2}
}

test "limits: static outputs must lie within 10% of VDD" {
    limits::static out 0.119 0 1.2
    limits::static out 1.081 1.2 1.2
    fails {more than 10% of VDD} {limits::static out 0.121 0 1.2}
    fails {more than 10% of VDD} {limits::static out 1.079 1.2 1.2}
}

test "tables: slowest side state in either order" {
    set slow {{2 5} {7 9}}
    set fast {{1 4} {8 3}}
    same {{2 5} {8 9}} [tables::greatest [list $slow $fast]]
    same {{2 5} {8 9}} [tables::greatest [list $fast $slow]]
    same {{1.5 4.5} {7.5 6.0}} [tables::mean [list $slow $fast]]
}

test "tables: worst leakage state in either order" {
    same A [tables::worst {!A 37.5 A 78.5}]
    same A [tables::worst {A 78.5 !A 37.5}]
    same !A [tables::worst {!A 78.5 A 37.5}]
    same !A [tables::worst {A 37.5 !A 78.5}]
}

test "library: greatest input capacitance in either order" {
    set description [cell::load cells regcells_inv_1]
    foreach order {{0.003 0.004} {0.004 0.003}} {
        set contributions {}
        foreach value $order {
            lappend contributions [list capacitance A rise $value] [list capacitance A fall [expr {$value / 2}]]
        }
        set pin [lindex [liberty::groups [library::logic $description $contributions] pin A] 0]
        same 0.004 [liberty::value $pin rise_capacitance] "rise_capacitance for $order"
        same 0.002 [liberty::value $pin fall_capacitance] "fall_capacitance for $order"
        same 0.003 [liberty::value $pin capacitance] "capacitance for $order"
    }
}

test "library: an input with no measured capacitance is refused" {
    set description [cell::load cells regcells_inv_1]
    fails {no measured fall_capacitance} {library::logic $description {{capacitance A rise 0.003}}}
}

test "window: a tenth of a short ramp below the heavy loads, ten picoseconds for long ramps and heavy loads" {
    near 3.1e-12 [dict get [arcs::combinational::window 0.0186 0.001] step] 1e-9 "step at 18.6 ps and 1 fF"
    near 3.1e-12 [dict get [arcs::combinational::window 0.0186 0.0648] step] 1e-9 "step at 18.6 ps and 64.8 fF"
    near 3.1e-12 [dict get [arcs::combinational::window 0.0186 0.1079] step] 1e-9 "step at 18.6 ps just below 108 fF"
    near 1e-11 [dict get [arcs::combinational::window 0.0186 0.108] step] 1e-9 "step at 18.6 ps and 108 fF"
    near 1e-11 [dict get [arcs::combinational::window 0.0186] step] 1e-9 "step at 18.6 ps and the heaviest load"
    near 1e-11 [dict get [arcs::combinational::window 2.5074 0.001] step] 1e-9 "step at 2.5 ns and 1 fF"
    near [expr {50e-12 + 2.5074e-9 / 0.6 + 3e-9 + 12e-9}] [dict get [arcs::combinational::window 2.5074] stop] 1e-9 "stop at 2.5 ns"
    near [expr {50e-12 + 2.5074e-9 / 0.6 + 3e-9 + 0.04e-9}] [dict get [arcs::combinational::window 2.5074 0.001] stop] 1e-9 \
        "stop at 2.5 ns and 1 fF"
}

test "window: each slew and load of a deck gets its own transient and stop time" {
    set description [cell::load cells regcells_inv_1]
    set context [dict create cell $description corner [corners::get typ_1p20V_25C] prefix inv netlist inv.spice]
    set job [lindex [arcs::combinational::jobs $context {kind combinational from A to Y}] 0]
    set stops [dict get $job stops 0]
    same [llength $library::loads] [llength $stops] "stop times"
    foreach load $library::loads stop $stops {
        near [dict get [arcs::combinational::window 0.0186 $load] stop] $stop 1e-9 "stop at $load pF"
    }
    set deck [dict get $job deck]
    set count [expr {[llength $library::slews] * [llength $library::loads]}]
    same $count [regexp -all -line {^tran } $deck] "transients in the deck"
    same $count [dict get $job transients] "transients counted"
    same [expr {[llength $library::slews] - 1}] [regexp -all -line {^alter @va\[pwl\] = } $deck] "later slews that alter the ramp"
    set last [lindex $stops end]
    if {[lindex $stops 0] >= $last / 3} {
        error "the lightest load stops at [lindex $stops 0] s, the heaviest at $last s"
    }
}

test "log: a cell's wall time spans its first start and last end in either order" {
    set description [dict create name x kind combinational]
    foreach order {{a b} {b a}} {
        set results [dict create]
        foreach id $order {
            set times [expr {$id eq "a" ? {1000 4000} : {2000 3000}}]
            dict set results $id [dict create transients 7 cpu 1.0 wall 1.0 log $id.log \
                started [lindex $times 0] ended [lindex $times 1] job [dict create cell x]]
        }
        set lines [log_lines typ [list $description] $results {}]
        same "summary x typ: 14 transients, 2 decks, 2.00 s CPU, 3.00 s wall" [lindex $lines end-1] "summary for $order"
        same "corner typ: 14 transients, 2 decks, 2.00 s CPU" [lindex $lines end] "corner total for $order"
    }
}

test "harness: a variable given twice is restored to its value before" {
    set ::env(REGCELLS_HARNESS_PROBE) before
    with_env {REGCELLS_HARNESS_PROBE one REGCELLS_HARNESS_PROBE two} {
        same two $::env(REGCELLS_HARNESS_PROBE) "value inside"
    }
    same before $::env(REGCELLS_HARNESS_PROBE) "value after"
    unset ::env(REGCELLS_HARNESS_PROBE)
    with_env {REGCELLS_HARNESS_PROBE one REGCELLS_HARNESS_PROBE two} {}
    if {[info exists ::env(REGCELLS_HARNESS_PROBE)]} {
        error "a variable that was not set stays set"
    }
}
