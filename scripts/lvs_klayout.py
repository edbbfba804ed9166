#!/opt/eda/bin/python
"""LVS with the kit's KLayout deck (run_lvs.py), judged from its log and lvsdb.

run_lvs.py exits 0 on a mismatch, so this wrapper reads the result itself:
PASS needs both "Congratulations! Netlists match." and "Outcome ... PASS" in
the log and a cross-reference in the lvsdb where every circuit, net, device
and pin pair has status Match. Any other outcome fails, with the mismatched
nets/devices listed.

Cells without devices (fill, tap): the kit deck purges empty circuits and so
cannot compare them alone. They are checked in a harness (scripts/lvs_harness.py):
REF | CELL | REF abutted, with only the cell's VDD/VSS labels kept, against
two reference inverters on one VDD/VSS.

usage:
  lvs_klayout.py CELL                       # build/gds/CELL.gds vs build/cdl/CELL.cdl
  lvs_klayout.py --layout=X.gds --netlist=X.cdl --topcell=TOP [--run_dir=DIR]
  ... --expect-mismatch                     # pass only if a mismatch is reported
Exit: 0 pass, 1 check failed, 2 bad input / tool error.
"""
import argparse, os, re, shutil, subprocess, sys, time

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)


def kit_require(tool):
    """Exit 2, naming each missing file, unless the kit files TOOL uses exist (table: tcl/kit.tcl)."""
    if subprocess.call(["tclsh", os.path.join(REPO, "tcl", "kit.tcl"), "require", tool]) != 0:
        sys.exit(2)


def run_lvs_py():
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")


def die(msg, code=2):
    print("lvs_klayout: ERROR: %s" % msg)
    sys.exit(code)


def cdl_subckt(path, name):
    """Return (ports, device lines) of subckt NAME in a CDL/SPICE file."""
    if not os.path.isfile(path):
        die("netlist not found: %s" % path)
    lines, cur = [], None
    for raw in open(path):
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    ports, devs, inside = None, [], False
    for s in lines:
        w = s.split()
        if not w or s.startswith("*"):
            continue
        if w[0].upper() == ".SUBCKT" and len(w) > 1 and w[1].lower() == name.lower():
            ports, inside = [p for p in w[2:] if "=" not in p], True
            continue
        if inside and w[0].upper().startswith(".ENDS"):
            inside = False
            continue
        if inside and w[0][0].upper() in "MXRCDQLJ":
            devs.append(s)
    if ports is None:
        die("subckt %s not found in %s" % (name, path))
    return ports, devs


def report_xref(lvsdb):
    """Print non-matching pairs from the lvsdb; return (n_bad, n_pairs)."""
    try:
        import klayout.db as db
    except ImportError:
        print("  (klayout.db not importable: no xref detail)")
        return None, 0
    l = db.LayoutVsSchematic()
    l.read(lvsdb)
    x = l.xref()
    if x is None:
        print("  lvsdb has no cross-reference")
        return None, 0
    M = db.NetlistCrossReference.Match
    bad, n = 0, 0

    def nm(o):
        return o.expanded_name() if o is not None else "(missing)"
    for cp in x.each_circuit_pair():
        n += 1
        c1, c2 = cp.first(), cp.second()
        if cp.status() != M:
            bad += 1
            print("  circuit: layout %s  schematic %s  status %s" % (
                c1.name if c1 else "(missing)", c2.name if c2 else "(missing)", cp.status()))
        for kind, it in (("net", x.each_net_pair), ("device", x.each_device_pair),
                         ("pin", x.each_pin_pair), ("subcircuit", x.each_subcircuit_pair)):
            for p in it(cp):
                n += 1
                if p.status() != M:
                    bad += 1
                    print("  %s mismatch: layout %s  schematic %s  status %s" % (
                        kind, nm(p.first()), nm(p.second()), p.status()))
    return bad, n


def run(layout, netlist, top, run_dir, keep=False):
    """Run the kit deck; return (verdict, detail)."""
    if os.path.isdir(run_dir):
        shutil.rmtree(run_dir)
    os.makedirs(run_dir)
    log = os.path.join(run_dir, "run_lvs.out")
    cmd = [sys.executable, run_lvs_py(), "--layout=" + os.path.abspath(layout),
           "--netlist=" + os.path.abspath(netlist), "--topcell=" + top,
           "--run_dir=" + os.path.abspath(run_dir)]
    print("+ " + " ".join(cmd))
    t0 = time.time()
    with open(log, "w") as f:
        rc = subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT)
    text = open(log).read()
    print("run_lvs.py exit %d in %.1f s; log %s" % (rc, time.time() - t0, log))
    matched = "Congratulations! Netlists match." in text and \
        re.search(r"Outcome\s*\|\s*Comparison mode: PASS", text) is not None
    mism = "Netlists don't match" in text and \
        re.search(r"Outcome\s*\|\s*Comparison mode: FAIL", text) is not None
    for l in text.splitlines():
        if re.search(r"Congratulations|Netlists don't match|\| Outcome|\| Status|ERROR", l):
            print("  log: " + l.strip()[:160])
    lvsdb = os.path.join(run_dir, top + ".lvsdb")
    if not os.path.isfile(lvsdb):
        import glob
        found = glob.glob(os.path.join(run_dir, "*.lvsdb"))
        lvsdb = found[0] if len(found) == 1 else lvsdb
    bad, n = (None, 0)
    if os.path.isfile(lvsdb):
        bad, n = report_xref(lvsdb)
        print("  lvsdb xref: %s pairs, %s not matching" % (n, bad))
    else:
        print("  no lvsdb written")
    if matched and not mism and bad == 0 and n > 0:
        return "match"
    if mism and not matched:
        return "mismatch"
    return "error"


def main():
    kit_require("lvs_klayout")
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell", nargs="?")
    ap.add_argument("--layout")
    ap.add_argument("--netlist")
    ap.add_argument("--topcell")
    ap.add_argument("--run_dir")
    ap.add_argument("--expect-mismatch", action="store_true",
                    help="pass only if the deck reports a mismatch (mutation tests)")
    ap.add_argument("--ref", default="sehold_inv_x1", help="reference cell for the harness of device-less cells")
    a = ap.parse_args()
    top = a.topcell or a.cell
    if not top:
        die("give CELL or --topcell")
    layout = a.layout or os.path.join(REPO, "build/gds/%s.gds" % top)
    netlist = a.netlist or os.path.join(REPO, "build/cdl/%s.cdl" % top)
    run_dir = a.run_dir or os.path.join(REPO, "build/lvs/klayout/%s" % top)
    if not os.path.isfile(layout):
        die("layout not found: %s" % layout)
    ports, devs = cdl_subckt(netlist, top)
    print("cell %s: schematic ports %s, %d devices" % (top, " ".join(ports), len(devs)))
    if not devs:
        # device-less: compare in the harness
        if sorted(ports) != ["VDD", "VSS"]:
            die("device-less cell %s must have exactly ports VDD VSS, schematic has %s" % (top, ports), 1)
        ref_gds = os.path.join(REPO, "build/gds/%s.gds" % a.ref)
        ref_cdl = os.path.join(REPO, "cdl/%s.cdl" % a.ref)
        hg = os.path.join(run_dir + "_harness", "h.gds")
        hc = os.path.join(run_dir + "_harness", "h.cdl")
        os.makedirs(os.path.dirname(hg), exist_ok=True)
        r = subprocess.call([sys.executable, os.path.join(HERE, "lvs_harness.py"),
                             layout, top, ref_gds, a.ref, ref_cdl, hg, hc])
        if r != 0:
            die("harness build failed for %s" % top)
        print("no devices in %s: comparing harness %s | %s | %s" % (top, a.ref, top, a.ref))
        layout, netlist, top = hg, hc, top + "_harness"
    v = run(layout, netlist, top, run_dir)
    if a.expect_mismatch:
        if v == "mismatch":
            print("PASS: mismatch reported, as expected")
            return 0
        print("FAIL: expected a mismatch, got: %s" % v)
        return 1
    if v == "match":
        print("PASS: %s netlists match (kit KLayout LVS)" % top)
        return 0
    print("FAIL: %s KLayout LVS: %s" % (top, "netlists do not match" if v == "mismatch" else "no clear verdict / tool error"))
    return 1


if __name__ == "__main__":
    sys.exit(main())
