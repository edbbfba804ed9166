"""LEF-vs-layout check: the LEF abstract of each cell agrees with its GDS.

usage: /opt/eda/bin/python scripts/lef_vs_layout.py [--site NAME] LEF GDS [cell...]

For every MACRO of LEF (or only the cells named):
  * the GDS holds a cell of that name, FOREIGN names it, ORIGIN is 0 0;
  * SITE is the template site (default sehold_site);
  * SIZE equals the drawn boundary: the prBoundary box (prBoundary.boundary) if
    the cell has one, and in any case the boundary derived from the rails (the Metal1
    polygons under the VDD and VSS labels span exactly 0..W, and are centred on
    y=0 and y=H, so H = VDD top + VSS bottom);
  * every PORT RECT of every PIN lies inside the layout's pin shape of the same
    name on the same layer: inside the merged drawing polygon (e.g.
    Metal1.drawing) that carries a text label of that name on the layer's text
    purpose (Metal1.text), and, where the cell draws pin shapes (Metal1.pin),
    inside the pin-purpose shapes on that polygon;
  * every pin label of the layout has a LEF PIN with a RECT on its layer, and
    every LEF PIN has at least one RECT.
GDS layer numbers come from the kit's layer table by these names
(scripts/kitlayers.py); the LEF is read by scripts/lefinfo.py.
Prints "FAIL <cell> <pin|size|site|origin|foreign|cell> <reason> [detail]" per
fault and "OK <cell>" per good cell; exits 1 on any fault, 2 on bad input.
"""
import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kitlayers  # noqa: E402  (GDS layers by kit name: tech/sehold_values.json)
import lefinfo  # noqa: E402  (the shared LEF reader)

# the LEF routing layers this check knows; their GDS drawing, pin and text
# layers are <name>.drawing/.pin/.text of the kit's layer table
LEF_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def layers():
    """{LEF layer: (GDS layer, drawing, pin, text datatypes)}, and the boundary (layer, datatype)."""
    try:
        out = {}
        for n in LEF_LAYERS:
            (l, dd), (lp, dp), (lt, dt) = (kitlayers.ld(f"{n}.{p}") for p in ("drawing", "pin", "text"))
            if not l == lp == lt:
                die(f"the kit's layer table puts {n} drawing/pin/text on layers {l}/{lp}/{lt}")
            out[n] = (l, dd, dp, dt)
        return out, kitlayers.ld("prBoundary.boundary")
    except kitlayers.KitTableError as e:
        die(str(e))


def die(msg):
    print(f"lef_vs_layout: {msg}", file=sys.stderr)
    sys.exit(2)


def read_lef(path):
    """{macro: {size, site, origin, foreign, pins: {name: {rects: [(layer, x0,y0,x1,y1)], ..}}}}"""
    try:
        return lefinfo.read_lef(path, rects_only=True)
    except lefinfo.LefError as e:
        die(str(e))


def region(ly, cell, l, d):
    li = ly.find_layer(l, d)
    r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


def labels(ly, cell, l, d):
    """[(text, x, y)] of the texts on l/d, flattened."""
    out = []
    li = ly.find_layer(l, d)
    if li is None:
        return out
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            p = it.trans() * s.text.trans.disp
            out.append((s.text.string, p.x, p.y))
        it.next()
    return out


def net_poly(draw, x, y):
    """Merged drawing polygons touching the label point."""
    return draw.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))


def check_cell(name, m, ly, site, um, LAYERS, BOUNDARY):
    faults = []

    def fail(what, reason, detail=""):
        faults.append(f"FAIL {name} {what} {reason}" + (f" {detail}" if detail else ""))

    c = ly.cell(name)
    if c is None:
        fail("cell", "missing-in-gds", "the LEF has the MACRO, the GDS has no such cell")
        return faults
    if m["foreign"] != name:
        fail("foreign", "mismatch", f"FOREIGN {m['foreign']}")
    if m["origin"] not in (None, (0.0, 0.0)):
        fail("origin", "nonzero", f"ORIGIN {m['origin']}")
    if m["site"] != site:
        fail("site", "mismatch", f"SITE {m['site']}, expected {site}")
    # boundary: prBoundary, and from the rails
    bounds = {}
    b = region(ly, c, *BOUNDARY).bbox()
    if not b.empty():
        bounds["prBoundary"] = b
    m1 = region(ly, c, *LAYERS["Metal1"][:2])
    txt = labels(ly, c, LAYERS["Metal1"][0], LAYERS["Metal1"][3])
    rails = {}
    for n in ("VDD", "VSS"):
        pts = [(x, y) for (s, x, y) in txt if s == n]
        if pts:
            rails[n] = net_poly(m1, *pts[0]).bbox()
    if len(rails) == 2 and not rails["VDD"].empty() and not rails["VSS"].empty():
        vdd, vss = rails["VDD"], rails["VSS"]
        if (vdd.left, vdd.right) != (vss.left, vss.right):
            fail("size", "rails-differ", f"VDD rail x {vdd.left*um:.3f}..{vdd.right*um:.3f}, "
                 f"VSS rail x {vss.left*um:.3f}..{vss.right*um:.3f}")
        bounds["rails"] = db.Box(vss.left, 0, vss.right, vdd.top + vss.bottom)
    else:
        fail("size", "no-rails", "no Metal1 polygon under both a VDD and a VSS label")
    if m["size"] is None:
        fail("size", "missing", "no SIZE in the MACRO")
    else:
        sw, sh = (round(v / um) for v in m["size"])
        for how, bb in bounds.items():
            if (bb.left, bb.bottom) != (0, 0) or (bb.width(), bb.height()) != (sw, sh):
                fail("size", "mismatch",
                     f"SIZE {m['size'][0]:.3f} BY {m['size'][1]:.3f}, {how} boundary "
                     f"{bb.left*um:.3f} {bb.bottom*um:.3f} {bb.right*um:.3f} {bb.top*um:.3f}")
    # pins
    lefpins = {p: v["rects"] for p, v in m["pins"].items()}
    for pin, rects in lefpins.items():
        if not rects:
            fail(pin, "no-rect", "LEF PIN has no PORT RECT")
    cache = {}
    for lname, (l, dd, dp, dt) in LAYERS.items():
        draw = region(ly, c, l, dd)
        pins = region(ly, c, l, dp)
        txt = labels(ly, c, l, dt)
        cache[lname] = (draw, pins, txt)
        for (s, x, y) in txt:
            if not any(r[0] == lname for r in lefpins.get(s, [])):
                fail(s, "no-lef-pin", f"layout label {s} on {lname} at "
                     f"({x*um:.3f}, {y*um:.3f}) has no LEF PIN RECT on {lname}")
    for pin, rects in lefpins.items():
        for (lname, x0, y0, x1, y1) in rects:
            rtxt = f"RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} on {lname}"
            if lname not in cache:
                fail(pin, "bad-layer", f"{rtxt}: layer not known to this check")
                continue
            draw, pins, txt = cache[lname]
            pts = [(x, y) for (s, x, y) in txt if s == pin]
            if not pts:
                fail(pin, "no-label", f"{rtxt}: the layout has no label {pin} on {lname}")
                continue
            net = db.Region()
            for (x, y) in pts:
                net += net_poly(draw, x, y)
            net.merge()
            rr = db.Region(db.Box(round(x0 / um), round(y0 / um), round(x1 / um), round(y1 / um)))
            if not (rr - net).is_empty():
                fail(pin, "off-shape", f"{rtxt} is not inside the {lname} polygon labelled {pin}")
                continue
            pshape = pins.interacting(net) & net
            if not pins.is_empty() and not (rr - pshape).is_empty():
                fail(pin, "off-pin-shape", f"{rtxt} is not inside the {lname} pin shapes "
                     f"(datatype {dp}) of {pin}")
    return faults


def main(argv):
    site = "sehold_site"
    args = list(argv)
    if len(args) >= 2 and args[0] == "--site":
        site, args = args[1], args[2:]
    if len(args) < 2 or any(a.startswith("-") for a in args):
        die("usage: lef_vs_layout.py [--site NAME] LEF GDS [cell...]")
    lef, gds = args[0], args[1]
    macros = read_lef(lef)
    LAYERS, BOUNDARY = layers()
    if not os.path.isfile(gds):
        die(f"GDS file '{gds}' not found")
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:  # noqa: BLE001
        die(f"cannot read GDS '{gds}': {e}")
    um = ly.dbu
    names = args[2:]
    for n in names:
        if n not in macros:
            die(f"cell '{n}' has no MACRO in {lef}")
    if not names:
        # every cell of either file: a GDS cell without MACRO is a fault too
        names = list(macros) + [c.name for c in ly.each_cell() if c.name not in macros]
        if not names:
            die(f"neither {lef} nor {gds} has a cell")
    nbad = 0
    for n in names:
        if n not in macros:
            nbad += 1
            print(f"FAIL {n} cell missing-in-lef the GDS has the cell, the LEF has no MACRO")
            continue
        f = check_cell(n, macros[n], ly, site, um, LAYERS, BOUNDARY)
        if f:
            nbad += 1
            print("\n".join(f))
        else:
            print(f"OK {n} ({len(macros[n]['pins'])} pins)")
    print(f"lef_vs_layout: {len(names)} cells, {nbad} with faults")
    return 1 if nbad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
