# Compare bench

source benches/compare.tcl
source benches/compare_doc.tcl
source benches/race.tcl

namespace eval comparecases {
    variable scratch [file join $::root build benchwork tests compare]
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    file delete -force $scratch
    file mkdir $scratch
}

proc comparecases::result {direction arrival captured {data_q ""}} {
    set result [dict create direction $direction arrival $arrival captured $captured]
    if {$captured} {
        dict set result data_q $data_q clock_q [expr {$data_q + $arrival}]
    }
    return $result
}

# Set up a corner's header and the settings of a bench run
proc comparecases::corner {name corner} {
    variable scratch
    set folder [file join $scratch $name]
    set vdd [race::kit $folder $corner]
    return [list $folder [list SPICE_USERINIT_DIR $folder SIGNOFF_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_CORNER $corner \
        SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file normalize build/extracted/regcells_mxdfr_1.spice]]]
}

# Read one table entry of a Liberty group at 0.0186 ns and, for a delay, 0.0234 pF
proc comparecases::entry {group kind} {
    set table [liberty::lookup [lindex [liberty::groups $group $kind] 0]]
    set row [lsearch -exact -real [dict get $table index_1] 0.0186]
    set column 0
    if {[llength [dict get $table index_2]]} {
        set column [lsearch -exact -real [dict get $table index_2] 0.0234]
    }
    if {$row < 0 || $column < 0} {
        error "$kind has no entry at 0.0186 ns and 0.0234 pF"
    }
    return [lindex [dict get $table values] $row $column]
}

proc comparecases::kit_cell {corner cell} {
    variable kit
    set library [liberty::read [readfile [file join $kit sg13g2_stdcell_$corner.lib]]]
    return [lindex [liberty::groups $library cell $cell] 0]
}

# Simulate the energy deck of a design at tt once
proc comparecases::energy {name} {
    variable energies
    if {![info exists energies] || ![dict exists $energies $name]} {
        lassign [corner energy_$name typ_1p20V_25C] folder settings
        with_env $settings {
            dict set energies $name [compare::energy $folder $name]
        }
    }
    return [dict get $energies $name]
}

proc comparecases::pin {cell name} {
    return [lindex [liberty::groups $cell pin $name] 0]
}

test "compare: the least D-to-Q is picked in either order, the earlier of equals" {
    set slow [comparecases::result rise -100 1 480]
    set fast [comparecases::result rise 20 1 430]
    same 20 [dict get [compare::least [list $slow $fast]] arrival] "arrival, fast last"
    same 20 [dict get [compare::least [list $fast $slow]] arrival] "arrival, fast first"
    set twin [comparecases::result rise -40 1 430]
    same -40 [dict get [compare::least [list $fast $twin]] arrival] "arrival of equals"
    same -40 [dict get [compare::least [list $twin $fast]] arrival] "arrival of equals, reversed"
    set missed [comparecases::result rise 60 0]
    same 20 [dict get [compare::least [list $missed $slow $fast]] arrival] "arrival with a miss"
    fails {no probe captured} {compare::least [list $missed]}
}

test "compare: the latest capture bracket comes from the earliest miss" {
    set results [list [comparecases::result fall 300 0] [comparecases::result fall 0 1 400] \
        [comparecases::result fall 200 1 300] [comparecases::result fall 600 1 300] [comparecases::result fall 250 0]]
    same {200 250} [compare::bracket $results] bracket
    same {200 250} [compare::bracket [lreverse $results]] "bracket, reversed"
}

test "compare: a bracket that does not hold the latest capture is refused" {
    fails {still captured} {compare::bracket [list [comparecases::result rise -300 1 500] [comparecases::result rise 900 1 400]]}
    fails {not captured and no earlier} {compare::bracket [list [comparecases::result rise -300 0] [comparecases::result rise 900 0]]}
}

test "compare: golden section finds the least D-to-Q to 5 ps on either side" {
    foreach best {-137 -480 0} {
        set known {}
        set state [dict create low -600 high 0]
        for {set step 0} {$step < 40} {incr step} {
            lassign [compare::golden $state $known] state needed
            if {$needed eq ""} {
                break
            }
            lappend known [comparecases::result rise $needed 1 [expr {400 + abs($needed - $best)}]]
        }
        set found [dict get [compare::least $known] arrival]
        if {abs($found - $best) > 5} {
            error "least D-to-Q at $found ps, not within 5 ps of $best ps"
        }
        if {[dict get $state high] - [dict get $state low] > 5} {
            error "bracket [dict get $state low] to [dict get $state high] ps is wider than 5 ps"
        }
    }
}

test "compare: a settled Q that never crosses 50% is refused" {
    set probes [compare::probes rise {-1000}]
    set values [dict create qp_0 0.01 qs_0 1.19]
    fails {never crossed 50%} {compare::judge $probes $values 1.2 {1.5 5.5}}
    dict set values tq_0 5.7e-9
    set result [lindex [compare::judge $probes $values 1.2 {1.5 5.5}] 0]
    near 200 [dict get $result clock_q] 1e-6 "CLK-to-Q"
    near 1200 [dict get $result data_q] 1e-6 "D-to-Q"
    fails {old level was not stored} {compare::judge $probes [dict create qp_0 1.1 qs_0 1.19 tq_0 5.7e-9] 1.2 {1.5 5.5}}
}

test "compare: a missing netlist or LEF is refused" {
    with_env [list SIGNOFF_NETLIST [file join $comparecases::scratch none.spice]] {
        fails {none.spice is missing} {compare::netlists mxdfr}
    }
    set saved $bench::root
    set bench::root [file join $comparecases::scratch empty]
    set failed [catch {compare::netlists dfrbp} message]
    set bench::root $saved
    if {!$failed || ![string match "*sg13g2_mux2_1.spice is missing*" $message]} {
        error "a missing kit netlist gave \"$message\""
    }
    fails {is missing, so the area} {compare::area [file join $comparecases::scratch none.lef] regcells_mxdfr_1}
    fails {gives no SIZE} {compare::area lef/regcells.lef nokit_dff_1}
}

test "compare: garbled ngspice output is refused" {
    set folder [file join $comparecases::scratch garbled]
    file mkdir $folder
    set settings [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2 SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file normalize build/extracted/regcells_mxdfr_1.spice] \
        REGCELLS_NGSPICE "tclsh [file normalize tests/cases/bench_fake_ngspice.tcl]" \
        BENCH_FAKE_OUTPUT [file normalize tests/cases/bench_compare_garbled.out] BENCH_FAKE_LATEST 0]
    with_env $settings {
        fails {which is no number} {compare::probe $::env(SIGNOFF_DIR) dfrbp garbled [compare::probes rise {-1000}]}
        compare::finish $folder dfrbp
    }
}

test "compare: a failed measure voids a run unless it may fail" {
    set line " meas tran tq_3 when v(q)=0.6 rise=1 from=5.5n to=8.45n failed!"
    same 1 [bench::failed_measure $line {tq_3}] "allowed"
    same 0 [bench::failed_measure $line {tq_30 qs_3}] "not allowed"
    same 1 [bench::failed_measure "Error: measure  tq_3  when(WHEN) : out of interval" {tq_3}] "error line"
}

test "compare: the page is written from bench output, and garbled output is refused" {
    set folder [file join $comparecases::scratch page]
    file mkdir $folder
    set paths {}
    foreach corner {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C} {
        set path [file join $folder $corner.txt]
        file copy -force [file join tests cases compare_output.txt] $path
        lappend paths $path
    }
    set page [compare_doc::page $paths]
    if {![string match "*mxdfr_1, D1*" $page] || ![string match "*2.49*" $page]} {
        error "the page lacks the table: [string range $page 0 400]"
    }
    set bad [file join $folder typ_1p20V_25C.txt]
    set fh [open $bad a]
    puts $fh "mxdfr_held0_fj = lots"
    close $fh
    fails {is no number} {compare_doc::page $paths}
    fails {no figures for} {compare_doc::page [lrange $paths 1 end]}
}

test "compare cross: the kit flip-flop's CLK-to-Q lies within 10% of the kit Liberty at tt and ss" {
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        lassign [comparecases::corner clock_$corner $corner] folder settings
        with_env $settings {
            set results [compare::probe $folder dfrbp clock [concat [compare::probes rise {-1000}] [compare::probes fall {-1000}]]]
            compare::finish $folder dfrbp
        }
        set timing [lindex [liberty::groups [comparecases::pin [comparecases::kit_cell $corner sg13g2_dfrbp_1] Q] timing] 0]
        foreach result $results kind {cell_rise cell_fall} {
            set library [expr {1000 * [comparecases::entry $timing $kind]}]
            puts [format "      %s %s: bench %.1f ps, kit Liberty %.1f ps" $corner $kind [dict get $result clock_q] $library]
            near $library [dict get $result clock_q] 0.10 "$corner $kind"
        }
    }
}

test "compare cross: the kit pair's held-0 energy agrees with the kit Liberty within 25%" {
    set figures [comparecases::energy dfrbp]
    set cell [comparecases::kit_cell typ_1p20V_25C sg13g2_dfrbp_1]
    set clock [comparecases::pin $cell CLK]
    foreach power [liberty::groups $clock internal_power] {
        if {[string map {{ } {}} [liberty::value $power when]] eq "(!D*RESET_B*!Q*Q_N)"} {
            break
        }
    }
    set internal [expr {1000 * ([comparecases::entry $power rise_power] + [comparecases::entry $power fall_power])}]
    set pin [expr {1000 * [liberty::value $clock capacitance] * 1.2 * 1.2}]
    puts [format "      held 0: VDD %.2f fJ against Liberty's CLK internal energy %.2f fJ, CLK %.2f fJ against C V^2 %.2f fJ" \
        [dict get $figures held0_vdd_fj] $internal [dict get $figures held0_clk_fj] $pin]
    near [expr {$internal + $pin}] [dict get $figures held0_fj] 0.25 "held-0 energy"
    near $pin [dict get $figures held0_clk_fj] 0.25 "CLK energy"
}

# Measure D-to-Q with a pulse clock and trig and targ measures
proc comparecases::second {folder setup vdd} {
    set netlist [file normalize build/extracted/regcells_mxdfr_1.spice]
    set middle [expr {$vdd / 2}]
    set data [format "pwl(0 0 %.4fn 0 %.4fn %s)" [expr {4.0 - $setup / 1000.0 - 0.0155}] [expr {4.0 - $setup / 1000.0 + 0.0155}] $vdd]
    set deck [join [list "* D-to-Q, second deck" ".include \"[file join $folder header.spice]\"" ".include \"$netlist\"" \
        "xdut 0 d vdd clk rb q vdd 0 regcells_mxdfr_1" "vvdd vdd 0 $vdd" "vd d 0 $data" \
        "vrb rb 0 pwl(0 0 0.3n 0 0.33n $vdd)" "vclk clk 0 pulse(0 $vdd 0.9845n 31p 31p 1.469n 3n)" "cq q 0 0.0234p" \
        .control "tran 1p 6n 0 10p" "meas tran dq trig v(d) val=$middle rise=1 targ v(q) val=$middle rise=1" .endc .end] \n]
    set output [bench::simulate $folder second "$deck\n"]
    return [expr {1e12 * [dict get [bench::values $output dq] dq]}]
}

test "compare cross: the flip-flop's least D-to-Q agrees with a second deck at its setup" {
    lassign [comparecases::corner second typ_1p20V_25C] folder settings
    with_env $settings {
        set results [compare::probe $folder mxdfr coarse [compare::probes rise {-300 0 100}]]
        compare::finish $folder mxdfr
        set best [compare::least $results]
        set setup [expr {-[dict get $best arrival]}]
        set second [comparecases::second $folder $setup [bench::vdd]]
    }
    puts [format "      D-to-Q rise at a setup of %d ps: bench %.1f ps, second deck %.1f ps" $setup [dict get $best data_q] $second]
    if {abs($second - [dict get $best data_q]) > 5} {
        error "bench [dict get $best data_q] ps against $second ps"
    }
}

# Read a leakage state of a kit cell (pW)
proc comparecases::leakage {cell when} {
    foreach group [liberty::groups $cell leakage_power] {
        if {[string map {* & { } {}} [liberty::value $group when]] eq $when} {
            return [liberty::value $group value]
        }
    }
    error "no leakage state $when"
}

test "compare cross: the kit pair's leakage and area agree with the kit Liberty" {
    set figures [comparecases::energy dfrbp]
    set area [compare::design_area dfrbp]
    set flop [comparecases::kit_cell typ_1p20V_25C sg13g2_dfrbp_1]
    set mux [comparecases::kit_cell typ_1p20V_25C sg13g2_mux2_1]
    set zero [expr {[comparecases::leakage $flop "!CLK&!D&RESET_B&!Q&Q_N"] + [comparecases::leakage $mux "!A0&!A1&!S"]}]
    set one [expr {[comparecases::leakage $flop "!CLK&D&RESET_B&Q&!Q_N"] + [comparecases::leakage $mux "A0&A1&!S"]}]
    puts [format "      leakage: bench %.0f and %.0f pW, kit Liberty %.0f and %.0f pW" \
        [dict get $figures leak_q0_pw] [dict get $figures leak_q1_pw] $zero $one]
    near $zero [dict get $figures leak_q0_pw] 0.25 "leakage with Q = 0"
    near $one [dict get $figures leak_q1_pw] 0.25 "leakage with Q = 1"
    near [expr {[liberty::value $flop area] + [liberty::value $mux area]}] $area 0.001 "area"
}

test "compare cross: at the typical Liberty's D0 rise setup, CLK-to-Q into 1 fF is within 10% of the table" {
    set library [liberty::read [readfile lib/regcells_typ_1p20V_25C.lib]]
    set cell [lindex [liberty::groups $library cell regcells_mxdfr_1] 0]
    set setup ""
    foreach timing [liberty::groups [comparecases::pin $cell D0] timing] {
        if {[liberty::value $timing timing_type] eq "setup_rising"} {
            set setup [expr {1000 * [lindex [dict get [liberty::lookup [lindex [liberty::groups $timing rise_constraint] 0]] values] 0 0]}]
        }
    }
    set table ""
    foreach timing [liberty::groups [comparecases::pin $cell Q] timing] {
        if {[liberty::value $timing timing_type] eq "rising_edge"} {
            set table [expr {1000 * [lindex [dict get [liberty::lookup [lindex [liberty::groups $timing cell_rise] 0]] values] 0 0]}]
        }
    }
    if {$setup eq "" || $table eq ""} {
        error "the typical Liberty has no setup_rising group on D0 or no CLK-to-Q on Q"
    }
    set latest [expr {round(-$setup)}]
    lassign [comparecases::corner latest typ_1p20V_25C] folder settings
    with_env $settings {
        set results [compare::probe $folder mxdfr_d0 latest [compare::probes rise [list [expr {$latest - 2}] [expr {$latest + 10}]]] $compare::light]
        compare::finish $folder mxdfr_d0
    }
    lassign [lmap result $results {dict get $result clock_q}] early late
    puts [format "      D0 rise: Liberty setup %.1f ps, table %.1f ps; CLK-to-Q %.1f ps at %d ps and %.1f ps at %d ps" \
        $setup $table $early [expr {$latest - 2}] $late [expr {$latest + 10}]]
    if {$early > 1.1 * $table * 1.02} {
        error "CLK-to-Q is $early ps 2 ps before the setup, over 1.1 times the table's $table ps"
    }
    if {$late < 1.1 * $table * 0.98} {
        error "CLK-to-Q is $late ps 10 ps after the setup, within 1.1 times the table's $table ps"
    }
}

test "compare cross: the held QB move agrees with the held-one bench into 23.4 fF" {
    set figures [comparecases::energy mxdfr]
    lassign [comparecases::corner held typ_1p20V_25C] folder settings
    with_env $settings {
        set output [bench::simulate $folder held_one [held_one::deck [bench::vdd] 23.4f [bench::setting HEADER] [bench::setting NETLIST]]]
        set held [held_one::judge [bench::values $output {q_written q_low qb_high}] [bench::vdd]]
    }
    puts [format "      QB: compare %.2f%%, held_one %.2f%% of VDD" [dict get $figures held_qb_pct] [dict get $held qb_max_pct]]
    if {abs([dict get $figures held_qb_pct] - [dict get $held qb_max_pct]) > 0.2 * [dict get $held qb_max_pct] + 0.1} {
        error "QB move [dict get $figures held_qb_pct]% against [dict get $held qb_max_pct]%"
    }
}
