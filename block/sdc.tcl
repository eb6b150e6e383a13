# sdc.tcl -- write the block's SDC from block/spec.tcl (the SDC is never edited by hand).
#
#   tclsh block/sdc.tcl OUT.sdc
set top [file dirname [file dirname [file normalize [info script]]]]
source [file join $top block spec.tcl]
if {[llength $argv] != 1} { puts stderr "usage: tclsh block/sdc.tcl OUT.sdc"; exit 2 }

set out [open [lindex $argv 0] w]
puts $out "# $spec::design SDC, written by block/sdc.tcl from block/spec.tcl -- do not edit"
puts $out "create_clock -name $spec::clock_name -period $spec::clock_period \[get_ports $spec::clock_port\]"
puts $out "set_clock_uncertainty $spec::clock_uncertainty \[get_clocks $spec::clock_name\]"
# All inputs but the clock port, as a list the SDC reader can expand.
puts $out "set non_clock_inputs \[lsearch -inline -all -not -exact \[all_inputs\] \[get_ports $spec::clock_port\]\]"
puts $out "set_input_delay $spec::input_delay -clock $spec::clock_name \$non_clock_inputs"
puts $out "set_input_transition $spec::input_transition \$non_clock_inputs"
puts $out "set_output_delay $spec::output_delay -clock $spec::clock_name \[all_outputs\]"
puts $out "set_load $spec::output_load \[all_outputs\]"
puts $out "set_timing_derate -late $spec::derate_late"
puts $out "set_timing_derate -early $spec::derate_early"
puts $out "set_max_transition $spec::max_transition \[current_design\]"
puts $out "set_max_capacitance $spec::max_capacitance \[current_design\]"
puts $out "set_max_fanout $spec::max_fanout \[current_design\]"
close $out
puts "sdc.tcl: [lindex $argv 0] from block/spec.tcl"
