# kit_cell_renamed.py -- KLayout: a GDS holding a kit cell copied under an exg_ name (a forbidden
# "own" cell), optionally mirrored, for the kit XOR gate test.
#
#   $PYTHON_EXE scripts/klayout_py.py tests/cases/kit_cell_renamed.py -rd kitgds=<kit gds> -rd kitcell=<name> -rd name=<exg_...>
#            -rd orient=R0|MX|MY|R180 -rd dst=<gds>
import pya

kit = pya.Layout()
kit.read(kitgds)
src = kit.cell(kitcell)
ly = pya.Layout()
ly.dbu = kit.dbu
flat = ly.create_cell("flat")
flat.copy_tree(src)
top = ly.create_cell(name)
t = {"R0": pya.Trans.R0, "MX": pya.Trans.M0, "MY": pya.Trans.M90, "R180": pya.Trans.R180}[orient]
top.insert(pya.CellInstArray(flat.cell_index(), t))
top.flatten(True)
ly.write(dst)
