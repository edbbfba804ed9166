"""Render a cell's layout to PNG with KLayout's LayoutView and the kit's layer colours.

usage: /opt/eda/bin/python scripts/render.py GDS CELL OUT.png [--scale PX_PER_UM | --width PX] [--layers L/D,...]

Default scale: 120 pixels per micron, so pictures of different cells share one scale.

Uses $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp for colours and
stipples. By default only the layers a reader of the template needs are shown
(NWell, Activ, pSD, GatPoly, Cont, Metal1, Metal1 pin/text, prBoundary) so
the picture stays readable. The PNG is written to a temporary name and renamed.
"""
import os
import sys
import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kitlayers  # noqa: E402  (GDS layers by kit name: tech/sehold_values.json)

# shown by default, by their name in the kit's layer table
DEFAULT_LAYERS = ["NWell.drawing", "Activ.drawing", "pSD.drawing", "GatPoly.drawing", "Cont.drawing",
                  "Metal1.drawing", "Metal1.text", "prBoundary.boundary"]


def die(msg):
    print(f"render: {msg}", file=sys.stderr)
    sys.exit(2)


def kit_require(tool):
    """Exit 2, naming each missing file, unless the kit files TOOL uses exist (table: tcl/kit.tcl)."""
    import subprocess
    kit = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tcl", "kit.tcl")
    if subprocess.call(["tclsh", kit, "require", tool]) != 0:
        sys.exit(2)


def main(argv):
    args, width, scale, only = [], None, 120.0, None
    i = 0
    while i < len(argv):
        a = argv[i]
        if a == "--width" and i + 1 < len(argv):
            try:
                width = int(argv[i + 1])
            except ValueError:
                die(f"--width '{argv[i + 1]}' is not an integer")
            i += 2
        elif a == "--scale" and i + 1 < len(argv):
            try:
                scale = float(argv[i + 1])
            except ValueError:
                die(f"--scale '{argv[i + 1]}' is not a number")
            if not 10 <= scale <= 1000:
                die(f"--scale {scale} out of range 10..1000 px/um")
            i += 2
        elif a == "--layers" and i + 1 < len(argv):
            only = argv[i + 1]
            i += 2
        elif a.startswith("-"):
            die(f"unknown option '{a}'")
        else:
            args.append(a)
            i += 1
    if len(args) != 3:
        die("usage: render.py GDS CELL OUT.png [--scale PX_PER_UM | --width PX] [--layers L/D,...]")
    gds, cell, out = args
    if not os.path.isfile(gds):
        die(f"GDS file '{gds}' not found")
    if width is not None and not 100 <= width <= 8000:
        die(f"--width {width} out of range 100..8000")
    kit_require("render")
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    keep = set()
    if only is None:
        try:
            only = ",".join("%d/%d" % kitlayers.ld(n) for n in DEFAULT_LAYERS)
        except kitlayers.KitTableError as e:
            die(str(e))
    for t in only.split(","):
        try:
            l, d = t.split("/")
            keep.add((int(l), int(d)))
        except ValueError:
            die(f"--layers entry '{t}' is not L/D")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.4")
    view.set_config("text-font", "0")
    idx = view.load_layout(gds, True)
    ly = view.cellview(idx).layout()
    c = ly.cell(cell)
    if c is None:
        die(f"cell '{cell}' is not in {gds}")
    view.select_cell(c.cell_index(), idx)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    # hide what was not asked for
    it = view.begin_layers()
    while not it.at_end():
        p = it.current()
        li = p.layer_index()
        if li >= 0:
            info = ly.get_info(li)
            vis = (info.layer, info.datatype) in keep
        else:
            vis = (p.source_layer, p.source_datatype) in keep
        p.visible = vis
        view.set_layer_properties(it, p)
        it.next()
    view.max_hier()
    bb = c.dbbox().enlarged(0.2, 0.2)
    view.zoom_box(bb)
    if width is None:
        width = int(round(scale * bb.width()))
    height = int(round(width * bb.height() / bb.width()))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    tmp = out + ".tmp.png"
    view.save_image_with_options(tmp, width, height, 1, 2, 0, bb, False)
    os.replace(tmp, out)
    print(f"{out}: {cell} {width}x{height}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
