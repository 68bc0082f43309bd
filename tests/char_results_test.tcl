# ngspice output tests

namespace eval resultcases {
    variable points {s0.l0 s0.l1 s0.l2 s0.l3 s0.l4 s0.l5 s0.l6}
    variable measures $arcs::combinational::measures
}

proc resultcases::parse {file} {
    variable points
    variable measures
    return [results::parse [readfile tests/cases/$file] $points $measures]
}

test "results: a clean log gives every measure" {
    set values [resultcases::parse char_good.log]
    same 7 [dict size $values] "point count"
    same 1.786799e-11 [dict get $values s0.l0 delay]
    same 7.523129e-11 [dict get $values s0.l1 slew]
    same -4.502712e-11 [dict get $values s0.l1 isupply]
}

test "results: a garbled number stops the run" {
    fails {line 55: cannot read "delay} {resultcases::parse char_garbled.log}
}

test "results: a failed measure stops the run" {
    fails {ngspice reported: .*measure\s+slew} {resultcases::parse char_failed_meas.log}
}

test "results: a missing measure stops the run" {
    fails {no vfinal at point s0.l6} {resultcases::parse char_missing.log}
}

test "results: an aborted transient stops the run" {
    fails {Timestep too small} {resultcases::parse char_timestep.log}
}

test "results: measures outside or repeated within a point are refused" {
    fails {before any point} {results::parse "delay = 1e-11\npoint 1\n" {1} {delay}}
    fails {appears twice} {results::parse "point 1\ndelay = 1e-11\ndelay = 2e-11\n" {1} {delay}}
    fails {point 1 appears twice} {results::parse "point 1\ndelay = 1e-11\npoint 1\n" {1} {delay}}
    fails {unexpected point} {results::parse "point 2\ndelay = 1e-11\n" {1} {delay}}
    fails {cannot read} {results::parse "point 1\ndelay = failed\n" {1} {delay}}
    fails {cannot read} {results::parse "point 1\ndelay = 1e-11 garbage\n" {1} {delay}}
    fails {cannot read} {results::parse "point 1\ndelay = nan\n" {1} {delay}}
}

test "results: a value just past the finite bound is refused" {
    same 9.9e29 [dict get [results::parse "point 1\ndelay = 9.9e29\n" {1} {delay}] 1 delay]
    fails {no finite number} {results::parse "point 1\ndelay = 1.01e30\n" {1} {delay}}
}

test "results: CPU time from the shell" {
    near 1.75 [results::cpu "0m0.001s 0m0.002s\n0m1.500s 0m0.250s\n"] 1e-9
    near 61.5 [results::cpu "0m0.000s 0m0.000s\n1m1.000s 0m0.500s\n"] 1e-9
    fails {cannot read the CPU time} {results::cpu "0m0.000s 0m0.000s\n"}
    fails {cannot read the CPU time} {results::cpu "0m0.000s 0m0.000s\n1.5 0.2\n"}
}

test "results: an optional measure may fail and is then missing, any other failure voids the run" {
    set text "point 1\ndelay = 1e-11\nError: measure  tq  when(WHEN) : out of interval\n meas tran tq when v(q)=0.6 cross=last failed!\n"
    same {1 {delay 1e-11}} [results::parse $text {1} {delay} {tq}] "values without tq"
    same {1 {delay 1e-11 tq 2e-10}} [results::parse "point 1\ndelay = 1e-11\ntq = 2e-10\n" {1} {delay} {tq}] "values with tq"
    fails {ngspice reported: Error: measure  tq} {results::parse $text {1} {delay}}
    fails {ngspice reported: Error: measure  tq} {results::parse $text {1} {delay} {tqx}}
    fails {no delay at point 1} {results::parse "point 1\ntq = 2e-10\n" {1} {delay} {tq}}
}
