# Seeded searches and stored-state probes

arcs::require constraint
arcs::require width

namespace eval seedtest {
    variable flop [cell::load cells regcells_mxdfr_1]
    variable arc {kind constraint from D1}
    variable width {kind width from CLK}
}

# A CLK-to-Q table of 10 ns at every clock slew, which no probe here exceeds
proc seedtest::references {} {
    set slews $library::slews
    set table [lrepeat [llength $slews] [lrepeat [llength $library::loads] 10.0]]
    return [dict create rise [list $slews $library::loads $table] fall [list $slews $library::loads $table]]
}

# Probe values against a boundary (ps) for each case number: captured at and
# below it, the old level above it, and the stored level before the edge.
# Q crosses VDD/2 0.1 ns after the CLK 50% point.
proc seedtest::values {job boundaries {held ""}} {
    set vdd 1.2
    if {$held eq ""} {
        set held [dict get $job held]
    }
    set boundary [dict get $boundaries [dict get $job number]]
    set values [dict create]
    foreach probe [dict get $job probes] {
        set level [expr {[dict get $probe x] <= $boundary ? [dict get $job new] : [dict get $job old]}]
        set q [expr {$level * $vdd}]
        set h [expr {$held * $vdd}]
        dict set values [dict get $probe point] [dict create vlow $q vhigh $q plow $q phigh $q qlow $h qhigh $h \
            tq [expr {[dict get $probe clock] + 1e-10}]]
    }
    return $values
}

# Run every search of an arc against the boundaries, as the pool would, and
# return its results and probe count
proc seedtest::run {arc kind seeds boundaries} {
    variable flop
    set context [dict create cell $flop corner [corners::get typ_1p20V_25C] prefix t netlist n.spice seeds $seeds \
        references [references]]
    set queue {}
    dict for {number boundary} $boundaries {
        lappend queue {*}[probe::first $context $arc $kind $number [list {.ic v(q)=0}]]
    }
    set results [dict create]
    set probes 0
    while {[llength $queue]} {
        set queue [lassign $queue job]
        set values [values $job $boundaries]
        dict set results [dict get $job id] [dict create job $job values $values]
        incr probes [llength [dict get $job probes]]
        lappend queue {*}[probe::advance $context $arc $kind $job $values]
    }
    return [list $context $results $probes]
}

# Seeds for every search of an arc, each pair given by a command of the boundary
proc seedtest::seeds {arc kind boundaries command} {
    variable flop
    lassign [probe::grid $flop $arc $kind] rows columns
    set lines {}
    set number 0
    foreach case [arcs::${kind}::cases $flop $arc] {
        if {[dict exists $boundaries $number]} {
            foreach row $rows {
                foreach column $columns {
                    lappend lines [list regcells_mxdfr_1 $kind [dict get $arc from] [dict get $case name] $row $column \
                        {*}[{*}$command [dict get $boundaries $number]]]
                }
            }
        }
        incr number
    }
    set path [file join $harness::scratch seeds.[incr ::seedtest::serial]]
    set fh [open $path w]
    puts $fh "# test seeds\n[join $lines \n]"
    close $fh
    return [seeds::cell [seeds::load $path] regcells_mxdfr_1]
}

proc seedtest::boundaries {} {
    return [dict create 0 123.4 1 -57.9 2 318.0 3 6.2]
}

# Check that every search bracketed its boundary within the tolerance
proc seedtest::check {context arc kind results boundaries} {
    set found [probe::boundaries $context $arc $kind $results]
    dict for {number rows} $found {
        set boundary [dict get $boundaries $number]
        dict for {row columns} $rows {
            dict for {column result} $columns {
                lassign $result captured missed
                if {$captured > $boundary || $missed <= $boundary || $missed - $captured > [search::tolerance $captured]} {
                    error "case $number at $row/$column: $captured to $missed does not bracket $boundary"
                }
            }
        }
    }
    return $found
}

test "seeds: a seed that brackets the boundary gives the figure in two probes" {
    set boundaries [seedtest::boundaries]
    set seeds [seedtest::seeds $seedtest::arc constraint $boundaries {apply {{b} {list [expr {$b - 1.0}] [expr {$b + 1.0}]}}}]
    lassign [seedtest::run $seedtest::arc constraint $seeds $boundaries] context results probes
    same 72 $probes "probes of 36 searches"
    set found [seedtest::check $context $seedtest::arc constraint $results $boundaries]
    same {122.4 124.4 kept} [dict get $found 0 1 2] "boundary of case 0 at the middle row and last column"
    same 4 [dict size $results] "ngspice runs, one for each case"
}

test "seeds: seeds too early, too late and far off gallop to the search without a seed" {
    set boundaries [seedtest::boundaries]
    lassign [seedtest::run $seedtest::arc constraint [dict create] $boundaries] context results unseeded
    set plain [seedtest::check $context $seedtest::arc constraint $results $boundaries]
    foreach {what command} {
        early {apply {{b} {set t [search::tolerance $b]; list [expr {$b - $t - 1.0}] [expr {$b - 1.0}]}}}
        late {apply {{b} {set t [search::tolerance $b]; list [expr {$b + 1.0}] [expr {$b + $t + 1.0}]}}}
        far {apply {{b} {list [expr {$b + 700.0}] [expr {$b + 702.0}]}}}
    } {
        set seeds [seedtest::seeds $seedtest::arc constraint $boundaries $command]
        lassign [seedtest::run $seedtest::arc constraint $seeds $boundaries] context results probes
        set found [seedtest::check $context $seedtest::arc constraint $results $boundaries]
        dict for {number rows} $found {
            dict for {row columns} $rows {
                dict for {column result} $columns {
                    set other [lindex [dict get $plain $number $row $column] 0]
                    if {abs([lindex $result 0] - $other) > [search::tolerance $other]} {
                        error "seed $what, case $number at $row/$column: [lindex $result 0] ps against $other ps without a seed"
                    }
                }
            }
        }
        puts "      seed $what: $probes probes, $unseeded without seeds"
        if {$what ne "far" && $probes >= $unseeded} {
            error "seed $what took $probes probes, no fewer than $unseeded without seeds"
        }
    }
}

test "seeds: a grid point without a seed is searched from the kind's seed along its row" {
    set boundaries [seedtest::boundaries]
    set all [seedtest::seeds $seedtest::arc constraint $boundaries {apply {{b} {list [expr {$b - 1.0}] [expr {$b + 1.0}]}}}]
    set seeds [dict filter $all script {key item} {expr {[lindex $key 2] eq "D1 setup rise D0=0 S=1" && [lindex $key 4] eq "0.0186"}}]
    same 3 [dict size $seeds] "seeds left, case 0 at the first clock slew"
    lassign [seedtest::run $seedtest::arc constraint $seeds $boundaries] context results probes
    seedtest::check $context $seedtest::arc constraint $results $boundaries
    set first [lindex [probe::first $context $seedtest::arc constraint 1 [list {.ic v(q)=0}]] 0]
    same {150.0 150.0 150.0} [lmap probe [dict get $first probes] {dict get $probe x}] "first probes of an unseeded case"
    same {0 0 0} [lmap probe [dict get $first probes] {dict get $probe column}] "columns of the first probes"
}

test "seeds: a width seed that captured at the ceiling takes one probe" {
    set ceiling [arcs::width::ceiling]
    set boundaries [dict create 0 -178.0 1 -50.0 2 -204.0 3 -308.0]
    set seeds [seedtest::seeds $seedtest::width width $boundaries {apply {{b} {
        if {$b > [arcs::width::ceiling]} {return [list [arcs::width::ceiling] {}]}
        list [expr {$b - 1.0}] [expr {$b + 1.0}]
    }}}]
    lassign [seedtest::run $seedtest::width width $seeds $boundaries] context results probes
    same 7 $probes "probes of four widths, one at the ceiling"
    set found [probe::boundaries $context $seedtest::width width $results]
    same [list $ceiling {} ceiling] [dict get $found 1 0 0] "width at the ceiling"
}

test "width: each pulse takes the wider of its cases, in either order" {
    foreach {first second expected} {-178.0 -110.5 0.178 -110.5 -178.0 0.178} {
        set boundaries [dict create 0 $first 1 $second 2 -204.0 3 -308.0]
        lassign [seedtest::run $seedtest::width width [dict create] $boundaries] context results probes
        set groups [arcs::width::collect $context $seedtest::width $results]
        set timing [lindex [lsearch -inline -index 0 $groups pin] 2]
        set high [lsearch -inline -index 1 [lindex $timing 3] rise_constraint]
        regexp {"([-0-9.]+)"} $high -> value
        near $expected $value 0.02 "CLK high width with $first and $second ps"
    }
}

test "seeds: the seeds of a run are its own boundaries, one for each search" {
    set boundaries [seedtest::boundaries]
    lassign [seedtest::run $seedtest::arc constraint [dict create] $boundaries] context results probes
    set found [probe::boundaries $context $seedtest::arc constraint $results]
    set items [probe::seeds $context $seedtest::arc constraint $found $results]
    set seeds [lsearch -all -inline -index 0 $items seed]
    same 36 [llength $seeds] "seeds of 36 searches"
    set item [lsearch -inline -index 3 $seeds "D1 setup rise D0=0 S=1"]
    same [list seed constraint D1 "D1 setup rise D0=0 S=1" 0.0186 0.0186 {*}[lrange [dict get $found 0 0 0] 0 1]] $item "first seed"
    set text [seeds::text regcells_typ [lmap item $seeds {list regcells_mxdfr_1 {*}[lrange $item 1 end]}]]
    set path [file join $harness::scratch seeds.written]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    same 36 [dict size [seeds::cell [seeds::load $path] regcells_mxdfr_1]] "seeds read back"
    if {![string match "# regcells_typ search seeds, generated by char/characterise.tcl*" $text]} {
        error "the seed file does not say what wrote it"
    }
}

test "seeds: a missing or garbled seed file is refused" {
    fails {seed file .*nothing.seeds is missing} {seeds::load [file join $harness::scratch nothing.seeds]}
    foreach {name pattern} {
        seeds_garbled.seeds {line 2: not a list}
        seeds_short.seeds {line 2: not a list}
        seeds_word.seeds {line 2: the pin slew "fast" is no number}
        seeds_reversed.seeds {line 3: the missed x "118.0" is no number above the captured x 120.0}
        seeds_twice.seeds {line 3: a second seed}
    } {
        fails $pattern [list seeds::load [file join tests cases $name]]
    }
}

test "seeds: a seed of a search that the cell does not have is refused" {
    set path [file join tests cases seeds_unknown.seeds]
    set table [seeds::load $path]
    fails {line 2: regcells_mxdfr_1 has no constraint search of D7} [list seeds::check $path $table $seedtest::flop]
    set path [file join tests cases seeds_good.seeds]
    seeds::check $path [seeds::load $path] $seedtest::flop
    seeds::check $path [seeds::load $path] [cell::load cells regcells_inv_1]
}

test "run: a missing seed file and a seed of a search the cell lacks stop the characteriser" {
    set out [file join $harness::scratch seeds-run]
    lassign [characterise {} --corner typ_1p20V_25C --netlists tests/cases/char_netlists --out $out \
        --seeds [file join $harness::scratch none.seeds] regcells_inv_1] code output
    same 1 $code "exit code with a missing seed file"
    if {![regexp {seed file .*none.seeds is missing} $output]} {
        error "output \"$output\""
    }
    lassign [characterise {} --corner typ_1p20V_25C --netlists tests/cases/char_netlists --out $out \
        --seeds tests/cases/seeds_unknown.seeds regcells_mxdfr_1] code output
    same 1 $code "exit code with an unknown search"
    if {![regexp {has no constraint search of D7} $output]} {
        error "output \"$output\""
    }
}

test "probe: a stored state that does not hold its level fails the probe" {
    set job [dict create conditions [list {.ic v(q)=1.2}] held 1 new 0 old 1]
    set context [dict create corner [corners::get typ_1p20V_25C]]
    same kept [probe::outcome $context $job {vlow 1.19 vhigh 1.2 qlow 1.1 qhigh 1.2}] "Q held within 10%"
    fails {does not hold the level 1} {probe::outcome $context $job {vlow 1.19 vhigh 1.2 qlow 1.07 qhigh 1.2}}
    fails {does not hold the level 1} {probe::outcome $context $job {vlow 1.19 vhigh 1.2 qlow 0.0 qhigh 0.1}}
    dict set job held 0
    fails {does not hold the level 0} {probe::outcome $context $job {vlow 0 vhigh 0 qlow 0 qhigh 0.13}}
    set job [dict create conditions {} held "" new 0 old 1]
    same kept [probe::outcome $context $job {vlow 1.19 vhigh 1.2}] "a probe without a stored state"
}

test "probe: a state job whose output is off the stored level stops the search" {
    set context [dict create cell $seedtest::flop corner [corners::get typ_1p20V_25C] prefix t netlist n.spice seeds {}]
    dict set context references [seedtest::references]
    set job [dict create label "state of D1 setup rise" measures {s0n0 s0n1}]
    set jobs [probe::stored $context $seedtest::arc constraint 0 {xdut.x1 q} $job {0 {s0n0 1.2 s0n1 0.01}}]
    same [list {.ic v(xdut.x1)=1.2 v(q)=0.01}] [dict get [lindex $jobs 0] conditions] "initial conditions"
    fails {Q is 1.100 V at the capture of D1 setup rise D0=0 S=1, not at the stored level of 0} \
        {probe::stored $context $seedtest::arc constraint 0 {xdut.x1 q} $job {0 {s0n0 1.2 s0n1 1.1}}}

    # A shared state job holds the later case's state under its own names
    set job [dict create label "state of D1 setup rise, D1 hold fall" measures {s0n0 s0n1 s1n0 s1n1}]
    set jobs [probe::stored $context $seedtest::arc constraint {0 3} {xdut.x1 q} $job {0 {s0n0 1.2 s0n1 0.01 s1n0 0.3 s1n1 0.02}}]
    same [list {.ic v(xdut.x1)=0.3 v(q)=0.02}] [dict get [lindex $jobs end] conditions] "initial conditions of the hold case"
    fails {at the capture of D1 hold fall D0=0 S=1} \
        {probe::stored $context $seedtest::arc constraint {0 3} {xdut.x1 q} $job {0 {s0n0 1.2 s0n1 0.01 s1n0 0.3 s1n1 0.9}}}
}

test "probe: later probes of a run alter the sources of the first" {
    set context [dict create cell $seedtest::flop corner [corners::get typ_1p20V_25C] prefix t netlist n.spice seeds {} \
        references [seedtest::references]]
    set search [probe::search $context $seedtest::arc constraint 0 0 0 {}]
    set job [probe::job $context $seedtest::arc constraint 0 [list {.ic v(q)=0}] \
        [list [dict replace $search x 100.0] [dict replace $search x 140.0]]]
    set deck [dict get $job deck]
    same 2 [regexp -all -line {^tran } $deck] "transients"
    same 1 [regexp -all -line {^vd1 d1 0 pwl\(} $deck] "D1 source"
    same 1 [regexp -all -line {^alter @vd1\[pwl\] = \[ } $deck] "D1 altered for the second probe"
    same 1 [regexp -all -line {^\.ic v\(q\)=0$} $deck] "initial conditions"
    same {p0 p1} [dict get $job points] "points"
    same 2 [dict get $job transients] "transients counted"
}
