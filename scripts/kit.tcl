# kit.tcl -- where the process kit and its tools lie.
#
# Every flow step sources this file (or runs `tclsh scripts/kit.tcl check`) before it
# writes anything. Only ihp-sg13g2 is known; any other kit name, an unset or wrong
# PDK_ROOT, or a kit missing one of the files below stops with a line starting "nokit:".
#
#   tclsh scripts/kit.tcl check          exit 0, or print nokit and exit 3
#   tclsh scripts/kit.tcl path NAME      print one path (magicrc, drc, lvs, netgen, ...)
#   kit::kpy (sourced)                   the command that runs a KLayout Python script in $PYTHON_EXE

namespace eval kit {
    variable here [file dirname [file normalize [info script]]]
    variable known {ihp-sg13g2}
    # The kit files every step relies on, relative to the kit root.
    variable files {
        magicrc   libs.tech/magic/ihp-sg13g2.magicrc
        drc       libs.tech/klayout/tech/drc/run_drc.py
        lvs       libs.tech/klayout/tech/lvs/run_lvs.py
        netgen    libs.tech/netgen/ihp-sg13g2_setup.tcl
        models    libs.tech/ngspice/models/cornerMOSlv.lib
        osdi      libs.tech/ngspice/osdi/psp103.osdi
        spiceinit libs.tech/ngspice/.spiceinit
        stdgds    libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
        stdlef    libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
        techlef   libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
        tracks    libs.tech/librelane/sg13g2_stdcell/tracks.info
        stdcdl    libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
        stdspice  libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
        stdverilog libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
        libtt     libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
        libss     libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
        libff     libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

proc kit::fail {msg} {
    puts stderr "nokit: $msg"
    exit 3
}

# The kit root, or a nokit stop.
proc kit::root {} {
    variable known
    set name [expr {[info exists ::env(KIT)] && $::env(KIT) ne "" ? $::env(KIT) : "ihp-sg13g2"}]
    if {$name ni $known} {
        kit::fail "unknown kit '$name' (known: [join $known {, }]); set KIT=ihp-sg13g2"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        kit::fail "PDK_ROOT is not set; it must hold $name/ (for example PDK_ROOT=/opt/pdk)"
    }
    set root [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $root]} {
        kit::fail "no kit '$name' under PDK_ROOT=$::env(PDK_ROOT) ($root is missing)"
    }
    return $root
}

# Path of one kit file by its short name; checks that it exists.
proc kit::path {what} {
    variable files
    set root [kit::root]
    if {![dict exists $files $what]} { error "kit::path: no kit file called '$what'" }
    set p [file join $root [dict get $files $what]]
    if {![file exists $p]} { kit::fail "kit file missing: $p" }
    return $p
}

# The command that runs one of the project's KLayout Python scripts (written for klayout -b -r
# SCRIPT -rd ...) in $PYTHON_EXE with the klayout module (scripts/klayout_py.py): the same -rd
# arguments follow it. The KLayout application's own start costs ~2 s a call; this ~0.25 s.
proc kit::kpy {} {
    variable here
    set py [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    return [list $py [file join $here klayout_py.py]]
}

proc kit::check {} {
    variable files
    foreach what [dict keys $files] { kit::path $what }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    switch -- [lindex $::argv 0] {
        check { kit::check }
        root  { puts [kit::root] }
        path  { puts [kit::path [lindex $::argv 1]] }
        default { puts stderr "usage: tclsh scripts/kit.tcl check|root|path NAME"; exit 2 }
    }
}
