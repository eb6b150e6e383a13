* exg_inv_2: inverter, drive 2, every NMOS in a ptap ring and every PMOS in an ntap ring.
* Written by hand before the layout; the layout is checked against this file, never the reverse.
* NMOS: four 0.36 um fingers (two in the ring at each outer VSS rail); PMOS: two 1.36 um fingers
* straddling the middle VDD rail. Bulk nodes: NMOS on VSS (the substrate, tied under both VSS
* rails; no ptap1 line, see doc/template.md), PMOS on nw, the cell's one NWell.
* RW0 is the ntap1 of that NWell: TIE = its n+ ring (strapped to VDD), WELL = nw. A and P are the
* ring's Activ, planned from the template (doc/template.md, Taps): ring outer w x h, width t = 0.30:
*   A = w h - (w - 2t)(h - 2t),  P = 2(w + h) + 2(w + h - 4t)
*   h = 2.62 (every cell), w = 1.55 + 0.51 x 2 fingers = 2.57 (the rounding slack, 0.03, is in the
*   right NWell inset, not in the ring): A = 6.7334 - 1.97 x 2.02 = 2.754 um2, P = 10.38 + 7.98 = 18.36 um.
.SUBCKT exg_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=1.44u l=0.13u ng=4 m=1
MP0 Y A VDD nw sg13_lv_pmos w=2.72u l=0.13u ng=2 m=1
RW0 VDD nw ntap1 A=2.754p P=18.36u
.ENDS
