"""Write a damaged copy of a block DEF, to prove the rail check fails.

usage: python3 damage_def.py MODE IN.def OUT.def
  flip_row : the first row (from the bottom) holding a logic cell gets the
             other orientation (ROW statement and every cell in it: N<->FS,
             FN<->S), as if the floorplan had started with a flipped row.
             The power rails stay where pdngen drew them.
  off_rail : the first logic cell is moved up by one Metal1 pitch (m1_pitch of
             tech/sehold_values.json, 0.42 um; DEF units of 1 nm), so its
             supply pins leave the rails.
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import manifest  # noqa: E402  (the cell manifest: which cells are fill/tap)
import kitlayers  # noqa: E402  (the one table of layers and values: tech/sehold_values.json)

FLIP = {"N": "FS", "FS": "N", "FN": "S", "S": "FN"}
COMP = re.compile(r"^(\s*- (\S+) (\S+) \+ (?:PLACED|FIXED) \( )(-?\d+) (-?\d+)( \) )(\S+)( ;.*)$")


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("flip_row", "off_rail"):
        sys.exit("usage: damage_def.py flip_row|off_rail IN.def OUT.def")
    mode, src, dst = sys.argv[1:]
    lines = open(src).read().split("\n")
    comps = [(i, COMP.match(l)) for i, l in enumerate(lines)]
    comps = [(i, m) for i, m in comps if m]
    phys = manifest.cells(kind=("fill", "tap"))
    logic = [(i, m) for i, m in comps if m.group(3) not in phys]
    if not logic:
        sys.exit("damage_def: no logic cell in %s" % src)
    if mode == "off_rail":
        i, m = logic[0]
        pitch = kitlayers.value("m1_pitch")
        lines[i] = "%s%s %d%s%s%s" % (m.group(1), m.group(4), int(m.group(5)) + kitlayers.nm(pitch),
                                      m.group(6), m.group(7), m.group(8))
        what = "moved %s (%s) up %.2f um" % (m.group(2), m.group(3), pitch)
    else:
        y = min(int(m.group(5)) for _, m in logic)
        n = 0
        for i, m in comps:
            if int(m.group(5)) == y:
                lines[i] = "%s%s %s%s%s%s" % (m.group(1), m.group(4), m.group(5), m.group(6),
                                              FLIP[m.group(7)], m.group(8))
                n += 1
        for i, l in enumerate(lines):
            r = re.match(r"^(ROW \S+ \S+ -?\d+ )(-?\d+)( )(\S+)( .*)$", l)
            if r and int(r.group(2)) == y:
                lines[i] = r.group(1) + r.group(2) + r.group(3) + FLIP[r.group(4)] + r.group(5)
        what = "flipped the row at y=%.2f um (%d cells)" % (y / 1000.0, n)
    open(dst, "w").write("\n".join(lines))
    print("damage_def: %s -> %s: %s" % (src, dst, what))


main()
