# run.tcl -- run the test suite: tclsh tests/run.tcl ?GLOB?
#
# Sources every tests/test_*.tcl, runs the tests whose names match GLOB (default: all) in file
# order, prints the unmet list (tests/unmet.tsv) and ends with the line "N passed, N failed".
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]

foreach f [lsort [glob -directory [file join $::top tests] test_*.tcl]] { source $f }

set passed 0
set failed 0
set failures {}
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

puts ""
puts "Unmet list (tests/unmet.tsv):"
set unmet [file join $::top tests unmet.tsv]
set rows 0
foreach line [split [slurp $unmet] \n] {
    if {[string trim $line] eq "" || [string match #* $line]} continue
    puts "  $line"
    incr rows
}
if {$rows == 0} { puts "  (empty)" }
if {$failed} { puts "Failed: [join $failures {, }]" }
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
