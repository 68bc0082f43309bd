# Leakage per input state

namespace eval leakage {
    variable options "gmin=1e-15 abstol=1e-15"
}

proc leakage::jobs {context} {
    variable options
    set description [dict get $context cell]
    set corner [dict get $context corner]
    set vdd [dict get $corner vdd]
    set inputs [cell::inputs $description]
    set outputs [cell::outputs $description]

    # Step through every input state with one operating point each
    set sources [lmap pin $inputs {deck::level $pin 0}]
    set control {}
    set points {}
    set index 0
    foreach state [function::states $inputs] {
        set terms [list "$vdd*i(vvdd)"]
        dict for {pin level} $state {
            set node [deck::node $pin]
            lappend control "alter v$node dc = [expr {$level * $vdd}]"
            lappend terms "[expr {$level * $vdd}]*i(v$node)"
        }
        lappend control op "echo point $index" "let leakage = -([join $terms { + }])"
        set printed leakage
        foreach pin $outputs {
            set node [deck::node $pin]
            lappend control "let out_$node = v($node)"
            lappend printed out_$node
        }
        lappend control "print [join $printed]" "destroy all"
        lappend points $index
        incr index
    }
    set measures [list leakage {*}[lmap pin $outputs {string cat out_ [deck::node $pin]}]]
    set spec [dict create title "leakage" corner $corner netlist [dict get $context netlist] \
        cell $description sources $sources loads {} control $control options $options]
    return [list [dict create id "[dict get $context prefix].leakage" label "[dict get $description name] leakage" \
        deck [deck::text $spec] points $points measures $measures transients 0]]
}

proc leakage::collect {context results} {
    set description [dict get $context cell]
    set name [dict get $description name]
    set vdd [dict get $context corner vdd]
    set inputs [cell::inputs $description]
    set pins [dict get $description pins]
    set values [dict get $results "[dict get $context prefix].leakage" values]

    # Check each state's outputs against the function
    set watts [dict create]
    set index 0
    foreach state [function::states $inputs] {
        set measured [dict get $values $index]
        set when [function::condition $state]
        foreach pin [cell::outputs $description] {
            set level [function::evaluate [dict get $pins $pin function] $state]
            limits::static "$name $pin when $when" [dict get $measured out_[deck::node $pin]] [expr {$level * $vdd}] $vdd
        }
        set power [expr {[dict get $measured leakage] * 1e12}]
        limits::positive "$name leakage when $when" [list [list $power]]
        dict set watts $when $power
        incr index
    }

    # Report the mean and every state
    set contributions [list [list cell [list attr cell_leakage_power [liberty::number [tables::average [dict values $watts]]]]]]
    dict for {when power} $watts {
        lappend contributions [list cell [list group leakage_power {} [list \
            [list attr value [liberty::number $power]] [list string when $when]]]]
    }
    set worst [tables::worst $watts]
    lappend contributions [list note "worst leakage state $worst, [liberty::number [dict get $watts $worst]] pW"]
    return $contributions
}
