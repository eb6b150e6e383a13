# drc.tcl -- DRC of one cell or of the whole library in one run of each deck.
#
#   tclsh scripts/drc.tcl CELLS OUTDIR ?-gds FILES? ?-build DIR? ?-deck kit|own|both?
#
# CELLS is one cell name or a list of them (`make drc` with no C gives every cell of layout/).
# Each cell's GDS is DIR/<cell>/<cell>.gds (DIR: -build, default build/), or the matching entry
# of -gds (a list as long as CELLS).
# 1. scripts/abut_array.py puts every cell alone and each cell's abutment array (itself
#    R0/MY/MX/R180, kit cells on both sides in both row parities, read from the kit at run time)
#    into one GDS; the kit's run_drc.py --no_density runs once on all of it and must report zero
#    (counted from its .lyrdb, not its exit code).
# 2. rules/exg_rules.drc (the project's own template rules) runs once on the cells alone (the
#    GDS's <top>_cells) and must report zero.
# 3. scripts/kit_xor.py: no cell of CELLS equals a kit cell in Activ, GatPoly and Metal1 (any
#    orientation); a cell of CELLS missing from the GDS, or no comparison at all, is a fail.
# Before the kit deck runs, scripts/drc_array_check.py (written apart from abut_array.py) reads the
# GDS and confirms each cell's abutment array is in what the deck is given: a cell whose array is
# missing or not as described fails, so "cell + array" is said only of arrays that were checked.
# Every violation is put on the cell it belongs to (its layout cell, or where it lies, from the
# GDS's regions.tsv), and marked "in the array" when it lies in the array's own geometry (between
# copies, or against a kit cell): a fault that the cell alone does not show. Writes
# OUTDIR/drc_report.txt with one verdict line per cell, "DRC <cell>: PASS|FAIL ...", and exits 0
# when every cell is clean.
set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
source [file join $here kit.tcl]

set usage "usage: tclsh scripts/drc.tcl CELLS OUTDIR ?-gds FILES? ?-build DIR? ?-deck kit|own|both?"
lassign $argv cells out
if {[llength $cells] == 0 || $out eq "" || [llength $argv] % 2} { puts stderr $usage; exit 2 }
set opts [dict create -gds {} -build [file join $top build] -deck both]
foreach {k v} [lrange $argv 2 end] {
    if {![dict exists $opts $k]} { puts stderr $usage; exit 2 }
    dict set opts $k $v
}
set gdsfiles [dict get $opts -gds]
if {$gdsfiles eq ""} {
    set gdsfiles [lmap c $cells { file join [dict get $opts -build] $c $c.gds }]
}
if {[llength $gdsfiles] != [llength $cells]} { puts stderr "drc.tcl: -gds names [llength $gdsfiles] file(s) for [llength $cells] cell(s)"; exit 2 }
set gdsfiles [lmap f $gdsfiles { file normalize $f }]
set deck [dict get $opts -deck]
if {$deck ni {kit own both}} { puts stderr $usage; exit 2 }
set drc_py [kit::path drc]
set kitgds [kit::path stdgds]
foreach c $cells f $gdsfiles {
    if {![file exists $f]} { puts stderr "drc.tcl: missing $f (run make cell C=$c)"; exit 1 }
}
# kit cells that meet ours at the row edges (see abut_array.py)
set neighbours {sg13g2_inv_2 sg13g2_nand2_1}
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
# the GDS's top cell: <cell>_drc for one cell, library_drc for several
set topcell [expr {[llength $cells] == 1 ? "[lindex $cells 0]_drc" : "library_drc"}]
set what [expr {[llength $cells] == 1 ? [lindex $cells 0] : "library ([llength $cells] cells)"}]

file delete -force $out
file mkdir $out
set report {}
proc note {msg} { global report; lappend report $msg; puts "drc.tcl: $msg" }
proc slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }

# per cell: the findings that fail it ("kit M1.b 4", ...); "(no cell)" for what names none
set findings [dict create]
foreach c [concat $cells [list "(no cell)"]] { dict set findings $c {} }
set failed 0
proc finding {cell msg} {
    global findings failed
    dict lappend findings $cell $msg
    incr failed
}

set gds $out/$topcell.gds
set regfile $out/$topcell.regions.tsv
note "one GDS for $what: each cell alone and its abutment array with [join $neighbours {, }] -> $gds"
exec {*}[kit::kpy] [file join $here abut_array.py] -rd cells=$cells -rd cellgds=$gdsfiles -rd top=$topcell \
    -rd kitgds=$kitgds -rd kitcells=$neighbours -rd dst=$gds 2>@1

# regions.tsv: areas of each cell in top coordinates, and the layout cells each cell owns
set areas {}
set owner [dict create]
foreach c $cells { dict set owner $c $c }
foreach line [split [slurp $regfile] \n] {
    if {$line eq "" || [string match #* $line]} continue
    set f [split $line \t]
    if {[lindex $f 1] eq "holds"} {
        dict set owner [lindex $f 2] [lindex $f 0]
    } else {
        lappend areas $f
    }
}

# The cell a violation belongs to, and where: {cell cell|array}. The owner of the layout cell it is
# reported in (deep mode; ":r0", ":m90" etc. name orientation and context variants). "array" when
# that is the array cell or one of its kit cell copies (<cell>__<kit cell>), or when it is the cell
# itself and a point of the violation lies outside the cell's prBoundary (the deck pushes a fault
# between neighbours down into a context variant of the cell; its other side lies in what abuts
# it); the cell alone does not show these. Else the area its first point lies in (10 um margin:
# areas lie 20 um apart).
set cellbox [dict create]
proc owner_of {layoutcell points} {
    global owner areas cellbox
    regsub {:[^:]*$} $layoutcell {} name
    if {[dict exists $owner $name]} {
        set c [dict get $owner $name]
        set where cell
        if {$name eq "${c}_array" || [string match "${c}__*" $name]} { set where array }
        if {$name eq $c && [dict exists $cellbox $c]} {
            lassign [dict get $cellbox $c] x1 y1 x2 y2
            foreach {x y} $points {
                if {$x < $x1 - 0.0005 || $x > $x2 + 0.0005 || $y < $y1 - 0.0005 || $y > $y2 + 0.0005} { set where array }
            }
        }
        return [list $c $where]
    }
    if {![llength $points]} { return [list "(no cell)" cell] }
    lassign $points x y
    foreach a $areas {
        lassign $a c what x1 y1 x2 y2
        if {$x >= $x1 - 10 && $x <= $x2 + 10 && $y >= $y1 - 10 && $y <= $y2 + 10} {
            return [list $c [expr {$what eq "array" ? "array" : "cell"}]]
        }
    }
    return [list "(no cell)" cell]
}

# Violations in a KLayout report database as a dict {rule cell where} -> count. Read by element, not position.
proc lyrdb_counts {file} {
    set counts [dict create]
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} [slurp $file]] {
        if {![regexp {<category>'?([^<']*)'?</category>} $item -> rule]} continue
        set lc ""
        regexp {<cell>([^<]*)</cell>} $item -> lc
        set points {}
        if {[regexp {<value>([^<]*)</value>} $item -> v]} {
            foreach {- x y} [regexp -all -inline {(-?[0-9.eE+-]+),(-?[0-9.eE+-]+)} $v] { lappend points $x $y }
        }
        dict incr counts [list $rule {*}[owner_of $lc $points]]
    }
    return $counts
}

proc judge {label short file} {
    global failed
    if {$file eq "" || ![file exists $file]} { note "$label: no report database"; finding "(no cell)" "$short: no report"; return }
    set counts [lyrdb_counts $file]
    set total 0
    set byrule [dict create]
    dict for {key n} $counts { dict incr byrule [lindex $key 0] $n ; incr total $n }
    dict for {rule n} $byrule { note "  $label $rule: $n" }
    dict for {key n} $counts {
        lassign $key rule c where
        set at [expr {$where eq "array" ? " in the array" : ""}]
        note "  $label $rule in $c$at: $n"
        finding $c "$short $rule $n$at"
    }
    note "$label: $total violation(s)"
}

if {$deck in {kit both}} {
    # the arrays the kit deck is about to check, read back from the GDS
    set code [catch {exec {*}[kit::kpy] [file join $here drc_array_check.py] -rd gds=$gds -rd top=$topcell \
        -rd cells=$cells -rd kitcells=$neighbours 2>@1} msg]
    set seen {}
    foreach line [split [string trim $msg] \n] {
        if {[regexp {^box (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> c x1 y1 x2 y2]} { dict set cellbox $c [list $x1 $y1 $x2 $y2] }
        if {[regexp {^array (\S+): (PASS|FAIL) \((.*)\)$} $line -> c verdict why] && [dict exists $findings $c]} {
            lappend seen $c
            note "abutment array of $c: $verdict ($why)"
            if {$verdict eq "FAIL"} { finding $c "array not checked: $why" }
        }
    }
    foreach c $cells {
        if {$c ni $seen} { finding $c "array not checked: drc_array_check.py said nothing of it" }
    }
    if {$code && [llength $seen] == 0} { finding "(no cell)" "drc_array_check.py failed: [string range $msg 0 300]" }
    note "kit run_drc.py --no_density on $topcell (run folder $out/kit, log $out/kit_run_drc.log)"
    set code [catch {exec $python $drc_py --path=$gds --topcell=$topcell \
        --run_dir=$out/kit --no_density > $out/kit_run_drc.log 2>@1} msg]
    set db [lindex [glob -nocomplain -directory $out/kit *_full.lyrdb] 0]
    judge "kit DRC" kit $db
    if {$code && $db ne "" && [dict size [lyrdb_counts $db]] == 0} {
        note "run_drc.py failed without violations: [string range $msg 0 300]"
        finding "(no cell)" "run_drc.py failed"
    }
}
if {$deck in {own both}} {
    note "own deck rules/exg_rules.drc on ${topcell}_cells (every cell alone) -> $out/own.lyrdb"
    exec klayout -b -r [file join $top rules exg_rules.drc] -rd input=$gds -rd topcell=${topcell}_cells \
        -rd report=$out/own.lyrdb 2>@1
    judge "own deck" own $out/own.lyrdb
}
if {$deck eq "both"} {
    set code [catch {exec {*}[kit::kpy] [file join $here kit_xor.py] -rd gds=$gds -rd cells=$cells \
        -rd kitgds=$kitgds -rd report=$out/kit_xor.txt 2>@1} msg]
    set nfail 0
    foreach line [split [string trim $msg] \n] {
        if {[regexp {^FAIL (\S+) } $line -> c]} {
            incr nfail
            finding [expr {[dict exists $findings $c] ? $c : "(no cell)"}] "xor: [string range $line 5 end]"
        }
        if {[regexp {^kit XOR: } $line]} { note $line }
    }
    if {$code && !$nfail} { finding "(no cell)" "kit XOR failed: [string range $msg 0 300]" }
}

# one verdict line per cell, "DRC <cell>: PASS|FAIL ...", and one for the run
set bad {}
dict for {c f} $findings {
    if {$c ne "(no cell)" && [llength $f]} { lappend bad $c }
}
set nocell [dict get $findings "(no cell)"]
set passed [dict get {kit "kit deck on cell + array" own "own deck" both "kit deck on cell + array, own deck, kit XOR"} $deck]
if {[llength $cells] > 1} {
    foreach c $cells {
        set f [dict get $findings $c]
        note [expr {[llength $f] ? "DRC $c: FAIL ([join $f {; }])" : "DRC $c: PASS"}]
    }
    if {[llength $nocell]} { note "DRC, not put on a cell: FAIL ([join $nocell {; }])" }
    note [expr {$failed ? "DRC $what: FAIL[expr {[llength $bad] ? " in [join $bad {, }]" : ""}]" \
                        : "DRC $what: PASS ($passed)"}]
} else {
    set f [concat [dict get $findings $cells] $nocell]
    note [expr {$failed ? "DRC $what: FAIL ([join $f {; }])" \
                        : "DRC $what: PASS ($passed)"}]
}
set h [open $out/drc_report.txt w] ; puts $h [join $report \n] ; close $h
puts "drc.tcl: report $out/drc_report.txt"
exit [expr {$failed ? 1 : 0}]
