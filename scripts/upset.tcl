# upset.tcl -- single-event upset bench: Qcrit per sensitive node, ours beside the kit twin,
# and drain spacing from both GDS files.
#
#   tclsh scripts/upset.tcl run CELL CELLDIR OUTDIR   bench CELL (CELLDIR = build/CELL from make cell)
#                                                     -> OUTDIR/CELL.tsv, OUTDIR/CELL.md, decks, logs
#   tclsh scripts/upset.tcl check CELL OUTDIR ?update?  committed doc/upset/CELL.{tsv,md} against
#                                                     OUTDIR's; "update" copies them to doc/upset/
#   tclsh scripts/upset.tcl compare REF.tsv NEW.tsv ?REF.md?   exit 0 when NEW equals REF within the
#                                                     tolerance (and REF.md is REF.tsv's rendering)
#   tclsh scripts/upset.tcl render TSV                print the Markdown report of a figures file
#
# The bench (doc/upset/*.md repeats this for readers):
# - Strike: a double-exponential current I(t) = Q/(tau_f-tau_r) * (exp(-t/tau_f) - exp(-t/tau_r)),
#   whose integral is Q, from a VCCS driven by an EXP voltage (unit peak shape) whose gain is altered.
#   An n+ node (NMOS drain) loses charge (current from the node to the struck transistor's bulk),
#   a p+ node (PMOS drain) gains it (current from the bulk into the node).
# - Sensitive node, per input state: a source/drain node of an OFF transistor (NMOS gate low, PMOS
#   gate high) that is not a supply net and sits at the opposite rail (n+ node high, p+ node low).
#   Found from a DC operating point of each state, per corner, on the extracted netlist.
# - Upset: an output pin crosses VDD/2 away from its logic level, with each output loaded by
#   4 x sg13g2_inv_1 inputs (the kit's schematic netlist) and the inputs held by ideal sources.
# - Qcrit: bisection on Q in [0, qmax] with a fixed count of steps, then one run at qmax; when qmax
#   does not upset, Qcrit is "none" (above qmax). Reported value = the upper bracket (it upsets).
# All transients of one corner run in one ngspice session (single thread); the two corners run side
# by side.
set ::upset_top [file dirname [file dirname [file normalize [info script]]]]
source [file join $::upset_top scripts kit.tcl]
source [file join $::upset_top scripts library.tcl]

namespace eval upset {
    variable tau_r 5e-12        ;# s, rise time constant of the collected current
    variable tau_f 50e-12       ;# s, fall time constant
    variable t_strike 20e-12    ;# s, strike time after t=0 (DC operating point before)
    variable qmax 500e-15       ;# C, top of the bisection range
    variable steps 20           ;# bisection steps (fixed count)
    variable tstep 2e-12        ;# s, transient step (1 ps moves Qcrit by < 0.05 %, at twice the time)
    variable tstop 400e-12      ;# s, end of each transient (strike + 7.6 tau_f: the current is < 0.1 %)
    variable load_cell sg13g2_inv_1
    variable load_count 4
    # the corners of the bench (model section, supply, temperature: scripts/library.tcl)
    variable corners [dict filter $exg::corners key tt ss]
    variable supplies {VDD VSS}
    variable pieces {}          ;# cell -> drain piece label -> bbox (um), from the spacing run
    # compare tolerances: Qcrit relative, spacing absolute (um)
    variable qtol 0.01
    variable stol 0.0005
}

proc upset::say {msg} { puts "upset: $msg"; flush stdout }
proc upset::fail {msg} { puts stderr "upset: $msg"; exit 1 }
proc upset::slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }
proc upset::spit {f data} { set h [open $f w]; puts -nonewline $h $data; close $h }

# The row of netlist/cells.tsv for CELL: dict twin function.
proc upset::cellrow {cell} { return [exg::cell $cell] }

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

# The logical net of an extracted node: Magic names a net's pieces NET.t0, NET.n3.
proc upset::net_of {node} { return [lindex [split $node .] 0] }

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
    return [dict create ports $ports extra $extra devices $devs]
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
# ext_pex/CELL.res.ext): "NET@x,y", the lower-left corner of the piece as in the spacing rows.
# A node whose point lies in no measured piece keeps "NET@x,y" of the point itself.
proc upset::node_labels {celldir cell srows} {
    set resext [file join $celldir ext_pex $cell.res.ext]
    if {![file exists $resext]} { fail "no $resext (Magic's resistance extraction) to place the extracted nodes" }
    set unit 0.01
    set labels {}
    foreach line [split [slurp $resext] \n] {
        if {[regexp {^scale \S+ \S+ (\S+)} $line -> l]} { set unit [expr {0.01 * $l}] }
        if {![regexp {^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+)} $line -> node x y]} continue
        set x [expr {$x * $unit}]
        set y [expr {$y * $unit}]
        set label [format "%s@%.3f,%.3f" [net_of $node] $x $y]
        foreach r $srows {
            lassign $r fig - - piece net type c
            if {$c ne $cell || $fig ni {ndrain_ptap pdrain_ntap} || $net ne [net_of $node]} continue
            lassign [dict get $::upset::pieces $cell $piece] x1 y1 x2 y2
            if {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6 && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} { set label $piece }
        }
        dict set labels $node $label
    }
    return $labels
}

# The bench of one cell: returns the figures as a list of rows (see write_tsv).
proc upset::bench {cell celldir outdir} {
    variable corners
    variable steps
    variable qmax
    variable tau_r
    variable tau_f
    variable tstep
    variable tstop
    set row [cellrow $cell]
    set twin [dict get $row twin]
    set fn [parse_function [dict get $row function]]
    set pex [file join $celldir ${cell}_pex.spice]
    if {![file exists $pex]} { fail "no $pex: run make cell C=$cell first" }

    set insts {}
    foreach {inst file name} [list o $pex $cell k [kit::path stdspice] $twin] {
        set info [probe $file $name [file join $outdir ${inst}_$name.probe.spice]]
        foreach p [concat [dict get $fn inputs] [dict get $fn outputs] {VDD VSS}] {
            if {$p ni [dict get $info ports]} { fail "$name has no pin $p (function [dict get $row function])" }
        }
        dict set info probefile [file join $outdir ${inst}_$name.probe.spice]
        dict set info subckt $name
        dict set info inputs [dict get $fn inputs]
        dict set info outputs [dict get $fn outputs]
        dict set insts $inst $info
    }
    set states [states [dict get $fn inputs]]

    # 1. Drain spacing from both GDS files (also names our struck nodes, see node_labels).
    set nets [join [dict get $fn outputs] ,]
    set srows {}
    foreach {name gds} [list $cell [file join $celldir $cell.gds] $twin [kit::path stdgds]] {
        set out [file join $outdir spacing_$name.tsv]
        say "$cell: drain spacing of $name ($nets) from $gds"
        if {[catch {exec klayout -b -r [file join $::upset_top scripts upset_spacing.py] \
                -rd gds=$gds -rd cell=$name -rd nets=$nets -rd out=$out 2>@1} err]} {
            fail "klayout spacing of $name failed: $err"
        }
        foreach line [split [slurp $out] \n] {
            set f [split $line \t]
            switch -- [lindex $f 0] {
                drain {
                    lassign $f - net type x1 y1 x2 y2 gap
                    set fig [expr {$type eq "n" ? "ndrain_ptap" : "pdrain_ntap"}]
                    dict set ::upset::pieces $name "$net@$x1,$y1" [list $x1 $y1 $x2 $y2]
                    lappend srows [list $fig - - "$net@$x1,$y1" $net $type $name $gap um]
                }
                npgap {
                    lassign $f - net - - - - - gap
                    lappend srows [list np_gap - - $net $net np $name $gap um]
                }
            }
        }
    }
    set labels [node_labels $celldir $cell $srows]

    # 2. DC operating point of every state, per corner: node voltages -> sensitive nodes.
    say "$cell: operating points of [llength $states] input states at [join [dict keys $corners] {, }]"
    set decks {}
    foreach corner [dict keys $corners] {
        set v [dict get $corners $corner vdd]
        set d [deck_head "upset operating points $cell / $twin $corner" $corner $insts {}]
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
            incr i
        }
        append d ".endc\n.end\n"
        set deck [file join $outdir op_$corner.cir]
        spit $deck $d
        lappend decks $deck
    }
    set volts {}
    foreach corner [dict keys $corners] log [ngspice_all $decks] {
        set i -1
        foreach line [split $log \n] {
            if {[regexp {^@@OP (\d+)} $line -> i]} continue
            if {$i >= 0 && [regexp {^(\S+) = (\S+)$} $line -> name val]} {
                dict set volts $corner $i $name $val
            }
        }
    }

    # Sensitive (instance, state, node) per corner, with the struck transistor's bulk.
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
            set volt [list dict get $vs]
            foreach {inst info} $insts {
                set seen {}
                foreach dev [lsort -command {apply {{a b} {string compare [dict get $a name] [dict get $b name]}}} \
                             [dict get $info devices]] {
                    set type [dict get $dev type]
                    set vg [{*}$volt [tnode $inst [dict get $dev g]]]
                    set off [expr {$type eq "n" ? $vg < $half : $vg > $half}]
                    if {!$off} continue
                    foreach node [list [dict get $dev d] [dict get $dev s]] {
                        if {[net_of $node] in $::upset::supplies || $node in $seen} continue
                        set vn [{*}$volt [tnode $inst $node]]
                        if {($type eq "n" && $vn > $half) || ($type eq "p" && $vn < $half)} {
                            lappend seen $node
                            set key "$inst/$node/$type"
                            if {![dict exists $strikes $key]} {
                                dict set strikes $key [dict create inst $inst node $node type $type \
                                    bulk [dict get $dev b] gname g[dict size $strikes]]
                            }
                            # Initial level of each output: where it must not cross VDD/2.
                            set outs {}
                            foreach p [dict get $info outputs] {
                                lappend outs [tnode $inst $p] [expr {[{*}$volt [tnode $inst $p]] > $half}]
                            }
                            dict lappend blocks $corner [dict create key $key state $st outs $outs \
                                cell [dict get $info subckt] node $node net [net_of $node] type $type]
                        }
                    }
                }
            }
            incr si
        }
    }

    # 3. Bisection decks, one per corner.
    set decks {}
    foreach corner [dict keys $corners] {
        set v [dict get $corners $corner vdd]
        set half [expr {$v / 2.0}]
        set d [deck_head "upset strikes $cell / $twin $corner" $corner $insts [dict values $strikes]]
        append d [control_head]
        set saves {}
        foreach {inst info} $insts { foreach p [dict get $info outputs] { lappend saves "v([tnode $inst $p])" } }
        append d "save [join $saves { }]\n"
        set i 0
        foreach b [dict get $blocks $corner] {
            set g [dict get $strikes [dict get $b key] gname]
            append d "* block $i: [dict get $b cell] [dict get $b node] [state_label [dict get $b state]]\n"
            append d [alter_state $insts [dict get $b state] $v]
            append d "let qlo = 0\nlet qhi = $qmax\nlet n = 0\n"
            # steps bisection runs, then one at qmax to tell "none" from a real bracket
            append d "dowhile n < [expr {$steps + 1}]\n"
            append d "  let q = (qlo + qhi) / 2\n  if n = $steps\n    let q = $qmax\n  end\n"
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
            append d "  if n < $steps\n    if \$upset = 1\n      let qhi = q\n    else\n      let qlo = q\n    end\n  end\n"
            append d "  let n = n + 1\nend\n"
            append d "alter $g gain = 0\n"
            append d "echo @@RES $i \$&qlo \$&qhi \$upset\n"
            incr i
        }
        append d ".endc\n.end\n"
        set deck [file join $outdir strike_$corner.cir]
        spit $deck $d
        lappend decks $deck
        say "$cell: $corner: [llength [dict get $blocks $corner]] (node, state) pairs x [expr {$steps + 1}] transients -> $deck"
    }
    set rows {}
    foreach corner [dict keys $corners] log [ngspice_all $decks] {
        set res {}
        foreach line [split $log \n] {
            if {[regexp {^@@RES (\d+) (\S+) (\S+) (\S+)} $line -> i lo hi up]} { dict set res $i [list $lo $hi $up] }
        }
        set i 0
        foreach b [dict get $blocks $corner] {
            if {![dict exists $res $i]} { fail "$corner: no result for block $i; see $outdir/strike_$corner.log" }
            lassign [dict get $res $i] lo hi up
            set value none
            if {$up == 1} { set value [format %.3f [expr {$hi * 1e15}]] }
            set node [dict get $b node]
            if {[dict get $b cell] eq $cell && [dict exists $labels $node]} { set node [dict get $labels $node] }
            lappend rows [list qcrit $corner [state_label [dict get $b state]] $node \
                [dict get $b net] [dict get $b type] [dict get $b cell] $value fC]
            incr i
        }
    }

    return [concat $rows $srows]
}

proc upset::tool_versions {} {
    set ng [lindex [regexp -inline {ngspice-\S+} [exec ngspice -v 2>@1]] 0]
    set kl [string trim [exec klayout -v 2>@1]]
    set mg "Magic [string trim [exec magic --version 2>@1]]"
    return [list $ng $kl $mg]
}

# The figures file: comment lines, a header, param/tool rows, then the figure rows.
proc upset::write_tsv {file cell rows} {
    variable tau_r
    variable tau_f
    variable t_strike
    variable qmax
    variable steps
    variable load_cell
    variable load_count
    variable corners
    set row [cellrow $cell]
    set t "# Single-event upset figures of $cell beside its kit twin [dict get $row twin]\n"
    append t "# written by scripts/upset.tcl (make upset C=$cell); doc/upset/$cell.md renders it\n"
    append t [join {figure corner state node net type cell value unit} \t]\n
    set p [list \
        [list param - - tau_r - - - [expr {$tau_r * 1e12}] ps] \
        [list param - - tau_f - - - [expr {$tau_f * 1e12}] ps] \
        [list param - - t_strike - - - [expr {$t_strike * 1e12}] ps] \
        [list param - - qmax - - - [expr {$qmax * 1e15}] fC] \
        [list param - - steps - - - $steps -] \
        [list param - - load - - - "${load_count}x$load_cell" -] \
        [list param - - upset - - - "an output pin crosses VDD/2 away from its logic level" -]]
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
# Qcrit within qtol relative, spacing within stol um, params exactly; tool rows are not compared.
proc upset::compare {ref new} {
    variable qtol
    variable stol
    set index {}
    foreach r [read_tsv $ref] {
        if {[lindex $r 0] eq "tool"} continue
        dict set index [join [lrange $r 0 6] |] $r
    }
    set seen {}
    set diffs {}
    foreach r [read_tsv $new] {
        if {[lindex $r 0] eq "tool"} continue
        set key [join [lrange $r 0 6] |]
        if {![dict exists $index $key]} { lappend diffs "new row not in $ref: [join $r { }]"; continue }
        lappend seen $key
        set a [lindex [dict get $index $key] 7]
        set b [lindex $r 7]
        set fig [lindex $r 0]
        if {$a eq $b} continue
        if {![string is double -strict $a] || ![string is double -strict $b] || $fig eq "param"} {
            lappend diffs "$key: $a (ref) vs $b"
        } elseif {$fig eq "qcrit"} {
            if {abs($a - $b) > $qtol * abs($a)} { lappend diffs "$key: Qcrit $a (ref) vs $b fC, beyond [expr {$qtol*100}] %" }
        } elseif {abs($a - $b) > $stol} {
            lappend diffs "$key: $a (ref) vs $b um, beyond $stol um"
        }
    }
    foreach key [dict keys $index] {
        if {$key ni $seen} { lappend diffs "row missing from $new: [join [dict get $index $key] { }]" }
    }
    return $diffs
}

# The human-readable report, a function of the figures file only.
proc upset::render {file} {
    set rows [read_tsv $file]
    set par {}
    set tools {}
    set clist {}
    foreach r $rows {
        switch -- [lindex $r 0] {
            param {
                if {[lindex $r 3] eq "corner"} {
                    lappend clist "[lindex $r 1] = [lindex $r 7]"
                } else {
                    dict set par [lindex $r 3] [lindex $r 7]
                }
            }
            tool  { lappend tools [lindex $r 7] }
        }
    }
    # cell names: ours is the first qcrit row's cell whose twin is named in cells.tsv
    set cells {}
    foreach r $rows { if {[lindex $r 0] eq "qcrit" && [lindex $r 6] ni $cells} { lappend cells [lindex $r 6] } }
    lassign $cells ours kit
    set m "# Single-event upset: $ours beside $kit\n\n"
    append m "Generated by `make upset C=$ours` (scripts/upset.tcl) from doc/upset/$ours.tsv; do not edit by hand.\n\n"
    append m "## Bench\n\n"
    append m "- Strike current: double exponential I(t) = Q/(tau_f - tau_r) (exp(-t/tau_f) - exp(-t/tau_r)),\n"
    append m "  tau_r = [dict get $par tau_r] ps, tau_f = [dict get $par tau_f] ps, at t = [dict get $par t_strike] ps;\n"
    append m "  its integral is Q. The time constants are the usual ones for prompt (drift) collection in a bulk\n"
    append m "  130 nm junction: a few ps rise, tens of ps fall; a longer tau_f lowers Qcrit.\n"
    append m "- Polarity: an n+ node (NMOS drain) loses charge (current from the node into the struck NMOS's bulk),\n"
    append m "  a p+ node (PMOS drain) gains charge (current from the PMOS's bulk, the NWell, into the node).\n"
    append m "- Sensitive node, per input state: a source/drain node of an OFF transistor that is not a supply net\n"
    append m "  and sits at the opposite rail (n+ node high, p+ node low), from a DC operating point per state and\n"
    append m "  corner. Ours: the nodes of the extracted netlist with R and C (build/$ours/${ours}_pex.spice), one\n"
    append m "  per drain diffusion piece, named NET@x,y after the piece that holds the node's terminal point\n"
    append m "  (lower-left corner in um, as in the spacing table; Magic's own NET.tN names change whenever the\n"
    append m "  extraction flow does). Kit: the kit's schematic netlist, which has no parasitics, so one node per net.\n"
    append m "- Upset: [dict get $par upset], each output loaded by [dict get $par load]\n"
    append m "  (kit schematic netlist), inputs held by ideal sources.\n"
    append m "- Qcrit: bisection on Q in \[0, [dict get $par qmax] fC\] with [dict get $par steps] steps, then one run at\n"
    append m "  [dict get $par qmax] fC (\"none\" = no upset up to there). The value is the upper bracket (it upsets);\n"
    append m "  the bracket is [dict get $par qmax] fC / 2^[dict get $par steps] wide.\n"
    append m "- Corners: [join $clist {; }].\n"
    append m "- Tools: [join $tools {, }].\n"
    append m "- Checked by tests/test_upset.tcl: each Qcrit in a direct transient written apart from this bench\n"
    append m "  (0.95 x does not upset, 1.05 x does); each spacing against the layout read another way (ours:\n"
    append m "  layout/$ours.mag; kit: its GDS cell read by Magic), in Tcl.\n\n"

    append m "## Qcrit per sensitive node\n\nratio = ours / kit (above 1: ours needs more charge to upset).\n\n"
    append m "| node | net | diffusion | state | corner | Qcrit $ours (fC) | Qcrit $kit (fC) | ratio |\n"
    append m "|---|---|---|---|---|---|---|---|\n"
    set kq {}
    foreach r $rows {
        lassign $r fig corner state node net type cell value
        if {$fig eq "qcrit" && $cell eq $kit} { dict set kq "$corner|$state|$net|$type" $value }
    }
    foreach r $rows {
        lassign $r fig corner state node net type cell value
        if {$fig ne "qcrit" || $cell ne $ours} continue
        set k -
        if {[dict exists $kq "$corner|$state|$net|$type"]} { set k [dict get $kq "$corner|$state|$net|$type"] }
        set ratio -
        if {[string is double -strict $value] && [string is double -strict $k] && $k > 0} {
            set ratio [format %.2f [expr {$value / $k}]]
        }
        append m "| $node | $net | $type | $state | $corner | $value | $k | $ratio |\n"
    }
    append m "\nKit nodes without a counterpart of ours, if any, are listed here:\n\n"
    set oq {}
    foreach r $rows { lassign $r fig corner state node net type cell; if {$fig eq "qcrit" && $cell eq $ours} { dict set oq "$corner|$state|$net|$type" 1 } }
    set lone 0
    foreach r $rows {
        lassign $r fig corner state node net type cell value
        if {$fig eq "qcrit" && $cell eq $kit && ![dict exists $oq "$corner|$state|$net|$type"]} {
            append m "- $kit $node ($type) $state $corner: $value fC\n"
            incr lone
        }
    }
    if {!$lone} { append m "- (none)\n" }

    append m "\n## Drain spacing (from the GDS files, edge to edge, um)\n\n"
    append m "Drains of a net: the Activ-minus-GatPoly pieces that KLayout's netlist extraction connects to the\n"
    append m "net's Metal1 label (n drain: outside pSD and NWell; p drain: in pSD and NWell). Taps: p tap = Activ in\n"
    append m "pSD outside NWell (substrate ring/tie), n tap = Activ without pSD in NWell (well ring/tie). Each cell\n"
    append m "alone: a tap of a neighbouring cell is not seen (the kit's rail taps continue in a row).\n\n"
    append m "| figure | net | $ours | $kit |\n|---|---|---|---|\n"
    set sp {}
    foreach r $rows {
        lassign $r fig corner state node net type cell value
        if {$fig in {ndrain_ptap pdrain_ntap np_gap}} { dict lappend sp "$fig|$net|$cell" $value }
    }
    set seen {}
    foreach r $rows {
        lassign $r fig corner state node net type cell value
        if {$fig ni {ndrain_ptap pdrain_ntap np_gap} || "$fig|$net" in $seen} continue
        lappend seen "$fig|$net"
        set txt [dict create np_gap "min n drain to p drain" ndrain_ptap "n drain to nearest p tap, worst drain" \
                 pdrain_ntap "p drain to nearest n tap, worst drain"]
        set vals {}
        foreach c [list $ours $kit] {
            set v {}
            if {[dict exists $sp "$fig|$net|$c"]} { set v [dict get $sp "$fig|$net|$c"] }
            set nums [lsearch -all -inline -not $v none]
            if {[llength $nums]} {
                lappend vals [format %.3f [tcl::mathfunc::max {*}$nums]]
            } else {
                lappend vals none
            }
        }
        append m "| [dict get $txt $fig] | $net | [lindex $vals 0] | [lindex $vals 1] |\n"
    }
    append m "\nEach drain piece (lower-left corner in um):\n\n| cell | net | drain | at | to nearest tap |\n|---|---|---|---|---|\n"
    foreach r $rows {
        lassign $r fig corner state node net type cell value
        if {$fig in {ndrain_ptap pdrain_ntap}} {
            append m "| $cell | $net | $type | [lindex [split $node @] 1] | $value |\n"
        }
    }
    return $m
}

proc upset::main {argv} {
    set cmd [lindex $argv 0]
    switch -- $cmd {
        run {
            lassign $argv - cell celldir outdir
            set celldir [file normalize $celldir]
            set outdir [file normalize $outdir]
            kit::check
            set t0 [clock milliseconds]
            file mkdir $outdir
            set rows [bench $cell $celldir $outdir]
            write_tsv [file join $outdir $cell.tsv] $cell $rows
            spit [file join $outdir $cell.md] [render [file join $outdir $cell.tsv]]
            say "$cell: [llength $rows] figures in [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s\
                 -> $outdir/$cell.tsv, $outdir/$cell.md"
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
            if {![file exists $ref]} { fail "doc/upset/$cell.tsv is missing; run make upset C=$cell UPDATE=1 and commit it" }
            set diffs [compare $ref $built]
            set md [file join $doc $cell.md]
            if {![file exists $md] || [slurp $md] ne [render $ref]} {
                lappend diffs "doc/upset/$cell.md is not the rendering of doc/upset/$cell.tsv"
            }
            if {[llength $diffs]} {
                foreach d $diffs { puts stderr "upset: $d" }
                fail "doc/upset/$cell.tsv differs from the regenerated $built; run make upset C=$cell UPDATE=1 if the change is meant"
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
            puts stderr "usage: tclsh scripts/upset.tcl run CELL CELLDIR OUTDIR | check CELL OUTDIR ?update? | compare REF NEW ?REFMD? | render TSV"
            exit 2
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    upset::main $::argv
}
