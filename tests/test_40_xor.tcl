# Kit XOR gate: no cell of the library equals a kit cell in Activ, GatPoly and Metal1, whatever its
# name; a renamed (or mirrored) kit cell must be caught. A check that compared nothing fails: no
# cell named, no kit cell read, or a named cell missing from the GDS.

test xor_exg_cells_differ_from_kit {
    make_ok cell C=exg_inv_2
    set d [rundir xor_real]
    set out [sh {*}[kit::kpy] $::top/scripts/kit_xor.py -rd gds=$::top/build/exg_inv_2/exg_inv_2.gds \
        -rd cells=exg_inv_2 -rd kitgds=[sh tclsh $::top/scripts/kit.tcl path stdgds] -rd report=$d/xor.txt]
    check {[regexp {kit XOR: PASS, no cell equals a kit cell \(1 cell\(s\), [1-9][0-9]* comparisons\)} $out]} $out
}

# inv_copy: a name without the exg_ prefix is compared all the same
foreach {kitcell orient name} {sg13g2_inv_2 R0 exg_fake sg13g2_inv_2 MY exg_fake sg13g2_a21oi_1 MX exg_fake
                               sg13g2_inv_2 R0 inv_copy} {
    test xor_renamed_${kitcell}_${orient}_$name [list apply {{kitcell orient name} {
        set d [rundir xor_${kitcell}_${orient}_$name]
        set kitgds [sh tclsh $::top/scripts/kit.tcl path stdgds]
        sh {*}[kit::kpy] $::top/tests/cases/kit_cell_renamed.py -rd kitgds=$kitgds -rd kitcell=$kitcell \
            -rd name=$name -rd orient=$orient -rd dst=$d/fake.gds
        lassign [sh_status {*}[kit::kpy] $::top/scripts/kit_xor.py -rd gds=$d/fake.gds -rd cells=$name \
            -rd kitgds=$kitgds -rd report=$d/xor.txt] code out
        check {$code != 0 && [string match "*$name * equals kit cell $kitcell*" $out]} "a renamed $kitcell ($orient) as $name passed:\n$out"
    }} $kitcell $orient $name]
}

# a layout/ cell that is not in the GDS given to the XOR fails, though the other cell compares clean
test xor_cell_missing_from_gds {
    make_ok cell C=exg_inv_2
    set d [rundir xor_missing]
    lassign [sh_status {*}[kit::kpy] $::top/scripts/kit_xor.py -rd gds=$::top/build/exg_inv_2/exg_inv_2.gds \
        -rd "cells=exg_inv_2 exg_absent" -rd kitgds=[sh tclsh $::top/scripts/kit.tcl path stdgds] \
        -rd report=$d/xor.txt] code out
    check {$code != 0 && [string match "*FAIL exg_absent is not in *" $out] && [string match "*kit XOR: FAIL*" $out]} \
        "a cell missing from the GDS passed:\n$out"
}

# zero comparisons fail: no cell named, and a kit GDS with no cell in it
test xor_zero_comparisons {
    make_ok cell C=exg_inv_2
    set d [rundir xor_zero]
    set gds $::top/build/exg_inv_2/exg_inv_2.gds
    lassign [sh_status {*}[kit::kpy] $::top/scripts/kit_xor.py -rd gds=$gds -rd cells= \
        -rd kitgds=[sh tclsh $::top/scripts/kit.tcl path stdgds] -rd report=$d/none.txt] code out
    check {$code != 0 && [string match "*no comparison made*" $out] && [string match "*(0 cell(s), 0 comparisons)*" $out]} \
        "no cell named, yet the XOR passed:\n$out"
    sh {*}[kit::kpy] $::top/tests/cases/empty_gds.py -rd dst=$d/empty.gds
    lassign [sh_status {*}[kit::kpy] $::top/scripts/kit_xor.py -rd gds=$gds -rd cells=exg_inv_2 \
        -rd kitgds=$d/empty.gds -rd report=$d/nokit.txt] code out
    check {$code != 0 && [string match "*no comparison made*" $out] && [string match "*(1 cell(s), 0 comparisons)*" $out]} \
        "no kit cell read, yet the XOR passed:\n$out"
}
