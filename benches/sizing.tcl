# Sizing sweeps of regcells_mxdfr_1

set root [file dirname [file dirname [file normalize [info script]]]]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set netlist [file join $root build extracted regcells_mxdfr_1.spice]
set work [file join $root build sizing]

array set corners {
    typ_1p20V_25C {tt 1.2 25}
    slow_1p08V_125C {ss 1.08 125}
    fast_1p32V_m40C {ff 1.32 -40}
}

# Devices are picked by gate net, by a drain or source net and by type.
# Each change is {gate node type parameter value}.
array set variants {
    delay_l030 {{ckp ckd1 pmos l 0.30u} {ckp ckd1 nmos l 0.30u} {ckd1 ckd2 pmos l 0.30u}
        {ckd1 ckd2 nmos l 0.30u} {ckd2 clkb pmos l 0.30u} {ckd2 clkb nmos l 0.30u}}
    delay_l050 {{ckp ckd1 pmos l 0.50u} {ckp ckd1 nmos l 0.50u} {ckd1 ckd2 pmos l 0.50u}
        {ckd1 ckd2 nmos l 0.50u} {ckd2 clkb pmos l 0.50u} {ckd2 clkb nmos l 0.50u}}
    x1b_p064 {{x1 x1b pmos w 0.64u}}
    drawn {}
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write a copy of the netlist with some device sizes changed
proc variant_netlist {changes path} {
    global netlist
    set lines {}
    set hits 0
    foreach line [split [read_file $netlist] "\n"] {
        if {[string match X* $line]} {
            set words [split [regsub -all {\s+} [string trim $line] " "] " "]
            lassign $words name drain gate source body model
            foreach change $changes {
                lassign $change on node type key value
                if {$gate eq $on && $node in [list $drain $source] && [string match *$type $model]} {
                    set words [lmap word $words {
                        expr {[string match $key=* $word] ? "$key=$value" : $word}
                    }]
                    incr hits
                }
            }
            set line [join $words " "]
        }
        lappend lines $line
    }
    if {[llength $changes] && $hits < [llength $changes]} {
        error "only $hits devices matched [llength $changes] changes"
    }
    write_file $path [join $lines "\n"]
}

# Capture ones and zeros through both inputs and report each step of a one
proc deck {corner netlist_path} {
    global pdk corners
    lassign $corners($corner) process vdd temp
    return [string map [list @PDK@ $pdk @P@ $process @VDD@ $vdd @T@ $temp @NET@ $netlist_path] {* capture sweep
.lib @PDK@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_@P@
.include @NET@
.temp @T@
Vdd VDD 0 @VDD@
Vss VSS 0 0
Vclk CLK 0 pulse(0 @VDD@ 1n 50p 50p 0.95n 2n)
Vs S 0 pwl(0 0 8.5n 0 8.55n @VDD@)
Vd0 D0 0 pwl(0 0 2.5n 0 2.55n @VDD@ 6.5n @VDD@ 6.55n 0)
Vd1 D1 0 pwl(0 0 10.5n 0 10.55n @VDD@ 14.5n @VDD@ 14.55n 0)
Vr RESET_B 0 pwl(0 0 0.5n 0 0.55n @VDD@)
Xdut D0 D1 S CLK RESET_B Q VDD VSS regcells_mxdfr_1
Cl Q 0 23.4f
.control
tran 2p 18n
foreach at 2.9n 4.9n 6.9n 8.9n 10.9n 12.9n 14.9n 16.9n
  meas tran q_$at find v(q) at=$at
end
meas tran t_clk when v(clk)=@VDD@/2 rise=2
meas tran t_x1 when v(xdut.x1)=@VDD@/2 fall=1
meas tran t_x1b when v(xdut.x1b)=@VDD@/2 rise=1
meas tran t_qb when v(xdut.qb)=@VDD@/2 fall=1
meas tran t_q when v(q)=@VDD@/2 rise=1
.endc
.end
}]
}

# Run one deck and check the captured values
proc run {name corner} {
    global work corners
    lassign $corners($corner) process vdd
    set folder [file join $work $name $corner]
    file mkdir $folder
    write_file [file join $folder .spiceinit] [spiceinit]
    set path [file join $folder sweep.sp]
    write_file $path [deck $corner [file join $work $name netlist.spice]]
    set output [exec env SPICE_USERINIT_DIR=$folder ngspice -b $path 2>@1]
    set values {}
    foreach line [split $output "\n"] {
        if {[regexp {^(q_\S+|t_\w+)\s+=\s+(\S+)} $line -> key value]} {
            dict set values $key $value
        }
    }
    set expected {0 1 1 0 0 1 1 0}
    set index 0
    set errors 0
    foreach at {2.9n 4.9n 6.9n 8.9n 10.9n 12.9n 14.9n 16.9n} {
        if {![dict exists $values q_$at]} {
            error "$name $corner: no value of Q at $at"
        }
        set high [expr {[dict get $values q_$at] > $vdd / 2.0}]
        if {$high != [lindex $expected $index]} {
            incr errors
        }
        incr index
    }
    set steps {}
    foreach key {t_x1 t_x1b t_qb t_q} {
        if {$errors == 0} {
            lappend steps [format "%s %.0f ps" [string range $key 2 end] \
                [expr {([dict get $values $key] - [dict get $values t_clk]) * 1e12}]]
        }
    }
    return [list $errors $steps]
}

proc spiceinit {} {
    global pdk
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    foreach path [lsort [glob -directory [file join $pdk ihp-sg13g2 libs.tech ngspice osdi] *.osdi]] {
        lappend lines "osdi $path"
    }
    return "[join $lines \n]\n"
}

set names [expr {[llength $argv] ? $argv : [lsort [array names variants]]}]
foreach name $names {
    if {![info exists variants($name)]} {
        error "unknown variant $name"
    }
    file mkdir [file join $work $name]
    variant_netlist $variants($name) [file join $work $name netlist.spice]
    foreach corner {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C} {
        lassign [run $name $corner] errors steps
        puts [format "%-12s %-16s %d wrong captures of 8   %s" $name $corner $errors [join $steps ", "]]
        flush stdout
    }
}
