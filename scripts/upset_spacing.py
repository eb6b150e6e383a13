# upset_spacing.py -- KLayout: drain-to-tap and drain-to-drain spacing of a cell's struck nets.
#
#   $PYTHON_EXE scripts/klayout_py.py scripts/upset_spacing.py -rd gds=<file> -rd cell=<top cell> -rd nets=Y[,Q..] -rd out=<tsv>
#           [-rd supplies=VDD,VSS]
#
# Geometry from the SG13G2 GDS layers (Activ 1/0, GatPoly 5/0, Cont 6/0, Metal1 8/0 + pin 8/2,
# Metal1 text 8/25, NWell 31/0, pSD 14/0):
#   diffusion    = Activ - GatPoly (the gates split each Activ into source/drain pieces)
#   n drain      = diffusion - pSD - NWell   (n+ in the substrate: NMOS source/drain)
#   p drain      = diffusion & pSD & NWell   (p+ in the well: PMOS source/drain)
#   p tap        = diffusion & pSD - NWell   (substrate tie, the NMOS body contact / ring)
#   n tap        = diffusion - pSD & NWell   (well tie, the PMOS body contact / ring)
# The drains of a net are the n/p drain pieces that KLayout's netlist extraction connects to the
# Metal1 label of that net (diffusion - Cont - Metal1). Distances are edge to edge (Euclidean,
# 0 when touching), in um, on the cell alone (no neighbours: a tap of an abutting cell is not seen).
#
# Struck nets: the output nets named in `nets` (by their label), and every unlabelled net with a
# source/drain piece beside a gate: the inner nodes of the stacks. An inner net has no name in the GDS,
# so it is named by function, the same way scripts/upset.tcl names it from a netlist: the letters of
# its diffusion kinds, then in brackets the sorted gates of its transistors whose other side leads
# toward an output, a slash, and those whose other side leads toward a supply (the walk goes through
# the transistors, never back through the node, and stops at labelled nets). A nand2's node between
# the A NMOS (at Y) and the B NMOS (at VSS) is n(A/B); with B at Y it is n(B/A), another node. A gate
# net without a label is itself named by that rule. Supplies and other labelled nets are not struck.
#
# Output rows (tab separated):
#   drain   NET  n|p  x1 y1 x2 y2  TAPGAP      one row per merged drain piece; TAPGAP = distance to
#                                              the nearest same-body tap (n drain -> p tap, p -> n tap)
#   npgap   NET  -    -  -  -  -   GAP         min distance between an n drain and a p drain of NET
#                                              (every output net; an inner net only with both kinds)
#   pair    NET1~NET2 T1T2 - - - - GAP         min distance between the T1 drains of NET1 and the T2
#                                              drains of NET2, for every two struck nets (NET1 < NET2)
# A net without n or p drains gives "none" in place of a number.
import pya
import math

NONE = "none"


def seg_point(ax, ay, bx, by, px, py):
    """Distance from point P to segment AB."""
    dx, dy = bx - ax, by - ay
    ll = dx * dx + dy * dy
    t = 0.0 if ll == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / ll))
    return math.hypot(ax + t * dx - px, ay + t * dy - py)


def poly_gap(a, b):
    """Edge-to-edge distance of two polygons in dbu; 0 when they touch or overlap."""
    if pya.Region(a).interacting(pya.Region(b)).count() > 0:
        return 0.0
    best = None
    for ea in a.each_edge():
        for eb in b.each_edge():
            # Two segments that do not cross: the minimum lies at one of the four endpoints.
            d = min(seg_point(ea.p1.x, ea.p1.y, ea.p2.x, ea.p2.y, eb.p1.x, eb.p1.y),
                    seg_point(ea.p1.x, ea.p1.y, ea.p2.x, ea.p2.y, eb.p2.x, eb.p2.y),
                    seg_point(eb.p1.x, eb.p1.y, eb.p2.x, eb.p2.y, ea.p1.x, ea.p1.y),
                    seg_point(eb.p1.x, eb.p1.y, eb.p2.x, eb.p2.y, ea.p2.x, ea.p2.y))
            best = d if best is None else min(best, d)
    return best


def region_gap(ra, rb):
    best = None
    for a in ra.each():
        for b in rb.each():
            d = poly_gap(a, b)
            best = d if best is None else min(best, d)
    return best


def um(v, dbu):
    return NONE if v is None else "%.3f" % (v * dbu)


ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell) if cell else ly.top_cell()
if top is None:
    raise RuntimeError("upset_spacing: no cell %s in %s" % (cell, gds))
dbu = ly.dbu

l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, top, []))
l2n.name = top.name


def layer(ln, dt, name):
    return l2n.make_polygon_layer(ly.layer(ln, dt), name)


activ = layer(1, 0, "activ")
poly = layer(5, 0, "poly")
cont = layer(6, 0, "cont")
metal1 = layer(8, 0, "metal1")
m1pin = layer(8, 2, "metal1_pin")
nwell = layer(31, 0, "nwell")
psd = layer(14, 0, "psd")
m1text = l2n.make_text_layer(ly.layer(8, 25), "metal1_text")

m1 = metal1 + m1pin
diff = activ - poly
ndrain = (diff - psd) - nwell
pdrain = (diff & psd) & nwell
ptap = (diff & psd) - nwell
ntap = (diff - psd) & nwell
for r, n in ((m1, "m1"), (ndrain, "ndrain"), (pdrain, "pdrain"), (ptap, "ptap"), (ntap, "ntap")):
    l2n.register(r, n)

for r in (m1, ndrain, pdrain, ptap, ntap, cont, poly):
    l2n.connect(r)
for r in (ndrain, pdrain, ptap, ntap, poly):
    l2n.connect(r, cont)
l2n.connect(cont, m1)
l2n.connect(m1, m1text)
l2n.extract_netlist()

circuit = l2n.netlist().circuit_by_name(top.name)
if circuit is None:
    raise RuntimeError("upset_spacing: no circuit %s extracted from %s" % (top.name, gds))
ptap_all = ptap.merged()
ntap_all = ntap.merged()
supply_names = [n for n in (globals().get("supplies") or "VDD,VSS").split(",") if n]
out_names = [n for n in nets.split(",") if n]
channel = (activ & poly).merged()


def drains_of(net):
    return {"n": l2n.shapes_of_net(net, ndrain, True).merged(),
            "p": l2n.shapes_of_net(net, pdrain, True).merged()}


# The transistors, read from the geometry: each gate channel (Activ & GatPoly, one polygon per
# finger) with the net of its poly and the nets of the source/drain pieces that share an edge with it
# (a corner alone is not a source/drain).
nets_by_id = {}
drains = {}
poly_of = {}
for net in circuit.each_net():
    nets_by_id[net.cluster_id] = net
    d = drains_of(net)
    if not (d["n"] + d["p"]).is_empty():
        drains[net.cluster_id] = d
    pr = l2n.shapes_of_net(net, poly, True).merged()
    if not pr.is_empty():
        poly_of[net.cluster_id] = pr
channels = []   # (gate net id or None, [source/drain net ids])
for ch in channel.each():
    reg = pya.Region(ch)
    gate = [k for k, pr in poly_of.items() if not (pr & reg).is_empty()]
    grown = reg.sized(1)
    sides = [k for k, d in drains.items() if ((d["n"] + d["p"]) & grown).area() > 4]
    channels.append((gate[0] if gate else None, sides))


def leads_out(start, avoid):
    """True when the transistors lead from net START, never through net AVOID, to a labelled net that
    is not a supply (an output) before a supply; labelled nets end the walk."""
    seen, todo = {start}, [start]
    while todo:
        k = todo.pop()
        name = nets_by_id[k].name
        if name:
            if name not in supply_names:
                return True
            continue
        for _, sides in channels:
            if k in sides:
                for m in sides:
                    if m != avoid and m not in seen:
                        seen.add(m)
                        todo.append(m)
    return False


names = {}


def name_of(net, depth=0):
    """A label, or the function name of an unlabelled net (see the head of this file)."""
    if net.name:
        return net.name
    key = net.cluster_id
    if key in names:
        return names[key]
    if depth > 8:
        return "?"
    d = drains.get(key, {"n": pya.Region(), "p": pya.Region()})
    kinds = "".join(k for k in ("n", "p") if not d[k].is_empty())
    out, sup = set(), set()
    for gate, sides in channels:
        if key not in sides or len(sides) != 2 or gate is None:
            continue
        other = sides[0] if sides[1] == key else sides[1]
        g = name_of(nets_by_id[gate], depth + 1)
        (out if leads_out(other, key) else sup).add(g)
    names[key] = "%s(%s/%s)" % (kinds or "-", ",".join(sorted(out)), ",".join(sorted(sup)))
    return names[key]


def beside_gate(net):
    return any(net.cluster_id in sides for _, sides in channels)


struck = []   # (name, drains, is_output)
for netname in out_names:
    net = circuit.net_by_name(netname)
    if net is None:
        raise RuntimeError("upset_spacing: no net labelled %s in %s/%s" % (netname, gds, top.name))
    struck.append((netname, drains_of(net), True))
inner = {}
for net in circuit.each_net():
    if net.name:
        continue    # outputs above; supplies, inputs and other labelled nets are not struck
    d = drains_of(net)
    if (d["n"] + d["p"]).is_empty() or not beside_gate(net):
        continue
    nm = name_of(net)
    if nm in out_names or nm in supply_names:
        raise RuntimeError("upset_spacing: inner net named %s like a labelled net" % nm)
    # two unlabelled nets of one function (pieces not joined in the layout) share the name
    if nm in inner:
        inner[nm] = {k: (inner[nm][k] + d[k]).merged() for k in d}
    else:
        inner[nm] = d
for nm in sorted(inner):
    struck.append((nm, inner[nm], False))

rows = []
for netname, pieces, is_output in struck:
    for kind, taps in (("n", ptap_all), ("p", ntap_all)):
        # Sorted by position so the row order is the same on every run.
        for poly_ in sorted(pieces[kind].each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
            bb = poly_.bbox()
            gap = region_gap(pya.Region(poly_), taps)
            rows.append(["drain", netname, kind, "%.3f" % (bb.left * dbu), "%.3f" % (bb.bottom * dbu),
                         "%.3f" % (bb.right * dbu), "%.3f" % (bb.top * dbu), um(gap, dbu)])
    if is_output or not (pieces["n"].is_empty() or pieces["p"].is_empty()):
        gap = region_gap(pieces["n"], pieces["p"])
        rows.append(["npgap", netname, "-", "-", "-", "-", "-", um(gap, dbu)])
for i, (n1, d1, _) in enumerate(struck):
    for n2, d2, _ in struck[i + 1:]:
        a, b = (n1, d1), (n2, d2)
        if n2 < n1:
            a, b = b, a
        for k1 in ("n", "p"):
            for k2 in ("n", "p"):
                if a[1][k1].is_empty() or b[1][k2].is_empty():
                    continue
                rows.append(["pair", a[0] + "~" + b[0], k1 + k2, "-", "-", "-", "-",
                             um(region_gap(a[1][k1], b[1][k2]), dbu)])

with open(out, "w") as f:
    f.write("# upset_spacing %s cell %s (um, edge to edge)\n" % (gds, top.name))
    for r in rows:
        f.write("\t".join(r) + "\n")
print("upset_spacing: %s/%s -> %s (%d rows)" % (gds, top.name, out, len(rows)))
