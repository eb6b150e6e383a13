# drc_array_check.py -- KLayout: does the GDS that `make drc` checks hold each cell's abutment array?
#
#   $PYTHON_EXE scripts/klayout_py.py scripts/drc_array_check.py -rd gds=<gds> -rd top=<top cell>
#            -rd cells="<name> ..." -rd kitcells="sg13g2_inv_2 ..."
#
# Written apart from scripts/abut_array.py (it shares no code with the builder): it reads what the
# kit deck is given, the cells placed anywhere under <top> with their transformations, and asks of
# each cell what the DRC report claims when it says "cell + array":
#   - six copies of the cell tile a 3 x 2 block of its own size, columns R0 | MY | R0 on the lower
#     double row and MX | R180 | MX on the upper one, so that each of its edges meets itself mirrored
#     and the other edge, and the two double rows share a VSS rail;
#   - on each of the block's four 3.78 um rows, a kit cell abuts its left edge (R0 on even rows, MX
#     on odd ones) and one its right edge (MY, R180), so both row parities meet both edges.
# A kit cell counts by its name or a copy's (<anything>__<kit cell>). Boxes are prBoundary (189/4),
# compared to 1 nm. Prints one line per cell, "array <cell>: PASS (...)" or "array <cell>: FAIL
# (...)", and exits 1 when any fails; before it, "box <cell> x1 y1 x2 y2": the cell's prBoundary in
# its own coordinates (um), which drc.tcl uses to tell a fault against a neighbour from one inside.
import sys

import pya

H = 3.78
EPS = 0.001
names = cells.split()
kitnames = kitcells.split()

ly = pya.Layout()
ly.read(gds)
topc = ly.cell(top)
if topc is None:
    print("array: FAIL (no top cell %s in %s)" % (top, gds))
    sys.exit(1)
boundary = ly.find_layer(189, 4)


def orient(t):
    # the orientation of a placement by its rotation and mirror (MX: y flipped; MY: x flipped)
    rot = int(round(t.angle)) % 360
    return {(0, False): "R0", (180, False): "R180", (0, True): "MX", (180, True): "MY",
            (90, False): "R90", (270, False): "R270", (90, True): "MXR90", (270, True): "MYR90"}[(rot, t.is_mirror())]


def placements(name):
    # every placement of the layout cell NAME under the top cell: (box in top coordinates, orientation)
    c = ly.cell(name)
    if c is None or boundary is None:
        return []
    b = c.dbbox_per_layer(boundary)
    if b.empty():
        return []
    out = []
    it = topc.begin_instances_rec()
    it.targets = [c.cell_index()]
    while not it.at_end():
        if it.inst_cell().cell_index() == c.cell_index():
            t = it.dtrans() * it.inst_dtrans()
            out.append((t * b, orient(t)))
        it.next()
    return out


def kit_placements():
    out = []
    for c in ly.each_cell():
        if c.name in kitnames or any(c.name.endswith("__" + k) for k in kitnames):
            out += placements(c.name)
    return out


def near(a, b):
    return abs(a - b) < EPS


def block_of(cell, boxes):
    # the 3 x 2 block of six copies, if one is there: {(col, row): orientation} keyed from its lower left
    for b0, _ in boxes:
        w, h = b0.width(), b0.height()
        found = {}
        for b, o in boxes:
            col = (b.left - b0.left) / w
            row = (b.bottom - b0.bottom) / h
            if near(b.width(), w) and near(b.height(), h) and near(col, round(col)) and near(row, round(row)) \
                    and 0 <= round(col) < 3 and 0 <= round(row) < 2:
                found[(int(round(col)), int(round(row)))] = o
        if len(found) == 6:
            return b0, found
    return None, None


kit = kit_placements()
failed = 0
for name in names:
    boxes = placements(name)
    c = ly.cell(name)
    if c is not None and boundary is not None and not c.dbbox_per_layer(boundary).empty():
        b = c.dbbox_per_layer(boundary)
        print("box %s %.3f %.3f %.3f %.3f" % (name, b.left, b.bottom, b.right, b.top))
    b0, block = block_of(name, boxes)
    if block is None:
        print("array %s: FAIL (no 3 x 2 block of abutting copies under %s; %d placement(s) of the cell)" % (name, top, len(boxes)))
        failed += 1
        continue
    want = {(0, 0): "R0", (1, 0): "MY", (2, 0): "R0", (0, 1): "MX", (1, 1): "R180", (2, 1): "MX"}
    wrong = ["column %d row %d is %s, not %s" % (k[0], k[1], block[k], v) for k, v in sorted(want.items()) if block[k] != v]
    x0, y0, w, h = b0.left, b0.bottom, b0.width(), b0.height()
    if not near(h, 2 * H):
        wrong.append("height %.3f, not %.2f" % (h, 2 * H))
    for r in range(4):
        ylo, yhi = y0 + r * H, y0 + (r + 1) * H
        for side, edge, o in (("left", x0, "R0" if r % 2 == 0 else "MX"), ("right", x0 + 3 * w, "MY" if r % 2 == 0 else "R180")):
            hit = [ko for kb, ko in kit if near(kb.bottom, ylo) and near(kb.top, yhi)
                   and near(kb.right if side == "left" else kb.left, edge)]
            if not hit:
                wrong.append("no kit cell at the %s edge of row %d" % (side, r))
            elif o not in hit:
                wrong.append("the kit cell at the %s edge of row %d is %s, not %s" % (side, r, hit[0], o))
    if wrong:
        print("array %s: FAIL (%s)" % (name, "; ".join(wrong)))
        failed += 1
    else:
        print("array %s: PASS (R0 | MY | R0 under MX | R180 | MX at (%.3f, %.3f), kit cells on both edges of 4 rows)" % (name, x0, y0))
sys.exit(1 if failed else 0)
