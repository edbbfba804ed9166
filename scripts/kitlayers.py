"""GDS layers and rule values of the sehold checks, from one table (its Tcl twin: tcl/kitrules.tcl).

The table is tech/sehold_values.json. It names the kit's tables, which hold
the numbers; it holds only what the kit lacks, each value saying where it
comes from:
  ld(name)        -> (layer, datatype) of a kit layer name from the kit's layer table
                     sg13g2.lyp, e.g. ld("Metal1.pin") == (8, 2)
  layers()        -> {kit layer name: (layer, datatype)}   (read(die): the same, die(msg) on error)
  rule(key)       -> a kit rule value (um) by its key in the kit's DRC rule-value JSON, e.g.
                     rule("M1_b") == 0.18; rules() -> ({key: value}, {key: file it came from}),
                     merged as the kit deck merges them (tech_mod.json, then default.json wins)
  value(name)     -> a value of the table's "values" (um): stated there, or a variable of
                     tcl/template.tcl (read through tcl/kitrules.tcl, the one Tcl reader),
                     checked against its above/below/multiple_of bounds
  nm(um)          -> round(um * 1000)
Errors raise KitTableError, whose text is the message to print (a missing kit
file: "kit file missing: <path>"). PDK_ROOT unset means /opt/pdk, as in the Makefile.
python3 scripts/kitlayers.py dump   prints every layer, rule and value (tclsh tcl/kitrules.tcl dump
                                     prints the same lines).
"""
import json
import sys
import os
import re
import subprocess
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "tech", "sehold_values.json")
KITRULES_TCL = os.path.join(ROOT, "tcl", "kitrules.tcl")


class KitTableError(Exception):
    pass


_cache = {}


def kit_dir():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if root.strip() == "":
        raise KitTableError("PDK_ROOT is set but empty (the IHP SG13G2 kit is looked for in "
                            "$PDK_ROOT/ihp-sg13g2; e.g. export PDK_ROOT=/opt/pdk)")
    return os.path.join(root, "ihp-sg13g2")


def table():
    """The table file, parsed."""
    if "table" not in _cache:
        if not os.path.isfile(TABLE):
            raise KitTableError(f"table {TABLE} not found")
        try:
            _cache["table"] = json.load(open(TABLE))
        except ValueError as e:
            raise KitTableError(f"cannot read {TABLE}: {e}") from None
    return _cache["table"]


def kit_file(what):
    """Absolute path of the kit table WHAT ('layers', or 'rules': a list) the table names."""
    p = table()["kit"][what]
    return [os.path.join(kit_dir(), q) for q in p] if isinstance(p, list) else os.path.join(kit_dir(), p)


def _lyp():
    return kit_file("layers")


def layers():
    """{'Activ.drawing': (1, 0), 'Metal1.pin': (8, 2), ...} from the kit's layer table."""
    if "layers" not in _cache:
        path = _lyp()
        if not os.path.isfile(path):
            raise KitTableError(f"kit file missing: {path} (the kit's layer table)")
        out = {}
        for p in ET.parse(path).getroot().iter("properties"):
            s = re.match(r"\s*(\d+)/(\d+)", p.findtext("source") or "")
            if s:
                out[(p.findtext("name") or "").strip()] = (int(s.group(1)), int(s.group(2)))
        _cache["layers"] = out
    return _cache["layers"]


def ld(name):
    """(layer, datatype) of kit layer NAME ('Metal1.drawing', 'prBoundary.boundary', ...)."""
    lay = layers()
    if name not in lay:
        raise KitTableError(f"the kit's layer table {_lyp()} has no layer {name}")
    return lay[name]


def read(die):
    """layers(), calling die(message) on an error (the limit tests' way)."""
    try:
        return layers()
    except KitTableError as e:
        die(str(e))


def rules():
    """({key: value}, {key: path}) of the kit's rule-value JSON files, later file winning."""
    if "rules" not in _cache:
        vals, src = {}, {}
        paths = kit_file("rules")
        key = table()["kit"].get("rules_key", "drc_rules")
        for path in paths:
            if not os.path.isfile(path):
                if path == paths[-1]:
                    raise KitTableError(f"kit file missing: {path} (the kit's rule values)")
                continue
            try:
                d = json.load(open(path))[key]
            except (ValueError, KeyError) as e:
                raise KitTableError(f"cannot read {key} from {path}: {e}") from None
            for k, v in d.items():
                vals[k], src[k] = v, path
        _cache["rules"] = (vals, src)
    return _cache["rules"]


def rule(key):
    """A kit rule value (um) by its key, e.g. rule('M1_b')."""
    vals, _ = rules()
    if key not in vals:
        raise KitTableError(f"the kit's rule table has no key {key}")
    return vals[key]


def template():
    """{name: value} of the variables of tcl/template.tcl, as tcl/kitrules.tcl reads them."""
    if "template" not in _cache:
        try:
            p = subprocess.run(["tclsh", KITRULES_TCL, "template"], stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
        except OSError as e:
            raise KitTableError(f"cannot run tclsh {KITRULES_TCL}: {e}") from None
        if p.returncode:
            raise KitTableError(p.stdout.strip())
        _cache["template"] = json.loads(p.stdout)
    return _cache["template"]


def _raw(name):
    vals = table()["values"]
    if name not in vals:
        raise KitTableError(f"{TABLE} has no value {name}")
    e = vals[name]
    if "template" in e:
        t = template()
        if e["template"] not in t:
            raise KitTableError(f"{TABLE}: value {name}: tcl/template.tcl has no variable {e['template']}")
        return float(t[e["template"]])
    return float(e["value"])


def _ref(r):
    return _raw(r) if r in table()["values"] else float(rule(r))


def value(name):
    """A value of the table (um), checked against its bounds."""
    v = _raw(name)
    e = table()["values"][name]
    for r in e.get("above", []):
        if not v > _ref(r):
            raise KitTableError(f"{TABLE}: {name} = {v} is not above {r} = {_ref(r)}")
    for r in e.get("below", []):
        if not v < _ref(r):
            raise KitTableError(f"{TABLE}: {name} = {v} is not below {r} = {_ref(r)}")
    if "multiple_of" in e:
        g = _ref(e["multiple_of"])
        if g <= 0 or abs(v / g - round(v / g)) > 1e-9:
            raise KitTableError(f"{TABLE}: {name} = {v} is not a multiple of {e['multiple_of']} = {g}")
    return v


def nm(um):
    return round(um * 1000)


def _g(v):
    return f"{float(v):.6g}" if isinstance(v, (int, float)) else str(v)


def limit_setup(tool):
    """(the kit layer table's path, the brief's "just past" step in nm) for a
    limit test; a missing kit file or table value prints "TOOL: why" and exits 2."""
    try:
        return kit_file("layers"), nm(value("limit_step"))
    except KitTableError as e:
        print(f"{tool}: {e}")
        sys.exit(2)


def dump():
    """Every layer, rule and value, one a line (the Tcl reader prints the same)."""
    out = []
    for n, (l, d) in sorted(layers().items()):
        out.append(f"layer {n} {l} {d}")
    vals, _ = rules()
    for k in sorted(vals):
        out.append(f"rule {k} {_g(vals[k])}")
    for n in sorted(table()["values"]):
        out.append(f"value {n} {_g(value(n))}")
    return out


if __name__ == "__main__":
    import sys
    if sys.argv[1:] != ["dump"]:
        sys.exit("usage: kitlayers.py dump")
    try:
        print("\n".join(dump()))
    except KitTableError as e:
        print(f"kitlayers: {e}", file=sys.stderr)
        sys.exit(2)
