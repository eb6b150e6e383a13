# LEF gates: the committed LEF equals the regenerated one; the LEF agrees with the GDS and the CDL
# (pins inside their labelled Metal1, each holding a Via1 landing on a crossing of the LibreLane
# tracks.info grid and one of the ORFS make_tracks.tcl grid; on every routing layer the pins and
# OBS together cover exactly the GDS's metal). Damaged copies must fail.

proc lef_check {lef {gds ""} {cell exg_inv_2}} {
    if {$gds eq ""} { set gds $::top/build/$cell/$cell.gds }
    set d [file dirname $lef]
    set kit [list tclsh $::top/scripts/kit.tcl path]
    set flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    return [sh_status {*}[kit::kpy] $::top/scripts/lef_check.py -rd lef=$lef -rd gds=$gds \
        -rd cdl=$::top/netlist/$cell.cdl -rd cell=$cell -rd report=$d/lef_check.txt \
        -rd techlef=[sh {*}$kit techlef] -rd librelane_tracks=[sh {*}$kit tracks] \
        -rd orfs_tracks=$flow/platforms/ihp-sg13g2/make_tracks.tcl]
}

# A copy of the committed LEF with one pin RECT of PIN replaced by NEW (x0 y0 x1 y1). Where NEW
# lies inside the old RECT, the rest of the pin's metal goes into the OBS, so that the abstract still
# covers the GDS's Metal1 (a pin shape smaller than its metal, the rest an obstruction).
proc lef_with_rect {d pin new} {
    set t [slurp $::top/lef/exg_inv_2.lef]
    regexp "PIN $pin\n.*?RECT (\[^;\]*);" $t -> old
    set t [string map [list "RECT $old;" "RECT $new ;"] $t]
    lassign $old x0 y0 x1 y1
    lassign $new a0 b0 a1 b1
    if {$a0 >= $x0 && $b0 >= $y0 && $a1 <= $x1 && $b1 <= $y1} {
        set rest {}
        if {$a0 > $x0} { lappend rest [list $x0 $y0 $a0 $y1] }
        if {$a1 < $x1} { lappend rest [list $a1 $y0 $x1 $y1] }
        if {$b0 > $y0} { lappend rest [list $a0 $y0 $a1 $b0] }
        if {$b1 < $y1} { lappend rest [list $a0 $b1 $a1 $y1] }
        if {[llength $rest]} {
            set obs "  OBS\n      LAYER Metal1 ;\n"
            foreach r $rest { append obs "        RECT [join $r { }] ;\n" }
            check {[string first "  OBS\n" $t] >= 0} "no OBS block in lef/exg_inv_2.lef"
            set t [string map [list "  OBS\n" $obs] $t]
        }
    }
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
    spit $d/exg_inv_2.lef [string map {"RECT 1.100 1.790 1.730 2.580" "RECT 1.105 1.790 1.730 2.580"} [slurp $::top/lef/exg_inv_2.lef]]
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

# Pin A is the Metal1 pad x 1.10..1.73, y 1.79..2.58 (between the NMOS and the PMOS ring). Its Via1
# landings (0.21 x 0.29 either way): LibreLane grid (x 0.48 i, y 0.42 k) only at (1.44, 2.10), which
# needs x <= 1.545 - 0.21 wide landing - and y >= 1.995 (the 0.29 x 0.21 one); ORFS grid (x 0.42 i,
# y 0.48 k) at (1.26, 1.92) (needs y >= 1.815) and (1.26, 2.40) (needs y <= 2.505), both needing
# x >= 1.155. Each grid and axis: a rect at the limit passes, one 5 nm past fails naming that grid.
foreach {name rect expect} {
    pin_on_edge           {1.100 1.790 1.730 2.580}  pass
    pin_moved_off         {3.000 1.790 3.630 2.580}  fail
    pin_one_step_out      {1.095 1.790 1.730 2.580}  fail
    pin_one_step_up       {1.100 1.790 1.730 2.585}  fail
    librelane_x_at_limit  {1.100 1.790 1.545 2.580}  pass
    librelane_x_past      {1.100 1.790 1.540 2.580}  {LibreLane tracks.info}
    librelane_y_at_limit  {1.100 1.995 1.730 2.580}  pass
    librelane_y_past      {1.100 2.000 1.730 2.580}  {LibreLane tracks.info}
    orfs_x_at_limit       {1.155 1.790 1.730 2.580}  pass
    orfs_x_past           {1.160 1.790 1.730 2.580}  {ORFS make_tracks.tcl}
    orfs_y_at_limit       {1.100 1.815 1.730 2.500}  pass
    orfs_y_past           {1.100 1.820 1.730 2.500}  {ORFS make_tracks.tcl}
} {
    test lef_case_$name [list apply {{name rect expect} {
        make_ok cell C=exg_inv_2
        set d [rundir lef_$name]
        lassign [lef_check [lef_with_rect $d A $rect]] code out
        if {$expect eq "pass"} {
            check {$code == 0} "expected pass:\n$out"
        } else {
            check {$code != 0} "damaged LEF ($rect) passed:\n$out"
            if {$expect ne "fail"} {
                check {[string match "*FAIL pin A holds no Via1 landing on a crossing of the $expect grid*" $out]} "failed, but not on the $expect grid:\n$out"
                check {[llength [regexp -all -inline {FAIL pin} $out]] == 1} "more than the $expect grid failed:\n$out"
            }
        }
    }} $name $rect $expect]
}

# The grids are read from the files at run time: in a copy of make_tracks.tcl with Metal2's x pitch
# at 0.48 the ORFS crossings move, A still holds one (x 1.44) and Y none (its pad spans x 2.27..2.73).
test lef_case_orfs_grid_read_from_file {
    make_ok cell C=exg_inv_2
    set d [rundir lef_orfs_grid]
    set flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    set t [slurp $flow/platforms/ihp-sg13g2/make_tracks.tcl]
    check {[regsub {(make_tracks Metal2 -x_offset \S+ -x_pitch) 0\.42} $t {\1 0.48} t] == 1} "no Metal2 x pitch 0.42 in make_tracks.tcl"
    spit $d/make_tracks.tcl $t
    set kit [list tclsh $::top/scripts/kit.tcl path]
    file copy -force $::top/lef/exg_inv_2.lef $d/exg_inv_2.lef
    lassign [sh_status {*}[kit::kpy] $::top/scripts/lef_check.py -rd lef=$d/exg_inv_2.lef -rd gds=$::top/build/exg_inv_2/exg_inv_2.gds \
        -rd cdl=$::top/netlist/exg_inv_2.cdl -rd cell=exg_inv_2 -rd report=$d/lef_check.txt \
        -rd techlef=[sh {*}$kit techlef] -rd librelane_tracks=[sh {*}$kit tracks] -rd orfs_tracks=$d/make_tracks.tcl] code out
    check {[string match "*pin A: ORFS make_tracks.tcl grid (x = 0 + 0.48 i, y = 0 + 0.48 k): 2 crossing(s)*" $out]} "the edited grid was not read:\n$out"
    check {$code != 0 && [string match "*FAIL pin Y holds no Via1 landing on a crossing of the ORFS make_tracks.tcl grid*" $out]} "Y passed on the edited grid:\n$out"
}

test lef_no_obsolete_lines {
    make_ok cell C=exg_inv_2
    foreach f [glob $::top/lef/*.lef] {
        check {![string match "*NOWIREEXTENSIONATPIN*" [slurp $f]]} "$f has the obsolete NOWIREEXTENSIONATPIN line"
    }
}

test lef_case_pin_direction_wrong {
    make_ok cell C=exg_inv_2
    set d [rundir lef_direction]
    spit $d/exg_inv_2.lef [string map {"DIRECTION OUTPUT" "DIRECTION INPUT"} [slurp $::top/lef/exg_inv_2.lef]]
    lassign [lef_check $d/exg_inv_2.lef] code out
    check {$code != 0 && [string match "*pin Y DIRECTION INPUT*" $out]} "a wrong DIRECTION passed:\n$out"
}

# Width: every cell's LEF width is the template minimum (exg::min_width from its fingers in
# netlist/cells.tsv); one site wider or narrower fails.
foreach c [exg::cells] {
    test lef_width_${c}_at_template_minimum [list apply {{c} {
        set out [sh tclsh $::top/scripts/library.tcl width $c $::top/lef/$c.lef]
        check {[string match "*: PASS" $out]} $out
    }} $c]
}
foreach {name step} {lef_width_one_site_wider 0.48 lef_width_one_site_narrower -0.48} {
    test $name [list apply {{name step} {
        set d [rundir $name]
        set t [slurp $::top/lef/exg_inv_2.lef]
        regexp {SIZE (\S+) BY} $t -> w
        spit $d/exg_inv_2.lef [string map [list "SIZE $w BY" "SIZE [format %.3f [expr {$w + $step}]] BY"] $t]
        lassign [sh_status tclsh $::top/scripts/library.tcl width exg_inv_2 $d/exg_inv_2.lef] code out
        check {$code != 0 && [string match "*FAIL*" $out]} "a LEF $step um off the template minimum passed: $out"
    }} $name $step]
}

# The abstract covers the layout's metal exactly: on every cell the committed LEF passes, and fails
# with its OBS block removed, with its first Metal1 RECT (an OBS one where the cell has any, else a
# pin's) 5 nm shorter on the right, with a Metal1 OBS RECT outside the cell's metal, and with a
# Metal2 OBS RECT (the cells have no Metal2), each naming the layer and what is uncovered or added.
foreach c [exg::cells] {
    test lef_obs_${c}_covers_gds_metal [list apply {{c} {
        make_ok [file join $::top build $c cell.done]
        set d [rundir lef_obs_$c]
        set t [slurp $::top/lef/$c.lef]
        spit $d/$c.lef $t
        lassign [lef_check $d/$c.lef "" $c] code out
        check {$code == 0 && [regexp {Metal1: the LEF's pins and OBS cover the GDS's [0-9.]+ um2 exactly} $out]} "the committed LEF:\n$out"
        set cases {}
        set obs [regexp -inline {\n  OBS\n.*?\n  END\n} $t]
        if {[regexp {LAYER Metal1 ;} [lindex $obs 0]]} {
            lappend cases "OBS removed" [string map [list [lindex $obs 0] "\n"] $t] "Metal1 of the GDS (8/0) in no LEF pin or OBS"
        }
        set from [expr {[llength $obs] ? [string first "\n  OBS\n" $t] : 0}]
        regexp -start $from -indices {LAYER Metal1 ;\s*RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $t - x0 y0 x1 y1
        set shorter [string replace $t {*}$x1 [format %.3f [expr {[string range $t {*}$x1] - 0.005}]]]
        lappend cases "first Metal1 RECT 5 nm shorter" $shorter "Metal1 of the GDS (8/0) in no LEF pin or OBS: 0.00"
        set end "END $c\n"
        lappend cases "Metal1 OBS outside the cell's metal" [string map [list $end "  OBS\n      LAYER Metal1 ;\n        RECT -0.500 1.000 -0.300 1.200 ;\n  END\n$end"] $t] \
            "Metal1 of the LEF's pins and OBS where the GDS has none: 0.0400 um2"
        lappend cases "Metal2 OBS" [string map [list $end "  OBS\n      LAYER Metal2 ;\n        RECT 0.100 1.000 0.300 1.200 ;\n  END\n$end"] $t] \
            "Metal2 of the LEF's pins and OBS where the GDS has none"
        foreach {what bad want} $cases {
            check {$bad ne $t} "$c: '$what' changed nothing"
            spit $d/$c.lef $bad
            lassign [lef_check $d/$c.lef "" $c] code out
            check {$code != 0 && [string first "FAIL $want" $out] >= 0} "$c, $what: not failed as '$want':\n$out"
        }
    }} $c]
}

# The case of issue 17 (tests/fixtures/c-lef-obs): exg_a21oi_2's LEF without its OBS block, and
# with its first OBS RECT 5 nm shorter (0.008 um2 of Metal1 left out), both fail.
foreach {name file want} {
    no_obs        exg_a21oi_2_no_obs.lef        {Metal1 of the GDS (8/0) in no LEF pin or OBS: 11.7760 um2}
    obs_short_5nm exg_a21oi_2_obs_short_5nm.lef {Metal1 of the GDS (8/0) in no LEF pin or OBS: 0.0083 um2 in 1 piece(s), e.g. at (2.945 5.690 2.950 7.340)}
} {
    test lef_obs_fixture_$name [list apply {{name file want} {
        make_ok [file join $::top build exg_a21oi_2 cell.done]
        set d [rundir lef_obs_fixture_$name]
        file copy -force $::top/tests/fixtures/c-lef-obs/$file $d/exg_a21oi_2.lef
        lassign [lef_check $d/exg_a21oi_2.lef "" exg_a21oi_2] code out
        check {$code != 0 && [string first "FAIL $want" $out] >= 0} "$file: not failed as '$want':\n$out"
    }} $name $file $want]
}
