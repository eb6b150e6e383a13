# Parasitics counted once: scripts/pex_check.tcl (run by `make cell`) holds each net's capacitance in
# the simulation netlist against a C-only extraction (2 %) and its transistors against the LVS
# netlist. The real netlists pass; copies damaged just past the limit fail, and just inside pass.
source [file join $::top scripts pex_check.tcl]

namespace eval pex_t {}

proc pex_t::check {cell args} {
    set d [file join $::top build $cell]
    return [sh_status tclsh $::top/scripts/pex_check.tcl $cell -conly $d/${cell}_conly.spice \
                -lvs $d/${cell}_lvs.spice {*}$args]
}

# The substrate net of the R+C extraction (ground of every grounded capacitor), from Magic's .ext.
proc pex_t::substrate {cell} {
    set ext [file join $::top build $cell ext_pex magic $cell.ext]
    if {![regexp -line {^substrate "([^"]*)"} [slurp $ext] -> n]} { error "no substrate line in $ext" }
    return [net_of $n]
}

# The simulation netlist with the capacitor NAME set to VALUE (F), or removed when VALUE is "".
proc pex_t::damage {cell name value file} {
    set out {}
    foreach line [split [slurp [file join $::top build $cell ${cell}_pex.spice]] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] eq $name} {
            if {$value eq ""} continue
            set line "[join [lrange $w 0 2] { }] [format %.6gf [expr {$value * 1e15}]]"
        }
        lappend out $line
    }
    spit $file [join $out \n]
}

# The largest capacitor of a kind (coupling: between two signal nets; grounded: to the substrate)
# as {name nets value}.
proc pex_t::largest {cell kind} {
    set sub [pex_t::substrate $cell]
    set best {}
    foreach e [read_spice [file join $::top build $cell ${cell}_pex.spice]] {
        lassign $e k name nodes model params value
        if {$k ne "C"} continue
        set nets [lmap n $nodes {net_of $n}]
        if {[lindex $nets 0] eq [lindex $nets 1]} continue
        set grounded [expr {$sub in $nets}]
        if {($kind eq "grounded") != $grounded} continue
        if {$best eq "" || $value > [lindex $best 2]} { set best [list $name $nets $value] }
    }
    if {$best eq ""} { error "$cell: no $kind capacitor in its simulation netlist" }
    return $best
}

# The diff_% and verdict columns of NET's row in a report.
proc pex_t::row {report net} {
    foreach line [split [slurp $report] \n] {
        if {[lindex $line 0] eq $net} { return [list [lindex $line 3] [lindex $line 4]] }
    }
    error "no row for $net in $report"
}

test pex_real_netlist_passes {
    foreach cell [exg::cells] {
        make_ok cell C=$cell
        set r [slurp [file join $::top build $cell pex_check.txt]]
        puts [join [lmap l [split $r \n] {string cat "  " $l}] \n]
        check {[string match "*pex_check $cell: PASS*" $r]} "$cell: gate fails on the real netlist:\n$r"
        check {[string match "*the same in both netlists*" $r]} "$cell: device lists differ:\n$r"
    }
}

# The damage cases below run on the cells with logic: a filler's simulation netlist holds one coupling
# capacitor between its rails and no resistor subnode, no transistor and no grounded capacitor, so
# nothing for them to move (its real netlist passes the gate above, as every cell's).
# Magic's own netlist (what ext2spice writes without the fix) fails: coupling counted twice.
test pex_magic_netlist_fails {
    foreach cell [exg::logic_cells] {
        make_ok [file join $::top build $cell cell.done]
        set d [rundir pex_magic_$cell]
        set src [file join $::top build $cell ext_pex magic]
        file copy [file join $src $cell.ext] [file join $src $cell.res.ext] $d
        spit $d/spice.tcl "load [file join $::top layout $cell.mag]\next2spice lvs\next2spice cthresh 0\n\
            ext2spice rthresh 0\next2spice extresist on\next2spice -p $d -o $d/${cell}_pex.spice\nquit -noprompt\n"
        sh magic -dnull -noconsole -rcfile [sh tclsh $::top/scripts/kit.tcl path magicrc] $d/spice.tcl
        lassign [pex_t::check $cell -pex $d/${cell}_pex.spice -report $d/report.txt] code out
        check {[file exists $d/${cell}_pex.spice]} "$cell: Magic wrote no netlist from its own files"
        set over {}
        foreach n [dict keys [net_totals [read_spice $d/${cell}_pex.spice]]] {
            lassign [pex_t::row $d/report.txt $n] moved verdict
            if {$verdict eq "FAIL" && $moved > 2} { lappend over "$n $moved %" }
        }
        puts "  $cell, Magic's netlist: [join $over {, }]"
        check {$code != 0 && [llength $over]} "$cell: Magic's double-counting netlist passed:\n$out"
    }
}

# Capacitor damage on the real netlist: {kind how fraction must}. "scale" moves the capacitor by
# fraction x the smaller of its two nets' C-only totals, so that net moves by that fraction. Each
# kind (coupling, grounded) is moved up and down, to 0.05 % past the 2 % limit (fails) and 0.05 %
# inside it (passes): a gate at 2.4 % or at 1.6 % fails a case.
foreach {case kind how frac must} {
    coupling_doubled     coupling double  0       fail
    coupling_plus_2.05   coupling scale   0.0205  fail
    coupling_plus_1.95   coupling scale   0.0195  pass
    coupling_minus_2.05  coupling scale  -0.0205  fail
    coupling_minus_1.95  coupling scale  -0.0195  pass
    grounded_dropped     grounded drop    0       fail
    grounded_plus_2.05   grounded scale   0.0205  fail
    grounded_plus_1.95   grounded scale   0.0195  pass
    grounded_minus_2.05  grounded scale  -0.0205  fail
    grounded_minus_1.95  grounded scale  -0.0195  pass
} {
    test pex_case_$case [list apply {{case kind how frac must} {
        foreach cell [exg::logic_cells] {
            make_ok [file join $::top build $cell cell.done]
            set d [rundir pex_${case}_$cell]
            lassign [pex_t::largest $cell $kind] name nets value
            set conly [net_totals [read_spice [file join $::top build $cell ${cell}_conly.spice]]]
            set small [lindex [lsort -real [lmap n $nets {dict get $conly $n}]] 0]
            # the net that moves most: the one with the smaller total
            set net [lindex $nets [expr {[dict get $conly [lindex $nets 0]] == $small ? 0 : 1}]]
            # the real netlist's own difference on that net (within the gate, not always 0: exg_nand2_2's
            # inner node +0.5 %): "scale" moves the net to FRAC in all, so that the case sits just
            # past (or inside) the limit whatever the start
            lassign [pex_t::row [file join $::top build $cell pex_check.txt] $net] base -
            switch $how {
                double { set new [expr {2 * $value}] }
                drop   { set new "" }
                scale  { set new [expr {$value + ($frac - $base / 100.0) * $small}] }
            }
            check {$new eq "" || $new > 0} "$cell: $name ($value F) too small for $case"
            pex_t::damage $cell $name $new $d/${cell}_pex.spice
            lassign [pex_t::check $cell -pex $d/${cell}_pex.spice -report $d/report.txt] code out
            lassign [pex_t::row $d/report.txt $net] moved verdict
            set to [expr {$new eq "" ? "dropped" : "[format %.5g [expr {$new * 1e15}]] fF"}]
            puts "  $cell: $name ([join $nets -]) [format %.5g [expr {$value * 1e15}]] fF -> $to: $net $moved %, exit $code"
            if {$how eq "scale"} {
                # to the report's 0.01 %, on the case's side
                check {abs($moved - 100 * $frac) <= 0.011} "$cell: $net moved $moved %, not [expr {100 * $frac}] %"
            }
            if {$must eq "fail"} {
                check {$code != 0 && $verdict eq "FAIL"} "$cell: $case passed the gate:\n$out"
            } else {
                check {$code == 0} "$cell: $case failed the gate:\n$out"
            }
        }
    }} $case $kind $how $frac $must]
}

# A transistor dropped, or its W changed, in the simulation netlist: the device lists differ.
foreach {case edit} {device_dropped drop device_w_changed w} {
    test pex_case_$case [list apply {{case edit} {
        foreach cell [exg::logic_cells] {
            make_ok [file join $::top build $cell cell.done]
            set d [rundir pex_${case}_$cell]
            set out {} ; set done 0
            foreach line [split [slurp [file join $::top build $cell ${cell}_pex.spice]] \n] {
                if {!$done && [regexp {^X\S* .* w=(\S+)} $line -> w]} {
                    set done 1
                    if {$edit eq "drop"} continue
                    set line [string map [list " w=$w" " w=[format %.4gu [expr {[spice_value $w] * 1e6 + 0.01}]]"] $line]
                }
                lappend out $line
            }
            check {$done} "$cell: no transistor in its simulation netlist"
            spit $d/${cell}_pex.spice [join $out \n]
            lassign [pex_t::check $cell -pex $d/${cell}_pex.spice -report $d/report.txt] code out
            check {$code != 0 && [string match "*devices: FAIL*" $out]} "$cell: $case passed the gate:\n$out"
        }
    }} $case $edit]
}

# An unlabelled net (exg_inv_2's output label and port taken out of a copy of the layout): Magic
# kills the original node in extresist; pex_once gives the net its name back, and the gate passes.
test pex_unlabelled_net_passes {
    set d [rundir pex_unlabelled]
    file mkdir $d/layout
    set mag [slurp [file join $::top layout exg_inv_2.mag]]
    set cut [regsub {rlabel metal1 \S+ \S+ \S+ \S+ 0 Y\nport 2 [^\n]*\n} $mag {}]
    check {$cut ne $mag} "no Y label in layout/exg_inv_2.mag"
    spit $d/layout/exg_inv_2.mag $cut
    set out [make_ok BUILD=$d/build LAYOUT=$d/layout $d/build/exg_inv_2/cell.done]
    check {[regexp {([1-9][0-9]*) killed net\(s\) given their names back} $out]} "no killed net was renamed:\n$out"
    set b $d/build/exg_inv_2
    lassign [sh_status tclsh $::top/scripts/pex_check.tcl exg_inv_2 -pex $b/exg_inv_2_pex.spice \
                 -conly $b/exg_inv_2_conly.spice -lvs $b/exg_inv_2_lvs.spice -report $b/pex_check.txt] code out
    puts [join [lmap l [split $out \n] {string cat "  " $l}] \n]
    check {$code == 0} "unlabelled output net fails the gate:\n$out"
    check {![string match "*\nY *" $out]} "the output is still labelled Y:\n$out"
}
