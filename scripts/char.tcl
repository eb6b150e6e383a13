# char.tcl -- characterise one cell at one corner with ngspice and write its Liberty file.
#
#   tclsh scripts/char.tcl CELL CORNER ?-rundir DIR? ?-out FILE? ?-netlist FILE? ?-subckt NAME?
#                                      ?-function "Y=..."? ?-points "I,J ..."?
#   tclsh scripts/char.tcl -check-inputs LIBFILE CELL    exit 0 when the commit that LIBFILE's header
#                                      names exists and CELL's inputs there equal the working tree's
#
# CORNER: tt (mos_tt 1.20 V 25 C), ss (mos_ss 1.08 V 125 C), ff (mos_ff 1.32 V -40 C),
#         sf, fs (mos_sf / mos_fs 1.20 V 25 C).
# CELL: a cell of netlist/cells.tsv, or a cell of the kit's library (sg13g2_*): a kit cell is read
# in place (pins from the kit CDL's *.PININFO, function and area from the kit Liberty, its own kit
# twin, default netlist the kit's spice/sg13g2_stdcell.spice), to set this method beside the kit's
# Liberty on the kit's own netlist.
# Defaults: netlist build/CELL/CELL_pex.spice (extracted, with parasitics), run folder
# build/char/CELL_CORNER/, output RUNDIR/CELL.lib. `make char` installs or compares it with
# lib/exg_CORNER/CELL.lib. -subckt simulates another subcircuit of the netlist under CELL's pins;
# -function replaces the cells.tsv function (the tests use it to show a wrong one is caught: every
# input state's operating point must give the function's output).
# -points "I,J ...": only part of the table, for quick runs (the CI proofs on kit cells): I is a
# slew index, J a load index of the kit twin's table, counted from 1. The tables written span the
# sub-grid of the listed slew indices x the listed load indices (every combination is simulated),
# so that the file stays a valid Liberty; "1,1 3,3 5,5" gives 3x3 tables.
#
# What comes from where:
#   function (per output)       netlist/cells.tsv           pins, directions  *.PININFO of netlist/CELL.cdl
#   table indices, limits       the kit twin's entry in the kit Liberty of the corner (tt for sf/fs)
#   area                        SIZE in lef/CELL.lef
#   every other figure          ngspice, ONE interactive session per corner (ngspice -p driven from
#                               here: alter + tran per table point), single thread
#
# Arcs, as the kit's Liberty writes them: for each output and each input it depends on, the
# sensitizing states of the side inputs (the other inputs) are those in which flipping the input
# flips the output; each has its own sense. One state: one unconditioned timing and internal_power
# group. Several: a `when` group (with sdf_cond) per state and an unconditioned group whose every
# table entry is the largest of the states' (the worst case, for STA without the state); its sense
# is the states' common sense, or non_unate when they differ (xor, mux select). Order as the kit:
# timing: the states' groups from the highest side state in counting order down, then the
# unconditioned group (for a non_unate arc: positive_unate states, the non_unate group, then the
# negative_unate states); internal_power: the states' groups, then the unconditioned one.
#
# Input waveform (driver-shaped): the kit's sg13g2_inv_2 on its own supply, its input a 20 ps ramp,
# its output loaded by a capacitor Cd; an ideal unity buffer copies that output onto the pin, so the
# pin sees the driver's shape but the driver does not see the pin. Cd is found per table slew and
# edge (secant, at most 20 runs) so that the 20-80 % time at the pin equals the index value.
#
# Measures (thresholds as the kit's Liberty: delay 50 %->50 %, transitions 20-80 %, derate 1):
#   cell_rise/cell_fall, rise_/fall_transition    per table point, output edge named by the table
#   rise_power/fall_power (energy, pJ)             the kit's convention, found on the kit's own netlists
#        against its tables: the mean of the supply side (VDD and the side inputs held high) and the
#        ground side (VSS and the side inputs held low), VDD x charge each, less C_load VDD dV_out / 2,
#        with the static currents of the states before and after the edge taken out. The side
#        inputs' charge matters: without it nand2_2's rise/fall split was 15-45 % off the kit's.
#   rise_/fall_capacitance (pF)                    per point (Q_pin - I_static t80) / (0.8 VDD): the charge
#        into the pin from the edge's start until the pin has made 80 % of its swing; the value is the
#        mean over every point of every arc and side state from the pin, the _range its min and max (on
#        the kit's inv_2 netlist this method gives the kit Liberty's rise/fall capacitance within 0.5 %)
#   leakage_power per input state (pW)             DC operating point: VDD * I(VDD) + the inputs' V * I
#        (gate leakage), as the kit counts it; cell_leakage_power is the mean over the states
#
# Provenance: the header names the last commit that touched the Liberty's inputs (char::inputs:
# layout, CDL, LEF, cells.tsv and the scripts that make the netlist and the file), at which they
# equal the working tree's; with uncommitted changes in them it says so, and `make char UPDATE=1`
# refuses to install such a file (-check-inputs).
set top [file dirname [file dirname [file normalize [info script]]]]
source [file join $top scripts kit.tcl]
source [file join $top scripts liberty.tcl]
source [file join $top scripts library.tcl]
source [file join $top scripts char_seq.tcl]

namespace eval char {
    # corner: ngspice model section, supply (V), temperature (C), kit Liberty giving indices/limits
    variable corners $exg::corners
    variable driver sg13g2_inv_2   ;# kit cell that shapes the input edge
    variable t0 20e-12             ;# start of the driver's input ramp
    variable tdrv 20e-12           ;# its 0-100 % time
    variable log                   ;# ngspice transcript channel
    variable sp                    ;# ngspice pipe
}

proc char::say {msg} { puts "char: $msg"; flush stdout }
proc char::slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }
proc char::spit {f d} { set h [open $f w]; puts -nonewline $h $d; close $h }

# ---------------------------------------------------------------- cell description
# Is CELL one of the kit's library cells (read in place) rather than one of ours?
proc char::is_kit_cell {cell} {
    if {[dict exists [exg::rows] $cell]} { return 0 }
    return [string match sg13g2_* $cell]
}

# The cells.tsv row of CELL as a list: cell twin function (a kit cell: itself as twin, the
# function from the kit's typical Liberty)
proc char::cell_row {top cell} {
    if {[char::is_kit_cell $cell]} {
        set l [liberty::read [kit::path libtt] [list $cell]]
        set fns {}
        dict for {p pd} [dict get $l cells $cell pins] {
            if {[dict get $pd attrs direction] eq "output"} { lappend fns "$p=[dict get $pd attrs function]" }
        }
        return [list $cell $cell [join $fns ";"]]
    }
    set r [exg::cell $cell]
    return [list $cell [dict get $r twin] [dict get $r function]]
}

# Pins and directions from the *.PININFO line of the cell's subcircuit in its CDL (a kit cell's in
# the kit CDL).
proc char::pininfo {top cell} {
    set cdl [expr {[char::is_kit_cell $cell] ? [kit::path stdcdl] : [file join $top netlist $cell.cdl]}]
    set in 0
    foreach line [split [char::slurp $cdl] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set in [expr {$name eq $cell}] }
        if {$in && [regexp -nocase {^\*\.PININFO\s+(.*)$} $line -> info]} {
            set pins {}
            foreach p $info {
                lassign [split $p :] name dir
                lappend pins $name [dict get {I input O output B inout} [string toupper $dir]]
            }
            return $pins
        }
    }
    error "char: no *.PININFO line for $cell in $cdl"
}

proc char::lef_area {top cell} {
    if {[char::is_kit_cell $cell]} {
        return [dict get [liberty::read [kit::path libtt] [list $cell]] cells $cell attrs area]
    }
    set lef [file join $top lef $cell.lef]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [char::slurp $lef] -> w h]} {
        error "char: no SIZE in $lef"
    }
    return [expr {$w * $h}]
}

# All input states, in binary counting order with the first input as the most significant bit.
proc char::states {inputs} { return [exg::states $inputs] }

# Arcs from the functions: {in IN out OUT sense S states {{side {PIN VALUE ...} sense S} ...}} per
# input that the output depends on. The states are the sensitizing states of the other inputs, in
# counting order, each with its own sense (found by flipping the input); the arc's sense is their
# common sense, or non_unate.
proc char::arcs {inputs functions} {
    set arcs {}
    dict for {out fn} $functions {
        foreach in $inputs {
            set others [lsearch -all -inline -not -exact $inputs $in]
            set states {}
            foreach s [char::states $others] {
                set f0 [liberty::fn_eval $fn [concat $s [list $in 0]]]
                set f1 [liberty::fn_eval $fn [concat $s [list $in 1]]]
                if {$f1 == $f0} continue
                lappend states [dict create side $s sense [expr {$f1 > $f0 ? "positive_unate" : "negative_unate"}]]
            }
            if {![llength $states]} continue
            set senses [lsort -unique [lmap s $states {dict get $s sense}]]
            set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            lappend arcs [dict create in $in out $out sense $sense states $states]
        }
    }
    return $arcs
}

# The output edge that an input EDGE gives in a state of sense SENSE.
proc char::out_edge {sense edge} {
    return [expr {($sense eq "positive_unate") == ($edge eq "rise") ? "rise" : "fall"}]
}

# "A&!Y" for a state of inputs and outputs, as the kit writes its leakage `when`.
proc char::when {state} {
    set terms {}
    foreach {p v} $state { lappend terms [expr {$v ? $p : "!$p"}] }
    return [join $terms &]
}

# A side state as the kit writes a timing/internal_power `when`: "!B", "(A1 * !A2)".
proc char::when_arc {side} {
    set terms {}
    foreach {p v} $side { lappend terms [expr {$v ? $p : "!$p"}] }
    if {[llength $terms] == 1} { return [lindex $terms 0] }
    return "([join $terms { * }])"
}

# The same state as the kit's sdf_cond: "(B == 1'b0)", "(A1 == 1'b1 && A2 == 1'b0)".
proc char::sdf_cond {side} {
    set terms {}
    foreach {p v} $side { lappend terms "$p == 1'b$v" }
    return "([join $terms { && }])"
}

# Elementwise largest of several tables (lists of rows of the same shape).
proc char::table_max {tables} {
    set out [lindex $tables 0]
    foreach t [lrange $tables 1 end] {
        set out [lmap ra $out rb $t { lmap a $ra b $rb { expr {max($a, $b)} } }]
    }
    return $out
}

# The timing and internal_power groups of ARC from the measured tables of its states.
# MEAS: {STATE_INDEX {cell_rise ROWS cell_fall ROWS ... rise_power ROWS fall_power ROWS}}.
# Returns {timing {GROUP ...} power {GROUP ...}}, GROUP {when W sdf S sense S tables {NAME ROWS ...}}
# (W and S empty for the unconditioned group), in the kit's order (see the top of this file).
proc char::groups {arc meas} {
    set tnames {cell_rise rise_transition cell_fall fall_transition}
    set pnames {rise_power fall_power}
    set states [dict get $arc states]
    set n [llength $states]
    set pick {apply {{tab names} { set o {}; foreach k $names { dict set o $k [dict get $tab $k] }; return $o }}}
    if {$n == 1} {
        set tab [dict get $meas 0]
        return [dict create \
            timing [list [dict create when "" sdf "" sense [dict get $arc sense] tables [{*}$pick $tab $tnames]]] \
            power  [list [dict create when "" sdf "" sense "" tables [{*}$pick $tab $pnames]]]]
    }
    set worst {}
    foreach name [concat $tnames $pnames] {
        dict set worst $name [char::table_max [lmap k [lsort -integer [dict keys $meas]] {dict get $meas $k $name}]]
    }
    set pos {}
    set neg {}
    set pw {}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set s [lindex $states $k]
        set tab [dict get $meas $k]
        set g [dict create when [char::when_arc [dict get $s side]] sdf [char::sdf_cond [dict get $s side]] \
                   sense [dict get $s sense]]
        if {[dict get $s sense] eq "positive_unate"} {
            lappend pos [dict merge $g [dict create tables [{*}$pick $tab $tnames]]]
        } else {
            lappend neg [dict merge $g [dict create tables [{*}$pick $tab $tnames]]]
        }
        lappend pw [dict create when [dict get $g when] sdf "" sense "" tables [{*}$pick $tab $pnames]]
    }
    set def [dict create when "" sdf "" sense [dict get $arc sense] tables [{*}$pick $worst $tnames]]
    if {[dict get $arc sense] eq "non_unate"} {
        set timing [concat $pos [list $def] $neg]
    } else {
        set timing [concat $pos $neg [list $def]]
    }
    lappend pw [dict create when "" sdf "" sense "" tables [{*}$pick $worst $pnames]]
    return [dict create timing $timing power $pw]
}

# The table points to run: {slews {..} loads {..} si {0-based slew indices} li {..}}; SPEC "" = all.
proc char::grid {spec slews loads} {
    set si {}
    set li {}
    if {[string trim $spec] eq ""} {
        for {set i 0} {$i < [llength $slews]} {incr i} { lappend si $i }
        for {set j 0} {$j < [llength $loads]} {incr j} { lappend li $j }
    } else {
        foreach p $spec {
            if {![regexp {^(\d+),(\d+)$} $p -> i j] || $i < 1 || $j < 1 || $i > [llength $slews] || $j > [llength $loads]} {
                error "char: -points wants I,J with 1 <= I <= [llength $slews], 1 <= J <= [llength $loads] (got '$p')"
            }
            lappend si [expr {$i - 1}]
            lappend li [expr {$j - 1}]
        }
        set si [lsort -integer -unique $si]
        set li [lsort -integer -unique $li]
    }
    return [dict create si $si li $li slews [lmap i $si {lindex $slews $i}] loads [lmap j $li {lindex $loads $j}]]
}

# ---------------------------------------------------------------- ngspice session
proc char::subckt_ports {file name} {
    foreach line [split [char::slurp $file] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" $line -> ports]} {
            return [lsearch -all -inline -not -regexp $ports {=}]
        }
    }
    error "char: no .subckt $name in $file"
}

proc char::start {rundir deck} {
    variable sp
    variable log
    set log [open [file join $rundir ngspice.log] w]
    set ::env(OMP_NUM_THREADS) 1
    set sp [open "|[list ngspice -p $deck] 2>@1" r+]
    fconfigure $sp -buffering line
    char::cmd "echo session"
}

# Send ngspice commands; return the output lines up to a sentinel. Any error line stops the run.
proc char::cmd {args} {
    variable log
    set out [char::cmd_raw {*}$args]
    foreach line $out {
        if {[regexp -nocase {error|failed|no such|interrupted|not found|singular} $line]} {
            flush $log
            error "char: ngspice said: $line (after: [join $args {; }])"
        }
    }
    return $out
}

# Send ngspice commands; return every output line up to a sentinel, errors and all.
proc char::cmd_raw {args} {
    variable sp
    variable log
    foreach c $args { puts $sp $c; puts $log "> $c" }
    puts $sp "echo @@done"
    set out {}
    while {1} {
        if {[gets $sp line] < 0} { error "char: ngspice ended unexpectedly; see ngspice.log" }
        if {$line eq "@@done"} break
        puts $log $line
        lappend out $line
    }
    return $out
}

# name = value lines of meas/print output -> dict
proc char::results {lines} {
    set r {}
    foreach line $lines {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)} $line -> k v]} { dict set r $k $v }
    }
    return $r
}

proc char::stop {} {
    variable sp
    variable log
    catch {puts $sp quit; flush $sp}
    catch {close $sp}
    close $log
}

proc char::num {x} { return [format %.6g $x] }

# Set the input sources: pin PIN follows the driver (or none), the others sit at their levels.
proc char::inputs_cmds {inputs vdd drive levels} {
    set c {}
    foreach p $inputs {
        set sel [expr {$p eq $drive ? 1 : 0}]
        set lvl [expr {($p ne $drive && [dict exists $levels $p] && [dict get $levels $p]) ? $vdd : 0}]
        lappend c "alter vsel_$p dc=$sel" "alter vlvl_$p dc=$lvl"
    }
    return $c
}

# Driver input ramp for a pin edge: the driver inverts, so a rising pin needs a falling driver input.
# The driver's input ramp for an EDGE of the pin (the driver inverts); with STEP and UNTIL, a
# point every STEP from the ramp's start until UNTIL on the same waveform (breakpoints that hold
# the time step to STEP there).
proc char::ramp_cmd {vdd edge {step ""} {until ""}} {
    variable t0
    variable tdrv
    set t1 [expr {$t0 + $tdrv}]
    if {$edge eq "rise"} { lassign [list $vdd 0] a b } else { lassign [list 0 $vdd] a b }
    set pts [list 0 $a $t0 $a]
    if {$step ne ""} {
        for {set k 1} {$t0 + $k * $step < $until} {incr k} {
            set t [expr {$t0 + $k * $step}]
            if {abs($t - $t1) < 0.01 * $step} continue
            if {$t < $t1} {
                lappend pts [char::num $t] [char::num [expr {$a + ($b - $a) * ($t - $t0) / $tdrv}]]
            } elseif {[lindex $pts end-1] < $t1} {
                lappend pts $t1 $b [char::num $t] $b
            } else {
                lappend pts [char::num $t] $b
            }
        }
    }
    if {[lindex $pts end-1] < $t1} { lappend pts $t1 $b }
    return "alter @vdrv\[pwl\] = \[ [join $pts { }] \]"
}

# 20-80 % time of v(NODE) for an edge, from one transient.
proc char::slew_meas {node edge vdd name} {
    set lo [expr {0.2 * $vdd}]
    set hi [expr {0.8 * $vdd}]
    if {$edge eq "rise"} {
        return [list "meas tran ${name}a when v($node)=$lo rise=1" "meas tran ${name}b when v($node)=$hi rise=1"]
    }
    return [list "meas tran ${name}a when v($node)=$hi fall=1" "meas tran ${name}b when v($node)=$lo fall=1"]
}

# Cd so that the driver's 20-80 % time equals TARGET for EDGE of the pin (regula falsi with the
# Illinois step, at most 20 transients, stop within 0.05 %).
proc char::calibrate {vdd edge target} {
    variable t0
    variable tdrv
    set f {}
    set try {}
    set c 0.0
    set lo {}
    set hi {}
    set side 0
    for {set n 0} {$n < 20} {incr n} {
        set tstop [expr {$t0 + $tdrv + 8.0 * $target + 100e-12}]
        set tstep [expr {max(0.1e-12, $target / 50.0)}]
        set r [char::results [char::cmd "alter cd=$c" [char::ramp_cmd $vdd $edge] "tran $tstep $tstop" \
                                  {*}[char::slew_meas drv $edge $vdd s] "destroy all"]]
        set s [expr {[dict get $r sb] - [dict get $r sa]}]
        set err [expr {$s - $target}]
        if {abs($err) <= 5e-4 * $target} { return [list $c $s $n] }
        if {$err < 0} { set lo [list $c $err] } else { set hi [list $c $err] }
        if {$n == 0 && $err > 0} {
            error "char: the driver is too slow for a $edge slew of $target s ($s s with no load)"
        }
        if {$hi eq ""} {
            # no upper bracket yet: step by the slope seen so far (or 10 fF to start)
            set c [expr {$c == 0 ? 10e-15 : $c * min(8.0, max(1.2, $target / $s))}]
            continue
        }
        lassign $lo c0 e0
        lassign $hi c1 e1
        if {$side == ($err < 0 ? -1 : 1)} {
            # the same end moved twice: halve the other end's weight (Illinois)
            if {$err < 0} { set e1 [expr {$e1 / 2.0}]; set hi [list $c1 $e1] } else { set e0 [expr {$e0 / 2.0}]; set lo [list $c0 $e0] }
        }
        set side [expr {$err < 0 ? -1 : 1}]
        set c [expr {$c0 - $e0 * ($c1 - $c0) / ($e1 - $e0)}]
    }
    error "char: no driver load found for a $edge slew of $target s in 20 runs"
}

# One table point: the pin IN of ARC makes edge EDGE with 20-80 % time SLEW (driver load CD),
# the output drives LOAD (F). EST: a guess of the output transition, to size the time step and window.
# One table point: the pin IN makes edge EDGE with 20-80 % time SLEW (driver load CD), the output
# OUT makes edge OEDGE and drives LOAD (F); SIDE {PIN LEVEL ...} holds the other inputs. EST: a
# guess of the output transition, to size the time step and window. FINAL: the static currents of
# the state after the edge (char::leakage: i(vdd), i(vss), i(vm_PIN) per input).
proc char::point {in out oedge side vdd edge slew cd load est final} {
    variable t0
    variable tdrv
    set half [expr {$vdd / 2.0}]
    set vfinal [expr {$oedge eq "rise" ? $vdd : 0.0}]
    set ifinal [expr {$edge eq "rise" ? $vdd : 0.0}]
    # time step: 1/20 of each edge while it moves (1/40 and 1/80 moved times by < 0.2 %, energies
    # < 0.7 %). The output edge is the later one: the step is capped at 1/20 of the faster of the two
    # edges. Where the output is the slower (a fast input into a large load), the cap is 1/20 of the
    # output's edge and the input's edge gets its 1/20 from breakpoints: the driver's ramp carries a
    # point every slew/20 until the pin has surely settled (ngspice lands on each), so that the
    # window (10 output edges long) is not walked at the input's step (up to 27,000 steps a point).
    set tstep [expr {max(0.1e-12, min($slew, $est) / 20.0)}]
    set bp {}
    if {$est > $slew} {
        set tstep [expr {max(0.1e-12, $est / 20.0)}]
        set bp [list [expr {max(0.1e-12, $slew / 20.0)}] [expr {$t0 + $tdrv + 4.0 * $slew}]]
    }
    set tstop [expr {$t0 + $tdrv + 3.0 * $slew + 10.0 * $est + 50e-12}]
    set tq [expr {$t0 / 2.0}]
    # every current whose charge the energy needs: the rails and each input pin
    set cur [concat {vdd i(vdd) vss i(vss)} [concat {*}[lmap {p -} [concat [list $in 0] $side] {list $p i(vm_$p)}]]]
    # a window that proves too short is doubled (at most 3 times): the output and the pin must end
    # within 0.1 % of VDD of their final level
    for {set n 0} {$n < 4} {incr n} {
        # the last time point may lie a rounding error before tstop: read the end values just before it
        set te [expr {$tstop * (1.0 - 1e-6)}]
        set m {}
        foreach {k v} $cur { lappend m "meas tran q_$k integ $v from=0 to=$te" "meas tran i0_$k find $v at=$tq" }
        set r [char::results [char::cmd "alter cd=$cd" "alter cl_$out=$load" [char::ramp_cmd $vdd $edge {*}$bp] \
            "tran $tstep $tstop" \
            "meas tran tin when v(n_$in)=$half $edge=1" \
            "meas tran tout when v(n_$out)=$half $oedge=1" \
            {*}[char::slew_meas n_$out $oedge $vdd o] {*}[char::slew_meas n_$in $edge $vdd i] {*}$m \
            "meas tran vo0 find v(n_$out) at=$tq" "meas tran voe find v(n_$out) at=$te" \
            "meas tran vie find v(n_$in) at=$te"]]
        if {abs([dict get $r voe] - $vfinal) <= 1e-3 * $vdd && abs([dict get $r vie] - $ifinal) <= 1e-3 * $vdd} break
        set tstop [expr {2.0 * $tstop}]
    }
    if {$n == 4} { error "char: $in $edge, slew $slew, load $load: output not settled by $tstop s" }
    set tin [dict get $r tin]
    set tout [dict get $r tout]
    set ib [dict get $r ib]
    # charge into the pin up to its 50 % point and up to the pin's 80 % (rise) / 20 % (fall) point
    set r2 [char::results [char::cmd "meas tran q50 integ i(vm_$in) from=0 to=$tin" \
                               "meas tran q80 integ i(vm_$in) from=0 to=$ib"]]
    # every transient leaves a plot in the session; kept, they slow each later command (a bench of
    # ~500 transients ran 3-4 times slower in its second half)
    char::cmd "destroy all"
    # each charge with the static currents taken out: the state before the edge until the output's
    # 50 % point, the state after it (its DC operating point) from there to the window's end
    set q {}
    foreach {k v} $cur {
        dict set q $k [expr {[dict get $r q_$k] - [dict get $r i0_$k] * $tout - [dict get $final $v] * ($tstop - $tout)}]
    }
    # the supply side of the cell: VDD and the side inputs held high; the ground side: VSS and the
    # side inputs held low (charges into the cell positive, out of it to VSS positive)
    set sdd [expr {-[dict get $q vdd]}]
    set sss [dict get $q vss]
    foreach {p lvl} $side {
        if {$lvl} { set sdd [expr {$sdd + [dict get $q $p]}] } else { set sss [expr {$sss - [dict get $q $p]}] }
    }
    set eload [expr {$load * $vdd * abs([dict get $r voe] - [dict get $r vo0])}]
    set energy [expr {$vdd * ($sdd + $sss) / 2.0 - $eload / 2.0}]
    return [dict create oedge $oedge delay [expr {$tout - $tin}] trans [expr {[dict get $r ob] - [dict get $r oa]}] \
                slew_in [expr {$ib - [dict get $r ia]}] energy $energy \
                cin_50 [expr {abs([dict get $r2 q50]) / $half}] \
                cin_80 [expr {abs([dict get $r2 q80] - [dict get $r i0_$in] * $ib) / (0.8 * $vdd)}] \
                qdd [expr {$sdd}] qss [expr {$sss}] qin [dict get $q $in] eload $eload \
                qvdd [expr {-[dict get $q vdd]}] qvss [dict get $q vss] qside [lmap {p -} $side {dict get $q $p}] \
                tstop $tstop tstep $tstep tout $tout vo0 [dict get $r vo0] voe [dict get $r voe]]
}

# Leakage of every input state from DC operating points; checks the outputs against the function.
proc char::leakage {inputs outputs functions vdd} {
    set rows {}
    foreach s [char::states $inputs] {
        set lines [char::cmd {*}[char::inputs_cmds $inputs $vdd "" $s] "op" \
                       "print i(vdd) i(vss) [join [lmap i $inputs {string cat i(vm_$i)}] { }] [join [lmap o $outputs {string cat v(n_$o)}] { }]"]
        set r {}
        foreach line $lines {
            if {[regexp {^\s*(\S+)\s+=\s+(\S+)} $line -> k v]} { dict set r [string tolower $k] $v }
        }
        set full $s
        foreach o $outputs {
            set want [liberty::fn_eval [dict get $functions $o] $s]
            set got [dict get $r [string tolower v(n_$o)]]
            if {abs($got - $want * $vdd) > 0.05 * $vdd} {
                error "char: state $s gives $o = $got V, the function says $want"
            }
            lappend full $o $want
        }
        set pin 0.0
        foreach {i v} $s { set pin [expr {$pin + $v * $vdd * [dict get $r [string tolower i(vm_$i)]]}] }
        set currents [dict create i(vdd) [dict get $r i(vdd)] i(vss) [dict get $r i(vss)]]
        foreach i $inputs { dict set currents i(vm_$i) [dict get $r [string tolower i(vm_$i)]] }
        lappend rows [dict create when [char::when $full] power [expr {-[dict get $r i(vdd)] * $vdd + $pin}] \
                          idd [dict get $r i(vdd)] iss [dict get $r i(vss)] pinpower $pin state $s currents $currents]
    }
    return $rows
}

# The deck: kit models at the corner, the driver, one unity buffer per input pin (selected by
# vsel_PIN, or held at vlvl_PIN), a load capacitor per output, the cell's netlist.
proc char::deck {rundir cell netlist subckt pins corner} {
    variable corners
    variable driver
    set c [dict get $corners $corner]
    set vdd [dict get $c vdd]
    set stdspice [kit::path stdspice]
    char::spit [file join $rundir .spiceinit] [join [list \
        "* written by scripts/char.tcl: the kit's PSP model, no initial-solution listing, one thread" \
        "osdi [kit::path osdi]" "set noinit" "set num_threads=1" ""] \n]
    set dports [char::subckt_ports $stdspice $driver]
    set dmap [dict create Y drv A din VDD vddd VSS 0]
    set d {}
    lappend d "* char.tcl: $cell at $corner ([dict get $c model], $vdd V, [dict get $c temp] C)"
    lappend d ".lib [kit::path models] [dict get $c model]"
    lappend d ".include $stdspice"
    lappend d ".include $netlist"
    lappend d ".temp [dict get $c temp]"
    lappend d "vdd vdd 0 $vdd" "vss vss 0 0" "vddd vddd 0 $vdd"
    lappend d "vdrv din 0 pwl(0 0 1e-9 0)"
    lappend d "xdrv [lmap p $dports {dict get $dmap $p}] $driver"
    lappend d "cd drv 0 0"
    set ports {}
    foreach p [char::subckt_ports $netlist $subckt] {
        if {![dict exists $pins $p]} { error "char: port $p of $subckt in $netlist is not a pin of $cell" }
        switch -- $p { VDD { lappend ports vdd } VSS { lappend ports vss } default { lappend ports n_$p } }
    }
    dict for {p dir} $pins {
        if {$dir eq "input"} {
            lappend d "vsel_$p sel_$p 0 0" "vlvl_$p lvl_$p 0 0" \
                "b_$p src_$p 0 v = v(sel_$p) * v(drv) + v(lvl_$p)" "vm_$p src_$p n_$p 0"
        } elseif {$dir eq "output"} {
            lappend d "cl_$p n_$p 0 1e-15"
        }
    }
    lappend d "xcell $ports $subckt" ".end" ""
    set deck [file join $rundir char.sp]
    char::spit $deck [join $d \n]
    return $deck
}

# ---------------------------------------------------------------- provenance
# The files of the repository a Liberty of CELL is made from: what a change to any of them means
# the Liberty must be made again. (A kit cell: only the scripts; its netlist is the kit's.)
proc char::inputs {cell} {
    set scripts {scripts/char.tcl scripts/liberty.tcl scripts/library.tcl scripts/kit.tcl}
    # a flip-flop's Liberty is written by char_seq.tcl as well
    if {[char::is_sequential $cell]} { lappend scripts scripts/char_seq.tcl }
    if {[char::is_kit_cell $cell]} { return $scripts }
    return [concat [list layout/$cell.mag netlist/$cell.cdl lef/$cell.lef netlist/cells.tsv \
                        scripts/cell.tcl mk/char.mk] $scripts]
}

# Is CELL a flip-flop (a kit cell: an ff group in the kit's Liberty; ours: one in cells.tsv)?
proc char::is_sequential {cell} {
    if {[char::is_kit_cell $cell]} {
        if {[catch {liberty::read [kit::path libtt] [list $cell]} l]} { return 0 }
        return [liberty::is_sequential $l $cell]
    }
    if {[catch {exg::cell $cell} row]} { return 0 }
    return [regexp {(^|;)\s*(ff|latch)\(} [dict get $row function]]
}

# {commit HASH dirty {PATH ...}}: the last commit that touched PATHS, at which they equal HEAD's
# (else HEAD itself), and the paths with uncommitted changes (or not tracked at all).
proc char::provenance {top paths} {
    if {[catch {exec git -C $top rev-parse --verify HEAD} head]} {
        return [dict create commit unknown dirty $paths]
    }
    set c [exec git -C $top log -1 --format=%H HEAD -- {*}$paths]
    if {$c eq "" || [catch {exec git -C $top diff --quiet $c HEAD -- {*}$paths}]} { set c $head }
    set dirty {}
    foreach line [split [exec git -C $top status --porcelain --untracked-files=all -- {*}$paths] \n] {
        if {[string trim $line] ne ""} { lappend dirty [string range $line 3 end] }
    }
    foreach p $paths {
        if {[catch {exec git -C $top ls-files --error-unmatch -- $p}] && $p ni $dirty} { lappend dirty $p }
    }
    return [dict create commit [string range $c 0 11] dirty $dirty]
}

# Problems with the provenance a Liberty header states, for CELL's inputs now: {} when the commit
# it names exists, every input is tracked, and the inputs there equal the working tree's.
proc char::check_inputs {top libfile cell} {
    set head [char::slurp $libfile]
    if {![regexp {\n\s*inputs\s+as at git ([0-9a-f]{7,40})\M} $head -> c]} {
        return [list "$libfile: the header names no commit of its inputs (an 'inputs  as at git <hash>' line)"]
    }
    set out {}
    if {[regexp -nocase {uncommitted changes} $head]} { lappend out "$libfile: made from inputs with uncommitted changes" }
    if {[catch {exec git -C $top cat-file -e $c^{commit}}]} {
        lappend out "$libfile: commit $c is not in this repository"
        return $out
    }
    set paths [char::inputs $cell]
    foreach p $paths {
        if {[catch {exec git -C $top ls-files --error-unmatch -- $p}]} { lappend out "$libfile: input $p is not tracked" }
    }
    if {[catch {exec git -C $top diff --quiet $c -- {*}$paths}]} {
        set files [exec git -C $top diff --name-only $c -- {*}$paths]
        lappend out "$libfile: inputs changed since $c: [join [split $files \n] {, }]"
    }
    return $out
}

proc char::ngspice_version {} {
    catch {exec ngspice -v} v
    if {[regexp {ngspice-[0-9A-Za-z.+-]+} $v m]} { return $m }
    return "unknown"
}

# ---------------------------------------------------------------- Liberty output
proc char::idx {list} { return "\"[join [lmap x $list {char::num $x}] {, }]\"" }

proc char::table_text {ind name template i1 i2 rows} {
    set t {}
    lappend t "$ind$name ($template) \{"
    lappend t "$ind  index_1 ([char::idx $i1]);"
    lappend t "$ind  index_2 ([char::idx $i2]);"
    lappend t "$ind  values ( \\"
    set n [llength $rows]
    set k 0
    foreach r $rows {
        incr k
        lappend t "$ind    [char::idx $r][expr {$k < $n ? ", \\" : " \\"}]"
    }
    lappend t "$ind  );"
    lappend t "$ind\}"
    return $t
}

# The header's lines on internal power (char::point computes it).
proc char::power_text {} {
    return [list \
        "   internal power energy (pJ) per output edge, on the kit's convention: the mean of the supply side" \
        "                  (VDD and the side inputs held high: VDD x the charge they give) and the ground side" \
        "                  (VSS and the side inputs held low: VDD x the charge they take), less C_load VDD dV_out / 2;" \
        "                  the static currents of the states before and after the edge taken out. By charge" \
        "                  conservation: the supply side's energy + VDD Q_pin / 2, less C_load VDD^2 on an output" \
        "                  rise (measured on the kit's nand2_2, a21oi_1, xor2_1 netlists against the kit's tables)"]
}

# The library group's opening lines, up to its default operating conditions: units, thresholds, the
# corner's supply and temperature (the same in every Liberty file of the library).
proc char::library_head {libname vdd temp} {
    set L [list "library ($libname) \{"]
    foreach {k v} {
        delay_model table_lookup
    } { lappend L "  $k : $v;" }
    lappend L "  capacitive_load_unit (1,pf);"
    foreach {k v} {
        current_unit "\"1uA\"" leakage_power_unit "\"1pW\"" pulling_resistance_unit "\"1kohm\""
        time_unit "\"1ns\"" voltage_unit "\"1V\""
        input_threshold_pct_fall 50 input_threshold_pct_rise 50
        output_threshold_pct_fall 50 output_threshold_pct_rise 50
        slew_derate_from_library 1
        slew_lower_threshold_pct_fall 20 slew_lower_threshold_pct_rise 20
        slew_upper_threshold_pct_fall 80 slew_upper_threshold_pct_rise 80
    } { lappend L "  $k : $v;" }
    lappend L "  nom_process : 1;" "  nom_temperature : $temp;" "  nom_voltage : $vdd;"
    lappend L "  voltage_map (VDD, $vdd);" "  voltage_map (VSS, 0);"
    lappend L "  operating_conditions ($libname) \{" "    process : 1;" "    temperature : $temp;" "    voltage : $vdd;" "  \}"
    lappend L "  default_operating_conditions : $libname;"
    return $L
}

# The "inputs as at git ..." lines of a header.
proc char::inputs_text {prov inputs} {
    set state [expr {[llength [dict get $prov dirty]] ? " WITH UNCOMMITTED CHANGES in [join [dict get $prov dirty] {, }]" : " (their last commit)"}]
    set L [list "   inputs         as at git [dict get $prov commit]$state:"]
    set line "                 "
    foreach p $inputs {
        if {[string length "$line $p"] > 100} { lappend L $line; set line "                 " }
        append line " $p"
    }
    lappend L $line
    return $L
}

# A filler (no logic pins): the Liberty the kit writes for its fill cells (area, footprint, leakage,
# dont_touch, dont_use, is_filler_cell), with the supply pins. Leakage: VDD I(VDD) at the DC
# operating point of the extracted netlist at the corner (scripts/dc.tcl holds that current to its
# bound). Footprint "exg_tap_fill", the family's.
proc char::filler {cell corner netlist rundir out prov inputs_used pins} {
    variable corners
    global top
    set c [dict get $corners $corner]
    set vdd [dict get $c vdd]
    file mkdir $rundir
    char::say "$cell at $corner ([dict get $c model], $vdd V, [dict get $c temp] C): a filler, DC operating point only; run folder $rundir"
    set deck [char::deck $rundir $cell $netlist $cell $pins $corner]
    set cwd [pwd]
    cd $rundir
    char::start $rundir $deck
    try {
        set leak [lindex [char::leakage {} {} {} $vdd] 0]
    } finally {
        char::stop
        cd $cwd
    }
    set libname extraguard_$corner
    set L [list "/* extraguard Liberty: $cell at corner $corner (a filler: no logic pins)" \
               "   generator      scripts/char.tcl, [char::ngspice_version], one session, one thread"]
    lappend L {*}[char::inputs_text $prov $inputs_used]
    lappend L "   netlist        [file tail $netlist] ($cell)" \
        "   models         cornerMOSlv.lib [dict get $c model], [char::num $vdd] V, [dict get $c temp] C" \
        "   leakage (pW)   DC operating point: VDD I(VDD)" \
        "   attributes     as the kit's fill cells: dont_touch, dont_use, is_filler_cell" "*/"
    lappend L {*}[char::library_head $libname [char::num $vdd] [dict get $c temp]]
    lappend L "  cell ($cell) \{" "    area : [char::num [char::lef_area $top $cell]];" \
        "    cell_footprint : \"exg_tap_fill\";" \
        "    cell_leakage_power : [char::num [expr {abs([dict get $leak power]) < 1e-30 ? 0 : [dict get $leak power] * 1e12}]];" \
        "    dont_touch : true;" "    dont_use : true;" "    is_filler_cell : true;"
    lappend L "    pg_pin (VDD) \{" "      pg_type : primary_power;" "      voltage_name : \"VDD\";" "    \}"
    lappend L "    pg_pin (VSS) \{" "      pg_type : primary_ground;" "      voltage_name : \"VSS\";" "    \}"
    lappend L "  \}" "\}" ""
    file mkdir [file dirname $out]
    char::spit $out [join $L \n]
    char::say [format "leakage %.4g pW (I(VDD) %.4g A); wrote %s; transcript %s/ngspice.log" \
                   [expr {[dict get $leak power] * 1e12}] [dict get $leak idd] $out $rundir]
}

proc char::liberty {info} {
    dict with info {}
    set vdd [char::num $vdd]
    set n1 [llength $slews]
    set n2 [llength $loads]
    set dt "exg_delay_${n1}x$n2"
    set pt "exg_power_${n1}x$n2"
    set L {}
    lappend L "/* extraguard Liberty: $cell at corner $corner"
    lappend L "   generator      scripts/char.tcl, $ngspice, one session, one thread"
    lappend L {*}[char::inputs_text $prov $inputs]
    lappend L "   netlist        $netlist_name ($subckt)"
    lappend L "   models         cornerMOSlv.lib $model, $vdd V, $temp C"
    if {$n1 == [llength $allslews] && $n2 == [llength $allloads]} {
        lappend L "   table indices  as the kit twin $twin in [file tail $kitlib]"
    } else {
        lappend L "   table indices  a ${n1}x$n2 part of the kit twin $twin's in [file tail $kitlib] (-points: slew\
                      [join [lmap i $si {expr {$i + 1}}] ,] x load [join [lmap j $li {expr {$j + 1}}] ,])"
    }
    lappend L "   input edge     driver-shaped: kit sg13g2_inv_2 (20 ps input ramp) loading Cd, copied onto the"
    lappend L "                  pin by an ideal unity buffer; Cd set per index so the pin's 20-80 % time equals"
    lappend L "                  the index (within 0.05 %)"
    lappend L "   delay 50 %->50 %, transitions 20-80 % (slew_derate_from_library 1)"
    lappend L "   time step      1/20 of the faster of input and output edge; window until output and pin settle to 0.1 %"
    foreach l [char::power_text] { lappend L $l }
    lappend L "   side inputs    a timing and internal_power group per sensitizing state of the other inputs"
    lappend L "                  (when, sdf_cond), and an unconditioned group whose every entry is the largest"
    lappend L "                  of the states' (non_unate where the states' senses differ); one state: one group"
    lappend L "   capacitance    per point, charge into the pin until it has made 80 % of its swing / (0.8 VDD);"
    lappend L "                  rise_/fall_capacitance the mean over the points of every arc and state from the"
    lappend L "                  pin, _range their min and max"
    lappend L "   leakage (pW)   DC operating point per input state: VDD I(VDD) + the inputs' V I; cell_leakage_power"
    lappend L "                  the mean over the states"
    lappend L "   limits         max_capacitance, min_capacitance, max_transition as the kit twin's"
    lappend L "*/"
    lappend L {*}[char::library_head $libname $vdd $temp]
    lappend L "  lu_table_template ($dt) \{" \
        "    variable_1 : input_net_transition;" "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([char::idx $slews]);" "    index_2 ([char::idx $loads]);" "  \}"
    lappend L "  power_lut_template ($pt) \{" \
        "    variable_1 : input_transition_time;" "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([char::idx $slews]);" "    index_2 ([char::idx $loads]);" "  \}"
    lappend L "  cell ($cell) \{"
    lappend L "    area : [char::num $area];"
    set sum 0.0
    foreach l $leak { set sum [expr {$sum + [dict get $l power]}] }
    lappend L "    cell_leakage_power : [char::num [expr {$sum / [llength $leak] * 1e12}]];"
    foreach l $leak {
        lappend L "    leakage_power () \{" "      value : [char::num [expr {[dict get $l power] * 1e12}]];" \
            "      when : \"[dict get $l when]\";" "    \}"
    }
    lappend L "    pg_pin (VDD) \{" "      pg_type : primary_power;" "      voltage_name : \"VDD\";" "    \}"
    lappend L "    pg_pin (VSS) \{" "      pg_type : primary_ground;" "      voltage_name : \"VSS\";" "    \}"
    dict for {p dir} $pins {
        if {$dir ne "output"} continue
        lappend L "    pin ($p) \{" "      direction : \"output\";" "      function : \"[dict get $functions $p]\";" \
            "      related_power_pin : \"VDD\";" "      related_ground_pin : \"VSS\";" \
            "      min_capacitance : [char::num [dict get $limits $p min_capacitance]];" \
            "      max_capacitance : [char::num [dict get $limits $p max_capacitance]];"
        # the kit's order: every timing group of the pin, then every internal_power group
        set tl {}
        set pl {}
        foreach a $arcs {
            if {[dict get $a out] ne $p} continue
            set in [dict get $a in]
            set g [dict get $groups $in,$p]
            foreach t [dict get $g timing] {
                lappend tl "      timing () \{" "        related_pin : \"$in\";"
                if {[dict get $t sdf] ne ""} { lappend tl "        sdf_cond : \"[dict get $t sdf]\";" }
                lappend tl "        timing_sense : [dict get $t sense];" "        timing_type : combinational;"
                if {[dict get $t when] ne ""} { lappend tl "        when : \"[dict get $t when]\";" }
                foreach name {cell_rise rise_transition cell_fall fall_transition} {
                    lappend tl {*}[char::table_text "        " $name $dt $slews $loads [dict get $t tables $name]]
                }
                lappend tl "      \}"
            }
            foreach w [dict get $g power] {
                lappend pl "      internal_power () \{" "        related_pin : \"$in\";"
                if {[dict get $w when] ne ""} { lappend pl "        when : \"[dict get $w when]\";" }
                foreach name {rise_power fall_power} {
                    lappend pl {*}[char::table_text "        " $name $pt $slews $loads [dict get $w tables $name]]
                }
                lappend pl "      \}"
            }
        }
        lappend L {*}$tl {*}$pl
        lappend L "    \}"
    }
    dict for {p dir} $pins {
        if {$dir ne "input"} continue
        set cr [dict get $caps $p rise]
        set cf [dict get $caps $p fall]
        lappend L "    pin ($p) \{" "      direction : \"input\";" \
            "      related_power_pin : \"VDD\";" "      related_ground_pin : \"VSS\";" \
            "      max_transition : [char::num [dict get $limits $p max_transition]];" \
            "      capacitance : [char::num [expr {([dict get $cr mean] + [dict get $cf mean]) / 2.0}]];" \
            "      rise_capacitance : [char::num [dict get $cr mean]];" \
            "      rise_capacitance_range ([char::num [dict get $cr min]], [char::num [dict get $cr max]]);" \
            "      fall_capacitance : [char::num [dict get $cf mean]];" \
            "      fall_capacitance_range ([char::num [dict get $cf min]], [char::num [dict get $cf max]]);" \
            "    \}"
    }
    lappend L "  \}" "\}" ""
    return [join $L \n]
}

proc char::twin_arc {twinlib twin out in} {
    set tp [dict get $twinlib cells $twin pins]
    if {![dict exists $tp $out]} { error "char: kit twin $twin has no output pin $out" }
    set arcs [dict get $tp $out timing]
    foreach a $arcs { if {[dict get $a attrs related_pin] eq $in} { return $a } }
    if {![llength $arcs]} { error "char: kit twin $twin has no timing arc on $out" }
    return [lindex $arcs 0]
}

proc char::stats {list} {
    set s 0.0
    foreach x $list { set s [expr {$s + $x}] }
    return [dict create mean [expr {$s / [llength $list]}] \
                min [tcl::mathfunc::min {*}$list] max [tcl::mathfunc::max {*}$list]]
}

proc char::usage {} {
    return "usage: tclsh scripts/char.tcl CELL CORNER ?-rundir DIR? ?-out FILE? ?-netlist FILE? ?-subckt NAME? ?-function SPEC? ?-points \"I,J ...\"? ?-cpoints \"I,J ...\"?\n       tclsh scripts/char.tcl -check-inputs LIBFILE CELL"
}

proc char::main {argv} {
    variable corners
    global top
    set t0 [clock milliseconds]
    if {[lindex $argv 0] eq "-check-inputs"} {
        if {[llength $argv] != 3} { puts stderr [char::usage]; exit 2 }
        lassign $argv - libfile cell
        set problems [char::check_inputs $top $libfile $cell]
        if {[llength $problems]} {
            foreach p $problems { puts "char: $p" }
            exit 1
        }
        puts "char: $libfile: its inputs are those of a commit in this repository"
        return
    }
    if {[llength $argv] < 2 || [llength $argv] % 2} { puts stderr [char::usage]; exit 2 }
    set argv [lassign $argv cell corner]
    if {![dict exists $corners $corner]} { error "char: unknown corner '$corner' (known: [dict keys $corners])" }
    kit::check
    set kitcell [char::is_kit_cell $cell]
    set opt [dict create -rundir [file join $top build char ${cell}_$corner] \
                 -netlist [expr {$kitcell ? [kit::path stdspice] : [file join $top build $cell ${cell}_pex.spice]}] \
                 -subckt $cell -out "" -function "" -points "" -cpoints ""]
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { error "char: unknown option $k\n[char::usage]" }
        dict set opt $k $v
    }
    dict with opt {}
    set rundir [file normalize ${-rundir}]
    set netlist [file normalize ${-netlist}]
    set subckt ${-subckt}
    set out [expr {${-out} eq "" ? [file join $rundir $cell.lib] : [file normalize ${-out}]}]
    # no stale result may stand in for this run
    file delete $out [file join $rundir points.tsv]
    if {![file exists $netlist]} { error "char: no netlist $netlist (run make cell C=$cell)" }
    set c [dict get $corners $corner]
    set vdd [dict get $c vdd]
    set inputs_used [char::inputs $cell]
    set prov [char::provenance $top $inputs_used]

    # what the cell is
    lassign [char::cell_row $top $cell] - twin fnspec
    if {${-function} ne ""} { set fnspec ${-function} }
    set pins [char::pininfo $top $cell]
    set inputs [dict keys [dict filter $pins value input]]
    set outputs [dict keys [dict filter $pins value output]]
    if {[lsort [dict keys [dict filter $pins value inout]]] ne {VDD VSS}} {
        error "char: $cell must have exactly the supply pins VDD and VSS ([dict keys [dict filter $pins value inout]])"
    }
    # a filler (cells.tsv: function "-", rows fill:<sites>) has neither inputs nor outputs
    if {[exg::is_filler $cell] || ![llength $inputs] && ![llength $outputs]} {
        if {!([exg::is_filler $cell] && ![llength $inputs] && ![llength $outputs] && $fnspec eq "-")} {
            error "char: $cell: a filler has function \"-\", rows fill:<sites> in cells.tsv and no logic pin in its CDL ($fnspec; pins [dict keys $pins])"
        }
        char::filler $cell $corner $netlist $rundir $out $prov $inputs_used $pins
        return
    }
    set functions {}
    foreach f [split $fnspec ";"] {
        # a state group (ff(IQ,IQN):...) is no output function: char::seq::state_group reads it
        if {[regexp {^\s*(ff|latch)\(} $f]} continue
        if {![regexp {^\s*(\S+)\s*=\s*(.+?)\s*$} $f -> o e]} { error "char: cannot read function '$f' of $cell" }
        dict set functions $o $e
    }
    if {[lsort [dict keys $functions]] ne [lsort $outputs]} {
        error "char: cells.tsv gives functions for [dict keys $functions], the CDL has outputs $outputs"
    }
    # a flip-flop: the sequential characterisation (scripts/char_seq.tcl)
    set ff [char::seq::state_group $cell $fnspec]
    if {[dict size $ff]} {
        char::seq::main $cell $corner $rundir $out $netlist $subckt $pins $functions $ff $twin \
            [kit::path [dict get $c kitlib]] $prov $inputs_used ${-points} ${-cpoints}
        return
    }
    if {${-cpoints} ne ""} { error "char: -cpoints is for a flip-flop's constraint tables; $cell has none" }
    set arcs [char::arcs $inputs $functions]
    set kitlib [kit::path [dict get $c kitlib]]
    set tl [liberty::read $kitlib [list $twin]]
    set a0 [char::twin_arc $tl $twin [lindex $outputs 0] [lindex $inputs 0]]
    set allslews [dict get $a0 tables cell_rise index_1]
    set allloads [dict get $a0 tables cell_rise index_2]
    set grid [char::grid ${-points} $allslews $allloads]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set si [dict get $grid si]
    set li [dict get $grid li]
    set limits {}
    foreach o $outputs {
        set pa [dict get $tl cells $twin pins $o attrs]
        dict set limits $o min_capacitance [dict get $pa min_capacitance]
        dict set limits $o max_capacitance [dict get $pa max_capacitance]
    }
    foreach i $inputs {
        set mt [lindex $allslews end]
        if {[dict exists $tl cells $twin pins $i attrs max_transition]} {
            set mt [dict get $tl cells $twin pins $i attrs max_transition]
        }
        dict set limits $i max_transition $mt
    }

    file mkdir $rundir
    set nstates [tcl::mathop::+ 0 {*}[lmap a $arcs {llength [dict get $a states]}]]
    char::say "$cell at $corner ([dict get $c model], $vdd V, [dict get $c temp] C): [llength $arcs] arc(s) in\
        $nstates side state(s), [llength $slews]x[llength $loads] points; run folder $rundir"
    if {[llength [dict get $prov dirty]]} {
        char::say "inputs with uncommitted changes: [join [dict get $prov dirty] {, }] (the header says so; not installable)"
    }
    set deck [char::deck $rundir $cell $netlist $subckt $pins $corner]
    set cwd [pwd]
    cd $rundir
    char::start $rundir $deck
    set ntran 0
    try {
        set leak [char::leakage $inputs $outputs $functions $vdd]
        char::say "leakage: [join [lmap l $leak {format {%s %.4g pW (inputs %.3g pW)} [dict get $l when] [expr {[dict get $l power]*1e12}] [expr {[dict get $l pinpower]*1e12}]}] {, }]"
        # driver loads per edge and index slew
        set cd {}
        foreach edge {rise fall} {
            foreach s $slews {
                lassign [char::calibrate $vdd $edge [expr {$s * 1e-9}]] cap got n
                incr ntran [expr {$n + 1}]
                dict set cd $edge,$s $cap
            }
        }
        char::say "driver calibrated: [llength $slews] slews x 2 edges"
        set raw {}
        # meas: {IN,OUT {STATE {NAME {ROW {COL value}}}}}
        set meas {}
        set caps {}
        foreach a $arcs {
            set in [dict get $a in]
            set o [dict get $a out]
            set ta [char::twin_arc $tl $twin $o $in]
            set k 0
            foreach st [dict get $a states] {
                set side [dict get $st side]
                char::cmd {*}[char::inputs_cmds $inputs $vdd $in $side]
                # outputs other than the arc's carry the smallest table load
                foreach other $outputs {
                    if {$other ne $o} { char::cmd "alter cl_$other=[expr {[lindex $allloads 0] * 1e-12}]" }
                }
                # the static currents after each pin edge: the DC operating point of that input state
                set final {}
                foreach edge {rise fall} {
                    set after [concat $side [list $in [expr {$edge eq "rise"}]]]
                    foreach l $leak {
                        set match 1
                        foreach {p v} $after { if {[dict get $l state $p] != $v} { set match 0 } }
                        if {$match} { dict set final $edge [dict get $l currents] }
                    }
                }
                foreach edge {rise fall} {
                    set oedge [char::out_edge [dict get $st sense] $edge]
                    foreach i $si s $slews {
                        foreach j $li l $loads {
                            set est [expr {1e-9 * [lindex [dict get $ta tables ${oedge}_transition values] $i $j]}]
                            set p [char::point $in $o $oedge $side $vdd $edge [expr {$s * 1e-9}] [dict get $cd $edge,$s] \
                                       [expr {$l * 1e-12}] $est [dict get $final $edge]]
                            incr ntran
                            if {abs([dict get $p slew_in] - $s * 1e-9) > 5e-3 * $s * 1e-9} {
                                error "char: pin slew [dict get $p slew_in] s instead of $s ns"
                            }
                            lappend raw [concat [list arc $in->$o when [char::when_arc $side] edge $edge i [expr {$i + 1}] j [expr {$j + 1}] slew $s load $l] $p]
                            dict set meas $in,$o $k cell_$oedge $i $j [expr {[dict get $p delay] * 1e9}]
                            dict set meas $in,$o $k ${oedge}_transition $i $j [expr {[dict get $p trans] * 1e9}]
                            dict set meas $in,$o $k ${oedge}_power $i $j [expr {[dict get $p energy] * 1e12}]
                            dict lappend caps $in,$edge [expr {[dict get $p cin_80] * 1e12}]
                        }
                    }
                    char::say "arc $in -> $o [expr {[llength [dict get $a states]] > 1 ? "when [char::when_arc $side]" : ""}], pin $edge:\
                        [expr {[llength $slews] * [llength $loads]}] points done"
                }
                incr k
            }
        }
    } finally {
        char::stop
        cd $cwd
    }
    # tables as rows in index_1 order; then the groups of each arc
    set groups {}
    foreach a $arcs {
        set key [dict get $a in],[dict get $a out]
        set tabs {}
        dict for {k names} [dict get $meas $key] {
            dict for {name rows} $names {
                dict set tabs $k $name [lmap i $si {lmap j $li {dict get $rows $i $j}}]
            }
        }
        dict set groups $key [char::groups $a $tabs]
    }
    set capd {}
    foreach i $inputs {
        foreach edge {rise fall} {
            if {![dict exists $caps $i,$edge]} { error "char: input $i has no arc to measure its capacitance" }
            dict set capd $i $edge [char::stats [dict get $caps $i,$edge]]
        }
    }
    # raw points for inspection
    set h [open [file join $rundir points.tsv] w]
    puts $h [join [dict keys [lindex $raw 0]] \t]
    foreach r $raw { puts $h [join [dict values $r] \t] }
    close $h
    set info [dict create cell $cell corner $corner libname extraguard_$corner prov $prov inputs $inputs_used \
                  ngspice [char::ngspice_version] netlist_name [file tail $netlist] subckt $subckt \
                  model [dict get $c model] vdd $vdd temp [dict get $c temp] twin $twin kitlib $kitlib \
                  slews $slews loads $loads allslews $allslews allloads $allloads si $si li $li \
                  area [char::lef_area $top $cell] leak $leak pins $pins \
                  functions $functions arcs $arcs groups $groups limits $limits caps $capd]
    file mkdir [file dirname $out]
    char::spit $out [char::liberty $info]
    set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    char::say "wrote $out ($ntran transients, $dt s); points $rundir/points.tsv, transcript $rundir/ngspice.log"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $::argv} msg]} {
        puts stderr [expr {[info exists ::env(EXG_DEBUG)] ? $::errorInfo : $msg}]
        exit 1
    }
}
