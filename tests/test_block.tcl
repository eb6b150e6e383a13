# make block (mk/block.mk, block/): the routed block with exg cells and its sign-off gates.
# Every test first runs `make block` (incremental: the first call builds everything, ~3 min),
# then checks one gate on the real block and on damaged copies just past the gate's limit.

set ::blk [file join $::top build block]

# spec.tcl values, in a namespace of their own (spec::...).
source [file join $::top block spec.tcl]
source [file join $::top scripts kit.tcl]

# The Makefile's defaults, for a run of tests/run.tcl outside make.
if {![info exists ::env(FLOW_HOME)]} { set ::env(FLOW_HOME) /opt/orfs/flow }
if {![info exists ::env(PYTHON_EXE)]} { set ::env(PYTHON_EXE) /opt/eda/bin/python3 }

proc blk_ready {} { make_ok block }

# The exg cells instantiated by block/exg_block.v, with their instance counts.
proc blk_exg_counts {} {
    set counts {}
    set v [slurp [file join $::top block exg_block.v]]
    foreach c [exg::cells] {
        set n [llength [regexp -all -line -inline "^\\s*$c\\s+\\w+\\s*\\(" $v]]
        if {$n} { dict set counts $c $n }
    }
    return $counts
}

# Every exg cell in the routed block: the logic cells of the source and the exg rows' fill cells.
proc blk_exg_used {} { return [concat [dict keys [blk_exg_counts]] [dict get $spec::fill_cells exg_site]] }

proc blk_openroad {dir script} {
    spit [file join $dir or.tcl] $script
    return [sh_status openroad -no_init -no_splash -exit [file join $dir or.tcl]]
}

# A copy of the routed odb with one exg instance moved by dy_nm (down when it fits, else up).
proc blk_moved_odb {dir inst dy_nm} {
    set odb [file join $dir moved.odb]
    lassign [blk_openroad $dir [string map [list @DB@ [file join $::blk pnr exg_block.odb] @OUT@ $odb @I@ $inst @DY@ $dy_nm] {
        read_db @DB@
        set block [ord::get_db_block]
        set inst [$block findInst @I@]
        lassign [$inst getLocation] x y
        set dy [expr {round(@DY@ * [$block getDefUnits] / 1000.0)}]
        set y2 [expr {$y - $dy >= [[$block getCoreArea] yMin] ? $y - $dy : $y + $dy}]
        $inst setLocation $x $y2
        puts "moved @I@ from $y to $y2"
        write_db @OUT@
        write_def [file rootname @OUT@].def
    }]] code out
    check {$code == 0} "could not write the moved copy: $out"
    return $odb
}

proc blk_rail {db report} {
    return [sh_status env EXG_DB=$db EXG_REPORT=$report openroad -no_init -no_splash -exit \
        [file join $::top block rail_check.tcl]]
}

test block_flow {
    set out [blk_ready]
    check {[string match "*block/report.md equals the regenerated report*" $out]} "make block did not compare block/report.md: [tail $out 5]"
    foreach f {pnr/exg_block.def pnr/exg_block.v pnr/exg_block.odb pnr/exg_block.cdl gds/exg_block.gds block.done} {
        check {[file exists [file join $::blk $f]]} "make block left no build/block/$f"
    }
    array unset ::used
    eval [slurp [file join $::blk pnr record.tcl]]
    check {$::used(route_drc) == 0} "detailed route left $::used(route_drc) violations"
    # Every instance of the source is in the routed block with its master; the rest are fillers of
    # the spec, each of its row type's list (spec_check: the record's fill,<site>).
    set v [slurp [file join $::top block exg_block.v]]
    set want {}
    foreach {- m i} [regexp -all -line -inline {^\s*(\w+)\s+(\w+)\s*\(} $v] {
        if {$m ne "module"} { dict incr want $m }
    }
    dict for {m n} $::used(masters) {
        if {[dict exists $want $m]} {
            check {[dict get $want $m] == $n} "routed block has $n $m, the source [dict get $want $m]"
        } else {
            check {$m in [spec::fillers]} "routed block holds $m, neither in the source nor a spec fill cell"
        }
    }
    dict for {m n} $want { check {[dict exists $::used(masters) $m]} "routed block lost every $m" }
    foreach {site masters} $spec::fill_cells {
        check {[llength $::used(fill,$site)]} "no fillers in the $site rows"
        foreach {m n} $::used(fill,$site) { check {$m in $masters} "$site rows filled with $m, not one of $masters" }
    }
    check {[llength $::used(exg_rows)] > 0} "the flow recorded no exg rows"
    # At least 4 instances of every exg logic cell.
    foreach c [exg::logic_cells] {
        check {[dict exists $want $c] && [dict get $want $c] >= 4} "block/exg_block.v has [expr {[dict exists $want $c] ? [dict get $want $c] : 0}] $c, fewer than 4"
    }
    # The merged GDS carries a text on a pin-text layer (x/25, what the kit LVS reads) for every
    # port of the block, and nothing on datatype 16 or 20.
    set d [rundir block_flow]
    spit [file join $d texts.py] {
import pya
ly = pya.Layout(); ly.read(gds)
top = ly.top_cell()
for li in ly.layer_indexes():
    info = ly.get_info(li)
    if info.datatype in (16, 20):
        print("DT", info.layer, info.datatype)
    if info.datatype == 25:
        for s in top.shapes(li).each():
            if s.is_text():
                print("TEXT", info.layer, s.text.string)
}
    set out [sh {*}[kit::kpy] [file join $d texts.py] -rd gds=[file join $::blk gds exg_block.gds]]
    check {![string match "*DT *" $out]} "the merged GDS has shapes on datatype 16 or 20: $out"
    regsub -all {//[^\n]*} $v {} vc
    set names {VDD VSS}
    foreach {- dir list} [regexp -all -line -inline {^\s*(input|output)\s+([^;]+);} $vc] {
        foreach n [split $list ,] { lappend names [string trim $n] }
    }
    check {[llength $names] == 8} "expected 6 signal ports and 2 supplies, found $names"
    foreach n $names {
        check {[regexp "TEXT \\d+ $n\\M" $out]} "no top-level pin text '$n' on a x/25 layer in the merged GDS: $out"
    }
    check {[dict size [blk_exg_counts]] > 0} "block/exg_block.v uses no exg cell"
}

test block_kit_drc {
    blk_ready
    set verdict [file join $::top block kit_verdict.py]
    lassign [sh_status $::env(PYTHON_EXE) $verdict drc [file join $::blk drc] exg_block exg_block] code out
    check {$code == 0 && [string match "*drc: PASS: 0 violation(s)*" $out]} "kit DRC of the block is not clean: $out"
    # Damaged: a Metal1 bar 0.15 um wide (M1.a: 0.16) and one exactly 0.16 wide, in the empty die
    # corner. The gate must fail with exactly the first one.
    set d [rundir block_drc_damaged]
    spit [file join $d damage.py] {
import pya
ly = pya.Layout(); ly.read(src)
top = ly.cell("exg_block")
m1 = ly.layer(8, 0)
top.shapes(m1).insert(pya.Box(1000, 1000, 1150, 3000))
top.shapes(m1).insert(pya.Box(3000, 1000, 3160, 3000))
ly.write(dst)
}
    sh {*}[kit::kpy] [file join $d damage.py] -rd src=[file join $::blk gds exg_block.gds] -rd dst=[file join $d exg_block.gds]
    lassign [sh_status $::env(PYTHON_EXE) [kit::path drc] --path=[file join $d exg_block.gds] --topcell=exg_block \
        --run_dir=$d --no_density] rc -
    check {$rc == 1} "run_drc.py on the damaged block exited $rc, not 1"
    lassign [sh_status $::env(PYTHON_EXE) $verdict drc $d exg_block exg_block] code out
    check {$code == 1} "kit_verdict passed the damaged block: $out"
    check {[string match "*M1.a: 1\n*FAIL: 1 violation(s)*" $out]} "expected exactly one M1.a violation (the 0.15 bar, not the 0.16 one): $out"
}

test block_kit_lvs {
    blk_ready
    set verdict [file join $::top block kit_verdict.py]
    lassign [sh_status $::env(PYTHON_EXE) $verdict lvs [file join $::blk lvs] exg_block exg_block] code out
    check {$code == 0 && [string match "*lvs: PASS*" $out]} "kit LVS of the block does not match: $out"
    set log [slurp [file join $::blk lvs exg_block.log]]
    check {[string match "*Congratulations! Netlists match.*" $log]} "deck log lacks the match line"

    # Damaged schematic: one exg inverter's input and output swapped (a sense error).
    set d [rundir block_lvs_schematic]
    set cdl [slurp [file join $::blk lvs exg_block_schematic.cdl]]
    check {[regexp {\nXu0_chain1 (\S+) (\S+) } $cdl -> a y]} "no Xu0_chain1 line in the schematic"
    regsub {\nXu0_chain1 (\S+) (\S+) } $cdl "\nXu0_chain1 $y $a " bad
    spit [file join $d exg_block_schematic.cdl] $bad
    sh_status $::env(PYTHON_EXE) [kit::path lvs] --layout=[file join $::blk gds exg_block.gds] \
        --netlist=[file join $d exg_block_schematic.cdl] --topcell=exg_block --run_dir=$d --run_mode=deep
    lassign [sh_status $::env(PYTHON_EXE) $verdict lvs $d exg_block exg_block] code out
    check {$code == 1} "LVS passed a schematic with u0_chain1's A and Y swapped: $out"

    # Damaged layout: one exg instance moved by one row (3.78 um), the case only LVS and the rail
    # audit see.
    set d [rundir block_lvs_moved]
    set odb [blk_moved_odb $d u0_chain1 3780]
    set plat [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
    sh klayout -zz -rd design_name=exg_block -rd in_def=[file rootname $odb].def \
        -rd "in_files=[kit::path stdgds] [lmap c [blk_exg_used] {file join $::top build $c $c.gds}]" -rd seal_file= \
        -rd out_file=[file join $d exg_block.gds] -rd tech_file=[file join $::blk gds klayout.lyt] \
        -rd layer_map=[file join $plat sg13g2.map] -r [file join $::env(FLOW_HOME) util def2stream.py]
    sh_status $::env(PYTHON_EXE) [kit::path lvs] --layout=[file join $d exg_block.gds] \
        --netlist=[file join $::blk lvs exg_block_schematic.cdl] --topcell=exg_block --run_dir=$d --run_mode=deep
    lassign [sh_status $::env(PYTHON_EXE) $verdict lvs $d exg_block exg_block] code out
    check {$code == 1} "LVS passed the block with u0_chain1 moved by one row: $out"
}

test block_rail_audit {
    blk_ready
    set d [rundir block_rail]
    lassign [blk_rail [file join $::blk pnr exg_block.odb] [file join $d real.txt]] code out
    check {$code == 0 && [string match "*rail_check: PASS*" [slurp [file join $d real.txt]]]} "rail audit fails on the real block: $out"
    set n 0
    dict for {c k} [blk_exg_counts] { incr n $k }
    check {[regexp "exg_site instances: \\d+ \\($n logic, \[1-9\]\\d* fillers in \[1-9\]\\d* exg rows\\)" [slurp [file join $d real.txt]]]} \
        "rail audit did not see the $n exg logic instances, fillers and exg rows: [tail [slurp [file join $d real.txt]] 3]"
    # One row (3.78 um): VDD at the outer edges. Must fail, naming the instance. Two rows: VSS, VDD,
    # VSS again, so the rail check passes the instance, and the exg row check fails the row it
    # left with a gap and the one it lands on with an overlap.
    foreach {dy want} {3780 FAIL 5 FAIL 7560 ROWS} {
        set sub [file join $d moved_$dy]
        file mkdir $sub
        set odb [blk_moved_odb $sub u0_chain1 $dy]
        lassign [blk_rail $odb [file join $sub rail.txt]] code out
        set rpt [slurp [file join $sub rail.txt]]
        if {$want eq "FAIL"} {
            check {$code == 1 && [string match "*FAIL u0_chain1 (exg_inv_2*" $rpt]} "rail audit passed u0_chain1 moved by $dy nm: $out"
        } else {
            check {$code == 1 && [string match "*ok   u0_chain1 (exg_inv_2*" $rpt] && ![regexp -line {^FAIL u0_chain1 \(exg_inv_2 .*want VSS, VDD, VSS} $rpt]} \
                "u0_chain1 moved by two rows ($dy nm): its rails are right there, yet: [tail $rpt 4]"
            check {[string match "*empty site(s)*" $rpt] && ([string match "*overlaps*" $rpt] || [string match "*outside every exg row*" $rpt])} \
                "u0_chain1 moved by two rows ($dy nm): the exg row check saw no gap and no overlap: [tail $rpt 4]"
        }
    }
}

# A copy of the routed odb with one change made by the OpenROAD Tcl BODY (block in $block, an
# exg filler of master M in $fill, $row its exg_site row, $site_w the site width).
proc blk_damaged_odb {dir master body} {
    set odb [file join $dir damaged.odb]
    lassign [blk_openroad $dir [string map [list @DB@ [file join $::blk pnr exg_block.odb] @OUT@ $odb @M@ $master @BODY@ $body] {
        read_db @DB@
        set block [ord::get_db_block]
        set fill ""
        foreach inst [$block getInsts] { if {[[$inst getMaster] getName] eq "@M@"} { set fill $inst; break } }
        if {$fill eq ""} { puts "no @M@ in the block"; exit 1 }
        set b [$fill getBBox]
        set row ""
        foreach r [$block getRows] {
            if {[[$r getSite] getName] eq "exg_site" && [[$r getBBox] yMin] == [$b yMin]} { set row $r }
        }
        set site_w [[[$fill getMaster] getSite] getWidth]
        proc um {v} { return [expr {$v / 1000.0}] }
        proc kit_row_orient {y} {
            foreach r [$::block getRows] {
                if {[[$r getSite] getName] eq "CoreSite" && [[$r getBBox] yMin] == $y} { return [$r getOrient] }
            }
        }
        @BODY@
        # New instances' supply pins on the nets of their names, as the flow's global_connect.
        foreach inst [$block getInsts] {
            foreach it [$inst getITerms] {
                if {[[$it getMTerm] getSigType] in {POWER GROUND} && [$it getNet] eq "NULL"} {
                    $it connect [$block findNet [[$it getMTerm] getName]]
                }
            }
        }
        write_db @OUT@
    }]] code out
    check {$code == 0} "could not write the damaged copy: $out"
    return $odb
}

# The exg rows: each tiled by exg cells and exg fillers only. Damaged copies just past the rule
# (a kit filler in an exg row, one site left empty, an overlap, no fence) and just inside it.
test block_exg_rows {
    blk_ready
    set d [rundir block_exg_rows]
    foreach {name master body want why} {
        kit_filler exg_tap_fill_8 {
            set x [$b xMin]; set y [$b yMin]
            odb::dbInst_destroy $fill
            place_inst -name DMG_lo -cell sg13g2_fill_8 -location [list [um $x] [um $y]] -orientation [kit_row_orient $y] -status PLACED
            place_inst -name DMG_hi -cell sg13g2_fill_8 -location [list [um $x] [um [expr {$y + 3780}]]] -orientation [kit_row_orient [expr {$y + 3780}]] -status PLACED
        } FAIL {*FAIL DMG_lo (sg13g2_fill_8 *neither an exg logic cell nor an exg fill cell*}
        empty exg_tap_fill_2 {
            odb::dbInst_destroy $fill
        } FAIL {*FAIL exg row *: 2 empty site(s)*}
        one_site exg_tap_fill_3 {
            set x [$b xMin]; set y [$b yMin]; set o [$fill getOrient]
            odb::dbInst_destroy $fill
            place_inst -name DMG_2 -cell exg_tap_fill_2 -location [list [um $x] [um $y]] -orientation $o -status PLACED
        } FAIL {*FAIL exg row *: 1 empty site(s)*}
        overlap exg_tap_fill_2 {
            lassign [$fill getLocation] x y
            $fill setLocation [expr {$x - $site_w}] $y
        } FAIL {*overlaps its left neighbour*}
        no_fence exg_tap_fill_2 {
            foreach r [$block getRegions] { odb::dbRegion_destroy $r }
        } FAIL {*FAIL no exg row*}
        two_halves exg_tap_fill_4 {
            set x [$b xMin]; set y [$b yMin]; set o [$fill getOrient]
            odb::dbInst_destroy $fill
            place_inst -name DMG_a -cell exg_tap_fill_2 -location [list [um $x] [um $y]] -orientation $o -status PLACED
            place_inst -name DMG_b -cell exg_tap_fill_2 -location [list [um [expr {$x + 2 * $site_w}]] [um $y]] -orientation $o -status PLACED
        } PASS {*rail_check: PASS*}
    } {
        set sub [file join $d $name]
        file mkdir $sub
        set odb [blk_damaged_odb $sub $master $body]
        lassign [blk_rail $odb [file join $sub rail.txt]] code out
        set rpt [slurp [file join $sub rail.txt]]
        check {$code == ($want eq "FAIL" ? 1 : 0) && [string match $why $rpt]} "exg rows, $name: exit $code, expected $want with '$why': [tail $rpt 4]"
    }
}

# Problems with an STA summary: the gate's own failures, and exg cells not timed by our Liberty.
proc blk_sta_problems {summary corner} {
    array set ::sta {}
    array unset ::sta
    eval [slurp $summary]
    set p $::sta(failures)
    set want [lsort [lmap c [dict keys [blk_exg_counts]] {file normalize [file join $::top lib exg_$corner $c.lib]}]]
    if {[lsort $::sta(exg_libs)] ne $want} {
        set stand [expr {[string match *standin* $::sta(exg_libs)] ? " (TEMPORARY stand-in)" : ""}]
        lappend p "exg cells at $corner timed by $::sta(exg_libs)$stand, not by $want"
    }
    set n 0
    dict for {c k} [blk_exg_counts] { incr n $k }
    if {$::sta(exg_instances) != $n} { lappend p "$::sta(exg_instances) exg instances timed, the block has $n" }
    if {![llength $::sta(exg_on_setup_paths)]} { lappend p "no exg instance on the worst setup paths" }
    return $p
}

proc blk_sta {dir corner sdc {libs ""} {spef ""}} {
    if {$libs eq ""} { set libs [lmap c [blk_exg_used] {file join $::top lib exg_$corner $c.lib}] }
    if {$spef eq ""} { set spef [file join $::blk pnr exg_block_$corner.spef] }
    file mkdir $dir
    return [sh_status env EXG_TOP=$::top EXG_CORNER=$corner EXG_NETLIST=[file join $::blk pnr exg_block.v] \
        EXG_SDC=$sdc EXG_SPEF=$spef EXG_LIBS=$libs EXG_OUT=$dir sta -no_init -no_splash -exit [file join $::top block sta.tcl]]
}

test block_sta_corners {
    blk_ready
    set sdc [slurp [file join $::blk exg_block.sdc]]
    foreach {corner cfg} $spec::corners {
        set p [blk_sta_problems [file join $::blk sta $corner.summary.tcl] $corner]
        check {![llength $p]} "STA at $corner: [join $p {; }]"
        array set s [array get ::sta]
        set d [rundir block_sta_$corner]
        # Each gate just past its limit, and just inside it.
        set T $spec::clock_period
        set U $spec::clock_uncertainty
        set cases [list \
            setup_fail "create_clock -name clk -period [expr {$T - $s(setup_slack) - 0.005}] \[get_ports clk\]" "setup slack" \
            setup_pass "create_clock -name clk -period [expr {$T - $s(setup_slack) + 0.005}] \[get_ports clk\]" "" \
            hold_fail "set_clock_uncertainty -hold [expr {$U + $s(hold_slack) + 0.005}] \[get_clocks clk\]" "hold slack" \
            hold_pass "set_clock_uncertainty -hold [expr {$U + $s(hold_slack) - 0.005}] \[get_clocks clk\]" "" \
            slew_fail "set_max_transition [expr {$spec::max_transition - $s(max_slew_slack) - 0.002}] \[current_design\]" "max_slew_violations" \
            slew_pass "set_max_transition [expr {$spec::max_transition - $s(max_slew_slack) + 0.002}] \[current_design\]" "" \
            cap_fail "set_max_capacitance [expr {$spec::max_capacitance - $s(max_cap_slack) - 0.0002}] \[current_design\]" "max_cap_violations" \
            cap_pass "set_max_capacitance [expr {$spec::max_capacitance - $s(max_cap_slack) + 0.0002}] \[current_design\]" "" \
            fanout_fail "set_max_fanout [expr {$spec::max_fanout - $s(max_fanout_slack) - 1}] \[current_design\]" "max_fanout_violations" \
            fanout_pass "set_max_fanout [expr {$spec::max_fanout - $s(max_fanout_slack)}] \[current_design\]" ""]
        foreach {name line expect} $cases {
            spit [file join $d $name.sdc] "$sdc\n$line\n"
            lassign [blk_sta [file join $d $name] $corner [file join $d $name.sdc]] code out
            if {$expect eq ""} {
                check {$code == 0} "STA at $corner, $name ($line) fails although inside the limit: [tail $out 3]"
            } else {
                check {$code == 1 && [string match "*FAIL*$expect*" $out]} "STA at $corner, $name ($line) does not fail on $expect: [tail $out 3]"
            }
        }
        # A signal net without parasitics.
        set spef [slurp [file join $::blk pnr exg_block_$corner.spef]]
        check {[regexp {\*D_NET \*1 .*?\*END\n} $spef cut]} "no first D_NET in the SPEF"
        spit [file join $d cut.spef] [string map [list $cut ""] $spef]
        lassign [blk_sta [file join $d cut] $corner [file join $::blk exg_block.sdc] "" [file join $d cut.spef]] code out
        check {$code == 1 && [string match "*drivers without parasitics*" $out]} "STA at $corner passed a SPEF missing a net: [tail $out 3]"
        # exg cells timed by the kit twin's tables (the stand-in) must be caught by the test.
        set stand [lmap c [dict get $spec::fill_cells exg_site] {file join $::top lib exg_$corner $c.lib}]
        foreach c [dict keys [blk_exg_counts]] {
            sh tclsh [file join $::top block standin_lib.tcl] $c $corner [file join $d ${c}_standin.lib]
            lappend stand [file join $d ${c}_standin.lib]
        }
        lassign [blk_sta [file join $d standin] $corner [file join $::blk exg_block.sdc] $stand] code out
        set p [blk_sta_problems [file join $d standin $corner.summary.tcl] $corner]
        check {[string match "*TEMPORARY stand-in*" $p]} "a block timed with the stand-in Liberty was not caught: $p"
    }
}

# path_sim.tcl on a paths file, judged against the real run's waveforms (no new simulation).
proc blk_path_sim {dir corner paths} {
    file mkdir $dir
    spit [file join $dir paths.tcl] [list set ::paths $paths]\n
    return [sh_status tclsh [file join $::top block path_sim.tcl] $corner $::blk -paths [file join $dir paths.tcl] \
        -out [file join $dir out] -waves [file join $::blk sim $corner waves.txt]]
}

# The same paths timed by the other analysis (min for a setup path, max for a hold one).
proc blk_other_analysis {dir corner paths} {
    file mkdir $dir
    set lines {}
    foreach p $paths {
        set kind [expr {[dict get $p check] eq "setup" ? "min" : "max"}]
        set start [dict get $p start]
        set from [expr {[string first / $start] < 0 ? "-[dict get $p start_edge]_from \[get_ports $start\]" : "-[dict get $p via_edge]_through \[get_pins [dict get $p via]\]"}]
        lappend lines "puts \"P \[capture {report_checks -path_delay $kind $from -to \[get_pins [dict get $p end]\] -fields {} -digits 5}\]\""
    }
    set libs [lmap c [blk_exg_used] {file join $::top lib exg_$corner $c.lib}]
    spit [file join $dir other.tcl] [join [list \
        "proc capture {s} { sta::redirect_string_begin; uplevel 1 \$s; return \[sta::redirect_string_end\] }" \
        "read_liberty [kit::path [dict get $spec::corners $corner kitlib]]" \
        {*}[lmap l $libs {string cat "read_liberty " $l}] \
        "read_verilog [file join $::blk pnr exg_block.v]" "link_design exg_block" \
        "read_sdc [file join $::blk exg_block.sdc]" "read_spef [file join $::blk pnr exg_block_$corner.spef]" \
        "set_propagated_clock \[all_clocks\]" {*}$lines] \n]
    set text [sh sta -no_init -no_splash -exit [file join $dir other.tcl]]
    set out {}
    set i 0
    foreach block [regexp -all -inline {P .*?data arrival time} $text] {
        set pts {}
        foreach line [split $block \n] {
            if {[regexp {^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+([\^v])\s+(\S+)\s+\(} $line -> dd t e pin]} { lappend pts $t }
        }
        set p [lindex $paths $i]
        dict set p delay [format %.5f [expr {[lindex $pts end] - [lindex $pts 0]}]]
        dict set p via_delay [format %.5f [expr {[lindex $pts 1] - [lindex $pts 0]}]]
        lappend out $p
        incr i
    }
    check {[llength $out] == [llength $paths]} "other analysis: [llength $out] of [llength $paths] paths"
    return $out
}

test block_path_sim {
    blk_ready
    set tested {}
    foreach {corner cfg} $spec::corners {
        array unset ::sim
        eval [slurp [file join $::blk sim $corner result.tcl]]
        check {$::sim(failures) == 0} "path_sim at $corner: $::sim(failures) failure(s)"
        check {[llength $::sim(results)] >= 3} "path_sim at $corner checked only [llength $::sim(results)] segment(s)"
        foreach r $::sim(results) { check {[dict get $r verdict] eq "ok"} "path_sim at $corner: $r" }
        eval [slurp [file join $::blk sta $corner.paths.tcl]]
        set real $::paths
        set d [rundir block_path_sim_$corner]
        lassign [blk_path_sim [file join $d real] $corner $real] code out
        check {$code == 0} "path_sim on the real paths with the real waveforms fails: [tail $out 3]"

        # Each bound, just past it and just inside it: scale a segment of both paths of a check
        # (rise and fall, so the edge sense stays) so that each STA/ngspice ratio lands 0.01
        # outside or inside the bound.
        set segs {}
        set i 0
        foreach p $real {
            set n [expr {[string first / [dict get $p start]] < 0 ? 1 : 2}]
            lappend segs [lrange $::sim(results) $i [expr {$i + $n - 1}]]
            incr i $n
        }
        foreach {chk seg} {setup data hold data hold launch} {
            set r0 [lsearch -inline [concat {*}$segs] "*check $chk segment $seg *"]
            # A port start has no launch segment (STA's worst hold path at a corner may start at one).
            if {$r0 eq "" && $seg eq "launch"} continue
            check {$r0 ne ""} "path_sim at $corner has no $chk $seg segment"
            lappend tested "$chk $seg"
            lassign [dict get $r0 limits] lo hi
            foreach {target want} [list [expr {$lo - 0.01}] 1 [expr {$lo + 0.01}] 0 [expr {$hi + 0.01}] 1 [expr {$hi - 0.01}] 0] {
                set scaled {}
                foreach p $real s $segs {
                    set r [lsearch -inline $s "*segment $seg *"]
                    if {[dict get $p check] ne $chk || $r eq ""} { lappend scaled $p; continue }
                    set k [expr {$target / [dict get $r ratio]}]
                    set via [expr {[string first / [dict get $p start]] < 0 ? 0 : [dict get $p via_delay]}]
                    if {$seg eq "launch"} {
                        dict set p delay [expr {[dict get $p delay] + $via * ($k - 1)}]
                        dict set p via_delay [expr {$via * $k}]
                    } else {
                        dict set p delay [expr {$via + ([dict get $p delay] - $via) * $k}]
                    }
                    lappend scaled $p
                }
                lassign [blk_path_sim [file join $d ${chk}_${seg}_$target] $corner $scaled] code out
                check {$code == $want} "path_sim at $corner, $chk $seg at STA/ngspice $target: exit $code, expected $want: [tail $out 4]"
            }
        }
        # The deck's capacitance per net against the SPEF's D_NET totals: a total raised just past
        # the 1e-6 pF tolerance, and just inside it.
        set spef [slurp [file join $::blk pnr exg_block_$corner.spef]]
        check {[regexp {\*D_NET (\*\d+) ([0-9.eE+-]+)} $spef line net total]} "no D_NET line in the $corner SPEF"
        foreach {dc want} {2e-6 1 0.5e-6 0} {
            set f [file join $d spef_$dc.spef]
            spit $f [string map [list $line "*D_NET $net [expr {$total + $dc}]"] $spef]
            lassign [sh_status tclsh [file join $::top block path_sim.tcl] $corner $::blk -spef $f -out [file join $d spef_$dc] \
                -waves [file join $::blk sim $corner waves.txt]] code out
            check {$code == $want && ($want == 0 || [string match "*FAIL net capacitance off its D_NET total*" $out])} \
                "path_sim at $corner with a D_NET total raised by $dc pF: exit $code, expected $want: [tail $out 3]"
        }
        # Rise and fall swapped between a check's two paths (a flip-flop start keeps its clock
        # edge): the edge sense must catch it, for a check whose two edges STA tells apart (by
        # more than 3 %; at ss the setup pair may not be).
        set sw {}
        foreach p $real {
            set keys [expr {[string first / [dict get $p start]] < 0 ? {start_edge via_edge end_edge} : {via_edge end_edge}}]
            foreach k $keys { dict set p $k [expr {[dict get $p $k] eq "rise" ? "fall" : "rise"}] }
            lappend sw $p
        }
        set apart {}
        foreach chk {setup hold} {
            set ds [lmap p $real {expr {[dict get $p check] eq $chk ? [dict get $p delay] - [dict get $p via_delay] * ([string first / [dict get $p start]] >= 0) : [continue]}}]
            if {[llength $ds] == 2 && abs([lindex $ds 0] - [lindex $ds 1]) > 0.03 * ([lindex $ds 0] + [lindex $ds 1]) / 2} { lappend apart $chk }
        }
        check {[llength $apart]} "at $corner STA tells neither check's two edges apart: the swap cannot be caught"
        set out [lindex [blk_path_sim [file join $d swapped] $corner $sw] 1]
        foreach chk $apart {
            check {[string match "*FAIL $chk edge sense*" $out]} "path_sim passed the paths with rise and fall swapped ($chk): [tail $out 3]"
        }
        # Min taken for max (setup timed by the min analysis) and max for min.
        set other [blk_other_analysis [file join $d other] $corner $real]
        foreach {name check_kind} {min_for_max setup max_for_min hold} {
            set mixed {}
            foreach p $real o $other { lappend mixed [expr {[dict get $p check] eq $check_kind ? $o : $p}] }
            lassign [blk_path_sim [file join $d $name] $corner $mixed] code out
            check {$code == 1} "path_sim passed $name at $corner: [tail $out 4]"
        }
    }
    # Every bound tested at some corner.
    foreach k {{setup data} {hold data} {hold launch}} {
        check {$k in $tested} "no corner has a $k segment: its bounds went untested"
    }
}

test block_spec_agreement {
    blk_ready
    set sdc [file join $::blk exg_block.sdc]
    set record [file join $::blk pnr record.tcl]
    set sums [lmap k [dict keys $spec::corners] {file join $::blk sta $k.summary.tcl}]
    set checker [file join $::top block spec_check.tcl]
    lassign [sh_status tclsh $checker $sdc $record {*}$sums] code out
    check {$code == 0 && [string match "*spec_check: PASS*" $out]} "the block disagrees with its spec: $out"
    # The SDC the flow used is the one block/sdc.tcl writes from the spec now.
    set d [rundir block_spec]
    sh tclsh [file join $::top block sdc.tcl] [file join $d fresh.sdc]
    check {[slurp [file join $d fresh.sdc]] eq [slurp $sdc]} "build/block/exg_block.sdc is not what block/sdc.tcl writes from the spec"

    # Damaged SDC copies, one per kind of entry.
    set text [slurp $sdc]
    foreach {name from to why} {
        period        {-period 2.000}  {-period 2.001}  {create_clock period}
        clock_port    {[get_ports clk]\n}  {[get_ports en]\n}  {create_clock target}
        uncertainty   {set_clock_uncertainty 0.050}  {set_clock_uncertainty 0.049}  {set_clock_uncertainty value}
        input_delay   {set_input_delay 0.400}  {set_input_delay 0.401}  {set_input_delay value}
        input_ports   {-clock clk $non_clock_inputs}  {-clock clk [all_inputs]}  {set_input_delay target}
        output_delay  {set_output_delay 0.400}  {set_output_delay 0.399}  {set_output_delay value}
        transition    {set_input_transition 0.100}  {set_input_transition 0.110}  {set_input_transition value}
        load          {set_load 0.010}  {set_load 0.020}  {set_load value}
        derate_late   {-late 1.05}  {-late 1.04}  {set_timing_derate_late value}
        derate_early  {-early 0.95}  {-early 0.96}  {set_timing_derate_early value}
        derate_kind   {-early 0.95}  {-early -cell_delay 0.95}  {set_timing_derate_early opts}
        max_tran      {set_max_transition 0.500}  {set_max_transition 0.600}  {set_max_transition value}
        max_cap       {set_max_capacitance 0.100}  {set_max_capacitance 0.050}  {set_max_capacitance value}
        max_fanout    {set_max_fanout 8}  {set_max_fanout 9}  {set_max_fanout value}
        extra         {set_max_fanout 8 [current_design]}  {set_max_fanout 8 [current_design]
set_false_path -from [get_ports rst_n]}  {not covered by the spec: set_false_path}
        missing       {set_timing_derate -late 1.05}  {}  {lacks set_timing_derate_late}
        twice         {set_load 0.010 [all_outputs]}  {set_load 0.010 [all_outputs]
set_load 0.010 [all_outputs]}  {sets set_load twice}
    } {
        set to [subst -nocommands -novariables $to]
        set from [subst -nocommands -novariables $from]
        check {[string first $from $text] >= 0} "damage $name: '$from' is not in the SDC"
        spit [file join $d $name.sdc] [string map [list $from $to] $text]
        lassign [sh_status tclsh $checker [file join $d $name.sdc]] code out
        check {$code == 1 && [string match "*$why*" $out]} "spec_check did not fail the damaged SDC ($name) on '$why': $out"
    }
    # Damaged flow records: utilisation as percent, just past +-10 %, just inside; swapped RC.
    array unset ::used
    eval [slurp $record]
    set u $spec::utilisation
    foreach {name val want} [list percent [expr {$u / 100.0}] 1 high [expr {$u * 1.101}] 1 low [expr {$u * 0.899}] 1 \
                                 high_ok [expr {$u * 1.099}] 0 low_ok [expr {$u * 0.901}] 0] {
        spit [file join $d rec_$name.tcl] "[slurp $record]\nset ::used(utilisation) $val\n"
        lassign [sh_status tclsh $checker $sdc [file join $d rec_$name.tcl]] code out
        check {$code == $want} "spec_check with achieved utilisation $val (spec $u): exit $code, expected $want: $out"
    }
    # Fillers per row type: a kit filler recorded in the exg rows, and no exg fillers at all.
    spit [file join $d rec_fill_kit.tcl] "[slurp $record]\nset ::used(fill,exg_site) {[dict get $::used(fill,exg_site)] sg13g2_fill_1 1}\n"
    lassign [sh_status tclsh $checker $sdc [file join $d rec_fill_kit.tcl]] code out
    check {$code == 1 && [string match "*filled exg_site rows with sg13g2_fill_1*" $out]} "spec_check passed a kit filler in the exg rows: $out"
    spit [file join $d rec_fill_none.tcl] "[slurp $record]\nset ::used(fill,exg_site) {}\n"
    lassign [sh_status tclsh $checker $sdc [file join $d rec_fill_none.tcl]] code out
    check {$code == 1 && [string match "*no fillers in exg_site rows*" $out]} "spec_check passed exg rows without exg fillers: $out"
    spit [file join $d rec_sites.tcl] "[slurp $record]\nset ::used(sites) exg_site\n"
    lassign [sh_status tclsh $checker $sdc [file join $d rec_sites.tcl]] code out
    check {$code == 1} "spec_check passed rows of exg_site only: $out"
    lassign [dict keys $spec::corners] c1 c2
    spit [file join $d rec_rc.tcl] "[slurp $record]\nset ::used(rc,$c1) [list $::used(rc,$c2)]\nset ::used(rc,$c2) [list $::used(rc,$c1)]\n"
    lassign [sh_status tclsh $checker $sdc [file join $d rec_rc.tcl]] code out
    check {$code == 1} "spec_check passed swapped corner RC rules: $out"
    # STA of one corner reading the other corner's SPEF.
    spit [file join $d sum_$c1.tcl] "[slurp [lindex $sums 0]]\nset ::sta(spef) [list $::used(spef,$c2)]\n"
    lassign [sh_status tclsh $checker $sdc $record [file join $d sum_$c1.tcl] [lindex $sums 1]] code out
    check {$code == 1} "spec_check passed STA at $c1 reading the $c2 SPEF: $out"
}
