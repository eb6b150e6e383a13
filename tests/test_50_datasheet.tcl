# Datasheet gates: the committed page equals the regenerated one, and each of its figures agrees
# with an independent simulation or measurement:
#   area            the prBoundary of the GDS (ours: build/<cell>/<cell>.gds; kit: its GDS), by KLayout
#   width in sites  the same prBoundary widths over 0.48 um; the template minimum from exg::min_width
#   pin capacitance (table "pin P", tt and ss): ours as below; the kit's, its Liberty; the
#                   independent ranges, a scripts/resim.tcl pincap run of this session (tests/test_pincap.tcl's,
#                   ours and the kit twin's: the main job's when it passed the datasheet step, else a fresh one); the gate area, from the hand-written CDL (ours:
#                   netlist/<cell>.cdl; the kit's: its CDL) instead of the extracted netlists; the
#                   wiring, from the R+C netlist (within the parasitic gate's 2 %) instead of the C-only
#                   one; the share, from the page's own figures; the peer sentence, from the page's
#                   tt figures (a pin over 5 % from the others' mean must be named, and only then)
#   leakage, delay, transition, internal power
#                   the re-simulation bench (scripts/resim.tcl, written apart from char.tcl), its
#                   grid interpolated at the page's point; tolerances as resim's; where the bench
#                   sees a rise and a fall figure at least 1 % apart, the page must order them alike.
#                   The page reads each arc's unconditioned Liberty group, so with side inputs the
#                   bench's counterpart is its own: timing, the worst side state entry by entry;
#                   internal power, within the states' range; pin capacitance, the mean over that
#                   pin's edges in every state (not the first arc of the measurement)
#   Qcrit, spacing  doc/upset/<cell>.tsv, whose every row tests/test_upset.tcl checks against a
#                   direct transient and against the layout read another way; the page must hold
#                   the worst row (Qcrit: smallest; tap distance: largest; n-p gap: smallest)
# Damaged pages (x2, /2, rise and fall swapped, the best row taken for the worst, a pin's figures
# and one pin pushed 6 % from its peers) must fail.
#   ours / kit      (datasheet_<cell>_ratios, no build: doc/ only) every ratio equals ours / kit of the
#                   two figures of its row, to the page's 2 decimals and the figures' rounding
#                   (datasheet_ratio_fails, tests/lib.tcl, written apart from scripts/datasheet.tcl);
#                   the page written kit / ours, each ratio alone 0.03 high (the area's 0.02), the
#                   pin table's ss ratio in its tt column and the ss rows' ratios in the tt rows fail,
#                   naming the rows; so does the issue's page (tests/fixtures/c-datasheet-ratio), and
#                   pages of the wrong form (no such column, no figures under it, its columns swapped)

# read_spice, net_totals, spice_value; rs::meas (tests/test_resim.tcl) and pc::tsv
# (tests/test_pincap.tcl) come from their own files, sourced by tests/run.tcl with this one
source [file join $::top scripts pex_check.tcl]

namespace eval ds {}

proc ds::cells {} {
    set out {}
    # a filler's page (no timing, no upset) is tested in test_tapfill.tcl
    foreach c [exg::logic_cells] { lappend out $c [dict get [exg::cell $c] twin] }
    return $out
}

# Rows of a datasheet: list of cell lists (the | separated fields, trimmed).
proc ds::rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {![string match "|*|" [string trim $line]] || [string match "|---*" $line]} continue
        lappend rows [lmap f [lrange [split [string trim $line] |] 1 end-1] {string trim $f}]
    }
    return $rows
}

# The prBoundary size of a cell in a GDS, by KLayout (read once per file and cell).
proc ds::boundary {gds cell} {
    variable boundary
    if {[info exists boundary($gds,$cell)]} { return $boundary($gds,$cell) }
    set d [rundir ds_boundary_$cell]
    spit $d/b.py "import pya\nly = pya.Layout()\nly.read('$gds')\nb = ly.cell('$cell').dbbox_per_layer(ly.layer(189, 4))\nprint('%.4f %.4f' % (b.width(), b.height()))\n"
    return [set boundary($gds,$cell) [lrange [sh {*}[kit::kpy] $d/b.py] end-1 end]]
}

# A measured grid of meas.dict as a liberty.tcl TABLE, scaled to the page's unit.
proc ds::grid {arc name scale} {
    set rows [lmap r [dict get $arc $name] {lmap v $r {expr {$v * $scale}}}]
    return [dict create index_1 [dict get $arc slews] index_2 [dict get $arc loads] values $rows]
}

proc ds::within {page sim rel abs} { return [expr {abs($page - $sim) <= max($rel * abs($sim), $abs)}] }

# The bench's counterpart of a page figure of the arc I -> O, which the page reads from the
# Liberty's unconditioned group: every sensitizing side state's grid, interpolated at the page's
# point, in the page's unit. Returns {lo hi kind}: timing, the worst state (hi, entry by entry
# largest, then interpolated, as the unconditioned table is built); internal power, the states'
# range (the unconditioned group may hold any state's energy). "" for a figure of no bench table.
proc ds::figure {meas i o fig} {
    upvar 1 slew slew load load
    set map {"cell_rise (ps)" {cell_rise 1e12 delay} "cell_fall (ps)" {cell_fall 1e12 delay}
             "rise_transition (ps)" {rise_transition 1e12 transition} "fall_transition (ps)" {fall_transition 1e12 transition}
             "internal rise_power (fJ)" {rise_power 1e15 power} "internal fall_power (fJ)" {fall_power 1e15 power}}
    if {![dict exists $map $fig]} { return "" }
    lassign [dict get $map $fig] name scale kind
    set arcs [lmap a [dict get $meas arcs] {expr {[dict get $a in] eq $i && [dict get $a out] eq $o ? $a : [continue]}}]
    if {![llength $arcs]} { error "the bench has no arc $i -> $o" }
    if {$kind eq "power"} {
        set vals [lmap a $arcs {liberty::lookup [ds::grid $a $name $scale] $slew $load}]
        return [list [tcl::mathfunc::min {*}$vals] [tcl::mathfunc::max {*}$vals] $kind]
    }
    set worst [ds::grid [lindex $arcs 0] $name $scale]
    foreach a [lrange $arcs 1 end] {
        set g [ds::grid $a $name $scale]
        dict set worst values [lmap rw [dict get $worst values] rg [dict get $g values] {lmap x $rw y $rg {expr {max($x, $y)}}}]
    }
    set v [liberty::lookup $worst $slew $load]
    return [list $v $v $kind]
}

# Gate area (um2) per gate net of subckt SUB in a CDL file: W x L x m of its MOS lines.
proc ds::cdl_gate_areas {file sub} {
    set area [dict create]
    set in 0
    foreach line [split [string map {"\n+" " "} [slurp $file]] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> n]} { set in [string equal -nocase $n $sub]; continue }
        if {[regexp -nocase {^\s*\.ends} $line]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^\s*M\S*\s+\S+\s+(\S+)\s.*\mw=(\S+).*\ml=(\S+)} $line -> g w l]} continue
        set m [expr {[regexp {\mm=(\S+)} $line -> mm] ? $mm : 1}]
        dict set area $g [expr {([dict exists $area $g] ? [dict get $area $g] : 0.0) + [spice_value $w] * [spice_value $l] * $m * 1e12}]
    }
    return $area
}

# The rows "pin P" of the pin-capacitance table: dict P -> list of its fields after the first.
proc ds::pin_rows {rows} {
    set out [dict create]
    foreach r $rows { if {[regexp {^pin (\S+)$} [lindex $r 0] -> p]} { dict set out $p [lrange $r 1 end] } }
    return $out
}

# Check one page; returns the list of failures (empty: every figure agrees).
proc ds::check {cell twin page} {
    set text [slurp $page]
    set rows [ds::rows $text]
    set fails {}
    set tol $resim::tol
    # area
    lassign [ds::boundary $::top/build/$cell/$cell.gds $cell] w h
    lassign [ds::boundary [sh tclsh $::top/scripts/kit.tcl path stdgds] $twin] kw kh
    foreach r $rows {
        if {[lindex $r 0] eq "area (um2)"} {
            if {![ds::within [lindex $r 1] [expr {$w * $h}] 0.001 0.01]} { lappend fails "area [lindex $r 1] vs GDS [expr {$w * $h}]" }
            if {![ds::within [lindex $r 2] [expr {$kw * $kh}] 0.001 0.01]} { lappend fails "kit area [lindex $r 2] vs GDS [expr {$kw * $kh}]" }
        }
        if {[string match "width in sites*" [lindex $r 0]]} {
            set want "[expr {round($w / 0.48)}] / [dict get [exg::min_width $cell] sites]"
            if {[lindex $r 1] ne $want} { lappend fails "width in sites '[lindex $r 1]' vs GDS and template '$want'" }
            if {[lindex $r 2] ne [expr {round($kw / 0.48)}]} { lappend fails "kit width in sites [lindex $r 2] vs GDS [expr {$kw / 0.48}]" }
        }
    }
    if {![string match "*| width in sites*" $text]} { lappend fails "no width row" }
    # pin capacitance: the figures of no corner (gate area, wiring, peers)
    set prow [ds::pin_rows $rows]
    set inputs [lmap {p pd} [dict get [liberty::read $::top/lib/exg_tt/$cell.lib [list $cell]] cells $cell pins] {
        expr {[dict get $pd attrs direction] eq "input" ? $p : [continue]}}]
    if {[lsort [dict keys $prow]] ne [lsort $inputs]} { lappend fails "pin rows [dict keys $prow], inputs $inputs" }
    set ga [ds::cdl_gate_areas $::top/netlist/$cell.cdl $cell]
    set kga [ds::cdl_gate_areas [sh tclsh $::top/scripts/kit.tcl path stdcdl] $twin]
    set wiring [net_totals [read_spice $::top/build/$cell/${cell}_pex.spice]]
    dict for {p f} $prow {
        if {[llength $f] != 11} { lappend fails "pin $p: [llength $f] figures, not 11" ; continue }
        lassign [lrange $f 8 10] garea w share
        if {![regexp {^([0-9.]+) / ([0-9.]+)$} $garea -> g kg]} { lappend fails "pin $p gate area '$garea'" ; continue }
        if {abs($g - [dict get $ga $p]) > 0.0006} { lappend fails "pin $p gate area $g vs netlist/$cell.cdl [dict get $ga $p]" }
        if {abs($kg - [dict get $kga $p]) > 0.0006} { lappend fails "pin $p kit gate area $kg vs the kit CDL [dict get $kga $p]" }
        set pw [expr {[dict get $wiring $p] * 1e15}]
        if {![ds::within $w $pw 0.02 0.006]} { lappend fails "pin $p wiring $w fF vs the R+C netlist [format %.3f $pw] fF" }
        if {$share ne "[format %.0f [expr {100 * $w / [lindex $f 0]}]] %"} { lappend fails "pin $p wiring share '$share' vs $w / [lindex $f 0]" }
    }
    # peers: named when over 5 % from the others' mean (tt), and only then
    if {[dict size $prow] > 1} {
        dict for {p f} $prow {
            set others [lmap {q g} $prow {expr {$q eq $p ? [continue] : [lindex $g 0]}}]
            set rel [expr {[lindex $f 0] / ([tcl::mathop::+ {*}$others] / [llength $others]) - 1}]
            set named [string match "*\*\*$p is * off its peers\*\**" $text]
            if {abs($rel) > 0.05 && !$named} { lappend fails "pin $p is [format %.1f [expr {$rel * 100}]] % from its peers, the page does not say so" }
            if {abs($rel) <= 0.05 && $named} { lappend fails "pin $p is within 5 % of its peers, the page names it" }
        }
        set over [expr {[string match "*lie* more than 5 % from the mean*" $text]}]
        set within [expr {[string match "*every input lies within 5 %*" $text]}]
        if {$over == $within} { lappend fails "the peer sentence is missing or says both" }
    }
    # the page's point
    if {![regexp {input slew ([0-9.]+) ps and load ([0-9.]+) fF} $text -> ps lf]} { return [list "no point stated"] }
    set slew [expr {$ps / 1000.0}] ; set load [expr {$lf / 1000.0}]
    foreach corner {tt ss} {
        set m [dict create {*}[slurp [rs::meas $cell $corner]]]
        set kl [liberty::read [sh tclsh $::top/scripts/kit.tcl path [dict get [exg::corner $corner] kitlib]] [list $twin]]
        # leakage: the mean over the states of VDD's and the inputs' power (pW)
        set lk [lmap s [dict get $m leakage] {expr {([dict get $s power] + [dict get $s input_power]) * 1e12}}]
        set leak [expr {[tcl::mathop::+ {*}$lk] / [llength $lk]}]
        set sim [dict create]
        set page_vals [dict create]
        foreach r $rows {
            lassign $r a b c d
            if {[regexp {^pin (\S+)$} $a -> p] && [llength $r] == 12} {
                set k [expr {$corner eq "tt" ? 0 : 3}]
                set b [lindex $r [expr {1 + $k}]]
                # ours: the bench's grid mean over both edges of every side state (fF)
                set caps {}
                foreach arc [dict get $m arcs] {
                    if {[dict get $arc in] eq $p} { lappend caps {*}[concat {*}[dict get $arc rise_capacitance] {*}[dict get $arc fall_capacitance]] }
                }
                if {![llength $caps]} { lappend fails "$a: the bench has no arc from $p"; continue }
                set cap [expr {[tcl::mathop::+ {*}$caps] / [llength $caps] * 1e15}]
                if {![ds::within $b $cap [dict get $tol capacitance rel] 0.2]} { lappend fails "$a $corner: $b vs bench $cap" }
                # the kit's: its Liberty
                set kc [expr {[dict get $kl cells $twin pins $p attrs capacitance] * 1000}]
                if {abs([lindex $r [expr {2 + $k}]] - $kc) > 0.006} { lappend fails "$a $corner: kit [lindex $r [expr {2 + $k}]] vs its Liberty $kc" }
                # the independent ranges: a fresh run each, ours and the kit twin's
                set ind [lindex $r [expr {$corner eq "tt" ? 7 : 8}]]
                if {![regexp {^([0-9.]+)\.\.([0-9.]+) \(([0-9.]+)\.\.([0-9.]+)\)$} $ind -> lo hi klo khi]} { lappend fails "$a $corner: range '$ind'"; continue }
                foreach {kit plo phi} [list 0 $lo $hi 1 $klo $khi] {
                    set pm [dict get [resim::pincap_read [pc::tsv $cell $corner $kit]] $p]
                    set rlo [expr {([dict get $pm rise] + [dict get $pm fall]) / 2 * 1e15}]
                    set rhi [expr {[dict get $pm free] * 1e15}]
                    if {abs($plo - $rlo) > 0.006 || abs($phi - $rhi) > 0.006} {
                        lappend fails "$a $corner: [expr {$kit ? "kit " : ""}]range $plo..$phi vs a fresh pincap run [format %.3f $rlo]..[format %.3f $rhi]"
                    }
                }
            }
            if {[string match "leakage, $corner *" $a]} {
                if {![ds::within $b $leak [dict get $tol leakage rel] [dict get $tol leakage abs]]} { lappend fails "$a: $b vs bench $leak" }
            }
            if {[regexp {^(\S+) -> (\S+)$} $a -> i o] && $c eq $corner} {
                set v [ds::figure $m $i $o $b]
                if {$v eq ""} continue
                lassign $v lo hi kind
                set t [dict get $tol $kind]
                # the absolute floors of resim::tol are in ns/pJ; here ps/fJ. Timing: the worst
                # state; internal power: within the states' range, from its nearer end (one state:
                # lo = hi)
                set ref [expr {$kind eq "power" ? min(max($d, $lo), $hi) : $hi}]
                if {![ds::within $d $ref [dict get $t rel] [expr {[dict get $t abs] * 1000}]]} {
                    lappend fails "$a $b $corner: $d vs bench [format %.2f $ref][expr {$lo != $hi ? " (states [format %.2f $lo]..[format %.2f $hi])" : ""}]"
                }
                dict set sim "$a|$b" $ref
                dict set page_vals "$a|$b" $d
            }
        }
        # order of rise and fall, where the bench tells them apart by 1 % or more
        foreach key [dict keys $sim] {
            lassign [split $key |] a r
            set f [string map {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} $r]
            if {$f eq $r || ![dict exists $sim "$a|$f"]} continue
            set sr [dict get $sim "$a|$r"] ; set sf [dict get $sim "$a|$f"]
            if {abs($sr / $sf - 1) < 0.01} continue
            if {([dict get $page_vals "$a|$r"] - [dict get $page_vals "$a|$f"]) * ($sr - $sf) <= 0} {
                lappend fails "$a $r / $f $corner: the page orders them unlike the bench ([format %.2f $sr] / [format %.2f $sf])"
            }
        }
    }
    # Qcrit and spacing: the worst row of the upset report
    set worst [dict create]
    set upkit $twin
    foreach line [split [slurp $::top/doc/upset/$cell.tsv] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        lassign [split $line \t] fig corner state node net type c value unit
        # the upset bench's kit side (it may differ from the Liberty twin: exg_a21oi_2 -> a21oi_1)
        if {$fig eq "param" && $node eq "kit"} { set upkit $value ; continue }
        switch -- $fig {
            qcrit       { set k [list q $corner $state $c] ; set pick min }
            np_gap      { set k [list np_gap $c]           ; set pick min }
            ndrain_ptap { set k [list ndrain_ptap $c]      ; set pick max }
            pdrain_ntap { set k [list pdrain_ntap $c]      ; set pick max }
            default continue
        }
        if {![string is double -strict $value]} continue
        dict set worst $k [expr {[dict exists $worst $k] ? "${pick}([dict get $worst $k], $value)" : $value}]
        dict set worst $k [expr [dict get $worst $k]]
    }
    set seen 0
    foreach r $rows {
        lassign $r a b c d
        if {[regexp {^[A-Za-z0-9_]+=[01]} $a] && $b in {tt ss}} {
            incr seen
            foreach {col who} [list $c $cell $d $upkit] {
                set k [list q $b $a $who]
                if {![dict exists $worst $k]} { lappend fails "Qcrit $a $b $who: not in the upset report" ; continue }
                if {abs($col - [dict get $worst $k]) > 0.051} { lappend fails "Qcrit $a $b $who: page $col vs worst node [dict get $worst $k]" }
            }
        }
        foreach {label fig} {"NMOS drain to PMOS drain*" np_gap "NMOS drain to the nearest p+ tap*" ndrain_ptap
                             "PMOS drain to the nearest n+ tap*" pdrain_ntap} {
            if {![string match $label $a]} continue
            foreach {col who} [list $b $cell $c $upkit] {
                set k [list $fig $who]
                if {[dict exists $worst $k] && abs($col - [dict get $worst $k]) > 0.0005} {
                    lappend fails "$fig $who: page $col vs report [dict get $worst $k]"
                }
            }
        }
    }
    if {$seen == 0} { lappend fails "no Qcrit rows" }
    return $fails
}

# S with its numbers (every one, or the INDEXth only) times K, written with FMT.
proc ds::scale_nums {s k fmt {index ""}} {
    set out ""
    set pos 0
    set n 0
    foreach m [regexp -all -indices -inline {[0-9]+(?:\.[0-9]+)?} $s] {
        lassign $m i j
        set num [string range $s $i $j]
        if {$index eq "" || $n == $index} { set num [format $fmt [expr {$num * $k}]] }
        append out [string range $s $pos [expr {$i - 1}]] $num
        set pos [expr {$j + 1}]
        incr n
    }
    return [append out [string range $s $pos end]]
}

# A copy of a page with field COL of the rows whose first field is ROW replaced by the Tcl
# expression NEW ($v: the old value); MATCH, if given, must equal the row's second field.
proc ds::damage {page row col new {match ""}} {
    set out {}
    foreach line [split [slurp $page] \n] {
        set f [split $line |]
        if {[llength $f] > 3 && [string trim [lindex $f 1]] eq $row && ($match eq "" || [string trim [lindex $f 2]] eq $match)} {
            set v [string trim [lindex $f $col]]
            lset f $col " [expr $new] "
            set line [join $f |]
        }
        lappend out $line
    }
    return [join $out \n]
}

foreach {cell twin} [ds::cells] {
    test datasheet_${cell}_regenerates [list apply {{cell} {
        # the main job of this session regenerated the page and compared it already
        if {[session_signoff_ok $cell datasheet]} {
            set out [slurp [file join $::top build signoff $cell.log]]
        } else {
            set out [make_ok datasheet C=$cell]
        }
        check {[string match "*equals the regenerated page*" $out]} $out
    }} $cell]

    test datasheet_${cell}_figures_independent [list apply {{cell twin} {
        make_ok [file join $::top build $cell cell.done]
        set fails [ds::check $cell $twin $::top/doc/$cell.md]
        check {[llength $fails] == 0} "datasheet figures disagree:\n[join $fails \n]"
    }} $cell $twin]

    test datasheet_${cell}_damaged [list apply {{cell twin} {
        make_ok [file join $::top build $cell cell.done]
        set d [rundir datasheet_damaged_$cell]
        set page $::top/doc/$cell.md
        # the two values of a rise/fall pair, to swap them
        set rows [ds::rows [slurp $page]]
        foreach r $rows { lassign $r a b c x ; set val($b,$c) $x }
        set cases [list \
            area_x2          [ds::damage $page "area (um2)" 2 {[format %.2f [expr {$v * 2}]]}] \
            kit_area_x2      [ds::damage $page "area (um2)" 3 {[format %.2f [expr {$v * 2}]]}] \
            width_wider      [join [lmap l [split [slurp $page] \n] {
                                 if {[regexp {^(\| width in sites[^|]*\| )(\d+)( /.*)$} $l -> a n b]} { set l "$a[incr n]$b" }
                                 set l }] \n] \
            cap_half         [ds::damage $page "pin A" 2 {[format %.2f [expr {$v / 2}]]}] \
            cap_ss_x2        [ds::damage $page "pin A" 5 {[format %.2f [expr {$v * 2}]]}] \
            kit_cap_x2       [ds::damage $page "pin A" 3 {[format %.2f [expr {$v * 2}]]}] \
            kit_cap_ss_half  [ds::damage $page "pin A" 6 {[format %.2f [expr {$v / 2}]]}] \
            indep_tt_x2      [ds::damage $page "pin A" 8 {[ds::scale_nums $v 2 %.2f]}] \
            indep_ss_kit     [ds::damage $page "pin A" 9 {[regsub {\(.*\)} $v "([lindex [split $v { }] 0])"]}] \
            gate_area_x2     [ds::damage $page "pin A" 10 {[ds::scale_nums $v 2 %.3f 0]}] \
            kit_gate_half    [ds::damage $page "pin A" 10 {[ds::scale_nums $v 0.5 %.3f 1]}] \
            wiring_x2        [ds::damage $page "pin A" 11 {[format %.2f [expr {$v * 2}]]}] \
            wiring_half      [ds::damage $page "pin A" 11 {[format %.2f [expr {$v / 2}]]}] \
            leakage_x2       [ds::damage $page "leakage, ss (pW, mean over states)" 2 {[format %.1f [expr {$v * 2}]]}] \
        ]
        # one input pushed 7 % above its peer at tt (inside the bench's 15 %): the page must then
        # name it, and it does not
        set prow [ds::pin_rows $rows]
        if {[dict size $prow] > 1} {
            lappend cases peer_pushed [ds::damage $page "pin [lindex [dict keys $prow] 1]" 2 {[format %.2f [expr {$v * 1.07}]]}]
        }
        # per-figure damage on the timing rows: x2, /2 and rise<->fall swapped, per corner
        set timing {}
        foreach corner {tt ss} {
            foreach {r f} {"cell_rise (ps)" "cell_fall (ps)" "rise_transition (ps)" "fall_transition (ps)"
                           "internal rise_power (fJ)" "internal fall_power (fJ)"} {
                set lines [split [slurp $page] \n]
                set swapped {}
                foreach line $lines {
                    set fl [split $line |]
                    if {[llength $fl] > 5 && [string trim [lindex $fl 3]] eq $corner} {
                        set fig [string trim [lindex $fl 2]]
                        if {$fig eq $r} { lset fl 4 " $val($f,$corner) " }
                        if {$fig eq $f} { lset fl 4 " $val($r,$corner) " }
                        set line [join $fl |]
                    }
                    lappend swapped $line
                }
                lappend timing "${corner}_[lindex $r 0]_swapped" [join $swapped \n]
            }
            foreach fig {"cell_rise (ps)" "fall_transition (ps)" "internal rise_power (fJ)"} {
                foreach {k e} {x2 {* 2} half {/ 2}} {
                    set lines {}
                    foreach line [split [slurp $page] \n] {
                        set fl [split $line |]
                        if {[llength $fl] > 5 && [string trim [lindex $fl 3]] eq $corner && [string trim [lindex $fl 2]] eq $fig} {
                            lset fl 4 " [format %.2f [expr "[string trim [lindex $fl 4]] $e"]] "
                            set line [join $fl |]
                        }
                        lappend lines $line
                    }
                    lappend timing "${corner}_[lindex $fig 0]_$k" [join $lines \n]
                }
            }
        }
        # Qcrit: the best node's value in place of the worst one, and x2
        set best [dict create]
        foreach line [split [slurp $::top/doc/upset/$cell.tsv] \n] {
            lassign [split $line \t] fig corner state node net type c value
            if {$fig ne "qcrit" || $c ne $cell} continue
            set k "$state,$corner"
            if {![dict exists $best $k] || $value > [dict get $best $k]} { dict set best $k $value }
        }
        set qcases {}
        dict for {k v} $best {
            lassign [split $k ,] state corner
            lappend qcases "qcrit_${state}_${corner}_best_node" [ds::damage $page $state 3 "\[format %.1f $v\]" $corner]
            lappend qcases "qcrit_${state}_${corner}_x2" [ds::damage $page $state 3 {[format %.1f [expr {$v * 2}]]} $corner]
        }
        set n 0
        foreach {name text} [concat $cases $timing $qcases] {
            spit $d/$name.md $text
            if {$text eq [slurp $page]} {
                # a damage that changes nothing (e.g. the best node is also the worst): not a case
                continue
            }
            set fails [ds::check $cell $twin $d/$name.md]
            check {[llength $fails] > 0} "damaged page ($name) passed"
            incr n
        }
        puts "  $cell: $n damaged pages, each caught"
    }} $cell $twin]
}

# ---- the "ours / kit" column (issue 22): every ratio of the committed page is ours / kit of its row
# (datasheet_ratio_fails, tests/lib.tcl, written apart from the writer). Read from doc/ only, no build.
# A copy of TEXT with the ratio at line LINE (from 0), column COL raised by BY.
proc ds::ratio_raised {text line col by} {
    return [datasheet_ratio_map $text [list apply {{at col by line cells rc} {
        set v [lindex $cells $rc]
        if {$line != $at || $rc != $col} { return $v }
        return [format %.2f [expr {$v + $by}]]
    }} $line $col $by]]
}

foreach cell [exg::logic_cells] {
    test datasheet_${cell}_ratios [list apply {{cell} {
        set page doc/$cell.md
        set text [slurp [file join $::top $page]]
        set fails [datasheet_ratio_fails $page $text]
        check {![llength $fails]} "the committed page's ratios:\n[join $fails \n]"
        # a writer printing kit / ours
        set inverted [llength [datasheet_ratio_caught $page $text [datasheet_inverted $text]]]
        # each ratio alone 0.03 high, and the area's 0.02 high
        set alone 0
        foreach c [datasheet_ratio_cells $text] {
            lassign $c line cells rc
            if {![string is double -strict [lindex $cells $rc]]} continue
            datasheet_ratio_caught $page $text [ds::ratio_raised $text $line $rc 0.03]
            incr alone
            if {[lindex $cells 0] eq "area (um2)"} {
                set f [datasheet_ratio_caught $page $text [ds::ratio_raised $text $line $rc 0.02]]
                check {[llength $f] == 1 && [string match "*row \"area (um2)\"*" $f]} "area 0.02 high:\n[join $f \n]"
            }
        }
        # ratios of the wrong pair: the pin table's ss ratio in its tt column; the ss row's ratio in
        # the tt row of the same arc and figure, or state (timing, Qcrit)
        set pin_ss [datasheet_ratio_map $text {apply {{line cells rc} {
            if {[string match "pin *" [lindex $cells 0]] && $rc == 3} { return [lindex $cells 6] }
            return [lindex $cells $rc]
        }}}]
        set ss {}
        foreach c [datasheet_ratio_cells $text] {
            lassign $c line cells rc
            set labels [lrange $cells 0 $rc-3]
            if {"ss" in $labels} { dict set ss [lmap x $labels {expr {$x eq "ss" ? "tt" : $x}}] [lindex $cells $rc] }
        }
        set rows_ss [datasheet_ratio_map $text [list apply {{ss line cells rc} {
            set k [lrange $cells 0 $rc-3]
            if {[dict exists $ss $k]} { return [dict get $ss $k] }
            return [lindex $cells $rc]
        }} $ss]]
        set pairs [llength [datasheet_ratio_caught $page $text $pin_ss]]
        incr pairs [llength [datasheet_ratio_caught $page $text $rows_ss]]
        puts "  $cell: inverted page: $inverted ratios named; $alone ratios each caught alone; wrong pair: $pairs named"
    }} $cell]
}

# The issue's own page (tests/fixtures/c-datasheet-ratio): exg_a21oi_2's, its ratios written kit / ours.
test datasheet_exg_a21oi_2_ratios_fixture_inverted {
    set page doc/exg_a21oi_2.md
    set bad [slurp [file join $::top tests fixtures c-datasheet-ratio exg_a21oi_2_ratio_inverted.md]]
    set fails [datasheet_ratio_caught $page [slurp [file join $::top $page]] $bad]
    check {[string match "*row \"area (um2)\"*: 0.24, but ours / kit = 61.69 / 14.52 = 4.249*" $fails]} \
        "the area row (0.24 for 4.25) is not named:\n[join $fails \n]"
    puts "  [llength $fails] ratios named"
}

# Pages of the wrong form fail too, each for its reason: no "ours / kit" column; a column with no row
# of two figures; the two columns left of it not ours and the kit's; a ratio not to 2 decimals, or
# not "-" where the kit's figure is 0, or beside a figure that is no number.
test datasheet_page_ratios_form {
    set head "| | exg_x | sg13g2_x | ours / kit |\n|---|---|---|---|\n"
    set area "| area (um2) | 61.69 | 14.52 | 4.25 |\n"
    foreach {name text want} [list \
        no_column     "| | exg_x | sg13g2_x | ours/kit |\n|---|---|---|---|\n$area"   {no "ours / kit" column} \
        no_figures    "$head| size (um) | 8.160 x 7.560 | 3.84 x 3.78 | |\n"            {no row of two figures} \
        swapped_heads "| | sg13g2_x | exg_x | ours / kit |\n|---|---|---|---|\n$area" {not ours and the kit's} \
        one_decimal   "$head| area (um2) | 61.69 | 14.52 | 4.2 |\n"                    {no ratio to 2 decimals} \
        kit_zero      "$head| leakage | 1.0 | 0.0 | 0.00 |\n"                          {'-' wanted} \
        dash          "$head| area (um2) | 61.69 | 14.52 | - |\n"                      {no ratio to 2 decimals} \
        no_number     "$head| size (um) | 8.160 x 7.560 | 3.84 x 3.78 | 2.12 |\n$area" {beside a figure that is no number} \
        short_row     "$head| area (um2) | 61.69 | 4.25 |\n$area"                       {cells under a header of 4} \
    ] {
        set fails [datasheet_ratio_fails $name $text]
        check {[llength $fails] == 1 && [string match "*$want*" $fails]} "$name: [join $fails \n]"
    }
    check {![llength [datasheet_ratio_fails good "$head$area| leakage | 0.0 | 0.0 | - |\n| ours 0 | 0.0 | 2.0 | 0.00 |\n"]]} \
        "a good page fails"
}
