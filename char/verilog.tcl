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
    # Axis variables of the library's table templates, by template name
    variable templates {}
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

# Axis variables of every table template in a library
proc verilog::templates {library} {
    set found {}
    foreach type {lu_table_template power_lut_template} {
        foreach template [liberty::groups $library $type] {
            set variables {}
            foreach key {variable_1 variable_2 variable_3} {
                set variable [liberty::value $template $key]
                if {$variable ne ""} {
                    lappend variables $variable
                }
            }
            dict set found [lindex $template 2 0] $variables
        }
    }
    return $found
}

proc verilog::numbers {text what} {
    lmap value [split [string trim $text \"] ,] {
        set value [string trim $value]
        if {![string is double -strict $value]} {
            error "$what: \"$value\" is no number"
        }
        set value
    }
}

# A table's entry at a point given as axis variable and value.
# The template's variables decide which axis is index_1. A template that the
# library does not define keeps the order of the point.
proc verilog::pick {table point what} {
    variable templates
    set template [lindex $table 2 0]

    # Take a scalar as it is
    if {$template eq "scalar"} {
        set rows [liberty::complex $table values]
        set values [numbers [lindex $rows 0] $what]
        if {[llength $rows] != 1 || [llength $values] != 1} {
            error "$what: a scalar holds [llength [concat {*}$rows]] values, not one"
        }
        return [lindex $values 0]
    }

    # Order the axes by the template
    set variables [dict keys $point]
    if {[dict exists $templates $template]} {
        set variables [dict get $templates $template]
        if {[lsort $variables] ne [lsort [dict keys $point]]} {
            error "$what: template $template has the axes [join $variables {, }], not [join [dict keys $point] {, }]"
        }
    }

    # Check the shape, then take the entry
    if {[catch {liberty::lookup $table} found]} {
        error "$what: $found"
    }
    set rows [dict get $found values]
    set width [llength [dict get $found index_2]]
    if {[llength $rows] != [llength [dict get $found index_1]]
            || [llength [lsort -unique [lmap row $rows {llength $row}]]] != 1
            || [llength [lindex $rows 0]] != $width} {
        error "$what: values are not [llength [dict get $found index_1]] rows of $width"
    }
    set row [position [dict get $found index_1] [dict get $point [lindex $variables 0]] "$what index_1"]
    set column [position [dict get $found index_2] [dict get $point [lindex $variables 1]] "$what index_2"]
    return [lindex $rows $row $column]
}

# A delay table's entry at the chosen slew and load, in ns
proc verilog::entry {table what} {
    variable slew
    variable load
    return [pick $table [dict create input_net_transition $slew total_output_net_capacitance $load] $what]
}

# A constraint table's entry with the chosen slew on both pins, in ns
proc verilog::constraint {table what} {
    variable slew
    return [pick $table [dict create constrained_pin_transition $slew related_pin_transition $slew] $what]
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

# The clear's negation, under which the flip-flop is clocked
proc verilog::released {clear} {
    if {[regexp {^\s*!\s*([A-Za-z_]\w*)\s*$} $clear -> pin]} {
        return $pin
    }
    if {[regexp {^\s*([A-Za-z_]\w*)\s*$} $clear -> pin]} {
        return "~$pin"
    }
    return "~([expression $clear])"
}

# When a data pin's check applies: the clear is released and, where a single
# cube of the other next_state inputs is what lets the pin reach the state,
# that cube holds, so a change of an unselected input is not checked
proc verilog::condition {ff pin} {
    set next [liberty::value $ff next_state]
    set names [function::names $next]
    set others [lsearch -all -inline -not -exact $names $pin]
    set terms {}

    # List the input states in which the pin moves next_state
    if {$pin in $names} {
        set count [llength $others]
        set cases {}
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set levels {}
            set bit 0
            foreach name $others {
                dict set levels $name [expr {($code >> $bit) & 1}]
                incr bit
            }
            if {[function::evaluate $next [dict replace $levels $pin 0]]
                    != [function::evaluate $next [dict replace $levels $pin 1]]} {
                lappend cases $levels
            }
        }

        # Keep the levels common to every such state if they cover exactly those
        set literals {}
        foreach name $others {
            set seen [lsort -unique [lmap levels $cases {dict get $levels $name}]]
            if {[llength $seen] == 1} {
                dict set literals $name [lindex $seen 0]
            }
        }
        if {[llength $cases] == (1 << ($count - [dict size $literals]))} {
            dict for {name level} $literals {
                lappend terms [expr {$level ? $name : "~$name"}]
            }
        }
    }

    set clear [liberty::value $ff clear]
    if {$clear ne ""} {
        lappend terms [released $clear]
    }
    return [join $terms " & "]
}

# Constraint limits of a cell's inputs, in ns, keyed by check, pin and reference
# event, then by the pin's edge, each with its first and second limit
proc verilog::limits {name pins} {
    set limits {}
    foreach pin $pins {
        set pinname [lindex $pin 2 0]
        foreach timing [liberty::groups $pin timing] {
            set related [liberty::value $timing related_pin]
            set type [liberty::value $timing timing_type combinational]
            set what "$name $pinname $type"
            if {[regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $type -> kind clock]} {
                set task [expr {$kind in {setup hold} ? "setuphold" : "recrem"}]
                set slot [expr {$kind in {setup recovery} ? 0 : 1}]
                set reference "[expr {$clock eq "rising" ? "posedge" : "negedge"}] $related"
            } elseif {$type eq "min_pulse_width"} {
                if {$related ne $pinname} {
                    error "$what is related to $related, not to $pinname itself"
                }
                set task width
                set slot 0
                set reference ""
            } else {
                error "$name: timing type $type on input $pinname has no Verilog form here"
            }

            set found 0
            foreach edge {rise fall} {
                set tables [liberty::groups $timing ${edge}_constraint]
                if {[llength $tables] > 1} {
                    error "$what has more than one ${edge}_constraint"
                }
                if {![llength $tables]} {
                    continue
                }
                set key [list $task $pinname $reference]
                if {[dict exists $limits $key $edge $slot]} {
                    error "$what ${edge}_constraint is given twice"
                }
                dict set limits $key $edge $slot [format %.3f [constraint [lindex $tables 0] "$what ${edge}_constraint"]]
                incr found
            }
            if {!$found} {
                error "$what has no rise_constraint or fall_constraint"
            }
        }
    }

    # Pair every setup with a hold and every recovery with a removal
    set names {setuphold {setup hold} recrem {recovery removal}}
    dict for {key edges} $limits {
        lassign $key task pinname reference
        if {$task eq "width"} {
            continue
        }
        dict for {edge slots} $edges {
            foreach slot {0 1} {
                if {![dict exists $slots $slot]} {
                    set kind [lindex [dict get $names $task] $slot]
                    error "$name $pinname has no $kind ${edge}_constraint against $reference to pair with"
                }
            }
        }
    }
    return $limits
}

# Timing check lines of one cell, with the condition wires they read.
# Negative limits are written as Liberty gives them, in $setuphold and
# $recrem, the only checks that accept them. Icarus Verilog 13 compiles
# these, negative limits included, but ignores every timing check (it warns
# so with -gspecify), so its notifier never toggles and no stimulus is flagged.
proc verilog::checks {name ff pins} {
    set limits [limits $name $pins]
    set wires {}
    set lines {}
    dict for {key edges} $limits {
        lassign $key task pinname reference

        # Write one check for both edges where their limits agree
        set events {}
        set same 0
        if {[dict size $edges] == 2} {
            set same [expr {[lsort -stride 2 [dict get $edges rise]] eq [lsort -stride 2 [dict get $edges fall]]}]
        }
        if {$same} {
            lappend events $pinname [dict get $edges rise]
        } else {
            foreach edge {rise fall} {
                if {[dict exists $edges $edge]} {
                    lappend events "[expr {$edge eq "rise" ? "posedge" : "negedge"}] $pinname" [dict get $edges $edge]
                }
            }
        }

        switch -- $task {
            setuphold {
                if {![llength $ff]} {
                    error "$name: setup and hold need an ff"
                }
                set guard ""
                set condition [condition $ff $pinname]
                if {$condition ne ""} {
                    lappend wires "wire check_$pinname = $condition;"
                    set guard " &&& check_$pinname"
                }
                foreach {event slots} $events {
                    lappend lines "\$setuphold($reference$guard, $event$guard, [dict get $slots 0], [dict get $slots 1], notifier);"
                }
            }
            recrem {
                foreach {event slots} $events {
                    lappend lines "\$recrem($event, $reference, [dict get $slots 0], [dict get $slots 1], notifier);"
                }
            }
            width {
                foreach {event slots} $events {
                    lappend lines "\$width($event, [dict get $slots 0], 0, notifier);"
                }
            }
        }
    }
    return [list [lsort -unique $wires] $lines]
}

proc verilog::module {cell} {
    set name [lindex $cell 2 0]
    set inputs {}
    set outputs {}
    set gates {}
    set paths {}
    set functions {}
    set checked {}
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
            if {[llength [liberty::groups $pin timing]]} {
                lappend checked $pin
            }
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

    # Add the notifier, which leaves the state unknown after a violation
    set tests {}
    if {[llength $checked]} {
        lassign [checks $name $ff $checked] wires tests
        lappend lines "" "\treg notifier;" {*}[lmap wire $wires {string cat \t $wire}]
        if {[llength $ff]} {
            lappend lines "" "\talways @(notifier)" "\t\t[lindex $ff 2 0] <= 1'bx;"
        }
    }
    if {[llength $gates]} {
        lappend lines "" {*}[lmap gate $gates {string cat \t $gate}]
    }
    lappend lines "" "\tspecify" {*}[lmap line [concat $paths $tests] {string cat \t\t $line}] \
        "\tendspecify" endmodule "`endcelldefine"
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
    variable templates [templates $library]
    set cells [liberty::groups $library cell]
    if {![llength $cells]} {
        error "$source has no cells"
    }

    set text "// regcells cell models, generated by char/verilog.tcl from $source; do not edit\n"
    append text "// Path delays are cell_rise and cell_fall at $slew ns input slew and $load pF load.\n"
    append text "// A clear has one delay table, whose entry is given for both edges.\n"
    append text "// Timing checks take the constraint tables at $slew ns on the checked pin and its reference.\n"
    append text "// Negative limits are kept, in \$setuphold and \$recrem, and a violation sets the state to x.\n\n"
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
