"""Build the DRC test layout (KLayout Python).

usage: python drc_layout.py OUT.gds LIB.gds LIB.lef
Top cell sehold_drc holds
  * every cell alone; tapless cells (kind fill in cells/cells.tcl) between two sehold_tap cells;
  * the abutment array: one row per cell a, in which a meets every cell b
    in all four left/right orientation pairs (R0|R0, R0|MY, MY|R0, MY|MY)
    and the rows alternate R0 and MX (flipped, sharing rails), so every
    cell also meets other cells across a shared rail.
"""
import sys, os
import klayout.db as db
sys.path.insert(0, os.path.dirname(__file__))
from lefinfo import read_lef
import kitlayers
import manifest

out, gds, lef = sys.argv[1:4]
macros = read_lef(lef)
ly = db.Layout()
ly.read(gds)
H = kitlayers.value('row_height')   # tcl/template.tcl sehold::H, through tech/sehold_values.json
dbu = ly.dbu
top = ly.create_cell('sehold_drc')
names = [n for n in macros]
fills = manifest.cells(kind='fill')
tapless = [n for n in names if n in fills]
W = {n: macros[n]['size'][0] for n in names}

def place(name, x, y, mirror_y=False, flip=False):
    c = ly.cell(name)
    w = W[name]
    if not flip:
        t = db.DTrans(db.DTrans.M90, x + w, y) if mirror_y else db.DTrans(db.DTrans.R0, x, y)
    else:
        t = db.DTrans(db.DTrans.R180, x + w, y + H) if mirror_y else db.DTrans(db.DTrans.M0, x, y + H)
    top.insert(db.DCellInstArray(c.cell_index(), t))
    return x + w

# Section 1: singles, 6 um apart, at y = -20
x = 0.0
for n in names:
    if n in tapless:
        x = place('sehold_tap', x, -20.0)
        x = place(n, x, -20.0)
        x = place('sehold_tap', x, -20.0)
    else:
        x = place(n, x, -20.0)
    x += 6.0

# Section 2: abutment array from y = 0
for r, a in enumerate(names):
    y = r * H
    flip = (r % 2 == 1)
    x = place('sehold_tap', 0.0, y, flip=flip)
    for b in names:
        for (ma, mb) in ((False, False), (True, True), (False, True), (True, False)):
            x = place(a, x, y, ma, flip)
            x = place(b, x, y, mb, flip)
    x = place(a, x, y, False, flip)
    x = place('sehold_tap', x, y, flip=flip)

os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
tmp = out + '.tmp.gds'
ly.write(tmp)
os.replace(tmp, out)
print(f'{out}: {len(names)} cells, {len(names)} abutment rows')
