# library.tcl -- what every step knows about the library as a whole: its cells (netlist/cells.tsv)
# and its corners. Source it; it defines namespace exg.
#
#   exg::cells            the cell names, in cells.tsv order
#   exg::cell NAME        dict {twin ... function ... note ...}; an error for a cell not in cells.tsv
#   exg::corner NAME      dict {model mos_tt vdd 1.20 temp 25 kitlib libtt}
#   exg::states INPUTS    every input state as {pin value ...}, first input most significant
#   exg::min_width CELL   the template's minimum width of CELL (doc/template.md, Minimum width)
#
#   tclsh scripts/library.tcl width CELL LEF   exit 1 unless the LEF SIZE width is the minimum
namespace eval exg {
    # The template's minimum cell width, in um: a fixed overhead plus a cost per finger, rounded up
    # to whole 0.48 um sites. doc/template.md gives each term and its rule; fingers per cell are
    # stated in netlist/cells.tsv.
    variable width {
        site    0.48
        fixed   3.75
        finger  0.51
    }
    variable top [file dirname [file dirname [file normalize [info script]]]]
    # corner -> cornerMOSlv.lib section, supply (V), temperature (C), and the kit Liberty
    # (kit::path name) of the same conditions. The kit has no sf/fs Liberty: those take the
    # typical one (table indices and limits).
    variable corners {
        tt {model mos_tt vdd 1.20 temp 25  kitlib libtt}
        ss {model mos_ss vdd 1.08 temp 125 kitlib libss}
        ff {model mos_ff vdd 1.32 temp -40 kitlib libff}
        sf {model mos_sf vdd 1.20 temp 25  kitlib libtt}
        fs {model mos_fs vdd 1.20 temp 25  kitlib libtt}
    }
}

proc exg::rows {} {
    variable top
    set h [open [file join $top netlist cells.tsv]]
    set text [read $h]
    close $h
    set rows {}
    foreach line [split $text \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        lassign [split $line \t] cell twin function note fingers
        lappend rows $cell [dict create twin $twin function $function note $note fingers $fingers]
    }
    return $rows
}

proc exg::cells {} { return [dict keys [exg::rows]] }

proc exg::cell {name} {
    set rows [exg::rows]
    if {![dict exists $rows $name]} { error "cell '$name' is not in netlist/cells.tsv" }
    return [dict get $rows $name]
}

proc exg::corner {name} {
    variable corners
    if {![dict exists $corners $name]} { error "unknown corner '$name' (known: [dict keys $corners])" }
    return [dict get $corners $name]
}

proc exg::states {inputs} {
    set n [llength $inputs]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set s {}
        for {set b 0} {$b < $n} {incr b} {
            lappend s [lindex $inputs $b] [expr {($k >> ($n - 1 - $b)) & 1}]
        }
        lappend out $s
    }
    return $out
}

# Minimum width of CELL on the template: dict fingers, um (unrounded), sites, width (sites x site).
proc exg::min_width {cell} {
    variable width
    set n [dict get [exg::cell $cell] fingers]
    if {![string is integer -strict $n] || $n < 1} { error "cell '$cell': fingers '$n' in netlist/cells.tsv is not a count" }
    # in nm, so that the rounding up to whole sites is exact
    set nm [expr {round(1000 * [dict get $width fixed]) + $n * round(1000 * [dict get $width finger])}]
    set site [expr {round(1000 * [dict get $width site])}]
    set sites [expr {($nm + $site - 1) / $site}]
    return [dict create fingers $n um [expr {$nm / 1000.0}] sites $sites width [expr {$sites * $site / 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $::argv what cell lef
    if {$what ne "width" || $lef eq ""} { puts stderr "usage: tclsh scripts/library.tcl width CELL LEF"; exit 2 }
    set h [open $lef] ; set t [read $h] ; close $h
    if {![regexp "MACRO $cell\\s.*?SIZE\\s+(\\S+)\\s+BY" $t -> drawn]} { puts stderr "width: no SIZE of $cell in $lef"; exit 1 }
    set m [exg::min_width $cell]
    set sites [expr {$drawn / [dict get $exg::width site]}]
    set msg [format "width %s: drawn %.2f um = %g sites; template minimum %d sites (%.2f + %.2f x %d fingers = %.2f um)" \
        $cell $drawn $sites [dict get $m sites] [dict get $exg::width fixed] [dict get $exg::width finger] \
        [dict get $m fingers] [dict get $m um]]
    if {abs($drawn - [dict get $m width]) > 1e-6} {
        puts stderr "$msg: FAIL (a cell is drawn at the template minimum; a wider cell needs a template change)"
        exit 1
    }
    puts "$msg: PASS"
}
