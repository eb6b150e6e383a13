"""kit_verdict.py -- read the kit DRC / LVS results of a run; exit 0 only when clean.

    $PYTHON_EXE block/kit_verdict.py drc RUN_DIR GDS_STEM TOPCELL
    $PYTHON_EXE block/kit_verdict.py lvs RUN_DIR GDS_STEM TOPCELL

Why a script of our own: run_drc.py's exit code is the only other DRC signal, and run_lvs.py
exits 0 even when the netlists differ (kit-facts.md).
drc: RUN_DIR/<stem>_<top>_full.lyrdb; a violation is an <item> under the root <items>, its
     rule the <category> text. Clean = the file lists rule categories (the deck ran) and no item.
lvs: the deck log RUN_DIR/<stem>.log must say "Congratulations! Netlists match." and not
     "Netlists don't match"; in RUN_DIR/<stem>.lvsdb every circuit, device, net and pin pair
     must be Match (MatchWithWarning, an ambiguous pairing, fails), the top circuit must be paired and hold devices, and
     there must be no "Port mismatch" log entry (those are not in the Python API).
"""
import collections
import os
import re
import sys
import xml.etree.ElementTree as ET


def drc(run_dir, stem, top):
    path = os.path.join(run_dir, f"{stem}_{top}_full.lyrdb")
    if not os.path.isfile(path):
        print(f"kit_verdict drc: FAIL: no result database {path}")
        return 1
    root = ET.parse(path).getroot()
    rules = root.findall("./categories/category")
    items = root.findall("./items/item")
    per_rule = collections.Counter((i.findtext("category") or "?").strip("'") for i in items)
    for rule, n in sorted(per_rule.items()):
        print(f"kit_verdict drc: {rule}: {n}")
    if not rules:
        print(f"kit_verdict drc: FAIL: {path} lists no rules (the deck did not run)")
        return 1
    verdict = "PASS" if not items else "FAIL"
    print(f"kit_verdict drc: {verdict}: {len(items)} violation(s) over {len(rules)} rules in {path}")
    return 0 if not items else 1


def lvs(run_dir, stem, top):
    import klayout.db as kdb
    log = os.path.join(run_dir, f"{stem}.log")
    lvsdb = os.path.join(run_dir, f"{stem}.lvsdb")
    problems = []
    text = open(log).read() if os.path.isfile(log) else ""
    if "Congratulations! Netlists match." not in text:
        problems.append(f"deck log {log} lacks 'Congratulations! Netlists match.'")
    if "Netlists don't match" in text:
        problems.append(f"deck log {log} says 'Netlists don't match'")
    if not os.path.isfile(lvsdb):
        problems.append(f"no {lvsdb}")
    else:
        raw = open(lvsdb).read()
        for m in re.findall(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)", raw):
            if m.startswith("Port mismatch"):
                problems.append(m.replace("\\'", "'"))
        db = kdb.LayoutVsSchematic()
        db.read(lvsdb)
        xref = db.xref()
        ok = {"Match"}  # MatchWithWarning = an ambiguous pairing: a fail, as for the cells
        counts = collections.Counter()
        top_devices = None
        for cp in xref.each_circuit_pair():
            a, b = cp.first(), cp.second()
            name = (a or b).name
            if str(cp.status()) not in ok:
                problems.append(f"circuit {a.name if a else None} / {b.name if b else None}: {cp.status()}")
            for kind, pairs in (("device", xref.each_device_pair(cp)), ("net", xref.each_net_pair(cp)),
                                ("pin", xref.each_pin_pair(cp))):
                for p in pairs:
                    counts[kind, str(p.status())] += 1
                    if str(p.status()) not in ok:
                        f, s = p.first(), p.second()
                        fn = (f.name() if callable(f.name) else f.name) if f else None
                        sn = (s.name() if callable(s.name) else s.name) if s else None
                        problems.append(f"{name}: {kind} {fn} / {sn}: {p.status()}")
            if a is not None and b is not None and a.name.lower() == top.lower():
                top_devices = sum(1 for _ in a.each_device()) + sum(
                    1 for _ in a.each_subcircuit())
        for (kind, status), n in sorted(counts.items()):
            print(f"kit_verdict lvs: {kind} pairs {status}: {n}")
        if top_devices is None:
            problems.append(f"top circuit {top} not paired")
        elif top_devices == 0:
            problems.append(f"top circuit {top} holds no devices or subcircuits")
    for p in problems[:40]:
        print(f"kit_verdict lvs: {p}")
    verdict = "PASS" if not problems else "FAIL"
    print(f"kit_verdict lvs: {verdict}: {len(problems)} problem(s); {log}, {lvsdb}")
    sys.stdout.flush()
    # Leave without the interpreter's exit: tearing down xref objects crashed it (kit-facts.md).
    os._exit(0 if not problems else 1)


if __name__ == "__main__":
    if len(sys.argv) != 5 or sys.argv[1] not in ("drc", "lvs"):
        print(__doc__)
        sys.exit(2)
    sys.exit((drc if sys.argv[1] == "drc" else lvs)(*sys.argv[2:]))
