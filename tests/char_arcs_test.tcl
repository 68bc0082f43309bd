# Arc collection and pool tests

namespace eval arccases {
    variable corner [corners::get typ_1p20V_25C]
    variable xor [dict create name xor2 kind combinational area 1 size {} footprint "" arcs {} \
        pins {A {direction input} B {direction input} Y {direction output function "A^B"}}]
}

# Results for every job of an arc, with the cases that a predicate picks taking twice as long
proc arccases::fake {description arc slow} {
    variable corner
    set vdd [dict get $corner vdd]
    set name [dict get $description name]
    set context [dict create cell $description corner $corner prefix $name netlist $name.spice]
    set results [dict create]
    foreach job [arcs::combinational::jobs $context $arc] {
        set case [dict get $job case]
        set factor [expr {[apply $slow $case] ? 2.0 : 1.0}]
        set rails [expr {[dict get $case output] eq "rise" ? [list 0 $vdd] : [list $vdd 0]}]
        set values [dict create]
        set column 1
        foreach point [dict get $job points] {
            dict set values $point [dict create delay [expr {$factor * $column * 1e-11}] \
                slew [expr {$factor * $column * 2e-11}] qsupply -1e-15 isupply 0 qinput -3e-15 iinput 0 \
                vstart [lindex $rails 0] vfinal [lindex $rails 1]]
            incr column
        }
        dict set results [dict get $job id] [dict create values $values job $job]
    }
    return [list $context $results]
}

# Results of the XOR's A to Y arc, with side state B=slow taking twice as long
proc arccases::results {slow} {
    variable xor
    return [fake $xor {kind combinational from A to Y} [list {case} "expr {\[dict get \$case side B\] == $slow}"]]
}

proc arccases::timing {contributions} {
    foreach item $contributions {
        if {[lindex $item 0] eq "pin" && [lindex $item 2 1] eq "timing"} {
            return [lindex $item 2]
        }
    }
    error "no timing group"
}

test "arcs: the slowest side state sets the delay, in either order" {
    foreach slow {0 1} {
        lassign [arccases::results $slow] context results
        set timing [arccases::timing [arcs::combinational::collect $context {kind combinational from A to Y} $results]]
        same non_unate [liberty::value $timing timing_sense] "timing_sense"
        foreach edge {rise fall} {
            set table [liberty::lookup [lindex [liberty::groups $timing cell_$edge] 0]]
            same 0.02 [lindex [dict get $table values] 0 0] "cell_$edge with B=$slow slow"
            set table [liberty::lookup [lindex [liberty::groups $timing ${edge}_transition] 0]]
            same 0.04 [lindex [dict get $table values] 0 0] "${edge}_transition with B=$slow slow"
        }
    }
}

test "arcs: an output that has not settled stops the collection" {
    lassign [arccases::results 1] context results
    set id [lindex [dict keys $results] 0]
    set point [lindex [dict keys [dict get $results $id values]] end]
    set rail [dict get $results $id values $point vfinal]
    dict set results $id values $point vfinal [expr {abs($rail - 0.0121)}]
    fails {output at the end is .* more than 1% of VDD} {
        arcs::combinational::collect $context {kind combinational from A to Y} $results
    }
}

test "pool: follow-up jobs run, and the first failure stops the rest" {
    set folder $harness::scratch/pool
    set good [file normalize tests/cases/char_point.log]
    set job [dict create id first label first deck "* first\n" points {1} measures {value} transients 1 \
        next {apply {{job values} {
            if {[dict get $values 1 value] != 1.5} {
                error "follow-up saw [dict get $values 1 value]"
            }
            return [list [dict create id second label second deck "* second\n" points {1} measures {value} transients 1]]
        }}}]
    with_env [list REGCELLS_NGSPICE "tclsh [file normalize tests/cases/char_fake_ngspice.tcl]" REGCELLS_FAKE_OUTPUT $good] {
        set done [pool::run [list $job] $folder -workers 2]
    }
    same {first second} [lsort [dict keys $done]] "jobs run"

    set broken [lmap id {a b c d} {dict create id $id label $id deck "* $id\n" points {1} measures {missing} transients 1}]
    with_env [list REGCELLS_NGSPICE "tclsh [file normalize tests/cases/char_fake_ngspice.tcl]" REGCELLS_FAKE_OUTPUT $good] {
        fails {^a: no missing at point 1} {pool::run $broken $folder -workers 1}
    }
    foreach id {b c d} {
        if {[file exists $folder/w1/$id.sp]} {
            error "job $id ran after the first failure"
        }
    }
}

test "pool: worker count must be a positive integer" {
    with_env {REGCELLS_JOBS 3} {same 3 [pool::workers]}
    with_env {REGCELLS_JOBS 0} {fails {positive integer} {pool::workers}}
    with_env {REGCELLS_JOBS two} {fails {positive integer} {pool::workers}}
}

# Read mux and NAND2 descriptions for the arcs that two- and three-input gates add
namespace eval arccases {
    variable mux [dict create name mux2 kind combinational area 1 size {} footprint "" arcs {} \
        pins {A0 {direction input} A1 {direction input} S {direction input} X {direction output function "(S & A1) | (!S & A0)"}}]
    variable nand [dict create name nand2 kind combinational area 1 size {} footprint "" arcs {} \
        pins {A {direction input} B {direction input} Y {direction output function "!(A & B)"}}]
}

# Results of one mux arc, with the cases that a predicate picks taking twice as long
proc arccases::mux_results {from slow} {
    variable mux
    return [fake $mux [list kind combinational from $from to X] $slow]
}

test "arcs: the select arc of a mux moves X only where A0 and A1 differ, in both senses" {
    set context [dict create cell $arccases::mux corner $arccases::corner prefix mux2 netlist mux2.spice]
    set found {}
    foreach case [arcs::combinational::cases $arccases::mux {kind combinational from S to X}] {
        lappend found [list [dict get $case side] [dict get $case input] [dict get $case output]]
    }
    same {{{A0 0 A1 1} rise rise} {{A0 0 A1 1} fall fall} {{A0 1 A1 0} rise fall} {{A0 1 A1 0} fall rise}} \
        $found "select cases"
}

test "arcs: a non-unate select arc takes its slower sense, in either order" {
    foreach {sense slow} {
        positive {{case} {expr {[dict get $case input] eq [dict get $case output]}}}
        negative {{case} {expr {[dict get $case input] ne [dict get $case output]}}}
    } {
        lassign [arccases::mux_results S $slow] context results
        set timing [arccases::timing [arcs::combinational::collect $context {kind combinational from S to X} $results]]
        same non_unate [liberty::value $timing timing_sense] "timing_sense, $sense sense slow"
        foreach edge {rise fall} {
            set table [liberty::lookup [lindex [liberty::groups $timing cell_$edge] 0]]
            same 0.02 [lindex [dict get $table values] 0 0] "cell_$edge, $sense sense slow"
            same 0.14 [lindex [dict get $table values] 0 6] "cell_$edge at the heaviest load, $sense sense slow"
        }
    }
}

test "arcs: a mux data arc takes the slower level of the other data pin, in either order" {
    foreach level {0 1} {
        lassign [arccases::mux_results A0 [list {case} "expr {\[dict get \$case side A1\] == $level}"]] context results
        foreach id [dict keys $results] {
            same 0 [dict get $results $id job case side S] "S while A0 moves X"
        }
        set timing [arccases::timing [arcs::combinational::collect $context {kind combinational from A0 to X} $results]]
        same positive_unate [liberty::value $timing timing_sense] "timing_sense, A1=$level slow"
        foreach edge {rise fall} {
            set table [liberty::lookup [lindex [liberty::groups $timing cell_$edge] 0]]
            same 0.02 [lindex [dict get $table values] 0 0] "cell_$edge, A1=$level slow"
        }
    }
}

test "leakage: a NAND2 reports the mean and its worst of four unequal states, in either order" {
    set context [dict create cell $arccases::nand corner $arccases::corner prefix nand2 netlist nand2.spice]
    set vdd [dict get $arccases::corner vdd]
    foreach order {{10e-12 20e-12 30e-12 80e-12} {80e-12 30e-12 20e-12 10e-12}} {
        set values [dict create]
        set index 0
        foreach state [function::states {A B}] power $order {
            set level [expr {[dict get $state A] && [dict get $state B] ? 0 : $vdd}]
            dict set values $index [dict create leakage $power out_y $level]
            incr index
        }
        set results [dict create nand2.leakage [dict create values $values]]
        set contributions [leakage::collect $context $results]
        same {cell {attr cell_leakage_power 35}} [lindex $contributions 0] "mean for $order"
        set worst [expr {[lindex $order 0] > [lindex $order 3] ? "!A&!B" : "A&B"}]
        same [list note "worst leakage state $worst, 80 pW"] [lindex $contributions end] "worst for $order"
    }
}
