# Flip-flop tests

arcs::require rising_edge
arcs::require clear
arcs::require hidden

namespace eval flopcases {
    variable corner [corners::get typ_1p20V_25C]
    variable flop [cell::load cells regcells_mxdfr_1]
    variable context [dict create cell $flop corner $corner prefix mxdfr netlist mxdfr.spice]
}

# Results for every job of an arc, with the cases that match a side state
# taking twice as long as the others
proc flopcases::results {kind arc slow} {
    variable corner
    variable context
    set vdd [dict get $corner vdd]
    set results [dict create]
    foreach job [arcs::${kind}::jobs $context $arc] {
        set values [dict create]
        foreach segment [dict get $job segments] {
            set column [expr {[dict get $segment column] + 1}]
            set case [dict get $segment case]
            set factor [expr {[dict get $case {*}[lindex $slow 0]] == [lindex $slow 1] ? 2.0 : 1.0}]
            set rails [expr {[dict get $case output] eq "rise" ? [list 0 $vdd] : [list $vdd 0]}]
            dict set values [dict get $segment point] [dict create delay [expr {$factor * $column * 1e-11}] \
                slew [expr {$factor * $column * 2e-11}] qsupply -1e-15 isupply 0 qinput -3e-15 iinput 0 \
                vstart [lindex $rails 0] vfinal [lindex $rails 1]]
        }
        dict set results [dict get $job id] [dict create values $values job $job]
    }
    return $results
}

proc flopcases::timing {contributions related} {
    foreach item $contributions {
        if {[lindex $item 0] eq "pin" && [lindex $item 2 1] eq "timing" && [liberty::value [lindex $item 2] related_pin] eq $related} {
            return [lindex $item 2]
        }
    }
    error "no timing group for $related"
}

test "flop: description of regcells_mxdfr_1" {
    set flop $flopcases::flop
    same sequential [dict get $flop kind]
    same {D0 D1 S CLK RESET_B Q VDD VSS} [cell::ports $flop]
    same {IQ IQN (S&D1)|(!S&D0) CLK !RESET_B} [lmap key {state inverted next_state clocked_on clear} {dict get $flop ff $key}]
    same {D0 D1 S} [flop::data $flop]
    same {RESET_B 0} [flop::clear $flop]
    same {0.0186 0.0966 0.174 0.3294 0.6408} [library::pin_axis $flop CLK]
    same $library::slews [library::pin_axis $flop RESET_B]
    same {{D0 0 D1 1 S 1} {D0 1 D1 0 S 0} {D0 1 D1 1 S 0} {D0 1 D1 1 S 1}} [flop::states $flop 1]
    same {D0 1 D1 0 S 0} [flop::prior $flop {D0 0 D1 0 S 0}]
    same {D0 0 D1 1 S 1} [flop::prior $flop {D0 0 D1 0 S 1}]
}

test "flop: malformed descriptions are refused" {
    set folder tests/cases/char_bad
    fails {a combinational cell has no ff} {cell::load $folder ff_on_inverter}
    fails {a sequential cell needs an ff} {cell::load $folder no_ff}
    fails {max_transition 0.6409 is not on the slew index} {cell::load $folder off_index}
    fails {reads D, which is no state of the ff} {cell::load $folder output_reads_input}
    fails {-clear is missing} {cell::load $folder no_clear}
}

test "flop: the clock axis stops at max_transition, also just past it" {
    same {0.0186 0.0966 0.174 0.3294 0.6408} [library::axis 0.6408]
    same {0.0186 0.0966 0.174 0.3294 0.6408} [library::axis 0.64080001]
    same {0.0186 0.0966 0.174 0.3294 0.6408 1.263} [library::axis 1.263]
    fails {0.6409 is not on the slew index} {library::axis 0.6409}
    fails {0.01 is not on the slew index} {library::axis 0.01}
    set slews {}
    foreach job [arcs::rising_edge::jobs $flopcases::context {kind rising_edge from CLK to Q}] {
        if {![regexp {slew ([0-9.]+) ns} [lindex [split [dict get $job deck] \n] 0] -> slew]} {
            error "no slew in the title of [dict get $job id]"
        }
        lappend slews $slew
    }
    same {0.0186 0.0966 0.174 0.3294 0.6408} [lsort -unique -real $slews] "slews of the CLK decks"
    same 5 [llength $slews] "CLK deck count"
}

test "flop: the slowest select state sets the CLK-to-Q delay, in either order" {
    foreach slow {0 1} {
        set results [flopcases::results rising_edge {kind rising_edge from CLK to Q} [list {side S} $slow]]
        set contributions [arcs::rising_edge::collect $flopcases::context {kind rising_edge from CLK to Q} $results]
        set timing [flopcases::timing $contributions CLK]
        same {non_unate rising_edge} [lmap key {timing_sense timing_type} {liberty::value $timing $key}]
        foreach edge {rise fall} {
            set table [liberty::lookup [lindex [liberty::groups $timing cell_$edge] 0]]
            same {0.0186 0.0966 0.174 0.3294 0.6408} [dict get $table index_1] "cell_$edge index_1"
            same {0.02 0.04 0.06 0.08 0.1 0.12 0.14} [lindex [dict get $table values] 4] "cell_$edge with S=$slow slow"
            set table [liberty::lookup [lindex [liberty::groups $timing ${edge}_transition] 0]]
            same 0.04 [lindex [dict get $table values] 0 0] "${edge}_transition with S=$slow slow"
        }
    }
}

test "flop: the slower clock level sets the clear delay, in either order" {
    foreach slow {0 1} {
        set results [flopcases::results clear {kind clear from RESET_B to Q} [list clock $slow]]
        set contributions [arcs::clear::collect $flopcases::context {kind clear from RESET_B to Q} $results]
        set timing [flopcases::timing $contributions RESET_B]
        same {positive_unate clear} [lmap key {timing_sense timing_type} {liberty::value $timing $key}]
        same {} [liberty::groups $timing cell_rise] "cell_rise of the clear"
        set table [liberty::lookup [lindex [liberty::groups $timing cell_fall] 0]]
        same $library::slews [dict get $table index_1] "cell_fall index_1"
        same 0.02 [lindex [dict get $table values] 6 0] "cell_fall with CLK=$slow slow"
    }
}

test "flop: a Q that has not settled before the clock edge stops the collection" {
    set results [flopcases::results rising_edge {kind rising_edge from CLK to Q} {{side S} 0}]
    set id [lindex [dict keys $results] end]
    dict set results $id values l6.c5 vstart 0.6
    fails {D0=0 D1=0 S=1 fall slew 0.6408 load 0.3: output before the edge is 0.6 V} {
        arcs::rising_edge::collect $flopcases::context {kind rising_edge from CLK to Q} $results
    }
}

test "flop: a CLK-to-Q run in which Q never switches stops the characteriser" {
    set context [dict replace $flopcases::context netlist [file normalize tests/cases/char_stuck/regcells_mxdfr_1.spice]]
    set job [lindex [arcs::rising_edge::jobs $context {kind rising_edge from CLK to Q}] 0]
    set folder [file normalize $harness::scratch/stuck]
    deck::spiceinit $folder
    with_env [list SPICE_USERINIT_DIR $folder] {
        fails {CLK>Q slew 0.0186: ngspice reported: .*meas tran delay .* failed!} {pool::run [list $job] $folder -workers 1}
    }
}

test "flop: hidden power cases keep Q still" {
    set flop $flopcases::flop
    same {{stored 0 data {D0 0 D1 0 S 0} rest 1 away fall}} [arcs::hidden::cases $flop {kind hidden from RESET_B}]
    same {0 1} [lmap case [arcs::hidden::cases $flop {kind hidden from CLK}] {dict get $case stored}]
    same {rise fall} [lmap case [arcs::hidden::cases $flop {kind hidden from D1}] {dict get $case away}]
    same {!Q Q} [lmap stored {0 1} {arcs::hidden::when $flop $stored}]
    fails {E is no input} {arcs::hidden::cases $flop {kind hidden from E}}
}

test "flop: leakage states hold the stored level, except where the clear is low" {
    set states [leakage::stored_states $flopcases::flop]
    same 48 [llength $states] "state count"
    set conditions [lmap item $states {leakage::when $flopcases::flop {*}$item}]
    same "!D0&!D1&!S&!CLK&!RESET_B&!Q" [lindex $conditions 0]
    same "!D0&!D1&!S&!CLK&RESET_B&!Q" [lindex $conditions 1]
    same "!D0&!D1&!S&!CLK&RESET_B&Q" [lindex $conditions 2]
    if {[lsearch -glob $conditions *!RESET_B&Q] >= 0} {
        error "a state holds Q high with the clear asserted"
    }
}

test "flop: preparation clears, releases and stores with one pulse" {
    set prepared [flop::prepare $flopcases::flop {D0 1 D1 0 S 0} 0.3]
    same {D0 1 D1 0 S 0 CLK 0 RESET_B 0} [dict get $prepared levels]
    same 1 [dict get $prepared stored]
    near [expr {0.5e-9 + 3e-9 + 12e-9}] [dict get $prepared ready] 1e-9 "ready after Q settles"
    set kept [flop::prepare $flopcases::flop {D0 0 D1 0 S 0} 0.3 1]
    near 2e-9 [dict get $kept ready] 1e-9 "ready when Q stays low"
    same 2 [llength [dict get $kept ramps]] "ramps with the clock kept high"
    set line [deck::waveform CLK 0 {{5e-10 3.1e-11 1.2} {1.5e-09 3.1e-11 0}}]
    same "vclk clk 0 pwl(0 0 5e-10 0 5.31e-10 1.2 1.5e-09 1.2 1.531e-09 0)" $line
    fails {starts before the one before it ends} {deck::waveform CLK 0 {{5e-10 1e-9 1.2} {1e-09 3.1e-11 0}}}
}

test "verilog: flip-flop model with clear from a small library" {
    set out $harness::scratch/small_ff.v
    exec tclsh char/verilog.tcl tests/cases/char_small_ff.lib $out
    set text [readfile $out]
    foreach wanted {
        "module small_mxdfr (Q, D0, D1, S, CLK, RESET_B);"
        "\treg IQ;"
        "\talways @(posedge CLK or negedge RESET_B)"
        "\t\tif (~(RESET_B))"
        "\t\t\tIQ <= 1'b0;"
        "\t\telse\n\t\t\tIQ <= (((S & D1)) | ((~(S) & D0)));"
        "\tbuf (Q, IQ);"
        "\t\t(posedge CLK => (Q : (((S & D1)) | ((~(S) & D0))))) = (0.312, 0.274);"
        "\t\t(negedge RESET_B => (Q : 1'b0)) = (0.145, 0.145);"
    } {
        if {[string first $wanted $text] < 0} {
            error "no \"$wanted\" in $out"
        }
    }
    if {[string first IQN $text] >= 0} {
        error "IQN is declared, where no output reads it"
    }
    exec iverilog -g2012 -o $harness::scratch/small_ff.vvp $out tests/cases/char_ff_bench.v
    set output [exec vvp -n $harness::scratch/small_ff.vvp]
    if {![regexp {bench: 0 errors} $output]} {
        error "bench output: $output"
    }
}

test "flop: inner nets of the schematic and the extracted inverter" {
    set nets [cell::nets $flopcases::flop tests/fixtures/regcells_mxdfr_1.schematic.spice]
    same 19 [llength $nets] "net count"
    foreach net {ckn ckp clkb sb x1 x1b x2 qb qi} {
        if {$net ni $nets} {
            error "no net $net among $nets"
        }
    }
    same {} [cell::nets [cell::load cells regcells_inv_1] tests/fixtures/regcells_inv_1.extracted.spice]
}

test "flop: the leakage points start from the node voltages of their states" {
    set context [dict replace $flopcases::context netlist tests/fixtures/regcells_mxdfr_1.schematic.spice]
    set jobs [leakage::jobs $context]
    same {mxdfr.leakage.q0.c0 mxdfr.leakage.q0.c1 mxdfr.leakage.q1.c0 mxdfr.leakage.q1.c1} \
        [lsort [lmap job $jobs {dict get $job id}]] "state transients"
    same 48 [llength [concat {*}[lmap job $jobs {dict get $job points}]]] "states over all transients"
    foreach job $jobs {
        if {[dict get $job id] eq "mxdfr.leakage.q1.c0"} {
            break
        }
    }
    same 2 [lindex [dict get $job points] 0] "first state with a stored one"

    # Give each state its own voltages and check that each point takes its own
    set values [dict create]
    foreach index [dict get $job points] {
        foreach measure [dict get $job measures] {
            dict set values $index $measure [expr {[string range $measure 1 end] / 100.0 + $index / 1000.0}]
        }
    }
    set points [{*}[dict get $job next] $job $values]
    same [llength [dict get $job points]] [llength $points] "operating points"
    set point [lindex $points 0]
    same "mxdfr.leakage.2" [dict get $point id]
    set deck [dict get $point deck]
    foreach wanted {"vreset_b reset_b 0 dc 1.2" "vclk clk 0 dc 0" "v(xdut.ckn)=0.002 v(xdut.ckp)=0.012" "v(q)=0.192\n" "\nop\n"} {
        if {[string first $wanted $deck] < 0} {
            error "no \"$wanted\" in the operating point deck"
        }
    }
    same {leakage out_q} [dict get $point measures]
    set last [lindex $points end]
    if {[string first "v(xdut.ckn)=[deck::number [expr {[lindex [dict get $job points] end] / 1000.0}]]" [dict get $last deck]] < 0} {
        error "the last operating point does not start from its own state"
    }
}

test "flop: jobs that follow in a search belong to the cell of the first" {
    set folder $harness::scratch/follow
    set point [dict create label point deck "* point\n" points {1} measures {value} transients 0]
    set first [own mxdfr [dict create id state label state deck "* state\n" points {1} measures {value} transients 1 \
        next [list apply {{point job values} {list [dict set point id point]}} $point]]]
    with_env [list REGCELLS_NGSPICE "tclsh [file normalize tests/cases/char_fake_ngspice.tcl]" \
            REGCELLS_FAKE_OUTPUT [file normalize tests/cases/char_point.log]] {
        set done [pool::run [list $first] $folder -workers 1]
    }
    same {mxdfr mxdfr} [lmap id {state point} {dict get $done $id job cell}] "cells of the two jobs"
    set line [lindex [log_lines typ [list [dict create name mxdfr kind sequential]] $done {}] end-1]
    if {![string match "summary mxdfr typ: 1 transients, 2 decks, *" $line]} {
        error "summary line \"$line\""
    }
}

# Replay the ramps of a train: the level stored before and after each clock
# rise, and the time of the last data ramp before it
proc flopcases::replay {description train} {
    set clock [flop::clock $description]
    lassign [flop::clear $description] clear active
    set levels [dict get $train levels]
    set stored 0
    set last_data 0
    set fallen 0
    set edges {}
    foreach ramp [lsort -real -index 1 [dict get $train ramps]] {
        lassign $ramp pin start duration level
        if {$pin eq $clock && $level == 1 && [dict get $levels $clear] != $active} {
            set data [dict filter $levels key {*}[flop::data $description]]
            set after [function::evaluate [dict get $description ff next_state] $data]
            lappend edges [dict create time $start before $stored after $after data $data last_data $last_data \
                fallen $fallen]
            set stored $after
        } elseif {$pin eq $clock && $level == 0} {
            set fallen [expr {$start + $duration}]
        } elseif {$pin eq $clear && $level == $active} {
            set stored 0
        } elseif {$pin in [flop::data $description]} {
            set last_data $start
        }
        dict set levels $pin $level
    }
    return $edges
}

# Check that each measured clock edge of a train captures its case from the other level
proc flopcases::check_train {description train setup} {
    set edges [replay $description $train]
    foreach segment [dict get $train segments] {
        set case [dict get $segment case]
        set match {}
        foreach edge $edges {
            if {abs([dict get $edge time] - [dict get $segment edge]) < 1e-15} {
                set match $edge
            }
        }
        if {![dict size $match]} {
            error "no clock rise at the edge of [flop::label [dict get $case side]]"
        }
        same [dict get $case side] [dict get $match data] "data at the edge"
        same [dict get $case stored] [dict get $match after] "level stored by [flop::label [dict get $case side]]"
        same [expr {![dict get $case stored]}] [dict get $match before] "level held before [flop::label [dict get $case side]]"
        if {[dict get $segment edge] - [dict get $match last_data] < $setup - 1e-3 * $setup} {
            error "data of [flop::label [dict get $case side]] moves [dict get $match last_data] s, less than $setup s before its edge"
        }
        if {[dict get $segment edge] - [dict get $match fallen] < 0.999 * $arcs::rising_edge::low} {
            error "the clock is low for less than $arcs::rising_edge::low s before [flop::label [dict get $case side]]"
        }
    }
    return [llength $edges]
}

test "flop: each edge of a CLK train captures its case from the other level" {
    set flop $flopcases::flop
    set cases [arcs::rising_edge::order $flop [arcs::rising_edge::cases $flop {kind rising_edge from CLK to Q}]]
    same {0 5 1 4 2 6 3 7} [lmap case $cases {dict get $case number}] "case order"
    foreach load {0.001 0.3} {
        set train [arcs::rising_edge::train $flop $cases 0.6408 $load 1e-9]
        same 12 [flopcases::check_train $flop $train 1e-9] "clock rises with $load pF"
        set segment [lindex [dict get $train segments] 3]
        near [expr {0.6408e-9 / 0.6 + [flop::settling $load]}] \
            [expr {[dict get $segment stop] - [dict get $segment edge]}] 1e-9 "window with $load pF"
    }
}

test "flop: an AND front end stores a one between two of its zero cases" {
    set flop [cell::load tests/cases/char_train and_ff]
    set cases [arcs::rising_edge::order $flop [arcs::rising_edge::cases $flop {kind rising_edge from CLK to Q}]]
    same {rise fall fall fall} [lmap case $cases {dict get $case output}] "case order"
    same {A 1 B 1} [flop::prior $flop {A 0 B 0}] "prior state with two pins flipped"
    set train [arcs::rising_edge::train $flop $cases 0.0186 0.0234 1e-9]
    same 7 [flopcases::check_train $flop $train 1e-9] "clock rises with three extra captures"
    same 4 [llength [dict get $train segments]] "measured edges"
}

test "flop: each clear of a RESET_B train finds a stored one and its clock level" {
    set flop $flopcases::flop
    set cases [arcs::clear::cases $flop {kind clear from RESET_B to Q}]
    set train [arcs::clear::train $flop $cases 2.5074 0.3]
    set edges [flopcases::replay $flop $train]
    same {1 1} [lmap edge $edges {dict get $edge after}] "levels stored before each clear"
    set clock 0
    foreach segment [dict get $train segments] {
        set high 0
        foreach ramp [lsort -real -index 1 [dict get $train ramps]] {
            lassign $ramp pin start duration level
            if {$pin eq "CLK" && $start <= [dict get $segment edge]} {
                set high $level
            }
        }
        same [dict get $segment case clock] $high "CLK at the clear with CLK=[dict get $segment case clock]"
        if {[dict get $segment edge] < [lindex [lsort -real [lmap edge $edges {dict get $edge time}]] $clock] + [flop::settling 0.3]} {
            error "the clear comes before Q settles from the capture"
        }
        incr clock
    }
}

test "flop: the train check fails on an edge that captures another case" {
    set flop $flopcases::flop
    set cases [arcs::rising_edge::order $flop [arcs::rising_edge::cases $flop {kind rising_edge from CLK to Q}]]
    set train [arcs::rising_edge::train $flop $cases 0.0186 0.001 1e-9]
    set segments [dict get $train segments]
    set first [dict get [lindex $segments 0] case]
    lset segments 0 [dict replace [lindex $segments 0] case [dict get [lindex $segments 2] case]]
    lset segments 2 [dict replace [lindex $segments 2] case $first]
    dict set train segments $segments
    fails {data at the edge is} {flopcases::check_train $flop $train 1e-9}
}

test "flop: hidden power groups come in the order of the stored levels, whichever job ends first" {
    set arc {kind hidden from D0}
    set vdd [dict get $flopcases::corner vdd]
    set results [dict create]
    foreach job [arcs::hidden::jobs $flopcases::context $arc] {
        set stored [dict get $job case stored]
        set values [dict create]
        foreach window [dict get $job windows] {
            set point [dict create qaway [expr {-1e-15 * (1 + $stored)}] raway 0 qback -2e-16 rback 0 \
                caway -3e-15 jaway 0 cback 3e-15 jback 0]
            foreach phase {before away back} {
                dict set point v${phase}_q [expr {$stored * $vdd}]
            }
            dict set values s[dict get $window slew] $point
        }
        dict set results [dict get $job id] [dict create values $values job $job]
    }
    set forward [arcs::hidden::collect $flopcases::context $arc $results]
    set reversed [dict create]
    foreach id [lreverse [dict keys $results]] {
        dict set reversed $id [dict get $results $id]
    }
    same $forward [arcs::hidden::collect $flopcases::context $arc $reversed] "groups with the jobs reversed"
    set groups [lmap item $forward {expr {[lindex $item 0] eq "pin" ? [liberty::value [lindex $item 2] when] : [continue]}}]
    same {!Q Q} $groups "when of each group"
    dict unset results [lindex [dict keys $results] 0]
    fails {nothing was measured when} {arcs::hidden::collect $flopcases::context $arc $results}
}

test "flop: a CLK deck runs every load, each later one altering the waveforms and the load" {
    set job [lindex [arcs::rising_edge::jobs $flopcases::context {kind rising_edge from CLK to Q}] 0]
    set deck [dict get $job deck]
    set count [llength $library::loads]
    same $count [regexp -all -line {^tran } $deck] "transients"
    same $count [dict get $job transients] "transients counted"
    same [expr {$count - 1}] [regexp -all -line {^alter @vclk\[pwl\] = \[ } $deck] "later clock waveforms"
    same [expr {$count - 1}] [regexp -all -line {^alter cload_q } $deck] "later loads"
    same 1 [regexp -all -line {^cload_q q 0 1e-15$} $deck] "first load"
    regexp -line {^tran \S+ (\S+) } $deck -> first
    set last [lindex [regexp -all -inline -line {^tran \S+ (\S+) } $deck] end]
    if {$last <= $first} {
        error "the train at 0.3 pF stops at $last s, no later than the one at 1 fF at $first s"
    }
    set segments [dict get $job segments]
    same [list 0 [expr {$count - 1}]] [lmap segment [list [lindex $segments 0] [lindex $segments end]] {dict get $segment column}] \
        "loads of the first and last segment"
    same [lmap segment $segments {dict get $segment point}] [dict get $job points] "points of the segments"
    if {![string match l0.c* [lindex [dict get $job points] 0]]} {
        error "first point [lindex [dict get $job points] 0]"
    }
}
