# klayout_py.py -- run one of the project's KLayout Python scripts in Python with the klayout module.
#
#   $PYTHON_EXE scripts/klayout_py.py SCRIPT [-rd NAME=VALUE ...]
#
# The scripts are KLayout macros (they would run as `klayout -b -r SCRIPT -rd NAME=VALUE ...`): pya
# in scope and each -rd a global. This gives them the same, from the klayout module of $PYTHON_EXE
# (the one the kit's run_drc.py and run_lvs.py import): the same database API (Layout, Region,
# LayoutVsSchematic, ...) without the KLayout application, whose start alone costs about 2 s of
# CPU a call (0.25 s here).
# The kit's decks (Ruby) and the own DRC deck still run in the klayout binary.
import sys

import pya

if len(sys.argv) < 2:
    sys.exit("usage: klayout_py.py SCRIPT [-rd NAME=VALUE ...]")
script, rest = sys.argv[1], sys.argv[2:]
env = {"__name__": "__main__", "__file__": script, "pya": pya}
while rest:
    if rest[0] != "-rd" or len(rest) < 2 or "=" not in rest[1]:
        sys.exit("klayout_py.py: expected -rd NAME=VALUE, got %r" % " ".join(rest[:2]))
    name, _, value = rest[1].partition("=")
    env[name] = value
    rest = rest[2:]
sys.argv = [script]
with open(script) as f:
    code = compile(f.read(), script, "exec")
exec(code, env)
