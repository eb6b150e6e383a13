# DRC gates: the real cell is clean in both decks; each damaged copy in tests/cases/drc_cases.tsv
# fails with the named rule, and the copy at the rule's limit passes.

test drc_exg_inv_2_clean {
    make_ok drc C=exg_inv_2
    set r [slurp $::top/build/drc/exg_inv_2/drc_report.txt]
    check {[string match "*kit DRC: 0 violation(s)*" $r]} "kit DRC not zero:\n$r"
    check {[string match "*own deck: 0 violation(s)*" $r]} "own deck not zero:\n$r"
}

# One test per case row; each builds its damaged GDS in its own run folder.
foreach line [split [slurp [file join $::top tests cases drc_cases.tsv]] \n] {
    if {[string trim $line] eq "" || [string match #* $line]} continue
    lassign [split $line \t] name deck expect ops
    test drc_case_$name [list apply {{name deck expect ops} {
        make_ok cell C=exg_inv_2
        set d [rundir drc_$name]
        sh klayout -b -r $::top/tests/cases/mutate_gds.py -rd src=$::top/build/exg_inv_2/exg_inv_2.gds \
            -rd dst=$d/exg_inv_2.gds -rd cell=exg_inv_2 -rd ops=$ops
        lassign [sh_status tclsh $::top/scripts/drc.tcl exg_inv_2 $d/run -gds $d/exg_inv_2.gds -deck $deck] code out
        set r [slurp $d/run/drc_report.txt]
        if {$expect eq "clean"} {
            check {$code == 0} "expected clean, got:\n$r"
        } else {
            check {$code != 0} "damaged copy passed DRC:\n$r"
            check {[regexp "(kit DRC|own deck) '?[string map {. \\.} $expect]'?: \[1-9\]" $r]} "failed, but not with $expect:\n$r"
        }
    }} $name $deck $expect $ops]
}
