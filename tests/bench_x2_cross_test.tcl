# X2 retention against a hand calculation

source benches/x2_hold.tcl

namespace eval crosscases {
    variable scratch [file join $::root build benchwork tests x2_cross]
    variable vdd 1.2
    variable sink 1e-9
    # Check the schematic fixture and the extracted netlist, which make unit builds first
    variable netlists [list schematic [file normalize tests/fixtures/bench_schematic.spice] \
        extracted [file normalize build/extracted/regcells_mxdfr_1.spice]]
    file delete -force $scratch
    file mkdir $scratch
}

# Write the typical header and the start-up file that loads the kit's models
proc crosscases::kit {} {
    variable scratch
    variable vdd
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isdirectory $root]} {
        error "$root is missing; PDK_ROOT must hold the ihp-sg13g2 kit"
    }
    set lines [list "set num_threads=1" "set ng_nomodcheck"]
    foreach file [lsort [glob -directory [file join $root osdi] *.osdi]] {
        lappend lines "osdi $file"
    }
    bench::writefile [file join $scratch .spiceinit] "[join $lines \n]\n"
    set header [file join $scratch header.spice]
    bench::writefile $header [join [list "* typ_1p20V_25C" \
        ".lib [file join $root models cornerMOSlv.lib] mos_tt" ".temp 25" ".param vdd=$vdd"] \n]\n
    return $header
}

# Simulate in the scratch folder with the kit's start-up file
proc crosscases::simulate {name deck} {
    variable scratch
    with_env [list SPICE_USERINIT_DIR $scratch] {
        set output [bench::simulate $scratch $name $deck]
    }
    return $output
}

# Copy the cell, with or without keeper and X2 port
proc crosscases::copy {netlist name keeper port} {
    variable scratch
    set lines [bench::subckt $netlist $bench::cell]
    if {!$keeper} {
        set lines [bench::drop_keeper $lines]
    }
    if {$port} {
        set lines [bench::expose $lines X2 ${bench::cell}_x2]
    }
    set path [file join $scratch $name.spice]
    bench::writefile $path "[join $lines \n]\n"
    return $path
}

# Hold a one with CLK low and drive X2 from vx
proc crosscases::held {header copy level} {
    variable vdd
    return [list "* X2 driven while a one is held" ".include \"$header\"" ".include \"$copy\"" \
        "xdut d d 0 0 vdd q vdd 0 x2 ${bench::cell}_x2" "vvdd vdd 0 $vdd" "vd d 0 $vdd" \
        "vx x2 0 dc $level ac 1" ".nodeset v(xdut.qb)=0 v(xdut.qi)=$vdd"]
}

# Run the x2_hold bench on a netlist and return its figures
proc crosscases::bench {name header netlist} {
    variable scratch
    variable vdd
    set folder [file join $scratch $name]
    file mkdir $folder
    set env [list SIGNOFF_DIR $folder SIGNOFF_CORNER typ_1p20V_25C SIGNOFF_VDD $vdd SIGNOFF_SEED "" \
        SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SPICE_USERINIT_DIR $scratch REGCELLS_NGSPICE ""]
    with_env $env {
        set output [exec tclsh benches/x2_hold.tcl 2>@1]
    }
    return [bench::values $output {x2_min_pct q_errors}]
}

# Compare the droop with 1 nA through the keeper near VDD
proc crosscases::keeper {kind netlist} {
    variable vdd
    variable sink
    set header [kit]
    set deck [held $header [copy $netlist ${kind}_keeper 1 1] $vdd]
    lappend deck .control op "let i_top = i(vx)" "print i_top" "alter vx dc = [expr {$vdd - 1e-3}]" op \
        "let i_low = i(vx)" "print i_low" "alter vx dc = [expr {0.9 * $vdd}]" op "let i_keeper = i(vx)" \
        "print i_keeper" .endc .end
    set values [bench::values [simulate ${kind}_keeper_op "[join $deck \n]\n"] {i_top i_low i_keeper}]
    dict with values {}
    set resistance [expr {1e-3 / ($i_low - $i_top)}]
    set leak [expr {-$i_top}]
    set expected [expr {($sink + $leak) * $resistance}]

    set figures [bench ${kind}_keeper_bench $header $netlist]
    if {[dict get $figures q_errors]} {
        error "x2_hold counts [dict get $figures q_errors] Q errors, so no one was held"
    }
    set droop [expr {$vdd * (100 - [dict get $figures x2_min_pct]) / 100}]
    puts [format "      keeper %.3g A at 90%% of VDD, %.1f kOhm near VDD, leak %.3g A" $i_keeper [expr {$resistance / 1e3}] $leak]
    puts [format "      droop %.2f uV from x2_hold, %.2f uV by hand" [expr {1e6 * $droop}] [expr {1e6 * $expected}]]
    if {$i_keeper < 100 * $sink} {
        error "the keeper gives only $i_keeper A at 90% of VDD"
    }
    near $expected $droop 0.25 "droop"
}

# Compare the fall without keeper with C dV / I, C from an AC analysis
proc crosscases::fall {kind netlist} {
    variable vdd
    variable sink
    variable scratch
    set header [kit]
    set copy [copy $netlist ${kind}_no_keeper 0 1]

    # Sample X2 twice in the stop
    set from [expr {[dict get [x2_hold::times] stop_from] + 20}]
    set to [expr {$from + 200}]
    set extra [list "meas tran x2_from find v(x2) at=${from}n" "meas tran x2_to find v(x2) at=${to}n" .endc]
    set deck [string map [list .endc [join $extra \n]] [x2_hold::deck $vdd $header $copy]]
    set levels [bench::values [simulate ${kind}_no_keeper_tran $deck] {x2_from x2_to}]
    dict with levels {}
    if {$x2_from < 0.5 * $vdd} {
        error "X2 is [format %.1f [expr {100 * $x2_from / $vdd}]]% of VDD early in the stop, so no one was captured"
    }

    # Measure C and the leak at the middle level
    set deck [held $header $copy [expr {($x2_from + $x2_to) / 2}]]
    lappend deck .control op "let i_mid = i(vx)" "print i_mid" "ac lin 1 1meg 1meg" \
        "let c_x2 = -imag(i(vx)) / (2 * pi * 1e6)" "print c_x2" .endc .end
    set values [bench::values [simulate ${kind}_no_keeper_ac "[join $deck \n]\n"] {i_mid c_x2}]
    set capacitance [dict get $values c_x2]
    set leak [expr {-[dict get $values i_mid]}]
    set wires [bench::net_capacitance [bench::subckt $netlist $bench::cell] X2]

    set fall [expr {($to - $from) * 1e-9}]
    set expected [expr {$capacitance * ($x2_from - $x2_to) / ($sink + $leak)}]
    puts [format "      C_X2 %.3f fF (%.3f fF of it capacitors in the netlist), leak %.3g A" \
        [expr {1e15 * $capacitance}] [expr {1e15 * $wires}] $leak]
    puts [format "      X2 fell %.1f mV in %.0f ns, C dV / I gives %.1f ns" \
        [expr {1e3 * ($x2_from - $x2_to)}] [expr {1e9 * $fall}] [expr {1e9 * $expected}]]
    if {$wires > $capacitance} {
        error "the capacitors on X2 add up to more than the measured capacitance"
    }
    near $expected $fall 0.25 "fall time"
}

# Run the bench on a copy without keeper
proc crosscases::fault {kind netlist} {
    set figures [bench ${kind}_no_keeper_bench [kit] [copy $netlist ${kind}_no_keeper_cell 0 0]]
    puts "      x2_min_pct [dict get $figures x2_min_pct], q_errors [dict get $figures q_errors]"
    if {[dict get $figures x2_min_pct] >= 90 || [dict get $figures q_errors] < 1} {
        error "the bench passes a flop without keeper"
    }
}

foreach {kind netlist} $crosscases::netlists {
    puts "      $kind netlist $netlist"
    test "bench x2 cross: the droop is 1 nA through the keeper ($kind)" [list crosscases::keeper $kind $netlist]
    test "bench x2 cross: without the keeper X2 falls at 1 nA into its capacitance ($kind)" [list crosscases::fall $kind $netlist]
    test "bench x2 cross: x2_hold fails a copy without the keeper ($kind)" [list crosscases::fault $kind $netlist]
}
