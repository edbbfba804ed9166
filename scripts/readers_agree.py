"""The Python and Tcl readers of the shared tables read the same (issue 13).

usage: python3 scripts/readers_agree.py [--plant] [LEF...]

  * the layer and rule table: python3 scripts/kitlayers.py dump and
    tclsh tcl/kitrules.tcl dump print the same lines (every kit layer, every
    kit rule value, every value of tech/sehold_values.json);
  * the LEF reader: python3 scripts/lefinfo.py dump LEF and tclsh tcl/lef.tcl
    dump LEF print the same lines for each LEF (default: views/lef/sehold.lef,
    views/lef/sehold_tech.lef and the kit's sg13g2_stdcell.lef).
--plant: the planted case the gate runs: the Tcl reader is handed a copy of
each LEF with the first RECT's first coordinate moved by the limit step
(5 nm), so every LEF pair must FAIL (exit 1).
Prints "ok <what> (<n> lines)" or "FAIL <what>: <first differing line>" per
pair; exit 0 all agree, 1 a difference, 2 a reader failed.
"""
import os
import atexit
import re
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import kitlayers  # noqa: E402
import lefinfo  # noqa: E402


def run(cmd):
    p = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if p.returncode:
        print(f"readers_agree: {' '.join(cmd)}: exit {p.returncode}: {p.stderr.strip()[-300:]}")
        sys.exit(2)
    return p.stdout.splitlines()


def compare(what, py, tcl):
    if py == tcl:
        print(f"ok   {what} ({len(py)} lines)")
        return 0
    for i, (a, b) in enumerate(zip(py + ["<end>"] * len(tcl), tcl + ["<end>"] * len(py))):
        if a != b:
            print(f"FAIL {what}: line {i + 1}: Python '{a}', Tcl '{b}'")
            return 1
    return 1


def planted(lef, tmpdir):
    """A copy of LEF with its first RECT's first number moved by the limit step."""
    text = open(lef).read()
    step = kitlayers.value("limit_step")
    new, n = re.subn(r"(RECT\s+)(-?[0-9.]+)", lambda m: "%s%.3f" % (m.group(1), float(m.group(2)) + step), text, count=1)
    if not n:
        print(f"readers_agree: --plant: no RECT in {lef}")
        sys.exit(2)
    out = os.path.join(tmpdir, os.path.basename(lef))
    open(out, "w").write(new)
    return out


def main(argv):
    plant = "--plant" in argv
    argv = [a for a in argv if a != "--plant"]
    tmpdir = tempfile.mkdtemp(prefix="readers_agree.")
    atexit.register(shutil.rmtree, tmpdir, True)
    lefs = argv or [os.path.join(ROOT, "views", "lef", "sehold.lef"),
                    os.path.join(ROOT, "views", "lef", "sehold_tech.lef"),
                    os.path.join(kitlayers.kit_dir(), "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")]
    bad = 0
    try:
        py = kitlayers.dump()
    except kitlayers.KitTableError as e:
        print(f"readers_agree: {e}")
        return 2
    bad += compare("layers, rules and values: scripts/kitlayers.py = tcl/kitrules.tcl", py,
                   run(["tclsh", os.path.join(ROOT, "tcl", "kitrules.tcl"), "dump"]))
    for lef in lefs:
        try:
            py = lefinfo.dump(lef)
        except lefinfo.LefError as e:
            print(f"readers_agree: {e}")
            return 2
        shown = os.path.relpath(lef, ROOT) if os.path.abspath(lef).startswith(ROOT + os.sep) else lef
        tcl_lef = planted(lef, tmpdir) if plant else lef
        bad += compare(f"{shown}: scripts/lefinfo.py = tcl/lef.tcl{' (planted: Tcl reads a copy 5 nm off)' if plant else ''}", py,
                       run(["tclsh", os.path.join(ROOT, "tcl", "lef.tcl"), "dump", tcl_lef]))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
