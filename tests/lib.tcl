# lib.tcl -- the little test harness that tests/run.tcl and every tests/test_*.tcl use.
#
#   test NAME BODY      register a test; BODY passes by returning, fails by `error`
#   sh CMD...           run a command (no shell), return its stdout+stderr; error on exit != 0
#   sh_status CMD...    run a command, return {exit_code output}
#   make_ok ARGS...     `make ARGS` in the repo; error with the tail of its output on failure
#   rundir NAME         a fresh folder build/tests/NAME (one run folder per test)
#   near A B REL ABS    true when |A-B| <= max(REL*|B|, ABS)
#   check COND MSG      error MSG unless COND (an expr) holds
#   slurp FILE, spit FILE DATA
#   brace_end TEXT FROM  index of the "}" closing the group whose "{" is the first at or after FROM
#   lib_spans TEXT SPAN RE, lib_cell_span TEXT CELL, lib_pin_span TEXT CELL PIN
#                       Liberty text surgery: {start end} of the groups whose head matches RE inside
#                       SPAN (brace matching), of a cell's group, of a pin's group
#   tsv_rows FILE       a tab-separated file with a header line as a list of dicts (# lines skipped)
#   session_signoff_ok CELL STEP, drc_main_report   what this session's main job made and passed
#   md_tables TEXT      the markdown tables of a page: {header rows}, each row {line cells}
#   datasheet_ratio_fails PAGE TEXT
#                       every "ours / kit" cell of a datasheet (doc/<cell>.md) against the two
#                       figures of its row; the list of failures, each naming page, line, row, column
#   datasheet_figure CELL   a datasheet figure as {value half_unit}, "" when it is no number
#   datasheet_ratio_cells TEXT, datasheet_ratio_map TEXT CMD, datasheet_inverted TEXT,
#   datasheet_ratio_caught PAGE TEXT DAMAGED
#                       the "ours / kit" cells; damaged copies of a page (each ratio [CMD line cells
#                       col]; written kit / ours); a damaged copy fails where it was damaged
#   exg::cells, exg::cell NAME, exg::corner NAME   from scripts/library.tcl
set ::top [file dirname [file dirname [file normalize [info script]]]]
# the library's cells and corners (exg::cells, exg::cell, exg::corner, exg::states)
source [file join $::top scripts library.tcl]
# kit::path, kit::kpy (the project's KLayout Python scripts run in $PYTHON_EXE's klayout module)
source [file join $::top scripts kit.tcl]
set ::tests {}

proc test {name body} { lappend ::tests $name $body }

proc sh {args} {
    lassign [sh_status {*}$args] code out
    if {$code != 0} {
        error "command failed ($code): [join $args { }]\n[tail $out 25]"
    }
    return $out
}

proc sh_status {args} {
    set code [catch {exec {*}$args 2>@1} out opts]
    if {$code == 0} { return [list 0 $out] }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
    return [list 1 $out]
}

proc make_ok {args} { return [sh make -C $::top --no-print-directory {*}$args] }

proc tail {text n} { return [join [lrange [split $text \n] end-[expr {$n-1}] end] \n] }

proc rundir {name} {
    set d [file join $::top build tests $name]
    file delete -force $d
    file mkdir $d
    return $d
}

proc near {a b rel abs} {
    return [expr {abs($a - $b) <= max($rel * abs($b), $abs)}]
}

proc check {cond msg} {
    if {![uplevel 1 [list expr $cond]]} { error $msg }
}

proc brace_end {text from} {
    set i [string first "\{" $text $from]
    set depth 1
    while {$depth > 0} {
        set a [string first "\{" $text [expr {$i + 1}]]
        set b [string first "\}" $text [expr {$i + 1}]]
        if {$a >= 0 && $a < $b} { incr depth; set i $a } else { incr depth -1; set i $b }
    }
    return $i
}

proc slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }
proc spit {f data} { set h [open $f w]; puts -nonewline $h $data; close $h }

# The main job (make signoff, tests/test_01_signoff.tcl) ran in this test session and passed STEP
# for CELL: what that step made under build/ is this session's and is not made again. The session
# starts when tests/run.tcl starts (EXG_TEST_T0, inherited by its workers).
proc session_signoff_ok {cell step} {
    if {![info exists ::env(EXG_TEST_T0)]} { return 0 }
    set log [file join $::top build signoff $cell.log]
    if {![file exists $log] || [file mtime $log] < $::env(EXG_TEST_T0)} { return 0 }
    return [regexp -line "^==== step [string map {+ {\+}} $step]: ok " [slurp $log]]
}

# The main job's library DRC of this session (make drc: every cell, one run of each deck, a verdict
# line "DRC <cell>: PASS" per cell), when it passed; "" otherwise.
proc drc_main_report {} {
    set f [file join $::top build drc library drc_report.txt]
    if {[session_signoff_ok drc drc] && [file exists $f]} { return [slurp $f] }
    return ""
}

proc lib_spans {text span re} {
    lassign $span s e
    set out {}
    foreach m [regexp -all -indices -inline $re [string range $text $s $e]] {
        set gs [expr {$s + [lindex $m 0]}]
        lappend out [list $gs [brace_end $text $gs]]
    }
    return $out
}
proc lib_cell_span {text cell} {
    return [lindex [lib_spans $text [list 0 [string length $text]] "\\mcell\\s*\\(\\s*\"?$cell\"?\\s*\\)"] 0]
}
proc lib_pin_span {text cell pin} {
    return [lindex [lib_spans $text [lib_cell_span $text $cell] "\\mpin\\s*\\(\\s*\"?$pin\"?\\s*\\)"] 0]
}

proc tsv_rows {tsv} {
    set head {}
    set out {}
    foreach line [split [slurp $tsv] \n] {
        if {$line eq "" || [string match #* $line]} continue
        set f [split $line \t]
        if {$head eq ""} { set head $f; continue }
        set r {}
        foreach h $head v $f { dict set r $h $v }
        lappend out $r
    }
    return $out
}

# ---- the datasheets' "ours / kit" columns -----------------------------------------------------------
# Written apart from scripts/datasheet.tcl (its `ratio`): the page is read as markdown only, so that a
# writer printing kit / ours, or one wrong ratio, fails whatever the writer's code says.

proc md_tables {text} {
    set tables {}
    set table ""
    set i -1
    foreach line [split $text \n] {
        incr i
        set l [string trim $line]
        if {![string match |*| $l]} {
            if {$table ne ""} { lappend tables $table ; set table "" }
            continue
        }
        set cells [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
        if {$table eq ""} { set table [list $cells {}] ; continue }
        if {[regexp {^\|(\s*:?-+:?\s*\|)+$} $l]} continue
        lset table 1 end+1 [list $i $cells]
    }
    if {$table ne ""} { lappend tables $table }
    return $tables
}

# The value is the cell's first number ("17 / 17", drawn / minimum sites: 17); half_unit is half a unit
# in its last printed decimal, what its rounding may have moved it by. A whole number is a count
# (sites) and exact. A cell of any other form ("8.160 x 7.560", "-", text) is no figure.
proc datasheet_figure {cell} {
    set num {[-+]?[0-9]+(?:\.([0-9]+))?}
    if {![regexp "^($num)(?: / $num)?\$" $cell -> v dec]} { return "" }
    return [list $v [expr {$dec eq "" ? 0.0 : 0.5 * 10.0 ** -[string length $dec]}]]
}

proc datasheet_ratio_fails {page text} {
    set fails {}
    set columns 0
    foreach table [md_tables $text] {
        lassign $table head rows
        set ratio_cols [lsearch -all -exact $head "ours / kit"]
        if {![llength $ratio_cols]} continue
        # a row is named by its cells left of the first ours column (label; arc, figure, corner; ...)
        set nlabel [expr {max(1, [lindex $ratio_cols 0] - 2)}]
        foreach rc $ratio_cols {
            incr columns
            set oh [lindex $head $rc-2] ; set kh [lindex $head $rc-1]
            set col "column [expr {$rc + 1}] \"ours / kit\" ($oh / $kh)"
            if {$rc < 2 || ![regexp {^(ours\M|(Qcrit )?exg_)} $oh] || ![regexp {^(kit\M|(Qcrit )?sg13g2_)} $kh]} {
                lappend fails "$page: $col: the two columns left of it are not ours and the kit's"
                continue
            }
            set numeric 0
            foreach r $rows {
                lassign $r line cells
                set at "$page line [expr {$line + 1}], row \"[join [lrange $cells 0 $nlabel-1] {, }]\", $col"
                if {[llength $cells] != [llength $head]} {
                    lappend fails "$at: [llength $cells] cells under a header of [llength $head]"
                    continue
                }
                set p [lindex $cells $rc]
                set a [datasheet_figure [lindex $cells $rc-2]]
                set b [datasheet_figure [lindex $cells $rc-1]]
                if {$a eq "" || $b eq ""} {
                    # no ratio of a figure that is no number (size, a tie count beside the kit's "-")
                    if {$p ni {"" -}} { lappend fails "$at: '$p' beside a figure that is no number" }
                    continue
                }
                lassign $a av au
                lassign $b bv bu
                incr numeric
                if {$bv == 0} {
                    if {$p ne "-"} { lappend fails "$at: '$p', where the kit's figure is 0 ('-' wanted)" }
                    continue
                }
                set want [expr {double($av) / $bv}]
                set show "ours / kit = $av / $bv = [format %.3f $want]"
                if {![regexp {^-?[0-9]+\.[0-9]{2}$} $p]} {
                    lappend fails "$at: '$p' is no ratio to 2 decimals ($show)"
                    continue
                }
                # the page's own rounding (0.005) and what the printed figures' rounding allows:
                # |a/b| (ua/|a| + ub/|b|), written so that a = 0 is allowed
                set tol [expr {0.005 + $au / abs($bv) + abs($av) * $bu / ($bv * $bv) + 1e-9}]
                if {abs($p - $want) > $tol} { lappend fails "$at: $p, but $show" }
            }
            if {!$numeric} { lappend fails "$page: $col under \"[join $head { | }]\": no row of two figures" }
        }
    }
    if {!$columns} { lappend fails "$page: no \"ours / kit\" column" }
    return $fails
}

# The cells of every "ours / kit" column of TEXT: {line cells col}, line counting from 0, cells the
# row, col the ratio's index in it.
proc datasheet_ratio_cells {text} {
    set out {}
    foreach table [md_tables $text] {
        lassign $table head rows
        foreach rc [lsearch -all -exact $head "ours / kit"] {
            foreach r $rows { lappend out [list {*}$r $rc] }
        }
    }
    return $out
}

# For the damaged pages of the tests: TEXT with each cell of datasheet_ratio_cells replaced by
# [CMD line cells col] (cells: the row as the page has it).
proc datasheet_ratio_map {text cmd} {
    set lines [split $text \n]
    foreach c [datasheet_ratio_cells $text] {
        lassign $c line cells rc
        if {![info exists row($line)]} { set row($line) $cells }
        lset row($line) $rc [{*}$cmd $line $cells $rc]
    }
    foreach line [array names row] { lset lines $line "| [join $row($line) { | }] |" }
    return [join $lines \n]
}

# TEXT as a writer printing kit / ours would make it, from the page's own figures.
proc datasheet_inverted {text} {
    return [datasheet_ratio_map $text {apply {{line cells rc} {
        set a [datasheet_figure [lindex $cells $rc-2]]
        set b [datasheet_figure [lindex $cells $rc-1]]
        if {$a eq "" || $b eq "" || [lindex $a 0] == 0 || [lindex $b 0] == 0} { return [lindex $cells $rc] }
        return [format %.2f [expr {double([lindex $b 0]) / [lindex $a 0]}]]
    }}}]
}

# DAMAGED, a copy of the page TEXT with some ratios changed, must fail by datasheet_ratio_fails at
# the cells that changed only, and at every one that moved by 0.03 or more (past any rounding the
# two figures allow here) or to a value that is no number; errors otherwise. Returns the failures.
proc datasheet_ratio_caught {page text damaged} {
    set fails [datasheet_ratio_fails $page $damaged]
    set named {}
    foreach f $fails {
        if {[regexp {^\S+ line (\d+), row "[^"]*", column (\d+) } $f -> l c]} { lappend named "line $l column $c" }
    }
    set changed {}
    set must {}
    foreach a [datasheet_ratio_cells $text] b [datasheet_ratio_cells $damaged] {
        lassign $a line cells rc
        set was [lindex $cells $rc]
        set now [lindex $b 1 $rc]
        if {$was eq $now} continue
        set key "line [expr {$line + 1}] column [expr {$rc + 1}]"
        lappend changed $key
        if {![string is double -strict $was] || ![string is double -strict $now] || abs($now - $was) >= 0.03 - 1e-9} { lappend must $key }
    }
    if {![llength $changed]} { error "$page: the damage changed no ratio" }
    foreach k [lsort -unique $named] {
        if {$k ni $changed} { error "$page: a ratio not damaged is named ($k):\n[join $fails \n]" }
    }
    foreach k $must {
        if {$k ni $named} { error "$page: the damaged ratio at $k passed; failures:\n[join $fails \n]" }
    }
    if {![llength $fails]} { error "$page: the damaged page passed" }
    return $fails
}
