# DRC gates: the real cell is clean in both decks; each damaged copy in tests/cases/drc_cases.tsv
# fails with the named rule, and the copy at the rule's limit passes (the copies of one deck go
# through scripts/drc.tcl in one run, a verdict per copy); the array rows fail only in the
# abutment array; a run whose GDS lacks an array, or holds it changed, fails that cell and never
# says "cell + array"; `make drc` with no C takes every cell of the layout folder in one run and
# names the cell a violation belongs to.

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
        } elseif {[regexp {^(.*)@array$} $expect -> rule]} {
            # only the abutment array shows it: the rule in the array, and no finding outside it
            check {[regexp "^FAIL \\(.*\\m$deck [string map {. \\.} $rule] \[1-9\]\[0-9\]* in the array" $verdict]} "expected $deck $rule in the array, got: $verdict"
            set findings [split [string range $verdict 6 end-1] \;]
            foreach f $findings { check {[string match "* in the array" $f]} "expected only findings in the array, got: $verdict" }
        } else {
            # the cell alone shows it: a finding of the rule not (only) in the array
            check {[regexp "^FAIL \\(.*\\m$deck [string map {. \\.} $expect] \[1-9\]\[0-9\]*(;|\\)$)" $verdict]} "expected $deck $expect, got: $verdict"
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

# The arrays themselves: a copy of scripts/ whose abut_array.py builds exg_inv_2's array but no
# longer puts it under the top cell the kit deck checks must fail the cell, naming the array, and
# must not say "cell + array"; builders that change the array (the middle column R0 instead of MY;
# the kit cells of the odd rows left out) fail scripts/drc_array_check.py, whose verdict drc.tcl
# takes; the copy's unchanged builder passes it.
test drc_array_dropped_or_changed {
    make_ok cell C=exg_inv_2
    set d [rundir drc_array_dropped]
    file copy [file join $::top scripts] $d/scripts
    set builder [slurp $d/scripts/abut_array.py]
    set variants [list \
        dropped     [list {    place(top, arr, 0, y, "R0")} {    pass}] \
        middle_R0   [list {place(arr, c, L + 2 * W, 0, "MY")} {place(arr, c, L + W, 0, "R0")}] \
        odd_kit_out [list {place(arr, k, xl - w, (row + 1) * H, "MX")} {pass}] \
        unchanged   {}]
    set kitgds [sh tclsh $::top/scripts/kit.tcl path stdgds]
    foreach {name map} $variants {
        set text [string map $map $builder]
        check {($text ne $builder) == ($name ne "unchanged")} "variant $name: the edit [expr {$name eq "unchanged" ? "changed" : "did not change"}] the builder"
        spit $d/scripts/abut_array.py $text
        if {$name eq "dropped"} {
            # the issue's case through the whole DRC run
            lassign [sh_status tclsh $d/scripts/drc.tcl exg_inv_2 $d/run -deck kit -build $::top/build] code out
            set r [slurp $d/run/drc_report.txt]
            check {$code != 0} "drc.tcl passed with the array dropped:\n$r"
            check {[regexp -line {^DRC exg_inv_2: FAIL \(array not checked: no 3 x 2 block} $r]} "the verdict does not name the missing array:\n$r"
            check {![string match "*cell + array*" $r]} "the report says 'cell + array' with no array checked:\n$r"
            continue
        }
        sh {*}[kit::kpy] $d/scripts/abut_array.py -rd cells=exg_inv_2 -rd cellgds=$::top/build/exg_inv_2/exg_inv_2.gds \
            -rd top=t_drc -rd kitgds=$kitgds -rd "kitcells=sg13g2_inv_2 sg13g2_nand2_1" -rd dst=$d/$name.gds
        lassign [sh_status {*}[kit::kpy] $::top/scripts/drc_array_check.py -rd gds=$d/$name.gds -rd top=t_drc \
            -rd cells=exg_inv_2 -rd "kitcells=sg13g2_inv_2 sg13g2_nand2_1"] code out
        if {$name eq "unchanged"} {
            check {$code == 0 && [regexp -line {^array exg_inv_2: PASS } $out]} "the unchanged builder's array: $out"
        } else {
            check {$code != 0 && [regexp -line {^array exg_inv_2: FAIL } $out]} "variant $name passed the array check: $out"
        }
        puts "  $name: [lindex [regexp -inline -line {^array .*$} $out] 0]"
    }
}
