# Held-one and D0 hold benches

source benches/d0_hold.tcl
source benches/race.tcl

namespace eval heldcases {
    variable sf [list SIGNOFF_CORNER skew_sf_1p08V_125C SIGNOFF_VDD 1.08]
}

test "held one: both figures in percent of VDD from a good run" {
    lassign [outcases::bench benches/held_one.tcl [outcases::setting held_good {*}$heldcases::sf SIGNOFF_CLOAD 1f \
        BENCH_FAKE_OUTPUT [outcases::log bench_held_good.out]]] code output
    same 0 $code "exit code"
    if {![regexp -line {^q_min_pct = 99\.903$} $output] || ![regexp -line {^qb_max_pct = 1\.281$} $output]} {
        error "figures: $output"
    }
}

test "held one: a one lost before the held edges stops the bench" {
    outcases::refused benches/held_one.tcl [outcases::setting held_lost {*}$heldcases::sf SIGNOFF_CLOAD 1f \
        BENCH_FAKE_OUTPUT [outcases::log bench_held_lost.out]] {Q is 57\.4% of VDD after the write} q_min_pct
}

test "held one: a garbled value stops the bench" {
    outcases::refused benches/held_one.tcl [outcases::setting held_garbled {*}$heldcases::sf SIGNOFF_CLOAD 1f \
        BENCH_FAKE_OUTPUT [outcases::log bench_held_garbled.out]] {which is no number} q_min_pct
}

test "held one: a missing, garbled or too large load is refused" {
    foreach {name load} {held_noload "" held_badload "1x" held_big "1.001p"} {
        outcases::refused benches/held_one.tcl [outcases::setting $name {*}$heldcases::sf SIGNOFF_CLOAD $load \
            BENCH_FAKE_OUTPUT [outcases::log bench_held_good.out]] {SIGNOFF_CLOAD} q_min_pct
    }
    lassign [outcases::bench benches/held_one.tcl [outcases::setting held_edge {*}$heldcases::sf SIGNOFF_CLOAD 1p \
        BENCH_FAKE_OUTPUT [outcases::log bench_held_good.out]]] code output
    same 0 $code "exit code with 1 pF, the largest load"
}

test "held one: the deck loads Q, ties D0 to it and judges QB" {
    set deck [held_one::deck 1.08 23.4f header.spice cell.spice]
    foreach wanted {"xdut q d1 s clk reset_b q vdd 0 regcells_mxdfr_1" "cload q 0 23.4f"
            "meas tran qb_high max v(xdut.qb) from=2.9n to=13n"} {
        if {[string first $wanted $deck] < 0} {
            error "no \"$wanted\" in the deck"
        }
    }
}

test "d0 hold: the margin is CLK-to-Q fall less the latest zero, in both orders of size" {
    foreach {latest margin} {180 81.5 300 -38.5} {
        set settings [outcases::setting d0_$latest BENCH_FAKE_LATEST $latest BENCH_FAKE_TCQ 261.5e-12]
        lassign [outcases::bench benches/d0_hold.tcl $settings] code output
        same 0 $code "exit code"
        if {![regexp -line "^latest_d0_fall_ps = $latest\$" $output] || ![regexp -line "^margin_ps = $margin\$" $output]} {
            error "figures with the latest zero at $latest ps: $output"
        }
    }
}

test "d0 hold: a zero that is not stored stops the bench" {
    outcases::refused benches/d0_hold.tcl [outcases::setting d0_lost BENCH_FAKE_LATEST -2000 \
        BENCH_FAKE_TCQ 261.5e-12] {was not stored} margin_ps
}

# Write a second held-one deck: a 3 ns clock from a pulse source, D0 tied to Q
# through a 0 V source, and the extremes taken from the vectors
proc heldcases::second {header netlist vdd} {
    return [join [list "* held one, second deck" ".include \"$header\"" ".include \"$netlist\"" \
        "xdut qd d1 s clk rb q vdd 0 regcells_mxdfr_1" "vtie qd q 0" "vvdd vdd 0 $vdd" "vd1 d1 0 $vdd" \
        "vs s 0 pwl(0 $vdd 2n $vdd 2.02n 0)" "vrb rb 0 pwl(0 0 0.3n 0 0.32n $vdd)" \
        "vclk clk 0 pulse(0 $vdd 1n 18.6p 18.6p 1.45n 3n)" "cq q 0 1f" \
        .control "tran 1p 19n 0 10p" "let held = time ge 3.9n" \
        "let qheld = v(q) * held + $vdd * (1 - held)" "let qbheld = v(xdut.qb) * held" \
        "print vecmin(qheld) vecmax(qbheld)" .endc .end] \n]\n
}

# Run the bench's deck and the second deck on one netlist at tt
proc heldcases::both {name netlist} {
    if {![file readable $netlist]} {
        error "$netlist is missing: run make extract"
    }
    set folder [file join $outcases::scratch $name]
    set vdd [race::kit $folder typ_1p20V_25C]
    set header [file join $folder header.spice]
    with_env [list SPICE_USERINIT_DIR $folder] {
        set output [bench::simulate $folder bench [held_one::deck $vdd 1f $header [file normalize $netlist]]]
        set figures [held_one::judge [bench::values $output {q_written q_low qb_high}] $vdd]
        set output [bench::simulate $folder second [second $header [file normalize $netlist] $vdd]]
    }
    if {![regexp {vecmin\(qheld\)\s*=\s*(\S+)} $output -> low] || ![regexp {vecmax\(qbheld\)\s*=\s*(\S+)} $output -> high]} {
        error "the second deck printed no extremes"
    }
    set second [dict create q_min_pct [expr {100.0 * $low / $vdd}] qb_max_pct [expr {100.0 * $high / $vdd}]]
    puts [format "      %s: bench Q %.2f%%, QB %.2f%%; second deck Q %.2f%%, QB %.2f%%" $name \
        [dict get $figures q_min_pct] [dict get $figures qb_max_pct] [dict get $second q_min_pct] [dict get $second qb_max_pct]]
    return [list $figures $second]
}

test "held one cross: the first drawn circuit's QB peak agrees with a second deck" {
    lassign [heldcases::both held_cross_first tests/fixtures/regcells_mxdfr_1.schematic.spice] bench second
    set peak [dict get $second qb_max_pct]
    if {$peak < 10} {
        error "the second deck shows no race (QB peak $peak%), so it cannot check the bench"
    }
    if {abs([dict get $bench qb_max_pct] - $peak) > 0.1 * $peak} {
        error "QB peak [dict get $bench qb_max_pct]% against $peak%"
    }
    if {abs([dict get $bench q_min_pct] - [dict get $second q_min_pct]) > 1} {
        error "lowest Q [dict get $bench q_min_pct]% against [dict get $second q_min_pct]%"
    }
}

test "held one cross: the drawn cell's QB and Q agree with a second deck" {
    lassign [heldcases::both held_cross_drawn build/extracted/regcells_mxdfr_1.spice] bench second
    foreach figure {q_min_pct qb_max_pct} {
        if {abs([dict get $bench $figure] - [dict get $second $figure]) > 1} {
            error "$figure [dict get $bench $figure]% against [dict get $second $figure]%"
        }
    }
}

test "d0 hold cross: CLK-to-Q fall into 1 fF agrees with the typical Liberty" {
    set netlist [file normalize build/extracted/regcells_mxdfr_1.spice]
    if {![file readable $netlist]} {
        error "$netlist is missing: run make extract"
    }
    set folder [file join $outcases::scratch d0_cross]
    set vdd [race::kit $folder typ_1p20V_25C]
    with_env [list SPICE_USERINIT_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_HEADER [file join $folder header.spice] \
            SIGNOFF_NETLIST $netlist] {
        set delay [d0_hold::clock_to_q $folder]
    }
    set library [liberty::read [readfile lib/regcells_typ_1p20V_25C.lib]]
    set cell [lindex [liberty::groups $library cell regcells_mxdfr_1] 0]
    foreach timing [liberty::groups [lindex [liberty::groups $cell pin Q] 0] timing] {
        if {[liberty::value $timing related_pin] eq "CLK"} {
            break
        }
    }
    set table [liberty::lookup [lindex [liberty::groups $timing cell_fall] 0]]
    set entry [expr {1000 * [lindex [dict get $table values] 0 0]}]
    puts [format "      CLK-to-Q fall into 1 fF: bench %.1f ps, Liberty %.1f ps" $delay $entry]
    if {abs($delay - $entry) > 0.05 * $entry} {
        error "bench $delay ps against Liberty $entry ps"
    }
}

test "setup cross: the D0 rise setup at the first grid point lies before the window bench's latest capture" {
    set netlist [file normalize build/extracted/regcells_mxdfr_1.spice]
    if {![file readable $netlist]} {
        error "$netlist is missing: run make extract"
    }
    set folder [file join $outcases::scratch setup_cross]
    set vdd [race::kit $folder typ_1p20V_25C]
    set combination [dict create data 1 select 0 previous 0 slew 0.0186]
    set saved $window::load
    set window::load 1f
    with_env [list SPICE_USERINIT_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_HEADER [file join $folder header.spice] \
            SIGNOFF_NETLIST $netlist] {
        set failed [catch {
            window::prepare $folder [list [window::key $combination]]
            bench::latest [list window::probe $folder $combination] 0 1000 100
        } latest]
        window::finish
    }
    set window::load $saved
    if {$failed} {
        error $latest
    }
    set library [liberty::read [readfile lib/regcells_typ_1p20V_25C.lib]]
    set cell [lindex [liberty::groups $library cell regcells_mxdfr_1] 0]
    set setup ""
    foreach timing [liberty::groups [lindex [liberty::groups $cell pin D0] 0] timing] {
        if {[liberty::value $timing timing_type] eq "setup_rising"} {
            set setup [expr {1000 * [lindex [dict get [liberty::lookup [lindex [liberty::groups $timing rise_constraint] 0]] values] 0 0]}]
        }
    }
    if {$setup eq ""} {
        error "the typical Liberty has no setup_rising group on D0"
    }
    # The Liberty's setup is where CLK-to-Q has grown by 10%, which the
    # compare cross test checks; the capture boundary lies later
    puts [format "      D0 rise: latest capture %d ps in the window bench, setup %.1f ps in Liberty" $latest $setup]
    if {-$setup >= $latest} {
        error "the Liberty lets D0 arrive at [expr {-$setup}] ps, which the window bench does not capture after $latest ps"
    }
}
