# LVS gates, per cell: each cell of netlist/cells.tsv passes both paths, with its ntap1 devices
# paired on the kit path (a filler on its LVS bench, scripts/lvs.tcl, with the bench's probe ptap1).
# Each damaged copy in tests/cases/lvs_cases.tsv (a row names its cell; test lvs_<cell>_<case>) fails
# on the kit path (run_lvs.py read through its cross-reference), and on netgen too where the row says
# "both"; a "kit" row must pass netgen, which shows what netgen cannot see (tests/unmet.tsv); a "none"
# row (a case just inside a limit, or an edit that is no fault) must pass both; an "ambiguous" row
# must fail both for an ambiguous pairing alone (kit: MatchWithWarning pairs, deck and everything
# else matching; netgen: a broken symmetry, the final result unique). Every row also states
# how the damaged layout's extracted netlists differ from the clean cell's (column change), so that a
# mutation that damages nothing, or something else than it claims, fails the test.

# The number of ntap1 lines in a CDL: the kit LVS must pair that many ntap1 devices.
proc lvs_ntap1_count {cdl} {
    return [llength [regexp -all -inline -line {^R\S*\s+\S+\s+\S+\s+ntap1\s} [slurp $cdl]]]
}

foreach cell [exg::cells] {
    test lvs_${cell}_clean [list apply {{cell} {
        # this session's main job ran the same make lvs and passed it: its report stands
        if {![session_signoff_ok $cell lvs]} { make_ok lvs C=$cell }
        set r [slurp $::top/build/lvs/$cell/lvs_report.txt]
        check {[string match "*kit LVS cross-reference: PASS*" $r]} "kit LVS not clean:\n$r"
        set n [lvs_ntap1_count $::top/netlist/$cell.cdl]
        if {[exg::is_filler $cell]} {
            # a filler has no device of its own: the bench pairs its ntap1 (if any) and the probe
            set want [expr {$n ? "ntap1 $n, ptap1 1" : "ptap1 1"}]
            check {[regexp "device pairs by class: $want\n" $r]} "the kit did not pair the bench's devices ($want):\n$r"
        } elseif {$n > 0} {
            check {[regexp "device pairs by class: \[^\n\]*ntap1 $n\[,\n\]" $r]} "the kit LVS paired not $n ntap1:\n$r"
        }
        check {[string match "*netgen: Final result: Circuits match uniquely.*" $r]} "netgen not clean:\n$r"
    }} $cell]
}

# The CDL transform for netgen: ntap1 lines removed and their WELL joined to TIE, a WELL on a port refused.
test lvs_cdl_join_ntap1 {
    set d [rundir lvs_cdl_join]
    sh tclsh $::top/scripts/cdl_join_ntap1.tcl $::top/netlist/exg_inv_2.cdl $d/joined.cdl
    set t [slurp $d/joined.cdl]
    check {[string match "\\**" $t]} "the joined CDL does not start with a comment line"
    check {![regexp -line {^R\S* .*ntap1} $t]} "an ntap1 line is left:\n$t"
    check {[regexp -line {^MP0 Y A VDD VDD sg13_lv_pmos} $t]} "the PMOS bulk is not joined to VDD:\n$t"
    check {[regexp -line {^MN0 Y A VSS VSS sg13_lv_nmos w=1.44u} $t]} "another line changed:\n$t"
    spit $d/port.cdl "* well on a port\n.SUBCKT c A W VDD\nMP0 A A VDD W sg13_lv_pmos w=1u l=0.13u\nR0 VDD W ntap1 A=1p P=4u\n.ENDS\n"
    lassign [sh_status tclsh $::top/scripts/cdl_join_ntap1.tcl $d/port.cdl $d/port_joined.cdl] code out
    check {$code != 0 && [string match "*would short two ports*" $out]} "a WELL on a port was joined: $out"
}

# Apply the edits of one case row to copies of CELL's layout and CDL in run folder d. Every
# text edit must change a line and every Magic edit the file: an edit that misses leaves an
# undamaged copy. Returns the GDS ops.
proc lvs_case_inputs {d edits cell} {
    file mkdir $d/layout
    set mag $d/layout/$cell.mag
    set cdl $d/$cell.cdl
    file copy -force $::top/layout/$cell.mag $mag
    file copy -force $::top/netlist/$cell.cdl $cdl
    set magic {}
    set gds {}
    foreach e [split $edits ";"] {
        set w [string trim $e]
        if {$w eq ""} continue
        switch -- [lindex $w 0] {
            magic { lappend magic "box [lrange $w 1 4]" "[lindex $w 5] [lrange $w 6 end]" }
            mag - cdl {
                set f [expr {[lindex $w 0] eq "mag" ? $mag : $cdl}]
                set rest [string trim [string range $w [string length [lindex $w 0]] end]]
                if {[lindex $w 0] eq "cdl" && [lindex $w 1] eq "add"} {
                    # a device line for the cell: before the .ENDS of its subcircuit
                    set line [string trim [string range $rest 3 end]]
                    set t [slurp $f]
                    if {![regexp -indices -nocase -line "^\\.ENDS\\s*$" $t m]} { error "edit '$e': no .ENDS in [file tail $f]" }
                    spit $f [string replace $t [lindex $m 0] [lindex $m 0] "$line\n."]
                    continue
                }
                if {![regexp {^s/(.*)/(.*)/$} $rest -> old new]} { error "bad edit $e" }
                set lines {}
                set hits 0
                foreach l [split [slurp $f] \n] {
                    set n [regsub -- $old $l $new l2]
                    incr hits $n
                    lappend lines $l2
                }
                if {$hits == 0} { error "edit '$e' matches no line of [file tail $f]" }
                spit $f [join $lines \n]
            }
            gds { lappend gds [lrange $w 1 end] }
            default { error "unknown edit $e" }
        }
    }
    if {[llength $magic]} {
        set before [slurp $mag]
        spit $d/edit.tcl "load $mag\n[join $magic \n]\nsave $mag\nquit -noprompt\n"
        sh magic -dnull -noconsole -rcfile [sh tclsh $::top/scripts/kit.tcl path magicrc] $d/edit.tcl
        if {[slurp $mag] eq $before} { error "the Magic edits left [file tail $mag] unchanged" }
    }
    return [join $gds "; "]
}

# Devices, nets, and the ports and device lines (comments dropped) of the cell's subcircuit in a
# SPICE netlist: the kit's extracted .cir or Magic's LVS netlist.
proc lvs_netlist_summary {file cell} {
    set cards {}
    foreach line [split [slurp $file] \n] {
        if {[string match "+*" $line] && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    set inside 0
    set devices {}
    set ports {}
    set nets [dict create]
    foreach c $cards {
        set w [regexp -all -inline {\S+} $c]
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt" && [lindex $w 1] eq $cell} {
            set inside 1
            set ports [lsort [lrange $w 2 end]]
            foreach p $ports { dict set nets $p 1 }
            continue
        }
        if {!$inside || $key eq "" || [string match {[*.]*} $key]} {
            if {[string match .ends* $key]} { set inside 0 }
            continue
        }
        lappend devices $c
        # nodes: the tokens before the model name (the last one without "=")
        set plain [lmap t [lrange $w 1 end] { if {[string match *=* $t]} continue; set t }]
        foreach n [lrange $plain 0 end-1] { dict set nets $n 1 }
    }
    return [dict create devices [llength $devices] nets [dict size $nets] text [list $ports [lsort $devices]]]
}

# Build a copy of CELL with the row's edits in folder d and run both LVS paths on it: the cell
# itself, or a filler's LVS bench (what scripts/lvs.tcl compares for it; gds edits go to the bench).
# Returns {code report kit_summary magic_summary}.
proc lvs_case_run {d cell edits} {
    set gds_ops [lvs_case_inputs $d $edits $cell]
    # no parasitic extraction: not needed here, and Magic's extresist crashes on a VDD-VSS short
    sh env EXG_NO_PEX=1 make -C $::top --no-print-directory BUILD=$d/build LAYOUT=$d/layout $d/build/$cell/cell.done
    set filler [exg::is_filler $cell]
    set top [expr {$filler ? "${cell}_lvs_bench" : $cell}]
    set gds $d/build/$cell/$top.gds
    if {$gds_ops ne ""} {
        sh {*}[kit::kpy] $::top/tests/cases/mutate_gds.py -rd src=$gds -rd dst=$d/damaged.gds \
            -rd cell=$top -rd ops=$gds_ops
        set gds $d/damaged.gds
    }
    lassign [sh_status tclsh $::top/scripts/lvs.tcl $cell $d/lvs [expr {$filler ? "-bench-gds" : "-gds"}] $gds \
        -spice $d/build/$cell/${cell}_lvs.spice -cdl $d/$cell.cdl] code out
    # the kit names its extracted netlist after the GDS file (damaged_extracted.cir for a gds edit)
    set kit_cir [glob -nocomplain -directory $d/lvs/kit *_extracted.cir]
    if {[llength $kit_cir] != 1} { error "the kit LVS wrote no extracted netlist in $d/lvs/kit:\n$out" }
    set magic_net $d/build/$cell/[expr {$filler ? "$top.spice" : "${cell}_lvs.spice"}]
    return [list $code [slurp $d/lvs/lvs_report.txt] [lvs_netlist_summary $kit_cir $top] \
        [lvs_netlist_summary $magic_net $top]]
}

# The clean cell through the same steps, once per cell and test run: what each row's change is
# measured against. It must pass both paths, or no case of that cell means anything.
# The main job's run of this session stands for it when it passed the cell's lvs step: the same
# layout, Magic script and kit LVS (its build/<cell> and build/lvs/<cell>).
proc lvs_baseline {cell} {
    if {![info exists ::lvs_baseline($cell)]} {
        set top [expr {[exg::is_filler $cell] ? "${cell}_lvs_bench" : $cell}]
        set cir [glob -nocomplain -directory [file join $::top build lvs $cell kit] *_extracted.cir]
        set net [file join $::top build $cell [expr {[exg::is_filler $cell] ? "$top.spice" : "${cell}_lvs.spice"}]]
        if {[session_signoff_ok $cell lvs] && [llength $cir] == 1 && [file exists $net]} {
            set ::lvs_baseline($cell) [list [lvs_netlist_summary [lindex $cir 0] $top] [lvs_netlist_summary $net $top]]
        } else {
            set d [rundir lvs_${cell}_baseline]
            lassign [lvs_case_run $d $cell ""] code r kit magic
            if {$code != 0} { error "the clean $cell fails LVS in the case set-up ($d):\n$r" }
            set ::lvs_baseline($cell) [list $kit $magic]
        }
    }
    return $::lvs_baseline($cell)
}

# One path's change against the row: "=" (the extracted netlist is the clean one's) or "D/N" (it
# differs, with D more devices and N more nets, each signed). Returns what is wrong, or "".
proc lvs_change_fault {path want now clean} {
    set same [expr {[dict get $now text] eq [dict get $clean text]}]
    set got [format %+d/%+d [expr {[dict get $now devices] - [dict get $clean devices]}] \
        [expr {[dict get $now nets] - [dict get $clean nets]}]]
    if {$want eq "="} {
        return [expr {$same ? "" : "$path: the extracted netlist changed ($got), the row says it does not"}]
    }
    if {![regexp {^([+-]?\d+)/([+-]?\d+)$} $want -> dd dn]} { error "bad change '$want' for $path" }
    if {$same} { return "$path: the mutation left the extracted netlist as it was" }
    if {$got ne [format %+d/%+d $dd $dn]} { return "$path: devices/nets changed by $got, the row says $want" }
    return ""
}

set lvs_case_names {}
foreach line [split [slurp [file join $::top tests cases lvs_cases.tsv]] \n] {
    if {[string trim $line] eq "" || [string match #* $line]} continue
    lassign [split $line \t] cell name fails edits change
    if {$cell ni [exg::cells]} { error "lvs_cases.tsv: row $name: cell '$cell' is not in netlist/cells.tsv" }
    if {$fails ni {both kit none ambiguous}} { error "lvs_cases.tsv: row $cell $name: fails is '$fails', not both, kit, none or ambiguous" }
    if {![regexp {^kit (\S+), magic (\S+)$} $change -> kit_change magic_change]} {
        error "lvs_cases.tsv: row $cell $name: change is '$change', not 'kit <D/N|=>, magic <D/N|=>'"
    }
    if {$name eq "clean" || "$cell $name" in $lvs_case_names} { error "lvs_cases.tsv: row $cell $name: name used twice" }
    lappend lvs_case_names "$cell $name"
    test lvs_${cell}_$name [list apply {{cell name fails edits kit_change magic_change} {
        lassign [lvs_baseline $cell] kit_clean magic_clean
        set d [rundir lvs_${cell}_$name]
        lassign [lvs_case_run $d $cell $edits] code r kit magic
        set wrong [lmap f [list [lvs_change_fault "kit extraction" $kit_change $kit $kit_clean] \
            [lvs_change_fault "Magic extraction" $magic_change $magic $magic_clean]] { if {$f eq ""} continue; set f }]
        check {[llength $wrong] == 0} [join $wrong "; "]
        set kit_failed [expr {![string match "*kit LVS cross-reference: PASS*" $r] || ![regexp -line {^kit path: PASS$} $r]}]
        set netgen_failed [expr {![string match "*netgen: Final result: Circuits match uniquely.*" $r]
               || [string match "*netgen: property errors*" $r] || [string match "*netgen: pins differ*" $r]
               || [string match "*netgen CDL: *" $r] || [string match "*netgen: * not empty*" $r]
               || [string match "*netgen: ambiguous pairing*" $r] || ![regexp -line {^netgen path: PASS$} $r]}]
        if {$fails eq "none"} {
            check {$code == 0 && !$kit_failed && !$netgen_failed} "a copy that must pass failed LVS:\n$r"
            return
        }
        check {$code != 0} "damaged copy passed LVS:\n$r"
        check {[string match "*kit LVS cross-reference: FAIL*" $r]} "kit LVS did not fail:\n$r"
        if {$fails eq "ambiguous"} {
            # both paths fail, and for the ambiguity alone: the kit's deck says match and every
            # failed pair is MatchWithWarning; netgen's final result is a unique match and its only
            # finding the symmetry it broke
            check {[string match "*kit deck verdict: match*" $r]} "the kit deck did not match (the case is not only ambiguous):\n$r"
            set kit_fails [regexp -all -inline -line {^\s*FAIL .*$} $r]
            check {[llength $kit_fails] > 0 && [llength [lsearch -all -not -glob $kit_fails "*MatchWithWarning (ambiguous)"]] == 0} \
                "the kit path did not fail for ambiguous pairs alone:\n$r"
            check {[regexp -line {^netgen path: FAIL \(1 finding\(s\)\)$} $r] && [string match "*netgen: ambiguous pairing*" $r]
                   && [string match "*netgen: Final result: Circuits match uniquely.*" $r]} "netgen did not fail for the ambiguity alone:\n$r"
            return
        }
        if {$fails eq "both"} {
            check {$netgen_failed} "netgen did not fail:\n$r"
        } else {
            check {!$netgen_failed} "netgen failed on a fault it is not meant to see (update lvs_cases.tsv and tests/unmet.tsv):\n$r"
        }
    }} $cell $name $fails $edits $kit_change $magic_change]
}

# Every cell has its damage cases.
test lvs_cases_cover_every_cell {
    set have [lsort -unique [lmap c $::lvs_case_names { lindex $c 0 }]]
    set missing [lmap c [exg::cells] { if {$c in $have} continue; set c }]
    check {[llength $missing] == 0} "no rows in tests/cases/lvs_cases.tsv for: $missing"
}
