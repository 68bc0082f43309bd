# Constraint searches

arcs::require constraint
arcs::require width

namespace eval searchtest {
    variable flop [cell::load cells regcells_mxdfr_1]
}

# Run a search against a boundary: captured up to it, kept above
proc searchtest::run {boundary seed {step ""}} {
    set history {}
    while {[set x [search::next $history $seed $step]] ne ""} {
        lappend history [list $x [expr {$x <= $boundary ? "captured" : "kept"}]]
    }
    return [list [search::result $history] [llength $history]]
}

test "search: the boundary is bracketed to 2 ps from either side of the seed" {
    foreach {boundary seed} {118.3 150 -251.7 150 151 150 2000.5 -400} {
        lassign [searchtest::run $boundary $seed] found probes
        lassign $found captured missed outcome
        if {$captured > $boundary || $missed <= $boundary || $missed - $captured > [search::tolerance $captured]} {
            error "boundary $boundary from seed $seed gave $captured to $missed"
        }
        same kept $outcome "outcome at the miss"
        if {$probes > 20} {
            error "boundary $boundary from seed $seed took $probes probes"
        }
    }
}

test "search: the bracket stops at 2 ps, or at 2% just past 100 ps" {
    same 2.0 [search::tolerance 50] "tolerance at 50 ps"
    same 2.0 [search::tolerance -100] "tolerance at -100 ps"
    near 2.04 [search::tolerance 102] 1e-9 "tolerance at 102 ps"
    same {} [search::next {{100 captured} {102 kept}} 0] "a bracket of 2 ps"
    same 101.1 [search::next {{100 captured} {102.1 kept}} 0] "a bracket of 2.1 ps"
    same {} [search::next {{200 captured} {204 kept}} 0] "a bracket of 2% at 200 ps"
    same 202.1 [search::next {{200 captured} {204.2 kept}} 0] "a bracket just past 2% at 200 ps"
}

test "search: a bracket that does not hold the boundary stops the search" {
    fails {at 8000.0 ps still ended on the early side} {searchtest::run 9000 150}
    fails {at -8000.0 ps did not end on the early side} {searchtest::run -9000 150}
}

test "search: a capture at the ceiling ends the search there, and a miss just below it still brackets" {
    set history {}
    while {[set x [search::next $history -400 "" -91.7]] ne ""} {
        if {$x > -91.7} {
            error "probe at $x ps, above the ceiling"
        }
        lappend history [list $x captured]
    }
    same {-91.7 {} ceiling} [search::result $history -91.7] "result at the ceiling"
    fails {without a bracket} {search::result $history}
    set history {}
    while {[set x [search::next $history -400 "" -91.7]] ne ""} {
        lappend history [list $x [expr {$x <= -95 ? "captured" : "kept"}]]
    }
    lassign [search::result $history -91.7] captured missed
    if {$captured > -95 || $missed eq "" || $missed <= -95} {
        error "a boundary at -95 ps below the ceiling gave $captured to $missed"
    }
}

test "search: a ceiling given to one search leaves the next search's bracket alone" {
    search::next {{-100 captured}} -400 "" -91.7
    same 8000.0 $search::late "late end after a search with a ceiling"
    search::next {{-100 captured}} -400 50
    same 8.0 $search::step "first step after a search with its own"
    fails {still ended on the early side} {search::next {{8000.0 captured}} 100}
}

test "width: the shortest pulse is the search's ceiling" {
    near -91.667 [arcs::width::ceiling] 1e-4 "ceiling"
}

test "search: a capture above a miss stops the search, in either order" {
    fails {not monotonic} {search::next {{100 kept} {120 captured}} 0}
    fails {not monotonic} {search::next {{120 captured} {100 kept}} 0}
}

test "search: a disturbed probe counts as a miss, and a garbled outcome stops the search" {
    same 110.0 [search::next {{100 captured} {120 disturbed}} 0] "bisection with a disturbed end"
    fails {no outcome} {search::next {{100 captured} {120 lost}} 0}
    same disturbed [search::outcome 0.5 0.7 1 0 1.2] "Q between the rails"
    same captured [search::outcome 1.1 1.2 1 0 1.2] "Q at the new rail"
    same kept [search::outcome 0.0 0.1 1 0 1.2] "Q at the old rail"
    same disturbed [search::outcome 0.0 1.2 1 0 1.2] "Q that moves through the window"
}

test "search: a search that never converges stops" {
    set history {}
    for {set x 0} {$x < 30} {incr x} {
        lappend history [list [expr {-$x * 1000.0}] captured]
    }
    fails {no boundary within 30 probes} {search::next $history 0}
}

test "search: the result needs a bracket narrow enough" {
    fails {without a bracket} {search::result {{100 captured}}}
    fails {bracket of 20} {search::result {{100 captured} {120 kept}}}
}

test "constraint: a select pin has a case storing each level on each edge" {
    set cases [arcs::constraint::cases $searchtest::flop {kind constraint from S}]
    same {{setup rise 1} {setup rise 0} {setup fall 0} {setup fall 1} {hold rise 1} {hold rise 0} {hold fall 0} {hold fall 1}} \
        [lmap case $cases {list [dict get $case check] [dict get $case edge] [dict get $case new]}] "S cases"
    set cases [arcs::constraint::cases $searchtest::flop {kind constraint from D0}]
    same {{setup rise 1} {setup fall 0} {hold rise 1} {hold fall 0}} \
        [lmap case $cases {list [dict get $case check] [dict get $case edge] [dict get $case new]}] "D0 cases"
    same {D0 0 D1 0 S 0} [dict get [lindex $cases 0] before] "D0 rise starts from"
    fails {is no data input} {arcs::constraint::cases $searchtest::flop {kind constraint from CLK}}
}

test "constraint: each table takes the greatest over the cases, in either order" {
    set found [dict create 0 [dict create 0 [dict create 0 {100 102 kept}]] 1 [dict create 0 [dict create 0 {-40 -38 kept}]]]
    set setup {apply {{boundary} {expr {-[lindex $boundary 0] / 1000.0}}}}
    same 0.04 [probe::table $found {0 1} {0.0186} {0.0186} $setup] "setup over both cases"
    same 0.04 [probe::table $found {1 0} {0.0186} {0.0186} $setup] "setup over both cases reversed"
    set hold {apply {{boundary} {expr {[lindex $boundary 1] / 1000.0}}}}
    same 0.102 [probe::table $found {1 0} {0.0186} {0.0186} $hold] "hold over both cases"
    same 0.102 [probe::table $found {0 1} {0.0186} {0.0186} $hold] "hold over both cases reversed"
}

test "constraint: the grid is the first, middle and last slew of each axis" {
    same {{0.0186 0.3294 2.5074} {0.0186 0.174 0.6408}} [probe::grid $searchtest::flop {kind constraint from D0} constraint] "grid"
    same {0.0186 0.0186} [probe::grid $searchtest::flop {kind width from CLK} width] "width grid"
}

test "constraint: a probe moves the pin x ps after the CLK 50% point" {
    set context [dict create cell $searchtest::flop corner [corners::get typ_1p20V_25C] prefix t netlist n.spice]
    set case [lindex [arcs::constraint::cases $searchtest::flop {kind constraint from D0}] 0]
    foreach x {-300 120} {
        set made [arcs::constraint::deck $context {kind constraint from D0} $case 0.0186 0.0186 $x]
        lassign [dict get $made ramps] clock data
        same {CLK D0} [list [lindex $clock 0] [lindex $data 0]] "pins of the probe's own ramps"
        set clock_middle [expr {[lindex $clock 1] + [lindex $clock 2] / 2}]
        set data_middle [expr {[lindex $data 1] + [lindex $data 2] / 2}]
        near [expr {$x * 1e-12}] [expr {$data_middle - $clock_middle}] 1e-6 "data after CLK with x = $x ps"
        if {[lindex $data 1] <= [dict get $made capture] || [lindex $clock 1] <= [dict get $made capture]} {
            error "a ramp of the probe starts before the capture at x = $x ps"
        }
    }
}

test "constraint: a hold probe stores the new level, then sets the old data up before the capture" {
    set context [dict create cell $searchtest::flop corner [corners::get typ_1p20V_25C] prefix t netlist n.spice]
    set case [lindex [arcs::constraint::cases $searchtest::flop {kind constraint from D0}] 2]
    same {hold rise} [list [dict get $case check] [dict get $case edge]] "case"
    set made [arcs::constraint::deck $context {kind constraint from D0} $case 0.0186 0.0186 150]
    same 1 [dict get $made levels D0] "D0 at the start, storing the new level"
    same 0 [dict get [probe::captured_levels $made] D0] "D0 at the capture"
    same {D0 1} [lmap index {0 3} {lindex [dict get $made ramps] end $index}] "D0 high after the edge"
    same {1 0 1} [list [dict get $made new] [dict get $made old] [dict get $made held]] "levels of Q"
}
