"""XOR every cell of a library GDS against every cell of the kit's stdcell GDS.

usage: /opt/eda/bin/python scripts/xor_kit.py [--ref REF.gds] GDS [cell...]

Two cells are "equal" when the XOR of Activ, GatPoly and Metal1 (drawing),
flattened and merged, is empty with both cells' origins at (0,0) (and, if a
cell's prBoundary does not start at the origin, also with the boundaries'
lower-left corners aligned). GDS layer numbers come from the kit's layer table
by these names (scripts/kitlayers.py). A pair is XORed in full only when
every layer has the same bounding box and area (a cheap pre-filter that can
only skip pairs whose XOR is certainly non-empty).

Prints one line per cell: "OK <cell>" or "FAIL <cell> xor equals <kitcell>",
and exits 1 if any cell equals a kit cell, 2 on bad input.
Default REF: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
"""
import os
import sys
import time
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kitlayers  # noqa: E402  (GDS layers by kit name: tech/sehold_values.json)

# the layers compared, and the boundary, by their name in the kit's layer table
LAYER_NAMES = ["Activ.drawing", "GatPoly.drawing", "Metal1.drawing"]
BOUNDARY_NAME = "prBoundary.boundary"
LAYERS = BOUNDARY = None    # [(layer, datatype, name)], (layer, datatype): load_layers()


def load_layers():
    """Set LAYERS and BOUNDARY from the kit's layer table; returns them."""
    global LAYERS, BOUNDARY
    try:
        LAYERS = [kitlayers.ld(n) + (n.split(".")[0],) for n in LAYER_NAMES]
        BOUNDARY = kitlayers.ld(BOUNDARY_NAME)
    except kitlayers.KitTableError as e:
        die(str(e))
    return LAYERS, BOUNDARY


def die(msg):
    print(f"xor_kit: {msg}", file=sys.stderr)
    sys.exit(2)


def kit_require(tool):
    """Exit 2, naming each missing file, unless the kit files TOOL uses exist (table: tcl/kit.tcl)."""
    import subprocess
    kit = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tcl", "kit.tcl")
    if subprocess.call(["tclsh", kit, "require", tool]) != 0:
        sys.exit(2)


def load(path):
    if not os.path.isfile(path):
        die(f"GDS file '{path}' not found")
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:  # noqa: BLE001
        die(f"cannot read GDS '{path}': {e}")
    return ly


def cell_data(ly, cell):
    """Per-layer merged regions (flattened), their signature and boundary origin."""
    regs = []
    for (l, d, _) in LAYERS:
        li = ly.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        r.merge()
        regs.append(r)
    bo = (0, 0)
    bi = ly.find_layer(*BOUNDARY)
    if bi is not None:
        bb = db.Region(cell.begin_shapes_rec(bi)).bbox()
        if not bb.empty():
            bo = (bb.left, bb.bottom)
    return regs, bo


def sig(regs, shift=(0, 0)):
    out = []
    for r in regs:
        b = r.bbox()
        if b.empty():
            out.append(None)
        else:
            b = b.moved(-shift[0], -shift[1])
            out.append((b.left, b.bottom, b.right, b.top, r.area()))
    return tuple(out)


def equal(ra, sa, rb, sb):
    """XOR of the layers is empty with a shifted by -sa and b by -sb."""
    for a, b in zip(ra, rb):
        if not (a.moved(-sa[0], -sa[1]) ^ b.moved(-sb[0], -sb[1])).is_empty():
            return False
    return True


def main(argv):
    ref = None  # default: the kit stdcell GDS
    args = list(argv)
    if len(args) >= 2 and args[0] == "--ref":
        ref = args[1]
        args = args[2:]
    if not args or args[0].startswith("-"):
        die("usage: xor_kit.py [--ref REF.gds] GDS [cell...]")
    if ref is None:
        kit_require("xor_kit")
        ref = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
    t0 = time.time()
    load_layers()
    ly = load(args[0])
    kit = load(ref)
    if abs(ly.dbu - kit.dbu) > 1e-12:
        die(f"database units differ: {args[0]} {ly.dbu}, {ref} {kit.dbu}")
    names = args[1:] or [c.name for c in ly.each_cell()]
    cells = []
    for n in names:
        c = ly.cell(n)
        if c is None:
            die(f"cell '{n}' is not in {args[0]}")
        cells.append(c)
    # kit signatures, indexed for the pre-filter
    kitd = {}
    for kc in kit.each_cell():
        regs, bo = cell_data(kit, kc)
        if all(r.is_empty() for r in regs):
            continue
        kitd[kc.name] = (regs, bo, sig(regs), sig(regs, bo))
    bad = 0
    npairs = nxor = 0
    for c in cells:
        regs, bo = cell_data(ly, c)
        if all(r.is_empty() for r in regs):
            print(f"FAIL {c.name} xor no-shapes (no Activ, GatPoly or Metal1: nothing to compare)")
            bad += 1
            continue
        s0, s1 = sig(regs), sig(regs, bo)
        hits = []
        for kn, (kr, kbo, ks0, ks1) in kitd.items():
            npairs += 1
            if s0 == ks0:
                nxor += 1
                if equal(regs, (0, 0), kr, (0, 0)):
                    hits.append(kn)
                    continue
            if (bo != (0, 0) or kbo != (0, 0)) and s1 == ks1:
                nxor += 1
                if equal(regs, bo, kr, kbo):
                    hits.append(kn)
        if hits:
            bad += 1
            print(f"FAIL {c.name} xor equals {','.join(sorted(hits))}")
        else:
            print(f"OK {c.name}")
    print(f"xor_kit: {len(cells)} cells x {len(kitd)} kit cells, {npairs} pairs, "
          f"{nxor} full XORs, {bad} equal to a kit cell, {time.time() - t0:.2f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
