# Bench runs on a stand-in ngspice

source benches/window.tcl

namespace eval outcases {
    variable scratch [file join $::root build benchwork tests output]
    variable fake "tclsh [file normalize tests/cases/bench_fake_ngspice.tcl]"
    variable table "tclsh [file normalize tests/cases/bench_fake_window.tcl]"
    variable cases [file normalize tests/cases]
    file delete -force $scratch
    file mkdir $scratch
}

# Set up a run folder and the environment that signoff gives
proc outcases::setting {name args} {
    variable scratch
    variable fake
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    # Merge the overrides, because with_env leaves a key that is given twice set afterwards
    return [dict merge [list SIGNOFF_DIR $folder SIGNOFF_CORNER typ_1p20V_25C SIGNOFF_VDD 1.2 SIGNOFF_SEED "" \
        SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file normalize tests/fixtures/bench_schematic.spice] \
        REGCELLS_NGSPICE $fake] $args]
}

# Run a bench script and return its exit code and output
proc outcases::bench {script env} {
    with_env $env {
        set code [catch {exec tclsh $script 2>@1} output options]
    }
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : 1}]
    }
    return [list $code $output]
}

# Expect a bench to fail without printing its figure
proc outcases::refused {script env pattern figure} {
    lassign [bench $script $env] code output
    if {$code == 0} {
        error "the bench passed, where it should fail with \"$pattern\""
    }
    if {![regexp -- $pattern $output]} {
        error "output does not match \"$pattern\": [string range $output end-300 end]"
    }
    if {[regexp -line "^$figure = " $output]} {
        error "the bench printed $figure although it failed"
    }
}

# Find a prepared ngspice log
proc outcases::log {name} {
    variable cases
    return [file join $cases $name]
}

test "bench output: values are read with the measure's time after them" {
    set values [bench::values [readfile [outcases::log bench_x2_good.out]] {x2_drop q_zero}]
    same 1.481498e-05 [dict get $values x2_drop] "x2_drop"
    same 5.353326e-08 [dict get $values q_zero] "q_zero"
}

test "bench output: a garbled value is refused" {
    fails {"1.2000.00e\+00" for q_one, which is no number} {
        bench::values [readfile [outcases::log bench_x2_garbled.out]] {q_one}
    }
}

test "bench output: nan is refused" {
    fails {"nan" for q_stop_min} {
        bench::values [readfile [outcases::log bench_x2_nan.out]] {q_stop_min}
    }
}

test "bench output: a missing value is refused" {
    fails {ngspice printed no q_zero} {
        bench::values [readfile [outcases::log bench_x2_missing.out]] {q_one q_zero}
    }
}

test "bench output: a value printed twice is refused" {
    fails {ngspice printed q_max twice} {
        bench::values [readfile [outcases::log bench_reset_twice.out]] {q_max}
    }
}

test "bench output: empty output is refused" {
    fails {ngspice printed no q_max} {
        bench::values "" {q_max}
    }
}

test "bench output: x2_hold prints both figures on a good run" {
    lassign [outcases::bench benches/x2_hold.tcl [outcases::setting x2_good \
        BENCH_FAKE_OUTPUT [outcases::log bench_x2_good.out]]] code output
    same 0 $code "exit code"
    if {![regexp -line {^x2_min_pct = 99\.998765$} $output] || ![regexp -line {^q_errors = 0$} $output]} {
        error "figures missing: $output"
    }
}

test "bench output: a bench ends with its runs, CPU and wall time" {
    lassign [outcases::bench benches/reset_clocked.tcl [outcases::setting reset_usage \
        BENCH_FAKE_OUTPUT [outcases::log bench_reset_good.out]]] code output
    same 0 $code "exit code"
    if {![regexp {\nreset_clocked: 2 ngspice runs, [0-9]+\.[0-9] s CPU, [0-9]+\.[0-9] s wall$} $output]} {
        error "no usage line at the end: [string range $output end-200 end]"
    }
}

test "bench output: the CPU time is read from the second line of times" {
    same 83.53 [bench::child_cpu "0m0.010000s 0m0.000000s\n1m23.010000s 0m0.520000s"] "CPU seconds"
    fails {cannot read the CPU time} {
        bench::child_cpu "child process exited abnormally"
    }
}

test "bench output: x2_hold fails on a garbled value" {
    outcases::refused benches/x2_hold.tcl [outcases::setting x2_garbled \
        BENCH_FAKE_OUTPUT [outcases::log bench_x2_garbled.out]] {which is no number} x2_min_pct
}

test "bench output: x2_hold fails on a missing value" {
    outcases::refused benches/x2_hold.tcl [outcases::setting x2_missing \
        BENCH_FAKE_OUTPUT [outcases::log bench_x2_missing.out]] {printed no q_zero} x2_min_pct
}

test "bench output: x2_hold fails on a failed measure" {
    outcases::refused benches/x2_hold.tcl [outcases::setting x2_failed \
        BENCH_FAKE_OUTPUT [outcases::log bench_x2_failed_meas.out]] {failed!} x2_min_pct
}

test "bench output: x2_hold fails when ngspice exits with an error" {
    outcases::refused benches/x2_hold.tcl [outcases::setting x2_status \
        BENCH_FAKE_OUTPUT [outcases::log bench_x2_good.out] BENCH_FAKE_STATUS 1] {ngspice failed} x2_min_pct
}

test "bench output: x2_hold fails outside signoff" {
    outcases::refused benches/x2_hold.tcl [outcases::setting x2_bare SIGNOFF_DIR ""] \
        {SIGNOFF_DIR is not set} x2_min_pct
}

test "bench output: reset_clocked prints the highest Q of both selects" {
    lassign [outcases::bench benches/reset_clocked.tcl [outcases::setting reset_good \
        BENCH_FAKE_OUTPUT [outcases::log bench_reset_good.out]]] code output
    same 0 $code "exit code"
    if {![regexp -line {^q_max_pct = 0\.036$} $output]} {
        error "figure missing: $output"
    }
}

test "bench output: reset_clocked fails on a value printed twice" {
    outcases::refused benches/reset_clocked.tcl [outcases::setting reset_twice \
        BENCH_FAKE_OUTPUT [outcases::log bench_reset_twice.out]] {printed q_max twice} q_max_pct
}

test "bench output: window fails when data at the early end is missed" {
    outcases::refused benches/window.tcl [outcases::setting window_early BENCH_FAKE_LATEST -1] \
        {arriving 0 ps after the edge is not captured} late_capture_ps
}

test "bench output: window fails when data at the late end is captured" {
    outcases::refused benches/window.tcl [outcases::setting window_late BENCH_FAKE_LATEST $window::late] \
        "arriving $window::late ps after the edge is still captured" late_capture_ps
}

test "bench output: window_mc finds the latest capture of its combinations" {
    lassign [outcases::bench benches/window_mc.tcl [outcases::setting window_mc BENCH_FAKE_LATEST 47]] code output
    same 0 $code "exit code"
    if {![regexp -line {^late_capture_ps = 47$} $output]} {
        error "figure missing: [string range $output end-300 end]"
    }
}

test "bench output: window finds the latest capture over all combinations" {
    lassign [outcases::bench benches/window.tcl [outcases::setting window_all BENCH_FAKE_LATEST 31]] code output
    same 0 $code "exit code"
    same 40 [regexp -all -line {: (latest capture 31 ps|captured at 3[12] ps, so not the worst)$} $output] "judged combinations"
    if {![regexp -line {^late_capture_ps = 31$} $output]} {
        error "figure missing: [string range $output end-300 end]"
    }
}

test "bench output: window finds a worst combination that is searched late" {
    set table {
        {0 1 1 0.174} 95
        {1 0 0 0.3294} 95
        {1 ? 0 0.0186} 101
        {1 ? 0 *} 130
        {1 ? 1 *} 143
    }
    lassign [outcases::bench benches/window.tcl [outcases::setting window_table \
        REGCELLS_NGSPICE $outcases::table BENCH_FAKE_LATEST 259 BENCH_FAKE_TABLE $table]] code output
    same 0 $code "exit code"
    foreach pattern {
        {^window: worst at CLK slew 0.0186 ns: data 1 S 0 previous Q 0 CLK slew 0.0186 ns, 101 ps$}
        {^window: worst at CLK slew 0.0966 ns: data 1 S 0 previous Q 0 CLK slew 0.0966 ns, 130 ps$}
        {^window: worst at CLK slew 0.174 ns: data 0 S 1 previous Q 1 CLK slew 0.174 ns, 95 ps$}
        {^window: worst at CLK slew 0.3294 ns: data 1 S 0 previous Q 0 CLK slew 0.3294 ns, 95 ps$}
        {^window: worst at CLK slew 0.6408 ns: data 1 S 0 previous Q 0 CLK slew 0.6408 ns, 130 ps$}
        {^window: worst of all: data 0 S 1 previous Q 1 CLK slew 0.174 ns$}
        {^late_capture_ps = 95$}
    } {
        if {![regexp -line $pattern $output]} {
            error "no line matches $pattern: [string range $output end-600 end]"
        }
    }
    if {![regexp -line {^window: (\d+) ngspice runs, [0-9.]+ s CPU, [0-9.]+ s wall$} $output -> runs]} {
        error "run count missing: [string range $output end-300 end]"
    }
    if {$runs > 120} {
        error "$runs ngspice runs, where the exhaustive search takes 480"
    }
}

test "bench output: window_mc finds the worst of its combinations from the nominal seed" {
    set table {
        {0 1 0 0.6408} 88
        {0 0 0 0.6408} 88
        {0 ? 0 0.0186} 104
    }
    lassign [outcases::bench benches/window_mc.tcl [outcases::setting window_mc_table \
        REGCELLS_NGSPICE $outcases::table BENCH_FAKE_LATEST 200 BENCH_FAKE_TABLE $table]] code output
    same 0 $code "exit code"
    if {![regexp -line {^window_mc: worst: data 0 S 0 previous Q 0 CLK slew 0.6408 ns$} $output]
            || ![regexp -line {^late_capture_ps = 88$} $output]} {
        error "figure missing: [string range $output end-300 end]"
    }
    if {![regexp -line {^window_mc: (\d+) ngspice runs, [0-9.]+ s CPU, [0-9.]+ s wall$} $output -> runs]} {
        error "run count missing: [string range $output end-300 end]"
    }
    if {$runs > 24} {
        error "$runs ngspice runs, where the exhaustive search takes 48"
    }
}
