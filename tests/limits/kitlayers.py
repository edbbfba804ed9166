"""The kit's layer table, read once for the limit tests (tests/limits/*.py).

read(die) -> {'Activ.drawing': (1, 0), 'Metal1.pin': (8, 2), ...} from
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp; die(msg) is called
when the file is missing."""
import os
import re
import xml.etree.ElementTree as ET

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                   "tech", "sg13g2.lyp")


def read(die):
    if not os.path.isfile(LYP):
        die(f"kit layer table {LYP} not found")
    out = {}
    for p in ET.parse(LYP).getroot().iter("properties"):
        s = re.match(r"\s*(\d+)/(\d+)", p.findtext("source") or "")
        if s:
            out[(p.findtext("name") or "").strip()] = (int(s.group(1)), int(s.group(2)))
    return out
