# Sequential characterisation (scripts/char_seq.tcl), proven on the kit's sg13g2_dfrbp_1: its
# schematic netlist and its Liberty read in place, never copied. Before any flip-flop of ours exists,
# the characterizer runs on the kit cell's own netlist at tt and ss and every table it writes is set
# beside the kit's (scripts/kit_proof.tcl), within the tolerances below; one entry of each kind
# moved just past its tolerance fails, just inside passes. The full tables: `make char
# C=sg13g2_dfrbp_1 CORNER=tt|ss` (doc/kitproof/sg13g2_dfrbp_1_<corner>.md); CI takes the sub-grids
# seqT::points / seqT::cpoints, both corners side by side (build/tests/seq_kit_<corner>/).
#
# Tolerances (ours - kit's; the kit's netlist has no layout parasitics, so ours run a few % fast):
#   delay           clock -> output, clear -> output: -8 % .. +2 %                 (seen -5.8 .. +0.4 %)
#   transition      -8 % .. +3 %, but the clear/preset arcs: ours is the larger of the two clock
#                   states, the kit's is its clock-high state: the kit's entry against our clock-high
#                   state (points.tsv) -8 % .. +3 %, and ours >= the kit's - 8 %
#   constraint      setup, hold, recovery, removal, min_pulse_width: |ours - kit's| <= 25 ps or 10 %
#                   (the CI sub-grid, 2026-12-17: worst 23.6 ps at tt, 39 ps = 8.6 % at ss; the kit
#                   states no criterion: ours is a push-out of 20 % of the sharp-edge delay)
#   energy          output arcs: the kit's sg13g2_dfrbp_1 output tables hold C_load VDD^2 / 2 (they
#                   grow by VDD^2/2 per pF: 0.72 pJ/pF at tt, its inverters' tables do not); ours
#                   follow the inverters' convention (load energy out), and are set beside the kit's
#                   with C_load VDD^2 / 2 added: clock -> output -20 % .. +10 %; clear -> output
#                   -10 % .. +60 %: ours is the larger of the clock states with the data pin high
#                   (the clear then switches the data input stage too), the kit's is its clock-low,
#                   data-low state (at tt, 18.6 ps, 1 fF: ours 30.5 fJ, that state of ours 20.66 fJ,
#                   the kit's 20.70 fJ)
#   pin energy      an input's own (passive) power per state: see seqT::pin_energy_gate
#   capacitance     the schematic has no wiring, and ours averages over every transient that moves
#                   the pin (the clock's fall with the master flipping included): means -40 % ..
#                   +40 %, range ends -50 % .. +50 %
#   leakage         per state and the mean: -15 % .. +5 %
# The full tables (doc/kitproof) have five entries beyond these, all at the largest clock or data
# slew, outside the sub-grid (tt: CLK fall_capacitance +40.2 %, one hold entry +32.5 ps; ss: one hold
# and two setup entries): a row of tests/unmet.tsv.
source [file join $::top scripts liberty.tcl]
source [file join $::top scripts kit_proof.tcl]

namespace eval seqT {
    variable cell sg13g2_dfrbp_1
    variable corners {tt ss}
    # the CI sub-grid per corner: delay tables slew x load indices 1, 4, 7 at tt (the independent
    # checks of tests/test_resim_seq.tcl take three points of the diagonal there), 1, 7 at ss (the
    # table's ends: CI time); constraint tables 1, 4 (of 4) at both
    variable points {tt "1,1 4,4 7,7" ss "1,1 7,7"}
    variable cpoints {tt "1,1 4,4" ss "1,1 4,4"}
    # kind -> {low high absolute}: ours - kit's within [low * |kit|, high * |kit|] or within abs
    variable tol {
        delay        {-0.08 0.02 0}
        transition   {-0.08 0.03 0}
        constraint   {-0.10 0.10 0.025}
        energy       {-0.20 0.10 0}
        clear_energy {-0.10 0.60 0}
        capacitance  {-0.40 0.40 0}
        cap_range    {-0.50 0.50 0}
        leakage      {-0.15 0.05 0}
    }
}

proc seqT::test {name body} { ::test $name [list apply [list {} $body]] }

# Our Liberty of the kit cell at CORNER on the CI sub-grid: the first call of a test session runs
# both corners side by side (one ngspice session each) into build/tests/seq_kit_<corner>/.
proc seqT::lib {corner} {
    variable cell
    variable corners
    variable points
    variable cpoints
    variable done
    if {![info exists done]} {
        set pipes {}
        foreach k $corners {
            set d [file join $::top build tests seq_kit_$k]
            file delete -force $d
            file mkdir $d
            lappend pipes [open |[list tclsh [file join $::top scripts char.tcl] $cell $k -rundir $d -points [dict get $points $k] -cpoints [dict get $cpoints $k] 2>@1] r] $k $d
        }
        set bad {}
        foreach {p k d} $pipes {
            set out [read $p]
            if {[catch {close $p}]} { lappend bad "$k: [tail $out 5]" }
            spit [file join $d char.log] $out
            puts "  $cell $k: [lindex [split [string trim $out] \n] end]"
        }
        if {[llength $bad]} { error "char.tcl on the kit's $cell failed: [join $bad \n]" }
        set done 1
    }
    return [file join $::top build tests seq_kit_$corner $cell.lib]
}

# Is ERR (ours - kit's) of a kind allowed against the kit's entry K?
proc seqT::within {kind err k} {
    variable tol
    lassign [dict get $tol $kind] lo hi ab
    if {$ab > 0 && abs($err) <= $ab} { return 1 }
    return [expr {$err >= $lo * abs($k) - 1e-12 && $err <= $hi * abs($k) + 1e-12}]
}

# The gate: every entry of kit_proof::compare (OURS against the kit's Liberty KITLIB, our run folder
# RUNDIR for the clear arcs' clock states) of a gated kind, against the tolerances; returns the
# entries beyond them as lines. An input's own power per state is gated apart (pin_energy_gate).
proc seqT::gate {ours kitlib rundir} {
    variable cell
    set bad {}
    foreach r [kit_proof::compare $ours $kitlib $cell $rundir] {
        set kind [dict get $r kind]
        if {$kind ni {delay transition constraint energy capacitance leakage}} continue
        if {$kind eq "energy" && ![regexp {^\S+ <- } [dict get $r key]]} continue
        if {$kind eq "energy" && [regexp {^\S+ <- \S+ \S+_power \(clock high\)} [dict get $r key]]} { set kind clear_energy }
        if {$kind eq "capacitance" && [string match *_range [dict get $r key]]} { set kind cap_range }
        foreach p [dict get $r pairs] {
            lassign $p o k at
            if {![seqT::within $kind [expr {$o - $k}] $k]} {
                lappend bad [format "%s \[%s\]: ours %.5g, kit %.5g (%+.1f %%)" [dict get $r key] $at $o $k \
                                 [expr {$k == 0 ? 0 : 100.0 * ($o - $k) / abs($k)}]]
            }
        }
    }
    return $bad
}

# An input's own (passive) power per state, against the kit's group whose `when` holds in our state
# (kit_proof). The kit's groups are coarser than ours in places (D: "CLK" holds in our states with
# RESET_B high and low) and its states are not all reached the way ours are, so this gate holds the
# kit's entry only to the range of our states that its `when` covers: within [min / PF, max x PF]
# where |kit| > FLOOR (pJ); below FLOOR the entries are near zero, of either sign, and the gate is
# that the range comes within FLOOR of it. The kit's entries beyond that which tests/unmet.tsv
# names (seqT::pin_unmet) are printed as unmet; any other fails the test.
namespace eval seqT {
    variable pin_factor 3.0
    variable pin_floor 2e-3
    # the kit's entries we do not reproduce (tests/unmet.tsv): RESET_B's fall with the clock high and
    # the data high, the stored value 0: the kit 29.9 fJ (tt), ours 1.4 fJ, which is what asserting
    # the clear costs when it finds the master already cleared (the data input stage switches, the
    # latches do not); the kit's entry is that of a full flip of both latches. The unconditioned
    # group takes it as its largest.
    variable pin_unmet {{RESET_B * (CLK * D * !Q * Q_N)* fall_power *} {RESET_B unconditioned * fall_power *}}
}

# The kit's pin-energy entries beyond the gate: lines "KEY [slew]: ours MIN..MAX, kit K pJ".
proc seqT::pin_energy_gate {ours kitlib rundir} {
    variable cell
    variable pin_factor
    variable pin_floor
    # {kit group (key without our state), entry} -> the kit's value; -> our values
    set groups {}
    set kits {}
    foreach r [kit_proof::compare $ours $kitlib $cell $rundir] {
        if {[dict get $r kind] ne "energy" || ![regexp { when |unconditioned} [dict get $r key]]} continue
        # "D when (..ours..) ~ kit when X rise_power": the kit group is the pin, X and the table
        set key [dict get $r key]
        regsub { when \([^)]*\) ~ kit} $key " ~ kit" gkey
        foreach p [dict get $r pairs] {
            lassign $p o k at
            dict set kits [list $gkey $at] $k
            dict lappend groups [list $gkey $at] $o
        }
    }
    set bad {}
    dict for {ga os} $groups {
        lassign $ga gkey at
        set k [dict get $kits $ga]
        set lo [tcl::mathfunc::min {*}$os]
        set hi [tcl::mathfunc::max {*}$os]
        if {1} {
            if {abs($k) <= $pin_floor} {
                set ok [expr {$lo - $pin_floor <= $k && $k <= $hi + $pin_floor}]
            } elseif {$k > 0} {
                set ok [expr {$k <= $hi * $pin_factor && $k >= $lo / $pin_factor && $hi > 0}]
            } else {
                set ok [expr {$k >= $lo * $pin_factor && $k <= $hi / $pin_factor && $lo < 0}]
            }
            if {!$ok} { lappend bad [format "%s \[%s\]: ours %.4g..%.4g, kit %.4g pJ" $gkey $at $lo $hi $k] }
        }
    }
    return $bad
}

foreach corner $seqT::corners {
    seqT::test char_seq_kit_$corner [string map [list @C@ $corner] {
        # the characterizer on the kit's sg13g2_dfrbp_1 (its schematic netlist, in place) against the
        # kit's Liberty at @C@: every table of the CI sub-grid within the tolerances of this file
        set f [seqT::lib @C@]
        set kit [kit::path [dict get [exg::corner @C@] kitlib]]
        set d [file dirname $f]
        foreach r [kit_proof::compare $f $kit $seqT::cell $d] {
            set s [kit_proof::stats $r]
            puts [format "  %-78s %2d  %s %%" [dict get $r key] [dict get $s n] [kit_proof::fmt [dict get $s rel] %+.1f]]
        }
        set bad [seqT::gate $f $kit $d]
        check {![llength $bad]} "[llength $bad] entries beyond the tolerances:\n  [join $bad "\n  "]"
        set bad {}
        set unmet {}
        foreach b [seqT::pin_energy_gate $f $kit $d] {
            set listed 0
            foreach pat $seqT::pin_unmet { if {[string match $pat $b]} { set listed 1 } }
            if {$listed} { lappend unmet $b } else { lappend bad $b }
        }
        foreach u $unmet { puts "  unmet (tests/unmet.tsv): $u" }
        check {[llength $unmet]} "the kit entries tests/unmet.tsv names are met now: take the row out"
        check {![llength $bad]} "[llength $bad] pin energies beyond the gate:\n  [join $bad "\n  "]"
    }]
}

# LIBTEXT with entry (0,0) of table TABLE in pin PIN's group whose header line matches GROUPRE (the
# first such table) set to VALUE; for a simple attribute (TABLE an attribute name), its value.
proc seqT::edit {text pin groupre table value} {
    if {![regexp -indices "\\n    pin \\($pin\\) \\\{" $text m]} { error "no pin $pin" }
    set end [brace_end $text [lindex $m 0]]
    set body [string range $text [lindex $m 0] $end]
    if {[regexp -indices "\\m$table : \[-0-9.e+\]+;" $body a]} {
        set new [regsub "\\m$table : \[-0-9.e+\]+;" $body "$table : [format %.8g $value];"]
    } else {
        if {![regexp -indices $groupre $body g]} { error "no group $groupre in pin $pin" }
        if {![regexp -indices -start [lindex $g 0] "\\m$table \\(\[^)\]*\\) \\\{\[^\}\]*?values \\( \\\\\\s*\"(\[-0-9.e+\]+)" $body - v]} { error "no $table after $groupre" }
        set new [string replace $body {*}$v [format %.8g $value]]
    }
    return [string replace $text [lindex $m 0] $end $new]
}

seqT::test char_seq_kit_gate_edges {
    # every kind of the kit proof's tolerances, on each side: an error just past the bound fails,
    # just inside passes (1 % of the bound either way, or 0.5 ps where the absolute bound applies)
    dict for {kind t} $seqT::tol {
        lassign $t lo hi ab
        foreach k {0.2 -0.2} {
            foreach side {lo hi} {
                set lim [expr {[set $side] * abs($k)}]
                set absused [expr {$ab > 0 && abs($lim) < $ab}]
                if {$absused} { set lim [expr {$side eq "lo" ? -$ab : $ab}] }
                set margin [expr {$absused ? 0.5e-3 : 0.01 * abs($lim)}]
                set past [expr {$lim + ($side eq "lo" ? -$margin : $margin)}]
                set inside [expr {$lim + ($side eq "lo" ? $margin : -$margin)}]
                check {![seqT::within $kind $past $k]} "$kind: an error $past past the $side bound of $k passed"
                check {[seqT::within $kind $inside $k]} "$kind: an error $inside inside the $side bound of $k failed"
            }
        }
    }
    # and through the whole gate: one entry of our tt Liberty moved to just past its tolerance fails
    # the gate, just inside passes
    set f [seqT::lib tt]
    set kit [kit::path libtt]
    set d [file dirname $f]
    set text [slurp $f]
    set vdd [dict get [exg::corner tt] vdd]
    set klib [liberty::read $kit [list $seqT::cell]]
    set load0 [lindex [dict get [liberty::table $klib $seqT::cell Q CLK cell_rise] index_2] 0]
    set x0 [lindex [dict get [liberty::table $klib $seqT::cell Q CLK cell_rise] index_1] 0]
    # kind, pin, group, table, the kit's entry at our (0,0), the amount added to ours before the gate
    set cases [list \
        delay Q {related_pin : "CLK"} cell_rise [liberty::lookup [liberty::table $klib $seqT::cell Q CLK cell_rise] $x0 $load0] 0 \
        transition Q {related_pin : "CLK"} fall_transition [liberty::lookup [liberty::table $klib $seqT::cell Q CLK fall_transition] $x0 $load0] 0 \
        constraint D {timing_type : setup_rising} rise_constraint [lindex [dict get [lindex [liberty::groups $klib $seqT::cell D timing CLK setup_rising] 0] tables rise_constraint values] 0 0] 0 \
        energy Q_N {internal_power \(\) \{\s*related_pin : "CLK"} rise_power [liberty::lookup [dict get [liberty::arc $klib $seqT::cell Q_N CLK internal_power] tables rise_power] $x0 $load0] [expr {$load0 * $vdd * $vdd / 2.0}] \
        capacitance CLK {} rise_capacitance [dict get $klib cells $seqT::cell pins CLK attrs rise_capacitance] 0 \
        leakage Q {} cell_leakage_power [dict get $klib cells $seqT::cell attrs cell_leakage_power] 0]
    set n 0
    foreach {kind pin group table k add} $cases {
        lassign [dict get $seqT::tol $kind] lo hi ab
        foreach side {lo hi} {
            set lim [expr {[set $side] * abs($k)}]
            set absused [expr {$ab > 0 && abs($lim) < $ab}]
            if {$absused} { set lim [expr {$side eq "lo" ? -$ab : $ab}] }
            set margin [expr {$absused ? 0.5e-3 : 0.01 * abs($lim)}]
            foreach {what off} [list past [expr {$lim + ($side eq "lo" ? -$margin : $margin)}] inside [expr {$lim + ($side eq "lo" ? $margin : -$margin)}]] {
                set v [expr {$k + $off - $add}]
                if {$table eq "cell_leakage_power"} {
                    regsub {cell_leakage_power : [^;]+;} $text "cell_leakage_power : [format %.8g $v];" t
                } elseif {$pin eq "CLK" && $table eq "rise_capacitance"} {
                    set t [seqT::edit $text $pin {} $table $v]
                } else {
                    set t [seqT::edit $text $pin $group $table $v]
                }
                check {$t ne $text} "$kind $side $what: no change made"
                spit $d/edge.lib $t
                set bad [lmap b [seqT::gate $d/edge.lib $kit $d] { expr {[string match "*$table*" $b] || $kind eq "leakage" && [string match "cell_leakage*" $b] ? $b : [continue]} }]
                if {$what eq "past"} {
                    check {[llength $bad] > 0} "$kind ($table) moved to just past the $side tolerance ([format %.4g $off] off the kit's [format %.4g $k]) was not caught"
                } else {
                    check {![llength $bad]} "$kind ($table) just inside the $side tolerance failed: $bad"
                }
                incr n
            }
        }
    }
    puts "  $n edge cases"
}

seqT::test char_seq_reads_clean {
    # OpenSTA and Yosys read our flip-flop Liberty (tt and ss) without a warning: STA times a clocked
    # path through it (clock -> Q, setup, hold, recovery, removal checks); Yosys reads it as a cell
    # library and as cell models, and maps a flip-flop with an active-low clear onto it (dfflibmap)
    foreach corner $seqT::corners {
        set f [seqT::lib $corner]
        set d [rundir char_seq_read_$corner]
        set c $seqT::cell
        spit $d/top.v "module top (input clk, input d, input rst_n, output q, output qn);\n  $c u0 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N(qn));\nendmodule\n"
        spit $d/sta.tcl [join [list "read_liberty $f" "read_verilog $d/top.v" "link_design top" \
            "create_clock -name clk -period 2 \[get_ports clk\]" "set_input_delay 0.5 -clock clk \[get_ports {d rst_n}\]" \
            "set_output_delay 0.5 -clock clk \[get_ports {q qn}\]" "set_input_transition 0.05 \[all_inputs\]" \
            "set_load 0.01 \[all_outputs\]" "report_checks -path_delay min_max -format full -digits 4" \
            "report_checks -to \[get_pins u0/D\] -path_delay min_max -digits 4" \
            "report_checks -to \[get_pins u0/RESET_B\] -path_delay min_max -digits 4" \
            "report_check_types -max_slew -max_capacitance -violators"] \n]\n
        set out [sh sta -no_init -no_splash -exit $d/sta.tcl]
        spit $d/sta.log $out
        check {![regexp -nocase {warning|error} $out]} "$corner: STA said: [join [regexp -all -inline -line {^.*(?:[Ww]arning|[Ee]rror).*$} $out] \n]"
        foreach want {"library setup time" "library hold time" "library recovery time" "library removal time"} {
            check {[string match "*$want*" $out]} "$corner: STA reports no $want: [tail $out 20]"
        }
        spit $d/dff.v "module dff (input clk, input d, input rst_n, output reg q);\n  always @(posedge clk or negedge rst_n) if (!rst_n) q <= 1'b0; else q <= d;\nendmodule\n"
        set out [sh yosys -q -l $d/yosys.log -p "read_liberty -lib $f; read_verilog $d/top.v; hierarchy -top top; stat -liberty $f"]
        set out2 [sh yosys -l $d/yosys2.log -p "read_liberty $f; hierarchy -top $c; stat"]
        set out3 [sh yosys -l $d/yosys3.log -p "read_verilog $d/dff.v; proc; opt; simplemap; dfflegalize -cell \$_DFF_PN0_ 01; dfflibmap -liberty $f; stat"]
        foreach {what o} [list "read_liberty -lib" [slurp $d/yosys.log] "read_liberty" $out2 "dfflibmap" $out3] {
            check {![regexp -nocase {warning} $o]} "$corner: yosys $what warned: [join [regexp -all -inline -line {^.*[Ww]arning.*$} $o] \n]"
        }
        check {[regexp "mapped 1 \\\$_DFF_PN0_ cells to \\\\$c cells" $out3] && [regexp "\\m1\\s+$c\\M" $out3]} "$corner: dfflibmap did not map the flip-flop onto $c: [tail $out3 15]"
    }
}

seqT::test char_seq_refuses {
    # what char_seq.tcl does not write stops it with a message instead of a wrong Liberty: a latch,
    # a next_state of two pins, a clock expression, two asynchronous pins; -cpoints on a cell with no
    # constraint table
    source [file join $::top scripts char.tcl]
    set ins {CLK D RESET_B}
    foreach {what ff pat} {
        "a next_state of two pins" {vars {IQ IQN} clocked_on CLK next_state (D&RESET_B) clear !RESET_B} "*next_state*is not one pin*"
        "a clock expression"       {vars {IQ IQN} clocked_on (CLK&D) next_state D clear !RESET_B} "*clocked_on*is not one pin*"
        "clear and preset"         {vars {IQ IQN} clocked_on CLK next_state D clear !RESET_B preset !D} "*one clear or preset pin*"
        "an output neither IQ nor IQN" {vars {IQ IQN} clocked_on CLK next_state D clear !RESET_B} "*neither IQ nor IQN*"
    } {
        set fns [expr {$what eq "an output neither IQ nor IQN" ? {Q IQ Q_N D} : {Q IQ Q_N IQN}}]
        check {[catch {char::seq::roles x $ff $fns $ins {Q Q_N}} msg] && [string match $pat $msg]} "$what: [expr {[info exists msg] ? $msg : "accepted"}]"
    }
    check {[catch {char::seq::state_group x_latch "Q=IQ;latch(IQ,IQN):enable=G,data_in=D"} msg] && [string match "*latches are not written yet*" $msg]} "a latch: $msg"
    set g [char::seq::state_group x "Q=IQ;Q_N=IQN;ff(IQ,IQN):clocked_on=CLK,next_state=D,clear=!RESET_B"]
    check {[dict get $g clocked_on] eq "CLK" && [dict get $g clear] eq "!RESET_B" && [dict get $g vars] eq {IQ IQN}} "cells.tsv form read as $g"
    lassign [sh_status tclsh [file join $::top scripts char.tcl] sg13g2_inv_2 tt -rundir [rundir char_seq_cpoints] -cpoints "1,1"] code out
    check {$code != 0 && [string match "*-cpoints is for a flip-flop*" $out]} "-cpoints on sg13g2_inv_2: $code $out"
}

seqT::test char_seq_groups_as_kit {
    # our Liberty of the kit cell has the kit's groups: per pin the same (related pin, timing_type,
    # timing_sense) timing groups, the same internal_power groups of the output arcs, the clock and
    # next-state pin attributes, the same ff group; and each input's own power has a `when` group per
    # state in which one of its edges moves no output (with scalar 0 for an edge that does)
    set f [seqT::lib tt]
    set o [liberty::read $f [list $seqT::cell]]
    set k [liberty::read [kit::path libtt] [list $seqT::cell]]
    set c $seqT::cell
    foreach lib [list $o $k] {
        set l {}
        dict for {p pd} [dict get $lib cells $c pins] {
            foreach g [dict get $pd timing] {
                lappend l [list $p [dict get $g attrs related_pin] [liberty::timing_type $g] \
                               [expr {[dict exists $g attrs timing_sense] ? [dict get $g attrs timing_sense] : "-"}] [lsort [dict keys [dict get $g tables]]]]
            }
            foreach g [dict get $pd internal_power] {
                if {[dict exists $g attrs related_pin]} { lappend l [list $p power [dict get $g attrs related_pin] [lsort [dict keys [dict get $g tables]]]] }
            }
            foreach a {clock nextstate_type direction function} {
                if {[dict exists $pd attrs $a]} { lappend l [list $p $a [dict get $pd attrs $a]] }
            }
        }
        lappend l [dict get $lib cells $c ff]
        lappend lists [lsort $l]
    }
    lassign $lists lo lk
    check {$lo eq $lk} "groups differ from the kit's:\n  ours [join $lo "\n  ours "]\n  kit  [join $lk "\n  kit  "]"
    # the clock's own power: the states (D, RESET_B, Q): 6, the rising edge an output arc in the two
    # where D differs from Q with RESET_B high
    set w [lmap g [dict get $o cells $c pins CLK internal_power] { expr {[liberty::when_of $g] ne "" ? [liberty::when_of $g] : [continue]} }]
    check {[llength $w] == 6} "CLK: [llength $w] states: $w"
    set zero [lmap g [dict get $o cells $c pins CLK internal_power] { expr {![dict exists $g tables rise_power index_1] ? [liberty::when_of $g] : [continue]} }]
    check {[lsort $zero] eq [lsort {{(!D * RESET_B * Q * !Q_N)} {(D * RESET_B * !Q * Q_N)}}]} "CLK rise as an output arc in $zero"
}

seqT::test char_seq_verilog_model {
    # scripts/verilog.tcl writes the flip-flop model from our Liberty of the kit cell (tt) and its
    # check and the independent one (scripts/specify_check.tcl) hold the model to it: every path and
    # timing-check limit at the stated point
    source [file join $::top scripts verilog.tcl]
    set f [seqT::lib tt]
    set d [rundir char_seq_verilog]
    sh tclsh [file join $::top scripts verilog.tcl] $seqT::cell -lib $f -out $d/$seqT::cell.v
    set diffs [verilog::check $seqT::cell $d/$seqT::cell.v $f]
    check {![llength $diffs]} "the model written from our Liberty does not match it: $diffs"
    lassign [sh_status tclsh [file join $::top scripts specify_check.tcl] $seqT::cell $d/$seqT::cell.v $f] code out
    check {$code == 0} "specify_check on the model written from our Liberty: $out"
    set text [slurp $d/$seqT::cell.v]
    foreach want {{$setuphold(posedge CLK, posedge D} {$setuphold(posedge CLK, negedge D} {$recrem(posedge RESET_B, posedge CLK}
                  {$width(posedge CLK} {$width(negedge CLK} {$width(negedge RESET_B} {(posedge CLK => (Q +: D))}} {
        check {[string first $want $text] >= 0} "no '$want' in the model"
    }
    sh iverilog -gspecify -o $d/sim $d/$seqT::cell.v
}
