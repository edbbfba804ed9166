"""Just past every limit, layout side (issue 12): kit DRC width and spacing edges.

usage: /opt/eda/bin/python tests/limits/drc_edges.py OUTDIR [--invert] [--judge-only]

Generates at test time ONE GDS (OUTDIR/drc_edges.gds, top cell limit_drc_edges)
holding, for each rule of CASES, two cases:
  under  the pair of shapes (space rules) or the one shape (width rules)
         exactly DELTA_NM under the rule value;
  at     the same shapes exactly at the rule value.
runs the kit DRC ONCE on it with scripts/drc_check.py (run_drc.py
--no_density; run folder OUTDIR/drc) and judges every case from the lyrdb:
  under  at least one item of exactly that rule touching the case's place
         (the gap between the pair, or the narrow shape), and no other item
         in the case's region;
  at     no item at all in the case's region;
and no item anywhere else (the ptap anchor, see below, and outside every case).

Nothing of the rules is typed here except the rule names and their keys
(both tables read through scripts/kitlayers.py, the one reader of
tech/sehold_values.json and the kit tables it names):
  * rule values from the kit deck's rule table, read the way the deck reads it
    (ihp-sg13g2.drc, get_drc_values: drc_rules = tech_mod.merge(default), so a
    key of rule_decks/sg13g2_tech_default.json wins over
    python/sg13g2_pycell_lib/sg13g2_tech_mod.json), key "drc_rules"/<KEY>;
    each value is also checked against the value the deck printed into the
    lyrdb category description (exit 2 if they differ);
  * GDS layer numbers from the kit's layer table tech/sg13g2.lyp
    (<name>Activ.drawing</name> <source>1/0</source>), cross-checked against
    the deck's own tech/drc/rule_decks/layers_def.drc (activ_drw = get_polygons(1, 0)).

Lone shapes and the other rules of the deck (checked on a run, see the report):
the pair shapes are 1.5 x the width rule wide (Metal1 kept narrower than
M1_e_w so M1.e, the wide-metal spacing, does not apply) and LEN_NM long (area
over M1_d / Gat_e / Act_d); lone GatPoly over no Activ trips nothing; a lone
N+ Activ trips LU.b (no substrate tie within LU_b), so one legal ptap (Activ
in pSD with a contact and Metal1, all sized from the table) sits near the
Activ cases as the latch-up tie, and must itself stay clean.

--invert       expect the opposite of every case (under clean, at flagged):
               shows that each case's outcome is what decides its line.
--judge-only   judge the GDS and lyrdb already in OUTDIR (no new DRC run).
Prints one line per case: ok|FAIL rule under|at value measured geometry and
what the lyrdb holds there. Exit 0: every case as expected; 1: a wrong
outcome; 2: tool or input error.
"""
import glob
import math
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tests", "mutation"))
import drc_judge  # noqa: E402  (items(): lyrdb items with bbox; touch())

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import kitlayers  # noqa: E402  (the one table: tech/sehold_values.json)
LAYERS_DEF = os.path.join(KIT, "tech", "drc", "rule_decks", "layers_def.drc")

# (rule name in the lyrdb, key in the rule table, kit layer, kind)
CASES = [("M1.b", "M1_b", "Metal1", "space"), ("M1.a", "M1_a", "Metal1", "width"),
         ("Gat.b", "Gat_b", "GatPoly", "space"), ("Gat.a", "Gat_a", "GatPoly", "width"),
         ("Act.b", "Act_b", "Activ", "space"), ("Act.a", "Act_a", "Activ", "width")]
WIDTH_KEY = {"Metal1": "M1_a", "GatPoly": "Gat_a", "Activ": "Act_a"}
AREA_KEY = {"Metal1": "M1_d", "GatPoly": "Gat_e", "Activ": "Act_d"}
# deck variable names in layers_def.drc of the layers drawn here
DECK_VAR = {"Activ": "activ_drw", "GatPoly": "gatpoly_drw", "Metal1": "metal1_drw",
            "Cont": "cont_drw", "pSD": "psd_drw"}
LEN_NM = 2000         # long side of every test shape
PITCH_NM = 6000       # between case origins; far beyond any rule of these layers
MARGIN_NM = 1000      # a lyrdb item within this of a case's shapes belongs to that case
TOP = "limit_drc_edges"


def die(msg):
    print(f"drc_edges: {msg}")
    sys.exit(2)


LYP, DELTA_NM = kitlayers.limit_setup("drc_edges")   # the brief's "just past" step


def read_rules():
    """The values the deck uses: tech_mod.json merged with default.json (default wins)."""
    try:
        return kitlayers.rules()
    except kitlayers.KitTableError as e:
        die(str(e))


def read_layers():
    """{kit layer name: (layer, datatype)} of the drawing purpose, from sg13g2.lyp."""
    out = {n[:-len(".drawing")]: ld for n, ld in kitlayers.read(die).items() if n.endswith(".drawing")}
    if not os.path.isfile(LAYERS_DEF):
        die(f"kit deck layer file {LAYERS_DEF} not found")
    deck = open(LAYERS_DEF).read()
    for name, var in DECK_VAR.items():
        if name not in out:
            die(f"{LYP} has no {name}.drawing")
        m = re.search(rf"^{var}\s*=\s*get_polygons\((\d+),\s*(\d+)\)", deck, re.M)
        if not m:
            die(f"{LAYERS_DEF} defines no {var}")
        if (int(m.group(1)), int(m.group(2))) != out[name]:
            die(f"{name}: {LYP} says {out[name]}, the deck reads {var} from {m.groups()}")
    return out


def nm(rules, key):
    if key not in rules:
        die(f"the rule table has no key {key}")
    return round(float(rules[key]) * 1000)


def up(v, grid):
    return int(math.ceil(v / grid) * grid)


def plan(rules):
    """Every case and the anchor as boxes in nm (dbu 0.001)."""
    grid = nm(rules, "grid")
    if grid <= 0 or DELTA_NM % grid:
        die(f"DELTA_NM {DELTA_NM} is not a multiple of the table's grid {grid} nm")
    cases = []
    for k, (rule, key, layer, kind) in enumerate(CASES):
        val = nm(rules, key)
        wmin = nm(rules, WIDTH_KEY[layer])
        area = float(rules[AREA_KEY[layer]]) * 1e6          # nm^2
        for row, variant in enumerate(("under", "at")):
            x0, y0 = k * PITCH_NM, row * PITCH_NM
            size = val - DELTA_NM if variant == "under" else val
            if kind == "space":
                w = up(1.5 * wmin, grid)
                if layer == "Metal1" and w >= nm(rules, "M1_e_w"):
                    die(f"Metal1 pair width {w} nm would bring in M1.e (lines wider than M1_e_w)")
                shapes = [db.Box(x0, y0, x0 + w, y0 + LEN_NM),
                          db.Box(x0 + w + size, y0, x0 + 2 * w + size, y0 + LEN_NM)]
                place = db.Box(x0 + w, y0, x0 + w + size, y0 + LEN_NM)
                if w * LEN_NM < area:
                    die(f"{rule}: pair shape {w} x {LEN_NM} nm under the area rule {AREA_KEY[layer]}")
            else:
                shapes = [db.Box(x0, y0, x0 + size, y0 + LEN_NM)]
                place = shapes[0]
                if size * LEN_NM < area:
                    die(f"{rule}: shape {size} x {LEN_NM} nm under the area rule {AREA_KEY[layer]}")
            region = db.Box(x0, y0, shapes[-1].right, y0 + LEN_NM).enlarged(MARGIN_NM, MARGIN_NM)
            cases.append(dict(rule=rule, key=key, layer=layer, kind=kind, variant=variant,
                              value=val, size=size, shapes=shapes, place=place, region=region))
    # ptap anchor (latch-up tie of the Activ cases): a contact in Activ in pSD, Metal1 over it
    act = [c for c in cases if c["layer"] == "Activ"]
    ab = db.Box()
    for c in act:
        ab += c["region"]
    cx, cy = (ab.left + ab.right) // 2 // grid * grid, (ab.bottom - PITCH_NM // 2) // grid * grid
    cnt = nm(rules, "Cnt_a")
    cont = db.Box(cx, cy, cx + cnt, cy + cnt)
    activ = cont.enlarged(nm(rules, "Cnt_c") + cnt, nm(rules, "Cnt_c") + cnt)
    psd_e = max(nm(rules, "pSD_c"), nm(rules, "pSD_c1"))
    psd = activ.enlarged(psd_e, psd_e)
    m1e = nm(rules, "M1_c1") + cnt // 2 // grid * grid
    m1 = cont.enlarged(m1e, m1e)
    if activ.area() < float(rules["Act_d"]) * 1e6 or m1.area() < float(rules["M1_d"]) * 1e6 \
            or min(psd.width(), psd.height()) < nm(rules, "pSD_a"):
        die("anchor ptap sized below an area/width rule")
    reach = nm(rules, "LU_b")
    for c in act:
        for s in c["shapes"]:
            dx = max(0, s.left - activ.right, activ.left - s.right)
            dy = max(0, s.bottom - activ.top, activ.bottom - s.top)
            if math.hypot(dx, dy) > reach - 2000:
                die(f"{c['rule']} {c['variant']} Activ is not well within LU_b of the ptap anchor")
    anchor = dict(Cont=[cont], Activ=[activ], pSD=[psd], Metal1=[m1],
                  region=psd.enlarged(MARGIN_NM, MARGIN_NM))
    return cases, anchor


def write_gds(path, cases, anchor, layers):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    for c in cases:
        for s in c["shapes"]:
            top.shapes(ly.layer(*layers[c["layer"]])).insert(s)
    for name in ("Cont", "Activ", "pSD", "Metal1"):
        for s in anchor[name]:
            top.shapes(ly.layer(*layers[name])).insert(s)
    tmp = path + ".tmp.gds"
    ly.write(tmp)
    os.replace(tmp, path)


def measure(path, cases, layers):
    """Re-read the written GDS: the gap or width each case really holds (nm)."""
    ly = db.Layout()
    ly.read(path)
    if abs(ly.dbu - 0.001) > 1e-12:
        die(f"{path}: dbu {ly.dbu}, expected 0.001")
    top = ly.cell(TOP)
    if top is None:
        die(f"{path} has no cell {TOP}")
    for c in cases:
        r = db.Region(top.begin_shapes_rec(ly.layer(*layers[c["layer"]]))) & db.Region(c["region"])
        r.merge()
        ps = sorted((p.bbox() for p in r.each()), key=lambda b: b.left)
        if c["kind"] == "space":
            if len(ps) != 2:
                die(f"{c['rule']} {c['variant']}: {len(ps)} {c['layer']} polygons in the case, expected 2")
            c["measured"] = ps[1].left - ps[0].right
            c["geom"] = (f"gap {c['measured'] / 1000:.3f} um between {ps[0].width() / 1000:.3f} x "
                         f"{ps[0].height() / 1000:.3f} um {c['layer']} bars")
        else:
            if len(ps) != 1:
                die(f"{c['rule']} {c['variant']}: {len(ps)} {c['layer']} polygons in the case, expected 1")
            c["measured"] = min(ps[0].width(), ps[0].height())
            c["geom"] = (f"width {c['measured'] / 1000:.3f} um ({ps[0].width() / 1000:.3f} x "
                         f"{ps[0].height() / 1000:.3f} um {c['layer']} bar)")
        want = c["value"] - (DELTA_NM if c["variant"] == "under" else 0)
        if c["measured"] != want:
            die(f"{c['rule']} {c['variant']}: the GDS holds {c['measured']} nm, planned {want} nm")


def deck_values(run_dir):
    """{rule: value in um} as the deck printed it into the lyrdb category descriptions."""
    dbs = glob.glob(os.path.join(run_dir, "*.lyrdb"))
    out = {}
    for cat in ET.parse(dbs[0]).getroot().iter("category"):
        name = (cat.findtext("name") or "").strip().strip("'")
        nums = re.findall(r"(\d*\.?\d+)\s*[\u00b5\u03bc]m", cat.findtext("description") or "")
        if name and nums:
            out[name] = float(nums[-1])
    return out


def um_box(b):
    return f"({b.left / 1000:.3f},{b.bottom / 1000:.3f};{b.right / 1000:.3f},{b.top / 1000:.3f})"


def judge(cases, anchor, run_dir, invert):
    its = drc_judge.items(run_dir)       # (category, cell, bbox um, text); exits 2 unless one lyrdb
    if any(cell != TOP for (_, cell, _, _) in its):
        die(f"lyrdb items in cells other than {TOP}: {sorted({i[1] for i in its})}")
    printed = deck_values(run_dir)
    for c in cases:
        v = printed.get(c["rule"])
        if v is None:
            die(f"the lyrdb has no category {c['rule']} (rule not run?)")
        if round(v * 1000) != c["value"]:
            die(f"{c['rule']}: the deck printed {v} um, the rule table {c['key']} gives {c['value'] / 1000} um")

    def box_um(b):
        return (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
    owners = [(c, box_um(c["region"])) for c in cases] + [(None, box_um(anchor["region"]))]
    mine = {id(c): [] for c in cases}
    anchor_items, stray = [], []
    for it in its:
        hit = [c for (c, rb) in owners if drc_judge.touch(it[2], rb, 0)]
        if not hit:
            stray.append(it)
        for c in hit:
            (anchor_items if c is None else mine[id(c)]).append(it)
    bad = 0
    print(f"lyrdb: {len(its)} items; rules: {' '.join(sorted({i[0] for i in its})) or 'none'}")
    for c in cases:
        got = mine[id(c)]
        place = box_um(c["place"])
        right = [i for i in got if i[0] == c["rule"] and drc_judge.touch(i[2], place, 0)]
        wrong = [i for i in got if not (i[0] == c["rule"] and drc_judge.touch(i[2], place, 0))]
        flagged = c["variant"] == "under"
        if invert:
            flagged = not flagged
        if flagged:
            ok = bool(right) and not wrong
            seen = (f"{c['rule']} x{len(right)} at {um_box(c['place'])}: {right[0][3]}" if right
                    else f"{c['rule']} NOT reported at {um_box(c['place'])}")
        else:
            ok = not got
            seen = "no violation in the case" if not got else "violations in the case"
        if wrong:
            seen += "; other items here: " + ", ".join(f"{i[0]} {i[3]}" for i in wrong[:4])
        elif got and not flagged:
            seen += ": " + ", ".join(f"{i[0]} {i[3]}" for i in got[:4])
        bad += not ok
        exp = "flagged" if flagged else "clean"
        print(f"{'ok  ' if ok else 'FAIL'} {c['rule']:<6} {c['variant']:<5} rule {c['value'] / 1000:.3f} um "
              f"({c['key']}) {c['geom']}; expected {exp}: {seen}")
    if anchor_items:
        bad += 1
        print("FAIL ptap anchor (latch-up tie of the Activ cases): " +
              ", ".join(f"{i[0]} {i[3]}" for i in anchor_items[:4]))
    else:
        print("ok   ptap anchor (latch-up tie of the Activ cases): no violation")
    for i in stray:
        bad += 1
        print(f"FAIL stray item outside every case: {i[0]} {i[3]}")
    print(f"drc_edges: {len(cases)} cases{' (expectations inverted)' if invert else ''}, "
          f"{bad} wrong outcomes")
    return 1 if bad else 0


def main(argv):
    args = [a for a in argv if not a.startswith("--")]
    flags = {a for a in argv if a.startswith("--")}
    if len(args) != 1 or flags - {"--invert", "--judge-only"}:
        die("usage: drc_edges.py OUTDIR [--invert] [--judge-only]")
    out = args[0]
    rules, src = read_rules()
    layers = read_layers()
    cases, anchor = plan(rules)
    for key in sorted({c["key"] for c in cases}):
        print(f"rule value {key} = {rules[key]} um from {src[key]} (drc_rules.{key})")
    print("layers from " + LYP + ": " +
          ", ".join(f"{n} {layers[n][0]}/{layers[n][1]}" for n in ("Activ", "GatPoly", "Cont", "Metal1", "pSD")))
    gds = os.path.join(out, "drc_edges.gds")
    run = os.path.join(out, "drc")
    if "--judge-only" not in flags:
        os.makedirs(out, exist_ok=True)
        write_gds(gds, cases, anchor, layers)
    elif not os.path.isfile(gds):
        die(f"--judge-only: no {gds}")
    measure(gds, cases, layers)
    if "--judge-only" not in flags:
        t0 = time.time()
        p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "drc_check.py"), gds, TOP, run],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        print(p.stdout.rstrip())
        print(f"drc_check exit {p.returncode} (violations expected from the under cases), "
              f"{time.time() - t0:.1f} s")
    if len(glob.glob(os.path.join(run, "*.lyrdb"))) != 1:
        die(f"no single .lyrdb in {run}: the DRC run failed (see {run}/console.log)")
    return judge(cases, anchor, run, "--invert" in flags)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
