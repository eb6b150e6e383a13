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
