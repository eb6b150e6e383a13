# library.tcl -- what every step knows about the library as a whole: its cells (netlist/cells.tsv)
# and its corners. Source it; it defines namespace exg.
#
#   exg::cells            the cell names, in cells.tsv order
#   exg::cell NAME        dict {twin ... function ... note ...}; an error for a cell not in cells.tsv
#   exg::corner NAME      dict {model mos_tt vdd 1.20 temp 25 kitlib libtt}
#   exg::states INPUTS    every input state as {pin value ...}, first input most significant
namespace eval exg {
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
        lassign [split $line \t] cell twin function note
        lappend rows $cell [dict create twin $twin function $function note $note]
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
