# lvsdb_check.py -- KLayout: read the kit LVS cross-reference and judge it strictly.
#
#   $PYTHON_EXE scripts/klayout_py.py scripts/lvsdb_check.py -rd lvsdb=<file.lvsdb> -rd cell=<top> -rd report=<txt>
#
# run_lvs.py exits 0 even when the netlists differ, and its verdict ignores a net paired only
# ambiguously. Here the cell passes only when its circuit pair matches, every device and every
# net is paired with status Match (MatchWithWarning = ambiguous is a fail), every pin is paired,
# and the file logs no port mismatch. Writes a short report; exit code 0 pass, 1 fail.
import os
import re
import pya

out = []
fails = []
OK = pya.NetlistCrossReference.Match
names = {
    pya.NetlistCrossReference.Match: "Match",
    pya.NetlistCrossReference.MatchWithWarning: "MatchWithWarning (ambiguous)",
    pya.NetlistCrossReference.Mismatch: "Mismatch",
    pya.NetlistCrossReference.NoMatch: "NoMatch",
    pya.NetlistCrossReference.Skipped: "Skipped",
    pya.NetlistCrossReference.None_: "None",
}

def name_of(obj):
    if obj is None:
        return "(none)"
    try:
        return obj.expanded_name()
    except Exception:
        return obj.name

lvs = pya.LayoutVsSchematic()
lvs.read(lvsdb)
xref = lvs.xref()
found = False
counts = {"devices": 0, "nets": 0, "pins": 0}
classes = {}
for cp in xref.each_circuit_pair():
    a, b = cp.first(), cp.second()
    cname = (a or b).name
    if cname.lower() != cell.lower():
        continue
    found = True
    out.append("circuit %s: %s" % (cname, names.get(cp.status(), cp.status())))
    if cp.status() != OK:
        fails.append("circuit %s not matched (%s)" % (cname, names.get(cp.status(), cp.status())))
    for kind, pairs in (("devices", xref.each_device_pair(cp)),
                        ("nets", xref.each_net_pair(cp)),
                        ("pins", xref.each_pin_pair(cp))):
        for p in pairs:
            counts[kind] += 1
            if kind == "devices":
                d = p.first() or p.second()
                classes[d.device_class().name] = classes.get(d.device_class().name, 0) + 1
            if p.status() != OK:
                fails.append("%s %s <-> %s: %s" % (kind[:-1], name_of(p.first()), name_of(p.second()),
                                                   names.get(p.status(), p.status())))
if not found:
    fails.append("no circuit pair for %s in %s" % (cell, lvsdb))

# Port-mismatch log entries are not in the Python API: read them from the file text.
text = open(lvsdb).read()
for m in re.finditer(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)", text):
    fails.append("log: " + m.group(1).replace("\\'", "'"))

out.append("paired: %d devices, %d nets, %d pins" % (counts["devices"], counts["nets"], counts["pins"]))
out.append("device pairs by class: %s" % ", ".join("%s %d" % kv for kv in sorted(classes.items())))
out += ["FAIL " + f for f in fails]
out.append("kit LVS cross-reference: %s" % ("PASS" if not fails else "FAIL (%d)" % len(fails)))
with open(report, "w") as f:
    f.write("\n".join(out) + "\n")
print("\n".join(out))
# Leave without tearing down the cross-reference objects (a crash at exit was seen).
os._exit(0 if not fails else 1)
