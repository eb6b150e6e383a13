# empty_gds.py -- KLayout: a GDS with no cell in it (1 nm dbu), a kit library that holds nothing,
# for the kit XOR's zero-comparison case.
#
#   $PYTHON_EXE scripts/klayout_py.py tests/cases/empty_gds.py -rd dst=<gds>
import pya

ly = pya.Layout()
ly.dbu = 0.001
ly.write(dst)
