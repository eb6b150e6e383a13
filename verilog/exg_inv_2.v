// exg_inv_2: functional model with path delays from lib/exg_tt/exg_inv_2.lib (library extraguard_tt).
// Written by scripts/verilog.tcl; regenerate with `make verilog`, do not edit.
// Delays: cell_rise/cell_fall of each arc at input slew 0.050 ns and load 0.03740 pF
// (4 x the cell's mean input pin capacitance: a fanout of four of itself), bilinear interpolation
// in the Liberty tables as STA does, rounded to 1 ps. Simulate with iverilog -gspecify.
`timescale 1ns/1ps
`celldefine
module exg_inv_2 (A, Y);
  input A;
  output Y;

  // function: !A
  assign Y = (~A);

  specify
    (A => Y) = (0.078, 0.083);  // negative_unate, (rise, fall) of Y
  endspecify
endmodule
`endcelldefine
