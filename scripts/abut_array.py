# abut_array.py -- KLayout: one GDS for `make drc`: every cell alone plus its abutment array.
#
#   $PYTHON_EXE scripts/klayout_py.py scripts/abut_array.py -rd cells="<name> ..." -rd cellgds="<gds> ..." -rd top=<name>
#            -rd kitgds=<kit stdcell gds> -rd kitcells="sg13g2_inv_2 ..." -rd dst=<gds>
#
# cells and cellgds are lists of the same length: cell i is read from cellgds i. The GDS holds:
#   <top>_cells   every cell alone, in one row 20 um apart: the own deck runs on this cell only,
#                 because its rules measure from each cell's own prBoundary (merged boundaries in
#                 an array would hide the edges);
#   <cell>_array  per cell: the cell abutting itself (columns R0 | MY | R0 on one row pair, and the
#                 same row pair stacked on top in MX/R180, sharing the VSS rail), and kit cells on
#                 the left (R0 and MX rows) and on the right (MY and R180) of that stack, one kit cell
#                 per 3.78 um row, so both row parities meet both cell edges;
#   <top>         <top>_cells at the origin and each <cell>_array above it, one row of arrays per cell,
#                 20 um apart: the kit's run_drc.py runs on this.
# Next to dst, <dst stem>.regions.tsv gives each cell's areas (cell, what, x1 y1 x2 y2 in um, top
# coordinates) and the layout cells that belong to it alone (its array, the array's kit cell
# copies, its own subcells), so that every violation the deck reports can be put on one cell.
# Kit cells are read from the kit at run time; nothing of theirs is kept.
import os
import pya

H = 3.78          # kit row height; our cells are 2 H tall
GAP = 20.0        # between the areas of different cells: more than any kit rule reaches
names = cells.split()
files = cellgds.split()
if not names or len(names) != len(files):
    raise SystemExit("abut_array: cells (%d) and cellgds (%d) must name the same number" % (len(names), len(files)))

ly = pya.Layout()
ly.dbu = 0.001
boundary = ly.layer(189, 4)

def load(path, name):
    # each cell's GDS into its own layout, then copied in: subcells of the same name in two
    # files never merge (copy_tree makes unique names)
    src = pya.Layout()
    src.read(path)
    if abs(src.dbu - ly.dbu) > 1e-12:
        raise SystemExit("abut_array: dbu %g in %s, expected %g" % (src.dbu, path, ly.dbu))
    s = src.cell(name)
    if s is None:
        raise SystemExit("abut_array: %s has no cell %s" % (path, name))
    if ly.cell(name) is not None:
        raise SystemExit("abut_array: cell %s named twice" % name)
    c = ly.create_cell(name)
    c.copy_tree(s)
    return c

exg = [load(f, n) for n, f in zip(names, files)]
kit = pya.Layout()
kit.read(kitgds)
for n in kitcells.split():
    if kit.cell(n) is None:
        raise SystemExit("abut_array: kit has no cell %s" % n)

def kit_copies(owner):
    # one copy of the kit cells per array, named <owner>__<kit cell>: a violation the deck reports
    # inside a kit cell then still names the array, and so the cell, it belongs to
    out = []
    for n in kitcells.split():
        copy = ly.create_cell(owner + "__" + n)
        copy.copy_tree(kit.cell(n))
        out.append(copy)
    return out

def owned(c):
    # c and every cell below it
    out = {c.cell_index()}
    for ci in c.called_cells():
        out.add(ci)
    return sorted(ly.cell(i).name for i in out)

top = ly.create_cell(top)
alone = ly.create_cell(top.name + "_cells")
top.insert(pya.DCellInstArray(alone.cell_index(), pya.DTrans()))

def place(parent, c, x, y, orient):
    # (x, y): where the cell's origin lands. MX flips y, MY flips x, R180 both.
    rot, mirror = {"R0": (0, False), "MX": (0, True), "MY": (180, True), "R180": (180, False)}[orient]
    parent.insert(pya.DCellInstArray(c.cell_index(), pya.DCplxTrans(1.0, rot, mirror, x, y)))

regions = []
owners = []
x = 0.0
for c in exg:
    b = c.dbbox_per_layer(boundary)
    if b.empty():
        raise SystemExit("abut_array: %s has no prBoundary (189/4)" % c.name)
    place(alone, c, x - b.left, -b.bottom, "R0")
    regions.append((c.name, "alone", x, 0.0, x + b.width(), b.height()))
    x += b.width() + GAP
y = 2 * H + GAP
for c in exg:
    W = c.dbbox_per_layer(boundary).width()
    arr = ly.create_cell(c.name + "_array")
    kitc = kit_copies(c.name)
    kw = [k.dbbox_per_layer(boundary).width() for k in kitc]
    L = sum(kw)
    # row pair 0 (y 0..2H): R0 | MY | R0 ; row pair 1 (y 2H..4H), flipped: MX | R180 | MX
    place(arr, c, L, 0, "R0");          place(arr, c, L + 2 * W, 0, "MY");          place(arr, c, L + 2 * W, 0, "R0")
    place(arr, c, L, 4 * H, "MX");      place(arr, c, L + 2 * W, 4 * H, "R180");    place(arr, c, L + 2 * W, 4 * H, "MX")
    # kit cells, one per 3.78 um row, both parities, on both sides
    for row in range(4):
        even = row % 2 == 0
        xl, xr = L, L + 3 * W
        for k, w in zip(kitc, kw):
            if even:
                place(arr, k, xl - w, row * H, "R0")
                place(arr, k, xr + w, row * H, "MY")
            else:
                place(arr, k, xl - w, (row + 1) * H, "MX")
                place(arr, k, xr + w, (row + 1) * H, "R180")
            xl -= w
            xr += w
    place(top, arr, 0, y, "R0")
    regions.append((c.name, "array", 0.0, y, 2 * L + 3 * W, y + 4 * H))
    owners += [(c.name, "holds", n) for n in owned(arr)]
    y += 4 * H + GAP

ly.write(dst)
with open(os.path.splitext(dst)[0] + ".regions.tsv", "w") as f:
    f.write("# cell\twhat\tx1\ty1\tx2\ty2 (um, coordinates of %s)\n" % top.name)
    for r in regions:
        f.write("%s\t%s\t%.3f\t%.3f\t%.3f\t%.3f\n" % r)
    f.write("# cell\tholds\tname of a layout cell that belongs to this cell only\n")
    for r in owners:
        f.write("%s\t%s\t%s\n" % r)
