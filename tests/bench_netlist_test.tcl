# Bench netlist copies

source benches/x2_hold.tcl

namespace eval netcases {
    variable scratch [file join $::root build benchwork tests netlist]
    variable schematic tests/fixtures/bench_schematic.spice
    variable extracted tests/cases/bench_extracted.spice
    file delete -force $scratch
    file mkdir $scratch
}

test "bench netlist: the cell is read with its continuation lines joined" {
    set lines [bench::subckt $netcases::extracted regcells_mxdfr_1]
    same ".ends regcells_mxdfr_1" [lindex $lines end] "last line"
    set joined [lsearch -inline [lrange $lines 1 end] {X7 *}]
    if {![string match "* w=0.42u l=0.30u pre_layout=0" $joined]} {
        error "X7 is \"$joined\", without its continuation line"
    }
}

test "bench netlist: a netlist without the cell is refused" {
    fails {holds no complete subcircuit regcells_nand2_1} {
        bench::subckt $netcases::extracted regcells_nand2_1
    }
}

test "bench netlist: X2 becomes the ninth port of a renamed copy" {
    set lines [bench::expose [bench::subckt $netcases::schematic regcells_mxdfr_1] X2 regcells_mxdfr_1_x2]
    same ".subckt regcells_mxdfr_1_x2 D0 D1 S CLK RESET_B Q VDD VSS X2" [lindex $lines 0] "header"
    same ".ends regcells_mxdfr_1_x2" [lindex $lines end] "last line"
}

test "bench netlist: X2 is found in the extracted form, where a device is also named X2" {
    set lines [bench::expose [bench::subckt $netcases::extracted regcells_mxdfr_1] X2 regcells_mxdfr_1_x2]
    same X2 [lindex [bench::words [lindex $lines 0]] end] "last port"
}

test "bench netlist: a layout without the X2 label is refused" {
    set lines [bench::subckt $netcases::schematic regcells_mxdfr_1]
    set renamed [lmap line $lines {regsub -all {\mX2\M} $line X2_1}]
    fails {X2 is no net of regcells_mxdfr_1} {
        bench::expose $renamed X2 regcells_mxdfr_1_x2
    }
}

test "bench netlist: a net that is a port already is refused" {
    fails {CLK is a port of regcells_mxdfr_1 already} {
        bench::expose [bench::subckt $netcases::schematic regcells_mxdfr_1] CLK copy
    }
}

test "bench netlist: the keeper is the only device removed from the schematic" {
    set lines [bench::subckt $netcases::schematic regcells_mxdfr_1]
    set kept [bench::drop_keeper $lines]
    same [expr {[llength $lines] - 1}] [llength $kept] "line count"
    if {[lsearch -glob $kept {XMP12 *}] >= 0} {
        error "XMP12 is still there"
    }
}

test "bench netlist: the keeper is found by its nets in the extracted form" {
    set kept [bench::drop_keeper [bench::subckt $netcases::extracted regcells_mxdfr_1]]
    if {[lsearch -glob $kept {X28 *}] >= 0} {
        error "X28, the keeper, is still there"
    }
    same 1 [expr {[lsearch -glob $kept {X29 *}] >= 0}] "X29 kept"
}

test "bench netlist: a netlist without a keeper is refused" {
    set lines [bench::drop_keeper [bench::subckt $netcases::schematic regcells_mxdfr_1]]
    fails {no keeper} {
        bench::drop_keeper $lines
    }
}

test "bench netlist: the capacitors on X2 add up, in either case and unit" {
    set lines [bench::subckt $netcases::extracted regcells_mxdfr_1]
    near 10.8e-16 [bench::net_capacitance $lines X2] 1e-9 "capacitance on X2"
    same 0.0 [bench::net_capacitance [bench::subckt $netcases::schematic regcells_mxdfr_1] X2] "schematic capacitance"
}

test "bench netlist: SPICE numbers are read with their scale" {
    near 4.0e-16 [bench::spice_number 0.4f] 1e-12 "0.4f"
    near 2.2e6 [bench::spice_number 2.2Meg] 1e-12 "2.2Meg"
    near 1.0e-3 [bench::spice_number 1m] 1e-12 "1m"
    fails {no SPICE number} {
        bench::spice_number 4..2f
    }
}

test "bench netlist: x2_hold writes a copy that holds X2 as a port" {
    set copy [file join $netcases::scratch copy.spice]
    x2_hold::netlist $netcases::extracted $copy
    set lines [bench::subckt $copy regcells_mxdfr_1_x2]
    same X2 [lindex [bench::words [lindex $lines 0]] end] "last port"
}
