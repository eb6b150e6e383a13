# lvs.tcl -- LVS of one cell on both paths, each read strictly.
#
#   tclsh scripts/lvs.tcl CELL OUTDIR ?-gds F? ?-spice F? ?-cdl F? ?-mode flat|deep? ?-bench-gds F? ?-bench-spice F?
#
# -mode is the kit LVS run mode (default flat, the cell-level gate; deep keeps hierarchy as the
# block's LVS does).
# 1. the kit's run_lvs.py (KLayout) on the GDS against the CDL; verdict from the deck log AND the
#    cross-reference (scripts/lvsdb_check.py): every device and net paired as Match (MatchWithWarning,
#    an ambiguous pairing, fails), pins paired, no logged mismatch. Never --ignore_top_ports_mismatch.
# 2. netgen with the kit's setup on Magic's LVS netlist against the same CDL with each ntap1 joined
#    (scripts/cdl_join_ntap1.tcl writes it into the run folder: Magic extracts no ntap1 without
#    nBuLay, so the ring ties the NWell straight to VDD there); verdict from "Final result" AND the
#    -json file (no bad nets, bad elements, pin or property differences) AND no symmetry left
#    unresolved ("Netlists match with N symmetries": an ambiguous pairing fails, as on the kit path).
# Each path's verdict is a line of the report ("kit path: PASS", "netgen path: FAIL (n finding(s))").
# Both tools exit 0 on a mismatch; only these readings count. Exit 0 when both pass.
# A filler (exg::is_filler) is compared on its LVS bench instead (scripts/cell.tcl, lvs_bench: the
# cell flattened and a probe ptap1 on a pin PROBE whose WELL terminal is the substrate, VSS only
# through the cell's tie strips): GDS <gds folder>/CELL_lvs_bench.gds, Magic netlist <spice
# folder>/CELL_lvs_bench.spice (or -bench-gds, -bench-spice), and a bench CDL written here per tool: netlist/CELL.cdl (netgen: with
# each ntap1 joined) instantiated once, beside the probe's line. The same readings judge the bench.
set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
source [file join $here kit.tcl]
source [file join $here library.tcl]
package require json

lassign $argv cell out
if {$cell eq "" || $out eq ""} { puts stderr "usage: tclsh scripts/lvs.tcl CELL OUTDIR ?-gds F? ?-spice F? ?-cdl F? ?-mode flat|deep? ?-bench-gds F? ?-bench-spice F?"; exit 2 }
set opts [dict create -gds [file join $top build $cell $cell.gds] \
                      -spice [file join $top build $cell ${cell}_lvs.spice] \
                      -cdl [file join $top netlist $cell.cdl] -mode flat -bench-gds "" -bench-spice ""]
foreach {k v} [lrange $argv 2 end] { dict set opts $k [expr {$k eq "-mode" ? $v : [file normalize $v]}] }
if {[dict get $opts -mode] ni {flat deep}} { puts stderr "lvs.tcl: -mode is flat or deep"; exit 2 }
set lvs_py [kit::path lvs]
set netgen_setup [kit::path netgen]
# the circuit compared: the cell, or a filler's bench
set filler [exg::is_filler $cell]
set compared [expr {$filler ? "${cell}_lvs_bench" : $cell}]
if {$filler} {
    foreach {k b ext} {-gds -bench-gds .gds -spice -bench-spice .spice} {
        dict set opts $k [expr {[dict get $opts $b] ne "" ? [dict get $opts $b] : [file join [file dirname [dict get $opts $k]] $compared$ext]}]
    }
}
foreach k {-gds -spice -cdl} {
    if {![file exists [dict get $opts $k]]} { puts stderr "lvs.tcl: missing [dict get $opts $k] (run make cell C=$cell)"; exit 1 }
}
file delete -force $out
file mkdir $out
# The probe's card in each tool's form: the kit's reader takes an R card with the tie's Activ area
# and perimeter (a 0.50 um square: A 0.25 um2, P 2 um); netgen compares Magic's card for the same pad
# (kit tech), a subcircuit call with l = w = 0.5 um, its perimeter and area, and r = 195 ohm.
proc bench_cdl {cell cdl_in file card} {
    set h [open $file w]
    puts $h "* ${cell}_lvs_bench: $cdl_in instantiated once beside a probe ptap1 (scripts/lvs.tcl, scripts/cell.tcl lvs_bench)"
    puts $h ".INCLUDE \"$cdl_in\""
    puts $h ".SUBCKT ${cell}_lvs_bench VDD VSS PROBE"
    puts $h "X0 VDD VSS $cell"
    puts $h $card
    puts $h ".ENDS"
    close $h
}
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set report {}
set failed 0
proc note {msg} { global report; lappend report $msg; puts "lvs.tcl: $msg" }
proc slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }

set kitf 0
# --- 1. kit LVS ------------------------------------------------------------------------------
set kit_cdl [dict get $opts -cdl]
if {$filler} {
    set kit_cdl $out/$compared.cdl
    bench_cdl $cell [dict get $opts -cdl] $kit_cdl "RP PROBE VSS ptap1 A=0.25p P=2u"
    note "filler: LVS bench $compared (the cell and a probe ptap1 whose WELL is the substrate); kit CDL $kit_cdl"
}
note "kit run_lvs.py --run_mode=[dict get $opts -mode] on [dict get $opts -gds] (run folder $out/kit)"
set code [catch {exec $python $lvs_py --layout=[dict get $opts -gds] --netlist=$kit_cdl \
    --topcell=$compared --run_dir=$out/kit --run_mode=[dict get $opts -mode] > $out/kit_run_lvs.log 2>@1} msg]
if {$code} { note "run_lvs.py stopped: [string range $msg 0 300]"; incr kitf }
set decklog [lindex [glob -nocomplain -directory $out/kit *.log] 0]
set verdict "no deck log"
foreach f [glob -nocomplain -directory $out/kit *.log] {
    set t [slurp $f]
    if {[string match "*Congratulations! Netlists match.*" $t]} { set verdict match }
    if {[string match "*ERROR : Netlists don't match*" $t]} { set verdict mismatch ; break }
}
note "kit deck verdict: $verdict"
if {$verdict ne "match"} { incr kitf }
set lvsdb [lindex [glob -nocomplain -directory $out/kit *.lvsdb] 0]
if {$lvsdb eq ""} {
    note "kit LVS wrote no .lvsdb" ; incr kitf
} else {
    set code [catch {exec {*}[kit::kpy] [file join $here lvsdb_check.py] -rd lvsdb=$lvsdb -rd cell=$compared \
        -rd report=$out/kit_xref.txt 2>@1} msg]
    foreach line [split [string trim $msg] \n] { if {$line ne "child process exited abnormally"} { note "  $line" } }
    if {$code} { incr kitf }
}

note "kit path: [expr {$kitf ? "FAIL ($kitf finding(s))" : "PASS"}]"

set ngf 0
# --- 2. netgen -------------------------------------------------------------------------------
note "netgen on [dict get $opts -spice] (run folder $out/netgen)"
file mkdir $out/netgen
set netgen_cdl $out/netgen/$cell.cdl
if {[catch {exec tclsh [file join $here cdl_join_ntap1.tcl] [dict get $opts -cdl] $netgen_cdl} msg]} {
    note "netgen CDL: [string trim $msg]" ; incr ngf
}
if {[file exists $netgen_cdl]} { note "netgen CDL $netgen_cdl: [string trimleft [lindex [split [slurp $netgen_cdl] \n] 1] {* }]" }
if {$filler && [file exists $netgen_cdl]} {
    set joined $netgen_cdl
    set netgen_cdl $out/netgen/$compared.cdl
    bench_cdl $cell $joined $netgen_cdl "XP PROBE VSS ptap1 l=0.5u w=0.5u perim=2u a=0.25p r=195"
}
set code [catch {exec netgen -batch lvs "[dict get $opts -spice] $compared" "$netgen_cdl $compared" \
    $netgen_setup $out/netgen/netgen.rpt -json > $out/netgen/netgen.log 2>@1} msg]
set rpt [expr {[file exists $out/netgen/netgen.rpt] ? [slurp $out/netgen/netgen.rpt] : ""}]
set final [regexp -all -inline {Final result: [^\n]*} $rpt]
note "netgen: [expr {$final eq {} ? {no final result} : [lindex $final end]}]"
if {[llength $final] == 0 || ![string match "*Circuits match uniquely.*" [lindex $final end]]} { incr ngf }
# An ambiguous pairing: netgen breaks a symmetry it could not resolve by property or pin name
# ("Netlists match with N symmetries", a floating device's interchangeable terminals, say) and its
# final result still reads "Circuits match uniquely". Every net must pair uniquely: a fail.
foreach sym [regexp -all -inline {Netlists match with \d+ symmetr\w*} $rpt] {
    note "netgen: ambiguous pairing: $sym (a net or device paired only by breaking a symmetry)" ; incr ngf
}
if {[regexp {Property errors were found} $rpt]} { note "netgen: property errors" ; incr ngf }
set jf $out/netgen/netgen.json
if {![file exists $jf]} {
    note "netgen wrote no JSON" ; incr ngf
} else {
    foreach c [json::json2dict [slurp $jf]] {
        if {![dict exists $c name] || [lindex [dict get $c name] 0] ne $compared} continue
        foreach k {badnets badelements properties} {
            if {[dict exists $c $k] && [llength [dict get $c $k]] > 0} { note "netgen: $k not empty" ; incr ngf }
        }
        lassign [dict get $c pins] p1 p2
        if {[lsort $p1] ne [lsort $p2] || "" in $p1} { note "netgen: pins differ: {$p1} vs {$p2}" ; incr ngf }
        lassign [dict get $c devices] d1 d2
        note "netgen: devices [join [lmap d $d1 {join $d :}] { }] / [join [lmap d $d2 {join $d :}] { }]"
    }
}

note "netgen path: [expr {$ngf ? "FAIL ($ngf finding(s))" : "PASS"}]"
set failed [expr {$failed + $kitf + $ngf}]

note [expr {$failed ? "LVS $cell: FAIL ($failed finding(s))" : "LVS $cell: PASS (kit LVS and netgen)"}]
set h [open $out/lvs_report.txt w] ; puts $h [join $report \n] ; close $h
puts "lvs.tcl: report $out/lvs_report.txt"
exit [expr {$failed ? 1 : 0}]
