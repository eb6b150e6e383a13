// exg_nand2_2: functional model with path delays from lib/exg_tt/exg_nand2_2.lib (library extraguard_tt).
// Written by scripts/verilog.tcl; regenerate with `make verilog`, do not edit.
// Delays: cell_rise/cell_fall of each arc at input slew 0.050 ns and load 0.03678 pF
// (4 x the cell's mean input pin capacitance: a fanout of four of itself), bilinear interpolation
// in the Liberty tables as STA does, rounded to 1 ps. Simulate with iverilog -gspecify.
`timescale 1ns/1ps
`celldefine
module exg_nand2_2 (A, B, Y);
  input A;
  input B;
  output Y;

  // function: !(A&B)
  assign Y = (~(A & B));

  specify
    (A => Y) = (0.086, 0.139);  // negative_unate, (rise, fall) of Y
    (B => Y) = (0.086, 0.139);  // negative_unate, (rise, fall) of Y
  endspecify
endmodule
`endcelldefine
