# The tap fillers (exg_tap_fill_*, doc/template.md, Tap fillers): every gate that applies to a cell
# with no logic: the DC test with its bound and a VDD-VSS short; the own deck's EXG.tie on a filler;
# the filler's LEF class; its Liberty, Verilog and datasheet, the datasheet's "ours / kit" ratios
# against their rows (written kit / ours: fails). (LVS on the bench, clean and damaged,
# is in test_20_lvs.tcl: lvs_<filler>_clean and the fillers' rows of tests/cases/lvs_cases.tsv.)

namespace eval tapfill {
    variable cells [lmap c [exg::cells] { if {![exg::is_filler $c]} continue; set c }]
}

# ---- the DC test (scripts/dc.tcl, make dc): no current from VDD to VSS above the bound ----------
source [file join $::top scripts dc.tcl]

foreach c $tapfill::cells {
    foreach k {tt ss} {
        test tapfill_dc_${c}_$k [list apply {{c k} {
            make_ok dc C=$c CORNER=$k
            set r [slurp $::top/build/dc/${c}_$k/dc.txt]
            check {[string match "*dc $c $k: PASS*" $r]} "the DC test of $c at $k fails:\n$r"
            check {[regexp {I\(VDD\) = (\S+) A} $r -> i] && $i == 0} "$c at $k draws current from VDD ($r)"
        }} $c $k]
    }
}

# The bound, on each side: a resistor between the rails of exg_tap_fill_2's netlist that draws 0.99 x
# the bound at the corner's supply passes, one that draws 1.01 x the bound fails.
foreach k {tt ss} {
    test tapfill_dc_bound_$k [list apply {{k} {
        set c [lindex $tapfill::cells 0]
        make_ok $::top/build/$c/cell.done
        set vdd [dict get [exg::corner $k] vdd]
        foreach {frac expect} {0.99 0 1.01 1} {
            set d [rundir tapfill_dc_bound_${k}_$frac]
            set r [expr {$vdd / ($frac * $dc::bound)}]
            set text [slurp $::top/build/$c/${c}_pex.spice]
            check {[regsub -line {^\.ends} $text "Rleak VDD VSS [format %.6g $r]\n.ends" text] == 1} "no .ends in the netlist of $c"
            spit $d/$c.spice $text
            lassign [sh_status tclsh $::top/scripts/dc.tcl $c $k -netlist $d/$c.spice -dir $d/dc] code out
            check {$code == $expect} "$frac x the bound ([format %.4g $r] ohm) at $k: exit $code, expected $expect:\n$out"
            check {[regexp {I\(VDD\) = (\S+) A} $out -> i] && abs(abs($i) / ($frac * $dc::bound) - 1) < 1e-3} \
                "the current was not measured ($frac x the bound):\n$out"
        }
    }} $k]
}

# A VDD-VSS Metal1 bridge (x 0.40..0.56 from the VSS rail up to the VDD rail): Magic's netlist has one
# supply port for the two nets, the DC test fails on it, and the parasitic extraction (the DC test's
# default netlist) cannot be made at all.
test tapfill_dc_vdd_vss_short {
    set c [lindex $tapfill::cells 0]
    set d [rundir tapfill_dc_short]
    lvs_case_inputs $d "magic 0.40 0.22 0.56 3.56 paint m1" $c
    sh env EXG_NO_PEX=1 make -C $::top --no-print-directory BUILD=$d/build LAYOUT=$d/layout $d/build/$c/cell.done
    lassign [sh_status tclsh $::top/scripts/dc.tcl $c tt -netlist $d/build/$c/${c}_lvs.spice -dir $d/dc] code out
    check {$code != 0 && [string match "*VDD and VSS are one net*" $out]} "the short passed the DC test:\n$out"
    lassign [sh_status make -C $::top --no-print-directory BUILD=$d/full LAYOUT=$d/layout $d/full/$c/cell.done] code out
    check {$code != 0 && ![file exists $d/full/$c/${c}_pex.spice]} "a parasitic netlist was made of the short:\n[tail $out 10]"
}

# ---- DRC: each filler clean in both decks (alone and in its abutment array); a filler whose bottom
# tie strip is removed fails the own deck's EXG.tie (no LVS sees it: the top strip still ties VSS) ----
foreach c $tapfill::cells {
    test tapfill_drc_$c [list apply {{c} {
        # the main job's library DRC of this session (the cell and its abutment array, both decks,
        # the XOR) when it passed; else a run of its own
        set r [drc_main_report]
        if {$r eq ""} {
            make_ok drc C=$c
            set r [slurp $::top/build/drc/$c/drc_report.txt]
        }
        check {[regexp -line "^drc.tcl: DRC $c: PASS|^DRC $c: PASS" $r]} "DRC of $c fails:\n$r"
    }} $c]
}

test tapfill_drc_strip_removed {
    set c [lindex $tapfill::cells 0]
    make_ok cell C=$c
    set d [rundir tapfill_drc_strip]
    set w [dict get [exg::min_width $c] width]
    sh {*}[kit::kpy] $::top/tests/cases/mutate_gds.py -rd src=$::top/build/$c/$c.gds -rd dst=$d/$c.gds -rd cell=$c \
        -rd "ops=cut 1/0 0 -0.15 $w 0.15; cut 6/0 0 -0.08 $w 0.08; cut 14/0 -0.1 -0.2 [expr {$w + 0.1}] 0.2"
    lassign [sh_status tclsh $::top/scripts/drc.tcl $c $d/run -gds $d/$c.gds -deck own] code out
    set r [slurp $d/run/drc_report.txt]
    check {$code != 0 && [regexp {own deck EXG\.tie: [1-9]} $r] && [regexp {own deck EXG\.tie\.cont: [1-9]} $r]} \
        "a filler without its bottom tie strip passed the own deck:\n$r"
}

# ---- LEF: a filler is CLASS CORE SPACER (as the kit's fill cells), a logic cell CLASS CORE; each
# with the other's class fails the LEF check ----
proc tapfill::lef_check {cell lef report} {
    set kit [list tclsh $::top/scripts/kit.tcl path]
    set flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    return [sh_status {*}[kit::kpy] $::top/scripts/lef_check.py -rd lef=$lef -rd gds=$::top/build/$cell/$cell.gds \
        -rd cdl=$::top/netlist/$cell.cdl -rd cell=$cell -rd report=$report \
        -rd techlef=[sh {*}$kit techlef] -rd librelane_tracks=[sh {*}$kit tracks] \
        -rd orfs_tracks=$flow/platforms/ihp-sg13g2/make_tracks.tcl]
}

test tapfill_lef_class {
    set c [lindex $tapfill::cells end]
    foreach x [list $c exg_inv_2] { make_ok cell C=$x }
    set d [rundir tapfill_lef_class]
    lassign [tapfill::lef_check $c $::top/lef/$c.lef $d/committed.txt] code out
    check {$code == 0 && [string match "*CLASS CORE SPACER ;*" [slurp $::top/lef/$c.lef]]} "the committed LEF of $c:\n$out"
    spit $d/$c.lef [string map {"CLASS CORE SPACER ;" "CLASS CORE ;"} [slurp $::top/lef/$c.lef]]
    lassign [tapfill::lef_check $c $d/$c.lef $d/$c.txt] code out
    check {$code != 0 && [string match "*CLASS is 'CORE', not 'CORE SPACER'*" $out]} "a filler of CLASS CORE passed:\n$out"
    spit $d/exg_inv_2.lef [string map {"CLASS CORE ;" "CLASS CORE SPACER ;"} [slurp $::top/lef/exg_inv_2.lef]]
    lassign [tapfill::lef_check exg_inv_2 $d/exg_inv_2.lef $d/exg_inv_2.txt] code out
    check {$code != 0 && [string match "*CLASS is 'CORE SPACER', not 'CORE'*" $out]} "a logic cell of CLASS CORE SPACER passed:\n$out"
}

# ---- Liberty, Verilog, datasheet: regenerated views equal the committed ones; the Liberty is a
# filler's (no pin, is_filler_cell, dont_use, the LEF's area; its supply pins are held by
# scripts/supply_check.tcl, tests/test_char.tcl char_liberty_supply_*) and OpenSTA reads it;
# a Verilog model with a port fails its check ----
foreach c $tapfill::cells {
    test tapfill_views_$c [list apply {{c} {
        foreach k {tt ss} {
            make_ok char C=$c CORNER=$k
            set l [liberty::read $::top/lib/exg_$k/$c.lib]
            set a [dict get $l cells $c attrs]
            check {[dict get $l cells $c pins] eq {}} "$c $k: the Liberty has pins"
            foreach {key want} {is_filler_cell true dont_use true dont_touch true cell_footprint exg_tap_fill} {
                check {[dict get $a $key] eq $want} "$c $k: $key is [dict get $a $key]"
            }
            check {[dict get $a cell_leakage_power] == 0} "$c $k: leakage [dict get $a cell_leakage_power]"
            regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} [slurp $::top/lef/$c.lef] -> w h
            check {abs([dict get $a area] - $w * $h) < 1e-6} "$c $k: area [dict get $a area], LEF $w x $h"
        }
        set d [rundir tapfill_views_$c]
        spit $d/sta.tcl "read_liberty $::top/lib/exg_tt/$c.lib\nreport_lib_cell $c\n"
        set out [sh sta -no_init -no_splash -exit $d/sta.tcl]
        check {[string match "*Cell $c*VDD power*VSS ground*" $out]} "OpenSTA did not read $c:\n$out"
        sh tclsh $::top/scripts/verilog.tcl -check $c $::top/verilog/$c.v
        spit $d/$c.v [string map [list "module $c ()" "module $c (VDD)"] [slurp $::top/verilog/$c.v]]
        lassign [sh_status tclsh $::top/scripts/verilog.tcl -check $c $d/$c.v] code out
        check {$code != 0 && [string match "*ports (VDD)*" $out]} "a filler model with a port passed:\n$out"
        make_ok datasheet C=$c
    }} $c]
}

# ---- the datasheet's "ours / kit" column (issue 22; datasheet_ratio_fails, tests/lib.tcl): the
# committed page's ratios are ours / kit of their rows, and the page with them written kit / ours
# fails. Read from doc/ only, no build ----
foreach c $tapfill::cells {
    test tapfill_ratios_$c [list apply {{c} {
        set page doc/$c.md
        set text [slurp [file join $::top $page]]
        set fails [datasheet_ratio_fails $page $text]
        check {![llength $fails]} "the committed page's ratios:\n[join $fails \n]"
        datasheet_ratio_caught $page $text [datasheet_inverted $text]
    }} $c]
}
