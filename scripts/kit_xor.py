# kit_xor.py -- KLayout: no extraguard cell may equal a kit cell.
#
#   klayout -b -r scripts/kit_xor.py -rd gds="<a.gds> <b.gds> ..." -rd kitgds=<kit stdcell gds> -rd report=<txt>
#
# For every cell named exg_* in the given GDS files and every kit cell, the XOR of Activ (1/0),
# GatPoly (5/0) and Metal1 (8/0), each cell flattened and moved so that its prBoundary starts at
# the origin, is taken in the four orientations R0, MX, MY, R180. A cell is "equal" to a kit cell
# when all three XORs are empty in one orientation; any such pair is a fail (exit 1).
import os
import pya

LAYERS = [(1, 0), (5, 0), (8, 0)]
ORIENT = {"R0": pya.Trans.R0, "MX": pya.Trans.M0, "MY": pya.Trans.M90, "R180": pya.Trans.R180}

def shapes(ly, cell):
    b = cell.bbox_per_layer(ly.layer(189, 4))
    if b.empty():
        b = cell.bbox()
    out = {}
    for (l, d) in LAYERS:
        li = ly.find_layer(l, d)
        r = pya.Region(cell.begin_shapes_rec(li)) if li is not None else pya.Region()
        out[(l, d)] = r.merged()
    return out, b

def normalized(regions, box, orient):
    t = ORIENT[orient]
    tb = box.transformed(t)
    move = pya.Trans(-tb.left, -tb.bottom)
    return {k: r.transformed(move * t) for k, r in regions.items()}

kit = pya.Layout()
kit.read(kitgds)
kit_cells = {}
for c in kit.each_cell():
    if c.is_top() or c.name.startswith("sg13g2_"):
        regs, box = shapes(kit, c)
        # compare against a dbu of 1 nm like ours
        kit_cells[c.name] = normalized(regs, box, "R0")

lines, equal = [], []
ncmp = 0
for path in gds.split():
    ly = pya.Layout()
    ly.read(path)
    if abs(ly.dbu - kit.dbu) > 1e-12:
        raise SystemExit("kit_xor: dbu %g in %s differs from the kit's %g" % (ly.dbu, path, kit.dbu))
    for c in ly.each_cell():
        if not c.name.startswith("exg_"):
            continue
        regs, box = shapes(ly, c)
        for o in ORIENT:
            mine = normalized(regs, box, o)
            for kname, kregs in kit_cells.items():
                ncmp += 1
                if all((mine[k] ^ kregs[k]).is_empty() for k in mine):
                    equal.append("%s (%s) equals kit cell %s in Activ, GatPoly and Metal1" % (c.name, o, kname))
        lines.append("%s: compared with %d kit cells in 4 orientations" % (c.name, len(kit_cells)))

lines += ["FAIL " + e for e in equal]
lines.append("kit XOR: %s (%d comparisons)" % ("PASS, no cell equals a kit cell" if not equal else "FAIL", ncmp))
open(report, "w").write("\n".join(lines) + "\n")
print("\n".join(lines))
os._exit(1 if equal else 0)
