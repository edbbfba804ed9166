#!/opt/eda/bin/python
"""Structural DC check of a cell's wells and taps from its layout (klayout.db).

Extracts the connectivity of NWell, Activ split by pSD into ptap (p+ outside
NWell) and ntap (n+ inside NWell), Cont and Metal1 with the Metal1 pin labels
(Metal1.text), and checks (GDS layer numbers from the kit's layer table by
name, scripts/kitlayers.py):
  - the VDD and VSS labels exist and sit on two distinct nets;
  - every NWell region and every ntap lies on the VDD net;
  - every ptap (substrate tie) lies on the VSS net;
  - no other net touches a tap (ntap/ptap/NWell on a third net fails);
  - NWell-ntap contact area and ptap contact area are both non-empty.
MOS diffusion is not a tap (p+ in NWell / n+ outside it), so the check also
runs on cells with devices.

usage: tap_conn.py CELL.gds TOPCELL     (exit 0 pass, 1 fail, 2 bad input)
"""
import sys, os
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kitlayers  # noqa: E402  (GDS layers by kit name: tech/sehold_values.json)


def main(gds, top):
    if not os.path.isfile(gds):
        print("tap_conn: ERROR: GDS not found: %s" % gds); return 2
    ly = db.Layout(); ly.read(gds)
    c = ly.cell(top)
    if c is None:
        print("tap_conn: ERROR: top cell %s not in %s" % (top, gds)); return 2
    try:
        kl = {n: kitlayers.ld(n + ".drawing") for n in ("NWell", "Activ", "pSD", "Cont", "Metal1", "GatPoly")}
        kl["Metal1.text"] = kitlayers.ld("Metal1.text")
    except kitlayers.KitTableError as e:
        print("tap_conn: ERROR: %s" % e); return 2
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, c, []))
    g = lambda a, b: l2n.make_layer(ly.layer(a, b), "l%d_%d" % (a, b))
    nwell, activ, psd, cont, m1, gpoly = (g(*kl[n]) for n in ("NWell", "Activ", "pSD", "Cont", "Metal1", "GatPoly"))
    m1lbl = l2n.make_text_layer(ly.layer(*kl["Metal1.text"]), "m1lbl")
    diff = activ - gpoly          # gate area splits source/drain, as in a MOS
    ptap = (diff & psd) - nwell
    ntap = (diff & nwell) - psd
    l2n.register(ptap, "ptap"); l2n.register(ntap, "ntap"); l2n.register(diff, "diff")
    for a, b in ((nwell, ntap), (ntap, cont), (ptap, cont), (cont, m1), (m1, m1lbl)):
        l2n.connect(a, b)
    for x in (nwell, ntap, ptap, cont, m1):
        l2n.connect(x)
    l2n.connect(m1, m1lbl)
    l2n.extract_netlist()
    ckt = l2n.netlist().circuit_by_name(top)
    ok = True

    def nets_of(region):
        ids = set()
        for poly in region.each():
            # probe at a point inside each polygon
            p = poly.bbox().center()
            if not poly.inside(p):   # ring: use a piece of it
                p = db.Region(poly).decompose_trapezoids_to_region()[0].bbox().center()
            n = l2n.probe_net(region, db.DPoint(p.x * ly.dbu, p.y * ly.dbu))
            ids.add(n.expanded_name() if n else "(none)")
        return ids

    vdd = [n for n in ckt.each_net() if n.name == "VDD"]
    vss = [n for n in ckt.each_net() if n.name == "VSS"]
    names = sorted(n.expanded_name() for n in ckt.each_net())
    print("%s: nets %s" % (top, names))
    if len(vdd) != 1 or len(vss) != 1:
        print("FAIL: need exactly one VDD and one VSS net, found VDD x%d VSS x%d" % (len(vdd), len(vss)))
        return 1
    if vdd[0].cluster_id == vss[0].cluster_id:
        print("FAIL: VDD and VSS are the same net"); return 1
    checks = (("NWell", nwell, "VDD"), ("ntap", ntap, "VDD"), ("ptap", ptap, "VSS"))
    for what, reg, want in checks:
        if reg.is_empty():
            print("FAIL: no %s in %s" % (what, top)); ok = False; continue
        got = nets_of(reg)
        line = "%s: %d region(s) on nets %s (want %s)" % (what, reg.count(), sorted(got), want)
        if got != {want}:
            print("FAIL: " + line); ok = False
        else:
            print("ok   " + line)
    # the tap rings must be contacted
    for what, reg, want in (("ntap", ntap, "VDD"), ("ptap", ptap, "VSS")):
        n = (cont & reg).count()
        print("%s   %s contacts: %d" % ("ok  " if n else "FAIL", what, n))
        ok = ok and n > 0
    print("PASS: wells/taps of %s tied to the right rails, VDD != VSS" % top if ok else
          "FAIL: %s well/tap connectivity wrong" % top)
    return 0 if ok else 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__); sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
