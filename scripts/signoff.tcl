# signoff.tcl -- the main job: every cell through its sign-off steps, cells side by side; then
# the library DRC and the block.
#
#   tclsh scripts/signoff.tcl ?-j N? ?-build DIR? ?-layout DIR?
#
# Cells: every <cell>.mag of the layout folder (-layout, default layout/). Per cell, one after the
# other: make cell, lvs, char tt, char ss, the supply check, the Verilog check, function tt,
# function ss, upset, datasheet. A filler (exg::is_filler: no logic pins) has no function to test
# and no node to upset: make cell, lvs (on its bench), dc tt, dc ss (the DC test in place of the
# function test), char tt, char ss (its Liberty), the supply check, the Verilog check, datasheet.
# The supply check (scripts/supply_check.tcl) holds the pg_pins and each signal pin's related
# supplies in the cell's committed Liberty files of every corner and in the two the job just made.
# Up to N cells run at once (-j; default: the cores this process may run on, i.e. what
# `nproc` says without OMP_NUM_THREADS, which GNU nproc would return instead; N = 1 is serial).
# When every cell is done: `make drc` (all cells in one run, a verdict per cell) and `make block`
# (only when every cell passed), side by side when N > 1.
#
# Workers never write the same file: every step of a cell writes only folders named after the
# cell (BUILD/<cell>/, BUILD/lvs/<cell>/, BUILD/char/<cell>_<corner>/,
# BUILD/resim/function_<cell>_<corner>/, BUILD/dc/<cell>_<corner>/, BUILD/upset/<cell>/, BUILD/doc/<cell>.md); datasheet and
# upset read only committed views (lef/, lib/, verilog/, doc/upset/) and the cell's own build.
# Output: one log per cell, BUILD/signoff/<cell>.log (each step between "==== step" lines with its
# wall time), BUILD/signoff/drc.log and block.log, and BUILD/signoff/summary.tsv; a summary table
# at the end names each cell's result and log. Exit 1 if anything failed.
set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
source [file join $here library.tcl]

set opts [dict create -j "" -build [file join $top build] -layout [file join $top layout]]
foreach {k v} $argv {
    if {![dict exists $opts $k]} { puts stderr "usage: tclsh scripts/signoff.tcl ?-j N? ?-build DIR? ?-layout DIR?"; exit 2 }
    dict set opts $k $v
}
set build [file normalize [dict get $opts -build]]
set layout [file normalize [dict get $opts -layout]]
set cells [lsort [lmap f [glob -nocomplain -directory $layout *.mag] { file rootname [file tail $f] }]]
if {![llength $cells]} { puts stderr "signoff: no cell (*.mag) in $layout"; exit 1 }

# jobs: J, or the cores the affinity mask allows
set jobs [dict get $opts -j]
if {$jobs eq ""} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} jobs]} { set jobs 1 }
}
if {![string is integer -strict $jobs] || $jobs < 1} { puts stderr "signoff: J must be a whole number >= 1 (got '$jobs')"; exit 2 }

set logdir [file join $build signoff]
file delete -force $logdir
file mkdir $logdir

# every make of a step sees the same BUILD and LAYOUT
proc mk {args} {
    global top build layout
    return [list make -C $top --no-print-directory {*}$args BUILD=$build LAYOUT=$layout]
}
# Commands at once; the step fails when any does.
proc shq {words} { return [join [lmap w $words {string cat ' [string map {' '\\''} $w] '}] " "] }
proc at_once {args} {
    set sh "rc=0"
    set n 0
    foreach c [lrange $args 0 end-1] { append sh "; [shq $c] & p$n=\$!" ; incr n }
    append sh "; [shq [lindex $args end]] || rc=1"
    for {set k 0} {$k < $n} {incr k} { append sh "; wait \$p$k || rc=1" }
    return [list sh -c "$sh; exit \$rc"]
}
# The Verilog step: the writer's own check (verilog.tcl -check: the model is what it writes) and the
# independent one (specify_check.tcl: ports, function, every path and limit against the Liberty,
# by code that shares nothing with the writer), one after the other.
proc verilog_checks {c} {
    global top
    set v [file join $top verilog $c.v]
    return [list sh -c "[shq [list tclsh [file join $top scripts verilog.tcl] -check $c $v]] && [shq [list tclsh \
        [file join $top scripts specify_check.tcl] $c $v [file join $top lib exg_tt $c.lib]]]"]
}
# The supply step: scripts/supply_check.tcl (written apart from the writer and its reader) on the
# cell's committed Liberty files of every corner and on the tt and ss files the char step just made:
# each pg_pin typed by its voltage (VDD primary_power at the corner's supply, VSS primary_ground at
# 0 V), the CDL's supply ports and no others, every signal pin related to them. Text only: a second.
proc supply_checks {c} {
    global top build
    set libs [lsort [glob -nocomplain -directory [file join $top lib] exg_*/$c.lib]]
    foreach k {tt ss} { lappend libs [file join $build char ${c}_$k $c.lib] }
    return [list tclsh [file join $top scripts supply_check.tcl] $c [file join $top netlist $c.cdl] {*}$libs]
}
proc cell_steps {c} {
    global top
    if {[exg::is_filler $c]} {
        return [list \
            cell        [mk cell C=$c] \
            lvs         [mk lvs C=$c] \
            "dc tt"     [mk dc C=$c CORNER=tt] \
            "dc ss"     [mk dc C=$c CORNER=ss] \
            "char tt"   [mk char C=$c CORNER=tt] \
            "char ss"   [mk char C=$c CORNER=ss] \
            supply      [supply_checks $c] \
            verilog     [verilog_checks $c] \
            datasheet   [mk datasheet C=$c]]
    }
    # the two corners' characterisations and the upset bench side by side: the longest steps of
    # the longest cell (exg_a21oi_2: 400 s at tt, 525 s at ss, 250 s of upset), none needing the
    # others' output; each make finds the cell built by the step before
    return [list \
        cell        [mk cell C=$c] \
        lvs         [mk lvs C=$c] \
        "char tt+ss, upset" [at_once [mk char C=$c CORNER=tt] [mk char C=$c CORNER=ss] [mk upset C=$c]] \
        supply      [supply_checks $c] \
        verilog     [verilog_checks $c] \
        "function tt" [mk function C=$c CORNER=tt] \
        "function ss" [mk function C=$c CORNER=ss] \
        datasheet   [mk datasheet C=$c]]
}

# --- a small pool: each job is a list of steps run one after the other, output to its log ---
# job state: steps left, log, start time, result, failed step
set running 0
set queue {}
array set job {}

proc fmt_s {ms} { return [format %.1f [expr {$ms / 1000.0}]] }
proc logline {j text} {
    global job
    set h [open $job($j,log) a] ; puts $h $text ; close $h
}

proc start_job {j steps} {
    global job running logdir
    set job($j,steps) $steps
    set job($j,log) [file join $logdir $j.log]
    set job($j,t0) [clock milliseconds]
    set job($j,result) running
    set job($j,failed) ""
    incr running
    puts "signoff: start $j (log $job($j,log))"
    flush stdout
    next_step $j
}

proc next_step {j} {
    global job
    if {![llength $job($j,steps)]} { finish_job $j PASS ; return }
    set job($j,steps) [lassign $job($j,steps) name cmd]
    set job($j,step) $name
    set job($j,st0) [clock milliseconds]
    logline $j "==== step $name: [join $cmd { }]"
    # sh keeps the step's output in the log and hands back only the exit code
    set p [open |[list sh -c {log=$1; shift; "$@" >> "$log" 2>&1; echo $?} sh $job($j,log) {*}$cmd] r]
    fconfigure $p -blocking 0
    fileevent $p readable [list step_done $j $p]
}

proc step_done {j p} {
    global job
    append job($j,out) [read $p]
    if {![eof $p]} return
    fconfigure $p -blocking 1
    catch {close $p}
    set code [string trim $job($j,out)]
    set job($j,out) ""
    set dt [fmt_s [expr {[clock milliseconds] - $job($j,st0)}]]
    set ok [expr {$code eq "0"}]
    logline $j "==== step $job($j,step): [expr {$ok ? "ok" : "FAIL, exit $code"}] ($dt s)"
    if {$ok} { next_step $j } else { set job($j,failed) $job($j,step) ; finish_job $j FAIL }
}

proc finish_job {j result} {
    global job running
    set job($j,result) $result
    set job($j,dt) [fmt_s [expr {[clock milliseconds] - $job($j,t0)}]]
    incr running -1
    puts "signoff: $result $j ($job($j,dt) s[expr {$result eq "FAIL" ? ", at step $job($j,failed)" : ""}])"
    flush stdout
    fill_pool
}

# start queued jobs while fewer than $workers run
proc fill_pool {} {
    global queue running workers
    while {$running < $workers && [llength $queue]} {
        set queue [lassign $queue j steps]
        start_job $j $steps
    }
    if {$running == 0 && ![llength $queue]} { set ::pool_done 1 }
}

# run the jobs {name steps ...}, up to J (never more than there are jobs) at once
proc run_pool {jobs_steps} {
    global queue workers jobs
    set queue $jobs_steps
    set workers [expr {min($jobs, [llength $jobs_steps] / 2)}]
    set ::pool_done 0
    fill_pool
    if {!$::pool_done} { vwait ::pool_done }
}

set t0 [clock milliseconds]
puts "signoff: [llength $cells] cell(s) ([join $cells {, }]), [expr {min($jobs, [llength $cells])}] worker(s) (J=$jobs); logs under $logdir/"
flush stdout
# longest first: the cells with the most inputs (their characterisation and upset bench grow with
# the input states), then the rest, fillers last; the pool then ends close to the longest job
proc cost_of {c} {
    # a layout with no row in cells.tsv (a scratch copy) fails its steps anyway: cost 1
    if {[catch {exg::cell $c} row]} { return 1 }
    if {[exg::is_filler $c]} { return 0 }
    set f [dict get $row function]
    return [expr {1 + [llength [lsort -unique [regexp -all -inline {\m[A-Z][A-Z0-9_]*\M} [lindex [split $f =] 1]]]]}]
}
set jl {}
foreach {c cost} [lsort -stride 2 -index 1 -integer -decreasing [concat {*}[lmap c $cells {list $c [cost_of $c]}]]] {
    lappend jl $c [cell_steps $c]
}
run_pool $jl

# the library steps after every cell
set cells_ok [expr {[llength [lmap c $cells { if {$job($c,result) eq "PASS"} continue ; set c }]] == 0}]
set finals [list drc [list drc [mk drc C=]]]
if {$cells_ok} { lappend finals block [list block [mk block]] }
run_pool $finals
if {!$cells_ok} { set job(block,result) skipped ; set job(block,dt) 0.0 ; set job(block,log) "(not run: a cell failed)" ; set job(block,failed) "" }

# per-cell DRC verdicts from the library run's report
set drcrep [file join $build drc library drc_report.txt]
set drcv [dict create]
if {[file exists $drcrep]} {
    set h [open $drcrep] ; set text [read $h] ; close $h
    foreach {- c v} [regexp -all -line -inline {^DRC (\S+): (PASS|FAIL)} $text] { dict set drcv $c $v }
}

# --- summary ----------------------------------------------------------------------------------
set total [fmt_s [expr {[clock milliseconds] - $t0}]]
set rows {}
set bad {}
foreach c $cells {
    set r $job($c,result)
    set note [expr {$r eq "FAIL" ? [list "failed at step $job($c,failed)"] : {}}]
    if {[dict exists $drcv $c] && [dict get $drcv $c] eq "FAIL"} {
        set r FAIL ; lappend note "DRC failed (see $drcrep)"
    } elseif {![dict exists $drcv $c]} {
        set r FAIL ; lappend note "no DRC verdict (see $job(drc,log))"
    }
    if {$r ne "PASS"} { lappend bad $c }
    lappend rows [list $c $r $job($c,dt) $job($c,log) [join $note {; }]]
}
foreach f {drc block} {
    set r $job($f,result)
    if {$r eq "FAIL"} { lappend bad $f }
    lappend rows [list "($f)" $r $job($f,dt) $job($f,log) [expr {$f eq "drc" ? "report $drcrep" : ""}]]
}
set h [open [file join $logdir summary.tsv] w]
puts $h "# job\tresult\twall time (s)\tlog\tnote"
foreach r $rows { puts $h [join $r \t] }
close $h

puts ""
puts "==== signoff summary: [llength $cells] cell(s), J=$jobs, $total s wall"
puts [format "  %-24s %-8s %8s  %s" job result "time (s)" "log / note"]
foreach r $rows {
    lassign $r name res dt log note
    puts [format "  %-24s %-8s %8s  %s%s" $name $res $dt $log [expr {$note ne "" ? "  ($note)" : ""}]]
}
foreach r $rows {
    lassign $r name res dt log note
    if {$res eq "FAIL" && [file exists $log]} {
        puts "---- last lines of $log"
        set h [open $log] ; set lines [split [string trimright [read $h]] \n] ; close $h
        puts [join [lrange $lines end-11 end] \n]
    }
}
if {[llength $bad]} {
    puts "==== signoff: FAILED: [join $bad {, }][expr {$cells_ok ? "" : " (block not run)"}] (logs under $logdir/)"
    exit 1
}
puts "==== signoff: every cell and the block passed (reports under $build/, logs under $logdir/)"
