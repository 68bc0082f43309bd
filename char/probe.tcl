# Constraint probes of flip-flops

# A constraint arc runs one search for each case and grid point. The arc kind
# gives the procedures
#   cases DESCRIPTION ARC   the cases, each a dict with at least a name
#   axes DESCRIPTION ARC    the slew axis of the pin and of the clock
#   deck CONTEXT ARC CASE ROW COLUMN X
#                           a dict of title, levels (each input at the start),
#                           prepare and ramps (each {pin start duration
#                           level}, before and after the capture), capture
#                           (s, or "" for none), held (the output level at the
#                           capture), window {from to} (s), load (pF),
#                           output, new and old level
#   seed                    the x (ps) at which a case's first search starts
#
# A case may also name its aim, the level at which a probe passes: captured
# (the new level, the default) or kept (the old one). A search finds the
# boundary between probes that end before it and those that pass, so with
# the aim kept every other outcome lies on the early side. A case with a
# timed output edge passes only where the output crosses VDD/2 at most
# pushout (or the case's own push-out) times the CLK-to-Q of the library's
# table after the 50% point of the last rising CLK ramp, at the probe's clock
# slew and load; slower, or before that point, it ends late. A quiet case
# passes only where the output stays within 10% of VDD of the old level from
# the CLK 50% point on.
#
# Where the kind names a capture time, a state job runs the preparation of a
# case once and records every net at that time. Each probe of the case then
# starts from those voltages as initial conditions and simulates only what
# follows the capture, with every time shifted by it. The probes of one case
# that are due at the same time share one ngspice run, one transient each.
#
# A search starts from its seed, the captured and the missed x of the last
# run, where the seed file has one: both are probed, and when they bracket
# the boundary the search is done. Otherwise it gallops from there. A search
# without a seed starts from the kind's seed at the first clock slew of each
# row, and the grid points of a row then run along the clock axis in turn,
# each seeded from the trend of the boundaries before it.
namespace eval probe {
    variable measures {vlow vhigh plow phigh}
    variable held_measures {qlow qhigh}
    # The output's last crossing of VDD/2, missing where it never crosses
    variable optional {tq}
    # Greatest CLK-to-Q of a passing probe, over the table's
    variable pushout 1.1
    # Most probes in one ngspice run
    variable batch 24
    variable serial 0
}

# The first, middle and last point of an axis
proc probe::picks {axis} {
    set count [llength $axis]
    return [lsort -unique -integer [list 0 [expr {$count / 2}] [expr {$count - 1}]]]
}

proc probe::grid {description arc kind} {
    lassign [arcs::${kind}::axes $description $arc] pin clock
    return [list [lmap index [picks $pin] {lindex $pin $index}] [lmap index [picks $clock] {lindex $clock $index}]]
}

proc probe::key {context arc kind number row column} {
    return "[dict get $context prefix].$kind.[dict get $arc from].c$number.r$row.k$column"
}

proc probe::case {context arc kind number} {
    return [lindex [arcs::${kind}::cases [dict get $context cell] $arc] $number]
}

# The deck parts of one probe, checked so that the preparation ends before
# the capture and every own ramp starts after it
proc probe::made {context arc kind number row column x} {
    lassign [grid [dict get $context cell] $arc $kind] rows columns
    set made [arcs::${kind}::deck $context $arc [case $context $arc $kind $number] \
        [lindex $rows $row] [lindex $columns $column] $x]
    set capture [dict get $made capture]
    if {$capture ne ""} {
        foreach ramp [dict get $made prepare] {
            lassign $ramp pin start duration
            if {$start + $duration > $capture} {
                error "[dict get $made title]: the preparation of $pin ends after the capture"
            }
        }
        foreach ramp [dict get $made ramps] {
            if {[lindex $ramp 1] <= $capture} {
                error "[dict get $made title]: a ramp of [lindex $ramp 0] starts before the capture"
            }
        }
    }
    return $made
}

# The parts of a probe that its kind's deck returns. The window ends 0.5 ns
# after the output has settled, and a capture of "" means no stored state.
proc probe::parts {description case title levels prepare ramps capture held settled load} {
    set output [lindex [cell::outputs $description] 0]
    if {$held ne ""} {
        set held [flop::output $description $output $held]
    }
    return [dict create title $title levels $levels prepare $prepare ramps $ramps capture $capture \
        window [list $settled [expr {$settled + 0.5e-9}]] load $load output $output held $held \
        new [flop::output $description $output [dict get $case new]] \
        old [flop::output $description $output [dict get $case old]]]
}

# Each input's level once its preparing ramps have ended
proc probe::captured_levels {made} {
    set levels [dict get $made levels]
    foreach ramp [lsort -real -index 1 [dict get $made prepare]] {
        dict set levels [lindex $ramp 0] [lindex $ramp 3]
    }
    return $levels
}

# The nodes that a stored state records: every inner net and the outputs
proc probe::nodes {context} {
    set description [dict get $context cell]
    return [list {*}[lmap net [cell::nets $description [dict get $context netlist]] {string cat xdut. $net}] \
        {*}[lmap pin [cell::outputs $description] {deck::node $pin}]]
}

proc probe::output_load {made} {
    set output [dict get $made output]
    return [list "cload_[deck::node $output] [deck::node $output] 0 [deck::number [expr {[dict get $made load] * 1e-12}]]"]
}

# The job that prepares one or more cases and records every node at each
# capture. Cases share a job where the preparation of each is the start of
# the next one's (probe::groups), so the longest is simulated once.
proc probe::state_job {context arc kind numbers} {
    set description [dict get $context cell]
    set corner [dict get $context corner]
    set nodes [nodes $context]
    set measures {}
    set lines {}
    set names {}
    set member 0
    foreach number $numbers {
        set made [made $context $arc $kind $number 0 0 [arcs::${kind}::seed]]
        set capture [dict get $made capture]
        foreach node $nodes {
            set measure s${member}n[lsearch -exact $nodes $node]
            lappend measures $measure
            lappend lines "meas tran $measure find v($node) at=[deck::number $capture]"
        }
        lappend names [dict get [case $context $arc $kind $number] name]
        incr member
    }
    set stop [expr {$capture + 1e-12}]
    set control [list "tran [deck::number [expr {$flop::step / 10}]] [deck::number $stop] 0 [deck::number $flop::step]" \
        "echo point 0" {*}$lines]
    set spec [dict create title "state of [join $names {, }]" corner $corner \
        netlist [dict get $context netlist] cell $description options $flop::options \
        sources [flop::sources $description [dict get $corner vdd] [dict get $made levels] [dict get $made prepare]] \
        loads [output_load $made] control $control]
    return [dict create id "[dict get $context prefix].$kind.[dict get $arc from].c[join $numbers .c].state" \
        label "[dict get $description name] $kind [dict get $arc from] [join $names {, }] state" \
        deck [deck::text $spec] points {0} measures $measures transients 1 \
        next [list probe::stored $context $arc $kind $numbers $nodes]]
}

# Turn a state job's values into initial conditions, after checking that the
# output holds the level that each case stores, and start the cases' searches
proc probe::stored {context arc kind numbers nodes job values} {
    set vdd [dict get $context corner vdd]
    set measured [dict get $values 0]
    set jobs {}
    set member 0
    foreach number $numbers {
        set made [made $context $arc $kind $number 0 0 [arcs::${kind}::seed]]
        set output [deck::node [dict get $made output]]
        set level [dict get $measured s${member}n[lsearch -exact $nodes $output]]
        set rail [expr {[dict get $made held] * $vdd}]
        if {abs($level - $rail) > 0.1 * $vdd} {
            error "[dict get $job label]: [dict get $made output] is [format %.3f $level] V at the capture of [dict get [case $context $arc $kind $number] name], not at the stored level of [dict get $made held]"
        }
        set conditions {}
        for {set index 0} {$index < [llength $nodes]} {incr index} {
            lappend conditions "v([lindex $nodes $index])=[deck::number [dict get $measured s${member}n$index]]"
        }
        lappend jobs {*}[first $context $arc $kind $number [list ".ic [join $conditions]"]]
        incr member
    }
    return $jobs
}

# The cases of an arc that capture a stored state, in groups that share one
# state job, each in the order of its captures. A case joins a group where
# the group's last case has the same start levels and load, each of its
# preparing ramps is one of the case's, the case's other ramps start at that
# capture or later, and the case captures after it.
proc probe::groups {context arc kind} {
    set count [llength [arcs::${kind}::cases [dict get $context cell] $arc]]
    set found {}
    for {set number 0} {$number < $count} {incr number} {
        set made [made $context $arc $kind $number 0 0 [arcs::${kind}::seed]]
        if {[dict get $made capture] ne ""} {
            lappend found [list $number $made]
        }
    }
    set groups {}
    foreach item [lsort -real -index 1 [lmap item $found {
        list [lindex $item 0] [dict get [lindex $item 1] capture] [lindex $item 1]
    }]] {
        lassign $item number capture made
        set joined 0
        set index 0
        foreach group $groups {
            if {[extends [lindex $group end 1] $made]} {
                lset groups $index end+1 [list $number $made]
                set joined 1
                break
            }
            incr index
        }
        if {!$joined} {
            lappend groups [list [list $number $made]]
        }
    }
    return [lmap group $groups {lmap member $group {lindex $member 0}}]
}

# Tell whether one probe's preparation is the start of another's
proc probe::extends {earlier later} {
    set capture [dict get $earlier capture]
    if {[dict get $later capture] <= $capture} {
        return 0
    }
    if {[dict get $earlier levels] ne [dict get $later levels] || [dict get $earlier load] != [dict get $later load]} {
        return 0
    }
    set rest [dict get $later prepare]
    foreach ramp [dict get $earlier prepare] {
        set at [lsearch -exact $rest $ramp]
        if {$at < 0} {
            return 0
        }
        set rest [lreplace $rest $at $at]
    }
    foreach ramp $rest {
        if {[lindex $ramp 1] < $capture} {
            return 0
        }
    }
    return 1
}

# The first probes of a case: both ends of each seed, and the kind's seed at
# the first clock slew of each row without one
proc probe::first {context arc kind number conditions} {
    set description [dict get $context cell]
    lassign [grid $description $arc $kind] rows columns
    set case [case $context $arc $kind $number]
    set probes {}
    for {set row 0} {$row < [llength $rows]} {incr row} {
        for {set column 0} {$column < [llength $columns]} {incr column} {
            set search [search $context $arc $kind $number $row $column {}]
            set seed [seeded $context $arc $kind $case [lindex $rows $row] [lindex $columns $column]]
            if {[llength $seed]} {
                dict set search seeded 1
                dict set search step [search::tolerance [lindex $seed 0]]
                foreach x $seed {
                    if {$x ne ""} {
                        lappend probes [dict replace $search x $x]
                    }
                }
            } elseif {$column == 0} {
                lappend probes [dict replace $search x [arcs::${kind}::seed]]
            }
        }
    }
    return [batches $context $arc $kind $number $conditions $probes]
}

# The seed of one grid point, as {captured missed}, or {} for none
proc probe::seeded {context arc kind case row column} {
    if {![dict exists $context seeds]} {
        return {}
    }
    return [seeds::lookup [dict get $context seeds] $kind [dict get $arc from] [dict get $case name] $row $column]
}

# A search of one grid point, before its next probe. The gallop steps by a
# tenth of the slower ramp at least.
proc probe::search {context arc kind number row column chain} {
    lassign [grid [dict get $context cell] $arc $kind] rows columns
    set ramp [expr {max([lindex $rows $row], [lindex $columns $column]) / 0.6 * 1000}]
    return [dict create key [key $context $arc $kind $number $row $column] number $number row $row \
        column $column history {} chain $chain step [expr {max($search::step, 0.1 * $ramp)}] seeded 0]
}

# Jobs that run probes of one case, a transient each, at most batch to a run
proc probe::batches {context arc kind number conditions probes} {
    variable batch
    set jobs {}
    for {set at 0} {$at < [llength $probes]} {incr at $batch} {
        lappend jobs [job $context $arc $kind $number $conditions [lrange $probes $at [expr {$at + $batch - 1}]]]
    }
    return $jobs
}

# One ngspice run of several probes. The first probe's waveforms are the
# sources, and every later probe alters them before its transient.
proc probe::job {context arc kind number conditions probes} {
    variable measures
    variable held_measures
    variable serial
    set description [dict get $context cell]
    set corner [dict get $context corner]
    set vdd [dict get $corner vdd]
    variable optional
    set names $measures
    if {[llength $conditions]} {
        lappend names {*}$held_measures
    }
    set case [case $context $arc $kind $number]
    lassign [grid $description $arc $kind] rows columns
    set control {}
    set points {}
    set done {}
    foreach probe $probes {
        set made [made $context $arc $kind $number [dict get $probe row] [dict get $probe column] [dict get $probe x]]
        set shifted [shift $made]
        set vectors [flop::vectors $description $vdd [dict get $shifted levels] [dict get $shifted ramps]]
        if {![llength $points]} {
            set first $made
            set sources [lmap {pin pairs} $vectors {deck::pwl $pin $pairs}]
        } else {
            foreach {pin pairs} $vectors {
                lappend control "alter @v[deck::node $pin]\[pwl\] = \[ [join $pairs] \]"
            }
        }
        set point p[llength $points]
        lappend points $point
        set clock [clock_middle $description [dict get $shifted ramps]]
        lappend done [dict replace $probe point $point clock $clock \
            limit [limit $context [dict get $made load] [lindex $columns [dict get $probe column]] $case]]
        lassign [dict get $shifted window] from to
        set node [deck::node [dict get $made output]]
        set since [expr {$clock eq "" ? $from : $clock}]
        lappend control "tran [deck::number [expr {$flop::step / 10}]] [deck::number $to] 0 [deck::number $flop::step]" \
            "echo point $point" \
            "meas tran vlow min v($node) from=[deck::number $from] to=[deck::number $to]" \
            "meas tran vhigh max v($node) from=[deck::number $from] to=[deck::number $to]" \
            "meas tran plow min v($node) from=[deck::number $since] to=[deck::number $to]" \
            "meas tran phigh max v($node) from=[deck::number $since] to=[deck::number $to]" \
            "meas tran tq when v($node)=[deck::number [expr {$vdd / 2}]] cross=last"
        if {[llength $conditions]} {
            set quiet [deck::number [dict get $shifted quiet]]
            lappend control "meas tran qlow min v($node) from=0 to=$quiet" "meas tran qhigh max v($node) from=0 to=$quiet"
        }
        lappend control "destroy all"
    }
    set spec [dict create title "[dict get $case name], [llength $probes] probes" corner $corner \
        netlist [dict get $context netlist] cell $description options $flop::options \
        sources $sources loads [output_load $first] extra $conditions control $control]
    set xs [lmap probe $probes {format %.1f [dict get $probe x]}]
    return [dict create id "[dict get $context prefix].$kind.[dict get $arc from].c$number.b[incr serial]" \
        label "[dict get $description name] $kind [dict get $arc from] [dict get $case name] at [join $xs {, }] ps" \
        deck [deck::text $spec] points $points measures $names optional $optional transients [llength $probes] \
        probes $done number $number conditions $conditions \
        new [dict get $first new] old [dict get $first old] held [dict get $first held] \
        aim [aim $case] quiet [dict exists $case quiet] \
        next [list probe::advance $context $arc $kind]]
}

# The level at which a probe of a case passes
proc probe::aim {case} {
    if {[dict exists $case aim]} {
        return [dict get $case aim]
    }
    return captured
}

# The outcomes on the early side of a case's boundary
proc probe::side {case} {
    if {[aim $case] eq "kept"} {
        return {captured late disturbed}
    }
    return {captured}
}

# The 50% point (s) of the clock's last rising ramp among some ramps, or ""
# for none. Without one, the quiet check covers the settled window alone.
proc probe::clock_middle {description ramps} {
    set clock [flop::clock $description]
    set found ""
    foreach ramp [lsort -real -index 1 $ramps] {
        lassign $ramp pin start duration level
        if {$pin eq $clock && $level == 1} {
            set found [expr {$start + $duration / 2.0}]
        }
    }
    return $found
}

# The latest passing CLK-to-Q (s) of a probe of a case at a clock slew and
# load (ns and pF), or "" where the case times no output edge: the case's
# push-out, else pushout, times the entry of the library's CLK-to-Q table
# for that edge
proc probe::limit {context load slew case} {
    variable pushout
    if {![dict exists $case timed]} {
        return ""
    }
    set factor $pushout
    if {[dict exists $case pushout]} {
        set factor [dict get $case pushout]
    }
    set edge [dict get $case timed]
    if {![dict exists $context references $edge]} {
        error "[dict get $case name]: no CLK-to-Q table of the $edge edge to time the output against"
    }
    lassign [dict get $context references $edge] slews loads table
    set row [lsearch -exact -real $slews $slew]
    set column [lsearch -exact -real $loads $load]
    if {$row < 0 || $column < 0} {
        error "[dict get $case name]: the CLK-to-Q table has no entry at $slew ns and $load pF"
    }
    return [expr {$factor * [lindex $table $row $column] * 1e-9}]
}

# The levels, ramps and windows of a probe after its capture, with times
# counted from it, and the end of the quiet time before its first ramp
proc probe::shift {made} {
    set capture [dict get $made capture]
    if {$capture eq ""} {
        return [dict create levels [dict get $made levels] \
            ramps [list {*}[dict get $made prepare] {*}[dict get $made ramps]] window [dict get $made window]]
    }
    set ramps [lmap ramp [dict get $made ramps] {
        lreplace $ramp 1 1 [expr {[lindex $ramp 1] - $capture}]
    }]
    set quiet [tcl::mathfunc::min {*}[lmap ramp $ramps {lindex $ramp 1}]]
    set window [lmap time [dict get $made window] {expr {$time - $capture}}]
    return [dict create levels [captured_levels $made] ramps $ramps window $window quiet $quiet]
}

# The outcome of one probe. A probe that starts from a stored state must
# find the output at that state's level until its first ramp.
proc probe::outcome {context job values} {
    set vdd [dict get $context corner vdd]
    dict with values {}
    if {[llength [dict get $job conditions]]} {
        set rail [expr {[dict get $job held] * $vdd}]
        if {abs($qlow - $rail) > 0.1 * $vdd || abs($qhigh - $rail) > 0.1 * $vdd} {
            error "the output moved between [format %.3f $qlow] and [format %.3f $qhigh] V after the operating point, so the stored state does not hold the level [dict get $job held]"
        }
    }
    return [search::outcome $vlow $vhigh [dict get $job new] [dict get $job old] $vdd]
}

# The outcome of one probe against its case's aim: late where the output
# reaches the aimed level after the probe's limit or, in a quiet case, leaves
# the old level on the way
proc probe::judged {context job probe values} {
    set outcome [outcome $context $job $values]
    set aim [dict get $job aim]
    if {$outcome ne $aim} {
        return $outcome
    }
    set vdd [dict get $context corner vdd]
    if {[dict get $job quiet]} {
        set rail [expr {[dict get $job old] * $vdd}]
        if {abs([dict get $values plow] - $rail) > 0.1 * $vdd || abs([dict get $values phigh] - $rail) > 0.1 * $vdd} {
            return late
        }
    }
    set limit [dict get $probe limit]
    if {$limit ne ""} {
        if {[dict get $probe clock] eq ""} {
            error "a probe at x = [dict get $probe x] ps is timed against the clock, which does not move"
        }
        if {![dict exists $values tq]} {
            error "the output ended $aim at x = [dict get $probe x] ps but never crossed VDD/2"
        }
        set delay [expr {[dict get $values tq] - [dict get $probe clock]}]
        if {$delay < 0 || $delay > $limit} {
            return late
        }
    }
    return $outcome
}

# The probes of a finished run in their searches, each with its history
proc probe::searches {context job values} {
    set found [dict create]
    foreach probe [dict get $job probes] {
        set outcome [judged $context $job $probe [dict get $values [dict get $probe point]]]
        set key [dict get $probe key]
        if {![dict exists $found $key]} {
            dict set found $key [dict remove $probe x point clock limit]
        }
        set history [dict get $found $key history]
        lappend history [list [dict get $probe x] $outcome]
        dict set found $key history $history
    }
    return $found
}

# The next probes of every search of a finished run, and the first probe of
# the next grid point of a row where that point has no seed
proc probe::advance {context arc kind job values} {
    set number [dict get $job number]
    set ceiling [ceiling $kind]
    lassign [grid [dict get $context cell] $arc $kind] rows columns
    set case [case $context $arc $kind $number]
    set probes {}
    set side [side $case]
    dict for {key search} [searches $context $job $values] {
        set history [dict get $search history]
        set x [search::next $history "" [dict get $search step] $ceiling $side]
        if {$x ne ""} {
            lappend probes [dict replace $search x $x]
            continue
        }

        # Seed the next point of the row from the trend of the row so far
        set row [dict get $search row]
        set column [expr {[dict get $search column] + 1}]
        if {$column >= [llength $columns]
                || [llength [seeded $context $arc $kind $case [lindex $rows $row] [lindex $columns $column]]]} {
            continue
        }
        set chain [dict get $search chain]
        set found [lindex [search::result $history $ceiling $side] 0]
        set seed $found
        if {[llength $chain]} {
            set seed [expr {2 * $found - [lindex $chain end]}]
        }
        lappend chain $found
        lappend probes [dict replace [search $context $arc $kind $number $row $column $chain] x $seed]
    }
    if {![llength $probes]} {
        return {}
    }
    return [batches $context $arc $kind $number [dict get $job conditions] $probes]
}

# The greatest x that the decks of an arc kind can apply, or "" for none
proc probe::ceiling {kind} {
    if {[info commands ::arcs::${kind}::ceiling] eq ""} {
        return ""
    }
    return [arcs::${kind}::ceiling]
}

# The first jobs: a state job for each group of cases where the kind
# captures a state, else the first probes
proc probe::jobs {context arc kind} {
    set jobs {}
    set count [llength [arcs::${kind}::cases [dict get $context cell] $arc]]
    for {set number 0} {$number < $count} {incr number} {
        set made [made $context $arc $kind $number 0 0 [arcs::${kind}::seed]]
        if {[dict get $made capture] eq ""} {
            lappend jobs {*}[first $context $arc $kind $number {}]
        }
    }
    foreach group [groups $context $arc $kind] {
        lappend jobs [state_job $context $arc $kind $group]
    }
    return $jobs
}

# The boundary of every search, as a dict of case number, row and column to
# {captured missed outcome}, from every probe of the arc
proc probe::boundaries {context arc kind results} {
    set description [dict get $context cell]
    set name [dict get $description name]
    lassign [grid $description $arc $kind] rows columns
    set histories [dict create]
    dict for {id result} $results {
        set job [dict get $result job]
        if {![dict exists $job probes] || ![string match "[dict get $context prefix].$kind.[dict get $arc from].*" $id]} {
            continue
        }
        dict for {key search} [searches $context $job [dict get $result values]] {
            dict lappend histories $key {*}[dict get $search history]
        }
    }
    set found [dict create]
    set number 0
    foreach case [arcs::${kind}::cases $description $arc] {
        for {set row 0} {$row < [llength $rows]} {incr row} {
            for {set column 0} {$column < [llength $columns]} {incr column} {
                set key [key $context $arc $kind $number $row $column]
                set what "$name $kind [dict get $arc from] [dict get $case name] at [lindex $rows $row]/[lindex $columns $column] ns"
                if {![dict exists $histories $key]} {
                    error "$what: the search was not run"
                }
                if {[catch {search::result [dict get $histories $key] [ceiling $kind] [side $case]} boundary]} {
                    error "$what: $boundary"
                }
                dict set found $number $row $column $boundary
            }
        }
        incr number
    }
    return $found
}

# The seeds of the next run, one for each search, and a note of how many
# searches their own seeds settled in two probes or fewer
proc probe::seeds {context arc kind found results} {
    set description [dict get $context cell]
    lassign [grid $description $arc $kind] rows columns
    set contributions {}
    set number 0
    foreach case [arcs::${kind}::cases $description $arc] {
        dict for {row columns_found} [dict get $found $number] {
            dict for {column boundary} $columns_found {
                lassign $boundary captured missed
                lappend contributions [list seed $kind [dict get $arc from] [dict get $case name] \
                    [lindex $rows $row] [lindex $columns $column] $captured $missed]
            }
        }
        incr number
    }
    set searches 0
    set settled 0
    set probes 0
    set counts [dict create]
    dict for {id result} $results {
        set job [dict get $result job]
        if {![dict exists $job probes] || ![string match "[dict get $context prefix].$kind.[dict get $arc from].*" $id]} {
            continue
        }
        foreach probe [dict get $job probes] {
            dict incr counts [dict get $probe key]
            incr probes
        }
    }
    dict for {key count} $counts {
        incr searches
        if {$count <= 2} {
            incr settled
        }
    }
    lappend contributions [list note "$kind [dict get $arc from] $probes probes in $searches searches, $settled of them in two or fewer"]
    return $contributions
}

# A 3 by 3 table of the greatest value over some cases
proc probe::table {found numbers rows columns command} {
    return [tables::build [llength $rows] [llength $columns] [list apply {{found numbers command row column} {
        set values [lmap number $numbers {{*}$command [dict get $found $number $row $column]}]
        tcl::mathfunc::max {*}$values
    }} $found $numbers $command]]
}

# A constraint group with a scalar or a table
proc probe::constraint {type value} {
    return [list group $type {scalar} [list [list complex values [list [liberty::quote [liberty::number $value]]]]]]
}
