#!/usr/bin/env python3
"""Just past every limit of sim/run_sim.py's judges (issue 12).

usage: sim/limits.py tie|leak|logic [--corners tt,ss]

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
  logic: HI / LO, the logic levels of the logic cells (an output between them
         is X and fails). The extracted cell's output net is renamed to an
         internal net and the port driven by an ideal source
         Y = VSS + lo*V(VDD,VSS) + (hi-lo)*V(internal,VSS): the function is kept
         and the rails map to lo*VDD and hi*VDD. Planted high level
         hi = 1 - (1-HI)*(1 +- LOGIC_STEP) (0.89 past, 0.91 inside, lo = 0) and
         low level lo = LO*(1 +- LOGIC_STEP) (0.11 past, 0.09 inside, hi = 1);
         inverter and buffer, every corner. Past: every sample where the model
         wants the planted level is X (its FAIL line names the vector, the
         output and its level), every other sample passes.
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
LOGIC_STEP = 0.10  # a logic level's distance from its rail (0.1 VDD) times 1 +- 0.10 -> 0.89 / 0.91, 0.11 / 0.09 VDD
LAND_TIE = 1e-5   # the simulated level must sit within 1e-5 VDD of the intended one (ngspice prints 6 digits)
LAND_LEAK = 1e-4  # and the current within 0.01 % of the intended one
TIE_CELLS = {"sehold_tiehi": "1", "sehold_tielo": "0"}
LEAK_CELLS = ("sehold_fill_1", "sehold_fill_2", "sehold_fill_4", "sehold_tap")
LOGIC_CELLS = ("sehold_inv_x1", "sehold_buf_x2")
LAND_LOGIC = 1e-5  # a planted sample must sit within 1e-5 VDD of the intended level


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
    lp = os.path.join(outdir, "ngspice.log")
    res = run_sim.results(open(lp).read()) if os.path.isfile(lp) else {}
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


def plant_output(src, dst, cell, outs, lo, hi):
    """Copy src to dst with each output port P of cell renamed inside the subckt to the
    internal net P_core and P driven by an ideal source mapping VSS..VDD on P_core to
    lo..hi (fractions of VDD)."""
    if not os.path.isfile(src):
        raise Void("extracted netlist not found: %s (run make first)" % src)
    out, n, inside, renamed = [], 0, False, dict((p, 0) for p in outs)
    text = open(src).read()
    for p in outs:
        if re.search(r"(^|\s)%s_core(\s|$)" % re.escape(p), text):
            raise Void("%s: net %s_core already exists" % (src, p))
    for s in run_sim.logical_lines(src):
        w = s.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            n += 1
            inside = True
            miss = [p for p in outs if p not in w[2:]]
            if miss:
                raise Void("%s: outputs %s are not ports of .subckt %s" % (src, miss, cell))
            out.append(s)
            for p in outs:
                core = p + "_core"
                out.append("* planted: %s = ideal source of %s_core, rails mapped to %.6g and %.6g VDD" % (p, p, lo, hi))
                out.append("BPLANT_%s %s VSS V = %.12g*V(VDD,VSS) + %.12g*V(%s,VSS)" % (p, p, lo, hi - lo, core))
            continue
        if inside and w and w[0].lower().startswith(".ends"):
            inside = False
        elif inside and w and not w[0].startswith("*"):
            # element line: rename the output net (parameters carry '=' and never match)
            for k, tok in enumerate(w):
                if tok in renamed:
                    w[k] = tok + "_core"
                    renamed[tok] += 1
            s = " ".join(w)
        out.append(s)
    if n != 1:
        raise Void("found %d .subckt %s lines in %s" % (n, cell, src))
    if not all(renamed.values()):
        raise Void("%s: output net(s) %s not found in the body of %s" % (src, [p for p in outs if not renamed[p]], cell))
    with open(dst, "w") as f:
        f.write("\n".join(out) + "\n")


# run_sim's logic sample line: "ok   vector 0 in A=0: Y = 1.2000 V -> 1, Verilog 1"
SAMPLE_RE = re.compile(r"^(ok  |FAIL) vector (\d+) in \S+=\S+: (\S+) = (\S+) V -> ([01X]), Verilog ([01])$")


def logic_cases(work, corners):
    rows = []
    for cell in LOGIC_CELLS:
        pex = os.path.join(REPO, "build/spice/%s.pex.spice" % cell)
        cdl = os.path.join(REPO, "build/cdl/%s.cdl" % cell)
        _, info, _ = run_sim.subckt(cdl, cell)
        outs = [p for p in info if info[p] == "O"]
        if not outs or not any(info[p] == "I" for p in info):
            raise Void("%s: not a logic cell (pins %s)" % (cell, info))
        for corner in corners:
            vdd = run_sim.CORNERS[corner][1]
            for level in ("1", "0"):
                for kind, k in (("past", 1 + LOGIC_STEP), ("inside", 1 - LOGIC_STEP)):
                    if level == "1":
                        f = 1.0 - (1.0 - run_sim.HI) * k   # planted high level, fraction of VDD
                        lo, hi, limit = 0.0, f, run_sim.HI
                    else:
                        f = run_sim.LO * k                 # planted low level
                        lo, hi, limit = f, 1.0, run_sim.LO
                    name = "%s_%s_%s_%s" % (cell, corner, "high" if level == "1" else "low", kind)
                    dst = os.path.join(work, name + ".pex.spice")
                    plant_output(pex, dst, cell, outs, lo, hi)
                    rc, log, res = run_case(name, cell, corner, dst, os.path.join(work, name))
                    if rc == 2:
                        raise Void("%s: run_sim exit 2:\n%s" % (name, log[-2000:]))
                    samples = [SAMPLE_RE.match(l) for l in log.splitlines()]
                    samples = [m for m in samples if m]
                    planted = [m for m in samples if m.group(6) == level]
                    if not planted or len(samples) != len(res) - sum(1 for r in res if r.startswith("i_")):
                        raise Void("%s: run_sim sample lines %d, ngspice output samples %d, at the planted level %d" % (
                            name, len(samples), len(res), len(planted)))
                    levels = []
                    for m in planted:
                        y = res["s_%s_%s" % (m.group(3).lower(), m.group(2))]
                        if abs(y / vdd - f) > LAND_LOGIC:
                            raise Void("%s: vector %s: simulated %s = %.6g V = %.6f VDD, planted %.6f VDD" % (
                                name, m.group(2), m.group(3), y, y / vdd, f))
                        levels.append(y)
                    fails = [l for l in log.splitlines() if l.startswith("FAIL")]
                    if kind == "past":
                        # caught: exactly the samples at the planted level fail, as X, and the summary
                        summ = [l for l in fails if re.match(r"^FAIL: %s at %s: \d+ samples vs Verilog" % (cell, corner), l)]
                        want = ["FAIL vector %s in" % m.group(2) for m in planted]
                        hit = [l for l in fails if SAMPLE_RE.match(l) and SAMPLE_RE.match(l).group(6) == level
                               and SAMPLE_RE.match(l).group(5) == "X"]
                        other = [l for l in fails if l not in hit and l not in summ]
                        ok = rc == 1 and len(summ) == 1 and not other and len(hit) == len(planted) and \
                            all(any(h.startswith(w) for h in hit) for w in want)
                        why = ("caught: %d sample(s) X, e.g. %s" % (len(hit), hit[0]) if ok else
                               "NOT caught as planned: run_sim exit %d (want 1), FAIL lines %s" % (rc, fails))
                    else:
                        ok, why = judge(name, rc, log, False, None)
                    print("%s %-30s %s level %s = %s V = %s VDD (%.2f V; limit %s %.2f, planted %.4f): %s" % (
                        "ok  " if ok else "FAIL", name, "high" if level == "1" else "low", outs[0] if len(outs) == 1 else outs,
                        "/".join("%.6g" % y for y in levels), "/".join("%.6f" % (y / vdd) for y in levels), vdd,
                        ">=" if level == "1" else "<=", limit, f, why))
                    rows.append(ok)
    return rows


def main(argv):
    if len(argv) < 1 or argv[0] not in ("tie", "leak", "logic"):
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
    print("run_sim.py limits: TIE_HI %g, TIE_LO %g, HI %g, LO %g (fraction of VDD), LEAK_MAX %g A; corners %s" % (
        run_sim.TIE_HI, run_sim.TIE_LO, run_sim.HI, run_sim.LO, run_sim.LEAK_MAX, ", ".join(corners)))
    rows = {"tie": tie_cases, "leak": leak_cases, "logic": logic_cases}[argv[0]](work, corners)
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
