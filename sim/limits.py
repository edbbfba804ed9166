#!/usr/bin/env python3
"""Just past every limit of sim/run_sim.py's non-logic judges (issue 12).

usage: sim/limits.py tie|leak [--corners tt,ss]

Each case is a copy of the extracted netlist made at test time under
build/sim/limits/<kind>/, run through sim/run_sim.py unchanged (same deck,
same judge), and must come out as planned:
  just past the limit  -> run_sim exit 1 and its FAIL line for that quantity
                          (exit 2, a tool error, or another FAIL line does not count)
  just inside          -> run_sim exit 0 (PASS)
The limits are run_sim.py's own constants (imported, never retyped):
  tie  : TIE_HI / TIE_LO. The extracted tie cell gets an ideal voltage source
         from its rail to Y (tiehi: VDD->Y, tielo: Y->VSS) of exactly
         f * VDD, f = distance limit * (1 +- TIE_STEP): 2.1 % past, 1.9 % inside
         for the 2 % limit, tie-high and tie-low, every corner of run_sim.
  leak : LEAK_MAX. The extracted fill/tap cell gets an ideal current source
         between its rails of LEAK_MAX * (1 +- LEAK_STEP) (1.1 nA past,
         0.9 nA inside), drawn VDD->VSS and also VSS->VDD (the judge is |I(VDD)|).
The simulated value (ngspice's RESULT line in the case's ngspice.log) is
printed beside the intended one and must sit on it (else the case is void: exit 2).
Exit 0 all cases as planned, 1 a case not as planned, 2 tool error.
"""
import os, re, subprocess, sys

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import run_sim  # noqa: E402  (the judge's constants)

REPO = run_sim.REPO
TIE_STEP = 0.05   # just past / inside: the tie limit (2 % of VDD) times 1 +- 0.05 -> 2.1 % / 1.9 %
LEAK_STEP = 0.10  # the supply current limit (1 nA) times 1 +- 0.10 -> 1.1 nA / 0.9 nA
LAND_TIE = 1e-5   # the simulated level must sit within 1e-5 VDD of the intended one (ngspice prints 6 digits)
LAND_LEAK = 1e-4  # and the current within 0.01 % of the intended one
TIE_CELLS = {"sehold_tiehi": "1", "sehold_tielo": "0"}
LEAK_CELLS = ("sehold_fill_1", "sehold_fill_2", "sehold_fill_4", "sehold_tap")


class Void(Exception):
    pass


def plant(src, dst, cell, line):
    """Copy the extracted netlist src to dst with `line` added inside subckt cell."""
    if not os.path.isfile(src):
        raise Void("extracted netlist not found: %s (run make first)" % src)
    out, n = [], 0
    for s in open(src).read().split("\n"):
        out.append(s)
        w = s.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            out.append(line)
            n += 1
    if n != 1:
        raise Void("found %d .subckt %s lines in %s" % (n, cell, src))
    with open(dst, "w") as f:
        f.write("\n".join(out))


def run_case(name, cell, corner, pex, outdir):
    r = subprocess.run([sys.executable, os.path.join(HERE, "run_sim.py"), cell, corner,
                        "--pex", pex, "--out", outdir], capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(outdir + ".log", "w") as f:
        f.write(log)
    res = {}
    lp = os.path.join(outdir, "ngspice.log")
    if os.path.isfile(lp):
        for l in open(lp):
            m = re.match(r"^RESULT (\S+) (\S+)", l.strip())
            if m:
                try:
                    res[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
    return r.returncode, log, res


def judge(name, rc, log, want_fail, reason_re):
    """As planned? want_fail: exit 1, exactly one FAIL line of the quantity + the summary FAIL."""
    fails = [l for l in log.splitlines() if l.startswith("FAIL")]
    if want_fail:
        hit = [l for l in fails if re.match(reason_re, l)]
        other = [l for l in fails if l not in hit and not l.startswith("FAIL: ")]
        if rc == 1 and len(hit) == 1 and not other:
            return True, "caught: " + hit[0]
        return False, "NOT caught as planned: run_sim exit %d (want 1), FAIL lines %s" % (rc, fails)
    if rc == 0 and not fails and re.search(r"^PASS", log, re.M):
        return True, "passes: " + [l for l in log.splitlines() if l.startswith("PASS")][0]
    return False, "does NOT pass: run_sim exit %d, FAIL lines %s" % (rc, fails)


def tie_cases(work, corners):
    rows = []
    for cell, val in sorted(TIE_CELLS.items()):
        limit = (1.0 - run_sim.TIE_HI) if val == "1" else run_sim.TIE_LO  # distance from the rail, fraction of VDD
        pex = os.path.join(REPO, "build/spice/%s.pex.spice" % cell)
        for corner in corners:
            vdd = run_sim.CORNERS[corner][1]
            for kind, k in (("past", 1 + TIE_STEP), ("inside", 1 - TIE_STEP)):
                f = limit * k
                d = f * vdd
                name = "%s_%s_%s" % (cell, corner, kind)
                src = "VPLANT VDD Y %.12g" % d if val == "1" else "VPLANT Y VSS %.12g" % d
                dst = os.path.join(work, name + ".pex.spice")
                plant(pex, dst, cell, "* planted: Y %.3f %% of VDD from its rail\n%s" % (f * 100, src))
                rc, log, res = run_case(name, cell, corner, dst, os.path.join(work, name))
                if rc == 2 or "s_y_0" not in res:
                    raise Void("%s: run_sim exit %d, no simulated Y level:\n%s" % (name, rc, log[-2000:]))
                y = res["s_y_0"]
                got = (vdd - y) / vdd if val == "1" else y / vdd
                if abs(got - f) > LAND_TIE:
                    raise Void("%s: simulated Y = %.6g V is %.5f %% of VDD from the rail, planted %.5f %%" % (name, y, got * 100, f * 100))
                # run_sim's tie FAIL line: "FAIL vector 0 in -=-: Y = <V> V -> X, Verilog <val>"
                ok, why = judge(name, rc, log, kind == "past",
                                r"^FAIL vector 0 in -=-: Y = [0-9.]+ V -> X, Verilog %s$" % val)
                print("%s %-26s Y = %.6g V = %.3f %% of VDD (%.2f V) from %s (limit %.1f %%, planted %.3f %%): %s" % (
                    "ok  " if ok else "FAIL", name, y, got * 100, vdd, "VDD" if val == "1" else "VSS",
                    limit * 100, f * 100, why))
                rows.append(ok)
    return rows


def leak_cases(work, corners):
    rows = []
    for cell in LEAK_CELLS:
        pex = os.path.join(REPO, "build/spice/%s.pex.spice" % cell)
        for corner in corners:
            for kind, k in (("past", 1 + LEAK_STEP), ("inside", 1 - LEAK_STEP)):
                i = run_sim.LEAK_MAX * k
                for way, (a, b) in (("vdd2vss", ("VDD", "VSS")), ("vss2vdd", ("VSS", "VDD"))):
                    name = "%s_%s_%s_%s" % (cell, corner, kind, way)
                    dst = os.path.join(work, name + ".pex.spice")
                    plant(pex, dst, cell, "* planted: %.3f nA %s->%s\nIPLANT %s %s %.12g" % (i * 1e9, a, b, a, b, i))
                    rc, log, res = run_case(name, cell, corner, dst, os.path.join(work, name))
                    if rc == 2 or "IVDD" not in res:
                        raise Void("%s: run_sim exit %d, no simulated I(VDD):\n%s" % (name, rc, log[-2000:]))
                    got = res["IVDD"]
                    if abs(abs(got) - i) > LAND_LEAK * i:
                        raise Void("%s: simulated I(VDD) = %.6g A, planted %.6g A" % (name, got, i))
                    # run_sim's leak FAIL line: "FAIL I(VDD) = <A> A at <V> V (bound <A> A)"
                    ok, why = judge(name, rc, log, kind == "past", r"^FAIL I\(VDD\) = \S+ A at ")
                    print("%s %-36s I(VDD) = %+.4g nA (limit %.3g nA, planted %.3f nA %s->%s): %s" % (
                        "ok  " if ok else "FAIL", name, got * 1e9, run_sim.LEAK_MAX * 1e9, i * 1e9, a, b, why))
                    rows.append(ok)
    return rows


def main(argv):
    if len(argv) < 1 or argv[0] not in ("tie", "leak"):
        print(__doc__)
        return 2
    corners = list(run_sim.CORNERS)
    if len(argv) == 3 and argv[1] == "--corners":
        corners = argv[2].split(",")
        bad = [c for c in corners if c not in run_sim.CORNERS]
        if bad:
            print("limits: ERROR: unknown corner(s) %s (run_sim has %s)" % (bad, list(run_sim.CORNERS)))
            return 2
    elif len(argv) != 1:
        print(__doc__)
        return 2
    work = os.path.join(REPO, "build/sim/limits", argv[0])
    if os.path.isdir(work):
        subprocess.run(["rm", "-rf", work])
    os.makedirs(work)
    print("run_sim.py limits: TIE_HI %g, TIE_LO %g (fraction of VDD), LEAK_MAX %g A; corners %s" % (
        run_sim.TIE_HI, run_sim.TIE_LO, run_sim.LEAK_MAX, ", ".join(corners)))
    rows = tie_cases(work, corners) if argv[0] == "tie" else leak_cases(work, corners)
    nbad = rows.count(False)
    print("%s: %d of %d %s limit cases as planned (past the limit caught, inside passes); copies in %s" % (
        "PASS" if not nbad else "FAIL", len(rows) - nbad, len(rows), argv[0], os.path.relpath(work, REPO)))
    return 0 if not nbad else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (Void, run_sim.Bad) as e:
        print("limits: ERROR (case void, not a result): %s" % e)
        sys.exit(2)
