# run.tcl -- run the test suite: tclsh tests/run.tcl ?-j N? ?GLOB?
#
# Sources every tests/test_*.tcl, runs the tests whose names match GLOB (default: all) in file
# order, prints the unmet list (tests/unmet.tsv) and ends with the line "N passed, N failed".
#
# -j N (default: the cores this process may run on, as make signoff counts them): the files that
# build what the others read (test_00_kit, test_01_signoff: the main job) run first, alone; the
# other files then run in N worker processes side by side, whole files to a worker (a file's tests
# share what they measure), balanced by the stated cost of each file (run_cost below). Each worker's
# output goes to build/tests/run_worker_<k>.log and is printed after the workers end, in order.
# -j 1 runs everything in this process, in file order.
#   tclsh tests/run.tcl -files F1,F2 ?GLOB?   (a worker) the tests of those files only
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# the session's start, for tests that take what the main job made in this session (session_signoff_ok)
if {![info exists ::env(EXG_TEST_T0)]} { set ::env(EXG_TEST_T0) [clock seconds] }
set jobs ""
set files ""
set args $argv
while {[llength $args] && [string match -* [lindex $args 0]]} {
    set args [lassign $args opt val]
    switch -- $opt {
        -j { set jobs $val }
        -files { set files [split $val ,] }
        default { puts stderr "usage: tclsh tests/run.tcl ?-j N? ?GLOB?"; exit 2 }
    }
}
set pattern [expr {[llength $args] ? [lindex $args 0] : "*"}]
if {$jobs eq ""} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} jobs]} { set jobs 1 }
}
if {![string is integer -strict $jobs] || $jobs < 1} { puts stderr "run.tcl: -j wants a count, not '$jobs'"; exit 2 }

# Files run before the others, alone: the main job builds every cell, the library DRC and the block
# that the other files read.
set first {test_00_kit.tcl test_01_signoff.tcl}
# Cost of a file's tests in minutes of wall time in a worker (from a clean clone on 2 cores,
# 2026-12-17, at ee2a964: make test after the main job; test_char_seq runs two ngspice sessions at
# once, one per corner, and slows the other worker while it does); a file not listed counts 1. Files
# that share what they measure (test_50 takes test_resim's benches, rs::meas; test_resim_seq the
# Liberty test_char_seq makes, seqT::lib) or write the same build folders (make lvs / dc; make
# datasheet and the pincap runs) are kept in one worker by the groups below.
set run_cost {
    test_10_drc.tcl 2.2  test_20_lvs.tcl 8.5  test_30_lef.tcl 0.3  test_40_xor.tcl 0.1
    test_50_datasheet.tcl 3.8  test_block.tcl 1.5  test_char.tcl 0.5  test_function.tcl 0.4
    test_pex.tcl 0.1  test_pincap.tcl 0.1  test_resim.tcl 3  test_tapfill.tcl 0.5  test_upset.tcl 8.1
    test_char_seq.tcl 5  test_resim_seq.tcl 3.8  test_upset_seq.tcl 4.5  test_verilog_seq.tcl 0.1
}
set run_groups {{test_20_lvs.tcl test_tapfill.tcl} {test_50_datasheet.tcl test_pincap.tcl test_resim.tcl}
                {test_char_seq.tcl test_resim_seq.tcl}}

proc run_tests {pattern} {
    set passed 0 ; set failed 0 ; set failures {}
    foreach {name body} $::tests {
        if {![string match $pattern $name]} continue
        puts "---- $name"
        flush stdout
        set t0 [clock milliseconds]
        # each body in a scope of its own, so that its variables never touch the runner's
        set code [catch {apply [list {} $body]} msg]
        set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
        if {$code == 0 || $code == 2} {
            incr passed
            puts "PASS $name (${dt} s)"
        } else {
            incr failed
            lappend failures $name
            puts "FAIL $name (${dt} s): $msg"
        }
        flush stdout
    }
    return [list $passed $failed $failures]
}

# at global level, as a file sourced from the top: its top-level variables are globals
proc source_files {names} {
    set ::tests {}
    foreach f $names { uplevel #0 [list source [file join $::top tests $f]] }
}

proc finish {passed failed failures} {
    puts ""
    puts "Unmet list (tests/unmet.tsv):"
    set rows 0
    foreach line [split [slurp [file join $::top tests unmet.tsv]] \n] {
        if {[string trim $line] eq "" || [string match #* $line]} continue
        puts "  $line"
        incr rows
    }
    if {$rows == 0} { puts "  (empty)" }
    if {$failed} { puts "Failed: [join $failures {, }]" }
    puts "$passed passed, $failed failed"
    exit [expr {$failed ? 1 : 0}]
}

set all [lmap f [lsort [glob -directory [file join $::top tests] test_*.tcl]] { file tail $f }]

# a worker: its files only, its own summary line for the parent
if {[llength $files]} {
    source_files $files
    lassign [run_tests $pattern] passed failed failures
    puts "worker: $passed passed, $failed failed; failures: $failures"
    exit [expr {$failed ? 1 : 0}]
}

if {$jobs == 1} {
    source_files $all
    finish {*}[run_tests $pattern]
}

# first the files the others read, here; then the rest in workers
source_files [lmap f $all { expr {$f in $first ? $f : [continue]} }]
lassign [run_tests $pattern] passed failed failures
set rest [lmap f $all { expr {$f in $first ? [continue] : $f} }]
# units: a group of files that must share a worker, or one file; largest first to the least loaded
set units {}
set grouped {}
foreach g $run_groups {
    set g [lmap f $g { expr {$f in $rest ? $f : [continue]} }]
    if {[llength $g]} { lappend units $g ; lappend grouped {*}$g }
}
foreach f $rest { if {$f ni $grouped} { lappend units [list $f] } }
set costed [lmap u $units { list [tcl::mathop::+ 0 {*}[lmap f $u { expr {[dict exists $run_cost $f] ? [dict get $run_cost $f] : 1} }]] $u }]
set load {}
for {set k 0} {$k < $jobs} {incr k} { lappend load [list 0 {}] }
foreach cu [lsort -real -decreasing -index 0 $costed] {
    lassign $cu c u
    set k 0
    for {set i 1} {$i < $jobs} {incr i} { if {[lindex $load $i 0] < [lindex $load $k 0]} { set k $i } }
    lset load $k [list [expr {[lindex $load $k 0] + $c}] [concat [lindex $load $k 1] $u]]
}
file mkdir [file join $::top build tests]
set workers {}
set open_workers 0
set k 0
foreach l $load {
    lassign $l c fs
    if {![llength $fs]} continue
    set log [file join $::top build tests run_worker_$k.log]
    puts "run.tcl: worker $k (~[format %.1f $c] min): [join $fs { }] -> $log"
    flush stdout
    set h [open |[list tclsh [info script] -files [join $fs ,] $pattern 2>@1] r]
    fconfigure $h -blocking 0
    set out [open $log w]
    fileevent $h readable [list worker_read $h $out]
    incr ::open_workers
    lappend workers [list $k $log]
    incr k
}
# each worker's output into its log as it comes (a full pipe would stop a worker)
proc worker_read {h out} {
    puts -nonewline $out [read $h]
    flush $out
    if {[eof $h]} {
        fconfigure $h -blocking 1
        catch {close $h}
        close $out
        incr ::open_workers -1
    }
}
while {$::open_workers > 0} { vwait ::open_workers }
foreach w $workers {
    lassign $w k log
    set text [slurp $log]
    puts "==== worker $k ($log)"
    puts [string trimright $text]
    if {[regexp -line {^worker: (\d+) passed, (\d+) failed; failures: (.*)$} $text -> p f fl]} {
        incr passed $p ; incr failed $f ; lappend failures {*}$fl
    } else {
        incr failed ; lappend failures "worker $k (no summary: see $log)"
    }
}
finish $passed $failed $failures
