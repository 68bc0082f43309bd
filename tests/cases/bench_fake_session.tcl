# Stand-in for ngspice in pipe mode on the late capture sessions

# Answer the commands of a preparation or probe session on stdin, of the
# window benches or of the compare bench. The command named by latest gives
# the latest capture (ps) of data, select, previous Q and slew, where a
# compare probe of a rise counts as data 1 after a previous Q of 0 and one of
# a fall as data 0 after a 1. Every stored node is stored at the level of the
# previous Q. Faults are planted through the environment:
#   BENCH_FAKE_START     Q (V) at the start of every probe
#   BENCH_FAKE_STORED    Q (V) that the preparation stores after a previous
#                        Q of 0 and after one of 1
#   BENCH_FAKE_TROUBLE   transient that reports a timestep too small
#   BENCH_FAKE_DIE       transient during which ngspice exits with status 1
#   BENCH_FAKE_GARBLE    measure printed with a garbled value
#   BENCH_FAKE_OUTPUT    prepared log whose measure lines are printed as they are
#   BENCH_FAKE_EXIT      exit status after quit
proc fake_session {deck latest} {
    set vdd $::env(SIGNOFF_VDD)
    set fh [open $deck]
    set title [gets $fh]
    close $fh
    set previous 0
    set transients 0
    set probe ""
    fconfigure stdout -buffering line
    while {[gets stdin line] >= 0} {
        puts "ngspice -> $line"
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            echo {
                set text [join [lrange $words 1 end]]
                puts $text
                if {[regexp {^preparation: data \d S \d previous Q (\d)$} $text -> previous]
                        || [regexp {^preparation: \S+, old level (\d)$} $text -> previous]} {
                    set probe ""
                } elseif {[regexp {^probe: data (\d) S (\d) previous Q (\d) CLK slew (\S+) ns, arrival (-?[0-9.]+) ps$} \
                        $text -> data select previous slew arrival]} {
                    set probe [list $data $select $previous $slew $arrival]
                } elseif {[regexp {^probe \S+: (rise|fall), arrival (-?[0-9.]+) ps} $text -> direction arrival]} {
                    set rise [expr {$direction eq "rise"}]
                    set probe [list $rise 1 [expr {!$rise}] 0.0186 $arrival]
                }
            }
            tran {
                incr transients
                if {[info exists ::env(BENCH_FAKE_DIE)] && $transients == $::env(BENCH_FAKE_DIE)} {
                    puts "fake ngspice dies"
                    exit 1
                }
                if {[info exists ::env(BENCH_FAKE_TROUBLE)] && $transients == $::env(BENCH_FAKE_TROUBLE)} {
                    puts "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21"
                }
                puts "No. of Data Rows : 227"
            }
            print {
                set value [expr {$previous * $vdd}]
                if {[info exists ::env(BENCH_FAKE_STORED)]} {
                    set value [lindex $::env(BENCH_FAKE_STORED) $previous]
                }
                foreach name [lrange $words 1 end] {
                    puts "$name = $value"
                }
            }
            meas {
                set name [lindex $words 2]
                if {[info exists ::env(BENCH_FAKE_OUTPUT)]
                        && [regexp -line "^$name\\s*=.*\$" [readfile $::env(BENCH_FAKE_OUTPUT)] prepared]} {
                    puts $prepared
                    continue
                }
                lassign $probe data select previous_q slew arrival
                set captured [expr {$arrival <= [{*}$latest $data $select $previous_q $slew]}]
                set level [expr {($captured ? $data : !$data) * $vdd}]
                switch -- $name {
                    q_start {
                        set value [expr {[info exists ::env(BENCH_FAKE_START)] ? $::env(BENCH_FAKE_START) : $previous_q * $vdd}]
                    }
                    q_before - qp_0 {set value [expr {$previous_q * $vdd}]}
                    tq_0 {
                        if {!$captured} {
                            puts "Error: measure  tq_0  when(WHEN) : out of interval"
                            continue
                        }
                        set value [expr {1.1e-9 + 2e-10 + max(0, $arrival) * 1e-12}]
                    }
                    default {set value $level}
                }
                if {[info exists ::env(BENCH_FAKE_GARBLE)] && $name eq $::env(BENCH_FAKE_GARBLE)} {
                    set value "1.2.0e+00"
                }
                puts [format "%-20s=  %s at=  3.3e-09" $name $value]
            }
            quit {
                puts "ngspice-45 done"
                exit [expr {[info exists ::env(BENCH_FAKE_EXIT)] ? $::env(BENCH_FAKE_EXIT) : 0}]
            }
        }
    }
    exit 0
}

proc readfile {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}
