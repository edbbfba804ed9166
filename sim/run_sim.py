#!/usr/bin/env python3
"""Simulation gate: ngspice on the Magic C-extracted netlist vs the Verilog model.

usage: sim/run_sim.py CELL CORNER [--pex FILE] [--verilog FILE] [--cdl FILE] [--out DIR]
       CORNER: tt (mos_tt, 1.20 V, 27 C) or ss (mos_ss, 1.08 V, 125 C)
Exit 0 pass, 1 check failed, 2 bad input / tool error.

Logic cells (inputs and outputs in the CDL *.PININFO):
  - expected outputs: the cell's module in views/verilog/sehold.v, run in
    Icarus Verilog (iverilog -g2012) over every input vector; never a table.
  - netlist: build/spice/CELL.pex.spice (Magic C extraction), copied into the
    run directory with pre_layout=0 added to every sg13_lv_nmos/pmos call (the
    model's pre_layout=1 default would add estimated parasitics a second time).
  - stimulus: the vectors in binary order, then the first vector again (every
    input toggles both ways), one every PERIOD (2 ns). Each input is a PWL
    with a 20 ps ramp driving an extracted sehold_inv_x1, whose output (a real
    inverter slew) drives the cell input; the PWL carries the inverted value.
  - load: each output drives 4 x drive extracted sehold_inv_x1 inputs (FO4 of
    the cell's drive: X1 -> 4, X2 -> 8, X4 -> 16, X8 -> 32; tie cells 4).
  - sampling: each output at the end of each vector, 0.2 ns before the next
    input edge. 1 if V >= 0.9 VDD, 0 if V <= 0.1 VDD, anything between fails.
Tie cells (outputs, no input): the output must be within 2 % of the rail
  (>= 0.98 VDD for a 1, <= 0.02 VDD for a 0) with the FO4 gate load and a DC
  load of ILOAD = 1 uA drawn against the tie (Y to VSS for a 1, VDD to Y for a 0).
Cells with no input or output (fill, tap): DC test: the supply current
  I(VDD) at VDD of the corner must be below 1 nA, and the extracted subckt
  must have VDD and VSS as two distinct ports. (The layout well/tap-to-rail
  check is scripts/tap_conn.py, a separate gate line.)
"""
import argparse, os, re, shutil, subprocess, sys

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CORNERS = {"tt": ("mos_tt", 1.20, 27.0), "ss": ("mos_ss", 1.08, 125.0)}
PERIOD = 2.0e-9        # s per vector
SAMPLE_BEFORE = 0.2e-9  # sample this long before the next edge
RAMP = 20e-12          # PWL ramp into the driver inverter
HI, LO = 0.9, 0.1      # logic thresholds (fraction of VDD)
TIE_HI, TIE_LO = 0.98, 0.02
ILOAD = 1e-6           # DC load on tie cells
LEAK_MAX = 1e-9        # fill/tap supply current bound
SUPPLIES = ("VDD", "VSS")
DRIVER = "sehold_inv_x1"


class Bad(Exception):
    pass


def logical_lines(path):
    out = []
    for raw in open(path):
        s = raw.rstrip("\n")
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def subckt(path, name):
    """ports, pininfo dict, body lines of subckt NAME."""
    if not os.path.isfile(path):
        raise Bad("netlist not found: %s" % path)
    ports, info, body, inside = None, {}, [], False
    for s in logical_lines(path):
        w = s.split()
        if not w:
            continue
        if w[0].upper() == ".SUBCKT" and len(w) > 1 and w[1].lower() == name.lower():
            ports = [p for p in w[2:] if "=" not in p]
            inside = True
            continue
        if inside and w[0].upper().startswith(".ENDS"):
            break
        if inside:
            if s.upper().startswith("*.PININFO"):
                for t in w[1:]:
                    n, _, d = t.partition(":")
                    info[n] = d.upper()
            body.append(s)
    if ports is None:
        raise Bad("subckt %s not found in %s" % (name, path))
    return ports, info, body


def drive_of(cell):
    m = re.search(r"_x(\d+)$", cell)
    return int(m.group(1)) if m else 1


def verilog_expect(cell, vfile, inputs, outputs, rundir):
    """Run the cell's Verilog module over all input vectors; return list of (invec, outvec)."""
    if not os.path.isfile(vfile):
        raise Bad("Verilog model not found: %s" % vfile)
    n = len(inputs)
    conns = ", ".join([".%s(i[%d])" % (p, n - 1 - k) for k, p in enumerate(inputs)] +
                      [".%s(o[%d])" % (p, len(outputs) - 1 - k) for k, p in enumerate(outputs)])
    tb = os.path.join(rundir, "tb.v")
    with open(tb, "w") as f:
        f.write("`timescale 1ns/1ps\nmodule tb;\n")
        f.write("  reg [%d:0] i; wire [%d:0] o;\n" % (max(n - 1, 0), len(outputs) - 1))
        f.write("  %s dut (%s);\n" % (cell, conns))
        f.write("  integer k;\n  initial begin\n")
        f.write("    for (k = 0; k < %d; k = k + 1) begin\n" % (2 ** n))
        f.write("      i = k; #10;\n")
        f.write('      $display("VEC %b %b", i, o);\n' if n else '      $display("VEC - %b", o);\n')
        f.write("    end\n    $finish;\n  end\nendmodule\n")
    vvp = os.path.join(rundir, "tb.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp, "-s", "tb", vfile, tb],
                       capture_output=True, text=True)
    if r.returncode:
        raise Bad("iverilog failed on %s for %s:\n%s" % (vfile, cell, r.stderr))
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    vecs = []
    for l in r.stdout.splitlines():
        if l.startswith("VEC "):
            _, iv, ov = l.split()
            if set(ov) - set("01"):
                raise Bad("Verilog model of %s gives non-binary output %s for input %s" % (cell, ov, iv))
            vecs.append(("" if iv == "-" else iv, ov))
    if len(vecs) != 2 ** n:
        raise Bad("Verilog run of %s gave %d vectors, expected %d:\n%s%s" % (cell, len(vecs), 2 ** n, r.stdout, r.stderr))
    return vecs


def rewrite_pex(src, dst, rename=None):
    """Copy src with pre_layout=0 on every kit MOS call; rename=(old, new) renames a subckt."""
    if not os.path.isfile(src):
        raise Bad("extracted netlist not found: %s" % src)
    n = 0
    out = []
    for s in logical_lines(src):
        w = s.split()
        if w and w[0][0] in "Xx" and any(t in ("sg13_lv_nmos", "sg13_lv_pmos") for t in w):
            if "pre_layout" in s:
                raise Bad("%s already sets pre_layout: %s" % (src, s))
            s = s + " pre_layout=0"
            n += 1
        elif rename and w and w[0].lower() == ".subckt" and w[1].lower() == rename[0].lower():
            s = " ".join([w[0], rename[1]] + w[2:])
        elif w and w[0][0] in "Mm":
            raise Bad("%s: unexpected M device (expected X calls of the kit subckts): %s" % (src, s))
        out.append(s)
    with open(dst, "w") as f:
        f.write("\n".join(out) + "\n")
    return n


def results(text):
    """{name: value} of the "RESULT name value" lines the decks echo."""
    vals = {}
    for l in text.splitlines():
        m = re.match(r"^RESULT (\S+) (\S+)", l.strip())
        if m:
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return vals


def run_ngspice(deck, rundir):
    r = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=rundir,
                       capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT))
    with open(os.path.join(rundir, "ngspice.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    vals = results(r.stdout)
    errs = [l for l in (r.stdout + r.stderr).splitlines()
            if re.search(r"error|Timestep too small|failed|singular", l, re.I)]
    return vals, errs


def main():
    # the kit files this gate uses must be there (table: tcl/kit.tcl); exit 2 names what is missing
    if subprocess.call(["tclsh", os.path.join(REPO, "tcl", "kit.tcl"), "require", "sim"]) != 0:
        sys.exit(2)
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("corner")
    ap.add_argument("--pex")
    ap.add_argument("--verilog", default=os.path.join(REPO, "views/verilog/sehold.v"))
    ap.add_argument("--cdl")
    ap.add_argument("--out")
    a = ap.parse_args()
    cell = a.cell
    if a.corner not in CORNERS:
        raise Bad("unknown corner '%s' (use %s)" % (a.corner, "/".join(CORNERS)))
    lib, vdd, temp = CORNERS[a.corner]
    pex = a.pex or os.path.join(REPO, "build/spice/%s.pex.spice" % cell)
    cdl = a.cdl or os.path.join(REPO, "build/cdl/%s.cdl" % cell)
    drv_pex = os.path.join(REPO, "build/spice/%s.pex.spice" % DRIVER)
    rundir = a.out or os.path.join(REPO, "build/sim/%s_%s" % (cell, a.corner))
    if os.path.isdir(rundir):
        shutil.rmtree(rundir)
    os.makedirs(rundir)
    init = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not os.path.isfile(init):
        raise Bad("kit .spiceinit not found: %s" % init)
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write(open(init).read() + "\nset num_threads=1\n")

    _, info, _ = subckt(cdl, cell)
    sig = [p for p in info if p not in SUPPLIES]
    inputs = [p for p in sig if info[p] == "I"]
    outputs = [p for p in sig if info[p] == "O"]
    other = [p for p in sig if info[p] not in ("I", "O")]
    if other:
        raise Bad("%s: pins with direction other than I/O not supported: %s" % (cell, other))
    pports, _, pbody = subckt(pex, cell)
    for p in inputs + outputs + list(SUPPLIES):
        if p not in pports:
            raise Bad("%s: pin %s of the schematic is not a port of the extracted netlist %s (ports %s)" % (cell, p, pex, pports))
    print("cell %s corner %s (%s, %.2f V, %g C): inputs %s outputs %s" % (cell, a.corner, lib, vdd, temp, inputs, outputs))
    print("extracted ports: %s" % pports)

    local_pex = os.path.join(rundir, cell + ".pex.spice")
    # the DUT subckt is renamed so that it never collides with the driver/load cells
    ndev = rewrite_pex(pex, local_pex, (cell, "dut_" + cell))
    print("pre_layout=0 added to %d extracted MOS calls" % ndev)
    head = ["* sehold sim gate: %s at %s" % (cell, a.corner),
            ".lib cornerMOSlv.lib %s" % lib,
            ".include %s" % os.path.basename(local_pex),
            ".temp %g" % temp, ".options savecurrents=0",
            "VDD VDD 0 %g" % vdd, "VSS VSS 0 0"]

    def inst(name, c, ports, conn):
        return "%s %s %s" % (name, " ".join(conn[p] for p in ports), c)

    if not inputs and not outputs:
        # fill / tap: DC supply current and distinct rails
        ok = True
        if len(set(pports)) != len(pports) or "VDD" not in pports or "VSS" not in pports:
            print("FAIL: extracted ports %s: VDD and VSS must be two distinct ports" % pports); ok = False
        deck = head + [inst("XDUT", "dut_" + cell, pports, {"VDD": "VDD", "VSS": "VSS"}),
                       ".control", "op", "echo RESULT IVDD $&i(VDD)", ".endc", ".end"]
        open(os.path.join(rundir, "dc.sp"), "w").write("\n".join(deck) + "\n")
        vals, errs = run_ngspice(os.path.join(rundir, "dc.sp"), rundir)
        if "IVDD" not in vals:
            print("FAIL: no supply current from ngspice; errors: %s" % errs[:5]); return 1
        i = abs(vals["IVDD"])
        r = i < LEAK_MAX
        print("%s I(VDD) = %.3e A at %.2f V (bound %.0e A)" % ("ok  " if r else "FAIL", i, vdd, LEAK_MAX))
        ok = ok and r
        print(("PASS" if ok else "FAIL") + ": %s %s DC test" % (cell, a.corner))
        return 0 if ok else 1

    vecs = verilog_expect(cell, a.verilog, inputs, outputs, rundir)
    print("Verilog expects: " + ", ".join("%s->%s" % v for v in vecs))
    seq = [v[0] for v in vecs] + ([vecs[0][0]] if inputs else [])
    exp = [v[1] for v in vecs] + ([vecs[0][1]] if inputs else [])

    dports, _, _ = subckt(drv_pex, DRIVER)
    rewrite_pex(drv_pex, os.path.join(rundir, "drv_" + DRIVER + ".pex.spice"))
    head.insert(3, ".include drv_%s.pex.spice" % DRIVER)
    deck = list(head)
    conn = {"VDD": "VDD", "VSS": "VSS"}
    for k, p in enumerate(inputs):
        # PWL carries the inverted value; the extracted driver inverter restores it
        pts = []
        for j, v in enumerate(seq):
            lvl = 0.0 if v[k] == "1" else vdd
            t0 = j * PERIOD
            if j == 0:
                pts.append("0 %g" % lvl)
            else:
                pts.append("%.6g %g" % (t0 + RAMP, lvl))
            pts.append("%.6g %g" % ((j + 1) * PERIOD, lvl))
        deck.append("VIN_%s src_%s 0 PWL(%s)" % (p, p, " ".join(pts)))
        deck.append(inst("XDRV_%s" % p, DRIVER, dports, {"A": "src_%s" % p, "Y": p, "VDD": "VDD", "VSS": "VSS"}))
        conn[p] = p
    nload = 4 * drive_of(cell)
    for p in outputs:
        conn[p] = p
        for k in range(nload):
            deck.append(inst("XLD_%s_%d" % (p, k), DRIVER, dports, {"A": p, "Y": "ld_%s_%d" % (p, k), "VDD": "VDD", "VSS": "VSS"}))
    if not inputs:
        # tie cell: DC load against the tie
        for p, e in zip(outputs, exp[0]):
            deck.append("ILOAD_%s %s %s %g" % (p, p, "VSS", ILOAD) if e == "1" else
                        "ILOAD_%s %s %s %g" % (p, "VDD", p, ILOAD))
    deck.append(inst("XDUT", "dut_" + cell, pports, conn))
    tstop = len(seq) * PERIOD
    ctl = [".control", "tran 2p %.6g" % tstop]
    for j in range(len(seq)):
        ts = (j + 1) * PERIOD - SAMPLE_BEFORE
        for p in outputs:
            ctl.append("meas tran s_%s_%d find v(%s) at=%.6g" % (p.lower(), j, p, ts))
            ctl.append("echo RESULT s_%s_%d $&s_%s_%d" % (p.lower(), j, p.lower(), j))
        for p in inputs:
            ctl.append("meas tran i_%s_%d find v(%s) at=%.6g" % (p.lower(), j, p, ts))
            ctl.append("echo RESULT i_%s_%d $&i_%s_%d" % (p.lower(), j, p.lower(), j))
    ctl += [".endc", ".end"]
    deck += ctl
    dpath = os.path.join(rundir, "tran.sp")
    open(dpath, "w").write("\n".join(deck) + "\n")
    vals, errs = run_ngspice(dpath, rundir)
    hi, lo = (TIE_HI, TIE_LO) if not inputs else (HI, LO)
    print("levels: 1 if V >= %.2f*VDD = %.3f V, 0 if V <= %.2f*VDD = %.3f V%s" % (
        hi, hi * vdd, lo, lo * vdd, "; DC load %.0e A" % ILOAD if not inputs else ""))
    ok, nchk = True, 0
    for j, v in enumerate(seq):
        for k, p in enumerate(inputs):
            x = vals.get("i_%s_%d" % (p.lower(), j))
            want = v[k] == "1"
            if x is None or not ((x >= HI * vdd) if want else (x <= LO * vdd)):
                print("FAIL: vector %d input %s = %s, driver should give %s" % (j, p, x, v[k])); ok = False
        for k, p in enumerate(outputs):
            x = vals.get("s_%s_%d" % (p.lower(), j))
            e = exp[j][k]
            if x is None:
                print("FAIL: vector %d (%s): no sample of %s from ngspice" % (j, v or "-", p)); ok = False; continue
            got = "1" if x >= hi * vdd else "0" if x <= lo * vdd else "X"
            nchk += 1
            st = "ok  " if got == e else "FAIL"
            print("%s vector %d in %s=%s: %s = %.4f V -> %s, Verilog %s" % (
                st, j, "".join(inputs) or "-", v or "-", p, x, got, e))
            ok = ok and got == e
    if errs:
        print("ngspice messages: " + " | ".join(errs[:5]))
    if nchk == 0:
        print("FAIL: nothing compared"); ok = False
    print(("PASS" if ok else "FAIL") + ": %s at %s: %d samples vs Verilog model (%s)" % (cell, a.corner, nchk, os.path.relpath(dpath, REPO)))
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Bad as e:
        print("run_sim: ERROR: %s" % e)
        sys.exit(2)
