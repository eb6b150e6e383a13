# extraguard

Guard-ringed, wide-spaced logic cells for IHP SG13G2. They sit in sg13g2_stdcell rows, for designs
that need more single-event upset margin without leaving the kit's library or flow. Every NMOS sits in
a p+ ring and every PMOS in an n+ ring in its own NWell. The cells are double height (7.56 um), with VSS
on both outer rails and VDD in the middle. A cell counts only when it is clean in the kit's DRC and LVS,
works after extraction, abuts, and routes in a real block. Area, delay, power and Qcrit are always set
beside the kit's own cell.

Cells so far, each beside its nearest kit cell on its datasheet:

| cell | function | width | datasheet | upset |
|---|---|---|---|---|
| exg_inv_2 | inverter, drive 2 (`Y=!A`) | 10 sites, 4.80 um | [doc/exg_inv_2.md](doc/exg_inv_2.md) | [doc/upset/exg_inv_2.md](doc/upset/exg_inv_2.md) |
| exg_nand2_2 | 2-input NAND, drive 2 (`Y=!(A&B)`) | 13 sites, 6.24 um | [doc/exg_nand2_2.md](doc/exg_nand2_2.md) | [doc/upset/exg_nand2_2.md](doc/upset/exg_nand2_2.md) |
| exg_a21oi_2 | and-or-invert 2-1, drive 2 (`Y=!((A1&A2)\|B1)`) | 17 sites, 8.16 um | [doc/exg_a21oi_2.md](doc/exg_a21oi_2.md) | [doc/upset/exg_a21oi_2.md](doc/upset/exg_a21oi_2.md) |
| exg_tap_fill_2, _3, _4, _8 | tap fillers for exg rows: ties under the rails (the 8 also an NWell tied to VDD), no logic | 2, 3, 4, 8 sites | [2](doc/exg_tap_fill_2.md), [3](doc/exg_tap_fill_3.md), [4](doc/exg_tap_fill_4.md), [8](doc/exg_tap_fill_8.md) | |

Flip-flops: the flow for them (characterisation, Verilog model, independent checks, function bench,
storage upset) is built and proven on the kit's own sg13g2_dfrbp_1, its netlist and Liberty read in
place, before exg_dfrbp_1 is drawn: [doc/kitproof/sg13g2_dfrbp_1_tt.md](doc/kitproof/sg13g2_dfrbp_1_tt.md)
and [_ss](doc/kitproof/sg13g2_dfrbp_1_ss.md) set every table our characterizer writes beside the kit's
(CI gates a sub-grid of them; five entries of the full tables, at the largest slews, lie beyond that
gate's tolerances, and the kit's RESET_B power in one state is not reproduced: rows of `tests/unmet.tsv`),
[doc/upset/sg13g2_dfrbp_1.md](doc/upset/sg13g2_dfrbp_1.md) gives its Qcrit per storage node.

Every cell is routed inside in Metal1 alone (no Metal2, so the router keeps every Metal2 track over
the cell): the multi-input cells take one gate-contact column per input and join their stacks' inner
nodes on both sides of the diffusion, which is what made exg_nand2_2 fit 13 sites and exg_a21oi_2 17.
The template and the project's rules are in [doc/template.md](doc/template.md) (cells with more than
one input: *Cells with more than one input*; fillers: *Tap fillers*).

## Start here

On a fresh machine of the `chip` kind (kit in `/opt/pdk/ihp-sg13g2`, tools on PATH), from the repository:

```sh
make signoff     # the main job: set-up, then build and sign off every cell (side by side) and the block
make test        # the tests (their first test runs the main job); ends with "N passed, N failed"
```

Both start with `scripts/setup.sh`. It checks every tool and installs what is missing: Debian packages
with apt-get, and the kit scripts' Python modules (klayout, docopt) with pip into `$PYTHON_EXE`. CI runs
`.ci/run`, which does the same set-up and then `make test`. It prints the unmet list
(`tests/unmet.tsv`) and ends with `N passed, N failed`.

`make test` runs the main job first, alone, then the other test files in `TJ` worker processes side by side (default: the usable cores; whole files to a worker, balanced by the cost `tests/run.tcl` states per file; each worker's output in `build/tests/run_worker_<k>.log`, printed in order at the end; `TJ=1` runs every test in file order in one process). `make signoff` runs `J` cells at once (default: the cores it may run on, as `nproc` counts them
without `OMP_NUM_THREADS`, so `taskset -c 0,1` gives 2; `J=1` is serial). Each cell's steps go to
`build/signoff/<cell>.log`; at the end a table names each cell's result, time and log (also
`build/signoff/summary.tsv`), then come the library DRC and the block. A filler's steps are cell, lvs,
dc tt/ss, char tt/ss (its Liberty), the supply check, the Verilog check and its datasheet. The supply
step (`scripts/supply_check.tcl`, after every cell's characterisation) holds the supply pins (pg_pins,
each pin's related ones) of the cell's committed Liberty files, every corner, and of the two the job made. It exits non-zero if any of
them failed.

CI time on 2 cores: two clean clones at 50ecff3 run side by side on one 8-core machine, each pinned to
2 cores (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, the other on cores 2,3), took 32.6 and
33.0 min (the main job 10.2 min, then the two test workers 21-22 min each), 277 tests each; at
6c660f3 the same run took 84.6 min (main job 27.4 min, workers 48 and 56 min). The time had gone to
waste, not to checks: the characterizer walked a fast input edge into a large load at the input's time
step over a window ten output edges long (up to 27,000 steps a point, 60 % of all its steps); every
ngspice session (char, char_seq, the independent bench) kept each transient's plot, which made each
later command slower (the bench of exg_a21oi_2 ran its second half 3-4 times slower than its first);
the project's KLayout Python scripts paid the KLayout application's ~2 s start about 650 times a run
(they now run in `$PYTHON_EXE`'s klayout module, `scripts/klayout_py.py`); the DRC cases ran both
decks once per case (now one run per deck, a verdict per damaged copy); and tests re-ran what the main
job had just run and passed in the same session (a cell's LVS and its case baseline, the fillers'
DRC, the pin-capacitance bench). Every case, gate and tolerance is as before. The step change moved
Liberty figures, compared number by number between the 35 files at 6c660f3 and at 4429d92 (the same
structure; `tclsh scripts/libcompare.tcl OLD NEW -rel R -time 0` lists what moves by more than R), by at
most 0.19 % in timing (transitions; delays 0.05 %, pin capacitance 0.05 %, leakage not at all) and, in
internal energy, by up to 1.33 % at tt, 1.58 % at ss, 1.29 % at ff, 1.78 % at sf and 1.13 % at fs (of the
old value; the largest at exg_inv_2's largest loads). That is beyond the 1 % that `make char`'s compare
with the committed file allows for energy (scripts/libcompare.tcl: 1 % of every figure, or 0.5 ps for a
time): the old files would fail it against the new characterizer, which is why all of them were
regenerated and installed (`UPDATE=1`) rather than compared. Every Liberty, Verilog model, datasheet,
upset report and the block report were regenerated; the
combinational upset bench bisects in 14 steps (a 0.031 fC bracket), as the storage bench does. A
machine slower or more loaded than this one takes longer: issue 16 measured the old suite at 88-91 min
with other jobs on the machine, where its last commit had measured 62.7 min.

Settings: `PDK_ROOT` (default `/opt/pdk`), `KIT` (only `ihp-sg13g2` is known; anything else, or a
missing kit, stops every step with `nokit: ...` before anything is written), `PYTHON_EXE` (default
`/opt/eda/bin/python3`), `FLOW_HOME` (ORFS, default `/opt/orfs/flow`). `$PDK` is ignored: the Makefile
sets it to the kit for the kit's own scripts.

## Steps

| command | what it does | report |
|---|---|---|
| `make cell C=exg_inv_2` | Magic (`-dnull -noconsole`, `scripts/cell.tcl`) loads `layout/<cell>.mag` and checks Magic DRC. It writes the GDS, the LEF, the LVS netlist and the netlist with parasitics (R and C, each capacitance counted once: Magic's extresist copies every coupling to ground, `scripts/cell.tcl` undoes that). `scripts/lvs_marks.py` adds the `sub!` and `well` texts the kit's LVS needs. The LEF must equal `lef/<cell>.lef` (`UPDATE=1` replaces it), must agree with the GDS and the CDL, with each signal pin on both users' routing grids and, on every routing layer, its pin and OBS shapes together covering exactly the GDS's metal (none left out, none added) (`scripts/lef_check.py`), and its width must be the template minimum (`scripts/library.tcl width`). Each net's capacitance in the parasitic netlist must equal a C-only extraction's within 2 %, and its transistors the LVS netlist's (`scripts/pex_check.tcl`) | `build/<cell>/` (`pex_check.txt`) |
| `make drc` | every cell of `layout/` in one GDS: each cell alone and its abutment array (itself in all orientations, kit cells on both sides in both row parities). `scripts/drc_array_check.py` (written apart from the builder) first reads the GDS back and fails a cell whose array is missing or not as described. One kit `run_drc.py --no_density` run on all of it, one own-deck run (`rules/exg_rules.drc`) on the cells alone, and a KLayout XOR of every cell against every kit cell. Each violation is put on its cell, marked "in the array" when the cell alone does not show it (it lies between copies or against a kit cell); the report has a verdict line per cell | `build/drc/library/drc_report.txt` |
| `make drc C=...` | the same for one cell | `build/drc/<cell>/drc_report.txt` |
| `make lvs C=...` | the kit's `run_lvs.py` (verdict from the deck log and the cross-reference: every device and net paired exactly, an ambiguous pair (MatchWithWarning) a fail, pins paired, no port mismatch) and netgen (`Final result`, its JSON, and no symmetry left unresolved: "Netlists match with N symmetries", an ambiguous pairing, is a fail even where the final result reads "Circuits match uniquely"), both against `netlist/<cell>.cdl` (netgen: with each ntap1 joined, `scripts/cdl_join_ntap1.tcl`). A filler is compared on a bench (the cell and a probe ptap1 whose WELL, the substrate, is VSS only through its tie strips): neither tool sees a cell with no device | `build/lvs/<cell>/lvs_report.txt` |
| `make dc C=... CORNER=tt\|ss` | a filler's DC test, in place of a function test: on the extracted netlist, VDD at the corner supply, no more than 1 pA from VDD to VSS, and both supply ports present | `build/dc/<cell>_<corner>/dc.txt` |
| `make char C=... CORNER=tt\|ss` | ngspice, one session per corner, on the extracted netlist: NLDM delay and transition, pin capacitance, internal power (the kit's convention), leakage per state, limits. Table indices are the kit twin's. An input with side inputs gets a `when` group per sensitizing state and an unconditioned group that is the worst of them (`non_unate` where the states' senses differ), as the kit writes them; `tclsh scripts/char.tcl sg13g2_<cell> tt -points "1,1 3,3 5,5"` runs the same on a kit cell in place. A flip-flop (an `ff` group: the kit Liberty's, or `ff(IQ,IQN):clocked_on=CLK,next_state=D,clear=!RESET_B` in cells.tsv) goes to `scripts/char_seq.tcl`: clock->output and clear/preset->output tables (the latter the larger of the two clock states), setup and hold of both data edges and recovery/removal as 4x4 constraint tables (pass: the output's 50 % and 90 % points no more than 20 % later than with the data long before; removal: the output within 10 % of VDD of the cleared level; a search from the kit twin's value, regula falsi on the log of the push-out, to 1 ps), min_pulse_width (no less than 1.65 x slew), the output arcs' and each input's own internal power (a `when` group per state of the other inputs and the stored value, scalar 0 where the edge moves an output), leakage per state (held 100 us), the `ff` group; every transient starts with the clear active (a unique operating point) and loads the state it needs with ideal edges, the measured edges come from two calibrated drivers. `make char C=sg13g2_dfrbp_1 CORNER=tt\|ss` runs it on the kit cell's own netlist and sets every table beside the kit's (`scripts/kit_proof.tcl` -> `doc/kitproof/`). A filler gets what the kit writes for its fill cells: area, leakage (DC operating point), `dont_use`, `is_filler_cell`, pg_pins. The result is compared with `lib/exg_<corner>/<cell>.lib` (1 %, or 0.5 ps); `UPDATE=1` installs it only from committed inputs, and the header names that commit | `build/char/` |
| `make corners C=...` | the same at `mos_ff` (1.32 V, -40 C), `mos_sf` and `mos_fs` (1.20 V, 25 C); not in CI | `lib/exg_{ff,sf,fs}/` |
| `make verilog` | `verilog/<cell>.v`: function plus a specify path per Liberty timing group (`if (state)` paths and an `ifnone` worst case for side inputs: the Liberty's unconditioned group) from the tt Liberty at the point the file states, then held to the Liberty by `scripts/specify_check.tcl`, a check written apart from the writer that shares no code with it (its own Liberty reader, interpolation, `when`-to-`if` matching by truth table, reading of the Verilog text, and of its time unit: each value is taken in the unit of the `` `timescale `` in force at the module and rounded to its precision, as a simulator reads it, then held to the Liberty's `time_unit` (1ns) to 0.5 ps; a model with no `` `timescale `` fails); the sign-off's Verilog step runs both it and `verilog.tcl -check`; a filler: an empty module, as the kit's fill cells. A flip-flop (a Liberty `ff` group) gets a UDP of its own (`<cell>_udp`: loads next_state on the clocked_on edge, clear/preset force the state, x where an x input leaves it unknown, a notifier change gives x unless a control holds the state), edge paths `(posedge CLK => (Q +: D))` and clear/preset paths `(negedge RESET_B => (Q +: 1'b0))` at the same delay point, and the timing checks `$setuphold` (each data edge), `$recrem` and `$width` (min_pulse_width) with the Liberty's constraints at constrained- and related-pin slew 0.05 ns, on delayed signals where a limit is negative, as the Verilog standard has them. Icarus runs no timing checks: under `` `ifdef __ICARUS__ `` the model runs the same checks in always blocks, so that a violation sets Q to x there too (`tests/test_verilog_seq.tcl`) | |
| `make function C=... CORNER=...` | post-layout function: every input vector on the extracted netlist in ngspice against the Verilog model in Icarus. A flip-flop (`scripts/resim_seq.tcl`): clocked sequences with every D transition at clock edges, the clear asserted while the clock runs and while it is held low and high, release and recapture; Q and Q_N sampled mid-cycle in ngspice and Icarus must agree. `make function C=sg13g2_dfrbp_1` runs it on the kit cell's netlist | `build/resim/` |
| `make resim C=... CORNER=...` | an independent bench re-simulates every Liberty entry type. A flip-flop (`scripts/resim_seq.tcl`, written apart from `char_seq.tcl`): the clock edge, next state and clear sense found by simulation and held against the `ff` group and the timing types; clock->output at three table points (5 % or 2 ps); setup, hold, recovery, removal and min_pulse_width by its own plain bisection (within one bisection step plus the stated 1 ps); clear arcs in both clock states; internal power, capacitance and leakage per state. `make resim C=sg13g2_dfrbp_1 CORNER=..` checks the Liberty `make char` wrote of the kit cell | `build/resim/` |
| `make upset C=...` | double-exponential strikes on every source/drain node (outputs and the inner nodes of the stacks, named by function: `n(A/B)` lies between the A NMOS at the output and the B NMOS at VSS) in every input state at tt and ss; Qcrit by bisection where the node's ON group sits across VDD/2 from the strike's rail, one run at the top charge everywhere else (the screen); the same bench on the kit side (the Liberty twin, or the cell `scripts/upset.tcl` names instead: exg_a21oi_2 beside sg13g2_a21oi_1), matched node by node by function, with each node's capacitance and the output's restoring drive to explain where ours falls below; drain-to-tap and drain-to-drain spacing measured from both GDS files. `tclsh scripts/upset.tcl kit sg13g2_<cell> OUTDIR` runs the bench on a kit cell alone. A flip-flop gets the storage bench (`scripts/upset_seq.tcl`): each latch struck while it holds (the master while CLK=1, the slave while CLK=0; the loops found from the netlist's structure, not from names), both stored values, tau_r 5 ps, tau_f 50 ps; a permanent flip read at Q 2 ns after the strike, a glitch for nodes outside every loop; 14 bisection steps. `make upset C=sg13g2_dfrbp_1` runs it on the kit cell alone | `doc/upset/<cell>.md` |
| `make datasheet C=...` | the one-page datasheet beside the kit twin. From the figures it reads it computes the area (LEF width x height), the width in sites, the "ours / kit" ratios, delay, transition and energy interpolated in both Liberty files at the Verilog model's point, the worst Qcrit and spacing of the upset report, and per input the gate area, the wiring and its share, the capacitance per gate area and the difference from the other inputs' mean. First it measures each input's capacitance another way than the Liberty's (`scripts/resim.tcl pincap`: the small-signal input admittance over the input's DC levels, ours and the kit twin's, tt and ss, into `build/resim/pincap_*`), which the page sets beside the Liberty with each pin's gate area and wiring | `doc/<cell>.md` |
| `make block` | Yosys, then OpenROAD (`-site CoreSite -additional_sites exg_site`): the exg cells in exg rows (a fence), the kit cells around them, placed and routed, the exg rows filled with exg_tap_fill_*, the kit rows with kit fillers. Then the merged GDS through the kit's DRC and LVS, a rail audit (rails and exg rows), OpenSTA at tt and ss, and ngspice of STA's worst paths. Everything follows `block/spec.tcl` | `block/report.md` |
| `make bench` | wall time of `make signoff` for the library and for it plus 3 copies of exg_inv_2 under other names, at J=1 and J=2, in scratch copies under `build/bench/`; the wall time and ngspice transients of each step of exg_inv_2; and the sequential characterisation of the kit's sg13g2_dfrbp_1 (full tables, tt and ss side by side): transients and wall time per corner and per part (`tclsh scripts/bench.tcl doc/bench.md -parts seq` runs that part alone) | `doc/bench.md` |

Every long step prints what it is doing and where its report lies. Generated files go to `build/`;
git holds sources, LEF, Liberty, Verilog and short reports only (no GDS, extraction output, DEF/SPEF,
waveforms or logs).

The block of `make block` (`block/report.md`): at least 4 instances of every exg logic cell, double
height, in exg rows filled with exg_tap_fill_*, beside kit rows of flip-flops and kit fillers, routed by
OpenROAD.

![part of exg_block](doc/img/exg_block.png)

## Layout of the repository

| folder | what |
|---|---|
| `layout/` | hand-placed Magic layouts, one cell a file |
| `netlist/` | hand-written CDL, written before the layout; `cells.tsv` names each cell's kit twin and function |
| `lef/` | `exg_site.lef` (the double-height site) and each cell's LEF |
| `lib/exg_<corner>/` | Liberty from our own ngspice runs |
| `verilog/` | functional models with specify delays from the Liberty |
| `doc/` | template, datasheets, upset reports, the kit proofs (`doc/kitproof/`: our characterizer on a kit cell beside the kit's Liberty), bench |
| `rules/` | the own KLayout DRC deck (Ruby) |
| `scripts/` | the flow: Magic and plain Tcl, KLayout Python |
| `block/` | the test block, its spec and its flow |
| `tests/` | `run.tcl`, the tests (`test_*.tcl`), `cases/` (inputs the project writes), `fixtures/`, `unmet.tsv` |

## The gates

Every gate has a damaged case just past its limit that must fail:

- kit DRC and the own deck: `tests/cases/drc_cases.tsv`. For each own rule there is a case at the limit
  that passes and one 5 nm past it that fails. Kit M1.b is cut in x and in y, and in the abutment
  array alone: a Metal1 stub 0.085 um from the right or the left edge meets its mirror image 0.170 um
  away (fails, "M1.b in the array", the cell alone clean), at 0.090 um it passes. A builder that drops
  the array from the checked GDS fails the cell ("array not checked"); one that turns a copy or leaves
  out kit cells fails the array check (`drc_array_dropped_or_changed`).
- tap fillers (`tests/test_tapfill.tcl`; their LVS rows in `tests/cases/lvs_cases.tsv`): LVS on the
  bench fails with both tie strips removed (rails only), with the 8's n+ tie or `well` text removed or
  its ntap1 A off (kit path), and with a VDD-VSS short; one strip removed fails `EXG.tie`; the DC test fails at 1.01 x its bound (passes at 0.99 x)
  at tt and ss, and on a VDD-VSS Metal1 short.
- LVS on both paths, every cell clean (`lvs_<cell>_clean`) and damaged, each row naming its cell
  (`tests/cases/lvs_cases.tsv`, tests `lvs_<cell>_<case>`): each ring's only strap cut, a ptap ring
  strapped to VDD, the ntap ring's strap removed, the ntap1's TIE wrong or swapped, the only contact of
  a node (a gate, an inner-node stripe) removed, pins swapped (labels, and which gates the CDL gives
  them), a pin label missing, a wrong W in the CDL; on the kit path alone: the `well` text missing, the
  ntap1 line missing, its A or P off. The kit compares W, L, A and P to a relative 1e-6, netgen W and L
  to 1 %: a CDL value 8.6e-7 off passes, 1.1e-6 off fails the kit, 1.01 % off fails netgen too, on
  each side. An ambiguous pairing fails each path for that reason alone (exg_inv_2 with an extra NMOS
  connected to nothing, whose source and drain nets are interchangeable: the kit's MatchWithWarning,
  netgen's "match with 1 symmetry"), and the same kind of device with its diffusions labelled as ports
  passes both. Each row states how the damaged layout's two extractions differ from the clean cell's
  (devices, nets), so that an edit that damages nothing fails the test.
- parasitics: the R+C netlist against a C-only extraction, per net, 2 %: a coupling capacitor doubled, a
  grounded one dropped; a coupling and a grounded capacitor each moved so that a net's total sits at
  +2.05 % and -2.05 % (fail) and at +1.95 % and -1.95 % (pass), so that a gate at 2.4 % or 1.6 %
  fails a case; Magic's own double-counting netlist, a transistor dropped or its W changed
  (`tests/test_pex.tcl`).
- LEF: a pin moved off its shape, one grid step out, 5 nm off the LibreLane or the ORFS grid in x and
  in y, a wrong direction, a width one site off the template minimum, and a committed LEF that
  differs from the regenerated one; on every cell, its OBS block removed, its first Metal1 RECT 5 nm
  shorter, a Metal1 OBS outside the cell's metal and a Metal2 OBS (the GDS has none), and the two
  damaged LEFs of `tests/fixtures/c-lef-obs` (no OBS; one OBS RECT 5 nm short).
- Datasheet ratios (`tests/test_50_datasheet.tcl` `datasheet_<cell>_ratios`, `test_tapfill.tcl`): every
  "ours / kit" cell is ours / kit of its row's two figures, by a check that reads the page only; the
  page written kit / ours (and `tests/fixtures/c-datasheet-ratio`), one ratio 0.03 high, and the
  other corner's ratios fail, naming the rows.
- Verilog against the Liberty by the independent check (`tests/test_char.tcl` `char_verilog_independent`,
  `test_verilog_seq.tcl`): every committed model passes; the `ifnone` path given the smallest state's
  delays fails, the fastest state's `if` path given the unconditioned group's fails, each naming its path;
  a delay 2 ps off, doubled, rise and fall swapped, two states' conditions swapped, a path dropped or
  added, a Liberty whose `when` tables are 3 % higher, and a writer with the min-for-max fault of
  `tests/fixtures/c-verilog-ifnone` all fail; on the flip-flop model, swapped setup/hold, edges,
  senses and widths fail. The Icarus benches take their expected delays from the same independent reading.
  The 0.5 ps limit on each side (`char_verilog_limit`), paths and timing checks apart, on every committed
  model and the kit flip-flop's: every value set to the Liberty's +-0.45 ps passes, +-0.55 ps fails naming
  each, one 1 ps step past the rounding fails; and `tests/fixtures/c-verilog-limit` (a model 1.04 ps off
  fails, a Liberty 0.40 ps from the model passes, 0.60 ps fails). The time unit (`char_verilog_time_unit`):
  the models of `tests/fixtures/c-verilog-units` (`` `timescale 1ps/1ps `` with ns numbers; none) fail, so do a
  `` `resetall `` after the directive, a 10 ps precision that moves a value and an invalid directive; the
  same model written in ps or in 100 ps units passes.
- Liberty supply pins by `scripts/supply_check.tcl CELL CDL LIBFILE...`, a check written apart from
  the writer and its reader (`tests/test_char.tcl` `char_liberty_supply_*`): in every committed file the
  pg_pins are the CDL's supply ports, the one at the corner's supply (`nom_voltage`, the operating
  conditions and `scripts/library.tcl` agree) in `voltage_map` primary_power, the one at 0 V
  primary_ground, and every signal pin's related_power_pin / related_ground_pin name them. The types
  swapped (every cell, and `tests/fixtures/c-liberty-pg`), a pin's related pins swapped or naming no
  pg_pin, `voltage_map (VDD, 0)`, a voltage_name naming no voltage_map, a pg_pin missing or not in the
  CDL, and an ss file at tt's supply fail, each naming the cell, the file and the pin (or nom_voltage).
- Liberty, Verilog, upset, block: see `tests/test_char.tcl`, `test_resim.tcl`, `test_function.tcl`,
  `test_upset.tcl`, `test_block.tcl`.
- Flip-flops, proven on the kit's sg13g2_dfrbp_1 (`tests/test_char_seq.tcl`, `test_resim_seq.tcl`,
  `test_verilog_seq.tcl`, `test_upset_seq.tcl`): our characterisation of it at tt and ss against the
  kit's Liberty, every table of the CI sub-grid within the tolerances the file states, and one entry
  moved just past each tolerance, on each side, fails; the independent checks pass at tt (ss: `make
  resim C=sg13g2_dfrbp_1 CORNER=ss` after `make char` of it) and fail on a Liberty with
  setup and hold swapped, a constraint table halved, the clock edge flipped, the reset sense flipped,
  the min of the clock->Q states (rise and fall) or of the clear arc's clock states taken for the
  max; the Verilog model gives x on a setup, hold, recovery or pulse-width violation 2 ps inside the
  window and none 2 ps outside, resets while the clock runs and while it is held, and a model damaged
  in a limit, an edge or the reset sense fails its check; the function bench fails with Q/Q_N or
  D/RESET_B swapped in the netlist and with a model whose clock edge is flipped; the storage bench
  finds the master and slave loops from structure (a loop cut is seen), reads Q late enough (read
  200 ps after the strike, Qcrit moves) and its Qcrit holds in a direct transient (0.95 x holds,
  1.05 x flips) at tt and ss; the committed report's tt rows are regenerated (both corners: `make
  upset C=sg13g2_dfrbp_1`). Pin capacitance, a second way: `tests/test_pincap.tcl` (the
  method on the kit twins against the kit's Liberty; a pin doubled, halved, 1 % past either end).
- No cell may equal a kit cell (KLayout XOR of Activ, GatPoly, Metal1): every cell of `layout/` is
  compared, whatever its name; a cell missing from the GDS, or no comparison at all, fails.
- `make drc` with no C: a damaged cell among good ones fails the run, and the report names it.
- `make signoff`: failing cells fail the job; the summary names each cell, its failed step and its log
  (`tests/test_01_signoff.tcl`).
- An unknown kit (`KIT=nokit`) or a missing one gives `nokit`.

Figures not yet met are rows of `tests/unmet.tsv`. No release is cut while it holds a row.

## Packages

Every package and tool the mission names is served on this machine kind: Magic 8.3, netgen 1.5,
KLayout 0.30, ngspice-45, Yosys 0.69 (with `read_slang` built in), OpenROAD/OpenSTA, Icarus Verilog,
and tcllib for Tcl. No substitute was needed. The project's KLayout Python scripts run in the klayout module of
`$PYTHON_EXE` (0.30.12, the one the kit's run_drc.py and run_lvs.py import); the kit's decks and the
own Ruby deck run in the KLayout application (0.30.8). The flow never copies a kit or ORFS file into the
repository: the kit's decks, models and cells, and ORFS's `def2stream.py`, platform `pdn.tcl` and layer
map, are used where they lie.
