# lvs_marks.py -- KLayout: make Magic's GDS readable by the kit's LVS.
#
#   $PYTHON_EXE scripts/klayout_py.py scripts/lvs_marks.py -rd src=<gds from Magic> -rd dst=<gds>
#
# Magic never writes TEXT (63/0), and the kit's LVS needs two such texts to extract tap devices:
#   - "sub!" touching a Substrate (40/0) marker: a ptap1 device. Magic writes the marker over a
#     ptap-typed ring; one "sub!" goes inside each marker polygon.
#   - "well" touching an NWell (31/0): an ntap1 device, every n+ tap in that NWell being its TIE.
#     Every extraguard NWell holds one PMOS ring, so one "well" goes inside each NWell polygon.
# Each text sits at the centre of its polygon's first trapezoid, so the place is the same on every run.
import pya

ly = pya.Layout()
ly.read(src)
text = ly.layer(63, 0)
for cell in ly.each_cell():
    for (l, d), label in (((40, 0), "sub!"), ((31, 0), "well")):
        for poly in pya.Region(cell.shapes(ly.layer(l, d))).merged().each():
            piece = pya.Region(poly).decompose_trapezoids_to_region().each().__next__()
            cell.shapes(text).insert(pya.Text(label, pya.Trans(piece.bbox().center())))
ly.write(dst)
