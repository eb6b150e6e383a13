# exg_block: a placed, routed and signed-off block with exg cells

Written by `make block` (block/report.tcl) from build/block/; `make block UPDATE=1` installs it.
Spec: block/spec.tcl (the SDC is generated from it by block/sdc.tcl).

## Block

- 30 instances (18 exg_inv_2, 4 sg13g2_dfrbp_1, 4 sg13g2_inv_2, 4 sg13g2_nand2_1) and 215 kit fillers (sg13g2_fill_8, sg13g2_fill_4, sg13g2_fill_2, sg13g2_fill_1).
- Die 95.720 x 95.720 um; core 60.000 x 56.700 um; utilisation 0.2709 (spec 0.25).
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
| rail audit (block/rail_check.tcl) | PASS: 18 exg_site instances with VSS/VDD/VSS at bottom/middle/top, 508 supply pin ports on rails of their own net, 0 failures |
| spec check (block/spec_check.tcl: SDC, flow record, STA inputs) | PASS |

## Timing (OpenSTA, routed, OpenRCX parasitics)

Clock 2.000 ns on clk, uncertainty 0.050 ns, input/output delay 0.400/0.400 ns,
derates late 1.05 / early 0.95; limits: transition 0.500 ns, capacitance 0.100 pF, fanout 8.

| corner | kit Liberty | exg Liberty | RC rules (OpenRCX) | setup slack (ns) | endpoint | hold slack (ns) | endpoint | slew/cap/fanout violations |
|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_stdcell_typ_1p20V_25C.lib | lib/exg_tt/exg_inv_2.lib | IHP_rcx_patterns.rules | 1.1324 | u0_ff/D | 0.3325 | u3_ff/D | 0/0/0 |
| ss | sg13g2_stdcell_slow_1p08V_125C.lib | lib/exg_ss/exg_inv_2.lib | ihp-sg13g2.max.magic.rules | 0.8604 | u0_ff/D | 0.5565 | u2_ff/RESET_B | 0/0/0 |

RC: tt takes the kit's nominal rules (IHP_rcx_patterns.rules, the ORFS platform's rcx_patterns.rules);
ss takes the kit's max-RC rules (ihp-sg13g2.max.magic.rules, made with open tools), the pessimistic pair for the slow corner.

## STA against ngspice (block/path_sim.tcl)

The routed block simulated at each corner's transistor corner (kit transistor netlists, Magic's parasitic netlist
of each exg cell, the corner's SPEF as R and C); delays of STA's worst setup and hold paths ending on a D pin, as
timed (derate included). Bounds on STA/ngspice, as block/path_sim.tcl applies them (launch: a flip-flop's
CLK -> Q, the kit's own arc): hold data 0.75..1.00, hold launch 0.75..1.15, setup data 0.95..1.25.

| corner | check | segment | from -> to (end edge) | STA (ns) | ngspice (ns) | STA/ngspice |
|---|---|---|---|---|---|---|
| tt (mos_tt, 1.20 V, 25 C) | setup | data | din -> u0_ff/D (rise) | 0.3037 | 0.2768 | 1.097 |
| tt (mos_tt, 1.20 V, 25 C) | setup | data | din -> u0_ff/D (fall) | 0.2789 | 0.2557 | 1.091 |
| tt (mos_tt, 1.20 V, 25 C) | hold | launch | u2_ff/CLK -> u2_ff/Q (rise) | 0.1777 | 0.1844 | 0.964 |
| tt (mos_tt, 1.20 V, 25 C) | hold | data | u2_ff/Q -> u3_ff/D (rise) | 0.2122 | 0.2587 | 0.820 |
| tt (mos_tt, 1.20 V, 25 C) | hold | launch | u2_ff/CLK -> u2_ff/Q (fall) | 0.1604 | 0.1627 | 0.986 |
| tt (mos_tt, 1.20 V, 25 C) | hold | data | u2_ff/Q -> u3_ff/D (fall) | 0.1883 | 0.2282 | 0.825 |
| ss (mos_ss, 1.08 V, 125 C) | setup | data | din -> u0_ff/D (rise) | 0.4951 | 0.4798 | 1.032 |
| ss (mos_ss, 1.08 V, 125 C) | setup | data | din -> u0_ff/D (fall) | 0.4418 | 0.4243 | 1.041 |
| ss (mos_ss, 1.08 V, 125 C) | hold | launch | u1_ff/CLK -> u1_ff/Q (rise) | 0.2822 | 0.3003 | 0.940 |
| ss (mos_ss, 1.08 V, 125 C) | hold | data | u1_ff/Q -> u2_ff/D (rise) | 0.3641 | 0.4630 | 0.786 |
| ss (mos_ss, 1.08 V, 125 C) | hold | launch | u1_ff/CLK -> u1_ff/Q (fall) | 0.2589 | 0.2697 | 0.960 |
| ss (mos_ss, 1.08 V, 125 C) | hold | data | u1_ff/Q -> u2_ff/D (fall) | 0.3130 | 0.3990 | 0.785 |

Hold delays sit below the simulation: the early derate, and OpenSTA's min analysis takes the low end of each pin's
capacitance range. Not simulated here: the flip-flop's setup, hold and removal times (kit Liberty constraints that
the slacks subtract) and the reset paths (rst_n to RESET_B, a wire; asynchronous group).
