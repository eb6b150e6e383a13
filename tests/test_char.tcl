# Characterisation: the Liberty files in lib/, the comparator, the Verilog models; the supply pins
# of every cell's Liberty files, fillers' too (scripts/supply_check.tcl).
#
# Cells: every cell of netlist/cells.tsv (each needs a committed lib/exg_<corner>/<cell>.lib and
# verilog/<cell>.v). Corners in CI: tt, ss. Run folders: build/tests/char_*.
source [file join $::top scripts liberty.tcl]
source [file join $::top scripts libcompare.tcl]
source [file join $::top scripts verilog.tcl]
source [file join $::top scripts char.tcl]
# the independent check of a model against its Liberty (shares no code with verilog.tcl/liberty.tcl)
source [file join $::top scripts specify_check.tcl]
# the independent check of the supply pins (pg_pin, related_power_pin/related_ground_pin)
source [file join $::top scripts supply_check.tcl]

namespace eval charT {
    variable corners {tt ss}
}

# Test bodies run in a scope of their own (run.tcl evaluates bodies at the global level).
proc charT::test {name body} { ::test $name [list apply [list {} $body]] }

# The cells with logic; a filler's Liberty (no pins, no tables) is tested in test_tapfill.tcl.
proc charT::cells {} {
    set out {}
    foreach c [exg::logic_cells] {
        if {![file exists [file join $::top lib exg_tt $c.lib]]} { error "lib/exg_tt/$c.lib is missing for $c" }
        lappend out $c
    }
    return $out
}

# A Verilog top with one instance u0 of CELL, each pin on a port p_<pin> (for OpenSTA and Yosys).
proc charT::wrapper {cell pins file} {
    set decl [lmap p [dict keys $pins] {
        string cat [expr {[dict get $pins $p attrs direction] eq "input" ? "input" : "output"}] " p_$p"
    }]
    set conn [lmap p [dict keys $pins] {string cat .$p (p_$p)}]
    spit $file "module top ([join $decl {, }]);\n  $cell u0 ([join $conn {, }]);\nendmodule\n"
}

# The names of the pins (a liberty::read pins dict) whose direction is DIR.
proc charT::pins_of {pins dir} {
    return [dict keys [dict filter $pins script {k v} {expr {[dict get $v attrs direction] eq $dir}}]]
}

proc charT::lib {corner cell} { return [file join $::top lib exg_$corner $cell.lib] }

# The regenerated Liberty of CELL at CORNER: `make char` into a test run folder (it compares with
# lib/ itself and fails on a difference). Done once per test session.
proc charT::regen {corner cell} {
    variable done
    set d [file join $::top build tests char_regen_${corner}_$cell]
    # the main job of this session characterised it already and compared it with lib/
    set main [file join $::top build char ${cell}_$corner $cell.lib]
    if {[session_signoff_ok $cell "char tt+ss, upset"] && [file exists $main]} { return $main }
    if {![info exists done($corner,$cell)]} {
        file delete -force $d
        set out [make_ok char C=$cell CORNER=$corner CHAR_RUN=$d]
        check {[string match "*libcompare: lib/exg_$corner/$cell.lib agrees with*" $out]} "make char did not compare: [tail $out 5]"
        set done($corner,$cell) 1
    }
    return [file join $d $cell.lib]
}

# --- text surgery on a Liberty file, to build damaged copies ---
# Number COL (from 0) of row ROW of the first TABLE group, replaced by SCRIPT applied to x.
proc charT::edit_table {text table row col script} {
    if {![regexp -indices "\\m$table \\(\[^)\]*\\) \\\{" $text m]} { error "no table $table" }
    regexp -indices -start [lindex $m 1] {values \( \\} $text v
    set p [lindex $v 1]
    for {set r 0} {$r <= $row} {incr r} { regexp -indices -start [expr {$p + 1}] {"[^"]*"} $text q; set p [lindex $q 1] }
    set rowtext [string range $text [expr {[lindex $q 0] + 1}] [expr {[lindex $q 1] - 1}]]
    set nums [split $rowtext ,]
    set x [string trim [lindex $nums $col]]
    set y [apply [list x $script] $x]
    lset nums $col " [format %.10g $y]"
    set new [string trimleft [join $nums ,]]
    return [string replace $text [expr {[lindex $q 0] + 1}] [expr {[lindex $q 1] - 1}] $new]
}

# The first simple attribute NAME : number;
proc charT::edit_attr {text name script} {
    if {![regexp -indices "\\m$name : (\[-0-9.eE+\]+);" $text - m]} { error "no attribute $name" }
    set x [string range $text {*}$m]
    return [string replace $text {*}$m [format %.10g [apply [list x $script] $x]]]
}

# Element IDX of the complex attribute NAME (a, b);
proc charT::edit_range {text name idx script} {
    if {![regexp -indices "\\m$name \\((\[^,\]+), (\[^)\]+)\\);" $text - a b]} { error "no range $name" }
    set m [expr {$idx ? $b : $a}]
    set x [string range $text {*}$m]
    return [string replace $text {*}$m [format %.10g [apply [list x $script] $x]]]
}

proc charT::diffs {damaged reference} {
    return [libcompare::compare_dicts [liberty::read $damaged] [liberty::read $reference]]
}

# ------------------------------------------------------------------------------------------------

charT::test char_liberty_reader {
    # the reader on the kit's Liberty (known values of sg13g2_inv_2) and on ours
    set k [liberty::read [kit::path libtt] sg13g2_inv_2]
    check {[dict get $k name] eq "sg13g2_stdcell_typ_1p20V_25C"} "kit library name"
    set t [liberty::table $k sg13g2_inv_2 Y A cell_rise]
    check {[lindex [dict get $t values] 0 0] == 0.0178818} "kit cell_rise 0,0"
    check {[lindex [dict get $t values] 6 6] == 2.05379} "kit cell_rise 6,6"
    check {[dict get $t index_2] eq {0.001 0.0468 0.078 0.1296 0.216 0.36 0.6}} "kit index_2"
    check {[dict get [lindex [dict get $k cells sg13g2_inv_2 leakage] 0] when] eq "A&!Y"} "kit leakage when"
    check {[dict get $k cells sg13g2_inv_2 pins A complex rise_capacitance_range] eq {0.00501018 0.00655516}} "kit range"
    # lookup: on an index point it is the table value; between points it is bilinear; outside, linear
    check {abs([liberty::lookup $t 0.0966 0.0468] - 0.126716) < 1e-12} "lookup on a point"
    set mid [liberty::lookup $t [expr {(0.0186 + 0.0966) / 2}] [expr {(0.001 + 0.0468) / 2}]]
    check {abs($mid - (0.0178818 + 0.0843021 + 0.0336635 + 0.126716) / 4) < 1e-12} "lookup between points: $mid"
    set out [liberty::lookup $t 3.0 0.6]
    set slope [expr {(2.05379 - 1.5285) / (2.5074 - 1.263)}]
    check {abs($out - (2.05379 + $slope * (3.0 - 2.5074))) < 1e-9} "lookup beyond the table: $out"
    foreach cell [charT::cells] {
        foreach corner $charT::corners {
            set l [liberty::read [charT::lib $corner $cell]]
            check {[dict get $l name] eq "extraguard_$corner"} "$cell $corner: library name [dict get $l name]"
            check {[llength [liberty::figures $l]] / 3 > 300} "$cell $corner: too few figures"
        }
    }
    # functions
    check {[liberty::fn_to_verilog "!(A1&A2|B1)"] eq "(~((A1 & A2) | B1))"} "fn_to_verilog"
    foreach {fn vals want} {{!A} {A 1} 0  {A B} {A 1 B 1} 1  {A B} {A 1 B 0} 0  {A'+B} {A 1 B 0} 0
                            {A^B} {A 1 B 1} 0  {!((A1&A2)|B1)} {A1 1 A2 1 B1 0} 0  {A*!B} {A 1 B 0} 1} {
        check {[liberty::fn_eval $fn $vals] == $want} "function $fn at $vals"
    }
}

charT::test char_arcs_from_function {
    # timing_sense and side inputs are derived from the function, never written by hand
    set a [char::arcs {A} {Y !A}]
    check {[llength $a] == 1 && [dict get [lindex $a 0] sense] eq "negative_unate"} "inverter: $a"
    set a [char::arcs {A} {X A}]
    check {[dict get [lindex $a 0] sense] eq "positive_unate"} "buffer: $a"
    set a [char::arcs {A1 A2 B1} {Y {!((A1&A2)|B1)}}]
    check {[lsort -unique [lmap x $a {dict get $x sense}]] eq "negative_unate"} "a21oi senses: $a"
    # A1 is sensitized only by A2=1, B1=0; B1 by every (A1, A2) but 11, in counting order
    check {[lmap s [dict get [lindex $a 0] states] {dict get $s side}] eq {{A2 1 B1 0}}} "a21oi side states of A1: $a"
    check {[lmap s [dict get [lindex $a 2] states] {dict get $s side}] eq {{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}}} \
        "a21oi side states of B1: $a"
    set a [char::arcs {A B} {X {A&B}}]
    check {[lsort -unique [lmap x $a {dict get $x sense}]] eq "positive_unate"} "and2: $a"
    # xor: each side state has its own sense, the arc is non_unate
    set a [char::arcs {A B} {X {A^B}}]
    check {[dict get [lindex $a 0] sense] eq "non_unate"
           && [lmap s [dict get [lindex $a 0] states] {list [dict get $s side] [dict get $s sense]}] eq {{{B 0} positive_unate} {{B 1} negative_unate}}} \
        "xor2 arc of A: $a"
    # mux2 select: non_unate over the two sensitizing states of A0, A1
    set a [char::arcs {A0 A1 S} {X {(!S*A0)+(S*A1)}}]
    check {[dict get [lindex $a 2] sense] eq "non_unate" && [llength [dict get [lindex $a 2] states]] == 2} "mux2 select: $a"
    # the kit's when and sdf_cond forms
    check {[char::when_arc {A1 1 A2 0}] eq "(A1 * !A2)" && [char::when_arc {B 0}] eq "!B"} "when form"
    check {[char::sdf_cond {A1 1 A2 0}] eq "(A1 == 1'b1 && A2 == 1'b0)" && [char::sdf_cond {B 0}] eq "(B == 1'b0)"} "sdf_cond form"
    # the committed Liberty carries the derived senses
    foreach cell [charT::cells] {
        lassign [char::cell_row $::top $cell] - - fnspec
        set functions {}
        foreach f [split $fnspec ";"] { regexp {^\s*(\S+)\s*=\s*(.+?)\s*$} $f -> o e; dict set functions $o $e }
        set inputs [dict keys [dict filter [char::pininfo $::top $cell] value input]]
        foreach corner $charT::corners {
            set l [liberty::read [charT::lib $corner $cell]]
            foreach arc [char::arcs $inputs $functions] {
                set t [liberty::arc $l $cell [dict get $arc out] [dict get $arc in]]
                check {[dict get $t attrs timing_sense] eq [dict get $arc sense]} "$cell $corner: sense of [dict get $arc in]"
                check {[dict get $l cells $cell pins [dict get $arc out] attrs function] eq [dict get $functions [dict get $arc out]]} \
                    "$cell $corner: function"
            }
        }
    }
}

charT::test char_conventions_as_kit {
    # units, thresholds, table indices, limits as the kit twin's at the corner; area from the LEF;
    # the header names generator, commit, ngspice, model corner, voltage, temperature, input edge
    foreach cell [charT::cells] {
        set twin [lindex [char::cell_row $::top $cell] 1]
        foreach corner $charT::corners {
            set c [dict get $char::corners $corner]
            set k [liberty::read [kit::path [dict get $c kitlib]] [list $twin]]
            set f [charT::lib $corner $cell]
            set l [liberty::read $f]
            foreach a {time_unit leakage_power_unit voltage_unit delay_model slew_derate_from_library
                       input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
                       slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise
                       slew_upper_threshold_pct_fall nom_voltage nom_temperature} {
                check {[dict get $l attrs $a] == [dict get $k attrs $a] || [dict get $l attrs $a] eq [dict get $k attrs $a]} \
                    "$cell $corner: $a [dict get $l attrs $a], kit [dict get $k attrs $a]"
            }
            check {[dict get $l complex capacitive_load_unit] eq [dict get $k complex capacitive_load_unit]} "$cell $corner: cap unit"
            check {[dict get $l attrs nom_voltage] == [dict get $c vdd] && [dict get $l attrs nom_temperature] == [dict get $c temp]} \
                "$cell $corner: nominal conditions"
            dict for {p pin} [dict get $l cells $cell pins] {
                set kp [dict get $k cells $twin pins $p]
                foreach t [dict get $pin timing] {
                    set kt [liberty::arc $k $twin $p [dict get $t attrs related_pin]]
                    foreach name {cell_rise cell_fall rise_transition fall_transition} {
                        foreach ix {index_1 index_2} {
                            check {[dict get $t tables $name $ix] eq [dict get $kt tables $name $ix]} "$cell $corner: $p $name $ix"
                        }
                    }
                }
                foreach a {max_capacitance min_capacitance max_transition} {
                    if {[dict exists $kp attrs $a]} {
                        check {[dict get $pin attrs $a] == [dict get $kp attrs $a]} "$cell $corner: $p $a"
                    }
                }
            }
            set kt [lindex [dict get $k cells $twin pins [lindex [dict keys [dict get $l cells $cell pins]] 0] timing] 0]
            dict for {tn tv} [dict get $l templates] {
                check {[dict get $tv index_1] eq [dict get $kt tables cell_rise index_1]
                       && [dict get $tv index_2] eq [dict get $kt tables cell_rise index_2]} "$cell $corner: template $tn indices"
            }
            regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [slurp [file join $::top lef $cell.lef]] -> w h
            check {abs([dict get $l cells $cell attrs area] - $w * $h) < 1e-6} "$cell $corner: area"
            set head [slurp $f]
            foreach want [list "inputs         as at git " "ngspice-" "on the kit's convention" "cornerMOSlv.lib [dict get $c model], [char::num [dict get $c vdd]] V, [dict get $c temp] C" \
                              "input edge     driver-shaped" "delay 50 %->50 %, transitions 20-80 %"] {
                check {[string first $want $head] >= 0} "$cell $corner: header lacks '$want'"
            }
        }
    }
}

charT::test char_libcompare_limits {
    # the comparator on synthetic perturbations of the committed Liberty (reference: the file itself):
    # 1.0 % passes, 1.1 % fails on each side, for every entry type; 0.4 ps on a small time passes,
    # 0.6 ps fails; a changed text, a missing table, a changed `when` fail
    set cell [lindex [charT::cells] 0]
    set ref [charT::lib tt $cell]
    set text [slurp $ref]
    set d [rundir char_libcompare]
    set n 0
    set cases {
        {table cell_rise 3 3} {table cell_fall 3 3} {table rise_transition 4 2} {table fall_transition 4 2}
        {table rise_power 2 2} {table fall_power 2 2} {attr capacitance} {attr rise_capacitance}
        {attr fall_capacitance} {range rise_capacitance_range 1} {range fall_capacitance_range 0}
        {attr value} {attr cell_leakage_power} {attr area} {attr max_capacitance} {attr max_transition}
        {attr nom_voltage}
    }
    foreach c $cases {
        foreach {f expect} {1.010 pass 0.990 pass 1.011 fail 0.989 fail} {
            switch -- [lindex $c 0] {
                table { set t [charT::edit_table $text [lindex $c 1] [lindex $c 2] [lindex $c 3] "expr {\$x * $f}"] }
                attr  { set t [charT::edit_attr $text [lindex $c 1] "expr {\$x * $f}"] }
                range { set t [charT::edit_range $text [lindex $c 1] [lindex $c 2] "expr {\$x * $f}"] }
            }
            check {$t ne $text} "$c x$f: no change made"
            set file [file join $d case[incr n].lib]
            spit $file $t
            set diffs [charT::diffs $file $ref]
            if {$expect eq "pass"} {
                check {[llength $diffs] == 0} "$c x$f should pass: $diffs"
            } else {
                check {[llength $diffs] == 1} "$c x$f should fail on one figure: $diffs"
            }
        }
    }
    # a small time (the unloaded, fast corner of each delay table is under 50 ps, where 0.5 ps > 1 %)
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        set v [lindex [dict get [liberty::table [liberty::read $ref] $cell Y A $name] values] 0 0]
        check {$v < 0.05} "$name\[0,0\] = $v ns is not a small time"
        foreach {dt expect} {0.0004 pass -0.0004 pass 0.0006 fail -0.0006 fail} {
            set file [file join $d case[incr n].lib]
            spit $file [charT::edit_table $text $name 0 0 "expr {\$x + $dt}"]
            set diffs [charT::diffs $file $ref]
            check {($expect eq "pass") == ([llength $diffs] == 0)} "$name\[0,0\] $dt ns should $expect: $diffs"
        }
    }
    # texts and structure
    foreach {from to what} {
        "timing_sense : negative_unate" "timing_sense : positive_unate" sense
        "function : \"!A\"" "function : \"A\"" function
        "when : \"A&!Y\"" "when : \"A&Y\"" when
        "time_unit : \"1ns\"" "time_unit : \"1ps\"" unit
    } {
        set t [string map [list $from $to] $text]
        if {$t eq $text} continue
        set file [file join $d case[incr n].lib]
        spit $file $t
        check {[llength [charT::diffs $file $ref]] > 0} "changed $what not caught"
    }
    set t [regsub {\n\s*fall_transition \(exg_delay_7x7\) \{[^\}]*\}} $text ""]
    check {$t ne $text} "could not remove a table"
    set file [file join $d case[incr n].lib]
    spit $file $t
    set diffs [charT::diffs $file $ref]
    check {[llength $diffs] == 49 + 14 && [string match "*absent from the committed*" [lindex $diffs 0]]} "missing table: [lrange $diffs 0 2]"
    # the command line: exit 0 / 1
    lassign [sh_status tclsh [file join $::top scripts libcompare.tcl] $ref $ref] code out
    check {$code == 0} "libcompare CLI on equal files: $out"
    lassign [sh_status tclsh [file join $::top scripts libcompare.tcl] $file $ref] code out
    check {$code == 1 && [string match "*differs*" $out]} "libcompare CLI on a damaged file: $code $out"
}

foreach corner $charT::corners {
    charT::test char_regen_$corner [string map [list @C@ $corner] {
        # make char re-simulates every cell at @C@ in a run folder; every figure of lib/exg_@C@/<cell>.lib
        # must agree with it (1 %, or 0.5 ps for times): make char fails otherwise
        foreach cell [charT::cells] {
            set new [charT::regen @C@ $cell]
            check {[llength [libcompare::compare [charT::lib @C@ $cell] $new]] == 0} "$cell @C@ differs"
        }
    }]
}

charT::test char_damage_caught_by_resimulation {
    # damaged copies of the committed Liberty, compared with the re-simulated one, fail:
    # a delay halved, a transition doubled, cell_rise swapped with cell_fall, an internal power halved
    foreach cell [charT::cells] {
        set new [charT::regen tt $cell]
        set text [slurp [charT::lib tt $cell]]
        set d [rundir char_damage_$cell]
        foreach {name row col f} {cell_fall 3 3 0.5  cell_rise 5 2 0.5  rise_transition 2 4 2.0  fall_power 4 4 0.5} {
            set file [file join $d ${name}_x$f.lib]
            spit $file [charT::edit_table $text $name $row $col "expr {\$x * $f}"]
            set diffs [libcompare::compare $file $new]
            check {[llength $diffs] == 1 && [string match "*$name/values\\\[$row,$col\\\]*" [lindex $diffs 0]]} \
                "$cell: $name x$f not caught: $diffs"
        }
        # swap the cell_rise and cell_fall tables (their names only)
        set t [string map {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise ("} $text]
        set file [file join $d swapped.lib]
        spit $file $t
        set diffs [libcompare::compare $file $new]
        check {[llength $diffs] > 40} "$cell: cell_rise/cell_fall swap caught on only [llength $diffs] figures"
    }
}

charT::test char_function_checked_by_simulation {
    # char.tcl checks every input state's operating point against the function: a wrong one stops it
    set cell [lindex [charT::cells] 0]
    set d [rundir char_wrong_function]
    lassign [split [lindex [char::cell_row $::top $cell] 2] =] out
    lassign [sh_status tclsh [file join $::top scripts char.tcl] $cell tt -rundir $d -function "$out=1"] code msg
    check {$code != 0 && [string match "*the function says*" $msg]} "a constant function was not refused: $msg"
    check {![file exists [file join $d $cell.lib]]} "a Liberty was written for a wrong function"
}

charT::test char_loads_in_opensta {
    # OpenSTA reads every Liberty; its delay and slew calculation on one instance (input slew 0.05 ns,
    # load 0.03 pF) gives the values liberty::lookup reads from the tables (rise and fall per arc)
    foreach cell [charT::cells] {
        foreach corner $charT::corners {
            set f [charT::lib $corner $cell]
            set l [liberty::read $f]
            set d [rundir char_sta_${corner}_$cell]
            set pins [dict get $l cells $cell pins]
            charT::wrapper $cell $pins $d/top.v
            set s [list "read_liberty $f" "read_verilog $d/top.v" "link_design top" "report_lib_cell extraguard_$corner/$cell"]
            dict for {p pin} $pins {
                if {[dict get $pin attrs direction] eq "input"} { lappend s "set_input_transition 0.05 \[get_ports p_$p\]" }
                if {[dict get $pin attrs direction] eq "output"} { lappend s "set_load 0.03 \[get_ports p_$p\]" }
            }
            # one report per input -> output pair: it lists every timing group of the pair
            dict for {p pin} $pins {
                foreach r [lsort -unique [lmap t [dict get $pin timing] {dict get $t attrs related_pin}]] {
                    lappend s "report_dcalc -from \[get_pins u0/$r\] -to \[get_pins u0/$p\] -digits 7"
                }
            }
            spit $d/sta.tcl [join $s \n]\n
            set out [sh sta -no_init -no_splash -exit $d/sta.tcl]
            spit $d/sta.log $out
            check {[string match "*Library extraguard_$corner*" $out]} "$cell $corner: report_lib_cell: [tail $out 10]"
            set checked 0
            foreach block [lrange [regexp -all -inline -indices -line {^\S+ [\^v] -> \S+ [\^v]$} $out] 0 end] {
                set head [string range $out {*}$block]
                lassign $head in ie - o oe
                set rest [string range $out [lindex $block 1] end]
                set vals [regexp -all -inline {Table value = ([-0-9.e]+)} $rest]
                set dly [lindex $vals 1]
                set slw [lindex $vals 3]
                set edge [expr {$oe eq "^" ? "rise" : "fall"}]
                # an input with side states has a timing group per state and an unconditioned one;
                # STA reports each of them: the block is one of these groups' table values
                set groups {}
                foreach t [dict get $pins $o timing] {
                    if {[dict get $t attrs related_pin] ne $in} continue
                    set ta [dict get $t tables]
                    lappend groups [list [liberty::lookup [dict get $ta cell_$edge] 0.05 0.03] \
                                         [liberty::lookup [dict get $ta ${edge}_transition] 0.05 0.03]]
                }
                set hit [llength [lmap g $groups {
                    lassign $g wd ws
                    expr {abs($dly - $wd) < 1e-6 && abs($slw - $ws) < 1e-6 ? 1 : [continue]}
                }]]
                check {$hit} "$cell $corner $head: STA $dly/$slw, tables [join $groups {, }]"
                set sense [expr {[dict get [liberty::arc $l $cell $o $in] attrs timing_sense] eq "negative_unate"}]
                check {($ie ne $oe) == $sense} "$cell $corner: STA arc $head against the timing_sense"
                incr checked
            }
            check {$checked == 2 * [llength [dict get $pins [lindex [charT::pins_of $pins output] 0] timing]]} \
                "$cell $corner: STA reported $checked arcs"
        }
    }
}

charT::test char_loads_in_yosys {
    # Yosys reads every Liberty: stat gives the area, and the function evaluated by Yosys gives the
    # value of the Liberty function in every input state
    foreach cell [charT::cells] {
        foreach corner $charT::corners {
            set f [charT::lib $corner $cell]
            set l [liberty::read $f]
            set d [rundir char_yosys_${corner}_$cell]
            set pins [dict get $l cells $cell pins]
            set inputs [charT::pins_of $pins input]
            set outputs [charT::pins_of $pins output]
            charT::wrapper $cell $pins $d/top.v
            set out [sh yosys -p "read_liberty -lib $f; read_verilog $d/top.v; hierarchy -top top; stat -liberty $f"]
            check {[regexp {Chip area for (?:module|top module) '\\?[^']*': ([0-9.]+)} $out -> area]} "$cell $corner: no area from yosys: [tail $out 10]"
            check {abs($area - [dict get $l cells $cell attrs area]) < 1e-4} "$cell $corner: yosys area $area"
            set cmds "read_liberty $f; hierarchy -top $cell; flatten"
            set n [llength $inputs]
            for {set k 0} {$k < (1 << $n)} {incr k} {
                set set {}
                set vals {}
                foreach p $inputs b [lrange [split [format %0${n}b $k] ""] 0 end] {
                    append set " -set $p $b"
                    lappend vals $p $b
                }
                append cmds "; eval$set [join [lmap o $outputs {string cat "-show " $o}] { }]"
                foreach o $outputs { lappend want "$o=[liberty::fn_eval [dict get $pins $o attrs function] $vals]" }
            }
            set out [sh yosys -p $cmds]
            set got [lmap {- o v} [regexp -all -inline {Eval result: \\(\S+) = 1'([01])} $out] {string cat $o = $v}]
            check {$got eq $want} "$cell $corner: yosys eval $got, Liberty function $want"
            unset want
        }
    }
}

charT::test char_verilog_matches_liberty {
    # verilog/<cell>.v equals what scripts/verilog.tcl writes now, and its function and specify
    # delays agree with lib/exg_tt/<cell>.lib at the stated point; damaged copies fail
    foreach cell [charT::cells] {
        set v [file join $::top verilog $cell.v]
        set lib [charT::lib tt $cell]
        check {[file exists $v]} "verilog/$cell.v is missing (make verilog)"
        check {[slurp $v] eq [verilog::model $cell $lib]} "verilog/$cell.v is not what make verilog writes now"
        check {[llength [verilog::check $cell $v $lib]] == 0} "verilog/$cell.v: [verilog::check $cell $v $lib]"
        set text [slurp $v]
        set d [rundir char_verilog_$cell]
        regexp {\(([0-9.]+), ([0-9.]+)\);} $text -> r f
        check {abs($r - $f) > 0.0015} "$cell: rise $r and fall $f too close to show a swap"
        foreach {what from to} [list \
            "rise +2 ps" "($r, $f)" "([format %.3f [expr {$r + 0.002}]], $f)" \
            "fall -2 ps" "($r, $f)" "($r, [format %.3f [expr {$f - 0.002}]])" \
            "rise/fall swapped" "($r, $f)" "($f, $r)" \
            "function" "assign " "assign_wrong " \
            "path removed" "=>" "=>>"] {
            set t [string map [list $from $to] $text]
            check {$t ne $text} "$cell: damage '$what' made no change"
            spit $d/bad.v $t
            check {[llength [verilog::check $cell $d/bad.v $lib]] > 0} "$cell: damaged Verilog ($what) not caught"
        }
        # the Liberty side: cell_rise raised by 3 % around the point is caught as well
        set lt [slurp $lib]
        for {set i 0} {$i < 2} {incr i} {
            for {set j 0} {$j < 3} {incr j} { set lt [charT::edit_table $lt cell_rise $i $j {expr {$x * 1.03}}] }
        }
        spit $d/bad.lib $lt
        check {[llength [verilog::check $cell $v $d/bad.lib]] > 0} "$cell: Verilog not checked against the Liberty"
        # the command line
        lassign [sh_status tclsh [file join $::top scripts verilog.tcl] -check $cell $v] code out
        check {$code == 0} "verilog.tcl -check: $out"
        lassign [sh_status tclsh [file join $::top scripts verilog.tcl] -check $cell $d/bad.v] code out
        check {$code == 1} "verilog.tcl -check on a damaged file: $out"
    }
}

# TEXT with the specify path of KEY ("ifnone (B1 => Y)", "if (COND) (B1 => Y)", "(A => Y)": the
# statement up to its "=") given the delays (R, F) in ns.
proc charT::set_path {text head r f} {
    set re "(?n)^(\\s*)[regsub -all {[][()\\.*+?^$|{}]} $head {\\&}]\\s*=\\s*\\(\\s*\[-0-9.\]+\\s*,\\s*\[-0-9.\]+\\s*\\);"
    set n [regsub -all $re $text "\\1[string map {\\ \\\\ & \\&} [format "%s = (%.3f, %.3f);" $head $r $f]]" out]
    check {$n == 1} "$n specify paths '$head' in the model"
    return $out
}

charT::test char_verilog_independent {
    # every committed model against its tt Liberty by scripts/specify_check.tcl, which reads the
    # Liberty, interpolates and matches `when` to `if` by its own code (none of verilog.tcl's or
    # liberty.tcl's): the model passes; where an arc's states differ, the ifnone path given the
    # smallest state's rise and fall fails, and the fastest state's if path given the unconditioned
    # group's (largest) fails, each naming its path; a value 2 ps off, doubled, rise/fall swapped, two
    # states' conditions swapped, a path dropped or added fail too; so does the writer with the
    # min-for-max fault of tests/fixtures/c-verilog-ifnone (a scratch copy), and a Liberty whose
    # `when` tables are raised by 3 %
    set spec [file join $::top scripts specify_check.tcl]
    set states_cases 0
    foreach cell [charT::cells] {
        set v [file join $::top verilog $cell.v]
        set lib [charT::lib tt $cell]
        set d [rundir char_vind_$cell]
        lassign [sh_status tclsh $spec $cell $v $lib] code out
        check {$code == 0 && [string match "*specify check $cell: PASS*" $out]} "specify_check on verilog/$cell.v: $out"
        set text [slurp $v]
        set x [spec::expected $lib $cell]
        set damages {}
        foreach p [dict get $x paths] {
            set head [expr {[dict get $p kind] eq "ifnone" ? "ifnone ([dict get $p in] => [dict get $p out])" : "([dict get $p in] => [dict get $p out])"}]
            if {[dict get $p kind] eq "if"} continue
            lassign [list [dict get $p rise] [dict get $p fall]] r f
            lappend damages "$head rise +2 ps" [charT::set_path $text $head [expr {$r + 0.002}] $f] $head
            lappend damages "$head fall doubled" [charT::set_path $text $head $r [expr {2 * $f}]] $head
            if {abs($r - $f) > 0.0015} { lappend damages "$head rise/fall swapped" [charT::set_path $text $head $f $r] $head }
        }
        # the arcs with states: the Liberty's figures of each if path (from this check's reading)
        set byarc {}
        foreach p [dict get $x paths] {
            if {[dict get $p kind] in {if ifnone}} { dict lappend byarc "[dict get $p in] => [dict get $p out]" $p }
        }
        dict for {arc ps} $byarc {
            set none [lsearch -inline -regexp $ps {kind ifnone}]
            check {$none ne ""} "$cell: ($arc) has if paths and no ifnone path"
            set ifs [lmap p $ps { expr {[dict get $p kind] eq "if" ? $p : [continue]} }]
            set lines [regexp -all -inline -line "^\\s*if \\((.*)\\) \\([string map {" => " "\\s*=>\\s*"} $arc]\\) = .*$" $text]
            set rmin [tcl::mathfunc::min {*}[lmap p $ifs {dict get $p rise}]]
            set fmin [tcl::mathfunc::min {*}[lmap p $ifs {dict get $p fall}]]
            set head "ifnone ($arc)"
            if {abs([dict get $none rise] - $rmin) > 0.0015 || abs([dict get $none fall] - $fmin) > 0.0015} {
                lappend damages "$head: the smallest state's delays" [charT::set_path $text $head $rmin $fmin] $head
                incr states_cases
            }
            # the fastest state (its rise the least) given the unconditioned group's figures
            set fast [lindex [lsort -real -index 1 [lmap p $ifs {list $p [dict get $p rise]}]] 0 0]
            if {abs([dict get $none rise] - [dict get $fast rise]) > 0.0015} {
                set hit ""
                foreach {line c} $lines {
                    if {[spec::same_function [spec::verilog_expr $c] [dict get $fast cond]]} { set hit "if ($c) ($arc)" }
                }
                check {$hit ne ""} "$cell: no if path of the state [dict get $fast when] in the model"
                lappend damages "$hit: the worst state's delays" [charT::set_path $text $hit [dict get $none rise] [dict get $none fall]] "if ("
                incr states_cases
                # two states' conditions swapped
                set other [lindex [lsort -real -decreasing -index 1 [lmap p $ifs {list $p [dict get $p rise]}]] 0 0]
                foreach {line c} $lines {
                    if {[spec::same_function [spec::verilog_expr $c] [dict get $other cond]]} { set cother $c }
                    if {[spec::same_function [spec::verilog_expr $c] [dict get $fast cond]]} { set cfast $c }
                }
                lappend damages "conditions of [dict get $fast when] and [dict get $other when] swapped" \
                    [string map [list "if ($cfast) (" "if ($cother) (" "if ($cother) (" "if ($cfast) ("] $text] "if ("
            }
        }
        # a path dropped, a path added
        set first [lindex [regexp -all -inline -line {^\s*\(\w+ => \w+\) = .*$} $text] 0]
        if {$first ne ""} {
            lappend damages "path dropped" [string map [list $first ""] $text] "no specify path"
            lappend damages "path added" [string map [list $first "$first\n    (Y => Y) = (0.001, 0.001);"] $text] "has no Liberty group"
        }
        foreach {what bad want} $damages {
            check {$bad ne $text} "$cell: damage '$what' made no change"
            spit $d/bad.v $bad
            lassign [sh_status tclsh $spec $cell $d/bad.v $lib] code out
            check {$code == 1} "$cell: specify_check passed a model with $what"
            check {[string first $want $out] >= 0} "$cell ($what): specify_check does not name '$want': $out"
        }
        puts "  $cell: [llength [dict get $x paths]] paths pass; [expr {[llength $damages] / 3}] damaged models fail"
        # the Liberty side: each `when` group's cell_rise 3 % higher around the point
        set lt [slurp $lib]
        set starts [lmap m [regexp -all -indices -inline {when : "[^"]*";\s*cell_rise} $lt] {lindex $m 0}]
        if {[llength $starts]} {
            foreach st [lreverse $starts] {
                set rest [string range $lt $st end]
                foreach {i j} {0 0 0 1 0 2 1 0 1 1 1 2} { set rest [charT::edit_table $rest cell_rise $i $j {expr {$x * 1.03}}] }
                set lt [string range $lt 0 [expr {$st - 1}]]$rest
            }
            spit $d/bad.lib $lt
            lassign [sh_status tclsh $spec $cell $v $d/bad.lib] code out
            check {$code == 1 && [regexp {if \(when [^)]*\)[^\n]*rise} $out]} "$cell: specify_check passed against a Liberty whose when tables are 3 % higher: $out"
        }
    }
    check {$states_cases >= 2} "no arc whose states differ enough to test the ifnone and if paths ($states_cases cases)"
    # the writer with the fixture's min-for-max fault, in a scratch copy: its model fails, naming
    # exg_a21oi_2's ifnone (B1 => Y) with the Liberty's unconditioned figure
    set cell exg_a21oi_2
    set d [rundir char_vind_writer_fault]
    file mkdir $d/scripts
    foreach f {verilog.tcl liberty.tcl} { file copy [file join $::top scripts $f] $d/scripts/$f }
    sh sh -c "cd [list $d] && patch -p1 < [list [file join $::top tests fixtures c-verilog-ifnone writer_min_for_max.patch]]"
    sh tclsh $d/scripts/verilog.tcl $cell -lib [charT::lib tt $cell] -out $d/$cell.v
    check {[regexp {ifnone \(B1 => Y\) = \(([0-9.]+),} [slurp $d/$cell.v] -> r] && $r < 0.150} "the faulty writer's ifnone (B1 => Y): [slurp $d/$cell.v]"
    lassign [sh_status tclsh $spec $cell $d/$cell.v [charT::lib tt $cell]] code out
    check {$code == 1} "the faulty writer's model passes specify_check: $out"
    set p [lsearch -inline -regexp [dict get [spec::expected [charT::lib tt $cell] $cell] paths] {kind ifnone}]
    check {[regexp "ifnone \\(B1 => Y\\)\[^\n\]*rise $r ns in the model, the Liberty gives [format %.4f [dict get $p rise]] ns" $out]} \
        "specify_check does not name ifnone (B1 => Y) with $r against [format %.4f [dict get $p rise]] ns: $out"
    # the case's figures (tests/fixtures/c-verilog-ifnone: read by hand from lib/exg_tt/exg_a21oi_2.lib
    # by plain bilinear interpolation), to the model's 0.5 ps
    set want {"ifnone" {0.1716 0.0882} "(A1 * !A2)" {0.1716 0.0858} "(!A1 * A2)" {0.1598 0.0855} "(!A1 * !A2)" {0.1339 0.0882}}
    foreach p [dict get [spec::expected [charT::lib tt $cell] $cell] paths] {
        if {[dict get $p in] ne "B1"} continue
        set k [expr {[dict get $p kind] eq "ifnone" ? "ifnone" : [dict get $p when]}]
        lassign [dict get $want $k] wr wf
        check {abs([dict get $p rise] - $wr) <= 0.0005 && abs([dict get $p fall] - $wf) <= 0.0005} \
            "B1 $k: specify_check reads ([dict get $p rise], [dict get $p fall]), the case ($wr, $wf)"
    }
}

# --- the Verilog gate's own limits (scripts/specify_check.tcl) ---
# The lines of a model's specify block that hold a path or a timing check, each matched to the
# item of spec::expected it states: a list of {line-index kind item} (kind path|check), matched as
# the check matches them (spec::states_path; a check by its key).
proc charT::spec_items {text x} {
    set out {}
    set lines [split $text \n]
    set in 0
    set used {}
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set l [string trim [regsub {//.*$} [lindex $lines $k] ""]]
        if {[regexp {^specify\M} $l]} { set in 1 ; continue }
        if {[regexp {^endspecify\M} $l]} { set in 0 ; continue }
        if {!$in || ![string match "*;" $l] || [string match "`*" $l]} continue
        set st [spec::read_statement [string range $l 0 end-1] {}]
        set hit ""
        if {[dict get $st type] eq "check"} {
            foreach c [dict get $x checks] { if {[dict get $c key] eq [dict get $st key]} { set hit [list check $c] } }
        } else {
            foreach p [dict get $x paths] { if {[spec::states_path $st $p]} { set hit [list path $p] } }
        }
        check {$hit ne ""} "the model's line '$l' matches no item of the Liberty"
        lappend out [list $k {*}$hit]
    }
    return $out
}

# TEXT with every value of the items of KIND (path|check) set by the command prefix CMD (called with
# the Liberty's value in ns appended; returns the model's number) and the `timescale set to TS.
# Returns {text count}.
proc charT::spec_set {text x kind ts cmd} {
    set lines [split $text \n]
    set n 0
    foreach it [charT::spec_items $text $x] {
        lassign $it k what item
        if {$what ne $kind} continue
        set l [lindex $lines $k]
        if {$kind eq "path"} {
            set want [lmap v [list [dict get $item rise] [dict get $item fall]] { expr {$v eq "" ? [continue] : [{*}$cmd $v]} }]
            regexp {^(.*=\s*)(\([^()]*\)|[-0-9.]+)(\s*;.*)$} $l -> a - b
            set l "$a[expr {[llength $want] > 1 ? "([join $want {, }])" : [lindex $want 0]}]$b"
        } else {
            # the check's limits are its arguments after the reference and data events ($width: after the reference)
            regexp {^(\s*\$\w+\()(.*)(\)\s*;.*)$} $l -> a args b
            set args [lmap s [split $args ,] {string trim $s}]
            set first [expr {[string match "*\$width*" $a] ? 1 : 2}]
            set vals [dict get $item values]
            for {set i 0} {$i < [llength $vals]} {incr i} { lset args [expr {$first + $i}] [{*}$cmd [lindex $vals $i]] }
            set l "$a[join $args {, }]$b"
        }
        lset lines $k $l
        incr n [expr {$kind eq "path" ? [llength $want] : [llength [dict get $item values]]}]
    }
    set text [join $lines \n]
    check {[regsub -line {^`timescale .*$} $text "`timescale $ts" text] == 1} "no `timescale line in the model"
    return [list $text $n]
}

# The differences specify_check finds between model TEXT of CELL and LIBFILE that name a value
# ("... in the model, the Liberty gives ...").
proc charT::value_diffs {cell text libfile} {
    return [lsearch -all -inline [spec::differences $cell $text $libfile] "* in the model, the Liberty gives *"]
}

# The gate at its 0.5 ps limit on each side, for paths and timing checks apart, on every committed
# model and on the kit flip-flop's (written here by verilog.tcl from the kit's Liberty): with
# `timescale 1ns/1fs (so that a value below 1 ps stands as written), every path value, or every
# check value, set to the Liberty's + and - 0.45 ps passes, and + and - 0.55 ps fails naming each
# value; at the model's own `timescale 1ns/1ps, every value one 1 ps step past its rounding (the
# Liberty's, rounded, + and - 1 ps) fails naming each. The case c-verilog-limit (tests/fixtures):
# a model 1.04 ps off fails; a Liberty x1.0056 (0.40 ps from the model) passes, x1.0082 (0.60 ps)
# fails. A gate looser or tighter than 0.5 ps fails one of them.
charT::test char_verilog_limit {
    set d [rundir char_vlimit]
    set kitcell sg13g2_dfrbp_1
    sh tclsh [file join $::top scripts verilog.tcl] $kitcell -lib [kit::path libtt] -out $d/$kitcell.v
    set models [lmap c [charT::cells] {list $c [file join $::top verilog $c.v] [charT::lib tt $c]}]
    lappend models [list $kitcell $d/$kitcell.v [kit::path libtt]]
    set kinds_seen {}
    foreach m $models {
        lassign $m cell v lib
        set text [slurp $v]
        set x [spec::expected $lib $cell]
        check {[llength [charT::value_diffs $cell $text $lib]] == 0} "$cell: the model as written: [spec::differences $cell $text $lib]"
        foreach kind {path check} {
            foreach {dps expect} {0.45 pass -0.45 pass 0.55 fail -0.55 fail} {
                lassign [charT::spec_set $text $x $kind 1ns/1fs [list apply {{d x} { expr {$x + $d * 0.001} }} $dps]] bad n
                if {$n == 0} continue
                dict set kinds_seen $kind 1
                set diffs [charT::value_diffs $cell $bad $lib]
                if {$expect eq "pass"} {
                    check {[llength $diffs] == 0} "$cell: every $kind value $dps ps from the Liberty fails the 0.5 ps gate:\n[join $diffs \n]"
                } else {
                    check {[llength $diffs] == $n} "$cell: $n $kind values $dps ps from the Liberty, [llength $diffs] named:\n[join $diffs \n]"
                }
            }
            foreach step {0.001 -0.001} {
                lassign [charT::spec_set $text $x $kind 1ns/1ps [list apply {{step x} {
                    format %.3f [expr {round($x * 1000) / 1000.0 + $step}] }} $step]] bad n
                if {$n == 0} continue
                set diffs [charT::value_diffs $cell $bad $lib]
                check {[llength $diffs] == $n} "$cell: $n $kind values 1 ps step off (${step} ns), [llength $diffs] named:\n[join $diffs \n]"
            }
        }
        puts "  $cell: [llength [dict get $x paths]] paths, [llength [dict get $x checks]] checks held at 0.45 / 0.55 ps and one 1 ps step"
    }
    check {[dict size $kinds_seen] == 2} "the cases did not reach both paths and checks: [dict keys $kinds_seen]"
    # the case c-verilog-limit
    set f [file join $::top tests fixtures c-verilog-limit]
    set spec [file join $::top scripts specify_check.tcl]
    foreach {v lib expect} [list exg_inv_2.v exg_inv_2_tt.lib 0 exg_inv_2_rise_plus_1ps.v exg_inv_2_tt.lib 1 \
                                 exg_inv_2.v exg_inv_2_cell_rise_x1.0056.lib 0 exg_inv_2.v exg_inv_2_cell_rise_x1.0082.lib 1] {
        lassign [sh_status tclsh $spec exg_inv_2 $f/$v $f/$lib] code out
        check {$code == $expect} "c-verilog-limit: $v against $lib: exit $code, expected $expect:\n$out"
        if {$expect} { check {[regexp {\(A => Y\): rise 0\.07[89] ns in the model} $out]} "c-verilog-limit: $v against $lib does not name the rise of (A => Y):\n$out" }
    }
}

# The model's time unit: a specify value is a number in the unit of the `timescale in force at its
# module, rounded to that directive's precision. The case c-verilog-units (tests/fixtures): the
# exg_a21oi_2 model under `timescale 1ps/1ps, and with no `timescale, fail naming it. On every
# committed model: the same two; a `resetall after the `timescale; `timescale 1ns/10ps where a value
# is not a multiple of 10 ps; a precision coarser than the unit; all fail. The model rewritten in ps
# (`timescale 1ps/1ps, every value x 1000) and in 100 ps units (x 10) passes, as does
# `timescale 1 ns / 1 ps written with spaces.
charT::test char_verilog_time_unit {
    set f [file join $::top tests fixtures c-verilog-units]
    set spec [file join $::top scripts specify_check.tcl]
    foreach {v want} {exg_a21oi_2_timescale_1ps.v {`timescale 1ps/1ps: 0 ns} exg_a21oi_2_no_timescale.v {no `timescale in force}} {
        lassign [sh_status tclsh $spec exg_a21oi_2 $f/$v [charT::lib tt exg_a21oi_2]] code out
        check {$code == 1 && [string first $want $out] >= 0} "c-verilog-units: $v: exit $code, expected a fail naming '$want':\n$out"
    }
    foreach cell [charT::cells] {
        set lib [charT::lib tt $cell]
        set text [slurp [file join $::top verilog $cell.v]]
        set x [spec::expected $lib $cell]
        check {[llength [spec::differences $cell $text $lib]] == 0} "$cell: the model as written: [spec::differences $cell $text $lib]"
        set ts {`timescale 1ns/1ps}
        check {[string first $ts $text] >= 0} "$cell: the model has no '$ts'"
        set n [llength [charT::spec_items $text $x]]
        # a value off a 10 ps grid
        set coarse 0
        foreach it [charT::spec_items $text $x] {
            lassign $it - what item
            set vals [expr {$what eq "path" ? [list [dict get $item rise] [dict get $item fall]] : [dict get $item values]}]
            foreach w $vals { if {$w ne "" && abs(round($w * 100) / 100.0 - $w) > 0.0006} { set coarse 1 } }
        }
        set cases [list \
            "`timescale 1ps/1ps, ns numbers" [string map [list $ts {`timescale 1ps/1ps}] $text] "`timescale 1ps/1ps: " \
            "no `timescale" [string map [list "$ts\n" ""] $text] "no `timescale in force" \
            "`resetall after the `timescale" [string map [list $ts "$ts\n`resetall"] $text] "no `timescale in force" \
            "precision coarser than the unit" [string map [list $ts {`timescale 1ps/1ns}] $text] "precision is coarser" \
            "an invalid unit" [string map [list $ts {`timescale 2ns/1ps}] $text] "not a valid `timescale"]
        if {$coarse} { lappend cases "`timescale 1ns/10ps" [string map [list $ts {`timescale 1ns/10ps}] $text] "`timescale 1ns/10ps: " }
        foreach {what bad want} $cases {
            set diffs [spec::differences $cell $bad $lib]
            check {[llength $diffs] > 0 && [string first $want [join $diffs \n]] >= 0} "$cell ($what): specify_check does not fail naming '$want':\n[join $diffs \n]"
        }
        foreach {what scale unit} {"in ps" 1000 {`timescale 1ps/1ps} "in 100 ps" 10 {`timescale 100ps/1ps}} {
            set good [string map [list $ts $unit] $text]
            set good [lindex [charT::spec_set $good $x path [lindex [split $unit " "] 1] [list apply {{k x} { format %.10g [expr {round($x * 1000) * $k / 1000.0}] }} $scale]] 0]
            set good [lindex [charT::spec_set $good $x check [lindex [split $unit " "] 1] [list apply {{k x} { format %.10g [expr {round($x * 1000) * $k / 1000.0}] }} $scale]] 0]
            check {[llength [spec::differences $cell $good $lib]] == 0} "$cell: the model $what fails:\n[join [spec::differences $cell $good $lib] \n]"
        }
        set spaced [string map [list $ts {`timescale 1 ns / 1 ps}] $text]
        check {[llength [spec::differences $cell $spaced $lib]] == 0} "$cell: '`timescale 1 ns / 1 ps' fails: [spec::differences $cell $spaced $lib]"
        puts "  $cell: [expr {[llength $cases] / 3}] models with a wrong or missing unit fail; in ps and in 100 ps they pass"
    }
}

# Icarus (-gspecify) runs the Verilog model VFILE of CELL against its Liberty LIBFILE: in every
# sensitizing side state of every arc, each input edge changes the output by the function after
# the delay of that state's path (its `if` path where the arc has several states, else the plain
# one), to the picosecond; where a side input at x leaves the output determined, the ifnone path's
# delay (the worst-case group). The delays are the Liberty's as scripts/specify_check.tcl reads them,
# rounded to 1 ps. Returns the number of edges checked.
proc charT::icarus {cell libfile vfile d} {
    # the delays each edge should take: the Liberty as scripts/specify_check.tcl reads it (not the
    # writer's reading, verilog::delays)
    set dl [spec::expected $libfile $cell]
    set inputs [dict get $dl ports in]
    set outputs [dict get $dl functions]
    set tb {}
    lappend tb "`timescale 1ns/1ps" "module tb;" "  real te;"
    foreach p $inputs { lappend tb "  reg $p;" }
    foreach p [dict keys $outputs] { lappend tb "  wire $p;" }
    set conns [lmap p [concat $inputs [dict keys $outputs]] {string cat .$p ($p)}]
    lappend tb "  $cell dut ([join $conns {, }]);" "  initial begin"
    set expect {}
    foreach arc [char::arcs $inputs $outputs] {
        set in [dict get $arc in]
        set o [dict get $arc out]
        set fn [dict get $outputs $o]
        set paths [lsearch -all -inline -regexp [dict get $dl paths] "^in $in out $o "]
        set cases {}
        foreach st [dict get $arc states] {
            set side [dict get $st side]
            if {[llength [dict get $arc states]] == 1} {
                set path [lsearch -inline -regexp $paths {kind plain}]
            } else {
                set w [char::when_arc $side]
                set path [lindex [lmap x $paths {expr {[dict get $x when] eq $w ? $x : [continue]}}] 0]
            }
            lappend cases $side $path
        }
        if {[llength [dict get $arc states]] > 1} {
            # a side input at x with the output still set by the others: the ifnone path
            set others [dict keys [dict get [lindex [dict get $arc states] 0] side]]
            set found 0
            foreach p $others {
                foreach s [exg::states [lsearch -all -inline -not -exact $others $p]] {
                    set f {}
                    foreach v {0 1} { foreach x {0 1} { dict set f $v,$x [liberty::fn_eval $fn [concat $s [list $p $x $in $v]]] } }
                    if {[dict get $f 0,0] == [dict get $f 0,1] && [dict get $f 1,0] == [dict get $f 1,1]
                        && [dict get $f 0,0] != [dict get $f 1,0]} {
                        lappend cases [concat $s [list $p x]] [lsearch -inline -regexp $paths {kind ifnone}]
                        set found 1
                        break
                    }
                }
                if {$found} break
            }
        }
        foreach {side path} $cases {
            check {$path ne ""} "$cell: no specify path for $in -> $o with side inputs $side"
            foreach {p v} $side { lappend tb "    $p = 1'b$v;" }
            foreach edge {1 0} {
                # the pin sits at the other level for 5 ns, then makes its edge at t + 5 ns
                lappend tb "    $in = 1'b[expr {1 - $edge}];" "    #5;" "    te = \$realtime;" "    $in = 1'b$edge;"
                set vals [concat [string map {x 0} $side] [list $in $edge]]
                set ov [liberty::fn_eval $fn $vals]
                set dly [dict get $path [expr {$ov ? "rise" : "fall"}]]
                lappend tb "    @($o); \$display(\"ARC $in $edge $o %b %0.0f\", $o, (\$realtime - te) * 1000);" "    #5;"
                lappend expect [list $in $edge $o $ov [expr {round($dly * 1000)}]]
            }
        }
    }
    lappend tb "    \$finish;" "  end" "endmodule"
    spit $d/tb.v [join $tb \n]\n
    sh iverilog -gspecify -o $d/sim $d/tb.v $vfile
    set out [sh vvp -n $d/sim]
    set got [lmap {- a b c e f} [regexp -all -inline -line {^ARC (\S+) (\d) (\S+) (\d) (\d+)$} $out] {list $a $b $c $e $f}]
    check {$got eq $expect} "$cell: Icarus gave $got, expected $expect"
    return [llength $expect]
}

charT::test char_verilog_icarus {
    # Icarus (-gspecify) runs every committed model: each arc's output changes by the function, the
    # specify delay after the input edge (rise and fall, to the picosecond)
    foreach cell [charT::cells] {
        charT::icarus $cell [charT::lib tt $cell] [file join $::top verilog $cell.v] [rundir char_icarus_$cell]
    }
}

# ------------------------------------------------------------------------------------------------
# The characterizer proven on the kit's own cells (netlists and Liberty read in place) before any
# multi-input cell of ours exists. To keep CI cheap each cell runs once per test session at tt on
# the 3x3 sub-grid of slew and load indices 1, 3, 5 of the kit's 7x7 tables (-points); every
# comparison is at the loaded points (load index 3 and 5; index 1, 1 fF, is almost unloaded).
# Tolerances (the figures measured on this machine are in the comments):
#   timing of every `when` group and every single-state group against the kit's group of the same
#   related pin and `when`: 5 %                         (worst seen 2.5 %)
#   the unconditioned group of an arc with side states against the kit's worst state (the largest
#   entry of its `when` groups): 10 %, as issue 5 asks (worst seen 0.8 % timing)
#   nand2_2 internal power, each edge against the kit's unconditioned group: 15 %, and the share of
#   the rise edge in rise + fall: 15 %                  (worst seen -11 %). Not at load index 6, 7:
#   there the kit's rise_power falls off (0.6 pF: kit 2.48 fJ, ours 3.88) as it does when the
#   window ends at the output's 99.9/99.8 % point with the full C V^2 taken off (3.01/2.14 fJ,
#   measured on the kit netlist); char.tcl integrates until the output settles to 0.1 % of VDD and
#   takes off C V dV as measured.
#   a21oi_1 and xor2_1 internal power: 40 %, a bound only (a21oi_1's rise edge runs 10-36 % above
#   the kit's; the kit's own tables are not monotonic in load by up to 15 %)
namespace eval charT {
    variable kit_cells {sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_xor2_1}
    variable kit_points "1,1 3,3 5,5"
    variable loaded_min 3   ;# load index (from 1) from which a point counts as loaded
}

# The Liberty char.tcl writes for kit cell CELL at tt on the CI points (once per test session).
proc charT::kitchar {cell} {
    variable kitdone
    variable kit_points
    set d [file join $::top build tests char_kit_$cell]
    if {![info exists kitdone($cell)]} {
        file delete -force $d
        sh tclsh [file join $::top scripts char.tcl] $cell tt -rundir $d -points $kit_points
        set kitdone($cell) 1
    }
    return [file join $d $cell.lib]
}

proc charT::kitlib {cell} { return [liberty::read [kit::path libtt] [list $cell]] }

# The groups of a cell as {PIN KIND RELATED WHEN SDF_COND SENSE} in file order.
proc charT::group_list {lib cell} {
    set out {}
    dict for {p pd} [dict get $lib cells $cell pins] {
        foreach kind {timing internal_power} {
            foreach g [dict get $pd $kind] {
                set a [dict get $g attrs]
                set f {}
                foreach k {related_pin when sdf_cond timing_sense} { lappend f [expr {[dict exists $a $k] ? [dict get $a $k] : "-"}] }
                lappend out [concat [list $p $kind] $f]
            }
        }
    }
    return $out
}

# Entry by entry largest of several tables (dicts of liberty::table_of form).
proc charT::table_max {tables} {
    set v [dict get [lindex $tables 0] values]
    foreach t [lrange $tables 1 end] {
        set v [lmap ra $v rb [dict get $t values] { lmap a $ra b $rb { expr {max($a, $b)} } }]
    }
    return [dict replace [lindex $tables 0] values $v]
}

# The gate: OURS (a table of the sub-grid) against the kit table KT at every loaded point of ours;
# returns the differences beyond TOL (relative) as "WHAT [i,j]: ours x, kit y (+e %)".
proc charT::against_kit {what ours kt tol} {
    variable loaded_min
    set out {}
    set ki1 [dict get $kt index_1]
    set ki2 [dict get $kt index_2]
    foreach x [dict get $ours index_1] row [dict get $ours values] {
        set i [lsearch -real $ki1 $x]
        foreach y [dict get $ours index_2] v $row {
            set j [lsearch -real $ki2 $y]
            if {$i < 0 || $j < 0} { lappend out "$what: index point ($x, $y) is not the kit's"; continue }
            if {$j + 1 < $loaded_min} continue
            set k [lindex [dict get $kt values] $i $j]
            set e [expr {($v - $k) / $k}]
            if {abs($e) > $tol} { lappend out [format "%s \[%d,%d\]: ours %.5g, kit %.5g (%+.1f %%)" $what [expr {$i + 1}] [expr {$j + 1}] $v $k [expr {100 * $e}]] }
        }
    }
    return $out
}

# The largest relative error of OURS against KT at the loaded points (for the report lines).
proc charT::worst_error {ours kt} {
    variable loaded_min
    set w 0.0
    foreach x [dict get $ours index_1] row [dict get $ours values] {
        set i [lsearch -real [dict get $kt index_1] $x]
        foreach y [dict get $ours index_2] v $row {
            set j [lsearch -real [dict get $kt index_2] $y]
            if {$j + 1 < $loaded_min} continue
            set e [expr {($v - [lindex [dict get $kt values] $i $j]) / [lindex [dict get $kt values] $i $j]}]
            if {abs($e) > abs($w)} { set w $e }
        }
    }
    return $w
}

# Every difference of the timing (KIND timing) or power tables of CELL's Liberty LIB against the
# kit's: state groups against the same group (TOL), unconditioned groups of arcs with states against
# the kit's worst state (DTOL). Also prints the worst error per group.
proc charT::kit_compare {cell lib kind tol dtol} {
    set k [charT::kitlib $cell]
    set names [expr {$kind eq "timing" ? {cell_rise rise_transition cell_fall fall_transition} : {rise_power fall_power}}]
    set out {}
    dict for {p pd} [dict get $lib cells $cell pins] {
        foreach g [dict get $pd $kind] {
            set rel [dict get $g attrs related_pin]
            set w [liberty::when_of $g]
            set kgroups [lsearch -all -inline -regexp [dict get $k cells $cell pins $p $kind] "related_pin $rel\\M"]
            set kwhen [lmap x $kgroups {expr {[liberty::when_of $x] ne "" ? $x : [continue]}}]
            set default [expr {$w eq "" && [llength $kwhen]}]
            set line "  $cell $rel [expr {$w eq "" ? ($default ? "default" : "") : "when $w"}]:"
            foreach name $names {
                if {$default} {
                    set kt [charT::table_max [lmap x $kwhen {dict get $x tables $name}]]
                } else {
                    set kt [dict get [liberty::arc $k $cell $p $rel $kind $w] tables $name]
                }
                set ours [dict get $g tables $name]
                lappend out {*}[charT::against_kit "$cell $rel [expr {$w eq "" ? "" : "when $w "}]$name" $ours $kt [expr {$default ? $dtol : $tol}]]
                append line [format " %s %+.1f%%" $name [expr {100 * [charT::worst_error $ours $kt]}]]
            }
            puts $line
        }
    }
    return $out
}

charT::test char_kit_groups_as_kit {
    # on nand2_2, a21oi_1 and xor2_1 the timing and internal_power groups are the kit's: the same
    # related pins, `when` strings, sdf_cond strings, senses (non_unate defaults for xor2) and
    # order; every unconditioned group of an arc with side states is the entry-by-entry largest of
    # its states. Damaged copies fail: the default set to the fastest state, a `when` negated, two
    # related pins swapped.
    variable ::charT::kit_cells
    foreach cell $kit_cells {
        set f [charT::kitchar $cell]
        set ours [liberty::read $f]
        set kl [charT::group_list [charT::kitlib $cell] $cell]
        set ol [charT::group_list $ours $cell]
        check {$ol eq $kl} "$cell: groups differ from the kit's:\n  ours [join $ol "\n  ours "]\n  kit  [join $kl "\n  kit  "]"
        check {[llength [charT::default_not_worst $ours $cell]] == 0} "$cell: [charT::default_not_worst $ours $cell]"
    }
    # damaged copies of a21oi_1's Liberty
    set cell sg13g2_a21oi_1
    set text [slurp [charT::kitchar $cell]]
    set d [rundir char_kit_damaged]
    set kl [charT::group_list [charT::kitlib $cell] $cell]
    # the unconditioned B1 group given the fastest state's tables (min taken for max): the old char
    set fast [string map {"(A1 * !A2)" "(!A1 * !A2)"} [charT::group_text $text B1 timing "(!A1 * !A2)"]]
    set t [charT::replace_group $text B1 timing "" [regsub {\n\s*sdf_cond[^\n]*\n} [regsub {\n\s*when[^\n]*\n} $fast "\n"] "\n"]]
    spit $d/fastest.lib $t
    set l [liberty::read $d/fastest.lib]
    check {[charT::group_list $l $cell] eq $kl} "fastest-state copy: the groups should still look like the kit's"
    check {[llength [charT::default_not_worst $l $cell]] > 0} "the default set to the fastest state was not caught"
    # a `when` negated, and two related pins swapped
    foreach {what from to} {
        "when negated" {when : "(A1 * !A2)"} {when : "!(A1 * !A2)"}
        "related pins swapped" {related_pin : "A1"} {related_pin : "@@"}
    } {
        set t [string map [list $from $to] $text]
        if {$what eq "related pins swapped"} { set t [string map {{related_pin : "A2"} {related_pin : "A1"} {related_pin : "@@"} {related_pin : "A2"}} $t] }
        check {$t ne $text} "$what: no change made"
        spit $d/bad.lib $t
        check {[charT::group_list [liberty::read $d/bad.lib] $cell] ne $kl} "$what: not caught"
    }
}

# The text of the first group KIND of related pin REL with `when` W ("" none) in Liberty TEXT, and
# the same text with that group replaced by NEW.
proc charT::group_span {text rel kind w} {
    set pos 0
    while {[regexp -indices -start $pos "\\n(\\s*)$kind \\(\\) \\\{" $text m]} {
        set s [lindex $m 0]
        set i [brace_end $text $s]
        set g [string range $text $s $i]
        set gw [expr {[regexp {\n\s*when : "([^"]*)";} $g -> x] ? $x : ""}]
        # the group's own when (tables hold none), and its related pin
        if {[regexp "related_pin : \"$rel\";" $g] && $gw eq $w} { return [list $s $i] }
        set pos [expr {$i + 1}]
    }
    error "no $kind group of $rel when '$w'"
}
proc charT::group_text {text rel kind w} { return [string range $text {*}[charT::group_span $text $rel $kind $w]] }
proc charT::replace_group {text rel kind w new} { return [string replace $text {*}[charT::group_span $text $rel $kind $w] $new] }

# Where an unconditioned group of an arc with `when` groups is not their entry-by-entry largest.
proc charT::default_not_worst {lib cell} {
    set out {}
    dict for {p pd} [dict get $lib cells $cell pins] {
        foreach kind {timing internal_power} {
            set by {}
            foreach g [dict get $pd $kind] { dict lappend by [dict get $g attrs related_pin] $g }
            dict for {rel gs} $by {
                set whens [lmap g $gs {expr {[liberty::when_of $g] ne "" ? $g : [continue]}}]
                set defs [lmap g $gs {expr {[liberty::when_of $g] eq "" ? $g : [continue]}}]
                if {![llength $whens]} continue
                if {[llength $defs] != 1} { lappend out "$p $kind $rel: [llength $defs] unconditioned groups"; continue }
                dict for {name t} [dict get [lindex $defs 0] tables] {
                    set want [dict get [charT::table_max [lmap g $whens {dict get $g tables $name}]] values]
                    foreach rd [dict get $t values] rw $want {
                        foreach a $rd b $rw {
                            if {abs($a - $b) > 1e-6 * abs($b) + 1e-9} { lappend out "$p $kind $rel $name: $a, the largest state $b"; break }
                        }
                    }
                }
            }
        }
    }
    return $out
}

charT::test char_kit_timing {
    # delay and transition of every group against the kit's at the loaded points (tolerances above)
    variable ::charT::kit_cells
    foreach cell $kit_cells {
        set l [liberty::read [charT::kitchar $cell]]
        set diffs [charT::kit_compare $cell $l timing 0.05 0.10]
        check {[llength $diffs] == 0} "$cell timing against the kit:\n  [join $diffs "\n  "]"
    }
}

charT::test char_kit_power {
    # internal power against the kit's at the loaded points: nand2_2 per edge and its rise/fall
    # split within 15 %; a21oi_1 and xor2_1 within the 40 % bound
    set cell sg13g2_nand2_2
    set l [liberty::read [charT::kitchar $cell]]
    set diffs [charT::kit_compare $cell $l internal_power 0.15 0.15]
    check {[llength $diffs] == 0} "$cell power against the kit:\n  [join $diffs "\n  "]"
    set k [charT::kitlib $cell]
    foreach rel {A B} {
        set ours [liberty::arc $l $cell Y $rel internal_power]
        set kit [liberty::arc $k $cell Y $rel internal_power]
        set share {}
        foreach who {ours kit} {
            set r [dict get [set $who] tables rise_power]
            set f [dict get [set $who] tables fall_power]
            dict set share $who [dict replace $r values [lmap rr [dict get $r values] rf [dict get $f values] {
                lmap a $rr b $rf { expr {$a / ($a + $b)} } }]]
        }
        set kr [dict get $share kit]
        # the kit's share on our sub-grid's index points
        set diffs [charT::against_kit "$cell $rel rise share" [dict get $share ours] $kr 0.15]
        check {[llength $diffs] == 0} "$cell rise/fall split against the kit:\n  [join $diffs "\n  "]"
        puts [format "  %s %s rise share of rise+fall: worst %+.1f%% against the kit" $cell $rel [expr {100 * [charT::worst_error [dict get $share ours] $kr]}]]
    }
    foreach cell {sg13g2_a21oi_1 sg13g2_xor2_1} {
        set l [liberty::read [charT::kitchar $cell]]
        set diffs [charT::kit_compare $cell $l internal_power 0.40 0.40]
        check {[llength $diffs] == 0} "$cell power against the kit (40 % bound):\n  [join $diffs "\n  "]"
    }
}

charT::test char_kit_tolerance_gates {
    # the gate of the kit comparisons at its limit: a table entry at 1 - 1e-6 of the tolerance
    # passes, one 0.1 % past it fails, on each side, for each tolerance used (5, 10, 15, 40 %); the
    # columns below load index 3 are never judged
    set kt [dict create index_1 {0.1 0.2} index_2 {0.001 0.0468 0.078} values {{0.2 0.3 0.35} {0.4 0.5 0.55}}]
    foreach tol {0.05 0.10 0.15 0.40} {
        foreach {f expect} [list [expr {1 + $tol * (1 - 1e-6)}] pass [expr {1 - $tol * (1 - 1e-6)}] pass \
                                 [expr {1 + $tol + 0.001}] fail [expr {1 - $tol - 0.001}] fail] {
            set ours [dict replace $kt values [list {0.2 0.3 0.35} [list 0.4 0.5 [expr {0.55 * $f}]]]]
            set n [llength [charT::against_kit t $ours $kt $tol]]
            check {($expect eq "pass") == ($n == 0)} "tolerance $tol, factor $f should $expect"
        }
        set ours [dict replace $kt values {{9.9 9.9 0.35} {0.4 9.9 0.55}}]
        check {[llength [charT::against_kit t $ours $kt $tol]] == 0} "tolerance $tol: the unloaded column was judged"
    }
}

charT::test char_kit_verilog_icarus {
    # the Verilog model written from the Liberty of kit cells by our char (not committed): -check
    # and specify_check pass; a state's delay +2 ps, a negated condition and a missing ifnone path fail; Icarus
    # gives each state's delay and, with a side input at x, the worst-case (ifnone) delay
    foreach cell {sg13g2_a21oi_1 sg13g2_xor2_1} {
        set lib [charT::kitchar $cell]
        set d [rundir char_kit_verilog_$cell]
        set v $d/$cell.v
        sh tclsh [file join $::top scripts verilog.tcl] $cell -lib $lib -out $v
        check {[llength [verilog::check $cell $v $lib]] == 0} "$cell: [verilog::check $cell $v $lib]"
        check {[llength [spec::differences $cell [slurp $v] $lib]] == 0} "$cell (specify_check): [spec::differences $cell [slurp $v] $lib]"
        set text [slurp $v]
        check {[regexp -line {^\s*if \(.*\) \(\w+ => \w+\) = \(([0-9.]+), ([0-9.]+)\);} $text line r f]} "$cell: no if path"
        check {[regexp -line {^\s*ifnone \(\w+ => \w+\)} $text]} "$cell: no ifnone path"
        regexp -line {^\s*if \((.*)\) \(} $line -> cond
        foreach {what from to} [list \
            "if path +2 ps" $line [string map [list "($r, $f)" "([format %.3f [expr {$r + 0.002}]], $f)"] $line] \
            "condition negated" $line [string map [list "if ($cond)" "if (~$cond)"] $line] \
            "ifnone commented out" "ifnone (" "// ifnone ("] {
            set t [string map [list $from $to] $text]
            check {$t ne $text} "$cell: damage '$what' made no change"
            spit $d/bad.v $t
            check {[llength [verilog::check $cell $d/bad.v $lib]] > 0} "$cell: damaged Verilog ($what) not caught"
            check {[llength [spec::differences $cell $t $lib]] > 0} "$cell: damaged Verilog ($what) not caught by specify_check"
        }
        set n [charT::icarus $cell $lib $v $d]
        puts "  $cell: Icarus matched $n edges"
    }
}

charT::test char_liberty_header_commit {
    # every committed Liberty names, in its header, a commit of this repository at which the
    # Liberty's inputs (char::inputs) equal the working tree's (git diff --quiet COMMIT -- inputs).
    # Damaged headers fail: a commit that does not exist, an old commit whose inputs differ, the
    # mark of uncommitted inputs, no commit at all. An untracked input counts as uncommitted.
    set libs [glob -nocomplain -directory [file join $::top lib] */*.lib]
    check {[llength $libs] > 0} "no committed Liberty"
    foreach f $libs {
        set cell [file rootname [file tail $f]]
        regexp {\n\s*inputs\s+as at git ([0-9a-f]+)} [slurp $f] -> c
        check {[info exists c]} "[file tail [file dirname $f]]/$cell.lib names no commit of its inputs"
        lassign [sh_status git -C $::top cat-file -e $c^{commit}] code
        check {$code == 0} "$f: commit $c does not exist"
        lassign [sh_status git -C $::top diff --quiet $c -- {*}[char::inputs $cell]] code
        check {$code == 0} "$f: the inputs at $c differ from the current ones"
        check {[llength [char::check_inputs $::top $f $cell]] == 0} "$f: [char::check_inputs $::top $f $cell]"
        unset c
    }
    set f [lindex $libs 0]
    set cell [file rootname [file tail $f]]
    set text [slurp $f]
    set d [rundir char_header_commit]
    regexp {\n\s*inputs\s+as at git ([0-9a-f]+)} $text -> c
    set root [string range [lindex [sh git -C $::top rev-list --max-parents=0 HEAD] 0] 0 11]
    foreach {what new} [list "no such commit" [string map [list "as at git $c" "as at git 0123456789ab"] $text] \
                             "an old commit" [string map [list "as at git $c" "as at git $root"] $text] \
                             "uncommitted" [string map [list "(their last commit)" "WITH UNCOMMITTED CHANGES in x"] $text] \
                             "no commit named" [string map [list "as at git $c" "as of today"] $text]] {
        check {$new ne $text} "$what: no change made"
        spit $d/bad.lib $new
        check {[llength [char::check_inputs $::top $d/bad.lib $cell]] > 0} "header with $what was not refused"
        lassign [sh_status tclsh [file join $::top scripts char.tcl] -check-inputs $d/bad.lib $cell] code out
        check {$code == 1} "char.tcl -check-inputs on a header with $what: $code $out"
    }
    spit $d/untracked.txt x
    set p [dict get [char::provenance $::top [list scripts/char.tcl [file join build tests char_header_commit untracked.txt]]] dirty]
    check {$p eq [list [file join build tests char_header_commit untracked.txt]]} "an untracked input not seen as uncommitted: $p"
}

# --- the supply pins: scripts/supply_check.tcl, written apart from char.tcl and liberty.tcl ---
# (issue 26: a writer that typed VDD as ground and VSS as power passed every test)
proc charT::cdl {cell} { return [file join $::top netlist $cell.cdl] }

# The damaged copy TEXT of CELL's committed CORNER file (COMMITTED, its text) fails supply_check
# with a line naming each of WANTS (glob patterns), every line naming the cell and the file. The
# copy lies in DIR/exg_CORNER/, so that its folder names its corner as lib/'s do. WHAT names the damage.
proc charT::supply_fails {cell corner dir what text committed wants} {
    check {$text ne $committed} "$cell $corner, $what: the edit changed nothing"
    set f [file join $dir exg_$corner $cell.lib]
    file mkdir [file dirname $f]
    spit $f $text
    set diffs [supply::differences $cell [charT::cdl $cell] $f]
    check {[llength $diffs]} "$cell $corner, $what: supply_check passed it"
    foreach w $wants {
        check {[lsearch -glob $diffs "*$w*"] >= 0} "$cell $corner, $what: no line naming '$w':\n[join $diffs \n]"
    }
    foreach line $diffs {
        check {[string first "$cell ($f): " $line] == 0} "$cell $corner, $what: a line naming not the cell and the file: $line"
    }
}

charT::test char_liberty_supply_committed {
    # every committed Liberty file of every cell (lib/exg_*/, fillers too) passes supply_check
    # against the cell's CDL: pg_pins VDD primary_power at the corner's supply, VSS primary_ground
    # at 0 V, every signal pin related to them; each cell has its CI corners' files at least
    set n 0
    foreach f [lsort [glob -directory [file join $::top lib] exg_*/*.lib]] {
        set cell [file rootname [file tail $f]]
        set diffs [supply::differences $cell [charT::cdl $cell] $f]
        check {![llength $diffs]} "$f:\n[join $diffs \n]"
        incr n
    }
    foreach cell [exg::cells] {
        foreach corner $charT::corners {
            check {[file exists [charT::lib $corner $cell]]} "no lib/exg_$corner/$cell.lib"
        }
    }
    puts "  $n committed Liberty files pass supply_check"
}

charT::test char_liberty_supply_fixture {
    # the case of issue 26 (tests/fixtures/c-liberty-pg): exg_inv_2's tt file with the two pg_types
    # swapped, every figure the committed one's, fails naming the cell, VDD and VSS; the committed
    # file passes
    set committed [charT::lib tt exg_inv_2]
    check {![llength [supply::differences exg_inv_2 [charT::cdl exg_inv_2] $committed]]} "the committed $committed fails"
    set f [file join $::top tests fixtures c-liberty-pg exg_inv_2_pg_swapped.lib]
    set diffs [supply::differences exg_inv_2 [charT::cdl exg_inv_2] $f]
    foreach w {"pg_pin VDD is primary_ground, but VDD is at 1.2 V*primary_power"
               "pg_pin VSS is primary_power, but VSS is at 0 V*primary_ground"} {
        check {[lsearch -glob $diffs "exg_inv_2 (*): $w"] >= 0} "the fixture: no line '$w':\n[join $diffs \n]"
    }
}

# Damaged copies of each cell's committed files, each failing by the pin it damages.
foreach cell [exg::cells] {
    charT::test char_liberty_supply_damaged_$cell [list apply {{cell} {
        set d [rundir char_liberty_supply_$cell]
        set cdl [charT::cdl $cell]
        foreach corner $charT::corners {
            check {![llength [supply::differences $cell $cdl [charT::lib $corner $cell]]]} "the committed lib/exg_$corner/$cell.lib fails"
        }
        set tt [slurp [charT::lib tt $cell]]
        set ss [slurp [charT::lib ss $cell]]
        set pg_vdd "pg_pin (VDD) \{\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    \}"
        set pg_vss "pg_pin (VSS) \{\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    \}"
        check {[string first $pg_vdd $tt] >= 0 && [string first $pg_vss $tt] >= 0} "$cell: the committed pg_pin groups are not as this test edits them"
        set damages [list \
            "the pg_types swapped" \
                [string map {"pg_type : primary_power;" "pg_type : primary_ground;" "pg_type : primary_ground;" "pg_type : primary_power;"} $tt] \
                {"pg_pin VDD is primary_ground, but VDD is at 1.2 V" "pg_pin VSS is primary_power, but VSS is at 0 V"} \
            "voltage_map (VDD, 0)" [string map {"voltage_map (VDD, 1.2);" "voltage_map (VDD, 0);"} $tt] \
                {"pg_pin VDD is primary_power, but VDD is at 0 V" "no voltage_map name at 1.2 V"} \
            "VDD's voltage_name naming no voltage_map" [string map [list $pg_vdd [string map {{"VDD"} {"VDDA"}} $pg_vdd]] $tt] \
                {"pg_pin VDD has voltage_name VDDA, which is no voltage_map name"} \
            "pg_pin VSS missing" [string map [list $pg_vss ""] $tt] {"no pg_pin VSS, a supply port of the CDL"} \
            "an extra pg_pin VDDB" [string map [list $pg_vss "$pg_vss\n    [string map {(VDD) (VDDB)} $pg_vdd]"] $tt] \
                {"pg_pin VDDB is not a supply port of the CDL"} \
            ]
        foreach {what text wants} $damages { charT::supply_fails $cell tt $d $what $text $tt $wants }
        # an ss file at tt's supply, every voltage in it moved together: only the corner's supply
        # (scripts/library.tcl) tells it
        set vss [dict get [exg::corner ss] vdd]
        set vtt [expr {[dict get [exg::corner tt] vdd] + 0}]
        set n [regsub -all "\\m(nom_voltage : |voltage : |voltage_map \\(VDD, )[string map {. \\.} [expr {$vss + 0}]]\\M" $ss "\\1$vtt" at_tt]
        check {$n == 3} "$cell: $n of ss's 3 supply voltages (nom_voltage, voltage_map, operating_conditions) moved"
        charT::supply_fails $cell ss $d "nom_voltage $vtt, not ss's" $at_tt $ss [list "nom_voltage $vtt is not the supply of corner ss, $vss V"]
        if {[exg::is_filler $cell]} return
        # a signal pin's supplies: the first pin group's related pins swapped; its power pin named VDDX
        regexp {\n\s*pin \((\w+)\)} $tt -> pin
        set span [lib_pin_span $tt $cell $pin]
        set body [string range $tt {*}$span]
        set rel {related_power_pin : "VDD";}
        set gnd {related_ground_pin : "VSS";}
        foreach {what new wants} [list \
                "$pin's related pins swapped" [string map [list $rel {related_power_pin : "VSS";} $gnd {related_ground_pin : "VDD";}] $body] \
                    [list "pin $pin has related_power_pin VSS, but the primary_power pg_pin is VDD" \
                          "pin $pin has related_ground_pin VDD, but the primary_ground pg_pin is VSS"] \
                "$pin's related_power_pin VDDX" [string map [list $rel {related_power_pin : "VDDX";}] $body] \
                    [list "pin $pin has related_power_pin VDDX, which is no pg_pin of the cell"]] {
            charT::supply_fails $cell tt $d $what [string replace $tt {*}$span $new] $tt $wants
        }
    }} $cell]
}

charT::test char_liberty_supply_command {
    # the command line: exit 0 and PASS on every committed file of a cell, 1 and FAIL naming the
    # file on a damaged one among them, 2 on a usage error
    set sc [file join $::top scripts supply_check.tcl]
    foreach cell [exg::cells] {
        set libs [lsort [glob -directory [file join $::top lib] exg_*/$cell.lib]]
        lassign [sh_status tclsh $sc $cell [charT::cdl $cell] {*}$libs] code out
        check {$code == 0 && [string match "*supply check $cell: PASS*" $out]} "$cell's committed files: exit $code\n$out"
    }
    set d [rundir char_liberty_supply_command]
    file mkdir $d/exg_tt
    spit $d/exg_tt/exg_nand2_2.lib [string map {{related_ground_pin : "VSS";} {related_ground_pin : "VDD";}} [slurp [charT::lib tt exg_nand2_2]]]
    lassign [sh_status tclsh $sc exg_nand2_2 [charT::cdl exg_nand2_2] [charT::lib ss exg_nand2_2] $d/exg_tt/exg_nand2_2.lib] code out
    check {$code == 1 && [string match "*supply check exg_nand2_2: FAIL*" $out]
           && [string match "*exg_nand2_2 ($d/exg_tt/exg_nand2_2.lib): pin * has related_ground_pin VDD*" $out]} "a damaged file: exit $code\n$out"
    check {[string first "exg_nand2_2 ([charT::lib ss exg_nand2_2])" $out] < 0} "the committed ss file named as failing:\n$out"
    # a run folder as the main job's char step leaves it (build/char/<cell>_<corner>/): the corner
    # is the library's name
    file mkdir $d/exg_nand2_2_tt
    file copy -force [charT::lib tt exg_nand2_2] $d/exg_nand2_2_tt/exg_nand2_2.lib
    lassign [sh_status tclsh $sc exg_nand2_2 [charT::cdl exg_nand2_2] $d/exg_nand2_2_tt/exg_nand2_2.lib] code out
    check {$code == 0 && [string match "*supply check exg_nand2_2: PASS*" $out]} "the committed tt file in a run folder: exit $code\n$out"
    lassign [sh_status tclsh $sc exg_nand2_2 [charT::cdl exg_nand2_2]] code out
    check {$code == 2 && [string match "*usage*" $out]} "no Liberty file: exit $code\n$out"
}
