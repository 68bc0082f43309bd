# ngspice decks

namespace eval deck {
    # Tight tolerances because the energy at heavy loads is a small difference of large charges
    variable options "method=gear reltol=1e-5 abstol=1e-13 chgtol=1e-17"
}

# Write the start-up file that every deck of a run folder reads
proc deck::spiceinit {folder} {
    file mkdir $folder
    set lines [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue"]
    foreach file [corners::osdi] {
        lappend lines "osdi $file"
    }
    set fh [open [file join $folder .spiceinit] w]
    puts $fh [join $lines \n]
    close $fh
}

proc deck::node {pin} {
    return [string tolower $pin]
}

proc deck::number {value} {
    return [format %.9g $value]
}

# A straight ramp from one level to the other, starting at t0
proc deck::ramp {pin start duration from to} {
    set node [node $pin]
    set end [expr {$start + $duration}]
    return "v$node $node 0 pwl(0 [number $from] [number $start] [number $from] [number $end] [number $to])"
}

# A source that starts at one level and then follows ramps, each {start duration volts}
proc deck::waveform {pin initial ramps} {
    if {![llength $ramps]} {
        return [level $pin $initial]
    }
    return [pwl $pin [points $pin $initial $ramps]]
}

# The time and level pairs of such a source
proc deck::points {pin initial ramps} {
    set points [list 0 [number $initial]]
    set level $initial
    set free 0
    foreach ramp [lsort -real -index 0 $ramps] {
        lassign $ramp start duration volts
        if {$start <= $free} {
            error "$pin: a ramp at [number $start] s starts before the one before it ends"
        }
        lappend points [number $start] [number $level] [number [expr {$start + $duration}]] [number $volts]
        set level $volts
        set free [expr {$start + $duration}]
    }
    return $points
}

proc deck::pwl {pin points} {
    set node [node $pin]
    return "v$node $node 0 pwl([join $points])"
}

proc deck::level {pin volts} {
    set node [node $pin]
    return "v$node $node 0 dc [number $volts]"
}

# Assemble a deck from its parts
# The spec holds title, corner, netlist, cell, sources, loads, control and,
# optionally, extra lines and options (which replace the default transient
# options).
proc deck::text {spec} {
    variable options
    set corner [dict get $spec corner]
    set cell [dict get $spec cell]
    set name [dict get $cell name]
    set vdd [dict get $corner vdd]

    set lines [list "* $name [dict get $spec title] at [dict get $corner name]"]
    lappend lines {*}[corners::models $corner]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=$vdd"
    lappend lines ".include \"[file normalize [dict get $spec netlist]]\""
    set nodes [lmap port [cell::ports $cell] {node $port}]
    lappend lines "xdut [join $nodes] $name"
    lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"
    lappend lines {*}[dict get $spec sources] {*}[dict get $spec loads]
    if {[dict exists $spec extra]} {
        lappend lines {*}[dict get $spec extra]
    }
    if {[dict exists $spec options]} {
        lappend lines ".option [dict get $spec options]"
    } else {
        lappend lines ".option $options"
    }
    lappend lines .control {*}[dict get $spec control] quit .endc .end
    return "[join $lines \n]\n"
}
