"""The LEF reader shared by the Python checks (its Tcl twin: tcl/lef.tcl).

One walk over the file, scan(), knows the block structure; everything else is
built on it, so every check reads a LEF the same way:

  read(path, rects_only=False) -> {"macros": {name: MACRO}, "sites": {name: SITE}}
      MACRO: {"size": (w, h) | None, "size_text": ("1.920", "5.040") | None,
              "site", "origin": (x, y) | None, "foreign", "class", "symmetry": [..],
              "pins": {name: {"direction", "use", "shape",
                              "rects": [(layer, x0, y0, x1, y1)], "other": [(line, kw)]}},
              "obs": [(layer, x0, y0, x1, y1)], "end": True once END <name> was read}
      SITE:  {"size": (w, h), "size_text": (..), "class", "symmetry": [..]}
      MACROs and PINs in file order; the RECTs of a PIN are those of its PORTs.
      rects_only: a POLYGON or VIA in a PIN PORT is an error (a check that only
      compares rectangles says so instead of ignoring the shape).
  read_lef(path)             -> read(path)["macros"]
  size(path, cell)           -> (w, h) of MACRO cell, None when absent
  scan(lines)                -> every line in its context (for checks that rewrite a LEF
                                line by line: scripts/mutate.py lefpin, tests/limits/lef_edge.py)
  dump(path)                 -> every SITE, MACRO, PIN and RECT, one a line (= tclsh tcl/lef.tcl dump)
Shell: python3 scripts/lefinfo.py macros LEF | pins LEF CELL | dump LEF (one a line).

Errors (missing file, a line that does not parse) raise LefError; its text is
the message the checks print ("LEF file 'X' not found", "X:12: cannot parse '...'").
Lines of a PROPERTYDEFINITIONS block are skipped.
"""
import os


class LefError(Exception):
    pass


def tokens(line):
    """The words of a LEF line; ';' is a word of its own."""
    return line.replace(";", " ; ").split()


class Ctx:
    """Where a line sits: MACRO, PIN, the open blocks inside the MACRO, the current LAYER."""
    __slots__ = ("macro", "site", "stack", "layer")

    def __init__(self):
        self.macro = self.site = self.layer = None
        self.stack = []        # inside a MACRO: ("PIN", name) / ("PORT",) / ("OBS",)

    @property
    def pin(self):
        """Name of the PIN block the line is in (also inside its PORT), else None."""
        for b in reversed(self.stack):
            if b[0] == "PIN":
                return b[1]
        return None

    @property
    def block(self):
        """Innermost open block inside the MACRO: 'PIN', 'PORT', 'OBS' or None."""
        return self.stack[-1][0] if self.stack else None


def scan(lines):
    """Yield (index, words, ctx) for every non-empty line outside PROPERTYDEFINITIONS.

    ctx describes the line's place: an opening line (MACRO x, SITE x, PIN x, PORT,
    OBS) is already inside the block it opens, a closing END still inside the
    block it closes. ctx is one object updated in place: copy what you keep."""
    c = Ctx()
    inprop = False
    for i, line in enumerate(lines):
        t = tokens(line)
        if not t:
            continue
        k = t[0]
        if k == "PROPERTYDEFINITIONS":
            inprop = True
        if inprop:
            inprop = not (k == "END" and len(t) > 1 and t[1] == "PROPERTYDEFINITIONS")
            continue
        close = None
        if k == "MACRO" and len(t) > 1 and c.site is None:
            c.macro, c.stack, c.layer = t[1], [], None      # (also ends a MACRO left open)
        elif c.macro is None and c.site is None:
            if k == "SITE" and len(t) > 1 and t[1] != ";":
                c.site = t[1]
        elif c.site is not None:
            if k == "END":
                close = "site"
        elif k == "END":
            arg = t[1] if len(t) > 1 and t[1] != ";" else None
            if arg == c.macro and not c.stack:
                close = "macro"
            elif c.stack:
                close = "block"
        elif k == "PIN" and len(t) > 1:
            c.stack.append(("PIN", t[1]))
            c.layer = None
        elif k in ("PORT", "OBS"):
            c.stack.append((k,))
            c.layer = None
        elif k == "LAYER" and len(t) > 1:
            c.layer = t[1]
        yield i, t, c
        if close == "macro":
            c.macro, c.stack, c.layer = None, [], None
        elif close == "site":
            c.site = None
        elif close == "block":
            c.stack.pop()
            if c.block != "PORT":
                c.layer = None


def _num(t, path, ln, line, n):
    """The N numbers of words t (a LefError unless there are N numbers)."""
    try:
        if len(t) != n:
            raise ValueError
        return [float(v) for v in t]
    except ValueError:
        raise LefError(f"{path}:{ln}: cannot parse '{line.strip()}'") from None


def read(path, rects_only=False):
    if not os.path.isfile(path):
        raise LefError(f"LEF file '{path}' not found")
    lines = open(path).readlines()
    macros, sites = {}, {}
    for i, t, c in scan(lines):
        ln = i + 1
        k = t[0]
        try:
            if c.site is not None:
                s = sites.setdefault(c.site, {"size": None, "size_text": None, "class": None,
                                              "symmetry": []})
                if k == "SIZE":
                    s["size_text"] = (t[1], t[3])
                    s["size"] = tuple(_num((t[1], t[3]), path, ln, lines[i], 2))
                elif k == "CLASS":
                    s["class"] = t[1]
                elif k == "SYMMETRY":
                    s["symmetry"] = [w for w in t[1:] if w != ";"]
                continue
            if c.macro is None:
                continue
            if k == "MACRO":
                m = macros.setdefault(c.macro, {"size": None, "size_text": None, "site": None,
                                                "origin": None, "foreign": None, "class": None,
                                                "symmetry": [], "pins": {}, "obs": [],
                                                "end": False})
                continue
            m = macros[c.macro]
            blk, pin = c.block, c.pin
            if k == "END":
                if not c.stack and len(t) > 1 and t[1] == c.macro:
                    m["end"] = True
            elif k == "PIN" and blk == "PIN":
                m["pins"].setdefault(t[1], {"direction": None, "use": None, "shape": None,
                                            "rects": [], "other": []})
            elif k == "SIZE":
                m["size_text"] = (t[1], t[3])
                m["size"] = tuple(_num((t[1], t[3]), path, ln, lines[i], 2))
            elif blk is None and k == "SITE":
                m["site"] = t[1]
            elif blk is None and k == "ORIGIN":
                m["origin"] = tuple(_num(t[1:3], path, ln, lines[i], 2))
            elif blk is None and k == "FOREIGN":
                m["foreign"] = t[1]
            elif blk is None and k == "CLASS":
                m["class"] = t[1]
            elif blk is None and k == "SYMMETRY":
                m["symmetry"] = [w for w in t[1:] if w != ";"]
            elif blk == "PIN" and k in ("DIRECTION", "USE", "SHAPE"):
                m["pins"][pin][k.lower()] = t[1]
            elif k == "RECT" and blk == "PORT" and pin is not None:
                m["pins"][pin]["rects"].append((c.layer,) + tuple(_num(t[1:5], path, ln, lines[i], 4)))
            elif k == "RECT" and blk == "OBS":
                m["obs"].append((c.layer,) + tuple(_num(t[1:5], path, ln, lines[i], 4)))
            elif k in ("POLYGON", "VIA") and blk == "PORT" and pin is not None:
                if rects_only:
                    raise LefError(f"{path}:{ln}: {k} in a PIN PORT is not supported by this check")
                m["pins"][pin]["other"].append((ln, k))
        except IndexError:
            raise LefError(f"{path}:{ln}: cannot parse '{lines[i].strip()}'") from None
    return {"macros": macros, "sites": sites}


def read_lef(path, rects_only=False):
    """{macro: MACRO} of read()."""
    return read(path, rects_only)["macros"]


def size(path, cell):
    """(w, h) of MACRO cell in path (floats), None when it has no MACRO or SIZE."""
    m = read(path)["macros"].get(cell)
    return None if m is None else m["size"]


def _f(v):
    return f"{v:.4f}"


def dump(path):
    """Every SITE, MACRO, PIN and RECT of path, one a line (tclsh tcl/lef.tcl dump prints the same)."""
    d = read(path)
    out = []
    for n, s in d["sites"].items():
        out.append(" ".join(["SITE", n] + [_f(v) for v in s["size"] or ()] + [s["class"] or "-"] + s["symmetry"]))
    for n, m in d["macros"].items():
        out.append(" ".join(["MACRO", n, "size"] + [_f(v) for v in m["size"] or ()] + ["origin"] +
                            [_f(v) for v in m["origin"] or ()] +
                            ["site", m["site"] or "-", "foreign", m["foreign"] or "-", "class", m["class"] or "-",
                             "symmetry"] + m["symmetry"] + ["end", str(int(m["end"]))]))
        for p, v in m["pins"].items():
            out.append(f"  PIN {p} {v['direction'] or '-'} {v['use'] or '-'} {v['shape'] or '-'}")
            for r in v["rects"]:
                out.append(f"    RECT {r[0] or '-'} " + " ".join(_f(x) for x in r[1:]))
        for r in m["obs"]:
            out.append(f"  OBS {r[0] or '-'} " + " ".join(_f(x) for x in r[1:]))
    return out


if __name__ == "__main__":
    # python3 scripts/lefinfo.py dump LEF | macros LEF | pins LEF CELL   (for shell scripts)
    import sys
    a = sys.argv[1:]
    if not (len(a) == 2 and a[0] in ("dump", "macros")) and not (len(a) == 3 and a[0] == "pins"):
        sys.exit("usage: lefinfo.py dump LEF | macros LEF | pins LEF CELL")
    try:
        if a[0] == "dump":
            out = dump(a[1])
        elif a[0] == "macros":
            out = list(read_lef(a[1]))
        else:
            m = read_lef(a[1])
            if a[2] not in m:
                raise LefError(f"{a[1]} has no MACRO {a[2]}")
            out = list(m[a[2]]["pins"])
        if out:
            print("\n".join(out))
    except LefError as e:
        print(f"lefinfo: {e}", file=sys.stderr)
        sys.exit(2)
