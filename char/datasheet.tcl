#!/usr/bin/env tclsh
# Cell datasheet from Liberty

set here [file dirname [file normalize [info script]]]
source [file join $here verilog.tcl]

namespace eval datasheet {
    variable corners {tt ss ff}

    # Pins of the multiplexed flip-flop, as direction and use
    variable pins {
        D0 input "Data, stored while S is low"
        D1 input "Data, stored while S is high"
        S input "Selects D1 when high and D0 when low"
        CLK input "Clock, Q takes the selected data on the rising edge"
        RESET_B input "Clear, active low, holds Q at 0"
        Q output "Stored level"
    }
}

# Read a library and check the units that the page assumes
proc datasheet::load {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {[catch {
        set fh [open $path]
        set text [read $fh]
        close $fh
    } message]} {
        error "$path: cannot read it: $message"
    }
    if {[catch {liberty::read $text} library]} {
        error "$path: $library"
    }

    foreach {name wanted} {time_unit 1ns voltage_unit 1V leakage_power_unit 1pW} {
        set value [liberty::value $library $name]
        if {$value eq ""} {
            error "$path: no $name, where $wanted is due"
        }
        if {[string tolower $value] ne [string tolower $wanted]} {
            error "$path: $name is $value, not $wanted"
        }
    }
    if {[catch {liberty::complex $library capacitive_load_unit} unit]} {
        error "$path: no capacitive_load_unit, where 1 pf is due"
    }
    if {[string tolower [join $unit]] ne "1 pf"} {
        error "$path: capacitive_load_unit is ([join $unit {, }]), not (1, pf)"
    }
    return $library
}

proc datasheet::only {groups what} {
    if {![llength $groups]} {
        error "no $what"
    }
    if {[llength $groups] > 1} {
        error "more than one $what"
    }
    return [lindex $groups 0]
}

proc datasheet::number {node name what} {
    set value [liberty::value $node $name]
    if {$value eq ""} {
        error "no $name in $what"
    }
    if {![string is double -strict $value]} {
        error "$name of $what is \"$value\", no number"
    }
    return $value
}

proc datasheet::cell {library name} {
    return [only [liberty::groups $library cell $name] "cell $name"]
}

proc datasheet::pin {cell name} {
    return [only [liberty::groups $cell pin $name] "pin $name in [lindex $cell 2 0]"]
}

# Entry of a timing table of a pin, at a point given by axis variables
proc datasheet::timing {cell pinname related type table point} {
    set pin [pin $cell $pinname]
    set what "$type timing of [lindex $cell 2 0] $pinname related to $related"
    set found {}
    foreach timing [liberty::groups $pin timing] {
        if {[liberty::value $timing related_pin] eq $related
                && [liberty::value $timing timing_type combinational] eq $type} {
            lappend found $timing
        }
    }
    set timing [only $found $what]
    set group [only [liberty::groups $timing $table] "$table in the $what"]
    return [verilog::pick $group $point "$what $table"]
}

# Entry of an internal power table of an output, with no state condition
proc datasheet::energy {cell pinname related table point} {
    set pin [pin $cell $pinname]
    set what "internal power of [lindex $cell 2 0] $pinname related to $related"
    set found {}
    foreach power [liberty::groups $pin internal_power] {
        if {[liberty::value $power related_pin] eq $related && [liberty::value $power when] eq ""} {
            lappend found $power
        }
    }
    set power [only $found $what]
    set group [only [liberty::groups $power $table] "$table in the $what"]
    return [verilog::pick $group $point "$what $table"]
}

proc datasheet::leakage {cell} {
    return [number $cell cell_leakage_power [lindex $cell 2 0]]
}

# Figure rows of a cell, each as label, unit, scale from Liberty units,
# digits and a command whose first argument, the cell, is added when it runs
proc datasheet::flop_rows {} {
    set delay [dict create input_net_transition $verilog::slew total_output_net_capacitance $verilog::load]
    set power [dict create input_transition_time $verilog::slew total_output_net_capacitance $verilog::load]
    set check [dict create constrained_pin_transition $verilog::slew related_pin_transition $verilog::slew]

    set rows {}
    foreach {edge label} {rise rising fall falling} {
        lappend rows [list "CLK to Q, Q $label" ps 1000 1 [list timing Q CLK rising_edge cell_$edge $delay]]
    }
    lappend rows [list "RESET_B to Q, Q falling" ps 1000 1 [list timing Q RESET_B clear cell_fall $delay]]
    foreach pin {D0 D1 S} {
        foreach kind {setup hold} {
            foreach {edge label} {rise rising fall falling} {
                lappend rows [list "[string totitle $kind] of $pin, $pin $label" ps 1000 1 \
                    [list timing $pin CLK ${kind}_rising ${edge}_constraint $check]]
            }
        }
    }
    lappend rows [list "Recovery of RESET_B" ps 1000 1 [list timing RESET_B CLK recovery_rising rise_constraint $check]]
    lappend rows [list "Removal of RESET_B" ps 1000 1 [list timing RESET_B CLK removal_rising rise_constraint $check]]
    lappend rows [list "Pulse width, CLK high" ps 1000 1 [list timing CLK CLK min_pulse_width rise_constraint {}]]
    lappend rows [list "Pulse width, CLK low" ps 1000 1 [list timing CLK CLK min_pulse_width fall_constraint {}]]
    lappend rows [list "Shortest period of a 50% CLK" ps 1000 1 period]
    lappend rows [list "Pulse width, RESET_B low" ps 1000 1 [list timing RESET_B RESET_B min_pulse_width fall_constraint {}]]
    lappend rows [list "Energy of a CLK rise that raises Q" fJ 1000 2 [list energy Q CLK rise_power $power]]
    lappend rows [list "Leakage" pW 1 1 leakage]
    return $rows
}

# The shortest period (ns) of a clock whose high and low phases are equal:
# twice the greater of the CLK widths
proc datasheet::period {cell} {
    set high [timing $cell CLK CLK min_pulse_width rise_constraint {}]
    set low [timing $cell CLK CLK min_pulse_width fall_constraint {}]
    return [expr {2 * max($high, $low)}]
}

# Rows of a combinational cell: the delay of every arc and the leakage
proc datasheet::gate_rows {cell} {
    set name [lindex $cell 2 0]
    set delay [dict create input_net_transition $verilog::slew total_output_net_capacitance $verilog::load]
    set rows {}
    foreach pin [liberty::groups $cell pin] {
        if {[liberty::value $pin direction] ne "output"} {
            continue
        }
        set output [lindex $pin 2 0]
        if {![llength [liberty::groups $pin timing]]} {
            error "$name output $output has no timing"
        }
        foreach timing [liberty::groups $pin timing] {
            set related [liberty::value $timing related_pin]
            set type [liberty::value $timing timing_type combinational]
            if {$type ne "combinational"} {
                error "$name: timing type $type of $related to $output has no datasheet row"
            }
            foreach {edge label} {rise rising fall falling} {
                lappend rows [list "$related to $output, $output $label" ps 1000 1 \
                    [list timing $output $related combinational cell_$edge $delay]]
            }
        }
    }
    lappend rows [list "Leakage" pW 1 1 leakage]
    return $rows
}

# Entry of a table at a slew on its index and a load between two of its
# points, interpolated linearly along the load
proc datasheet::at_load {table slew load what} {
    set template [lindex $table 2 0]
    set variables {input_net_transition total_output_net_capacitance}
    if {[dict exists $verilog::templates $template]} {
        set variables [dict get $verilog::templates $template]
    }
    if {[lsort $variables] ne {input_net_transition total_output_net_capacitance}} {
        error "$what: template $template has the axes [join $variables {, }]"
    }
    if {[catch {liberty::lookup $table} found]} {
        error "$what: $found"
    }
    set rows [dict get $found values]
    if {[llength $rows] != [llength [dict get $found index_1]]
            || [llength [lsort -unique [lmap row $rows {llength $row}]]] != 1
            || [llength [lindex $rows 0]] != [llength [dict get $found index_2]]} {
        error "$what: values are not [llength [dict get $found index_1]] rows of [llength [dict get $found index_2]]"
    }

    # Put the slew on rows and the load on columns
    if {[lindex $variables 0] eq "total_output_net_capacitance"} {
        set slews [dict get $found index_2]
        set loads [dict get $found index_1]
        set columns {}
        for {set column 0} {$column < [llength $slews]} {incr column} {
            lappend columns [lmap row $rows {lindex $row $column}]
        }
        set rows $columns
    } else {
        set slews [dict get $found index_1]
        set loads [dict get $found index_2]
    }
    set row [verilog::position $slews $slew "$what slew index"]
    set values [lindex $rows $row]

    # Interpolate between the two load points around the load
    for {set index 0} {$index < [llength $loads] - 1} {incr index} {
        set low [lindex $loads $index]
        set high [lindex $loads [expr {$index + 1}]]
        if {$load >= $low * (1 - 1e-9) && $load <= $high * (1 + 1e-9)} {
            set share [expr {($load - $low) / ($high - $low)}]
            set first [lindex $values $index]
            return [expr {$first + $share * ([lindex $values [expr {$index + 1}]] - $first)}]
        }
    }
    error "$what: load $load lies outside the load index ([join $loads {, }])"
}

# Slower of the rise and fall delays of every timing group of an output
# related to a pin, at the datasheet's slew and a load
proc datasheet::slowest {cell output related load} {
    set name [lindex $cell 2 0]
    set pin [pin $cell $output]
    set found {}
    foreach timing [liberty::groups $pin timing] {
        if {[liberty::value $timing related_pin] ne $related
                || [liberty::value $timing timing_type combinational] ne "combinational"} {
            continue
        }
        foreach type {cell_rise cell_fall} {
            set what "$name $related to $output $type"
            set group [only [liberty::groups $timing $type] $what]
            lappend found [at_load $group $verilog::slew $load $what]
        }
    }
    if {![llength $found]} {
        error "$name has no combinational timing of $output related to $related"
    }
    return [tcl::mathfunc::max {*}$found]
}

# Rows of the cells set beside the kit cells they replace, at each pair's load
proc datasheet::kit_rows {libraries paths kits kit_paths pairs} {
    set rows {}
    foreach {name kitname load} $pairs {
        set arcs {}
        set cell [cell [lindex $libraries 0] $name]
        foreach pin [liberty::groups $cell pin] {
            if {[liberty::value $pin direction] ne "output"} {
                continue
            }
            foreach timing [liberty::groups $pin timing] {
                set arc [list [lindex $pin 2 0] [liberty::value $timing related_pin]]
                if {$arc ni $arcs} {
                    lappend arcs $arc
                }
            }
        }
        if {![llength $arcs]} {
            error "$name has no timing to set beside $kitname"
        }
        foreach arc $arcs {
            lassign $arc output related
            set row [list "``$name``" "``$kitname``" "$related to $output" [format %g [expr {$load * 1000}]]]
            foreach library $libraries path $paths kit $kits kit_path $kit_paths {
                set verilog::templates [verilog::templates $library]
                if {[catch {slowest [cell $library $name] $output $related $load} mine]} {
                    error "$path: $mine"
                }
                set verilog::templates [verilog::templates $kit]
                if {[catch {slowest [cell $kit $kitname] $output $related $load} theirs]} {
                    error "$kit_path: $theirs"
                }
                lappend row [format %.1f [expr {$mine * 1000}]] [format %.1f [expr {$theirs * 1000}]]
            }
            lappend rows $row
        }
    }
    return $rows
}

# One figure of a cell in every corner, as text
proc datasheet::figures {libraries paths cellname row} {
    lassign $row label unit scale digits command
    set texts {}
    foreach library $libraries path $paths {
        set verilog::templates [verilog::templates $library]
        if {[catch {
            set value [[lindex $command 0] [cell $library $cellname] {*}[lrange $command 1 end]]
        } message]} {
            error "$path: $cellname, $label: $message"
        }
        set text [format %.${digits}f [expr {$value * $scale}]]
        if {[regexp {^-0\.?0*$} $text]} {
            set text [string range $text 1 end]
        }
        lappend texts $text
    }
    return $texts
}

# Check that a flip-flop does what the page says of it
proc datasheet::describes {cell} {
    variable pins
    set name [lindex $cell 2 0]
    set found [lsort [lmap pin [liberty::groups $cell pin] {list [lindex $pin 2 0] [liberty::value $pin direction]}]]
    set wanted [lsort [lmap {pin direction use} $pins {list $pin $direction}]]
    if {$found ne $wanted} {
        error "$name has the pins [join $found {, }], where the datasheet describes [join $wanted {, }]"
    }

    set ff [only [liberty::groups $cell ff] "ff in $name"]
    set next [liberty::value $ff next_state]
    set stored [lindex $ff 2 0]
    set function [liberty::value [pin $cell Q] function]
    for {set code 0} {$code < 8} {incr code} {
        set levels [dict create D0 [expr {$code & 1}] D1 [expr {($code >> 1) & 1}] S [expr {($code >> 2) & 1}]]
        set wanted [expr {[dict get $levels S] ? [dict get $levels D1] : [dict get $levels D0]}]
        if {[catch {function::evaluate $next $levels} level] || $level != $wanted} {
            error "$name stores \"$next\", where the datasheet describes S ? D1 : D0"
        }
    }
    if {[liberty::value $ff clocked_on] ne "CLK" || [string map {" " ""} [liberty::value $ff clear]] ne "!RESET_B"
            || $function ne $stored} {
        error "$name is not clocked on CLK, cleared by !RESET_B with Q = $stored, as the datasheet describes"
    }
}

# A list-table with one header row
proc datasheet::table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set lead "   * - "
        foreach item $row {
            lappend lines "$lead$item"
            set lead "     - "
        }
    }
    return [join $lines \n]
}

proc datasheet::page {paths {kit_paths {}} {pairs {}}} {
    variable corners
    variable pins
    set libraries {}
    foreach corner $corners path $paths {
        lappend libraries [load $path]
        puts "datasheet: read $corner from $path"
    }
    lassign $libraries typical
    set typical_path [lindex $paths 0]

    # Find the flip-flop and the other cells with pins
    set flops {}
    set gates {}
    set names [lmap cell [liberty::groups $typical cell] {lindex $cell 2 0}]
    foreach cell [liberty::groups $typical cell] {
        if {[llength [liberty::groups $cell ff]]} {
            lappend flops $cell
        } elseif {[llength [liberty::groups $cell pin]]} {
            lappend gates $cell
        }
    }
    if {[llength $flops] != 1} {
        error "$typical_path: [llength $flops] cells with an ff, where the datasheet covers one"
    }
    set flop [lindex $flops 0]
    set flopname [lindex $flop 2 0]
    foreach library $libraries path $paths {
        set cells [lmap cell [liberty::groups $library cell] {lindex $cell 2 0}]
        if {[lsort $cells] ne [lsort $names]} {
            error "$path has the cells [join [lsort $cells] {, }], where $typical_path has [join [lsort $names] {, }]"
        }
        if {[catch {describes [cell $library $flopname]} message]} {
            error "$path: $message"
        }
    }

    # Collect the corners
    set rows {}
    foreach corner $corners library $libraries path $paths {
        set what "library [lindex $library 2 0]"
        if {[catch {
            lappend rows [list $corner "``[file tail $path]``" \
                [number $library nom_voltage $what] [number $library nom_temperature $what]]
        } message]} {
            error "$path: $message"
        }
    }
    set corner_table [table {Corner Library "Supply (V)" "Temperature (C)"} $rows]

    # Collect the pins at tt
    set rows {}
    foreach {pinname direction use} $pins {
        set capacitance n/a
        if {$direction eq "input"} {
            if {[catch {
                set value [number [pin $flop $pinname] capacitance "$flopname $pinname"]
            } message]} {
                error "$typical_path: $message"
            }
            set capacitance [format %.2f [expr {$value * 1000}]]
        }
        lappend rows [list $pinname $direction $use $capacitance]
    }
    set pin_table [table {Pin Direction Function "Capacitance (fF)"} $rows]
    if {[catch {number $flop area $flopname} area]} {
        error "$typical_path: $area"
    }

    # Collect the figures of every corner
    set count 0
    set rows {}
    foreach row [flop_rows] {
        lappend rows [list [lindex $row 0] [lindex $row 1] {*}[figures $libraries $paths $flopname $row]]
        incr count 3
    }
    set flop_table [table [list Figure Unit {*}$corners] $rows]
    set rows {}
    foreach cell $gates {
        set name [lindex $cell 2 0]
        if {[catch {gate_rows $cell} gate]} {
            error "$typical_path: $gate"
        }
        foreach row $gate {
            lappend rows [list "``$name``" [lindex $row 0] [lindex $row 1] {*}[figures $libraries $paths $name $row]]
            incr count 3
        }
    }
    set gate_table [table [list Cell Figure Unit {*}$corners] $rows]

    # Set the gates beside the kit cells
    set kit_table ""
    if {[llength $pairs]} {
        set kits {}
        foreach corner $corners path $kit_paths {
            lappend kits [load $path]
            puts "datasheet: read the kit's $corner from $path"
        }
        set header [list Cell "Kit cell" Arc "Load (fF)"]
        foreach corner $corners {
            lappend header "$corner (ps)" "$corner, kit (ps)"
        }
        set rows [kit_rows $libraries $paths $kits $kit_paths $pairs]
        incr count [expr {2 * [llength $corners] * [llength $rows]}]
        set kit_table [table $header $rows]
    }

    # Write the page
    set slew [format %g [expr {$verilog::slew * 1000}]]
    set load [format %g [expr {$verilog::load * 1000}]]
    set sources "[join [lrange $paths 0 end-1] {, }] and [lindex $paths end]"
    if {[llength $pairs]} {
        set names [lmap path $kit_paths {file tail $path}]
        append sources ", with the kit's [join [lrange $names 0 end-1] {, }] and [lindex $names end]"
    }
    set text ".. Generated by char/datasheet.tcl from $sources; do not edit.\n\n"
    append text "Cell datasheet\n==============\n\n"
    append text "``$flopname`` is a flip-flop with a two-input multiplexer in front of its data and an active-low clear. "
    append text "On each rising edge of CLK, Q takes D1 if S is high and D0 if S is low. "
    append text "While RESET_B is low, Q is held at 0 and the clock is ignored. "
    append text "Every figure on this page is one point of a table in the Liberty libraries, "
    append text "so you should time and power a design with the libraries themselves. "
    append text "The libraries come from the characteriser run of ``make`` on the extracted netlists, "
    append text "and its ``char.log`` beside each library gives the decks, transients and CPU time of that run.\n\n"
    append text "Corners\n-------\n\n$corner_table\n\n"
    append text "Flip-flop\n---------\n\n"
    append text "``$flopname`` takes an area of [format %g $area] um2. The pin capacitances are given at tt.\n\n"
    append text "$pin_table\n\n"
    append text "Delays and energies are given for an input transition of $slew ps and a load of $load fF. "
    append text "Setup, hold, recovery and removal are given for a transition of $slew ps on both the constrained pin and CLK. "
    append text "Each is taken where CLK-to-Q into 1 fF has grown by 10% over its table entry. "
    append text "Setup and recovery are the latest arrivals before CLK that Q follows within that time, "
    append text "and hold is the earliest change after CLK at which Q still takes the old data within it. "
    append text "Removal is the earliest release after CLK that leaves Q at 0 throughout. "
    append text "Data that arrives later than the setup may still be stored, but Q then moves later than the tables say. "
    append text "A negative setup means that the data can change that long after the rising edge of CLK with CLK-to-Q within the 10%. "
    append text "The CLK-low width is that of a running clock with equal high and low phases, "
    append text "at which each edge stores its level with CLK-to-Q into 1 fF at most 5% over its table entry, "
    append text "because the pulse generator recovers while CLK is low. "
    append text "A clock with equal phases therefore needs a period of at least twice the greater CLK width, which the table gives.\n\n"
    append text "Setup, hold, recovery, removal and pulse widths are searched in ngspice on the extracted netlist of the same build, "
    append text "to 2 ps or 2% of the figure. "
    append text "Each search starts from a seed, the bracket that the last characterisation found, "
    append text "which the characteriser writes beside each library and ``make views`` keeps in ``char/seeds``. "
    append text "The seed only chooses where the first two probes go. "
    append text "Where they do not bracket the boundary, the search gallops from there, "
    append text "so every figure is proven by the runs of this build.\n\n"
    append text "$flop_table\n\n"
    if {[llength $gates]} {
        append text "Other cells\n-----------\n\n"
        append text "Delays of the other cells with pins are given at the same transition and load.\n\n"
        append text "$gate_table\n"
    }
    append text "\nWrite-enable select\n-------------------\n\n"
    append text "In a register file, ``regcells_wel_2`` holds the decoded write enable of one word and drives the S pins "
    append text "of its 16 flip-flops over about 0.3 mm of Metal3. "
    append text "The block runs on a 2.0 ns clock, and S must settle while the clock is low, in 1.0 ns, "
    append text "with room left for the setup of S before the next rising edge of CLK. "
    append text "The time from the fall of GATE_N, with D valid, to the last S pin within 10% of its rail "
    append text "is therefore held to 0.6 ns at every corner, by the ``wel_select`` row of the sign-off configuration. "
    append text "The bench sets the extracted latch before 16 extracted flip-flops on a wire of the kit's Metal3.\n"
    if {$kit_table ne ""} {
        append text "\nBeside the kit\n--------------\n\n"
        append text "Each cell below replaces the kit cell beside it. "
        append text "Every figure is the slower of the rise and fall delays of the arc at an input transition of $slew ps "
        append text "and the load given, where the kit's figure is taken from its own Liberty library of the same corner. "
        append text "A kit arc with several state conditions gives its slowest. "
        append text "A load between two points of a table is interpolated linearly.\n\n"
        append text "$kit_table\n"
    }
    return [list $text $count]
}

proc datasheet::main {argv} {
    set usage "usage: tclsh char/datasheet.tcl OUT.rst LIB_TT LIB_SS LIB_FF ?-kit KIT_TT KIT_SS KIT_FF (-pair CELL KIT_CELL LOAD)...?"
    if {[llength $argv] < 4} {
        error $usage
    }
    set target [lindex $argv 0]
    set paths [lrange $argv 1 3]

    # Read the kit's libraries and the cells to set beside its own
    set kit_paths {}
    set pairs {}
    set rest [lrange $argv 4 end]
    while {[llength $rest]} {
        switch -- [lindex $rest 0] {
            -kit {
                if {[llength $rest] < 4 || [llength $kit_paths]} {
                    error $usage
                }
                set kit_paths [lrange $rest 1 3]
                set rest [lrange $rest 4 end]
            }
            -pair {
                if {[llength $rest] < 4} {
                    error $usage
                }
                lassign [lrange $rest 1 3] name kitname load
                if {![string is double -strict $load] || $load <= 0} {
                    error "-pair $name $kitname: load \"$load\" is no positive number"
                }
                lappend pairs $name $kitname $load
                set rest [lrange $rest 4 end]
            }
            default {
                error $usage
            }
        }
    }
    if {[llength $pairs] && ![llength $kit_paths]} {
        error "-pair needs -kit"
    }
    lassign [page $paths $kit_paths $pairs] text count

    file mkdir [file dirname $target]
    set fh [open $target.part w]
    puts -nonewline $fh $text
    close $fh
    file rename -force $target.part $target
    puts "datasheet: wrote $count figures of [llength $paths] corners to $target"
}

if {[info script] eq $::argv0} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
