# exg_block: a placed, routed and signed-off block with exg cells

Written by `make block` (block/report.tcl) from build/block/; `make block UPDATE=1` installs it.
Spec: block/spec.tcl (the SDC is generated from it by block/sdc.tcl).

## Block

- 30 instances (4 exg_a21oi_2, 18 exg_inv_2, 4 exg_nand2_2, 4 sg13g2_dfrbp_1).
- Row types: 4 exg rows (exg_site, y 34.020..64.260 um, a fence: exg cells only),
  kit rows (CoreSite) around them. Fillers: CoreSite rows: 187 (165 sg13g2_fill_8, 10 sg13g2_fill_4, 2 sg13g2_fill_2, 10 sg13g2_fill_1); exg_site rows: 49 (30 exg_tap_fill_8, 6 exg_tap_fill_4, 6 exg_tap_fill_3, 7 exg_tap_fill_2).
- Die 107.085 x 107.085 um; core 71.520 x 68.040 um; utilisation 0.2670 (spec 0.25).
- Flow: Yosys (structural netlist, checked against the Liberty) -> OpenROAD block/flow.tcl:
  `initialize_floorplan -site CoreSite -additional_sites exg_site`, the platform's
  make_tracks.tcl, tapcell.tcl and pdn.tcl read in place, place_pins, global + detailed placement,
  no clock tree (4 flip-flops on one routed clock net; STA propagates its delay), global route,
  detailed route (seed 42, Metal2-Metal5), fillers: filler_placement with the
  kit fill cells everywhere, then in the exg rows the kit fillers replaced by exg_tap_fill_* (place_inst): filler_placement
  never places a double-height filler.
- Merged GDS: the flow's def2stream.py run in place; kit cells from the kit GDS, exg cells from build/<cell>/<cell>.gds.
  Pins land on datatype 2 and pin text on 25 (platform sg13g2.map), the layers the kit LVS reads.

## Sign-off

| check | result |
|---|---|
| kit DRC (run_drc.py --no_density) | PASS: 0 violations over 862 rules |
| kit LVS (run_lvs.py --run_mode=deep, against the routed CDL) | PASS: 0 problems (deck log, lvsdb pairs, port check) |
| rail audit (block/rail_check.tcl) | PASS: 75 exg_site instances (26 logic, 49 fillers) with VSS/VDD/VSS at bottom/middle/top, 4 exg rows tiled end to end by exg cells and exg fillers only, 607 supply pin ports on rails of their own net, 0 failures |
| route DRC (detailed_route) | 0 violations |
| spec check (block/spec_check.tcl: SDC, flow record, STA inputs) | PASS |

## Timing (OpenSTA, routed, OpenRCX parasitics)

Clock 2.000 ns on clk, uncertainty 0.050 ns, input/output delay 0.400/0.400 ns,
derates late 1.05 / early 0.95; limits: transition 0.500 ns, capacitance 0.100 pF, fanout 8.

| corner | kit Liberty | exg Liberty | RC rules (OpenRCX) | setup slack (ns) | endpoint | hold slack (ns) | endpoint | slew/cap/fanout violations |
|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_stdcell_typ_1p20V_25C.lib | lib/exg_tt/exg_a21oi_2.lib, lib/exg_tt/exg_inv_2.lib, lib/exg_tt/exg_nand2_2.lib | IHP_rcx_patterns.rules | 1.0648 | u3_ff/D | 0.4077 | u2_ff/D | 0/0/0 |
| ss | sg13g2_stdcell_slow_1p08V_125C.lib | lib/exg_ss/exg_a21oi_2.lib, lib/exg_ss/exg_inv_2.lib, lib/exg_ss/exg_nand2_2.lib | ihp-sg13g2.max.magic.rules | 0.7278 | u3_ff/D | 0.5597 | u3_ff/RESET_B | 0/0/0 |

RC: tt takes the kit's nominal rules (IHP_rcx_patterns.rules, the ORFS platform's rcx_patterns.rules);
ss takes the kit's max-RC rules (ihp-sg13g2.max.magic.rules, made with open tools), the pessimistic pair for the slow corner.

## STA against ngspice (block/path_sim.tcl)

The routed block simulated at each corner's transistor corner (kit transistor netlists, Magic's parasitic netlist
of each exg cell, the corner's SPEF as R and C); delays of STA's worst setup and hold paths ending on a D pin, as
timed (derate included). Bounds on STA/ngspice, as block/path_sim.tcl applies them (launch: a flip-flop's
CLK -> Q, the kit's own arc): hold data 0.75..1.00, hold launch 0.75..1.15, setup data 0.95..1.25.

| corner | check | segment | from -> to (end edge) | STA (ns) | ngspice (ns) | STA/ngspice |
|---|---|---|---|---|---|---|
| tt (mos_tt, 1.20 V, 25 C) | setup | data | en -> u3_ff/D (rise) | 0.3620 | 0.3282 | 1.103 |
| tt (mos_tt, 1.20 V, 25 C) | setup | data | en -> u3_ff/D (fall) | 0.3659 | 0.3283 | 1.115 |
| tt (mos_tt, 1.20 V, 25 C) | hold | launch | u1_ff/CLK -> u1_ff/Q (rise) | 0.1942 | 0.2045 | 0.949 |
| tt (mos_tt, 1.20 V, 25 C) | hold | data | u1_ff/Q -> u2_ff/D (rise) | 0.2574 | 0.3076 | 0.837 |
| tt (mos_tt, 1.20 V, 25 C) | hold | launch | u1_ff/CLK -> u1_ff/Q (fall) | 0.1745 | 0.1791 | 0.974 |
| tt (mos_tt, 1.20 V, 25 C) | hold | data | u1_ff/Q -> u2_ff/D (fall) | 0.2483 | 0.2976 | 0.834 |
| ss (mos_ss, 1.08 V, 125 C) | setup | data | en -> u3_ff/D (rise) | 0.6217 | 0.5766 | 1.078 |
| ss (mos_ss, 1.08 V, 125 C) | setup | data | en -> u3_ff/D (fall) | 0.6181 | 0.5690 | 1.086 |
| ss (mos_ss, 1.08 V, 125 C) | hold | data | preset -> u0_ff/D (rise) | 0.2587 | 0.2849 | 0.908 |
| ss (mos_ss, 1.08 V, 125 C) | hold | data | preset -> u0_ff/D (fall) | 0.3100 | 0.3839 | 0.807 |

Hold delays sit below the simulation: the early derate, and OpenSTA's min analysis takes the low end of each pin's
capacitance range. Not simulated here: the flip-flop's setup, hold and removal times (kit Liberty constraints that
the slacks subtract) and the reset paths (rst_n to RESET_B, a wire; asynchronous group).
