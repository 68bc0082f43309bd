# Bench searches and worst-case picks

source benches/window_mc.tcl

namespace eval searchcases {
    variable scratch [file join $::root build benchwork tests search]
    variable probes 0
    variable probed {}
    file delete -force $scratch
    file mkdir $scratch
}

# Capture up to a threshold (ps), counting the probes
proc searchcases::until {threshold arrival} {
    variable probes
    incr probes
    return [expr {$arrival <= $threshold}]
}

# Capture each item up to its own threshold (ps), noting every probe
proc searchcases::table {thresholds item arrival} {
    variable probes
    variable probed
    incr probes
    lappend probed $item $arrival
    return [expr {$arrival <= [dict get $thresholds $item]}]
}

# Search every item over the whole bracket and pick the worst
proc searchcases::exhaustive {thresholds early late} {
    set results {}
    dict for {item threshold} $thresholds {
        lappend results [list $item [bench::latest [list searchcases::until $threshold] $early $late]]
    }
    return [bench::worst $results]
}

# Run the pruned search with the items in an order given by their positions
proc searchcases::pruned {thresholds order seed early late} {
    variable probes 0
    variable probed {}
    set items [dict keys $thresholds]
    return [bench::lowest [list searchcases::table $thresholds] $items $order $seed $early $late]
}

# Gallop from a seed, counting the probes
proc searchcases::gallop {threshold seed early late} {
    variable probes 0
    return [bench::latest [list searchcases::until $threshold] $early $late $seed]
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

test "bench search: the gallop finds answers below and above the seed" {
    same 137 [searchcases::gallop 137 200 0 1000] "answer below the seed"
    same 263 [searchcases::gallop 263 200 0 1000] "answer above the seed"
    same 200 [searchcases::gallop 200 200 0 1000] "answer at the seed"
    same 199 [searchcases::gallop 199 200 0 1000] "answer just below the seed"
    same 0 [searchcases::gallop 0 200 0 1000] "answer at the early end"
    same 999 [searchcases::gallop 999 200 0 1000] "answer just before the late end"
    same 0 [searchcases::gallop 0 0 0 1000] "answer and seed at the early end"
    same 999 [searchcases::gallop 999 1000 0 1000] "answer just before a seed at the late end"
}

test "bench search: the gallop keeps a seed outside the bracket inside it" {
    same 40 [searchcases::gallop 40 -300 0 1000] "seed below the bracket"
    same 960 [searchcases::gallop 960 5000 0 1000] "seed above the bracket"
}

test "bench search: the gallop fails just past either end of the bracket" {
    fails {arriving 0 ps after the edge is not captured, so the bracket 0 to 1000 ps} {
        searchcases::gallop -1 200 0 1000
    }
    fails {arriving 1000 ps after the edge is still captured, so the bracket 0 to 1000 ps} {
        searchcases::gallop 1000 200 0 1000
    }
    fails {arriving 0 ps after the edge is not captured} {
        searchcases::gallop -1 0 0 1000
    }
    fails {arriving 1000 ps after the edge is still captured} {
        searchcases::gallop 1000 1000 0 1000
    }
}

test "bench search: the gallop simulates an end before it returns it" {
    set searchcases::probed {}
    same 0 [bench::latest {searchcases::table {a 0} a} 0 1000 30] "answer"
    if {[lsearch -exact [lmap {item arrival} $searchcases::probed {set arrival}] 0] < 0} {
        error "the early end was never simulated: $searchcases::probed"
    }
}

test "bench search: the gallop needs at most 5 probes within 7 ps of the seed" {
    foreach offset {-7 -3 -1 0 1 4 7} {
        searchcases::gallop [expr {300 + $offset}] 300 0 1000
        if {$searchcases::probes > 5} {
            error "$searchcases::probes probes with the answer $offset ps from the seed"
        }
    }
}

test "bench search: the gallop needs at most 2 log2(distance / 8) + 6 probes" {
    foreach seed {0 101 500 1000} {
        for {set answer 0} {$answer < 1000} {incr answer 7} {
            same $answer [searchcases::gallop $answer $seed 0 1000] "answer from seed $seed"
            set distance [expr {abs($answer - $seed)}]
            set bound 6
            for {set reach 16} {$reach <= $distance} {incr reach $reach} {
                incr bound 2
            }
            if {$searchcases::probes > $bound} {
                error "$searchcases::probes probes for $answer ps from seed $seed, more than $bound"
            }
        }
    }
}

test "bench search: the pruned search matches the exhaustive one with the worst first" {
    set thresholds {a 101 b 103 c 143 d 144 e 259 f 258 g 259 h 258}
    same {a 101} [searchcases::exhaustive $thresholds 0 1000] "exhaustive"
    same {a 101} [searchcases::pruned $thresholds {0 1 2 3 4 5 6 7} 101 0 1000] "pruned"
}

test "bench search: the pruned search matches the exhaustive one with the worst last" {
    set thresholds {a 259 b 258 c 259 d 258 e 144 f 143 g 103 h 101}
    same {h 101} [searchcases::exhaustive $thresholds 0 1000] "exhaustive"
    same {h 101} [searchcases::pruned $thresholds {0 1 2 3 4 5 6 7} 101 0 1000] "pruned"
}

test "bench search: a combination that misses where it would be the worst is searched" {
    set thresholds {a 120 b 95 c 143 d 90}
    same {d 90} [searchcases::pruned $thresholds {0 1 2 3} 120 0 1000] "worst"
    set searched [lmap {item arrival} $searchcases::probed {if {$item ne "b"} continue; set arrival}]
    same 120 [lindex $searched 0] "first probe of b"
    if {[llength $searched] < 2} {
        error "b missed at 120 ps but was not searched"
    }
    set searched [lmap {item arrival} $searchcases::probed {if {$item ne "d"} continue; set arrival}]
    same 95 [lindex $searched 0] "first probe of d, at the lowered worst"
}

test "bench search: on a tie the first listed combination is the worst" {
    same {b 100} [searchcases::pruned {a 120 b 100 c 100} {2 0 1} 120 0 1000] "worst, c searched first"
    same {a 100} [searchcases::pruned {a 100 b 100 c 100} {2 1 0} 80 0 1000] "worst, all equal"
    same {b 100} [searchcases::pruned {a 120 b 100 c 100} {1 2 0} 100 0 1000] "worst, b searched first"
}

test "bench search: the pruned search matches the exhaustive one on random values" {
    expr {srand(1202)}
    for {set trial 0} {$trial < 200} {incr trial} {
        set thresholds {}
        set count [expr {1 + int(rand() * 8)}]
        for {set index 0} {$index < $count} {incr index} {
            dict set thresholds item$index [expr {int(rand() * 40) + ($trial % 2 ? 0 : 900)}]
        }
        set shuffled {}
        for {set index 0} {$index < $count} {incr index} {
            lappend shuffled [list $index [expr {rand()}]]
        }
        set order [lmap pair [lsort -real -index 1 $shuffled] {lindex $pair 0}]
        set seed [expr {int(rand() * 1000)}]
        same [searchcases::exhaustive $thresholds 0 1000] [searchcases::pruned $thresholds $order $seed 0 1000] \
            "worst of $thresholds searched in the order $order"
    }
}

test "bench search: the pruned search adds one probe for each combination that is not the worst" {
    set thresholds {a 101 b 103 c 143 d 144 e 259 f 258 g 259 h 258}
    searchcases::gallop 101 96 0 1000
    set alone $searchcases::probes
    searchcases::pruned $thresholds {0 1 2 3 4 5 6 7} 96 0 1000
    same [expr {$alone + 7}] $searchcases::probes "probes"
}

test "bench search: the pruned search fails when a bracket does not hold the answer" {
    fails {arriving 0 ps after the edge is not captured} {
        searchcases::pruned {a 50 b -1} {0 1} 50 0 1000
    }
    fails {arriving 1000 ps after the edge is still captured} {
        searchcases::pruned {a 1000 b 50} {0 1} 500 0 1000
    }
}

test "bench search: a search order that leaves out an item is refused" {
    fails {does not list each of 3 items once} {
        searchcases::pruned {a 1 b 2 c 3} {0 2} 0 0 1000
    }
    fails {does not list each of 2 items once} {
        searchcases::pruned {a 1 b 2} {0 0} 0 0 1000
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

test "bench search: window searches data 1 after a previous Q of 0 first" {
    set combinations [window::combinations 0.0186]
    set order [window::order $combinations]
    same {0 1 2 3 4 5 6 7} [lsort -integer $order] "every combination once"
    same {1 0 1 0} [concat {*}[lmap index [lrange $order 0 1] {
        list [dict get [lindex $combinations $index] data] [dict get [lindex $combinations $index] previous]
    }]] "data and previous Q of the first two"
}

test "bench search: window_mc keeps both selects at the fastest and the slowest slew" {
    set combinations [window_mc::combinations {0.0186 0.0966 0.174 0.3294 0.6408}]
    same {0.0186 0 0.0186 1 0.6408 0 0.6408 1} [concat {*}[lmap combination $combinations {
        list [dict get $combination slew] [dict get $combination select]
    }]] "slews and selects"
    same 2 [llength [window_mc::combinations {0.0186}]] "combinations at a single slew"
    same {{0 0}} [lsort -unique [lmap combination $combinations {
        list [dict get $combination data] [dict get $combination previous]
    }]] "data and previous Q, those of the nominal worst"
}
