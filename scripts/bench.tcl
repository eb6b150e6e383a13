# bench.tcl -- wall time of each flow step for one cell, and the ngspice transient count.
#
#   tclsh scripts/bench.tcl CELL OUT.md
#
# A benchmark, not a test: every step runs from scratch in build/bench (its own BUILD), one after
# the other, so later issues can show how the cost grows with the number of cells. The transient
# counts are the ones the steps print (char: "(N transients"; upset: "P (node, state) pairs x S
# transients" per corner; block: one transient of the whole routed block per "path_sim CORNER:" line).
set top [file dirname [file dirname [file normalize [info script]]]]
lassign $argv cell out
if {$cell eq "" || $out eq ""} { puts stderr "usage: tclsh scripts/bench.tcl CELL OUT.md"; exit 2 }
set build [file join $top build bench]
file delete -force $build
file mkdir $build

set steps [list \
    cell        [list cell C=$cell] \
    drc         [list drc C=$cell] \
    lvs         [list lvs C=$cell] \
    "char tt"   [list char C=$cell CORNER=tt] \
    "char ss"   [list char C=$cell CORNER=ss] \
    upset       [list upset C=$cell] \
    block       [list block]]
set rows {}
set total_tran 0
foreach {name args} $steps {
    puts "bench: $name (make $args BUILD=$build) ..."
    flush stdout
    set t0 [clock milliseconds]
    set code [catch {exec make -C $top --no-print-directory {*}$args BUILD=$build 2>@1} log]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set h [open [file join $build [string map {" " _} $name].log] w] ; puts $h $log ; close $h
    set tran 0
    foreach {- n} [regexp -all -inline {\((\d+) transients} $log] { incr tran $n }
    foreach {- p s} [regexp -all -inline {(\d+) \(node, state\) pairs x (\d+) transients} $log] { incr tran [expr {$p * $s}] }
    incr tran [llength [regexp -all -line -inline {^path_sim \S+: ngspice} $log]]
    incr total_tran $tran
    lappend rows [list $name $dt $tran [expr {$code ? "FAILED" : "ok"}]]
    puts [format "bench: %-8s %7.1f s  %5d transients  %s" $name $dt $tran [expr {$code ? "FAILED" : "ok"}]]
}
set cpu "unknown"
catch {regexp {model name\s*:\s*([^\n]+)} [exec cat /proc/cpuinfo] -> cpu}
set ncpu [exec nproc]
set L {}
lappend L "# Flow cost for $cell" ""
lappend L "Written by `make bench` (scripts/bench.tcl) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]," \
          "$ncpu core(s), $cpu. Each step runs from scratch, alone, in build/bench. Wall time varies with the" \
          "load on the machine. The transient count is what the step's ngspice sessions ran." ""
lappend L "| step | wall time (s) | ngspice transients | result |" "|---|---|---|---|"
set sum 0
foreach r $rows {
    lassign $r name dt tran res
    set sum [expr {$sum + $dt}]
    lappend L "| $name | [format %.1f $dt] | $tran | $res |"
}
lappend L "| **all** | [format %.1f $sum] | $total_tran | |" ""
lappend L "Transients per cell scale with table points x arcs x corners (char) and with sensitive nodes x" \
          "states x bisection steps x corners (upset); drc and lvs scale with layout size; the block with its" \
          "instance count."
set h [open $out w] ; puts $h [join $L \n] ; close $h
puts "bench: report $out"
