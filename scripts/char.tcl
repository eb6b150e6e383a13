# char.tcl -- characterise one cell at one corner with ngspice and write its Liberty file.
#
#   tclsh scripts/char.tcl CELL CORNER ?-rundir DIR? ?-out FILE? ?-netlist FILE? ?-subckt NAME?
#                                      ?-function "Y=..."?
#
# CORNER: tt (mos_tt 1.20 V 25 C), ss (mos_ss 1.08 V 125 C), ff (mos_ff 1.32 V -40 C),
#         sf, fs (mos_sf / mos_fs 1.20 V 25 C).
# Defaults: netlist build/CELL/CELL_pex.spice (extracted, with parasitics), run folder
# build/char/CELL_CORNER/, output RUNDIR/CELL.lib. `make char` installs or compares it with
# lib/exg_CORNER/CELL.lib. -subckt simulates another subcircuit of the netlist under CELL's pins
# (used to run this method on the kit's own twin cell and set it beside the kit's Liberty);
# -function replaces the cells.tsv function (the tests use it to show a wrong one is caught: every
# input state's operating point must give the function's output).
#
# What comes from where:
#   function (per output)       netlist/cells.tsv           pins, directions  *.PININFO of netlist/CELL.cdl
#   table indices, limits       the kit twin's entry in the kit Liberty of the corner (tt for sf/fs)
#   area                        SIZE in lef/CELL.lef
#   every other figure          ngspice, ONE interactive session per corner (ngspice -p driven from
#                               here: alter + tran per table point), single thread
#
# Input waveform (driver-shaped): the kit's sg13g2_inv_2 on its own supply, its input a 20 ps ramp,
# its output loaded by a capacitor Cd; an ideal unity buffer copies that output onto the pin, so the
# pin sees the driver's shape but the driver does not see the pin. Cd is found per table slew and
# edge (secant, at most 20 runs) so that the 20-80 % time at the pin equals the index value.
#
# Measures (thresholds as the kit's Liberty: delay 50 %->50 %, transitions 20-80 %, derate 1):
#   cell_rise/cell_fall, rise_/fall_transition    per table point, output edge named by the table
#   rise_power/fall_power (energy, pJ)             E = VDD/2 (Q_VDD + Q_VSS) - 1/2 C_load VDD dV_out,
#        minus the static current times the window: the supply energy with the load's own share
#        (counted by STA as switching power) and leakage taken out, split evenly over the two edges.
#   rise_/fall_capacitance (pF)                    per point (Q_pin - I_static t80) / (0.8 VDD): the charge
#        into the pin from the edge's start until the pin has made 80 % of its swing; the value is the
#        mean over the table, the _range its min and max (on the kit's inv_2 netlist this method gives
#        the kit Liberty's rise/fall capacitance within 0.5 %)
#   leakage_power per input state (pW)             DC operating point: VDD * I(VDD) + the inputs' V * I
#        (gate leakage), as the kit counts it; cell_leakage_power is the mean over the states
set top [file dirname [file dirname [file normalize [info script]]]]
source [file join $top scripts kit.tcl]
source [file join $top scripts liberty.tcl]
source [file join $top scripts library.tcl]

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
# The cells.tsv row of CELL as a list: cell twin function
proc char::cell_row {top cell} {
    set r [exg::cell $cell]
    return [list $cell [dict get $r twin] [dict get $r function]]
}

# Pins and directions from the *.PININFO line of the cell's subcircuit in its CDL.
proc char::pininfo {top cell} {
    set cdl [file join $top netlist $cell.cdl]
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
    set lef [file join $top lef $cell.lef]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [char::slurp $lef] -> w h]} {
        error "char: no SIZE in $lef"
    }
    return [expr {$w * $h}]
}

# All input states, in binary counting order with the first input as the most significant bit.
proc char::states {inputs} { return [exg::states $inputs] }

# Arcs from the functions: {in IN out OUT sense S side {PIN VALUE ...}} per input that the output
# depends on. The sense is derived by flipping the input in every state of the others; the side
# inputs are the first state (counting order) in which the output follows the input.
proc char::arcs {inputs functions} {
    set arcs {}
    dict for {out fn} $functions {
        foreach in $inputs {
            set others [lsearch -all -inline -not -exact $inputs $in]
            set up 0
            set down 0
            set side ""
            foreach s [char::states $others] {
                set f0 [liberty::fn_eval $fn [concat $s [list $in 0]]]
                set f1 [liberty::fn_eval $fn [concat $s [list $in 1]]]
                if {$f1 > $f0} { incr up }
                if {$f1 < $f0} { incr down }
                if {$f1 != $f0 && $side eq ""} { set side $s }
            }
            if {$up && $down} {
                error "char: $out depends on $in in both senses (non_unate): not supported yet"
            }
            if {$up}   { lappend arcs [dict create in $in out $out sense positive_unate side $side] }
            if {$down} { lappend arcs [dict create in $in out $out sense negative_unate side $side] }
        }
    }
    return $arcs
}

# "A&!Y" for a state of inputs and outputs, as the kit writes its leakage `when`.
proc char::when {state} {
    set terms {}
    foreach {p v} $state { lappend terms [expr {$v ? $p : "!$p"}] }
    return [join $terms &]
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
    foreach line $out {
        if {[regexp -nocase {error|failed|no such|interrupted|not found|singular} $line]} {
            flush $log
            error "char: ngspice said: $line (after: [join $args {; }])"
        }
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
proc char::ramp_cmd {vdd edge} {
    variable t0
    variable tdrv
    set t1 [expr {$t0 + $tdrv}]
    if {$edge eq "rise"} { lassign [list $vdd 0] a b } else { lassign [list 0 $vdd] a b }
    return "alter @vdrv\[pwl\] = \[ 0 $a $t0 $a $t1 $b \]"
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
                                  {*}[char::slew_meas drv $edge $vdd s]]]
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
proc char::point {arc vdd edge slew cd load est} {
    variable t0
    variable tdrv
    set in  [dict get $arc in]
    set out [dict get $arc out]
    set oedge [expr {([dict get $arc sense] eq "positive_unate") == ($edge eq "rise") ? "rise" : "fall"}]
    set half [expr {$vdd / 2.0}]
    set vfinal [expr {$oedge eq "rise" ? $vdd : 0.0}]
    set ifinal [expr {$edge eq "rise" ? $vdd : 0.0}]
    # time step: 1/20 of the faster of the two edges (1/40 and 1/80 moved times by < 0.2 %, energies < 0.7 %)
    set tstep [expr {max(0.1e-12, min($slew, $est) / 20.0)}]
    set tstop [expr {$t0 + $tdrv + 3.0 * $slew + 10.0 * $est + 50e-12}]
    # a window that proves too short is doubled (at most 3 times): the output and the pin must end
    # within 0.1 % of VDD of their final level
    for {set n 0} {$n < 4} {incr n} {
        set tq [expr {$t0 / 2.0}]
        # the last time point may lie a rounding error before tstop: read the end values just before it
        set te [expr {$tstop * (1.0 - 1e-6)}]
        set r [char::results [char::cmd "alter cd=$cd" "alter cl_$out=$load" [char::ramp_cmd $vdd $edge] \
            "tran $tstep $tstop" \
            "meas tran tin when v(n_$in)=$half $edge=1" \
            "meas tran tout when v(n_$out)=$half $oedge=1" \
            {*}[char::slew_meas n_$out $oedge $vdd o] {*}[char::slew_meas n_$in $edge $vdd i] \
            "meas tran qdd integ i(vdd) from=0 to=$te" "meas tran qss integ i(vss) from=0 to=$te" \
            "meas tran qin integ i(vm_$in) from=0 to=$te" \
            "meas tran idd0 find i(vdd) at=$tq" "meas tran iss0 find i(vss) at=$tq" "meas tran iin0 find i(vm_$in) at=$tq" \
            "meas tran idde find i(vdd) at=$te" "meas tran isse find i(vss) at=$te" \
            "meas tran vo0 find v(n_$out) at=$tq" "meas tran voe find v(n_$out) at=$te" \
            "meas tran vie find v(n_$in) at=$te"]]
        if {abs([dict get $r voe] - $vfinal) <= 1e-3 * $vdd && abs([dict get $r vie] - $ifinal) <= 1e-3 * $vdd} break
        set tstop [expr {2.0 * $tstop}]
    }
    if {$n == 4} { error "char: $in $edge, slew $slew, load $load: output not settled by $tstop s" }
    dict with r {}
    set tin50 $tin
    # charge into the pin up to its 50 % point and up to the pin's 80 % (rise) / 20 % (fall) point
    set r2 [char::results [char::cmd "meas tran q50 integ i(vm_$in) from=0 to=$tin" \
                               "meas tran q80 integ i(vm_$in) from=0 to=$ib"]]
    set stat0 [expr {(-$idd0 + $iss0) / 2.0}]
    set state [expr {(-$idde + $isse) / 2.0}]
    set energy [expr {$vdd / 2.0 * (-$qdd + $qss) - $vdd * ($stat0 * $tout + $state * ($tstop - $tout))
                      - 0.5 * $load * $vdd * abs($voe - $vo0)}]
    return [dict create oedge $oedge delay [expr {$tout - $tin}] trans [expr {$ob - $oa}] \
                slew_in [expr {$ib - $ia}] energy $energy \
                cin_full [expr {abs($qin) / $vdd}] \
                cin_50 [expr {abs([dict get $r2 q50]) / $half}] \
                cin_80 [expr {abs([dict get $r2 q80] - $iin0 * $ib) / (0.8 * $vdd)}] \
                tstop $tstop tstep $tstep qdd $qdd qss $qss idd0 $idd0 iss0 $iss0 idde $idde isse $isse tout $tout vo0 $vo0 voe $voe]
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
        lappend rows [dict create when [char::when $full] power [expr {-[dict get $r i(vdd)] * $vdd + $pin}] \
                          idd [dict get $r i(vdd)] iss [dict get $r i(vss)] pinpower $pin]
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

proc char::git_commit {top} {
    if {[catch {exec git -C $top rev-parse --short HEAD} c]} { return "unknown" }
    if {![catch {exec git -C $top status --porcelain -- scripts netlist layout lef} st] && $st ne ""} {
        append c " (with uncommitted changes)"
    }
    return $c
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

proc char::liberty {info} {
    dict with info {}
    set vdd [char::num $vdd]
    set L {}
    lappend L "/* extraguard Liberty: $cell at corner $corner"
    lappend L "   generator      scripts/char.tcl (git $commit), $ngspice, one session, one thread"
    lappend L "   netlist        $netlist_name ($subckt)"
    lappend L "   models         cornerMOSlv.lib $model, $vdd V, $temp C"
    lappend L "   table indices  as the kit twin $twin in [file tail $kitlib]"
    lappend L "   input edge     driver-shaped: kit sg13g2_inv_2 (20 ps input ramp) loading Cd, copied onto the"
    lappend L "                  pin by an ideal unity buffer; Cd set per index so the pin's 20-80 % time equals"
    lappend L "                  the index (within 0.05 %)"
    lappend L "   delay 50 %->50 %, transitions 20-80 % (slew_derate_from_library 1)"
    lappend L "   time step      1/20 of the faster of input and output edge; window until output and pin settle to 0.1 %"
    lappend L "   internal power energy (pJ) per output edge: VDD/2 (Q_VDD + Q_VSS) - C_load VDD dV_out / 2, static"
    lappend L "                  current times the window taken out"
    lappend L "   capacitance    per point, charge into the pin until it has made 80 % of its swing / (0.8 VDD);"
    lappend L "                  rise_/fall_capacitance the mean over the 49 points, _range their min and max"
    lappend L "   leakage (pW)   DC operating point per input state: VDD I(VDD) + the inputs' V I; cell_leakage_power"
    lappend L "                  the mean over the states"
    lappend L "   limits         max_capacitance, min_capacitance, max_transition as the kit twin's"
    lappend L "*/"
    lappend L "library ($libname) \{"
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
    lappend L "  lu_table_template (exg_delay_7x7) \{" \
        "    variable_1 : input_net_transition;" "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([char::idx $slews]);" "    index_2 ([char::idx $loads]);" "  \}"
    lappend L "  power_lut_template (exg_power_7x7) \{" \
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
        foreach a $arcs {
            if {[dict get $a out] ne $p} continue
            set in [dict get $a in]
            set tab [dict get $tables $in,$p]
            lappend L "      timing () \{" "        related_pin : \"$in\";" \
                "        timing_sense : [dict get $a sense];" "        timing_type : combinational;"
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                lappend L {*}[char::table_text "        " $name exg_delay_7x7 $slews $loads [dict get $tab $name]]
            }
            lappend L "      \}"
            lappend L "      internal_power () \{" "        related_pin : \"$in\";"
            foreach name {rise_power fall_power} {
                lappend L {*}[char::table_text "        " $name exg_power_7x7 $slews $loads [dict get $tab $name]]
            }
            lappend L "      \}"
        }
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

proc char::main {argv} {
    variable corners
    global top
    set t0 [clock milliseconds]
    if {[llength $argv] < 2 || [llength $argv] % 2} {
        puts stderr "usage: tclsh scripts/char.tcl CELL CORNER ?-rundir DIR? ?-out FILE? ?-netlist FILE? ?-subckt NAME? ?-function SPEC?"
        exit 2
    }
    set argv [lassign $argv cell corner]
    if {![dict exists $corners $corner]} { error "char: unknown corner '$corner' (known: [dict keys $corners])" }
    kit::check
    set opt [dict create -rundir [file join $top build char ${cell}_$corner] \
                 -netlist [file join $top build $cell ${cell}_pex.spice] -subckt $cell -out "" -function ""]
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { error "char: unknown option $k" }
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

    # what the cell is
    lassign [char::cell_row $top $cell] - twin fnspec
    if {${-function} ne ""} { set fnspec ${-function} }
    set pins [char::pininfo $top $cell]
    set inputs [dict keys [dict filter $pins value input]]
    set outputs [dict keys [dict filter $pins value output]]
    if {[lsort [dict keys [dict filter $pins value inout]]] ne {VDD VSS}} {
        error "char: $cell must have exactly the supply pins VDD and VSS ([dict keys [dict filter $pins value inout]])"
    }
    set functions {}
    foreach f [split $fnspec ";"] {
        if {![regexp {^\s*(\S+)\s*=\s*(.+?)\s*$} $f -> o e]} { error "char: cannot read function '$f' of $cell" }
        dict set functions $o $e
    }
    if {[lsort [dict keys $functions]] ne [lsort $outputs]} {
        error "char: cells.tsv gives functions for [dict keys $functions], the CDL has outputs $outputs"
    }
    set arcs [char::arcs $inputs $functions]
    set kitlib [kit::path [dict get $c kitlib]]
    set tl [liberty::read $kitlib [list $twin]]
    set a0 [char::twin_arc $tl $twin [lindex $outputs 0] [lindex $inputs 0]]
    set slews [dict get $a0 tables cell_rise index_1]
    set loads [dict get $a0 tables cell_rise index_2]
    set limits {}
    foreach o $outputs {
        set pa [dict get $tl cells $twin pins $o attrs]
        dict set limits $o min_capacitance [dict get $pa min_capacitance]
        dict set limits $o max_capacitance [dict get $pa max_capacitance]
    }
    foreach i $inputs {
        set mt [lindex $slews end]
        if {[dict exists $tl cells $twin pins $i attrs max_transition]} {
            set mt [dict get $tl cells $twin pins $i attrs max_transition]
        }
        dict set limits $i max_transition $mt
    }

    file mkdir $rundir
    char::say "$cell at $corner ([dict get $c model], $vdd V, [dict get $c temp] C): [llength $arcs] arc(s),\
        [llength $slews]x[llength $loads] points; run folder $rundir"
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
        set tables {}
        set caps {}
        foreach a $arcs {
            set in [dict get $a in]
            set o [dict get $a out]
            char::cmd {*}[char::inputs_cmds $inputs $vdd $in [dict get $a side]]
            # outputs other than the arc's carry the smallest table load
            foreach other $outputs {
                if {$other ne $o} { char::cmd "alter cl_$other=[expr {[lindex $loads 0] * 1e-12}]" }
            }
            set ta [char::twin_arc $tl $twin $o $in]
            foreach edge {rise fall} {
                set i 0
                foreach s $slews {
                    set j 0
                    foreach l $loads {
                        set oedge [expr {([dict get $a sense] eq "positive_unate") == ($edge eq "rise") ? "rise" : "fall"}]
                        set est [expr {1e-9 * [lindex [dict get $ta tables ${oedge}_transition values] $i $j]}]
                        set p [char::point $a $vdd $edge [expr {$s * 1e-9}] [dict get $cd $edge,$s] [expr {$l * 1e-12}] $est]
                        incr ntran
                        if {abs([dict get $p slew_in] - $s * 1e-9) > 5e-3 * $s * 1e-9} {
                            error "char: pin slew [dict get $p slew_in] s instead of $s ns"
                        }
                        lappend raw [concat [list arc $in->$o edge $edge i $i j $j slew $s load $l] $p]
                        dict lappend tables "$in,$o cell_$oedge $i" [expr {[dict get $p delay] * 1e9}]
                        dict lappend tables "$in,$o ${oedge}_transition $i" [expr {[dict get $p trans] * 1e9}]
                        dict lappend tables "$in,$o ${oedge}_power $i" [expr {[dict get $p energy] * 1e12}]
                        dict lappend caps $in,$edge [expr {[dict get $p cin_80] * 1e12}]
                        incr j
                    }
                    incr i
                }
                char::say "arc $in -> $o, pin $edge: [expr {[llength $slews] * [llength $loads]}] points done"
            }
        }
    } finally {
        char::stop
        cd $cwd
    }
    # tables as rows
    # tables as rows: {IN,OUT {cell_rise {{row 0} {row 1} ...} ...}}, rows in index_1 order
    set tab {}
    dict for {key row} $tables {
        lassign $key arc name i
        dict set tab $arc $name $i $row
    }
    dict for {arc d} $tab {
        dict for {name rows} $d {
            dict set tab $arc $name [lmap i [lsort -integer [dict keys $rows]] {dict get $rows $i}]
        }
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
    set info [dict create cell $cell corner $corner libname extraguard_$corner commit [char::git_commit $top] \
                  ngspice [char::ngspice_version] netlist_name [file tail $netlist] subckt $subckt \
                  model [dict get $c model] vdd $vdd temp [dict get $c temp] twin $twin kitlib $kitlib \
                  slews $slews loads $loads area [char::lef_area $top $cell] leak $leak pins $pins \
                  functions $functions arcs $arcs tables $tab limits $limits caps $capd]
    file mkdir [file dirname $out]
    char::spit $out [char::liberty $info]
    set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    char::say "wrote $out ($ntran transients, $dt s); points $rundir/points.tsv, transcript $rundir/ngspice.log"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $::argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
