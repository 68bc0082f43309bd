#!/usr/bin/env tclsh
# Transient budget of the characterisation

namespace eval budget {
    # Most transients of each cell at each corner. The flip-flop's count is
    # the plan's. The other cells run fixed decks, and their counts are those
    # of their tables and leakage.
    variable counts {
        regcells_mxdfr_1 450
        regcells_rmux2_1 588
        regcells_inv_1 98
        regcells_buf_2 98
        regcells_nand2_1 196
        regcells_nor2_1 196
        regcells_tap_1 0
        regcells_fill_1 0
        regcells_fill_2 0
        regcells_fill_4 0
    }
}

# The transient count of every cell in one characteriser log, as a dict of
# cell to count, and the log's corner
proc budget::read {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set fh [open $path]
    set text [::read $fh]
    close $fh
    set found [dict create]
    set corner ""
    foreach line [split $text \n] {
        if {[regexp {^error } $line]} {
            error "$path: the run stopped: [string range $line 6 end]"
        }
        if {[regexp {^corner (\S+): } $line -> corner]} {
            continue
        }
        if {![string match "summary *" $line]} {
            continue
        }
        if {![regexp {^summary (\S+) (\S+): ([0-9]+) transients, } $line -> cell at count]} {
            error "$path: cannot read \"$line\""
        }
        if {[dict exists $found $cell]} {
            error "$path: $cell has two summaries"
        }
        dict set found $cell $count
    }
    if {$corner eq ""} {
        error "$path has no corner line, so the run did not finish"
    }
    return [list $corner $found]
}

# Lines that break the budget, from the counts of one log
proc budget::check {corner found {counts ""}} {
    if {$counts eq ""} {
        set counts $budget::counts
    }
    set problems {}
    dict for {cell count} $found {
        if {![dict exists $counts $cell]} {
            lappend problems "$cell at $corner: $count transients, and the cell has no stated count"
        } elseif {$count > [dict get $counts $cell]} {
            lappend problems "$cell at $corner: $count transients, above its count of [dict get $counts $cell]"
        }
    }
    dict for {cell count} $counts {
        if {![dict exists $found $cell]} {
            lappend problems "$cell at $corner: no summary in the log"
        }
    }
    return $problems
}

proc budget::main {paths} {
    if {![llength $paths]} {
        error "usage: tclsh char/budget.tcl CHAR.LOG..."
    }
    set problems {}
    foreach path $paths {
        lassign [read $path] corner found
        dict for {cell count} $found {
            set limit [expr {[dict exists $budget::counts $cell] ? [dict get $budget::counts $cell] : "none"}]
            puts [format "  %-18s %-16s %4d transients, at most %s" $cell $corner $count $limit]
        }
        lappend problems {*}[check $corner $found]
    }
    foreach problem $problems {
        puts "budget: $problem"
    }
    return [expr {[llength $problems] ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {budget::main $argv} status]} {
        puts stderr "budget: $status"
        exit 2
    }
    exit $status
}
