"""Just past every limit, layout side (issue 12): guard-ring continuity and devices inside the ring.

usage: /opt/eda/bin/python tests/limits/ring_edge.py OUTDIR [--gds GDS] [--invert]

scripts/ring_check.py wants each ptap / ntap ring to be one closed loop with
every device of its kind in the loop's hole. For each cell of CELLS (copied
flat from GDS, default build/gds/sehold.gds) and each ring, this makes at
test time copies in OUTDIR, each differing from the cell in one place, and
runs scripts/ring_check.py on each copy (that cell alone):

Continuity (the ring's Activ cut across one leg, at mid-leg of the side leg
and of the rail leg; the ring written as two pieces split at the cut line):
  slot5   the two pieces DELTA_NM apart: must FAIL "FAIL <cell> <ring> open"
          (ring_check then also says device-outside "(the ring has no hole)"
          for the same ring: the cut opens the hole; allowed, nothing else);
  slot0   the two pieces exactly touching edge-to-edge (the cut re-joined;
          ring_check merges the layer): must pass.

Devices inside (a device piece of the ring's kind moved across the rail leg:
an NMOS for ptap, i.e. Activ with pSD and NWell cleared over it; a PMOS for
ntap, Activ with pSD and NWell over it; its GatPoly across the middle of the
Activ, inside it). ring_check's "inside" is the hole of the ring as it stands
after merging and classifying the layers (hole = the ring's outer contour
filled, minus the ring): a piece that takes a bite out of the ring's inner
edge is classified as device there and the hole grows with it, so the edge
it judges is the ring's OUTER edge (the loop severed or not), not the inner:
  in_touch     the piece's front edge exactly on the hole's inner edge: pass;
  bite5        the front edge DELTA_NM past the inner edge, into the ring
               diffusion (the ring narrower there, still closed round it): pass
               (ring width is the kit DRC's business, not ring_check's);
  last_inside  the front edge 1 nm short of the ring's outer edge (1 nm of
               ring diffusion left: the last position ring_check calls inside):
               pass;
  at_outer     the front edge exactly on the ring's outer edge (0 nm left, the
               loop severed): must FAIL device-outside AND open, that ring only;
  past5        the front edge DELTA_NM beyond the outer edge: the same;
  outside5     the whole piece outside the ring, DELTA_NM from its outer edge
               (ring intact): must FAIL device-outside only.
The unchanged copy of each cell must pass too.

Where: ring, hole and legs are found in the copy by the classification that
ring_check's docstring states (ptap = Activ & pSD - NWell, ntap = Activ &
NWell - pSD), computed here independently; GDS layer numbers come from the
kit's layer table tech/sg13g2.lyp (scripts/kitlayers.py) and must equal the
ones ring_check loads (its constants, read by the kit layer names it declares).
Every copy is re-read after writing and its planted geometry measured (gap
between the pieces, the piece's front edge against the ring's edges); a
mismatch is exit 2. --invert expects the opposite of every case: each line
then reports FAIL, which shows each copy's outcome decides its line.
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
CHECK = os.path.join(ROOT, "scripts", "ring_check.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import kitlayers  # noqa: E402  (the one table: tech/sehold_values.json)
import ring_check  # noqa: E402  (only its layer constants, compared below)
CELLS = ["sehold_inv_x1", "sehold_tgff_x1"]


def die(msg):
    print(f"ring_edge: {msg}")
    sys.exit(2)


LYP, DELTA_NM = kitlayers.limit_setup("ring_edge")   # the brief's "just past" step
try:
    GATE_L = kitlayers.nm(kitlayers.rule("Gat_a"))            # the kit's minimum gate length
except kitlayers.KitTableError as e:
    die(str(e))
# device piece (nm): Activ PIECE_W along the rail leg, PIECE_H across it, GatPoly GATE_L
# across the middle of the Activ (inside it: no end cap over the ring). Any size works for
# ring_check; PIECE_H exceeds every ring width so a piece can reach across a leg.
PIECE_W, PIECE_H = 300, 530
CLEAR = 100     # the piece keeps this far from the cell's own devices and gates
# layers: (name in the kit's sg13g2.lyp, constant in scripts/ring_check.py)
LAYERS = {"act": ("Activ.drawing", "ACTIV"), "poly": ("GatPoly.drawing", "GATPOLY"),
          "psd": ("pSD.drawing", "PSD"), "nw": ("NWell.drawing", "NWELL")}


def kit_layers():
    """{'act': (1, 0), ...} from the kit's layer table, checked against ring_check's constants."""
    names = kitlayers.read(die)
    consts = ring_check.load_layers()
    out = {}
    for k, (lyp_name, const) in LAYERS.items():
        if lyp_name not in names:
            die(f"{LYP} has no {lyp_name}")
        out[k] = names[lyp_name]
        if consts.get(const) != out[k]:
            die(f"{lyp_name} is {out[k]} in {LYP}, ring_check reads {const} = {consts.get(const)}")
    return out


def regions(ly, cell, kl):
    out = {}
    for k, ld in kl.items():
        li = ly.find_layer(*ld)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        r.merge()
        out[k] = r
    return out


def classify(R, kind):
    """(ring diffusion, devices of that kind) as ring_check's docstring defines them."""
    if kind == "ptap":
        return ((R["act"] & R["psd"]) - R["nw"]), R["act"] - R["psd"] - R["nw"]
    return ((R["act"] & R["nw"]) - R["psd"]), R["act"] & R["psd"] & R["nw"]


def ring_geom(R, kind, where):
    ring, _ = classify(R, kind)
    ps = list(ring.each())
    if len(ps) != 1 or ps[0].holes() != 1:
        die(f"{where} {kind}: the unchanged ring is not one polygon with one hole")
    p = ps[0]
    outer = p.bbox()
    hole_poly = db.Polygon(list(p.each_point_hole(0)))
    hole = hole_poly.bbox()
    if not (db.Region(hole) ^ db.Region(hole_poly)).is_empty() or \
            not (db.Region(outer) ^ db.Region(db.Polygon(list(p.each_point_hull())))).is_empty():
        die(f"{where} {kind}: the ring is not a rectangular frame (outer {outer}, hole {hole})")
    return ring, outer, hole


def copy_cell(src_ly, cell):
    """A new layout holding CELL flattened, every layer kept."""
    ly = db.Layout()
    ly.dbu = src_ly.dbu
    c = ly.create_cell(cell.name)
    for li in src_ly.layer_indexes():
        info = src_ly.get_info(li)
        r = db.Region(cell.begin_shapes_rec(li))
        tl = ly.layer(info.layer, info.datatype)
        c.shapes(tl).insert(r)
        it = cell.begin_shapes_rec(li)
        while not it.at_end():            # texts are not in a Region
            s = it.shape()
            if s.is_text():
                c.shapes(tl).insert(s.text.transformed(it.trans()))
            it.next()
    return ly, c


def set_layer(ly, c, ld, pieces):
    li = ly.layer(*ld)
    c.shapes(li).clear()
    for r in pieces:                    # each piece inserted on its own: never merged with another
        c.shapes(li).insert(r)


def write(ly, path):
    tmp = path + ".tmp.gds"
    ly.write(tmp)
    os.replace(tmp, path)


def rail_leg(kind, outer, hole):
    """(front-edge coordinate of the inner edge, of the outer edge, sign of 'outwards' in y)."""
    if kind == "ptap":            # rail leg at the bottom: outwards is -y
        return hole.bottom, outer.bottom, -1
    return hole.top, outer.top, 1  # ntap: rail leg at the top, outwards is +y


def free_column(R, kind, outer, hole, where):
    """x of a PIECE_W column in the hole, next to the rail leg, clear of the cell's devices and gates."""
    _, dev = classify(R, kind)
    inner, _, sgn = rail_leg(kind, outer, hole)
    busy = (dev + R["poly"]).merged()
    y0, y1 = (inner, inner + PIECE_H + CLEAR) if sgn < 0 else (inner - PIECE_H - CLEAR, inner)
    x = hole.left + CLEAR
    while x + PIECE_W + CLEAR <= hole.right:
        if busy.interacting(db.Region(db.Box(x - CLEAR, y0, x + PIECE_W + CLEAR, y1))).is_empty():
            return x
        x += 5
    die(f"{where} {kind}: no free {PIECE_W} nm column beside the rail leg")


# ------------------------------------------------------------------ continuity cases
def slot_case(src_ly, cell, kl, kind, leg, w, path):
    ly, c = copy_cell(src_ly, cell)
    R = regions(ly, c, kl)
    ring, outer, hole = ring_geom(R, kind, cell.name)
    if leg == "side":                         # left leg, cut at mid-hole height
        y0 = (hole.bottom + hole.top) // 2 // 5 * 5
        slot = db.Box(outer.left, y0, hole.left, y0 + w)
        half = db.Box(outer.left - 1, outer.bottom - 1, outer.right + 1, y0)
    else:                                     # rail leg, cut at mid-hole x
        inner, far, _ = rail_leg(kind, outer, hole)
        x0 = (hole.left + hole.right) // 2 // 5 * 5
        slot = db.Box(x0, min(inner, far), x0 + w, max(inner, far))
        half = db.Box(outer.left - 1, outer.bottom - 1, x0, outer.top + 1)
    act = R["act"] - db.Region(slot) if w else R["act"]
    ring_act = act & ring
    pieces = [act - ring, ring_act & db.Region(half), ring_act - db.Region(half)]
    set_layer(ly, c, kl["act"], pieces)
    write(ly, path)
    # measure what was written
    ly2 = db.Layout()
    ly2.read(path)
    c2 = ly2.cell(cell.name)
    R2 = regions(ly2, c2, kl)
    ring2, _ = classify(R2, kind)
    li = ly2.find_layer(*kl["act"])
    shapes = [s.polygon for s in c2.shapes(li).each() if s.is_polygon() or s.is_box()]
    on_ring = [p for p in shapes if not (db.Region(p) & ring).is_empty()]
    if leg == "side":
        col = ring2 & db.Region(db.Box(outer.left, hole.bottom, hole.left, hole.top))
        segs = sorted((p.bbox() for p in col.each()), key=lambda b: b.bottom)
        gap = segs[1].bottom - segs[0].top if len(segs) == 2 else 0
    else:
        lo, hi = min(slot.bottom, slot.top), max(slot.bottom, slot.top)
        col = ring2 & db.Region(db.Box(hole.left, lo, hole.right, hi))
        segs = sorted((p.bbox() for p in col.each()), key=lambda b: b.left)
        gap = segs[1].left - segs[0].right if len(segs) == 2 else 0
    if gap != w or len(on_ring) != 2 or (w == 0 and len(segs) != 1):
        die(f"{cell.name} {kind} {leg} slot {w}: the copy holds a gap of {gap} nm in {len(segs)} "
            f"segment(s), {len(on_ring)} ring shapes; planned {w} nm, 2 shapes")
    where = ("y" if leg == "side" else "x") + f" {(slot.bottom if leg == 'side' else slot.left) / 1000:.3f}"
    geom = (f"{leg} leg cut at {where} um: ring written as 2 shapes "
            + (f"{gap} nm apart" if w else "touching edge-to-edge"))
    return geom


# ------------------------------------------------------------------ device cases
POSITIONS = ["in_touch", "bite5", "last_inside", "at_outer", "past5", "outside5"]


def device_case(src_ly, cell, kl, kind, pos, path):
    ly, c = copy_cell(src_ly, cell)
    R = regions(ly, c, kl)
    ring, outer, hole = ring_geom(R, kind, cell.name)
    inner, far, sgn = rail_leg(kind, outer, hole)
    x = free_column(R, kind, outer, hole, cell.name)
    width = abs(far - inner)                   # ring width at the rail leg
    front = {"in_touch": inner, "bite5": inner + sgn * DELTA_NM, "last_inside": far - sgn * 1,
             "at_outer": far, "past5": far + sgn * DELTA_NM,
             "outside5": far + sgn * (DELTA_NM + PIECE_H)}[pos]
    # the piece extends from its front edge back into the hole (outside5: the whole piece beyond
    # the ring, its edge facing the ring DELTA_NM from the ring's outer edge)
    y0, y1 = sorted((front, front - sgn * PIECE_H))
    a = db.Box(x, y0, x + PIECE_W, y1)
    ym = (y0 + y1) // 2
    g = db.Box(x, ym - GATE_L // 2, x + PIECE_W, ym + GATE_L - GATE_L // 2)
    if kind == "ptap":     # NMOS: no pSD, no NWell over its Activ
        psd, nw = R["psd"] - db.Region(a), R["nw"] - db.Region(a)
    else:                  # PMOS: pSD and NWell over its Activ
        psd, nw = R["psd"] + db.Region(a), R["nw"] + db.Region(a)
    set_layer(ly, c, kl["act"], [R["act"], db.Region(a)])
    set_layer(ly, c, kl["poly"], [R["poly"], db.Region(g)])
    set_layer(ly, c, kl["psd"], [psd])
    set_layer(ly, c, kl["nw"], [nw])
    write(ly, path)
    # measure: the device of that kind in the piece's column, its front edge against the ring
    ly2 = db.Layout()
    ly2.read(path)
    R2 = regions(ly2, ly2.cell(cell.name), kl)
    ring2, dev2 = classify(R2, kind)
    mine = dev2 & db.Region(db.Box(x, outer.bottom - PIECE_H * 3, x + PIECE_W, outer.top + PIECE_H * 3))
    if mine.count() != 1:
        die(f"{cell.name} {kind} {pos}: {mine.count()} device pieces in the column, expected 1")
    b = mine.bbox()
    f2 = b.bottom if sgn < 0 else b.top         # the edge facing the rail leg
    if pos == "outside5":
        f2 = b.top if sgn < 0 else b.bottom
    planned = far + sgn * DELTA_NM if pos == "outside5" else front
    if f2 != planned or b.width() != PIECE_W:
        die(f"{cell.name} {kind} {pos}: the copy's device edge is at {f2}, planned {planned}")
    left = ring2 & db.Region(db.Box(x, min(inner, far), x + PIECE_W, max(inner, far)))
    left_nm = 0 if left.is_empty() else min(p.bbox().height() for p in left.each())
    pen = sgn * (front - inner)
    if pos == "outside5":
        geom = (f"{'NMOS' if kind == 'ptap' else 'PMOS'} piece wholly outside the ring, "
                f"{abs(f2 - far)} nm beyond its outer edge (ring intact)")
    else:
        geom = (f"{'NMOS' if kind == 'ptap' else 'PMOS'} piece front edge y {front / 1000:.3f} um: "
                f"{pen} nm past the hole's inner edge (y {inner / 1000:.3f}), ring {width} nm wide, "
                f"{left_nm} nm of ring diffusion left across the piece")
    return geom


def run_check(gds, cell, log):
    p = subprocess.run([sys.executable, CHECK, gds, cell], stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    open(log, "w").write(p.stdout)
    return p.returncode, p.stdout


def judge(rc, txt, cell, kind, need, allow, want_fail):
    """ok?, what was seen. need: reasons that must appear for CELL KIND; allow: (reason, text) also fine."""
    fails = [ln for ln in txt.splitlines() if ln.startswith("FAIL ")]
    if not want_fail:
        ok = rc == 0 and not fails and f"OK {cell}" in txt
        return ok, ("passes (exit 0, OK " + cell + ")") if rc == 0 else \
            f"exit {rc}: {' | '.join(x[:110] for x in fails[:3])}"
    got, other = {}, []
    for ln in fails:
        m = re.match(rf"FAIL {cell} {kind} (\S+) (.*)", ln)
        if m and m.group(1) in need:
            got.setdefault(m.group(1), ln)
        elif m and any(m.group(1) == r and t in m.group(2) for r, t in allow):
            pass
        else:
            other.append(ln)
    ok = rc == 1 and set(got) == set(need) and not other
    seen = f"exit {rc}: " + (" | ".join(got[r][:140] for r in need if r in got) or "no " + "/".join(need) + " line")
    missing = [r for r in need if r not in got]
    if missing and rc:
        seen += f"; missing {'/'.join(missing)}"
    if other:
        seen += f"; other FAIL lines: {' | '.join(x[:110] for x in other[:3])}"
    return ok, seen


def main(argv):
    args = list(argv)
    gds = os.path.join(ROOT, "build", "gds", "sehold.gds")
    invert = "--invert" in args
    args = [a for a in args if a != "--invert"]
    if len(args) == 3 and args[1] == "--gds":
        gds, args = args[2], args[:1]
    if len(args) != 1 or args[0].startswith("-"):
        die("usage: ring_edge.py OUTDIR [--gds GDS] [--invert]")
    out = args[0]
    for f in (gds, CHECK):
        if not os.path.isfile(f):
            die(f"{f} not found")
    os.makedirs(out, exist_ok=True)
    t0 = time.time()
    kl = kit_layers()
    print("layers from " + LYP + " (= ring_check's constants): " +
          ", ".join(f"{LAYERS[k][0]} {v[0]}/{v[1]}" for k, v in kl.items()))
    src = db.Layout()
    src.read(gds)
    if abs(src.dbu - 0.001) > 1e-12:
        die(f"{gds}: dbu {src.dbu}, expected 0.001")
    bad = n = 0
    for name in CELLS:
        cell = src.cell(name)
        if cell is None:
            die(f"{gds} has no cell {name}")
        # the unchanged copy
        ly, c = copy_cell(src, cell)
        path = os.path.join(out, f"{name}.unchanged.gds")
        write(ly, path)
        rc, txt = run_check(path, name, path[:-4] + ".log")
        if rc == 2:
            die(f"ring_check exit 2 on {path}: {txt.strip()[-200:]}")
        ok, seen = judge(rc, txt, name, "", [], [], False)
        n += 1
        bad += not ok
        print(f"{'ok  ' if ok else 'FAIL'} {name} unchanged flat copy: expected pass: {seen}")
        R = regions(ly, c, kl)
        for kind in ("ptap", "ntap"):
            _, outer, hole = ring_geom(R, kind, name)
            print(f"     {name} {kind} ring: outer {outer.left / 1000:.3f},{outer.bottom / 1000:.3f};"
                  f"{outer.right / 1000:.3f},{outer.top / 1000:.3f} hole {hole.left / 1000:.3f},"
                  f"{hole.bottom / 1000:.3f};{hole.right / 1000:.3f},{hole.top / 1000:.3f} um")
            for leg in ("side", "rail"):
                for w in (DELTA_NM, 0):
                    tag = f"{name}.{kind}.{leg}.slot{w}"
                    path = os.path.join(out, tag + ".gds")
                    geom = slot_case(src, cell, kl, kind, leg, w, path)
                    rc, txt = run_check(path, name, path[:-4] + ".log")
                    if rc == 2:
                        die(f"ring_check exit 2 on {path}: {txt.strip()[-200:]}")
                    want_fail = (w > 0) != invert
                    ok, seen = judge(rc, txt, name, kind, ["open"],
                                     [("device-outside", "(the ring has no hole)")], want_fail)
                    n += 1
                    bad += not ok
                    print(f"{'ok  ' if ok else 'FAIL'} {name} {kind} slot{w:<2} {geom}; expected "
                          f"{'FAIL open' if want_fail else 'pass'}: {seen}")
            for pos in POSITIONS:
                tag = f"{name}.{kind}.dev.{pos}"
                path = os.path.join(out, tag + ".gds")
                geom = device_case(src, cell, kl, kind, pos, path)
                rc, txt = run_check(path, name, path[:-4] + ".log")
                if rc == 2:
                    die(f"ring_check exit 2 on {path}: {txt.strip()[-200:]}")
                need = {"at_outer": ["device-outside", "open"], "past5": ["device-outside", "open"],
                        "outside5": ["device-outside"]}.get(pos, [])
                want_fail = bool(need) != invert
                ok, seen = judge(rc, txt, name, kind, need or ["device-outside"], [], want_fail)
                n += 1
                bad += not ok
                exp = ("FAIL " + "+".join(need or ["device-outside"])) if want_fail else "pass"
                print(f"{'ok  ' if ok else 'FAIL'} {name} {kind} {pos:<11} {geom}; expected {exp}: {seen}")
    print(f"ring_edge: {n} copies{' (expectations inverted)' if invert else ''}, {bad} wrong outcomes, "
          f"{time.time() - t0:.1f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
