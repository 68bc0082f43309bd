# Compare bench: probes from stored states and halved searches

source benches/compare.tcl

namespace eval storedcases {
    variable scratch [file join $::root build benchwork tests compare_stored]
    variable fake "tclsh [file normalize tests/cases/bench_fake_ngspice.tcl]"
    variable vdd 1.2
    variable tiny 1e-6
    variable probed {}
    file delete -force $scratch
    file mkdir $scratch
}

# Judge probes by a latest capture (ps) for each direction, noting each one
proc storedcases::judged {folder name tag probes {load ""}} {
    variable probed
    variable latest
    set results {}
    foreach probe $probes {
        set direction [dict get $probe direction]
        set arrival [dict get $probe arrival]
        lappend probed $direction $arrival
        set captured [expr {$arrival <= [dict get $latest $direction]}]
        set result [dict merge $probe [dict create captured $captured]]
        if {$captured} {
            dict set result clock_q [expr {300.0 + max(0, $arrival)}]
            dict set result data_q [expr {300.0 + max(0, $arrival) - $arrival}]
        }
        lappend results $result
    }
    return $results
}

# Run a script with compare::probe judging by latest captures
proc storedcases::with_judge {captures script} {
    variable probed {}
    variable latest $captures
    rename ::compare::probe ::compare::simulated_probe
    interp alias {} ::compare::probe {} storedcases::judged
    set code [catch {uplevel 1 $script} result options]
    interp alias {} ::compare::probe {}
    rename ::compare::simulated_probe ::compare::probe
    return -options $options $result
}

# Search the latest capture the way the bench did before halving: every
# coarse arrival, then every inner arrival of each round
proc storedcases::every {captures} {
    variable latest $captures
    set results [storedcases::judged {} {} {} [concat [compare::probes rise $compare::coarse] [compare::probes fall $compare::coarse]]]
    while 1 {
        set probes {}
        foreach direction {rise fall} {
            lassign [compare::bracket [compare::only $results $direction]] captured missed
            if {$missed - $captured > $compare::resolution} {
                lappend probes {*}[compare::probes $direction [compare::inside $captured $missed $compare::inner]]
            }
        }
        if {![llength $probes]} {
            return $results
        }
        lappend results {*}[storedcases::judged {} {} {} $probes]
    }
}

test "compare stored: halving finds the bracket of every arrival with fewer probes" {
    set arrivals {60 120 180 240}
    foreach {latest bracket} {59 {-1 0} 60 {0 1} 119 {0 1} 120 {1 2} 180 {2 3} 239 {2 3} 240 {3 4} 1000 {3 4}} {
        storedcases::with_judge [dict create rise $latest fall 0] {
            set results [compare::halve {} mxdfr latest rise $arrivals]
        }
        set known [concat [list [dict create direction rise arrival 0 captured 1 data_q 300.0 clock_q 300.0]] $results \
            [list [dict create direction rise arrival 300 captured 0]]]
        lassign $bracket low high
        set expected [list [expr {$low < 0 ? 0 : [lindex $arrivals $low]}] [expr {$high > 3 ? 300 : [lindex $arrivals $high]}]]
        same $expected [compare::bracket $known] "bracket with the latest capture at $latest ps"
        if {[llength $results] > 3} {
            error "[llength $results] probes with the latest capture at $latest ps"
        }
    }
}

test "compare stored: halved searches give the latest capture of every arrival, on random captures" {
    expr {srand(4711)}
    for {set trial 0} {$trial < 100} {incr trial} {
        set latest [dict create rise [expr {int(rand() * 1800) - 950}] fall [expr {int(rand() * 1800) - 950}]]
        set every [storedcases::every $latest]
        storedcases::with_judge $latest {
            set halved [compare::latest {} mxdfr [compare::coarse {} mxdfr]]
        }
        foreach direction {rise fall} {
            same [compare::bracket [compare::only $every $direction]] [compare::bracket [compare::only $halved $direction]] \
                "$direction bracket with the latest captures $latest"
        }
        if {[llength $halved] >= [llength $every]} {
            error "[llength $halved] probes against [llength $every] with the latest captures $latest"
        }
    }
}

test "compare stored: the setup arrival is probed first, and nothing else when it is missed" {
    storedcases::with_judge {rise 218 fall -1001} {
        set results [compare::coarse {} mxdfr]
    }
    same {rise -1000} [lrange $storedcases::probed 0 1] "first probe"
    same {-1000} [lmap {direction arrival} $storedcases::probed {
        if {$direction ne "fall"} continue
        set arrival
    }] "probes of the fall"
    fails {not captured and no earlier arrival} {
        compare::bracket [compare::only $results fall]
    }
    set saved $compare::coarse
    set compare::coarse {-600 -300 0 300}
    set failed [catch {compare::coarse {} mxdfr} message]
    set compare::coarse $saved
    if {!$failed || ![string match "*must start at the setup arrival of -1000 ps*" $message]} {
        error "coarse arrivals without the setup arrival gave \"$message\""
    }
}

test "compare stored: a probe from the stored state keeps its times in the probe's cycle" {
    set moments [compare::stored_times -1000]
    near 1.1 [dict get $moments edge] 1e-9 "edge after the store time"
    near 0.1 [dict get $moments move] 1e-9 "data move of the setup probe"
    near 4.05 [dict get $moments end] 1e-9 "end"
    compare::stored_times 2900
    fails {arrival -1001 ps is outside the probe's cycle} {
        compare::stored_times -1001
    }
    fails {arrival 2901 ps is outside the probe's cycle} {
        compare::stored_times 2901
    }
    set saved $compare::store
    set compare::store 4.4844
    compare::stored_times -1000
    set compare::store 4.4846
    set failed [catch {compare::stored_times -1000} message]
    set compare::store $saved
    if {!$failed || ![string match "*moves before the state stored at 4.4846 ns*" $message]} {
        error "a store time just after the setup probe's data move gave \"$message\""
    }
}

test "compare stored: the probe commands move the data at the arrival and measure from the edge" {
    set commands [compare::probe_commands [dict create direction fall arrival 37] latest_1 0.0234p 1.2]
    same "alter cload = 0.0234p" [lindex $commands 0] "load"
    regexp {alter @vdata\[pwl\] = \[ (.*) \]} [lindex $commands 1] -> points
    set points [lmap word $points {string trimright $word n}]
    same {0 1.2} [lrange $points 0 1] "old level"
    near 1.137 [expr {([lindex $points 2] + [lindex $points 4]) / 2}] 1e-9 "data move"
    same 0.0 [lindex $points end] "new level"
    same "tran 1p 4.05n 0 100p" [lindex $commands 3] "transient"
    same "meas tran qp_0 find v(q) at=1.05n" [lindex $commands 5] "old level before the edge"
    same "meas tran qs_0 max v(q) from=3.1n to=4.05n" [lindex $commands 6] "settled level"
    same "meas tran tq_0 when v(q)=0.6 fall=1 from=1.1n to=4.05n" [lindex $commands 7] "crossing"
}

test "compare stored: Q at the start of a probe holds the old level up to 10% of VDD" {
    set vdd $storedcases::vdd
    set tiny $storedcases::tiny
    set rise [dict create direction rise arrival -1000]
    set fall [dict create direction fall arrival -1000]
    set values [dict create q_start [expr {0.1 * $vdd}] qp_0 0 qs_0 $vdd tq_0 1.4e-9]
    near 300.0 [dict get [compare::stored_judge mxdfr $rise $values $vdd] clock_q] 1e-9 "CLK-to-Q of a rise"
    dict set values q_start [expr {0.1 * $vdd + $tiny}]
    fails {does not hold the old level 0} {
        compare::stored_judge mxdfr $rise $values $vdd
    }
    set values [dict create q_start [expr {0.9 * $vdd}] qp_0 $vdd qs_0 0 tq_0 1.4e-9]
    same 1 [dict get [compare::stored_judge mxdfr $fall $values $vdd] captured] "fall captured"
    dict set values q_start [expr {0.9 * $vdd - $tiny}]
    fails {does not hold the old level 1} {
        compare::stored_judge mxdfr $fall $values $vdd
    }
}

# Settings of a compare run on the stand-in ngspice
proc storedcases::settings {name args} {
    variable scratch
    variable fake
    set folder [file join $scratch $name]
    file mkdir $folder
    return [dict merge [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2 SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file normalize build/extracted/regcells_mxdfr_1.spice] REGCELLS_NGSPICE $fake \
        BENCH_FAKE_LATEST 100] $args]
}

test "compare stored: probes on the stand-in run in one session for each old level" {
    with_env [storedcases::settings sessions] {
        set folder $::env(SIGNOFF_DIR)
        set runs $bench::runs
        set results [compare::probe $folder mxdfr coarse [concat [compare::probes rise {-1000 0 100 101}] [compare::probes fall {-1000 101}]]]
        compare::finish $folder mxdfr
    }
    same {1 1 1 0 1 0} [lmap result $results {dict get $result captured}] "captures"
    same 3 [expr {$bench::runs - $runs}] "runs: the preparation and one session for each old level"
    near 200.0 [dict get [lindex $results 0] clock_q] 1e-6 "CLK-to-Q"
    same 0 [dict size $compare::sessions] "sessions left open"
    same 0 [dict size $compare::states] "states kept"
}

test "compare stored: a stored level up to 10% of VDD from its rail passes, and just past it fails" {
    with_env [storedcases::settings stored_good BENCH_FAKE_STORED {0.12 1.08}] {
        compare::probe $::env(SIGNOFF_DIR) dfrbp coarse [compare::probes rise {-1000}]
        compare::finish $::env(SIGNOFF_DIR) dfrbp
    }
    with_env [storedcases::settings stored_zero BENCH_FAKE_STORED {0.121 1.2}] {
        fails {dfrbp: Q is 10\.1% of VDD after the preparing edge, so the old level 0 was not stored} {
            compare::probe $::env(SIGNOFF_DIR) dfrbp coarse [compare::probes rise {-1000}]
        }
        compare::finish $::env(SIGNOFF_DIR) dfrbp
    }
    with_env [storedcases::settings stored_one BENCH_FAKE_STORED {0 1.079}] {
        fails {dfrbp: Q is 89\.9% of VDD after the preparing edge, so the old level 1 was not stored} {
            compare::probe $::env(SIGNOFF_DIR) dfrbp coarse [compare::probes fall {-1000}]
        }
        compare::finish $::env(SIGNOFF_DIR) dfrbp
    }
}

test "compare stored: a probe that starts away from the old level, or fails, is refused" {
    with_env [storedcases::settings start BENCH_FAKE_START 0.6] {
        fails {mxdfr: Q is 50\.0% of VDD at the start of the probe} {
            compare::probe $::env(SIGNOFF_DIR) mxdfr coarse [compare::probes rise {-1000}]
        }
        compare::finish $::env(SIGNOFF_DIR) mxdfr
    }
    with_env [storedcases::settings trouble BENCH_FAKE_TROUBLE 3] {
        fails {Timestep too small.*mxdfr_rise.sp} {
            compare::probe $::env(SIGNOFF_DIR) mxdfr coarse [compare::probes rise {-1000 0 50}]
        }
        compare::finish $::env(SIGNOFF_DIR) mxdfr
    }
    with_env [storedcases::settings missing BENCH_FAKE_GARBLE qp_0] {
        fails {"1\.2\.0e\+00" for qp_0, which is no number} {
            compare::probe $::env(SIGNOFF_DIR) mxdfr coarse [compare::probes fall {-1000}]
        }
        compare::finish $::env(SIGNOFF_DIR) mxdfr
    }
}

# Recorded kit pair

proc storedcases::case {name} {
    return [file normalize [file join tests cases bench_compare_kit_$name.txt]]
}

test "compare record: recorded figures are read back exactly, in the bench's order" {
    set record [compare::read_record [storedcases::case good]]
    set designs [dict get $record typ_1p20V_25C 0123456789abcdef0123456789abcdef]
    same {dfrbp dfrbpq} [dict keys $designs] "designs"
    foreach name {dfrbp dfrbpq} {
        same [compare::figure_names $name] [dict keys [dict get $designs $name]] "figures of $name"
    }
    same 1.4934567890000001 [dict get $designs dfrbp area_um2] "first figure"
    set text [compare::record_text typ_1p20V_25C 0123456789abcdef0123456789abcdef $designs]
    same [string trimleft [string map [list "# Kit pair figures for the compare tests" ""] [readfile [storedcases::case good]]]] \
        $text "record written again"
    same {} [compare::read_record [storedcases::case none]] "record of a missing file"
}

test "compare record: a garbled, misplaced, doubled, short or foreign record is refused" {
    fails {line 19: "dfrbp held1_fj 12\.3\.4" is no figure of the kit pair} {
        compare::read_record [storedcases::case garbled]
    }
    fails {line 2: a figure before the first corner} {
        compare::read_record [storedcases::case orphan]
    }
    fails {line 49: corner typ_1p20V_25C is recorded twice with one fingerprint} {
        compare::read_record [storedcases::case twice]
    }
    fails {the figures of dfrbpq at typ_1p20V_25C are ".*leak_q0_pw", not ".*leak_q0_pw leak_q1_pw"} {
        compare::read_record [storedcases::case missing]
    }
    fails {"mxdfr area_um2 .*" is no figure of the kit pair} {
        compare::read_record [storedcases::case unknown]
    }
}

# Copy what the fingerprint reads into a folder of its own
proc storedcases::inputs {name} {
    variable scratch
    set root [file join $scratch $name]
    file delete -force $root
    file mkdir [file join $root benches] [file join $root build extracted]
    foreach file {compare.tcl bench.tcl} {
        file copy [file join benches $file] [file join $root benches $file]
    }
    foreach cell {sg13g2_mux2_1 sg13g2_dfrbp_1 sg13g2_dfrbpq_1} {
        file copy [file join build extracted $cell.spice] [file join $root build extracted $cell.spice]
    }
    bench::writefile [file join $root header.spice] "* typ_1p20V_25C\n.temp 25\n"
    bench::writefile [file join $root .spiceinit] "set num_threads=1\n"
    return $root
}

proc storedcases::print {root} {
    set saved $bench::root
    set bench::root $root
    set failed [catch {
        with_env [list SIGNOFF_HEADER [file join $root header.spice] SPICE_USERINIT_DIR $root REGCELLS_NGSPICE ""] {
            compare::fingerprint
        }
    } result]
    set bench::root $saved
    if {$failed} {
        error $result
    }
    return $result
}

test "compare record: the fingerprint follows the header, the kit netlists and the bench code" {
    set inputs [storedcases::inputs print]
    set first [storedcases::print $inputs]
    same $first [storedcases::print $inputs] "fingerprint of the same inputs"

    # Leave out comments and the project's folder
    foreach {file line} {header.spice "* typ_1p20V_25C at another place" .spiceinit "setcs sourcepath = ( $sourcepath '/elsewhere' )"} {
        set fh [open [file join $inputs $file] a]
        puts $fh $line
        close $fh
    }
    same $first [storedcases::print $inputs] "fingerprint with a comment and another source path"

    # Follow every input
    set seen [list $first]
    foreach file {header.spice build/extracted/sg13g2_dfrbp_1.spice build/extracted/sg13g2_mux2_1.spice
            benches/compare.tcl benches/bench.tcl .spiceinit} {
        set fh [open [file join $inputs $file] a]
        puts $fh ".option changed=1"
        close $fh
        set print [storedcases::print $inputs]
        if {$print in $seen} {
            error "the fingerprint did not change with $file"
        }
        lappend seen $print
    }
}

# Run compare::main with stand-ins for the fingerprint and the simulations,
# and return the designs that were simulated and the output
proc storedcases::main {record print} {
    variable scratch
    variable simulated {}
    set folder [file join $scratch main]
    file delete -force $folder
    file mkdir $folder
    foreach proc {fingerprint timing energy} {
        rename ::compare::$proc ::compare::saved_$proc
    }
    proc ::compare::fingerprint {} [list return $print]
    proc ::compare::timing {folder name} {
        lappend storedcases::simulated $name
        set figures [dict create]
        foreach figure [compare::figure_names $name] {
            if {[string match *_ps $figure]} {
                dict set figures $figure 100.0
            }
        }
        return $figures
    }
    proc ::compare::energy {folder name} {
        set figures [dict create]
        foreach figure [compare::figure_names $name] {
            if {$figure ne "area_um2" && ![string match *_ps $figure]} {
                dict set figures $figure 10.0
            }
        }
        return $figures
    }
    set saved $compare::record
    set compare::record $record
    set failed [catch {
        with_env [list SIGNOFF_DIR $folder SIGNOFF_CORNER typ_1p20V_25C SIGNOFF_VDD 1.2] {
            set output [capture {compare::main}]
        }
    } message]
    set compare::record $saved
    foreach proc {fingerprint timing energy} {
        rename ::compare::$proc {}
        rename ::compare::saved_$proc ::compare::$proc
    }
    if {$failed} {
        error $message
    }
    return [list $simulated $output $folder]
}

# Collect what a script prints on stdout
proc storedcases::capture {script} {
    variable printed {}
    rename ::puts ::storedcases::real_puts
    proc ::puts {args} {
        if {[llength $args] == 1} {
            append storedcases::printed [lindex $args 0] \n
        } else {
            ::storedcases::real_puts {*}$args
        }
    }
    set failed [catch {uplevel 1 $script} message]
    rename ::puts {}
    rename ::storedcases::real_puts ::puts
    if {$failed} {
        error $message
    }
    return $printed
}

test "compare record: the kit pair is taken from a record with the same fingerprint" {
    lassign [storedcases::main [storedcases::case good] 0123456789abcdef0123456789abcdef] simulated output folder
    same {mxdfr mxdfr_d0} $simulated "simulated designs"
    foreach pattern {{^compare: kit pair from bench_compare_kit_good\.txt, recorded with the same inputs}
            {^dfrbp_area_um2 = 1\.493$} {^dfrbpq_leak_q1_pw = } {^mxdfr_clk_q_rise_ps_ratio = }} {
        if {![regexp -line $pattern $output]} {
            error "no line matches $pattern: [string range $output 0 600]"
        }
    }
    same 0 [file exists [file join $folder compare_kit.txt]] "record written"
}

test "compare record: another fingerprint or no record simulates the kit pair and writes its record" {
    lassign [storedcases::main [storedcases::case good] fedcba9876543210fedcba9876543210] simulated output folder
    same {dfrbp dfrbpq mxdfr mxdfr_d0} $simulated "simulated designs"
    if {![regexp -line {^compare: no kit pair in bench_compare_kit_good\.txt for fingerprint fedcba98} $output]} {
        error "no note of the simulation: [string range $output 0 400]"
    }
    set record [compare::read_record [file join $folder compare_kit.txt]]
    same {typ_1p20V_25C} [dict keys $record] "corner of the written record"
    same 100 [dict get $record typ_1p20V_25C fedcba9876543210fedcba9876543210 dfrbpq d_q_fall_ps] "a timing figure"
    lassign [storedcases::main [storedcases::case none] 0123456789abcdef0123456789abcdef] simulated
    same {dfrbp dfrbpq mxdfr mxdfr_d0} $simulated "simulated designs without a record"
}

test "compare record: a garbled record stops the bench" {
    fails {is no figure of the kit pair} {
        storedcases::main [storedcases::case garbled] 0123456789abcdef0123456789abcdef
    }
}
