#!/usr/bin/env tclsh
# Liberty comparison

source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval compare {
    # Tables in ns, whose entries may move by 1% or 1 ps, whichever is larger
    variable timing {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}
    variable share 0.01
    variable absolute 0.001
    # Attributes that identify a group among its siblings
    variable keys {related_pin timing_type when pin}
}

proc compare::readfile {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return [liberty::read $text]
}

# Name a group by its type, name and identifying attributes
proc compare::label {node} {
    variable keys
    set label "[lindex $node 1]([join [lindex $node 2] ,])"
    foreach key $keys {
        set value [liberty::value $node $key]
        if {$value ne ""} {
            append label "\[$key=$value\]"
        }
    }
    return $label
}

# Every table and numeric attribute under a node, as a dict of path and value
proc compare::leaves {node {path ""}} {
    set found [dict create]
    set seen [dict create]
    foreach child [lindex $node 3] {
        lassign $child kind name
        switch -- $kind {
            attr {
                if {[string is double -strict [lindex $child 2]]} {
                    dict set found "$path/$name" [list scalar [lindex $child 2]]
                }
            }
            group {
                set label [label $child]
                if {[dict exists $seen $label]} {
                    error "$path/$label appears twice, so the two files cannot be matched"
                }
                dict set seen $label 1
                if {![catch {liberty::complex $child values} rows]} {
                    if {[catch {liberty::complex $child index_1}]} {
                        set rows [lmap row $rows {lmap value [split [string trim $row \"] ,] {string trim $value}}]
                    } else {
                        set rows [dict get [liberty::lookup $child] values]
                    }
                    dict set found "$path/$label" [list table $rows]
                } else {
                    set found [dict merge $found [leaves $child "$path/$label"]]
                }
            }
        }
    }
    return $found
}

# The allowed difference of one entry
proc compare::allowed {path value} {
    variable timing
    variable share
    variable absolute
    set type [lindex [split [lindex [split $path /] end] (] 0]
    if {$type in $timing} {
        return [expr {max($share * abs($value), $absolute)}]
    }
    return [expr {$share * abs($value)}]
}

# Compare two libraries; each line names a path whose entry moved past its allowance
proc compare::libraries {before after} {
    set old [leaves $before]
    set new [leaves $after]
    set lines {}
    set checked 0
    dict for {path item} $old {
        if {![dict exists $new $path]} {
            lappend lines "$path: only in the first file"
            continue
        }
        lassign $item kind value
        lassign [dict get $new $path] other_kind other
        if {$kind ne $other_kind} {
            lappend lines "$path: a $kind in the first file and a $other_kind in the second"
            continue
        }
        set flat [concat {*}$value]
        set other_flat [concat {*}$other]
        if {[llength $flat] != [llength $other_flat]} {
            lappend lines "$path: [llength $flat] entries against [llength $other_flat]"
            continue
        }
        set worst ""
        foreach a $flat b $other_flat position [lsearch -all $flat *] {
            incr checked
            set excess [expr {abs($b - $a) - [allowed $path $a]}]
            if {$excess > 0 && ($worst eq "" || $excess > [lindex $worst 0])} {
                set worst [list $excess $a $b $position]
            }
        }
        if {$worst ne ""} {
            lassign $worst excess a b position
            lappend lines "$path: entry $position moved from $a to $b"
        }
    }
    dict for {path item} $new {
        if {![dict exists $old $path]} {
            lappend lines "$path: only in the second file"
        }
    }
    return [list $checked $lines]
}

proc compare::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh char/compare.tcl BEFORE.lib AFTER.lib"
    }
    lassign [libraries [readfile [lindex $argv 0]] [readfile [lindex $argv 1]]] checked lines
    foreach line $lines {
        puts $line
    }
    puts "compare: $checked entries, [llength $lines] beyond 1% (timing: or 1 ps)"
    return [expr {[llength $lines] ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} status]} {
        puts stderr "compare: $status"
        exit 2
    }
    exit $status
}
