# Pin capacitance by a second method (scripts/resim.tcl pincap: the small-signal input admittance
# over the input's DC levels, apart from char.tcl's and the bench's transient charge). It gives a
# range per pin: outputs held (a fast edge, no Miller part) to outputs free (a slow edge, the whole
# Miller part); a Liberty figure from finite edges lies in it. pincap_compare holds the Liberty's
# capacitance, rise_ and fall_capacitance inside the range widened by resim::pincap_tol (5 %) on
# each side: char.tcl counts the charge up to 80 % of the input's swing over 0.8 VDD, which puts
# the whole Miller peak into a shorter span than the full swing the range is averaged over.
#   - the method itself: the kit twins on their own netlists against the kit's Liberty;
#   - the committed Liberty of every cell at tt and ss;
#   - damaged copies: one pin's capacitance (and its rise_/fall_) doubled or halved, and just past
#     each end of the range (1 % beyond fails, 1 % inside passes);
#   - the method's self-checks: too few DC levels, a frequency too high to be quasi-static.
# Not a case: rise_ and fall_capacitance swapped. The method tells the two edges apart only by
# their held limits (exg_inv_2 tt: rise 8.31, fall 8.12 fF), and the Liberty's two figures (9.46,
# 9.23 fF) both lie well inside both ranges, so a swap moves neither out. The bench
# (tests/test_resim.tcl, cap_order) catches that swap by their order.
source [file join $::top scripts resim.tcl]

namespace eval pc {
    variable runs
    array set runs {}
}

# pincap.tsv of CELL at CORNER (kit: its twin on the kit's netlist), measured once per suite run.
proc pc::tsv {cell corner {kit 0}} {
    variable runs
    set key $cell,$corner,$kit
    if {![info exists runs($key)]} {
        # the main job of this session ran the same bench for the datasheet (mk/doc.mk: the same
        # command, netlist and corner) and passed that step: its table is this session's
        set main [file join $::top build resim pincap_${cell}_$corner[expr {$kit ? "_kit" : ""}] pincap.tsv]
        if {[session_signoff_ok $cell datasheet] && [file exists $main]} { return [set runs($key) $main] }
        if {!$kit} { make_ok [file join $::top build $cell cell.done] }
        set d [rundir pincap_${cell}_$corner[expr {$kit ? "_kit" : ""}]]
        sh tclsh $::top/scripts/resim.tcl pincap $cell $corner -dir $d {*}[expr {$kit ? "-kit" : ""}]
        set runs($key) $d/pincap.tsv
    }
    return $runs($key)
}

proc pc::lib {cell corner {kit 0}} {
    if {$kit} { return [exec tclsh $::top/scripts/kit.tcl path [dict get [exg::corner $corner] kitlib]] }
    return [file join $::top lib exg_$corner $cell.lib]
}

# pincap_compare; returns {exit_code output}
proc pc::compare {cell corner tsv lib {kit 0}} {
    return [sh_status tclsh $::top/scripts/resim.tcl pincap_compare $cell $corner $tsv $lib {*}[expr {$kit ? "-kit" : ""}]]
}

# A damaged copy must fail, on the row of pin P's attribute ATTR.
proc pc::caught {cell corner tsv lib p attr what} {
    lassign [compare $cell $corner $tsv $lib] code out
    check {$code != 0} "damaged copy ($what) passed:\n[tail $out 4]"
    check {[regexp -line "^FAIL pincap +$p $attr " $out]} "damaged copy ($what) failed, but not on $p $attr:\n[join [lsearch -all -inline [split $out \n] FAIL*] \n]"
}

# The Liberty TEXT with pin P's attributes ATTRS of CELL replaced by VALUE (a Tcl expression of $v).
proc pc::set_pin {text cell p attrs expr} {
    foreach a $attrs {
        set v [rs::get_attr $text [rs::pin_span $text $cell $p] $a]
        set text [rs::set_attr $text [rs::pin_span $text $cell $p] $a [format %.6g [expr $expr]]]
    }
    return $text
}

# Where the Liberty's capacitance sits in the range, as a line for the log.
proc pc::where {out} {
    return [join [lmap l [lsearch -all -inline [split $out \n] "* capacitance *"] {
        regexp {(\S+) capacitance\s+lib=(\S+).*held\.\.free (\S+)\.\.(\S+),} $l -> p v lo hi
        format "%s %.2f fF in %.2f..%.2f (%.0f %% of the way)" $p [expr {$v * 1e3}] [expr {$lo * 1e3}] [expr {$hi * 1e3}] [expr {($v - $lo) / ($hi - $lo) * 100}]
    }] "; "]
}

# The method on the kit's own cells: each twin on its schematic netlist against the kit's Liberty.
test pincap_kit_twins {
    foreach corner {tt ss} {
        foreach cell [exg::logic_cells] {
            set twin [dict get [exg::cell $cell] twin]
            lassign [pc::compare $cell $corner [pc::tsv $cell $corner 1] [pc::lib $cell $corner 1] 1] code out
            puts "  $twin $corner: [pc::where $out]"
            check {$code == 0} "the kit's Liberty of $twin ($corner) is outside the small-signal range:\n[join [lsearch -all -inline [split $out \n] FAIL*] \n]"
        }
    }
}

foreach corner {tt ss} {
    test pincap_liberty_$corner [list apply {{corner} {
        foreach cell [exg::logic_cells] {
            lassign [pc::compare $cell $corner [pc::tsv $cell $corner] [pc::lib $cell $corner]] code out
            puts "  $cell $corner: [pc::where $out]"
            check {$code == 0} "lib/exg_$corner/$cell.lib is outside the small-signal range:\n[join [lsearch -all -inline [split $out \n] FAIL*] \n]"
        }
    }} $corner]

    test pincap_liberty_damaged_$corner [list apply {{corner} {
        set t $resim::pincap_tol
        set n 0
        foreach cell [exg::logic_cells] {
            set tsv [pc::tsv $cell $corner]
            set lib [pc::lib $cell $corner]
            set text [slurp $lib]
            set d [rundir pincap_damaged_${cell}_$corner]
            dict for {p m} [resim::pincap_read $tsv] {
                # the range of `capacitance`, in the Liberty's pF
                set lo [expr {([dict get $m rise] + [dict get $m fall]) / 2 * 1e12}]
                set hi [expr {[dict get $m free] * 1e12}]
                foreach {name attrs expr ok} [list \
                    x2            {capacitance rise_capacitance fall_capacitance} {$v * 2} 0 \
                    half          {capacitance rise_capacitance fall_capacitance} {$v / 2} 0 \
                    cap_x2        capacitance {$v * 2} 0 \
                    above_limit   capacitance "$hi * (1 + $t) * 1.01" 0 \
                    below_top     capacitance "$hi * (1 + $t) * 0.99" 1 \
                    below_limit   capacitance "$lo * (1 - $t) * 0.99" 0 \
                    above_bottom  capacitance "$lo * (1 - $t) * 1.01" 1] {
                    set f $d/${p}_$name.lib
                    spit $f [pc::set_pin $text $cell $p $attrs $expr]
                    if {$ok} {
                        lassign [pc::compare $cell $corner $tsv $f] code out
                        check {$code == 0} "$cell $p $name (just inside the range) failed:\n[join [lsearch -all -inline [split $out \n] FAIL*] \n]"
                    } else {
                        pc::caught $cell $corner $tsv $f $p capacitance "$cell $p $name"
                    }
                    incr n
                }
            }
        }
        puts "  $corner: $n damaged copies, each caught or passed as it should"
    }} $corner]
}

# The method's own checks stop it with an error instead of a figure.
test pincap_self_checks {
    make_ok [file join $::top build exg_inv_2 cell.done]
    foreach {args want} {
        {-steps 8}   "raise pincap_steps"
        {-freq 1e6}  "not quasi-static"
        {-steps 7}   "wants an even count"
    } {
        set d [rundir pincap_selfcheck]
        lassign [sh_status tclsh $::top/scripts/resim.tcl pincap exg_inv_2 ss -dir $d {*}$args] code out
        check {$code != 0 && [string match "*$want*" $out]} "pincap $args: expected an error '$want', got ($code):\n[tail $out 4]"
        check {![file exists $d/pincap.tsv]} "pincap $args wrote a figure despite the error"
    }
}
