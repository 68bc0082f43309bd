# Setup of D1 from a stored-state search against decks written by hand

arcs::require constraint

namespace eval setupcross {
    variable netlist [file normalize build/extracted/regcells_mxdfr_1.spice]
    variable seeds char/seeds/regcells_typ_1p20V_25C.seeds
}

# Capture of a one on D1 by one deck written out in full at tt: RESET_B
# released at 0.2 ns, a zero stored with D1 low and S high by a CLK pulse at
# 0.5 ns, then D1 rising with its 50% point x ps after that of the CLK rise
# at 5 ns. Every ramp lasts 31 ps (18.6 ps from 20% to 80%) and Q drives
# 1 fF. Returns Q (V) 4 ns after the later of the two edges, and CLK-to-Q
# (ps) to Q's last crossing of 0.6 V, or "" where Q never crosses.
proc setupcross::q_after {folder x} {
    variable netlist
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set ramp 31e-12
    set edge 5e-9
    set clock [expr {$edge - $ramp / 2}]
    set data [expr {$edge + $x * 1e-12 - $ramp / 2}]
    set check [expr {max($edge, $edge + $x * 1e-12) + 4e-9}]
    set deck [file join $folder setup_[format %.1f $x].spice]
    set fh [open $deck w]
    puts $fh "* regcells_mxdfr_1 D1 rising $x ps after CLK, S high, tt
.lib $models mos_tt
.temp 25
.include \"$netlist\"
xff d0 d1 s clk reset_b q vdd vss regcells_mxdfr_1
vvdd vdd 0 1.2
vvss vss 0 0
vd0 d0 0 0
vs s 0 1.2
vreset reset_b 0 pwl(0 0 0.2n 0 [expr {0.2e-9 + $ramp}] 1.2)
vclk clk 0 pwl(0 0 0.5n 0 [expr {0.5e-9 + $ramp}] 1.2 1.5n 1.2 [expr {1.5e-9 + $ramp}] 0 $clock 0 [expr {$clock + $ramp}] 1.2)
vd1 d1 0 pwl(0 0 $data 0 [expr {$data + $ramp}] 1.2)
cq q 0 1f
.option method=gear reltol=1e-5
.tran 1p [expr {$check + 0.1e-9}] 0 10p
.meas tran before find v(q) at=[expr {$edge - 0.1e-9}]
.meas tran after find v(q) at=$check
.meas tran tq when v(q)=0.6 cross=last
.end"
    close $fh
    set log [exec ngspice -b $deck 2>@1]
    foreach name {before after} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> $name] || ![string is double -strict [set $name]]} {
            error "[file tail $deck]: no $name level of Q in ngspice's output"
        }
    }
    if {$before > 0.12} {
        error "[file tail $deck]: Q is $before V before the edge, so no zero was stored"
    }
    set delay ""
    if {[regexp -line {^tq\s*=\s*(\S+)} $log -> tq] && [string is double -strict $tq]} {
        set delay [expr {($tq - $edge) * 1e12}]
    }
    return [list $after $delay]
}

# Whether the deck by hand captures the one with CLK-to-Q at most limit ps
proc setupcross::captures {folder x limit} {
    lassign [q_after $folder $x] q delay
    if {$q > 1.08} {
        return [expr {$delay ne "" && $delay <= $limit}]
    }
    if {$q < 0.12} {
        return 0
    }
    error "Q ends at $q V with D1 $x ps after CLK, between the rails"
}

test "cross-check: D1 setup at tt by push-out, from stored-state probes against decks by hand" {
    if {![file exists $setupcross::netlist]} {
        error "$setupcross::netlist is missing: run make extract"
    }
    set folder [file normalize $harness::scratch/setup_cross]
    file mkdir $folder
    deck::spiceinit $folder

    # CLK-to-Q by hand with D1 set up 1 ns before the edge is the reference,
    # which both searches may exceed by 10%. The other clock slews of the
    # grid, whose searches the state job also starts, get 10 ns, so that
    # they end at the capture boundary and are not read.
    with_env [list SPICE_USERINIT_DIR $folder] {
        lassign [setupcross::q_after $folder -1000.0] q reference
    }
    if {$q < 1.08 || $reference eq ""} {
        error "the deck by hand does not capture D1 set up 1 ns before the edge"
    }
    set limit [expr {1.1 * $reference}]
    puts [format "      CLK-to-Q by hand with D1 1 ns early: %.1f ps, limit %.1f ps" $reference $limit]

    # Search the first grid point of D1 rising with S high, as characterisation does
    set flop [cell::load cells regcells_mxdfr_1]
    set arc {kind constraint from D1}
    set context [dict create cell $flop corner [corners::get typ_1p20V_25C] prefix cross \
        netlist $setupcross::netlist seeds [seeds::cell [seeds::load $setupcross::seeds] regcells_mxdfr_1] \
        references [dict create rise [list {0.0186 0.174 0.6408} {0.001} [list [list [expr {$reference / 1000.0}]] {10.0} {10.0}]]]]
    same {D1 setup rise D0=0 S=1} [dict get [probe::case $context $arc constraint 0] name] "case 0"
    with_env [list SPICE_USERINIT_DIR $folder] {
        set results [pool::run [list [probe::state_job $context $arc constraint 0]] $folder]
    }
    set history {}
    dict for {id result} $results {
        set job [dict get $result job]
        if {[dict exists $job probes]} {
            set found [probe::searches $context $job [dict get $result values]]
            if {[dict exists $found cross.constraint.D1.c0.r0.k0]} {
                lappend history {*}[dict get $found cross.constraint.D1.c0.r0.k0 history]
            }
        }
    }
    lassign [search::result $history] captured missed
    puts "      stored-state search: captured at $captured ps, missed at $missed ps, in [llength $history] probes"

    # Bisect the decks by hand from 20 ps outside that bracket to 1 ps
    with_env [list SPICE_USERINIT_DIR $folder] {
        set early [expr {$captured - 20.0}]
        set late [expr {$missed + 20.0}]
        if {![setupcross::captures $folder $early $limit] || [setupcross::captures $folder $late $limit]} {
            error "the decks by hand do not capture in time at $early ps and miss at $late ps"
        }
        while {$late - $early > 1.0} {
            set middle [expr {($early + $late) / 2}]
            if {[setupcross::captures $folder $middle $limit]} {
                set early $middle
            } else {
                set late $middle
            }
        }
    }
    puts [format "      decks by hand: captured in time at %.1f ps, late or missed at %.1f ps" $early $late]
    if {abs($early - $captured) > 3.0} {
        error "the latest timely capture is $captured ps from stored-state probes and $early ps by hand"
    }
}
