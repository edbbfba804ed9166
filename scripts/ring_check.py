"""Guard-ring continuity check (KLayout Python).

usage: /opt/eda/bin/python scripts/ring_check.py [--tap TAPCELL] GDS [cell...]

Per cell, two rings are checked:
  ptap = Activ covered by pSD, outside NWell
  ntap = Activ inside NWell, not covered by pSD
and the devices they must enclose:
  NMOS = Activ outside NWell and pSD (its gates: GatPoly over it)
  PMOS = Activ inside NWell and under pSD
A ring passes when, after merging its diffusion (flattened):
  1. it is exactly one polygon                       (else "missing" / "split")
  2. its outer contour is a rectangle, i.e. the polygon with its holes filled
     equals its bounding box: a gap cut anywhere in the loop opens the hole to
     the outside and leaves a notch in the contour   (else "open", with the
     notch's box)
  3. it has at most one hole                         (else "holes")
  4. every device of its kind (Activ and the gates on it) lies inside that
     hole; a ring with devices to enclose must have the hole ("device-outside")
  5. no GatPoly crosses the ring diffusion (a gate on the tap would be a device
     in the ring and cut the loop electrically)   (else "gate-on-ring")
So a cell with no device may carry solid tap diffusion (fill_1, tap cell: 0
holes); a cell with devices needs one closed loop around them.
A tapless cell (a ring that ends exactly on the cell's left or right boundary
edge instead of closing on or across it) is checked placed between two tap
cells (--tap, default sehold_tap from the same GDS), as it is used in a row.
The layers are the kit's Activ.drawing, pSD.drawing, NWell.drawing,
GatPoly.drawing, Metal1.drawing/.text and prBoundary.boundary; their GDS numbers
come from the kit's layer table (scripts/kitlayers.py).
Prints "OK <cell>" or "FAIL <cell> <ptap|ntap> <reason> <detail>" per fault;
exits 1 on any fault, 2 on bad input.
"""
import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kitlayers  # noqa: E402  (GDS layers by kit name: tech/sehold_values.json)

# the layers of this check, by their name in the kit's layer table
NAMES = {"ACTIV": "Activ.drawing", "GATPOLY": "GatPoly.drawing", "PSD": "pSD.drawing",
         "NWELL": "NWell.drawing", "METAL1": "Metal1.drawing", "M1TXT": "Metal1.text",
         "BOUNDARY": "prBoundary.boundary"}
ACTIV = GATPOLY = PSD = NWELL = METAL1 = M1TXT = BOUNDARY = None


def load_layers():
    """Set the layer constants from the kit's layer table: {constant: (layer, datatype)}."""
    try:
        got = {k: kitlayers.ld(n) for k, n in NAMES.items()}
    except kitlayers.KitTableError as e:
        die(str(e))
    globals().update(got)
    return got


def die(msg):
    print(f"ring_check: {msg}", file=sys.stderr)
    sys.exit(2)


def reg(ly, cell, ld):
    li = ly.find_layer(*ld)
    r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


def boundary(ly, cell):
    """Cell boundary: prBoundary, else the x extent of the Metal1 under the VSS label."""
    b = reg(ly, cell, BOUNDARY).bbox()
    if not b.empty():
        return b
    li = ly.find_layer(*M1TXT)
    if li is not None:
        m1 = reg(ly, cell, METAL1)
        for s in cell.shapes(li).each():
            if s.is_text() and s.text_string == "VSS":
                p = s.text.trans.disp
                r = m1.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).bbox()
                if not r.empty():
                    return db.Box(r.left, 0, r.right, 0)
    return None


def layers(ly, cell, shift=0):
    d = {k: reg(ly, cell, ld).moved(shift, 0) for k, ld in
         (("act", ACTIV), ("poly", GATPOLY), ("psd", PSD), ("nw", NWELL))}
    return d


def classify(L):
    act, psd, nw, poly = L["act"], L["psd"], L["nw"], L["poly"]
    ptap = (act & psd) - nw
    ntap = (act & nw) - psd
    ndev = act - psd - nw
    pdev = act & psd & nw
    return {"ptap": (ptap, ndev, ndev & poly), "ntap": (ntap, pdev, pdev & poly)}


def um(v, dbu):
    return f"{v * dbu:.3f}"


def box_um(b, dbu):
    return f"({um(b.left, dbu)},{um(b.bottom, dbu)};{um(b.right, dbu)},{um(b.top, dbu)})"


def check_ring(kind, ring, dev, gates, poly, dbu):
    """List of (reason, detail) for one ring."""
    polys = list(ring.each())
    if not polys:
        return [("missing", f"no {kind} diffusion")]
    if len(polys) > 1:
        return [("split", f"{len(polys)} separate pieces: " +
                 " ".join(box_um(p.bbox(), dbu) for p in polys))]
    p = polys[0]
    out = []
    filled = db.Region(db.Polygon(list(p.each_point_hull())))
    notch = db.Region(p.bbox()) - filled
    if not notch.is_empty():
        bb = p.bbox()
        frame = db.Region(bb) - db.Region(bb.enlarged(-1, -1))
        mouth = (notch & frame).merged()
        where = " ".join(box_um(q.bbox(), dbu) for q in list(mouth.each())[:4])
        out.append(("open", f"the loop is cut: opening at {where} (notch {box_um(notch.bbox(), dbu)})"))
    nh = p.holes()
    if nh > 1:
        out.append(("holes", f"{nh} holes, a ring has one"))
    hole = filled - ring
    for what, r in (("device Activ", dev), ("gate", gates)):
        stray = (r - hole).merged()
        if not stray.is_empty():
            where = " ".join(box_um(q.bbox(), dbu) for q in list(stray.each())[:4])
            out.append(("device-outside", f"{what} at {where} is not inside "
                        f"the {kind} ring's hole" + (" (the ring has no hole)" if nh == 0 else "")))
            break
    on = ring & poly
    if not on.is_empty():
        out.append(("gate-on-ring", f"GatPoly crosses the {kind} diffusion at {box_um(on.bbox(), dbu)}"))
    return out


def check_cell(ly, cell, tapname):
    dbu = ly.dbu
    L = layers(ly, cell)
    rings = classify(L)
    ctx = ""
    b = boundary(ly, cell)
    # tapless: a ring ends exactly on a boundary edge
    tapless = False
    if b is not None:
        for kind in ("ptap", "ntap"):
            rb = rings[kind][0].bbox()
            if not rb.empty() and (rb.left == b.left or rb.right == b.right):
                tapless = True
    if tapless:
        tap = ly.cell(tapname) if tapname else None
        if tap is None:
            return [f"FAIL {cell.name} ring tapless-no-tap the rings end on the cell edges and "
                    f"there is no tap cell '{tapname}' to close them"]
        tb = boundary(ly, tap)
        if tb is None:
            return [f"FAIL {cell.name} ring tapless-no-tap tap cell '{tapname}' has no boundary"]
        Lt1 = layers(ly, tap, b.left - tb.right)
        Lt2 = layers(ly, tap, b.right - tb.left)
        L = {k: (L[k] + Lt1[k] + Lt2[k]).merged() for k in L}
        # devices of the tap cells count too: they must be enclosed as well
        rings = classify(L)
        ctx = f" (placed between two {tapname})"
    faults = []
    for kind in ("ptap", "ntap"):
        ring, dev, gates = rings[kind]
        for reason, detail in check_ring(kind, ring, dev, gates, L["poly"], dbu):
            faults.append(f"FAIL {cell.name} {kind} {reason} {detail}{ctx}")
    return faults


def main(argv):
    args = list(argv)
    tapname = "sehold_tap"
    if len(args) >= 2 and args[0] == "--tap":
        tapname, args = args[1], args[2:]
    if not args or any(a.startswith("-") for a in args):
        die("usage: ring_check.py [--tap TAPCELL] GDS [cell...]")
    gds = args[0]
    if not os.path.isfile(gds):
        die(f"GDS file '{gds}' not found")
    load_layers()
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:  # noqa: BLE001
        die(f"cannot read GDS '{gds}': {e}")
    names = args[1:] or [c.name for c in ly.top_cells()]
    nbad = 0
    for n in names:
        c = ly.cell(n)
        if c is None:
            die(f"cell '{n}' is not in {gds}")
        f = check_cell(ly, c, tapname)
        if f:
            nbad += 1
            print("\n".join(f))
        else:
            print(f"OK {n}")
    print(f"ring_check: {len(names)} cells, {nbad} with a broken ring")
    return 1 if nbad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
