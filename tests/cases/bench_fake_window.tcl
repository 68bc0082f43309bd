# Stand-in for ngspice with a latest capture for each combination

# Take the latest capture (ps) from the first matching pattern of
# "data S previous slew" in BENCH_FAKE_TABLE, else BENCH_FAKE_LATEST
proc latest {data select previous slew} {
    foreach {pattern value} $::env(BENCH_FAKE_TABLE) {
        if {[string match $pattern "$data $select $previous $slew"]} {
            return $value
        }
    }
    return $::env(BENCH_FAKE_LATEST)
}

# Answer a session
if {[lindex $argv 0] eq "-p"} {
    source [file join [file dirname [file normalize [info script]]] bench_fake_session.tcl]
    fake_session [lindex $argv end] latest
}

# Answer a batch deck
set fh [open [lindex $argv end]]
set title [gets $fh]
close $fh
if {![regexp {data (\d) S (\d) previous Q (\d) CLK slew (\S+) ns, arrival (-?\d+) ps} $title -> data select previous slew arrival]} {
    puts "error: no late capture deck"
    exit 1
}
set latest [latest $data $select $previous $slew]

# Print the measures of a settled Q
set vdd $env(SIGNOFF_VDD)
set level [expr {($arrival <= $latest ? $data : !$data) * $vdd}]
puts "q_before            =  [expr {$previous * $vdd}]"
puts "q_low               =  $level at=  4.3e-09"
puts "q_high              =  $level at=  4.4e-09"
