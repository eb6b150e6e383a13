# LVS gates: the real cell passes both paths; each damaged copy in tests/cases/lvs_cases.tsv fails
# on both paths (kit run_lvs.py read through its cross-reference, and netgen).

test lvs_exg_inv_2_clean {
    make_ok lvs C=exg_inv_2
    set r [slurp $::top/build/lvs/exg_inv_2/lvs_report.txt]
    check {[string match "*kit LVS cross-reference: PASS*" $r]} "kit LVS not clean:\n$r"
    check {[string match "*netgen: Final result: Circuits match uniquely.*" $r]} "netgen not clean:\n$r"
}

# Apply the edits of one case row to copies of the layout and the CDL in run folder d.
proc lvs_case_inputs {d edits} {
    file mkdir $d/layout
    file copy -force $::top/layout/exg_inv_2.mag $d/layout/exg_inv_2.mag
    file copy -force $::top/netlist/exg_inv_2.cdl $d/exg_inv_2.cdl
    set magic {}
    foreach e [split $edits ";"] {
        set w [string trim $e]
        switch -- [lindex $w 0] {
            magic { lappend magic "box [lrange $w 1 4]" "[lindex $w 5] [lrange $w 6 end]" }
            mag - cdl {
                set f [expr {[lindex $w 0] eq "mag" ? "$d/layout/exg_inv_2.mag" : "$d/exg_inv_2.cdl"}]
                set rest [string trim [string range $w [string length [lindex $w 0]] end]]
                if {![regexp {^s/(.*)/(.*)/$} $rest -> old new]} { error "bad edit $e" }
                set lines {}
                foreach l [split [slurp $f] \n] { lappend lines [regsub -- $old $l $new] }
                spit $f [join $lines \n]
            }
            default { error "unknown edit $e" }
        }
    }
    if {[llength $magic]} {
        spit $d/edit.tcl "load $d/layout/exg_inv_2.mag\n[join $magic \n]\nsave $d/layout/exg_inv_2.mag\nquit -noprompt\n"
        sh magic -dnull -noconsole -rcfile [sh tclsh $::top/scripts/kit.tcl path magicrc] $d/edit.tcl
    }
}

foreach line [split [slurp [file join $::top tests cases lvs_cases.tsv]] \n] {
    if {[string trim $line] eq "" || [string match #* $line]} continue
    lassign [split $line \t] name edits
    test lvs_case_$name [list apply {{name edits} {
        set d [rundir lvs_$name]
        lvs_case_inputs $d $edits
        make_ok BUILD=$d/build LAYOUT=$d/layout $d/build/exg_inv_2/cell.done
        lassign [sh_status tclsh $::top/scripts/lvs.tcl exg_inv_2 $d/lvs -gds $d/build/exg_inv_2/exg_inv_2.gds \
            -spice $d/build/exg_inv_2/exg_inv_2_lvs.spice -cdl $d/exg_inv_2.cdl] code out
        set r [slurp $d/lvs/lvs_report.txt]
        check {$code != 0} "damaged copy passed LVS:\n$r"
        check {[string match "*kit LVS cross-reference: FAIL*" $r]} "kit LVS did not fail:\n$r"
        check {![string match "*netgen: Final result: Circuits match uniquely.*" $r]
               || [string match "*netgen: property errors*" $r]
               || [string match "*netgen: pins differ*" $r]} "netgen did not fail:\n$r"
    }} $name $edits]
}
