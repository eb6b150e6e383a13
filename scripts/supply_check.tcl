# supply_check.tcl -- an independent check of a cell's supply pins in its Liberty files: which pin
# is power and which ground, at what voltage, and which supplies each signal pin belongs to.
#
#   tclsh scripts/supply_check.tcl CELL CDL LIBFILE...
#
# Prints one line per difference, each naming the cell, the file and the pin, and
# "supply check CELL: PASS (...)" or "... FAIL"; exits 0 on a pass, 1 on a difference, 2 on a
# usage error.
#
# Why: a Liberty whose VDD is typed primary_ground and VSS primary_power has every figure right and
# passes a figure-by-figure comparison with a file its own writer made the same way; STA and P&R then
# take the cell's supplies the wrong way round. What is right comes from the Liberty format's pg_pin
# definition, the file's own voltage_map, the project's corner table and the cell's CDL, not from the
# writer. Written apart from the writer (scripts/char.tcl) and its reader (scripts/liberty.tcl),
# sharing no code with them: its own small reading of the Liberty text (comments stripped, groups
# by matched braces) and of the CDL's .SUBCKT line. Sourced (the tests do), it gives
# supply::differences CELL CDL LIBFILE, the list of difference lines of one file (empty: it passes).
#
# Held, in each Liberty file:
#   library     voltage_map entries are NAME and a number, each name once; nom_voltage is a number,
#               every operating_conditions group's voltage equals it, and it is the supply (vdd) of
#               the corner the file names (library extraguard_<corner>, and folder exg_<corner> where
#               the folder is a corner's; both must agree) in scripts/library.tcl exg::corner.
#               Exactly one voltage_map name is at nom_voltage (the supply), exactly one at 0 V.
#   pg_pins     their names are exactly the supply ports of CELL's .SUBCKT in CDL (its ports that are
#               not Liberty pins); each voltage_name is a voltage_map name, and a pg_pin named like a
#               voltage_map entry takes that entry (VDD is at VDD's voltage); pg_type primary_power
#               for the one at the supply, primary_ground for the one at 0 V; one of each.
#   pins        every signal pin: related_power_pin the primary_power pg_pin, related_ground_pin the
#               primary_ground one. A filler has no signal pins: its pg_pins alone.
# Voltages agree within 1e-9 V (the files' decimals).
# The corners' supplies: the project's cell and corner table (not the writer, which reads it too).
source [file join [file dirname [file normalize [info script]]] library.tcl]

namespace eval supply {
    variable tol 1e-9
}

proc supply::slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }

proc supply::unquote {s} {
    set s [string trim $s]
    if {[string length $s] >= 2 && [string index $s 0] eq "\"" && [string index $s end] eq "\""} {
        return [string range $s 1 end-1]
    }
    return $s
}

# The statements of a Liberty group body TEXT (comments and line continuations already taken out),
# in order, each one of:
#   {attr NAME VALUE}         NAME : VALUE ;
#   {complex NAME ARGS}       NAME (A, B, ..) ;
#   {group TYPE ARGS BODY}    TYPE (A, ..) { BODY }    BODY the text between the matched braces
# Only this level is read; a group's body is read when its statements are asked for.
proc supply::statements {text} {
    set out {}
    set i 0
    while {[regexp -start $i -indices {[^\s;]} $text at]} {
        set i [lindex $at 0]
        if {[string index $text $i] eq "\}"} { error "a '\}' that closes no group" }
        if {![regexp -start $i -indices {\A([A-Za-z_][\w.]*)\s*([:(])} $text m name op]} {
            error "cannot read the Liberty at '[string range $text $i [expr {$i + 40}]]'"
        }
        set word [string range $text {*}$name]
        set i [expr {[lindex $m 1] + 1}]
        if {[string range $text {*}$op] eq ":"} {
            # a value: a quoted string, or everything to the end of the statement
            regexp -start $i -indices {\A\s*("[^"]*"|[^;{}"\n]*)} $text - v
            lappend out [list attr $word [supply::unquote [string range $text {*}$v]]]
            set i [expr {[lindex $v 1] + 1}]
            continue
        }
        # the arguments: to the closing bracket outside quotes, split at commas outside quotes
        if {![regexp -start $i -indices {\A((?:"[^"]*"|[^"();{}])*)\)} $text m inner]} {
            error "no closing bracket after '$word ('"
        }
        set args [lmap a [regexp -all -inline {"[^"]*"|[^,"]+} [string range $text {*}$inner]] {
            set a [supply::unquote $a]
            if {$a eq ""} continue
            set a
        }]
        set i [expr {[lindex $m 1] + 1}]
        if {![regexp -start $i -indices {\A\s*\{} $text m]} {
            lappend out [list complex $word $args]
            continue
        }
        # the group's body: braces matched, skipping quoted strings
        set open [lindex $m 1]
        set depth 1
        set k [expr {$open + 1}]
        while {$depth > 0} {
            if {![regexp -start $k -indices {[{}"]} $text c]} { error "group $word ([join $args {, }]): no closing brace" }
            set k [lindex $c 0]
            switch -- [string index $text $k] {
                "\{" { incr depth }
                "\}" { incr depth -1 }
                "\"" {
                    set q [string first "\"" $text [expr {$k + 1}]]
                    if {$q < 0} { error "group $word ([join $args {, }]): a quote is not closed" }
                    set k $q
                }
            }
            incr k
        }
        lappend out [list group $word $args [string range $text [expr {$open + 1}] [expr {$k - 2}]]]
        set i $k
    }
    return $out
}

# The statements of KIND (attr, complex, group) named NAME among STMTS.
proc supply::select {stmts kind name} {
    return [lmap s $stmts { expr {[lindex $s 0] eq $kind && [lindex $s 1] eq $name ? $s : [continue]} }]
}

# The value of simple attribute NAME among STMTS; "" when absent.
proc supply::attr {stmts name} {
    return [lindex [supply::select $stmts attr $name] end 2]
}

# The ports of .SUBCKT CELL in the CDL text (continuation lines joined; NAME=VALUE parameters dropped).
proc supply::subckt_ports {cdltext cell} {
    regsub -all {\n[ \t]*\+} $cdltext " " cdltext
    foreach line [split $cdltext \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest] && [string equal -nocase $name $cell]} {
            return [lmap w [regexp -all -inline {\S+} $rest] { expr {[string first = $w] >= 0 ? [continue] : $w} }]
        }
    }
    error "no .SUBCKT $cell"
}

proc supply::same_v {a b} { variable tol ; return [expr {abs($a - $b) <= $tol}] }

# The check of one Liberty file: {diffs {LINE ..} power P ground G signals {PIN ..}}; each line
# "CELL (LIBFILE): ...". P and G are the pg_pins at the supply and at 0 V ("" where not one).
proc supply::check {cell cdl libfile} {
    set out {}
    set at "$cell ($libfile)"
    set result [dict create diffs {} power "" ground "" signals {}]
    if {[catch {supply::subckt_ports [supply::slurp $cdl] $cell} ports]} {
        return [dict set result diffs [list "$at: the CDL $cdl: $ports"]]
    }
    if {[catch {
        set text [supply::slurp $libfile]
        regsub -all {/\*.*?\*/} $text " " text
        regsub -all {\\[ \t]*\r?\n} $text " " text
        set libs [supply::select [supply::statements $text] group library]
        if {[llength $libs] != 1} { error "[llength $libs] library groups, not one" }
        lassign [lindex $libs 0] - - libargs libbody
        set lib [supply::statements $libbody]
        set cells [lmap g [supply::select $lib group cell] { expr {[lindex $g 2] eq [list $cell] ? $g : [continue]} }]
        if {[llength $cells] != 1} { error "[llength $cells] cell ($cell) groups, not one" }
        set cellst [supply::statements [lindex $cells 0 3]]
        # every pg_pin and pin group read now, so that a damaged text is one difference, not a crash
        set pg {}
        foreach g [supply::select $cellst group pg_pin] {
            foreach p [lindex $g 2] {
                if {[dict exists $pg $p]} { lappend out "$at: pg_pin $p given twice" }
                dict set pg $p [supply::statements [lindex $g 3]]
            }
        }
        set pins {}
        foreach g [supply::select $cellst group pin] {
            foreach p [lindex $g 2] { dict set pins $p [supply::statements [lindex $g 3]] }
        }
        foreach kind {bus bundle} {
            if {[llength [supply::select $cellst group $kind]]} { error "$kind groups are not read by this check" }
        }
    } err]} {
        return [dict set result diffs [list "$at: cannot read the Liberty: $err"]]
    }
    dict set result signals [dict keys $pins]

    # --- the library: voltage_map, nom_voltage, operating conditions, the corner
    set vmap {}
    foreach c [supply::select $lib complex voltage_map] {
        set a [lindex $c 2]
        if {[llength $a] != 2 || ![string is double -strict [lindex $a 1]]} {
            lappend out "$at: voltage_map ([join $a {, }]) is not a name and a voltage"
            continue
        }
        lassign $a name v
        if {[dict exists $vmap $name]} { lappend out "$at: voltage_map $name given twice" }
        dict set vmap $name $v
    }
    if {![dict size $vmap]} { lappend out "$at: no voltage_map: the pg_pins' voltages are not given" }
    set nom [supply::attr $lib nom_voltage]
    if {![string is double -strict $nom]} {
        lappend out "$at: nom_voltage '$nom' is not a voltage"
        return [dict set result diffs $out]
    }
    set ocs [supply::select $lib group operating_conditions]
    if {![llength $ocs]} { lappend out "$at: no operating_conditions group" }
    foreach g $ocs {
        set v [supply::attr [supply::statements [lindex $g 3]] voltage]
        if {![string is double -strict $v] || ![supply::same_v $v $nom]} {
            lappend out "$at: operating_conditions ([join [lindex $g 2] {, }]) has voltage '$v', but nom_voltage is $nom: they must agree"
        }
    }
    # the corner the file names, by its library's name and by its folder where that is exg_<corner>
    # of a project corner (a run folder such as build/char/<cell>_<corner> names none)
    set named {}
    if {[regexp {^exg_(\w+)$} [file tail [file dirname $libfile]] -> k] && ![catch {exg::corner $k}]} {
        dict set named "folder exg_$k" $k
    }
    if {[regexp {^extraguard_(\w+)$} [lindex $libargs 0] -> k]} { dict set named "library extraguard_$k" $k }
    set corners [lsort -unique [dict values $named]]
    if {[llength $corners] > 1} {
        lappend out "$at: [join [dict keys $named] { and }] name different corners"
    } elseif {![llength $corners]} {
        lappend out "$at: names no corner (folder exg_<corner> or library extraguard_<corner>): nom_voltage $nom is held to nothing"
    } elseif {[catch {exg::corner [lindex $corners 0]} spec]} {
        lappend out "$at: $spec"
    } elseif {![dict exists $spec vdd]} {
        lappend out "$at: scripts/library.tcl gives corner [lindex $corners 0] no vdd"
    } elseif {![supply::same_v $nom [dict get $spec vdd]]} {
        lappend out "$at: nom_voltage $nom is not the supply of corner [lindex $corners 0], [dict get $spec vdd] V (scripts/library.tcl exg::corner)"
    }
    # the supply's name and the ground's in voltage_map
    set byv [dict create supply {} ground {}]
    dict for {name v} $vmap {
        if {[supply::same_v $v $nom]} { dict lappend byv supply $name }
        if {[supply::same_v $v 0]} { dict lappend byv ground $name }
    }
    foreach {role v} [list supply $nom ground 0] {
        set names [dict get $byv $role]
        if {[llength $names] != 1} {
            lappend out "$at: [expr {[llength $names] ? "voltage_map names [join $names { and }]" : "no voltage_map name"}] at $v V (the $role): one is wanted"
        }
    }

    # --- pg_pins: the CDL's supply ports, each at a voltage_map entry, typed by its voltage
    set supplies [lmap p $ports { expr {[dict exists $pins $p] ? [continue] : $p} }]
    foreach p $supplies {
        if {![dict exists $pg $p]} { lappend out "$at: no pg_pin $p, a supply port of the CDL's .SUBCKT $cell ($cdl)" }
    }
    set power {} ; set ground {}
    dict for {p st} $pg {
        if {$p ni $supplies} {
            lappend out "$at: pg_pin $p is not a supply port of the CDL's .SUBCKT $cell ([join $supplies {, }]; $cdl)"
        }
        set vn [supply::attr $st voltage_name]
        set type [supply::attr $st pg_type]
        if {$vn eq ""} { lappend out "$at: pg_pin $p has no voltage_name" ; continue }
        if {![dict exists $vmap $vn]} {
            lappend out "$at: pg_pin $p has voltage_name $vn, which is no voltage_map name ([join [dict keys $vmap] {, }])"
            continue
        }
        if {$vn ne $p && [dict exists $vmap $p]} {
            lappend out "$at: pg_pin $p has voltage_name $vn, but voltage_map has $p itself ([dict get $vmap $p] V)"
        }
        set v [dict get $vmap $vn]
        if {[supply::same_v $v $nom]} {
            set want primary_power ; set why "the supply" ; lappend power $p
        } elseif {[supply::same_v $v 0]} {
            set want primary_ground ; set why "the ground" ; lappend ground $p
        } else {
            lappend out "$at: pg_pin $p: $vn is at $v V (voltage_map), neither the supply ($nom V) nor 0 V"
            continue
        }
        if {$type ne $want} {
            lappend out "$at: pg_pin $p is [expr {$type eq "" ? "of no pg_type" : $type}], but $vn is at $v V (voltage_map), $why: $want"
        }
    }
    foreach {role list v} [list primary_power $power "$nom V" primary_ground $ground "0 V"] {
        if {[llength $list] == 1} continue
        lappend out "$at: [expr {[llength $list] ? "pg_pins [join $list { and }] are" : "no pg_pin is"}] at $v: one $role is wanted"
    }
    if {[llength $power] == 1} { dict set result power [lindex $power 0] }
    if {[llength $ground] == 1} { dict set result ground [lindex $ground 0] }

    # --- every signal pin's supplies
    dict for {p st} $pins {
        foreach {attr role want} [list related_power_pin primary_power [dict get $result power] \
                                        related_ground_pin primary_ground [dict get $result ground]] {
            set got [supply::attr $st $attr]
            if {$got eq ""} {
                lappend out "$at: pin $p has no $attr[expr {$want ne "" ? " (the $role pg_pin is $want)" : ""}]"
            } elseif {![dict exists $pg $got]} {
                lappend out "$at: pin $p has $attr $got, which is no pg_pin of the cell ([join [dict keys $pg] {, }])"
            } elseif {$want ne "" && $got ne $want} {
                lappend out "$at: pin $p has $attr $got, but the $role pg_pin is $want"
            }
        }
    }
    return [dict set result diffs $out]
}

# The differences of one Liberty file (a list of lines naming the cell, the file and the pin).
proc supply::differences {cell cdl libfile} {
    return [dict get [supply::check $cell $cdl $libfile] diffs]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 3} { puts stderr "usage: tclsh scripts/supply_check.tcl CELL CDL LIBFILE..." ; exit 2 }
    set libfiles [lassign $::argv cell cdl]
    set n 0
    foreach f $libfiles {
        set r [supply::check $cell $cdl $f]
        foreach d [dict get $r diffs] { puts $d }
        incr n [llength [dict get $r diffs]]
    }
    if {$n} {
        puts "supply check $cell: FAIL ($n difference(s) in [llength $libfiles] Liberty file(s) against $cdl)"
        exit 1
    }
    set sig [dict get $r signals]
    puts "supply check $cell: PASS ([llength $libfiles] Liberty file(s) against $cdl: pg_pins [dict get $r power]\
          primary_power, [dict get $r ground] primary_ground; [expr {[llength $sig] ? "pins [join [lsort $sig] {, }] related to them" : "no signal pins"}])"
    exit 0
}
