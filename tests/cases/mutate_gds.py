# mutate_gds.py -- KLayout: a damaged copy of a cell's GDS for the gate tests.
#
#   $PYTHON_EXE scripts/klayout_py.py tests/cases/mutate_gds.py -rd src=<gds> -rd dst=<gds> -rd cell=<name> -rd ops="<ops>"
#            [-rd rename=<new name>]   the cell renamed after the edits (several damaged copies in one run)
#
# ops: ';'-separated edits in um, applied in order to the cell's own shapes (flat cell):
#   add L/D x0 y0 x1 y1     paint a box on layer L/D
#   cut L/D x0 y0 x1 y1     erase a box from layer L/D (shapes are merged first)
#   untext L/D STRING       remove every text STRING on layer L/D (e.g. the kit LVS's 63/0 "well")
import pya

ly = pya.Layout()
ly.read(src)
c = ly.cell(cell)
for op in [o.strip() for o in ops.split(";") if o.strip()]:
    w = op.split()
    kind, (l, d) = w[0], map(int, w[1].split("/"))
    li = ly.layer(l, d)
    if kind == "untext":
        keep = pya.Shapes()
        gone = 0
        for s in c.shapes(li).each():
            if s.is_text() and s.text.string == w[2]:
                gone += 1
            else:
                keep.insert(s)
        if not gone:
            raise SystemExit("mutate_gds: no text %s on %s" % (w[2], w[1]))
        c.shapes(li).assign(keep)
        continue
    box = pya.DBox(*[float(v) for v in w[2:6]])
    if kind == "add":
        c.shapes(li).insert(box)
    elif kind == "cut":
        r = pya.Region(c.shapes(li)) - pya.Region(box.to_itype(ly.dbu))
        c.shapes(li).clear()
        c.shapes(li).insert(r)
    else:
        raise SystemExit("mutate_gds: unknown op " + op)
if globals().get("rename"):
    c.name = rename
ly.write(dst)
