# Liberty function tests

test "function: inverter" {
    same 1 [function::evaluate "!A" {A 0}]
    same 0 [function::evaluate "!A" {A 1}]
    same 0 [function::evaluate "A'" {A 1}]
    same 1 [function::evaluate "!(A)" {A 0}]
}

test "function: operators and precedence" {
    foreach {a b c} {0 0 0 0 0 1 0 1 0 0 1 1 1 0 0 1 0 1 1 1 0 1 1 1} {
        set levels [list A $a B $b C $c]
        same [expr {($a && $b) || $c}] [function::evaluate "A&B|C" $levels] "A&B|C at $levels"
        same [expr {($a && $b) || $c}] [function::evaluate "A B + C" $levels] "A B + C at $levels"
        same [expr {$a && ($b || $c)}] [function::evaluate "A*(B+C)" $levels] "A*(B+C) at $levels"
        same [expr {$a && ($b ^ $c)}] [function::evaluate "A&B^C" $levels] "A&B^C at $levels"
        same [expr {!($a || $b) && $c}] [function::evaluate "(A|B)'&C" $levels] "(A|B)'&C at $levels"
    }
}

test "function: names, states and conditions" {
    same {A B} [function::names "!(A&B)|A"]
    same {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} [function::states {A B}]
    same "!A&B" [function::condition {A 0 B 1}]
}

test "function: malformed text is refused" {
    fails {missing "\)"} {function::compile "!(A&B"}
    fails {ends early} {function::compile "A&"}
    fails {unexpected "\)"} {function::compile "A)"}
    fails {cannot read} {function::compile "A % B"}
    fails {empty} {function::compile " "}
    fails {has no level} {function::evaluate "A&B" {A 1}}
}

test "verilog: expressions from functions" {
    same "not (Y, A);" [verilog::gate Y "!A"]
    same "not (Y, A);" [verilog::gate Y "!(A)"]
    same "buf (Y, A);" [verilog::gate Y "A"]
    same "assign Y = (~(((A1 & B))) | 1'b0);" [verilog::gate Y "!(A1&B)|0"]
}
