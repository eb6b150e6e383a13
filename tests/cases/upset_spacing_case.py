# upset_spacing_case.py -- KLayout: a synthetic GDS with known drain spacings, for tests/test_upset.tcl.
#
#   $PYTHON_EXE scripts/klayout_py.py tests/cases/upset_spacing_case.py -rd out=<dir> -rd shift=<um> [-rd stack=<um>]
#
# Writes <dir>/case.gds (cell "case") and <dir>/expected.tsv, the rows scripts/upset_spacing.py must
# give for net Y, known by construction. `shift` moves the diagonal p tap right (and so lengthens the
# n drain's tap gap), to show that a few nm change the figure.
#
# Layout (um): an NMOS and a PMOS, each Activ split by a vertical gate; the right-hand pieces are the
# drains of net Y (one Metal1 strip over both drain contacts, labelled Y), the left-hand pieces are
# sources on Metal1 labelled VSS / VDD. Decoys that a wrong method would pick up:
#   - the NMOS source has a p tap 0.30 to its left (a drain/source mix-up gives 0.30, not 0.50);
#   - net Z, a lone n+ strip 0.80 below the PMOS drain (taking any n diffusion gives an np gap 0.80);
#   - the n drain's nearest p tap lies diagonally: dx 0.30 + shift, dy 0.40 (Euclidean 0.50 at shift 0;
#     a projection-only distance would miss it and report the farther tap, 1.23).
# With `stack` given (an offset in um, 0 allowed), an NMOS stack lies below, moved down by `stack`:
# one Activ cut by gates A and B (poly labelled through a contact), both outer pieces on Metal1
# labelled VSS, the middle piece uncontacted: an inner node, named n(/A,B) by function (both outer pieces lead to VSS). Its tap gap
# (diagonal to the p tap) and its distances to Y's n and p drains are known by construction.
import math
import pya

shift = float(globals().get("shift", "0") or 0)
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("case")
L = {name: ly.layer(a, b) for name, (a, b) in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1text": (8, 25),
    "nwell": (31, 0), "psd": (14, 0)}.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(x1, y1, x2, y2))


def text(s, x, y):
    top.shapes(L["m1text"]).insert(pya.DText(s, pya.DTrans(pya.DVector(x, y))))


# NMOS: Activ 0..2.0 x 1.0..1.5, gate 0.80..0.93; drain 0.93..2.0, source 0..0.80
box("activ", 0.0, 1.0, 2.0, 1.5)
box("poly", 0.80, 0.8, 0.93, 1.7)
box("cont", 0.30, 1.17, 0.46, 1.33)
box("cont", 1.30, 1.17, 1.46, 1.33)
# PMOS in NWell, pSD over it: Activ 0..2.0 x 3.0..4.0, same gate column
box("nwell", -0.5, 2.5, 3.0, 5.0)
box("activ", 0.0, 3.0, 2.0, 4.0)
box("psd", -0.1, 2.9, 2.1, 4.1)
box("poly", 0.80, 2.8, 0.93, 4.2)
box("cont", 0.30, 3.42, 0.46, 3.58)
box("cont", 1.30, 3.42, 1.46, 3.58)
# Y: one Metal1 strip over both drain contacts; sources on their own Metal1
box("m1", 1.25, 1.12, 1.51, 3.63)
text("Y", 1.38, 2.3)
box("m1", 0.25, 1.12, 0.51, 1.38)
text("VSS", 0.38, 1.25)
box("m1", 0.25, 3.37, 0.51, 3.63)
text("VDD", 0.38, 3.5)
# p taps (Activ + pSD outside NWell): diagonal one near the drain, decoy one near the source
box("activ", 2.3 + shift, 0.2, 2.6 + shift, 0.6)
box("psd", 2.2 + shift, 0.1, 2.7 + shift, 0.7)
box("activ", -0.6, 1.0, -0.3, 1.5)
box("psd", -0.7, 0.9, -0.2, 1.6)
# n taps (Activ, no pSD, in NWell): 0.40 right of the p drain, 0.50 above it
box("activ", 2.4, 3.2, 2.7, 3.6)
box("activ", 0.0, 4.5, 2.0, 4.8)
# net Z: a lone n+ strip 0.80 below the PMOS drain
box("activ", 0.0, 2.0, 2.0, 2.2)
box("cont", 1.7, 2.02, 1.86, 2.18)
box("m1", 1.65, 1.97, 1.91, 2.23)
text("Z", 1.78, 2.1)
stack = globals().get("stack", "")
if stack != "":
    dy = -float(stack)
    box("activ", 0.0, -1.5 + dy, 2.0, -1.0 + dy)
    for x1, x2, name in ((0.60, 0.73, "A"), (1.20, 1.33, "B")):
        box("poly", x1, -2.4 + dy, x2, -0.85 + dy)
        box("poly", x1 - 0.05, -2.4 + dy, x2 + 0.05, -2.1 + dy)
        box("cont", x1 - 0.015, -2.33 + dy, x1 + 0.145, -2.17 + dy)
        box("m1", x1 - 0.05, -2.38 + dy, x2 + 0.05, -2.12 + dy)
        text(name, (x1 + x2) / 2, -2.25 + dy)
    for x in (0.2, 1.6):
        box("cont", x, -1.33 + dy, x + 0.16, -1.17 + dy)
        box("m1", x - 0.05, -1.38 + dy, x + 0.21, -1.12 + dy)
        text("VSS", x + 0.08, -1.25 + dy)
ly.write(out + "/case.gds")

rows = [
    ("drain", "Y", "n", 0.93, 1.0, 2.0, 1.5, math.hypot(0.3 + shift, 0.4)),
    ("drain", "Y", "p", 0.93, 3.0, 2.0, 4.0, 0.4),
]
with open(out + "/expected.tsv", "w") as f:
    for r in rows:
        f.write("\t".join(list(r[:3]) + ["%.3f" % v for v in r[3:]]) + "\n")
    f.write("npgap\tY\t-\t-\t-\t-\t-\t%.3f\n" % 1.5)
    if stack != "":
        s_ = float(stack)
        # inner piece 0.73..1.20 x -1.5..-1.0: p tap at (2.3 + shift, 0.2) diagonal; Y's n drain 2.0
        # above it (y 1.0), Y's p drain 4.0 above (y 3.0)
        f.write("drain\tn(/A,B)\tn\t0.730\t%.3f\t1.200\t%.3f\t%.3f\n"
                % (-1.5 - s_, -1.0 - s_, math.hypot(1.1 + shift, 1.2 + s_)))
        f.write("pair\tY~n(/A,B)\tnn\t-\t-\t-\t-\t%.3f\n" % (2.0 + s_))
        f.write("pair\tY~n(/A,B)\tpn\t-\t-\t-\t-\t%.3f\n" % (4.0 + s_))
