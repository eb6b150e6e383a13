# lvs_marks.py -- KLayout: make Magic's GDS readable by the kit's LVS.
#
#   klayout -b -r scripts/lvs_marks.py -rd src=<gds from Magic> -rd dst=<gds>
#
# Magic writes Substrate (40/0) over a ptap-marked ring but never writes TEXT (63/0);
# the kit's LVS extracts a ptap1 device only where a 63/0 text "sub!" touches the
# Substrate marker. One "sub!" text is placed inside each marker polygon, on its
# first trapezoid, so the place is the same on every run.
import pya

ly = pya.Layout()
ly.read(src)
substrate = ly.layer(40, 0)
text = ly.layer(63, 0)
for cell in ly.each_cell():
    for poly in pya.Region(cell.shapes(substrate)).merged().each():
        piece = pya.Region(poly).decompose_trapezoids_to_region().each().__next__()
        cell.shapes(text).insert(pya.Text("sub!", pya.Trans(piece.bbox().center())))
ly.write(dst)
