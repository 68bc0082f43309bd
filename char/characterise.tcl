#!/usr/bin/env tclsh
# Liberty characterisation

set here [file dirname [file normalize [info script]]]
foreach part {function corners cell flop deck results pool liberty limits tables library arcs leakage search probe seeds} {
    source [file join $here $part.tcl]
}

proc usage {} {
    return "usage: tclsh char/characterise.tcl --corner CORNER --netlists DIR --out DIR \[--seeds FILE\] \[--cells DIR\] \[--work DIR\] CELL..."
}

proc options {argv} {
    set settings [dict create corner "" netlists "" out "" seeds "" cells cells work build/char names {}]
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {[regexp {^--(corner|netlists|out|seeds|cells|work)$} $word -> key]} {
            if {![llength $argv]} {
                error "$word needs a value\n[usage]"
            }
            set argv [lassign $argv value]
            dict set settings $key $value
        } elseif {[string match -* $word]} {
            error "unknown option $word\n[usage]"
        } else {
            dict lappend settings names $word
        }
    }
    foreach key {corner netlists out} {
        if {[dict get $settings $key] eq ""} {
            error "--$key is missing\n[usage]"
        }
    }
    if {![llength [dict get $settings names]]} {
        error "no cells given\n[usage]"
    }
    return $settings
}

proc progress {corner job result done total} {
    puts [format "%s \[%d/%d\] %s: %d transients, %.2f s CPU" $corner $done $total \
        [dict get $job label] [dict get $result transients] [dict get $result cpu]]
    flush stdout
}

# One summary line per cell, preceded by a line per job
proc log_lines {corner descriptions results notes} {
    set lines {}
    foreach id [lsort [dict keys $results]] {
        set result [dict get $results $id]
        lappend lines [format "job %s: %d transients, %.2f s CPU, %.2f s wall, %s" \
            $id [dict get $result transients] [dict get $result cpu] [dict get $result wall] [dict get $result log]]
    }
    foreach description $descriptions {
        set name [dict get $description name]
        set count 0
        set cpu 0.0
        set jobs 0
        set first ""
        set last ""
        dict for {id result} $results {
            if {[dict get $result job cell] ne $name} {
                continue
            }
            incr jobs
            incr count [dict get $result transients]
            set cpu [expr {$cpu + [dict get $result cpu]}]
            set started [dict get $result started]
            set ended [dict get $result ended]
            if {$first eq "" || $started < $first} {set first $started}
            if {$last eq "" || $ended > $last} {set last $ended}
        }
        set wall [expr {$jobs ? ($last - $first) / 1000.0 : 0.0}]
        set line [format "summary %s %s: %d transients, %d decks, %.2f s CPU, %.2f s wall" \
            $name $corner $count $jobs $cpu $wall]
        if {[cell::physical $description]} {
            append line ", physical cell, not simulated"
        }
        if {[dict exists $notes $name]} {
            append line ", [join [dict get $notes $name] {, }]"
        }
        lappend lines $line
    }

    # Add the corner's totals
    set count 0
    set cpu 0.0
    dict for {id result} $results {
        incr count [dict get $result transients]
        set cpu [expr {$cpu + [dict get $result cpu]}]
    }
    lappend lines [format "corner %s: %d transients, %d decks, %.2f s CPU" $corner $count [dict size $results] $cpu]
    return $lines
}

# Tell whether an arc kind runs after the others, because it reads what they
# measured
proc later {kind} {
    return [expr {[info commands ::arcs::${kind}::needs] ne ""}]
}

# The CLK-to-Q tables of a cell's first output, from the arcs of the kinds
# that the later ones need, as a dict of edge to {slews loads table}
proc references {context results} {
    set description [dict get $context cell]
    set needed {}
    foreach arc [dict get $description arcs] {
        set kind [dict get $arc kind]
        if {[later $kind]} {
            lappend needed {*}[arcs::${kind}::needs]
        }
    }
    set output [lindex [cell::outputs $description] 0]
    set found [dict create]
    foreach arc [dict get $description arcs] {
        if {[dict get $arc kind] ni $needed} {
            continue
        }
        foreach item [arcs::[dict get $arc kind]::collect $context $arc $results] {
            lassign $item type pin edge slews loads table
            if {$type eq "reference" && $pin eq $output} {
                dict set found $edge [list $slews $loads $table]
            }
        }
    }
    if {![dict size $found]} {
        error "[dict get $description name]: no arc gave a CLK-to-Q table of $output"
    }
    return $found
}

# Mark a job, and every job that follows from it in a search, as the cell's
proc own {name job} {
    dict set job cell $name
    if {[dict exists $job next]} {
        dict set job next [list follow $name [dict get $job next]]
    }
    return $job
}

proc follow {name command job values} {
    return [lmap next [{*}$command $job $values] {own $name $next}]
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.part
    set fh [open $temporary w]
    puts -nonewline $fh $text
    close $fh
    file rename -force $temporary $path
}

proc main {argv} {
    set settings [options $argv]
    dict with settings {}
    set corner [corners::get $corner]
    set cornername [dict get $corner name]
    corners::models $corner
    set folder [file normalize [file join $work $cornername]]
    deck::spiceinit $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    set logpath [file join $out $cornername char.log]

    # Read descriptions, netlists and seeds
    set table [dict create]
    if {$seeds ne ""} {
        set table [seeds::load $seeds]
    }
    set descriptions {}
    set jobs {}
    set contexts [dict create]
    foreach name [lsort -unique $names] {
        set description [cell::load $cells $name]
        lappend descriptions $description
        if {[cell::physical $description]} {
            continue
        }
        foreach arc [dict get $description arcs] {
            arcs::require [dict get $arc kind]
        }
        seeds::check $seeds $table $description
        set context [dict create cell $description corner $corner prefix $name \
            netlist [cell::netlist $description $netlists] seeds [seeds::cell $table $name]]
        dict set contexts $name $context
        foreach arc [dict get $description arcs] {
            arcs::require [dict get $arc kind]
            if {[later [dict get $arc kind]]} {
                continue
            }
            foreach job [arcs::[dict get $arc kind]::jobs $context $arc] {
                lappend jobs [own $name $job]
            }
        }
        foreach job [leakage::jobs $context] {
            lappend jobs [own $name $job]
        }
    }

    # Simulate
    set started [clock milliseconds]
    puts "$cornername: [llength $jobs] decks, [pool::workers] workers, run folder $folder"
    flush stdout
    if {[catch {pool::run $jobs $folder -report [list progress $cornername]} results]} {
        write_file $logpath "error $results\n"
        error $results
    }

    # Then the arcs that time their probes against the CLK-to-Q tables
    set jobs {}
    dict for {name context} $contexts {
        set description [dict get $context cell]
        set arcs [lmap arc [dict get $description arcs] {
            if {![later [dict get $arc kind]]} continue
            set arc
        }]
        if {![llength $arcs]} {
            continue
        }
        if {[catch {references $context $results} references]} {
            write_file $logpath "error $references\n"
            error $references
        }
        dict set context references $references
        dict set contexts $name $context
        foreach arc $arcs {
            foreach job [arcs::[dict get $arc kind]::jobs $context $arc] {
                lappend jobs [own $name $job]
            }
        }
    }
    if {[llength $jobs]} {
        puts "$cornername: [llength $jobs] more decks, timed against the CLK-to-Q tables"
        flush stdout
        if {[catch {pool::run $jobs $folder -report [list progress $cornername]} more]} {
            write_file $logpath "error $more\n"
            error $more
        }
        set results [dict merge $results $more]
    }

    # Assemble the library
    set groups {}
    set found {}
    set notes [dict create]
    foreach description $descriptions {
        set name [dict get $description name]
        if {[cell::physical $description]} {
            lappend groups [library::physical $description]
            continue
        }
        set context [dict get $contexts $name]
        set contributions {}
        if {[catch {
            foreach arc [dict get $description arcs] {
                lappend contributions {*}[arcs::[dict get $arc kind]::collect $context $arc $results]
            }
            lappend contributions {*}[leakage::collect $context $results]
        } message]} {
            write_file $logpath "[join [log_lines $cornername $descriptions $results $notes] \n]\nerror $message\n"
            error $message
        }
        foreach item $contributions {
            switch -- [lindex $item 0] {
                note {dict lappend notes $name [lindex $item 1]}
                seed {lappend found [list $name {*}[lrange $item 1 end]]}
            }
        }
        lappend groups [library::logic $description $contributions]
    }

    set library [library::name $corner]
    set comment "$library, generated by char/characterise.tcl from $netlists; do not edit"
    write_file [file join $out $cornername $library.lib] [library::text $corner $groups $comment]
    write_file [file join $out $cornername $library.seeds] [seeds::text $library $found]
    set lines [log_lines $cornername $descriptions $results $notes]
    write_file $logpath "[join $lines \n]\n"
    foreach line $lines {
        if {[regexp {^(summary|corner) } $line]} {
            puts $line
        }
    }
    puts [format "%s: wrote %s in %.1f s" $cornername [file join $out $cornername $library.lib] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info script] eq $::argv0} {
    if {[catch {main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
