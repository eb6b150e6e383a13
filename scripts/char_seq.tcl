# char_seq.tcl -- the sequential part of char.tcl: a flip-flop's Liberty (an `ff` group).
#
# Sourced by scripts/char.tcl, which calls char::seq::main for a cell with a state group: a kit cell
# whose kit Liberty has an ff group, or a cell of ours whose cells.tsv function holds one, written
#   Q=IQ;Q_N=IQN;ff(IQ,IQN):clocked_on=CLK,next_state=D,clear=!RESET_B
# (preset=... as clear; clocked_on=!CLK for a falling edge). Written so far: one clock, a
# next_state of one data pin, active-low or active-high clear and/or preset; anything else stops
# with a message. The same options as a combinational cell (-rundir -out -netlist -subckt -points);
# -points "I,J ..." selects points of the 7x7 delay tables, -cpoints "I,J ..." of the 4x4 constraint
# tables (both default all), so that a CI proof can take part of a table.
#
# Everything runs in ONE interactive ngspice session per corner (single thread), as char.tcl does,
# with Gear integration (the trapezoidal rule rings in capacitor currents, which the static
# currents would read) and tight truncation-error tolerances (the step grows where nothing moves).
# A measured edge comes from one of two drivers, each the kit's sg13g2_inv_2 loaded by its Cd with
# a 20 ps ramp at its input, copied onto the pin by an ideal buffer (the pin sees the driver's shape,
# the driver does not see the pin); Cd per index slew and edge from char.tcl's calibration (0.05 %),
# the driver's own delay at that Cd measured so that the pin's 50 % point lands where the bench puts
# it. Every other edge (those that set the state first) is an ideal 20 ps ramp.
#
# State: a latch's DC operating point is ambiguous, so every transient starts with the clear (or
# preset) pin active, which makes it unique, releases it, and clocks in the value a measurement
# needs (a full clock pulse with the data pin at that value).
#
# Measures (thresholds as the kit's Liberty; each its own procedure):
#   clock -> output          cell_rise/fall and transitions per clock slew x output load; the data pin
#                            set one phase before the edge; the other output at the smallest load
#   clear/preset -> output   the same from the asynchronous pin's active edge, the output having the
#                            other value first; in both clock states, the table the larger (the kit
#                            writes one group)
#   setup / hold             data edge before / after the clock edge; pass: the output makes the edge
#                            of the captured value with its 50 % and 90 % points (from the clock's
#                            50 %) later than with the data pin set long before by no more than 20 %
#                            (pushout) of that delay at the table's sharpest clock edge (a time: see
#                            char::seq::push), and once it has made 90 % of its swing stays past 80 %;
#                            rise_constraint = data rising.
#                            Setup captures the new value, hold the old one (the output starts at the
#                            other value, so that it makes an edge). On the kit's own netlist the
#                            kit's setup, hold and recovery tables came out at 26-44 ps of push-out,
#                            at tt and ss, small and large slews alike (a relative 10 % gave values
#                            8-13 ps larger at the smallest slews and 40-110 ps at a 2.5 ns data
#                            edge; a relative 20 % up to 74 ps smaller at a 2.5 ns clock edge)
#   recovery / removal       the asynchronous pin's release before / after the clock edge, data at the
#                            value the clear does not give; recovery: the capture passes as setup's;
#                            removal: the output stays within 10 % of VDD (glitch) of the cleared level
#   min_pulse_width          clock high (rise_constraint), clock low (fall_constraint), the asynchronous
#                            pin's active pulse: the shortest 50 %-50 % pulse at the pin after which
#                            the output holds the value the pulse is for, its delay from the edge that
#                            makes it within the push-out of a long pulse's (a high clock pulse: the
#                            capture; a low one: the master's capture, timed from its end; the clear:
#                            the output reaches the cleared level, in both clock states, the larger);
#                            the table value is the larger of that and the full-swing floor 1.65 x
#                            slew (a pulse whose linear 20-80 % edges reach 99.5 % of the swing: the
#                            kit's tables show the same floor at every corner); a pulse at the floor
#                            that works settles the entry in one run
#   search                   (every constraint) x, larger = safer: a bracket from the kit twin's value
#                            at the point (steps of 10 ps, doubling), then regula falsi with the
#                            Illinois step on the margin ln(push-out / limit) (or the removal
#                            excursion's), nearly straight in x; the secant through the two latest
#                            passing points where the failing end has no margin (no output edge);
#                            at most 12 refinement runs, until the bracket is under 1 ps; the value
#                            is the passing end's measured gap
#   internal power           output arcs: energy per edge as char.tcl's (the mean of the supply side and
#                            the ground side, less C_load VDD dV/2, static currents out) in the
#                            clock->output and clear->output transients; an input pin's own power
#                            (passive, per pin slew): in every state of the other inputs and the stored
#                            value (a `when` group each, and an unconditioned group, the largest of
#                            them); an edge that changes an output has its energy in the output arc:
#                            scalar 0, as the kit writes it
#   capacitance              per transient, as char.tcl's: charge into the pin until it has made 80 %
#                            of its swing, less the static current, / (0.8 VDD); mean and range over
#                            every transient that moves the pin with its calibrated slew
#   leakage                  per state (inputs and stored value) at the end of a transient that set
#                            it and held it 100 us (floating inner nodes settle through leakage):
#                            VDD I(VDD) + the inputs' V I
namespace eval char::seq {
    variable pushout 0.20        ;# setup/hold/recovery, pulse widths: allowed clock->output push-out
    variable glitch 0.10         ;# allowed excursion, fraction of VDD (hold, removal)
    variable mpw_floor 1.65      ;# min_pulse_width floor, x index slew
    variable refine 12           ;# at most this many refinement runs per constraint point
    variable resolution 1e-12    ;# stop refining when the bracket is this narrow (s)
    variable expand 12           ;# at most this many bracket runs
    variable longest_step 25e-12 ;# a transient's longest time step (char::seq::step)
    variable trial_step 25e-12   ;# a constraint trial's longest step: it reads delays, no transitions
    variable settle 150e-12      ;# time after an edge has ended, before the next event
    variable load_phase 1e-9     ;# each phase of the clock pulse that loads a value before a measurement
    variable inner_settle 500e-12 ;# after an edge that sets the state, the time the inner nodes take
    variable tail_settle 2.5e-9  ;# after the last of them, before the quiet stretch (char::seq::prepare)
    variable quiet 200e-12       ;# stretch over which a static current is averaged
    variable hold 100e-6         ;# a leakage state's hold time (its last tenth averaged)
    variable ntran 0             ;# transients of this session
    variable t_start 0           ;# when the run began (ms)
    variable drv {}              ;# calibration: edge,key -> {cd dly span}
    variable vdd 1.2
    variable pins {}             ;# pin roles (char::seq::roles)
    variable capq {}             ;# pin,edge -> list of capacitances (F)
    variable loadmin 1e-15       ;# smallest table load (F): the other output, constraint runs
    variable refs {}             ;# push-out references: clock -> output per edge and slew, pulses
    variable pinorder {}         ;# the pins in *.PININFO order (leakage `when`)
}

proc char::seq::say {msg} { char::say $msg }

# A progress line: MSG, the transients so far and the seconds since the run began.
proc char::seq::progress {msg} {
    variable ntran
    variable t_start
    char::say [format "%s (%d transients, %.0f s)" $msg $ntran [expr {([clock milliseconds] - $t_start) / 1000.0}]]
}

# ------------------------------------------------------------------------------ the cell's roles
# The ff group of CELL: dict vars {IQ IQN} clocked_on .. next_state .. clear .. preset .. (empty
# when the cell is combinational). A kit cell: from the kit's typical Liberty; ours: cells.tsv.
proc char::seq::state_group {cell fnspec} {
    if {[char::is_kit_cell $cell]} {
        set l [liberty::read [kit::path libtt] [list $cell]]
        set ff [dict get $l cells $cell ff]
        if {![dict size $ff]} {
            if {[dict size [dict get $l cells $cell latch]]} { error "char: $cell is a latch; latches are not written yet" }
            return {}
        }
        return [dict merge [dict get $ff attrs] [dict create vars [dict get $ff vars]]]
    }
    foreach item [split $fnspec ";"] {
        if {[regexp {^\s*ff\(([^)]*)\)\s*:\s*(.*)$} $item -> vars body]} {
            set g [dict create vars [split [string map {" " ""} $vars] ,]]
            foreach kv [split $body ,] {
                if {![regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $kv -> k v]} { error "char: cannot read '$kv' in '$item'" }
                dict set g $k $v
            }
            return $g
        }
        if {[regexp {^\s*latch\(} $item]} { error "char: latches are not written yet ($item)" }
    }
    return {}
}

# Pin roles from the ff group and the pins: {clock CLK clock_edge rise data D async {PIN {kind
# clear|preset active 0|1}} outputs {Q 1 Q_N 0}} (1: the output is IQ, 0: IQN).
proc char::seq::roles {cell ff functions inputs outputs} {
    set r [dict create async {} outputs {}]
    set co [string map {" " ""} [dict get $ff clocked_on]]
    if {[regexp {^(!?)(\w+)$} $co -> neg clk]} {
        dict set r clock $clk
        dict set r clock_edge [expr {$neg eq "" ? "rise" : "fall"}]
    } else { error "char: $cell: clocked_on '$co' is not one pin (written so far: PIN or !PIN)" }
    set ns [string map {" " ""} [dict get $ff next_state]]
    if {![regexp {^\w+$} $ns]} { error "char: $cell: next_state '$ns' is not one pin (written so far)" }
    dict set r data $ns
    foreach kind {clear preset} {
        if {![dict exists $ff $kind]} continue
        set e [string map {" " ""} [dict get $ff $kind]]
        if {![regexp {^(!?)(\w+)$} $e -> neg p]} { error "char: $cell: $kind '$e' is not one pin (written so far)" }
        dict set r async $p [dict create kind $kind active [expr {$neg eq "" ? 1 : 0}]]
    }
    if {[dict size [dict get $r async]] != 1} { error "char: $cell: one clear or preset pin is written so far" }
    set known [concat [list [dict get $r clock] [dict get $r data]] [dict keys [dict get $r async]]]
    if {[lsort $known] ne [lsort $inputs]} { error "char: $cell: inputs $inputs, the ff group names $known" }
    lassign [dict get $ff vars] iq iqn
    dict for {o f} $functions {
        set f [string map {" " ""} $f]
        if {$f eq $iq} { dict set r outputs $o 1 } elseif {$f eq $iqn || $f eq "!$iq"} { dict set r outputs $o 0 } else {
            error "char: $cell: output $o = $f is neither $iq nor $iqn"
        }
    }
    if {[lsort [dict keys [dict get $r outputs]]] ne [lsort $outputs]} { error "char: $cell: outputs $outputs" }
    return $r
}

# The async pin, its level when active, and the stored value it forces.
proc char::seq::async {} {
    variable pins
    dict for {p a} [dict get $pins async] {
        return [list $p [dict get $a active] [expr {[dict get $a kind] eq "clear" ? 0 : 1}]]
    }
}

# The level of output O for stored value V.
proc char::seq::out_level {o v} {
    variable pins
    return [expr {[dict get $pins outputs $o] ? $v : 1 - $v}]
}

# ------------------------------------------------------------------------------ deck and drivers
# The deck: two drivers of the kind char.tcl calibrates, A (xdrv, cd, vdrv: char.tcl's names, so
# that char::calibrate tunes it) and B (xdrvb, cdb, vdrvb), for the measured edges (at most two pins
# have one in a transient: a constraint's two pins); per input pin an ideal source vpwl_P for every
# other edge (20 ps ramps: setting the state before a measurement takes a few fast edges instead of
# edges of up to 2.5 ns, and no transistors of its own); a B source puts on the pin what vsa_P and
# vsb_P select (driver A, driver B, else the ideal source), through the current meter vm_P; a
# selection changes only while the two sources sit at the same level. A load capacitor per output;
# the cell.
proc char::seq::deck {rundir cell netlist subckt pins corner} {
    set c [exg::corner $corner]
    set vdd [dict get $c vdd]
    set stdspice [kit::path stdspice]
    char::spit [file join $rundir .spiceinit] [join [list \
        "* written by scripts/char_seq.tcl: the kit's PSP model, no initial-solution listing, one thread" \
        "osdi [kit::path osdi]" "set noinit" "set num_threads=1" ""] \n]
    set dports [char::subckt_ports $stdspice $char::driver]
    set d {}
    lappend d "* char_seq.tcl: $cell at $corner ([dict get $c model], $vdd V, [dict get $c temp] C)"
    lappend d ".lib [kit::path models] [dict get $c model]" ".include $stdspice" ".include $netlist"
    lappend d ".temp [dict get $c temp]" "vdd vdd 0 $vdd" "vss vss 0 0" "vddd vddd 0 $vdd"
    foreach {x out in} {"" drv din b drvb dinb} {
        lappend d "vdrv$x $in 0 pwl(0 0 1e-9 0)" \
            "xdrv$x [lmap p $dports {dict get [dict create Y $out A $in VDD vddd VSS 0] $p}] $char::driver" "cd$x $out 0 0"
    }
    dict for {p dir} $pins {
        if {$dir eq "input"} {
            lappend d "vpwl_$p pwl_$p 0 pwl(0 0 1e-9 0)" "vsa_$p sa_$p 0 pwl(0 0 1e-9 0)" "vsb_$p sb_$p 0 pwl(0 0 1e-9 0)" \
                "b_$p src_$p 0 v = v(sa_$p) * v(drv) + v(sb_$p) * v(drvb) + (1 - v(sa_$p) - v(sb_$p)) * v(pwl_$p)" \
                "vm_$p src_$p n_$p 0"
        } elseif {$dir eq "output"} {
            lappend d "cl_$p n_$p 0 1e-15"
        }
    }
    set ports {}
    foreach p [char::subckt_ports $netlist $subckt] {
        if {![dict exists $pins $p]} { error "char: port $p of $subckt in $netlist is not a pin of $cell" }
        switch -- $p { VDD { lappend ports vdd } VSS { lappend ports vss } default { lappend ports n_$p } }
    }
    lappend d "xcell $ports $subckt" ".end" ""
    set deck [file join $rundir char.sp]
    char::spit $deck [join $d \n]
    return $deck
}

# Send commands; the output lines. A failed `meas` (its quantity never happened) is no error here:
# its name is simply missing from char::results; any other error line stops the run.
proc char::seq::cmd {args} {
    set out {}
    set lines [char::cmd_raw {*}$args]
    foreach line $lines {
        if {[regexp {measure\s+\S+\s+.*out of interval|^\s*meas\s.*failed!|Error: measure} $line]} continue
        if {[regexp -nocase {error|failed|no such|interrupted|not found|singular} $line]} {
            error "char: ngspice said: $line (after: [join $args {; }])"
        }
        lappend out $line
    }
    return $out
}

# Calibrate the drivers: Cd per edge and index slew (char::calibrate, on driver A; B is the same
# circuit); then, at each such Cd, both edges of the driver: its delay (input ramp's 50 % to output
# 50 %), the time its output takes from 50 % to 99.9 % (span), and its 20-80 % time. Key "rise:S"
# is the Cd that gives a rising edge of S ns; a pin's falling edge by the same driver in the same
# transient (a pulse's second edge) comes out as that Cd gives it (its delay known, its slew
# recorded). Key "fast": the ideal 20 ps ramp of the pins' own sources.
proc char::seq::calibrate {vdd slews} {
    variable drv
    variable ntran
    set drv [dict create fast [dict create cd 0.0 dly_rise 0.0 dly_fall 0.0 span_rise [expr {$char::tdrv / 2.0}] \
                                   span_fall [expr {$char::tdrv / 2.0}] slew_rise [expr {0.6 * $char::tdrv}] slew_fall [expr {0.6 * $char::tdrv}]]]
    set cds {}
    foreach edge {rise fall} {
        foreach s $slews {
            lassign [char::calibrate $vdd $edge [expr {$s * 1e-9}]] c got n
            incr ntran [expr {$n + 1}]
            dict set cds $edge:$s $c
        }
    }
    dict for {key c} $cds {
        set tr [expr {[lindex [split $key :] 1] * 1e-9}]
        dict set drv $key cd $c
        foreach edge {rise fall} {
            set tstop [expr {$char::t0 + $char::tdrv + 12.0 * $tr + 200e-12}]
            set tin [expr {$char::t0 + $char::tdrv / 2.0}]
            set far [expr {$edge eq "rise" ? "when v(drv)=[expr {0.999 * $vdd}] rise=1" : "when v(drv)=[expr {0.001 * $vdd}] fall=1"}]
            set r [char::results [char::seq::cmd "destroy all" "alter cd=$c" [char::ramp_cmd $vdd $edge] \
                "tran [expr {max(0.1e-12, $tr / 50.0)}] $tstop" \
                "meas tran t50 when v(drv)=[expr {$vdd / 2.0}] $edge=1" "meas tran tfar $far" \
                {*}[char::slew_meas drv $edge $vdd s]]]
            incr ntran
            foreach k {t50 tfar sa sb} {
                if {![dict exists $r $k]} { error "char: driver calibration ($key, $edge edge): no $k" }
            }
            dict set drv $key dly_$edge [expr {[dict get $r t50] - $tin}]
            dict set drv $key span_$edge [expr {[dict get $r tfar] - [dict get $r t50]}]
            dict set drv $key slew_$edge [expr {[dict get $r sb] - [dict get $r sa]}]
        }
    }
}

# ------------------------------------------------------------------------------ scenarios
# A scenario: the pins' first levels (init), their events {TIME PIN LEVEL KIND} (TIME: the pin's
# 50 % point; KIND f: made by the pin's fast driver, m: by its measured driver, with the Cd of the
# pin's key), each pin's key (keys: "fast", or "rise:S" / "fall:S": the Cd calibrated for that edge
# of S ns), the time the pins with both kinds of events pass from the fast driver to the measured
# one (t_switch: every f event has settled by then, no m event has started), the output loads, and
# char::seq::apply turns it into alter commands.

# The PWL of PIN's events of kind KIND: for the pin's ideal source (f: the pin's level, a 20 ps
# ramp centred on each event) or for a driver's input (m: inverted, the ramp placed so that the
# driver's output crosses 50 % at the event; KEY its Cd). LVL0: the pin's level at the start.
proc char::seq::pwl {source pin key lvl0 events kind} {
    variable drv
    variable vdd
    set inv [expr {$kind eq "m"}]
    set lvl [expr {($lvl0 != $inv) ? $vdd : 0.0}]
    set pts [list 0 $lvl]
    set last 0.0
    foreach ev [lsort -real -index 0 $events] {
        lassign $ev t p v k
        if {$p ne $pin || $k ne $kind} continue
        set edge [expr {$v ? "rise" : "fall"}]
        set tc [expr {$inv ? $t - [dict get $drv $key dly_$edge] : $t}]
        set a [expr {$tc - $char::tdrv / 2.0}]
        set b [expr {$tc + $char::tdrv / 2.0}]
        if {$a <= $last} { error "char: $pin edge at [format %.4g $t] s lies too close to the one before (ramp at $a s)" }
        set new [expr {($v != $inv) ? $vdd : 0.0}]
        lappend pts $a $lvl $b $new
        set lvl $new
        set last $b
    }
    return "alter @$source\[pwl\] = \[ [join $pts { }] \]"
}

# The alter commands of scenario SCEN. The pins with measured (m) events take driver A, then B, in
# the order of their first measured event; a pin with fast events before them passes from its
# ideal source to its driver at t_switch.
proc char::seq::apply {scen} {
    variable drv
    set cmds {}
    set ev [dict get $scen events]
    set first {}
    foreach e [lsort -real -index 0 $ev] {
        if {[lindex $e 3] eq "m" && ![dict exists $first [lindex $e 1]]} { dict set first [lindex $e 1] [lindex $e 0] }
    }
    if {[dict size $first] > 2} { error "char: [dict size $first] pins with measured edges in one transient (two drivers)" }
    set drivers {}
    foreach p [dict keys $first] x {"" b} {
        if {$p ne ""} { dict set drivers $p $x }
    }
    foreach x {"" b} { set used($x) 0 }
    dict for {p key} [dict get $scen keys] {
        set fast [lmap e $ev { expr {[lindex $e 1] eq $p && [lindex $e 3] eq "f" ? $e : [continue]} }]
        set meas [lmap e $ev { expr {[lindex $e 1] eq $p && [lindex $e 3] eq "m" ? $e : [continue]} }]
        # the level the pin has when its driver takes over: after the fast events
        set lvl [dict get $scen init $p]
        foreach e [lsort -real -index 0 $fast] { set lvl [lindex $e 2] }
        lappend cmds [char::seq::pwl vpwl_$p $p fast [dict get $scen init $p] $fast f]
        set sel [list 0 0 1 0]
        if {[llength $meas]} {
            if {$key eq "fast"} { error "char: $p has measured edges but no calibrated key" }
            set x [dict get $drivers $p]
            set used($x) 1
            lappend cmds "alter cd$x=[dict get $drv $key cd]" [char::seq::pwl vdrv$x $p $key $lvl $meas m]
            if {![llength $fast]} {
                set sel [list 0 1 1 1]
            } else {
                set ts [dict get $scen t_switch]
                foreach e $fast { if {[lindex $e 0] + $char::tdrv >= $ts} { error "char: $p: a fast edge at [lindex $e 0] s after the switch at $ts s" } }
                set sel [list 0 0 $ts 0 [expr {$ts + 10e-12}] 1]
            }
            lappend cmds "alter @vs[expr {$x eq "" ? "a" : "b"}]_$p\[pwl\] = \[ $sel \]" "alter @vs[expr {$x eq "" ? "b" : "a"}]_$p\[pwl\] = \[ 0 0 1 0 \]"
        } else {
            lappend cmds "alter @vsa_$p\[pwl\] = \[ 0 0 1 0 \]" "alter @vsb_$p\[pwl\] = \[ 0 0 1 0 \]"
        }
    }
    # an idle driver sits still
    foreach x {"" b} { if {!$used($x)} { lappend cmds "alter cd$x=0" "alter @vdrv$x\[pwl\] = \[ 0 0 1 0 \]" } }
    dict for {o c} [dict get $scen loads] { lappend cmds "alter cl_$o=$c" }
    return $cmds
}

# The key of an edge EDGE of SLEW ns (slew "fast": Cd = 0).
proc char::seq::key {edge slew} { return [expr {$slew eq "fast" ? "fast" : "$edge:$slew"}] }

# The time an edge of driver key KEY needs before anything else may happen on the cell: from its
# 50 % point until the pin has settled, plus the settle time.
proc char::seq::span {key} {
    variable drv
    variable settle
    return [expr {max([dict get $drv $key span_rise], [dict get $drv $key span_fall]) + $settle}]
}

# The driver input ramp of an edge starts this long before the pin's 50 % point.
proc char::seq::lead {key} {
    variable drv
    return [expr {max([dict get $drv $key dly_rise], [dict get $drv $key dly_fall]) + $char::tdrv}]
}

# Start of a scenario, every edge by the fast drivers: the asynchronous pin active (the operating
# point is then unique), then released; if VALUE is not what the clear/preset gives, a clock pulse
# with the data pin at VALUE loads it; then the pins go to TARGETS {PIN LEVEL ...} (clock, data,
# then the asynchronous pin: a target that makes it active needs VALUE to be the forced value).
# KEYS: each pin's key for its measured edges later; OUTSETTLE: the time the outputs need after the
# load pulse (at a heavy load, 12 of their transitions: within 0.5 % of the rail, a few nA). Returns {init
# events t_ready t_switch levels keys}: from t_ready on, every pin has settled at LEVELS {PIN LEVEL
# ...}, the stored value is VALUE, and the last quiet stretch before t_ready is for static currents.
proc char::seq::prepare {value targets keys {outsettle 0.0}} {
    variable pins
    variable quiet
    set clk [dict get $pins clock]
    set d [dict get $pins data]
    lassign [char::seq::async] ap act forced
    set ck_on [expr {[dict get $pins clock_edge] eq "rise" ? 1 : 0}]
    set init [dict create $ap $act $clk [expr {1 - $ck_on}] $d $value]
    set lv [dict create $ap [expr {1 - $act}] $clk [expr {1 - $ck_on}] $d $value]
    set lead [char::seq::lead fast]
    # after each fast edge the cell's inner nodes move for a while (the master flips): wait
    set span [expr {[char::seq::span fast] + $::char::seq::inner_settle}]
    set ev {}
    set t [expr {50e-12 + $lead}]
    lappend ev [list $t $ap [expr {1 - $act}] f]
    set t [expr {$t + $span}]
    if {$value != $forced} {
        # load VALUE: the clock's active edge, a long phase (as long as the slowest corner's slave
        # needs, with room), back, and a long phase again while the outputs settle
        set t [expr {$t + $lead}]
        lappend ev [list $t $clk $ck_on f]
        set t [expr {$t + $::char::seq::load_phase}]
        lappend ev [list $t $clk [expr {1 - $ck_on}] f]
        set t [expr {$t + max($::char::seq::load_phase, $outsettle)}]
    }
    foreach pin [list $clk $d $ap] {
        if {![dict exists $targets $pin] || [dict get $targets $pin] == [dict get $lv $pin]} continue
        if {$pin eq $ap && [dict get $targets $pin] == $act && $value != $forced} {
            error "char: a state with $ap active holds $forced, not $value"
        }
        set t [expr {$t + $lead}]
        lappend ev [list $t $pin [dict get $targets $pin] f]
        dict set lv $pin [dict get $targets $pin]
        set t [expr {$t + $span}]
    }
    # the inner nodes' slow tail: after the clear is asserted the supply current falls from 125 nA
    # to 33 nA in the next 3 ns, to 10 nA in 9 ns (the kit's dfrbp_1, tt): wait the first part of it.
    # The drivers switch before the quiet stretch, both at the same level
    set t [expr {$t + $::char::seq::tail_settle}]
    return [dict create init $init events $ev t_switch [expr {$t - 20e-12}] t_ready [expr {$t + $quiet}] \
                keys $keys levels $lv]
}

# Run one transient of scenario SCEN until TSTOP with max step TSTEP, then the meas commands MEAS
# (a list); returns the results dict. The outputs must end within 0.1 % of VDD of a rail: the
# window is doubled (at most 3 times) until they do.
proc char::seq::tran {scen tstep tstop meas {tmax ""}} {
    variable ntran
    variable vdd
    # the plots of the transients before go (the last one stays readable until the next run): kept,
    # they slowed every later command of the session
    char::seq::cmd "destroy all" {*}[char::seq::apply $scen]
    set outs [dict keys [dict get $scen loads]]
    for {set n 0} {$n < 4} {incr n} {
        set te [expr {$tstop * (1.0 - 1e-6)}]
        set m $meas
        foreach o $outs { lappend m "meas tran end_$o find v(n_$o) at=$te" }
        set tq [expr {$te - $::char::seq::quiet}]
        set tr [expr {$tmax eq "" ? "tran $tstep $tstop" : "tran $tstep $tstop 0 $tmax"}]
        set r [char::results [char::seq::cmd $tr {*}[lmap x $m {string map [list @TE@ $te @TQ@ $tq] $x}]]]
        incr ntran
        set ok 1
        foreach o $outs {
            set v [dict get $r end_$o]
            if {min(abs($v), abs($v - $vdd)) > 1e-3 * $vdd} { set ok 0 }
        }
        if {$ok} { dict set r tstop $tstop; return $r }
        set tstop [expr {2.0 * $tstop}]
    }
    error "char: outputs not settled at a rail by $tstop s"
}

# Charges over [TA, TE] of the supplies and input pins, for an energy: q_vdd q_vss q_P ..., and the
# currents at TA (static before) and at TE (static after): meas lines, names as char.tcl's.
# The static currents are averages over a quiet stretch (QUIET before TA, and the window's last
# QUIET): the trapezoidal rule rings in a capacitor's current after an edge (+-6 uA step to step on
# the kit's dfrbp_1), while the charge, and so the average, stays exact.
proc char::seq::charge_meas {ta} {
    variable pins
    variable quiet
    set m {}
    set cur [list vdd i(vdd) vss i(vss)]
    foreach p [char::seq::inputs] { lappend cur $p i(vm_$p) }
    foreach {k v} $cur {
        lappend m "meas tran q_$k integ $v from=$ta to=@TE@" "meas tran i0_$k avg $v from=[expr {$ta - $quiet}] to=$ta" \
            "meas tran i1_$k avg $v from=@TQ@ to=@TE@"
    }
    # the outputs at the quiet stretch's start: char::seq::quiet_check
    foreach o [dict keys [dict get $pins outputs]] { lappend m "meas tran start_$o find v(n_$o) at=[expr {$ta - $quiet}]" }
    return $m
}

# Before a measured edge every output must sit at a rail (within 0.5 % of VDD), and the supply
# currents of the quiet stretches before the edge and at the window's end must be close to a
# leakage current: what one has beyond 3 x the other, over the window TA .. the end, may move the
# energy by 1 fJ at most (the edge's energies are 10-300 fJ). Else the bench started the edge too
# early or ended the window too soon, and the static current it takes out is no static current.
proc char::seq::quiet_check {r what ta} {
    variable pins
    variable vdd
    foreach o [dict keys [dict get $pins outputs]] {
        set v [dict get $r start_$o]
        if {min(abs($v), abs($v - $vdd)) > 5e-3 * $vdd} { error "char: $what: $o at $v V before the edge (not settled)" }
    }
    set i0 [dict get $r i0_vdd]
    set i1 [dict get $r i1_vdd]
    set win [expr {[dict get $r tstop] - $ta}]
    set bound [expr {1e-15 / ($vdd * $win)}]
    if {abs($i0) > max(3.0 * abs($i1), $bound)} {
        error "char: $what: [format %.3g $i0] A from VDD before the edge (not a leakage current: not settled)"
    }
    # and the window's end the same way: the current there is taken out as the static one after
    if {abs($i1) > max(3.0 * abs($i0), $bound)} {
        error "char: $what: [format %.3g $i1] A from VDD at the window's end (not a leakage current: not settled)"
    }
}

proc char::seq::inputs {} {
    variable pins
    return [concat [list [dict get $pins clock] [dict get $pins data]] [dict keys [dict get $pins async]]]
}

# The energy of an edge (char.tcl's convention) from a charge_meas result R: the window [TA, TE] is
# split at TSPLIT (the output's or the pin's 50 % point); static currents of before and after out.
# MOVING: the pin that switches (not a side input); LEVELS: the other pins' levels; OUT, LOAD: the
# switching output and its load (F) or "".
proc char::seq::energy {r ta tsplit moving levels out load} {
    variable vdd
    set te [expr {[dict get $r tstop] * (1.0 - 1e-6)}]
    set q {}
    foreach k [concat vdd vss [char::seq::inputs]] {
        dict set q $k [expr {[dict get $r q_$k] - [dict get $r i0_$k] * ($tsplit - $ta) - [dict get $r i1_$k] * ($te - $tsplit)}]
    }
    set sdd [expr {-[dict get $q vdd]}]
    set sss [dict get $q vss]
    dict for {p lvl} $levels {
        if {$p eq $moving} continue
        if {$lvl} { set sdd [expr {$sdd + [dict get $q $p]}] } else { set sss [expr {$sss - [dict get $q $p]}] }
    }
    set eload 0.0
    if {$out ne ""} { set eload [expr {$load * $vdd * $vdd}] }
    return [expr {$vdd * ($sdd + $sss) / 2.0 - $eload / 2.0}]
}

# The measured pin's 50 % time, 20-80 % slew and its capacitance (char.tcl's q80 definition) for an
# edge whose driver ramp starts after TD: meas lines, then char::seq::pin_figures on the results.
proc char::seq::pin_meas {pin edge td name} {
    variable vdd
    set half [expr {$vdd / 2.0}]
    set m [list "meas tran ${name}_t when v(n_$pin)=$half $edge=1 td=$td"]
    foreach x [char::slew_meas n_$pin $edge $vdd ${name}_s] { lappend m "$x td=$td" }
    lappend m "meas tran ${name}_i0 avg i(vm_$pin) from=[expr {$td - $::char::seq::quiet}] to=$td"
    return $m
}

# The measured pin's 20-80 % time GOT (s) must be the index SLEW (ns): within 1.5 %, or 0.25 ps. The
# edge is the calibrated one (0.05 %); its reading is coarser: at the longest step (25 ps), where
# nothing else moves (an input's own power), that of a 96.6 ps edge came out 1.1 % long, of an
# 18.6 ps edge 0.1 ps long.
proc char::seq::slew_check {got slew pin} {
    if {abs($got - $slew * 1e-9) > max(1.5e-2 * $slew * 1e-9, 0.25e-12)} { error "char: $pin slew $got s instead of $slew ns" }
}

# Capacitance of the pin edge measured by pin_meas (second pass: needs its 80 % time).
proc char::seq::pin_cap {r pin edge td name} {
    variable vdd
    set t80 [dict get $r ${name}_sb]
    set q [char::results [char::seq::cmd "meas tran qc integ i(vm_$pin) from=$td to=$t80"]]
    return [expr {abs([dict get $q qc] - [dict get $r ${name}_i0] * ($t80 - $td)) / (0.8 * $vdd)}]
}

proc char::seq::record_cap {pin edge c} {
    variable capq
    dict lappend capq $pin,$edge $c
}


# Every input's driver key "fast", but those of OVER {PIN KEY ...}.
proc char::seq::keys {over} {
    set k {}
    foreach p [char::seq::inputs] { dict set k $p [expr {[dict exists $over $p] ? [dict get $over $p] : "fast"}] }
    return $k
}

# Output loads: OUT at LOAD, every other output at the smallest table load.
proc char::seq::loads {out load} {
    variable pins
    variable loadmin
    set l {}
    foreach o [dict keys [dict get $pins outputs]] { dict set l $o [expr {$o eq $out ? $load : $loadmin}] }
    return $l
}

# The first output that follows the stored value (Q): the constraint runs read it.
proc char::seq::true_output {} {
    variable pins
    dict for {o pol} [dict get $pins outputs] { if {$pol} { return $o } }
    return [lindex [dict keys [dict get $pins outputs]] 0]
}

# The transients' longest step. The session's tolerances (char::seq::main: trtol 1, chgtol 1e-17,
# Gear) shorten the step wherever a node moves fast; on the kit's dfrbp_1, clock -> Q against a 1 ps
# step everywhere: at slew 18.6 ps and 1 fF 182.90 / 182.83 ps and a rise transition of 19.44 /
# 19.25 ps, at 2.5 ns and 1 fF 519.43 / 519.54 and 20.69 / 20.64 ps, at 2.5 ns and 0.3 pF
# 1347.67 / 1347.79 and 1207.1 / 1207.0 ps (at the default tolerances and a 25 ps step: 516.98 and
# 32.74 ps at 2.5 ns and 1 fF); 800-1600 time points instead of 2700-23000.
proc char::seq::step {slew} { return $::char::seq::longest_step }

# meas lines for output OUT's edge OEDGE after TD: its 50 % time, 20-80 % times, the time it made
# 90 % of its swing.
proc char::seq::out_meas {out oedge td} {
    variable vdd
    set m [list "meas tran o_t when v(n_$out)=[expr {$vdd / 2.0}] $oedge=1 td=$td"]
    foreach x [char::slew_meas n_$out $oedge $vdd o_s] { lappend m "$x td=$td" }
    set l90 [expr {$oedge eq "rise" ? 0.9 * $vdd : 0.1 * $vdd}]
    lappend m "meas tran o_t90 when v(n_$out)=$l90 $oedge=1 td=$td"
    return $m
}

# Did OUT, after its edge OEDGE (o_t90 in R), stay past 80 % of its swing to the end? (second pass)
proc char::seq::out_held {r out oedge} {
    variable vdd
    if {![dict exists $r o_t90]} { return 0 }
    set te [expr {[dict get $r tstop] * (1.0 - 1e-6)}]
    set f [expr {$oedge eq "rise" ? "min" : "max"}]
    set x [char::results [char::seq::cmd "meas tran back $f v(n_$out) from=[dict get $r o_t90] to=$te"]]
    set v [dict get $x back]
    return [expr {$oedge eq "rise" ? $v >= 0.8 * $vdd : $v <= 0.2 * $vdd}]
}

# ------------------------------------------------------------------------------ clock -> output
# Delay, transition and energy for output OUT making edge OEDGE after the clock's active edge of
# SLEW ns, OUT loaded by LOAD (F), the other output by the smallest load; the data pin set one
# phase before; the clock's capacitance recorded. DLY, EST: estimates of the delay and the output
# transition (s).
proc char::seq::clock_arc {out oedge slew load dly est} {
    variable pins
    set clk [dict get $pins clock]
    set d [dict get $pins data]
    set ck_on [expr {[dict get $pins clock_edge] eq "rise" ? 1 : 0}]
    # the stored value after the edge that gives OUT its OEDGE
    set v [expr {[char::seq::out_level $out 1] == ($oedge eq "rise") ? 1 : 0}]
    return [char::seq::output_arc $clk $ck_on [expr {1 - $v}] [dict create $clk [expr {1 - $ck_on}] $d $v] \
                $out $oedge $slew $load $dly $est "$clk -> $out $oedge (slew $slew ns, load $load F)"]
}

# ------------------------------------------------------------------------------ async -> output
# The asynchronous pin's active edge (SLEW ns) with the other value stored, the clock at CLKLEVEL,
# the data pin at DLEVEL (default: the value the pin does not force): OUT's delay, transition and
# energy; the pin's capacitance recorded.
proc char::seq::async_arc {out slew load clklevel dly est {dlevel ""}} {
    variable pins
    lassign [char::seq::async] ap act forced
    set oedge [expr {[char::seq::out_level $out $forced] ? "rise" : "fall"}]
    if {$dlevel eq ""} { set dlevel [expr {1 - $forced}] }
    return [char::seq::output_arc $ap $act [expr {1 - $forced}] [dict create [dict get $pins clock] $clklevel [dict get $pins data] $dlevel] \
                $out $oedge $slew $load $dly $est "$ap -> $out (slew $slew ns, load $load F, clock $clklevel)"]
}

# The transient of an output arc: the stored value VALUE and the pins at TARGETS first, then PIN's
# edge to LEVEL (SLEW ns) makes OUT's edge OEDGE into LOAD (F); DLY, EST: estimates of the delay and
# the output transition (s). Returns {delay trans energy slew_in}; the pin's capacitance recorded.
proc char::seq::output_arc {pin level value targets out oedge slew load dly est what} {
    set pedge [expr {$level ? "rise" : "fall"}]
    set keys [char::seq::keys [list $pin [char::seq::key $pedge $slew]]]
    set p [char::seq::prepare $value $targets $keys [expr {12.0 * $est + 100e-12}]]
    set ta [dict get $p t_ready]
    set tm [expr {$ta + [char::seq::lead [dict get $keys $pin]]}]
    set scen [dict merge $p [dict create events [concat [dict get $p events] [list [list $tm $pin $level m]]] \
                                 loads [char::seq::loads $out $load]]]
    set tstop [expr {$tm + max([char::seq::span [dict get $keys $pin]], 2.0 * $dly + 12.0 * $est) + $::char::seq::inner_settle + 300e-12}]
    set m [concat [char::seq::pin_meas $pin $pedge $ta c] [char::seq::charge_meas $ta] [char::seq::out_meas $out $oedge $ta]]
    set r [char::seq::tran $scen [char::seq::step [expr {$slew * 1e-9}]] $tstop $m]
    foreach k {c_t c_sa c_sb o_t o_sa o_sb} {
        if {![dict exists $r $k]} { error "char: $what: no $k (the output did not switch?)" }
    }
    char::seq::quiet_check $r $what $ta
    set sin [expr {[dict get $r c_sb] - [dict get $r c_sa]}]
    char::seq::slew_check $sin $slew $pin
    char::seq::record_cap $pin $pedge [char::seq::pin_cap $r $pin $pedge $ta c]
    set levels [dict merge [dict get $p levels] [dict create $pin $level]]
    set e [char::seq::energy $r $ta [dict get $r o_t] $pin $levels $out $load]
    return [dict create delay [expr {[dict get $r o_t] - [dict get $r c_t]}] \
                trans [expr {[dict get $r o_sb] - [dict get $r o_sa]}] energy $e slew_in $sin]
}

# ------------------------------------------------------------------------------ constraints
# One trial of constraint TYPE (setup hold recovery removal) for the constrained pin's edge CEDGE
# (its slew SCON ns) against the clock's active edge (SREL ns), at x (s; larger is safer). Returns
# {pass 0|1 m MARGIN gap GAP}: MARGIN <= 0 passes ("none": no margin to read, e.g. no output edge);
# GAP the measured time between the two pins' 50 % points in the sense of x.
proc char::seq::trial {type cedge scon srel x} {
    variable pins
    variable vdd
    variable pushout
    variable glitch
    variable refs
    variable quiet
    set clk [dict get $pins clock]
    set d [dict get $pins data]
    set ck [dict get $pins clock_edge]
    set ck_on [expr {$ck eq "rise" ? 1 : 0}]
    lassign [char::seq::async] ap act forced
    set out [char::seq::true_output]
    set half [expr {$vdd / 2.0}]
    set con [expr {$type in {setup hold} ? $d : $ap}]
    set keys [char::seq::keys [list $clk [char::seq::key $ck $srel] $con [char::seq::key $cedge $scon]]]
    set lc [char::seq::lead [dict get $keys $con]]
    set lk [char::seq::lead [dict get $keys $clk]]
    switch -- $type {
        setup - hold {
            # setup captures the new value (the edge's); hold the old one, the output starting at
            # the other value so that it makes an edge
            set vcap [expr {($cedge eq "rise") == ($type eq "setup") ? 1 : 0}]
            set p [char::seq::prepare [expr {1 - $vcap}] [dict create $clk [expr {1 - $ck_on}] $d [expr {$type eq "setup" ? 1 - $vcap : $vcap}]] $keys]
            set t0 [dict get $p t_ready]
        }
        recovery - removal {
            # the asynchronous pin held active from the start (a unique operating point), released
            # before (recovery) or after (removal) the clock edge; data at the value it does not force
            set vcap [expr {1 - $forced}]
            set p [dict create init [dict create $ap $act $clk [expr {1 - $ck_on}] $d $vcap] events {} \
                       t_switch 0.0 keys $keys]
            set t0 [expr {100e-12 + $quiet}]
        }
    }
    if {$type in {setup recovery}} {
        set tm [expr {$t0 + max($lk, $lc + $x)}]
        set tc [expr {$tm - $x}]
    } else {
        set tm [expr {$t0 + max($lk, $lc - $x)}]
        set tc [expr {$tm + $x}]
    }
    set clev [expr {$cedge eq "rise" ? 1 : 0}]
    set oedge [expr {[char::seq::out_level $out $vcap] ? "rise" : "fall"}]
    if {$type eq "removal"} { set oedge [expr {[char::seq::out_level $out $forced] ? "fall" : "rise"}] }
    set dref [expr {[dict exists $refs $oedge,$srel] ? [lindex [dict get $refs $oedge,$srel] 1] : 500e-12}]
    set scen [dict merge $p [dict create events [concat [dict get $p events] [list [list $tm $clk $ck_on m] [list $tc $con $clev m]]] \
                                 loads [char::seq::loads $out 0]]]
    # the window ends well after the output's edge (pushed out or not) and the constrained pin's
    # 50 % point: its slow tail after that moves nothing
    set tend [expr {max($tm + 2.0 * $dref, $tc + $dref) + 400e-12}]
    set td $t0
    set m [list "meas tran k_t when v(n_$clk)=$half $ck=1 td=$td" "meas tran c_t when v(n_$con)=$half $cedge=1 td=$td"]
    if {$type eq "removal"} {
        # how far the output moved from the cleared level, anywhere after the start
        set f [expr {[char::seq::out_level $out $forced] ? "min" : "max"}]
        lappend m "meas tran ex $f v(n_$out) from=$td to=@TE@"
    } else {
        lappend m {*}[char::seq::out_meas $out $oedge $td]
    }
    set r [char::seq::tran $scen $::char::seq::trial_step $tend $m]
    foreach k {k_t c_t} { if {![dict exists $r $k]} { error "char: $type trial ($cedge, $scon/$srel ns, x $x s): no $k" } }
    set gap [expr {$type in {setup recovery} ? [dict get $r k_t] - [dict get $r c_t] : [dict get $r c_t] - [dict get $r k_t]}]
    set lvl [char::seq::out_level $out [expr {$type eq "removal" ? $forced : $vcap}]]
    set endok [expr {abs([dict get $r end_$out] - $lvl * $vdd) < 0.5 * $vdd}]
    if {$type eq "removal"} {
        set mg [char::seq::margin [expr {abs([dict get $r ex] - $lvl * $vdd) / $vdd}] $glitch]
        return [dict create pass [expr {$endok && $mg <= 0}] m [expr {$endok ? $mg : "none"}] gap $gap]
    }
    if {!$endok || ![dict exists $r o_t] || [dict get $r o_t] < [dict get $r k_t] || ![char::seq::out_held $r $out $oedge]} {
        return [dict create pass 0 m none gap $gap]
    }
    set dly [expr {[dict get $r o_t] - [dict get $r k_t]}]
    set d90 [expr {[dict get $r o_t90] - [dict get $r k_t]}]
    set mg [char::seq::margin [char::seq::push [list $dly $d90] [dict get $refs $oedge,$srel] [dict get $refs base,$oedge]] $pushout]
    return [dict create pass [expr {$mg <= 0}] m $mg gap $gap]
}

# The push-out of an output edge: DLY {d50 d90} (its 50 % and 90 % points after the edge that makes
# it) against REF (the same with the data long before), as a fraction of BASE (the reference's 50 %
# delay at the table's sharpest clock edge): the larger of the two points' delays over REF's. The
# budget is thus a time, the same at every clock slew: a slow clock edge, whose clock -> output is
# long, earns no larger one (on the kit's netlist the kit's tables came out at a push-out of 26-44
# ps at tt and ss, small and large slews alike: 15-22 % of the sharp-edge delay, 5-6 % of a 2.5 ns
# edge's). The 90 % point catches an output that crosses 50 % in time and then creeps (metastable).
proc char::seq::push {dly ref base} {
    lassign $dly d50 d90
    lassign $ref r50 r90
    return [expr {max($d50 - $r50, $d90 - $r90) / $base}]
}

# A trial's margin: ln(V / LIMIT), V the push-out (or the excursion) it measured, LIMIT its bound;
# <= 0 passes. Near the limit the push-out grows about exponentially as the gap shrinks, so that its
# logarithm is close to a straight line in x, which the search's interpolation then meets in a few
# steps (V below 1e-6 counts as 1e-6).
proc char::seq::margin {v limit} {
    return [expr {log(max($v, 1e-6) / $limit)}]
}

# The clock -> output delay of the constraint runs' output (smallest load) with the data set long
# before, per output edge and clock slew: the reference of the push-out criterion.
proc char::seq::reference {oedge srel} {
    variable refs
    variable pins
    variable vdd
    set clk [dict get $pins clock]
    set ck [dict get $pins clock_edge]
    set ck_on [expr {$ck eq "rise" ? 1 : 0}]
    set d [dict get $pins data]
    set out [char::seq::true_output]
    set vcap [expr {[char::seq::out_level $out 1] == ($oedge eq "rise") ? 1 : 0}]
    set keys [char::seq::keys [list $clk [char::seq::key $ck $srel]]]
    set p [char::seq::prepare [expr {1 - $vcap}] [dict create $clk [expr {1 - $ck_on}] $d $vcap] $keys]
    set tm [expr {[dict get $p t_ready] + [char::seq::lead [dict get $keys $clk]]}]
    set scen [dict merge $p [dict create events [concat [dict get $p events] [list [list $tm $clk $ck_on m]]] \
                                 loads [char::seq::loads $out 0]]]
    set m [list "meas tran k_t when v(n_$clk)=[expr {$vdd / 2.0}] $ck=1 td=[dict get $p t_ready]" {*}[char::seq::out_meas $out $oedge [dict get $p t_ready]]]
    set r [char::seq::tran $scen $::char::seq::trial_step [expr {$tm + 1.5e-9 + 300e-12}] $m]
    if {![dict exists $r o_t]} { error "char: reference clock -> $out ($oedge, $srel ns): the output did not switch" }
    dict set refs $oedge,$srel [list [expr {[dict get $r o_t] - [dict get $r k_t]}] [expr {[dict get $r o_t90] - [dict get $r k_t]}]]
    return [dict get $refs $oedge,$srel]
}

# The smallest passing x of TRIAL (a command prefix taking x): a bracket from GUESS (steps of STEP,
# doubling), then per step the regula falsi (Illinois) on the margin where both ends have one;
# where the failing end has none (no output edge), the secant through the two latest passing
# points (the margin is smooth on that side), no further than halfway; else bisection.
# Returns {x X gap GAP runs N width W}.
proc char::seq::search {trial guess {step 10e-12}} {
    variable refine
    variable resolution
    variable expand
    set runs 0
    set r [{*}$trial $guess]
    incr runs
    set passes {}
    if {[dict get $r pass]} {
        set xp $guess; set rp $r; lappend passes [list $xp [dict get $r m]]
        for {set n 0} {$n < $expand} {incr n} {
            set x [expr {$xp - $step}]
            set r [{*}$trial $x]
            incr runs
            if {![dict get $r pass]} { set xf $x; set rf $r; break }
            set xp $x; set rp $r; lappend passes [list $xp [dict get $r m]]
            set step [expr {2.0 * $step}]
        }
    } else {
        set xf $guess; set rf $r
        for {set n 0} {$n < $expand} {incr n} {
            set x [expr {$xf + $step}]
            set r [{*}$trial $x]
            incr runs
            if {[dict get $r pass]} { set xp $x; set rp $r; lappend passes [list $xp [dict get $r m]]; break }
            set xf $x; set rf $r
            set step [expr {2.0 * $step}]
        }
    }
    if {![info exists xp] || ![info exists xf]} { error "char: no bracket found from $guess s in $expand steps" }
    set side 0
    set mp [dict get $rp m]
    set mf [dict get $rf m]
    for {set n 0} {$n < $refine && $xp - $xf > $resolution} {incr n} {
        set w [expr {$xp - $xf}]
        set x [expr {($xf + $xp) / 2.0}]
        if {$mf ne "none" && $mp ne "none" && $mf > $mp} {
            set x [expr {$xf + $mf * ($xp - $xf) / ($mf - $mp)}]
        } elseif {[llength $passes] >= 2} {
            # the failing end has no margin: the secant through the two latest passing points, no
            # further than halfway toward the failing end
            lassign [lindex $passes end] x1 m1
            lassign [lindex $passes end-1] x2 m2
            if {$m1 != $m2} {
                set x [expr {$x1 - $m1 * ($x1 - $x2) / ($m1 - $m2)}]
                set x [expr {min(max($x, $xf + 0.5 * $w), $xp - 0.1 * $w)}]
            }
        }
        # keep a step inside the bracket: a tenth of it (or half the resolution) from each end
        set g [expr {max(0.1 * $w, min($resolution / 2.0, $w / 2.0))}]
        set x [expr {min(max($x, $xf + $g), $xp - $g)}]
        set r [{*}$trial $x]
        incr runs
        if {[dict get $r pass]} {
            set xp $x; set rp $r; set mp [dict get $r m]; lappend passes [list $xp $mp]
            if {$side == 1 && $mf ne "none"} { set mf [expr {$mf / 2.0}] }
            set side 1
        } else {
            set xf $x; set rf $r; set mf [dict get $r m]
            if {$side == -1 && $mp ne "none"} { set mp [expr {$mp / 2.0}] }
            set side -1
        }
    }
    return [dict create x $xp gap [dict get $rp gap] runs $runs width [expr {$xp - $xf}]]
}

# ------------------------------------------------------------------------------ pulse width
# One trial of a pulse of width x (s) on PIN: the clock's active-level pulse (KIND high), its
# inactive-level pulse (low), or the asynchronous pin's active pulse (async, the clock at CLKLEVEL).
# The output's delay is timed from the pulse's edge that makes it (high: the first; low: the second;
# async: the first) and held to the push-out criterion against the same pulse made long.
proc char::seq::pulse_trial {kind slew clklevel x} {
    variable pins
    variable vdd
    variable pushout
    variable refs
    variable drv
    set clk [dict get $pins clock]
    set d [dict get $pins data]
    set ck [dict get $pins clock_edge]
    set ck_on [expr {$ck eq "rise" ? 1 : 0}]
    lassign [char::seq::async] ap act forced
    set out [char::seq::true_output]
    set half [expr {$vdd / 2.0}]
    switch -- $kind {
        high {
            # stored the forced value, data the other: the pulse's active edge captures it
            set pin $clk; set first $ck_on; set vcap [expr {1 - $forced}]
            set p [char::seq::prepare $forced [dict create $clk [expr {1 - $ck_on}] $d $vcap] \
                       [char::seq::keys [list $clk [char::seq::key [expr {$ck_on ? "rise" : "fall"}] $slew]]]]
        }
        low {
            # the clock at its active level first: the pulse opens the master, its end captures
            set pin $clk; set first [expr {1 - $ck_on}]; set vcap [expr {1 - $forced}]
            set p [char::seq::prepare $forced [dict create $clk $ck_on $d $vcap] \
                       [char::seq::keys [list $clk [char::seq::key [expr {$ck_on ? "fall" : "rise"}] $slew]]]]
        }
        async {
            set pin $ap; set first $act; set vcap $forced
            set p [char::seq::prepare [expr {1 - $forced}] [dict create $clk $clklevel $d [expr {1 - $forced}]] \
                       [char::seq::keys [list $ap [char::seq::key [expr {$act ? "rise" : "fall"}] $slew]]]]
        }
    }
    set key [dict get $p keys $pin]
    set e1 [expr {$first ? "rise" : "fall"}]
    set e2 [expr {$first ? "fall" : "rise"}]
    # the second ramp must start after the first has ended
    if {$x <= [dict get $drv $key dly_$e2] - [dict get $drv $key dly_$e1] + $char::tdrv + 1e-12} {
        return [dict create pass 0 m none gap $x]
    }
    set t1 [expr {[dict get $p t_ready] + [char::seq::lead $key]}]
    set t2 [expr {$t1 + $x}]
    set oedge [expr {[char::seq::out_level $out $vcap] ? "rise" : "fall"}]
    set ref [expr {[dict exists $refs pulse,$kind,$slew,$clklevel] ? [lindex [dict get $refs pulse,$kind,$slew,$clklevel] 1] : 500e-12}]
    set tmake [expr {$kind eq "low" ? $t2 : $t1}]
    set scen [dict merge $p [dict create events [concat [dict get $p events] [list [list $t1 $pin $first m] [list $t2 $pin [expr {1 - $first}] m]]] \
                                 loads [char::seq::loads $out 0]]]
    set td [dict get $p t_ready]
    set m [list "meas tran p1 when v(n_$pin)=$half $e1=1 td=$td" "meas tran p2 when v(n_$pin)=$half $e2=1 td=$td" \
               {*}[char::seq::out_meas $out $oedge $td]]
    set tend [expr {max($t2 + $ref, $tmake + 2.0 * $ref) + 400e-12}]
    set r [char::seq::tran $scen $::char::seq::trial_step $tend $m]
    # a pulse that never crosses 50 % is no pulse: it fails
    if {![dict exists $r p1] || ![dict exists $r p2]} { return [dict create pass 0 m none gap $x] }
    set w [expr {[dict get $r p2] - [dict get $r p1]}]
    set lvl [char::seq::out_level $out $vcap]
    set endok [expr {abs([dict get $r end_$out] - $lvl * $vdd) < 0.5 * $vdd}]
    if {!$endok || ![dict exists $r o_t] || ![char::seq::out_held $r $out $oedge]} { return [dict create pass 0 m none gap $w] }
    set from [expr {$kind eq "low" ? [dict get $r p2] : [dict get $r p1]}]
    set dly [list [expr {[dict get $r o_t] - $from}] [expr {[dict get $r o_t90] - $from}]]
    if {![dict exists $refs pulse,$kind,$slew,$clklevel]} { return [dict create pass 1 m 0 gap $w delay $dly] }
    set mg [char::seq::margin [char::seq::push $dly [dict get $refs pulse,$kind,$slew,$clklevel] [dict get $refs pulsebase,$kind,$clklevel]] $pushout]
    return [dict create pass [expr {$mg <= 0}] m $mg gap $w delay $dly]
}

# The output delay of a pulse trial with a long pulse: the push-out reference of pulse_trial.
proc char::seq::pulse_reference {kind slew clklevel} {
    variable refs
    dict unset refs pulse,$kind,$slew,$clklevel
    set key [char::seq::key rise $slew]
    set r [char::seq::pulse_trial $kind $slew $clklevel [expr {2.0 * [char::seq::span $key] + 1e-9}]]
    if {![dict exists $r delay]} { error "char: pulse reference ($kind, $slew ns, clock $clklevel): the output did not switch" }
    dict set refs pulse,$kind,$slew,$clklevel [dict get $r delay]
    return [dict get $r delay]
}

# ------------------------------------------------------------------------------ pin power
# Passive internal power of input PIN's edge EDGE (SLEW ns) in state STATE {PIN LEVEL ... q VALUE}
# of the other inputs and the stored value: energy (J), outputs unchanged; the pin's capacitance
# recorded. No output moves: the step follows the pin's edge alone (energies are charges, which the
# integration keeps whatever the step).
proc char::seq::pin_energy {pin edge slew state} {
    variable pins
    variable vdd
    set q [dict get $state q]
    set lv [dict create]
    foreach p [char::seq::inputs] {
        dict set lv $p [expr {$p eq $pin ? ($edge eq "rise" ? 0 : 1) : [dict get $state $p]}]
    }
    set keys [char::seq::keys [list $pin [char::seq::key $edge $slew]]]
    set p [char::seq::prepare $q $lv $keys]
    set ta [dict get $p t_ready]
    set tm [expr {$ta + [char::seq::lead [dict get $keys $pin]]}]
    set scen [dict merge $p [dict create events [concat [dict get $p events] [list [list $tm $pin [expr {$edge eq "rise"}] m]]] \
                                 loads [char::seq::loads "" 0]]]
    # the inner nodes may move well after the pin (the clock's fall flips the master): their time too
    set tend [expr {$tm + [char::seq::span [dict get $keys $pin]] + $::char::seq::inner_settle + 500e-12}]
    set m [concat [char::seq::pin_meas $pin $edge $ta c] [char::seq::charge_meas $ta]]
    set r [char::seq::tran $scen [char::seq::step [expr {$slew * 1e-9}]] $tend $m]
    set what "$pin $edge ($slew ns) in [char::seq::state_text $state]"
    foreach k {c_t c_sa c_sb} { if {![dict exists $r $k]} { error "char: $what: no $k" } }
    char::seq::quiet_check $r $what $ta
    foreach o [dict keys [dict get $pins outputs]] {
        set want [expr {[char::seq::out_level $o $q] * $vdd}]
        if {abs([dict get $r end_$o] - $want) > 0.5 * $vdd} {
            error "char: $what moved $o (a passive edge must not)"
        }
    }
    set sin [expr {[dict get $r c_sb] - [dict get $r c_sa]}]
    char::seq::slew_check $sin $slew $pin
    char::seq::record_cap $pin $edge [char::seq::pin_cap $r $pin $edge $ta c]
    set levels [dict merge [dict get $p levels] [dict create $pin [expr {$edge eq "rise"}]]]
    return [char::seq::energy $r $ta [dict get $r c_t] $pin $levels "" 0]
}

proc char::seq::state_text {state} { return [join [lmap {k v} $state {string cat $k = $v}] ,] }

# The states of the other inputs and the stored value in which input PIN's edges are measured, and
# per state and edge: passive (measured), output (the edge changes an output: its energy is in the
# output arc, scalar 0) or none (impossible). A state is kept when one of its edges is passive.
# Returns a list of {state {..} rise KIND fall KIND}.
proc char::seq::pin_states {pin} {
    variable pins
    set clk [dict get $pins clock]
    set d [dict get $pins data]
    lassign [char::seq::async] ap act forced
    set ck_on [expr {[dict get $pins clock_edge] eq "rise" ? 1 : 0}]
    set others [lsearch -all -inline -not -exact [char::seq::inputs] $pin]
    set out {}
    foreach s [exg::states $others] {
        foreach q {0 1} {
            set st [dict merge $s [dict create q $q]]
            set kinds {}
            foreach edge {rise fall} {
                set after [expr {$edge eq "rise" ? 1 : 0}]
                set lv [dict merge $s [dict create $pin [expr {1 - $after}]]]
                # before the edge: an active async pin forces the stored value
                if {[dict get $lv $ap] == $act && $q != $forced} { dict set kinds $edge none; continue }
                set lv2 [dict merge $s [dict create $pin $after]]
                set next $q
                if {[dict get $lv2 $ap] == $act} {
                    set next $forced
                } elseif {$pin eq $clk && $after == $ck_on} {
                    set next [dict get $lv2 $d]
                }
                dict set kinds $edge [expr {$next == $q ? "passive" : "output"}]
            }
            if {"passive" in [dict values $kinds]} { lappend out [dict create state $st rise [dict get $kinds rise] fall [dict get $kinds fall]] }
        }
    }
    return $out
}

# The `when` of a pin power state, as the kit writes it: "(D * RESET_B * !Q * Q_N)".
proc char::seq::when_state {state} {
    variable pins
    set side {}
    dict for {k v} $state { if {$k ne "q"} { lappend side $k $v } }
    dict for {o -} [dict get $pins outputs] { lappend side $o [char::seq::out_level $o [dict get $state q]] }
    return [char::when_arc $side]
}

# ------------------------------------------------------------------------------ leakage
# Leakage per state of the inputs and the stored value, at the end of a transient that set it:
# {when W power P state S}; the outputs must hold the stored value.
proc char::seq::leakage {} {
    variable pins
    variable vdd
    variable hold
    lassign [char::seq::async] ap act forced
    set rows {}
    foreach s [exg::states [char::seq::inputs]] {
        foreach q {0 1} {
            if {[dict get $s $ap] == $act && $q != $forced} continue
            set p [char::seq::prepare $q $s [char::seq::keys {}]]
            # floating inner nodes settle through leakage for tens of us: hold the state 100 us
            # (long steps once nothing moves) and take the average over its last tenth
            set te [expr {[dict get $p t_ready] + $hold}]
            set scen [dict merge $p [dict create loads [char::seq::loads "" 0]]]
            set ts [expr {$te - 0.1 * $hold}]
            set m [list "meas tran lv avg i(vdd) from=$ts to=@TE@"]
            foreach i [char::seq::inputs] { lappend m "meas tran li_$i avg i(vm_$i) from=$ts to=@TE@" }
            set r [char::seq::tran $scen 25e-12 $te $m [expr {$hold / 100.0}]]
            set full [dict create]
            foreach i [char::seq::inputs] { dict set full $i [dict get $s $i] }
            foreach o [dict keys [dict get $pins outputs]] {
                set want [char::seq::out_level $o $q]
                if {abs([dict get $r end_$o] - $want * $vdd) > 0.05 * $vdd} {
                    error "char: state [char::seq::state_text $s] q=$q gives $o = [dict get $r end_$o] V, not $want"
                }
                dict set full $o $want
            }
            set pin 0.0
            foreach i [char::seq::inputs] { set pin [expr {$pin + [dict get $s $i] * $vdd * [dict get $r li_$i]}] }
            set order [dict create]
            foreach k [dict keys $::char::seq::pinorder] { if {[dict exists $full $k]} { dict set order $k [dict get $full $k] } }
            lappend rows [dict create when [char::when $order] power [expr {-[dict get $r lv] * $vdd + $pin}] state $s q $q]
        }
    }
    return $rows
}

# ------------------------------------------------------------------------------ the run
# The sub-grid of SPEC ("" = all; "I,J ..." 1-based) of a 2-D index pair: {i {..} j {..}} 0-based.
proc char::seq::subgrid {spec n1 n2} {
    set i {}
    set j {}
    if {[string trim $spec] eq ""} {
        for {set k 0} {$k < $n1} {incr k} { lappend i $k }
        for {set k 0} {$k < $n2} {incr k} { lappend j $k }
        return [dict create i $i j $j]
    }
    foreach p $spec {
        if {![regexp {^(\d+),(\d+)$} $p -> a b] || $a < 1 || $b < 1 || $a > $n1 || $b > $n2} {
            error "char: a point wants I,J with 1 <= I <= $n1, 1 <= J <= $n2 (got '$p')"
        }
        lappend i [expr {$a - 1}]
        lappend j [expr {$b - 1}]
    }
    return [dict create i [lsort -integer -unique $i] j [lsort -integer -unique $j]]
}

# The kit twin's indices and limits: delay slews and loads (clock -> output), constraint indices,
# pulse-width and passive-power indices, each pin's limits.
proc char::seq::twin_indices {tl twin roles outputs inputs} {
    set clk [dict get $roles clock]
    set d [dict get $roles data]
    set o [lindex $outputs 0]
    set a [lindex [liberty::groups $tl $twin $o timing $clk] 0]
    set out [dict create slews [dict get $a tables cell_rise index_1] loads [dict get $a tables cell_rise index_2]]
    set s [lindex [liberty::groups $tl $twin $d timing $clk] 0]
    dict set out con [dict get $s tables rise_constraint index_1]
    dict set out rel [dict get $s tables rise_constraint index_2]
    set w [lindex [liberty::groups $tl $twin $clk timing $clk min_pulse_width] 0]
    dict set out mpw [dict get $w tables rise_constraint index_1]
    # the twin's constraint tables: where each search starts
    set ap [lindex [dict keys [dict get $roles async]] 0]
    foreach {pin type} [list $d setup_rising $d hold_rising $ap recovery_rising $ap removal_rising] {
        foreach g [liberty::groups $tl $twin $pin timing $clk $type] {
            foreach t {rise_constraint fall_constraint} {
                if {[dict exists $g tables $t]} { dict set out guess [lindex [split $type _] 0],[lindex [split $t _] 0] [dict get $g tables $t values] }
            }
        }
    }
    foreach {pin kind} [list $clk high $clk low $ap async] {
        set t [expr {$kind eq "low" || ($kind eq "async" && ![dict get $roles async $ap active]) ? "fall_constraint" : "rise_constraint"}]
        if {$kind eq "high" && [dict get $roles clock_edge] ne "rise"} { set t fall_constraint }
        if {$kind eq "low" && [dict get $roles clock_edge] ne "rise"} { set t rise_constraint }
        set g [lindex [liberty::groups $tl $twin $pin timing $pin min_pulse_width] 0]
        if {$g ne "" && [dict exists $g tables $t]} { dict set out guess mpw,$kind [lindex [dict get $g tables $t values] 0] }
    }
    set lim {}
    foreach p $outputs {
        dict set lim $p min_capacitance [dict get $tl cells $twin pins $p attrs min_capacitance]
        dict set lim $p max_capacitance [dict get $tl cells $twin pins $p attrs max_capacitance]
    }
    foreach p $inputs {
        set mt [lindex [dict get $out slews] end]
        if {[dict exists $tl cells $twin pins $p attrs max_transition]} { set mt [dict get $tl cells $twin pins $p attrs max_transition] }
        dict set lim $p max_transition $mt
    }
    dict set out limits $lim
    # the output delays and transitions of the twin: guesses that size each window
    foreach p $outputs {
        foreach g [liberty::groups $tl $twin $p timing] {
            foreach t {cell_rise cell_fall rise_transition fall_transition} {
                if {[dict exists $g tables $t]} { dict set out est $p,[dict get $g attrs related_pin],$t [dict get $g tables $t values] }
            }
        }
    }
    return $out
}

# Guesses (s) of OUT's delay and transition from RELATED at table point (I, J): {delay transition},
# the twin's, else 1 ns each.
proc char::seq::est {tw out rel oedge i j} {
    set g {}
    foreach t [list cell_$oedge ${oedge}_transition] {
        lappend g [expr {[dict exists $tw est $out,$rel,$t] ? 1e-9 * [lindex [dict get $tw est $out,$rel,$t] $i $j] : 1e-9}]
    }
    return $g
}

proc char::seq::main {cell corner rundir out netlist subckt pins functions ff twin kitlib prov inputs_used points cpoints} {
    variable ntran
    variable capq
    variable vdd
    variable loadmin
    variable refs
    variable pinorder
    global top
    set t0 [clock milliseconds]
    set ::char::seq::t_start $t0
    set c [exg::corner $corner]
    set vdd [dict get $c vdd]
    set ntran 0
    set capq {}
    set refs {}
    set inputs [dict keys [dict filter $pins value input]]
    set outputs [dict keys [dict filter $pins value output]]
    set roles [char::seq::roles $cell $ff $functions $inputs $outputs]
    set ::char::seq::pins $roles
    set pinorder [dict filter $pins script {k v} {expr {$v ne "inout"}}]
    set clk [dict get $roles clock]
    set dpin [dict get $roles data]
    lassign [char::seq::async] ap act forced
    set tl [liberty::read $kitlib [list $twin]]
    if {![liberty::is_sequential $tl $twin]} { error "char: the kit twin $twin of $cell is not sequential" }
    set tw [char::seq::twin_indices $tl $twin $roles $outputs $inputs]
    set slews [dict get $tw slews]
    set loads [dict get $tw loads]
    set con [dict get $tw con]
    set rel [dict get $tw rel]
    set loadmin [expr {[lindex $loads 0] * 1e-12}]
    set g [char::seq::subgrid $points [llength $slews] [llength $loads]]
    set cg [char::seq::subgrid $cpoints [llength $con] [llength $rel]]
    set si [dict get $g i]; set li [dict get $g j]
    set ci [dict get $cg i]; set ri [dict get $cg j]
    set mi [lsort -integer -unique [concat $ci $ri]]
    file mkdir $rundir
    char::say "$cell at $corner ([dict get $c model], $vdd V, [dict get $c temp] C): a flip-flop (clock $clk [dict get $roles clock_edge],\
        data $dpin, [dict get $roles async $ap kind] $ap active [expr {$act ? "high" : "low"}]); [llength $si]x[llength $li] delay points,\
        [llength $ci]x[llength $ri] constraint points; run folder $rundir"
    set deck [char::seq::deck $rundir $cell $netlist $subckt $pins $corner]
    set cwd [pwd]
    cd $rundir
    char::start $rundir $deck
    # Gear (order 2) integration: the trapezoidal rule rings in capacitor currents after every edge
    # (+-6 uA from step to step on the kit's dfrbp_1), which the static currents would read. Tight
    # truncation-error tolerances let the step grow where nothing moves (char::seq::step)
    char::seq::cmd "option method=gear trtol=1 chgtol=1e-17"
    set raw {}
    try {
        set cal [lsort -real -unique [concat [lmap i $si {lindex $slews $i}] [lmap i $ci {lindex $con $i}] \
                                          [lmap i $ri {lindex $rel $i}] [lmap i $mi {lindex [dict get $tw mpw] $i}] \
                                          [lindex $rel 0] [lindex [dict get $tw mpw] 0]]]
        char::seq::calibrate $vdd $cal
        char::seq::progress "drivers calibrated: [llength $cal] slews x 2 edges"
        set leak [char::seq::leakage]
        char::say "leakage: [llength $leak] states: [join [lmap l $leak {format {%s %.4g pW} [dict get $l when] [expr {[dict get $l power] * 1e12}]}] {, }]"
        # clock -> each output, both edges
        set meas {}
        foreach o $outputs {
            foreach oedge {rise fall} {
                foreach i $si {
                    set s [lindex $slews $i]
                    foreach j $li {
                        set l [lindex $loads $j]
                        set r [char::seq::clock_arc $o $oedge $s [expr {$l * 1e-12}] {*}[char::seq::est $tw $o $clk $oedge $i $j]]
                        dict set meas clock,$o cell_$oedge $i $j [expr {[dict get $r delay] * 1e9}]
                        dict set meas clock,$o ${oedge}_transition $i $j [expr {[dict get $r trans] * 1e9}]
                        dict set meas clock,$o ${oedge}_power $i $j [expr {[dict get $r energy] * 1e12}]
                        lappend raw [list what clock arc $clk->$o edge $oedge i [expr {$i + 1}] j [expr {$j + 1}] slew $s load $l \
                                         delay [dict get $r delay] trans [dict get $r trans] energy [dict get $r energy]]
                    }
                }
                char::seq::progress "$clk -> $o $oedge: [expr {[llength $si] * [llength $li]}] points"
            }
        }
        # the asynchronous pin -> each output, in both clock states (the table: the larger)
        foreach o $outputs {
            set oedge [expr {[char::seq::out_level $o $forced] ? "rise" : "fall"}]
            foreach i $si {
                set s [lindex $slews $i]
                foreach j $li {
                    set l [lindex $loads $j]
                    set best {}
                    foreach ckl {0 1} {
                        set r [char::seq::async_arc $o $s [expr {$l * 1e-12}] $ckl {*}[char::seq::est $tw $o $ap $oedge $i $j]]
                        lappend raw [list what async arc $ap->$o edge $oedge clock $ckl i [expr {$i + 1}] j [expr {$j + 1}] slew $s load $l \
                                         delay [dict get $r delay] trans [dict get $r trans] energy [dict get $r energy]]
                        foreach {k v} [list delay [dict get $r delay] trans [dict get $r trans] energy [dict get $r energy]] {
                            if {![dict exists $best $k] || $v > [dict get $best $k]} { dict set best $k $v }
                        }
                    }
                    dict set meas async,$o cell_$oedge $i $j [expr {[dict get $best delay] * 1e9}]
                    dict set meas async,$o ${oedge}_transition $i $j [expr {[dict get $best trans] * 1e9}]
                    dict set meas async,$o ${oedge}_power $i $j [expr {[dict get $best energy] * 1e12}]
                }
            }
            char::seq::progress "$ap -> $o $oedge: [expr {[llength $si] * [llength $li]}] points, 2 clock states"
        }
        # constraints: references first, then each table point from its neighbour's value
        set cons {}
        foreach oedge {rise fall} {
            # the push-out budget's base: the sharpest clock edge of the table
            dict set ::char::seq::refs base,$oedge [lindex [char::seq::reference $oedge [lindex $rel 0]] 0]
            foreach j $ri { char::seq::reference $oedge [lindex $rel $j] }
        }
        set aedge [expr {$act ? "fall" : "rise"}]
        foreach {type cedges} [list setup {rise fall} hold {rise fall} recovery [list $aedge] removal [list $aedge]] {
            foreach cedge $cedges {
                set runs 0
                foreach i $ci {
                    foreach j $ri {
                        set sc [lindex $con $i]
                        set sr [lindex $rel $j]
                        # each search starts from the kit twin's value at the point
                        set guess [expr {[dict exists $tw guess $type,$cedge] ? 1e-9 * [lindex [dict get $tw guess $type,$cedge] $i $j] : 0.0}]
                        set r [char::seq::search [list char::seq::trial $type $cedge $sc $sr] $guess]
                        incr runs [dict get $r runs]
                        dict set cons $type,$cedge $i $j [expr {[dict get $r gap] * 1e9}]
                        lappend raw [list what $type arc $dpin->$clk edge $cedge i [expr {$i + 1}] j [expr {$j + 1}] slew $sc load $sr \
                                         delay [dict get $r gap] trans [dict get $r width] energy [dict get $r runs]]
                    }
                }
                char::seq::progress "$type $cedge: [expr {[llength $ci] * [llength $ri]}] points in $runs runs"
            }
        }
        # pulse widths: the clock's high and low pulse, the asynchronous pin's (both clock states)
        set mpw {}
        set mpwidx [dict get $tw mpw]
        foreach kind {high low async} {
            # the push-out budget's base: the long pulse at the sharpest edge of the table
            foreach ckl [expr {$kind eq "async" ? {0 1} : {0}}] {
                dict set ::char::seq::refs pulsebase,$kind,$ckl [lindex [char::seq::pulse_reference $kind [lindex $mpwidx 0] $ckl] 0]
            }
            foreach i $mi {
                set s [lindex $mpwidx $i]
                set floor [expr {$char::seq::mpw_floor * $s * 1e-9}]
                set best $floor
                foreach ckl [expr {$kind eq "async" ? {0 1} : {0}}] {
                    char::seq::pulse_reference $kind $s $ckl
                    # the table takes the larger of the shortest working pulse and the floor: a pulse
                    # at the floor that works settles it
                    set r [char::seq::pulse_trial $kind $s $ckl $floor]
                    if {[dict get $r pass]} {
                        lappend raw [list what mpw_$kind arc $kind clock $ckl i [expr {$i + 1}] slew $s delay $floor trans - energy 1]
                        continue
                    }
                    set guess [expr {max($floor + 10e-12, [dict exists $tw guess mpw,$kind] ? 1e-9 * [lindex [dict get $tw guess mpw,$kind] $i] : 0.0)}]
                    set r [char::seq::search [list char::seq::pulse_trial $kind $s $ckl] $guess]
                    set best [expr {max($best, [dict get $r gap])}]
                    lappend raw [list what mpw_$kind arc $kind clock $ckl i [expr {$i + 1}] slew $s delay [dict get $r gap] trans [dict get $r width] energy [dict get $r runs]]
                }
                dict set mpw $kind $i [expr {$best * 1e9}]
            }
            char::seq::progress "min pulse width $kind: [llength $mi] points"
        }
        # every input's own (passive) internal power
        set ppow {}
        foreach p $inputs {
            foreach st [char::seq::pin_states $p] {
                foreach edge {rise fall} {
                    if {[dict get $st $edge] ne "passive"} continue
                    foreach i $si {
                        set s [lindex $slews $i]
                        set e [char::seq::pin_energy $p $edge $s [dict get $st state]]
                        dict set ppow $p [char::seq::when_state [dict get $st state]] $edge $i [expr {$e * 1e12}]
                    }
                }
            }
            char::seq::progress "$p internal power: [llength [char::seq::pin_states $p]] states"
        }
    } finally {
        char::stop
        cd $cwd
    }
    set h [open [file join $rundir points.tsv] w]
    set cols {what arc edge clock i j slew load delay trans energy}
    puts $h [join $cols \t]
    foreach r $raw { puts $h [join [lmap k $cols {expr {[dict exists $r $k] ? [dict get $r $k] : "-"}}] \t] }
    close $h
    set capd {}
    foreach p $inputs {
        foreach edge {rise fall} {
            if {![dict exists $capq $p,$edge]} { error "char: input $p has no $edge edge to measure its capacitance" }
            dict set capd $p $edge [char::stats [lmap x [dict get $capq $p,$edge] {expr {$x * 1e12}}]]
        }
    }
    set info [dict create cell $cell corner $corner libname extraguard_$corner prov $prov inputs $inputs_used \
                  ngspice [char::ngspice_version] netlist_name [file tail $netlist] subckt $subckt \
                  model [dict get $c model] vdd $vdd temp [dict get $c temp] twin $twin kitlib $kitlib \
                  slews [lmap i $si {lindex $slews $i}] loads [lmap j $li {lindex $loads $j}] si $si li $li \
                  allslews $slews allloads $loads con [lmap i $ci {lindex $con $i}] rel [lmap j $ri {lindex $rel $j}] ci $ci ri $ri \
                  mpwidx [lmap i $mi {lindex [dict get $tw mpw] $i}] mi $mi \
                  area [char::lef_area $top $cell] leak $leak pins $pins functions $functions ff $ff roles $roles \
                  meas $meas cons $cons mpw $mpw ppow $ppow limits [dict get $tw limits] caps $capd ntran $ntran]
    file mkdir [file dirname $out]
    char::spit $out [char::seq::liberty $info]
    set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    char::say "wrote $out ($ntran transients, $dt s); points $rundir/points.tsv, transcript $rundir/ngspice.log"
}

# ------------------------------------------------------------------------------ Liberty output
# Rows (index_1 order) of a measured 2-D table {I {J value}} over the indices I x J.
proc char::seq::rows {tab ii jj} { return [lmap i $ii {lmap j $jj {dict get $tab $i $j}}] }

# A 1-D table text: NAME (TEMPLATE) { index_1 ("..."); values ("..."); }
proc char::seq::table1 {ind name template i1 vals} {
    return [list "$ind$name ($template) \{" "$ind  index_1 ([char::idx $i1]);" "$ind  values ([char::idx $vals]);" "$ind\}"]
}

proc char::seq::scalar0 {ind name} {
    return [list "$ind$name (scalar) \{" "$ind  values (\"0\");" "$ind\}"]
}

# The Liberty timing_type names of the clock's edge: rising_edge, setup_rising, ...
proc char::seq::tt {roles base} {
    set e [expr {[dict get $roles clock_edge] eq "rise" ? "rising" : "falling"}]
    return [expr {$base eq "edge" ? "${e}_edge" : "${base}_$e"}]
}

proc char::seq::header {info} {
    dict with info {}
    set L {}
    lappend L "/* extraguard Liberty: $cell at corner $corner (a flip-flop)"
    lappend L "   generator      scripts/char.tcl + scripts/char_seq.tcl, $ngspice, one session, one thread ($ntran transients)"
    lappend L {*}[char::inputs_text $prov $inputs]
    lappend L "   netlist        $netlist_name ($subckt)"
    lappend L "   models         cornerMOSlv.lib $model, [char::num $vdd] V, $temp C"
    set full [expr {[llength $slews] == [llength $allslews] && [llength $loads] == [llength $allloads] && [llength $ci] == 4 && [llength $ri] == 4}]
    if {$full} {
        lappend L "   table indices  as the kit twin $twin in [file tail $kitlib]"
    } else {
        lappend L "   table indices  a part of the kit twin $twin's in [file tail $kitlib] (delay slew\
                      [join [lmap i $si {expr {$i + 1}}] ,] x load [join [lmap j $li {expr {$j + 1}}] ,]; constraint\
                      [join [lmap i $ci {expr {$i + 1}}] ,] x [join [lmap j $ri {expr {$j + 1}}] ,])"
    }
    lappend L "   input edges    measured edges driver-shaped: a kit sg13g2_inv_2 (20 ps input ramp) loading its Cd,"
    lappend L "                  copied onto the pin by an ideal unity buffer; Cd per index slew and edge (within"
    lappend L "                  0.05 %); the edges that set the state first: ideal 20 ps ramps"
    lappend L "   simulation     Gear integration, trtol 1, chgtol 1e-17, longest step [char::num [expr {$::char::seq::longest_step * 1e12}]] ps"
    lappend L "   state          each transient starts with the [dict get $roles async [lindex [char::seq::async] 0] kind] pin active (a unique operating"
    lappend L "                  point), releases it and clocks in the value it needs"
    lappend L "   delay 50 %->50 %, transitions 20-80 % (slew_derate_from_library 1)"
    lappend L "   clock->output  the data pin set one phase before the edge; the other output at the smallest load"
    lappend L "   clear/preset   ->output: the larger of the two clock states"
    lappend L "   setup, hold    data edge before / after the clock edge (rise_constraint: data rising); pass when the"
    lappend L "                  output makes the captured value's edge with its 50 % and 90 % points later than"
    lappend L "                  with the data set long before by at most [expr {round(100 * $::char::seq::pushout)}] % of that delay at the table's"
    lappend L "                  sharpest clock edge, and stays past 80 % of the swing once it has made 90 %; setup"
    lappend L "                  captures the new value, hold the old one"
    lappend L "   recovery       release before the clock edge: the capture passes as setup's"
    lappend L "   removal        release after the clock edge: the output stays within [expr {round(100 * $::char::seq::glitch)}] % of VDD of the cleared level"
    lappend L "   search         bracket from the kit twin's value at the point, regula falsi (Illinois) on"
    lappend L "                  ln(push-out / limit), the secant of the passing side where the failing side has no"
    lappend L "                  output edge; at most $::char::seq::refine refinement runs, until the bracket is under"
    lappend L "                  [char::num [expr {$::char::seq::resolution * 1e12}]] ps; the value is the measured gap of the passing end"
    lappend L "   min_pulse_width  clock high (rise_constraint) / low (fall_constraint), the clear/preset pin's active"
    lappend L "                  pulse (both clock states): the shortest 50 %-50 % pulse after which the output holds"
    lappend L "                  the pulse's value (push-out as setup's), and no less than $::char::seq::mpw_floor x the index slew"
    lappend L "                  (a pulse whose linear 20-80 % edges reach 99.5 % of the swing)"
    foreach l [char::power_text] { lappend L $l }
    lappend L "                  Output arcs: in the clock->output and clear->output transients. An input's own"
    lappend L "                  power: per state of the other inputs and the stored value (when), the unconditioned"
    lappend L "                  group the largest; an edge that changes an output: scalar 0 (its energy is the arc's)"
    lappend L "   capacitance    per transient, charge into the pin until it has made 80 % of its swing / (0.8 VDD);"
    lappend L "                  mean and range over every transient that moved the pin at a calibrated slew"
    lappend L "   leakage (pW)   per state of the inputs and the stored value, at the end of a transient that set it:"
    lappend L "                  VDD I(VDD) + the inputs' V I; cell_leakage_power the mean over the states"
    lappend L "   limits         max_capacitance, min_capacitance, max_transition as the kit twin's"
    lappend L "*/"
    return $L
}

proc char::seq::liberty {info} {
    dict with info {}
    set vdds [char::num $vdd]
    set n1 [llength $slews]
    set n2 [llength $loads]
    set dt "exg_delay_${n1}x$n2"
    set pt "exg_power_${n1}x$n2"
    set ct "exg_constraint_[llength $con]x[llength $rel]"
    set mt "exg_pulse_[llength $mpwidx]"
    set qt "exg_passive_$n1"
    lassign [char::seq::async] ap act forced
    set clk [dict get $roles clock]
    set dpin [dict get $roles data]
    set L [char::seq::header $info]
    lappend L {*}[char::library_head $libname $vdds $temp]
    lappend L "  lu_table_template ($dt) \{" "    variable_1 : input_net_transition;" "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([char::idx $slews]);" "    index_2 ([char::idx $loads]);" "  \}"
    lappend L "  power_lut_template ($pt) \{" "    variable_1 : input_transition_time;" "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([char::idx $slews]);" "    index_2 ([char::idx $loads]);" "  \}"
    lappend L "  lu_table_template ($ct) \{" "    variable_1 : constrained_pin_transition;" "    variable_2 : related_pin_transition;" \
        "    index_1 ([char::idx $con]);" "    index_2 ([char::idx $rel]);" "  \}"
    lappend L "  lu_table_template ($mt) \{" "    variable_1 : constrained_pin_transition;" "    index_1 ([char::idx $mpwidx]);" "  \}"
    lappend L "  power_lut_template ($qt) \{" "    variable_1 : input_transition_time;" "    index_1 ([char::idx $slews]);" "  \}"
    lappend L "  cell ($cell) \{" "    area : [char::num $area];"
    set sum 0.0
    foreach l $leak { set sum [expr {$sum + [dict get $l power]}] }
    lappend L "    cell_leakage_power : [char::num [expr {$sum / [llength $leak] * 1e12}]];"
    foreach l $leak {
        lappend L "    leakage_power () \{" "      value : [char::num [expr {[dict get $l power] * 1e12}]];" "      when : \"[dict get $l when]\";" "    \}"
    }
    lappend L "    pg_pin (VDD) \{" "      pg_type : primary_power;" "      voltage_name : \"VDD\";" "    \}"
    lappend L "    pg_pin (VSS) \{" "      pg_type : primary_ground;" "      voltage_name : \"VSS\";" "    \}"
    # outputs: the clock arc, the clear/preset arc, their internal power
    dict for {p dir} $pins {
        if {$dir ne "output"} continue
        set oedge [expr {[char::seq::out_level $p $forced] ? "rise" : "fall"}]
        set aedge [expr {$act ? "rise" : "fall"}]
        set asense [expr {$oedge eq $aedge ? "positive_unate" : "negative_unate"}]
        set atype [expr {$oedge eq "fall" ? "clear" : "preset"}]
        lappend L "    pin ($p) \{" "      direction : \"output\";" "      function : \"[dict get $functions $p]\";" \
            "      related_power_pin : \"VDD\";" "      related_ground_pin : \"VSS\";" \
            "      min_capacitance : [char::num [dict get $limits $p min_capacitance]];" \
            "      max_capacitance : [char::num [dict get $limits $p max_capacitance]];"
        lappend L "      timing () \{" "        related_pin : \"$clk\";" "        sdf_edges : start_edge;" \
            "        timing_sense : non_unate;" "        timing_type : [char::seq::tt $roles edge];"
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            lappend L {*}[char::table_text "        " $name $dt $slews $loads [char::seq::rows [dict get $meas clock,$p $name] $si $li]]
        }
        lappend L "      \}"
        lappend L "      timing () \{" "        related_pin : \"$ap\";" "        sdf_edges : start_edge;" \
            "        timing_sense : $asense;" "        timing_type : $atype;"
        foreach name [list cell_$oedge ${oedge}_transition] {
            lappend L {*}[char::table_text "        " $name $dt $slews $loads [char::seq::rows [dict get $meas async,$p $name] $si $li]]
        }
        lappend L "      \}"
        lappend L "      internal_power () \{" "        related_pin : \"$clk\";"
        foreach name {rise_power fall_power} {
            lappend L {*}[char::table_text "        " $name $pt $slews $loads [char::seq::rows [dict get $meas clock,$p $name] $si $li]]
        }
        lappend L "      \}" "      internal_power () \{" "        related_pin : \"$ap\";"
        foreach name {rise_power fall_power} {
            if {$name eq "${oedge}_power"} {
                lappend L {*}[char::table_text "        " $name $pt $slews $loads [char::seq::rows [dict get $meas async,$p $name] $si $li]]
            } else {
                lappend L {*}[char::seq::scalar0 "        " $name]
            }
        }
        lappend L "      \}" "    \}"
    }
    # inputs: capacitance, constraints, own power
    dict for {p dir} $pins {
        if {$dir ne "input"} continue
        set cr [dict get $caps $p rise]
        set cf [dict get $caps $p fall]
        lappend L "    pin ($p) \{"
        if {$p eq $clk} { lappend L "      clock : true;" }
        lappend L "      direction : \"input\";"
        if {$p eq $dpin} { lappend L "      nextstate_type : \"data\";" }
        lappend L "      related_power_pin : \"VDD\";" "      related_ground_pin : \"VSS\";" \
            "      max_transition : [char::num [dict get $limits $p max_transition]];" \
            "      capacitance : [char::num [expr {([dict get $cr mean] + [dict get $cf mean]) / 2.0}]];" \
            "      rise_capacitance : [char::num [dict get $cr mean]];" \
            "      rise_capacitance_range ([char::num [dict get $cr min]], [char::num [dict get $cr max]]);" \
            "      fall_capacitance : [char::num [dict get $cf mean]];" \
            "      fall_capacitance_range ([char::num [dict get $cf min]], [char::num [dict get $cf max]]);"
        set ck [expr {[dict get $roles clock_edge] eq "rise" ? 1 : 0}]
        if {$p eq $clk} {
            lappend L "      timing () \{" "        related_pin : \"$clk\";" "        timing_type : min_pulse_width;"
            foreach {name kind} [list [expr {$ck ? "rise_constraint" : "fall_constraint"}] high [expr {$ck ? "fall_constraint" : "rise_constraint"}] low] {
                lappend L {*}[char::seq::table1 "        " $name $mt $mpwidx [lmap i $mi {dict get $mpw $kind $i}]]
            }
            lappend L "      \}"
        }
        if {$p eq $dpin} {
            foreach type {hold setup} {
                lappend L "      timing () \{" "        related_pin : \"$clk\";" "        sdf_edges : both_edges;" \
                    "        timing_type : [char::seq::tt $roles $type];"
                foreach {name cedge} {rise_constraint rise fall_constraint fall} {
                    lappend L {*}[char::table_text "        " $name $ct $con $rel [char::seq::rows [dict get $cons $type,$cedge] $ci $ri]]
                }
                lappend L "      \}"
            }
        }
        if {$p eq $ap} {
            set redge [expr {$act ? "fall" : "rise"}]
            foreach type {recovery removal} {
                lappend L "      timing () \{" "        related_pin : \"$clk\";" "        sdf_edges : both_edges;" \
                    "        timing_type : [char::seq::tt $roles $type];"
                lappend L {*}[char::table_text "        " ${redge}_constraint $ct $con $rel [char::seq::rows [dict get $cons $type,$redge] $ci $ri]]
                lappend L "      \}"
            }
            lappend L "      timing () \{" "        related_pin : \"$ap\";" "        timing_type : min_pulse_width;"
            lappend L {*}[char::seq::table1 "        " [expr {$act ? "rise_constraint" : "fall_constraint"}] $mt $mpwidx [lmap i $mi {dict get $mpw async $i}]]
            lappend L "      \}"
        }
        # own power: a group per state, then the unconditioned one (the largest of the states')
        set worst {}
        dict for {w edges} [dict get $ppow $p] {
            lappend L "      internal_power () \{" "        when : \"$w\";"
            foreach edge {rise fall} {
                if {[dict exists $edges $edge]} {
                    set vals [lmap i $si {dict get $edges $edge $i}]
                    lappend L {*}[char::seq::table1 "        " ${edge}_power $qt $slews $vals]
                    if {![dict exists $worst $edge]} { dict set worst $edge $vals } else {
                        dict set worst $edge [lmap a [dict get $worst $edge] b $vals {expr {max($a, $b)}}]
                    }
                } else {
                    lappend L {*}[char::seq::scalar0 "        " ${edge}_power]
                }
            }
            lappend L "      \}"
        }
        lappend L "      internal_power () \{"
        foreach edge {rise fall} { lappend L {*}[char::seq::table1 "        " ${edge}_power $qt $slews [dict get $worst $edge]] }
        lappend L "      \}" "    \}"
    }
    lassign [dict get $ff vars] iq iqn
    lappend L "    ff ($iq,$iqn) \{"
    foreach k {clear preset clocked_on next_state} {
        if {[dict exists $ff $k]} { lappend L "      $k : \"[dict get $ff $k]\";" }
    }
    lappend L "    \}" "  \}" "\}" ""
    return [join $L \n]
}
