# DRC gates: the real cell is clean in both decks; each damaged copy in tests/cases/drc_cases.tsv
# fails with the named rule, and the copy at the rule's limit passes (the copies of one deck go
# through scripts/drc.tcl in one run, a verdict per copy); `make drc` with no C takes every cell of
# the layout folder in one run and names the cell a violation belongs to.

test drc_exg_inv_2_clean {
    set r [drc_main_report]
    if {$r eq ""} {
        make_ok drc C=exg_inv_2
        set r [slurp $::top/build/drc/exg_inv_2/drc_report.txt]
        check {[string match "*kit DRC: 0 violation(s)*" $r]} "kit DRC not zero:\n$r"
        check {[string match "*own deck: 0 violation(s)*" $r]} "own deck not zero:\n$r"
    } else {
        # the same two decks on the cell and its abutment array, in the main job's run
        check {[regexp -line {^DRC exg_inv_2: PASS$} $r] && [string match "*kit DRC: 0 violation(s)*" $r]
               && [string match "*own deck: 0 violation(s)*" $r]} "exg_inv_2 in the main job's library DRC:\n$r"
    }
}

# The rows of tests/cases/drc_cases.tsv: {name deck expect ops}.
set drc_rows {}
foreach line [split [slurp [file join $::top tests cases drc_cases.tsv]] \n] {
    if {[string trim $line] eq "" || [string match #* $line]} continue
    lappend drc_rows [split $line \t]
}

# Every case of one deck in one run: each row's damaged copy of exg_inv_2 (mutate_gds.py on the
# built GDS) renamed drc_<name>, all through scripts/drc.tcl at once (one GDS with each copy alone
# and its abutment array, one run of the deck, a verdict line per cell, each violation put on the
# copy it lies in). Done once per deck and test run; returns the report.
proc drc_cases_run {deck} {
    if {[info exists ::drc_cases_report($deck)]} { return $::drc_cases_report($deck) }
    make_ok cell C=exg_inv_2
    set d [rundir drc_cases_$deck]
    set cells {}
    set files {}
    foreach row $::drc_rows {
        lassign $row name dk expect ops
        if {$dk ne $deck} continue
        set c [drc_case_cell $name]
        sh {*}[kit::kpy] $::top/tests/cases/mutate_gds.py -rd src=$::top/build/exg_inv_2/exg_inv_2.gds \
            -rd dst=$d/$c.gds -rd cell=exg_inv_2 -rd ops=$ops -rd rename=$c
        lappend cells $c
        lappend files $d/$c.gds
    }
    lassign [sh_status tclsh $::top/scripts/drc.tcl $cells $d/run -gds $files -deck $deck] code out
    set r [slurp $d/run/drc_report.txt]
    # every violation lies in one of the copies
    check {![regexp {not put on a cell} $r]} "a violation of the $deck cases was put on no copy:\n$r"
    return [set ::drc_cases_report($deck) $r]
}
proc drc_case_cell {name} { return drc_[string map {. _} $name] }

# One test per case row: its copy's verdict line in its deck's run.
foreach row $drc_rows {
    lassign $row name deck expect ops
    test drc_case_$name [list apply {{name deck expect} {
        set r [drc_cases_run $deck]
        set c [drc_case_cell $name]
        check {[regexp -line "^DRC $c: (PASS|FAIL.*)$" $r -> verdict]} "no verdict for $c in the run:\n$r"
        if {$expect eq "clean"} {
            check {$verdict eq "PASS"} "expected clean, got: $verdict"
        } else {
            check {[regexp "^FAIL \\(.*\\m$deck [string map {. \\.} $expect] \[1-9\]" $verdict]} "expected $deck $expect, got: $verdict"
        }
    }} $name $deck $expect]
}

# `make drc` with no C on a library of three cells (exg_inv_2 and two copies under other names,
# in a layout folder of the test's own): one GDS, one run of each deck. One copy is damaged after
# Magic wrote it (a kit M1.b and an own-deck EXG.NW.edge case past their limits): the run fails,
# and the report puts every violation on that cell and passes the other two.
test drc_library_one_damaged_cell {
    set d [rundir drc_library]
    file mkdir $d/layout
    foreach c {exg_inv_2 exg_drc_copy exg_drc_damaged} {
        file copy [file join $::top layout exg_inv_2.mag] $d/layout/$c.mag
    }
    set lib [list LAYOUT=$d/layout BUILD=$d/build]
    foreach c {exg_inv_2 exg_drc_copy exg_drc_damaged} { make_ok $d/build/$c/cell.done {*}$lib }
    set g $d/build/exg_drc_damaged/exg_drc_damaged.gds
    sh {*}[kit::kpy] $::top/tests/cases/mutate_gds.py -rd src=$g -rd dst=$g -rd cell=exg_drc_damaged \
        -rd "ops=add 8/0 1.785 2.95 1.81 3.15; add 31/0 0.855 2.50 1.16 3.00"
    lassign [sh_status make -C $::top --no-print-directory drc {*}$lib] code out
    set r [slurp $d/build/drc/library/drc_report.txt]
    check {$code != 0} "make drc passed a library with a damaged cell:\n$r"
    check {[regexp -line {^DRC library \(3 cells\): FAIL in exg_drc_damaged$} $r]} "the run's verdict does not name the damaged cell:\n$r"
    check {[regexp -line {^DRC exg_drc_damaged: FAIL \(.*kit M1\.b [1-9].*own EXG\.NW\.edge [1-9]} $r]} "the damaged cell's violations are not put on it:\n$r"
    foreach c {exg_inv_2 exg_drc_copy} {
        check {[regexp -line "^DRC $c: PASS$" $r]} "the good cell $c is not passed:\n$r"
    }
    check {![regexp {not put on a cell} $r]} "a violation was put on no cell:\n$r"
    check {[regexp {kit XOR: PASS, no cell equals a kit cell \(3 cell\(s\)} $r]} "the kit XOR did not compare all three cells:\n$r"
}
