# specify_check.tcl -- an independent check of a Verilog model against its Liberty: ports,
# function, and every specify path and timing check with its values.
#
#   tclsh scripts/specify_check.tcl CELL VFILE LIBFILE
#
# Prints one line per difference and "specify check CELL: PASS (n paths, m checks)" or "... FAIL";
# exits 0 on a pass, 1 on a difference, 2 on a usage error.
#
# Written apart from the writer (scripts/verilog.tcl) and its Liberty reader (scripts/liberty.tcl),
# sharing no code with them: its own Liberty reader, table interpolation, Boolean evaluation and
# reading of the Verilog text. A fault in how the writer reads or picks a Liberty group (the min of
# the states taken for the worst case, a swapped edge or sense) is then in the model but not in
# this check. Sourced (the tests do), it gives spec::expected and spec::differences.
#
# What the Liberty asks of the model. The point: input slew 0.05 ns and a load of 4 x the mean
# `capacitance` of the cell's input pins (the point the model's header must state); each table is
# read at it by the variables its template names (transitions at the slew, total_output_net_
# capacitance at the load), bilinear, extrapolated from the edge segment outside the index.
# Constraint tables at constrained- and related-pin slew 0.05 ns. Values to the model's 1 ps
# rounding (0.5 ps).
# Time unit. A specify value is a number in the unit of the `timescale in force where the module
# is declared (IEEE 1364: the last `timescale before it, none after a `resetall), rounded to that
# directive's precision, as a simulator reads it; the Liberty's are in its time_unit (1ns). A model
# with no `timescale, or an invalid one, fails; each value is compared in ns after that conversion
# and rounding, so a model in ps with ps numbers passes and one whose numbers keep the ns values
# under `timescale 1ps/1ps fails (1000 times too small), as does a precision coarser than 1 ps
# where it moves a value.
#   combinational group with `when` W      if (C) (IN => OUT) = (cell_rise, cell_fall), C the same
#                                          Boolean function of the pins as W (truth table)
#   unconditioned group of an input that also has `when` groups: ifnone (IN => OUT) = (...)
#   the only group of an input             (IN => OUT) = (cell_rise, cell_fall)
#   rising_edge | falling_edge from CLK    (posedge|negedge CLK => (OUT +: D)) = (cell_rise, cell_fall),
#                                          +: where OUT is the ff's first variable, -: the second
#   clear (output to 0) | preset (to 1)    (EDGE PIN => (OUT +: 1'b0|1'b1)) = cell_fall|cell_rise,
#                                          EDGE from timing_sense: the pin's edge that moves OUT so
#   setup_/hold_rising|falling             $setuphold(posedge|negedge REL, posedge PIN, setup, hold, ..)
#                                          from rise_constraint; negedge PIN from fall_constraint
#   recovery_/removal_rising|falling       $recrem(posedge PIN (rise_constraint) | negedge PIN, EDGE REL,
#                                          recovery, removal, ..)
#   min_pulse_width                        $width(posedge PIN, rise_constraint, ..) (the high pulse),
#                                          $width(negedge PIN, fall_constraint, ..) (the low one)
# Every path and check of the model must be one of these, and each of these must be in the model.

namespace eval spec {
    variable slew 0.05      ;# ns, the model's input slew
    variable fanout 4       ;# the load: this many times the mean input pin capacitance
    variable tol 0.0005     ;# ns: the model rounds to 1 ps
}

proc spec::slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }

# ------------------------------------------------------------------------------------- Liberty
# The text of `cell (NAME) { ... }` in a Liberty text, braces matched.
proc spec::cell_group_text {text cell} {
    set re "(?:^|\[\\s;\}\])cell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)\\s*\\\{"
    if {![regexp -indices $re $text m]} { error "no cell $cell in the Liberty" }
    set open [lindex $m 1]
    set depth 0
    set i $open
    while 1 {
        set a [string first "\{" $text $i]
        set b [string first "\}" $text $i]
        if {$b < 0} { error "cell $cell: unbalanced braces in the Liberty" }
        if {$a >= 0 && $a < $b} { incr depth ; set i [expr {$a + 1}] } else { incr depth -1 ; set i [expr {$b + 1}] }
        if {$depth == 0} { return [string range $text [lindex $m 0] [expr {$i - 1}]] }
    }
}

# Tokens of a Liberty text: quoted strings (quotes kept), punctuation, words.
proc spec::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\s*\n} $text " " text
    return [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $text]
}

proc spec::unquote {s} { return [expr {[string match {"*"} $s] ? [string range $s 1 end-1] : $s}] }

# A group body from token I on: {attrs {name value} complex {name {args...}} groups {{type args body}}};
# returns {body next-index}.
proc spec::parse_body {toks i} {
    set attrs {} ; set complex {} ; set groups {}
    set n [llength $toks]
    while {$i < $n} {
        set t [lindex $toks $i]
        if {$t eq "\}"} { return [list [dict create attrs $attrs complex $complex groups $groups] [expr {$i + 1}]] }
        if {$t eq ";"} { incr i ; continue }
        set nx [lindex $toks $i+1]
        if {$nx eq ":"} {
            set v {}
            for {set k [expr {$i + 2}]} {$k < $n && [lindex $toks $k] ni {; \}}} {incr k} { lappend v [spec::unquote [lindex $toks $k]] }
            dict set attrs $t [join $v " "]
            set i $k
            continue
        }
        if {$nx eq "("} {
            set args {}
            for {set k [expr {$i + 2}]} {$k < $n && [lindex $toks $k] ne ")"} {incr k} {
                if {[lindex $toks $k] ne ","} { lappend args [spec::unquote [lindex $toks $k]] }
            }
            set i [expr {$k + 1}]
            if {[lindex $toks $i] eq "\{"} {
                lassign [spec::parse_body $toks [expr {$i + 1}]] body i
                lappend groups [list $t $args $body]
            } else {
                dict lappend complex $t $args
            }
            continue
        }
        error "Liberty: unexpected '$t' before '$nx'"
    }
    return [list [dict create attrs $attrs complex $complex groups $groups] $i]
}

# Numbers of a Liberty index or values attribute: its args are strings of comma-separated numbers.
proc spec::numbers {args_list} {
    set out {}
    foreach s $args_list { foreach x [split $s ", "] { if {$x ne ""} { lappend out $x } } }
    return $out
}

# Table templates of the library: name -> {variable_1 .. variable_2 .. index_1 {..} index_2 {..}}.
proc spec::templates {text} {
    set out {}
    foreach {- name body} [regexp -all -inline {(?:lu_table_template|power_lut_template)\s*\(\s*"?([^\s")]+)"?\s*\)\s*\{([^{}]*)\}} $text] {
        set t {}
        foreach {- k v} [regexp -all -inline {(variable_[123])\s*:\s*"?(\w+)"?} $body] { dict set t $k $v }
        foreach {- k v} [regexp -all -inline {(index_[123])\s*\(\s*"([^"]*)"\s*\)} $body] { dict set t $k [spec::numbers [list $v]] }
        dict set out $name $t
    }
    return $out
}

# The cell as a reader of this file sees it: {area .. units {time .. cap ..} pins {NAME {attrs {..}
# groups {..}}} ff {vars {IQ IQN} attrs {..}} templates {..}}.
proc spec::read_cell {libfile cell} {
    set text [spec::slurp $libfile]
    set c [spec::cell_group_text $text $cell]
    set toks [spec::tokens $c]
    # the tokens: cell, (, NAME, ), the opening brace; the body from the sixth
    lassign [spec::parse_body $toks 5] body
    set pins {}
    set ff {}
    foreach g [dict get $body groups] {
        lassign $g type args b
        if {$type eq "pin"} { dict set pins [lindex $args 0] $b }
        if {$type eq "ff"} { set ff [dict create vars $args attrs [dict get $b attrs]] }
        if {$type eq "bus" || $type eq "bundle"} { error "cell $cell: bus and bundle pins are not read" }
    }
    set units {}
    regexp {time_unit\s*:\s*"?([0-9.]+\s*\w+)"?} $text -> tu
    regexp {capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*(\w+)\s*\)} $text -> cn cu
    return [dict create pins $pins ff $ff templates [spec::templates $text] \
                units [list time [expr {[info exists tu] ? [string map {" " ""} $tu] : ""}] \
                           cap [expr {[info exists cu] ? "$cn[string tolower $cu]" : ""}]]]
}

proc spec::attr {body name {default ""}} {
    return [expr {[dict exists $body attrs $name] ? [dict get $body attrs $name] : $default}]
}

# A table group's value at the point: transitions at SLEW, total_output_net_capacitance at LOAD.
proc spec::table_at {c tg slew load} {
    lassign $tg type args b
    set tpl [lindex $args 0]
    set t [expr {[dict exists $c templates $tpl] ? [dict get $c templates $tpl] : {}}]
    set vals [spec::numbers [lindex [dict get $b complex values] 0]]
    set axes {}
    foreach k {1 2} {
        set idx [expr {[dict exists $b complex index_$k] ? [spec::numbers [lindex [dict get $b complex index_$k] 0]]
                       : [dict exists $t index_$k] ? [dict get $t index_$k] : ""}]
        if {$idx eq ""} continue
        if {![dict exists $t variable_$k]} { error "table $type ($tpl): index_$k with no variable_$k in its template" }
        set var [dict get $t variable_$k]
        if {[string match *_transition $var]} {
            set at $slew
        } elseif {$var eq "total_output_net_capacitance"} {
            set at $load
        } else {
            error "table $type ($tpl): variable $var is not read"
        }
        lappend axes $idx $at
    }
    if {![llength $axes]} {
        if {[llength $vals] != 1} { error "table $type ($tpl): no index but [llength $vals] values" }
        return [lindex $vals 0]
    }
    if {[llength $axes] == 2} {
        lassign $axes ix x
        return [spec::lerp_at $ix $vals $x]
    }
    lassign $axes ix x iy y
    if {[llength $vals] != [llength $ix] * [llength $iy]} { error "table $type ($tpl): [llength $vals] values for [llength $ix] x [llength $iy]" }
    # rows run along index_1, columns along index_2: interpolate each row at y, then the column at x
    set col {}
    for {set r 0} {$r < [llength $ix]} {incr r} {
        lappend col [spec::lerp_at $iy [lrange $vals [expr {$r * [llength $iy]}] [expr {($r + 1) * [llength $iy] - 1}]] $y]
    }
    return [spec::lerp_at $ix $col $x]
}

# Linear interpolation of VALS over the ascending INDEX at X; outside, the edge segment's line.
proc spec::lerp_at {index vals x} {
    set n [llength $index]
    if {$n == 1} { return [lindex $vals 0] }
    set k 0
    while {$k < $n - 2 && $x > [lindex $index [expr {$k + 1}]]} { incr k }
    set x0 [lindex $index $k] ; set x1 [lindex $index [expr {$k + 1}]]
    set v0 [lindex $vals $k]  ; set v1 [lindex $vals [expr {$k + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($x - $x0) / double($x1 - $x0)}]
}

# ---------------------------------------------------------------------------- Boolean functions
# A Liberty function (! and postfix ' not; ^ xor; * & and a space and; + | or; in that order of
# precedence) as a Tcl expression over $v(PIN), fully bracketed.
proc spec::lib_expr {s} {
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\].]*|[01]|[!'^*&+|()]} $s]
    set pos 0
    set e [spec::lib_or $toks pos]
    if {$pos != [llength $toks]} { error "Liberty function \"$s\": cannot read from '[lindex $toks $pos]'" }
    return $e
}
proc spec::lib_or {toks posv} {
    upvar $posv pos
    set e [spec::lib_and $toks pos]
    while {[lindex $toks $pos] in {+ |}} { incr pos ; set e "($e || [spec::lib_and $toks pos])" }
    return $e
}
proc spec::lib_and {toks posv} {
    upvar $posv pos
    set e [spec::lib_xor $toks pos]
    while 1 {
        set t [lindex $toks $pos]
        if {$t in {* &}} {
            incr pos
        } elseif {$t eq "" || $t in {+ | ) ^ '}} {
            break
        }
        # a space between two operands is an and
        set e "($e && [spec::lib_xor $toks pos])"
    }
    return $e
}
proc spec::lib_xor {toks posv} {
    upvar $posv pos
    set e [spec::lib_not $toks pos]
    while {[lindex $toks $pos] eq "^"} { incr pos ; set e "($e != [spec::lib_not $toks pos])" }
    return $e
}
proc spec::lib_not {toks posv} {
    upvar $posv pos
    set t [lindex $toks $pos]
    if {$t eq "!"} { incr pos ; return "(![spec::lib_not $toks pos])" }
    incr pos
    if {$t eq "("} {
        set e [spec::lib_or $toks pos]
        if {[lindex $toks $pos] ne ")"} { error "Liberty function: no closing bracket" }
        incr pos
    } elseif {$t in {0 1}} {
        set e $t
    } elseif {[regexp {^[A-Za-z_]} $t]} {
        set e "\$v($t)"
    } else {
        error "Liberty function: unexpected '$t'"
    }
    while {[lindex $toks $pos] eq "'"} { incr pos ; set e "(!$e)" }
    return $e
}

# A Verilog expression (~ ! & | ^ && || brackets, 1'b0 1'b1) as a Tcl expression over $v(NAME):
# Tcl's & ^ | have Verilog's order; ~ on one bit is !.
proc spec::verilog_expr {s} {
    set out ""
    foreach t [regexp -all -inline {1'b[01]|[A-Za-z_][A-Za-z0-9_$]*|&&|\|\||[~!&|^()]|\S} $s] {
        if {[regexp {^1'b([01])$} $t -> b]} { append out " $b" ; continue }
        if {[regexp {^[A-Za-z_]} $t]} { append out " \$v($t)" ; continue }
        if {$t ni {~ ! & | ^ && || ( )}} { error "Verilog expression \"$s\": cannot read '$t'" }
        append out " [expr {$t eq "~" ? "!" : $t}]"
    }
    return $out
}

proc spec::names_of {e} { return [lsort -unique [lmap {- n} [regexp -all -inline {\$v\(([^)]+)\)} $e] {set n}]] }

# 1 when the Tcl expressions A and B agree on every assignment of the names they read.
proc spec::same_function {a b} {
    set names [lsort -unique [concat [spec::names_of $a] [spec::names_of $b]]]
    set n [llength $names]
    if {$n > 12} { error "more than 12 names in a function" }
    for {set m 0} {$m < (1 << $n)} {incr m} {
        array unset v
        for {set k 0} {$k < $n} {incr k} { set v([lindex $names $k]) [expr {($m >> $k) & 1}] }
        if {!![expr $a] != !![expr $b]} { return 0 }
    }
    return 1
}

# ------------------------------------------------------------------------- what the Liberty asks
# {point {slew S load L} ports {in {A ..} out {Y ..}} functions {Y FN ..} paths {{key K kind K in IN
# out OUT when W cond TCLEXPR edge E data D rise R fall F what TEXT} ..} checks {{key K values {..}
# what TEXT} ..}}. Path keys: "IN => OUT", "if <when> IN => OUT", "ifnone IN => OUT", "posedge CLK =>
# OUT +: D", "negedge RESET_B => OUT +: 1'b0"; check keys "setuphold posedge CLK posedge D", "recrem
# posedge RESET_B posedge CLK", "width posedge CLK". rise/fall "" where the Liberty has no table.
proc spec::expected {libfile cell} {
    variable slew
    variable fanout
    set c [spec::read_cell $libfile $cell]
    dict with c {}
    if {[dict get $units time] ne "1ns" || [dict get $units cap] ne "1pf"} {
        error "$libfile: units [dict get $units time] and [dict get $units cap], not 1ns and 1pf"
    }
    set ins {} ; set outs {} ; set caps {} ; set functions {}
    dict for {p b} $pins {
        set dir [spec::attr $b direction]
        if {$dir eq "input"} { lappend ins $p ; lappend caps [spec::attr $b capacitance] }
        if {$dir eq "output"} { lappend outs $p ; dict set functions $p [spec::attr $b function] }
        if {$dir eq "inout"} { error "$cell/$p: inout pins are not read" }
    }
    set load [expr {[llength $caps] ? $fanout * [tcl::mathop::+ {*}$caps] / double([llength $caps]) : 0.0}]
    set ffvars [expr {[dict size $ff] ? [dict get $ff vars] : {}}]
    set paths {} ; set checks {}
    set cons {}
    foreach o $outs {
        set groups [lmap g [dict get $pins $o groups] { expr {[lindex $g 0] eq "timing" ? [lindex $g 2] : [continue]} }]
        set has_when {}
        foreach b $groups { if {[spec::attr $b when] ne ""} { dict set has_when [spec::attr $b related_pin] 1 } }
        foreach b $groups {
            set in [spec::attr $b related_pin]
            set type [spec::attr $b timing_type combinational]
            set sense [spec::attr $b timing_sense]
            set tabs {}
            foreach tg [dict get $b groups] { dict set tabs [lindex $tg 0] $tg }
            foreach {k tn} {rise cell_rise fall cell_fall} {
                set $k [expr {[dict exists $tabs $tn] ? [spec::table_at $c [dict get $tabs $tn] $slew $load] : ""}]
            }
            set p [dict create in $in out $o when "" cond "" edge "" data "" rise $rise fall $fall]
            switch -- $type {
                combinational {
                    set w [spec::attr $b when]
                    if {$w ne ""} {
                        dict set p kind if ; dict set p when $w ; dict set p cond [spec::lib_expr $w]
                        dict set p key "if <$w> $in => $o"
                        dict set p what "if (when $w) ($in => $o)"
                    } elseif {[dict exists $has_when $in]} {
                        dict set p kind ifnone ; dict set p key "ifnone $in => $o"
                        dict set p what "ifnone ($in => $o), the unconditioned $in -> $o group"
                    } else {
                        dict set p kind plain ; dict set p key "$in => $o"
                        dict set p what "($in => $o)"
                    }
                }
                rising_edge - falling_edge {
                    set fn [dict get $functions $o]
                    set sign [expr {$fn eq [lindex $ffvars 0] ? "+" : $fn eq [lindex $ffvars 1] ? "-" : ""}]
                    if {$sign eq ""} { error "$cell/$o: $type group, but the output's function $fn is not a variable of the ff group" }
                    set next [string trim [dict get $ff attrs next_state]]
                    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $next]} { error "$cell: next_state $next is not one pin (not read by this check)" }
                    set e [expr {$type eq "rising_edge" ? "posedge" : "negedge"}]
                    dict set p kind edge ; dict set p edge $e ; dict set p data "$sign: $next"
                    dict set p key "$e $in => $o $sign: $next"
                    dict set p what "($e $in => ($o $sign: $next))"
                }
                clear - preset {
                    # the output goes to 0 (clear) or 1 (preset); the pin's edge that does it by the sense
                    set to [expr {$type eq "clear" ? 0 : 1}]
                    if {$sense ni {positive_unate negative_unate}} { error "$cell/$o: $type from $in has timing_sense '$sense'" }
                    set e [expr {($sense eq "positive_unate") == $to ? "posedge" : "negedge"}]
                    dict set p kind $type ; dict set p edge $e ; dict set p data "+: 1'b$to"
                    if {$to} { dict set p fall "" } else { dict set p rise "" }
                    dict set p key "$e $in => $o +: 1'b$to"
                    dict set p what "($e $in => ($o +: 1'b$to)), the $type group"
                }
                default { error "$cell/$o: timing_type $type from $in is not read by this check" }
            }
            lappend paths $p
        }
    }
    foreach i $ins {
        foreach g [dict get $pins $i groups] {
            if {[lindex $g 0] ne "timing"} continue
            set b [lindex $g 2]
            set type [spec::attr $b timing_type]
            set rel [spec::attr $b related_pin $i]
            set tabs {}
            foreach tg [dict get $b groups] { dict set tabs [lindex $tg 0] $tg }
            foreach {tn e} {rise_constraint posedge fall_constraint negedge} {
                if {![dict exists $tabs $tn]} continue
                set v [spec::table_at $c [dict get $tabs $tn] $slew $load]
                if {$type eq "min_pulse_width"} {
                    lappend checks [dict create key "width $e $i" values [list $v] \
                                        what "\$width($e $i), min_pulse_width $tn"]
                    continue
                }
                if {![regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $type -> kind re]} {
                    error "$cell/$i: timing_type $type is not read by this check"
                }
                dict set cons [list $kind $i $e $rel [expr {$re eq "rising" ? "posedge" : "negedge"}]] $v
            }
        }
    }
    # setup with hold, recovery with removal: one check each, its two limits in that order
    dict for {k v} $cons {
        lassign $k kind i e rel re
        set pair [expr {$kind in {setup hold} ? {setup hold} : {recovery removal}}]
        set vals {}
        foreach p $pair {
            if {![dict exists $cons [list $p $i $e $rel $re]]} {
                error "$cell/$i: $kind of $e $i against $re $rel without its pair ([join $pair { and }])"
            }
            lappend vals [dict get $cons [list $p $i $e $rel $re]]
        }
        if {$kind in {setup hold}} {
            set key "setuphold $re $rel $e $i"
            set what "\$setuphold($re $rel, $e $i)"
        } else {
            set key "recrem $e $i $re $rel"
            set what "\$recrem($e $i, $re $rel)"
        }
        if {[lsearch -exact -index 1 $checks $key] < 0} { lappend checks [dict create key $key values $vals what $what] }
    }
    return [dict create point [dict create slew $slew load $load] ports [dict create in $ins out $outs] \
                functions $functions ffvars $ffvars paths $paths checks $checks]
}

# ---------------------------------------------------------------------------------- the model
# A time literal of `timescale ("1ns", "10 ps", "100us") in ns; "" when it is not one of 1, 10, 100
# times s, ms, us, ns, ps or fs.
proc spec::time_ns {lit} {
    if {![regexp {^\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*$} $lit -> n u]} { return "" }
    return [expr {$n * [dict get {s 1e9 ms 1e6 us 1e3 ns 1.0 ps 1e-3 fs 1e-6} $u]}]
}

# The `timescale in force at `module CELL` in the text (comments dropped): {unit precision text}
# in ns, or an error naming what is wrong.
proc spec::timescale {code cell} {
    if {![regexp -indices "\\mmodule\\s+$cell\\M" $code m]} { error "no module $cell" }
    set ts ""
    foreach {d} [regexp -all -inline -indices {`(?:timescale[^\n]*|resetall)} [string range $code 0 [lindex $m 0]]] {
        set line [string trim [string range $code {*}$d]]
        if {$line eq "`resetall"} { set ts "" } else { set ts $line }
    }
    if {$ts eq ""} { error "no `timescale in force at module $cell: its delays have no unit (the Liberty's time_unit is 1ns)" }
    if {![regexp {^`timescale\s+([^/]+)/\s*(.+?)\s*$} $ts -> u p] || [set un [spec::time_ns $u]] eq "" || [set pn [spec::time_ns $p]] eq ""} {
        error "'$ts' is not a valid `timescale (unit/precision, each 1, 10 or 100 s, ms, us, ns, ps or fs)"
    }
    if {$pn > $un} { error "'$ts': the precision is coarser than the unit" }
    return [list $un $pn $ts]
}

# A model's delay value in ns: the number in UNIT (ns) rounded to PREC (ns), as a simulator reads it.
proc spec::in_ns {v unit prec} {
    return [expr {round($v * $unit / $prec) * $prec}]
}

# A model's value G as a difference names it: "G ns" when it is read as it stands, else with the
# `timescale that turns it into NS.
proc spec::shown {g ns unit tsline} {
    if {$ns eq ""} { return $g }
    if {$unit == 1.0 && abs($ns - $g) < 1e-12} { return "$g ns" }
    return [format "%s (%s: %.5g ns)" $g $tsline $ns]
}

# The statements of the model's specify block (comments and preprocessor lines dropped).
proc spec::specify_statements {text} {
    regsub -all -line {//.*$} $text "" text
    regsub -all -line {^\s*`(ifdef|ifndef|else|endif|elsif)\M.*$} $text "" text
    set out {}
    foreach {- body} [regexp -all -inline {\mspecify\M(.*?)\mendspecify\M} $text] {
        foreach s [split $body ";"] {
            set s [string trim [regsub -all {\s+} $s " "]]
            if {$s ne ""} { lappend out $s }
        }
    }
    return $out
}

# The text between the bracket at index I of S and its partner; returns {inside index-after}.
proc spec::bracketed {s i} {
    if {[string index $s $i] ne "("} { error "no bracket at '[string range $s $i end]'" }
    set depth 0
    for {set k $i} {$k < [string length $s]} {incr k} {
        set ch [string index $s $k]
        if {$ch eq "("} { incr depth } elseif {$ch eq ")"} { incr depth -1 ; if {$depth == 0} { return [list [string range $s $i+1 $k-1] [expr {$k + 1}]] } }
    }
    error "unbalanced brackets in '$s'"
}

# A specify statement as {type path|check ..}: a path {type path head plain|if|ifnone cond TCLEXPR
# key .. values {..} text S}, a check {type check key .. values {..} text S}.
proc spec::read_statement {s vars} {
    if {[regexp {^\$(setuphold|recrem|width)\s*\((.*)\)$} $s -> kind inner]} {
        set a [lmap x [split $inner ,] { string trim $x }]
        switch -- $kind {
            setuphold - recrem {
                lassign $a ref dat l1 l2
                return [dict create type check key "$kind $ref $dat" values [list $l1 $l2] text $s]
            }
            width { return [dict create type check key "width [lindex $a 0]" values [list [lindex $a 1]] text $s] }
        }
    }
    set head plain ; set cond "" ; set rest $s
    if {[regexp {^ifnone\s*(\(.*)$} $s -> rest]} {
        set head ifnone
    } elseif {[regexp {^if\s*(\(.*)$} $s -> r]} {
        lassign [spec::bracketed $r 0] c after
        set head if ; set cond [spec::verilog_expr $c] ; set rest [string trim [string range $r $after end]]
    }
    if {![string match "(*" $rest]} { error "cannot read the specify statement '$s'" }
    lassign [spec::bracketed $rest 0] path after
    set rest [string trim [string range $rest $after end]]
    if {![regexp {^=\s*(.*)$} $rest -> dl]} { error "cannot read the delays of '$s'" }
    set dl [string trim $dl]
    if {[string match "(*" $dl]} { set dl [lindex [spec::bracketed $dl 0] 0] }
    set values [lmap x [split $dl ,] { string trim $x }]
    set path [string trim $path]
    if {[regexp {^(?:(posedge|negedge)\s+)?(\w+)\s*=>\s*\(\s*(\w+)\s*([+-]):\s*([\w']+)\s*\)$} $path -> e in o sign d]} {
        set key "$e $in => $o $sign: $d"
    } elseif {[regexp {^(\w+)\s*=>\s*(\w+)$} $path -> in o]} {
        set key "$in => $o"
    } else {
        error "cannot read the path '$path' of '$s'"
    }
    return [dict create type path head $head cond $cond key $key values $values text $s]
}

# Does the model's statement ST (spec::read_statement) state the expected path P (spec::expected)?
# Same key; an `if` path by the truth table of its condition.
proc spec::states_path {st p} {
    if {[dict get $st type] ne "path"} { return 0 }
    set arc "[dict get $p in] => [dict get $p out]"
    switch -- [dict get $p kind] {
        if {
            if {[dict get $st head] ne "if" || [dict get $st key] ne $arc} { return 0 }
            return [expr {![catch {spec::same_function [dict get $p cond] [dict get $st cond]} same] && $same}]
        }
        ifnone { return [expr {[dict get $st head] eq "ifnone" && [dict get $st key] eq $arc}] }
        default { return [expr {[dict get $st head] eq "plain" && [dict get $st key] eq [string map {"if <" "" "ifnone " ""} [dict get $p key]]}] }
    }
}

# Differences between the model text VTEXT of CELL and the Liberty LIBFILE (a list of lines; empty:
# they agree).
proc spec::differences {cell vtext libfile} {
    variable tol
    if {[catch {spec::expected $libfile $cell} x]} { return [list "the Liberty: $x"] }
    set out {}
    set ins [dict get $x ports in] ; set outs [dict get $x ports out]
    set code $vtext
    regsub -all {/\*.*?\*/} $code " " code
    regsub -all -line {//.*$} $code "" code
    # the time unit of the model's numbers (values below are compared in ns)
    if {[catch {spec::timescale $code $cell} ts]} {
        lappend out $ts
        set ts [list 1.0 0.001 "(none)"]
    }
    lassign $ts unit prec tsline
    # ports and directions
    if {![regexp "\\mmodule\\s+$cell\\s*\\((\[^)\]*)\\)" $code -> portlist]} { return [list "no module $cell ( ... )"] }
    set got [lsort [regexp -all -inline {\w+} $portlist]]
    if {$got ne [lsort [concat $ins $outs]]} { lappend out "ports ($got); the Liberty's pins are ([lsort [concat $ins $outs]])" }
    foreach {dir ps} [list input $ins output $outs] {
        foreach p $ps { if {![regexp "\\m$dir\\s+(?:wire\\s+)?$p\\s*;" $code]} { lappend out "$p is not declared $dir" } }
    }
    # function of each output: same truth table over the inputs and the ff variables
    dict for {o fn} [dict get $x functions] {
        if {![regexp -line "^\\s*assign\\s+$o\\s*=\\s*(.*?)\\s*;" $code -> e]} { lappend out "no assign of $o" ; continue }
        if {[catch {spec::same_function [spec::lib_expr $fn] [spec::verilog_expr $e]} same]} { lappend out "$o: $same" ; continue }
        if {!$same} { lappend out "assign $o = $e is not the Liberty's function $fn" }
    }
    # the header's point
    set want [dict get $x point]
    set hdr [string map {"//" " "} [join [regexp -all -inline -line {^//.*$} $vtext] " "]]
    if {[llength [dict get $x paths]]} {
        if {![regexp {input slew\s+([0-9.]+)\s+ns\s+and load\s+([0-9.]+)\s+pF} [regsub -all {\s+} $hdr " "] -> hs hl]} {
            lappend out "the header states no delay point (input slew .. ns and load .. pF)"
        } elseif {abs($hs - [dict get $want slew]) > 0.0005 || abs($hl - [dict get $want load]) > 0.000005 + 1e-12} {
            lappend out [format "the header's point (slew %s ns, load %s pF) is not the Liberty's (slew %.3f ns, load %.5f pF: 4 x the mean input capacitance)" \
                             $hs $hl [dict get $want slew] [dict get $want load]]
        }
    }
    # the specify block
    if {[catch {spec::specify_statements $vtext} stmts]} { return [concat $out [list $stmts]] }
    set model {}
    foreach s $stmts {
        if {[catch {spec::read_statement $s {}} st]} { lappend out $st ; continue }
        lappend model $st
    }
    set used {}
    set at [format "at slew %.3f ns, load %.5f pF" [dict get $want slew] [dict get $want load]]
    foreach p [dict get $x paths] {
        # the model's statement of this path: same key; an `if` path by the truth table of its condition
        set hit -1
        for {set k 0} {$k < [llength $model]} {incr k} {
            set st [lindex $model $k]
            if {[dict exists $used $k] || ![spec::states_path $st $p]} continue
            set hit $k
            break
        }
        if {$hit < 0} { lappend out "no specify path for [dict get $p what]" ; continue }
        dict set used $hit 1
        set vals [dict get [lindex $model $hit] values]
        set want_vals [lmap v [list [dict get $p rise] [dict get $p fall]] { expr {$v eq "" ? [continue] : $v} }]
        if {[llength $vals] != [llength $want_vals]} {
            lappend out "[dict get $p what]: [llength $vals] delay(s) in the model ([dict get [lindex $model $hit] text]), the Liberty has [llength $want_vals]"
            continue
        }
        set names [lmap v [list [dict get $p rise] [dict get $p fall]] n {rise fall} { expr {$v eq "" ? [continue] : $n} }]
        foreach n $names g $vals w $want_vals {
            set ns [expr {[string is double -strict $g] ? [spec::in_ns $g $unit $prec] : ""}]
            if {$ns eq "" || abs($ns - $w) > $tol + 1e-9} {
                lappend out [format "%s: %s %s in the model, the Liberty gives %.4f ns %s" [dict get $p what] $n [spec::shown $g $ns $unit $tsline] $w $at]
            }
        }
    }
    foreach c [dict get $x checks] {
        set hit [lsearch -exact -index 3 [lmap st $model { list [dict get $st type] [dict get $st values] [dict get $st text] [dict get $st key] }] [dict get $c key]]
        if {$hit < 0 || [dict get [lindex $model $hit] type] ne "check" || [dict exists $used $hit]} {
            lappend out "no timing check for [dict get $c what]" ; continue
        }
        dict set used $hit 1
        set vals [dict get [lindex $model $hit] values]
        set wants [dict get $c values]
        set names [dict get {setuphold {setup hold} recrem {recovery removal} width width} [lindex [dict get $c key] 0]]
        foreach g [lrange $vals 0 [llength $wants]-1] w $wants n $names {
            set ns [expr {[string is double -strict $g] ? [spec::in_ns $g $unit $prec] : ""}]
            if {$ns eq "" || abs($ns - $w) > $tol + 1e-9} {
                lappend out [format "%s: %s %s in the model, the Liberty gives %.4f ns at slew %.3f ns" [dict get $c what] $n [spec::shown $g $ns $unit $tsline] $w [dict get $want slew]]
            }
        }
    }
    for {set k 0} {$k < [llength $model]} {incr k} {
        if {![dict exists $used $k]} { lappend out "'[dict get [lindex $model $k] text]' has no Liberty group" }
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} { puts stderr "usage: tclsh scripts/specify_check.tcl CELL VFILE LIBFILE" ; exit 2 }
    lassign $argv cell vfile libfile
    set diffs [spec::differences $cell [spec::slurp $vfile] $libfile]
    foreach d $diffs { puts "$cell: $d" }
    if {[llength $diffs]} { puts "specify check $cell: FAIL ([llength $diffs] difference(s); $vfile against $libfile)" ; exit 1 }
    set x [spec::expected $libfile $cell]
    puts "specify check $cell: PASS ([llength [dict get $x paths]] paths, [llength [dict get $x checks]] checks; $vfile against $libfile)"
    exit 0
}
