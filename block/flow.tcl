# flow.tcl -- OpenROAD: place and route exg_block with the kit cells and the exg cells.
#
#   openroad -no_init -no_splash -exit block/flow.tcl      (mk/block.mk runs it)
#   environment: EXG_TOP   repo
#                EXG_RUN   run folder (build/block/pnr)
#                EXG_NETLIST  Yosys netlist;  EXG_SDC  SDC written by block/sdc.tcl
#                EXG_CELLS    exg cells the block uses (their LEF is lef/<cell>.lef)
#                EXG_LIBS_TT  our tt Liberty files (read so the netlist links with timing; the
#                             placement is not timing-driven)
#                FLOW_HOME    ORFS flow (its ihp-sg13g2 platform scripts are read in place)
# Writes into EXG_RUN: exg_block.odb/.def/.v (routed, with fillers), exg_block.cdl (schematic
# for the kit LVS), exg_block_<corner>.spef per corner of block/spec.tcl, route_drc.rpt,
# record.tcl (what the flow used, for block/spec_check.tcl); the caller keeps flow.log.
set top $::env(EXG_TOP)
set run $::env(EXG_RUN)
source [file join $top block spec.tcl]
source [file join $top scripts kit.tcl]
set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
set ::t0 [clock milliseconds]
proc step {msg} {
    puts "flow.tcl: [format %6.1f [expr {([clock milliseconds] - $::t0) / 1000.0}]] s: $msg"
    flush stdout
}
proc fail {msg} { puts stderr "flow.tcl: FAIL: $msg"; exit 1 }

set record [open [file join $run record.tcl] w]
proc record {args} { puts $::record [list set ::used([lindex $args 0]) [lindex $args 1]]; flush $::record }

step "read LEF (kit tech + stdcell, exg site + cells) and Liberty"
read_lef [kit::path techlef]
read_lef [kit::path stdlef]
read_lef [file join $top lef exg_site.lef]
foreach c $::env(EXG_CELLS) { read_lef [file join $top lef $c.lef] }
read_liberty [kit::path libtt]
foreach l $::env(EXG_LIBS_TT) { read_liberty $l }
read_verilog $::env(EXG_NETLIST)
link_design $spec::design
read_sdc $::env(EXG_SDC)
record sdc [file normalize $::env(EXG_SDC)]

step "floorplan: utilisation $spec::utilisation, site $spec::site + $spec::additional_sites"
# CoreSite must be the main site: with exg_site as the main site, double-height cells can
# land with their VSS edges on VDD rails (kit-facts.md).
# -utilization is in percent; the spec holds a fraction.
initialize_floorplan -utilization [expr {100.0 * $spec::utilisation}] -aspect_ratio $spec::aspect_ratio \
    -core_space $spec::core_margin -site $spec::site -additional_sites $spec::additional_sites
source [file join $platform make_tracks.tcl]
# The platform tapcell.tcl only cuts rows (the kit cells carry their own taps).
source [file join $platform tapcell.tcl]
# Platform power grid, unchanged: Metal1 followpins every 3.78 um (VSS at even rows, VDD at
# odd ones), TopMetal1/2 ring and stripes.
source [file join $platform pdn.tcl]
pdngen

step "pins and placement"
place_pins -hor_layers [dict get $spec::pin_layers hor] -ver_layers [dict get $spec::pin_layers ver]
global_placement -density $spec::place_density
detailed_placement
if {[catch {check_placement -verbose} e]} { fail "check_placement: $e" }
# No clock tree: 4 flip-flops on one clock net; STA propagates the routed clock net's delay.

step "routing: layers [join $spec::route_layers -], seed $spec::route_seed"
set ::env(MIN_ROUTING_LAYER) [lindex $spec::route_layers 0]
set ::env(MAX_ROUTING_LAYER) [lindex $spec::route_layers 1]
source [file join $platform fastroute.tcl]
global_route -congestion_report_file [file join $run congestion.rpt]
detailed_route -output_drc [file join $run route_drc.rpt] -or_seed $spec::route_seed -verbose 1
# The router writes its remaining violations to route_drc.rpt (one "violation type:" entry
# each); anything at all in that file stops the flow.
set h [open [file join $run route_drc.rpt]]
set drc_text [string trim [read $h]]
close $h
set drc_count [regexp -all {violation type:} $drc_text]
record route_drc $drc_count
if {$drc_text ne ""} { fail "detailed_route leaves violations ($drc_count 'violation type' entries): $run/route_drc.rpt" }

step "fillers: $spec::fill_cells"
filler_placement $spec::fill_cells
# The fillers came after pdn.tcl's global_connect: connect their VDD/VSS pins too.
global_connect
if {[catch {check_placement -verbose} e]} { fail "check_placement after fill: $e" }

# Achieved utilisation: std-cell area (fillers excluded) over core area.
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set cell_area 0.0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    if {[lsearch -exact $spec::fill_cells [$m getName]] >= 0} continue
    set cell_area [expr {$cell_area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
}
record utilisation [format %.4f [expr {$cell_area / $core_area}]]
set count [dict create]
foreach inst [$block getInsts] { dict incr count [[$inst getMaster] getName] }
record masters [lsort -stride 2 -index 0 $count]
record core_area [format %.2f $core_area]
record sites [lsort -unique [lmap row [$block getRows] {[$row getSite] getName}]]
record die [ord::get_die_area]
record core [list [expr {[$core xMin] / double($dbu)}] [expr {[$core yMin] / double($dbu)}] [expr {[$core xMax] / double($dbu)}] [expr {[$core yMax] / double($dbu)}]]

step "write DEF, routed Verilog, CDL, odb"
write_def [file join $run $spec::design.def]
write_verilog [file join $run $spec::design.v]
write_db [file join $run $spec::design.odb]
set masters [list [kit::path stdcdl]]
foreach c $::env(EXG_CELLS) { lappend masters [file join $top netlist $c.cdl] }
write_cdl -include_fillers -masters $masters [file join $run $spec::design.cdl]

foreach {corner cfg} $spec::corners {
    set rules [file join [kit::root] [dict get $cfg rcx]]
    if {![file exists $rules]} { kit::fail "kit RC rules missing: $rules" }
    step "OpenRCX $corner: $rules"
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules
    write_spef [file join $run ${spec::design}_$corner.spef]
    record rc,$corner $rules
    record spef,$corner [file join $run ${spec::design}_$corner.spef]
}
close $record
step "done: $run/$spec::design.{def,v,odb,cdl}, SPEF per corner, record.tcl"
