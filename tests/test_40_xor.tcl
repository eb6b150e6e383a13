# Kit XOR gate: no exg cell equals a kit cell in Activ, GatPoly and Metal1; a renamed (or mirrored)
# kit cell must be caught.

test xor_exg_cells_differ_from_kit {
    make_ok cell C=exg_inv_2
    set d [rundir xor_real]
    set out [sh klayout -b -r $::top/scripts/kit_xor.py -rd gds=$::top/build/exg_inv_2/exg_inv_2.gds \
        -rd kitgds=[sh tclsh $::top/scripts/kit.tcl path stdgds] -rd report=$d/xor.txt]
    check {[string match "*kit XOR: PASS*" $out]} $out
}

foreach {kitcell orient} {sg13g2_inv_2 R0 sg13g2_inv_2 MY sg13g2_a21oi_1 MX} {
    test xor_renamed_${kitcell}_$orient [list apply {{kitcell orient} {
        set d [rundir xor_${kitcell}_$orient]
        set kitgds [sh tclsh $::top/scripts/kit.tcl path stdgds]
        sh klayout -b -r $::top/tests/cases/kit_cell_renamed.py -rd kitgds=$kitgds -rd kitcell=$kitcell \
            -rd name=exg_fake -rd orient=$orient -rd dst=$d/fake.gds
        lassign [sh_status klayout -b -r $::top/scripts/kit_xor.py -rd gds=$d/fake.gds -rd kitgds=$kitgds \
            -rd report=$d/xor.txt] code out
        check {$code != 0 && [string match "*exg_fake * equals kit cell $kitcell*" $out]} "a renamed $kitcell ($orient) passed:\n$out"
    }} $kitcell $orient]
}
