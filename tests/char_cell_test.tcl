# Cell description tests

test "cells: every description in cells/ loads" {
    set found {}
    foreach path [lsort [glob cells/*/*.char.tcl]] {
        set name [file tail [file dirname $path]]
        set description [cell::load cells $name]
        lappend found $name [dict get $description kind]
    }
    same [list {*}{regcells_buf_2 combinational regcells_fill_1 filler regcells_fill_2 filler regcells_fill_4 filler
        regcells_inv_1 combinational regcells_mxdfr_1 sequential regcells_nand2_1 combinational
        regcells_nor2_1 combinational regcells_rmux2_1 combinational regcells_tap_1 tap}] $found
}

test "cells: inverter pins, ports and areas" {
    set inverter [cell::load cells regcells_inv_1]
    same {A Y VDD VSS} [cell::ports $inverter]
    same A [cell::inputs $inverter]
    same Y [cell::outputs $inverter]
    same 4.8384 [dict get $inverter area]
    same 3.2256 [dict get [cell::load cells regcells_tap_1] area]
    same {VDD VSS} [cell::ports [cell::load cells regcells_fill_4]]
}

test "cells: malformed descriptions are refused" {
    set folder tests/cases/char_bad
    fails {area 1.7 is not 0.48 x 3.36} {cell::load $folder area_mismatch}
    fails {kind is one of} {cell::load $folder unknown_kind}
    fails {reads B, which is no input} {cell::load $folder stray_input}
    fails {arc kind teleport is unknown} {cell::load $folder unknown_arc}
    fails {no area} {cell::load $folder no_area}
    fails {no signal pins} {cell::load $folder filler_pins}
    fails {invalid command name "exec"} {cell::load $folder script_error}
    fails {has no description} {cell::load $folder absent}
}

test "cells: netlist ports must follow the description" {
    set inverter [cell::load cells regcells_inv_1]
    file mkdir $harness::scratch/netlists
    file copy -force tests/fixtures/regcells_inv_1.extracted.spice $harness::scratch/netlists/regcells_inv_1.spice
    same $harness::scratch/netlists/regcells_inv_1.spice [cell::netlist $inverter $harness::scratch/netlists]
    fails {ports "Y A VDD VSS", the description gives "A Y VDD VSS"} {cell::netlist $inverter tests/cases/char_netlists}
    fails {has no netlist} {cell::netlist $inverter tests/cases}
}

test "arcs: side states that let the related pin through" {
    set nand [dict create name nand kind combinational pins {A {direction input} B {direction input} Y {direction output function "!(A&B)"}}]
    set cases [arcs::combinational::cases $nand {kind combinational from A to Y}]
    same {{side {B 1} input rise output fall} {side {B 1} input fall output rise}} $cases
    set xor [dict create name xor kind combinational pins {A {direction input} B {direction input} Y {direction output function "A^B"}}]
    same 4 [llength [arcs::combinational::cases $xor {kind combinational from A to Y}]]
    set tie [dict create name tie kind combinational pins {A {direction input} Y {direction output function "A|!A"}}]
    fails {never moves it} {arcs::combinational::cases $tie {kind combinational from A to Y}}
}
