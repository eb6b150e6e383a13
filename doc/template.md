# The extraguard cell template

Every extraguard cell is drawn on this template. The template is part of the library's contract with
the kit's rows and tools, so each value below has a reason. Where a value is checked, the check is
named: the kit's decks (`run_drc.py`, `run_lvs.py`), netgen, or the project's own deck
`rules/exg_rules.drc` (rule names `EXG.*`). `make drc` runs the own deck next to the kit's deck.

![exg_inv_2, the first cell on the template](img/exg_inv_2.png)

*exg_inv_2 (5.28 x 7.56 um): VSS rails top and bottom, VDD in the middle. The two NMOS rings sit at the
outer rails, and the one PMOS ring, in its own NWell, straddles the VDD rail.*

## Frame

| item | value | why |
|---|---|---|
| height | 7.56 um = 2 x 3.78 | two kit rows, so that a cell fits in sg13g2_stdcell rows |
| width | a multiple of 0.48 um | the kit's CoreSite width |
| site | `SITE exg_site`, CLASS CORE, SYMMETRY X Y, 0.48 BY 7.56 (`lef/exg_site.lef`) | OpenROAD places it in hybrid rows: `initialize_floorplan ... -site CoreSite -additional_sites exg_site` (exg_site as the main site puts VSS on VDD rails without an error) |
| rails | Metal1, 0.44 um wide, across the whole width, centred on y = 0 (VSS), 3.78 (VDD), 7.56 (VSS) | the kit's rail width; VSS on both outer edges means the cell sits on a row pair whose middle rail is VDD and flips freely about x (MX) (`EXG.rail`) |
| pins | Metal1; each signal pin holds a Via1 landing (0.21 x 0.29 um) centred on a crossing of the kit's tracks from `sg13g2_tech.lef`: Metal1 (horizontal, PITCH 0.42, OFFSET 0) at y = 0.42 k and Metal2 (vertical, PITCH 0.48, OFFSET 0) at x = 0.48 i | the router reaches every pin on the grid it routes on (`scripts/lef_check.py`, run by `make cell`) |

The two VSS rails of a cell are joined inside the cell only through the substrate (both tie strips). In
a block the power grid joins them. The kit's LVS and netgen both see one VSS net.

## Taps: the scheme that was chosen, and what LVS sees

`../shared/notes/tap-schemes.md` measured four schemes (P, D, DS, HS). extraguard uses **HS**:

- **Every NMOS sits inside a p+ ring marked as a ptap1 device.** In Magic it is drawn with the `ptap`
  type, so the GDS gets Substrate (40/0) over the ring. `scripts/lvs_marks.py` adds the TEXT (63/0)
  `sub!` that the kit's LVS needs to extract a ptap1 device; Magic never writes 63/0.
- **A plain p+ tie strip runs under both VSS rails** (Activ y = +-0.15, pSD +-0.18, a 0.16 um contact
  every 0.48 um at x = 0.16 + 0.48 k). This is the same edge profile as the kit's cells, and it ties the
  substrate to VSS. With the strip there, a ring whose strap is intact gives a ptap1 whose two terminals
  are both VSS. The kit's extractor drops such a shorted ptap1, and `scripts/cell.tcl` drops Magic's
  shorted ptap1 cards in the same way. The CDL therefore has no ptap1 line: NMOS bulk is VSS.
- **Every PMOS sits inside a plain n+ ring (Magic `nsd`) in an NWell of its own.** The NWell is never
  merged with a neighbour's NWell (see *NWell edge*). PMOS bulk is VDD in the CDL.

What LVS then sees (each case is a test in `tests/test_20_lvs.tcl`, on both paths: the kit's
run_lvs.py read through its cross-reference, and netgen):

| fault | kit LVS | netgen | why |
|---|---|---|---|
| a ptap ring's only Metal1 strap to VSS cut (`ring_strap_cut`) | fails | fails | the ring becomes its own net; its ptap1 is no longer shorted and appears as an extra device |
| the ntap ring's only strap (its one contact under the VDD rail) removed (`ntap_strap_cut`) | fails | fails | the NWell, and with it the PMOS bulk, floats |
| the only contact of a node removed (`gate_contact_removed`) | fails | fails | topology |
| pins swapped, a pin label missing, a wrong W in the CDL | fails | fails | port check / pin matching / property check |
| a ring missing, open, or without its marker | **passes** | **passes** | the tie strip still ties the substrate: a plain or missing ring is just another tie. `EXG.ring.n`, `EXG.ring.p`, `EXG.ring.mark` catch it |
| a PMOS ring extracted as an **ntap1** device | not done | not done | see below |

The mission asks that LVS see every PMOS ring as an ntap1. That is **not met**, and it is a row in
`tests/unmet.tsv`. The kit's LVS extracts an ntap1 only where an NWell touches a TEXT 63/0 `well`, and
then it turns every n+ tap in that NWell into an ntap1 TIE. Magic reads its `ntap` type only under
nBuLay, and it writes nBuLay (32/0) over the whole NWell. That changes the device (a buried n-layer
under the PMOS). Scheme DS (ntap1 in the CDL) passes the kit's LVS but fails netgen with the same CDL.
No scheme measured here gives both paths an ntap1 with one CDL. The PMOS ring is still *seen*: cutting
its strap fails both paths, because the well it ties is its own.

## Rules the project fixes

| rule | value | why | check |
|---|---|---|---|
| NWell edge | NWell at least **0.86 um** from the cell's left and right edges | a kit cell's NWell sticks out 0.24 um past its edge, and the kit checks NWell space by net: our NWell is VDD like theirs, so NW.b 0.62 applies. 0.24 + 0.62 = 0.86 keeps our well from merging with a neighbour's. A merged well would hide a cut ntap strap from LVS. | `EXG.NW.edge` |
| pSD edge | within **0.38 um** of the left and right edges, pSD only in the tie-strip bands (+-0.18 um about an outer rail) | the kit's pSD sticks out 0.07 um past its cells' edges; 0.07 + pSD.b 0.31 = 0.38 | `EXG.pSD.edge` |
| ring width | tap ring Activ **0.30 um** wide | one contact (Cnt.a 0.16) with Cnt.c 0.07 Activ on each side. The minimum: an NMOS ring and the PMOS ring must fit between a VSS rail and the VDD rail (7.56 / 2 um) with NW.f, NW.e, pSD.i and pSD.j between them | `EXG.ring.w` |
| ring contact pitch | contacts 0.16 um, nominal pitch 0.48 um; no part of a ring more than **0.50 um** (larger of the x and y distances) from one of its contacts, i.e. contacts at most 1.16 um apart centre to centre | a ring row must open where a Metal1 wire crosses it (0.26 um wire + 2 x M1.b 0.18 + contact). 1.16 um still keeps every part of the ring within half a micron of a contact, so the ring's resistance to its rail stays low | `EXG.ring.cont` |
| NMOS-to-PMOS spacing | NMOS diffusion to PMOS diffusion (drains and sources alike) at least **1.70 um** | one strike should not reach an NMOS and a PMOS drain of the same node. 1.70 um is the room two rings, the NWell edge and the implant rules leave (exg_inv_2 has 1.74 um). It is also well over the kit's latch-up related spacings | `EXG.NP.space` |
| spacing between sensitive drains | none added yet | exg_inv_2 has one output node. Rules for storage nodes of different nets come with exg_dfrbp_1 | (none) |
| rings | every NMOS gate inside a Substrate-marked ptap ring; every PMOS gate inside an ntap ring in NWell; a Substrate marker never over a gate | LVS cannot see a missing or unmarked ring (see above), and the kit's LVS drops a transistor under Substrate | `EXG.ring.n`, `EXG.ring.p`, `EXG.ring.mark`, `EXG.ring.marker_on_gate` |
| straight gates | every gate (GatPoly over Activ) is one rectangle | Gat.f; bends are allowed only outside Activ | `EXG.gate.straight` |

Each rule has a damaged case at its limit that must pass and one 5 nm step past it that must fail
(`tests/cases/drc_cases.tsv`, run by `tests/test_10_drc.tcl`).

## The edge profile (what a neighbour meets)

A neighbouring cell, ours or the kit's, meets only these at our left and right edges:

- Metal1 rails at y = 0, 3.78, 7.56, 0.44 um wide, running to the edge (the same as the kit's).
- The p+ tie strips under the two VSS rails, Activ to the edge, pSD 0.03 um past it (kit: 0.07).
- No NWell within 0.86 um of the edge, and no other pSD within 0.38 um.
- No ring Activ within 0.48 um of the edge: NW.f keeps our p+ rings 0.24 um from a kit NWell that
  sticks 0.24 um into our cell at y = 1.75..5.81.

`make drc` checks this with the kit's deck on an abutment array built by `scripts/abut_array.py`. The
array holds the cell abutting itself (R0 | MY | R0, and the same stacked on the shared VSS rail as
MX | R180 | MX), and kit cells (sg13g2_inv_2, sg13g2_nand2_1) on both sides in both row parities (R0
and MX rows on the left, MY and R180 rows on the right).

## Devices and drawing

- Hand-placed in Magic (`layout/<cell>.mag`, one cell a file). Only the kit's devices are used
  (sg13_lv_nmos, sg13_lv_pmos; ptap1 for the marked rings).
- NMOS fingers sit in the rings at the outer VSS rails. The PMOS straddles the VDD rail: its source
  stripes are contacted under the rail, and each drain stripe is contacted both below and above it.
  Signals that must cross the VDD rail do so in the PMOS gate poly (inputs) and in the PMOS drain
  diffusion (outputs). Metal1 never crosses a rail, and the cells use no Metal2.
- Gate contacts sit beside the diffusion, inside the ring: poly cannot leave a closed ring.
- The CDL in `netlist/` is written by hand before the layout and is never derived from it.
