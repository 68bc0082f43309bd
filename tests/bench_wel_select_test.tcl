# Write-enable select bench

source benches/wel_select.tcl

namespace eval welcases {
    variable good {held_low 3e-5 held_high 1.19995 rise 3.27e-10 fall 3.2e-10 end_high 1.19999 end_low 4e-6}
}

test "wel_select: wire segment from the kit's Metal3 by hand" {
    lassign [wel_select::segment] resistance capacitance

    # 0.103 ohm/sq over 18.72 / 0.20 squares, and (1.2e-5 * 0.2 + 2 * 4.48e-5) pF/um over 18.72 um
    near 9.6408 $resistance 1e-4 "segment resistance"
    near 1.72224e-15 $capacitance 1e-4 "segment capacitance"
}

test "wel_select: the deck taps 16 S pins along the wire and times the far one" {
    set deck [wel_select::deck 1.2 header.spice latch.spice flop.spice]
    same 16 [regexp -all -line {^xbit[0-9]+ 0 0 s[0-9]+ 0 vdd q[0-9]+ vdd 0 regcells_mxdfr_1$} $deck] "flip-flops with S on the wire"
    same 16 [regexp -all -line {^rw[0-9]+ s[0-9]+ s[0-9]+ 9\.641$} $deck] "wire resistors"
    same 1 [regexp -all -line {^xlatch d gate_n s0 vdd 0 regcells_wel_2$} $deck] "latch"
    if {![regexp -line {^meas tran rise trig v\(gate_n\) val=0\.6 fall=1 td=0\.1n targ v\(s16\) val=1\.08 rise=1 td=0\.1n$} $deck]} {
        error "no rise measure from GATE_N falling to s16 at 90%"
    }
    if {![regexp -line {^meas tran fall trig v\(gate_n\) val=0\.6 fall=1 td=2\.4n targ v\(s16\) val=0\.12 fall=1 td=2\.4n$} $deck]} {
        error "no fall measure from GATE_N falling to s16 at 10%"
    }
}

test "wel_select: D moves behind the closed latch 1.5 ns before each opening" {
    set deck [wel_select::deck 1.2 header.spice latch.spice flop.spice]
    set gate [pwl_points $deck vgate]
    set data [pwl_points $deck vd]
    set opens [list [pwl_crossing [lrange $gate 4 end] 0.6] [pwl_crossing [lrange $gate 12 end] 0.6]]
    set closes [list [pwl_crossing $gate 0.6] [pwl_crossing [lrange $gate 8 end] 0.6]]
    set moves [list [pwl_crossing $data 0.6] [pwl_crossing [lrange $data 4 end] 0.6]]
    foreach closing $closes moving $moves opening $opens {
        if {$moving <= $closing || $moving >= $opening} {
            error "D moves at $moving ns, not between the close at $closing ns and the opening at $opening ns"
        }
        near 1.5 [expr {$opening - $moving}] 1e-9 "wait from D to the opening"
    }
    if {![regexp -line {^meas tran end_low find v\(s16\) at=4\.85n$} $deck]} {
        error "the zero is not checked before the end"
    }
}

test "wel_select: latch times out of turn are refused, and times in turn pass" {
    set saved [list $wel_select::close $wel_select::data $wel_select::open $wel_select::stop]
    set failures {}
    foreach {close data open stop} {
        {0.1 2.4} {0.1 2.5} {1.7 4.0} 4.9
        {0.1 2.4} {0.2 2.5} {1.7 1.7} 4.9
        {0.1 2.4} {0.2 2.5} {1.7 4.0} 4.0
    } {
        lassign [list $close $data $open $stop] wel_select::close wel_select::data wel_select::open wel_select::stop
        if {![catch {wel_select::sequence} message]} {
            lappend failures "$close $data $open $stop passed"
        } elseif {![string match "*do not follow one another*" $message]} {
            lappend failures $message
        }
    }
    lassign {{0.1 2.4} {0.11 2.5} {1.7 4.0} 4.9} wel_select::close wel_select::data wel_select::open wel_select::stop
    set passed [expr {![catch {wel_select::sequence} message]}]
    lassign $saved wel_select::close wel_select::data wel_select::open wel_select::stop
    if {[llength $failures] || !$passed} {
        error "[join $failures {; }] [expr {$passed ? {} : $message}]"
    }
}

test "wel_select: the slower edge sets the figure, in either order" {
    set figures [wel_select::judge $welcases::good 1.2]
    same rise [dict get $figures edge] "slower edge"
    near 327.0 [dict get $figures settle_ps] 1e-9 "settle_ps"
    set values [dict merge $welcases::good {rise 3.2e-10 fall 3.27e-10}]
    set figures [wel_select::judge $values 1.2]
    same fall [dict get $figures edge] "slower edge"
    near 327.0 [dict get $figures settle_ps] 1e-9 "settle_ps"
}

test "wel_select: a latch that does not hold or open is refused" {
    fails {0\.600 V before the first opening} {
        wel_select::judge [dict merge $welcases::good {held_low 0.6}] 1.2
    }
    fails {1\.070 V before the second opening} {
        wel_select::judge [dict merge $welcases::good {held_high 1.07}] 1.2
    }
    fails {after the second opening} {
        wel_select::judge [dict merge $welcases::good {end_low 0.121}] 1.2
    }
    wel_select::judge [dict merge $welcases::good {end_low 0.119}] 1.2
    fails {fall settling time is -3\.0 ps} {
        wel_select::judge [dict merge $welcases::good {fall -3e-12}] 1.2
    }
}

test "wel_select: prints its figures on a good run, and refuses a garbled one" {
    set flop [file join $::root build extracted regcells_mxdfr_1.spice]
    if {![file exists $flop]} {
        error "$flop is missing: run make extract"
    }
    lassign [outcases::bench benches/wel_select.tcl [outcases::setting wel_good \
        BENCH_FAKE_OUTPUT [outcases::log bench_wel_good.out]]] code output
    same 0 $code "exit code"
    if {![regexp -line {^settle_ps = 327\.0$} $output] || ![regexp -line {^fall_ps = 326\.7$} $output]} {
        error "figures missing: $output"
    }
    outcases::refused benches/wel_select.tcl [outcases::setting wel_garbled \
        BENCH_FAKE_OUTPUT [outcases::log bench_wel_garbled.out]] {"3\.26\.7300e-10" for fall} settle_ps
}

test "wel_select: a missing flip-flop netlist is refused" {
    set saved $bench::root
    set bench::root [file join $outcases::scratch nokit]
    set failed [catch {wel_select::flop_netlist} message]
    set bench::root $saved
    same 1 $failed "failure"
    if {![string match "*regcells_mxdfr_1.spice is missing*" $message]} {
        error "message \"$message\""
    }
}

# Write the typical header and the start-up file that loads the kit's models
proc welcases::kit {folder} {
    set root [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set lines [list "set num_threads=1" "set ng_nomodcheck"]
    foreach file [lsort [glob -directory [file join $root osdi] *.osdi]] {
        lappend lines "osdi $file"
    }
    bench::writefile [file join $folder .spiceinit] "[join $lines \n]\n"
    set header [file join $folder header.spice]
    bench::writefile $header "* typ_1p20V_25C\n.lib [file join $root models cornerMOSlv.lib] mos_tt\n.temp 25\n"
    return $header
}

test "wel_select: settling at tt agrees with a deck written by hand" {
    set latch [file normalize build/extracted/regcells_wel_2.spice]
    set flop [file normalize build/extracted/regcells_mxdfr_1.spice]
    foreach path [list $latch $flop] {
        if {![file exists $path]} {
            error "$path is missing: run make extract"
        }
    }
    set folder [file join $outcases::scratch wel_hand]
    file delete -force $folder
    file mkdir $folder
    set header [welcases::kit $folder]

    # Run the bench on ngspice itself
    set settings [list SIGNOFF_DIR $folder SIGNOFF_CORNER typ_1p20V_25C SIGNOFF_VDD 1.2 SIGNOFF_SEED "" \
        SIGNOFF_HEADER $header SIGNOFF_NETLIST $latch SPICE_USERINIT_DIR $folder REGCELLS_NGSPICE ""]
    with_env $settings {
        set figures [bench::values [exec tclsh benches/wel_select.tcl 2>@1] {rise_ps fall_ps settle_ps}]
    }

    # Open the latch on a one and then on a zero, 16 S pins on 9.64 ohm and
    # 1.72 fF a flip-flop, and time the far pin to 90% and 10% of 1.2 V
    set lines [list "* 16 S pins by hand" ".include \"$header\"" ".include \"$latch\"" ".include \"$flop\"" \
        "vvdd vdd 0 1.2" "xlatch d gate_n s0 vdd 0 regcells_wel_2" "cw0 s0 0 0.861f"]
    for {set bit 1} {$bit <= 16} {incr bit} {
        lappend lines "rw$bit s[expr {$bit - 1}] s$bit 9.6408" "cw$bit s$bit 0 [expr {$bit == 16 ? "0.861f" : "1.722f"}]" \
            "xbit$bit 0 0 s$bit 0 vdd q$bit vdd 0 regcells_mxdfr_1"
    }
    lappend lines "vgate gate_n 0 pwl(0 0 0.5n 0 0.531n 1.2 1.984n 1.2 2.015n 0 3.5n 0 3.531n 1.2 4.984n 1.2 5.015n 0)" \
        "vd d 0 pwl(0 0 1n 0 1.031n 1.2 4n 1.2 4.031n 0)" \
        ".option method=gear" ".control" "tran 1p 6.5n 0 5p" \
        "meas tran open1 when v(gate_n)=0.6 fall=1" "meas tran far1 when v(s16)=1.08 rise=1" \
        "meas tran open2 when v(gate_n)=0.6 fall=2" "meas tran far2 when v(s16)=0.12 fall=1" \
        "let hand_rise = far1 - open1" "let hand_fall = far2 - open2" "print hand_rise hand_fall" ".endc" ".end"
    with_env [list SPICE_USERINIT_DIR $folder] {
        set output [bench::simulate $folder hand "[join $lines \n]\n"]
    }
    set hand [bench::values $output {hand_rise hand_fall}]
    foreach edge {rise fall} {
        set by_hand [expr {1e12 * [dict get $hand hand_$edge]}]
        puts [format "      %s: bench %.1f ps, by hand %.1f ps" $edge [dict get $figures ${edge}_ps] $by_hand]
        near $by_hand [dict get $figures ${edge}_ps] 0.02 "$edge settling"
    }
}
