# Stand-in for ngspice in the bench tests

# Fail outright when asked to
if {[info exists env(BENCH_FAKE_STATUS)] && $env(BENCH_FAKE_STATUS) != 0} {
    puts "fake ngspice stops with status $env(BENCH_FAKE_STATUS)"
    exit $env(BENCH_FAKE_STATUS)
}

# Answer a late capture session: captured up to BENCH_FAKE_LATEST ps
if {[lindex $argv 0] eq "-p"} {
    source [file join [file dirname [file normalize [info script]]] bench_fake_session.tcl]
    proc latest {args} {
        return $::env(BENCH_FAKE_LATEST)
    }
    fake_session [lindex $argv end] latest
}

# Answer a late capture deck: captured up to BENCH_FAKE_LATEST ps, with a
# CLK-to-Q of BENCH_FAKE_TCQ seconds where the deck measures one
set fh [open [lindex $argv end]]
set deck [read $fh]
close $fh
set title [lindex [split $deck \n] 0]
if {[info exists env(BENCH_FAKE_LATEST)]
        && [regexp {data (\d) S \d previous Q (\d) .* arrival (-?\d+) ps} $title -> data previous arrival]} {
    set vdd $env(SIGNOFF_VDD)
    set captured [expr {$arrival <= $env(BENCH_FAKE_LATEST)}]
    set level [expr {($captured ? $data : !$data) * $vdd}]
    puts "q_before            =  [expr {$previous * $vdd}]"
    puts "q_low               =  $level at=  4.3e-09"
    puts "q_high              =  $level at=  4.4e-09"
    if {[string first "meas tran tcq" $deck] >= 0 && [info exists env(BENCH_FAKE_TCQ)]} {
        puts "tcq                 =  $env(BENCH_FAKE_TCQ) targ=  3.3e-09 trig=  3.0e-09"
    }
    exit 0
}

# Otherwise print a prepared log
set fh [open $env(BENCH_FAKE_OUTPUT)]
puts -nonewline [read $fh]
close $fh
