# drc.tcl -- DRC of one cell: the kit's deck on the cell and an abutment array, the own deck on the cell.
#
#   tclsh scripts/drc.tcl CELL OUTDIR ?-gds F? ?-deck kit|own|both?
#
# 1. scripts/abut_array.py batches the cell alone and the abutment array (itself R0/MY/MX/R180,
#    kit cells on both sides in both row parities, read from the kit at run time) into one GDS;
#    the kit's run_drc.py --no_density must report zero (counted from its .lyrdb, not its exit code).
# 2. rules/exg_rules.drc (the project's own template rules) on the cell's GDS must report zero.
# 3. scripts/kit_xor.py: the cell equals no kit cell in Activ, GatPoly and Metal1 (any orientation).
# Writes OUTDIR/drc_report.txt; exit 0 when both are clean.
set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
source [file join $here kit.tcl]

lassign $argv cell out
if {$cell eq "" || $out eq ""} { puts stderr "usage: tclsh scripts/drc.tcl CELL OUTDIR ?-gds F? ?-deck kit|own|both?"; exit 2 }
set opts [dict create -gds [file join $top build $cell $cell.gds] -deck both]
foreach {k v} [lrange $argv 2 end] { dict set opts $k $v }
set gds [file normalize [dict get $opts -gds]]
set deck [dict get $opts -deck]
set drc_py [kit::path drc]
set kitgds [kit::path stdgds]
if {![file exists $gds]} { puts stderr "drc.tcl: missing $gds (run make cell C=$cell)"; exit 1 }
# kit cells that meet ours at the row edges (see abut_array.py)
set neighbours {sg13g2_inv_2 sg13g2_nand2_1}
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

file delete -force $out
file mkdir $out
set report {}
set failed 0
proc note {msg} { global report; lappend report $msg; puts "drc.tcl: $msg" }
proc slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }

# Violations in a KLayout report database, as a dict rule -> count. Read by element, not position.
proc lyrdb_counts {file} {
    set counts [dict create]
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} [slurp $file]] {
        if {[regexp {<category>'?([^<']*)'?</category>} $item -> rule]} { dict incr counts $rule }
    }
    return $counts
}

proc judge {label file} {
    global failed
    if {![file exists $file]} { note "$label: no report database" ; incr failed ; return }
    set counts [lyrdb_counts $file]
    set total 0
    dict for {rule n} $counts { incr total $n ; note "  $label $rule: $n" }
    note "$label: $total violation(s)"
    if {$total > 0} { incr failed }
}

if {$deck in {kit both}} {
    note "abutment array for $cell with [join $neighbours {, }] -> $out/${cell}_drc.gds"
    exec klayout -b -r [file join $here abut_array.py] -rd cell=$cell -rd cellgds=$gds -rd kitgds=$kitgds \
        -rd kitcells=$neighbours -rd dst=$out/${cell}_drc.gds 2>@1
    note "kit run_drc.py --no_density on ${cell}_drc (run folder $out/kit)"
    set code [catch {exec $python $drc_py --path=$out/${cell}_drc.gds --topcell=${cell}_drc \
        --run_dir=$out/kit --no_density > $out/kit_run_drc.log 2>@1} msg]
    set db [lindex [glob -nocomplain -directory $out/kit *_full.lyrdb] 0]
    judge "kit DRC" $db
    if {$code && $db ne "" && [dict size [lyrdb_counts $db]] == 0} {
        note "run_drc.py failed without violations: [string range $msg 0 300]" ; incr failed
    }
}
if {$deck in {own both}} {
    note "own deck rules/exg_rules.drc on $gds"
    exec klayout -b -r [file join $top rules exg_rules.drc] -rd input=$gds -rd topcell=$cell \
        -rd report=$out/own.lyrdb 2>@1
    judge "own deck" $out/own.lyrdb
}
if {$deck eq "both"} {
    set code [catch {exec klayout -b -r [file join $here kit_xor.py] -rd gds=$gds -rd kitgds=$kitgds \
        -rd report=$out/kit_xor.txt 2>@1} msg]
    note [lindex [split [string trim $msg] \n] end]
    if {$code} { incr failed }
}
note [expr {$failed ? "DRC $cell: FAIL" : "DRC $cell: PASS (kit deck on cell + array, own deck, kit XOR)"}]
set h [open $out/drc_report.txt w] ; puts $h [join $report \n] ; close $h
puts "drc.tcl: report $out/drc_report.txt"
exit [expr {$failed ? 1 : 0}]
