# Transient budget

source char/budget.tcl

test "budget: counts at the limit pass and one past it fails" {
    lassign [budget::read tests/cases/budget_good.log] corner found
    same typ_1p20V_25C $corner "corner"
    same 450 [dict get $found regcells_mxdfr_1] "flip-flop count"
    same {} [budget::check $corner $found] "problems at the limit"
    lassign [budget::read tests/cases/budget_over.log] corner found
    same {{regcells_mxdfr_1 at typ_1p20V_25C: 451 transients, above its count of 450}} [budget::check $corner $found] "problems one past"
}

test "budget: a cell without a stated count or without a summary fails" {
    lassign [budget::read tests/cases/budget_unknown.log] corner found
    same {{regcells_new_1 at typ_1p20V_25C: 12 transients, and the cell has no stated count}} [budget::check $corner $found] "unknown cell"
    lassign [budget::read tests/cases/budget_missing.log] corner found
    same {{regcells_nor2_1 at typ_1p20V_25C: no summary in the log}} [budget::check $corner $found] "missing cell"
}

test "budget: a missing, garbled, stopped or unfinished log fails" {
    fails {budget_none.log is missing} {budget::read tests/cases/budget_none.log}
    fails {cannot read "summary regcells_rmux2_1} {budget::read tests/cases/budget_garbled.log}
    fails {the run stopped: regcells_mxdfr_1 constraint D0} {budget::read tests/cases/budget_stopped.log}
    fails {has no corner line} {budget::read tests/cases/budget_unfinished.log}
}

test "budget: the command exits 1 past the budget and 2 on a log it cannot read" {
    foreach {log expected} {budget_good.log 0 budget_over.log 1 budget_garbled.log 2} {
        set code [catch {exec tclsh char/budget.tcl tests/cases/$log 2>@1} output options]
        set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
        same $expected $status "exit status with $log"
    }
}
