"""Damage a copy of a layout or LEF for the mutation tests (KLayout Python).

Every command reads its input, changes a copy and writes it to OUT (through a
temporary name, renamed at the end). Nothing here edits a source file. Each
command prints one line "DAMAGE <cell> <kind> <detail>" saying what it did
(coordinates in um), or exits 2 with "mutate: <reason>" when the damage
is impossible (bad input), or exits 3 with "mutate: not applicable: ..."
when the cell has no structure of the kind asked for (e.g. a fill cell has
no gate bar).

usage: /opt/eda/bin/python scripts/mutate.py COMMAND ...
  spacing  IN.gds CELL OUT.gds LAYER [GAP]
        move one LAYER (M1 or GatPoly) polygon towards its nearest neighbour
        so that their facing edges end GAP um apart (default mut_space, 0.12,
        below the kit's M1.b / Gat.b of 0.18). Metal1 rails are never moved.
  contact  IN.gds CELL OUT.gds
        remove the only contact (Cont.drawing) of a GatPoly gate bar (an NMOS bar
        first, leftmost first, a bar whose net has a pin label before one
        without): the gate then floats. Its Metal1 stays.
        Prints net=<label> (the pin label on that Metal1, '?' if none).
  cut      IN.gds CELL OUT.gds
        cut an inner node: in the Metal1 net without a label that joins
        diffusion contacts (a drain) to gate contacts, erase a band of Metal1
        between the two groups, so the gates it drove float.
  ringgap  IN.gds CELL OUT.gds ptap|ntap
        cut a mut_ring_slot (0.30 um) wide slot through the mid-cell segment
        of the ptap (or ntap) guard-ring diffusion (Activ.drawing) at the
        cell's centre line.
        Writes every cell of IN (only CELL damaged).
  swaplabels IN.gds CELL OUT.gds NAME1 NAME2
        swap the Metal1 pin labels (Metal1.text) NAME1 and NAME2.
  swapnets IN.spice CELL OUT.spice NET1 NET2
        swap two nets of subckt CELL in a CDL/SPICE netlist (schematic side),
        everywhere in its body and header (the port order keeps its names).
  libdelay [--table cell_rise] [--at ROW,COL] IN.lib OUT.lib CELL...|--all
        halve entry ROW,COL (0-based, default 3,3: the 7x7 table's mid
        point) of the first TABLE group of each CELL (--all: every cell
        that has one) in a copy of a Liberty file.
  lefpin   IN.lef OUT.lef [--dx DX] CELL:PIN [CELL:PIN...]
        move every PORT RECT of PIN in MACRO CELL right by DX um (default
        mut_lefpin_shift, 0.30: more than a 0.26 um pin strip, so the RECT
        leaves its shape; a rail RECT then sticks out of the cell's end).
  drcpack  LIB.gds OUT.gds MANIFEST CELL...
        one GDS (top cell mut_drc) holding, 20 um apart (columns wider for wide cells), each CELL as drawn
        and its spacing-damaged copies CELL_mut_M1 / CELL_mut_GatPoly (where
        the cell has such a pair). MANIFEST, one line per placement:
          orig CELL - CELL  <cell bbox, local> <bbox in mut_drc>
          damage CELL RULE DCELL <gap box, local> <gap box in mut_drc> # what
          skip CELL RULE <reason>
GDS layers by kit layer name and the values above (mut_*) from the one table,
tech/sehold_values.json (scripts/kitlayers.py); LEF lines walked by
scripts/lefinfo.py.
"""
import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kitlayers  # noqa: E402  (layers and values: tech/sehold_values.json)
import lefinfo  # noqa: E402  (the shared LEF reader)

# the layers used here, by their name in the kit's layer table
KIT_NAMES = {"Activ": "Activ.drawing", "GatPoly": "GatPoly.drawing", "Cont": "Cont.drawing",
             "M1": "Metal1.drawing", "M1pin": "Metal1.pin", "M1txt": "Metal1.text",
             "M2": "Metal2.drawing", "M2pin": "Metal2.pin", "M2txt": "Metal2.text",
             "M3": "Metal3.drawing", "M3pin": "Metal3.pin", "M3txt": "Metal3.text",
             "pSD": "pSD.drawing", "NWell": "NWell.drawing", "Boundary": "prBoundary.boundary"}
L = {}   # name -> (layer, datatype), filled from the kit's table on first use
RULE = {"M1": "M1.b", "GatPoly": "Gat.b"}


def table(what, name):
    """kitlayers.ld / kitlayers.value, exit 2 with the table's message on an error."""
    try:
        return kitlayers.ld(name) if what == "ld" else kitlayers.value(name)
    except kitlayers.KitTableError as e:
        die(str(e))


def rail_w():
    """Half the rail width: Metal1 within this of y=0 or y=H is a rail."""
    return table("value", "rail_width") / 2


def die(msg, code=2):
    print(f"mutate: {msg}", file=sys.stderr)
    sys.exit(code)


def na(msg):
    """The damage does not apply to this cell (exit 3, not an error)."""
    die("not applicable: " + msg, 3)


def load(path, cell):
    if not os.path.isfile(path):
        die(f"input '{path}' not found")
    ly = db.Layout()
    ly.read(path)
    c = ly.cell(cell)
    if c is None:
        die(f"cell '{cell}' is not in {path}")
    return ly, c


def write(ly, cell, out):
    """Write only CELL (flattened) to OUT, atomically."""
    tmp = out + ".tmp.gds"
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    ly.update()
    opt = db.SaveLayoutOptions()
    opt.add_cell(cell.cell_index())
    ly.write(tmp, opt)
    os.replace(tmp, out)


def write_all(ly, out):
    tmp = out + ".tmp.gds"
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    ly.write(tmp)
    os.replace(tmp, out)


def li(ly, name):
    if name not in L:
        L[name] = table("ld", KIT_NAMES[name])
    return ly.layer(*L[name])


def flat(ly, cell):
    cell.flatten(True)


def reg(ly, cell, name):
    r = db.Region(cell.shapes(li(ly, name)))
    r.merge()
    return r


def put(ly, cell, name, r):
    s = cell.shapes(li(ly, name))
    s.clear()
    s.insert(r)


def um(v, dbu):
    return f"{v * dbu:.3f}"


def box_um(b, dbu):
    return " ".join(um(v, dbu) for v in (b.left, b.bottom, b.right, b.top))


def height(ly, cell):
    b = reg(ly, cell, "Boundary").bbox()
    if b.empty():
        li(ly, "Boundary")
        die(f"cell '{cell.name}' has no prBoundary ({L['Boundary'][0]}/{L['Boundary'][1]})")
    return b


# ---------------------------------------------------------------- spacing
def spacing_damage(ly, cell, layer, gap_um):
    """Move one polygon of LAYER; returns (damage box, detail) or None."""
    dbu = ly.dbu
    gap = round(gap_um / dbu)
    r = reg(ly, cell, layer)
    polys = list(r.each())
    bb = height(ly, cell)
    rail = round(rail_w() / dbu)

    def movable(p):
        if layer != "M1":
            return True
        b = p.bbox()
        return b.bottom > bb.bottom + rail and b.top < bb.top - rail
    cands = []
    for i, q in enumerate(polys):
        if not movable(q):
            continue
        rq = db.Region(q)
        others = db.Region([p for j, p in enumerate(polys) if j != i])
        ep = rq.separation_check(others, round(2.0 / dbu), False, db.Metrics.Projection)
        for e in ep.each():
            d = e.distance()
            if d <= gap:
                continue
            e1, e2 = e.first, e.second      # e1 on q, e2 on the other polygon
            if e1.dx() == 0 and e2.dx() == 0:
                v = db.Vector((1 if e2.p1.x > e1.p1.x else -1) * (d - gap), 0)
            elif e1.dy() == 0 and e2.dy() == 0:
                v = db.Vector(0, (1 if e2.p1.y > e1.p1.y else -1) * (d - gap))
            else:
                continue
            cands.append((d, i, v, e))
    cands.sort(key=lambda t: (t[0], t[1]))
    for d, i, v, e in cands:
        moved = db.Region(polys[i]).moved(v)
        rest = db.Region([p for j, p in enumerate(polys) if j != i])
        if not (moved & rest).is_empty() or not moved.interacting(rest).is_empty():
            continue   # would touch another shape: not a spacing cut
        new = (rest + moved).merged()
        # the gap: between the moved edge and the neighbour's edge
        e1 = e.first.moved(v)
        gbox = e1.bbox() + e.second.bbox()
        put(ly, cell, layer, new)
        if layer == "M1":   # keep the pin shapes on the moved metal
            pins = reg(ly, cell, "M1pin")
            mp = pins & db.Region(polys[i])
            put(ly, cell, "M1pin", (pins - mp) + mp.moved(v))
        return gbox, (f"moved {layer} polygon {box_um(polys[i].bbox(), dbu)} by "
                      f"({um(v.x, dbu)},{um(v.y, dbu)}): space {um(d, dbu)} -> {um(gap, dbu)} "
                      f"at {box_um(gbox, dbu)}")
    return None


def cmd_spacing(a):
    if len(a) not in (4, 5):
        die("usage: spacing IN.gds CELL OUT.gds M1|GatPoly [GAP]")
    src, name, out, layer = a[:4]
    if layer not in RULE:
        die(f"layer '{layer}' not supported (M1 or GatPoly)")
    gap = float(a[4]) if len(a) > 4 else table("value", "mut_space")
    ly, c = load(src, name)
    flat(ly, c)
    res = spacing_damage(ly, c, layer, gap)
    if res is None:
        na(f"cell '{name}' has no movable {layer} polygon pair")
    write(ly, c, out)
    print(f"DAMAGE {name} spacing {RULE[layer]} {res[1]}")


# ---------------------------------------------------------------- contact
def cmd_contact(a):
    if len(a) != 3:
        die("usage: contact IN.gds CELL OUT.gds")
    src, name, out = a
    ly, c = load(src, name)
    flat(ly, c)
    dbu = ly.dbu
    poly = reg(ly, c, "GatPoly")
    cont = db.Region(c.shapes(li(ly, "Cont")))
    act, nw = reg(ly, c, "Activ"), reg(ly, c, "NWell")
    single = []
    for p in poly.each():
        rp = db.Region(p)
        cs = cont.interacting(rp)
        if cs.count() != 1 or (rp & act).is_empty():
            continue
        nmos = not ((rp & act) - nw).is_empty()
        cp = list(cs.each())[0]
        net = label_of(ly, c, db.Region(cp))
        single.append((net == "?", 0 if nmos else 1, p.bbox().left, p.bbox().bottom, p, cp, net))
    if not single:
        na(f"cell '{name}' has no gate bar with exactly one contact")
    single.sort(key=lambda t: t[:4])
    _, kind, _, _, p, cp, net = single[0]
    s = c.shapes(li(ly, "Cont"))
    rm = [sh for sh in s.each() if sh.polygon == cp or sh.bbox() == cp.bbox()]
    if len(rm) != 1:
        die(f"cannot isolate the contact {box_um(cp.bbox(), dbu)}")
    s.erase(rm[0])
    write(ly, c, out)
    print(f"DAMAGE {name} contact net={net} removed the only contact {box_um(cp.bbox(), dbu)} of the "
          f"{'NMOS' if kind == 0 else 'PMOS'} gate bar {box_um(p.bbox(), dbu)}")


def label_of(ly, c, where):
    """Name of the Metal1 pin label on the Metal1 polygon over WHERE, or '?'."""
    m1 = reg(ly, c, "M1").interacting(where)
    for s in c.shapes(li(ly, "M1txt")).each():
        if s.is_text():
            q = s.text.trans.disp
            if not m1.interacting(db.Region(db.Box(q.x - 1, q.y - 1, q.x + 1, q.y + 1))).is_empty():
                return s.text_string
    return "?"


# ---------------------------------------------------------------- cut
def cmd_cut(a):
    if len(a) != 3:
        die("usage: cut IN.gds CELL OUT.gds")
    src, name, out = a
    ly, c = load(src, name)
    flat(ly, c)
    dbu = ly.dbu
    m1 = reg(ly, c, "M1")
    cont = db.Region(c.shapes(li(ly, "Cont")))
    poly, act = reg(ly, c, "GatPoly"), reg(ly, c, "Activ")
    gcont = cont.interacting(poly)
    dcont = cont.interacting(act)
    txt = []
    it = c.shapes(li(ly, "M1txt")).each()
    for s in it:
        if s.is_text():
            txt.append(s.text.trans.disp)
    pad = round(table("value", "mut_cut_margin") / dbu)
    for p in m1.each():
        rp = db.Region(p)
        if any(rp.interacting(db.Region(db.Box(q.x - 1, q.y - 1, q.x + 1, q.y + 1))).count() for q in txt):
            continue   # a pin net
        g = gcont.interacting(rp).bbox()
        d = dcont.interacting(rp).bbox()
        if g.empty() or d.empty():
            continue
        pb = p.bbox()
        if d.right < g.left:
            band = db.Box(d.right + pad, pb.bottom, g.left - pad, pb.top)
        elif g.right < d.left:
            band = db.Box(g.right + pad, pb.bottom, d.left - pad, pb.top)
        elif d.top < g.bottom:
            band = db.Box(pb.left, d.top + pad, pb.right, g.bottom - pad)
        elif g.top < d.bottom:
            band = db.Box(pb.left, g.top + pad, pb.right, d.bottom - pad)
        else:
            continue
        if band.empty() or band.width() <= 0 or band.height() <= 0:
            continue
        left = (rp - db.Region(band)).merged()
        if left.count() < 2:
            continue   # the band does not separate it
        put(ly, c, "M1", (m1 - (rp & db.Region(band))).merged())
        write(ly, c, out)
        print(f"DAMAGE {name} cut inner Metal1 net {box_um(pb, dbu)}: erased {box_um(band, dbu)} "
              f"between drain contacts {box_um(d, dbu)} and gate contacts {box_um(g, dbu)}")
        return
    na(f"cell '{name}' has no unlabelled Metal1 net joining a drain to gates")


# ---------------------------------------------------------------- ring gap
def cmd_ringgap(a):
    if len(a) != 4 or a[3] not in ("ptap", "ntap"):
        die("usage: ringgap IN.gds CELL OUT.gds ptap|ntap")
    src, name, out, kind = a
    ly, c = load(src, name)
    flat(ly, c)
    dbu = ly.dbu
    act, psd, nw = reg(ly, c, "Activ"), reg(ly, c, "pSD"), reg(ly, c, "NWell")
    ring = ((act & psd) - nw) if kind == "ptap" else ((act & nw) - psd)
    if ring.is_empty():
        na(f"cell '{name}' has no {kind} diffusion")
    b = height(ly, c)
    xm = (b.left + b.right) // 2
    hw = round(table("value", "mut_ring_slot") / 2 / dbu)   # slot wider than Act.b: DRC stays clean
    # pieces of the ring on the centre line; the mid-cell segment is the one
    # nearest to the cell's middle height
    line = ring & db.Region(db.Box(xm - hw, b.bottom - 10000, xm + hw, b.top + 10000))
    ym = (b.bottom + b.top) // 2
    pieces = sorted(line.each(), key=lambda p: abs((p.bbox().bottom + p.bbox().top) // 2 - ym))
    if not pieces:
        die(f"the {kind} ring of '{name}' does not cross the cell's centre line")
    seg = pieces[0].bbox()
    slot = db.Box(xm - hw, seg.bottom, xm + hw, seg.top)
    put(ly, c, "Activ", (act - db.Region(slot)).merged())
    write_all(ly, out)   # keep the other cells (the tap cell a tapless cell is checked with)
    print(f"DAMAGE {name} ringgap {kind}: Activ slot {box_um(slot, dbu)} cut through the mid-cell "
          f"{kind} segment")


# ---------------------------------------------------------------- labels
def cmd_swaplabels(a):
    if len(a) != 5:
        die("usage: swaplabels IN.gds CELL OUT.gds NAME1 NAME2")
    src, name, out, n1, n2 = a
    ly, c = load(src, name)
    flat(ly, c)
    found = {n1: 0, n2: 0}
    # every label of the two pins, on every metal (a sync's CLK pin is Metal1 + Metal3)
    for lname in ("M1txt", "M1pin", "M1", "M2txt", "M2pin", "M2", "M3txt", "M3pin", "M3"):
        for s in c.shapes(li(ly, lname)).each():
            if s.is_text() and s.text_string in found:
                if lname.startswith("M1"):
                    found[s.text_string] += 1
                s.text_string = n2 if s.text_string == n1 else n1
    for n, k in found.items():
        if not k:
            die(f"cell '{name}' has no Metal1 label '{n}'")
    write(ly, c, out)
    print(f"DAMAGE {name} swaplabels {n1} <-> {n2}")


# ---------------------------------------------------------------- netlist
def cmd_swapnets(a):
    if len(a) != 5:
        die("usage: swapnets IN.spice CELL OUT.spice NET1 NET2")
    src, name, out, n1, n2 = a
    if not os.path.isfile(src):
        die(f"netlist '{src}' not found")
    lines = open(src).read().split("\n")
    inside = False
    cnt = {n1: 0, n2: 0}
    sw = {n1.lower(): n2, n2.lower(): n1}
    for i, ln in enumerate(lines):
        t = ln.split()
        if t and t[0].lower() == ".subckt" and len(t) > 1:
            inside = t[1].lower() == name.lower()
            if inside:
                lines[i] = " ".join(t[:2] + [sw.get(w.lower(), w) for w in t[2:]])
                for w in t[2:]:
                    if w.lower() in sw:
                        cnt[sw[w.lower()]] += 1
            continue
        if inside and t and t[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside and t and not ln.startswith("*"):
            new = [t[0]] + [sw.get(w.lower(), w) if "=" not in w else w for w in t[1:]]
            for w in t[1:]:
                if w.lower() in sw:
                    cnt[sw[w.lower()]] += 1
            lines[i] = " ".join(new)
    for n, k in cnt.items():
        if not k:
            die(f"net '{n}' not found in subckt {name} of {src}")
    tmp = out + ".tmp"
    open(tmp, "w").write("\n".join(lines))
    os.replace(tmp, out)
    print(f"DAMAGE {name} swapnets {n1} <-> {n2} in the subckt (ports and devices)")


# ---------------------------------------------------------------- Liberty
def cmd_libdelay(a):
    import re
    args = list(a)
    table, at = "cell_rise", (3, 3)
    while args and args[0] in ("--table", "--at"):
        if len(args) < 2:
            die(f"{args[0]} needs a value")
        if args[0] == "--table":
            table = args[1]
        else:
            try:
                at = tuple(int(v) for v in args[1].split(","))
                assert len(at) == 2
            except (ValueError, AssertionError):
                die(f"--at wants ROW,COL (0-based), got '{args[1]}'")
        args = args[2:]
    if len(args) < 3:
        die("usage: libdelay [--table cell_rise] [--at ROW,COL] IN.lib OUT.lib CELL...|--all")
    src, out, cells = args[0], args[1], args[2:]
    if not os.path.isfile(src):
        die(f"Liberty '{src}' not found")
    t = open(src).read()
    heads = [(m.start(), m.group(1)) for m in re.finditer(r"\bcell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", t)]
    if not heads:
        die(f"no cell group in {src}")
    spans = {n: (b, heads[k + 1][0] if k + 1 < len(heads) else len(t)) for k, (b, n) in enumerate(heads)}
    if cells == ["--all"]:
        cells = [n for n, (b, e) in spans.items() if re.search(rf"\b{table}\s*\(", t[b:e])]
        if not cells:
            na(f"no cell of {src} has a {table} table")
    edits = []
    for c in cells:
        if c not in spans:
            die(f"cell '{c}' is not in {src}")
        b, e = spans[c]
        m = re.search(rf"\b{table}\s*\([^)]*\)\s*\{{", t[b:e])
        if not m:
            na(f"cell '{c}' has no {table} table")
        v = re.search(r"values\s*\(", t[b + m.end():e])
        if not v:
            die(f"cell '{c}': {table} has no values")
        pos = b + m.end() + v.end()
        rows = list(re.finditer(r'"([^"]*)"', t[pos:e]))
        if at[0] >= len(rows):
            die(f"cell '{c}': {table} has {len(rows)} rows, no row {at[0]}")
        r = rows[at[0]]
        vals = r.group(1).split(",")
        if at[1] >= len(vals):
            die(f"cell '{c}': {table} row {at[0]} has {len(vals)} values, no column {at[1]}")
        old = float(vals[at[1]])
        vals[at[1]] = f" {old / 2:.5f}" if at[1] else f"{old / 2:.5f}"
        edits.append((pos + r.start(1), pos + r.end(1), ",".join(vals)))
        print(f"DAMAGE {c} libdelay {table}[{at[0]}][{at[1]}] {old:.5f} -> {old / 2:.5f} (halved)")
    for s0, e0, new in sorted(edits, reverse=True):
        t = t[:s0] + new + t[e0:]
    tmp = out + ".tmp"
    open(tmp, "w").write(t)
    os.replace(tmp, out)


# ---------------------------------------------------------------- LEF pin
def cmd_lefpin(a):
    if len(a) < 3:
        die("usage: lefpin IN.lef OUT.lef [--dx DX] CELL:PIN [CELL:PIN...]")
    src, out, rest = a[0], a[1], a[2:]
    dx = None
    if rest and rest[0] == "--dx":
        if len(rest) < 2:
            die("--dx needs a value")
        dx, rest = float(rest[1]), rest[2:]
    want = {}
    for t in rest:
        cell, _, pin = t.partition(":")
        if not cell or not pin:
            die(f"bad CELL:PIN '{t}'")
        want[cell] = pin
    if not want:
        die("no CELL:PIN given")
    if dx is None:
        dx = table("value", "mut_lefpin_shift")
    if not os.path.isfile(src):
        die(f"LEF '{src}' not found")
    lines = open(src).read().split("\n")
    n = {}
    for i, t, c in lefinfo.scan(lines):
        mac = c.macro
        if mac in want and c.pin == want[mac] and t[0] == "RECT":
            x0, y0, x1, y1 = (float(v) for v in t[1:5])
            ln = lines[i]
            ind = ln[:len(ln) - len(ln.lstrip())]
            lines[i] = f"{ind}RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;"
            n[mac] = n.get(mac, 0) + 1
    for cell, p in want.items():
        if not n.get(cell):
            die(f"no RECT of PIN {p} in MACRO {cell} of {src}")
    tmp = out + ".tmp"
    open(tmp, "w").write("\n".join(lines))
    os.replace(tmp, out)
    for cell, p in want.items():
        print(f"DAMAGE {cell} lefpin {p}: {n[cell]} RECT(s) moved right {dx:.3f} um")


# ---------------------------------------------------------------- DRC pack
def cmd_drcpack(a):
    if len(a) < 4:
        die("usage: drcpack LIB.gds OUT.gds MANIFEST CELL...")
    src, out, man, cells = a[0], a[1], a[2], a[3:]
    if not os.path.isfile(src):
        die(f"input '{src}' not found")
    ly = db.Layout()
    ly.read(src)
    dbu = ly.dbu
    top = ly.create_cell("mut_drc")
    # columns at least 20 um apart and 10 um clear of the widest cell
    wmax = 0
    for name in cells:
        c = ly.cell(name)
        if c is None:
            die(f"cell '{name}' is not in {src}")
        wmax = max(wmax, c.bbox().width())
    step = max(round(20.0 / dbu), wmax + round(10.0 / dbu))
    ystep = round(20.0 / dbu)
    rows = []
    y = 0
    for name in cells:
        c = ly.cell(name)
        x = 0
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, y)))
        rows.append(f"orig {name} - {name} {box_um(c.bbox(), dbu)} {box_um(c.bbox().moved(x, y), dbu)}")
        for layer in ("M1", "GatPoly"):
            x += step
            d = ly.create_cell(f"{name}_mut_{layer}")
            d.copy_tree(c)
            d.flatten(True)
            res = spacing_damage(ly, d, layer, table("value", "mut_space"))
            if res is None:
                r = reg(ly, d, layer)
                rail = round(rail_w() / dbu)
                mov = [p for p in r.each() if layer != "M1" or
                       (p.bbox().bottom > rail and p.bbox().top < height(ly, d).top - rail)]
                if r.count() >= 2 and mov:
                    rows.append(f"fail {name} {RULE[layer]} has {r.count()} {layer} polygons "
                                f"but no spacing could be cut")
                else:
                    rows.append(f"skip {name} {RULE[layer]} no movable {layer} polygon pair")
                continue
            top.insert(db.CellInstArray(d.cell_index(), db.Trans(x, y)))
            rows.append(f"damage {name} {RULE[layer]} {d.name} {box_um(res[0], dbu)} "
                        f"{box_um(res[0].moved(x, y), dbu)} # {res[1]}")
        y += ystep
    opt = db.SaveLayoutOptions()
    opt.add_cell(top.cell_index())
    tmp = out + ".tmp.gds"
    ly.write(tmp, opt)
    os.replace(tmp, out)
    open(man + ".tmp", "w").write("\n".join(rows) + "\n")
    os.replace(man + ".tmp", man)
    print("\n".join(rows))


CMDS = {"spacing": cmd_spacing, "contact": cmd_contact, "cut": cmd_cut, "ringgap": cmd_ringgap,
        "swaplabels": cmd_swaplabels, "swapnets": cmd_swapnets, "libdelay": cmd_libdelay, "lefpin": cmd_lefpin, "drcpack": cmd_drcpack}

if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in CMDS:
        print(__doc__, file=sys.stderr)
        die("give one of: " + ", ".join(CMDS))
    CMDS[sys.argv[1]](sys.argv[2:])
