# resim.tcl -- independent re-simulation of a cell's Liberty, and the post-layout function test.
#
# Written apart from char.tcl on purpose (own decks, own input waveform, own measurement code), so
# that a fault in one shows up against the other. Only the Liberty reader (scripts/liberty.tcl) is
# shared. Combinational cells here; a flip-flop (its Liberty has an ff group) goes to
# scripts/resim_seq.tcl for check, compare and function (see resim::sequential and that file).
#
#   tclsh scripts/resim.tcl measure  CELL CORNER ?-kit? ?-netlist F? ?-dir D? ?-points P?
#       ngspice on the cell (default build/CELL/CELL_pex.spice; -kit: the kit twin's schematic
#       netlist) at the kit twin's table points -> D/meas.dict (default build/resim/CELL_CORNER/).
#       CELL may be a kit cell (sg13g2_*) with -kit: its own twin, function from the kit Liberty.
#       P: "all" (default) or index pairs "r,c r,c ..." (row = slew, column = load)
#   tclsh scripts/resim.tcl compare  CELL CORNER MEAS LIB ?-kit? ?-gate? ?-report F?
#       every Liberty entry type of LIB against MEAS, one PASS/FAIL line per figure (exit 1 on a
#       failure); -gate: only the 5 % / 2 ps gate on the delay and transition tables
#   tclsh scripts/resim.tcl check    CELL CORNER ?LIB? ?-kit? ?-netlist F? ?-dir D? ?-points P?
#       measure, then compare (default LIB lib/exg_CORNER/CELL.lib); report D/report.txt
#   tclsh scripts/resim.tcl pincap   CELL CORNER ?-kit? ?-netlist F? ?-dir D? ?-lib LIB? ?-freq HZ? ?-steps N?
#       pin capacitance by the small-signal input admittance (not a transient charge) over the
#       input's DC levels, per input and sensitizing side state, outputs free (slow-edge limit)
#       and held (fast-edge limit) -> D/pincap.tsv (default build/resim/pincap_CELL_CORNER[_kit]/);
#       -lib: then pincap_compare against LIB. See "Pin capacitance" below.
#   tclsh scripts/resim.tcl pincap_compare CELL CORNER TSV LIB ?-kit?
#       each input's capacitance and rise_/fall_capacitance in LIB within the limits of TSV,
#       widened by pincap_tol (exit 1 on a failure)
#   tclsh scripts/resim.tcl function CELL CORNER ?-netlist F? ?-verilog F? ?-dir D?
#       every input vector through ngspice on the extracted netlist and through iverilog on the
#       Verilog model (default verilog/CELL.v); exit 1 unless they agree vector by vector (and
#       with cells.tsv); table D/function.txt
#
# Side inputs: every input is measured in every side state that sensitizes it (the operating
# points over all vectors decide which do, and must agree with the function), one set of tables
# per state. compare checks each `when` group against its state, the coverage of the states by
# when groups, the unconditioned group against the worst state entry by entry (min taken for max
# fails), timing_sense per group (non_unate where the states differ) and every related_pin.
#
# Input edge, driver-shaped: a kit inverter (sg13g2_inv_4) fed a linear ramp of the index slew
# drives a capacitor tuned (2-3 rounds) so its output slew is near the index slew; that waveform is
# recorded per slew and edge, time-scaled so its 20-80 % time is exactly the index slew, and
# applied to the cell as a PWL source (the cell's Miller kick does not bend it; every load sees the
# same edge). One ngspice session per corner holds every operating point and transient.
# What is measured, per side state, table point and edge (SI in meas.dict, Liberty units in the
# comparison):
#   delay        input 50 % -> output 50 %;  transition  output 20-80 % (slew_derate 1)
#   energy       VDD/2 (Q_VDD + Q_high + Q_VSS + Q_low - Q_load) over the edge's window, static
#                currents (before and after the edge, from the operating points) taken out: the
#                kit's convention, the mean of the supply side (VDD and the side inputs held high,
#                the charge they give) and the ground side (VSS and the side inputs held low, the
#                charge they take), less the load's C VDD dV / 2. The side inputs' charge (coupling
#                from the output and the internal nodes into their gates) nets to ~0 over a cycle
#                but moves energy between the edges: without it nand2_2's per-edge energies were
#                11-58 % off the kit's at (1,1)-(4,4), with it within 14.1 % (tests/test_resim.tcl). A
#                single-input cell has no side inputs: its inv_2 tables agree within ~20 % up to
#                0.216 pF and ~35 % at their non-monotonic large-load points; char.tcl's within 3 %
#   capacitance  ours: charge into the pin until it has made 80 % of its swing, less the static
#                current over that time, / (0.8 VDD): the definition our Liberty states in its header;
#                the kit's (its Liberty states none): charge over the whole input edge / VDD; the Liberty's
#                rise/fall_capacitance against the mean over the grid, _range against min and max
#   leakage      per input vector, DC: power delivered by VDD and by the inputs held high (gate
#                leakage; the kit's inv_2 agrees with this sum within 8 % (tt) / 2 % (ss), while
#                VDD alone is 34 % low in the state A=1)
#   timing_sense per side state from the transients, confirmed by the operating points; per
#                output/input pair over all its states (non_unate where they differ)
# Tolerances: see resim::tol below.

set ::resim_top [file dirname [file dirname [file normalize [info script]]]]
source [file join $::resim_top scripts kit.tcl]
source [file join $::resim_top scripts liberty.tcl]
source [file join $::resim_top scripts library.tcl]

namespace eval resim {
    # corner -> kit model section, supply, temperature, kit Liberty giving the twin's table index
    variable corners $exg::corners
    # Input edges: the kit cell that shapes them and its own input ramp. A Liberty of ours states the
    # convention it was made with in its header ("driver-shaped: kit sg13g2_inv_2 (20 ps input ramp)");
    # the bench then drives with that (see stated_edge). Otherwise (the kit's Liberty states none):
    # sg13g2_inv_4 with an input ramp of the pin's own 20-80 % time (drive_ramp "").
    variable default_driver sg13g2_inv_4
    variable driver sg13g2_inv_4
    variable drive_ramp ""
    variable stated 0
    # Settling time after an edge before the next one: base + per pF of load (checked afterwards).
    variable settle_base 2e-9
    variable settle_per_pf 25e-9
    # largest transient step = edge time / step_div (see measure)
    variable step_div 10.0
    # gear: the supply-charge integrals (internal power) settle at a coarser step than with trap
    variable spice_options "method=gear"
}

proc resim::log {msg} { puts "resim: $msg"; flush stdout }
proc resim::slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }
proc resim::spit {f d} { set h [open $f w]; puts -nonewline $h $d; close $h }

proc resim::corner {name} {
    variable corners
    if {![dict exists $corners $name]} { error "unknown corner '$name' (known: [dict keys $corners])" }
    return [dict get $corners $name]
}

# ---------------------------------------------------------------------------------------------
# cells.tsv and Liberty-syntax functions

# A library cell's row of cells.tsv; a kit cell (sg13g2_*, for -kit runs on the kit's own netlist)
# is its own twin, its function read from the kit's typical Liberty in place.
proc resim::cell_row {cell} {
    if {$cell in [exg::cells]} { return [exg::cell $cell] }
    if {![string match sg13g2_* $cell]} { error "cell '$cell' is neither in netlist/cells.tsv nor a kit cell" }
    set L [liberty::read [kit::path libtt] [list $cell]]
    set f {}
    dict for {p pin} [dict get $L cells $cell pins] {
        if {[dict exists $pin attrs function] && [dict get $pin attrs direction] eq "output"} {
            lappend f "$p=[dict get $pin attrs function]"
        }
    }
    return [dict create twin $cell function [join $f ";"] note "kit cell" kit 1]
}

# "Y=!A" or "Y=...;Z=..." -> dict output -> expression (Liberty syntax)
proc resim::outputs_of {function} {
    set d {}
    foreach item [split $function ";,"] {
        set item [string trim $item]
        if {$item eq ""} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $item -> o e]} { error "bad function '$item'" }
        dict set d $o $e
    }
    return $d
}

# Inputs of a Liberty-syntax expression, in order of appearance.
proc resim::fn_inputs {e} {
    set ins {}
    foreach t [liberty::fn_tokens $e] {
        if {[regexp {^[A-Za-z_]} $t] && $t ni $ins} { lappend ins $t }
    }
    return $ins
}

proc resim::fn_eval {e values} { return [liberty::fn_eval $e $values] }

# All input vectors in binary order (first input is the most significant bit).
proc resim::vectors {inputs} { return [exg::states $inputs] }

# ---------------------------------------------------------------------------------------------
# Netlists and decks

# Port list of a subckt in a SPICE file (case-insensitive name).
proc resim::ports {file subckt} {
    set text [string map {"\n+" " "} [slurp $file]]
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+([string map {. \\.} $subckt])\\s+(.*)$" $line -> n rest]} {
            set p {}
            foreach w $rest { if {[string first = $w] < 0} { lappend p $w } }
            return $p
        }
    }
    error "no .subckt $subckt in $file"
}

# Instance line: connect each port by name through NODEMAP (port -> node); VDD/VSS by name.
proc resim::instance {name subckt ports nodemap} {
    set nodes {}
    foreach p $ports {
        set key [string toupper $p]
        if {![dict exists $nodemap $key]} { error "no node for port $p of $subckt" }
        lappend nodes [dict get $nodemap $key]
    }
    return "x$name [join $nodes] $subckt"
}

proc resim::deck_head {title corner includes} {
    set c [corner $corner]
    set s "* $title\n"
    append s ".lib [kit::path models] [dict get $c model]\n"
    foreach f $includes { append s ".include $f\n" }
    variable spice_options
    append s ".temp [dict get $c temp]\n.options nomod $spice_options\n"
    return $s
}

proc resim::control_head {} {
    return ".control\npre_osdi [kit::path osdi]\nset num_threads=1\n"
}

# Run one ngspice deck in DIR; return the "RES ..." lines as a list of dicts.
proc resim::ngspice {dir name deck} {
    set f [file join $dir $name.cir]
    spit $f $deck
    set log [file join $dir $name.log]
    # run inside DIR: ngspice reads a .spiceinit from its working folder, and there is none here.
    # Its notes (stderr, unbuffered) go to a file of their own: in the same file they land inside
    # a half-written RES line of the buffered stdout (seen: "c=8Note: Starting dynamic gmin stepping")
    set here [pwd]
    cd $dir
    set code [catch {exec env OMP_NUM_THREADS=1 ngspice -b $f > $log 2> [file join $dir $name.err]} err]
    cd $here
    set res {}
    foreach line [split [slurp $log] \n] {
        if {[regexp {^RES (.*)$} $line -> kv]} {
            set d {}
            foreach pair $kv {
                lassign [split $pair =] k v
                dict set d $k $v
            }
            lappend res $d
        }
    }
    if {[llength $res] == 0} { error "ngspice $f gave no results (see $log and $name.err beside it)" }
    return $res
}

# A measured number, or an error naming what failed (ngspice leaves 9e99 when a meas fails).
proc resim::num {d key what} {
    set v [dict get $d $key]
    if {![string is double -strict $v] || abs($v) > 1e90} { error "measurement $key failed: $what" }
    return $v
}

# ---------------------------------------------------------------------------------------------
# Driver-shaped edges

# Times at which a sampled monotonic-ish waveform first reaches each level (fractions 0..1),
# searching forward so the list stays ordered; DIR rise or fall.
proc resim::level_times {tv vdd dir levels} {
    set out {}
    set k 1
    set n [llength $tv]
    foreach L $levels {
        set y [expr {$dir eq "rise" ? $L * $vdd : (1.0 - $L) * $vdd}]
        while {$k < $n} {
            lassign [lindex $tv [expr {$k - 1}]] t0 v0
            lassign [lindex $tv $k] t1 v1
            if {($dir eq "rise" && $v0 < $y && $v1 >= $y) || ($dir eq "fall" && $v0 > $y && $v1 <= $y)} {
                lappend out [expr {$t0 + ($y - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
                break
            }
            incr k
        }
        if {$k >= $n} { error "waveform never reaches level $L ($dir)" }
    }
    return $out
}

proc resim::read_wrdata {file} {
    set tv {}
    foreach line [split [slurp $file] \n] {
        if {[llength $line] >= 2 && [string is double -strict [lindex $line 0]]} {
            lappend tv [list [lindex $line 0] [lindex $line 1]]
        }
    }
    return $tv
}

# One edge per slew and direction, as {dt fraction} pairs with the 50 % point at dt=0 and the
# 20-80 % time equal to the slew. Returns dict "rise|fall,slew" -> pairs.
proc resim::driver_edges {dir corner slews} {
    variable driver
    variable drive_ramp
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set spice [kit::path stdspice]
    set dports [ports $spice $driver]
    # Capacitance per ns of slew, first guess (refined below from what the driver gives).
    set cap {}
    foreach s $slews {
        dict set cap rise,$s [expr {$s * 0.8e-12}]
        dict set cap fall,$s [expr {$s * 1.05e-12}]
    }
    set levels {}
    for {set p 1} {$p <= 99} {incr p} { lappend levels [expr {$p / 100.0}] }
    for {set round 1} {$round <= 4} {incr round} {
        set d [deck_head "resim driver calibration, round $round" $corner [list $spice]]
        append d "vdd vdd 0 $vdd\nvdin din 0 pwl(0 0 1 0)\n"
        append d "[instance drv $driver $dports {Y dout A din VDD vdd VSS 0}]\ncd dout 0 1f\n"
        append d [control_head]
        foreach s $slews {
            # the driver's own input: the convention the Liberty states in its header (a 20 ps ramp
            # into the kit's inverter, whose load sets the slew), so that both benches drive the pin
            # with edges of one shape; a slower ramp gives the same 20-80 % time with another tail,
            # which moves a slow stack's output by a few % at the smallest load (exg_a21oi_2 B1)
            set tr [expr {$drive_ramp ne "" ? $drive_ramp : $s * 1e-9 / 0.6}]
            set t0 [expr {0.05e-9 + $tr}]
            set tstop [expr {$t0 + $tr + 8 * $s * 1e-9 + 0.2e-9}]
            set tmax [expr {$s * 1e-9 / 50.0}]
            foreach e {rise fall} {
                # output rise <- input fall
                if {$e eq "rise"} { set a $vdd; set b 0 } else { set a 0; set b $vdd }
                append d "alter @vdin\[pwl\] = \[ 0 $a $t0 $a [expr {$t0 + $tr}] $b \]\n"
                append d "alter cd [dict get $cap $e,$s]\n"
                append d "tran [expr {$tmax}] $tstop 0 $tmax\n"
                set lo [expr {0.2 * $vdd}]
                set hi [expr {0.8 * $vdd}]
                if {$e eq "rise"} {
                    append d "meas tran ta when v(dout)=$lo rise=1\nmeas tran tb when v(dout)=$hi rise=1\n"
                } else {
                    append d "meas tran ta when v(dout)=$hi fall=1\nmeas tran tb when v(dout)=$lo fall=1\n"
                }
                append d "let sl = tb - ta\n"
                append d "wrdata [file join $dir drv_${e}_$s.dat] v(dout)\n"
                append d "echo RES edge=$e slew=$s cap=[dict get $cap $e,$s] got=\$&sl\n"
            }
        }
        append d ".endc\n.end\n"
        set res [ngspice $dir drv_round$round $d]
        set worst 0
        foreach r $res {
            set e [dict get $r edge]
            set s [dict get $r slew]
            set got [num $r got "driver slew $e $s"]
            set want [expr {$s * 1e-9}]
            set err [expr {abs($got / $want - 1)}]
            set worst [expr {max($worst, $err)}]
            # slew is about proportional to the load for a given driver; keep the cap positive
            set cnew [expr {[dict get $cap $e,$s] * $want / $got}]
            dict set cap $e,$s [expr {max(0.0, $cnew)}]
        }
        # the shape is kept and time-scaled to the exact slew: a few % off is fine
        if {$worst < 0.08} break
    }
    log "driver edges: $round round(s), slews within [format %.1f [expr {$worst * 100}]] % before time-scaling"
    set edges {}
    foreach s $slews {
        foreach e {rise fall} {
            set tv [read_wrdata [file join $dir drv_${e}_$s.dat]]
            set ts [level_times $tv $vdd $e $levels]
            set t20 [lindex $ts 19]
            set t50 [lindex $ts 49]
            set t80 [lindex $ts 79]
            set k [expr {$s * 1e-9 / ($t80 - $t20)}]
            set pairs {}
            # end points: one level step beyond 1 % and 99 %, linearly
            lappend pairs [list [expr {($t50 - (2 * [lindex $ts 0] - [lindex $ts 1])) * -$k}] 0.0]
            foreach t $ts L $levels { lappend pairs [list [expr {($t - $t50) * $k}] $L] }
            lappend pairs [list [expr {(2 * [lindex $ts end] - [lindex $ts end-1] - $t50) * $k}] 1.0]
            dict set edges $e,$s $pairs
        }
    }
    return $edges
}

# PWL text for the input: low, rise edge centred at TR, high, fall edge centred at TF.
proc resim::pwl_points {rise fall tr tf vdd {lo_first 1}} {
    set p [list 0 [expr {$lo_first ? 0 : $vdd}]]
    foreach {edge tc up} [list $rise $tr $lo_first $fall $tf [expr {!$lo_first}]] {
        foreach pr $edge {
            lassign $pr dt L
            lappend p [format %.6e [expr {$tc + $dt}]] [format %.6g [expr {$up ? $L * $vdd : (1 - $L) * $vdd}]]
        }
    }
    return $p
}

proc resim::edge_span {pairs} {
    return [list [lindex $pairs 0 0] [lindex $pairs end 0]]
}

# ---------------------------------------------------------------------------------------------
# Measurement

# The bench drives combinational cells only (one vector per step, arcs from the function);
# a sequential cell (its kit twin has an ff, latch or statetable group) stops here.
proc resim::combinational_only {twin libname} {
    set text [liberty::slice [slurp [kit::path $libname]] [list $twin]]
    if {[regexp {\m(ff|ff_bank|latch|latch_bank|statetable)\s*\(} $text -> g]} {
        error "$twin is sequential (its kit Liberty has a $g group): resim.tcl does not handle sequential cells yet"
    }
}

# Arcs of a combinational cell: for every output, every input it depends on and every side-input
# state (binary order) under which that input flips the output: one arc per sensitizing state.
proc resim::arcs_of {function} {
    set arcs {}
    dict for {o e} [outputs_of $function] {
        set ins [fn_inputs $e]
        foreach i $ins {
            set others [lsearch -all -inline -not -exact $ins $i]
            foreach side [vectors $others] {
                set v0 [dict merge $side [dict create $i 0]]
                set v1 [dict merge $side [dict create $i 1]]
                if {[fn_eval $e $v0] != [fn_eval $e $v1]} {
                    lappend arcs [dict create out $o in $i side $side]
                }
            }
        }
    }
    return $arcs
}

# "A1=1,A2=0" for a side state (empty state: "-")
proc resim::state_name {side} {
    if {![llength $side]} { return "-" }
    return [join [lmap {k v} $side {string cat $k=$v}] ,]
}

# Table points to measure: "all", or index pairs "r,c r,c ..." (rows: slew, columns: load).
proc resim::parse_points {spec nslew nload} {
    set pts {}
    if {$spec eq "" || $spec eq "all"} {
        for {set r 0} {$r < $nslew} {incr r} { for {set c 0} {$c < $nload} {incr c} { lappend pts [list $r $c] } }
        return $pts
    }
    foreach p [split [string map {" " ;} [string trim $spec]] ";"] {
        if {$p eq ""} continue
        if {![regexp {^(\d+),(\d+)$} $p -> r c] || $r >= $nslew || $c >= $nload} { error "bad table point '$p' (want r,c within ${nslew}x$nload)" }
        if {[list $r $c] ni $pts} { lappend pts [list $r $c] }
    }
    return $pts
}

# The values of table NAME of a measured arc at its measured points, in point order.
proc resim::at_points {arc name} {
    return [lmap p [dict get $arc points] {lindex [dict get $arc $name] {*}$p}]
}

# The input-edge convention a Liberty states in its header: {driver ramp_s}, or {} when it states none.
proc resim::stated_edge {libfile} {
    if {$libfile eq "" || ![file exists $libfile]} { return {} }
    set h [open $libfile] ; set head [read $h 20000] ; close $h
    if {[regexp {driver-shaped: kit (\S+) \(([0-9.]+) ps input ramp\)} $head -> drv ps]} {
        return [list $drv [expr {$ps * 1e-12}]]
    }
    return {}
}

# The bench proper. Returns the measurement dict (SI units) and writes it to DIR/meas.dict.
# -points: "all" (default) or index pairs "r,c ..." of the twin's table; unmeasured entries of a
# table are "-". Every sensitizing side state of every input is one arc (one set of tables).
proc resim::measure {cell corner args} {
    set opt [dict merge {-kit 0 -netlist "" -dir "" -points all} $args]
    set row [cell_row $cell]
    set twin [dict get $row twin]
    set function [dict get $row function]
    set c [corner $corner]
    set vdd [dict get $c vdd]
    if {[dict exists $row kit] && ![dict get $opt -kit]} { error "$cell is a kit cell: it is measured with -kit (its schematic netlist)" }
    if {[dict get $opt -kit]} {
        set netlist [kit::path stdspice]
        set subckt $twin
    } else {
        set netlist [dict get $opt -netlist]
        if {$netlist eq ""} { set netlist [file join $::resim_top build $cell ${cell}_pex.spice] }
        set subckt $cell
    }
    if {![file exists $netlist]} { error "no netlist $netlist (run make cell C=$cell)" }
    set dir [dict get $opt -dir]
    if {$dir eq ""} {
        set dir [file join $::resim_top build resim ${cell}_$corner[expr {[dict get $opt -kit] ? "_kit" : ""}]]
    }
    file mkdir $dir
    set dir [file normalize $dir]
    set ports [ports $netlist $subckt]
    set t0 [clock milliseconds]
    log "measure $subckt from $netlist at $corner ([dict get $c model], $vdd V, [dict get $c temp] C) in $dir"

    # table points: the kit twin's index at this corner
    combinational_only $twin [dict get $c kitlib]
    set kit [liberty::read [kit::path [dict get $c kitlib]] [list $twin]]
    set arcs {}
    set slews {}
    set npoints 0
    foreach a [arcs_of $function] {
        set t [liberty::table $kit $twin [dict get $a out] [dict get $a in] cell_rise]
        dict set a slews [dict get $t index_1]
        dict set a loads [dict get $t index_2]
        dict set a points [parse_points [dict get $opt -points] [llength [dict get $t index_1]] [llength [dict get $t index_2]]]
        foreach p [dict get $a points] {
            set s [lindex [dict get $t index_1] [lindex $p 0]]
            if {$s ni $slews} { lappend slews $s }
        }
        incr npoints [llength [dict get $a points]]
        lappend arcs $a
    }
    set meas [dict create cell $cell subckt $subckt netlist $netlist dir $dir corner $corner vdd $vdd \
                  temp [dict get $c temp] model [dict get $c model] arcs {} pairs {} leakage {}]
    # ours: drive, and take the pin capacitance, as the committed Liberty says it was made (its
    # header); the kit's (its Liberty states neither): the defaults
    # (every bench starts from the defaults: one process may measure ours, then a kit cell)
    set ::resim::stated 0
    set ::resim::driver $::resim::default_driver
    set ::resim::drive_ramp ""
    if {![dict get $opt -kit]} {
        set st [stated_edge [file join $::resim_top lib exg_$corner $cell.lib]]
        if {$st ne ""} { lassign $st ::resim::driver ::resim::drive_ramp ; set ::resim::stated 1 }
    }
    log "driver edges: $::resim::driver, input ramp [expr {$::resim::drive_ramp eq "" ? "of the pin's 20-80 % time" : "[expr {$::resim::drive_ramp * 1e12}] ps"}], [llength $slews] slews, both edges"
    set edges [driver_edges $dir $corner $slews]

    set inputs [fn_inputs [join [dict values [outputs_of $function]] " "]]
    set outs [dict keys [outputs_of $function]]
    # deck: inputs from PWL sources, outputs loaded, supplies through their own sources
    set nodemap [dict create VDD vdd VSS vss]
    foreach i $inputs { dict set nodemap [string toupper $i] in_$i }
    foreach o $outs { dict set nodemap [string toupper $o] out_$o }
    set d [deck_head "resim bench $subckt $corner" $corner [list $netlist]]
    append d "vdd vdd 0 $vdd\nvss vss 0 0\n"
    foreach i $inputs { append d "v$i in_$i 0 pwl(0 0 1 0)\n" }
    # the load returns through an ammeter, so its charge is integrated on the same time points
    foreach o $outs { append d "cl_$o out_$o ol_$o 1f\nvcl_$o ol_$o 0 0\n" }
    append d "[instance dut $subckt $ports $nodemap]\n"
    append d [control_head]

    # leakage: one operating point per input vector
    foreach v [vectors $inputs] {
        dict for {i x} $v { append d "alter @v$i\[pwl\] = \[ 0 [expr {$x * $vdd}] 1 [expr {$x * $vdd}] \]\n" }
        append d "op\n"
        set outv ""
        foreach o $outs { append d "let vo_$o = v(out_$o)\n"; append outv " v_$o=\$&vo_$o" }
        set inv ""
        foreach i $inputs { append d "let ii_$i = i(v$i)\n"; append inv " i_$i=\$&ii_$i" }
        append d "let ivdd = i(vdd)\nlet ivss = i(vss)\n"
        append d "echo RES kind=leak vec=[join [dict values $v] {}] ivdd=\$&ivdd ivss=\$&ivss$outv$inv\n"
    }

    # transients: per arc (side state) and table point, a rising and a falling input edge, each
    # in a transient of its own from the DC operating point; side inputs held at their state,
    # loads altered
    set lo [expr {0.2 * $vdd}]
    set mid [expr {0.5 * $vdd}]
    set hi [expr {0.8 * $vdd}]
    set k 0
    foreach a $arcs {
        set i [dict get $a in]
        set o [dict get $a out]
        dict for {si x} [dict get $a side] {
            append d "alter @v$si\[pwl\] = \[ 0 [expr {$x * $vdd}] 1 [expr {$x * $vdd}] \]\n"
        }
        foreach p [dict get $a points] {
            lassign $p pr pc
            set s [lindex [dict get $a slews] $pr]
            set C [lindex [dict get $a loads] $pc]
            set re [dict get $edges rise,$s]
            set fe [dict get $edges fall,$s]
            lassign [edge_span $re] r0 r1
            lassign [edge_span $fe] f0 f1
            variable settle_base
            variable settle_per_pf
            set settle [expr {$settle_base + $settle_per_pf * $C + 2 * ($r1 - $r0)}]
            if {$::resim::stated} {
                # largest time step: a fraction of the slower of the input edge and a rough output
                # edge (the PWL corners are breakpoints, and ngspice's truncation-error control
                # refines the step where the waveforms bend)
                variable step_div
                set tmax [expr {max($s * 1e-9, 20e-12 + 2e-9 * $C) / $step_div}]
                append d "alter cl_$o [format %.6g [expr {$C * 1e-12}]]\n"
                # the side inputs' sources: their charge over the window belongs to the edge's energy
                set sidemeas {}
                foreach si [dict keys [dict get $a side]] { lappend sidemeas qs_$si }
                # one transient per input edge, each from the DC operating point before it (as the
                # Liberty's figures are): a stack's inner node left floating by the edge before would
                # still be drifting (exg_a21oi_2: the PMOS node under B1 moved B1's output rise 3-4 %
                # at the smallest load 2 ns after the edge before)
                foreach {w e lo_first} [list R $re 1 F $fe 0] {
                    lassign [edge_span $e] e0 e1
                    set tc [expr {0.1e-9 - $e0}]
                    set ws [expr {$tc + $e0}]
                    set we [expr {$tc + $e1 + $settle}]
                    append d "alter @v$i\[pwl\] = \[ [pwl_points $e {} $tc 0 $vdd $lo_first] \]\n"
                    append d "tran [format %.4g $tmax] [format %.6e $we] 0 [format %.4g $tmax]\n"
                    append d "let qdd = i(vdd)\nlet qss = i(vss)\nlet qin = i(v$i)\nlet qcl = i(vcl_$o)\n"
                    foreach si [dict keys [dict get $a side]] { append d "let qs_$si = i(v$si)\n" }
                    set res "RES kind=arc$w arc=$k r=$pr c=$pc slew=$s load=$C"
                    set ie0 [expr {$tc + $e0}]
                    set ie1 [expr {$tc + $e1}]
                    # input and output 50 % crossings, output 20/80 %, levels before/after
                    foreach {n expr} [list \
                        tin50 "when v(in_$i)=$mid cross=1 from=$ws to=$we" \
                        tin20 "when v(in_$i)=$lo cross=1 from=$ws to=$we" \
                        tin80 "when v(in_$i)=$hi cross=1 from=$ws to=$we" \
                        to50 "when v(out_$o)=$mid cross=1 from=$ws to=$we" \
                        to20 "when v(out_$o)=$lo cross=1 from=$ws to=$we" \
                        to80 "when v(out_$o)=$hi cross=1 from=$ws to=$we" \
                        vob "find v(out_$o) at=$ws" \
                        voe "find v(out_$o) at=[expr {$we - 1e-3 * ($we - $ws)}]" \
                        qdd "integ qdd from=$ws to=$we" \
                        qss "integ qss from=$ws to=$we" \
                        qcl "integ qcl from=$ws to=$we" \
                        qinr "integ qin from=$ie0 to=$ie1" \
                        qinw "integ qin from=$ws to=$we" \
                        tin80p "when v(in_$i)=[expr {$lo_first ? $hi : $lo}] cross=1 from=$ws to=$we" \
                        iin0 "find qin at=$ws" \
                        {*}[concat {*}[lmap q $sidemeas {list $q "integ $q from=$ws to=$we"}]]] {
                        append d "let $w$n = 9e99\nmeas tran $w$n $expr\n"
                        # echo prints 6 digits: give times relative to the window start
                        if {[string match "when *" $expr]} { append d "let $w$n = $w$n - [format %.9e $ws]\n" }
                        append res " $w$n=\$&$w$n"
                    }
                    # the pin's charge until it has made 80 % of its swing (the Liberty's capacitance)
                    append d "let ${w}q80 = 9e99\nlet t80abs = ${w}tin80p + [format %.9e $ws]\nmeas tran ${w}q80 integ qin from=$ws to=\$&t80abs\n"
                    append res " ${w}q80=\$&${w}q80"
                    append res " ${w}len=[format %.6e [expr {$we - $ws}]]"
                    # each transient's plot goes once read: kept, they slowed every later command
                    # (a21oi's ~500 transients: the second half 3-4 times slower than the first)
                    append d "echo $res\ndestroy all\n"
                }
            } else {
                # the kit's Liberty (it states no convention): a rising then a falling input edge in
                # one transient, the second after the first has settled (the kit's a21oi_1 tables
                # agree with this within 5 %, not with edges from the DC point)
                set tr [expr {0.1e-9 - $r0}]
                set ws_r [expr {$tr + $r0}]
                set tf [expr {$tr + $r1 + $settle - $f0}]
                set ws_f [expr {$tf + $f0}]
                set tend [expr {$tf + $f1 + $settle}]
                set pts [pwl_points $re $fe $tr $tf $vdd]
                # largest time step: a fraction of the slower of the input edge and a rough output
                # edge (the PWL corners are breakpoints, and ngspice's truncation-error control
                # refines the step where the waveforms bend)
                variable step_div
                set tmax [expr {max($s * 1e-9, 20e-12 + 2e-9 * $C) / $step_div}]
                append d "alter @v$i\[pwl\] = \[ $pts \]\n"
                append d "alter cl_$o [format %.6g [expr {$C * 1e-12}]]\n"
                append d "tran [format %.4g $tmax] [format %.6e $tend] 0 [format %.4g $tmax]\n"
                append d "let qdd = i(vdd)\nlet qss = i(vss)\nlet qin = i(v$i)\nlet qcl = i(vcl_$o)\n"
                # the side inputs' sources: their charge over the window belongs to the edge's energy
                set sidemeas {}
                foreach si [dict keys [dict get $a side]] {
                    append d "let qs_$si = i(v$si)\n"
                    lappend sidemeas qs_$si
                }
                set res "RES kind=arc arc=$k r=$pr c=$pc slew=$s load=$C"
                foreach {w ws we tc e} [list R $ws_r $ws_f $tr $re F $ws_f $tend $tf $fe] {
                    lassign [edge_span $e] e0 e1
                    set ie0 [expr {$tc + $e0}]
                    set ie1 [expr {$tc + $e1}]
                    # input and output 50 % crossings, output 20/80 %, levels before/after
                    foreach {n expr} [list \
                        tin50 "when v(in_$i)=$mid cross=1 from=$ws to=$we" \
                        tin20 "when v(in_$i)=$lo cross=1 from=$ws to=$we" \
                        tin80 "when v(in_$i)=$hi cross=1 from=$ws to=$we" \
                        to50 "when v(out_$o)=$mid cross=1 from=$ws to=$we" \
                        to20 "when v(out_$o)=$lo cross=1 from=$ws to=$we" \
                        to80 "when v(out_$o)=$hi cross=1 from=$ws to=$we" \
                        vob "find v(out_$o) at=$ws" \
                        voe "find v(out_$o) at=[expr {$we - 1e-3 * ($we - $ws)}]" \
                        qdd "integ qdd from=$ws to=$we" \
                        qss "integ qss from=$ws to=$we" \
                        qcl "integ qcl from=$ws to=$we" \
                        qinr "integ qin from=$ie0 to=$ie1" \
                        qinw "integ qin from=$ws to=$we" \
                        tin80p "when v(in_$i)=[expr {$w eq "R" ? $hi : $lo}] cross=1 from=$ws to=$we" \
                        iin0 "find qin at=$ws" \
                        {*}[concat {*}[lmap q $sidemeas {list $q "integ $q from=$ws to=$we"}]]] {
                        append d "let $w$n = 9e99\nmeas tran $w$n $expr\n"
                        # echo prints 6 digits: give times relative to the window start
                        if {[string match "when *" $expr]} { append d "let $w$n = $w$n - [format %.9e $ws]\n" }
                        append res " $w$n=\$&$w$n"
                    }
                    append d "let ${w}q80 = 9e99\nlet t80abs = ${w}tin80p + [format %.9e $ws]\nmeas tran ${w}q80 integ qin from=$ws to=\$&t80abs\n"
                    append res " ${w}q80=\$&${w}q80"
                    append res " ${w}len=[format %.6e [expr {$we - $ws}]]"
                }
                append d "echo $res\ndestroy all\n"
            }
        }
        dict for {si x} [dict get $a side] {
            append d "alter @v$si\[pwl\] = \[ 0 0 1 0 \]\n"
        }
        incr k
    }
    append d ".endc\n.end\n"
    log "bench: [llength $arcs] arc(s) (input x sensitizing side state), $npoints table points in all, both edges"
    set res {}
    set half {}
    foreach r [ngspice $dir bench $d] {
        set kd [dict get $r kind]
        if {$kd ni {arcR arcF}} { lappend res $r; continue }
        # the rising and the falling edge of a point come from two transients: one result each
        set key [list [dict get $r arc] [dict get $r r] [dict get $r c]]
        if {![dict exists $half $key]} { dict set half $key [dict remove $r kind]; continue }
        lappend res [dict merge [dict get $half $key] [dict remove $r kind] {kind arc}]
        dict unset half $key
    }
    if {[dict size $half]} { error "ngspice gave one edge only for [dict size $half] point(s) (see $dir/bench.log)" }
    set want [expr {(1 << [llength $inputs]) + $npoints}]
    if {[llength $res] != $want} { error "ngspice gave [llength $res] of $want results (see $dir/bench.log)" }

    # leakage per vector (power from VDD, and from the inputs for the record)
    set leak {}
    foreach r $res {
        if {[dict get $r kind] ne "leak"} continue
        set v [dict create]
        foreach i $inputs b [split [dict get $r vec] ""] { dict set v $i $b }
        foreach o $outs {
            set vo [num $r v_$o "output $o at vector [dict get $r vec]"]
            dict set v $o [expr {$vo > $vdd / 2 ? 1 : 0}]
        }
        set p [expr {-[num $r ivdd leak] * $vdd}]
        set pin 0.0
        foreach i $inputs { set pin [expr {$pin - [num $r i_$i leak] * [dict get $v $i] * $vdd}] }
        lappend leak [dict create state $v power $p input_power $pin ivss [num $r ivss leak]]
    }
    dict set meas leakage $leak

    # Sensitizing side states and sense per output/input pair, from the operating points over
    # every vector (independent of the function): a side state sensitizes when the output differs
    # with the input at 0 and at 1; the pair is positive/negative unate or, both seen, non_unate.
    # The function's arcs must be exactly these states.
    set dcout {}
    foreach st $leak { dict set dcout [join [lmap x $inputs {dict get $st state $x}] ""] [dict get $st state] }
    # static supply currents per input vector (ngspice's sign: current into the source's + node)
    set dcvec {}
    foreach r $res {
        if {[dict get $r kind] eq "leak"} {
            set st [dict create ivdd [num $r ivdd leak] ivss [num $r ivss leak]]
            foreach x $inputs { dict set st i_$x [num $r i_$x leak] }
            dict set dcvec [dict get $r vec] $st
        }
    }
    set pairs {}
    foreach a $arcs {
        set o [dict get $a out]
        set i [dict get $a in]
        if {[dict exists $pairs "$o $i"]} continue
        set others [lsearch -all -inline -not -exact $inputs $i]
        set states {}
        set up 0
        set down 0
        foreach side [vectors $others] {
            set vec0 [join [lmap x $inputs {expr {$x eq $i ? 0 : [dict get $side $x]}}] ""]
            set vec1 [join [lmap x $inputs {expr {$x eq $i ? 1 : [dict get $side $x]}}] ""]
            set y0 [dict get $dcout $vec0 $o]
            set y1 [dict get $dcout $vec1 $o]
            if {$y1 > $y0} { incr up; lappend states $side }
            if {$y1 < $y0} { incr down; lappend states $side }
        }
        set fstates {}
        foreach b $arcs { if {[dict get $b out] eq $o && [dict get $b in] eq $i} { lappend fstates [dict get $b side] } }
        if {$states ne $fstates} {
            error "$o<-$i: the netlist's operating points sensitize [lmap s $states {state_name $s}], the function [lmap s $fstates {state_name $s}]"
        }
        set sense [expr {$up && !$down ? "positive_unate" : (!$up && $down ? "negative_unate" : "non_unate")}]
        dict set pairs "$o $i" [dict create out $o in $i sense $sense states $states]
    }
    dict set meas pairs [dict values $pairs]

    # arcs
    set arcres {}
    set k 0
    foreach a $arcs {
        set o [dict get $a out]
        set i [dict get $a in]
        set slist [dict get $a slews]
        set llist [dict get $a loads]
        set tabs {}
        set senses {}
        set side [dict get $a side]
        set at "$o<-$i [state_name $side]"
        foreach r $res {
            if {[dict get $r kind] ne "arc" || [dict get $r arc] != $k} continue
            set s [dict get $r slew]
            set C [dict get $r load]
            set pt [dict get $r r],[dict get $r c]
            foreach w {R F} {
                set what "$at input [expr {$w eq "R" ? "rise" : "fall"}] slew $s load $C"
                set vb [num $r ${w}vob $what]
                set ve [num $r ${w}voe $what]
                # the output must have settled to a rail by the end of the window
                if {abs($ve) > 0.02 * $vdd && abs($ve - $vdd) > 0.02 * $vdd} {
                    error "output did not settle ($ve V) for $what: raise settle_per_pf"
                }
                set odir [expr {$ve > $vb ? "rise" : "fall"}]
                if {abs($ve - $vb) < 0.5 * $vdd} { error "output does not switch for $what" }
                lappend senses [expr {($w eq "R") == ($odir eq "rise") ? "positive_unate" : "negative_unate"}]
                set tin50 [num $r ${w}tin50 $what]
                set delay [expr {[num $r ${w}to50 $what] - $tin50}]
                set trans [expr {abs([num $r ${w}to80 $what] - [num $r ${w}to20 $what])}]
                set inslew [expr {abs([num $r ${w}tin80 $what] - [num $r ${w}tin20 $what])}]
                # the edge the cell saw must be the index slew (time-scaled PWL, so to rounding)
                if {abs($inslew / ($s * 1e-9) - 1) > 0.005} {
                    error "input slew [format %.4g $inslew] s is not the index $s ns for $what"
                }
                set len [dict get $r ${w}len]
                # charges delivered: VDD into the cell, cell into VSS, with the static currents of
                # the states before and after the edge (operating points) taken out up to and from
                # the output's 50 % crossing. (The current at the window's end is no measure of
                # leakage: at ss with large loads the output still draws there.)
                set t50 [num $r ${w}to50 $what]
                set vin [expr {$w eq "R" ? {0 1} : {1 0}}]
                lassign [lmap b $vin {dict get $dcvec [join [lmap x $inputs {expr {$x eq $i ? $b : [dict get $side $x]}}] ""]}] st0 st1
                set qdd [expr {-[num $r ${w}qdd $what] + [dict get $st0 ivdd] * $t50 + [dict get $st1 ivdd] * ($len - $t50)}]
                set qss [expr {[num $r ${w}qss $what] - [dict get $st0 ivss] * $t50 - [dict get $st1 ivss] * ($len - $t50)}]
                # the side inputs, each counted on the rail it is held at (the kit's convention):
                # one held high is a supply, the charge it gives joins VDD's; one held low is a
                # ground, the charge it takes joins VSS's. Capacitive coupling from the output and
                # the internal nodes moves charge through them during the edge (nand2_2: the gate
                # of the side input is pushed by the output's rise and pulled by its fall), so the
                # rise and fall energies shift while their sum stays the same. Their static (gate
                # leakage) current is taken out like the rails'.
                set qside 0.0
                set qeach {}
                dict for {si x} $side {
                    set q [expr {[num $r ${w}qs_$si $what] - [dict get $st0 i_$si] * $t50 - [dict get $st1 i_$si] * ($len - $t50)}]
                    # ngspice's sign: positive is current into the source's + node from the cell
                    set q [expr {$x ? -$q : $q}]
                    dict set qeach qs_$si $q
                    set qside [expr {$qside + $q}]
                }
                if {$::resim::stated} {
                    # as our Liberty states it: (Q_pin - I_static t) until the pin has made 80 % of
                    # its swing, over 0.8 VDD (the static gate current taken out)
                    set q80 [expr {[num $r ${w}q80 $what] - [num $r ${w}iin0 $what] * [num $r ${w}tin80p $what]}]
                    set qin [expr {abs($q80) / 0.8}]
                } else {
                    # the kit's Liberty states no definition: the charge over the whole input edge
                    # (it holds the kit's a21oi_1 ranges within 20 %, the 80 % charge does not)
                    set qin [expr {abs([num $r ${w}qinr $what])}]
                }
                set qinw [expr {abs([num $r ${w}qinw $what])}]
                set ikey [expr {$w eq "R" ? "rise" : "fall"}]
                # charge that went into (or came out of) the load capacitor
                set qcl [expr {abs([num $r ${w}qcl $what])}]
                dict set tabs $odir,$pt [dict create delay $delay trans $trans inslew $inslew \
                    qdd $qdd qss $qss qside $qside qcl $qcl load $C {*}$qeach]
                dict set tabs in_$ikey,$pt [dict create qin $qin qinw $qinw]
            }
        }
        # this state's sense: the transients and the operating points must agree
        set su [lsort -unique $senses]
        set sense [dict get $pairs "$o $i" sense]
        if {$sense eq "non_unate"} {
            set y0 [dict get $dcout [join [lmap x $inputs {expr {$x eq $i ? 0 : [dict get $side $x]}}] ""] $o]
            set sense [expr {$y0 == 0 ? "positive_unate" : "negative_unate"}]
        }
        if {[llength $su] != 1 || $su ne $sense} {
            error "$at: transients say [join $su /], operating points say $sense"
        }
        # tables, rows = slew, columns = load; "-" where no point was measured
        set out [dict create out $o in $i side [dict get $a side] sense $sense slews $slist loads $llist \
                     points [dict get $a points]]
        set grid {{key field script} {
            upvar 1 tabs tabs slist slist llist llist
            set rows {}
            for {set r 0} {$r < [llength $slist]} {incr r} {
                set row {}
                for {set c 0} {$c < [llength $llist]} {incr c} {
                    if {[dict exists $tabs $key,$r,$c]} {
                        lappend row [apply [list {t} $script] [dict get $tabs $key,$r,$c]]
                    } else {
                        lappend row -
                    }
                }
                lappend rows $row
            }
            return $rows
        }}
        foreach {name key field} {cell_rise rise delay cell_fall fall delay rise_transition rise trans
                                   fall_transition fall trans input_slew_r rise inslew input_slew_f fall inslew} {
            dict set out $name [apply $grid $key $field "dict get \$t $field"]
        }
        # internal energy per output edge, the kit's convention: the mean of the supply side (VDD
        # and the side inputs held high) and the ground side (VSS and the side inputs held low),
        # each times VDD, less the load's C V dV / 2; 0.5*V*Qload (= C V^2 / 2) integrated like
        # the rails, so step errors cancel
        foreach {name key} {rise_power rise fall_power fall} {
            dict set out $name [apply $grid $key - \
                "expr {0.5 * $vdd * (\[dict get \$t qdd\] + \[dict get \$t qss\] + \[dict get \$t qside\] - \[dict get \$t qcl\])}"]
            # raw charges too, for other conventions
            foreach q [concat {qdd qss qside qcl} [lmap si [dict keys [dict get $a side]] {string cat qs_ $si}]] {
                dict set out ${key}_$q [apply $grid $key $q "dict get \$t $q"]
            }
        }
        # input charge over the input edge -> capacitance per point
        foreach {name key} {rise_capacitance in_rise fall_capacitance in_fall} {
            dict set out $name [apply $grid $key qin "expr {\[dict get \$t qin\] / $vdd}"]
            dict set out ${name}_window [apply $grid $key qinw "expr {\[dict get \$t qinw\] / $vdd}"]
        }
        lappend arcres $out
        incr k
    }
    dict set meas arcs $arcres
    dict set meas seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    spit [file join $dir meas.dict] $meas
    log "measured in [dict get $meas seconds] s -> [file join $dir meas.dict]"
    return $meas
}

# ---------------------------------------------------------------------------------------------
# Comparison of a Liberty file with a measurement
#
# Tolerances per entry type: |lib - sim| <= max(rel * |sim|, abs), abs in the Liberty's units
# (ns, pJ, pF, pW). Loose enough for the honest differences seen between this bench and char.tcl
# on exg_inv_2 (delay 1.2 %, transition 1.5 %, power 2.9 %, capacitance 7.3 % from a different
# charge window, leakage 0 %), tight enough that x2, /2, min-for-max and, where rise and fall
# differ, rise<->fall show up. exg_inv_2 is well balanced: its rise and fall transitions differ
# by at most 4.8 % (tt) / 6.6 % (ss) and its rise and fall energies by 10.9 % / 7.6 %, so those
# two tolerances sit below half of that; its rise and fall capacitance differ by ~2 %, well inside
# the capacitance tolerance, so a swap of those two is caught by their order (cap_order) instead.
namespace eval resim {
    variable tol {
        delay       {rel 0.05  abs 0.002}
        transition  {rel 0.025 abs 0.001}
        power       {rel 0.05  abs 0.0001}
        capacitance {rel 0.15  abs 0.0002}
        cap_range   {rel 0.10  abs 0.0002}
        leakage     {rel 0.15  abs 2.0}
        index       {rel 1e-4  abs 0}
    }
    # the gate of item 1: delay and transition tables, 5 % or 2 ps
    variable gate {rel 0.05 abs 0.002}
    # rise/fall capacitance order is checked where the bench sees them at least this far apart
    variable cap_order_min 0.005
}

# Unit of a Liberty unit attribute in SI: "1ns" -> 1e-9, {1 pf} -> 1e-12
proc resim::unit_value {text} {
    set text [string tolower [string map {\" "" , " "} $text]]
    if {[llength $text] == 2} { set text "[lindex $text 0][lindex $text 1]" }
    if {![regexp {^([0-9.eE+-]+)\s*([a-z]*?)(s|f|w|v|a|ohm)$} $text -> num pre base]} { error "unit '$text'" }
    set scale [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 k 1e3} $pre]
    return [expr {$num * $scale}]
}

proc resim::tolerates {kind sim lib {tolset ""}} {
    variable tol
    set t [expr {$tolset eq "" ? [dict get $tol $kind] : $tolset}]
    return [expr {abs($lib - $sim) <= max([dict get $t rel] * abs($sim), [dict get $t abs])}]
}

# The units a Liberty states, in SI: {tu time cu capacitance vu voltage lu leakage power eu energy}.
proc resim::liberty_units {L} {
    set h [dict get $L attrs]
    set get {{d k} { expr {[dict exists $d $k] ? [dict get $d $k] : ""} }}
    set tu [unit_value [apply $get $h time_unit]]
    set cu [unit_value [lindex [apply $get [dict get $L complex] capacitive_load_unit] 0]]
    set vu [unit_value [expr {[dict exists $h voltage_unit] ? [dict get $h voltage_unit] : "1V"}]]
    set lu [unit_value [apply $get $h leakage_power_unit]]
    return [dict create tu $tu cu $cu vu $vu lu $lu eu [expr {$cu * $vu * $vu}]]
}

# The header's thresholds against the ones the benches measure with (delay 50 %, slew 20-80 %, no
# derating): rows {ok kind where lib sim} for compare's list.
proc resim::threshold_rows {h} {
    set rows {}
    foreach {a want} {input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50
                      output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
                      slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80} {
        set v [expr {[dict exists $h $a] ? [dict get $h $a] : ""}]
        lappend rows [list [expr {$v ne "" && $v == $want}] header $a $v $want]
    }
    set v [expr {[dict exists $h slew_derate_from_library] ? [dict get $h slew_derate_from_library] : 1}]
    lappend rows [list [expr {$v == 1}] header slew_derate_from_library $v 1]
    return $rows
}

# compare: returns a list of rows {ok 0|1 kind K where W lib L sim S note N}
proc resim::compare {cell corner meas libfile args} {
    variable tol
    variable gate
    set opt [dict merge {-kit 0 -gate 0} $args]
    set row [cell_row $cell]
    set name [expr {[dict get $opt -kit] ? [dict get $row twin] : $cell}]
    set L [liberty::read $libfile [list $name]]
    set h [dict get $L attrs]
    set cg [dict get $L cells $name]
    set pins [dict get $cg pins]
    set vdd [dict get $meas vdd]
    set rows {}
    set add {{ok kind where lib sim {note ""}} {
        upvar rows rows
        lappend rows [dict create ok $ok kind $kind where $where lib $lib sim $sim note $note]
    }}
    set get {{d k} { expr {[dict exists $d $k] ? [dict get $d $k] : ""} }}

    # header: units, thresholds and conditions must be the ones the bench measures in
    set units [liberty_units $L]
    dict with units {}
    foreach r [threshold_rows $h] { apply $add {*}$r }
    set v [apply $get $h nom_voltage]
    apply $add [expr {$v ne "" && abs($v - $vdd) < 1e-6}] header nom_voltage $v $vdd
    set v [apply $get $h nom_temperature]
    apply $add [expr {$v ne "" && abs($v - [dict get $meas temp]) < 1e-6}] header nom_temperature $v [dict get $meas temp]

    # Arcs. Per output and related input: the measured side states that sensitize it (from the
    # operating points), one arc (a set of tables) per state. In the Liberty, per related pin and
    # kind (timing, internal_power):
    #   - a `when` group must name only the side inputs, hold in sensitizing states only, and its
    #     tables and timing_sense are those of its state(s) (the worst, if it holds in several);
    #   - where there are when groups, or more than one sensitizing state, each sensitizing state
    #     has exactly one when group;
    #   - exactly one unconditioned group: its timing tables are, entry by entry, the worst
    #     (largest) of all sensitizing states, both input edges for a non-unate arc; its sense
    #     is the pair's over all states. Its internal power must lie within the states' range
    #     (the kit's own default power is one state's, not the largest: a21oi_1 B1).
    #   - a group whose related_pin has no arc to the output in the netlist is wrong.
    set inputs {}
    set outs {}
    foreach a [dict get $meas arcs] {
        if {[dict get $a in] ni $inputs} { lappend inputs [dict get $a in] }
        if {[dict get $a out] ni $outs} { lappend outs [dict get $a out] }
    }
    set mpairs [dict get $meas pairs]
    foreach o $outs {
        set pin [apply $get $pins $o]
        if {$pin eq ""} { apply $add 0 structure "pin $o" missing present; continue }
        set rels {}
        foreach p $mpairs { if {[dict get $p out] eq $o} { lappend rels [dict get $p in] } }
        foreach kind {timing internal_power} {
            if {$kind eq "internal_power" && [dict get $opt -gate]} continue
            foreach g [dict get $pin $kind] {
                set rel [apply $get [dict get $g attrs] related_pin]
                if {$rel ni $rels} {
                    apply $add 0 structure "$o $kind related_pin $rel" $rel [join $rels /] "the netlist has no arc $rel -> $o"
                }
            }
        }
    }
    foreach p $mpairs {
        set o [dict get $p out]
        set i [dict get $p in]
        set states [dict get $p states]
        set arc "$o<-$i"
        set pin [apply $get $pins $o]
        if {$pin eq ""} continue
        set parcs {}
        foreach a [dict get $meas arcs] {
            if {[dict get $a out] eq $o && [dict get $a in] eq $i} { dict set parcs [state_name [dict get $a side]] $a }
        }
        set first [lindex [dict values $parcs] 0]
        set slews [dict get $first slews]
        set loads [dict get $first loads]
        set points [dict get $first points]
        set sideins [dict keys [dict get $first side]]
        foreach kind {timing internal_power} {
            if {$kind eq "internal_power" && [dict get $opt -gate]} continue
            set tables [expr {$kind eq "timing" ? {cell_rise delay cell_fall delay rise_transition transition fall_transition transition}
                                                 : {rise_power power fall_power power}}]
            set defaults {}
            set whens {}
            foreach g [dict get $pin $kind] {
                if {[apply $get [dict get $g attrs] related_pin] ne $i} continue
                if {[apply $get [dict get $g attrs] when] eq ""} { lappend defaults $g } else { lappend whens $g }
            }
            apply $add [expr {[llength $defaults] == 1}] structure "$arc $kind unconditioned" \
                "[llength $defaults] group(s)" "1 group"
            set cover {}
            foreach st $states { dict set cover [state_name $st] 0 }
            # (group, states it is compared with, where, note, is it the unconditioned one)
            set todo {}
            foreach g $whens {
                set w [dict get $g attrs when]
                set gw "$arc $kind when $w"
                if {[catch {fn_inputs $w} names]} { apply $add 0 structure $gw unreadable "a function of $sideins"; continue }
                set extra {}
                foreach n $names { if {$n ni $sideins} { lappend extra $n } }
                if {[llength $extra]} {
                    apply $add 0 structure $gw "names [join $extra ,]" "side inputs [join $sideins ,]" \
                        "a when names only the inputs other than the related pin"
                    continue
                }
                set held {}
                set dead {}
                foreach side [vectors $sideins] {
                    if {![fn_eval $w $side]} continue
                    if {$side in $states} { lappend held $side } else { lappend dead [state_name $side] }
                }
                apply $add [expr {[llength $dead] == 0 && [llength $held] > 0}] structure $gw \
                    [expr {[llength $dead] ? "holds in [join $dead { and }]" : ([llength $held] ? "holds in sensitizing states" : "holds in no state")}] \
                    "holds in sensitizing states only" "[join [lmap s $states {state_name $s}] { and }] sensitize $i -> $o"
                if {![llength $held]} continue
                foreach st $held { dict incr cover [state_name $st] }
                set names [lmap st $held {state_name $st}]
                lappend todo $g [lmap n $names {dict get $parcs $n}] "$arc when [join $names |]" "when '$w'" 0
            }
            if {[llength $states] > 1 || [llength $whens]} {
                dict for {sn n} $cover {
                    apply $add [expr {$n == 1}] structure "$arc $kind when-group of $sn" "$n group(s)" "1 group"
                }
            }
            foreach g $defaults {
                set note [expr {[llength $states] > 1 ? "worst of [llength $states] states" : ""}]
                lappend todo $g [dict values $parcs] $arc $note 1
            }
            foreach {g sel where note isdef} $todo {
                if {$kind eq "timing"} {
                    set su [lsort -unique [lmap a $sel {dict get $a sense}]]
                    set want [expr {[llength $su] == 1 ? $su : "non_unate"}]
                    set ts [apply $get [dict get $g attrs] timing_sense]
                    apply $add [expr {$ts eq $want}] timing_sense $where $ts $want $note
                }
                foreach {tname tk} $tables {
                    if {![dict exists $g tables $tname]} { apply $add 0 structure "$where $tname" missing present; continue }
                    set t [dict get $g tables $tname]
                    set idx_ok 1
                    foreach {ix want} [list index_1 $slews index_2 $loads] {
                        set got [apply $get $t $ix]
                        set same [expr {[llength $got] == [llength $want]}]
                        foreach x $got y $want { if {$same && !([string is double -strict $x] && [tolerates index $y $x])} { set same 0 } }
                        if {!$same} { set idx_ok 0 }
                        apply $add $same index "$where $tname $ix" $got $want
                    }
                    if {!$idx_ok} continue
                    set simunit [expr {$tk eq "power" ? $eu : $tu}]
                    set tolset [expr {[dict get $opt -gate] ? $gate : [dict get $tol $tk]}]
                    foreach pt $points {
                        lassign $pt r c
                        set lv [lindex [dict get $t values] $r $c]
                        set sims [lmap a $sel {expr {[lindex [dict get $a $tname] $r $c] / $simunit}}]
                        set hi [tcl::mathfunc::max {*}$sims]
                        set lo [tcl::mathfunc::min {*}$sims]
                        set n $note
                        if {$tk eq "power" && $isdef && [llength $sel] > 1 && [string is double -strict $lv]} {
                            # within the states' range: the nearer end is the reference
                            set sv [expr {min(max($lv, $lo), $hi)}]
                            set n "within the range of [llength $sel] states [format %.6g $lo]..[format %.6g $hi]"
                        } else {
                            set sv $hi
                        }
                        set ok [expr {[string is double -strict $lv] && [tolerates $tk $sv $lv $tolset]}]
                        apply $add $ok $tk "$where $tname ($r,$c) slew [lindex $slews $r] load [lindex $loads $c]" $lv $sv $n
                    }
                }
            }
        }
    }
    if {[dict get $opt -gate]} { return $rows }

    # limits: the table's ends, the right way round (every output, every input)
    set first [lindex [dict get $meas arcs] 0]
    set loads [dict get $first loads]
    set slews [dict get $first slews]
    foreach o $outs {
        if {![dict exists $pins $o]} continue
        set pa [dict get $pins $o attrs]
        set mc [apply $get $pa max_capacitance]
        apply $add [expr {$mc ne "" && [tolerates index [lindex $loads end] $mc]}] limit "$o max_capacitance" $mc [lindex $loads end]
        if {[dict exists $pa min_capacitance]} {
            set v [dict get $pa min_capacitance]
            apply $add [tolerates index [lindex $loads 0] $v] limit "$o min_capacitance" $v [lindex $loads 0]
        }
    }
    foreach i $inputs {
        set mt [expr {[dict exists $pins $i] ? [apply $get [dict get $pins $i attrs] max_transition] : ""}]
        apply $add [expr {$mt ne "" && [tolerates index [lindex $slews end] $mt]}] limit "$i max_transition" $mt [lindex $slews end]
    }

    # input pin capacitance: the charge into the pin over its own edge, over the measured points
    # of every side state
    foreach i $inputs {
        if {![dict exists $pins $i]} { apply $add 0 structure "pin $i" missing present; continue }
        set pa [dict get $pins $i attrs]
        set pc [dict get $pins $i complex]
        set all {}
        foreach e {rise fall} {
            set vals {}
            foreach a [dict get $meas arcs] {
                if {[dict get $a in] eq $i} { set vals [concat $vals [at_points $a ${e}_capacitance]] }
            }
            set vals [lmap x $vals {expr {$x / $cu}}]
            set all [concat $all $vals]
            set mean [expr {[tcl::mathop::+ {*}$vals] / [llength $vals]}]
            set edge_mean($e) $mean
            set lo [tcl::mathfunc::min {*}$vals]
            set hi [tcl::mathfunc::max {*}$vals]
            set v [apply $get $pa ${e}_capacitance]
            if {$v ne ""} { apply $add [tolerates capacitance $mean $v] capacitance "$i ${e}_capacitance" $v $mean "grid mean" }
            set rg [apply $get $pc ${e}_capacitance_range]
            if {$rg ne ""} {
                lassign $rg rlo rhi
                apply $add [tolerates cap_range $lo $rlo] cap_range "$i ${e}_capacitance_range min" $rlo $lo "grid min"
                apply $add [tolerates cap_range $hi $rhi] cap_range "$i ${e}_capacitance_range max" $rhi $hi "grid max"
            }
        }
        # rise vs fall: their difference is smaller than the capacitance tolerance, so a swap of the
        # two is caught by their order instead. Where the bench sees them at least cap_order_min
        # apart, the Liberty must order them the same way.
        variable cap_order_min
        set r [apply $get $pa rise_capacitance]
        set f [apply $get $pa fall_capacitance]
        if {$r ne "" && $f ne ""} {
            set sim_split [expr {$edge_mean(rise) / $edge_mean(fall) - 1.0}]
            if {abs($sim_split) >= $cap_order_min} {
                set lib_split [expr {double($r) / $f - 1.0}]
                apply $add [expr {$lib_split * $sim_split > 0}] cap_order "$i rise_capacitance / fall_capacitance" \
                    [format %.4f [expr {1 + $lib_split}]] [format %.4f [expr {1 + $sim_split}]] "same side of 1"
            }
        }
        set mean [expr {[tcl::mathop::+ {*}$all] / [llength $all]}]
        set v [apply $get $pa capacitance]
        apply $add [expr {$v ne "" && [tolerates capacitance $mean $v]}] capacitance "$i capacitance" $v $mean "grid mean, both edges"
    }

    # leakage per state: power delivered by every source (VDD and the inputs held high; gate
    # leakage makes the two differ from V * I(VSS))
    set states [dict get $meas leakage]
    set sum 0.0
    foreach st $states {
        set p [expr {([dict get $st power] + [dict get $st input_power]) / $lu}]
        set sum [expr {$sum + $p}]
        set hits {}
        foreach g [dict get $cg leakage] {
            set w [dict get $g when]
            if {$w ne "" && [fn_eval $w [dict get $st state]]} { lappend hits [dict get $g value] }
        }
        set where "when [join [lmap {k v} [dict get $st state] {string cat $k=$v}] ,]"
        if {[llength $hits] != 1} {
            apply $add 0 leakage $where "[llength $hits] matching groups" $p
        } else {
            apply $add [tolerates leakage $p [lindex $hits 0]] leakage $where [lindex $hits 0] $p
        }
    }
    set mean [expr {$sum / [llength $states]}]
    set v [apply $get [dict get $cg attrs] cell_leakage_power]
    apply $add [expr {$v ne "" && [tolerates leakage $mean $v]}] leakage cell_leakage_power $v $mean "mean of states"
    return $rows
}

# Print a comparison; return the number of failures.
proc resim::report {rows {file ""}} {
    set out ""
    set fails 0
    set worst {}
    foreach r $rows {
        set ok [dict get $r ok]
        if {!$ok} { incr fails }
        set lib [dict get $r lib]
        set sim [dict get $r sim]
        set err ""
        if {[string is double -strict $lib] && [string is double -strict $sim] && $sim != 0} {
            set e [expr {($lib - $sim) / abs($sim) * 100}]
            set err [format "%+.2f%%" $e]
            set k [dict get $r kind]
            if {![dict exists $worst $k] || abs($e) > abs([dict get $worst $k])} { dict set worst $k $e }
            set sim [format %.6g $sim]
        }
        append out [format "%s %-12s %-60s lib=%-12s sim=%-12s %s %s\n" [expr {$ok ? "PASS" : "FAIL"}] \
            [dict get $r kind] [dict get $r where] $lib $sim $err [dict get $r note]]
    }
    append out "worst relative difference per kind:"
    dict for {k e} $worst { append out [format " %s %+.2f%%" $k $e] }
    append out "\n[llength $rows] checks, $fails failed\n"
    if {$file ne ""} { spit $file $out }
    return [list $fails $out]
}

# ---------------------------------------------------------------------------------------------
# Pin capacitance by another method than the transient charge (char.tcl's and measure's): the
# small-signal input admittance. For every input, every state of the other inputs and every DC
# level V of the input from 0 to VDD in `steps` equal steps, an AC analysis at the operating point
# gives C(V) = Im(Y_in) / (2 pi f), Y_in the input source's current per volt; the mean of C(V)
# over 0..VDD (trapezoid) is the charge a swing puts into the pin, over VDD. Two limits of the
# edge the Liberty's figure stands for, each a curve of its own:
#   free  the outputs carry the kit twin's largest table load and follow the input along their DC
#         transfer curve (a slow edge): at the switching point C(V) holds the Miller part, the
#         gate-drain charge of the whole output swing. The upper limit.
#   held  each output held (DC and AC, 1 mOhm to a source) at its level before the edge: rise at
#         its level with the input at 0, fall at VDD (a fast edge into a heavy load: the output
#         has not moved yet). No Miller part. The lower limit, one per edge.
# A Liberty figure from finite edges (char.tcl's, the kit's) lies between them. Self-checks (an
# error, not a figure): the free mean the same at f and 10 f within 0.5 % (quasi-static: the load
# does not hold the output back), and from every second level within 0.5 % (the levels resolve
# the Miller peak); the outputs' levels at the ends of the swing sensitize as the function says.
namespace eval resim {
    # AC frequency (Hz) and DC levels per swing of the pin-capacitance measurement. 10 kHz: the
    # free mean of inv_2 (ours and the kit's) moved 0.6-0.7 % between 100 kHz and 1 MHz (0.6 pF
    # load), at most 0.31 % between 10 and 100 kHz (inv_2, nand2_2, a21oi_1/_2, ours and kit's). 192 levels: 96 resolve the Miller peak of inv_2 and nand2_2 but not that of the
    # kit's a21oi_1 (A2: 0.55-1.33 % between 96 and 48); 192 and 384 agree within 0.1 % on it.
    variable pincap_freq 1e4
    variable pincap_steps 192
    # The Liberty's capacitance may lie this far outside the [held, free] range (pincap_compare).
    # The held limit is a model of a fast edge, not a bound: the kit's own a21oi_1 Liberty lies
    # below it by up to 4.7 % (ss, A2 fall_capacitance); char.tcl's window (charge up to 80 % of
    # the swing over 0.8 VDD) can put a figure above the free one. Ours and the kit's inv_2 and
    # nand2_2 lie inside the range unwidened (26-47 % of the way up, tests/test_pincap.tcl).
    variable pincap_tol 0.05
}

# The default folder of a pin-capacitance run.
proc resim::pincap_dir {cell corner kit} {
    return [file join $::resim_top build resim pincap_${cell}_$corner[expr {$kit ? "_kit" : ""}]]
}

# Returns the rows written to DIR/pincap.tsv (default build/resim/pincap_CELL_CORNER[_kit]/);
# -freq and -steps (default pincap_freq and pincap_steps) are there for the self-checks' tests.
# dicts {pin state sensitizes free free10 rise fall c0 cvdd cmax} in F, one per input and side state.
proc resim::pincap {cell corner args} {
    variable pincap_freq
    variable pincap_steps
    set opt [dict merge [dict create -kit 0 -netlist "" -dir "" -freq $pincap_freq -steps $pincap_steps] $args]
    set row [cell_row $cell]
    set twin [dict get $row twin]
    set function [dict get $row function]
    set c [corner $corner]
    set vdd [dict get $c vdd]
    if {[dict exists $row kit] && ![dict get $opt -kit]} { error "$cell is a kit cell: it is measured with -kit (its schematic netlist)" }
    if {[dict get $opt -kit]} {
        set netlist [kit::path stdspice]
        set subckt $twin
    } else {
        set netlist [dict get $opt -netlist]
        if {$netlist eq ""} { set netlist [file join $::resim_top build $cell ${cell}_pex.spice] }
        set subckt $cell
    }
    if {![file exists $netlist]} { error "no netlist $netlist (run make cell C=$cell)" }
    set dir [dict get $opt -dir]
    if {$dir eq ""} { set dir [pincap_dir $cell $corner [dict get $opt -kit]] }
    file mkdir $dir
    set dir [file normalize $dir]
    combinational_only $twin [dict get $c kitlib]
    set funcs [outputs_of $function]
    set inputs [fn_inputs [join [dict values $funcs] " "]]
    set outs [dict keys $funcs]
    # the load: the largest of the twin's table index (every arc of a kit cell shares it)
    set kit [liberty::read [kit::path [dict get $c kitlib]] [list $twin]]
    set a0 [lindex [arcs_of $function] 0]
    set load [lindex [dict get [liberty::table $kit $twin [dict get $a0 out] [dict get $a0 in] cell_rise] index_2] end]
    set f [dict get $opt -freq]
    set n [dict get $opt -steps]
    if {![string is double -strict $f] || $f <= 0} { error "-freq wants a frequency in Hz, not '$f'" }
    if {![string is integer -strict $n] || $n < 2 || $n % 2} { error "-steps wants an even count of 2 or more, not '$n'" }
    log "pincap $subckt from $netlist at $corner: AC at [format %g $f] and [format %g [expr {10 * $f}]] Hz,\
         $n+1 DC levels per input and side state, outputs free (loaded by $load pF) and held, in $dir"

    set nodemap [dict create VDD vdd VSS vss]
    foreach i $inputs { dict set nodemap [string toupper $i] in_$i }
    foreach o $outs { dict set nodemap [string toupper $o] out_$o }
    set d [deck_head "resim pincap $subckt $corner" $corner [list $netlist]]
    append d "vdd vdd 0 $vdd\nvss vss 0 0\n"
    foreach i $inputs { append d "v$i in_$i 0 dc 0 ac 0\n" }
    # each output: its load, and a hold (a source behind a resistor: 1 TOhm is free, 1 mOhm holds)
    foreach o $outs {
        append d "cl_$o out_$o 0 [format %.6g [expr {$load * 1e-12}]]\nrh_$o out_$o hold_$o 1e12\nvh_$o hold_$o 0 dc 0\n"
    }
    append d "[instance dut $subckt [ports $netlist $subckt] $nodemap]\n"
    append d [control_head]
    # the sensitizing side states only (those the Liberty's figure is from): in another state a
    # stack node can float, held by leakage alone, and its small-signal C then depends on the
    # frequency (exg_nand2_2 A with B=0: 2-7 % between 10 and 100 kHz), which no edge sees
    set fsens [dict create]
    foreach a [arcs_of $function] { dict set fsens [list [dict get $a in] [state_name [dict get $a side]]] 1 }
    set nres 0
    set sides {}
    foreach i $inputs {
        set others [lsearch -all -inline -not -exact $inputs $i]
        append d "alter @v$i\[acmag\] = 1\n"
        set s 0
        foreach side [vectors $others] {
            if {![dict exists $fsens [list $i [state_name $side]]]} continue
            dict set sides $i $s $side
            dict for {si x} $side { append d "alter @v$si\[dc\] = [expr {$x * $vdd}]\n" }
            foreach curve {free rise fall} {
                foreach o $outs {
                    if {$curve eq "free"} {
                        append d "alter rh_$o = 1e12\n"
                    } else {
                        # the output's level before the edge (the function's; the free curve's
                        # operating points confirm it)
                        set y [fn_eval [dict get $funcs $o] [dict merge $side [dict create $i [expr {$curve eq "rise" ? 0 : 1}]]]]
                        append d "alter rh_$o = 1e-3\nalter @vh_$o\[dc\] = [expr {$y * $vdd}]\n"
                    }
                }
                for {set k 0} {$k <= $n} {incr k} {
                    append d "alter @v$i\[dc\] = [format %.6g [expr {$k * $vdd / $n}]]\n"
                    set at "curve=$curve pin=$i st=$s k=$k"
                    if {$curve eq "free" && ($k == 0 || $k == $n)} {
                        # the outputs' levels at the ends of the swing: do they switch?
                        append d "op\n"
                        set res "RES kind=op $at"
                        foreach o $outs { append d "let vo_$o = v(out_$o)\n"; append res " $o=\$&vo_$o" }
                        append d "echo $res\n"
                        incr nres
                    }
                    # one point a decade: f and 10 f; ngspice's source current flows into its +
                    # node, so the pin takes -i(v)
                    append d "ac dec 1 [format %g $f] [format %g [expr {10 * $f}]]\n"
                    append d "let cpin = -imag(v$i#branch) / (2 * pi * real(frequency))\n"
                    append d "let cf = cpin\[0\]\nlet cf10 = cpin\[1\]\n"
                    append d "echo RES kind=ac $at c=\$&cf c10=\$&cf10\ndestroy all\n"
                    incr nres
                }
            }
            incr s
        }
        append d "alter @v$i\[acmag\] = 0\nalter @v$i\[dc\] = 0\n"
        foreach si $others { append d "alter @v$si\[dc\] = 0\n" }
    }
    append d ".endc\n.end\n"
    set res [ngspice $dir pincap $d]
    if {[llength $res] != $nres} { error "ngspice gave [llength $res] of $nres results (see $dir/pincap.log)" }

    set curves [dict create]
    set levels [dict create]
    foreach r $res {
        set key [list [dict get $r pin] [dict get $r st]]
        set what "pin [dict get $r pin] [state_name [dict get $sides {*}$key]] [dict get $r curve] level [dict get $r k]"
        if {[dict get $r kind] eq "op"} {
            dict set levels $key [dict get $r k] [lmap o $outs {num $r $o "$what output $o"}]
        } else {
            dict lappend curves [list {*}$key [dict get $r curve]] [list [dict get $r k] [num $r c $what] [num $r c10 $what]]
        }
    }
    set trap {{vals} {
        set s [expr {([lindex $vals 0] + [lindex $vals end]) / 2.0}]
        foreach v [lrange $vals 1 end-1] { set s [expr {$s + $v}] }
        return [expr {$s / ([llength $vals] - 1)}]
    }}
    set rows {}
    foreach i $inputs {
        dict for {s side} [dict get $sides $i] {
            set state [state_name $side]
            set r [dict create pin $i state $state]
            foreach curve {free rise fall} {
                set pts [lsort -integer -index 0 [dict get $curves [list $i $s $curve]]]
                set cs [lmap p $pts {lindex $p 1}]
                set cm [apply $trap $cs]
                set half [apply $trap [lmap p $pts {expr {[lindex $p 0] % 2 ? [continue] : [lindex $p 1]}}]]
                if {abs($half / $cm - 1) > 0.005} {
                    error "pin $i $state $curve: every second level gives [format %.2f [expr {($half / $cm - 1) * 100}]] % off: raise pincap_steps"
                }
                dict set r $curve $cm
                if {$curve eq "free"} {
                    set c10 [apply $trap [lmap p $pts {lindex $p 2}]]
                    if {abs($c10 / $cm - 1) > 0.005} {
                        error "pin $i $state: mean C at [format %g [expr {10 * $f}]] Hz is [format %.2f [expr {($c10 / $cm - 1) * 100}]] % off the one at [format %g $f] Hz: not quasi-static, lower pincap_freq"
                    }
                    dict set r free10 $c10
                    dict set r c0 [lindex $cs 0]
                    dict set r cvdd [lindex $cs end]
                    dict set r cmax [tcl::mathfunc::max {*}$cs]
                }
            }
            set y0 [dict get $levels [list $i $s] 0]
            set y1 [dict get $levels [list $i $s] $n]
            set sens 0
            foreach a $y0 b $y1 {
                foreach y [list $a $b] {
                    if {$y > 0.02 * $vdd && $y < 0.98 * $vdd} { error "pin $i $state: an output rests at $y V, not at a rail" }
                }
                if {($a > $vdd / 2) != ($b > $vdd / 2)} { set sens 1 }
            }
            if {!$sens} { error "pin $i $state: the function says sensitizing, the operating points not" }
            dict set r sensitizes $sens
            lappend rows $r
        }
    }
    set cols {free free10 rise fall c0 cvdd cmax}
    set tsv "# resim.tcl pincap $subckt $corner ([dict get $c model], $vdd V, [dict get $c temp] C), netlist $netlist\n"
    append tsv "# C(V) = Im(Y_in) / (2 pi f) at the operating point, input DC level V = 0..VDD in $n steps, f = [format %g $f] Hz.\n"
    append tsv "# free_fF: mean of C(V) over the swing (trapezoid), outputs loaded by $load pF and following the input\n"
    append tsv "# (slow edge, with the Miller part; free10_fF the same at 10 f); rise_fF / fall_fF: outputs held at their\n"
    append tsv "# level before a rising / falling input edge (fast edge, no Miller part); c0/cvdd/cmax: free C(V) at\n"
    append tsv "# V = 0, VDD and its peak. kind state: one sensitizing side state; kind pin: the mean over them.\n"
    append tsv [join [list kind pin state sensitizes {*}[lmap k $cols {string cat $k _fF}]] \t]\n
    foreach r $rows {
        append tsv [join [list state [dict get $r pin] [dict get $r state] [dict get $r sensitizes] \
            {*}[lmap k $cols {format %.4f [expr {[dict get $r $k] * 1e15}]}]] \t]\n
    }
    set summary {}
    foreach i $inputs {
        set sel [lmap r $rows {expr {[dict get $r pin] eq $i && [dict get $r sensitizes] ? $r : [continue]}}]
        set line [list pin $i - 1]
        foreach k $cols {
            set vals [lmap r $sel {dict get $r $k}]
            lappend line [format %.4f [expr {[tcl::mathop::+ {*}$vals] / [llength $vals] * 1e15}]]
        }
        append tsv [join $line \t]\n
        lappend summary "$i [lindex $line 6]..[lindex $line 4] fF"
    }
    spit [file join $dir pincap.tsv] $tsv
    log "pincap $subckt $corner (held rise..free): [join $summary {, }] -> [file join $dir pincap.tsv]"
    return $rows
}

# A pincap.tsv's per-pin figures: dict pin -> {free F rise F fall F ...} in F.
proc resim::pincap_read {file} {
    set out [dict create]
    set cols {}
    foreach line [split [slurp $file] \n] {
        set f [split $line \t]
        if {[lindex $f 0] eq "kind"} { set cols [lrange $f 4 end] }
        if {[lindex $f 0] eq "pin"} {
            foreach k $cols v [lrange $f 4 end] { dict set out [lindex $f 1] [string map {_fF ""} $k] [expr {$v * 1e-15}] }
        }
    }
    if {![dict size $out]} { error "no pin rows in $file" }
    return $out
}

# Every input pin's Liberty capacitance against the small-signal limits of TSV: rise_capacitance
# within [held rise, free], fall_capacitance within [held fall, free], capacitance within [mean of
# the two held, free], each range widened by pincap_tol on both sides. A swap of rise_ and
# fall_capacitance is caught only where it moves one out of its range (the held limits differ by
# edge; the free one does not). Returns rows as compare does.
proc resim::pincap_compare {cell corner tsv libfile args} {
    variable pincap_tol
    set opt [dict merge {-kit 0} $args]
    set row [cell_row $cell]
    set name [expr {[dict get $opt -kit] ? [dict get $row twin] : $cell}]
    set L [liberty::read $libfile [list $name]]
    set cu [unit_value [lindex [dict get $L complex capacitive_load_unit] 0]]
    set pins [dict get $L cells $name pins]
    set meas [pincap_read $tsv]
    set t $pincap_tol
    set rows {}
    dict for {p m} $meas {
        set hi [expr {[dict get $m free] / $cu}]
        set lows [dict create rise_capacitance [expr {[dict get $m rise] / $cu}] fall_capacitance [expr {[dict get $m fall] / $cu}]]
        dict set lows capacitance [expr {([dict get $lows rise_capacitance] + [dict get $lows fall_capacitance]) / 2}]
        if {![dict exists $pins $p]} { lappend rows [dict create ok 0 kind pincap where "pin $p" lib missing sim present note ""]; continue }
        set pa [dict get $pins $p attrs]
        foreach a {capacitance rise_capacitance fall_capacitance} {
            set lo [dict get $lows $a]
            if {![dict exists $pa $a]} {
                if {$a eq "capacitance"} { lappend rows [dict create ok 0 kind pincap where "$p $a" lib missing sim $lo note ""] }
                continue
            }
            set v [dict get $pa $a]
            set ok [expr {$v >= $lo * (1 - $t) && $v <= $hi * (1 + $t)}]
            # the nearer limit is the reference of the report line
            set ref [expr {min(max($v, $lo), $hi)}]
            lappend rows [dict create ok $ok kind pincap where "$p $a" lib $v sim $ref \
                              note "held..free [format %.6g $lo]..[format %.6g $hi], +-[expr {$t * 100}] %"]
        }
    }
    foreach p [dict keys $pins] {
        if {[dict get $pins $p attrs direction] eq "input" && ![dict exists $meas $p]} {
            lappend rows [dict create ok 0 kind pincap where "pin $p" lib present sim missing note "not measured"]
        }
    }
    return $rows
}

# ---------------------------------------------------------------------------------------------
# Post-layout function: every input vector through ngspice (extracted netlist) and iverilog
# (Verilog model), compared vector by vector, and both with the function in cells.tsv.

# Port names and directions of module CELL in a Verilog file: dict port -> input|output|inout
proc resim::verilog_ports {file cell} {
    set text [slurp $file]
    regsub -all {//[^\n]*} $text "" text
    regsub -all {/\*.*?\*/} $text "" text
    if {![regexp "module\\s+$cell\\s*\\((\[^)\]*)\\)\\s*;(.*?)endmodule" $text -> plist body]} {
        error "no module $cell in $file"
    }
    set dirs {}
    foreach p [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $plist] {
        if {$p in {input output inout wire reg supply0 supply1}} continue
        dict set dirs $p ""
    }
    # ANSI or classic declarations
    foreach {- dir names} [regexp -all -inline {\m(input|output|inout)\M(?:\s+(?:wire|reg|tri))?\s+([^;]+)} "$plist;$body"] {
        foreach n [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $names] {
            if {[dict exists $dirs $n]} { dict set dirs $n $dir }
        }
    }
    return $dirs
}

proc resim::function {cell corner args} {
    set opt [dict merge [dict create -netlist "" -verilog "" -dir ""] $args]
    set row [cell_row $cell]
    set funcs [outputs_of [dict get $row function]]
    set inputs [fn_inputs [join [dict values $funcs] " "]]
    set outs [dict keys $funcs]
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set netlist [dict get $opt -netlist]
    if {$netlist eq ""} { set netlist [file join $::resim_top build $cell ${cell}_pex.spice] }
    set vfile [dict get $opt -verilog]
    if {$vfile eq ""} { set vfile [file join $::resim_top verilog $cell.v] }
    combinational_only [dict get $row twin] [dict get $c kitlib]
    set dir [dict get $opt -dir]
    if {$dir eq ""} { set dir [file join $::resim_top build resim function_${cell}_$corner] }
    file mkdir $dir
    set dir [file normalize $dir]
    foreach f [list $netlist $vfile] { if {![file exists $f]} { error "missing $f" } }
    log "function $cell at $corner: $netlist against $vfile in $dir"
    set vecs [vectors $inputs]

    # ngspice: one vector per 2 ns step, 50 ps edges, 5 fF on each output; outputs read at the
    # end of each step and called 0 below 10 % of VDD, 1 above 90 %, X between
    set step 2e-9
    set edge 50e-12
    set ports [ports $netlist $cell]
    set nodemap [dict create VDD vdd VSS vss]
    foreach i $inputs { dict set nodemap [string toupper $i] in_$i }
    foreach o $outs { dict set nodemap [string toupper $o] out_$o }
    set d [deck_head "resim function $cell $corner" $corner [list $netlist]]
    append d "vdd vdd 0 $vdd\nvss vss 0 0\n"
    foreach i $inputs {
        set pts {}
        set k 0
        foreach v $vecs {
            set lvl [expr {[dict get $v $i] * $vdd}]
            lappend pts [format %.4e [expr {$k * $step + ($k ? $edge : 0)}]] $lvl [format %.4e [expr {($k + 1) * $step}]] $lvl
            incr k
        }
        append d "v$i in_$i 0 pwl([join $pts])\n"
    }
    foreach o $outs { append d "cl_$o out_$o 0 5f\n" }
    append d "[instance dut $cell $ports $nodemap]\n"
    append d [control_head]
    append d "tran 2p [format %.4e [expr {[llength $vecs] * $step}]]\n"
    set k 0
    foreach v $vecs {
        set t [format %.4e [expr {($k + 1) * $step - 0.1e-9}]]
        set res "RES vec=$k"
        foreach o $outs { append d "meas tran o${k}_$o find v(out_$o) at=$t\n"; append res " $o=\$&o${k}_$o" }
        append d "echo $res\n"
        incr k
    }
    append d ".endc\n.end\n"
    set spice {}
    foreach r [ngspice $dir function $d] {
        set vals {}
        foreach o $outs {
            set x [num $r $o "output $o at vector [dict get $r vec]"]
            lappend vals [expr {$x < 0.1 * $vdd ? 0 : ($x > 0.9 * $vdd ? 1 : "X")}]
        }
        dict set spice [dict get $r vec] $vals
    }

    # iverilog: the same vectors, 10 ns apart, printed after each
    set vports [verilog_ports $vfile $cell]
    set conns {}
    dict for {p pdir} $vports {
        if {$p in $inputs || $p in $outs} {
            lappend conns ".$p\($p\)"
        } elseif {[string toupper $p] in {VDD VPWR}} {
            lappend conns ".$p\(1'b1\)"
        } elseif {[string toupper $p] in {VSS VGND}} {
            lappend conns ".$p\(1'b0\)"
        } else {
            error "Verilog port $p of $cell is neither an input nor an output of the function"
        }
    }
    foreach p [concat $inputs $outs] {
        if {![dict exists $vports $p]} { error "Verilog model $vfile has no port $p" }
    }
    set tb "`timescale 1ns/1ps\nmodule resim_tb;\n"
    foreach i $inputs { append tb "  reg $i;\n" }
    foreach o $outs { append tb "  wire $o;\n" }
    append tb "  $cell dut ([join $conns {, }]);\n  initial begin\n"
    set k 0
    foreach v $vecs {
        foreach i $inputs { append tb "    $i = 1'b[dict get $v $i];\n" }
        append tb "    #10 \$display(\"VEC $k[join [lmap o $outs {string cat " %b"}] {}]\"[join [lmap o $outs {string cat ", " $o}] {}]);\n"
        incr k
    }
    append tb "    \$finish;\n  end\nendmodule\n"
    spit [file join $dir tb.v] $tb
    set vvp [file join $dir tb.vvp]
    if {[catch {exec iverilog -gspecify -o $vvp [file join $dir tb.v] $vfile 2>@1} err]} { error "iverilog: $err" }
    set sim {}
    foreach line [split [exec vvp -n $vvp] \n] {
        if {[regexp {^VEC (\d+) (.*)$} $line -> k vals]} { dict set sim $k [string toupper $vals] }
    }

    # vector by vector
    set ok 1
    set table "vector [join $inputs {}] | spice [join $outs] | verilog [join $outs] | cells.tsv\n"
    set k 0
    foreach v $vecs {
        set want [lmap o $outs {fn_eval [dict get $funcs $o] $v}]
        set s [expr {[dict exists $spice $k] ? [dict get $spice $k] : "none"}]
        set g [expr {[dict exists $sim $k] ? [dict get $sim $k] : "none"}]
        set good [expr {$s eq $g && $s eq $want}]
        if {!$good} { set ok 0 }
        append table [format "%6d %s | %s | %s | %s %s\n" $k [join [dict values $v] {}] $s $g $want [expr {$good ? "ok" : "MISMATCH"}]]
        incr k
    }
    spit [file join $dir function.txt] $table
    puts -nonewline $table
    log "function $cell $corner: [expr {$ok ? "all [llength $vecs] vectors agree" : "MISMATCH"}]; table [file join $dir function.txt]"
    return [dict create ok $ok spice $spice verilog $sim]
}

# ---------------------------------------------------------------------------------------------
# Command line

proc resim::usage {} {
    puts stderr "usage: tclsh scripts/resim.tcl measure CELL CORNER ?-kit? ?-netlist F? ?-dir D? ?-points P?
       tclsh scripts/resim.tcl compare CELL CORNER MEAS LIB ?-kit? ?-gate? ?-report F?
       tclsh scripts/resim.tcl check CELL CORNER ?LIB? ?-kit? ?-netlist F? ?-dir D? ?-points P?
       tclsh scripts/resim.tcl function CELL CORNER ?-netlist F? ?-verilog F? ?-dir D?
       tclsh scripts/resim.tcl pincap CELL CORNER ?-kit? ?-netlist F? ?-dir D? ?-lib LIB? ?-freq HZ? ?-steps N?
       tclsh scripts/resim.tcl pincap_compare CELL CORNER TSV LIB ?-kit?"
    exit 2
}

# -flag value / -flag pairs after the positional arguments
proc resim::options {argl flags} {
    set pos {}
    set opt {}
    for {set k 0} {$k < [llength $argl]} {incr k} {
        set a [lindex $argl $k]
        if {[string index $a 0] eq "-"} {
            if {$a ni $flags} { usage }
            if {$a in {-kit -gate}} { dict set opt $a 1 } else { dict set opt $a [lindex $argl [incr k]] }
        } else {
            lappend pos $a
        }
    }
    return [list $pos $opt]
}

# A flip-flop goes to scripts/resim_seq.tcl (its own bench): `check` and `function` of a cell whose
# Liberty (LIB, or the default one: lib/exg_<corner>/CELL.lib, the kit's for a kit cell) has an ff
# group, `compare` of a measurement of kind seq. Returns 1 when it took the command.
proc resim::sequential {argv} {
    set cmd [lindex $argv 0]
    if {$cmd ni {check compare function}} { return 0 }
    set pos {}
    set kit 0
    set lib ""
    for {set k 1} {$k < [llength $argv]} {incr k} {
        set a [lindex $argv $k]
        if {$a eq "-kit"} { set kit 1 } elseif {$a eq "-lib"} { set lib [lindex $argv [incr k]] } elseif {[string index $a 0] eq "-"} { incr k } else { lappend pos $a }
    }
    lassign $pos cell corner
    if {$cell eq "" || $corner eq "" || ![dict exists $::resim::corners $corner]} { return 0 }
    if {$cmd eq "compare"} {
        set m [lindex $pos 2]
        if {$m eq "" || ![file exists $m] || [catch {dict get [slurp $m] kind} kind] || $kind ne "seq"} { return 0 }
    } else {
        if {$cmd eq "check" && [llength $pos] >= 3} { set lib [lindex $pos 2] }
        if {$lib eq ""} {
            set lib [expr {$kit || ([string match sg13g2_* $cell] && $cmd eq "function") ? [kit::path [dict get [corner $corner] kitlib]] \
                               : [file join $::resim_top lib exg_$corner $cell.lib]}]
        }
        if {![file exists $lib] || [catch {liberty::read $lib [list $cell]} L] || ![liberty::is_sequential $L $cell]} { return 0 }
    }
    uplevel #0 [list source [file join $::resim_top scripts resim_seq.tcl]]
    ::rseq::main $argv
    return 1
}

proc resim::main {argv} {
    kit::check
    set cmd [lindex $argv 0]
    if {[sequential $argv]} return
    switch -- $cmd {
        measure {
            lassign [options [lrange $argv 1 end] {-kit -netlist -dir -points}] pos opt
            if {[llength $pos] != 2} usage
            measure {*}$pos {*}$opt
        }
        compare - check {
            lassign [options [lrange $argv 1 end] {-kit -gate -report -dir -netlist -points}] pos opt
            lassign $pos cell corner
            if {$cmd eq "compare"} {
                if {[llength $pos] != 4} usage
                set meas [slurp [lindex $pos 2]]
                set libf [lindex $pos 3]
            } else {
                if {[llength $pos] ni {2 3}} usage
                set m [dict filter $opt key -kit -netlist -dir -points]
                set meas [measure $cell $corner {*}$m]
                set libf [lindex $pos 2]
                if {$libf eq ""} {
                    set libf [expr {[dict exists $opt -kit] ? [kit::path [dict get [corner $corner] kitlib]] \
                                        : [file join $::resim_top lib exg_$corner $cell.lib]}]
                }
            }
            set rep [dict get [dict merge [dict create -report ""] $opt] -report]
            if {$rep eq "" && $cmd eq "check"} { set rep [file join [dict get $meas dir] report.txt] }
            set rows [compare $cell $corner $meas $libf {*}[dict filter $opt key -kit -gate]]
            lassign [report $rows $rep] fails text
            puts $text
            log "compared $libf with the re-simulation[expr {$rep ne "" ? "; report $rep" : ""}]"
            exit [expr {$fails ? 1 : 0}]
        }
        function {
            lassign [options [lrange $argv 1 end] {-netlist -verilog -dir}] pos opt
            if {[llength $pos] != 2} usage
            set r [function {*}$pos {*}$opt]
            exit [expr {[dict get $r ok] ? 0 : 1}]
        }
        pincap {
            lassign [options [lrange $argv 1 end] {-kit -netlist -dir -lib -freq -steps}] pos opt
            if {[llength $pos] != 2} usage
            lassign $pos cell corner
            pincap $cell $corner {*}[dict filter $opt key -kit -netlist -dir -freq -steps]
            if {![dict exists $opt -lib]} { exit 0 }
            set dir [expr {[dict exists $opt -dir] ? [dict get $opt -dir] : [pincap_dir $cell $corner [dict exists $opt -kit]]}]
            set rows [pincap_compare $cell $corner [file join $dir pincap.tsv] [dict get $opt -lib] {*}[dict filter $opt key -kit]]
            lassign [report $rows] fails text
            puts $text
            exit [expr {$fails ? 1 : 0}]
        }
        pincap_compare {
            lassign [options [lrange $argv 1 end] {-kit}] pos opt
            if {[llength $pos] != 4} usage
            set rows [pincap_compare {*}$pos {*}$opt]
            lassign [report $rows] fails text
            puts $text
            exit [expr {$fails ? 1 : 0}]
        }
        default usage
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {resim::main $::argv} err]} {
        puts stderr "resim: $err"
        exit 1
    }
}
