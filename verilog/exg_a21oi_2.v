// exg_a21oi_2: functional model with path delays from lib/exg_tt/exg_a21oi_2.lib (library extraguard_tt).
// Written by scripts/verilog.tcl; regenerate with `make verilog`, do not edit.
// Delays: cell_rise/cell_fall of each arc at input slew 0.050 ns and load 0.03720 pF
// (4 x the cell's mean input pin capacitance: a fanout of four of itself), bilinear interpolation
// in the Liberty tables as STA does, rounded to 1 ps. Simulate with iverilog -gspecify.
`timescale 1ns/1ps
`celldefine
module exg_a21oi_2 (A1, A2, B1, Y);
  input A1;
  input A2;
  input B1;
  output Y;

  // function: !((A1&A2)|B1)
  assign Y = (~((A1 & A2) | B1));

  specify
    (A1 => Y) = (0.152, 0.121);  // negative_unate, (rise, fall) of Y
    (A2 => Y) = (0.162, 0.127);  // negative_unate, (rise, fall) of Y
    if ((A1 & (~A2))) (B1 => Y) = (0.172, 0.086);  // negative_unate when (A1 * !A2), (rise, fall) of Y
    if (((~A1) & A2)) (B1 => Y) = (0.160, 0.086);  // negative_unate when (!A1 * A2), (rise, fall) of Y
    if (((~A1) & (~A2))) (B1 => Y) = (0.134, 0.088);  // negative_unate when (!A1 * !A2), (rise, fall) of Y
    ifnone (B1 => Y) = (0.172, 0.088);  // negative_unate worst of the states, (rise, fall) of Y
  endspecify
endmodule
`endcelldefine
