# Liberty and Verilog writer tests

test "liberty: written text reads back the same" {
    set table [liberty::table cell_rise T {0.1 0.2} {0.001 0.01} {{0.011 0.022} {0.033 0.044}}]
    set tree [list group library {lib} [list {attr time_unit 1ns} {complex capacitive_load_unit {1 pf}} \
        [list group cell {c1} [list {attr area 1.5} {string function "!A"} $table]]]]
    set text [liberty::write $tree]
    set back [liberty::read "/* comment */\n$text"]
    same [liberty::write $tree] [liberty::write $back] "rewritten text"
    set found [liberty::lookup [lindex [liberty::groups [lindex [liberty::groups $back cell c1] 0] cell_rise] 0]]
    same {0.1 0.2} [dict get $found index_1]
    same {{0.011 0.022} {0.033 0.044}} [dict get $found values]
}

test "liberty: malformed text is refused" {
    fails {ends inside a group} {liberty::read "library (x) \{ cell (y) \{ area : 1;"}
    fails {";" is due} {liberty::read "library (x) \{ area : 1 \}"}
    fails {no number} {liberty::lookup {group cell_rise T {{complex index_1 {"0.1, x"}} {complex values {"1, 2"}}}}}
}

test "verilog: module, path delays and empty filler from a small library" {
    set out $harness::scratch/small.v
    exec tclsh char/verilog.tcl tests/cases/char_small.lib $out
    set text [readfile $out]
    foreach wanted {
        "`timescale 1ns/1ps"
        "module small_inv (Y, A);"
        "\tnot (Y, A);"
        "\t\t(A => Y) = (0.083, 0.072);"
        "module small_fill ();\n\n\tspecify\n\tendspecify\nendmodule"
        "`celldefine"
        "`endcelldefine"
    } {
        if {[string first $wanted $text] < 0} {
            error "no \"$wanted\" in $out"
        }
    }
    exec iverilog -g2012 -o $harness::scratch/small.vvp $out
}

test "verilog: a table without the chosen load is refused" {
    set library [liberty::read [readfile tests/cases/char_small.lib]]
    set cell [lindex [liberty::groups $library cell small_inv] 0]
    set pin [lindex [liberty::groups $cell pin Y] 0]
    set timing [lindex [liberty::groups $pin timing] 0]
    set table [lindex [liberty::groups $timing cell_rise] 0]
    set body [lmap node [lindex $table 3] {
        expr {[lindex $node 1] eq "index_2" ? {complex index_2 {"0.001, 0.03"}} : $node}
    }]
    fails {index_2 has no index point at 0.0234} {verilog::entry [lreplace $table 3 3 $body] small}
}
