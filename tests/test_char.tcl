# Characterisation: the Liberty files in lib/, the comparator, the Verilog models.
#
# Cells: every cell of netlist/cells.tsv (each needs a committed lib/exg_<corner>/<cell>.lib and
# verilog/<cell>.v). Corners in CI: tt, ss. Run folders: build/tests/char_*.
source [file join $::top scripts liberty.tcl]
source [file join $::top scripts libcompare.tcl]
source [file join $::top scripts verilog.tcl]
source [file join $::top scripts char.tcl]

namespace eval charT {
    variable corners {tt ss}
}

# Test bodies run in a scope of their own (run.tcl evaluates bodies at the global level).
proc charT::test {name body} { ::test $name [list apply [list {} $body]] }

proc charT::cells {} {
    set out {}
    foreach c [exg::cells] {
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

proc charT::lib {corner cell} { return [file join $::top lib exg_$corner $cell.lib] }

# The regenerated Liberty of CELL at CORNER: `make char` into a test run folder (it compares with
# lib/ itself and fails on a difference). Done once per test session.
proc charT::regen {corner cell} {
    variable done
    set d [file join $::top build tests char_regen_${corner}_$cell]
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
    check {[dict get [lindex $a 0] side] eq {A2 1 B1 0}} "a21oi side inputs of A1: $a"
    check {[dict get [lindex $a 2] side] eq {A1 0 A2 0}} "a21oi side inputs of B1: $a"
    set a [char::arcs {A B} {X {A&B}}]
    check {[lsort -unique [lmap x $a {dict get $x sense}]] eq "positive_unate"} "and2: $a"
    set code [catch {char::arcs {A B} {X {A^B}}} msg]
    check {$code && [string match *non_unate* $msg]} "xor must be refused: $msg"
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
            foreach want [list "scripts/char.tcl (git " "ngspice-" "cornerMOSlv.lib [dict get $c model], [char::num [dict get $c vdd]] V, [dict get $c temp] C" \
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
            dict for {p pin} $pins {
                foreach t [dict get $pin timing] {
                    lappend s "report_dcalc -from \[get_pins u0/[dict get $t attrs related_pin]\] -to \[get_pins u0/$p\] -digits 7"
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
                set wd [liberty::lookup [liberty::table $l $cell $o $in cell_$edge] 0.05 0.03]
                set ws [liberty::lookup [liberty::table $l $cell $o $in ${edge}_transition] 0.05 0.03]
                check {abs($dly - $wd) < 1e-6 && abs($slw - $ws) < 1e-6} "$cell $corner $head: STA $dly/$slw, tables $wd/$ws"
                set sense [expr {[dict get [liberty::arc $l $cell $o $in] attrs timing_sense] eq "negative_unate"}]
                check {($ie ne $oe) == $sense} "$cell $corner: STA arc $head against the timing_sense"
                incr checked
            }
            check {$checked == 2 * [llength [dict get $pins [lindex [dict keys [dict filter $pins script {k v} {expr {[dict get $v attrs direction] eq "output"}}]] 0] timing]]} \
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
            set inputs [dict keys [dict filter $pins script {k v} {expr {[dict get $v attrs direction] eq "input"}}]]
            set outputs [dict keys [dict filter $pins script {k v} {expr {[dict get $v attrs direction] eq "output"}}]]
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

charT::test char_verilog_icarus {
    # Icarus (-gspecify) runs the model: each arc's output changes by the function, the specify
    # delay after the input edge (rise and fall, to the picosecond)
    foreach cell [charT::cells] {
        set lib [liberty::read [charT::lib tt $cell]]
        set dl [verilog::delays $lib $cell]
        set inputs [dict get $dl inputs]
        set outputs [dict get $dl outputs]
        set d [rundir char_icarus_$cell]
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
            set a [lsearch -inline -regexp [dict get $dl arcs] "in $in out $o "]
            foreach {p v} [dict get $arc side] { lappend tb "    $p = 1'b$v;" }
            foreach edge {1 0} {
                # the pin sits at the other level for 5 ns, then makes its edge at t + 5 ns
                lappend tb "    $in = 1'b[expr {1 - $edge}];" "    #5;" "    te = \$realtime;" "    $in = 1'b$edge;"
                set ov [liberty::fn_eval [dict get $outputs $o] [concat [dict get $arc side] [list $in $edge]]]
                set dly [dict get $a [expr {$ov ? "rise" : "fall"}]]
                lappend tb "    @($o); \$display(\"ARC $in $edge $o %b %0.0f\", $o, (\$realtime - te) * 1000);" "    #5;"
                lappend expect [list $in $edge $o $ov [expr {round($dly * 1000)}]]
            }
        }
        lappend tb "    \$finish;" "  end" "endmodule"
        spit $d/tb.v [join $tb \n]\n
        sh iverilog -gspecify -o $d/sim $d/tb.v [file join $::top verilog $cell.v]
        set out [sh vvp -n $d/sim]
        set got [lmap {- a b c e f} [regexp -all -inline -line {^ARC (\S+) (\d) (\S+) (\d) (\d+)$} $out] {list $a $b $c $e $f}]
        check {$got eq $expect} "$cell: Icarus gave $got, expected $expect"
    }
}
