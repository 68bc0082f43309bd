# Bench searches and worst-case picks

source benches/window_mc.tcl

namespace eval searchcases {
    variable scratch [file join $::root build benchwork tests search]
    variable probes 0
    file delete -force $scratch
    file mkdir $scratch
}

# Capture up to a threshold (ps), counting the probes
proc searchcases::until {threshold arrival} {
    variable probes
    incr probes
    return [expr {$arrival <= $threshold}]
}

# Write a cell description
proc searchcases::description {name text} {
    variable scratch
    set path [file join $scratch $name.char.tcl]
    set fh [open $path w]
    puts $fh $text
    close $fh
    return $path
}

test "bench search: the latest capture is found to 1 ps within 12 probes" {
    set searchcases::probes 0
    same 137 [bench::latest {searchcases::until 137} 0 600] "latest capture"
    if {$searchcases::probes > 12} {
        error "$searchcases::probes probes"
    }
}

test "bench search: answers at both ends of the bracket are found" {
    same 0 [bench::latest {searchcases::until 0} 0 600] "capture at the early end only"
    same 599 [bench::latest {searchcases::until 599} 0 600] "capture up to just before the late end"
}

test "bench search: data missed at the early end stops the search" {
    fails {arriving 0 ps after the edge is not captured} {
        bench::latest {searchcases::until -1} 0 600
    }
}

test "bench search: data captured at the late end stops the search" {
    fails {arriving 600 ps after the edge is still captured} {
        bench::latest {searchcases::until 600} 0 600
    }
}

test "bench search: the lowest result is picked in either order" {
    set results {{a 60} {b 93} {c 61}}
    same {a 60} [bench::worst $results] "worst"
    same {a 60} [bench::worst [lreverse $results]] "worst of the reversed list"
}

test "bench search: the highest result is picked in either order" {
    set results {{s0 0.036} {s1 0.041}}
    same {s1 0.041} [bench::worst $results highest] "worst"
    same {s1 0.041} [bench::worst [lreverse $results] highest] "worst of the reversed list"
}

test "bench search: an empty result list is refused" {
    fails {no results} {
        bench::worst {}
    }
}

test "bench search: the CLK max_transition is read from the description" {
    set path [searchcases::description good {
kind sequential
pin D0 input
pin CLK input -max_transition 0.3294
ff IQ IQN -next_state "D0" -clocked_on "CLK"
}]
    same 0.3294 [bench::clk_max_transition $path] "max_transition"
}

test "bench search: a CLK pin without max_transition is refused" {
    set path [searchcases::description bare {
pin CLK input
}]
    fails {gives no -max_transition for pin CLK} {
        bench::clk_max_transition $path
    }
}

test "bench search: a CLK pin described twice is refused" {
    set path [searchcases::description twice {
pin CLK input -max_transition 0.3294
pin CLK input -max_transition 0.6408
}]
    fails {describes pin CLK 2 times} {
        bench::clk_max_transition $path
    }
}

test "bench search: a missing description is refused" {
    fails {is missing} {
        bench::clk_max_transition [file join $searchcases::scratch none.char.tcl]
    }
}

test "bench search: the CLK slews stop at max_transition" {
    same {0.0186 0.0966 0.174 0.3294 0.6408} [bench::clk_slews 0.6408] "slews up to 0.6408 ns"
    same {0.0186 0.0966 0.174 0.3294 0.5} [bench::clk_slews 0.5] "slews up to 0.5 ns"
    same {0.01} [bench::clk_slews 0.01] "slews up to 0.01 ns"
}

test "bench search: window covers every combination at every slew" {
    same 40 [llength [window::combinations {0.0186 0.0966 0.174 0.3294 0.6408}]] "combinations"
}

test "bench search: window_mc keeps both selects at the fastest and the slowest slew" {
    set combinations [window_mc::combinations {0.0186 0.0966 0.174 0.3294 0.6408}]
    same {0.0186 0 0.0186 1 0.6408 0 0.6408 1} [concat {*}[lmap combination $combinations {
        list [dict get $combination slew] [dict get $combination select]
    }]] "slews and selects"
    same 2 [llength [window_mc::combinations {0.0186}]] "combinations at a single slew"
}
