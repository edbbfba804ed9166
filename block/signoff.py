"""Kit KLayout DRC and LVS on the merged block GDS, judged from their result
files, not from the exit code.

usage:
  python signoff.py drc GDS TOP RUN_DIR [MP]
      run_drc.py --no_density (--mp MP); pass only with no marker in any
      .lyrdb and a 'Passed' summary.
  python signoff.py lvs GDS TOP NETLIST RUN_DIR
      run_lvs.py --run_mode=deep; pass only when the log says the netlists
      match and nothing says they don't (run_lvs.py can exit 0 on a mismatch).
  python signoff.py lvs-mutate IN.cdl OUT.cdl
      write a copy of a block CDL with the outputs of two different
      instances swapped (for proving the LVS check fails).
"""
import glob
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import manifest  # noqa: E402  (the cell manifest: which cells are inverters and buffers)

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech")


def run(cmd, log):
    with open(log, "w") as fh:
        return subprocess.call(cmd, stdout=fh, stderr=subprocess.STDOUT)


def drc(gds, top, run_dir, mp="2"):
    if not os.path.isfile(gds):
        sys.exit("signoff drc: no layout %s" % gds)
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    log = os.path.join(run_dir, "console.log")
    rc = run([sys.executable, os.path.join(KIT, "drc/run_drc.py"), "--path=" + gds,
              "--topcell=" + top, "--run_dir=" + run_dir, "--no_density", "--mp=" + mp], log)
    dbs = glob.glob(os.path.join(run_dir, "*.lyrdb"))
    if not dbs:
        sys.exit("signoff drc: run_drc.py (rc %d) wrote no .lyrdb; see %s" % (rc, log))
    counts, first = {}, {}
    for path in dbs:
        for it in ET.parse(path).getroot().iter("item"):
            cat = (it.findtext("category") or "").strip().strip("'")
            counts[cat] = counts.get(cat, 0) + 1
            if cat not in first:
                v = it.find("values")
                first[cat] = (v[0].text if v is not None and len(v) else "")[:90]
    for cat in sorted(counts):
        print("  %s: %d  e.g. %s" % (cat, counts[cat], first[cat]))
    total = sum(counts.values())
    text = open(log).read()
    passed = "DRC Check Passed" in text
    print("DRC %s: %d violations in %d rules (run_drc rc %d)" % (top, total, len(counts), rc))
    with open(os.path.join(run_dir, "summary.txt"), "w") as fh:
        fh.write("drc_violations %d\n" % total)
    if total or rc or not passed:
        sys.exit("signoff drc: FAIL: %d violations (%s); markers in %s" % (total, ", ".join(sorted(counts)), run_dir))
    print("signoff drc: PASS")


def lvs(gds, top, netlist, run_dir):
    for f in (gds, netlist):
        if not os.path.isfile(f):
            sys.exit("signoff lvs: no such file %s" % f)
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    log = os.path.join(run_dir, "console.log")
    rc = run([sys.executable, os.path.join(KIT, "lvs/run_lvs.py"), "--layout=" + gds,
              "--netlist=" + netlist, "--topcell=" + top, "--run_dir=" + run_dir,
              "--run_mode=deep"], log)
    text = open(log).read()
    deck_log = os.path.join(run_dir, top + ".log")
    if os.path.isfile(deck_log):
        text += open(deck_log).read()
    match = "Congratulations! Netlists match." in text
    mismatch = re.search(r"Netlists don't match|netlists do not match|ERROR", text)
    ext = os.path.join(run_dir, top + "_extracted.cir")
    n_ext = 0
    if os.path.isfile(ext):
        n_ext = sum(1 for l in open(ext) if l.startswith("X"))
    print("LVS %s: run_lvs rc %d, match=%s, mismatch/error line=%s, %d cell instances extracted"
          % (top, rc, match, bool(mismatch), n_ext))
    with open(os.path.join(run_dir, "summary.txt"), "w") as fh:
        fh.write("lvs_match %s\nlvs_extracted_instances %d\n" % ("yes" if match and not mismatch else "no", n_ext))
    if rc or not match or mismatch:
        if mismatch:
            print("  first problem line: " + text[mismatch.start():].split("\n")[0])
        sys.exit("signoff lvs: FAIL: layout and netlist do not match; see %s and %s.lvsdb" % (log, os.path.join(run_dir, top)))
    print("signoff lvs: PASS")


def lvs_mutate(src, dst):
    lines = open(src).read().split("\n")
    comb = manifest.cells(kind="comb")
    inst = [re.match(r"^X\S+ \S+ \S+ VDD VSS (\S+)", l) for l in lines]
    xs = [i for i, m in enumerate(inst) if m and m.group(1) in comb]
    if len(xs) < 2:
        sys.exit("signoff lvs-mutate: fewer than two inv/buf instances in %s" % src)
    a, b = lines[xs[0]].split(), lines[xs[1]].split()
    a[2], b[2] = b[2], a[2]
    lines[xs[0]], lines[xs[1]] = " ".join(a), " ".join(b)
    open(dst, "w").write("\n".join(lines))
    print("signoff lvs-mutate: swapped the outputs of %s and %s -> %s" % (a[0], b[0], dst))


def main(a):
    if a and a[0] in ("drc", "lvs"):
        # the kit deck must be there (table: tcl/kit.tcl); exit 2 names what is missing
        kit = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tcl", "kit.tcl")
        if subprocess.call(["tclsh", kit, "require", "drc" if a[0] == "drc" else "lvs_klayout"]) != 0:
            sys.exit(2)
    if len(a) >= 4 and a[0] == "drc":
        drc(*a[1:])
    elif len(a) == 5 and a[0] == "lvs":
        lvs(*a[1:])
    elif len(a) == 3 and a[0] == "lvs-mutate":
        lvs_mutate(*a[1:])
    else:
        sys.exit(__doc__)


main(sys.argv[1:])
