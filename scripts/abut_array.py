# abut_array.py -- KLayout: one GDS for `make drc`: the cell alone plus an abutment array.
#
#   klayout -b -r scripts/abut_array.py -rd cell=<name> -rd cellgds=<gds> -rd kitgds=<kit stdcell gds>
#            -rd kitcells="sg13g2_inv_2 ..." -rd dst=<gds>
#
# Top cell <name>_drc holds, 20 um apart:
#   - the cell alone;
#   - the cell abutting itself: columns R0 | MY | R0 on one row pair, and the same row pair
#     stacked on top in MX/R180, sharing the VSS rail;
#   - kit cells on the left (R0 rows and MX rows) and on the right (MY and R180) of that stack,
#     one kit cell per 3.78 um row, so both row parities meet both cell edges.
# Kit cells are read from the kit at run time; nothing of theirs is kept.
import pya

H = 3.78          # kit row height; our cells are 2 H tall
ly = pya.Layout()
ly.dbu = 0.001
ly.read(cellgds)
exg = ly.cell(cell)
if exg is None:
    raise SystemExit("abut_array: %s has no cell %s" % (cellgds, cell))

kit = pya.Layout()
kit.read(kitgds)
kitc = []
for n in kitcells.split():
    src = kit.cell(n)
    if src is None:
        raise SystemExit("abut_array: kit has no cell %s" % n)
    copy = ly.create_cell(n)
    copy.copy_tree(src)
    kitc.append(copy)

top = ly.create_cell(cell + "_drc")
boundary = ly.layer(189, 4)
W = exg.dbbox_per_layer(boundary).width()

def place(c, x, y, orient):
    # (x, y): where the cell's origin lands. MX flips y, MY flips x, R180 both.
    rot, mirror = {"R0": (0, False), "MX": (0, True), "MY": (180, True), "R180": (180, False)}[orient]
    top.insert(pya.DCellInstArray(c.cell_index(), pya.DCplxTrans(1.0, rot, mirror, x, y)))

# the cell alone
place(exg, 0, 0, "R0")

# the array, 20 um to the right of it
kw = [k.dbbox_per_layer(boundary).width() for k in kitc]
L = W + 20.0 + sum(kw)
# row pair 0 (y 0..2H): R0 | MY | R0 ; row pair 1 (y 2H..4H), flipped: MX | R180 | MX
place(exg, L, 0, "R0");          place(exg, L + 2 * W, 0, "MY");          place(exg, L + 2 * W, 0, "R0")
place(exg, L, 4 * H, "MX");      place(exg, L + 2 * W, 4 * H, "R180");    place(exg, L + 2 * W, 4 * H, "MX")
# kit cells, one per 3.78 um row, both parities, on both sides
for row in range(4):
    even = row % 2 == 0
    xl, xr = L, L + 3 * W
    for k, w in zip(kitc, kw):
        if even:
            place(k, xl - w, row * H, "R0")
            place(k, xr + w, row * H, "MY")
        else:
            place(k, xl - w, (row + 1) * H, "MX")
            place(k, xr + w, (row + 1) * H, "R180")
        xl -= w
        xr += w
ly.write(dst)
