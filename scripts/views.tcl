# views.tcl -- keep a committed view equal to the one the flow regenerates.
#
#   tclsh scripts/views.tcl lef CELL BUILT_LEF ?update? ?-committed FILE?
#
# Without "update": exit 1 when lef/CELL.lef (or FILE) is missing or differs from BUILT_LEF.
# With "update": copy BUILT_LEF to lef/CELL.lef.
set top [file dirname [file dirname [file normalize [info script]]]]
lassign $argv kind cell built
set mode [expr {"update" in $argv ? "update" : ""}]
set at [lsearch $argv -committed]
proc slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }
switch -- $kind {
    lef {
        set committed [expr {$at >= 0 ? [lindex $argv $at+1] : [file join $top lef $cell.lef]}]
        if {$mode eq "update"} {
            file copy -force $built $committed
            puts "views: lef/$cell.lef updated from $built"
        } elseif {![file exists $committed]} {
            puts stderr "views: lef/$cell.lef is missing; run make cell C=$cell UPDATE=1 and commit it"
            exit 1
        } elseif {[slurp $committed] ne [slurp $built]} {
            puts stderr "views: lef/$cell.lef differs from the regenerated $built; run make cell C=$cell UPDATE=1 if the layout change is meant"
            exit 1
        } else {
            puts "views: lef/$cell.lef equals the regenerated LEF"
        }
    }
    default { puts stderr "usage: tclsh scripts/views.tcl lef CELL BUILT_LEF ?update?"; exit 2 }
}
