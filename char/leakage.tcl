# Leakage per input state

namespace eval leakage {
    variable options "gmin=1e-15 abstol=1e-15"
    # Time (s) from the last edge of a flip-flop's state transient to its end
    variable quiet 3e-9
}

proc leakage::jobs {context} {
    variable options
    if {[dict get $context cell kind] eq "sequential"} {
        return [stored_jobs $context]
    }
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
    if {[dict get $context cell kind] eq "sequential"} {
        return [stored_collect $context $results]
    }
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

    return [report $watts]
}

# The mean and every state, from a dict of condition and power (pW)
proc leakage::report {watts} {
    set contributions [list [list cell [list attr cell_leakage_power [liberty::number [tables::average [dict values $watts]]]]]]
    dict for {when power} $watts {
        lappend contributions [list cell [list group leakage_power {} [list \
            [list attr value [liberty::number $power]] [list string when $when]]]]
    }
    set worst [tables::worst $watts]
    lappend contributions [list note "worst leakage state $worst, [liberty::number [dict get $watts $worst]] pW"]
    return $contributions
}

# Input states with each stored level that the clear allows
proc leakage::stored_states {description} {
    lassign [flop::clear $description] clear active
    set found {}
    foreach state [function::states [cell::inputs $description]] {
        foreach stored {0 1} {
            if {[dict get $state $clear] == $active && [flop::moves $description $stored]} {
                continue
            }
            lappend found [list $state $stored]
        }
    }
    return $found
}

proc leakage::when {description state stored} {
    set levels $state
    foreach pin [cell::outputs $description] {
        dict set levels $pin [flop::output $description $pin $stored]
    }
    return [function::condition $levels]
}

# States that share a stored level and a clock level, as lists of index and
# state in the order of stored_states
proc leakage::groups {description} {
    set clock [flop::clock $description]
    set groups [dict create]
    set index 0
    foreach item [stored_states $description] {
        lassign $item state stored
        dict lappend groups "$stored [dict get $state $clock]" [list $index $state]
        incr index
    }
    return $groups
}

# Each state takes two runs. A transient stores the level and then steps
# through every input state with that stored level and clock level, holding
# each for the quiet time, and an operating point starts from the final node
# voltages of each state. The transient alone reads far too high, because
# nodes left floating by the last edges, below ground among them, recover only
# through leakage.
proc leakage::stored_jobs {context} {
    variable quiet
    set description [dict get $context cell]
    set name [dict get $description name]
    set corner [dict get $context corner]
    set vdd [dict get $corner vdd]
    set clock [flop::clock $description]
    lassign [flop::clear $description] clear active
    set nodes [list {*}[lmap net [cell::nets $description [dict get $context netlist]] {string cat xdut. $net}] \
        {*}[lmap pin [cell::outputs $description] {deck::node $pin}]]
    set measures [lmap node $nodes {string cat n [lsearch -exact $nodes $node]}]

    set jobs {}
    dict for {group items} [groups $description] {
        lassign $group stored level
        set data [lindex [flop::states $description $stored] 0]
        set prepared [flop::prepare $description $data 0 $level]
        set time [dict get $prepared ready]
        set held [dict merge [dict get $prepared levels] [list $clock $level $clear [expr {!$active}]]]
        set ramps [dict get $prepared ramps]

        # Hold each state for the quiet time and record every node at its end
        set control {}
        set points {}
        set labels {}
        foreach item $items {
            lassign $item index state
            lappend ramps {*}[flop::change $held $state $time]
            set held $state
            set time [expr {$time + $quiet}]
            set end [deck::number [expr {$time - 1e-12}]]
            lappend control "echo point $index"
            foreach node $nodes measure $measures {
                lappend control "meas tran $measure find v($node) at=$end"
            }
            lappend points $index
        }
        set control [list "tran [deck::number [expr {$flop::step / 10}]] [deck::number $time] 0 [deck::number $flop::step]" \
            {*}$control]
        set spec [dict create title "states for leakage, stored $stored, $clock=$level" corner $corner \
            netlist [dict get $context netlist] cell $description options $flop::options \
            sources [flop::sources $description $vdd [dict get $prepared levels] $ramps] loads {} control $control]
        lappend jobs [dict create id "[dict get $context prefix].leakage.q$stored.c$level" \
            label "$name states with stored $stored and $clock=$level" \
            deck [deck::text $spec] points $points measures $measures transients 1 \
            next [list leakage::stored_points $context $items $stored $nodes]]
    }
    return $jobs
}

# The operating points of a group of states
proc leakage::stored_points {context items stored nodes job values} {
    set jobs {}
    foreach item $items {
        lassign $item index state
        lappend jobs {*}[stored_point $context $index $state $stored $nodes $job [dict create 0 [dict get $values $index]]]
    }
    return $jobs
}

# The operating point of one state, from the node voltages of its transient
proc leakage::stored_point {context index state stored nodes job values} {
    variable options
    set description [dict get $context cell]
    set vdd [dict get $context corner vdd]
    set guesses [lmap node $nodes measure [dict get $job measures] {
        string cat "v($node)=" [deck::number [dict get $values 0 $measure]]
    }]
    set sources [lmap {pin level} $state {deck::level $pin [expr {$level * $vdd}]}]
    lappend sources ".nodeset [join $guesses]"

    set terms [list "$vdd*i(vvdd)"]
    dict for {pin level} $state {
        lappend terms "[expr {$level * $vdd}]*i(v[deck::node $pin])"
    }
    set control [list op "echo point 0" "let leakage = -([join $terms { + }])"]
    set printed leakage
    foreach pin [cell::outputs $description] {
        set node [deck::node $pin]
        lappend control "let out_$node = v($node)"
        lappend printed out_$node
    }
    lappend control "print [join $printed]"
    set when [when $description $state $stored]
    set spec [dict create title "leakage when $when" corner [dict get $context corner] \
        netlist [dict get $context netlist] cell $description sources $sources loads {} \
        control $control options $options]
    return [list [dict create id "[dict get $context prefix].leakage.$index" \
        label "[dict get $description name] leakage $when" deck [deck::text $spec] \
        points {0} measures $printed transients 0]]
}

proc leakage::stored_collect {context results} {
    set description [dict get $context cell]
    set name [dict get $description name]
    set vdd [dict get $context corner vdd]
    set watts [dict create]
    set index 0
    foreach item [stored_states $description] {
        lassign $item state stored
        set values [dict get $results "[dict get $context prefix].leakage.$index" values 0]
        set when [when $description $state $stored]
        foreach pin [cell::outputs $description] {
            set rail [expr {[flop::output $description $pin $stored] * $vdd}]
            limits::static "$name $pin when $when" [dict get $values out_[deck::node $pin]] $rail $vdd
        }
        set power [expr {[dict get $values leakage] * 1e12}]
        limits::positive "$name leakage when $when" [list [list $power]]
        dict set watts $when $power
        incr index
    }
    return [report $watts]
}
