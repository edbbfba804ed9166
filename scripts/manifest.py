"""The cell manifest (cells/cells.tcl) for the Python side.

load() -> {"cells": {NAME: {...}}, "kit_cells": {NAME: {...}}} as exported by
`tclsh tcl/manifest.tcl json` (Make writes build/manifest.json; when that file
is missing or older than the manifest, it is exported again here).
cells(kind=None, bench=None) -> sehold cell names in build order.
get(name) -> one cell's record (sehold or kit); KeyError names an unknown cell.
"""
import json
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "cells", "cells.tcl"), os.path.join(ROOT, "tcl", "manifest.tcl")]
JSON = os.path.join(ROOT, "build", "manifest.json")
_cache = None


def load():
    global _cache
    if _cache is None:
        fresh = os.path.isfile(JSON) and all(os.path.getmtime(JSON) >= os.path.getmtime(s) for s in SOURCES)
        if fresh:
            with open(JSON) as f:
                _cache = json.load(f)
        else:
            out = subprocess.run(["tclsh", SOURCES[1], "json"], capture_output=True, text=True)
            if out.returncode:
                raise RuntimeError("tcl/manifest.tcl json failed: " + out.stderr.strip())
            _cache = json.loads(out.stdout)
    return _cache


def cells(kind=None, bench=None):
    kinds = [kind] if isinstance(kind, str) else kind
    return [n for n, c in load()["cells"].items()
            if (kinds is None or c["kind"] in kinds) and (bench is None or bench in c["benches"])]


def get(name):
    m = load()
    for table in ("cells", "kit_cells"):
        if name in m[table]:
            return m[table][name]
    raise KeyError("unknown cell '%s': not declared in cells/cells.tcl" % name)
