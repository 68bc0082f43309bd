# Constraints by push-out: late outcomes, their limits and shared state jobs

arcs::require constraint
arcs::require recovery
arcs::require rising_edge

namespace eval pushtest {
    variable flop [cell::load cells regcells_mxdfr_1]
    variable arc {kind constraint from D1}
    variable recovery {kind recovery from RESET_B}
    variable vdd 1.2
}

# A CLK-to-Q table whose rise entry at 0.0186 ns and 1 fF is 0.300 ns and
# whose fall entry there is 0.200 ns, with other entries apart
proc pushtest::references {} {
    set rise {}
    set fall {}
    foreach slew $library::slews {
        set rise_row {}
        set fall_row {}
        foreach load $library::loads {
            lappend rise_row [expr {0.3 + $slew + $load}]
            lappend fall_row [expr {0.2 + $slew + $load}]
        }
        lappend rise $rise_row
        lappend fall $fall_row
    }
    foreach name {rise fall} {
        set table [set $name]
        lset table 0 0 [expr {$name eq "rise" ? 0.3 : 0.2}]
        set $name $table
    }
    return [dict create rise [list $library::slews $library::loads $rise] fall [list $library::slews $library::loads $fall]]
}

proc pushtest::context {} {
    variable flop
    return [dict create cell $flop corner [corners::get typ_1p20V_25C] prefix t netlist n.spice seeds {} \
        references [references]]
}

# A job of one probe of a case at the first grid point, with the CLK 50%
# point of its deck
proc pushtest::job {arc number} {
    set context [context]
    set kind [dict get $arc kind]
    set search [probe::search $context $arc $kind $number 0 0 {}]
    set conditions [expr {[dict get [probe::made $context $arc $kind $number 0 0 0.0] capture] eq "" ? {} : [list {.ic v(q)=0}]}]
    return [probe::job $context $arc $kind $number $conditions [list [dict replace $search x 0.0]]]
}

# Values of the job's probe: Q at a level throughout, crossing VDD/2 a delay
# (s) after the CLK 50% point, and the highest Q after it
proc pushtest::values {job level delay {peak ""}} {
    variable vdd
    set probe [lindex [dict get $job probes] 0]
    set q [expr {$level * $vdd}]
    if {$peak eq ""} {
        set peak $q
    }
    set held [expr {[dict get $job held] eq "" ? 0 : [dict get $job held] * $vdd}]
    set values [dict create vlow $q vhigh $q plow [expr {min($q, $peak)}] phigh [expr {max($q, $peak)}] qlow $held qhigh $held]
    if {$delay ne ""} {
        dict set values tq [expr {[dict get $probe clock] + $delay}]
    }
    return $values
}

test "push-out: a setup probe that captures just past 1.1 times the table ends late" {
    set job [pushtest::job $pushtest::arc 0]
    set probe [lindex [dict get $job probes] 0]
    near 330e-12 [dict get $probe limit] 1e-9 "limit of D1 rising, Q rising, from the 0.300 ns rise entry"
    same captured [probe::judged [pushtest::context] $job $probe [pushtest::values $job 1 329.9e-12]] "at 329.9 ps"
    same late [probe::judged [pushtest::context] $job $probe [pushtest::values $job 1 330.1e-12]] "at 330.1 ps"
    same late [probe::judged [pushtest::context] $job $probe [pushtest::values $job 1 -1e-12]] "Q crossed before the edge"
    same kept [probe::judged [pushtest::context] $job $probe [pushtest::values $job 0 ""]] "not captured"
    fails {never crossed VDD/2} {probe::judged [pushtest::context] $job $probe [pushtest::values $job 1 ""]}
}

test "push-out: a falling setup and a hold take the entry of Q's own edge" {
    # D1 falling stores a zero, so Q falls: 1.1 times 0.200 ns
    set job [pushtest::job $pushtest::arc 1]
    near 220e-12 [dict get [lindex [dict get $job probes] 0] limit] 1e-9 "limit of D1 falling"
    # D1 rising after the edge must keep the zero, so Q falls too
    set job [pushtest::job $pushtest::arc 2]
    set probe [lindex [dict get $job probes] 0]
    near 220e-12 [dict get $probe limit] 1e-9 "limit of the D1 hold, rising"
    same kept [probe::judged [pushtest::context] $job $probe [pushtest::values $job 0 219.9e-12]] "kept at 219.9 ps"
    same late [probe::judged [pushtest::context] $job $probe [pushtest::values $job 0 220.1e-12]] "kept at 220.1 ps"
    same captured [probe::judged [pushtest::context] $job $probe [pushtest::values $job 1 100e-12]] "the new level"
    # D1 falling after the edge must keep the one: Q rises
    set job [pushtest::job $pushtest::arc 3]
    near 330e-12 [dict get [lindex [dict get $job probes] 0] limit] 1e-9 "limit of the D1 hold, falling"
}

test "push-out: the limit is the table entry at the probe's clock slew, and a missing table stops it" {
    set context [pushtest::context]
    set case [probe::case $context $pushtest::arc constraint 0]
    near [expr {1.1 * (0.3 + 0.174 + 0.001) * 1e-9}] [probe::limit $context 0.001 0.174 $case] 1e-9 "at 0.174 ns"
    near [expr {1.1 * (0.3 + 0.6408 + 0.001) * 1e-9}] [probe::limit $context 0.001 0.6408 $case] 1e-9 "at 0.6408 ns"
    fails {no entry at 0.2 ns} {probe::limit $context 0.001 0.2 $case}
    dict unset context references
    fails {no CLK-to-Q table of the rise edge} {probe::limit $context 0.001 0.0186 $case}
    same {} [probe::limit $context 0.001 0.0186 [dict create name width]] "a case without a timed edge"
}

test "push-out: a hold search puts late, captured and disturbed before its boundary" {
    set side [probe::side [dict create aim kept]]
    same {100.0 102.0 kept} [search::result {{90.0 captured} {95.0 disturbed} {100.0 late} {102.0 kept}} "" $side] "hold boundary"
    fails {not monotonic} {search::next {{100.0 kept} {110.0 late}} 0 "" "" $side}
    fails {not monotonic} {search::next {{110.0 late} {100.0 kept}} 0 "" "" $side}
    same {100.0 102.0 late} [search::result {{100.0 captured} {102.0 late}}] "setup boundary: late is a miss"
}

test "push-out: recovery and removal are two searches of one deck, removal quiet" {
    set cases [arcs::recovery::cases $pushtest::flop $pushtest::recovery]
    same {{recovery D0=0 D1=1 S=1} {removal D0=0 D1=1 S=1}} [lmap case $cases {dict get $case name}] "cases"
    same {captured kept} [lmap case $cases {probe::aim $case}] "aims"
    set job [pushtest::job $pushtest::recovery 1]
    set probe [lindex [dict get $job probes] 0]
    same {} [dict get $probe limit] "removal limit"
    same kept [probe::judged [pushtest::context] $job $probe [pushtest::values $job 0 "" 0.12]] "Q peaks at 10% of VDD"
    same late [probe::judged [pushtest::context] $job $probe [pushtest::values $job 0 "" 0.121]] "Q peaks just past 10%"
    set job [pushtest::job $pushtest::recovery 0]
    set probe [lindex [dict get $job probes] 0]
    near 330e-12 [dict get $probe limit] 1e-9 "recovery limit"
    same late [probe::judged [pushtest::context] $job $probe [pushtest::values $job 1 331e-12]] "late recovery"
}

test "push-out: each hold case shares the state job of the setup case that its preparation extends" {
    set context [pushtest::context]
    same {{0 3} {1 2}} [probe::groups $context $pushtest::arc constraint] "D1 groups"
    set count 0
    foreach pin {D0 D1 S} {
        incr count [llength [probe::groups $context [list kind constraint from $pin] constraint]]
    }
    same 8 $count "state jobs of the flip-flop's constraints"
    dict set context netlist [file normalize build/extracted/regcells_mxdfr_1.spice]
    set job [probe::state_job $context $pushtest::arc constraint {0 3}]
    same 1 [dict get $job transients] "transients of a shared state job"
    set deck [dict get $job deck]
    set setup [probe::made $context $pushtest::arc constraint 0 0 0 0.0]
    set hold [probe::made $context $pushtest::arc constraint 3 0 0 0.0]
    same 1 [regexp -all -line "^meas tran s0n0 find v\\(\\S+\\) at=[deck::number [dict get $setup capture]]\$" $deck] "setup capture"
    same 1 [regexp -all -line "^meas tran s1n0 find v\\(\\S+\\) at=[deck::number [dict get $hold capture]]\$" $deck] "hold capture"

    # A later ramp before the earlier capture, or other start levels, keep two cases apart
    set later [dict replace $hold prepare [list {*}[dict get $setup prepare] [list D1 [expr {[dict get $setup capture] - 1e-12}] 31e-12 1]]]
    same 0 [probe::extends $setup $later] "a ramp 1 ps before the capture"
    same 1 [probe::extends $setup $hold] "the hold case"
    same 0 [probe::extends $hold $setup] "the other way round"
    same 0 [probe::extends $setup [dict replace $hold levels [dict replace [dict get $hold levels] D0 1]]] "other start levels"
}

test "push-out: the later arcs read the CLK-to-Q tables of the first output, and fail without them" {
    same 1 [later constraint] "constraint runs later"
    same 1 [later recovery] "recovery runs later"
    same 0 [later rising_edge] "rising_edge runs first"
    set description [dict replace $pushtest::flop arcs [list {kind constraint from D1}]]
    fails {no arc gave a CLK-to-Q table of Q} {references [dict create cell $description] {}}
}

test "width: the CLK-low width runs a clock of equal phases and times its last edge within 5%" {
    arcs::require width
    set context [pushtest::context]
    set arc {kind width from CLK}
    set cases [arcs::width::cases $pushtest::flop $arc]
    same {{high storing 1} {high storing 0} {low running storing 0} {low running storing 1}} \
        [lmap case $cases {dict get $case name}] "cases"
    set made [probe::made $context $arc width 3 0 0 -600.0]
    same 0.001 [dict get $made load] "load of the running clock"
    set clock [lsort -real -index 1 [lmap ramp [dict get $made ramps] {
        if {[lindex $ramp 0] ne "CLK"} continue
        set ramp
    }]]
    same {1 0 1 0 1} [lmap ramp $clock {lindex $ramp 3}] "CLK levels"
    for {set index 1} {$index < [llength $clock]} {incr index} {
        near 600e-12 [expr {[lindex $clock $index 1] - [lindex $clock [expr {$index - 1}] 1]}] 1e-6 "phase $index"
    }
    # D1 moves in the middle of each low phase, and the state holds the other level
    set data [lmap ramp [dict get $made ramps] {
        if {[lindex $ramp 0] eq "CLK"} continue
        set ramp
    }]
    same 2 [llength [lsort -unique -real [lmap ramp $data {lindex $ramp 1}]]] "data changes"
    near [expr {[lindex $clock 1 1] + 300e-12}] [lindex [lsort -real -index 1 $data] 0 1] 1e-6 "first data change"
    same 0 [dict get $made held] "level held before the running clock that ends storing a one"
    set job [pushtest::job $arc 3]
    set probe [lindex [dict get $job probes] 0]
    set narrow [probe::made $context $arc width 3 0 0 0.0]
    set last [lindex [lsort -real -index 1 [lmap ramp [dict get $narrow ramps] {
        if {[lindex $ramp 0] ne "CLK" || [lindex $ramp 3] != 1} continue
        set ramp
    }]] end 1]
    near [expr {$last + [flop::sharp] / 2}] [expr {[dict get $probe clock] + [dict get $narrow capture]}] 1e-9 "timed edge"
    near [expr {1.05 * 0.3e-9}] [dict get $probe limit] 1e-9 "limit of the last edge, Q rising"
    set groups [probe::groups $context $arc width]
    same {1 1 1 1} [lmap group $groups {llength $group}] "state jobs of the clock widths, none shared across loads"
    same {0 1 2 3} [lsort [concat {*}$groups]] "cases of the state jobs"
}
