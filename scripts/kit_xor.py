# kit_xor.py -- KLayout: no extraguard cell may equal a kit cell.
#
#   $PYTHON_EXE scripts/klayout_py.py scripts/kit_xor.py -rd gds="<a.gds> <b.gds> ..." -rd cells="<cell> ..."
#            -rd kitgds=<kit stdcell gds> -rd report=<txt>
#
# For every cell named in cells (make drc passes every cell of layout/, whatever its name) and
# every kit cell, the XOR of Activ (1/0), GatPoly (5/0) and Metal1 (8/0), each cell flattened and
# moved so that its prBoundary starts at the origin, is taken in the four orientations R0, MX, MY,
# R180. A cell is "equal" to a kit cell when all three XORs are empty in one orientation. Fails
# (exit 1): any such pair; a named cell found in none of the GDS files; no comparison at all (no
# cell named, or no kit cell read), since a check that compared nothing cannot pass.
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

try:
    wanted = cells.split()
except NameError:
    raise SystemExit("kit_xor: -rd cells=\"<cell> ...\" is required (the cells to compare)")
lines, fails = [], []
ncmp = 0
found = set()
for path in gds.split():
    ly = pya.Layout()
    ly.read(path)
    if abs(ly.dbu - kit.dbu) > 1e-12:
        raise SystemExit("kit_xor: dbu %g in %s differs from the kit's %g" % (ly.dbu, path, kit.dbu))
    for name in wanted:
        c = ly.cell(name)
        if c is None or name in found:
            continue
        found.add(name)
        regs, box = shapes(ly, c)
        n = 0
        for o in ORIENT:
            mine = normalized(regs, box, o)
            for kname, kregs in kit_cells.items():
                n += 1
                if all((mine[k] ^ kregs[k]).is_empty() for k in mine):
                    fails.append("%s (%s) equals kit cell %s in Activ, GatPoly and Metal1" % (name, o, kname))
        ncmp += n
        lines.append("%s: compared with %d kit cells in 4 orientations (%d comparisons)" % (name, len(kit_cells), n))
for name in wanted:
    if name not in found:
        fails.append("%s is not in %s" % (name, gds))
if ncmp == 0:
    fails.append("(none) no comparison made (cells: %d named, kit cells read: %d)" % (len(wanted), len(kit_cells)))

lines += ["FAIL " + e for e in fails]
lines.append("kit XOR: %s (%d cell(s), %d comparisons)" % (
    "PASS, no cell equals a kit cell" if not fails else "FAIL", len(found), ncmp))
open(report, "w").write("\n".join(lines) + "\n")
print("\n".join(lines))
os._exit(1 if fails else 0)
