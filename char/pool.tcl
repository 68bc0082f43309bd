# Worker pool for ngspice runs

namespace eval pool {
    variable script {cd "$1" || exit 97; log=$2; shift 2; "$@" >"$log" 2>&1; status=$?; times; exit $status}
}

# Worker count from REGCELLS_JOBS, else the number of cores
proc pool::workers {} {
    if {[info exists ::env(REGCELLS_JOBS)] && $::env(REGCELLS_JOBS) ne ""} {
        set count $::env(REGCELLS_JOBS)
        if {![string is integer -strict $count] || $count < 1} {
            error "REGCELLS_JOBS must be a positive integer, not \"$count\""
        }
        return $count
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# The ngspice command, which REGCELLS_NGSPICE can replace
proc pool::command {} {
    if {[info exists ::env(REGCELLS_NGSPICE)] && $::env(REGCELLS_NGSPICE) ne ""} {
        return $::env(REGCELLS_NGSPICE)
    }
    return {stdbuf -oL ngspice}
}

# Run jobs, each a dict of id, label, deck, points, measures and transients.
# A job may also hold "next", a command prefix that is called with the job and
# its values once it is done and returns further jobs (for searches), and
# "optional", measures that may fail and are then missing from the values.
# The result maps each id to its values, CPU and wall seconds, start and end
# times (ms), transient count and log path.
# The first failure stops new runs, and those already running are waited for.
proc pool::run {jobs folder args} {
    variable queue $jobs
    variable running [dict create]
    variable done [dict create]
    variable failure ""
    variable report ""
    variable total [llength $jobs]
    variable base $folder
    set count [workers]
    foreach {option value} $args {
        switch -- $option {
            -workers {set count $value}
            -report {set report $value}
            default {error "pool::run: unknown option $option"}
        }
    }

    variable free {}
    for {set worker 1} {$worker <= $count} {incr worker} {
        file mkdir [file join $folder w$worker]
        lappend free $worker
    }
    Fill
    while {[dict size $running]} {
        vwait pool::wake
    }
    if {$failure ne ""} {
        error $failure
    }
    return $done
}

proc pool::Fill {} {
    variable queue
    variable free
    variable failure
    while {$failure eq "" && [llength $queue] && [llength $free]} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set worker [lindex $free 0]
        set free [lrange $free 1 end]
        if {[catch {Start $worker $job} message]} {
            Fail $job $message
            lappend free $worker
        }
    }
}

proc pool::Start {worker job} {
    variable script
    variable running
    variable base
    set id [dict get $job id]
    if {![regexp {^[A-Za-z0-9_.+-]+$} $id]} {
        error "job id \"$id\" is no plain file name"
    }
    set folder [file join $base w$worker]

    # Write the deck and start ngspice under a shell that reports its CPU time
    set fh [open [file join $folder $id.sp] w]
    puts -nonewline $fh [dict get $job deck]
    close $fh

    set command [list sh -c $script sh $folder $id.log {*}[command] -b $id.sp]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    dict set running $channel [dict create worker $worker job $job started [clock milliseconds] output ""]
    fileevent $channel readable [list pool::Read $channel]
}

proc pool::Read {channel} {
    variable running
    variable done
    variable free
    variable queue
    variable total
    variable report
    variable base

    # Collect the shell's output until it ends
    dict with running $channel {
        append output [read $channel]
    }
    if {![eof $channel]} {
        return
    }

    set record [dict get $running $channel]
    dict unset running $channel
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    dict with record {}
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set log [file join $base w$worker [dict get $job id].log]

    # Parse the log, record the run and queue any follow-up jobs
    set problem [catch {
        if {$failed} {
            error "ngspice stopped: $message"
        }
        set fh [open $log]
        set text [read $fh]
        close $fh
        set optional {}
        if {[dict exists $job optional]} {
            set optional [dict get $job optional]
        }
        set values [results::parse $text [dict get $job points] [dict get $job measures] $optional]
        set cpu [results::cpu $output]
        set result [dict create values $values cpu $cpu wall $wall log $log \
            started $started ended [clock milliseconds] transients [dict get $job transients] job $job]
        dict set done [dict get $job id] $result
        if {$report ne ""} {
            {*}$report $job $result [dict size $done] $total
        }
        if {[dict exists $job next]} {
            set more [{*}[dict get $job next] $job $values]
            lappend queue {*}$more
            incr total [llength $more]
        }
    } message]
    if {$problem} {
        Fail $job "$message; see $log"
    }
    lappend free $worker
    Fill
    set ::pool::wake 1
}

proc pool::Fail {job message} {
    variable failure
    if {$failure eq ""} {
        set failure "[dict get $job label]: $message"
    }
}
