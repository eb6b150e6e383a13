* exg_inv_2: inverter, drive 2, every NMOS in a ptap ring and every PMOS in an ntap ring.
* Written by hand before the layout; the layout is checked against this file, never the reverse.
* NMOS: four 0.36 um fingers (two in the ring at each outer VSS rail); PMOS: two 1.36 um fingers
* straddling the middle VDD rail. Bulk nodes: NMOS on VSS (the substrate, tied under both VSS
* rails), PMOS on VDD (the NWell, tied by its ntap ring). No ptap1/ntap1 lines: see doc/template.md.
.SUBCKT exg_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=1.44u l=0.13u ng=4 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=2.72u l=0.13u ng=2 m=1
.ENDS
