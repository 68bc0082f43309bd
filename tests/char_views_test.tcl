# Timing checks and datasheet tests

source char/datasheet.tcl

namespace eval viewcases {
    variable libraries [lmap corner {tt ss ff} {string cat tests/cases/char_small_ff_checks_ $corner .lib}]
    variable scratch [file join $harness::scratch views]
    file mkdir $scratch
}

# Remove the timing groups of a type from a pin and return the library text
proc viewcases::drop {path cellname pinname type} {
    set library [liberty::read [readfile $path]]
    set cells {}
    foreach cell [lindex $library 3] {
        if {[lindex $cell 1] eq "cell" && [lindex $cell 2 0] eq $cellname} {
            set pins {}
            foreach pin [lindex $cell 3] {
                if {[lindex $pin 1] eq "pin" && [lindex $pin 2 0] eq $pinname} {
                    set body {}
                    foreach child [lindex $pin 3] {
                        if {[lindex $child 1] ne "timing" || [liberty::value $child timing_type] ne $type} {
                            lappend body $child
                        }
                    }
                    if {[llength $body] == [llength [lindex $pin 3]]} {
                        error "$path: $cellname $pinname has no $type group to drop"
                    }
                    set pin [lreplace $pin 3 3 $body]
                }
                lappend pins $pin
            }
            set cell [lreplace $cell 3 3 $pins]
        }
        lappend cells $cell
    }
    return [liberty::write [lreplace $library 3 3 $cells]]
}

proc viewcases::writefile {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Replace one exact piece of a library, which must occur once
proc viewcases::edit {path from to} {
    set text [readfile $path]
    set at [string first $from $text]
    if {$at < 0 || [string first $from $text [expr {$at + 1}]] >= 0} {
        error "$path holds \"$from\" other than once"
    }
    return [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}

# Rows of every list-table of a page, each as a list of its items
proc viewcases::rows {text} {
    set rows {}
    set row {}
    foreach line [split $text \n] {
        if {[regexp {^   \* - (.*)$} $line -> item]} {
            if {[llength $row]} {
                lappend rows $row
            }
            set row [list $item]
        } elseif {[regexp {^     - (.*)$} $line -> item]} {
            lappend row $item
        } elseif {[llength $row]} {
            lappend rows $row
            set row {}
        }
    }
    if {[llength $row]} {
        lappend rows $row
    }
    return $rows
}

proc viewcases::row {rows label} {
    set found [lsearch -all -inline -index 0 -exact $rows $label]
    if {[llength $found] != 1} {
        error "[llength $found] rows \"$label\" on the page"
    }
    return [lindex $found 0]
}

test "verilog: timing checks of the flip-flop from a small library" {
    set out $viewcases::scratch/checks.v
    exec tclsh char/verilog.tcl [lindex $viewcases::libraries 0] $out
    set text [readfile $out]
    foreach wanted {
        "\treg notifier;"
        "\twire check_D0 = ~S & RESET_B;"
        "\twire check_D1 = S & RESET_B;"
        "\twire check_S = RESET_B;"
        "\talways @(notifier)\n\t\tIQ <= 1'bx;"
        "\t\t(A => Y) = (0.083, 0.070);"
        "\t\t$setuphold(posedge CLK &&& check_D0, posedge D0 &&& check_D0, -0.052, 0.101, notifier);"
        "\t\t$setuphold(posedge CLK &&& check_D0, negedge D0 &&& check_D0, -0.031, 0.087, notifier);"
        "\t\t$setuphold(posedge CLK &&& check_D1, posedge D1 &&& check_D1, -0.048, 0.097, notifier);"
        "\t\t$setuphold(posedge CLK &&& check_D1, negedge D1 &&& check_D1, -0.029, 0.083, notifier);"
        "\t\t$setuphold(posedge CLK &&& check_S, S &&& check_S, 0.064, 0.015, notifier);"
        "\t\t$recrem(posedge RESET_B, posedge CLK, 0.142, -0.021, notifier);"
        "\t\t$width(posedge CLK, 0.310, 0, notifier);"
        "\t\t$width(negedge CLK, 0.280, 0, notifier);"
        "\t\t$width(negedge RESET_B, 0.205, 0, notifier);"
    } {
        if {[string first $wanted $text] < 0} {
            error "no \"$wanted\" in $out"
        }
    }
    same 9 [regexp -all {\$(setuphold|recrem|width)\(} $text] "timing checks"

    # Run the bench with the specify block ignored and with it in force
    foreach flags {{} -gspecify} {
        set run $viewcases::scratch/checks[join $flags {}].vvp
        exec iverilog -g2012 {*}$flags -o $run $out tests/cases/char_ff_bench.v 2>@1
        set output [exec vvp -n $run]
        if {![regexp {bench: 0 errors} $output]} {
            error "bench output with flags \"$flags\": $output"
        }
    }
}

test "verilog: a constraint entry is taken by index value, not position, in either order" {
    set library [liberty::read [readfile [lindex $viewcases::libraries 0]]]
    set verilog::templates [verilog::templates $library]
    set cell [lindex [liberty::groups $library cell small_mxdfr] 0]
    set pin [lindex [liberty::groups $cell pin D0] 0]
    set setup [lindex [liberty::groups $pin timing] 0]

    # The rise table has 0.0186 ns on row 1 and column 0, the fall table on row 0 and column 1
    set rise [lindex [liberty::groups $setup rise_constraint] 0]
    set fall [lindex [liberty::groups $setup fall_constraint] 0]
    same -0.0520 [verilog::constraint $rise "D0 setup rise"] "rise entry"
    same -0.0310 [verilog::constraint $fall "D0 setup fall"] "fall entry"
    same -0.0450 [lindex [dict get [liberty::lookup $rise] values] 0 1] "rise entry with the axes swapped"
    same -0.0380 [lindex [dict get [liberty::lookup $fall] values] 1 0] "fall entry with the axes swapped"

    # Take a point off the diagonal, then put the clock axis first
    same -0.0340 [verilog::pick $rise {constrained_pin_transition 0.005 related_pin_transition 0.1} rise] \
        "entry, data axis first"
    dict set verilog::templates CONSTRAINT_3x3 {related_pin_transition constrained_pin_transition}
    same -0.0340 [verilog::pick $rise {constrained_pin_transition 0.1 related_pin_transition 0.005} rise] \
        "entry, clock axis first"
    fails {rise index_2 has no index point at 0.005} {
        verilog::pick $rise {constrained_pin_transition 0.005 related_pin_transition 0.1} rise
    }
    fails {template CONSTRAINT_3x3 has the axes related_pin_transition, constrained_pin_transition} {
        verilog::entry $rise rise
    }
    set verilog::templates {}
}

test "verilog: a setup without its hold is refused" {
    set path [viewcases::writefile $viewcases::scratch/no_hold.lib \
        [viewcases::drop [lindex $viewcases::libraries 0] small_mxdfr D1 hold_rising]]
    fails {small_mxdfr D1 has no hold rise_constraint against posedge CLK} {
        exec tclsh char/verilog.tcl $path $viewcases::scratch/no_hold.v
    }
}

test "datasheet: figures of three small libraries" {
    set out $viewcases::scratch/cells.rst
    set output [exec tclsh char/datasheet.tcl $out {*}$viewcases::libraries]
    if {![regexp {wrote 78 figures of 3 corners} $output]} {
        error "datasheet output: $output"
    }
    set text [readfile $out]
    same ".. Generated by char/datasheet.tcl from [join [lrange $viewcases::libraries 0 1] {, }] and [lindex $viewcases::libraries 2]; do not edit." \
        [lindex [split $text \n] 0] "first line"
    same "Cell datasheet" [lindex [split $text \n] 2] "title"
    foreach wanted {"an area of 62.8992 um2" "an input transition of 18.6 ps and a load of 23.4 fF"} {
        if {[string first $wanted $text] < 0} {
            error "no \"$wanted\" in $out"
        }
    }

    set rows [viewcases::rows $text]
    foreach wanted {
        {ff ``char_small_ff_checks_ff.lib`` 1.32 -40}
        {D0 input {Data, stored while S is low} 1.44}
        {S input {Selects D1 when high and D0 when low} 4.21}
        {RESET_B input {Clear, active low, holds Q at 0} 5.92}
        {Q output {Stored level} n/a}
        {{CLK to Q, Q rising} ps 312.4 499.8 218.7}
        {{CLK to Q, Q falling} ps 273.6 437.8 191.5}
        {{RESET_B to Q, Q falling} ps 145.1 232.2 101.6}
        {{Setup of D0, D0 rising} ps -52.0 -83.2 -36.4}
        {{Setup of D0, D0 falling} ps -31.0 -49.6 -21.7}
        {{Hold of D0, D0 rising} ps 101.0 161.6 70.7}
        {{Hold of D0, D0 falling} ps 87.0 139.2 60.9}
        {{Setup of D1, D1 rising} ps -48.0 -76.8 -33.6}
        {{Setup of D1, D1 falling} ps -29.0 -46.4 -20.3}
        {{Hold of D1, D1 rising} ps 97.0 155.2 67.9}
        {{Hold of D1, D1 falling} ps 83.0 132.8 58.1}
        {{Setup of S, S rising} ps 64.0 102.4 44.8}
        {{Setup of S, S falling} ps 64.0 102.4 44.8}
        {{Hold of S, S rising} ps 15.0 24.0 10.5}
        {{Hold of S, S falling} ps 15.0 24.0 10.5}
        {{Recovery of RESET_B} ps 142.0 227.2 99.4}
        {{Removal of RESET_B} ps -21.0 -33.6 -14.7}
        {{Pulse width, CLK high} ps 310.0 496.0 217.0}
        {{Pulse width, CLK low} ps 280.0 448.0 196.0}
        {{Shortest period of a 50% CLK} ps 620.0 992.0 434.0}
        {{Pulse width, RESET_B low} ps 205.0 328.0 143.5}
        {{Energy of a CLK rise that raises Q} fJ 73.70 69.10 84.20}
        {Leakage pW 766.9 5321.4 88.2}
        {``small_inv`` {A to Y, Y rising} ps 83.1 133.0 58.2}
        {``small_inv`` {A to Y, Y falling} ps 70.2 112.3 49.1}
        {``small_inv`` Leakage pW 58.0 412.4 6.2}
    } {
        set label [lindex $wanted 0]
        if {$label eq "``small_inv``"} {
            set found [lsearch -all -inline -exact -index 1 $rows [lindex $wanted 1]]
            same 1 [llength $found] "rows for $label [lindex $wanted 1]"
            same $wanted [lindex $found 0] "row $label [lindex $wanted 1]"
        } else {
            same $wanted [viewcases::row $rows $label] "row $label"
        }
    }
    same {} [lsearch -all -inline -exact -index 0 $rows ``small_fill``] "filler rows"
}

test "datasheet: a library without a setup group is refused" {
    set path [viewcases::writefile $viewcases::scratch/ss_no_setup.lib \
        [viewcases::drop [lindex $viewcases::libraries 1] small_mxdfr S setup_rising]]
    set out $viewcases::scratch/no_setup.rst
    file delete $out
    fails {ss_no_setup.lib: small_mxdfr, Setup of S, S rising: no setup_rising timing of small_mxdfr S related to CLK} {
        exec tclsh char/datasheet.tcl $out [lindex $viewcases::libraries 0] $path [lindex $viewcases::libraries 2]
    }
    same 0 [file exists $out] "page written"
}

test "datasheet: a garbled table is refused" {
    set out $viewcases::scratch/garbled.rst
    lassign $viewcases::libraries typical slow fast

    # Spoil one number, then drop one row
    set path [viewcases::writefile $viewcases::scratch/ff_garbled.lib \
        [viewcases::edit $fast {"-0.0364, -0.0254, -0.0144"} {"-0.0364, -0.02S4, -0.0144"}]]
    fails {ff_garbled.lib: small_mxdfr, Setup of D0, D0 rising: .*"-0.02S4" in a table is no number} {
        exec tclsh char/datasheet.tcl $out $typical $slow $path
    }
    set path [viewcases::writefile $viewcases::scratch/tt_short.lib \
        [viewcases::edit $typical "            \"0.0040, 0.0150, 0.0260\", \\\n" ""]]
    fails {tt_short.lib: small_mxdfr, Hold of S, S rising: .*values are not 3 rows of 3} {
        exec tclsh char/datasheet.tcl $out $path $slow $fast
    }
    same 0 [file exists $out] "page written"
}

test "datasheet: a missing library is refused" {
    lassign $viewcases::libraries typical slow
    fails {nokit_ff.lib: no such file} {
        exec tclsh char/datasheet.tcl $viewcases::scratch/missing.rst $typical $slow $viewcases::scratch/nokit_ff.lib
    }
    fails {usage: tclsh char/datasheet.tcl OUT.rst LIB_TT LIB_SS LIB_FF} {
        exec tclsh char/datasheet.tcl $viewcases::scratch/missing.rst $typical $slow
    }
}

test "datasheet: a flip-flop other than the one described is refused" {
    lassign $viewcases::libraries typical slow fast
    set path [viewcases::writefile $viewcases::scratch/ss_swapped.lib \
        [viewcases::edit $slow {next_state : "(S&D1)|(!S&D0)";} {next_state : "(S&D0)|(!S&D1)";}]]
    fails {ss_swapped.lib: small_mxdfr stores "\(S&D0\)\|\(!S&D1\)", where the datasheet describes S \? D1 : D0} {
        exec tclsh char/datasheet.tcl $viewcases::scratch/swapped.rst $typical $path $fast
    }
}

# A second A-to-Y group of small_inv whose fall is slower than the first group's rise
namespace eval viewcases {
    variable slow_group {      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (LOAD_FIRST_2x2) {
          index_1 ("0.001, 0.0234");
          index_2 ("0.0186, 0.0966");
          values ( \
            "0.0101, 0.0201", \
            "0.0301, 0.0401" \
          );
        }
        cell_fall (LOAD_FIRST_2x2) {
          index_1 ("0.001, 0.0234");
          index_2 ("0.0186, 0.0966");
          values ( \
            "0.0302, 0.0502", \
            "0.1102, 0.1302" \
          );
        }
      }
}
}

test "datasheet: a gate beside a kit cell, interpolated along the load in either axis order" {
    set out $viewcases::scratch/kit.rst
    set output [exec tclsh char/datasheet.tcl $out {*}$viewcases::libraries \
        -kit {*}$viewcases::libraries -pair small_inv small_inv 0.0122]
    if {![regexp {wrote 84 figures of 3 corners} $output]} {
        error "datasheet output: $output"
    }
    set text [readfile $out]
    if {[string first "with the kit's char_small_ff_checks_tt.lib, char_small_ff_checks_ss.lib and char_small_ff_checks_ff.lib; do not edit." [lindex [split $text \n] 0]] < 0} {
        error "first line does not name the kit's libraries"
    }

    # Halfway between the loads: tt (load first) 23.1 + 30 ps rise, ss (slew first) 73.0 + 30, ff -1.8 + 30
    set rows [lsearch -all -inline -exact -index 1 [viewcases::rows $text] ``small_inv``]
    same {{``small_inv`` ``small_inv`` {A to Y} 12.2 53.1 53.1 103.0 103.0 28.2 28.2}} $rows "kit rows"
}

test "datasheet: the kit's slowest group and edge, in either group order" {
    set out $viewcases::scratch/kit_slow.rst
    lassign $viewcases::libraries typical slow fast
    set head "    pin (Y) \{\n      direction : \"output\";\n      function : \"!A\";\n"
    set tail "          );\n        \}\n      \}\n    \}\n  \}\n  cell (small_mxdfr) \{"
    set first [viewcases::writefile $viewcases::scratch/kit_first_tt.lib \
        [viewcases::edit $typical $head "$head$viewcases::slow_group"]]
    set second [viewcases::writefile $viewcases::scratch/kit_second_tt.lib \
        [viewcases::edit $typical $tail [string map [list "      \}\n    \}\n  \}\n  cell" "      \}\n$viewcases::slow_group    \}\n  \}\n  cell"] $tail]]]

    # The slow group's fall halfway is 30.2 + 40 ps, above the first group's rise of 53.1 ps
    foreach kit [list $first $second] {
        exec tclsh char/datasheet.tcl $out {*}$viewcases::libraries -kit $kit $slow $fast -pair small_inv small_inv 0.0122
        set rows [lsearch -all -inline -exact -index 1 [viewcases::rows [readfile $out]] ``small_inv``]
        same {{``small_inv`` ``small_inv`` {A to Y} 12.2 53.1 70.2 103.0 103.0 28.2 28.2}} $rows "kit rows from [file tail $kit]"
    }
}

test "datasheet: a kit pair with a missing cell, a load off the index or no kit is refused" {
    set out $viewcases::scratch/kit_bad.rst
    lassign $viewcases::libraries typical slow fast
    fails {char_small_ff_checks_tt.lib: no cell nokit_inv|cell nokit_inv} {
        exec tclsh char/datasheet.tcl $out {*}$viewcases::libraries -kit {*}$viewcases::libraries -pair small_inv nokit_inv 0.0122
    }
    fails {load 0.05 lies outside the load index \(0.001, 0.0234\)} {
        exec tclsh char/datasheet.tcl $out {*}$viewcases::libraries -kit {*}$viewcases::libraries -pair small_inv small_inv 0.05
    }
    fails {-pair needs -kit} {
        exec tclsh char/datasheet.tcl $out {*}$viewcases::libraries -pair small_inv small_inv 0.0122
    }
    fails {load "0.0l22" is no positive number} {
        exec tclsh char/datasheet.tcl $out {*}$viewcases::libraries -kit {*}$viewcases::libraries -pair small_inv small_inv 0.0l22
    }
    fails {nokit_ss.lib: no such file} {
        exec tclsh char/datasheet.tcl $out {*}$viewcases::libraries -kit $typical $viewcases::scratch/nokit_ss.lib $fast \
            -pair small_inv small_inv 0.0122
    }
}
