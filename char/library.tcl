# Liberty library assembly

namespace eval library {
    # Input slew (ns, 20-80%) and load (pF) index of every table, as in the kit
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    variable delay_template TIMING_DELAY_7x7ds1
    variable power_template POWER_7x7ds1
    variable passive_template POWER_7ds1
    variable constraint_template CONSTRAINT_3x3
    # Thresholds as shares of VDD
    variable middle 0.5
    variable lower 0.2
    variable upper 0.8
}

# The slew index of a pin, which ends at its max_transition.
# A max_transition off the index is refused, because its tables would then
# have to be extrapolated up to it.
proc library::axis {max_transition} {
    variable slews
    if {![string is double -strict $max_transition] || $max_transition <= 0} {
        error "max_transition \"$max_transition\" is no positive number"
    }
    set axis {}
    foreach slew $slews {
        if {$slew <= $max_transition * (1 + 1e-6)} {
            lappend axis $slew
        }
    }
    if {![llength $axis] || abs([lindex $axis end] - $max_transition) > 1e-6 * $max_transition} {
        error "max_transition $max_transition is not on the slew index ([join $slews {, }])"
    }
    return $axis
}

# The slew index of an input pin
proc library::pin_axis {description pin} {
    variable slews
    if {[dict exists $description pins $pin max_transition]} {
        return [axis [dict get $description pins $pin max_transition]]
    }
    return $slews
}

proc library::name {corner} {
    return regcells_[dict get $corner name]
}

proc library::header {corner} {
    variable slews
    variable loads
    variable delay_template
    variable power_template
    variable passive_template
    variable constraint_template
    variable middle
    variable lower
    variable upper
    set name [dict get $corner name]
    lassign [lmap share [list $middle $lower $upper] {expr {round(100 * $share)}}] middle_pct lower_pct upper_pct

    set nodes {
        {attr delay_model table_lookup}
        {complex capacitive_load_unit {1 pf}}
        {string current_unit 1uA}
        {string leakage_power_unit 1pW}
        {string pulling_resistance_unit 1kohm}
        {string time_unit 1ns}
        {string voltage_unit 1V}
        {attr default_cell_leakage_power 0}
        {attr default_fanout_load 1}
        {attr default_leakage_power_density 0}
        {attr default_max_fanout 8}
        {attr default_output_pin_cap 0}
        {attr in_place_swap_mode match_footprint}
    }
    lappend nodes [list attr default_max_transition [lindex $slews end]]
    foreach edge {rise fall} {
        lappend nodes [list attr input_threshold_pct_$edge $middle_pct] [list attr output_threshold_pct_$edge $middle_pct]
        lappend nodes [list attr slew_lower_threshold_pct_$edge $lower_pct] [list attr slew_upper_threshold_pct_$edge $upper_pct]
    }
    lappend nodes {attr slew_derate_from_library 1}
    lappend nodes {attr nom_process 1}
    lappend nodes [list attr nom_temperature [dict get $corner temp]]
    lappend nodes [list attr nom_voltage [dict get $corner vdd]]
    lappend nodes [list group operating_conditions [list $name] [list \
        {attr process 1} \
        [list attr temperature [dict get $corner temp]] \
        [list attr voltage [dict get $corner vdd]]]]
    lappend nodes [list attr default_operating_conditions $name]

    set index [list \
        [list complex index_1 [list [liberty::quote [join $slews {, }]]]] \
        [list complex index_2 [list [liberty::quote [join $loads {, }]]]]]
    lappend nodes [list group lu_table_template [list $delay_template] [list \
        {attr variable_1 input_net_transition} {attr variable_2 total_output_net_capacitance} {*}$index]]
    lappend nodes [list group power_lut_template [list $power_template] [list \
        {attr variable_1 input_transition_time} {attr variable_2 total_output_net_capacitance} {*}$index]]
    lappend nodes [list group power_lut_template [list $passive_template] [list \
        {attr variable_1 input_transition_time} [lindex $index 0]]]
    lappend nodes [list group lu_table_template [list $constraint_template] [list \
        {attr variable_1 constrained_pin_transition} {attr variable_2 related_pin_transition} \
        [list complex index_1 [list [liberty::quote "0.0186, 0.3294, 2.5074"]]] \
        [list complex index_2 [list [liberty::quote "0.0186, 0.174, 0.6408"]]]]]
    return $nodes
}

proc library::physical {description} {
    set body [list [list attr area [dict get $description area]]]
    if {[dict get $description footprint] ne ""} {
        lappend body [list string cell_footprint [dict get $description footprint]]
    }
    lappend body {attr dont_touch true} {attr dont_use true}
    if {[dict get $description kind] eq "filler"} {
        lappend body {attr is_filler_cell true}
    }
    return [list group cell [list [dict get $description name]] $body]
}

# A cell with pins, from the contributions of its arcs and leakage
proc library::logic {description contributions} {
    set pins [dict get $description pins]
    set cellnodes {}
    set pinnodes [dict create]
    set capacitance [dict create]
    foreach item $contributions {
        switch -- [lindex $item 0] {
            pin {
                dict lappend pinnodes [lindex $item 1] [lindex $item 2]
            }
            cell {
                lappend cellnodes [lindex $item 1]
            }
            capacitance {
                lassign $item - pin edge value
                if {![dict exists $capacitance $pin $edge] || $value > [dict get $capacitance $pin $edge]} {
                    dict set capacitance $pin $edge $value
                }
            }
        }
    }

    set body [list [list attr area [dict get $description area]]]
    if {[dict get $description footprint] ne ""} {
        lappend body [list string cell_footprint [dict get $description footprint]]
    }
    set ff {}
    if {[dict exists $description ff]} {
        set ff [dict get $description ff]
    }
    set clock ""
    if {[dict size $ff]} {
        set clock [dict get $ff clocked_on]
        set items {}
        foreach key {next_state clocked_on clear} {
            if {[dict exists $ff $key]} {
                lappend items [list string $key [dict get $ff $key]]
            }
        }
        lappend body [list group ff [list [dict get $ff state] [dict get $ff inverted]] $items]
    }
    lappend body {*}$cellnodes
    dict for {name pin} $pins {
        set direction [dict get $pin direction]
        set items {}
        if {$name eq $clock} {
            lappend items {attr clock true}
        }
        lappend items [list string direction $direction]
        if {$direction eq "output"} {
            lappend items [list string function [dict get $pin function]]
            if {[dict exists $pin max_capacitance]} {
                lappend items [list attr max_capacitance [dict get $pin max_capacitance]]
            }
        } else {
            lappend items [list attr max_transition [lindex [pin_axis $description $name] end]]
            foreach edge {rise fall} {
                if {![dict exists $capacitance $name $edge]} {
                    error "[dict get $description name]: input $name has no measured ${edge}_capacitance"
                }
            }
            set rise [dict get $capacitance $name rise]
            set fall [dict get $capacitance $name fall]
            lappend items [list attr capacitance [liberty::number [expr {($rise + $fall) / 2}]]]
            lappend items [list attr rise_capacitance [liberty::number $rise]]
            lappend items [list attr fall_capacitance [liberty::number $fall]]
        }
        if {[dict exists $pinnodes $name]} {
            lappend items {*}[dict get $pinnodes $name]
        }
        lappend body [list group pin [list $name] $items]
    }
    return [list group cell [list [dict get $description name]] $body]
}

proc library::text {corner cells comment} {
    set top [list group library [list [name $corner]] [concat [header $corner] $cells]]
    return "/* $comment */\n[liberty::write $top]"
}
