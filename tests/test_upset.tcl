# Upset bench (make upset: scripts/upset.tcl, scripts/upset_spacing.py). The committed report
# doc/upset/<cell>.{tsv,md} is checked against a rerun of the bench, against direct transients written
# here without the bench's code (own deck, own pulse, own upset test, polarity and sensitive set from a
# switch-level reading of the netlist), its node capacitances, output drives and inner-node levels
# against small-signal and DC runs written here, and its spacing against a synthetic GDS with known
# distances and against the layouts read here in Tcl (ours from layout/<cell>.mag, the kit cell from
# its GDS cell through Magic). The kit-only bench (tclsh scripts/upset.tcl kit CELL DIR) is run on
# sg13g2_nand2_2 and sg13g2_a21oi_1 and checked the same way, with the inner nodes' sensitive states
# written here by hand.

namespace eval upset_t {
    # The test's own corner table (the report's param rows must agree with it).
    variable corners {tt {lib mos_tt vdd 1.20 temp 25} ss {lib mos_ss vdd 1.08 temp 125}}
}

proc upset_t::kit {what} { return [string trim [sh tclsh [file join $::top scripts kit.tcl] path $what]] }

# cells.tsv rows of the logic cells (a filler has no node to upset): list of {cell kit function};
# kit = the upset kit side (scripts/upset.tcl twin)
proc upset_t::cells {} {
    set out {}
    foreach c [exg::logic_cells] {
        set r [exg::cell $c]
        set kit [lindex [split [sh tclsh [file join $::top scripts upset.tcl] twin $c] \t] 0]
        lappend out [list $c $kit [dict get $r function]]
    }
    return $out
}

# A figures file as a list of dicts keyed by its header line.
proc upset_t::rows {tsv} { return [tsv_rows $tsv] }
proc upset_t::param {rows name} {
    foreach r $rows {
        if {[dict get $r figure] eq "param" && [dict get $r node] eq $name} { return [dict get $r value] }
    }
    error "no param $name in the report"
}

# Logic value of each output in a state "A=0,B=1": the Liberty function as a Tcl expression.
proc upset_t::outputs {function state} {
    set vals {}
    foreach kv [split $state ,] { lassign [split $kv =] k v; dict set vals $k $v }
    set out {}
    foreach part [split $function ";"] {
        regexp {^\s*(\w+)\s*=\s*(.+)$} $part -> o e
        set e [string map {& && * && | || + ||} $e]
        set e [regsub -all {[A-Za-z_]\w*} $e {[dict get $vals &]}]
        dict set out $o [expr [subst $e] ? 1 : 0]
    }
    return $out
}

# The text of .subckt NAME in FILE: {ports lines}.
proc upset_t::subckt {file name} {
    set in 0
    set lines {}
    foreach line [split [slurp $file] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {!$in && [string equal -nocase [lindex $w 0] .subckt] && [lindex $w 1] eq $name} {
            set in 1
            set ports [lrange $w 2 end]
        } elseif {$in && [string equal -nocase [lindex $w 0] .ends]} {
            return [list $ports $lines]
        } elseif {$in} {
            lappend lines $line
        }
    }
    error "no subckt $name in $file"
}

# Types (n, p) of the transistors whose source or drain is NODE.
proc upset_t::node_types {lines node} {
    set t {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {![string match -nocase {[xm]*} [lindex $w 0]] || [llength $w] < 6} continue
        if {$node ni [list [lindex $w 1] [lindex $w 3]]} continue
        if {[string match -nocase *nmos* [lindex $w 5]]} { lappend t n }
        if {[string match -nocase *pmos* [lindex $w 5]]} { lappend t p }
    }
    return [lsort -unique $t]
}

# Runs DECKS with ngspice, two at a time (single thread each); each log next to its deck; returns the
# logs in order.
proc upset_t::ngspice_many {decks} {
    set logs {}
    for {set k 0} {$k < [llength $decks]} {incr k 2} {
        set pipes {}
        foreach deck [lrange $decks $k [expr {$k + 1}]] {
            lappend pipes [open [list | env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1] r] $deck
        }
        foreach {p deck} $pipes {
            set log [read $p]
            if {[catch {close $p} err]} { error "ngspice failed on $deck: [tail $log 10]" }
            spit [file rootname $deck].log $log
            lappend logs $log
        }
    }
    return $logs
}

# Direct transients, a few copies per ngspice run. JOBS: list of dicts cell subckt file node state
# function type (n|p: the strike's junction) q (C), factors (list), or error TEXT. Returns per job a
# list of 0/1 (upset) per factor, or {error TEXT}.
proc upset_t::direct {dir corner jobs report} {
    variable corners
    set c [dict get $corners $corner]
    set vdd [dict get $c vdd]
    set half [expr {$vdd / 2.0}]
    set tr [expr {[param $report tau_r] * 1e-12}]
    set tf [expr {[param $report tau_f] * 1e-12}]
    regexp {^(\d+)x(\S+)$} [param $report load] -> nload loadcell
    # Own pulse: a behavioural current, the double exponential written out from t_s on, scaled by its
    # own area (trapezoids at 0.05 ps up to 400 ps after t_s, where the run ends) so that the charge
    # delivered is Q.
    set ts 50e-12
    set area 0.0
    set prev 0.0
    for {set k 1} {$k <= 8000} {incr k} {
        set t [expr {$k * 0.05e-12}]
        set sh [expr {exp(-$t / $tf) - exp(-$t / $tr)}]
        set area [expr {$area + 0.5 * ($sh + $prev) * 0.05e-12}]
        set prev $sh
    }
    check {[near $area [expr {$tf - $tr}] 0.01 0]} "pulse area $area vs tau_f-tau_r"

    set head "* upset direct check $corner\n.lib [kit models] [dict get $c lib]\n.include [kit stdspice]\n"
    append head ".temp [dict get $c temp]\nvdd vdd 0 $vdd\n"
    set parts {}
    set meas {}
    set result {}
    set j 0
    foreach job $jobs {
        lassign [subckt [dict get $job file] [dict get $job subckt]] ports lines
        set node [dict get $job node]
        set level [outputs [dict get $job function] [dict get $job state]]
        if {[dict exists $job error]} {
            lappend result [list error [dict get $job error]]
            incr j
            continue
        }
        # polarity (jobs): an n junction loses charge to VSS, a p junction gains it from VDD
        set type [dict get $job type]
        set types [node_types $lines $node]
        if {$type ni $types} {
            lappend result [list error "$node has no [expr {$type eq "n" ? {NMOS} : {PMOS}}] source/drain (types: $types)"]
            incr j
            continue
        }
        lappend result {}
        set inputs [dict create {*}[string map {= " " , " "} [dict get $job state]]]
        foreach f [dict get $job factors] {
            set tag "${j}_[string map {. p} $f]"
            set name "[dict get $job subckt]_$tag"
            set q [expr {[dict get $job q] * $f}]
            set pulse "i = (time > $ts) ? [format %.6e [expr {$q / $area}]] * (exp(-(time - $ts) / $tf) - exp(-(time - $ts) / $tr)) : 0"
            # the strike inside a copy of the subckt, between the node and the bulk terminal of the
            # transistor of the struck kind on it whose card name sorts first (the collected charge
            # leaves through the local substrate or well, which in ours sits behind the ring's
            # resistance; the report states the same choice): n node -> bulk (charge out), bulk -> p node
            set on {}
            foreach m [mos $lines] {
                lassign $m nm md - ms mt
                if {$mt eq $type && $node in [list $md $ms]} { lappend on $nm }
            }
            set bulk [bulk_of $lines [lindex [lsort $on] 0]]
            set d ".subckt $name [join $ports { }]\n[join $lines \n]\n"
            if {$type eq "n"} { append d "btest $node $bulk $pulse\n.ends\n" } else { append d "btest $bulk $node $pulse\n.ends\n" }
            set conn {}
            foreach p $ports {
                if {$p eq "VDD"} {
                    lappend conn vdd
                } elseif {$p eq "VSS"} {
                    lappend conn 0
                } elseif {[dict exists $level $p]} {
                    lappend conn out_${tag}_$p
                } else {
                    lappend conn [expr {[dict get $inputs $p] ? "vdd" : "0"}]
                }
            }
            append d "x$name [join $conn { }] $name\n"
            dict for {o lv} $level {
                for {set i 0} {$i < $nload} {incr i} { append d "xl_${tag}_$o$i l_${tag}_$o$i out_${tag}_$o vdd 0 $loadcell\n" }
                set m [string tolower "m_${tag}_$o"]
                append d ".meas tran $m [expr {$lv ? "min" : "max"}] v(out_${tag}_$o) from=0 to=[expr {$ts + 400e-12}]\n"
                lappend meas $j $f $m $lv
            }
            lappend parts $d
        }
        incr j
    }
    # a few copies per deck (one big circuit is far slower than several small ones), two decks at once
    set decks {}
    for {set k 0} {$k < [llength $parts]} {incr k 6} {
        set deck [file join $dir direct_${corner}_[expr {$k / 6}].cir]
        # 2 ps steps, as the bench (its 1 ps moved Qcrit by < 0.05 %; the window here is +-5 %)
        spit $deck "$head[join [lrange $parts $k [expr {$k + 5}]] {}].tran 2p [expr {$ts + 400e-12}]\n.control\npre_osdi [kit osdi]\nset num_threads=1\nrun\n.endc\n.end\n"
        lappend decks $deck
    }
    set vals {}
    foreach log [ngspice_many $decks] {
        foreach line [split $log \n] {
            if {[regexp {^(m_\S+)\s*=\s*(\S+)} $line -> m v]} { dict set vals $m $v }
        }
    }
    # upset per job and factor: any output crosses VDD/2 away from its level
    set up {}
    foreach {j f m lv} $meas {
        if {![dict exists $vals $m]} { error "no measurement $m in the logs of $dir/direct_$corner*.cir" }
        set v [dict get $vals $m]
        set u [expr {$lv ? $v < $half : $v > $half}]
        if {[dict exists $up $j $f]} { set u [expr {$u || [dict get $up $j $f]}] }
        dict set up $j $f $u
    }
    set out {}
    set j 0
    foreach job $jobs r $result {
        if {$r ne ""} { lappend out $r } else {
            set l {}
            foreach f [dict get $job factors] { lappend l [dict get $up $j $f] }
            lappend out $l
        }
        incr j
    }
    return $out
}

# A Magic layout (.mag) read here: rectangles per type, in um (no magscale line: 10 nm per unit).
proc upset_t::mag {file} {
    set scale 0.01
    set type ""
    set rects {}
    set labels {}
    foreach line [split [slurp $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> type]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $type [list [expr {$x1*$scale}] [expr {$y1*$scale}] [expr {$x2*$scale}] [expr {$y2*$scale}]]
        }
        # rlabel TYPE x1 y1 x2 y2 pos NAME, or flabel TYPE [s] x1 y1 x2 y2 pos font size rot dx dy NAME
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> lt x1 y1 x2 y2 name] ||
            [regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> lt x1 y1 x2 y2 name]} {
            lappend labels $name [list $lt [expr {$x1*$scale}] [expr {$y1*$scale}] [expr {$x2*$scale}] [expr {$y2*$scale}]]
        }
    }
    return [list $rects $labels]
}
# two rectangles share an edge piece or area (Magic's connectivity: corners alone do not connect)
proc upset_t::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set xo [expr {min($ax2,$bx2) - max($ax1,$bx1)}]
    set yo [expr {min($ay2,$by2) - max($ay1,$by1)}]
    return [expr {$xo > -1e-9 && $yo > -1e-9 && ($xo > 1e-9 || $yo > 1e-9)}]
}
proc upset_t::rgap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {hypot($dx, $dy)}]
}
# flood fill: the rectangles of POOL connected to SEED rectangles
# PLANES (optional): rect -> m (Metal1), c (contact) or d (diffusion); Metal1 and diffusion meet
# only through a contact, as in Magic.
proc upset_t::flood {seed pool {planes {}}} {
    set got $seed
    set todo $seed
    while {[llength $todo]} {
        set r [lindex $todo 0]
        set todo [lrange $todo 1 end]
        foreach p $pool {
            if {$p in $got || ![touch $r $p]} continue
            if {[dict size $planes] && [lsort [list [dict get $planes $r] [dict get $planes $p]]] eq {d m}} continue
            lappend got $p
            lappend todo $p
        }
    }
    return $got
}


# Our cell's drain pieces of output net NET from the Magic layout: Metal1, contacts and diffusion
# flooded from the net's label; drains = the net's n or p diffusion tiles grouped by touch (gates
# stop the flood); taps = the tap types. dict label -> {type gap rects}, label "NET@x,y" = lower-left corner.
proc upset_t::mag_pieces {magfile net} {
    lassign [mag $magfile] rects labels
    set get {{rects types} { set l {}; foreach t $types { if {[dict exists $rects $t]} { lappend l {*}[dict get $rects $t] } }; return $l }}
    # the net runs through Metal1, contacts and source/drain diffusion (a drain under a rail joins
    # two Metal1 pieces); gates (nmos/pmos tiles) and taps are not in the pool
    set planes {}
    foreach {pl types} {m {metal1} c {ndiffc pdiffc polycont psubdiffcont nsubdiffcont ptapdiffcont ntapdiffcont} d {ndiff pdiff}} {
        foreach r [apply $get $rects $types] { dict set planes $r $pl }
    }
    set m1pool [dict keys $planes]
    set seed {}
    foreach {name l} $labels {
        if {$name eq $net && [lindex $l 0] eq "metal1"} {
            foreach r $m1pool { if {[dict get $planes $r] ne "d" && [touch [lrange $l 1 4] $r]} { lappend seed $r } }
        }
    }
    check {[llength $seed]} "$magfile: no metal1 under label $net"
    set wire [flood $seed $m1pool $planes]
    set pieces {}
    foreach {type dtypes taps} [list n {ndiff ndiffc} [apply $get $rects {psubdiff psubdiffcont ptapdiff ptapdiffcont}] \
                                     p {pdiff pdiffc} [apply $get $rects {nsubdiff nsubdiffcont ntapdiff ntapdiffcont}]] {
        set pool [apply $get $rects $dtypes]
        set done {}
        foreach c $pool {
            if {$c ni $wire || $c in $done} continue
            set piece [flood [list $c] $pool]
            lappend done {*}$piece
            set x1 [tcl::mathfunc::min {*}[lmap r $piece {lindex $r 0}]]
            set y1 [tcl::mathfunc::min {*}[lmap r $piece {lindex $r 1}]]
            set gap 1e9
            foreach r $piece { foreach t $taps { set gap [expr {min($gap, [rgap $r $t])}] } }
            dict set pieces [format "%s@%.3f,%.3f" $net $x1 $y1] [list $type $gap $piece]
        }
    }
    return $pieces
}

proc upset_t::outnames {function} { return [lmap part [split $function ";"] {string trim [lindex [split $part =] 0]}] }

# MOS cards of a subckt body: list of {name d g s type}, terminals as written (extracted: NET.tN).
proc upset_t::mos {lines} {
    set out {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {![string match -nocase {[xm]*} [lindex $w 0]] || [llength $w] < 6} continue
        set model [string tolower [lindex $w 5]]
        if {[string match *nmos* $model]} { set t n } elseif {[string match *pmos* $model]} { set t p } else continue
        lappend out [list [lindex $w 0] [lindex $w 1] [lindex $w 2] [lindex $w 3] $t]
    }
    return $out
}
# an extracted node's net: Y.t3 -> Y; an unlabelled net's a_1_2# and a_1_2.t0 -> a_1_2
# the bulk terminal of MOS card NAME
proc upset_t::bulk_of {lines name} {
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] eq $name} { return [lindex $w 4] }
    }
    error "no MOS card $name"
}
proc upset_t::net {node} { return [string trimright [lindex [split $node .] 0] #] }

# The function name of every source/drain net, read here: a port keeps its name; another net is
# named by its junction kinds and, in brackets, the sorted gates of its transistors whose far side
# reaches a port other than a supply (walking through transistors, not back through the net, stopping
# at ports), "/", and the gates of the others: n(A/B) = between the A NMOS at Y and the B NMOS at VSS.
proc upset_t::names {lines ports} {
    set kinds {}
    set tr {}
    foreach m [mos $lines] {
        lassign $m - d g s t
        foreach x [list $d $s] { if {[net $x] ni {VDD VSS}} { dict set kinds [net $x] $t 1 } }
        lappend tr [list [net $d] [net $s] [net $g]]
    }
    set out {}
    foreach n [dict keys $kinds] {
        if {$n in $ports} { dict set out $n $n; continue }
        set toward {}
        set away {}
        foreach x $tr {
            lassign $x a b g
            if {$a eq $b || ($a ne $n && $b ne $n)} continue
            if {$g ni $ports} { error "gate net $g of $n is not a pin: a multi-stage cell, not handled here" }
            set far [expr {$a eq $n ? $b : $a}]
            # reach: the nets met from FAR without passing N
            set reach [list $far]
            for {set i 0} {$i < [llength $reach]} {incr i} {
                set r [lindex $reach $i]
                if {$r in $ports || $r in {VDD VSS}} continue
                foreach y $tr {
                    lassign $y p q
                    if {$p eq $r && $q ne $n && $q ni $reach} { lappend reach $q }
                    if {$q eq $r && $p ne $n && $p ni $reach} { lappend reach $p }
                }
            }
            set hit 0
            foreach r $reach { if {$r in $ports && $r ni {VDD VSS}} { set hit 1 } }
            if {$hit} { lappend toward $g } else { lappend away $g }
        }
        dict set out $n "[join [lsort [dict keys [dict get $kinds $n]]] {}]([join [lsort -unique $toward] ,]/[join [lsort -unique $away] ,])"
    }
    return $out
}

# Switch-level value of every source/drain net in STATE ("A=1,B=0"): transistors ON by their gate's
# logic value (inputs from the state, outputs from the function), nets joined through ON transistors;
# a group with an ON path to VDD is 1, to VSS 0, to neither X (floating). dict net -> 0|1|X.
proc upset_t::switch_level {lines function state} {
    set val [dict create VDD 1 VSS 0]
    foreach kv [split $state ,] { lassign [split $kv =] k v; dict set val $k $v }
    dict for {o v} [outputs $function $state] { dict set val $o $v }
    set on {}
    set nets {}
    foreach m [mos $lines] {
        lassign $m - d g s t
        if {![dict exists $val [net $g]]} { error "gate [net $g] has no logic value in $state" }
        set gv [dict get $val [net $g]]
        if {($t eq "n" && $gv == 1) || ($t eq "p" && $gv == 0)} { lappend on [list [net $d] [net $s]] }
        foreach x [list $d $s] { if {[net $x] ni {VDD VSS} && [net $x] ni $nets} { lappend nets [net $x] } }
    }
    set out {}
    foreach n $nets {
        set group [list $n]
        set todo [list $n]
        set to {}
        while {[llength $todo]} {
            set x [lindex $todo 0]
            set todo [lrange $todo 1 end]
            foreach e $on {
                lassign $e a b
                foreach {p q} [list $a $b $b $a] {
                    if {$p ne $x} continue
                    if {$q in {VDD VSS}} { dict set to $q 1 } elseif {$q ni $group} { lappend group $q; lappend todo $q }
                }
            }
        }
        if {[dict exists $to VDD] && [dict exists $to VSS]} { error "$n: VDD and VSS both ON in $state" }
        dict set out $n [expr {[dict exists $to VDD] ? 1 : [dict exists $to VSS] ? 0 : "X"}]
    }
    # the outputs must agree with the function
    dict for {o v} [outputs $function $state] {
        if {[dict exists $out $o] && [dict get $out $o] ne $v} { error "$o is [dict get $out $o] at switch level in $state, $v by the function" }
    }
    return $out
}

# Our extracted source/drain node -> report label NAME@x,y: the diffusion piece of layout/<cell>.mag
# (n or p diffusion tiles joined by touch; gates split them) that holds the node's terminal point
# (rnode in Magic's res.ext), x,y its lower-left corner; NAME from names.
proc upset_t::node_map {cell function} {
    lassign [mag [file join $::top layout $cell.mag]] rects labels
    set pieces {}
    foreach dtypes {{ndiff ndiffc} {pdiff pdiffc}} {
        set pool {}
        foreach t $dtypes { if {[dict exists $rects $t]} { lappend pool {*}[dict get $rects $t] } }
        set done {}
        foreach c $pool {
            if {$c in $done} continue
            set piece [flood [list $c] $pool]
            lappend done {*}$piece
            lappend pieces [list [tcl::mathfunc::min {*}[lmap r $piece {lindex $r 0}]] \
                                 [tcl::mathfunc::min {*}[lmap r $piece {lindex $r 1}]] $piece]
        }
    }
    set resext [file join $::top build $cell ext_pex $cell.res.ext]
    lassign [subckt [file join $::top build $cell ${cell}_pex.spice] $cell] ports lines
    set nm [names $lines $ports]
    set sd {}
    foreach m [mos $lines] { lappend sd [lindex $m 1] [lindex $m 3] }
    set unit 0.01
    set map {}
    foreach line [split [slurp $resext] \n] {
        if {[regexp {^scale \S+ \S+ (\S+)} $line -> l]} { set unit [expr {0.01 * $l}] }
        if {![regexp {^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+)} $line -> node x y] || $node ni $sd} continue
        if {![dict exists $nm [net $node]]} continue
        set pt [list [expr {$x * $unit}] [expr {$y * $unit}] [expr {$x * $unit}] [expr {$y * $unit}]]
        foreach pc $pieces {
            lassign $pc x1 y1 rs
            foreach r $rs {
                if {[rgap $r $pt] < 1e-6} { dict set map $node [format "%s@%.3f,%.3f" [dict get $nm [net $node]] $x1 $y1] }
            }
        }
    }
    return $map
}

# Every struck (label, state, kind) of a netlist, and the sensitive ones read at switch level: a node
# of an n (p) source/drain on a net at 1 (0). Floating nets (X) are not sensitive. MAP renames nodes
# (ours). Returns {all sensitive}, each sorted.
proc upset_t::expected_nodes {lines function map} {
    set nodes {}
    foreach m [mos $lines] {
        foreach n [list [lindex $m 1] [lindex $m 3]] { if {[net $n] ni {VDD VSS} && $n ni $nodes} { lappend nodes $n } }
    }
    set all {}
    set sens {}
    foreach st [states $function] {
        set sw [switch_level $lines $function $st]
        foreach n $nodes {
            set label [expr {[dict exists $map $n] ? [dict get $map $n] : $n}]
            foreach t [node_types $lines $n] {
                lappend all [list $label $st $t]
                set v [dict get $sw [net $n]]
                if {($v eq "1" && $t eq "n") || ($v eq "0" && $t eq "p")} { lappend sens [list $label $st $t] }
            }
        }
    }
    return [list [lsort -unique $all] [lsort -unique $sens]]
}

# Every input state "A=0,B=1" of a function, first input most significant.
proc upset_t::states {function} {
    set ins {}
    foreach part [split $function ";"] {
        regexp {=(.+)$} $part -> e
        foreach id [regexp -all -inline {[A-Za-z_]\w*} $e] { if {$id ni $ins} { lappend ins $id } }
    }
    set ins [lsort -dictionary $ins]
    set all {}
    for {set k 0} {$k < (1 << [llength $ins])} {incr k} {
        set st {}
        set i [llength $ins]
        foreach p $ins { incr i -1; lappend st "$p=[expr {($k >> $i) & 1}]" }
        lappend all [join $st ,]
    }
    return $all
}

# The netlist file and node of a report row's cell: ours (extracted, node found through node_map) or
# the kit's schematic netlist.
proc upset_t::where {ours r inverse} {
    set node [dict get $r node]
    if {[dict get $r cell] eq $ours} {
        check {[dict exists $inverse $node] && [llength [dict get $inverse $node]] == 1} \
            "$ours: report node $node is not one extracted node ([expr {[dict exists $inverse $node] ? [dict get $inverse $node] : {none}}])"
        return [list [file join $::top build $ours ${ours}_pex.spice] [dict get $inverse $node]]
    }
    return [list [kit stdspice] $node]
}

# Jobs for every qcrit and screen row of a report at one corner (OURS "-": a kit-only report).
# A qcrit row's polarity comes from the switch-level value of its net (1: n, 0: p) and must be the
# row's kind; a floating net cannot be sensitive. A screen row is struck as its kind says. "none":
# qmax must not upset.
proc upset_t::jobs {ours function report corner} {
    set jobs {}
    set inverse {}
    if {$ours ne "-"} { dict for {node label} [node_map $ours $function] { dict lappend inverse $label $node } }
    set sw {}
    foreach r $report {
        if {[dict get $r figure] ni {qcrit screen} || [dict get $r corner] ne $corner} continue
        lassign [where $ours $r $inverse] file node
        set cell [dict get $r cell]
        set job [dict create cell $cell subckt $cell file $file node $node label [dict get $r node] \
                 state [dict get $r state] function $function type [dict get $r type]]
        if {[dict get $r figure] eq "qcrit"} {
            if {![dict exists $sw $cell [dict get $r state]]} {
                dict set sw $cell [dict get $r state] [switch_level [lindex [subckt $file $cell] 1] $function [dict get $r state]]
            }
            set v [dict get $sw $cell [dict get $r state] [net $node]]
            set t [expr {$v eq "1" ? "n" : $v eq "0" ? "p" : "X"}]
            if {$t eq "X"} {
                dict set job error "$node floats in [dict get $r state] at switch level: not sensitive"
            } elseif {$t ne [dict get $r type]} {
                dict set job error "$node is $v in [dict get $r state]: struck through $t, the report says [dict get $r type]"
            }
            dict set job type $t
        }
        if {[dict get $r value] eq "none"} {
            dict set job q [expr {[param $report qmax] * 1e-15}]
            dict set job factors {1.0}
        } else {
            dict set job q [expr {[dict get $r value] * 1e-15}]
            dict set job factors {0.95 1.05}
        }
        lappend jobs $job
    }
    return $jobs
}

# The cnode, drive and level rows of a report at one corner against a run written here: each row its
# own copy of the cell with the inputs at the state and the loads; cnode: an AC voltage of 1 V on the
# node through 1 nF (DC open; 1 F would drown the node's admittance in rounding), the node's admittance
# Y = 1 / (V/I - 1/(j omega 1 nF)), C = |Im Y| / omega; drive: a source holds the output at VDD/2, its DC
# current; level: the node's DC voltage. ROWS: the rows to check (default all of the corner).
# Returns a list of failures ("" per row that agrees: C and drive within 2 %, level within 0.01 V).
proc upset_t::small {dir corner ours function report {rows {}}} {
    variable corners
    set c [dict get $corners $corner]
    set vdd [dict get $c vdd]
    set fac [param $report fac]
    regexp {^(\d+)x(\S+)$} [param $report load] -> nload loadcell
    if {![llength $rows]} {
        foreach r $report { if {[dict get $r figure] in {cnode drive level} && [dict get $r corner] eq $corner} { lappend rows $r } }
    }
    set inverse {}
    if {$ours ne "-"} { dict for {node label} [node_map $ours $function] { dict lappend inverse $label $node } }
    set head "* upset small-signal and DC check $corner\n.lib [kit models] [dict get $c lib]\n.include [kit stdspice]\n"
    append head ".temp [dict get $c temp]\nvdd vdd 0 $vdd\n"
    set parts {}
    set j 0
    set what {}
    foreach r $rows {
        set fig [dict get $r figure]
        set cell [dict get $r cell]
        set file [expr {$cell eq $ours ? [file join $::top build $ours ${ours}_pex.spice] : [kit stdspice]}]
        if {$fig eq "level"} {
            # the inner net named by the row: any of its nodes (all at one DC level)
            lassign [subckt $file $cell] ports lines
            set nn ""
            dict for {n nm} [names $lines $ports] { if {$nm eq [dict get $r node]} { set nn $n } }
            if {$nn eq ""} { lappend what $r "no net named [dict get $r node] in $cell"; continue }
            set node ""
            foreach m [mos $lines] { foreach x [list [lindex $m 1] [lindex $m 3]] { if {$node eq "" && [net $x] eq $nn} { set node $x } } }
        } elseif {$fig eq "cnode"} {
            lassign [where $ours $r $inverse] file node
        } else {
            set node [dict get $r node]
        }
        lassign [subckt $file $cell] ports lines
        set level [outputs $function [dict get $r state]]
        set inputs [dict create {*}[string map {= " " , " "} [dict get $r state]]]
        set name "${cell}_s$j"
        set extra [expr {$node ni $ports && $fig ne "drive"}]
        set d ".subckt $name [join $ports { }][expr {$extra ? " $node" : ""}]\n[join $lines \n]\n.ends\n"
        set opc ""
        set acc ""
        set conn {}
        foreach p $ports {
            if {$p eq "VDD"} { lappend conn vdd } elseif {$p eq "VSS"} { lappend conn 0 } elseif {$p eq $node} {
                lappend conn n_$j
            } elseif {[dict exists $level $p]} { lappend conn o_${j}_$p } else {
                lappend conn [expr {[dict get $inputs $p] ? "vdd" : "0"}]
            }
        }
        if {$extra} { lappend conn n_$j }
        append d "x$name [join $conn { }] $name\n"
        dict for {o lv} $level {
            set on [expr {$o eq $node ? "n_$j" : "o_${j}_$o"}]
            for {set i 0} {$i < $nload} {incr i} { append d "xl_${j}_$o$i l_${j}_$o$i $on vdd 0 $loadcell\n" }
        }
        switch -- $fig {
            cnode { append d "cbig_$j n_$j a_$j 1e-9\nvac_$j a_$j 0 dc 0 ac 1\n"
                    append acc "let y_$j = 1 / (-1 / i(vac_$j) - 1 / j(2 * pi * $fac * 1e-9))\n"
                    append acc "let c_$j = abs(imag(y_$j)) / (2 * pi * $fac)\nprint c_$j\n" }
            drive { append d "vf_$j n_$j 0 dc [expr {$vdd / 2.0}]\n"
                    append opc "let c_$j = abs(i(vf_$j))\nprint c_$j\n" }
            level { append opc "let c_$j = v(n_$j)\nprint c_$j\n" }
        }
        lappend what $r $j
        lappend parts [list $d $opc $acc]
        incr j
    }
    # up to 20 copies a deck (each copy alone: inputs and supply ideal, so one op and one ac serve all)
    set decks {}
    for {set k 0} {$k < [llength $parts]} {incr k 20} {
        set net ""
        set opc ""
        set acc ""
        foreach pt [lrange $parts $k [expr {$k + 19}]] { lassign $pt x y z; append net $x; append opc $y; append acc $z }
        set deck [file join $dir small_${corner}_[expr {$k / 20}].cir]
        set ctl "op\n$opc"
        if {$acc ne ""} { append ctl "ac lin 1 $fac $fac\n$acc" }
        spit $deck "$head$net.control\npre_osdi [kit osdi]\nset num_threads=1\n$ctl.endc\n.end\n"
        lappend decks $deck
    }
    set vals {}
    foreach log [ngspice_many $decks] {
        foreach line [split $log \n] { if {[regexp {^c_(\d+)\s*=\s*(\S+)} $line -> k v]} { dict set vals $k $v } }
    }
    set out {}
    foreach {r k} $what {
        set v [dict get $r value]
        set tag "[dict get $r figure] $corner [dict get $r state] [dict get $r node] [dict get $r cell] $v [dict get $r unit]"
        if {![string is integer -strict $k]} { lappend out "$tag: $k"; continue }
        if {![dict exists $vals $k]} { lappend out "$tag: no value c_$k in the logs of $dir/small_$corner*.cir"; continue }
        set got [dict get $vals $k]
        switch -- [dict get $r figure] {
            cnode { set ok [near $v [expr {$got * 1e15}] 0.02 0]; set got "[format %.3f [expr {$got * 1e15}]] fF" }
            drive { set ok [near $v [expr {$got * 1e6}] 0.02 0]; set got "[format %.2f [expr {$got * 1e6}]] uA" }
            level { set ok [near $v $got 0 0.01]; set got "[format %.3f $got] V" }
        }
        lappend out [expr {$ok ? "" : "$tag: here $got"}]
    }
    return $out
}

# Verdict of one job: "" when Qcrit holds (0.95 x no upset, 1.05 x upset; none: no upset at qmax).
# The direct runs agree with the bisection within 1 % (0.99 x holds, 1.01 x upsets, checked by hand).
proc upset_t::verdict {job res} {
    if {[lindex $res 0] eq "error"} { return [lindex $res 1] }
    set what "[dict get $job cell] [dict get $job label] [dict get $job state] Q=[format %.3f [expr {[dict get $job q]*1e15}]] fC"
    if {[dict get $job factors] eq {1.0}} {
        return [expr {[lindex $res 0] ? "$what: upsets at qmax although the report says none" : ""}]
    }
    lassign $res ulo uhi
    if {$ulo} { return "$what: upsets at 0.95 x Qcrit" }
    if {!$uhi} { return "$what: no upset at 1.05 x Qcrit" }
    return ""
}

proc upset_t::ensure_cell {cell} { make_ok [file join $::top build $cell cell.done] }
proc upset_t::report {cell} { return [rows [file join $::top doc upset $cell.tsv]] }

# ---- the tests (each in a proc: test bodies run at global level)

proc upset_t::t_regenerates {} {
    foreach row [cells] {
        lassign $row cell twin function
        # the main job of this session ran the bench and compared the committed report already
        if {[session_signoff_ok $cell "char tt+ss, upset"]} {
            set log [slurp [file join $::top build signoff $cell.log]]
            check {[string match "*doc/upset/$cell.tsv equals the regenerated*" $log]} "the main job's upset step gave no comparison verdict"
            check {[file exists $::top/build/upset/$cell/strike_tt.log] && [file exists $::top/build/upset/$cell/strike_ss.log]} "decks/logs not under build/upset/$cell"
            continue
        }
        set d [rundir upset_regen_$cell]
        set out [make_ok upset C=$cell BUILD=$d]
        check {[string match "*doc/upset/$cell.tsv equals the regenerated*" $out]} "no comparison verdict: [tail $out 5]"
        check {[file exists $d/upset/$cell/strike_tt.log] && [file exists $d/upset/$cell/strike_ss.log]} "decks/logs not under $d/upset/$cell"
    }
}

# Every qcrit and screen row (tt and ss) in a direct transient, and every cnode, drive and level row
# in a run of its own; OURS "-" for a kit-only report. Returns the failures.
proc upset_t::check_report {d ours function report} {
    variable corners
    set bad {}
    set n 0
    foreach corner {tt ss} {
        set info [dict get $corners $corner]
        set said ""
        foreach r $report {
            if {[dict get $r figure] eq "param" && [dict get $r node] eq "corner" && [dict get $r corner] eq $corner} { set said [dict get $r value] }
        }
        check {$said eq "[dict get $info lib] [dict get $info vdd]V [dict get $info temp]C"} "report corner $corner is '$said'"
        set jobs [jobs $ours $function $report $corner]
        foreach job $jobs res [direct $d $corner $jobs $report] {
            set v [verdict $job $res]
            if {$v ne ""} { lappend bad "$corner: $v" }
            incr n
        }
        foreach v [small $d $corner $ours $function $report] { if {$v ne ""} { lappend bad "$corner: $v" } }
    }
    check {$n >= 4} "only $n qcrit/screen rows in the report"
    return $bad
}

proc upset_t::t_direct {} {
    foreach row [cells] {
        lassign $row cell twin function
        ensure_cell $cell
        set bad [check_report [rundir upset_direct_$cell] $cell $function [report $cell]]
        check {![llength $bad]} "$cell: [join $bad {; }]"
    }
}

# Damaged copies of the qcrit rows of CELL at CORNER, each with what the direct check must say:
# doubled, halved, the state of the first input flipped, the kind (n/p) swapped; on the first row also
# just past the +-5 % window each side (bad) and just inside it (good). List of {why good|bad row}.
proc upset_t::damaged_rows {report cell corner} {
    set out {}
    set first 1
    foreach r $report {
        if {[dict get $r figure] ne "qcrit" || [dict get $r cell] ne $cell || [dict get $r corner] ne $corner ||
            ![string is double -strict [dict get $r value]]} continue
        set scales {2.0 bad 0.5 bad}
        if {$first} { lappend scales 1.07 bad 0.93 bad 1.03 good 0.97 good }
        foreach {k w} $scales {
            lappend out [list "x$k" $w [dict replace $r value [format %.4f [expr {$k * [dict get $r value]}]]]]
        }
        regexp {^(\w+)=(\d)(.*)$} [dict get $r state] -> p v rest
        lappend out [list "state $p flipped" bad [dict replace $r state "$p=[expr {1 - $v}]$rest"]]
        lappend out [list "kind swapped" bad [dict replace $r type [expr {[dict get $r type] eq "n" ? "p" : "n"}]]]
        set first 0
    }
    return $out
}

# Runs DAMAGED ({why good|bad row}) through jobs and the direct check; returns the failures.
proc upset_t::check_damaged {d ours function report corner damaged} {
    set params {}
    foreach r $report { if {[dict get $r figure] eq "param"} { lappend params $r } }
    set jobs {}
    foreach dm $damaged { lappend jobs {*}[jobs $ours $function [concat $params [list [lindex $dm 2]]] $corner] }
    set fails {}
    foreach job $jobs res [direct $d $corner $jobs $report] dm $damaged {
        lassign $dm why want r
        set v [verdict $job $res]
        if {$want eq "bad" && $v eq ""} { lappend fails "damaged row ($why) passed: [dict get $r node] [dict get $r state] [dict get $r type] [dict get $r value] -> $res" }
        if {$want eq "good" && $v ne ""} { lappend fails "row just inside the window ($why) failed: $v" }
    }
    return $fails
}

proc upset_t::t_damaged {} {
    foreach row [cells] {
        lassign $row cell twin function
        ensure_cell $cell
        set report [report $cell]
        set damaged [damaged_rows $report $cell tt]
        check {[llength $damaged] >= 3} "no rows of $cell"
        set fails [check_damaged [rundir upset_damaged_$cell] $cell $function $report tt $damaged]
        check {![llength $fails]} [join $fails "; "]
    }
}

# The report's qcrit set per cell and corner equals the switch-level one, and qcrit + screen rows
# cover every (node, state, kind) of the netlist once.
proc upset_t::check_nodes {report name file function map} {
    lassign [subckt $file $name] ports lines
    lassign [expected_nodes $lines $function $map] all want
    foreach corner {tt ss} {
        set got {}
        set every {}
        foreach r $report {
            if {[dict get $r figure] ni {qcrit screen} || [dict get $r cell] ne $name || [dict get $r corner] ne $corner} continue
            set k [list [dict get $r node] [dict get $r state] [dict get $r type]]
            lappend every $k
            if {[dict get $r figure] eq "qcrit"} { lappend got $k }
        }
        check {[lsort $got] eq $want} "$name $corner: report has {[lsort $got]}, the switch-level reading gives {$want}"
        check {[lsort $every] eq $all} "$name $corner: qcrit + screen rows {[lsort $every]}, every struck node {$all}"
    }
}

proc upset_t::t_nodes {} {
    foreach row [cells] {
        lassign $row cell twin function
        ensure_cell $cell
        set report [report $cell]
        check_nodes $report $cell [file join $::top build $cell ${cell}_pex.spice] $function [node_map $cell $function]
        check_nodes $report $twin [kit stdspice] $function {}
    }
}

# The kit-only bench on CELL: rows complete and sensitive as read at switch level, the inner nodes'
# sensitive states as written by hand (INNER: function name -> states), every figure in a direct run,
# and damaged rows (qcrit x2, x0.5, state flipped, kind swapped; an inner node moved to a state where
# it is not sensitive; a screened none given a Qcrit; cnode x2 and /1.5, drive x0.5, drive and level
# from another state) caught.
proc upset_t::t_kit {cell inner} {
    set d [rundir upset_kit_$cell]
    set out [sh env OMP_NUM_THREADS=1 tclsh [file join $::top scripts upset.tcl] kit $cell $d]
    check {[string match "*-> $d/$cell.tsv, $d/$cell.md*" $out]} "no report line: [tail $out 3]"
    set report [rows $d/$cell.tsv]
    set function [lindex [regexp -inline {function : "([^"]+)"} [liberty_cell $cell]] 1]
    check {$function ne ""} "no function of $cell in the kit Liberty"
    set function "Y=$function"
    check_nodes $report $cell [kit stdspice] $function {}
    # the inner nodes, by hand
    foreach corner {tt ss} {
        foreach {nm states} $inner {
            set got {}
            foreach r $report {
                if {[dict get $r figure] eq "qcrit" && [dict get $r corner] eq $corner && [dict get $r net] eq $nm} { lappend got [dict get $r state] }
            }
            check {[lsort $got] eq [lsort $states]} "$cell $corner: $nm sensitive in {$got}, by hand {$states}"
        }
    }
    set bad [check_report $d - $function $report]
    check {![llength $bad]} "$cell: [join $bad {; }]"
    # damaged rows
    set damaged [damaged_rows $report $cell tt]
    foreach {nm states} $inner {
        foreach r $report {
            if {[dict get $r figure] ne "qcrit" || [dict get $r corner] ne "tt" || [dict get $r net] ne $nm} continue
            foreach st [upset_t::states $function] {
                if {$st ni $states} { lappend damaged [list "$nm moved to $st" bad [dict replace $r state $st]]; break }
            }
        }
    }
    foreach r $report {
        if {[dict get $r figure] eq "screen" && [dict get $r corner] eq "tt" && [dict get $r value] eq "none"} {
            set q [lsearch -inline -index 0 -exact [lmap x $report {list [dict get $x figure] [dict get $x value]}] qcrit]
            lappend damaged [list "screened none given [lindex $q 1] fC" bad [dict replace $r value [lindex $q 1]]]
            break
        }
    }
    set fails [check_damaged $d - $function $report tt $damaged]
    set sm {}
    set want {}
    set byfig {}
    foreach r $report { if {[dict get $r figure] in {cnode drive level} && [dict get $r corner] eq "tt"} { dict lappend byfig [dict get $r figure] $r } }
    foreach {fig k} {cnode 2.0 cnode 0.6667 drive 0.5} {
        set r [lindex [dict get $byfig $fig] 0]
        lappend sm [dict replace $r value [format %.4f [expr {[dict get $r value] * $k}]]]
        lappend want "$fig x$k"
    }
    # drive and level from another state: the first row whose value differs from the state's own
    foreach fig {drive level} {
        set rs [dict get $byfig $fig]
        set r0 [lindex $rs 0]
        foreach r $rs {
            if {[dict get $r node] eq [dict get $r0 node] && abs([dict get $r value] - [dict get $r0 value]) > 0.1 * max(abs([dict get $r0 value]), 0.2)} {
                lappend sm [dict replace $r0 value [dict get $r value]]
                lappend want "$fig from [dict get $r state]"
                break
            }
        }
    }
    foreach v [small $d tt - $function $report $sm] w $want {
        if {$v eq ""} { lappend fails "damaged $w passed the small-signal/DC check" }
    }
    check {[llength $want] == 5} "only damaged figures {$want}"
    check {![llength $fails]} "$cell: [join $fails {; }]"
    puts "  $cell: [llength $damaged] damaged rows and [llength $want] damaged figures, each caught"
}

# A cell's group of the kit's typical Liberty, as text.
proc upset_t::liberty_cell {cell} {
    set text [slurp [kit libtt]]
    set i [string first "cell ($cell)" $text]
    if {$i < 0} { error "no cell $cell in [kit libtt]" }
    return [string range $text $i [brace_end $text $i]]
}

proc upset_t::t_compare {} {
    set d [rundir upset_compare]
    foreach row [cells] {
        lassign $row cell twin function
        set ref [file join $::top doc upset $cell.tsv]
        set md [file join $::top doc upset $cell.md]
        set origref $ref
        set cmp [list tclsh [file join $::top scripts upset.tcl] compare $ref]
        lassign [sh_status {*}$cmp $ref $md] code out
        check {$code == 0} "report differs from itself: $out"
        # a level row (0.500 V) added to both sides when the cell has no inner node, for the V window
        set lines [split [string trimright [slurp $ref] \n] \n]
        if {[lsearch -regexp $lines "^level\t"] < 0} {
            lappend lines "level\ttt\tA=0\tn(A/B)\tn(A/B)\t-\t$cell\t0.500\tV"
            set ref [file join $d with_level.tsv]
            spit $ref [join $lines \n]\n
            set cmp [list tclsh [file join $::top scripts upset.tcl] compare $ref]
        }
        check {[lsearch -regexp $lines "^screen\t\\S+\t\\S+\t\\S+\t\\S+\t\\S+\t\\S+\tnone"] >= 0} "no screened none row to damage"
        # edit the first row of a figure: its value through a command prefix
        set edit {{lines fig cmd} {
            set i [lsearch -regexp $lines "^$fig\t"]
            set f [split [lindex $lines $i] \t]
            lset f 7 [{*}$cmd [lindex $f 7]]
            return [join [lreplace $lines $i $i [join $f \t]] \n]
        }}
        foreach {fig cmd want} {
            qcrit {apply {v {format %.4f [expr {$v * 1.0099}]}}} 0
            qcrit {apply {v {format %.4f [expr {$v * 1.0101}]}}} 1
            qcrit {apply {v {format %.4f [expr {$v * 0.9901}]}}} 0
            qcrit {apply {v {format %.4f [expr {$v * 0.9899}]}}} 1
            qcrit {apply {v {format %.3f [expr {$v * 2}]}}} 1
            qcrit {apply {v {return none}}} 1
            np_gap {apply {v {format %.4f [expr {$v + 0.0004}]}}} 0
            np_gap {apply {v {format %.4f [expr {$v + 0.0006}]}}} 1
            np_gap {apply {v {format %.4f [expr {$v - 0.0004}]}}} 0
            np_gap {apply {v {format %.4f [expr {$v - 0.0006}]}}} 1
            ndrain_ptap {apply {v {format %.3f [expr {$v * 2}]}}} 1
            param {apply {v {return 6.0}}} 1
            screen {apply {v {return 12.000}}} 1
            cnode {apply {v {format %.4f [expr {$v * 1.0099}]}}} 0
            cnode {apply {v {format %.4f [expr {$v * 1.0101}]}}} 1
            cnode {apply {v {format %.4f [expr {$v * 0.9899}]}}} 1
            drive {apply {v {format %.4f [expr {$v * 0.9901}]}}} 0
            drive {apply {v {format %.4f [expr {$v * 0.9899}]}}} 1
            drive {apply {v {format %.4f [expr {$v * 1.0101}]}}} 1
            level {apply {v {format %.4f [expr {$v + 0.0049}]}}} 0
            level {apply {v {format %.4f [expr {$v + 0.0051}]}}} 1
            level {apply {v {format %.4f [expr {$v - 0.0049}]}}} 0
            level {apply {v {format %.4f [expr {$v - 0.0051}]}}} 1
        } {
            set f [file join $d damaged.tsv]
            spit $f [apply $edit $lines $fig $cmd]
            lassign [sh_status {*}$cmp $f] code out
            check {($code != 0) == $want} "$fig edited by {$cmd}: compare exit $code, expected [expr {$want ? {failure} : {pass}}]: $out"
        }
        set i [lsearch -regexp $lines "^qcrit\t"]
        spit [file join $d missing.tsv] [join [lreplace $lines $i $i] \n]
        lassign [sh_status {*}$cmp [file join $d missing.tsv]] code out
        check {$code != 0 && [string match "*row missing*" $out]} "a missing row passed: $out"
        spit [file join $d extra.tsv] [join [linsert $lines end "qcrit\ttt\tA=0\tX@0.000,0.000\tX\tn\t$cell\t1.000\tfC"] \n]
        lassign [sh_status {*}$cmp [file join $d extra.tsv]] code out
        check {$code != 0 && [string match "*new row*" $out]} "an extra row passed: $out"
        set mdtext [slurp $md]
        set m [lindex [regexp -inline {\| \d+\.\d{3} \|} $mdtext] 0]
        check {$m ne ""} "no Qcrit cell in $md"
        spit [file join $d damaged.md] [string map [list $m "| 9[string range $m 2 end]"] $mdtext]
        lassign [sh_status tclsh [file join $::top scripts upset.tcl] compare $origref $origref [file join $d damaged.md]] code out
        check {$code != 0} "a damaged .md passed: $out"
    }
}

proc upset_t::t_synthetic {} {
    set d [rundir upset_spacing_synth]
    set read {{f} {
        set rows {}
        foreach line [split [slurp $f] \n] { if {$line ne "" && ![string match #* $line]} { lappend rows [split $line \t] } }
        return $rows
    }}
    set same {{a b} {
        if {[llength $a] != [llength $b]} { return 0 }
        foreach ra $a rb $b {
            foreach x $ra y $rb {
                if {[string is double -strict $x] && [string is double -strict $y]} {
                    if {abs($x - $y) > 0.0005} { return 0 }
                } elseif {$x ne $y} { return 0 }
            }
        }
        return 1
    }}
    foreach shift {0 0.005} {
        file mkdir $d/s$shift
        sh {*}[kit::kpy] [file join $::top tests cases upset_spacing_case.py] -rd out=$d/s$shift -rd shift=$shift
        sh {*}[kit::kpy] [file join $::top scripts upset_spacing.py] -rd gds=$d/s$shift/case.gds -rd cell=case \
            -rd nets=Y -rd out=$d/s$shift/got.tsv
        dict set got $shift [apply $read $d/s$shift/got.tsv]
        dict set exp $shift [apply $read $d/s$shift/expected.tsv]
    }
    check {[apply $same [dict get $got 0] [dict get $exp 0]]} "synthetic case: got {[dict get $got 0]}, expected {[dict get $exp 0]}"
    check {[apply $same [dict get $got 0.005] [dict get $exp 0.005]]} "shifted case: got {[dict get $got 0.005]}, expected {[dict get $exp 0.005]}"
    check {![apply $same [dict get $got 0.005] [dict get $exp 0]]} "a 5 nm tap move was not seen: {[dict get $got 0.005]}"
    check {[lindex [dict get $got 0] 0 7] eq "0.500" && [lindex [dict get $got 0] 2 7] eq "1.500"} "known values 0.500 / 1.500: [dict get $got 0]"
    # the stack below: an inner node named n(/A,B), its tap gap and its gaps to Y's drains; moved 5 nm
    foreach st {0 0.005} {
        file mkdir $d/stack$st
        sh {*}[kit::kpy] [file join $::top tests cases upset_spacing_case.py] -rd out=$d/stack$st -rd shift=0 -rd stack=$st
        sh {*}[kit::kpy] [file join $::top scripts upset_spacing.py] -rd gds=$d/stack$st/case.gds -rd cell=case \
            -rd nets=Y -rd out=$d/stack$st/got.tsv
        dict set got stack$st [apply $read $d/stack$st/got.tsv]
        dict set exp stack$st [apply $read $d/stack$st/expected.tsv]
        check {[apply $same [dict get $got stack$st] [dict get $exp stack$st]]} "stack case $st: got {[dict get $got stack$st]}, expected {[dict get $exp stack$st]}"
    }
    check {![apply $same [dict get $got stack0.005] [dict get $exp stack0]]} "a 5 nm stack move was not seen: {[dict get $got stack0.005]}"
    set inner [lsearch -inline -index 1 -exact [dict get $got stack0] n(/A,B)]
    check {[lindex $inner 7] eq "1.628" && [lindex [dict get $got stack0] end 7] eq "4.000"} "known values 1.628 / 4.000: [dict get $got stack0]"
}

# The spacing rows of CELLNAME in REPORT against MAGFILE read here.
proc upset_t::check_mag {report cellname magfile function} {
    foreach out [outnames $function] {
        set pieces [mag_pieces $magfile $out]
        set want {}
        dict for {k v} $pieces {
            lassign $v type gap
            lappend want [list [expr {$type eq "n" ? "ndrain_ptap" : "pdrain_ntap"}] $k $type [format %.3f $gap]]
        }
        set np 1e9
        dict for {k v} $pieces {
            dict for {k2 v2} $pieces {
                if {[lindex $v 0] eq "n" && [lindex $v2 0] eq "p"} {
                    foreach a [lindex $v 2] { foreach b [lindex $v2 2] { set np [expr {min($np, [rgap $a $b])}] } }
                }
            }
        }
        lappend want [list np_gap $out np [format %.3f $np]]
        set got {}
        foreach r $report {
            if {[dict get $r cell] eq $cellname && [dict get $r figure] in {ndrain_ptap pdrain_ntap np_gap} && [dict get $r net] eq $out} {
                lappend got [list [dict get $r figure] [dict get $r node] [dict get $r type] [dict get $r value]]
            }
        }
        check {[llength $want] >= 3} "$cellname $out: $magfile gives only {$want}"
        check {[lsort $got] eq [lsort $want]} "$cellname $out: report {[lsort $got]} vs $magfile {[lsort $want]}"
    }
}

proc upset_t::t_mag {} {
    foreach row [cells] {
        lassign $row cell twin function
        check_mag [report $cell] $cell [file join $::top layout $cell.mag] $function
    }
}

proc upset_t::t_mag_kit {} {
    foreach row [cells] {
        lassign $row cell twin function
        set d [rundir upset_kitmag_$twin]
        spit $d/read.tcl "gds readonly true\ngds read [kit stdgds]\nload $twin\nselect top cell\nexpand\nsave $d/$twin\nquit -noprompt\n"
        sh magic -dnull -noconsole -rcfile [kit magicrc] $d/read.tcl
        check {[file exists $d/$twin.mag]} "Magic wrote no $d/$twin.mag"
        check_mag [report $cell] $twin $d/$twin.mag $function
    }
}

proc upset_t::t_render {} {
    # a figures file with known values: ratios each way, a node below the kit for each reason, an inner
    # node, a screened upset, taps (worst = largest) and drain-to-drain gaps
    set d [rundir upset_render]
    set rows [list [join {figure corner state node net type cell value unit} \t]]
    foreach r {
        {param - - ours - - - ours -} {param - - kit - - - kit -} {param - - kit_choice - - - {the twin} -}
        {param - - tau_r - - - 5.0 ps} {param - - tau_f - - - 50.0 ps} {param - - t_strike - - - 20.0 ps}
        {param - - qmax - - - 500.0 fC} {param - - steps - - - 20 -} {param - - load - - - 4xinv -}
        {param - - upset - - - {an output crosses}} {param - - fac - - - 1e+09 Hz}
        {param tt - corner - - - {mos_tt 1.20V 25C} -} {param ss - corner - - - {mos_ss 1.08V 125C} -}
        {qcrit tt A=0,B=0 Y@1.000,1.000 Y n ours 30.000 fC} {qcrit tt A=0,B=0 Y Y n kit 20.000 fC}
        {qcrit ss A=0,B=0 Y@1.000,1.000 Y n ours 10.000 fC} {qcrit ss A=0,B=0 Y Y n kit 20.000 fC}
        {cnode ss A=0,B=0 Y@1.000,1.000 Y n ours 5.000 fF} {cnode ss A=0,B=0 Y Y n kit 8.000 fF}
        {drive ss A=0,B=0 Y Y - ours 300.00 uA} {drive ss A=0,B=0 Y Y - kit 200.00 uA}
        {qcrit tt A=1,B=0 n(A/B)@2.000,1.000 n(A/B) n ours 40.000 fC} {qcrit tt A=1,B=0 net1 n(A/B) n kit 50.000 fC}
        {cnode tt A=1,B=0 n(A/B)@2.000,1.000 n(A/B) n ours 2.000 fF} {cnode tt A=1,B=0 net1 n(A/B) n kit 2.000 fF}
        {drive tt A=1,B=0 Y Y - ours 100.00 uA} {drive tt A=1,B=0 Y Y - kit 200.00 uA}
        {level tt A=1,B=0 n(A/B) n(A/B) - ours 1.031 V} {level tt A=1,B=0 n(A/B) n(A/B) - kit 1.000 V}
        {screen tt A=0,B=1 n(A/B)@2.000,1.000 n(A/B) n ours 300.000 fC} {screen tt A=0,B=1 net1 n(A/B) n kit none fC}
        {screen tt A=1,B=1 Y@1.000,1.000 Y n ours none fC}
        {ndrain_ptap - - Y@1.000,1.000 Y n ours 0.100 um} {ndrain_ptap - - Y@1.000,5.000 Y n ours 0.500 um}
        {pdrain_ntap - - Y@1.000,3.000 Y p ours 0.200 um} {np_gap - - Y Y np ours 1.000 um}
        {ndrain_ptap - - Y@0.500,0.500 Y n kit 0.300 um} {pdrain_ntap - - Y@0.500,2.000 Y p kit 0.400 um}
        {np_gap - - Y Y np kit 0.700 um}
        {drain_gap - - Y~n(A/B) Y~n(A/B) nn ours 0.500 um} {drain_gap - - Y~n(A/B) Y~n(A/B) nn kit 0.130 um}
    } { lappend rows [join $r \t] }
    spit $d/r.tsv [join $rows \n]\n
    set md [sh tclsh [file join $::top scripts upset.tcl] render $d/r.tsv]
    foreach want {
        {| Y@1.000,1.000 | Y | n | A=0,B=0 | 30.000 | 20.000 | 1.50 | 10.000 | 20.000 | 0.50 |}
        {| n(A/B)@2.000,1.000 | n(A/B) | n | A=1,B=0 | 40.000 | 50.000 | 0.80 | - | - | - |}
        {| n(A/B)@2.000,1.000 | n(A/B) | n | A=0,B=1 | 300.000 (screen) | none | - | - | - | - |}
        {- Y@1.000,1.000 (Y, n) A=0,B=0 ss: 10.000 < 20.000 fC (0.50 x); node C 5.000 vs 8.000 fF; drive Y 300.00 vs 200.00 uA: less node capacitance (0.62 x).}
        {- n(A/B)@2.000,1.000 (n(A/B), n) A=1,B=0 tt: 40.000 < 50.000 fC (0.80 x); node C 2.000 vs 2.000 fF; drive Y 100.00 vs 200.00 uA: weaker restoring drive of Y (0.50 x).}
        {| n(A/B) | A=1,B=0 | 1.031 | 1.000 | - | - |}
        {- ours tt: 2 (node, kind, state) screened at 500.0 fC; upset: n(A/B)@2.000,1.000 (n) A=0,B=1: 300.000 fC.}
        {- kit tt: 1 (node, kind, state) screened at 500.0 fC; none upsets.}
        {| n drain to nearest p tap, worst drain | Y | 0.500 | 0.300 |}
        {| p drain to nearest n tap, worst drain | Y | 0.200 | 0.400 |}
        {| min n drain to p drain | Y | 1.000 | 0.700 |}
        {| Y n drain to n(A/B) n drain | Y~n(A/B) | 0.500 | 0.130 |}
    } {
        check {[string first $want $md] >= 0} "rendered report lacks '$want':\n$md"
    }
    check {[string first "Y@1.000,1.000 (Y, n) A=0,B=0 tt" $md] < 0} "a node above the kit is listed below it"
}

test upset_report_regenerates {
    # make upset reruns the bench in a fresh BUILD (cell rebuilt too) and compares it with the
    # committed doc/upset/<cell>.tsv (Qcrit within 1 %, spacing within 0.5 nm) and .md
    upset_t::t_regenerates
}
test upset_qcrit_direct {
    # every reported Qcrit (ours and the kit's, tt and ss): 0.95 x does not upset, 1.05 x does, in a
    # direct transient written here (PWL pulse integrated here, strike to the supply pin, .meas); a
    # screened none: qmax does not upset; the polarity of a sensitive row comes from its net's
    # switch-level value and must be the row's kind; node C, output drive and inner levels in a run
    # written here (C 2 %, drive 2 %, level 0.01 V)
    upset_t::t_direct
}
test upset_qcrit_direct_damaged {
    # the same direct check rejects our rows with Qcrit doubled, halved, the state swapped or the kind
    # swapped, and x1.07 / x0.93 (just past the window); it accepts x1.03 / x0.97 (tt)
    upset_t::t_damaged
}
test upset_sensitive_nodes_complete {
    # the report's sensitive (node, state, kind) set per cell and corner equals the one read here at
    # switch level from the netlists (a net at 1 through n, at 0 through p; floating: not), and qcrit +
    # screen rows cover every struck node, state and kind; our nodes placed through res.ext and the .mag
    upset_t::t_nodes
}
test upset_compare_tolerance {
    # compare: the report against itself passes; Qcrit just inside 1 % passes, just past fails (each
    # side), doubled fails; spacing just inside/past 0.5 nm each side; node C and drive 1 %, level
    # 5 mV, each side; a missing row, an extra row, a changed param, "none" for a number, a screened
    # none given a number, and a damaged .md fail
    upset_t::t_compare
}
test upset_render_summary {
    # the .md rendering: ratio = ours / kit (1.50, not 0.67) per corner, tt and ss side by side, a line
    # where ours falls below the kit with the right reason (capacitance or drive), inner levels, the
    # screen list, the tap figure takes the worst (largest) drain, drain-to-drain the smallest
    upset_t::t_render
}
test upset_spacing_synthetic {
    # scripts/upset_spacing.py on a synthetic GDS (tests/cases/upset_spacing_case.py) gives the
    # distances known by construction, ignores the decoys, and resolves a 5 nm move of a tap; with a
    # stack: the inner node n(/A,B), its tap gap and its gaps to Y's drains, and a 5 nm move of it
    upset_t::t_synthetic
}
test upset_spacing_ours_from_mag {
    # our cell's spacing rows in the committed report equal those of the Magic layout layout/<cell>.mag
    # read here in Tcl (Metal1/contact/diffusion flood from the label, rectangle distances)
    upset_t::t_mag
}
test upset_kit_nand2_2 {
    # the kit-only bench on sg13g2_nand2_2: n(A/B) (between the A NMOS at Y and the B NMOS at VSS)
    # sensitive only in A=1,B=0
    # (written here by hand), every row against the switch-level reading and a direct run, damaged
    # rows caught
    upset_t::t_kit sg13g2_nand2_2 {n(A/B) {A=1,B=0}}
}
test upset_kit_a21oi_1 {
    # the same on sg13g2_a21oi_1: n(A1/A2) sensitive only in A1=1,A2=0,B1=0, p(B1/A1,A2) (between B1
    # and A1||A2) only in A1=1,A2=1,B1=0
    upset_t::t_kit sg13g2_a21oi_1 {n(A1/A2) {A1=1,A2=0,B1=0} p(B1/A1,A2) {A1=1,A2=1,B1=0}}
}
test upset_kit_nokit {
    # the kit-only bench with an unknown kit stops with nokit and writes nothing
    set d [rundir upset_kit_nokit]
    lassign [sh_status env KIT=nokit tclsh [file join $::top scripts upset.tcl] kit sg13g2_nand2_2 $d/out] code out
    check {$code != 0 && [string match "*nokit: unknown kit 'nokit'*" $out]} "no nokit stop: $code $out"
    check {![file exists $d/out]} "upset.tcl kit wrote $d/out although the kit is unknown"
}
test upset_spacing_kit_from_mag {
    # the kit twin's spacing rows equal those of the kit GDS cell read by Magic into a .mag, then here
    upset_t::t_mag_kit
}
