# Liberty comparison

source char/compare.tcl

namespace eval comparecases {
    variable base [readfile tests/cases/char_small.lib]
}

# Compare the small library with a copy in which one text was replaced, or
# the copy with the library
proc comparecases::moved {old new {order forward}} {
    variable base
    set changed [string map [list $old $new] $base]
    if {$changed eq $base} {
        error "\"$old\" is not in the small library"
    }
    set pair [list [liberty::read $base] [liberty::read $changed]]
    if {$order ne "forward"} {
        set pair [lreverse $pair]
    }
    return [compare::libraries {*}$pair]
}

test "compare: identical libraries agree" {
    lassign [compare::libraries [liberty::read $comparecases::base] [liberty::read $comparecases::base]] checked lines
    same {} $lines "differences"
    if {$checked < 10} {
        error "only $checked entries were compared"
    }
}

test "compare: a delay just inside and just past 1 ps, in both orders" {
    same {} [lindex [comparecases::moved {"0.0193, 0.0831"} {"0.0203, 0.0831"}] 1] "a 1.0 ps move"
    foreach order {forward reverse} {
        set lines [lindex [comparecases::moved {"0.0193, 0.0831"} {"0.0204, 0.0831"} $order] 1]
        if {[llength $lines] != 1 || ![string match "*cell_rise*entry 0 moved*" [lindex $lines 0]]} {
            error "a 1.1 ps move gave \"$lines\""
        }
    }
}

test "compare: a long delay just inside and just past 1%" {
    same {} [lindex [comparecases::moved {"0.0402, 0.1156"} {"0.0402, 0.1167"}] 1] "a 0.95% move"
    set lines [lindex [comparecases::moved {"0.0402, 0.1156"} {"0.0402, 0.1169"}] 1]
    if {![string match "*cell_rise*entry 3 moved from 0.1156 to 0.1169" [lindex $lines 0]]} {
        error "a 1.1% move gave \"$lines\""
    }
}

test "compare: a capacitance has no absolute allowance" {
    set lines [lindex [comparecases::moved {capacitance : 0.003;} {capacitance : 0.00304;}] 1]
    if {![string match "*capacitance: entry 0 moved*" [lindex $lines 0]]} {
        error "a 1.3% move of 3 fF gave \"$lines\""
    }
}

test "compare: a missing table and a missing file are reported" {
    set lines [lindex [comparecases::moved {cell_rise (T)} {cell_rise_x (T)}] 1]
    if {![string match "*cell_rise(T)*only in the first file*" [join $lines]]} {
        error "a renamed table gave \"$lines\""
    }
    fails {is missing} {compare::readfile tests/cases/no_such.lib}
}

test "compare: garbled Liberty stops the comparison" {
    set fh [open $harness::scratch/garbled.lib w]
    puts $fh [string map {"values (" "values ((("} $comparecases::base]
    close $fh
    fails {Liberty line} {compare::readfile $harness::scratch/garbled.lib}
    set code [catch {exec tclsh char/compare.tcl tests/cases/char_small.lib $harness::scratch/garbled.lib} output]
    same 1 $code "exit status"
}

test "compare: scalar constraints are compared as one-entry tables" {
    set text {library (x) { cell (a) { pin (CLK) { timing () { related_pin : "CLK"; timing_type : min_pulse_width;
        rise_constraint (scalar) { values ("0.300"); } } } } }}
    set moved [string map {0.300 0.3031} $text]
    same {} [lindex [compare::libraries [liberty::read $text] [liberty::read $text]] 1] "same scalar"
    set lines [lindex [compare::libraries [liberty::read $text] [liberty::read $moved]] 1]
    if {![string match "*rise_constraint(scalar): entry 0 moved from 0.300 to 0.3031" [lindex $lines 0]]} {
        error "a 3.1 ps move gave \"$lines\""
    }
}
