# LEF gates: the committed LEF equals the regenerated one; the LEF agrees with the GDS and the CDL
# (pins inside their labelled Metal1, on the kit's tracks). Damaged copies must fail.

proc lef_check {lef {gds ""}} {
    if {$gds eq ""} { set gds $::top/build/exg_inv_2/exg_inv_2.gds }
    set d [file dirname $lef]
    return [sh_status klayout -b -r $::top/scripts/lef_check.py -rd lef=$lef -rd gds=$gds \
        -rd cdl=$::top/netlist/exg_inv_2.cdl -rd cell=exg_inv_2 -rd report=$d/lef_check.txt]
}

# A copy of the committed LEF with one pin RECT of PIN replaced by NEW (x0 y0 x1 y1).
proc lef_with_rect {d pin new} {
    set t [slurp $::top/lef/exg_inv_2.lef]
    regexp "PIN $pin\n.*?RECT (\[^;\]*);" $t -> old
    set t [string map [list "RECT $old;" "RECT $new ;"] $t]
    spit $d/exg_inv_2.lef $t
    return $d/exg_inv_2.lef
}

test lef_committed_equals_regenerated {
    make_ok cell C=exg_inv_2
    set out [sh tclsh $::top/scripts/views.tcl lef exg_inv_2 $::top/build/exg_inv_2/exg_inv_2.lef]
    check {[string match "*equals the regenerated LEF*" $out]} $out
}

test lef_committed_differs_fails {
    make_ok cell C=exg_inv_2
    set d [rundir lef_differs]
    # one coordinate one grid step off
    spit $d/exg_inv_2.lef [string map {"RECT 1.810 1.200 2.070 3.330" "RECT 1.815 1.200 2.070 3.330"} [slurp $::top/lef/exg_inv_2.lef]]
    check {[slurp $d/exg_inv_2.lef] ne [slurp $::top/lef/exg_inv_2.lef]} "the damaged copy is not damaged"
    lassign [sh_status tclsh $::top/scripts/views.tcl lef exg_inv_2 $::top/build/exg_inv_2/exg_inv_2.lef -committed $d/exg_inv_2.lef] code out
    check {$code != 0 && [string match "*differs from the regenerated*" $out]} "a differing committed LEF passed: $out"
}

test lef_matches_gds_and_cdl {
    make_ok cell C=exg_inv_2
    set d [rundir lef_real]
    file copy -force $::top/lef/exg_inv_2.lef $d/exg_inv_2.lef
    lassign [lef_check $d/exg_inv_2.lef] code out
    check {$code == 0} "the committed LEF fails its check:\n$out"
}

# Pin A is the Metal1 shape x 1.81..2.07, y 1.20..3.33; its Via1 landings sit on x = 1.92.
foreach {name rect expect} {
    pin_on_edge       {1.810 1.200 2.070 3.330}  pass
    pin_moved_off     {2.310 1.200 2.570 3.330}  fail
    pin_one_step_out  {1.805 1.200 2.070 3.330}  fail
    pin_one_step_up   {1.810 1.200 2.070 3.335}  fail
    pin_off_track     {1.960 1.200 2.070 3.330}  fail
} {
    test lef_case_$name [list apply {{name rect expect} {
        make_ok cell C=exg_inv_2
        set d [rundir lef_$name]
        lassign [lef_check [lef_with_rect $d A $rect]] code out
        if {$expect eq "pass"} {
            check {$code == 0} "expected pass:\n$out"
        } else {
            check {$code != 0} "damaged LEF ($rect) passed:\n$out"
        }
    }} $name $rect $expect]
}

test lef_case_pin_direction_wrong {
    make_ok cell C=exg_inv_2
    set d [rundir lef_direction]
    spit $d/exg_inv_2.lef [string map {"DIRECTION OUTPUT" "DIRECTION INPUT"} [slurp $::top/lef/exg_inv_2.lef]]
    lassign [lef_check $d/exg_inv_2.lef] code out
    check {$code != 0 && [string match "*pin Y DIRECTION INPUT*" $out]} "a wrong DIRECTION passed:\n$out"
}
