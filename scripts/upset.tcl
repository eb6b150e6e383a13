# upset.tcl -- single-event upset bench: Qcrit per sensitive node in every input state, ours beside
# the kit cell, and drain spacing from both GDS files.
#
#   tclsh scripts/upset.tcl run CELL CELLDIR OUTDIR   bench CELL (CELLDIR = build/CELL from make cell)
#                                                     beside its kit side -> OUTDIR/CELL.tsv, OUTDIR/CELL.md,
#                                                     decks, logs
#   tclsh scripts/upset.tcl kit KITCELL OUTDIR        the same bench on a kit cell alone (sg13g2_*), in
#                                                     place: the kit's netlist, GDS and Liberty function
#                                                     (a flip-flop, an ff group in the kit Liberty: the
#                                                     storage bench of scripts/upset_seq.tcl; so is `run`
#                                                     for a cell whose kit side is a flip-flop)
#   tclsh scripts/upset.tcl twin CELL                 print CELL's kit side and why it is that cell
#   tclsh scripts/upset.tcl check CELL OUTDIR ?update?  committed doc/upset/CELL.{tsv,md} against
#                                                     OUTDIR's; "update" copies them to doc/upset/
#   tclsh scripts/upset.tcl compare REF.tsv NEW.tsv ?REF.md?   exit 0 when NEW equals REF within the
#                                                     tolerances (and REF.md is REF.tsv's rendering)
#   tclsh scripts/upset.tcl render TSV                print the Markdown report of a figures file
#
# The bench (doc/upset/*.md repeats this for readers):
# - Strike: a double-exponential current I(t) = Q/(tau_f-tau_r) * (exp(-t/tau_f) - exp(-t/tau_r)),
#   whose integral is Q, from a VCCS driven by an EXP voltage (unit peak shape) whose gain is altered.
#   An n+ node (NMOS source/drain) loses charge (current from the node to the struck transistor's
#   bulk), a p+ node (PMOS source/drain) gains it (current from the bulk into the node). The struck
#   transistor: of that kind on the node, the one whose card name sorts first (plain string order);
#   its bulk terminal is, in ours, a node of the ring behind the ring's resistance.
# - Struck nodes: every source/drain node that is not a supply, through each junction kind it has.
#   An output keeps its pin name; an inner node of a stack is named by function, the same way here
#   (from a netlist) and in upset_spacing.py (from a GDS): its junction kinds, then in brackets the
#   sorted gates of its transistors whose other side leads toward an output, "/", and those whose
#   other side leads toward a supply. nand2's node between the A NMOS (at Y) and the B NMOS (at VSS)
#   is n(A/B); with B at Y it is n(B/A), another node (sensitive in another state). a21oi's are
#   n(A1/A2) and p(B1/A1,A2). So our node meets the kit's node of the same function, and only it.
# - Sensitive (node, kind) in an input state, from a DC operating point per state and corner: the
#   node's ON group (the nets joined to it through ON transistors, NMOS gate above VDD/2, PMOS below,
#   never through a supply) holds a node on the far side of VDD/2 from the rail the strike drives it
#   to (n+: above VDD/2, p+: below). An output counts when it sits at the opposite rail. An inner node
#   at VDD-Vth (nand2 n(A/B) with A=1 B=0, passed up through the ON A NMOS) counts through its ON path
#   to the high output, whatever its own level (0.91 V at ss). An inner node that floats (every
#   transistor on it OFF: n(A/B) with A=B=0) has only itself in its group: its own DC level decides.
#   The earlier rule also asked for an OFF transistor of the struck kind on the node; the screen showed
#   it missed nand2's Y n drain with A=1 B=0 (its only NMOS, A, is ON but cut off below by B), so that
#   condition is gone: a reverse-biased junction collects whether its transistor is on or off.
# - Screen: every other (node, kind, state) gets one transient at qmax; one that upsets there is
#   bisected like the rest and reported as outside the rule, so the rule cannot hide a node. Such a
#   node sits at its own junction's rail: the ideal current source keeps pulling it past that rail
#   (forward-biasing the junction, which a real collection cannot keep up) until a transistor turns on
#   from its source; those charges are several times the output's Qcrit.
# - Upset: an output pin crosses VDD/2 away from its logic level, with each output loaded by
#   4 x sg13g2_inv_1 inputs (the kit's schematic netlist) and the inputs held by ideal sources.
# - Qcrit: one run at qmax (no upset: "none", above qmax), else bisection on Q in [0, qmax] with a
#   fixed count of steps. Reported value = the upper bracket (it upsets).
# - For the comparison: the struck node's capacitance (|Im Y|/omega of an AC current into it at the
#   state's operating point) and each output's restoring drive (the current the cell drives into the
#   output held at VDD/2 in that state).
# All transients of one corner run in one ngspice session (single thread); the two corners run side
# by side.
set ::upset_top [file dirname [file dirname [file normalize [info script]]]]
source [file join $::upset_top scripts kit.tcl]
source [file join $::upset_top scripts library.tcl]
source [file join $::upset_top scripts liberty.tcl]

namespace eval upset {
    variable tau_r 5e-12        ;# s, rise time constant of the collected current
    variable tau_f 50e-12       ;# s, fall time constant
    variable t_strike 20e-12    ;# s, strike time after t=0 (DC operating point before)
    variable qmax 500e-15       ;# C, top of the bisection range
    variable steps 14           ;# bisection steps (fixed count): the bracket is qmax / 2^14 = 0.031 fC
                                ;# wide, 0.2 % of the least combinational Qcrit seen (14 fC), as upset_seq.tcl
    variable tstep 2e-12        ;# s, transient step (1 ps moves Qcrit by < 0.05 %, at twice the time)
    variable tstop 400e-12      ;# s, end of each transient (strike + 7.6 tau_f: the current is < 0.1 %)
    variable load_cell sg13g2_inv_1
    variable load_count 4
    # the corners of the bench (model section, supply, temperature: scripts/library.tcl)
    variable corners [dict filter $exg::corners key tt ss]
    variable supplies {VDD VSS}
    variable fac 1e9            ;# Hz, where a node's capacitance is read (|Im Y| / omega)
    variable pieces {}          ;# cell -> drain piece label -> bbox (um), from the spacing run
    # The kit cell set beside ours when it is not the Liberty twin of netlist/cells.tsv, and why.
    variable kit_side {
        exg_a21oi_2 {sg13g2_a21oi_1 {the mission names sg13g2_a21oi_1 for the upset comparison}}
    }
    # compare tolerances: Qcrit, capacitance, drive relative; spacing (um), DC level (V) absolute
    variable qtol 0.01
    variable rtol 0.01
    variable stol 0.0005
    variable vtol 0.005
}

proc upset::say {msg} { puts "upset: $msg"; flush stdout }
proc upset::fail {msg} { puts stderr "upset: $msg"; exit 1 }
proc upset::slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }
proc upset::spit {f data} { set h [open $f w]; puts -nonewline $h $data; close $h }

# The row of netlist/cells.tsv for CELL: dict twin function.
proc upset::cellrow {cell} {
    if {[catch {exg::cell $cell} row]} { fail $row }
    return $row
}

# CELL's kit side: {kit-cell why}.
proc upset::kit_of {cell} {
    variable kit_side
    set twin [dict get [cellrow $cell] twin]
    if {[dict exists $kit_side $cell]} {
        lassign [dict get $kit_side $cell] kit why
        return [list $kit "$why; Liberty twin $twin"]
    }
    return [list $twin "the Liberty twin of netlist/cells.tsv"]
}

# A kit cell's function "OUT=expr;..." from the kit's typical Liberty.
proc upset::kit_function {cell} {
    if {![string match sg13g2_* $cell]} { fail "$cell is not a kit cell (sg13g2_*)" }
    if {[catch {liberty::read [kit::path libtt] [list $cell]} lib]} { fail "no $cell in the kit Liberty: $lib" }
    set fns {}
    dict for {p pd} [dict get $lib cells $cell pins] {
        if {[dict get $pd attrs direction] eq "output" && [dict exists $pd attrs function]} {
            lappend fns "$p=[dict get $pd attrs function]"
        }
    }
    if {![llength $fns]} { fail "$cell has no output with a function in the kit Liberty" }
    return [join $fns ";"]
}

# A combinational function "Y=!A" (several outputs separated by ';') -> dict outputs inputs.
proc upset::parse_function {func} {
    set outs {}
    set ins {}
    foreach part [split $func ";"] {
        set part [string trim $part]
        if {$part eq ""} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $part -> out expr]} {
            fail "function '$func' is not of the form OUT=expression"
        }
        if {![regexp {^[A-Za-z0-9_!&|^()+* ']+$} $expr]} {
            fail "function '$func' is not a plain combinational expression; the bench for\
                  state-holding cells is not written yet"
        }
        lappend outs $out
        foreach id [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expr] { lappend ins $id }
    }
    return [dict create outputs $outs inputs [lsort -dictionary -unique $ins]]
}

# Every input state as a list of {pin value} pairs, value 0|1, first input most significant.
proc upset::states {inputs} { return [exg::states $inputs] }
proc upset::state_label {st} {
    set parts {}
    foreach {p v} $st { lappend parts "$p=$v" }
    return [join $parts ,]
}

# One .subckt NAME of a SPICE file -> dict ports lines (continuations joined).
proc upset::read_subckt {file name} {
    set joined {}
    foreach line [split [slurp $file] \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set inside 0
    set body {}
    foreach line $joined {
        set w [regexp -all -inline {\S+} $line]
        if {!$inside} {
            if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $name} {
                set inside 1
                set ports [lrange $w 2 end]
            }
        } elseif {[string tolower [lindex $w 0]] eq ".ends"} {
            return [dict create ports $ports lines $body]
        } else {
            lappend body $line
        }
    }
    fail "no .subckt $name in $file"
}

# MOS devices of a subckt body: list of dicts name d g s b type (n|p). X- and M-cards whose
# model name says nmos/pmos; anything else (R, C, other subckts) is not a transistor.
proc upset::mos_devices {lines} {
    set devs {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] < 6 || ![string match -nocase {[xm]*} [lindex $w 0]]} continue
        set model [string tolower [lindex $w 5]]
        if {[string match *nmos* $model]} { set t n } elseif {[string match *pmos* $model]} { set t p } else continue
        lassign [lrange $w 1 4] d g s b
        lappend devs [dict create name [lindex $w 0] d $d g $g s $s b $b type $t]
    }
    if {![llength $devs]} { fail "no sg13 MOS devices found in the netlist" }
    return $devs
}

# The logical net of an extracted node: Magic names a net's pieces NET.t0, NET.n3; an unlabelled
# net is a_X_Y# and its pieces a_X_Y.t0 (the # dropped).
proc upset::net_of {node} { return [string trimright [lindex [split $node .] 0] #] }

# Function names of a netlist's source/drain nets (see the head of this file; upset_spacing.py names
# the GDS pieces by the same rule): dict net -> name, supplies left out. A port keeps its name.
proc upset::roles {devs ports} {
    variable supplies
    set kinds {}
    set edges {}
    foreach d $devs {
        set a [net_of [dict get $d d]]
        set b [net_of [dict get $d s]]
        foreach net [list $a $b] { if {$net ni $supplies} { dict set kinds $net [dict get $d type] 1 } }
        lappend edges [list $a $b [net_of [dict get $d g]]]
    }
    set names {}
    foreach net [dict keys $kinds] { dict set names $net [role_of $net $ports $kinds $edges names 0] }
    return $names
}

# True when the transistors lead from net START, never through AVOID, to a port that is not a supply
# before a supply; ports end the walk.
proc upset::leads_out {start avoid ports edges} {
    variable supplies
    set seen [list $start]
    set todo [list $start]
    while {[llength $todo]} {
        set n [lindex $todo end]
        set todo [lrange $todo 0 end-1]
        if {$n in $ports || $n in $supplies} {
            if {$n ni $supplies} { return 1 }
            continue
        }
        foreach e $edges {
            lassign $e a b
            foreach {x y} [list $a $b $b $a] {
                if {$x eq $n && $y ne $avoid && $y ni $seen} { lappend seen $y; lappend todo $y }
            }
        }
    }
    return 0
}

proc upset::role_of {net ports kinds edges namesVar depth} {
    upvar 1 $namesVar names
    if {$net in $ports} { return $net }
    if {[dict exists $names $net]} { return [dict get $names $net] }
    if {$depth > 8} { return ? }
    set k ""
    foreach t {n p} { if {[dict exists $kinds $net $t]} { append k $t } }
    if {$k eq ""} { set k - }
    set out {}
    set sup {}
    foreach e $edges {
        lassign $e a b g
        if {$a eq $b || $net ni [list $a $b]} continue
        set other [expr {$a eq $net ? $b : $a}]
        set gn [role_of $g $ports $kinds $edges names [expr {$depth + 1}]]
        if {[leads_out $other $net $ports $edges]} { lappend out $gn } else { lappend sup $gn }
    }
    set r "$k\([join [lsort -unique $out] ,]/[join [lsort -unique $sup] ,]\)"
    dict set names $net $r
    return $r
}

# Writes a copy of subckt NAME as NAME_probe with every transistor terminal node as an extra port
# (so the bench can reach them); returns dict ports extra devices.
proc upset::probe {file name dest} {
    variable supplies
    set sc [read_subckt $file $name]
    set ports [dict get $sc ports]
    set devs [mos_devices [dict get $sc lines]]
    set extra {}
    foreach d $devs {
        foreach node [list [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d b]] {
            if {$node ni $ports && $node ni $extra} { lappend extra $node }
        }
    }
    set text "* $name with its diffusion and bulk nodes as ports, for the upset bench (run-time copy)\n"
    append text ".subckt ${name}_probe [join [concat $ports $extra] { }]\n"
    append text [join [dict get $sc lines] \n]\n.ends\n
    spit $dest $text
    return [dict create ports $ports extra $extra devices $devs roles [roles $devs $ports]]
}

# Top-level node name for node N of instance I (o = ours, k = kit).
proc upset::tnode {inst node} {
    if {$node in $::upset::supplies} { return [expr {$node eq "VDD" ? "vdd" : "0"}] }
    return "${inst}_[string tolower [regsub -all {[^A-Za-z0-9_]} $node _]]"
}

# The netlist part of a deck, shared by the operating-point and the strike runs.
proc upset::deck_head {title corner insts strikes} {
    variable corners
    variable load_cell
    variable load_count
    variable tau_r
    variable tau_f
    variable t_strike
    set c [dict get $corners $corner]
    set d "* $title\n"
    append d ".lib [kit::path models] [dict get $c model]\n"
    append d ".include [kit::path stdspice]\n"
    foreach {inst info} $insts { append d ".include [dict get $info probefile]\n" }
    append d ".temp [dict get $c temp]\n"
    append d "vdd vdd 0 [dict get $c vdd]\n"
    foreach {inst info} $insts {
        set nodes {}
        foreach p [concat [dict get $info ports] [dict get $info extra]] { lappend nodes [tnode $inst $p] }
        append d "x$inst [join $nodes { }] [dict get $info subckt]_probe\n"
        foreach p [dict get $info inputs] { append d "vin_${inst}_[string tolower $p] [tnode $inst $p] 0 0\n" }
        foreach p [dict get $info outputs] {
            for {set i 1} {$i <= $load_count} {incr i} {
                append d "xload_${inst}_[string tolower $p]$i [tnode $inst $p]_load$i [tnode $inst $p] vdd 0 $load_cell\n"
            }
        }
    }
    if {[llength $strikes]} {
        # Unit-peak double exponential; each strike VCCS scales it by its gain (A/V).
        append d "vshape shape 0 exp(0 1 $t_strike $tau_r $t_strike $tau_f)\n"
        foreach s $strikes {
            set n [tnode [dict get $s inst] [dict get $s node]]
            set b [tnode [dict get $s inst] [dict get $s bulk]]
            if {[dict get $s type] eq "n"} {
                append d "[dict get $s gname] $n $b shape 0 0\n"
            } else {
                append d "[dict get $s gname] $b $n shape 0 0\n"
            }
        }
    }
    return $d
}

proc upset::control_head {} {
    return ".control\npre_osdi [kit::path osdi]\nset num_threads=1\n"
}

# Commands that set every instance's inputs to state ST at supply V.
proc upset::alter_state {insts st v} {
    set cmd ""
    foreach {inst info} $insts {
        foreach {p val} $st {
            append cmd "alter vin_${inst}_[string tolower $p] dc = [expr {$val ? $v : 0}]\n"
        }
    }
    return $cmd
}

# Runs decks side by side (one ngspice each, single thread); returns the logs' text.
proc upset::ngspice_all {decks} {
    set ::env(OMP_NUM_THREADS) 1
    set pipes {}
    foreach deck $decks {
        set log [file rootname $deck].log
        # sh keeps the log in a file and hands back only the exit code
        lappend pipes [open [list | sh -c "ngspice -b '$deck' > '$log' 2>&1; echo \$?"] r] $deck $log
    }
    set out {}
    foreach {p deck log} $pipes {
        set code [string trim [read $p]]
        close $p
        if {$code ne "0"} { fail "ngspice exit $code on $deck; see $log" }
        lappend out [slurp $log]
    }
    return $out
}

# Stable names for our extracted nodes. Magic's NET.tN suffixes change with the extraction flow,
# so a node is named by the drain piece that holds its terminal point (rnode in Magic's
# ext_pex/CELL.res.ext): "NAME@x,y", NAME the net's function name (an output: its pin) and x,y the
# lower-left corner of the piece as in the spacing rows. A node whose point lies in no piece of its
# net keeps "NAME@x,y" of the point itself.
proc upset::node_labels {celldir cell srows roles} {
    set resext [file join $celldir ext_pex $cell.res.ext]
    if {![file exists $resext]} { fail "no $resext (Magic's resistance extraction) to place the extracted nodes" }
    set unit 0.01
    set labels {}
    foreach line [split [slurp $resext] \n] {
        if {[regexp {^scale \S+ \S+ (\S+)} $line -> l]} { set unit [expr {0.01 * $l}] }
        if {![regexp {^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+)} $line -> node x y]} continue
        if {![dict exists $roles [net_of $node]]} continue
        set role [dict get $roles [net_of $node]]
        set x [expr {$x * $unit}]
        set y [expr {$y * $unit}]
        set label [format "%s@%.3f,%.3f" $role $x $y]
        foreach r $srows {
            lassign $r fig - - piece net type c
            if {$c ne $cell || $fig ni {ndrain_ptap pdrain_ntap} || $net ne $role} continue
            lassign [dict get $::upset::pieces $cell $piece] x1 y1 x2 y2
            if {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6 && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} { set label $piece }
        }
        dict set labels $node $label
    }
    return $labels
}

# Drain spacing of one cell from its GDS: spacing rows (see write_tsv), and the piece boxes in
# ::upset::pieces (node_labels places our nodes with them).
proc upset::spacing {name gds outputs outdir} {
    set nets [join $outputs ,]
    set out [file join $outdir spacing_$name.tsv]
    say "drain spacing of $name (outputs $nets and the inner nodes) from $gds"
    if {[catch {exec {*}[kit::kpy] [file join $::upset_top scripts upset_spacing.py] \
            -rd gds=$gds -rd cell=$name -rd nets=$nets -rd out=$out 2>@1} err]} {
        fail "klayout spacing of $name failed: $err"
    }
    set rows {}
    foreach line [split [slurp $out] \n] {
        set f [split $line \t]
        switch -- [lindex $f 0] {
            drain {
                lassign $f - net type x1 y1 x2 y2 gap
                set fig [expr {$type eq "n" ? "ndrain_ptap" : "pdrain_ntap"}]
                dict set ::upset::pieces $name "$net@$x1,$y1" [list $x1 $y1 $x2 $y2]
                lappend rows [list $fig - - "$net@$x1,$y1" $net $type $name $gap um]
            }
            npgap {
                lassign $f - net - - - - - gap
                lappend rows [list np_gap - - $net $net np $name $gap um]
            }
            pair {
                lassign $f - pair kinds - - - - gap
                lappend rows [list drain_gap - - $pair $pair $kinds $name $gap um]
            }
        }
    }
    return $rows
}

# Nets joined to NET through ON transistors (ON: dict device name -> 1), never through a supply.
proc upset::on_group {net devs on} {
    variable supplies
    set group [list $net]
    set todo [list $net]
    while {[llength $todo]} {
        set n [lindex $todo 0]
        set todo [lrange $todo 1 end]
        foreach d $devs {
            if {![dict exists $on [dict get $d name]]} continue
            set a [net_of [dict get $d d]]
            set b [net_of [dict get $d s]]
            foreach {x y} [list $a $b $b $a] {
                if {$x eq $n && $y ni $supplies && $y ni $group} { lappend group $y; lappend todo $y }
            }
        }
    }
    return $group
}

# The bench on SIDES (a list of dicts: inst o|k, name, netlist, gds, and celldir for ours) with
# function FN (parse_function); returns the figures as rows (see write_tsv).
proc upset::bench {sides fn outdir} {
    variable corners
    variable steps
    variable qmax
    variable tau_r
    variable tau_f
    variable tstep
    variable tstop
    variable fac
    variable supplies
    set insts {}
    foreach side $sides {
        set inst [dict get $side inst]
        set name [dict get $side name]
        set pf [file join $outdir ${inst}_$name.probe.spice]
        set info [probe [dict get $side netlist] $name $pf]
        foreach p [concat [dict get $fn inputs] [dict get $fn outputs] $supplies] {
            if {$p ni [dict get $info ports]} { fail "$name has no pin $p (function: [dict get $fn outputs] of [dict get $fn inputs])" }
        }
        dict set info probefile $pf
        dict set info subckt $name
        dict set info inputs [dict get $fn inputs]
        dict set info outputs [dict get $fn outputs]
        # struck (node, kind) candidates: every non-supply source/drain node, each junction kind once,
        # in device-name order
        set cands {}
        set nodes_of {}
        foreach dev [lsort -command {apply {{a b} {string compare [dict get $a name] [dict get $b name]}}} [dict get $info devices]] {
            foreach t {d s} {
                set node [dict get $dev $t]
                if {[net_of $node] in $supplies} continue
                set key "$node/[dict get $dev type]"
                if {![dict exists $cands $key]} {
                    dict set cands $key [dict create node $node type [dict get $dev type] bulk [dict get $dev b]]
                }
            }
        }
        foreach p [concat [dict get $info ports] [dict get $info extra]] { dict lappend nodes_of [net_of $p] $p }
        dict set info cands $cands
        dict set info nodes_of $nodes_of
        dict set insts $inst $info
    }
    set states [states [dict get $fn inputs]]

    # 1. Drain spacing from the GDS files (also names our struck nodes, see node_labels).
    set srows {}
    set labels {}
    foreach side $sides {
        set rows [spacing [dict get $side name] [dict get $side gds] [dict get $fn outputs] $outdir]
        lappend srows {*}$rows
        if {[dict get $side inst] eq "o"} {
            set labels [node_labels [dict get $side celldir] [dict get $side name] $rows [dict get $insts o roles]]
        }
    }

    # 2. Per state and corner: DC operating point (every node), the capacitance of every struck node
    #    (AC current into it), and the restoring drive of each output (held at VDD/2 by a source).
    say "operating points, node capacitances and output drives of [llength $states] input states at [join [dict keys $corners] {, }]"
    set decks {}
    foreach corner [dict keys $corners] {
        set v [dict get $corners $corner vdd]
        set d [deck_head "upset operating points [dict keys $insts] $corner" $corner $insts {}]
        foreach {inst info} $insts {
            set k 0
            foreach node [lsort -unique [lmap c [dict values [dict get $info cands]] {dict get $c node}]] {
                append d "iac_${inst}_$k [tnode $inst $node] 0 dc 0 ac 0\n"
                dict set insts $inst iac $node $k
                incr k
            }
        }
        append d [control_head]
        set i 0
        foreach st $states {
            append d [alter_state $insts $st $v] "op\necho @@OP $i\n"
            foreach {inst info} $insts {
                foreach p [concat [dict get $info ports] [dict get $info extra]] {
                    set t [tnode $inst $p]
                    if {$t ni {vdd 0}} { append d "print $t\n" }
                }
            }
            foreach {inst info} $insts {
                dict for {node k} [dict get $insts $inst iac] {
                    set t [tnode $inst $node]
                    append d "alter iac_${inst}_$k acmag = 1\nac lin 1 $fac $fac\n"
                    append d "let c = abs(imag(1 / v($t))) / (2 * pi * $fac)\necho @@CAP $i $inst $k \$&c\n"
                    append d "alter iac_${inst}_$k acmag = 0\n"
                }
            }
            append d "destroy all\n"
            incr i
        }
        append d ".endc\n.end\n"
        set deck [file join $outdir op_$corner.cir]
        spit $deck $d
        lappend decks $deck
        set d [deck_head "upset output drive [dict keys $insts] $corner" $corner $insts {}]
        foreach {inst info} $insts {
            foreach p [dict get $info outputs] { append d "vforce_${inst}_[string tolower $p] [tnode $inst $p] 0 dc [expr {$v / 2.0}]\n" }
        }
        append d [control_head]
        set i 0
        foreach st $states {
            append d [alter_state $insts $st $v] "op\n"
            foreach {inst info} $insts {
                foreach p [dict get $info outputs] {
                    append d "let dr = abs(i(vforce_${inst}_[string tolower $p]))\necho @@DRV $i $inst $p \$&dr\n"
                }
            }
            append d "destroy all\n"
            incr i
        }
        append d ".endc\n.end\n"
        set deck [file join $outdir drive_$corner.cir]
        spit $deck $d
        lappend decks $deck
    }
    set volts {}
    set caps {}
    set drives {}
    set logs [ngspice_all $decks]
    foreach corner [dict keys $corners] {oplog drvlog} $logs {
        set i -1
        foreach line [split $oplog \n] {
            if {[regexp {^@@OP (\d+)} $line -> i]} continue
            if {[regexp {^@@CAP (\d+) (\S+) (\d+) (\S+)} $line -> si inst k c]} {
                dict set caps $corner $si $inst $k $c
            } elseif {$i >= 0 && [regexp {^(\S+) = (\S+)$} $line -> name val]} {
                dict set volts $corner $i $name $val
            }
        }
        foreach line [split $drvlog \n] {
            if {[regexp {^@@DRV (\d+) (\S+) (\S+) (\S+)} $line -> si inst p dr]} { dict set drives $corner $si $inst $p $dr }
        }
    }

    # Sensitive (node, kind) per state and corner by the rule; every other candidate is screened.
    set blocks {}
    set strikes {}
    foreach corner [dict keys $corners] {
        set v [dict get $corners $corner vdd]
        set half [expr {$v / 2.0}]
        set si 0
        foreach st $states {
            if {![dict exists $volts $corner $si]} { fail "no operating point for state $si at $corner" }
            set vs [dict get $volts $corner $si]
            dict set vs 0 0.0
            dict set vs vdd $v
            foreach {inst info} $insts {
                set devs [dict get $info devices]
                set on {}
                foreach dev $devs {
                    set vg [dict get $vs [tnode $inst [dict get $dev g]]]
                    if {[dict get $dev type] eq "n" ? $vg > $half : $vg < $half} { dict set on [dict get $dev name] 1 }
                }
                # Initial level of each output: where it must not cross VDD/2.
                set outs {}
                foreach p [dict get $info outputs] { lappend outs [tnode $inst $p] [expr {[dict get $vs [tnode $inst $p]] > $half}] }
                foreach c [dict values [dict get $info cands]] {
                    set node [dict get $c node]
                    set type [dict get $c type]
                    set far 0
                    foreach net [on_group [net_of $node] $devs $on] {
                        foreach m [dict get $info nodes_of $net] {
                            set vm [dict get $vs [tnode $inst $m]]
                            if {$type eq "n" ? $vm > $half : $vm < $half} { set far 1 }
                        }
                    }
                    set key "$inst/$node/$type"
                    if {![dict exists $strikes $key]} {
                        dict set strikes $key [dict create inst $inst node $node type $type bulk [dict get $c bulk] gname g[dict size $strikes]]
                    }
                    dict lappend blocks $corner [dict create key $key state $st si $si outs $outs inst $inst \
                        cell [dict get $info subckt] node $node net [dict get $info roles [net_of $node]] type $type \
                        kind [expr {$far ? "qcrit" : "screen"}]]
                }
            }
            incr si
        }
    }

    # 3. Strike decks, one per corner: per block one run at qmax, then (if it upsets) the bisection.
    set decks {}
    foreach corner [dict keys $corners] {
        set v [dict get $corners $corner vdd]
        set half [expr {$v / 2.0}]
        set d [deck_head "upset strikes [dict keys $insts] $corner" $corner $insts [dict values $strikes]]
        append d [control_head]
        set saves {}
        foreach {inst info} $insts { foreach p [dict get $info outputs] { lappend saves "v([tnode $inst $p])" } }
        append d "save [join $saves { }]\n"
        set i 0
        set nq 0
        foreach b [dict get $blocks $corner] {
            set g [dict get $strikes [dict get $b key] gname]
            append d "* block $i: [dict get $b kind] [dict get $b cell] [dict get $b node] [dict get $b type] [state_label [dict get $b state]]\n"
            append d [alter_state $insts [dict get $b state] $v]
            append d "let qlo = 0\nlet qhi = $qmax\nlet q = $qmax\nlet n = 0\nset upq = 0\n"
            # run 0 at qmax; runs 1..steps bisect, skipped when qmax does not upset
            append d "dowhile n < [expr {$steps + 1}]\n"
            append d "  if n > 0\n    let q = (qlo + qhi) / 2\n  end\n"
            append d "  let gain = q / [expr {$tau_f - $tau_r}]\n"
            append d "  alter $g gain = \$&gain\n"
            append d "  tran $tstep $tstop\n  let u = 0\n"
            foreach {node high} [dict get $b outs] {
                if {$high} {
                    append d "  if vecmin(v($node)) < $half\n    let u = 1\n  end\n"
                } else {
                    append d "  if vecmax(v($node)) > $half\n    let u = 1\n  end\n"
                }
            }
            append d "  set upset = \$&u\n  destroy all\n"
            append d "  if n = 0\n    set upq = \$upset\n    if \$upset = 0\n      let n = $steps\n    end\n"
            append d "  else\n    if \$upset = 1\n      let qhi = q\n    else\n      let qlo = q\n    end\n  end\n"
            append d "  let n = n + 1\nend\n"
            append d "alter $g gain = 0\n"
            append d "echo @@RES $i \$&qlo \$&qhi \$upq\n"
            if {[dict get $b kind] eq "qcrit"} { incr nq }
            incr i
        }
        append d ".endc\n.end\n"
        set deck [file join $outdir strike_$corner.cir]
        spit $deck $d
        lappend decks $deck
        say "$corner: $nq sensitive (node, kind, state) x up to [expr {$steps + 1}] transients, [expr {$i - $nq}] screened x 1 -> $deck"
    }
    set rows {}
    foreach corner [dict keys $corners] log [ngspice_all $decks] {
        set res {}
        foreach line [split $log \n] {
            if {[regexp {^@@RES (\d+) (\S+) (\S+) (\S+)} $line -> i lo hi up]} { dict set res $i [list $lo $hi $up] }
        }
        set i 0
        set seen_level {}
        foreach b [dict get $blocks $corner] {
            if {![dict exists $res $i]} { fail "$corner: no result for block $i; see $outdir/strike_$corner.log" }
            lassign [dict get $res $i] lo hi up
            set value none
            if {$up == 1} { set value [format %.3f [expr {$hi * 1e15}]] }
            set inst [dict get $b inst]
            set node [dict get $b node]
            set si [dict get $b si]
            set label [expr {$inst eq "o" && [dict exists $labels $node] ? [dict get $labels $node] : $node}]
            set sl [state_label [dict get $b state]]
            lappend rows [list [dict get $b kind] $corner $sl $label [dict get $b net] [dict get $b type] [dict get $b cell] $value fC]
            if {$value ne "none"} {
                set c [dict get $caps $corner $si $inst [dict get $insts $inst iac $node]]
                lappend rows [list cnode $corner $sl $label [dict get $b net] [dict get $b type] [dict get $b cell] \
                    [format %.3f [expr {$c * 1e15}]] fF]
            }
            incr i
        }
        # each output's restoring drive, and the DC level of each inner net, per state
        foreach {inst info} $insts {
            set si 0
            foreach st $states {
                foreach p [dict get $info outputs] {
                    lappend rows [list drive $corner [state_label $st] $p $p - [dict get $info subckt] \
                        [format %.2f [expr {[dict get $drives $corner $si $inst $p] * 1e6}]] uA]
                }
                foreach {net role} [lsort -stride 2 -index 1 [dict get $info roles]] {
                    if {$net in [dict get $info outputs]} continue
                    set m [lindex [lsort [dict get $info nodes_of $net]] 0]
                    lappend rows [list level $corner [state_label $st] $role $role - [dict get $info subckt] \
                        [format %.3f [dict get $volts $corner $si [tnode $inst $m]]] V]
                }
                incr si
            }
        }
    }

    # drain-to-drain spacing only between sensitive nodes' drains (a qcrit row, or a screened upset)
    set sens {}
    foreach r $rows {
        lassign $r fig - - - net type cell value
        if {$fig eq "qcrit" || ($fig eq "screen" && $value ne "none")} { dict set sens "$cell|$net|$type" 1 }
    }
    foreach r $srows {
        lassign $r fig - - pair - kinds cell
        if {$fig eq "drain_gap"} {
            lassign [split $pair ~] n1 n2
            if {![dict exists $sens "$cell|$n1|[string index $kinds 0]"] || ![dict exists $sens "$cell|$n2|[string index $kinds 1]"]} continue
        }
        lappend rows $r
    }
    return $rows
}

proc upset::tool_versions {} {
    set ng [lindex [regexp -inline {ngspice-\S+} [exec ngspice -v 2>@1]] 0]
    # the spacing script runs in the klayout module of $PYTHON_EXE (kit::kpy)
    set kl "KLayout [string trim [exec [lindex [kit::kpy] 0] -c {import klayout; print(klayout.__version__)} 2>@1]]"
    set mg "Magic [string trim [exec magic --version 2>@1]]"
    return [list $ng $kl $mg]
}

# The figures file: comment lines, a header, param/tool rows, then the figure rows.
# Rows: figure corner state node net type cell value unit, figure one of
#   qcrit      Qcrit (fC, or none) of a node, kind and state sensitive by the rule
#   screen     the same for every other (node, kind, state): none, or a Qcrit outside the rule
#   cnode      the struck node's capacitance (fF) in that state, for each qcrit/screen row with a number
#   drive      an output's restoring drive (uA) in a state (node = net = the output)
#   level      an inner net's DC level (V) in a state (node = net = its function name)
#   ndrain_ptap, pdrain_ntap   a drain piece's distance to the nearest tap of its body (um)
#   np_gap     a net's n drains to its p drains (um)
#   drain_gap  NET1~NET2, kinds T1T2: the T1 drains of NET1 to the T2 drains of NET2 (um), sensitive nets
proc upset::write_tsv {file ours kit why rows} {
    variable tau_r
    variable tau_f
    variable t_strike
    variable qmax
    variable steps
    variable load_cell
    variable load_count
    variable corners
    variable fac
    if {$ours eq "-"} {
        set t "# Single-event upset figures of the kit cell $kit alone\n"
        append t "# written by scripts/upset.tcl kit $kit; its .md renders it\n"
    } else {
        set t "# Single-event upset figures of $ours beside the kit cell $kit\n"
        append t "# written by scripts/upset.tcl (make upset C=$ours); doc/upset/$ours.md renders it\n"
    }
    append t [join {figure corner state node net type cell value unit} \t]\n
    set p [list \
        [list param - - ours - - - $ours -] \
        [list param - - kit - - - $kit -] \
        [list param - - kit_choice - - - $why -] \
        [list param - - tau_r - - - [expr {$tau_r * 1e12}] ps] \
        [list param - - tau_f - - - [expr {$tau_f * 1e12}] ps] \
        [list param - - t_strike - - - [expr {$t_strike * 1e12}] ps] \
        [list param - - qmax - - - [expr {$qmax * 1e15}] fC] \
        [list param - - steps - - - $steps -] \
        [list param - - load - - - "${load_count}x$load_cell" -] \
        [list param - - upset - - - "an output pin crosses VDD/2 away from its logic level" -] \
        [list param - - fac - - - [format %g $fac] Hz]]
    foreach {c info} $corners {
        lappend p [list param $c - corner - - - "[dict get $info model] [dict get $info vdd]V [dict get $info temp]C" -]
    }
    foreach tool [tool_versions] { lappend p [list tool - - [lindex $tool 0] - - - $tool -] }
    foreach r [concat $p $rows] { append t [join $r \t]\n }
    spit $file $t
}

proc upset::read_tsv {file} {
    set rows {}
    foreach line [split [slurp $file] \n] {
        if {$line eq "" || [string match #* $line] || [string match figure\t* $line]} continue
        lappend rows [split $line \t]
    }
    return $rows
}

# Compare two figures files; returns a list of differences (empty = equal within tolerance).
# By unit: fC (Qcrit) qtol relative, fF and uA rtol relative, um stol and V vtol absolute; params
# exactly; tool rows and the storage bench's wall times are not compared.
proc upset::compare {ref new} {
    variable qtol
    variable rtol
    variable stol
    variable vtol
    set index {}
    foreach r [read_tsv $ref] {
        if {[lindex $r 0] in {tool wall}} continue
        dict set index [join [lrange $r 0 6] |] $r
    }
    set seen {}
    set diffs {}
    foreach r [read_tsv $new] {
        if {[lindex $r 0] in {tool wall}} continue
        set key [join [lrange $r 0 6] |]
        if {![dict exists $index $key]} { lappend diffs "new row not in $ref: [join $r { }]"; continue }
        lappend seen $key
        set a [lindex [dict get $index $key] 7]
        set b [lindex $r 7]
        set unit [lindex $r 8]
        if {$a eq $b} continue
        if {![string is double -strict $a] || ![string is double -strict $b] || [lindex $r 0] eq "param"} {
            lappend diffs "$key: $a (ref) vs $b"
            continue
        }
        switch -- $unit {
            fC      { set bad [expr {abs($a - $b) > $qtol * abs($a)}]; set lim "[expr {$qtol * 100}] %" }
            fF - uA { set bad [expr {abs($a - $b) > $rtol * abs($a)}]; set lim "[expr {$rtol * 100}] %" }
            V       { set bad [expr {abs($a - $b) > $vtol}]; set lim "$vtol V" }
            default { set bad [expr {abs($a - $b) > $stol}]; set lim "$stol $unit" }
        }
        if {$bad} { lappend diffs "$key: $a (ref) vs $b $unit, beyond $lim" }
    }
    foreach key [dict keys $index] {
        if {$key ni $seen} { lappend diffs "row missing from $new: [join [dict get $index $key] { }]" }
    }
    return $diffs
}

# The param and tool rows of a figures file: {par {NAME VALUE ...} tools {..} clist {"tt = ..." ..}
# cornerl {tt ss}}, as both reports (combinational, storage) print them.
proc upset::report_params {rows} {
    set par {}
    set tools {}
    set clist {}
    set cornerl {}
    foreach r $rows {
        switch -- [lindex $r 0] {
            param {
                if {[lindex $r 3] eq "corner"} {
                    lappend clist "[lindex $r 1] = [lindex $r 7]"
                    lappend cornerl [lindex $r 1]
                } else {
                    dict set par [lindex $r 3] [lindex $r 7]
                }
            }
            tool  { lappend tools [lindex $r 7] }
        }
    }
    return [dict create par $par tools $tools clist $clist cornerl $cornerl]
}

# The human-readable report, a function of the figures file only.
proc upset::render {file} {
    if {[seq::is_storage $file]} { return [seq::render $file] }
    set rows [read_tsv $file]
    set params [upset::report_params $rows]
    dict with params {}
    set ours [dict get $par ours]
    set kit [dict get $par kit]
    set alone [expr {$ours eq "-"}]
    set cells [expr {$alone ? [list $kit] : [list $ours $kit]}]
    set fig {}
    foreach r $rows {
        lassign $r f corner state node net type cell value
        dict set fig "$f|$corner|$state|$node|$type|$cell" $value
    }
    set get {{fig key} { if {[dict exists $fig $key]} { return [dict get $fig $key] }; return - }}
    # the kit's row of the same function: corner|state|net|type -> {node value}
    set kq {}
    foreach r $rows {
        lassign $r f corner state node net type cell value
        if {$f in {qcrit screen} && $cell eq $kit} { dict set kq "$corner|$state|$net|$type" [list $node $value $f] }
    }
    set ratio {{a b} {
        if {[string is double -strict $a] && [string is double -strict $b] && $b > 0} { return [format %.2f [expr {$a / $b}]] }
        return -
    }}

    if {$alone} {
        set m "# Single-event upset: the kit cell $kit alone\n\n"
        append m "Generated by `tclsh scripts/upset.tcl kit $kit OUTDIR` from its .tsv; do not edit by hand.\n\n"
    } else {
        set m "# Single-event upset: $ours beside $kit\n\n"
        append m "Generated by `make upset C=$ours` (scripts/upset.tcl) from doc/upset/$ours.tsv; do not edit by hand.\n\n"
    }
    append m "## Bench\n\n"
    append m "- Kit side: $kit ([dict get $par kit_choice]).\n"
    append m "- Strike current: double exponential I(t) = Q/(tau_f - tau_r) (exp(-t/tau_f) - exp(-t/tau_r)),\n"
    append m "  tau_r = [dict get $par tau_r] ps, tau_f = [dict get $par tau_f] ps, at t = [dict get $par t_strike] ps;\n"
    append m "  its integral is Q. The time constants are the usual ones for prompt (drift) collection in a bulk\n"
    append m "  130 nm junction: a few ps rise, tens of ps fall; a longer tau_f lowers Qcrit.\n"
    append m "- Polarity: an n+ node (NMOS source/drain) loses charge (current from the node into the struck NMOS's\n"
    append m "  bulk), a p+ node (PMOS source/drain) gains charge (current from the PMOS's bulk, the NWell, into it).\n"
    append m "  The struck transistor: of that kind on the node, the one whose card name sorts first; in ours its\n"
    append m "  bulk terminal is a node of the ring, behind the ring's resistance.\n"
    append m "- Struck nodes: every source/drain node that is not a supply, through each junction kind it has. An\n"
    append m "  output keeps its pin name. An inner node of a stack is named by function, alike in the netlist and\n"
    append m "  the GDS: its junction kinds, then in brackets the gates of its transistors whose other side leads\n"
    append m "  toward an output, \"/\", and those whose other side leads toward a supply (n(A/B): between the A\n"
    append m "  NMOS at the output and the B NMOS at VSS; n(B/A) is another node). Ours: the nodes of the\n"
    append m "  extracted netlist with R and C\n"
    append m "  (build/<cell>/<cell>_pex.spice), one per drain piece, named NAME@x,y after the piece that holds the\n"
    append m "  node's terminal point (lower-left corner in um, as in the spacing table). Kit: the kit's schematic\n"
    append m "  netlist, which has no parasitics: one node per net, under its netlist name.\n"
    append m "- Sensitive, per input state and corner (the rule), from a DC operating point: the node's ON group\n"
    append m "  (the nets joined to it through ON transistors, NMOS gate above VDD/2, PMOS below, never through a\n"
    append m "  supply) holds a node on the far side of VDD/2 from the rail the strike drives it to (n+: above\n"
    append m "  VDD/2; p+: below). An output counts when it sits at the opposite rail, whether the transistors on it\n"
    append m "  are ON or OFF (a reverse-biased junction collects either way; nand2's Y n drain with A=1, B=0 sits\n"
    append m "  on an ON NMOS cut off below). An inner node at VDD-Vth (or |Vtp| above VSS), passed through an ON\n"
    append m "  transistor from the output, counts through that path whatever its own level (the level table below\n"
    append m "  gives it). An inner node that floats (all its transistors OFF) has only itself in its group: its\n"
    append m "  own DC level decides.\n"
    append m "- Screen: every other (node, kind, state) runs once at [dict get $par qmax] fC; one that upsets is\n"
    append m "  bisected like the rest and listed as outside the rule. Such a node sits at its own junction's rail:\n"
    append m "  the ideal current source keeps pulling it past the rail (forward-biasing the junction, which real\n"
    append m "  collection cannot keep up) until a transistor turns on from its source, so its charge is not a\n"
    append m "  Qcrit of the cell; it is shown to prove that nothing else upsets.\n"
    append m "- Upset: [dict get $par upset], each output loaded by [dict get $par load]\n"
    append m "  (kit schematic netlist), inputs held by ideal sources.\n"
    append m "- Qcrit: one run at [dict get $par qmax] fC (no upset: \"none\"), then bisection on Q in\n"
    append m "  \[0, [dict get $par qmax] fC\] with [dict get $par steps] steps. The value is the upper bracket (it upsets);\n"
    append m "  the bracket is [dict get $par qmax] fC / 2^[dict get $par steps] wide.\n"
    append m "- Node capacitance: |Im(1/Z)| / omega at [dict get $par fac] Hz for an AC current into the struck node\n"
    append m "  at the state's operating point (loads included). Restoring drive: the current the cell drives into\n"
    append m "  the output held at VDD/2 by a source, in that state (the ON network that holds the output's level).\n"
    append m "- Corners: [join $clist {; }].\n"
    append m "- Tools: [join $tools {, }].\n"
    append m "- Checked by tests/test_upset.tcl: each Qcrit and each screened none in a direct transient written\n"
    append m "  apart from this bench (0.95 x does not upset, 1.05 x does; none: qmax does not upset), the\n"
    append m "  sensitive set against a switch-level reading of the netlist; each spacing against the layout read\n"
    append m "  another way, in Tcl.\n\n"

    # Qcrit table: one line per (our node, kind, state), tt and ss side by side
    append m "## Qcrit per sensitive node\n\n"
    set head "| node | net | diffusion | state |"
    set line "|---|---|---|---|"
    foreach c $cornerl {
        if {$alone} {
            append head " $c (fC) |"
            append line "---|"
        } else {
            append head " $c $ours (fC) | $c $kit (fC) | $c ratio |"
            append line "---|---|---|"
        }
    }
    if {!$alone} { append m "ratio = ours / kit (above 1: ours needs more charge to upset); kit: its node of the same function.\n\n" }
    append m "$head\n$line\n"
    set lines {}
    set below {}
    foreach r $rows {
        lassign $r f corner state node net type cell value
        if {$f ni {qcrit screen} || $cell ne [lindex $cells 0]} continue
        set k "$node|$state|$type"
        if {$k in $lines} continue
        # a screened row counts here only where it upset (outside the rule)
        set any 0
        foreach c $cornerl {
            if {[apply $get $fig "qcrit|$c|$state|$node|$type|$cell"] ne "-" ||
                [apply $get $fig "screen|$c|$state|$node|$type|$cell"] ni {- none}} { set any 1 }
        }
        if {!$any} continue
        lappend lines $k
        set txt "| $node | $net | $type | $state |"
        foreach c $cornerl {
            set o [apply $get $fig "qcrit|$c|$state|$node|$type|$cell"]
            if {$o eq "-"} {
                set o [apply $get $fig "screen|$c|$state|$node|$type|$cell"]
                if {$o ni {- none}} { set o "$o (screen)" }
            }
            if {$alone} { append txt " $o |"; continue }
            set kv -
            if {[dict exists $kq "$c|$state|$net|$type"]} {
                lassign [dict get $kq "$c|$state|$net|$type"] knode kv kf
                if {$kf eq "screen" && $kv ne "none"} { set kv "$kv (screen)" }
            }
            set q [apply $ratio [lindex $o 0] [lindex $kv 0]]
            append txt " $o | $kv | $q |"
            if {$q ne "-" && $q < 1.0 || ([string is double -strict [lindex $o 0]] && [string is double -strict [lindex $kv 0]] && [lindex $o 0] < [lindex $kv 0])} {
                lappend below [list $node $net $type $state $c [lindex $o 0] $knode [lindex $kv 0]]
            }
        }
        append m "$txt\n"
    }
    if {![llength $lines]} { append m "| (none) |\n" }
    if {!$alone} {
        append m "\nKit nodes without a counterpart of ours, if any:\n\n"
        set oq {}
        foreach r $rows { lassign $r f corner state node net type cell value; if {$f in {qcrit screen} && $cell eq $ours} { dict set oq "$corner|$state|$net|$type" 1 } }
        set lone 0
        foreach r $rows {
            lassign $r f corner state node net type cell value
            if {$f eq "qcrit" && $cell eq $kit && ![dict exists $oq "$corner|$state|$net|$type"]} {
                append m "- $kit $node ($net, $type) $state $corner: $value fC\n"
                incr lone
            }
        }
        if {!$lone} { append m "- (none)\n" }

        append m "\n## Where ours falls below the kit\n\n"
        append m "Each line: Qcrit ours < kit's, then the struck node's capacitance and the output's restoring drive\n"
        append m "in that state, ours vs kit; the reason names those of the two that are below the kit's.\n\n"
        if {![llength $below]} { append m "- (nowhere)\n" }
        foreach b $below {
            lassign $b node net type state c qo knode qk
            set co [apply $get $fig "cnode|$c|$state|$node|$type|$ours"]
            set ck [apply $get $fig "cnode|$c|$state|$knode|$type|$kit"]
            set why {}
            set dtxt {}
            foreach r $rows {
                lassign $r f corner st out - - cell value
                if {$f ne "drive" || $corner ne $c || $st ne $state || $cell ne $ours} continue
                set dk [apply $get $fig "drive|$c|$state|$out|-|$kit"]
                lappend dtxt "$out $value vs $dk uA"
                if {[string is double -strict $dk] && $value < $dk} { lappend why "weaker restoring drive of $out ([apply $ratio $value $dk] x)" }
            }
            if {[string is double -strict $co] && [string is double -strict $ck] && $co < $ck} {
                set why [linsert $why 0 "less node capacitance ([apply $ratio $co $ck] x)"]
            }
            if {![llength $why]} { set why [list "neither is below the kit's: not explained by these two figures"] }
            append m "- $node ($net, $type) $state $c: $qo < $qk fC ([apply $ratio $qo $qk] x); node C $co vs $ck fF;\
                      drive [join $dtxt {, }]: [join $why {; }].\n"
        }
    }

    # DC level of the inner nets per state
    set lv {}
    foreach r $rows { lassign $r f corner state node net type cell value; if {$f eq "level"} { dict set lv "$node|$state" 1 } }
    append m "\n## Inner nodes: DC level per state (V)\n\n"
    if {![dict size $lv]} {
        append m "- (no inner nodes)\n"
    } else {
        set head "| node | state |"
        set line "|---|---|"
        foreach c $cornerl { foreach cell $cells { append head " $c $cell |"; append line "---|" } }
        append m "$head\n$line\n"
        foreach k [dict keys $lv] {
            lassign [split $k |] node state
            set txt "| $node | $state |"
            foreach c $cornerl { foreach cell $cells { append txt " [apply $get $fig "level|$c|$state|$node|-|$cell"] |" } }
            append m "$txt\n"
        }
    }

    append m "\n## Screen (outside the rule)\n\n"
    foreach c $cornerl {
        foreach cell $cells {
            set n 0
            set up {}
            foreach r $rows {
                lassign $r f corner state node net type cell2 value
                if {$f ne "screen" || $corner ne $c || $cell2 ne $cell} continue
                incr n
                if {$value ne "none"} { lappend up "$node ($type) $state: $value fC" }
            }
            append m "- $cell $c: $n (node, kind, state) screened at [dict get $par qmax] fC; "
            append m [expr {[llength $up] ? "upset: [join $up {; }]" : "none upsets"}] ".\n"
        }
    }

    append m "\n## Drain spacing (from the GDS files, edge to edge, um)\n\n"
    append m "Drains of a net: the Activ-minus-GatPoly pieces that KLayout's netlist extraction connects to the\n"
    append m "net's Metal1 label, or, for an inner node, to the pieces beside its gates (n drain: outside pSD and\n"
    append m "NWell; p drain: in pSD and NWell). Taps: p tap = Activ in pSD outside NWell (substrate ring/tie), n tap =\n"
    append m "Activ without pSD in NWell (well ring/tie). Each cell alone: a tap of a neighbouring cell is not seen\n"
    append m "(the kit's rail taps continue in a row). Drain to drain: between the drains of two sensitive nets.\n\n"
    append m "| figure | net | [join $cells { | }] |\n|---|---|[string repeat ---| [llength $cells]]\n"
    set sp {}
    foreach r $rows {
        lassign $r f corner state node net type cell value
        if {$f in {ndrain_ptap pdrain_ntap np_gap drain_gap}} { dict lappend sp "$f|$net|$type|$cell" $value }
    }
    set seen {}
    set txt [dict create np_gap "min n drain to p drain" ndrain_ptap "n drain to nearest p tap, worst drain" \
             pdrain_ntap "p drain to nearest n tap, worst drain"]
    foreach r $rows {
        lassign $r f corner state node net type cell value
        if {$f ni {ndrain_ptap pdrain_ntap np_gap drain_gap} || "$f|$net|$type" in $seen} continue
        lappend seen "$f|$net|$type"
        set vals {}
        foreach c $cells {
            set v {}
            if {[dict exists $sp "$f|$net|$type|$c"]} { set v [dict get $sp "$f|$net|$type|$c"] }
            set nums [lsearch -all -inline -not $v none]
            if {![llength $nums]} {
                lappend vals [expr {[llength $v] ? "none" : "-"}]
            } elseif {$f eq "drain_gap" || $f eq "np_gap"} {
                lappend vals [format %.3f [tcl::mathfunc::min {*}$nums]]
            } else {
                lappend vals [format %.3f [tcl::mathfunc::max {*}$nums]]
            }
        }
        if {$f eq "drain_gap"} {
            lassign [split $net ~] n1 n2
            set what "$n1 [string index $type 0] drain to $n2 [string index $type 1] drain"
        } else {
            set what [dict get $txt $f]
        }
        append m "| $what | $net | [join $vals { | }] |\n"
    }
    append m "\nEach drain piece (lower-left corner in um):\n\n| cell | net | drain | at | to nearest tap |\n|---|---|---|---|---|\n"
    foreach r $rows {
        lassign $r f corner state node net type cell value
        if {$f in {ndrain_ptap pdrain_ntap}} {
            append m "| $cell | $net | $type | [lindex [split $node @] 1] | $value |\n"
        }
    }
    return $m
}

# Runs the bench and writes OUTDIR/NAME.{tsv,md}.
proc upset::run_bench {ours kit why fn sides outdir} {
    kit::check
    set t0 [clock milliseconds]
    file mkdir $outdir
    set name [expr {$ours eq "-" ? $kit : $ours}]
    say "bench of [expr {$ours eq "-" ? "the kit cell $kit alone" : "$ours beside $kit"}] ([dict get $fn outputs] of\
         [dict get $fn inputs]) at [join [dict keys $::upset::corners] {, }] in $outdir"
    set rows [bench $sides $fn $outdir]
    write_tsv [file join $outdir $name.tsv] $ours $kit $why $rows
    spit [file join $outdir $name.md] [render [file join $outdir $name.tsv]]
    say "$name: [llength $rows] figures in [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s\
         -> $outdir/$name.tsv, $outdir/$name.md"
}

proc upset::main {argv} {
    set cmd [lindex $argv 0]
    switch -- $cmd {
        run {
            lassign $argv - cell celldir outdir
            if {$outdir eq ""} { fail "usage: tclsh scripts/upset.tcl run CELL CELLDIR OUTDIR" }
            set celldir [file normalize $celldir]
            set outdir [file normalize $outdir]
            lassign [kit_of $cell] kit why
            set pex [file join $celldir ${cell}_pex.spice]
            set sides [list \
                [dict create inst o name $cell netlist $pex gds [file join $celldir $cell.gds] celldir $celldir] \
                [dict create inst k name $kit netlist [kit::path stdspice] gds [kit::path stdgds]]]
            # a flip-flop (its kit side has an ff group): the storage bench
            set spec [seq::ff_of $kit]
            if {[dict size $spec]} {
                if {![file exists $pex]} { fail "no $pex: run make cell C=$cell first" }
                seq::run_bench $cell $kit $why $spec $sides $outdir
                return
            }
            set fn [parse_function [dict get [cellrow $cell] function]]
            if {![file exists $pex]} { fail "no $pex: run make cell C=$cell first" }
            run_bench $cell $kit $why $fn $sides $outdir
        }
        kit {
            lassign $argv - kit outdir
            if {$outdir eq ""} { fail "usage: tclsh scripts/upset.tcl kit KITCELL OUTDIR" }
            set outdir [file normalize $outdir]
            set sides [list [dict create inst k name $kit netlist [kit::path stdspice] gds [kit::path stdgds]]]
            kit::check
            if {![string match sg13g2_* $kit]} { fail "$kit is not a kit cell (sg13g2_*)" }
            set spec [seq::ff_of $kit]
            if {[dict size $spec]} {
                seq::run_bench - $kit "a kit cell alone, in place" $spec $sides $outdir
                return
            }
            set fn [parse_function [kit_function $kit]]
            run_bench - $kit "a kit cell alone, in place" $fn $sides $outdir
        }
        twin {
            lassign [kit_of [lindex $argv 1]] kit why
            puts "$kit\t$why"
        }
        check {
            lassign $argv - cell outdir mode
            set doc [file join $::upset_top doc upset]
            set built [file join $outdir $cell.tsv]
            if {$mode eq "update"} {
                file mkdir $doc
                file copy -force $built [file join $doc $cell.tsv]
                file copy -force [file join $outdir $cell.md] [file join $doc $cell.md]
                say "doc/upset/$cell.tsv and .md updated from $outdir"
                return
            }
            set ref [file join $doc $cell.tsv]
            set remake [expr {[string match sg13g2_* $cell] ? "make upset C=$cell UPDATE=1" : "make upset C=$cell UPDATE=1"}]
            if {![file exists $ref]} { fail "doc/upset/$cell.tsv is missing; run $remake and commit it" }
            set diffs [compare $ref $built]
            set md [file join $doc $cell.md]
            if {![file exists $md] || [slurp $md] ne [render $ref]} {
                lappend diffs "doc/upset/$cell.md is not the rendering of doc/upset/$cell.tsv"
            }
            if {[llength $diffs]} {
                foreach d $diffs { puts stderr "upset: $d" }
                fail "doc/upset/$cell.tsv differs from the regenerated $built; run $remake if the change is meant"
            }
            say "doc/upset/$cell.tsv equals the regenerated $built (Qcrit within [expr {$::upset::qtol*100}] %, spacing within $::upset::stol um)"
        }
        compare {
            lassign $argv - ref new md
            set diffs [compare $ref $new]
            if {$md ne "" && [slurp $md] ne [render $ref]} { lappend diffs "$md is not the rendering of $ref" }
            foreach d $diffs { puts stderr "upset: $d" }
            exit [expr {[llength $diffs] ? 1 : 0}]
        }
        render { puts -nonewline [render [lindex $argv 1]] }
        default {
            puts stderr "usage: tclsh scripts/upset.tcl run CELL CELLDIR OUTDIR | kit KITCELL OUTDIR | twin CELL |\
                         check CELL OUTDIR ?update? | compare REF NEW ?REFMD? | render TSV"
            exit 2
        }
    }
}

# the storage bench (flip-flops)
source [file join $::upset_top scripts upset_seq.tcl]

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    upset::main $::argv
}
