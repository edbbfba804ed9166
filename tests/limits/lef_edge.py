"""Just past every limit, layout side (issue 12): LEF pin RECT edge vs its layout pin shape.

usage: /opt/eda/bin/python tests/limits/lef_edge.py OUTDIR [--lef LEF] [--gds GDS] [--invert]

scripts/lef_vs_layout.py requires every LEF PORT RECT to lie inside the layout
pin shape of its pin. For each pin of PINS (signal pins away from the rails:
an inverter input on Metal1, a flop D on Metal1, a synchroniser's Metal3 clock
bar) and each edge of its RECT (left, right, bottom, top), this makes at test
time two copies of the LEF (default views/lef/sehold.lef) in OUTDIR, each
differing from it in that one RECT edge only:
  at       the edge moved onto the pin shape's boundary (the RECT grown in
           that direction until it coincides with the shape's edge): must pass;
  outside  the edge DELTA_NM further out: must fail, exit 1, with
           "FAIL <cell> <pin> off-shape|off-pin-shape" for exactly that cell
           and pin and no other FAIL line.
The boundary is worked out from the GDS (default build/gds/sehold.gds) with
KLayout, independently of the check: the pin shape is the drawing polygon on
the RECT's layer that carries a text label of the pin name, cut to the
layer's pin-purpose shapes on it where the cell draws any; GDS layer numbers
of <layer>.drawing/.pin/.text come from the kit's layer table tech/sg13g2.lyp.
The boundary of an edge is the farthest position the edge can take with the
grown RECT still inside that shape.
PIN_PURPOSE adds a pair where the drawing polygon reaches past the pin-purpose
shape (tgff_x1 D: a C-shaped Metal1, pin shape on its spine): the RECT is cut
to the drawing strip beyond the edge, so the 5 nm sliver of the outside copy
lies on drawing and only the pin-shape comparison can fail it (off-pin-shape
expected); its at copy (the cut RECT with the edge on the pin shape) must pass.
Each copy is checked on the whole library (all cells). The unchanged LEF
must pass too. --invert expects the opposite of every case (outside passes,
at fails): each line then reports FAIL, which shows each copy's outcome
decides its line. Prints one line per copy; exit 0 all as expected, 1 a wrong
outcome, 2 tool or input error.
"""
import os
import re
import subprocess
import sys
import time

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CHECK = os.path.join(ROOT, "scripts", "lef_vs_layout.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import kitlayers  # noqa: E402  (the one table: tech/sehold_values.json)
import lefinfo  # noqa: E402  (the shared LEF reader: its line walk)
# (cell, pin, LEF layer of the RECT moved)
PINS = [("sehold_inv_x1", "A", "Metal1"), ("sehold_tgff_x1", "D", "Metal1"),
        ("sehold_sync2_tgff", "CLK", "Metal3")]
# (cell, pin, layer, edge) where the drawing polygon reaches past the pin-purpose shape: the RECT
# is cut to the strip of drawing beyond that edge, so the 5 nm sliver lies on Metal1 drawing and
# only the pin-shape comparison (off-pin-shape) can see it
PIN_PURPOSE = [("sehold_tgff_x1", "D", "Metal1", "right")]
EDGES = ("left", "right", "bottom", "top")
FAR = 10 ** 6   # nm: the strip searched beyond an edge


def die(msg):
    print(f"lef_edge: {msg}")
    sys.exit(2)


LYP, DELTA_NM = kitlayers.limit_setup("lef_edge")   # the brief's "just past" step


def kit_layers():
    """{'Metal1.drawing': (8, 0), ...} from the kit's layer table."""
    return kitlayers.read(die)


def find_rect(lines, cell, pin, layer):
    """Index of the one PORT RECT of PIN on LAYER in MACRO CELL, and its coordinates (nm)."""
    hits = []
    for i, t, c in lefinfo.scan(lines):
        if c.macro == cell and c.pin == pin and c.layer == layer and t[0] == "RECT":
            hits.append((i, [round(float(v) * 1000) for v in t[1:5]]))
    if len(hits) != 1:
        die(f"{cell} {pin}: {len(hits)} PORT RECTs on {layer} in the LEF, expected 1")
    return hits[0]


def pin_shape(ly, cell, pin, layer, kl):
    """The layout pin shape (Region, nm) of PIN on LAYER in CELL."""
    c = ly.cell(cell)
    if c is None:
        die(f"the GDS has no cell {cell}")
    try:
        dl, pl, tl = (kl[f"{layer}.{p}"] for p in ("drawing", "pin", "text"))
    except KeyError:
        die(f"{LYP} lacks {layer}.drawing/.pin/.text")

    def reg(ld):
        li = ly.find_layer(*ld)
        r = db.Region() if li is None else db.Region(c.begin_shapes_rec(li))
        r.merge()
        return r
    draw, pins = reg(dl), reg(pl)
    net = db.Region()
    li = ly.find_layer(*tl)
    it = c.begin_shapes_rec(li) if li is not None else None
    while it is not None and not it.at_end():
        s = it.shape()
        if s.is_text() and s.text.string == pin:
            q = it.trans() * s.text.trans.disp
            net += draw.interacting(db.Region(db.Box(q.x - 1, q.y - 1, q.x + 1, q.y + 1)))
        it.next()
    net.merge()
    if net.is_empty():
        die(f"{cell}: no {layer} polygon labelled {pin}")
    return net, ((net & pins.interacting(net)) if not pins.is_empty() else net)


def boundary(shape, r, edge):
    """Farthest coordinate EDGE of box r can move outwards with r still inside shape."""
    strip = {"left": db.Box(r.left - FAR, r.bottom, r.left, r.top),
             "right": db.Box(r.right, r.bottom, r.right + FAR, r.top),
             "bottom": db.Box(r.left, r.bottom - FAR, r.right, r.bottom),
             "top": db.Box(r.left, r.top, r.right, r.top + FAR)}[edge]
    gap = (db.Region(strip) - shape).bbox()
    return {"left": gap.right, "right": gap.left, "bottom": gap.top, "top": gap.bottom}[edge]


def write_copy(lines, i, xy, path):
    ln = lines[i]
    ind = ln[:len(ln) - len(ln.lstrip())]
    new = list(lines)
    new[i] = ind + "RECT " + " ".join(f"{v / 1000:.3f}" for v in xy) + " ;" + \
        ("\n" if ln.endswith("\n") else "")
    if sum(a != b for a, b in zip(lines, new)) > 1:
        die("copy differs in more than one line")
    open(path + ".tmp", "w").writelines(new)
    os.replace(path + ".tmp", path)


def run_check(lef, gds, log):
    p = subprocess.run([sys.executable, CHECK, lef, gds], stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    open(log, "w").write(p.stdout)
    return p.returncode, p.stdout


def judge_copy(lines, i, xy, gds, out, name, mine_re, want_fail):
    """Write the copy with RECT i at xy, run lef_vs_layout on it; returns
    (ok, rc, what was seen). A must-fail copy needs exit 1 and FAIL lines
    matching mine_re only; a must-pass copy exit 0 and no FAIL line."""
    copy = os.path.join(out, name + ".lef")
    write_copy(lines, i, xy, copy)
    rc, txt = run_check(copy, gds, os.path.join(out, name + ".log"))
    if rc == 2:
        die(f"lef_vs_layout exit 2 on {copy}: {txt.strip()[-200:]}")
    fails = [ln for ln in txt.splitlines() if ln.startswith("FAIL ")]
    mine = [ln for ln in fails if re.match(mine_re, ln)]
    other = [ln for ln in fails if ln not in mine]
    ok = bool(rc == 1 and mine and not other) if want_fail else (rc == 0 and not fails)
    seen = (mine[0][:150] if mine else "no FAIL line for it") if rc else "passes (exit 0)"
    if other:
        seen += f"; other FAIL lines: {' | '.join(x[:100] for x in other[:3])}"
    return ok, rc, seen


def main(argv):
    args = list(argv)
    lef = os.path.join(ROOT, "views", "lef", "sehold.lef")
    gds = os.path.join(ROOT, "build", "gds", "sehold.gds")
    invert = "--invert" in args
    args = [a for a in args if a != "--invert"]
    while len(args) > 1 and args[-2] in ("--lef", "--gds"):
        if args[-2] == "--lef":
            lef = args[-1]
        else:
            gds = args[-1]
        args = args[:-2]
    if len(args) != 1 or args[0].startswith("-"):
        die("usage: lef_edge.py OUTDIR [--lef LEF] [--gds GDS] [--invert]")
    out = args[0]
    for f in (lef, gds, CHECK):
        if not os.path.isfile(f):
            die(f"{f} not found")
    os.makedirs(out, exist_ok=True)
    t0 = time.time()
    kl = kit_layers()
    ly = db.Layout()
    ly.read(gds)
    if abs(ly.dbu - 0.001) > 1e-12:
        die(f"{gds}: dbu {ly.dbu}, expected 0.001")
    lines = open(lef).readlines()
    bad = n = 0
    rc, txt = run_check(lef, gds, os.path.join(out, "unchanged.log"))
    if rc == 2:
        die(f"lef_vs_layout exit 2 on the unchanged LEF: {txt.strip()[-200:]}")
    ok = rc == 0
    bad += not ok
    print(f"{'ok  ' if ok else 'FAIL'} unchanged {os.path.relpath(lef, ROOT)}: lef_vs_layout exit {rc}, "
          f"expected 0 ({txt.strip().splitlines()[-1] if txt.strip() else ''})")
    for cell, pin, layer in PINS:
        i, rect = find_rect(lines, cell, pin, layer)
        net, shape = pin_shape(ly, cell, pin, layer, kl)
        r = db.Box(*rect)
        if not (db.Region(r) - shape).is_empty():
            die(f"{cell} {pin}: the unchanged RECT is not inside its pin shape (the check should fail)")
        sb = shape.bbox()
        print(f"     {cell} {pin} {layer}: LEF RECT {' '.join(f'{v / 1000:.3f}' for v in rect)}, "
              f"GDS pin shape bbox {sb.left / 1000:.3f} {sb.bottom / 1000:.3f} {sb.right / 1000:.3f} "
              f"{sb.top / 1000:.3f} ({shape.count()} polygon(s))")
        for edge in EDGES:
            k = {"left": 0, "bottom": 1, "right": 2, "top": 3}[edge]
            sign = -1 if edge in ("left", "bottom") else 1
            b = boundary(shape, r, edge)
            for variant in ("at", "outside"):
                n += 1
                xy = list(rect)
                xy[k] = b + (sign * DELTA_NM if variant == "outside" else 0)
                want_fail = (variant == "outside") != invert
                ok, rc, seen = judge_copy(lines, i, xy, gds, out, f"{cell}.{pin}.{layer}.{edge}.{variant}",
                                          rf"FAIL {cell} {pin} (off-shape|off-pin-shape) ", want_fail)
                bad += not ok
                print(f"{'ok  ' if ok else 'FAIL'} {cell} {pin} {layer} {edge:<6} {variant:<7} "
                      f"edge {rect[k] / 1000:.3f} -> {xy[k] / 1000:.3f} um (shape edge "
                      f"{b / 1000:.3f}, {abs(xy[k] - b)} nm outside); expected "
                      f"{'FAIL' if want_fail else 'pass'}: exit {rc}, {seen}")
    for cell, pin, layer, edge in PIN_PURPOSE:
        i, rect = find_rect(lines, cell, pin, layer)
        net, shape = pin_shape(ly, cell, pin, layer, kl)
        r = db.Box(*rect)
        b = boundary(shape, r, edge)
        k = {"left": 0, "bottom": 1, "right": 2, "top": 3}[edge]
        sign = -1 if edge in ("left", "bottom") else 1
        probe = {"left": db.Box(b - DELTA_NM, r.bottom, b, r.top),
                 "right": db.Box(b, r.bottom, b + DELTA_NM, r.top),
                 "bottom": db.Box(r.left, b - DELTA_NM, r.right, b),
                 "top": db.Box(r.left, b, r.right, b + DELTA_NM)}[edge]
        arms = sorted((net - shape).interacting(db.Region(probe)).each(), key=lambda p: p.bbox().bottom)
        if not arms:
            die(f"{cell} {pin}: no {layer} drawing beyond the pin shape's {edge} edge (PIN_PURPOSE case)")
        a = (db.Region(arms[0]) & db.Region(probe)).bbox()   # where drawing covers the sliver
        base = list(rect)
        if edge in ("left", "right"):
            base[1], base[3] = a.bottom, a.top
        else:
            base[0], base[2] = a.left, a.right
        if not (db.Region(probe & a) - net).is_empty():
            die("PIN_PURPOSE sliver not on drawing")
        for variant in ("at", "outside"):
            n += 1
            xy = list(base)
            xy[k] = b + (sign * DELTA_NM if variant == "outside" else 0)
            want_fail = (variant == "outside") != invert
            ok, rc, seen = judge_copy(lines, i, xy, gds, out, f"{cell}.{pin}.{layer}.{edge}.pinpurpose.{variant}",
                                      rf"FAIL {cell} {pin} off-pin-shape ", want_fail)
            bad += not ok
            print(f"{'ok  ' if ok else 'FAIL'} {cell} {pin} {layer} {edge:<6} {variant:<7} RECT cut to the "
                  f"drawing strip {' '.join(f'{v / 1000:.3f}' for v in xy)}: sliver on {layer} drawing, "
                  f"{abs(xy[k] - b)} nm past the pin shape; expected {'FAIL' if want_fail else 'pass'}: "
                  f"exit {rc}, {seen}")
    print(f"lef_edge: {n} copies{' (expectations inverted)' if invert else ''} + the unchanged LEF, "
          f"{bad} wrong outcomes, {time.time() - t0:.1f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
