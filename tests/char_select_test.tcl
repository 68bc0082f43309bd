# Select-to-X delay of the read mux against a deck written by hand

namespace eval selectcases {
    variable netlist [file normalize build/extracted/regcells_rmux2_1.spice]
    variable library lib/regcells_typ_1p20V_25C.lib
}

# Run one deck with S rising at 1 ns and falling at 4 ns, and return the two
# delays from S to X at half the supply, in ps
proc selectcases::run {folder a0 a1} {
    variable netlist
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set ramp [expr {0.0186e-9 / 0.6}]
    set deck [file join $folder select_$a0$a1.spice]
    set fh [open $deck w]
    puts $fh "* regcells_rmux2_1 S to X with A0=$a0 A1=$a1, tt
.lib $models mos_tt
.temp 25
.include \"$netlist\"
xmux a0 a1 s x vdd vss regcells_rmux2_1
vvdd vdd 0 1.2
vvss vss 0 0
va0 a0 0 [expr {1.2 * $a0}]
va1 a1 0 [expr {1.2 * $a1}]
vs s 0 pwl(0 0 1n 0 [expr {1e-9 + $ramp}] 1.2 4n 1.2 [expr {4e-9 + $ramp}] 0)
cx x 0 108f
.tran 0.1p 7n 0 1p
.meas tran up trig v(s) val=0.6 rise=1 targ v(x) val=0.6 cross=1
.meas tran down trig v(s) val=0.6 fall=1 targ v(x) val=0.6 cross=2
.end"
    close $fh
    set log [exec ngspice -b $deck 2>@1]
    set delays {}
    foreach name {up down} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "[file tail $deck]: no $name delay in ngspice's output"
        }
        lappend delays [expr {$value * 1e12}]
    }
    return $delays
}

test "select: S-to-X delay at tt matches a deck written by hand" {
    if {![file exists $selectcases::netlist]} {
        error "$selectcases::netlist is missing: run make extract"
    }
    set folder [file normalize $harness::scratch/select]
    file mkdir $folder
    set fh [open [file join $folder .spiceinit] w]
    puts $fh "set num_threads=1\nset ng_nomodcheck"
    foreach file [lsort [glob -directory [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi] *.osdi]] {
        puts $fh "osdi $file"
    }
    close $fh

    # Raise S with A1 high to raise X and with A0 high to lower it, and back
    with_env [list SPICE_USERINIT_DIR $folder] {
        lassign [selectcases::run $folder 0 1] rise_up fall_down
        lassign [selectcases::run $folder 1 0] fall_up rise_down
    }
    set hand [dict create rise [expr {max($rise_up, $rise_down)}] fall [expr {max($fall_up, $fall_down)}]]
    puts [format "      by hand: X rise %.1f / %.1f ps, X fall %.1f / %.1f ps" $rise_up $rise_down $fall_up $fall_down]

    # Take the Liberty entry at 18.6 ps and 108 fF, where rise and fall differ by a third
    set library [liberty::read [readfile $selectcases::library]]
    set verilog::templates [verilog::templates $library]
    set cell [lindex [liberty::groups $library cell regcells_rmux2_1] 0]
    set pin [lindex [liberty::groups $cell pin X] 0]
    set timing ""
    foreach group [liberty::groups $pin timing] {
        if {[liberty::value $group related_pin] eq "S"} {
            set timing $group
        }
    }
    if {$timing eq ""} {
        error "$selectcases::library has no timing of X related to S"
    }
    same non_unate [liberty::value $timing timing_sense] "timing_sense of S"
    foreach edge {rise fall} {
        set table [lindex [liberty::groups $timing cell_$edge] 0]
        set point [dict create input_net_transition 0.0186 total_output_net_capacitance 0.108]
        set entry [expr {1000 * [verilog::pick $table $point "S to X cell_$edge"]}]
        puts [format "      cell_%s: %.1f ps in the library, %.1f ps by hand" $edge $entry [dict get $hand $edge]]
        near [dict get $hand $edge] $entry 0.03 "cell_$edge of S to X"
    }
}
