# Held-one race study

source [file join [file dirname [file normalize [info script]]] held_one.tcl]

# Runs the held_one sequence on each netlist given, at the five corners of the
# specification with 1 fF on Q, and prints the lowest X2, the highest QB and
# the lowest Q over the held edges, with the time of each after the nearest
# CLK 50% point before it (r for a rising edge, f for a falling one).
namespace eval race {
    variable corners {
        typ_1p20V_25C {mos_tt 25 1.2}
        slow_1p08V_125C {mos_ss 125 1.08}
        fast_1p32V_m40C {mos_ff -40 1.32}
        skew_sf_1p08V_125C {mos_sf 125 1.08}
        skew_fs_1p32V_m40C {mos_fs -40 1.32}
    }
    variable load 1f
    variable work [file join $bench::root build race]
}

# Write the header and start-up file of one corner
proc race::kit {folder corner} {
    variable corners
    lassign [dict get $corners $corner] section temperature vdd
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set root [file join $pdk ihp-sg13g2 libs.tech ngspice]
    if {![file isdirectory $root]} {
        error "$root is missing; PDK_ROOT must hold the ihp-sg13g2 kit"
    }
    file mkdir $folder
    set init [list "set num_threads=1" "set ng_nomodcheck"]
    foreach file [lsort [glob -directory [file join $root osdi] *.osdi]] {
        lappend init "osdi $file"
    }
    bench::writefile [file join $folder .spiceinit] "[join $init \n]\n"
    bench::writefile [file join $folder header.spice] [join [list "* $corner" \
        ".lib [file join $root models cornerMOSlv.lib] $section" ".temp $temperature" ".param vdd=$vdd"] \n]\n
    return $vdd
}

# Find the CLK 50% point (ns) at or before a time, and its edge
proc race::edge_before {time} {
    set best ""
    for {set edge 0} {$edge < $held_one::edges} {incr edge} {
        set rise [expr {$held_one::first + $edge * $held_one::period}]
        foreach {at kind} [list $rise r [expr {$rise + $held_one::high}] f] {
            if {$at <= $time} {
                set best [list $kind $at]
            }
        }
    }
    return $best
}

# Simulate one netlist at one corner and return X2, QB and Q extremes
proc race::run {netlist corner} {
    variable load
    variable work
    set folder [file join $work [file rootname [file tail $netlist]] $corner]
    set vdd [kit $folder $corner]
    set ::env(SPICE_USERINIT_DIR) $folder
    set from [expr {$held_one::first + $held_one::period - 0.1}]
    set stop [expr {$held_one::first + $held_one::edges * $held_one::period}]
    set span "from=[bench::time_ns $from] to=[bench::time_ns $stop]"
    set extra [join [list \
        "meas tran x2_low min v(xdut.x2) $span" "meas tran x2_at min_at v(xdut.x2) $span" \
        "meas tran qb_top max v(xdut.qb) $span" "meas tran qb_at max_at v(xdut.qb) $span" \
        "meas tran q_bottom min v(q) $span" "meas tran q_at min_at v(q) $span" .endc] \n]
    set deck [held_one::deck $vdd $load [file join $folder header.spice] [file normalize $netlist]]
    set deck [string map [list .endc $extra] $deck]
    set output [bench::simulate $folder race $deck]
    set values [bench::values $output {x2_low x2_at qb_top qb_at q_bottom q_at}]
    set result {}
    foreach {level at name} {x2_low x2_at X2 qb_top qb_at QB q_bottom q_at Q} {
        lassign [edge_before [expr {[dict get $values $at] * 1e9}]] kind edge
        lappend result [format "%s %5.1f%% at %s+%.0f ps" $name [expr {100.0 * [dict get $values $level] / $vdd}] \
            $kind [expr {1000 * ([dict get $values $at] * 1e9 - $edge)}]]
    }
    return [join $result ", "]
}

proc race::main {argv} {
    variable corners
    if {![llength $argv]} {
        error "usage: tclsh benches/race.tcl NETLIST ..."
    }
    foreach netlist $argv {
        if {![file readable $netlist]} {
            error "$netlist is missing"
        }
        foreach corner [dict keys $corners] {
            bench::say "[file tail $netlist] $corner: [run $netlist $corner]"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main race [list race::main $argv]
}
