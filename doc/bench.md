# Flow cost for exg_inv_2

Written by `make bench` (scripts/bench.tcl) on 2026-12-16,
8 core(s), Intel(R) Xeon(R) Processor. Each step runs from scratch, alone, in build/bench. Wall time varies with the
load on the machine. The transient count is what the step's ngspice sessions ran.

| step | wall time (s) | ngspice transients | result |
|---|---|---|---|
| cell | 5.8 | 0 | ok |
| drc | 27.8 | 0 | ok |
| lvs | 7.0 | 0 | ok |
| char tt | 17.3 | 180 | ok |
| char ss | 20.5 | 174 | ok |
| upset | 12.6 | 210 | ok |
| block | 99.1 | 2 | ok |
| **all** | 190.1 | 566 | |

Transients per cell scale with table points x arcs x corners (char) and with sensitive nodes x
states x bisection steps x corners (upset); drc and lvs scale with layout size; the block with its
instance count.
