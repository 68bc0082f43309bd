# Edge trains against one edge a deck

arcs::require rising_edge

# The slow corner shows most differences, such as a short clock low phase
namespace eval crosscases {
    variable corner [corners::get slow_1p08V_125C]
    variable flop [cell::load cells regcells_mxdfr_1]
    variable context [dict create cell $flop corner $corner prefix cross \
        netlist [file normalize build/extracted/regcells_mxdfr_1.spice]]
    variable arc {kind rising_edge from CLK to Q}
    # Settings of the characteriser before the edge trains
    variable options "method=gear reltol=1e-5 abstol=1e-13 chgtol=1e-17"
    variable step 10e-12
}

# One case alone: a pulse stores its prior state, the data moves 1 ns before
# the edge, and every time waits for the heaviest load
proc crosscases::single {case slew load} {
    variable corner
    variable flop
    variable context
    variable arc
    variable options
    variable step
    set vdd [dict get $corner vdd]
    set prepared [flop::prepare $flop [flop::prior $flop [dict get $case side]] 0.3]
    set data [dict get $prepared ready]
    set edge [expr {$data + 1e-9}]
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set stop [expr {$edge + $ramp + [flop::settling 0.3]}]
    set ramps [dict get $prepared ramps]
    lappend ramps {*}[flop::change [flop::prior $flop [dict get $case side]] [dict get $case side] $data] \
        [list CLK $edge $ramp 1]
    set control [list "tran [deck::number [expr {$step / 10}]] [deck::number $stop] 0 [deck::number $step]" \
        "echo point single" {*}[arcs::measure_lines CLK rise Q [dict get $case output] $edge $stop $vdd]]
    set spec [dict create title "single [flop::label [dict get $case side]]" corner $corner \
        netlist [dict get $context netlist] cell $flop options $options \
        sources [flop::sources $flop $vdd [dict get $prepared levels] $ramps] \
        loads [list "cload_q q 0 [deck::number [expr {$load * 1e-12}]]"] control $control]
    return [dict create id cross.single.c[dict get $case number] label "single [dict get $case number]" \
        deck [deck::text $spec] points {single} measures $arcs::measures transients 1 \
        edge $edge stop $stop case $case]
}

test "cross: CLK-to-Q and energy of a train agree with one edge a deck at ss" {
    if {![file exists [dict get $crosscases::context netlist]]} {
        error "[dict get $crosscases::context netlist] is missing: run make extract"
    }
    set slew 0.0186
    set load 0.001
    set vdd [dict get $crosscases::corner vdd]
    set cases [arcs::rising_edge::cases $crosscases::flop $crosscases::arc]
    set rise [lindex $cases 1]
    set fall [lindex $cases 5]
    set train [arcs::rising_edge::job $crosscases::context $crosscases::arc $slew 0 [lsearch -exact $library::loads $load]]
    set jobs [list $train [crosscases::single $rise $slew $load] [crosscases::single $fall $slew $load]]
    set folder [file normalize $harness::scratch/cross]
    deck::spiceinit $folder
    with_env [list SPICE_USERINIT_DIR $folder] {
        set done [pool::run $jobs $folder -workers 3]
    }
    foreach case [list $rise $fall] {
        set output [dict get $case output]
        set single [dict get $done cross.single.c[dict get $case number]]
        set old [arcs::point [dict get $single values single] $output [dict get $single job edge] \
            [dict get $single job stop] $load $vdd "single"]
        foreach segment [dict get $train segments] {
            if {[dict get $segment point] eq "l0.c[dict get $case number]"} {
                break
            }
        }
        set new [arcs::point [dict get $done [dict get $train id] values l0.c[dict get $case number]] $output \
            [dict get $segment edge] [dict get $segment stop] $load $vdd "train"]
        set what "[flop::label [dict get $case side]] $output"
        puts [format "      %s: delay %.2f against %.2f ps, energy %.4f against %.4f fJ" $what \
            [expr {1e3 * [dict get $new delay]}] [expr {1e3 * [dict get $old delay]}] \
            [expr {1e3 * [dict get $new energy]}] [expr {1e3 * [dict get $old energy]}]]
        if {abs([dict get $new delay] - [dict get $old delay]) > max(0.01 * [dict get $old delay], 0.001)} {
            error "$what: delay [dict get $new delay] ns against [dict get $old delay] ns"
        }
        if {abs([dict get $new energy] - [dict get $old energy]) > 0.01 * abs([dict get $old energy])} {
            error "$what: energy [dict get $new energy] pJ against [dict get $old energy] pJ"
        }
    }
}
