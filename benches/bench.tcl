# Bench procedures

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell regcells_mxdfr_1
    variable runs 0
    variable cpu 0.0
    variable started [clock milliseconds]
    variable script {cd "$1" || exit 97; log=$2; shift 2; "$@" >"$log" 2>&1; status=$?; times; exit $status}
    variable session_script {cd "$1" || exit 97; shift; "$@" 2>&1; echo "ngspice exit $?"; times}
    variable sessions [dict create]
    # Lines that void a run, in any case
    variable trouble {
        {^\s*error}
        {failed!}
        {not a valid}
        {aborted}
        {timestep too small}
        {singular matrix}
        {no such vector}
        {fatal}
    }
}

proc bench::say {text} {
    puts $text
    flush stdout
}

proc bench::setting {name} {
    set key SIGNOFF_$name
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        error "$key is not set, so the bench must run under signoff"
    }
    return $::env($key)
}

proc bench::vdd {} {
    set vdd [setting VDD]
    if {![number $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD \"$vdd\" is no positive number"
    }
    return $vdd
}

proc bench::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc bench::readfile {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc bench::writefile {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc bench::words {line} {
    return [regexp -all -inline {\S+} $line]
}

# Read one subcircuit, with continuation lines joined
proc bench::subckt {path name} {
    set lines {}
    foreach line [split [readfile $path] \n] {
        set trimmed [string trimleft $line]
        if {[string index $trimmed 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $trimmed 1 end]"
        } else {
            lappend lines $line
        }
    }

    set body {}
    foreach line $lines {
        set words [words $line]
        set first [string tolower [lindex $words 0]]
        if {![llength $body]} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
                lappend body $line
            }
        } else {
            lappend body $line
            if {$first eq ".ends"} {
                return $body
            }
        }
    }
    error "$path holds no complete subcircuit $name"
}

# List the device lines as words
proc bench::devices {lines} {
    set devices {}
    foreach line [lrange $lines 1 end-1] {
        set words [words $line]
        if {[llength $words] && [string index [lindex $words 0] 0] ni {* .}} {
            lappend devices $words
        }
    }
    return $devices
}

proc bench::has_net {lines net} {
    foreach words [devices $lines] {
        foreach word [lrange $words 1 end] {
            if {[string equal -nocase $word $net]} {
                return 1
            }
        }
    }
    return 0
}

# List the inner nets of a subcircuit, in lower case
proc bench::nets {lines} {
    set ports [lmap port [lrange [words [lindex $lines 0]] 2 end] {
        if {[string first = $port] >= 0} continue
        string tolower $port
    }]
    set result {}
    foreach words [devices $lines] {
        switch -- [string tolower [string index [lindex $words 0] 0]] {
            x - m {set nets [lrange $words 1 4]}
            c - r {set nets [lrange $words 1 2]}
            default {error "[lindex $words 0] is a device that the bench does not know"}
        }
        foreach net [lmap net $nets {string tolower $net}] {
            if {$net ni $ports && $net ni $result} {
                lappend result $net
            }
        }
    }
    if {![llength $result]} {
        error "[lindex [words [lindex $lines 0]] 1] has no inner nets"
    }
    return $result
}

# Copy a subcircuit with an inner net as its last port
proc bench::expose {lines net name} {
    set header [words [lindex $lines 0]]
    set ports {}
    set parameters {}
    foreach word [lrange $header 2 end] {
        if {[string first = $word] >= 0 || [llength $parameters]} {
            lappend parameters $word
        } else {
            lappend ports $word
        }
    }
    foreach port $ports {
        if {[string equal -nocase $port $net]} {
            error "$net is a port of [lindex $header 1] already"
        }
    }
    if {![has_net $lines $net]} {
        error "$net is no net of [lindex $header 1], so the layout must label it"
    }
    set result [list [join [list .subckt $name {*}$ports $net {*}$parameters]]]
    lappend result {*}[lrange $lines 1 end-1] ".ends $name"
    return $result
}

# Remove the X2 keeper (PMOS from VDD to X2, gate QB), every finger of it
proc bench::drop_keeper {lines} {
    set result [list [lindex $lines 0]]
    set dropped 0
    foreach line [lrange $lines 1 end] {
        set words [words $line]
        if {[llength $words] >= 6} {
            lassign [lmap word [lrange $words 1 5] {string tolower $word}] drain gate source bulk model
            if {$model eq "sg13_lv_pmos" && $gate eq "qb"
                    && ([list $drain $source] eq {x2 vdd} || [list $drain $source] eq {vdd x2})} {
                incr dropped
                continue
            }
        }
        lappend result $line
    }
    if {!$dropped} {
        error "no keeper (PMOS from VDD to X2 with gate QB) in [lindex [words [lindex $lines 0]] 1]"
    }
    return $result
}

# Sum the capacitors on a net (F)
proc bench::net_capacitance {lines net} {
    set total 0.0
    foreach words [devices $lines] {
        if {[string tolower [string index [lindex $words 0] 0]] ne "c" || [llength $words] < 4} {
            continue
        }
        lassign $words name plus minus value
        if {[string equal -nocase $plus $net] || [string equal -nocase $minus $net]} {
            if {[string equal -nocase $plus $minus]} {
                continue
            }
            set total [expr {$total + [spice_number $value]}]
        }
    }
    return $total
}

proc bench::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> mantissa suffix]} {
        error "\"$text\" is no SPICE number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Take ngspice, or the stand-in that REGCELLS_NGSPICE names
proc bench::simulator {} {
    if {[info exists ::env(REGCELLS_NGSPICE)] && $::env(REGCELLS_NGSPICE) ne ""} {
        return $::env(REGCELLS_NGSPICE)
    }
    return ngspice
}

# Run one deck in its folder.
# ngspice runs under a shell whose "times" gives the CPU time of its children.
# A measure named in may_fail can fail without voiding the run, and its value
# is then missing from the output.
proc bench::simulate {folder name deck {may_fail {}}} {
    variable runs
    variable script
    variable cpu
    incr runs
    writefile [file join $folder $name.sp] $deck
    set log [file join $folder $name.log]
    set ::env(OMP_NUM_THREADS) 1
    set failed [catch {exec sh -c $script sh $folder $name.log {*}[simulator] -b $name.sp} times options]
    if {![catch {child_cpu $times} seconds]} {
        set cpu [expr {$cpu + $seconds}]
    }
    set output [expr {[file exists $log] ? [readfile $log] : ""}]
    if {$failed} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            error "ngspice failed on $name.sp in $folder with exit status [lindex $status 2]"
        }
        error "ngspice failed on $name.sp in $folder: [lindex [split $times \n] end]"
    }
    check_output $output "$name.sp in $folder" $may_fail
    return $output
}

# Stop on any line that voids a run
proc bench::check_output {output where may_fail} {
    variable trouble
    foreach line [split $output \n] {
        if {[failed_measure $line $may_fail]} {
            continue
        }
        foreach pattern $trouble {
            if {[regexp -nocase -- $pattern $line]} {
                error "ngspice reported \"[string trim $line]\" on $where"
            }
        }
    }
}

# Tell whether a line reports the failure of a measure that may fail
proc bench::failed_measure {line names} {
    foreach name $names {
        if {[regexp -nocase "^\\s*error: measure\\s+[string tolower $name]\\s" [string tolower $line]]
                || [regexp -nocase "^\\s*meas\\s+\\S+\\s+$name\\s.*failed!\\s*\$" $line]} {
            return 1
        }
    }
    return 0
}

# Read the CPU seconds of the children from the shell's "times"
proc bench::child_cpu {text} {
    set lines [lmap line [split $text \n] {
        if {![regexp {^\s*[0-9]+m[0-9.]+s\s+[0-9]+m[0-9.]+s\s*$} $line]} continue
        set line
    }]
    if {[llength $lines] < 2} {
        error "cannot read the CPU time from \"$text\""
    }
    regexp {([0-9]+)m([0-9.]+)s\s+([0-9]+)m([0-9.]+)s} [lindex $lines 1] -> user_minutes user_seconds system_minutes system_seconds
    return [expr {60 * ($user_minutes + $system_minutes) + $user_seconds + $system_seconds}]
}

# Start ngspice in pipe mode on a circuit without analyses. One session holds
# many analyses, so the start-up and model loading are paid once.
proc bench::open_session {folder name deck} {
    variable runs
    variable sessions
    variable session_script
    incr runs
    writefile [file join $folder $name.sp] $deck
    set ::env(OMP_NUM_THREADS) 1
    set session [open |[list sh -c $session_script sh $folder {*}[simulator] -p $name.sp 2>@1] r+]
    fconfigure $session -buffering full -translation lf
    set log [open [file join $folder $name.log] w]
    dict set sessions $session [dict create name $name folder $folder log $log sent 0]
    return $session
}

# Send commands to a session and return what ngspice printed for them.
# The reply is read up to the echo of a marker sent after the commands.
proc bench::command {session commands {may_fail {}}} {
    variable sessions
    if {![dict exists $sessions $session]} {
        error "no open ngspice session $session"
    }
    dict with sessions $session {}
    set where "$name.sp in $folder"
    incr sent
    dict set sessions $session sent $sent
    set marker "bench marker $sent"
    if {[catch {
        puts $session [join [concat $commands [list "echo $marker"]] \n]
        flush $session
    }]} {
        stopped $session $where
    }

    set lines {}
    while {[gets $session line] >= 0} {
        puts $log $line
        if {[string trim $line] eq $marker} {
            set output [join $lines \n]
            if {[catch {check_output $output $where $may_fail} message]} {
                catch {close_session $session}
                error $message
            }
            return $output
        }
        lappend lines $line
    }
    stopped $session $where [join $lines \n]
}

# Report a session whose ngspice ended before it answered
proc bench::stopped {session where {received ""}} {
    catch {close_session $session $received} message
    error "ngspice stopped early on $where: $message"
}

# Quit a session, count its CPU time and check its exit status. Output that
# was read already is passed on, because it may hold the end of the run.
proc bench::close_session {session {received ""}} {
    variable sessions
    variable cpu
    if {![dict exists $sessions $session]} {
        error "no open ngspice session $session"
    }
    dict with sessions $session {}
    dict unset sessions $session
    catch {
        puts $session quit
        flush $session
    }
    set rest ""
    catch {set rest [read $session]}
    puts -nonewline $log $rest
    set rest "$received\n$rest"
    close $log
    catch {close $session}
    if {![catch {child_cpu $rest} seconds]} {
        set cpu [expr {$cpu + $seconds}]
    }
    if {![regexp -line {^ngspice exit ([0-9]+)$} $rest -> status]} {
        error "ngspice on $name.sp in $folder ended without an exit status"
    }
    if {$status != 0} {
        error "ngspice failed on $name.sp in $folder with exit status $status"
    }
}

# Tell whether a session is still open
proc bench::is_open {session} {
    variable sessions
    return [dict exists $sessions $session]
}

# Close every open session, reporting the first failure
proc bench::close_sessions {} {
    variable sessions
    set failure ""
    foreach session [dict keys $sessions] {
        if {[catch {close_session $session} message] && $failure eq ""} {
            set failure $message
        }
    }
    if {$failure ne ""} {
        error $failure
    }
}

# Read named values, each printed once. Names in optional may be missing.
proc bench::values {output names {optional {}}} {
    set found [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $names && $name ni $optional} {
            continue
        }
        if {[dict exists $found $name]} {
            error "ngspice printed $name twice"
        }
        if {![number $value]} {
            error "ngspice printed \"$value\" for $name, which is no number"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "ngspice printed no $name"
        }
    }
    return $found
}

# Search the latest captured arrival to 1 ps.
# Without a seed, both ends are simulated first, because a bracket that misses
# the answer would otherwise return one of its ends as a result. With a seed,
# the search gallops from there and simulates an end only when it gets there.
proc bench::latest {probe early late {seed ""}} {
    if {$seed ne ""} {
        lassign [gallop $probe $seed $early $late] captured missed
    } else {
        if {![{*}$probe $early]} {
            error [outside $early "not captured" $early $late]
        }
        if {[{*}$probe $late]} {
            error [outside $late "still captured" $early $late]
        }
        set captured $early
        set missed $late
    }

    # Halve the bracket
    while {$missed - $captured > 1} {
        set middle [expr {($captured + $missed) / 2}]
        if {[{*}$probe $middle]} {
            set captured $middle
        } else {
            set missed $middle
        }
    }
    return $captured
}

proc bench::outside {arrival state early late} {
    return "data arriving $arrival ps after the edge is $state, so the bracket $early to $late ps does not hold the answer"
}

# Step out from a seed by 8, 16, 32 ps and so on until the capture flips,
# and return the captured and the missed arrival on either side of the flip
proc bench::gallop {probe seed early late} {
    if {![number $seed]} {
        error "seed \"$seed\" is no number"
    }
    set seed [expr {min(max(round($seed), $early), $late)}]
    set step 8

    # Step later while captured
    if {[{*}$probe $seed]} {
        set captured $seed
        while {$captured < $late} {
            set next [expr {min($seed + $step, $late)}]
            if {![{*}$probe $next]} {
                return [list $captured $next]
            }
            set captured $next
            set step [expr {2 * $step}]
        }
        error [outside $late "still captured" $early $late]
    }

    # Step earlier while missed
    set missed $seed
    while {$missed > $early} {
        set next [expr {max($seed - $step, $early)}]
        if {[{*}$probe $next]} {
            return [list $next $missed]
        }
        set missed $next
        set step [expr {2 * $step}]
    }
    error [outside $early "not captured" $early $late]
}

# Find the lowest latest capture over items, searching them in the given order.
# The first is searched from the seed. Each other is simulated once at the
# arrival where it would become the worst, and searched below that only when
# it misses there. Ties go to the item listed first, as in bench::worst.
# The report command is called with an item and a line about it.
proc bench::lowest {probe items order seed early late {report ""}} {
    variable recalled [dict create]
    set indices {}
    for {set index 0} {$index < [llength $items]} {incr index} {
        lappend indices $index
    }
    if {![llength $items] || [lsort -integer $order] ne $indices} {
        error "the search order \"$order\" does not list each of [llength $items] items once"
    }
    set worst ""
    foreach index $order {
        set item [lindex $items $index]
        set recall [list bench::recall $probe $index $item]
        if {$worst eq ""} {
            tell $report $item [expr {$seed eq "" ? "search from $early to $late ps" : "search from $seed ps"}]
            set latest [latest $recall $early $late $seed]
        } else {
            # Take over on a tie only from an item listed later
            set limit [expr {$index < $worst ? $lowest + 1 : $lowest}]
            tell $report $item "probe at $limit ps, where a miss makes it the worst"
            if {[{*}$recall $limit]} {
                tell $report $item "captured at $limit ps, so not the worst"
                continue
            }
            set latest [latest $recall $early $limit [expr {$limit - 1}]]
        }
        tell $report $item "latest capture $latest ps"
        set worst $index
        set lowest $latest
    }
    return [list [lindex $items $worst] $lowest]
}

# Probe an item once at each arrival
proc bench::recall {probe index item arrival} {
    variable recalled
    if {![dict exists $recalled $index $arrival]} {
        dict set recalled $index $arrival [{*}$probe $item $arrival]
    }
    return [dict get $recalled $index $arrival]
}

proc bench::tell {report item text} {
    if {$report ne ""} {
        {*}$report $item $text
    }
}

# Pick the worst of label and value pairs, the first of equals
proc bench::worst {results {worst lowest}} {
    if {$worst ni {lowest highest}} {
        error "the worst is the lowest or the highest, not \"$worst\""
    }
    if {![llength $results]} {
        error "no results to pick the worst from"
    }
    lassign [lindex $results 0] label extreme
    foreach result [lrange $results 1 end] {
        set value [lindex $result 1]
        if {$worst eq "lowest" ? $value < $extreme : $value > $extreme} {
            lassign $result label extreme
        }
    }
    return [list $label $extreme]
}

# Read the CLK max_transition (ns) from the cell description
proc bench::clk_max_transition {{path ""}} {
    variable root
    variable cell
    if {$path eq ""} {
        set path [file join $root cells $cell $cell.char.tcl]
    }
    if {![file exists $path]} {
        error "$path is missing, and the CLK max_transition is read from it"
    }
    return [pin_option $path CLK -max_transition]
}

# Read a pin option in a safe interpreter that ignores other commands
proc bench::pin_option {path pin option} {
    set child [interp create -safe]
    $child eval {proc unknown args {}}
    $child eval [list set pin_name $pin]
    $child eval {
        set found {}
        proc pin {name args} {
            if {$name eq $::pin_name} {
                lappend ::found $args
            }
        }
    }
    set failed [catch {$child eval [readfile $path]} message]
    set found [$child eval {set found}]
    interp delete $child
    if {$failed} {
        error "$path: $message"
    }
    if {[llength $found] != 1} {
        error "$path describes pin $pin [llength $found] times, not once"
    }
    set words [lrange [lindex $found 0] 1 end]
    set at [lsearch -exact $words $option]
    if {$at < 0 || $at + 1 >= [llength $words]} {
        error "$path gives no $option for pin $pin"
    }
    set value [lindex $words $at+1]
    if {![number $value] || $value <= 0} {
        error "$path: $option \"$value\" of pin $pin is no positive number"
    }
    return $value
}

# Take the index slews (ns) up to a limit, and the limit
proc bench::clk_slews {limit} {
    variable root
    set child [interp create]
    set failed [catch {
        $child eval [list source [file join $root char library.tcl]]
        $child eval {set library::slews}
    } index]
    interp delete $child
    if {$failed} {
        error "cannot read the slew index from char/library.tcl: $index"
    }
    set slews {}
    foreach slew $index {
        if {$slew <= $limit * (1 + 1e-9)} {
            lappend slews $slew
        }
    }
    if {![llength $slews] || [lindex $slews end] < $limit * (1 - 1e-9)} {
        lappend slews $limit
    }
    return $slews
}

# Build a ramp through its 50% point.
# The slew is a 20-80% time, as in the kit's index, so the ramp lasts slew/0.6.
proc bench::ramp {at slew from to} {
    set half [expr {$slew / 0.6 / 2}]
    return [list [expr {$at - $half}] $from [expr {$at + $half}] $to]
}

# Write a time (ns) to 0.1 fs
proc bench::time_ns {value} {
    set text [string trimright [format %.7f $value] 0]
    return "[string trimright $text .]n"
}

# Build a PWL source from ramps
proc bench::pwl {name nodes level ramps} {
    set points [list 0 $level]
    foreach ramp $ramps {
        lassign $ramp start from end to
        lappend points [time_ns $start] $from [time_ns $end] $to
    }
    return "$name $nodes pwl([join $points])"
}

# Build the points of a PWL source as a vector for alter
proc bench::vector {level ramps} {
    set points [list 0 $level]
    foreach ramp $ramps {
        lassign $ramp start from end to
        lappend points [time_ns $start] $from [time_ns $end] $to
    }
    return "\[ [join $points] \]"
}

# Print the value of each node at the end of a transient, as state_0 and on
proc bench::state_commands {nodes} {
    set commands [list "let last = length(time) - 1"]
    set names {}
    set index 0
    foreach node $nodes {
        lappend commands "let state_$index = v($node)\[last\]"
        lappend names state_$index
        incr index
    }
    lappend commands "print [join $names]"
    return $commands
}

# Read a stored state in the order of its nodes
proc bench::state_values {output nodes} {
    set names {}
    for {set index 0} {$index < [llength $nodes]} {incr index} {
        lappend names state_$index
    }
    set values [values $output $names]
    return [lmap name $names {dict get $values $name}]
}

# Set each node to its stored value at the operating point. Without uic the
# operating point is solved with these nodes held, so every other node and
# every device settles consistently before the transient starts.
proc bench::initial_conditions {nodes values} {
    if {[llength $nodes] != [llength $values] || ![llength $nodes]} {
        error "[llength $values] stored values for [llength $nodes] nodes"
    }
    set lines {}
    set line ".ic"
    foreach node $nodes value $values {
        if {![number $value]} {
            error "the stored value \"$value\" of $node is no number"
        }
        append line " v($node)=$value"
        if {[string length $line] > 70} {
            lappend lines $line
            set line "+"
        }
    }
    if {$line ne "+"} {
        lappend lines $line
    }
    return [join $lines \n]
}

# Sum up the runs, their CPU time and the wall time
proc bench::usage {name} {
    variable runs
    variable cpu
    variable started
    return [format "%s: %d ngspice runs, %.1f s CPU, %.1f s wall" $name $runs $cpu \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Run a bench, exiting with 1 on any error
proc bench::main {name script} {
    set failed [catch {uplevel #0 $script} message]

    # Count the CPU time of sessions left open
    if {[catch {close_sessions} closing] && !$failed} {
        set failed 1
        set message $closing
    }
    if {$failed} {
        puts stderr "$name: $message"
        say [usage $name]
        exit 1
    }
    say [usage $name]
    exit 0
}
