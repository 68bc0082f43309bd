# Bench sessions and stored states

source benches/window_mc.tcl

namespace eval sessioncases {
    variable scratch [file join $::root build benchwork tests session]
    variable fake "tclsh [file normalize tests/cases/bench_fake_ngspice.tcl]"
    variable extracted tests/cases/bench_extracted.spice
    variable vdd 1.2
    variable tiny 1e-6
    file delete -force $scratch
    file mkdir $scratch
}

# Run a script on the stand-in ngspice, with the environment of a bench run
proc sessioncases::with_fake {settings script} {
    variable scratch
    variable fake
    set env [dict merge [list REGCELLS_NGSPICE $fake SIGNOFF_VDD 1.2 BENCH_FAKE_LATEST 100] $settings]
    with_env $env {
        set code [catch {uplevel 1 $script} result options]
    }
    catch {bench::close_sessions}
    return -options $options $result
}

proc sessioncases::deck {} {
    return "* session test\n.end\n"
}

# Stored state of a combination at its claimed level
proc sessioncases::state {nodes previous} {
    variable vdd
    set values [lmap node $nodes {expr {0.5}}]
    lset values 0 [expr {$previous * $vdd}]
    return [dict create nodes $nodes values $values]
}

test "bench session: every inner net of the cell is found once, without ports" {
    set nets [bench::nets [bench::subckt $sessioncases::extracted regcells_mxdfr_1]]
    foreach net {ckn ckp ckd1 ckd2 clkb sb x1 x1b x2 e1 e2 e3 e4 h1 f1 qb} {
        if {$net ni $nets} {
            error "$net is missing from $nets"
        }
    }
    foreach port {d0 d1 s clk reset_b q vdd vss} {
        if {$port in $nets} {
            error "the port $port is listed as an inner net"
        }
    }
    same [llength [lsort -unique $nets]] [llength $nets] "count of unique nets"
}

test "bench session: a cell with an unknown device or without inner nets is refused" {
    fails {L1 is a device that the bench does not know} {
        bench::nets [list ".subckt cell A Y" "X1 Y A N1 N1 sg13_lv_nmos" "L1 N1 Y 1n" ".ends cell"]
    }
    fails {cell has no inner nets} {
        bench::nets [list ".subckt cell A Y VSS" "X1 Y A VSS VSS sg13_lv_nmos" ".ends cell"]
    }
}

test "bench session: initial conditions list every node with its value" {
    set nodes [list q xdut.x1 xdut.x2 xdut.e1 xdut.e2 xdut.e3 xdut.e4]
    set lines [bench::initial_conditions $nodes {1.2 -0.12 6.8e-08 0.5 0.5 0.5 1.2}]
    same .ic [lindex $lines 0] "first word"
    foreach node $nodes {
        same 1 [regexp -all "v\\($node\\)=" $lines] "conditions on $node"
    }
    foreach line [lrange [split $lines \n] 1 end] {
        same + [string index $line 0] "continuation"
    }
    same 1 [regexp {v\(xdut\.x2\)=6\.8e-08} $lines] "value of X2"
}

test "bench session: initial conditions refuse a count mismatch and a garbled value" {
    fails {1 stored values for 2 nodes} {
        bench::initial_conditions {q xdut.x1} {1.2}
    }
    fails {3 stored values for 2 nodes} {
        bench::initial_conditions {q xdut.x1} {1.2 0 0}
    }
    fails {0 stored values for 0 nodes} {
        bench::initial_conditions {} {}
    }
    fails {"1.2.0" of xdut.x1 is no number} {
        bench::initial_conditions {q xdut.x1} {0 1.2.0}
    }
}

test "bench session: a stored state is read in the order of its nodes" {
    set output "state_1 = -1.203403462e-01\nstate_0 = 6.8382031808e-08\nstate_2 = 1.2000000000e+00"
    same {6.8382031808e-08 -1.203403462e-01 1.2000000000e+00} [bench::state_values $output {q xdut.x2 xdut.x1}] "values"
    fails {printed no state_2} {
        bench::state_values "state_0 = 0\nstate_1 = 0" {q xdut.x2 xdut.x1}
    }
    fails {which is no number} {
        bench::state_values "state_0 = 0\nstate_1 = nan" {q xdut.x2}
    }
}

test "bench session: the state commands print one value for each node" {
    set commands [bench::state_commands {q xdut.x2}]
    same "let last = length(time) - 1" [lindex $commands 0] "last point"
    same "let state_1 = v(xdut.x2)\[last\]" [lindex $commands 2] "state of X2"
    same "print state_0 state_1" [lindex $commands end] "print"
}

test "bench session: a PWL vector for alter holds the same points as the source" {
    set ramps [list [bench::ramp 0.6 0.0186 0 1.2]]
    same {[ 0 0 0.5845n 0 0.6155n 1.2 ]} [bench::vector 0 $ramps] "vector"
    same "vclk clk 0 pwl(0 0 0.5845n 0 0.6155n 1.2)" [bench::pwl vclk "clk 0" 0 $ramps] "source"
    same {[ 0 1.2 ]} [bench::vector 1.2 {}] "constant"
}

test "bench session: answers are read up to the marker, and the run and its CPU time count" {
    set runs $bench::runs
    set cpu $bench::cpu
    sessioncases::with_fake {} {
        set session [bench::open_session $sessioncases::scratch good [sessioncases::deck]]
        set first [bench::command $session {"echo first answer"}]
        set second [bench::command $session {"echo second answer" "print state_0 state_1"}]
        bench::close_session $session
    }
    if {![string match "*first answer*" $first] || [string match "*second*" $first]} {
        error "first reply is \"$first\""
    }
    if {![string match "*second answer*state_0 = 0.0*state_1 = 0.0*" $second]} {
        error "second reply is \"$second\""
    }
    same [expr {$runs + 1}] $bench::runs "runs"
    if {$bench::cpu < $cpu} {
        error "CPU time went down"
    }
    if {![string match "*bench marker 2*ngspice exit 0*" [readfile [file join $sessioncases::scratch good.log]]]} {
        error "the log does not hold the session"
    }
}

test "bench session: a reported failure voids the session and closes it" {
    sessioncases::with_fake {BENCH_FAKE_TROUBLE 2} {
        set session [bench::open_session $sessioncases::scratch trouble [sessioncases::deck]]
        bench::command $session {"tran 1p 1n"}
        fails {Timestep too small.*trouble.sp} {
            bench::command $session {"tran 1p 1n"}
        }
        fails {no open ngspice session} {
            bench::command $session {"echo after"}
        }
    }
}

test "bench session: a failed measure voids the session unless it may fail" {
    sessioncases::with_fake {} {
        set session [bench::open_session $sessioncases::scratch measure [sessioncases::deck]]
        set output [bench::command $session {"echo Error: measure  tq_0  TRIG : out of interval"} tq_0]
        same 1 [string match "*tq_0*" $output] "reply with the failed measure"
        fails {measure tq_1} {
            bench::command $session {"echo Error: measure  tq_1  TRIG : out of interval"} tq_0
        }
    }
}

test "bench session: ngspice that stops before it answers fails the session" {
    sessioncases::with_fake {BENCH_FAKE_DIE 1} {
        set session [bench::open_session $sessioncases::scratch dies [sessioncases::deck]]
        fails {ngspice stopped early on dies.sp.*exit status 1} {
            bench::command $session {"tran 1p 1n"}
        }
    }
}

test "bench session: an exit status other than 0 fails the session at its end" {
    sessioncases::with_fake {BENCH_FAKE_EXIT 3} {
        set session [bench::open_session $sessioncases::scratch status [sessioncases::deck]]
        bench::command $session {"echo fine"}
        fails {exit status 3} {
            bench::close_session $session
        }
    }
}

test "bench session: every open session is closed, and the first failure is reported" {
    sessioncases::with_fake {BENCH_FAKE_EXIT 2} {
        bench::open_session $sessioncases::scratch open_1 [sessioncases::deck]
        bench::open_session $sessioncases::scratch open_2 [sessioncases::deck]
        fails {open_1.sp.*exit status 2} {
            bench::close_sessions
        }
        same 0 [dict size $bench::sessions] "sessions left open"
    }
}

test "bench session: Q at the start of a probe holds its stored level up to 10% of VDD" {
    set vdd $sessioncases::vdd
    set tiny $sessioncases::tiny
    set zero [dict create data 1 select 0 previous 0 slew 0.0186]
    set one [dict create data 0 select 1 previous 1 slew 0.6408]
    set values [dict create q_start [expr {0.1 * $vdd}] q_before 0 q_low $vdd q_high $vdd]
    same 1 [window::stored_captured $zero $values $vdd] "previous 0, Q at 10%"
    dict set values q_start [expr {0.1 * $vdd + $tiny}]
    fails {stored state does not hold the previous Q of 0} {
        window::stored_captured $zero $values $vdd
    }
    set values [dict create q_start [expr {0.9 * $vdd}] q_before $vdd q_low 0 q_high 0]
    same 1 [window::stored_captured $one $values $vdd] "previous 1, Q at 90%"
    dict set values q_start [expr {0.9 * $vdd - $tiny}]
    fails {stored state does not hold the previous Q of 1} {
        window::stored_captured $one $values $vdd
    }
}

test "bench session: a probe from the stored state keeps the times of the full deck" {
    set combination [dict create data 1 select 0 previous 0 slew 0.0966]
    set full [window::deck $combination 37 1.2 header.spice cells.spice]
    set data [pwl_points $full vsel]
    set clock [pwl_points $full vclk]
    set data_full [pwl_crossing [lrange $data 4 end] 0.6]
    set edge_full [pwl_crossing [lrange $clock 8 end] 0.6]

    set commands [window::probe_commands $combination 37 1.2]
    regexp {alter @vd0\[pwl\] = \[ (.*) \]} [lindex $commands 0] -> data
    regexp {alter @vclk\[pwl\] = \[ (.*) \]} [lindex $commands 1] -> clock
    set data [concat {*}[lmap {time level} $data {list [string trimright $time n] $level}]]
    set clock [concat {*}[lmap {time level} $clock {list [string trimright $time n] $level}]]
    near [expr {$data_full - $window::store}] [pwl_crossing $data 0.6] 1e-9 "data arrival"
    near [expr {$edge_full - $window::store}] [pwl_crossing $clock 0.6] 1e-9 "judged edge"
    same "tran 1p 3.9n 0 20p" [lindex $commands 3] "transient to the end of the full deck"
    same 1 [regexp {^meas tran q_low min v\(q\) from=2\.6n to=3\.9n$} [lindex $commands 6]] "settled window"
}

test "bench session: the stored deck sets every node, holds RESET_B high and moves D1 with S 1" {
    set nodes [window::nodes $sessioncases::extracted]
    same q [lindex $nodes 0] "first node"
    set deck [window::stored_deck {0 1 1} 1.2 header.spice cells.spice [sessioncases::state $nodes 1]]
    foreach node $nodes {
        same 1 [regexp -all "v\\($node\\)=" $deck] "conditions on $node"
    }
    same 1 [regexp -line {^vreset reset_b 0 1.2$} $deck] "RESET_B"
    same 1 [regexp -line {^vs s 0 1.2$} $deck] "S"
    same 1 [regexp -line {^vd0 d0 0 1.2$} $deck] "D0 at the opposite of the data"
    same 0 [lindex [pwl_points $deck vd1] end] "final level of D1"
    if {[regexp -nocase {uic} $deck]} {
        error "the stored deck uses uic"
    }
}

test "bench session: a CLK ramp that would start before the stored state is refused" {
    set limit [expr {($window::edge - $window::store) * 1.2}]
    window::stored_times [expr {$limit - 0.001}] 0
    fails {judged CLK edge at slew .* starts before the state stored} {
        window::stored_times $limit 0
    }
    fails {the data arriving -585 ps after it starts before the state stored} {
        window::stored_times 0.0186 -585
    }
    window::stored_times 0.0186 -584
}

test "bench session: the preparation must end after the move to the opposite level" {
    set saved $window::store
    set window::store 2.0155
    set failed [catch {window::preparing_ramps {1 0 0} 1.2} message]
    set window::store 2.0156
    window::preparing_ramps {1 0 0} 1.2
    set window::store $saved
    if {!$failed || ![string match "*ends after the state stored at 2.0155 ns*" $message]} {
        error "a store time at the end of the move gave \"$message\""
    }
}

test "bench session: the lead combination is searched first, the others in order" {
    set combinations [window::combinations 0.0186]
    same [window::order $combinations] [window::order $combinations ""] "order without a lead"
    set order [window::order $combinations [dict create data 0 select 1 previous 1 slew 0.6408]]
    same 3 [lindex $order 0] "lead"
    same [lsearch -all -inline -not [window::order $combinations] 3] [lrange $order 1 end] "the rest"
}

test "bench session: the seed of a slew follows the results at the slews before" {
    set slews {0.0186 0.0966 0.174 0.3294 0.6408}
    same 94 [window::seed $slews {} 94] "first slew"
    same 94 [window::seed $slews {94} 101] "second slew"
    same 156 [window::seed $slews {94 125} 101] "rising results"
    same 63 [window::seed $slews {125 94} 101] "falling results"
    same 364 [window::seed $slews {94 125 160 228} 101] "last slew"
}

test "bench session: window fails when the stored Q does not hold" {
    outcases::refused benches/window.tcl [outcases::setting window_start BENCH_FAKE_LATEST 31 BENCH_FAKE_START 0.6] \
        {50\.0% of VDD at the start of the probe} late_capture_ps
}

test "bench session: window stores Q up to 10% of VDD from its rail and fails just past it" {
    lassign [outcases::bench benches/window.tcl [outcases::setting window_stored BENCH_FAKE_LATEST 31 \
        BENCH_FAKE_STORED {0.12 1.08}]] code output
    same 0 $code "exit code with Q stored at the limits"
    outcases::refused benches/window.tcl [outcases::setting window_stored_zero BENCH_FAKE_LATEST 31 \
        BENCH_FAKE_STORED {0.121 1.2}] {preparation of data 0 S 0 previous Q 0 stored Q at 10\.1% of VDD} late_capture_ps
    outcases::refused benches/window.tcl [outcases::setting window_stored_one BENCH_FAKE_LATEST 31 \
        BENCH_FAKE_STORED {0 1.079}] {preparation of data 0 S 0 previous Q 1 stored Q at 89\.9% of VDD} late_capture_ps
}

test "bench session: window fails on a garbled or failed probe, and counts its runs" {
    outcases::refused benches/window.tcl [outcases::setting window_garbled BENCH_FAKE_LATEST 31 BENCH_FAKE_GARBLE q_start] \
        {"1\.2\.0e\+00" for q_start, which is no number} late_capture_ps
    outcases::refused benches/window.tcl [outcases::setting window_trouble BENCH_FAKE_LATEST 31 BENCH_FAKE_TROUBLE 12] \
        {Timestep too small} late_capture_ps
    lassign [outcases::bench benches/window.tcl [outcases::setting window_dies BENCH_FAKE_LATEST 31 BENCH_FAKE_DIE 12]] code output
    same 1 $code "exit code"
    if {![regexp {stopped early} $output] || ![regexp -line {^window: [1-9][0-9]* ngspice runs, } $output]} {
        error "no stop or no usage line: [string range $output end-300 end]"
    }
}

test "bench session: window_mc fails when the stored Q does not hold" {
    outcases::refused benches/window_mc.tcl [outcases::setting window_mc_start BENCH_FAKE_LATEST 47 BENCH_FAKE_START 1.2] \
        {100\.0% of VDD at the start of the probe} late_capture_ps
}

test "bench session: d0_hold prints its figures from the stored state of a one" {
    lassign [outcases::bench benches/d0_hold.tcl [outcases::setting d0_good BENCH_FAKE_LATEST 94 BENCH_FAKE_TCQ 2.543e-10]] code output
    same 0 $code "exit code"
    foreach pattern {{^clk_q_fall_ps = 254\.3$} {^latest_d0_fall_ps = 94$} {^margin_ps = 160\.3$}
            {^window: stored state of data 0 S 0 previous Q 1 at 2\.4 ns, Q 100\.0% of VDD$}} {
        if {![regexp -line $pattern $output]} {
            error "no line matches $pattern: [string range $output end-400 end]"
        }
    }
}

test "bench session: d0_hold fails when the stored one does not hold" {
    outcases::refused benches/d0_hold.tcl [outcases::setting d0_start BENCH_FAKE_LATEST 94 BENCH_FAKE_TCQ 2.543e-10 \
        BENCH_FAKE_START 1.07] {89\.2% of VDD at the start of the probe} latest_d0_fall_ps
}

test "bench session: window probes each combination once at a slew where the lead stays the worst" {
    lassign [outcases::bench benches/window.tcl [outcases::setting window_count BENCH_FAKE_LATEST 94 \
        REGCELLS_NGSPICE $outcases::table BENCH_FAKE_TABLE {{0 0 0 *} 94}]] code output
    same 0 $code "exit code"
    set probes [regexp -all -line {^  arrival} $output]
    # 5 probes of the lead from an exact seed and 7 checks at each slew
    if {$probes != 5 * (5 + 7)} {
        error "$probes probes: [string range $output end-300 end]"
    }
}
