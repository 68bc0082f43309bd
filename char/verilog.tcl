#!/usr/bin/env tclsh
# Verilog models from Liberty

set here [file dirname [file normalize [info script]]]
foreach part {function liberty} {
    source [file join $here $part.tcl]
}

namespace eval verilog {
    # Specify delays are read from the delay tables at this input slew (ns) and load (pF)
    variable slew 0.0186
    variable load 0.0234
}

# Liberty function to a Verilog expression
proc verilog::expression {text} {
    set code [function::compile $text]
    regsub -all {\$level\(([^)]+)\)} $code {\1} code
    set code [string map {&& & || | ! ~} $code]
    regsub -all {\m([01])\M} $code {1'b\1} code
    return $code
}

proc verilog::gate {output text} {
    if {[regexp {^\s*!\s*\(?\s*([A-Za-z_]\w*)\s*\)?\s*$} $text -> input]} {
        return "not ($output, $input);"
    }
    if {[regexp {^\s*\(?\s*([A-Za-z_]\w*)\s*\)?\s*$} $text -> input]} {
        return "buf ($output, $input);"
    }
    return "assign $output = [expression $text];"
}

proc verilog::position {values wanted what} {
    set at 0
    foreach value $values {
        if {abs($value - $wanted) <= 1e-9 * abs($wanted)} {
            return $at
        }
        incr at
    }
    error "$what has no index point at $wanted"
}

# A table's entry at the chosen slew and load, in ns
proc verilog::entry {table what} {
    variable slew
    variable load
    set found [liberty::lookup $table]
    set row [position [dict get $found index_1] $slew "$what index_1"]
    set column [position [dict get $found index_2] $load "$what index_2"]
    set value [lindex [dict get $found values] $row $column]
    if {$value eq ""} {
        error "$what has no entry at row $row, column $column"
    }
    return $value
}

# A pin or its negation as an edge, such as "negedge RESET_B"
proc verilog::edge {text what} {
    if {![regexp {^\s*(!?)\s*([A-Za-z_]\w*)\s*$} $text -> negated pin]} {
        error "$what \"$text\" is no pin or negated pin"
    }
    return "[expr {$negated eq "" ? "posedge" : "negedge"}] $pin"
}

# Behaviour of a Liberty ff group, as an always block on the state register
proc verilog::storage {name ff functions} {
    lassign [lindex $ff 2] state inverted
    set next [liberty::value $ff next_state]
    set clocked [liberty::value $ff clocked_on]
    set clear [liberty::value $ff clear]
    if {$next eq "" || $clocked eq ""} {
        error "$name: ff needs next_state and clocked_on"
    }
    foreach key {preset clear_preset_var1 clear_preset_var2 clocked_on_also} {
        if {[liberty::value $ff $key] ne ""} {
            error "$name: ff $key has no Verilog form here"
        }
    }
    set events [list [edge $clocked "$name clocked_on"]]
    set read [concat {*}[lmap function $functions {function::names $function}]]
    set lines [list "reg $state;"]
    if {$inverted in $read} {
        lappend lines "wire $inverted;"
    }
    lappend lines ""
    if {$clear ne ""} {
        lappend events [edge $clear "$name clear"]
        lappend lines "always @([join $events { or }])" \
            "\tif ([expression $clear])" "\t\t$state <= 1'b0;" "\telse" "\t\t$state <= [expression $next];"
    } else {
        lappend lines "always @([lindex $events 0])" "\t$state <= [expression $next];"
    }
    if {$inverted in $read} {
        lappend lines "not ($inverted, $state);"
    }
    return $lines
}

# Path delays of one timing group, each a delay pair taken from the tables
proc verilog::path {name ff output timing} {
    set related [liberty::value $timing related_pin]
    set type [liberty::value $timing timing_type combinational]
    set what "$name $related to $output"
    switch -- $type {
        combinational {
            set head "($related => $output)"
            set edges {rise fall}
        }
        rising_edge {
            set data [expression [liberty::value $ff next_state]]
            set head "(posedge $related => ($output : $data))"
            set edges {rise fall}
        }
        clear {
            # The clear moves the output one way, so its one table gives both delays
            set found {}
            foreach edge {rise fall} {
                if {[llength [liberty::groups $timing cell_$edge]]} {
                    lappend found $edge
                }
            }
            if {[llength $found] != 1} {
                error "$what: a clear arc needs exactly one of cell_rise and cell_fall"
            }
            set level [expr {$found eq "rise" ? "1'b1" : "1'b0"}]
            set head "([edge [liberty::value $ff clear] "$name clear"] => ($output : $level))"
            set edges [list $found $found]
        }
        default {
            error "$name: timing type $type of $related to $output has no Verilog form here"
        }
    }
    set delays {}
    foreach edge $edges {
        set table [liberty::groups $timing cell_$edge]
        if {[llength $table] != 1} {
            error "$what needs one cell_$edge"
        }
        lappend delays [format %.3f [entry [lindex $table 0] "$what cell_$edge"]]
    }
    return "$head = ([join $delays {, }]);"
}

proc verilog::module {cell} {
    set name [lindex $cell 2 0]
    set inputs {}
    set outputs {}
    set gates {}
    set paths {}
    set functions {}
    set ff [lindex [liberty::groups $cell ff] 0]
    if {[llength [liberty::groups $cell ff]] > 1} {
        error "$name: more than one ff"
    }
    foreach pin [liberty::groups $cell pin] {
        set pinname [lindex $pin 2 0]
        set direction [liberty::value $pin direction]
        switch -- $direction {
            input {lappend inputs $pinname}
            output {lappend outputs $pinname}
            default {error "$name: pin $pinname has direction \"$direction\""}
        }
        if {$direction ne "output"} {
            continue
        }
        set function [liberty::value $pin function]
        if {$function eq ""} {
            error "$name: output $pinname has no function"
        }
        lappend gates [gate $pinname $function]
        lappend functions $function
        foreach timing [liberty::groups $pin timing] {
            lappend paths [path $name $ff $pinname $timing]
        }
    }

    set ports [concat $outputs $inputs]
    set lines [list "`celldefine" "module $name ([join $ports {, }]);"]
    if {[llength $outputs]} {
        lappend lines "\toutput [join $outputs {, }];"
    }
    if {[llength $inputs]} {
        lappend lines "\tinput [join $inputs {, }];"
    }
    if {[llength $ff]} {
        lappend lines {*}[lmap line [storage $name $ff $functions] {expr {$line eq "" ? "" : "\t$line"}}]
    }
    if {[llength $gates]} {
        lappend lines "" {*}[lmap gate $gates {string cat \t $gate}]
    }
    lappend lines "" "\tspecify" {*}[lmap path $paths {string cat \t\t $path}] "\tendspecify" endmodule "`endcelldefine"
    return [join $lines \n]
}

proc verilog::main {argv} {
    variable slew
    variable load
    if {[llength $argv] != 2} {
        error "usage: tclsh char/verilog.tcl LIBERTY VERILOG"
    }
    lassign $argv source target
    set fh [open $source]
    set library [liberty::read [read $fh]]
    close $fh
    set cells [liberty::groups $library cell]
    if {![llength $cells]} {
        error "$source has no cells"
    }

    set text "// regcells cell models, generated by char/verilog.tcl from $source; do not edit\n"
    append text "// Path delays are cell_rise and cell_fall at $slew ns input slew and $load pF load.\n"
    append text "// A clear has one delay table, whose entry is given for both edges.\n\n"
    append text "`timescale 1ns/1ps\n"
    foreach cell $cells {
        append text "\n[module $cell]\n"
    }
    file mkdir [file dirname $target]
    set fh [open $target.part w]
    puts -nonewline $fh $text
    close $fh
    file rename -force $target.part $target
    puts "verilog: wrote [llength $cells] modules to $target"
}

if {[info script] eq $::argv0} {
    if {[catch {verilog::main $argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
