# standin_lib.tcl -- TEMPORARY Liberty stand-in for an exg cell whose characterized Liberty
# (lib/exg_<corner>/<cell>.lib, from `make char`) does not exist yet. mk/block.mk uses it only
# then, writes it under build/ only, and block/report.md says which Liberty timed the block.
# It is the kit twin's timing (netlist/cells.tsv) renamed, with the area from lef/<cell>.lef:
# right enough to place, route and exercise the STA scripts, never a figure to report.
# Delete this file once every cell of the block has its own Liberty.
#
#   tclsh block/standin_lib.tcl CELL CORNER OUT.lib
set top [file dirname [file dirname [file normalize [info script]]]]
source [file join $top scripts kit.tcl]
lassign $argv cell corner out
if {[llength $argv] != 3} { puts stderr "usage: tclsh block/standin_lib.tcl CELL CORNER OUT.lib"; exit 2 }
proc slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }

set twin ""
foreach line [split [slurp [file join $top netlist cells.tsv]] \n] {
    if {[string match #* $line]} continue
    set w [split $line \t]
    if {[lindex $w 0] eq $cell} { set twin [lindex $w 1] }
}
if {$twin eq ""} { puts stderr "standin_lib: $cell is not in netlist/cells.tsv"; exit 1 }
if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [slurp [file join $top lef $cell.lef]] -> w h]} {
    puts stderr "standin_lib: no SIZE in lef/$cell.lef"; exit 1
}

set lib [slurp [kit::path lib$corner]]
set start [string first "  cell ($twin) \{" $lib]
if {$start < 0} { puts stderr "standin_lib: no cell $twin in [kit::path lib$corner]"; exit 1 }
# The cell group ends where its braces balance.
set depth 0
for {set i [string first "\{" $lib $start]} {$i < [string length $lib]} {incr i} {
    set ch [string index $lib $i]
    if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {$depth == 0} break }
}
set group [string range $lib $start $i]
set group [string map [list "cell ($twin)" "cell ($cell)"] $group]
regsub {area : [0-9.]+;} $group "area : [format %.4f [expr {$w * $h}]];" group
# Header (units, thresholds, table templates) as in the kit file, under its own library name.
set header [string range $lib 0 [expr {[string first "  cell (" $lib] - 1}]]
regsub {library \([^)]*\)} $header "library (exg_standin_$corner)" header

set f [open $out w]
puts $f "/* TEMPORARY stand-in for $cell at $corner: kit $twin timing renamed (block/standin_lib.tcl). */"
puts -nonewline $f $header
puts $f $group
puts $f "\}"
close $f
puts "standin_lib: $out ($cell = $twin timing, area [format %.4f [expr {$w * $h}]])"
