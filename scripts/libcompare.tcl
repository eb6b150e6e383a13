# libcompare.tcl -- is a Liberty file the same, figure by figure, as a regenerated one?
#
#   tclsh scripts/libcompare.tcl COMMITTED REGENERATED ?-rel 0.01? ?-time 0.0005?
#   exit 0: every figure agrees; exit 1: the differences are listed.
#
#   source scripts/libcompare.tcl
#   libcompare::compare COMMITTED REGENERATED ?-rel R? ?-time T?   -> list of differences (empty: same)
#   libcompare::compare_dicts LIBA LIBB ...                         the same on liberty::read dicts
#
# Every figure of liberty::figures is compared (tables value by value, indices, pin capacitances,
# ranges, powers, leakage per `when`, limits, area, library attributes; comments are not figures):
#   a number agrees when |committed - regenerated| <= REL * |regenerated|, and a time (kind time, in
#   the library's time unit) also when it is within TIME of it: 1 % or 0.5 ps by default;
#   a text (function, timing_sense, when, units, ...) must be equal;
#   a figure present in one file only is a difference.
# A relative 1e-9 is allowed on top of each limit for the decimal rounding of the files.
source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval libcompare {}

proc libcompare::compare {committed regenerated args} {
    return [libcompare::compare_dicts [liberty::read $committed] [liberty::read $regenerated] {*}$args]
}

proc libcompare::compare_dicts {a b args} {
    set opt [dict merge {-rel 0.01 -time 0.0005} $args]
    set rel [dict get $opt -rel]
    set tabs [dict get $opt -time]
    set fb {}
    foreach {k v kind} [liberty::figures $b] { dict set fb $k [list $v $kind] }
    set seen {}
    set out {}
    foreach {k v kind} [liberty::figures $a] {
        dict set seen $k 1
        if {![dict exists $fb $k]} {
            lappend out "$k: $v in the committed file, absent from the regenerated one"
            continue
        }
        lassign [dict get $fb $k] w wkind
        if {$kind eq "text" || $wkind eq "text"} {
            if {$v ne $w} { lappend out "$k: '$v' committed, '$w' regenerated" }
            continue
        }
        set lim [expr {$rel * abs($w)}]
        if {$kind eq "time"} { set lim [expr {max($lim, $tabs)}] }
        set lim [expr {$lim + 1e-9 * abs($w) + 1e-15}]
        if {abs($v - $w) > $lim} {
            set r [expr {$w == 0 ? "inf" : [format %+.3f%% [expr {100.0 * ($v - $w) / abs($w)}]]}]
            lappend out "$k: $v committed, $w regenerated ($r, [format %.3g [expr {$v - $w}]] $kind)"
        }
    }
    dict for {k vk} $fb {
        if {![dict exists $seen $k]} {
            lappend out "$k: [lindex $vk 0] in the regenerated file, absent from the committed one"
        }
    }
    return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 2} {
        puts stderr "usage: tclsh scripts/libcompare.tcl COMMITTED REGENERATED ?-rel 0.01? ?-time 0.0005?"
        exit 2
    }
    set argv [lassign $::argv committed regenerated]
    set diffs [libcompare::compare $committed $regenerated {*}$argv]
    set n [expr {[llength [liberty::figures [liberty::read $regenerated]]] / 3}]
    if {[llength $diffs] == 0} {
        puts "libcompare: $committed agrees with $regenerated ($n figures)"
        exit 0
    }
    puts "libcompare: $committed differs from $regenerated in [llength $diffs] of $n figures:"
    foreach d [lrange $diffs 0 29] { puts "  $d" }
    if {[llength $diffs] > 30} { puts "  ... and [expr {[llength $diffs] - 30}] more" }
    exit 1
}
