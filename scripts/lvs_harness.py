#!/opt/eda/bin/python
"""Build an LVS harness for a cell without devices (fill, tap).

The kit's KLayout LVS deck purges device-less circuits (rfmos_model_mapping
calls Netlist.purge) and netgen reports "has no elements ... Not checked", so a
fill or tap cell alone cannot be compared meaningfully. The harness puts the
cell under test (CUT) between two reference inverters, all abutted:

      REF (left) | CUT | REF (right)

It is flattened. All labels of the reference cells are removed; their A/Y pin
labels are re-added as A1/Y1 (left) and A2/Y2 (right); the only VDD and VSS
labels left are the CUT's own. The matching schematic has the two inverters on
one VDD and one VSS. So the harness matches only if the CUT carries both rails
through from neighbour to neighbour, keeps VDD and VSS apart, puts its VDD/VSS
labels on the right rails and ties its wells/taps to the right rails (a tap on
the wrong rail shorts the rails through the abutted rings).

usage: lvs_harness.py CUT.gds CUT_TOP REF.gds REF_TOP REF.cdl OUT.gds OUT.cdl
       (writes OUT top cell "<CUT_TOP>_harness")
"""
import os, re, sys
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kitlayers  # noqa: E402  (GDS layers by kit name: tech/sehold_values.json)

BND = PIN = None   # the cell boundary drawn by the template (prBoundary.boundary) and the
                   # Metal1 pin text read by the LVS decks (Metal1.text): load_layers()


def load_layers():
    global BND, PIN
    try:
        BND = db.LayerInfo(*kitlayers.ld("prBoundary.boundary"))
        PIN = db.LayerInfo(*kitlayers.ld("Metal1.text"))
    except kitlayers.KitTableError as e:
        die(str(e))


def die(msg):
    sys.stderr.write("lvs_harness: ERROR: %s\n" % msg)
    sys.exit(2)


def load(path, top):
    if not os.path.isfile(path):
        die("GDS not found: %s" % path)
    ly = db.Layout()
    ly.read(path)
    c = ly.cell(top)
    if c is None:
        die("top cell %s not in %s" % (top, path))
    return ly, c


def boundary_width(ly, c, path):
    li = ly.find_layer(BND)
    if li is None or c.bbox_per_layer(li).empty():
        die("no boundary (%d/%d) in %s: cannot abut" % (BND.layer, BND.datatype, path))
    b = c.dbbox_per_layer(li)
    return b.width()


def main(a):
    if len(a) != 7:
        die("usage: lvs_harness.py CUT.gds CUT_TOP REF.gds REF_TOP REF.cdl OUT.gds OUT.cdl")
    cut_gds, cut_top, ref_gds, ref_top, ref_cdl, out_gds, out_cdl = a
    load_layers()
    cly, cc = load(cut_gds, cut_top)
    rly, rc = load(ref_gds, ref_top)
    wc = boundary_width(cly, cc, cut_gds)
    wr = boundary_width(rly, rc, ref_gds)

    out = db.Layout()
    out.dbu = cly.dbu
    top = out.create_cell(cut_top + "_harness")
    # copy both into out
    ccopy = out.create_cell(cut_top)
    ccopy.copy_tree(cc)
    rcopy = out.create_cell(ref_top + "_ref")
    rcopy.copy_tree(rc)
    pin = out.layer(PIN)
    # strip all text from the reference copy, remember its A/Y label positions
    ref_labels = []
    for li in out.layer_indexes():
        sh = rcopy.shapes(li)
        for s in list(sh.each()):
            if s.is_text():
                if out.get_info(li).is_equivalent(PIN) and s.text.string in ("A", "Y"):
                    ref_labels.append((s.text.string, s.text.x, s.text.y))
                sh.erase(s)
    if sorted(n for n, _, _ in ref_labels) != ["A", "Y"]:
        die("reference %s must carry exactly one A and one Y pin label on %d/%d" % (ref_top, PIN.layer, PIN.datatype))
    dbu = out.dbu
    xr2 = int(round((wr + wc) / dbu))
    xc = int(round(wr / dbu))
    top.insert(db.CellInstArray(rcopy.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(ccopy.cell_index(), db.Trans(xc, 0)))
    top.insert(db.CellInstArray(rcopy.cell_index(), db.Trans(xr2, 0)))
    for n, x, y in ref_labels:
        top.shapes(pin).insert(db.Text(n + "1", db.Trans(x, y)))
        top.shapes(pin).insert(db.Text(n + "2", db.Trans(x + xr2, y)))
    top.flatten(-1, True)
    # keep only top
    for ci in [c.cell_index() for c in out.each_cell() if c.cell_index() != top.cell_index()]:
        if out.is_valid_cell_index(ci):
            out.delete_cell(ci)

    # schematic: the reference subckt + the harness
    txt = open(ref_cdl).read()
    m = re.search(r"^\.SUBCKT\s+%s\s+(.*)$" % re.escape(ref_top), txt, re.M | re.I)
    if not m:
        die("subckt %s not in %s" % (ref_top, ref_cdl))
    ports = m.group(1).split()
    if sorted(ports) != ["A", "VDD", "VSS", "Y"]:
        die("reference %s must have ports A Y VDD VSS, has %s" % (ref_top, ports))
    conn1 = " ".join({"A": "A1", "Y": "Y1"}.get(p, p) for p in ports)
    conn2 = " ".join({"A": "A2", "Y": "Y2"}.get(p, p) for p in ports)
    hname = cut_top + "_harness"
    cdl = (txt.rstrip() + "\n\n* LVS harness for %s (built by scripts/lvs_harness.py)\n" % cut_top +
           ".SUBCKT %s A1 Y1 A2 Y2 VDD VSS\n*.PININFO A1:I Y1:O A2:I Y2:O VDD:B VSS:B\n" % hname +
           "XREF1 %s %s\nXREF2 %s %s\n.ENDS\n" % (conn1, ref_top, conn2, ref_top))
    for p in (out_gds, out_cdl):
        d = os.path.dirname(p)
        if d:
            os.makedirs(d, exist_ok=True)
    out.write(out_gds + ".tmp.gds")
    os.replace(out_gds + ".tmp.gds", out_gds)
    with open(out_cdl + ".tmp", "w") as f:
        f.write(cdl)
    os.replace(out_cdl + ".tmp", out_cdl)
    print("harness %s: %s | %s | %s -> %s, %s" % (hname, ref_top, cut_top, ref_top, out_gds, out_cdl))


if __name__ == "__main__":
    main(sys.argv[1:])
