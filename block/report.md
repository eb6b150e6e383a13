# exg_block: a placed, routed and signed-off block with exg cells

Written by `make block` (block/report.tcl) from build/block/; `make block UPDATE=1` installs it.
Spec: block/spec.tcl (the SDC is generated from it by block/sdc.tcl).

## Block

- 30 instances (18 exg_inv_2, 4 sg13g2_dfrbp_1, 4 sg13g2_inv_2, 4 sg13g2_nand2_1) and 249 kit fillers (sg13g2_fill_8, sg13g2_fill_4, sg13g2_fill_2, sg13g2_fill_1).
- Die 97.835 x 97.835 um; core 62.400 x 60.480 um; utilisation 0.2615 (spec 0.25).
- Flow: Yosys (structural netlist, checked against the Liberty) -> OpenROAD block/flow.tcl:
  `initialize_floorplan -site CoreSite -additional_sites exg_site`, the platform's
  make_tracks.tcl, tapcell.tcl and pdn.tcl read in place, place_pins, global + detailed placement,
  no clock tree (4 flip-flops on one routed clock net; STA propagates its delay), global route,
  detailed route (seed 42, Metal2-Metal5), fillers.
- Merged GDS: the flow's def2stream.py run in place; kit cells from the kit GDS, exg cells from build/<cell>/<cell>.gds.
  Pins land on datatype 2 and pin text on 25 (platform sg13g2.map), the layers the kit LVS reads.

## Sign-off

| check | result |
|---|---|
| kit DRC (run_drc.py --no_density) | PASS: 0 violations over 862 rules |
| kit LVS (run_lvs.py --run_mode=deep, against the routed CDL) | PASS: 0 problems (deck log, lvsdb pairs, port check) |
| rail audit (block/rail_check.tcl) | PASS: 18 exg_site instances with VSS/VDD/VSS at bottom/middle/top, 576 supply pin ports on rails of their own net, 0 failures |
| spec check (block/spec_check.tcl: SDC, flow record, STA inputs) | PASS |

## Timing (OpenSTA, routed, OpenRCX parasitics)

Clock 2.000 ns on clk, uncertainty 0.050 ns, input/output delay 0.400/0.400 ns,
derates late 1.05 / early 0.95; limits: transition 0.500 ns, capacitance 0.100 pF, fanout 8.

| corner | kit Liberty | exg Liberty | RC rules (OpenRCX) | setup slack (ns) | endpoint | hold slack (ns) | endpoint | slew/cap/fanout violations |
|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_stdcell_typ_1p20V_25C.lib | lib/exg_tt/exg_inv_2.lib | IHP_rcx_patterns.rules | 1.1202 | u0_ff/D | 0.3414 | u2_ff/D | 0/0/0 |
| ss | sg13g2_stdcell_slow_1p08V_125C.lib | lib/exg_ss/exg_inv_2.lib | ihp-sg13g2.max.magic.rules | 0.8394 | u0_ff/D | 0.5588 | u3_ff/RESET_B | 0/0/0 |

RC: tt takes the kit's nominal rules (IHP_rcx_patterns.rules, the ORFS platform's rcx_patterns.rules);
ss takes the kit's max-RC rules (ihp-sg13g2.max.magic.rules, made with open tools), the pessimistic pair for the slow corner.

## STA against ngspice (block/path_sim.tcl)

The routed block simulated at each corner's transistor corner (kit transistor netlists, Magic's parasitic netlist
of each exg cell, the corner's SPEF as R and C); delays of STA's worst setup and hold paths ending on a D pin, as
timed (derate included). Bounds on STA/ngspice: setup data 0.95..1.25, hold data 0.75..1.05 (STA on the safe side
or within 5 %); a flip-flop's CLK -> Q (the kit's own arc) 0.85..1.25 / 0.75..1.15.

| corner | check | segment | from -> to (end edge) | STA (ns) | ngspice (ns) | STA/ngspice |
|---|---|---|---|---|---|---|
| tt (mos_tt, 1.20 V, 25 C) | setup | data | din -> u0_ff/D (rise) | 0.3155 | 0.2914 | 1.083 |
| tt (mos_tt, 1.20 V, 25 C) | setup | data | din -> u0_ff/D (fall) | 0.2922 | 0.2712 | 1.077 |
| tt (mos_tt, 1.20 V, 25 C) | hold | launch | u1_ff/CLK -> u1_ff/Q (rise) | 0.1768 | 0.1833 | 0.964 |
| tt (mos_tt, 1.20 V, 25 C) | hold | data | u1_ff/Q -> u2_ff/D (rise) | 0.2195 | 0.2634 | 0.833 |
| tt (mos_tt, 1.20 V, 25 C) | hold | launch | u1_ff/CLK -> u1_ff/Q (fall) | 0.1596 | 0.1617 | 0.987 |
| tt (mos_tt, 1.20 V, 25 C) | hold | data | u1_ff/Q -> u2_ff/D (fall) | 0.1972 | 0.2354 | 0.838 |
| ss (mos_ss, 1.08 V, 125 C) | setup | data | din -> u0_ff/D (rise) | 0.5154 | 0.5014 | 1.028 |
| ss (mos_ss, 1.08 V, 125 C) | setup | data | din -> u0_ff/D (fall) | 0.4663 | 0.4517 | 1.032 |
| ss (mos_ss, 1.08 V, 125 C) | hold | launch | u1_ff/CLK -> u1_ff/Q (rise) | 0.2769 | 0.2887 | 0.959 |
| ss (mos_ss, 1.08 V, 125 C) | hold | data | u1_ff/Q -> u2_ff/D (rise) | 0.3584 | 0.4394 | 0.816 |
| ss (mos_ss, 1.08 V, 125 C) | hold | launch | u1_ff/CLK -> u1_ff/Q (fall) | 0.2539 | 0.2589 | 0.980 |
| ss (mos_ss, 1.08 V, 125 C) | hold | data | u1_ff/Q -> u2_ff/D (fall) | 0.3180 | 0.3879 | 0.820 |

Hold delays sit below the simulation: the early derate, and OpenSTA's min analysis takes the low end of each pin's
capacitance range. Not simulated here: the flip-flop's setup, hold and removal times (kit Liberty constraints that
the slacks subtract) and the reset paths (rst_n to RESET_B, a wire; asynchronous group).
