# cell.tcl -- Magic batch script: one layout/<cell>.mag to its build views.
#
#   magic -dnull -noconsole -rcfile <kit magicrc> scripts/cell.tcl
#   environment: EXG_CELL (cell name), EXG_OUT (build folder for the cell), EXG_TOP (repo),
#                EXG_LAYOUT (folder of the .mag, default EXG_TOP/layout; tests point it at a damaged copy)
#
# Writes into EXG_OUT:
#   <cell>.magic.gds   GDS as Magic writes it (scripts/lvs_marks.py adds the kit's LVS text)
#   <cell>.lef         LEF, pins = labelled Metal1 shapes, the rest OBS
#   <cell>_lvs.spice   netlist for netgen (extract style ngspice(lvs)); shorted ptap1 cards dropped
#   <cell>_pex.spice   netlist with R and C parasitics for simulation (extract style ngspice())
#   magic_drc.txt      Magic's own DRC result; a non-zero count stops the step
set cell $env(EXG_CELL)
set out  $env(EXG_OUT)
set top  $env(EXG_TOP)
set layout [expr {[info exists env(EXG_LAYOUT)] && $env(EXG_LAYOUT) ne "" ? $env(EXG_LAYOUT) : [file join $top layout]}]

proc fail {msg} { puts stderr "cell.tcl: $msg"; quit -noprompt; exit 1 }
proc step {msg} { puts "cell.tcl: $msg" }

if {[catch {load [file join $layout $cell.mag]} e]} { fail "cannot load $layout/$cell.mag: $e" }
if {[lsearch [cellname list allcells] $cell] < 0} { fail "$layout/$cell.mag does not define cell $cell" }
select top cell
expand

# Magic's DRC first: the kit decks run later on the GDS, this catches drawing slips early.
step "Magic DRC of $cell"
drc catchup
set bb [box values]
box -100 -100 1000 1000
set errs {}
foreach {why boxes} [drc listall why] {
    foreach b $boxes { lappend errs "$why at [join $b { }]" }
}
set f [open [file join $out magic_drc.txt] w]
puts $f "magic drc $cell: [llength $errs] error(s)"
foreach e $errs { puts $f $e }
close $f
if {[llength $errs] > 0} { fail "Magic DRC finds [llength $errs] error(s) in $cell: see $out/magic_drc.txt" }
select top cell

step "GDS -> $out/$cell.magic.gds"
gds write [file join $out $cell.magic.gds]

step "LEF -> $out/$cell.lef"
set here [pwd]
cd $out
lef write $cell.lef -pinonly
cd $here
# Magic writes NOWIREEXTENSIONATPIN, obsolete since LEF 5.6 (OpenROAD warns on it): drop the line.
set f [open [file join $out $cell.lef]] ; set lef [read $f] ; close $f
regsub -all -line {^\s*NOWIREEXTENSIONATPIN[^\n]*\n} $lef {} lef
set f [open [file join $out $cell.lef] w] ; puts -nonewline $f $lef ; close $f

# LVS netlist. The ptap-marked rings come out as ptap1 cards between the ring and the
# substrate; the tie strips under the VSS rails short those two, and the kit's extractor
# drops a shorted ptap1, so the same is done here. A ring whose strap is cut keeps its card.
step "LVS extraction -> $out/${cell}_lvs.spice"
file mkdir [file join $out ext_lvs]
extract style ngspice(lvs)
extract path [file join $out ext_lvs]
extract all
ext2spice lvs
ext2spice -p [file join $out ext_lvs] -o [file join $out ${cell}_lvs.magic.spice]
set fin [open [file join $out ${cell}_lvs.magic.spice]]
set fout [open [file join $out ${cell}_lvs.spice] w]
set dropped 0
while {[gets $fin line] >= 0} {
    set w [regexp -all -inline {\S+} $line]
    if {[string match X* [lindex $w 0]] && [lindex $w 3] eq "ptap1" && [lindex $w 1] eq [lindex $w 2]} {
        incr dropped ; continue
    }
    puts $fout $line
}
close $fin ; close $fout
step "dropped $dropped shorted ptap1 card(s)"
# EXG_NO_PEX: stop here. The LVS gate cases need no parasitics, and Magic's extresist crashes on a
# damaged layout whose VDD and VSS ports are shorted (a ptap ring strapped to VDD).
if {[info exists env(EXG_NO_PEX)] && $env(EXG_NO_PEX) ne ""} { step "done (EXG_NO_PEX: no parasitic extraction)"; quit -noprompt }

# Simulation netlist with parasitic R (extresist) and C, for characterization and upset.
step "parasitic extraction -> $out/${cell}_pex.spice"
file mkdir [file join $out ext_pex]
extract style ngspice()
extract path [file join $out ext_pex]
extract do resistance
extract all
ext2sim labels on
ext2sim -p [file join $out ext_pex]
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -p [file join $out ext_pex] -o [file join $out ${cell}_pex.spice]
step "done"
quit -noprompt
