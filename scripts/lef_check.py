# lef_check.py -- KLayout: the cell's LEF against its GDS and its CDL, and its pins against the
# routing grids of the flows that will route it.
#
#   $PYTHON_EXE scripts/klayout_py.py scripts/lef_check.py -rd lef=<cell.lef> -rd gds=<cell.gds> -rd cdl=<cell.cdl>
#                 -rd cell=<name> -rd report=<txt> -rd techlef=<sg13g2_tech.lef>
#                 -rd librelane_tracks=<kit librelane tracks.info> -rd orfs_tracks=<ORFS make_tracks.tcl>
#
# Checks, each a fail when broken:
#   - MACRO <cell>, CLASS CORE (CORE SPACER for a filler: a CDL with supply pins only), SITE exg_site, SYMMETRY X Y, ORIGIN 0 0, SIZE = prBoundary (189/4);
#   - the LEF pins are exactly the CDL's subcircuit pins, DIRECTION/USE as the CDL's *.PININFO says;
#   - every pin RECT lies inside the GDS Metal1 (8/0) shape that carries that pin's label (8/25);
#   - on every routing layer (Metal1 .. TopMetal2) the union of the LEF's pin and OBS shapes equals
#     the GDS's shapes: none of the cell's metal left out of the abstract, none added;
#   - every signal pin holds a Via1 landing (Via1 0.19 um, Metal1 enclosure 0.01/0.05, so a 0.21 x
#     0.29 box either way) centred on a track crossing of EACH grid: the kit's LibreLane tracks.info
#     and the ORFS platform's make_tracks.tcl, both read here at run time. A crossing is a Metal2
#     track across Metal1 (x from Metal2's vertical tracks, y from Metal1's horizontal tracks; the
#     preferred directions come from the tech LEF), in cell coordinates (cell at the grid origin).
import os
import re
import pya

LANDINGS = ((0.21, 0.29), (0.29, 0.21))
fails, notes = [], []


def nm(v):
    return int(round(float(v) * 1000))


def directions(path):
    """Preferred routing direction of Metal1 and Metal2 in the tech LEF."""
    d = {}
    for m in re.finditer(r"LAYER\s+(Metal[12])\b(.*?)END\s+\1", open(path).read(), re.S):
        k = re.search(r"DIRECTION\s+(HORIZONTAL|VERTICAL)", m.group(2))
        if k:
            d[m.group(1)] = k.group(1)
    return d


def librelane_grid(path):
    """tracks.info lines: <layer> X|Y <offset> <pitch> -> {(layer, 'x'|'y'): (offset, pitch)} in nm."""
    g = {}
    for line in open(path):
        w = line.split()
        if len(w) == 4 and w[1] in ("X", "Y"):
            g[(w[0], w[1].lower())] = (nm(w[2]), nm(w[3]))
    return g


def orfs_grid(path):
    """make_tracks <layer> -x_offset o -x_pitch p -y_offset o -y_pitch p -> same form."""
    g = {}
    for line in open(path):
        w = line.split()
        if len(w) >= 2 and w[0] == "make_tracks":
            opt = dict(zip(w[2::2], w[3::2]))
            for a in ("x", "y"):
                if "-%s_pitch" % a in opt:
                    g[(w[1], a)] = (nm(opt.get("-%s_offset" % a, "0")), nm(opt["-%s_pitch" % a]))
    return g


def via1_crossings(grid, dirs):
    """(x offset, x pitch, y offset, y pitch) of the Via1 crossings: x from the vertical layer's
    tracks, y from the horizontal layer's, of Metal1 and Metal2."""
    vert = [l for l in ("Metal1", "Metal2") if dirs.get(l) == "VERTICAL"]
    horz = [l for l in ("Metal1", "Metal2") if dirs.get(l) == "HORIZONTAL"]
    if len(vert) != 1 or len(horz) != 1:
        raise ValueError("Metal1/Metal2 directions %s in the tech LEF are not one of each" % dirs)
    if (vert[0], "x") not in grid or (horz[0], "y") not in grid:
        raise ValueError("no %s x tracks or %s y tracks" % (vert[0], horz[0]))
    return grid[(vert[0], "x")] + grid[(horz[0], "y")]


grids = []
try:
    dirs = directions(techlef)
    for label, path, reader in (("LibreLane tracks.info", librelane_tracks, librelane_grid),
                                ("ORFS make_tracks.tcl", orfs_tracks, orfs_grid)):
        grids.append((label, path, via1_crossings(reader(path), dirs)))
except (NameError, OSError, ValueError) as e:
    fails.append("cannot read the routing grids (-rd techlef, librelane_tracks, orfs_tracks): %s" % e)


def landings(rect, grid):
    """Track crossings (x, y in um) of grid at which a Via1 landing fits inside rect (a DBox)."""
    xo, xp, yo, yp = grid
    l, b, r, t = nm(rect.left), nm(rect.bottom), nm(rect.right), nm(rect.top)
    found = set()
    for (w, h) in LANDINGS:
        w2, h2 = nm(w) // 2, nm(h) // 2
        for i in range(-(-(l + w2 - xo) // xp), (r - w2 - xo) // xp + 1):
            for k in range(-(-(b + h2 - yo) // yp), (t - h2 - yo) // yp + 1):
                found.add(((xo + i * xp) / 1000.0, (yo + k * yp) / 1000.0))
    return found

text = open(lef).read()
m = re.search(r"MACRO\s+(\S+)(.*?)END\s+\1", text, re.S)
if not m or m.group(1) != cell:
    fails.append("no MACRO %s in %s" % (cell, lef))
    body = ""
else:
    body = m.group(2)

def attr(pattern):
    a = re.search(pattern, body)
    return a.group(1).strip() if a else None

# pins of the CDL (a cell with supply pins only is a filler: CLASS CORE SPACER, as the kit's fill cells)
cdl_text = open(cdl).read()
sub = re.search(r"^\.SUBCKT\s+%s\s+(.*)$" % re.escape(cell), cdl_text, re.M | re.I)
cdl_pins = sub.group(1).split() if sub else []
pininfo = dict(p.split(":") for p in (re.search(r"^\*\.PININFO\s+(.*)$", cdl_text, re.M).group(1).split()))
direction = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
filler = bool(cdl_pins) and set(cdl_pins) <= {"VDD", "VSS"}

for key, want in (("CLASS", "CORE SPACER" if filler else "CORE"), ("SITE", "exg_site"), ("SYMMETRY", "X Y")):
    got = attr(r"\n\s*%s\s+([^;]*);" % key)
    if got != want:
        fails.append("%s is %r, not %r" % (key, got, want))
if (attr(r"ORIGIN\s+([^;]*);") or "").split() not in (["0.000", "0.000"], ["0", "0"]):
    fails.append("ORIGIN is not 0 0")

ly = pya.Layout()
ly.read(gds)
c = ly.cell(cell)
boundary = c.dbbox_per_layer(ly.layer(189, 4))
size = [float(v) for v in (attr(r"SIZE\s+([^;]*);") or "0 BY 0").split("BY")]
if abs(size[0] - boundary.width()) > 1e-6 or abs(size[1] - boundary.height()) > 1e-6:
    fails.append("SIZE %s x %s differs from the prBoundary %s x %s" % (size[0], size[1], boundary.width(), boundary.height()))


# Metal1 polygons carrying each label
m1 = pya.Region(c.begin_shapes_rec(ly.layer(8, 0))).merged()
labels = {}
for s in c.each_shape(ly.layer(8, 25)):
    if s.is_text():
        labels.setdefault(s.text.string, []).append(pya.Point(s.text.x, s.text.y))

lef_pins = {}
for pm in re.finditer(r"PIN\s+(\S+)(.*?)END\s+\1", body, re.S):
    name, pbody = pm.group(1), pm.group(2)
    rects = [pya.DBox(*[float(v) for v in r.split()]) for r in re.findall(r"RECT\s+([^;]*);", pbody)]
    lef_pins[name] = (pbody, rects)

if sorted(lef_pins) != sorted(cdl_pins):
    fails.append("LEF pins %s differ from the CDL pins %s" % (sorted(lef_pins), sorted(cdl_pins)))

for name, (pbody, rects) in sorted(lef_pins.items()):
    d = re.search(r"DIRECTION\s+(\S+)", pbody)
    u = re.search(r"USE\s+(\S+)", pbody)
    want_dir = direction.get(pininfo.get(name, ""), "?")
    want_use = {"VDD": "POWER", "VSS": "GROUND"}.get(name, "SIGNAL")
    if not d or d.group(1) != want_dir:
        fails.append("pin %s DIRECTION %s, the CDL says %s" % (name, d and d.group(1), want_dir))
    if not u or u.group(1) != want_use:
        fails.append("pin %s USE %s, expected %s" % (name, u and u.group(1), want_use))
    if not rects:
        fails.append("pin %s has no RECT" % name)
    carriers = pya.Region()
    for p in labels.get(name, []):
        carriers += m1.interacting(pya.Region(pya.Box(p, p).enlarged(1, 1)))
    if carriers.is_empty():
        fails.append("pin %s: no Metal1 shape in the GDS carries its label" % name)
    for r in rects:
        rr = pya.Region(r.to_itype(ly.dbu))
        if not (rr - carriers).is_empty():
            fails.append("pin %s RECT %s is not inside its labelled Metal1 shape" % (name, r))
    if want_use == "SIGNAL":
        for label, path, grid in grids:
            ok = set()
            for r in rects:
                ok |= landings(r, grid)
            where = "x = %g + %g i, y = %g + %g k" % tuple(v / 1000.0 for v in grid)
            if not ok:
                fails.append("pin %s holds no Via1 landing on a crossing of the %s grid (%s; %s)" % (name, label, where, path))
            else:
                notes.append("pin %s: %s grid (%s): %d crossing(s) with a Via1 landing, e.g. %s"
                             % (name, label, where, len(ok), sorted(ok)[0]))

# The abstract against the layout, layer by layer: on every routing layer the union of the LEF's
# pin and OBS shapes must equal the GDS's shapes (flattened). Metal1 in neither a pin nor an OBS
# is free space to a router, which may then route or drop a pin-access patch over the cell's inner
# wiring; LEF metal where the GDS has none blocks tracks for nothing.
ROUTING = (("Metal1", 8, 0), ("Metal2", 10, 0), ("Metal3", 30, 0), ("Metal4", 50, 0), ("Metal5", 67, 0),
           ("TopMetal1", 126, 0), ("TopMetal2", 134, 0))
lef_shapes = {}
layer = None
for g in re.finditer(r"\b(LAYER|RECT|POLYGON)\s+([^;]*);", body):
    kind, arg = g.group(1), g.group(2).split()
    if kind == "LAYER":
        layer = arg[0]
        continue
    if arg and arg[0] == "MASK":
        arg = arg[2:]
    v = [float(x) for x in arg]
    if kind == "RECT":
        shape = pya.DBox(*v).to_itype(ly.dbu)
    else:
        shape = pya.DPolygon([pya.DPoint(v[i], v[i + 1]) for i in range(0, len(v) - 1, 2)]).to_itype(ly.dbu)
    lef_shapes.setdefault(layer, pya.Region()).insert(shape)


def where(region):
    boxes = sorted((p.bbox() for p in region.each_merged()), key=lambda b: (b.bottom, b.left))
    shown = ", ".join("(%.3f %.3f %.3f %.3f)" % (b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu)
                      for b in boxes[:3])
    return "%.4f um2 in %d piece(s), e.g. at %s" % (region.area() * ly.dbu ** 2, len(boxes), shown)


for name, gl, gd in ROUTING:
    gds_m = pya.Region(c.begin_shapes_rec(ly.layer(gl, gd))).merged()
    lef_m = lef_shapes.get(name, pya.Region()).merged()
    if gds_m.is_empty() and lef_m.is_empty():
        continue
    missing, extra = gds_m - lef_m, lef_m - gds_m
    if not missing.is_empty():
        fails.append("%s of the GDS (%d/%d) in no LEF pin or OBS: %s" % (name, gl, gd, where(missing)))
    if not extra.is_empty():
        fails.append("%s of the LEF's pins and OBS where the GDS has none: %s" % (name, where(extra)))
    if missing.is_empty() and extra.is_empty():
        notes.append("%s: the LEF's pins and OBS cover the GDS's %.4f um2 exactly" % (name, gds_m.area() * ly.dbu ** 2))

out = notes + ["FAIL " + f for f in fails]
out.append("LEF check %s: %s" % (cell, "PASS" if not fails else "FAIL (%d)" % len(fails)))
open(report, "w").write("\n".join(out) + "\n")
print("\n".join(out))
os._exit(0 if not fails else 1)
