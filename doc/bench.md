# Flow cost: the main job against the number of cells

Written by `make bench` (scripts/bench.tcl) on 2026-12-16,
2 usable core(s) of 8 (Intel(R) Xeon(R) Processor). The bench itself took 16 min. Every run starts from
scratch in a copy of the repository under build/bench/. Wall times vary with the load on the machine.

## `make signoff`: wall time (s)

base: the library as it is (exg_inv_2). scaled: the same plus 3 copies of exg_inv_2
under other names (exg_b1_inv_2, exg_b2_inv_2, exg_b3_inv_2), 4 cells. The block is the same in both.

| library | cells | J | main job | sum of cell jobs | slowest cell job | drc (library) | block | result |
|---|---|---|---|---|---|---|---|---|
| base | 1 | 1 | 181.4 | 66.5 | 66.5 | 21.4 | 92.9 | ok |
| base | 1 | 2 | 153.3 | 60.0 | 60.0 | 30.4 | 92.8 | ok |
| scaled | 4 | 1 | 364.5 | 258.9 | 69.3 | 26.6 | 78.5 | ok |
| scaled | 4 | 2 | 238.2 | 277.9 | 71.8 | 41.0 | 97.8 | ok |

The main job is the whole `make signoff` (set-up, the cells side by side J at once, then the library
DRC and the block side by side when J > 1). A cell job is one cell's steps in a row (below).

## Steps of exg_inv_2 (base library, J=1)

| step | wall time (s) | ngspice transients | result |
|---|---|---|---|
| cell | 4.2 | 0 | ok |
| lvs | 5.9 | 0 | ok |
| char tt | 20.1 | 180 | ok |
| char ss | 23.5 | 174 | ok |
| verilog | 0.0 | 0 | ok |
| function tt | 0.3 | 0 | ok |
| function ss | 0.4 | 0 | ok |
| upset | 12.0 | 210 | ok |
| datasheet | 0.1 | 0 | ok |
| drc (library) | 21.4 | 0 | ok |
| block (library) | 92.9 | 2 | ok |
| **all** | 180.8 | 566 | |

Transients per cell scale with table points x arcs x corners (char) and with sensitive nodes x
states x bisection steps x corners (upset); drc and lvs scale with layout size; the library DRC
with the number of cells (one run for all); the block with its instance count.

Re-run: `make bench` (about 16 min here; it runs the main job 4 times).
