#!/usr/bin/env tclsh
# Characteriser tests

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source char/characterise.tcl
source char/verilog.tcl
arcs::require combinational

namespace eval harness {
    variable passed 0
    variable failed 0
    variable missed {}
    variable failures {}
    # Tests that fail for a known reason, as name and reason
    variable known {}
    variable scratch [file join $::root build char tests]
}

# Keep to four ngspice runs at once unless told otherwise
if {![info exists env(REGCELLS_JOBS)]} {
    set env(REGCELLS_JOBS) 4
}

proc test {name body} {
    set started [clock milliseconds]
    set failed [catch {uplevel #0 $body} message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {!$failed} {
        incr harness::passed
        puts [format "ok    %-58s %6.2f s" $name $seconds]
    } elseif {[dict exists $harness::known $name]} {
        lappend harness::missed $name
        puts [format "miss  %-58s %6.2f s" $name $seconds]
        puts "      $message"
    } else {
        incr harness::failed
        lappend harness::failures $name
        puts [format "FAIL  %-58s %6.2f s" $name $seconds]
        puts "      $message"
    }
    flush stdout
}

# Run a script that must fail with a message matching a pattern
proc fails {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, where one matching \"$pattern\" was due"
    }
    if {![regexp -- $pattern $message]} {
        error "error \"$message\" does not match \"$pattern\""
    }
    return $message
}

proc same {expected actual {what value}} {
    if {$expected ne $actual} {
        error "$what is \"$actual\", not \"$expected\""
    }
}

proc near {expected actual share {what value}} {
    if {abs($actual - $expected) > $share * abs($expected)} {
        error "$what is $actual, not within [format %g [expr {100 * $share}]]% of $expected"
    }
}

# Read the points of a PWL source of a deck, with times in ns
proc pwl_points {deck name} {
    if {![regexp -line "^$name \\S+ \\S+ pwl\\((.*)\\)$" $deck -> points]} {
        error "no PWL source $name"
    }
    return [concat {*}[lmap {time level} $points {list [string trimright $time n] $level}]]
}

# Find the time (ns) at which PWL points first pass a level
proc pwl_crossing {points level} {
    foreach {time value} $points {
        if {[info exists last] && ($last - $level) * ($value - $level) < 0} {
            return [expr {$start + ($time - $start) * ($level - $last) / ($value - $last)}]
        }
        set start $time
        set last $value
    }
    error "the source never passes $level"
}

proc readfile {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Run a script with some environment variables set for its duration
proc with_env {env script} {
    set saved {}
    foreach {key value} $env {
        lappend saved $key [expr {[info exists ::env($key)] ? [list $::env($key)] : {}}]
        set ::env($key) $value
    }
    set code [catch {uplevel 1 $script} result options]

    # Restore in reverse order, so a key given twice ends at its first saved value
    set pairs {}
    foreach {key old} $saved {
        set pairs [linsert $pairs 0 [list $key $old]]
    }
    foreach pair $pairs {
        lassign $pair key old
        if {[llength $old]} {
            set ::env($key) [lindex $old 0]
        } else {
            unset ::env($key)
        }
    }
    return -options $options $result
}

# Run the characteriser and return its exit code and output
proc characterise {env args} {
    with_env $env {
        set code [catch {exec tclsh char/characterise.tcl {*}$args 2>@1} output options]
    }
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : 1}]
    }
    return [list $code $output]
}

file delete -force $harness::scratch
file mkdir $harness::scratch
foreach file [lsort [concat [glob -directory tests char_*.tcl] [glob -directory tests bench_*_test.tcl] [glob -directory tests tech_*_test.tcl]]] {
    puts "== [file tail $file]"
    source $file
}

if {[llength $harness::missed]} {
    puts "known misses:"
    foreach name $harness::missed {
        puts "  $name: [dict get $harness::known $name]"
    }
}
if {[llength $harness::failures]} {
    puts "failed: [join $harness::failures {, }]"
}
# Known misses count as failed but leave the exit status alone
puts "$harness::passed passed, [expr {$harness::failed + [llength $harness::missed]}] failed"
exit [expr {$harness::failed ? 1 : 0}]
