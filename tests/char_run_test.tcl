# Characteriser runs

namespace eval runcases {
    variable scratch $harness::scratch/run
    variable netlists $scratch/netlists
    variable fake "tclsh [file normalize tests/cases/char_fake_ngspice.tcl]"
    variable typical typ_1p20V_25C
    variable cells {regcells_inv_1 regcells_tap_1 regcells_fill_1 regcells_fill_2 regcells_fill_4}
    file mkdir $netlists
    file copy -force tests/fixtures/regcells_inv_1.extracted.spice $netlists/regcells_inv_1.spice
}

# Run on the fixture netlist and expect a failure whose output matches a pattern
proc runcases::refused {pattern env args} {
    variable scratch
    lassign [characterise $env --work $scratch/work {*}$args] code output
    if {$code == 0} {
        error "the characteriser passed, where it should fail with \"$pattern\""
    }
    if {![regexp -- $pattern $output]} {
        error "output does not match \"$pattern\": [string range $output end-400 end]"
    }
}

test "run: a missing netlist stops the characteriser" {
    file mkdir $runcases::scratch/empty
    runcases::refused {regcells_inv_1 has no netlist} {} --corner $runcases::typical \
        --netlists $runcases::scratch/empty --out $runcases::scratch/out regcells_inv_1
}

test "run: an unknown corner stops the characteriser" {
    runcases::refused {unknown corner typ_1p50V_25C} {} --corner typ_1p50V_25C \
        --netlists $runcases::netlists --out $runcases::scratch/out regcells_inv_1
}

test "run: a PDK_ROOT without the kit stops the characteriser" {
    file mkdir $runcases::scratch/nokit
    runcases::refused {ihp-sg13g2/libs.tech/ngspice is missing} [list PDK_ROOT $runcases::scratch/nokit] \
        --corner $runcases::typical --netlists $runcases::netlists --out $runcases::scratch/out regcells_inv_1
}

test "run: a garbled ngspice line stops the characteriser" {
    set settings [list REGCELLS_NGSPICE $runcases::fake REGCELLS_JOBS 1 \
        REGCELLS_FAKE_OUTPUT [file normalize tests/cases/char_garbled.log]]
    runcases::refused {line 55: cannot read "delay} $settings --corner $runcases::typical \
        --netlists $runcases::netlists --out $runcases::scratch/out regcells_inv_1
}

test "run: a failed measure stops the characteriser" {
    set settings [list REGCELLS_NGSPICE $runcases::fake REGCELLS_JOBS 1 \
        REGCELLS_FAKE_OUTPUT [file normalize tests/cases/char_failed_meas.log]]
    runcases::refused {ngspice reported: .*measure\s+slew} $settings --corner $runcases::typical \
        --netlists $runcases::netlists --out $runcases::scratch/out regcells_inv_1
}

test "run: an ngspice that exits with an error stops the characteriser" {
    runcases::refused {ngspice stopped} {REGCELLS_NGSPICE false} --corner $runcases::typical \
        --netlists $runcases::netlists --out $runcases::scratch/out regcells_inv_1
}

test "run: a function that the netlist does not have stops the characteriser" {
    runcases::refused {failed} {} --corner $runcases::typical --cells tests/cases/char_buffer \
        --netlists $runcases::netlists --out $runcases::scratch/out regcells_inv_1
}

test "run: typical corner from the fixture netlist" {
    set out $runcases::scratch/first
    lassign [characterise {} --corner $runcases::typical --netlists $runcases::netlists --out $out \
        --work $runcases::scratch/work {*}$runcases::cells] code output
    if {$code} {
        error "the characteriser failed: $output"
    }
    set path $out/$runcases::typical/regcells_$runcases::typical.lib
    set library [liberty::read [readfile $path]]
    same regcells_$runcases::typical [lindex $library 2 0] "library name"
    same 1.2 [liberty::value [lindex [liberty::groups $library operating_conditions $runcases::typical] 0] voltage]
    set fill [lindex [liberty::groups $library cell regcells_fill_2] 0]
    same {3.2256 true true true} [lmap key {area dont_touch dont_use is_filler_cell} {liberty::value $fill $key}]
    set tap [lindex [liberty::groups $library cell regcells_tap_1] 0]
    same {3.2256 true true {}} [lmap key {area dont_touch dont_use is_filler_cell} {liberty::value $tap $key}]
    set log [readfile $out/$runcases::typical/char.log]
    if {![regexp {summary regcells_inv_1 typ_1p20V_25C: 98 transients, 3 decks, [0-9.]+ s CPU} $log]} {
        error "char.log has no inverter summary with 98 transients"
    }
}

test "run: a second run writes the same Liberty" {
    set out $runcases::scratch/second
    lassign [characterise {REGCELLS_JOBS 3} --corner $runcases::typical --netlists $runcases::netlists --out $out \
        --work $runcases::scratch/work {*}[lreverse $runcases::cells]] code output
    if {$code} {
        error "the characteriser failed: $output"
    }
    set name $runcases::typical/regcells_$runcases::typical.lib
    if {[readfile $runcases::scratch/first/$name] ne [readfile $out/$name]} {
        error "the two Liberty files differ"
    }
}

# Delay of the inverter from a deck written here, with a pulse source and crossing times
proc runcases::hand {} {
    variable scratch
    set folder $scratch/hand
    file mkdir $folder
    set init [list "set num_threads=1" "set ng_nomodcheck"]
    foreach file [lsort [glob $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
        lappend init "osdi $file"
    }
    set fh [open $folder/.spiceinit w]
    puts $fh [join $init \n]
    close $fh
    set fh [open $folder/hand.sp w]
    puts $fh "* inverter delay by hand
.lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include [file normalize tests/fixtures/regcells_inv_1.extracted.spice]
x1 in out supply 0 regcells_inv_1
vsupply supply 0 1.2
va in 0 pulse(0 1.2 0.2n 31p 31p 1.5n 4n)
cout out 0 23.4f
.option reltol=1e-4
.control
tran 0.2p 3.5n
meas tran in_up when v(in)=0.6 rise=1
meas tran out_down when v(out)=0.6 fall=1
meas tran in_down when v(in)=0.6 fall=1
meas tran out_up when v(out)=0.6 rise=1
quit
.endc
.end"
    close $fh
    with_env [list SPICE_USERINIT_DIR $folder] {
        set failed [catch {exec sh -c "cd '$folder' && ngspice -b hand.sp 2>&1"} text]
    }
    if {$failed} {
        error "hand deck failed: $text"
    }
    foreach name {in_up out_down in_down out_up} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value($name)] || ![string is double -strict $value($name)]} {
            error "hand deck gave no $name"
        }
    }
    return [dict create rise [expr {($value(out_up) - $value(in_down)) * 1e9}] \
        fall [expr {($value(out_down) - $value(in_up)) * 1e9}]]
}

test "cross-check: inverter delay at 18.6 ps and 23.4 fF against a deck by hand" {
    set path $runcases::scratch/first/$runcases::typical/regcells_$runcases::typical.lib
    set library [liberty::read [readfile $path]]
    set cell [lindex [liberty::groups $library cell regcells_inv_1] 0]
    set timing [lindex [liberty::groups [lindex [liberty::groups $cell pin Y] 0] timing] 0]
    set hand [runcases::hand]
    set table [dict create]
    foreach edge {rise fall} {
        dict set table $edge [verilog::entry [lindex [liberty::groups $timing cell_$edge] 0] cell_$edge]
        near [dict get $hand $edge] [dict get $table $edge] 0.03 "cell_$edge"
    }
    set rise [dict get $hand rise]
    set fall [dict get $hand fall]
    puts [format "      by hand: rise %.4f ns, fall %.4f ns; Liberty: cell_rise %.4f ns, cell_fall %.4f ns" \
        $rise $fall [dict get $table rise] [dict get $table fall]]
    if {abs($rise - $fall) < 0.1 * ($rise + $fall) / 2} {
        error "rise $rise ns and fall $fall ns are too close to tell a swapped edge"
    }
    fails {not within 3%} {near $rise [dict get $table fall] 0.03 "swapped cell_fall"}
    fails {not within 3%} {near $fall [dict get $table rise] 0.03 "swapped cell_rise"}
}

test "verilog: models from the typical Liberty, delays within the tables" {
    set lib $runcases::scratch/first/$runcases::typical/regcells_$runcases::typical.lib
    set out $runcases::scratch/regcells.v
    exec tclsh char/verilog.tcl $lib $out
    set text [readfile $out]
    foreach cell $runcases::cells {
        if {![regexp "module $cell \\(" $text]} {
            error "no module $cell"
        }
    }
    if {![regexp {\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);} $text -> rise fall]} {
        error "no path delay for the inverter"
    }
    set library [liberty::read [readfile $lib]]
    set timing [lindex [liberty::groups [lindex [liberty::groups [lindex [liberty::groups $library cell regcells_inv_1] 0] pin Y] 0] timing] 0]
    foreach edge {rise fall} {
        set values [concat {*}[dict get [liberty::lookup [lindex [liberty::groups $timing cell_$edge] 0]] values]]
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        set delay [set $edge]
        if {$delay < $low - 0.001 || $delay > $high + 0.001} {
            error "$edge delay $delay lies outside its table, $low to $high"
        }
    }
    exec iverilog -g2012 -o $runcases::scratch/regcells.vvp $out
}
