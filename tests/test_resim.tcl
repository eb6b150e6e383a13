# Independent re-simulation of the committed Liberty (scripts/resim.tcl, written apart from
# char.tcl): the bench itself against the kit's own Liberty on the kit twin, every entry type of
# lib/exg_<corner>/<cell>.lib against ngspice on the extracted netlist, the 5 % / 2 ps gate with
# cases just past its limit on each side, and damaged Liberty copies that must each be caught.
# One measurement per cell and corner (about 10 s) serves every comparison of that corner.
# The procs of resim.tcl (tolerances, cells.tsv) are sourced; the bench itself runs as a command.
source [file join $::top scripts resim.tcl]

namespace eval rs {
    variable cells [exg::cells]
    variable corners {tt ss}
    variable meas
    array set meas {}
}

# The bench's measurement of CELL at CORNER (once per suite run); returns the meas.dict path.
proc rs::meas {cell corner {kit 0}} {
    variable meas
    set key $cell,$corner,$kit
    if {![info exists meas($key)]} {
        if {!$kit} { make_ok [file join $::top build $cell cell.done] }
        set d [rundir resim_meas_${cell}_$corner[expr {$kit ? "_kit" : ""}]]
        sh tclsh $::top/scripts/resim.tcl measure $cell $corner -dir $d {*}[expr {$kit ? "-kit" : ""}]
        set meas($key) $d/meas.dict
    }
    return $meas($key)
}

proc rs::lib {cell corner} {
    set f [file join $::top lib exg_$corner $cell.lib]
    check {[file exists $f]} "no committed Liberty $f (make char C=$cell CORNER=$corner UPDATE=1)"
    return $f
}

# Run the comparison; return {exit_code output}.
proc rs::compare {cell corner meas lib args} {
    return [sh_status tclsh $::top/scripts/resim.tcl compare $cell $corner $meas $lib {*}$args]
}

# A damaged copy must fail, and fail on a row of KIND whose place matches WHERE (glob).
proc rs::caught {cell corner meas lib kind where what args} {
    lassign [compare $cell $corner $meas $lib {*}$args] code out
    check {$code != 0} "damaged copy ($what) passed:\n[tail $out 4]"
    set hit 0
    foreach line [split $out \n] {
        if {[regexp {^FAIL (\S+) +(.*?) +lib=} $line -> k w] && $k eq $kind && [string match $where [string trim $w]]} { set hit 1 }
    }
    check {$hit} "damaged copy ($what) failed, but not on $kind '$where':\n[join [lsearch -all -inline [split $out \n] FAIL*] \n]"
}

# ---------------------------------------------------------------------------------------------
# Liberty text surgery for the damaged copies. Spans are found by brace matching inside the cell,
# so one group (a pin, a timing arc, a table) can be changed and nothing else.

# End index of the group whose "{" is the first at or after FROM.
proc rs::group_end {text from} {
    set i [string first "\{" $text $from]
    set depth 1
    while {$depth > 0} {
        set a [string first "\{" $text [expr {$i + 1}]]
        set b [string first "\}" $text [expr {$i + 1}]]
        if {$a >= 0 && $a < $b} { incr depth; set i $a } else { incr depth -1; set i $b }
    }
    return $i
}

# Spans {start end} of the groups matching RE (a regexp for the group's head) inside SPAN.
proc rs::spans {text span re} {
    lassign $span s e
    set out {}
    foreach m [regexp -all -indices -inline $re [string range $text $s $e]] {
        set gs [expr {$s + [lindex $m 0]}]
        lappend out [list $gs [group_end $text $gs]]
    }
    return $out
}

proc rs::cell_span {text cell} {
    return [lindex [spans $text [list 0 [string length $text]] "\\mcell\\s*\\(\\s*\"?$cell\"?\\s*\\)"] 0]
}
proc rs::pin_span {text cell pin} {
    return [lindex [spans $text [cell_span $text $cell] "\\mpin\\s*\\(\\s*\"?$pin\"?\\s*\\)"] 0]
}
# the timing or internal_power group of PIN related to REL
proc rs::arc_span {text cell pin rel kind} {
    foreach sp [spans $text [pin_span $text $cell $pin] "\\m$kind\\s*\\(\[^)\]*\\)"] {
        if {[regexp "related_pin\\s*:\\s*\"?$rel\"?\\s*;" [string range $text {*}$sp]]} { return $sp }
    }
    error "no $kind group $rel -> $pin"
}
proc rs::table_span {text cell pin rel table} {
    set kind [expr {$table in {rise_power fall_power} ? "internal_power" : "timing"}]
    return [lindex [spans $text [arc_span $text $cell $pin $rel $kind] "\\m$table\\s*\\("] 0]
}

# The rows of the values() inside SPAN, and a way to write new ones back.
proc rs::values_of {text span} {
    set g [string range $text {*}$span]
    regexp {values\s*\((.*?)\)\s*;} $g -> body
    set rows {}
    foreach r [regexp -all -inline {"[^"]*"} $body] { lappend rows [regexp -all -inline {[-+0-9.eE]+} $r] }
    return $rows
}
proc rs::set_values {text span rows} {
    lassign $span s e
    set g [string range $text $s $e]
    set body [join [lmap r $rows {string cat "\"" [join [lmap x $r {format %.6g $x}] ", "] "\""}] ", \\\n"]
    regsub {values\s*\(.*?\)\s*;} $g "values ( \\\n$body \\\n);" g
    return [string replace $text $s $e $g]
}
proc rs::map_table {text cell pin rel table script} {
    set sp [table_span $text $cell $pin $rel $table]
    set rows [values_of $text $sp]
    set rows [apply [list rows $script] $rows]
    return [set_values $text $sp $rows]
}
proc rs::scale_rows {rows k} { return [lmap r $rows {lmap x $r {expr {$x * $k}}}] }

# Replace the value of simple attribute NAME inside SPAN (first one, at a word start).
proc rs::set_attr {text span name value} {
    lassign $span s e
    set g [string range $text $s $e]
    if {![regsub "(^|\[\\s;\])($name\\s*:\\s*)\"?\[^;\"\]*\"?\\s*;" $g "\\1\\2$value;" g]} { error "no $name" }
    return [string replace $text $s $e $g]
}
proc rs::get_attr {text span name} {
    regexp "(^|\[\\s;\])$name\\s*:\\s*\"?(\[^;\"\]*)\"?\\s*;" [string range $text {*}$span] -> - v
    return [string trim $v]
}
# Swap the whole groups of two tables (their names stay where they were: contents trade places).
proc rs::swap_tables {text cell pin rel t1 t2} {
    set a [table_span $text $cell $pin $rel $t1]
    set b [table_span $text $cell $pin $rel $t2]
    set ra [values_of $text $a]
    set rb [values_of $text $b]
    set text [set_values $text $a $rb]
    return [set_values $text [table_span $text $cell $pin $rel $t2] $ra]
}

# The cell's arcs (output, input, sense) as the measurement saw them.
proc rs::arcs {meas} {
    return [lmap a [dict get [slurp $meas] arcs] {list [dict get $a out] [dict get $a in] [dict get $a sense]}]
}

# ---------------------------------------------------------------------------------------------
# The bench itself, on the kit's twin against the kit's own Liberty (tt). The kit's schematic
# netlist has no layout parasitics, so at the unloaded column (1 fF) it is 6-10 % faster than the
# kit's Liberty (2-7 ps); from the second load on, delay and transition agree within the gate's
# 5 % / 2 ps (measured: 2.2 % and 4.2 %).
# Internal power in the kit's tables is noisy (not monotonic at large loads): reported, and held
# to 40 %; leakage per state and pin capacitance to their normal tolerances.
test resim_bench_on_kit_twin {
    foreach cell $rs::cells {
        set m [rs::meas $cell tt 1]
        lassign [rs::compare $cell tt $m [exec tclsh $::top/scripts/kit.tcl path libtt] -kit] code out
        set bad {}
        set worst_power 0.0
        foreach line [split $out \n] {
            if {![regexp {^(PASS|FAIL) (\S+)\s+(.*?)\s+lib=(\S+)\s+sim=(\S+)} $line -> st kind where lv sv]} continue
            if {$kind eq "power"} {
                set e [expr {abs($lv - $sv) / abs($sv)}]
                set worst_power [expr {max($worst_power, $e)}]
                if {$e > 0.40} { lappend bad $line }
                continue
            }
            # timing: the gate's 5 % / 2 ps from the second load on; the unloaded column reported only
            if {$kind in {delay transition}} {
                if {[regexp {\(\d,0\)} $where]} continue
                if {abs($lv - $sv) > max(0.05 * abs($sv), 0.002)} { lappend bad $line }
                continue
            }
            if {$st eq "FAIL"} { lappend bad $line }
        }
        puts "  $cell: kit Liberty vs bench on the kit schematic: worst power difference [format %.1f [expr {$worst_power * 100}]] %"
        puts "  [lindex [lsearch -all -inline [split $out \n] worst*] 0]"
        check {[llength $bad] == 0} "bench disagrees with the kit's Liberty on [dict get [resim::cell_row $cell] twin]:\n[join $bad \n]"
    }
}

foreach corner $rs::corners {
    # Every entry type of the committed Liberty against the bench (tolerances in resim.tcl).
    test resim_liberty_$corner [list apply {{corner} {
        foreach cell $rs::cells {
            set m [rs::meas $cell $corner]
            set lib [rs::lib $cell $corner]
            lassign [rs::compare $cell $corner $m $lib -report [file dirname $m]/report.txt] code out
            puts "  $cell $corner: [lindex [lsearch -all -inline [split $out \n] worst*] 0]"
            check {$code == 0} "$lib disagrees with the re-simulation:\n[join [lsearch -all -inline [split $out \n] FAIL*] \n]"
        }
    }} $corner]

    # The gate: delay and transition tables within 5 % or 2 ps, whichever is larger. A copy with
    # one point moved to 4.9 % (or 1.9 ps) off the re-simulated value passes; 5.1 % (2.1 ps) fails.
    test resim_gate_$corner [list apply {{corner} {
        foreach cell $rs::cells {
            set m [rs::meas $cell $corner]
            set lib [rs::lib $cell $corner]
            lassign [rs::compare $cell $corner $m $lib -gate] code out
            check {$code == 0} "gate fails on the committed $lib:\n[join [lsearch -all -inline [split $out \n] FAIL*] \n]"
            set d [rundir resim_gate_${cell}_$corner]
            set text [slurp $lib]
            set md [slurp $m]
            foreach a [dict get $md arcs] {
                set o [dict get $a out]
                set i [dict get $a in]
                foreach table {cell_rise cell_fall rise_transition fall_transition} {
                    set sim [dict get $a $table]
                    # a point where 5 % exceeds 2 ps (the largest value), and one where 2 ps
                    # exceeds 5 % (the smallest value, under 40 ps)
                    set big {0 0}; set small {0 0}
                    for {set r 0} {$r < [llength $sim]} {incr r} {
                        for {set c 0} {$c < [llength [lindex $sim $r]]} {incr c} {
                            set v [lindex $sim $r $c]
                            if {$v > [lindex $sim {*}$big]} { set big [list $r $c] }
                            if {$v < [lindex $sim {*}$small]} { set small [list $r $c] }
                        }
                    }
                    set sv [expr {[lindex $sim {*}$big] * 1e9}]
                    set ss [expr {[lindex $sim {*}$small] * 1e9}]
                    check {$sv * 0.05 > 0.002 && $ss * 0.05 < 0.002} "$table: no point on each side of 40 ps"
                    foreach {p val expect} [list \
                        $big [expr {$sv * 1.049}] pass $big [expr {$sv * 1.051}] fail \
                        $big [expr {$sv * 0.951}] pass $big [expr {$sv * 0.949}] fail \
                        $small [expr {$ss + 0.0019}] pass $small [expr {$ss + 0.0021}] fail \
                        $small [expr {$ss - 0.0019}] pass $small [expr {$ss - 0.0021}] fail] {
                        set f $d/${table}_[join $p _]_[format %.6g $val].lib
                        spit $f [rs::map_table $text $cell $o $i $table "lset rows [lindex $p 0] [lindex $p 1] $val; return \$rows"]
                        lassign [rs::compare $cell $corner $m $f -gate] code out
                        set ref [expr {$p eq $big ? $sv : $ss}]
                        set what "$o<-$i $table ($p) = [format %.6g $val] ns, re-simulated [format %.6g $ref] ns"
                        if {$expect eq "pass"} {
                            check {$code == 0} "gate failed at $what:\n[join [lsearch -all -inline [split $out \n] FAIL*] \n]"
                        } else {
                            check {$code != 0} "gate passed at $what"
                        }
                    }
                }
            }
        }
    }} $corner]

    # Damaged copies, each caught by the check of its own kind while the committed file passes.
    test resim_damage_$corner [list apply {{corner} {
        foreach cell $rs::cells {
            set m [rs::meas $cell $corner]
            set lib [rs::lib $cell $corner]
            set d [rundir resim_damage_${cell}_$corner]
            set text [slurp $lib]
            set n 0
            set notes {}
            foreach arc [rs::arcs $m] {
                lassign $arc o i sense
                set at "$o<-$i"
                # x2 and /2 of every table; its largest value written where the smallest belongs
                # and the smallest where the largest belongs (min for max)
                foreach {table kind} {cell_rise delay cell_fall delay rise_transition transition
                                      fall_transition transition rise_power power fall_power power} {
                    foreach {tag script} {
                        x2   {rs::scale_rows $rows 2.0}
                        div2 {rs::scale_rows $rows 0.5}
                        minformax {
                            set flat [concat {*}$rows]
                            lset rows end end [tcl::mathfunc::min {*}$flat]
                            return $rows
                        }
                        maxformin {
                            set flat [concat {*}$rows]
                            lset rows 0 0 [tcl::mathfunc::max {*}$flat]
                            return $rows
                        }
                    } {
                        set f $d/${table}_$tag.lib
                        spit $f [rs::map_table $text $cell $o $i $table $script]
                        rs::caught $cell $corner $m $f $kind "$at $table *" "$table $tag"
                        incr n
                    }
                }
                # rise and fall traded
                foreach {t1 t2 kind} {cell_rise cell_fall delay rise_transition fall_transition transition
                                      rise_power fall_power power} {
                    set f $d/swap_${t1}_$t2.lib
                    spit $f [rs::swap_tables $text $cell $o $i $t1 $t2]
                    rs::caught $cell $corner $m $f $kind "$at *" "$t1 <-> $t2"
                    incr n
                }
                # timing_sense flipped
                set sp [rs::arc_span $text $cell $o $i timing]
                set flip [dict get {negative_unate positive_unate positive_unate negative_unate non_unate negative_unate} $sense]
                set f $d/sense_flipped.lib
                spit $f [rs::set_attr $text $sp timing_sense $flip]
                rs::caught $cell $corner $m $f timing_sense $at "timing_sense $flip"
                incr n
                # limits from the wrong end of the table
                set t [dict get [lindex [dict get [slurp $m] arcs] 0] loads]
                set f $d/max_capacitance_min.lib
                spit $f [rs::set_attr $text [rs::pin_span $text $cell $o] max_capacitance [lindex $t 0]]
                rs::caught $cell $corner $m $f limit "$o max_capacitance" "max_capacitance = smallest load"
                set s [dict get [lindex [dict get [slurp $m] arcs] 0] slews]
                set f $d/max_transition_min.lib
                spit $f [rs::set_attr $text [rs::pin_span $text $cell $i] max_transition [lindex $s 0]]
                rs::caught $cell $corner $m $f limit "$i max_transition" "max_transition = smallest slew"
                incr n 2
            }
            # input capacitance: x2, /2 of each figure; the range written the wrong way round
            foreach i [lsort -unique [lmap a [rs::arcs $m] {lindex $a 1}]] {
                set sp [rs::pin_span $text $cell $i]
                foreach name {capacitance rise_capacitance fall_capacitance} {
                    set v [rs::get_attr $text $sp $name]
                    if {$v eq ""} continue
                    foreach k {2.0 0.5} {
                        set f $d/${i}_${name}_x$k.lib
                        spit $f [rs::set_attr $text $sp $name [expr {$v * $k}]]
                        rs::caught $cell $corner $m $f capacitance "$i $name" "$name x$k"
                        incr n
                    }
                }
                foreach e {rise fall} {
                    set g [string range $text {*}$sp]
                    if {[regexp "${e}_capacitance_range\\s*\\((\[^,\]+),(\[^)\]+)\\)" $g -> lo hi]} {
                        regsub "${e}_capacitance_range\\s*\\(\[^)\]+\\)" $g "${e}_capacitance_range ([string trim $hi], [string trim $lo])" g
                        set f $d/${i}_${e}_range_swapped.lib
                        spit $f [string replace $text {*}$sp $g]
                        rs::caught $cell $corner $m $f cap_range "$i ${e}_capacitance_range *" "${e}_capacitance_range (max, min)"
                        incr n
                    }
                }
                # rise <-> fall capacitance: caught only if they differ by more than twice the tolerance
                set r [rs::get_attr $text $sp rise_capacitance]
                set fa [rs::get_attr $text $sp fall_capacitance]
                if {$r ne "" && $fa ne ""} {
                    set diff [expr {abs($r - $fa) / (($r + $fa) / 2.0) * 100}]
                    set f $d/${i}_cap_rise_fall_swapped.lib
                    spit $f [rs::set_attr [rs::set_attr $text $sp rise_capacitance $fa] [rs::pin_span [rs::set_attr $text $sp rise_capacitance $fa] $cell $i] fall_capacitance $r]
                    lassign [rs::compare $cell $corner $m $f] code out
                    lappend notes "$i rise/fall capacitance differ by [format %.1f $diff] %: a swap is [expr {$code ? "caught" : "not caught"}]"
                    if {$diff >= 0.5} {
                        rs::caught $cell $corner $m $f cap_order "$i rise_capacitance / fall_capacitance" "rise/fall capacitance swapped"
                        incr n
                    }
                }
            }
            # leakage: each state x2 and /2, the states' values traded, cell_leakage_power x2
            set cs [rs::cell_span $text $cell]
            set lsp [rs::spans $text $cs {\mleakage_power\s*\(\s*\)}]
            set vals [lmap sp $lsp {rs::get_attr $text $sp value}]
            set k 0
            foreach sp $lsp v $vals {
                foreach mul {2.0 0.5} {
                    set f $d/leakage_${k}_x$mul.lib
                    spit $f [rs::set_attr $text $sp value [expr {$v * $mul}]]
                    rs::caught $cell $corner $m $f leakage "when *" "leakage state $k x$mul"
                    incr n
                }
                incr k
            }
            if {[llength $lsp] >= 2} {
                # trade the first and the last state's values (edit the later span first)
                set t2 [rs::set_attr $text [lindex $lsp end] value [lindex $vals 0]]
                set t2 [rs::set_attr $t2 [lindex $lsp 0] value [lindex $vals end]]
                set f $d/leakage_states_swapped.lib
                spit $f $t2
                rs::caught $cell $corner $m $f leakage "when *" "leakage states traded"
                incr n
            }
            set v [rs::get_attr $text $cs cell_leakage_power]
            set f $d/cell_leakage_x2.lib
            spit $f [rs::set_attr $text $cs cell_leakage_power [expr {$v * 2}]]
            rs::caught $cell $corner $m $f leakage cell_leakage_power "cell_leakage_power x2"
            incr n
            puts "  $cell $corner: $n damaged copies, each caught"
            foreach note $notes { puts "  $cell $corner: $note" }
        }
    }} $corner]
}

# Every tolerance of the full comparison has cases just past it on each side: one figure of each
# kind moved to 98 % of its allowed difference from the re-simulated value passes, to 102 % fails
# (both signs; the absolute floor where it is the larger at some point).

# The Liberty edit that writes VALUE into the figure a comparison row names.
proc rs::set_figure {text cell where value} {
    if {[regexp {^(\S+)<-(\S+) (\S+) \((\d+),(\d+)\)} $where -> o i table r c]} {
        return [map_table $text $cell $o $i $table "lset rows $r $c $value; return \$rows"]
    }
    if {[regexp {^(\S+) (rise|fall)_capacitance_range (min|max)$} $where -> i e end]} {
        set sp [pin_span $text $cell $i]
        set g [string range $text {*}$sp]
        regexp "${e}_capacitance_range\\s*\\((\[^,\]+),(\[^)\]+)\\)" $g -> lo hi
        if {$end eq "min"} { set lo $value } else { set hi $value }
        regsub "${e}_capacitance_range\\s*\\(\[^)\]+\\)" $g "${e}_capacitance_range ([string trim $lo], [string trim $hi])" g
        return [string replace $text {*}$sp $g]
    }
    if {[regexp {^(\S+) ((?:rise_|fall_)?capacitance)$} $where -> i name]} {
        return [set_attr $text [pin_span $text $cell $i] $name $value]
    }
    if {[regexp {^when (.*)$} $where -> st]} {
        set state {}
        foreach kv [split $st ,] { lassign [split $kv =] k v; dict set state $k $v }
        foreach sp [spans $text [cell_span $text $cell] {\mleakage_power\s*\(\s*\)}] {
            if {[liberty::fn_eval [get_attr $text $sp when] $state]} { return [set_attr $text $sp value $value] }
        }
    }
    if {$where eq "cell_leakage_power"} { return [set_attr $text [cell_span $text $cell] cell_leakage_power $value] }
    error "no edit for '$where'"
}

foreach corner $rs::corners {
    test resim_tolerance_edges_$corner [list apply {{corner} {
        foreach cell $rs::cells {
            set m [rs::meas $cell $corner]
            set lib [rs::lib $cell $corner]
            set text [slurp $lib]
            set d [rundir resim_edges_${cell}_$corner]
            lassign [rs::compare $cell $corner $m $lib] code out
            check {$code == 0} "the committed $lib does not pass; no edge cases without it"
            # per kind: the row with the largest value (the relative part binds) and, if the
            # absolute floor is the larger at the smallest value, that row too
            array unset big; array unset small
            foreach line [split $out \n] {
                if {![regexp {^PASS (\S+) +(.*?) +lib=(\S+) +sim=(\S+)} $line -> kind where lv sv]} continue
                if {![dict exists $resim::tol $kind] || $kind eq "index" || ![string is double -strict $sv]} continue
                set where [string trim $where]
                if {![info exists big($kind)] || $sv > [lindex $big($kind) 1]} { set big($kind) [list $where $sv] }
                if {![info exists small($kind)] || $sv < [lindex $small($kind) 1]} { set small($kind) [list $where $sv] }
            }
            set n 0
            foreach kind [lsort [array names big]] {
                set rel [dict get $resim::tol $kind rel]
                set abs [dict get $resim::tol $kind abs]
                set cases [list $big($kind) rel]
                lassign $small($kind) - sv
                if {$abs > $rel * abs($sv)} { lappend cases $small($kind) abs }
                foreach {row how} $cases {
                    lassign $row where sv
                    set lim [expr {$how eq "rel" ? $rel * abs($sv) : $abs}]
                    foreach {f expect} {0.98 pass 1.02 fail} {
                        foreach sign {1 -1} {
                            set val [format %.8g [expr {$sv + $sign * $f * $lim}]]
                            set file $d/[string map {" " _ < "" , _ ( "" ) "" = ""} $where]_$f$sign.lib
                            spit $file [rs::set_figure $text $cell $where $val]
                            lassign [rs::compare $cell $corner $m $file] code out
                            set what "$kind '$where' = $val against $sv (limit [format %.4g $lim], $how)"
                            # moving one capacitance edge alone may flip the rise/fall order, which
                            # cap_order reports; only the tolerance of this kind is probed here
                            set fails [lsearch -all -inline [split $out \n] FAIL*]
                            if {$kind eq "capacitance"} { set fails [lsearch -all -inline -not $fails "FAIL cap_order *"] }
                            if {$expect eq "pass"} {
                                check {[llength $fails] == 0} "failed at 98 % of the tolerance: $what\n[join $fails \n]"
                            } else {
                                check {$code != 0 && [llength [lsearch -all -inline $fails "FAIL $kind *"]] > 0} "passed at 102 % of the tolerance: $what"
                            }
                            incr n
                        }
                    }
                }
            }
            puts "  $cell $corner: $n edge cases ([join [lsort [array names big]] {, }]), each on its side"
        }
    }} $corner]
}
