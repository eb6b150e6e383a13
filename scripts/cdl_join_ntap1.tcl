# cdl_join_ntap1.tcl -- the CDL that netgen compares with Magic's netlist: every ntap1 joined.
#
#   tclsh scripts/cdl_join_ntap1.tcl IN.cdl OUT.cdl
#
# Why: the kit's LVS extracts an ntap1 device where an NWell carries the TEXT 63/0 "well"
# (scripts/lvs_marks.py adds it), so netlist/<cell>.cdl has one line per NWell,
#     R<n> <TIE> <WELL> ntap1 A=<um2>p P=<um>u
# with the PMOS bulk on the internal net WELL. Magic's kit tech extracts ntap1 only over nBuLay,
# which extraguard never draws: in Magic's netlist the n+ ring ties the NWell straight to TIE.
# The transform, applied to the CDL only (never to the layout), per subcircuit:
#   - each ntap1 line is removed, and its WELL net is renamed TIE on every other line;
#   - a WELL that is a port of the subcircuit, or that is the WELL of two ntap1 lines with
#     different TIEs, stops the transform (joining would short two ports or two nets).
# Everything else is copied unchanged. OUT starts with a comment that lists the joins.
lassign $argv in out
if {$in eq "" || $out eq ""} { puts stderr "usage: tclsh scripts/cdl_join_ntap1.tcl IN.cdl OUT.cdl"; exit 2 }
proc fail {msg} { puts stderr "cdl_join_ntap1: $msg"; exit 1 }
set h [open $in] ; set text [read $h] ; close $h

# Continuation lines (+ ...) are folded into their card first.
set cards {}
foreach line [split $text \n] {
    if {[string match "+*" $line] && [llength $cards]} {
        lset cards end "[lindex $cards end] [string range $line 1 end]"
    } else {
        lappend cards $line
    }
}

set result {}
set joins {}
set sub {}
foreach card $cards {
    set w [regexp -all -inline {\S+} $card]
    if {[string equal -nocase [lindex $w 0] .subckt]} {
        set sub [list name [lindex $w 1] ports [lrange $w 2 end] lines [list $card] map {}]
        continue
    }
    if {$sub eq ""} { lappend result $card ; continue }
    if {[string equal -nocase [lindex $w 0] .ends]} {
        set map [dict get $sub map]
        foreach l [dict get $sub lines] {
            if {[string index $l 0] in {* .} || [string trim $l] eq ""} { lappend result $l ; continue }
            set tokens {}
            foreach t [regexp -all -inline {\S+} $l] {
                lappend tokens [expr {[string first = $t] < 0 && [dict exists $map $t] ? [dict get $map $t] : $t}]
            }
            lappend result [join $tokens " "]
        }
        lappend result $card
        set sub {}
        continue
    }
    # R<n> TIE WELL ntap1 ...: drop the card, remember WELL -> TIE
    if {[string match -nocase r* [lindex $w 0]] && [string equal -nocase [lindex $w 3] ntap1]} {
        lassign $w - tie well
        if {$well in [dict get $sub ports]} {
            fail "[dict get $sub name]: ntap1 [lindex $w 0] has its WELL '$well' on a port; joining it to '$tie' would short two ports"
        }
        if {[dict exists $sub map $well] && [dict get $sub map $well] ne $tie} {
            fail "[dict get $sub name]: WELL '$well' is tied to both '[dict get $sub map $well]' and '$tie'"
        }
        dict set sub map $well $tie
        lappend joins "[dict get $sub name]: [lindex $w 0] removed, $well -> $tie"
        continue
    }
    dict lappend sub lines $card
}
if {$sub ne ""} { fail "subcircuit [dict get $sub name] has no .ENDS" }

set h [open $out w]
puts $h "* $out: derived from $in by scripts/cdl_join_ntap1.tcl for netgen (Magic extracts no ntap1)."
puts $h "* ntap1 lines removed and their WELL nets joined to their TIE: [expr {[llength $joins] ? [join $joins {; }] : {none}}]"
puts $h [join $result \n]
close $h
puts "cdl_join_ntap1: $out ([llength $joins] ntap1 joined)"
