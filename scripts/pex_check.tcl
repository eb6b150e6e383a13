# pex_check.tcl -- the parasitic gate: each capacitance of the simulation netlist counted once.
#
#   tclsh scripts/pex_check.tcl CELL ?-pex FILE? ?-conly FILE? ?-lvs FILE? ?-report FILE?
#
# Defaults: build/CELL/CELL_pex.spice (R + C, for simulation), build/CELL/CELL_conly.spice (a C-only
# Magic extraction of the same layout, no resistance, every capacitor), build/CELL/CELL_lvs.spice,
# report build/CELL/pex_check.txt. Both extractions are written by scripts/cell.tcl (make cell).
#
# 1. Per net, the total capacitance of the simulation netlist equals the C-only total within 2 %.
#    A net's total is every capacitor touching any of its nodes: grounded ones and couplings, a
#    coupling counting for both its nets. A resistor subnode NET.n1 or NET.t0 belongs to NET
#    (an unlabelled net a_534_200# keeps its subnodes as a_534_200.t0: the '#' is not compared).
#    A net found in one netlist only fails.
# 2. The simulation netlist holds the same transistors as the LVS netlist: model, W, L (and m)
#    and the nets of the terminals (drain and source of a MOS interchangeable). ptap1 and ntap1
#    are left out on both sides: the kit's Magic tech calls them LVS-only, not simulatable.
# Exit 0 when both hold, 1 otherwise (a missing netlist is a fail).
set limit 0.02

proc usage {} {
    puts stderr "usage: tclsh scripts/pex_check.tcl CELL ?-pex FILE? ?-conly FILE? ?-lvs FILE? ?-report FILE?"
    exit 2
}

# Elements of a SPICE netlist as lists {kind name nodes model params value}; "+" lines joined.
proc read_spice {file} {
    set h [open $file] ; set text [read $h] ; close $h
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set elements {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        set kind [string toupper [string index [lindex $w 0] 0]]
        switch -- $kind {
            C {
                lappend elements [list C [lindex $w 0] [lrange $w 1 2] {} {} [spice_value [lindex $w 3]]]
            }
            M - X {
                # nodes up to the model: the last token before the first name=value
                set first [lsearch -glob [lrange $w 1 end] *=*]
                set last [expr {$first < 0 ? [llength $w] - 1 : $first}]
                set params {}
                foreach p [lrange $w [expr {$last + 1}] end] {
                    if {[regexp {^(\w+)=(\S+)$} $p -> k v]} { dict set params [string tolower $k] $v }
                }
                lappend elements [list D [lindex $w 0] [lrange $w 1 [expr {$last - 1}]] [lindex $w $last] $params {}]
            }
        }
    }
    return $elements
}

# A SPICE number with its scale letter (0.55567f, 1.4u, 68.39999f, 1e-15) in base units.
proc spice_value {s} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $s -> num suffix]} {
        error "not a SPICE number: $s"
    }
    set suffix [string tolower $suffix]
    foreach {k f} {meg 1e6 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12} {
        if {[string match $k* $suffix]} { return [expr {$num * $f}] }
    }
    return [expr {double($num)}]
}

# The net of a node: resistor subnodes NET.n1, NET.t0 belong to NET. Magic drops the '#' of an
# unlabelled net's name (a_534_200#) in its subnodes (a_534_200.t0), so a trailing '#' goes too.
proc net_of {node} { return [string trimright [regsub {\.[nt][0-9]+$} $node {}] #] }

# Per-net total capacitance (F) of a netlist's elements.
proc net_totals {elements} {
    set tot [dict create]
    foreach e $elements {
        lassign $e kind name nodes model params value
        if {$kind ne "C"} continue
        set nets [lsort -unique [lmap n $nodes {net_of $n}]]
        foreach n $nets { dict set tot $n [expr {([dict exists $tot $n] ? [dict get $tot $n] : 0.0) + $value}] }
    }
    return $tot
}

# Transistors as sorted keys "model w l m : terminal nets"; ptap1/ntap1 (LVS-only) left out.
proc device_keys {elements} {
    set keys {}
    foreach e $elements {
        lassign $e kind name nodes model params value
        if {$kind ne "D" || [string tolower $model] in {ptap1 ntap1}} continue
        set nets [lmap n $nodes {net_of $n}]
        if {[string match -nocase *mos* $model] && [llength $nets] == 4} {
            lassign $nets d g s b
            set nets [list {*}[lsort [list $d $s]] $g $b]
        }
        set size {}
        foreach k {w l m} {
            set v [expr {[dict exists $params $k] ? [spice_value [dict get $params $k]] : ($k eq "m" ? 1 : 0)}]
            lappend size $k=[format %.5g [expr {$k eq "m" ? $v : $v * 1e6}]]
        }
        lappend keys "$model [join $size { }] : [join $nets { }]"
    }
    return [lsort $keys]
}

# the procs above serve tests/test_pex.tcl too; the gate runs only when this is the script
if {[info script] ne $::argv0} return

if {[llength $argv] < 1 || [llength $argv] % 2 != 1} usage
set cell [lindex $argv 0]
set top [file dirname [file dirname [file normalize [info script]]]]
set dir [file join $top build $cell]
set opt [dict create -pex [file join $dir ${cell}_pex.spice] -conly [file join $dir ${cell}_conly.spice] \
             -lvs [file join $dir ${cell}_lvs.spice] -report [file join $dir pex_check.txt]]
foreach {k v} [lrange $argv 1 end] {
    if {![dict exists $opt $k]} usage
    dict set opt $k $v
}
set pex [dict get $opt -pex] ; set conly [dict get $opt -conly] ; set lvs [dict get $opt -lvs]
set report [dict get $opt -report]

set out {}
set fails 0
lappend out "pex_check $cell: per-net capacitance of [file tail $pex] against the C-only extraction\
[file tail $conly] (limit [expr {$limit * 100}] %); devices against [file tail $lvs]"
foreach f [list $pex $conly $lvs] {
    if {![file exists $f]} { lappend out "missing netlist $f (make cell C=$cell)" ; incr fails }
}
if {!$fails} {
    set pexel [read_spice $pex]
    set ptot [net_totals $pexel]
    set ctot [net_totals [read_spice $conly]]
    lappend out [format "%-12s %11s %11s %8s  %s" net pex_fF conly_fF diff_% verdict]
    foreach n [lsort -dictionary [lsort -unique [concat [dict keys $ptot] [dict keys $ctot]]]] {
        set p [expr {[dict exists $ptot $n] ? [dict get $ptot $n] : 0.0}]
        set c [expr {[dict exists $ctot $n] ? [dict get $ctot $n] : 0.0}]
        if {$c > 0} {
            set rel [expr {($p - $c) / $c}]
            set ok [expr {abs($rel) <= $limit}]
            set d [format %+.2f [expr {100 * $rel}]]
        } else {
            set ok [expr {$p == 0}]
            set d "-"
        }
        set v [expr {$ok ? "ok" : ([dict exists $ctot $n] ? "FAIL" : "FAIL (no such net in the C-only extraction)")}]
        if {!$ok} { incr fails }
        lappend out [format "%-12s %11.5f %11.5f %8s  %s" $n [expr {$p * 1e15}] [expr {$c * 1e15}] $d $v]
    }
    set pk [device_keys $pexel]
    set lk [device_keys [read_spice $lvs]]
    if {$pk eq $lk} {
        lappend out "devices: [llength $pk] transistor(s), the same in both netlists (model, W, L, m, nets)"
    } else {
        incr fails
        lappend out "devices: FAIL, [llength $pk] in [file tail $pex], [llength $lk] in [file tail $lvs]"
        foreach k [lsort -unique [concat $pk $lk]] {
            set a [llength [lsearch -all -exact $pk $k]]
            set b [llength [lsearch -all -exact $lk $k]]
            if {$a != $b} { lappend out "  $k: $a in the simulation netlist, $b in the LVS netlist" }
        }
    }
}
lappend out "pex_check $cell: [expr {$fails ? "FAIL ($fails)" : "PASS"}]"
file mkdir [file dirname $report]
set h [open $report w] ; puts $h [join $out \n] ; close $h
puts [join $out \n]
puts "pex_check: report $report"
exit [expr {$fails ? 1 : 0}]
