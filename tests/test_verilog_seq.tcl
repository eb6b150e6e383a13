# The Verilog model of a flip-flop (scripts/verilog.tcl: its own UDP, edge and clear/preset paths,
# $setuphold, $recrem and $width, the same checks in always blocks for Icarus).
#
#   tclsh tests/run.tcl -files test_verilog_seq.tcl ?GLOB?
#
# The reference cell is the kit's sg13g2_dfrbp_1 (clocked_on CLK, next_state D, clear !RESET_B),
# its model written from the kit's typical Liberty, read in place, into a run folder
# (build/tests/vseq_model/), never into verilog/. Icarus (iverilog -gspecify, vvp -n) runs benches of
# timed events on it; every time is in ps, from $realtime ($time rounds to the time unit). The
# figures a bench expects (delays, limits) are interpolated here from the Liberty's tables, apart
# from scripts/verilog.tcl (vseqT::figures_from_tables). Each bench that expects x from a check also
# runs on the model with its Icarus checks cut and must then see no x: the x comes from the checks,
# not from the bench. The UDP alone is held to a definition of its x behaviour written here.
# Run folders: build/tests/vseq_*.
source [file join $::top scripts kit.tcl]
source [file join $::top scripts verilog.tcl]
# the independent check of a model's specify block (no code of verilog.tcl or liberty.tcl)
source [file join $::top scripts specify_check.tcl]

namespace eval vseqT {
    variable cell sg13g2_dfrbp_1
}

# Test bodies run in a scope of their own.
proc vseqT::test {name body} { ::test $name [list apply [list {} $body]] }

proc vseqT::libfile {} { return [kit::path libtt] }

# The Liberty of the cell (read once).
proc vseqT::lib {} {
    variable cell
    variable lib
    if {![info exists lib]} { set lib [liberty::read [vseqT::libfile] [list $cell]] }
    return $lib
}

# The model, written by the command line into build/tests/vseq_model (once per process).
proc vseqT::model {} {
    variable cell
    variable model
    if {![info exists model]} {
        set d [rundir vseq_model]
        sh tclsh [file join $::top scripts verilog.tcl] $cell -lib [vseqT::libfile] -out $d/$cell.v
        set model $d/$cell.v
    }
    return $model
}

# The model's figures in ps: path delays (q_rise q_fall qn_rise qn_fall of the clock edge, q_clear
# qn_preset of RESET_B), limits (setup_r setup_f hold_r hold_f of D's edges, recovery removal,
# width_hi width_lo of CLK, width_rst of RESET_B), as the model writes them (1 ps).
proc vseqT::figures {} {
    variable cell
    set p [verilog::flop_parts [vseqT::lib] $cell]
    set f {}
    foreach x [dict get $p paths] {
        set k [dict get $x key]
        set ps [lmap t [dict get $x delays] { verilog::ps [verilog::ns $t] }]
        switch -- $k {
            "posedge CLK => Q"      { dict set f q_rise [lindex $ps 0]; dict set f q_fall [lindex $ps 1] }
            "posedge CLK => Q_N"    { dict set f qn_rise [lindex $ps 0]; dict set f qn_fall [lindex $ps 1] }
            "negedge RESET_B => Q"  { dict set f q_clear $ps }
            "negedge RESET_B => Q_N" { dict set f qn_preset $ps }
            default { error "unexpected path $k" }
        }
    }
    foreach c [dict get $p checks] {
        set r [lmap k {before after limit} { expr {[dict exists $c $k] ? [verilog::ps [verilog::ns [dict get $c $k]]] : ""} }]
        switch -- [dict get $c kind]/[expr {[dict exists $c data] ? "[dict get $c dataedge] [dict get $c data]" : "[dict get $c edge] [dict get $c pin]"}] {
            "setuphold/posedge D" { dict set f setup_r [lindex $r 0]; dict set f hold_r [lindex $r 1] }
            "setuphold/negedge D" { dict set f setup_f [lindex $r 0]; dict set f hold_f [lindex $r 1] }
            "recrem/posedge CLK"  { dict set f removal [lindex $r 0]; dict set f recovery [lindex $r 1] }
            "width/posedge CLK"   { dict set f width_hi [lindex $r 2] }
            "width/negedge CLK"   { dict set f width_lo [lindex $r 2] }
            "width/negedge RESET_B" { dict set f width_rst [lindex $r 2] }
            default { error "unexpected check $c" }
        }
    }
    return $f
}

# Bilinear (1-D: linear) interpolation of a Liberty TABLE at X (index_1) and Y (index_2), written here
# apart from liberty::lookup: the segment is the first whose upper end lies above the point.
proc vseqT::interp {table x {y ""}} {
    set seg {{idx v} {
        set n [llength $idx]
        for {set k 0} {$k < $n - 2 && $v >= [lindex $idx $k+1]} {incr k} {}
        return [list $k [expr {($v - [lindex $idx $k]) / ([lindex $idx $k+1] - [lindex $idx $k])}]]
    }}
    set vals [dict get $table values]
    lassign [apply $seg [dict get $table index_1] $x] i fx
    if {$y eq ""} {
        set row [concat {*}$vals]
        return [expr {[lindex $row $i] + $fx * ([lindex $row $i+1] - [lindex $row $i])}]
    }
    lassign [apply $seg [dict get $table index_2] $y] j fy
    set a [expr {[lindex $vals $i $j] + $fy * ([lindex $vals $i $j+1] - [lindex $vals $i $j])}]
    set b [expr {[lindex $vals $i+1 $j] + $fy * ([lindex $vals $i+1 $j+1] - [lindex $vals $i+1 $j])}]
    return [expr {$a + $fx * ($b - $a)}]
}

# The figures of the model (ps, as vseqT::figures) recomputed from the Liberty tables.
proc vseqT::figures_from_tables {} {
    variable cell
    set lib [vseqT::lib]
    set pins [dict get $lib cells $cell pins]
    set caps [lmap p {CLK D RESET_B} { dict get $pins $p attrs capacitance }]
    set load [expr {4 * ([lindex $caps 0] + [lindex $caps 1] + [lindex $caps 2]) / 3.0}]
    set grp {{pins pin rel type} {
        foreach a [dict get $pins $pin timing] {
            if {[dict get $a attrs related_pin] eq $rel && [liberty::timing_type $a] eq $type} { return [dict get $a tables] }
        }
        error "no $type group of $pin from $rel"
    }}
    set ps {{x} { return [expr {round($x * 1000)}] }}
    set f {}
    foreach {k pin rel type tn} {
        q_rise Q CLK rising_edge cell_rise  q_fall Q CLK rising_edge cell_fall
        qn_rise Q_N CLK rising_edge cell_rise  qn_fall Q_N CLK rising_edge cell_fall
        q_clear Q RESET_B clear cell_fall  qn_preset Q_N RESET_B preset cell_rise} {
        dict set f $k [apply $ps [vseqT::interp [dict get [apply $grp $pins $pin $rel $type] $tn] 0.05 $load]]
    }
    foreach {k pin rel type tn} {
        setup_r D CLK setup_rising rise_constraint  setup_f D CLK setup_rising fall_constraint
        hold_r D CLK hold_rising rise_constraint  hold_f D CLK hold_rising fall_constraint
        recovery RESET_B CLK recovery_rising rise_constraint  removal RESET_B CLK removal_rising rise_constraint} {
        dict set f $k [apply $ps [vseqT::interp [dict get [apply $grp $pins $pin $rel $type] $tn] 0.05 0.05]]
    }
    foreach {k pin tn} {width_hi CLK rise_constraint width_lo CLK fall_constraint width_rst RESET_B fall_constraint} {
        dict set f $k [apply $ps [vseqT::interp [dict get [apply $grp $pins $pin $pin min_pulse_width] $tn] 0.05]]
    }
    return $f
}

# The model with its Icarus checks cut (no notify): a bench's x must then go away.
proc vseqT::model_unchecked {d} {
    variable cell
    set text [slurp [vseqT::model]]
    set cut [string map {") notify;" ") ;"} $text]
    check {$cut ne $text} "no Icarus check found to cut"
    spit $d/${cell}_unchecked.v $cut
    return $d/${cell}_unchecked.v
}

# Icarus on model VFILE with a bench of EVENTS {T_PS PIN VALUE ...} (pins INPUTS; PIN S prints a
# sample, VALUE its label) in folder D. Returns the records, in time order: {Q|Q_N|N VALUE T_PS} for
# every change of Q, Q_N and the model's notifier, {S LABEL Q Q_N T_PS}.
proc vseqT::sim {d name vfile events {inputs {CLK D RESET_B}}} {
    variable cell
    set tb {}
    lappend tb "`timescale 1ns/1ps" "module tb;" "  reg [join $inputs {, }];" "  wire Q, Q_N;"
    lappend tb "  $cell dut ([join [lmap p [concat $inputs Q Q_N] { string cat .$p ($p) }] {, }]);"
    lappend tb {  always @(Q) $display("Q %b %0.3f", Q, $realtime);}
    lappend tb {  always @(Q_N) $display("Q_N %b %0.3f", Q_N, $realtime);}
    lappend tb {  always @(dut.notifier) $display("N %b %0.3f", dut.notifier, $realtime);}
    lappend tb "  initial begin"
    set now 0
    foreach {t p v} [vseqT::sorted $events] {
        if {$t > $now} { lappend tb [format "    #%.3f;" [expr {($t - $now) / 1000.0}]]; set now $t }
        if {$p eq "S"} {
            lappend tb "    \$display(\"S $v %b %b %0.3f\", Q, Q_N, \$realtime);"
        } else {
            lappend tb "    $p = 1'b$v;"
        }
    }
    lappend tb "    #1;" "    \$finish;" "  end" "endmodule"
    spit $d/$name.v [join $tb \n]\n
    sh iverilog -gspecify -o $d/$name.vvp $d/$name.v $vfile
    set out [sh vvp -n $d/$name.vvp]
    spit $d/$name.log $out
    set recs {}
    foreach line [split $out \n] {
        if {[regexp {^(Q|Q_N|N) (\S) ([-0-9.]+)$} $line -> s v t]} {
            lappend recs [list $s $v [verilog::ps $t]]
        } elseif {[regexp {^S (\S+) (\S) (\S) ([-0-9.]+)$} $line -> l q qn t]} {
            lappend recs [list S $l $q $qn [verilog::ps $t]]
        }
    }
    return $recs
}

# EVENTS {T PIN VALUE ...} sorted by time, the given order kept at one time.
proc vseqT::sorted {events} {
    set l {}
    set i 0
    foreach {t p v} $events { lappend l [list $t [incr i] $p $v] }
    return [concat {*}[lmap e [lsort -integer -index 0 [lsort -integer -index 1 $l]] { list [lindex $e 0] [lindex $e 2] [lindex $e 3] }]]
}

# The records of one kind (Q, Q_N, N or S).
proc vseqT::only {recs kind} { return [lsearch -all -inline -index 0 $recs $kind] }

# The samples as {LABEL {Q Q_N} ...}.
proc vseqT::samples {recs} {
    set out {}
    foreach r [vseqT::only $recs S] { dict set out [lindex $r 1] [lrange $r 2 3] }
    return $out
}

# ------------------------------------------------------------------------------------------------
# The premise of the model's Icarus branch: Icarus runs no timing checks. A $setuphold violated by
# 50 ps leaves the notifier alone, Icarus warns that timing checks are not supported, and the
# delayed signals are plain copies (no delay despite the negative hold). If a later Icarus runs
# them, this fails: the branch may then go.
vseqT::test vseq_icarus_runs_no_timing_checks {
    set d [rundir vseq_premise]
    spit $d/p.v {`timescale 1ns/1ps
module p (input CLK, input D);
  reg notifier = 1'b0;
  wire dCLK, dD;
  specify
    $setuphold(posedge CLK, posedge D, 0.2, -0.05, notifier, , , dCLK, dD);
  endspecify
endmodule
module tb;
  reg CLK = 0, D = 0;
  p u (CLK, D);
  initial begin
    #1 D = 1; #0.05 CLK = 1;
    #0.001 $display("dD %b dCLK %b notifier %b", u.dD, u.dCLK, u.notifier);
    $finish;
  end
endmodule
}
    set out [sh iverilog -gspecify -o $d/p.vvp $d/p.v]
    check {[string match "*Timing checks are not supported*" $out]} "iverilog no longer warns that timing checks are not supported: $out"
    set out [sh vvp -n $d/p.vvp]
    check {[regexp -line {^dD 1 dCLK 1 notifier 0$} $out]} "Icarus ran the timing check or delayed the signals: $out"
}

# ------------------------------------------------------------------------------------------------
# a) a clean clocked sequence: Q follows D at each rising CLK edge after the path delay of its
# edge, to the picosecond, Q_N = !Q after its own; nothing else moves and no check fires

# The events of a clean run: CLK and D at 0, the reset from 0.1 ns to 1 ns (alone: inputs that
# change together take the shortest of their paths, as the standard has it); CLK rises at 2 ns +
# 2k ns and falls 1 ns later; D takes DATA(k) 1.3 ns before the k-th rising edge. Returns {events
# expected}, the expected Q and Q_N changes {Q V T Q_N V T ...} from the figures F.
proc vseqT::clean_run {f data} {
    set ev {0 CLK 0 0 D 0 100 RESET_B 0 1000 RESET_B 1}
    # the clear: Q falls, Q_N rises after the clear/preset paths
    set want [list Q 0 [expr {100 + [dict get $f q_clear]}] Q_N 1 [expr {100 + [dict get $f qn_preset]}]]
    set q 0
    set k 0
    foreach v $data {
        set te [expr {2000 + 2000 * $k}]
        lappend ev [expr {$te - 1300}] D $v $te CLK 1 [expr {$te + 1000}] CLK 0 [expr {$te + 900}] S edge$k
        if {$v != $q} {
            lappend want Q $v [expr {$te + [dict get $f [expr {$v ? "q_rise" : "q_fall"}]]}]
            lappend want Q_N [expr {1 - $v}] [expr {$te + [dict get $f [expr {$v ? "qn_fall" : "qn_rise"}]]}]
            set q $v
        }
        incr k
    }
    return [list $ev $want]
}

# Q and Q_N changes of RECS against WANT {SIG V T ...}: a list of differences.
proc vseqT::diff_changes {recs want} {
    set got [lsort -index 2 -integer [concat [vseqT::only $recs Q] [vseqT::only $recs Q_N]]]
    set exp [lsort -index 2 -integer [lmap {s v t} $want { list $s $v $t }]]
    set out {}
    foreach g $got e $exp {
        if {$g ne $e} { lappend out "got {$g} want {$e}" }
    }
    return $out
}

vseqT::test vseq_icarus_clean_sequence {
    set d [rundir vseq_clean]
    set f [vseqT::figures_from_tables]
    set data {1 0 0 1 1 0 1 0 1 1}
    lassign [vseqT::clean_run $f $data] ev want
    set recs [vseqT::sim $d clean [vseqT::model] $ev]
    set diffs [vseqT::diff_changes $recs $want]
    check {[llength $diffs] == 0} "Q/Q_N changes not as the Liberty's delays: [join [lrange $diffs 0 4] {; }]"
    set k 0
    dict for {l qq} [vseqT::samples $recs] {
        set v [lindex $data $k]
        check {$qq eq [list $v [expr {1 - $v}]]} "$l: Q, Q_N = $qq after loading $v"
        incr k
    }
    check {$k == [llength $data]} "only $k samples of [llength $data]"
    check {[llength [vseqT::only $recs N]] == 0} "a check fired in a clean run: [vseqT::only $recs N]"
    # the same bench tells a path 2 ps off: the bench compares to the picosecond
    set text [slurp [vseqT::model]]
    regexp {\(posedge CLK => \(Q \+: D\)\) = \(([0-9.]+), ([0-9.]+)\)} $text -> r fl
    set bad [string map [list "(Q +: D)) = ($r, $fl)" "(Q +: D)) = ([format %.3f [expr {$r + 0.002}]], $fl)"] $text]
    check {$bad ne $text} "no clock path to damage"
    spit $d/bad.v $bad
    check {[llength [vseqT::diff_changes [vseqT::sim $d clean_bad $d/bad.v $ev] $want]] > 0} "the bench did not see a rise delay 2 ps off"
    puts "  $vseqT::cell: [expr {[llength $want] / 3}] Q/Q_N changes at the Liberty's delays (Q rise [dict get $f q_rise] ps, fall [dict get $f q_fall] ps; Q_N rise [dict get $f qn_rise] ps, fall [dict get $f qn_fall] ps)"
}

# ------------------------------------------------------------------------------------------------
# Episodes: each starts from a long reset and a clean load, so that an x of one never reaches the
# next. EPISODE(i) begins at i x 10 ns: RESET_B low 0.1-1 ns, D = Q0 from 0.1 ns, a clean load of Q0
# at the rising edge at 2 ns (CLK falls at 3 ns), then the test: EVENTS relative to the test edge T
# = 5 ns (CLK rises at T unless NOCLK, falls at T + 1 ns), a sample at T + 0.9 ns (label L) and one
# at T + 4 ns (label L+).
proc vseqT::episodes {cases} {
    set ev {0 CLK 0 0 D 0}
    set i 0
    foreach {l q0 events clk} $cases {
        set t0 [expr {10000 * $i}]
        set tt [expr {$t0 + 5000}]
        lappend ev [expr {$t0 + 100}] RESET_B 0 [expr {$t0 + 100}] D $q0 [expr {$t0 + 1000}] RESET_B 1
        lappend ev [expr {$t0 + 2000}] CLK 1 [expr {$t0 + 3000}] CLK 0
        if {$clk} { lappend ev $tt CLK 1 [expr {$tt + 1000}] CLK 0 }
        foreach {dt p v} $events { lappend ev [expr {$tt + $dt}] $p $v }
        lappend ev [expr {$tt + 900}] S $l [expr {$tt + 4000}] S $l+
        incr i
    }
    return $ev
}

# Runs CASES {LABEL Q0 EVENTS CLK WANT ...} (WANT: the sample's Q: 0, 1 or x) on the model and, for the
# cases that want x, on the model with its checks cut (no x may be left there). Returns the
# differences.
proc vseqT::run_cases {d name cases} {
    set spec [concat {*}[lmap {l q0 ev clk want} $cases { list $l $q0 $ev $clk }]]
    set recs [vseqT::sim $d $name [vseqT::model] [vseqT::episodes $spec]]
    set s [vseqT::samples $recs]
    set out {}
    foreach {l q0 ev clk want} $cases {
        set wq [list $want [expr {$want eq "x" ? "x" : 1 - $want}]]
        foreach k [list $l $l+] {
            if {![dict exists $s $k]} { lappend out "$k: no sample"; continue }
            if {[dict get $s $k] ne $wq} { lappend out "$k: Q, Q_N = [dict get $s $k], want $wq" }
        }
    }
    # a check fires exactly in the cases that want x
    set nx [llength [lmap {l q0 ev clk want} $cases { expr {$want eq "x" ? 1 : [continue]} }]]
    set nn [llength [vseqT::only $recs N]]
    if {$nn != $nx} { lappend out "the notifier changed $nn times, [expr {$nx}] cases want a violation" }
    # without the checks the same bench gives no x: the x above is the checks'
    if {$nx} {
        set r2 [vseqT::samples [vseqT::sim $d ${name}_unchecked [vseqT::model_unchecked $d] [vseqT::episodes $spec]]]
        foreach {l q0 ev clk want} $cases {
            if {$want eq "x" && "x" in [dict get $r2 $l]} { lappend out "$l: x without the checks too (Q, Q_N = [dict get $r2 $l])" }
        }
    }
    return $out
}

# ------------------------------------------------------------------------------------------------
# b) setup and hold, each D edge: a D change 2 ps inside the window gives x (Q and Q_N), 2 ps
# outside it does not. The window of a D edge is (T - setup, T + hold); the kit's hold is negative,
# so the window ends before the edge: a D change just after its end, still before the edge, leaves
# the old value loaded.
vseqT::test vseq_icarus_setup_hold {
    set d [rundir vseq_setup_hold]
    set f [vseqT::figures_from_tables]
    check {[dict get $f hold_r] < 0 && [dict get $f hold_f] < 0} "the kit cell's hold is no longer negative: [dict get $f hold_r], [dict get $f hold_f] ps"
    set cases {}
    foreach {e q0 s h} [list rise 0 [dict get $f setup_r] [dict get $f hold_r] fall 1 [dict get $f setup_f] [dict get $f hold_f]] {
        set new [expr {1 - $q0}]
        lappend cases setup_in_$e $q0 [list [expr {-$s + 2}] D $new] 1 x
        lappend cases setup_out_$e $q0 [list [expr {-$s - 2}] D $new] 1 $new
        lappend cases hold_in_$e $q0 [list [expr {$h - 2}] D $new] 1 x
        lappend cases hold_out_$e $q0 [list [expr {$h + 2}] D $new] 1 $q0
    }
    set diffs [vseqT::run_cases $d sh $cases]
    check {[llength $diffs] == 0} [join $diffs "; "]
    puts "  setup [dict get $f setup_r]/[dict get $f setup_f] ps, hold [dict get $f hold_r]/[dict get $f hold_f] ps (D rise/fall): x 2 ps inside each window, none 2 ps outside"
}

# ------------------------------------------------------------------------------------------------
# c) the clear: RESET_B low with the clock running (D = 1 across three rising edges: Q stays 0), with
# the clock held low and held high: Q falls and Q_N rises after the clear/preset paths, to the ps;
# after the release the next rising edge loads D. Recovery: a release 2 ps inside the window before
# the edge gives x, 2 ps outside and well before it load D; removal (negative here, the window ends
# before the edge): 2 ps inside gives x, 2 ps outside leaves the edge cleared (Q = 0).
vseqT::test vseq_icarus_reset {
    set d [rundir vseq_reset]
    set f [vseqT::figures_from_tables]
    set qc [dict get $f q_clear]
    set qp [dict get $f qn_preset]
    # clock running: loaded 1, RESET_B low 0.5 ns before a rising edge, across 3 edges; released
    # mid-cycle; the edge after loads D = 1
    set ev {0 CLK 0 0 D 1 100 RESET_B 0 1000 RESET_B 1}
    for {set k 0} {$k < 8} {incr k} { lappend ev [expr {2000 + 2000 * $k}] CLK 1 [expr {3000 + 2000 * $k}] CLK 0 }
    lappend ev 5500 RESET_B 0 6500 S held0 10500 S held1 11000 RESET_B 1 11900 S before 12900 S loaded
    set recs [vseqT::sim $d running [vseqT::model] $ev]
    set want [list Q 0 [expr {100 + $qc}] Q_N 1 [expr {100 + $qp}] \
                  Q 1 [expr {2000 + [dict get $f q_rise]}] Q_N 0 [expr {2000 + [dict get $f qn_fall]}] \
                  Q 0 [expr {5500 + $qc}] Q_N 1 [expr {5500 + $qp}] \
                  Q 1 [expr {12000 + [dict get $f q_rise]}] Q_N 0 [expr {12000 + [dict get $f qn_fall]}]]
    set diffs [vseqT::diff_changes $recs $want]
    check {[llength $diffs] == 0} "clock running: [join $diffs {; }]"
    set s [vseqT::samples $recs]
    foreach {l v} {held0 0 held1 0 before 0 loaded 1} {
        check {[dict get $s $l] eq [list $v [expr {1 - $v}]]} "clock running, $l: Q, Q_N = [dict get $s $l], want $v"
    }
    check {[llength [vseqT::only $recs N]] == 0} "clock running: a check fired: [vseqT::only $recs N]"
    # clock held low, then high: loaded 1 at 2 ns; RESET_B low at 4 ns, released at 5 ns; the next
    # rising edge (7 ns) loads D = 1. High: CLK rises at 4 ns and stays high over the reset
    # (5 ns to 6 ns); it falls at 7 ns and the edge at 8 ns loads
    foreach {held clk load} {low {} 7000 high {4000 CLK 1 7000 CLK 0} 8000} {
        set t0 [expr {$held eq "low" ? 4000 : 5000}]
        set ev [concat {0 CLK 0 0 D 1 100 RESET_B 0 1000 RESET_B 1 2000 CLK 1 3000 CLK 0} $clk \
                    [list $t0 RESET_B 0 [expr {$t0 + 1000}] RESET_B 1 [expr {$t0 + 900}] S cleared $load CLK 1 \
                         [expr {$load + 1000}] CLK 0 [expr {$load + 900}] S loaded]]
        set recs [vseqT::sim $d held_$held [vseqT::model] $ev]
        set want [list Q 0 [expr {100 + $qc}] Q_N 1 [expr {100 + $qp}] \
                      Q 1 [expr {2000 + [dict get $f q_rise]}] Q_N 0 [expr {2000 + [dict get $f qn_fall]}] \
                      Q 0 [expr {$t0 + $qc}] Q_N 1 [expr {$t0 + $qp}] \
                      Q 1 [expr {$load + [dict get $f q_rise]}] Q_N 0 [expr {$load + [dict get $f qn_fall]}]]
        set diffs [vseqT::diff_changes $recs $want]
        check {[llength $diffs] == 0} "clock held $held: [join $diffs {; }]"
        check {[llength [vseqT::only $recs N]] == 0} "clock held $held: a check fired"
    }
    # recovery and removal: reset over the test edge's approach, D = 1; the release at T + DT.
    # Each case holds RESET_B low from T - 2 ns.
    set rec [dict get $f recovery]
    set rem [dict get $f removal]
    check {$rem < 0} "the kit cell's removal is no longer negative: $rem ps"
    set cases {}
    foreach {l dt want} [list recovery_in [expr {-$rec + 2}] x recovery_out [expr {-$rec - 2}] 1 \
                             well_before -1000 1 removal_in [expr {$rem - 2}] x removal_out [expr {$rem + 2}] 0] {
        lappend cases $l 0 [list -2000 D 1 -1900 RESET_B 0 $dt RESET_B 1] 1 $want
    }
    set diffs [vseqT::run_cases $d recrem $cases]
    check {[llength $diffs] == 0} [join $diffs "; "]
    puts "  clear [expr {$qc}] ps (Q), preset [expr {$qp}] ps (Q_N); recovery $rec ps, removal $rem ps: x 2 ps inside, none 2 ps outside"
}

# ------------------------------------------------------------------------------------------------
# d) min pulse width: a CLK high pulse 2 ps shorter than the limit gives x, 2 ps longer does not
# (it loads D); likewise a low pulse (the rising edge that ends it), and a RESET_B low pulse.
vseqT::test vseq_icarus_pulse_width {
    set d [rundir vseq_width]
    set f [vseqT::figures_from_tables]
    set hi [dict get $f width_hi]
    set lo [dict get $f width_lo]
    set wr [dict get $f width_rst]
    set cases {}
    # high: D = 1 loaded from 0 at T, CLK falls at T + W
    foreach {l w want} [list high_short [expr {$hi - 2}] x high_ok [expr {$hi + 2}] 1] {
        lappend cases $l 0 [list -2000 D 1 0 CLK 1 $w CLK 0] 0 $want
    }
    # low: CLK high from T - 1 ns, falls at T - W, rises at T (loads D = 1), falls at T + 1 ns
    foreach {l w want} [list low_short [expr {$lo - 2}] x low_ok [expr {$lo + 2}] 1] {
        lappend cases $l 0 [list -2000 D 1 -1000 CLK 1 [expr {-$w}] CLK 0] 1 $want
    }
    # RESET_B: loaded 1, a low pulse of W at T - 2 ns (no clock edge near)
    foreach {l w want} [list reset_short [expr {$wr - 2}] x reset_ok [expr {$wr + 2}] 0] {
        lappend cases $l 1 [list -2000 RESET_B 0 [expr {-2000 + $w}] RESET_B 1] 0 $want
    }
    set diffs [vseqT::run_cases $d width $cases]
    check {[llength $diffs] == 0} [join $diffs "; "]
    puts "  CLK high $hi ps, low $lo ps, RESET_B low $wr ps: x 2 ps short, none 2 ps long"
}

# ------------------------------------------------------------------------------------------------
# e) verilog::check holds a flip-flop model to its Liberty, and so does scripts/specify_check.tcl
# (written apart, for the specify paths and limits): the model as written passes (the command
# line too), its figures agree with a bilinear interpolation done here on the Liberty's tables, and
# every damage below fails: setup and hold swapped (each D edge; in the Icarus checks), a limit
# halved (specify, Icarus, both), posedge CLK made negedge (everywhere; paths; the UDP's clock
# column), RESET_B's active level flipped (its edges; a whole model written for an active-high clear),
# a delay 2 ps off (clock path, clear path), the UDP renamed, the Icarus branch or a check's notifier
# or delayed signal taken away, and on the Liberty side a hold table moved by 3 %.

# TEXT with the line matching RE (exactly one) changed by `string map MAP`.
proc vseqT::edit_line {text re map} {
    set lines [split $text \n]
    set hits [lsearch -all -regexp $lines $re]
    check {[llength $hits] == 1} "[llength $hits] lines match /$re/"
    set i [lindex $hits 0]
    return [join [lreplace $lines $i $i [string map $map [lindex $lines $i]]] \n]
}

# TEXT with every line matching RE changed by `regsub RE2 SUB`.
proc vseqT::edit_lines {text re re2 sub} {
    return [join [lmap l [split $text \n] { expr {[regexp -- $re $l] ? [regsub -- $re2 $l $sub] : $l} }] \n]
}

vseqT::test vseq_damaged_models_fail_check {
    set cell $vseqT::cell
    set d [rundir vseq_damaged]
    set lib [vseqT::lib]
    set v [vseqT::model]
    set text [slurp $v]
    check {[llength [verilog::check_text $lib $cell $text]] == 0} "the model as written: [verilog::check_text $lib $cell $text]"
    lassign [sh_status tclsh [file join $::top scripts verilog.tcl] -check $cell $v -lib [vseqT::libfile]] code out
    check {$code == 0} "verilog.tcl -check on the model: $out"
    # the figures, against an interpolation done here
    set f [vseqT::figures]
    set g [vseqT::figures_from_tables]
    dict for {k x} $g { check {$x == [dict get $f $k]} "$k: the model has [dict get $f $k] ps, the Liberty's tables give $x ps" }
    check {[dict size $f] == [dict size $g] && [dict size $g] == 15} "figures: [dict keys $f] / [dict keys $g]"
    set ns {{k} { upvar f f; format %.3f [expr {[dict get $f $k] / 1000.0}] }}
    foreach k {setup_r hold_r setup_f hold_f recovery removal width_hi width_lo width_rst q_rise q_fall q_clear} { set $k [apply $ns $k] }
    set damages [list \
        "setup/hold swapped, posedge D" [vseqT::edit_line $text {\$setuphold\(posedge CLK, posedge D,} [list "$setup_r, $hold_r," "$hold_r, $setup_r,"]] \
        "setup/hold swapped, negedge D" [vseqT::edit_line $text {\$setuphold\(posedge CLK, negedge D,} [list "$setup_f, $hold_f," "$hold_f, $setup_f,"]] \
        "setup/hold swapped, Icarus" [vseqT::edit_line [vseqT::edit_line $text {posedge D\): setup$} [list "< $setup_r -" "< $hold_r -"]] \
                                          {posedge D\): hold$} [list "< $hold_r +" "< $setup_r +"]] \
        "recovery halved, specify" [vseqT::edit_line $text {^\s+\$recrem\(} [list "$recovery," [format %.3f [expr {$recovery / 2}]],]] \
        "CLK high width halved, Icarus" [vseqT::edit_line $text {notify;  // \$width\(posedge CLK\)} [list "< $width_hi)" "< [format %.3f [expr {$width_hi / 2}]])"]] \
        "setup halved, everywhere" [string map [list $setup_r [format %.3f [expr {$setup_r / 2}]]] $text] \
        "posedge CLK -> negedge, everywhere" [string map {"posedge CLK" "negedge CLK" "posedge delayed_CLK" "negedge delayed_CLK"} $text] \
        "posedge CLK -> negedge, paths" [string map {"(posedge CLK =>" "(negedge CLK =>"} $text] \
        "posedge CLK -> negedge, checks" [string map {"(posedge CLK, " "(negedge CLK, " ", posedge CLK, " ", negedge CLK, "} $text] \
        "posedge CLK -> negedge, UDP" [vseqT::edit_lines $text {^\s+\((01|0x|x1|10|1x|x0)\) } {\((.)(.)\)} {(\2\1)}] \
        "RESET_B active level flipped, its edges" [string map {"negedge RESET_B" "posedge RESET_B" "posedge RESET_B" "negedge RESET_B" \
                                                                "negedge delayed_RESET_B" "posedge delayed_RESET_B" "posedge delayed_RESET_B" "negedge delayed_RESET_B"} $text] \
        "clock path rise +2 ps" [string map [list "(Q +: D)) = ($q_rise, $q_fall)" "(Q +: D)) = ([format %.3f [expr {$q_rise + 0.002}]], $q_fall)"] $text] \
        "clear path +2 ps" [string map [list "(Q +: 1'b0)) = $q_clear;" "(Q +: 1'b0)) = [format %.3f [expr {$q_clear + 0.002}]];"] $text] \
        "UDP renamed" [string map [list "primitive ${cell}_udp" "primitive ${cell}_udpx" "  ${cell}_udp ff" "  ${cell}_udpx ff"] $text] \
        "Icarus checks taken away" [regsub {`ifdef __ICARUS__\n  // Icarus runs.*?`endif\n} $text ""] \
        "no notifier in \$width(negedge CLK)" [vseqT::edit_line $text {\$width\(negedge CLK,} {", notifier);" ");"}] \
        "delayed signals swapped in \$recrem" [vseqT::edit_line $text {^\s+\$recrem\(} {"delayed_RESET_B, delayed_CLK" "delayed_CLK, delayed_RESET_B"}] \
        "timing checks for Icarus too" [string map {"`ifndef __ICARUS__\n" "" "`endif\n  endspecify" "  endspecify"} $text] \
        "removal made 0" [string map [list "$removal, notifier" "0.000, notifier"] $text]]
    # a model written for an active-high clear (the ff, its recovery/removal and pulse width
    # groups turned round), against the true Liberty
    set hi $lib
    dict set hi cells $cell ff attrs clear RESET_B
    set t [lmap a [dict get $hi cells $cell pins RESET_B timing] {
        set tb [dict get $a tables]
        dict set a tables [dict create {*}[concat {*}[lmap {k x} $tb { list [dict get {rise_constraint fall_constraint fall_constraint rise_constraint} $k] $x }]]]
    }]
    dict set hi cells $cell pins RESET_B timing $t
    foreach o {Q Q_N} {
        dict set hi cells $cell pins $o timing [lmap a [dict get $hi cells $cell pins $o timing] {
            if {[dict get $a attrs related_pin] eq "RESET_B"} { dict set a attrs timing_sense [dict get {positive_unate negative_unate negative_unate positive_unate} [dict get $a attrs timing_sense]] }
            set a
        }]
    }
    set hitext [verilog::flop_model $hi $cell [vseqT::libfile]]
    check {[llength [verilog::check_text $hi $cell $hitext]] == 0} "the active-high model against its own Liberty: [verilog::check_text $hi $cell $hitext]"
    lappend damages "RESET_B active level flipped, whole model" $hitext
    foreach {what bad} $damages {
        check {$bad ne $text} "damage '$what' made no change"
        set diffs [verilog::check_text $lib $cell $bad]
        check {[llength $diffs] > 0} "damaged model ($what) not caught"
        puts "  $what: [lindex $diffs 0]"
    }
    # the independent check (scripts/specify_check.tcl, its own Liberty reader and reading of the
    # model): the model passes; every damage to a specify path or timing-check value fails it, and
    # so do a path's rise and fall swapped, Q_N's data sense flipped and CLK's two widths swapped
    check {[llength [spec::differences $cell $text [vseqT::libfile]]] == 0} "specify_check on the model: [spec::differences $cell $text [vseqT::libfile]]"
    lappend damages \
        "clock path rise/fall swapped" [string map [list "(Q +: D)) = ($q_rise, $q_fall)" "(Q +: D)) = ($q_fall, $q_rise)"] $text] \
        "Q_N's data sense flipped" [string map {"(Q_N -: D))" "(Q_N +: D))"} $text] \
        "CLK high and low widths swapped" [string map [list "\$width(posedge CLK, $width_hi," "\$width(posedge CLK, $width_lo," \
                                                             "\$width(negedge CLK, $width_lo," "\$width(negedge CLK, $width_hi,"] $text]
    set specify_damages {
        "setup/hold swapped, posedge D" "setup/hold swapped, negedge D" "recovery halved, specify" "setup halved, everywhere"
        "posedge CLK -> negedge, everywhere" "posedge CLK -> negedge, paths" "posedge CLK -> negedge, checks"
        "RESET_B active level flipped, its edges" "clock path rise +2 ps" "clear path +2 ps" "removal made 0"
        "RESET_B active level flipped, whole model" "clock path rise/fall swapped" "Q_N's data sense flipped"
        "CLK high and low widths swapped"}
    foreach what $specify_damages {
        set bad [dict get $damages $what]
        check {$bad ne $text} "damage '$what' made no change"
        set diffs [spec::differences $cell $bad [vseqT::libfile]]
        check {[llength $diffs] > 0} "damaged model ($what) not caught by specify_check"
        puts "  specify_check, $what: [lindex $diffs 0]"
    }
    # the command line on one of them
    spit $d/bad.v [string map {"(posedge CLK =>" "(negedge CLK =>"} $text]
    lassign [sh_status tclsh [file join $::top scripts verilog.tcl] -check $cell $d/bad.v -lib [vseqT::libfile]] code out
    check {$code == 1} "verilog.tcl -check on a damaged model: exit $code: $out"
    # the Liberty side: D's hold tables 3 % higher
    set moved $lib
    dict set moved cells $cell pins D timing [lmap a [dict get $lib cells $cell pins D timing] {
        if {[liberty::timing_type $a] eq "hold_rising"} {
            foreach tn {rise_constraint fall_constraint} {
                dict set a tables $tn values [lmap r [dict get $a tables $tn values] { lmap x $r { expr {$x * 1.03} } }]
            }
        }
        set a
    }]
    check {[llength [verilog::check_text $moved $cell $text]] > 0} "the model is not held to the Liberty's hold tables"
}

# ------------------------------------------------------------------------------------------------
# f) every committed model (netlist/cells.tsv) is what scripts/verilog.tcl writes now, byte for byte
# (written by the command line into a run folder), and passes `verilog.tcl -check`
vseqT::test vseq_committed_models_unchanged {
    set d [rundir vseq_committed]
    set n 0
    foreach c [exg::cells] {
        set v [file join $::top verilog $c.v]
        check {[file exists $v]} "verilog/$c.v is missing"
        sh tclsh [file join $::top scripts verilog.tcl] $c -out $d/$c.v
        check {[slurp $d/$c.v] eq [slurp $v]} "verilog/$c.v differs from what scripts/verilog.tcl writes now ($d/$c.v)"
        lassign [sh_status tclsh [file join $::top scripts verilog.tcl] -check $c] code out
        check {$code == 0} "verilog.tcl -check $c: $out"
        incr n
    }
    check {$n >= 7} "only $n cells"
    puts "  $n committed models unchanged and matching their Liberty"
}

# ------------------------------------------------------------------------------------------------
# g) the other forms of an ff group, written from the kit cell's Liberty turned round in memory:
# clocked_on !CLK (falling_edge, *_falling groups), a preset alone (!RESET_B), clear and preset
# (a SET_B made from RESET_B) with clear_preset_var1 L, H and none. Each model passes the check
# against its own Liberty and fails against the kit cell's; in Icarus it loads on its clock edge
# only, to the ps, its controls force their states (both: var1, x without one), and a setup
# violation gives x.

# The kit cell's Liberty dict turned into VARIANT.
proc vseqT::variant {lib variant} {
    variable cell
    set c [dict get $lib cells $cell]
    set retype {{c map} {
        dict for {p pd} [dict get $c pins] {
            dict set c pins $p timing [lmap a [dict get $pd timing] {
                dict set a attrs timing_type [string map $map [liberty::timing_type $a]]
            }]
        }
        return $c
    }}
    # an arc of PIN related to REL
    set arc {{c pin rel} {
        foreach a [dict get $c pins $pin timing] { if {[dict get $a attrs related_pin] eq $rel} { return $a } }
    }}
    switch -glob -- $variant {
        negclk {
            dict set c ff attrs clocked_on !CLK
            set c [apply $retype $c {_rising _falling rising_edge falling_edge}]
        }
        preset {
            dict unset c ff attrs clear
            dict set c ff attrs preset !RESET_B
            foreach {o from to} {Q clear preset Q_N preset clear} {
                dict set c pins $o timing [lmap a [dict get $c pins $o timing] {
                    if {[dict get $a attrs related_pin] eq "RESET_B"} {
                        dict set a attrs timing_type $to
                        dict set a attrs timing_sense [expr {$to eq "preset" ? "negative_unate" : "positive_unate"}]
                        set t {}
                        dict for {k x} [dict get $a tables] { dict set t [string map {rise fall fall rise} $k] $x }
                        dict set a tables $t
                    }
                    set a
                }]
            }
        }
        both_* {
            set sb [dict get $c pins RESET_B]
            dict set sb timing [lmap a [dict get $sb timing] {
                if {[dict get $a attrs related_pin] eq "RESET_B"} { dict set a attrs related_pin SET_B }
                set a
            }]
            dict set c pins SET_B $sb
            set qp [apply $arc $c Q_N RESET_B]
            set qc [apply $arc $c Q RESET_B]
            dict set qp attrs related_pin SET_B
            dict set qc attrs related_pin SET_B
            dict set c pins Q timing [concat [dict get $c pins Q timing] [list $qp]]
            dict set c pins Q_N timing [concat [dict get $c pins Q_N timing] [list $qc]]
            dict set c ff attrs preset !SET_B
            set v1 [string index $variant end]
            if {$v1 ne "X"} {
                dict set c ff attrs clear_preset_var1 $v1
                dict set c ff attrs clear_preset_var2 [dict get {L H H L} $v1]
            }
        }
        default { error "no variant $variant" }
    }
    dict set lib cells $cell $c
    return $lib
}

vseqT::test vseq_variants {
    set cell $vseqT::cell
    set d [rundir vseq_variants]
    set lib [vseqT::lib]
    set f [vseqT::figures_from_tables]
    set s_r [dict get $f setup_r]
    foreach variant {negclk preset both_L both_H both_X} {
        set vl [vseqT::variant $lib $variant]
        set text [verilog::flop_model $vl $cell [vseqT::libfile]]
        check {[llength [verilog::check_text $vl $cell $text]] == 0} "$variant: [verilog::check_text $vl $cell $text]"
        check {[llength [verilog::check_text $lib $cell $text]] > 0} "$variant: passes against the kit cell's Liberty"
        spit $d/model_$variant.v $text
        set inputs {CLK D RESET_B}
        switch -glob -- $variant {
            negclk {
                # loads on the falling edge only; the rising edge and D between them keep the state
                set ev [list 0 CLK 1 0 D 0 100 RESET_B 0 1000 RESET_B 1 1500 D 1 2000 CLK 0 2900 S a \
                            2500 D 0 3000 CLK 1 3900 S b 4000 CLK 0 4900 S c 5000 CLK 1 \
                            [expr {6000 - $s_r + 2}] D 1 6000 CLK 0 6900 S d]
                set want {a 1 b 1 c 0 d x}
                set changes [list Q 1 [expr {2000 + [dict get $f q_rise]}] Q 0 [expr {4000 + [dict get $f q_fall]}]]
            }
            preset {
                # RESET_B sets Q after the path of the (turned) preset group; the clock then loads D
                set ev [list 0 CLK 0 0 D 0 100 RESET_B 0 900 S a 1000 RESET_B 1 2000 CLK 1 2900 S b 3000 CLK 0 \
                            3500 D 1 [expr {4000 - $s_r + 2}] D 0 4000 CLK 1 4900 S c]
                set want {a 1 b 0 c x}
                set changes [list Q 1 [expr {100 + [dict get $f q_clear]}] Q 0 [expr {2000 + [dict get $f q_fall]}]]
            }
            both_* {
                set v1 [dict get {L 0 H 1 X x} [string index $variant end]]
                set inputs {CLK D RESET_B SET_B}
                # clear, then both (var1), then preset alone, released; a load; preset again
                set ev [list 0 CLK 0 0 D 1 0 SET_B 1 100 RESET_B 0 900 S a 1000 SET_B 0 1900 S b 2000 RESET_B 1 \
                            2900 S c 3000 SET_B 1 3900 S d 3500 D 0 5000 CLK 1 5900 S e 6000 CLK 0 \
                            7000 SET_B 0 7900 S f 8000 SET_B 1 8900 S g]
                set want [list a 0 b $v1 c 1 d 1 e 0 f 1 g 1]
                set changes {}
            }
        }
        set recs [vseqT::sim $d $variant $d/model_$variant.v $ev $inputs]
        set s [vseqT::samples $recs]
        foreach {l v} $want {
            set wq [list $v [expr {$v eq "x" ? "x" : 1 - $v}]]
            check {[dict exists $s $l] && [dict get $s $l] eq $wq} "$variant, sample $l: Q, Q_N = [expr {[dict exists $s $l] ? [dict get $s $l] : "none"}], want $wq"
        }
        foreach {sig v t} $changes {
            check {[list $sig $v $t] in [vseqT::only $recs $sig]} "$variant: no change of $sig to $v at $t ps: [vseqT::only $recs $sig]"
        }
    }
}

# ------------------------------------------------------------------------------------------------
# h) the UDP alone, in Icarus, against a definition of its x behaviour written here: every input
# at 0, 1 or x; at each change of one input the state is the value all binary readings of the x's
# agree on (each x input before and after the change, and the state, read as 0 and as 1), else x.
# In each reading: a control at its active level forces its state (clear and preset: var1, x
# without one); else the clock's loading edge takes the data; else a change of the notifier gives
# x; else the state stays. A random walk of 3000 changes from all-x, per form of the ff group.

# The state after one input change in one binary reading: ff F (verilog::ff), inputs before P and
# after N as dicts {NAME 0|1}, EVENT the input that changed, state Q.
proc vseqT::ff_next {f p n event q} {
    set forced {}
    foreach c [dict get $f controls] {
        if {[dict get $n [dict get $c pin]] == [dict get $c active]} { lappend forced [dict get $c value] }
    }
    if {[llength $forced] == 1} { return [lindex $forced 0] }
    if {[llength $forced] == 2} { return [dict get $f both] }
    if {$event eq "notifier"} { return x }
    set ck [dict get $f clock]
    set load [dict get {posedge 01 negedge 10} [dict get $f edge]]
    if {$event eq $ck && "[dict get $p $ck][dict get $n $ck]" eq $load} { return [dict get $n [verilog::udp_data $f]] }
    return $q
}

# The state after a change by the definition above: every binary reading of P, N and Q.
proc vseqT::udp_next {f names p n event q} {
    set worlds {{{} {} {}}}
    foreach k $names {
        set next {}
        foreach w $worlds {
            lassign $w wp wn
            foreach a [expr {[dict get $p $k] eq "x" ? {0 1} : [dict get $p $k]}] {
                if {$k ne $event} {
                    lappend next [list [dict replace $wp $k $a] [dict replace $wn $k $a]]
                    continue
                }
                foreach b [expr {[dict get $n $k] eq "x" ? {0 1} : [dict get $n $k]}] {
                    lappend next [list [dict replace $wp $k $a] [dict replace $wn $k $b]]
                }
            }
        }
        set worlds $next
    }
    set out {}
    foreach w $worlds {
        foreach qq [expr {$q eq "x" ? {0 1} : $q}] { dict set out [vseqT::ff_next $f {*}$w $event $qq] 1 }
    }
    return [expr {[dict size $out] == 1 ? [lindex [dict keys $out] 0] : "x"}]
}

# Icarus on the UDP of TEXT (a model of ff F) with a random walk of STEPS changes (seed SEED); returns
# the differences from vseqT::udp_next (at most 5).
proc vseqT::udp_walk {d name cell f text steps seed} {
    spit $d/model_$name.v $text
    set names [concat [list [dict get $f clock] [verilog::udp_data $f]] [lmap c [dict get $f controls] {dict get $c pin}] notifier]
    expr {srand($seed)}
    set tb [list "`timescale 1ns/1ps" "module tb;" "  reg [join $names {, }];" "  wire q;" \
                "  ${cell}_udp u (q, [join $names {, }]);" "  initial begin" "    #1 \$display(\"q %b\", q);"]
    set p {}
    foreach k $names { dict set p $k x }
    set q x
    set want {}
    set walk {}
    for {set i 0} {$i < $steps} {incr i} {
        set k [lindex $names [expr {int(rand() * [llength $names])}]]
        set vals [lsearch -all -inline -not -exact {0 1 x} [dict get $p $k]]
        set v [lindex $vals [expr {int(rand() * 2)}]]
        set n [dict replace $p $k $v]
        set q [vseqT::udp_next $f $names $p $n $k $q]
        lappend tb "    $k = 1'b$v; #1 \$display(\"q %b\", q);"
        lappend want $q
        lappend walk [list $p $k $v]
        set p $n
    }
    lappend tb "    \$finish;" "  end" "endmodule"
    spit $d/udp_$name.v [join $tb \n]\n
    sh iverilog -o $d/udp_$name.vvp $d/udp_$name.v $d/model_$name.v
    set got [lmap {- v} [regexp -all -inline -line {^q (\S)$} [sh vvp -n $d/udp_$name.vvp]] {set v}]
    set got [lrange $got 1 end]
    set out {}
    if {[llength $got] != $steps} { return [list "$name: [llength $got] steps printed of $steps"] }
    set prev x
    foreach g $got w $want s $walk i [lsearch -all $want *] {
        if {$g ne $w && [llength $out] < 5} {
            lassign $s pp k v
            lappend out "$name step $i: state $prev, inputs $pp, $k -> $v: the UDP gives $g, the definition $w"
        }
        set prev $w
    }
    return $out
}

vseqT::test vseq_udp_x_semantics {
    set cell $vseqT::cell
    set d [rundir vseq_udp]
    set lib [vseqT::lib]
    set seed 11
    foreach variant {kit negclk preset both_L both_H both_X} {
        set vl [expr {$variant eq "kit" ? $lib : [vseqT::variant $lib $variant]}]
        set f [verilog::ff $vl $cell]
        set diffs [vseqT::udp_walk $d $variant $cell $f [verilog::flop_model $vl $cell [vseqT::libfile]] 3000 [incr seed]]
        check {[llength $diffs] == 0} [join $diffs "; "]
    }
    # the definition tells a table that keeps any state under a clear at x
    set f [verilog::ff $lib $cell]
    set text [verilog::flop_model $lib $cell [vseqT::libfile]]
    set bad [vseqT::edit_lines $text {^\s+\?\s+\?\s+\(1x\)} {: 0\s+: 0;} {: ?  : -;}]
    check {$bad ne $text} "no row to damage"
    check {[llength [vseqT::udp_walk $d bad $cell $f $bad 3000 5]] > 0} "a UDP that keeps a 1 when the clear goes from inactive to x passed"
    puts "  the UDP of 6 forms of the ff group agrees with the definition over 3000 random changes each"
}
