# Limits on measured values

namespace eval limits {
    # Share of VDD by which an output may miss its rail at the end of a run
    variable settle 0.01
    # Share of VDD by which a static output may miss its rail
    variable static 0.1
}

proc limits::positive {what rows} {
    foreach row $rows {
        foreach value $row {
            if {$value <= 0} {
                error "$what holds [liberty::number $value], which is not positive"
            }
        }
    }
}

# Each row runs along the load axis, on which a delay or slew must grow
proc limits::growing {what rows index} {
    foreach row $rows {
        for {set at 1} {$at < [llength $row]} {incr at} {
            set before [lindex $row [expr {$at - 1}]]
            set value [lindex $row $at]
            if {$value <= $before} {
                error "$what falls from [liberty::number $before] to [liberty::number $value] as the load grows to [lindex $index $at]"
            }
        }
    }
}

proc limits::settled {what volts rail vdd} {
    variable settle
    if {abs($volts - $rail) > $settle * $vdd} {
        error "$what is [format %.4g $volts] V, more than [format %g [expr {100 * $settle}]]% of VDD from its rail at [format %g $rail] V"
    }
}

proc limits::static {what volts rail vdd} {
    variable static
    if {abs($volts - $rail) > $static * $vdd} {
        error "$what is [format %.4g $volts] V, more than [format %g [expr {100 * $static}]]% of VDD from its rail at [format %g $rail] V"
    }
}
