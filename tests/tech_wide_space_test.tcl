# Wide-metal space check

namespace eval wide {
    variable scratch [file join $::root build wide_space tests]
    variable rules [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    file delete -force $scratch
    file mkdir [file join $scratch cells]
}

# Draw the case cells once into the scratch folder
proc wide::cells {} {
    variable scratch
    set folder [file join $scratch cells]
    if {![file exists [file join $folder case_edge_1.gds]]} {
        exec klayout -b -r tests/cases/wide_space_draw.py -rd cases=tests/cases/wide_space_cells.txt -rd out=$folder
    }
    return $folder
}

proc wide::case {name} {
    return [file join [cells] $name.gds]
}

# Run the check and return its exit code, report and output
proc wide::run {name paths {rules ""}} {
    variable scratch
    if {$rules eq ""} {
        set rules $wide::rules
    }
    set report [file join $scratch $name.txt]
    file delete $report
    set code [catch {exec klayout -b -r tech/wide_space.py -rd rules=$rules -rd report=$report \
        -rd cells=[join $paths] 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : 1}]
    }
    return [list $code [expr {[file exists $report] ? [readfile $report] : ""}] $output]
}

# Return the fault lines of a report
proc wide::faults {report} {
    return [lsearch -all -inline -regexp [split $report \n] {^(M1|Mn)\.e .*: space }]
}

# Draw regcells_inv_1 with Magic from a copy of its script, patched if asked
proc wide::inverter {name {patch ""}} {
    variable scratch
    set copy [file join $scratch $name]
    file mkdir [file join $copy cells regcells_inv_1] [file join $copy tech]
    file copy -force cells/regcells_inv_1/regcells_inv_1.tcl [file join $copy cells regcells_inv_1]
    file copy -force tech/template.tcl [file join $copy tech]
    if {$patch ne ""} {
        exec patch -s -p1 -d $copy < $patch
    }
    set magicrc [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set build [file join $copy build]
    with_env [list REGCELLS_BUILD $build] {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $copy cells regcells_inv_1 regcells_inv_1.tcl] \
            < /dev/null > [file join $copy magic.log] 2>@1
    }
    set gds [file join $build gds regcells_inv_1.gds]
    if {![file exists $gds]} {
        error "Magic wrote no $gds"
    }
    return $gds
}

test "wide space: each limit of M1.e and Mn.e is met just inside and missed just past" {
    set names {case_space_1 case_space_ok_1 case_width_1 case_width_ok_1 case_run_1 case_run_ok_1
        case_offset_ok_1 case_metal2_1 case_metal2_ok_1 case_metal2_narrow_1}
    lassign [wide::run limits [lmap name $names {wide::case $name}]] code report output
    if {$code != 1} {
        error "the check exited $code: $output"
    }
    set faults [wide::faults $report]
    set expected {
        {M1.e case_space_1: space 0.219 over 1.200}
        {M1.e case_width_1: space 0.200 over 1.200}
        {M1.e case_run_1: space 0.200 over 1.002}
        {Mn.e case_metal2_1: space 0.238 over 1.200}
    }
    same [llength $expected] [llength $faults] "fault count of \"[join $faults {; }]\""
    foreach line $expected {
        if {[lsearch -glob $faults "$line at *"] < 0} {
            error "no fault \"$line\" in \"[join $faults {; }]\""
        }
    }
    if {![regexp -line {^wide_space: FAIL with 4 faults$} $report]} {
        error "the verdict line is missing: $report"
    }
}

# Hand measure: the outputs end 0.095 from the side, so facing outputs are
# 0.190 apart and run from y = 0.47 to 2.96, which is 2.490, centred at 1.715
test "wide space: two wide lines that face each other across a junction fail, at the hand-measured space" {
    lassign [wide::run junction [list [wide::case case_edge_1] [wide::case case_side_1]]] code report output
    if {$code != 1} {
        error "the check exited $code: $output"
    }
    set faults [wide::faults $report]
    same 2 [llength $faults] "fault count of \"[join $faults {; }]\""
    same {M1.e case_edge_1 R0 | case_edge_1 MY: space 0.190 over 2.490 at (1.440, 1.715)} [lindex $faults 0] "first fault"
    if {![regexp {case_side_1 .*: space 0\.185 over 2\.400 } [lindex $faults 1]]} {
        error "the wide line beside a narrow one is not found: [lindex $faults 1]"
    }
    if {![regexp -line {^M1\.e: 2 on 10 side-by-side junctions$} $report]} {
        error "two cells do not give ten junctions: $report"
    }
}

test "wide space: the cells in either order give the same faults" {
    set first [wide::run forward [list [wide::case case_edge_1] [wide::case case_side_1]]]
    set second [wide::run backward [list [wide::case case_side_1] [wide::case case_edge_1]]]
    set measures {}
    foreach result [list $first $second] {
        same 1 [lindex $result 0] "exit code"
        lappend measures [lsort [lmap line [wide::faults [lindex $result 1]] {regexp -inline {space \S+ over \S+} $line}]]
    }
    same [lindex $measures 0] [lindex $measures 1] "faults in the second order"
}

test "wide space: a missing, garbled or bare cell and missing rules stop the check" {
    set edge [wide::case case_edge_1]
    set broken [file join $wide::scratch broken.json]
    set fh [open $broken w]
    puts $fh {{"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0}}}
    close $fh
    foreach {name paths rules pattern} [list \
            missing [list tests/cases/none.gds] "" {none.gds is missing} \
            garbled [list tests/cases/wide_space_cells.txt] "" {cannot be read} \
            bare [list [wide::case case_bare_1]] "" {has no prBoundary} \
            twice [list $edge $edge] "" {given twice} \
            empty {} "" {-rd cells is not set} \
            no_rules [list $edge] tests/cases/none.json {none.json is missing} \
            short_rules [list $edge] $broken {has no number for Mn_e}] {
        lassign [wide::run $name $paths $rules] code report output
        if {$code != 2 || ![regexp -- $pattern $output]} {
            error "$name gave exit $code: $output"
        }
        if {$report ne ""} {
            error "$name wrote a report"
        }
    }
}

test "wide space: the drawn inverter passes and one with its output 0.095 from the side fails" {
    lassign [wide::run drawn [list [wide::inverter drawn]]] code report output
    if {$code != 0 || ![regexp -line {^wide_space: PASS$} $report]} {
        error "the drawn inverter gave exit $code: $output"
    }
    lassign [wide::run planted [list [wide::inverter planted tests/faults/inv_wide_output.patch]]] code report output
    if {$code != 1} {
        error "the planted inverter gave exit $code: $output"
    }
    same {M1.e regcells_inv_1 R0 | regcells_inv_1 MY: space 0.190 over 2.490 at (1.440, 1.715)} \
        [join [wide::faults $report]] "fault of the planted inverter"
}
