# lef_check.py -- KLayout: the cell's LEF against its GDS and its CDL.
#
#   klayout -b -r scripts/lef_check.py -rd lef=<cell.lef> -rd gds=<cell.gds> -rd cdl=<cell.cdl>
#            -rd cell=<name> -rd report=<txt>
#
# Checks, each a fail when broken:
#   - MACRO <cell>, CLASS CORE, SITE exg_site, SYMMETRY X Y, ORIGIN 0 0, SIZE = prBoundary (189/4);
#   - the LEF pins are exactly the CDL's subcircuit pins, DIRECTION/USE as the CDL's *.PININFO says;
#   - every pin RECT lies inside the GDS Metal1 (8/0) shape that carries that pin's label (8/25);
#   - every signal pin holds a Via1 landing (Via1 0.19 um, Metal1 enclosure 0.01/0.05, so a 0.21 x
#     0.29 box either way) centred on a crossing of the kit's tracks: Metal1 (horizontal) at
#     y = 0.42 k and Metal2 (vertical) at x = 0.48 i, both with offset 0, from sg13g2_tech.lef.
import os
import re
import pya

M1_PITCH, M2_PITCH = 0.42, 0.48
LANDINGS = ((0.21, 0.29), (0.29, 0.21))
fails, notes = [], []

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

for key, want in (("CLASS", "CORE"), ("SITE", "exg_site"), ("SYMMETRY", "X Y")):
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

# pins of the CDL
cdl_text = open(cdl).read()
sub = re.search(r"^\.SUBCKT\s+%s\s+(.*)$" % re.escape(cell), cdl_text, re.M | re.I)
cdl_pins = sub.group(1).split() if sub else []
pininfo = dict(p.split(":") for p in (re.search(r"^\*\.PININFO\s+(.*)$", cdl_text, re.M).group(1).split()))
direction = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}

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
        ok = []
        for r in rects:
            for i in range(int(r.left // M2_PITCH), int(r.right // M2_PITCH) + 2):
                for k in range(int(r.bottom // M1_PITCH), int(r.top // M1_PITCH) + 2):
                    x, y = i * M2_PITCH, k * M1_PITCH
                    for (w, h) in LANDINGS:
                        if pya.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2).inside(r):
                            ok.append((round(x, 3), round(y, 3)))
        if not ok:
            fails.append("pin %s holds no Via1 landing on a track crossing (x=0.48i, y=0.42k)" % name)
        else:
            notes.append("pin %s: %d track crossing(s) with a Via1 landing, e.g. %s" % (name, len(set(ok)), sorted(set(ok))[0]))

out = notes + ["FAIL " + f for f in fails]
out.append("LEF check %s: %s" % (cell, "PASS" if not fails else "FAIL (%d)" % len(fails)))
open(report, "w").write("\n".join(out) + "\n")
print("\n".join(out))
os._exit(0 if not fails else 1)
