"""Just past every limit, layout side (issue 12): "no cell equals a kit cell" (XOR of Activ/GatPoly/Metal1).

usage: /opt/eda/bin/python tests/limits/xor_edge.py OUTDIR [--kit-cell NAME] [--invert]

scripts/xor_kit.py fails a cell whose Activ, GatPoly and Metal1 XOR to nothing
against a kit cell, with both origins at (0,0) or, when a prBoundary does not
start at the origin, with the boundaries' lower-left corners aligned; a
bounding-box/area pre-filter decides which pairs it XORs in full. This copies
at test time one kit cell (default sg13g2_inv_1, from the kit's stdcell GDS,
flattened, every layer and text) under the name sehold_fake_inv into its own
GDS in OUTDIR (only there: never committed, never in build/gds) and runs
scripts/xor_kit.py on each copy against the kit (its default reference):

must FAIL "FAIL sehold_fake_inv xor equals <list>" with the kit cell in <list>:
  exact         the copy as it is;
  fragmented    every Activ/GatPoly/Metal1 polygon cut in two abutting halves
                and one Metal1 polygon drawn twice (overlapping): same merged
                geometry, other shapes and shape counts (the pre-filter must
                merge before it compares areas);
  shift_*       the whole copy (prBoundary included) moved so the boundary's
                lower-left is not at (0,0): by DELTA_NM in x, in y, in both
                (negative), and by a large offset (the documented alignment);
must pass (exit 0, "OK sehold_fake_inv"):
  <layer>_edge_out / _edge_in   one edge of one polygon of that layer (Metal1,
                GatPoly, Activ) moved DELTA_NM outwards / inwards;
  <layer>_shape_shift           one polygon moved DELTA_NM sideways where the
                layer keeps its bounding box and area (the pre-filter lets the
                pair through, the XOR alone decides); made for each layer where
                such a polygon exists, and said so where none does.
For each copy the signature the pre-filter compares (per layer: merged bbox
and area) is worked out here independently and printed with whether it
equals the kit cell's, and xor_kit's own count of full XORs is printed.
GDS layer numbers come from the kit's layer table tech/sg13g2.lyp
(scripts/kitlayers.py) and must equal the ones xor_kit loads (by the kit layer
names it declares). --invert expects the opposite of every case.
Prints one line per copy; exit 0 all as expected, 1 a wrong outcome, 2 tool
or input error.
"""
import os
import re
import subprocess
import sys
import time

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CHECK = os.path.join(ROOT, "scripts", "xor_kit.py")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KIT_GDS = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import kitlayers  # noqa: E402  (the one table: tech/sehold_values.json)
import xor_kit  # noqa: E402  (only its layers, compared below)
NAME = "sehold_fake_inv"
BIG_SHIFT = (1235, -2460)
XLAYERS = ["Activ", "GatPoly", "Metal1"]     # the layers xor_kit compares


def die(msg):
    print(f"xor_edge: {msg}")
    sys.exit(2)


LYP, DELTA_NM = kitlayers.limit_setup("xor_edge")   # the brief's "just past" step


def kit_layers():
    """{'Activ': (1, 0), ..., 'prBoundary': (189, 4)} from the kit's table, checked against xor_kit."""
    names = kitlayers.read(die)
    out = {n: names.get(f"{n}.drawing") for n in XLAYERS}
    out["prBoundary"] = names.get("prBoundary.boundary")
    if None in out.values():
        die(f"{LYP} lacks one of {', '.join(XLAYERS)} .drawing / prBoundary.boundary")
    xl, xb = xor_kit.load_layers()
    theirs = {n: (l, d) for l, d, n in xl}
    theirs["prBoundary"] = tuple(xb)
    if theirs != out:
        die(f"layers of {LYP} {out} differ from xor_kit's {theirs}")
    return out


def copy_kit_cell(kit, kc):
    ly = db.Layout()
    ly.dbu = kit.dbu
    c = ly.create_cell(NAME)
    for li in kit.layer_indexes():
        info = kit.get_info(li)
        tl = ly.layer(info.layer, info.datatype)
        it = kc.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                c.shapes(tl).insert(s.text.transformed(it.trans()))
            elif s.is_polygon() or s.is_box() or s.is_path():
                c.shapes(tl).insert(s.polygon.transformed(it.trans()))
            it.next()
    return ly, c


def reg(ly, c, ld):
    li = ly.find_layer(*ld)
    r = db.Region() if li is None else db.Region(c.begin_shapes_rec(li))
    r.merge()
    return r


def put(ly, c, ld, pieces):
    li = ly.layer(*ld)
    c.shapes(li).clear()
    for p in pieces:
        c.shapes(li).insert(p)


def signature(ly, c, kl):
    """Per compared layer: merged bbox (shifted to the boundary's lower-left) and area."""
    bb = reg(ly, c, kl["prBoundary"]).bbox()
    o = (bb.left, bb.bottom) if not bb.empty() else (0, 0)
    out = []
    for n in XLAYERS:
        r = reg(ly, c, kl[n])
        b = r.bbox().moved(-o[0], -o[1])
        out.append((b.left, b.bottom, b.right, b.top, r.area()))
    return tuple(out), o


def edge_move(ly, c, ld, direction):
    """Move the longest right-most vertical edge of the largest polygon DELTA_NM out or in."""
    r = reg(ly, c, ld)
    polys = sorted(r.each(), key=lambda p: -p.area())
    for p in polys:
        bb = p.bbox()
        edges = [e for e in p.each_edge() if e.p1.x == e.p2.x == bb.right]
        if not edges:
            continue
        e = max(edges, key=lambda e: abs(e.p2.y - e.p1.y))
        y0, y1 = sorted((e.p1.y, e.p2.y))
        x = bb.right
        if direction == "out":
            strip = db.Box(x, y0, x + DELTA_NM, y1)
            others = r - db.Region(p)
            if not others.interacting(db.Region(strip.enlarged(1, 1))).is_empty():
                continue
            new = r + db.Region(strip)
        else:
            strip = db.Box(x - DELTA_NM, y0, x, y1)
            if not (db.Region(strip) - db.Region(p)).is_empty():
                continue
            new = r - db.Region(strip)
        put(ly, c, ld, [new.merged()])
        return f"edge x={x / 1000:.3f} um, y {y0 / 1000:.3f}..{y1 / 1000:.3f} of the " \
               f"{bb.width() / 1000:.3f} x {bb.height() / 1000:.3f} um polygon moved {DELTA_NM} nm {direction}wards"
    return None


def shape_shift(ly, c, ld):
    """Move one polygon DELTA_NM sideways where the layer keeps its bbox and area; None if none can."""
    r = reg(ly, c, ld)
    lb = r.bbox()
    for p in sorted(r.each(), key=lambda p: -p.area()):
        for dx, dy in ((DELTA_NM, 0), (-DELTA_NM, 0), (0, DELTA_NM), (0, -DELTA_NM)):
            q = p.moved(dx, dy)
            new = (r - db.Region(p)) + db.Region(q)
            if new.merged().bbox() == lb and new.merged().area() == r.area() \
                    and (r - db.Region(p)).interacting(db.Region(q.bbox().enlarged(1, 1))).is_empty():
                put(ly, c, ld, [new.merged()])
                b = p.bbox()
                return f"the {b.width() / 1000:.3f} x {b.height() / 1000:.3f} um polygon at " \
                       f"({b.left / 1000:.3f},{b.bottom / 1000:.3f}) moved by ({dx},{dy}) nm"
    return None


def fragment(ly, c, kl):
    """Every compared polygon cut into two abutting halves; the largest Metal1 polygon drawn twice."""
    for n in XLAYERS:
        r = reg(ly, c, kl[n])
        pieces = []
        for p in r.each():
            b = p.bbox()
            xm = (b.left + b.right) // 2
            left = db.Region(p) & db.Region(db.Box(b.left, b.bottom, xm, b.top))
            pieces += [left, db.Region(p) - left]
        if n == "Metal1":
            pieces.append(db.Region(max(r.each(), key=lambda p: p.area())))
        put(ly, c, kl[n], pieces)
    return "every Activ/GatPoly/Metal1 polygon in two abutting halves, the largest Metal1 polygon twice"


def shift_all(ly, c, dx, dy):
    c.transform(db.Trans(dx, dy))
    return f"whole cell moved by ({dx},{dy}) nm"


def run_check(gds, log):
    p = subprocess.run([sys.executable, CHECK, gds, NAME], stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    open(log, "w").write(p.stdout)
    return p.returncode, p.stdout


def main(argv):
    args = list(argv)
    kitcell = "sg13g2_inv_1"
    invert = "--invert" in args
    args = [a for a in args if a != "--invert"]
    if len(args) == 3 and args[1] == "--kit-cell":
        kitcell, args = args[2], args[:1]
    if len(args) != 1 or args[0].startswith("-"):
        die("usage: xor_edge.py OUTDIR [--kit-cell NAME] [--invert]")
    out = args[0]
    if os.path.abspath(out).startswith(os.path.join(ROOT, "build", "gds")):
        die("the copies must not go into build/gds")
    for f in (KIT_GDS, CHECK):
        if not os.path.isfile(f):
            die(f"{f} not found")
    os.makedirs(out, exist_ok=True)
    t0 = time.time()
    kl = kit_layers()
    print("layers from " + LYP + " (= xor_kit's constants): " +
          ", ".join(f"{n} {v[0]}/{v[1]}" for n, v in kl.items()))
    kit = db.Layout()
    kit.read(KIT_GDS)
    kc = kit.cell(kitcell)
    if kc is None:
        die(f"{KIT_GDS} has no cell {kitcell}")
    kly, kcc = copy_kit_cell(kit, kc)
    ksig, ko = signature(kly, kcc, kl)
    if ko != (0, 0):
        die(f"{kitcell}'s prBoundary starts at {ko}, the shift cases assume (0,0)")
    print(f"     {kitcell}: prBoundary {reg(kly, kcc, kl['prBoundary']).bbox()}, per-layer merged polygons " +
          ", ".join(f"{n} {reg(kly, kcc, kl[n]).count()}" for n in XLAYERS))

    cases = [("exact", True, lambda ly, c: "exact copy"),
             ("fragmented", True, lambda ly, c: fragment(ly, c, kl)),
             ("shift_x5", True, lambda ly, c: shift_all(ly, c, DELTA_NM, 0)),
             ("shift_y5", True, lambda ly, c: shift_all(ly, c, 0, DELTA_NM)),
             ("shift_m5m5", True, lambda ly, c: shift_all(ly, c, -DELTA_NM, -DELTA_NM)),
             ("shift_big", True, lambda ly, c: shift_all(ly, c, *BIG_SHIFT))]
    for n in ("Metal1", "GatPoly", "Activ"):
        cases.append((f"{n}_edge_out", False, lambda ly, c, n=n: edge_move(ly, c, kl[n], "out")))
        cases.append((f"{n}_edge_in", False, lambda ly, c, n=n: edge_move(ly, c, kl[n], "in")))
        cases.append((f"{n}_shape_shift", False, lambda ly, c, n=n: shape_shift(ly, c, kl[n])))
    bad = ncase = 0
    for name, equal, make in cases:
        ly, c = copy_kit_cell(kit, kc)
        what = make(ly, c)
        if what is None:
            print(f"     {name}: no polygon of that layer can move {DELTA_NM} nm keeping the layer's "
                  f"bbox and area (the edge cases cover this layer)")
            continue
        path = os.path.join(out, f"{name}.gds")
        tmp = path + ".tmp.gds"
        ly.write(tmp)
        os.replace(tmp, path)
        # re-read what was written: its pre-filter signature against the kit cell's
        ly2 = db.Layout()
        ly2.read(path)
        c2 = ly2.cell(NAME)
        sig, o = signature(ly2, c2, kl)
        xor_empty = all((reg(ly2, c2, kl[n]).moved(-o[0], -o[1]) ^ reg(kly, kcc, kl[n])).is_empty()
                        for n in XLAYERS)
        if xor_empty != equal:
            die(f"{name}: the copy's XOR (aligned at its boundary) is {'empty' if xor_empty else 'not empty'}, "
                f"planned {'empty' if equal else 'not empty'}")
        if equal and sig != ksig:
            die(f"{name}: equal geometry but a different signature (the test's own error)")
        pre = "same bbox+area as the kit cell (pre-filter lets it through)" if sig == ksig \
            else "bbox/area differ from the kit cell's (" + ", ".join(
                n for n, a, b in zip(XLAYERS, sig, ksig) if a != b) + ")"
        rc, txt = run_check(path, path[:-4] + ".log")
        if rc == 2:
            die(f"xor_kit exit 2 on {path}: {txt.strip()[-200:]}")
        m = re.search(r"(\d+) full XORs", txt)
        nx = m.group(1) if m else "?"
        line = [ln for ln in txt.splitlines() if ln.startswith(("FAIL ", "OK "))]
        want_fail = equal != invert
        if want_fail:
            hit = re.match(rf"FAIL {NAME} xor equals (\S+)$", line[0]) if len(line) == 1 else None
            ok = rc == 1 and bool(hit) and kitcell in hit.group(1).split(",")
        else:
            ok = rc == 0 and line == [f"OK {NAME}"]
        bad += not ok
        ncase += 1
        print(f"{'ok  ' if ok else 'FAIL'} {name:<20} {what}, boundary lower-left at ({o[0]},{o[1]}); {pre}; "
              f"expected {'FAIL equals ' + kitcell if want_fail else 'pass'}: exit {rc}, "
              f"{' | '.join(line) or 'no result line'} ({nx} full XORs)")
    print(f"xor_edge: {ncase} copies of {kitcell}{' (expectations inverted)' if invert else ''}, "
          f"{bad} wrong outcomes, {time.time() - t0:.1f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
