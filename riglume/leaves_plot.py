"""A picture of the drawn leaves side by side, at one scale, each named with its size in um.

    $PYTHON_EXE riglume/leaves_plot.py OUT.png A.gds [B.gds ...]
    klayout -b -r riglume/leaves_plot.py -rd out=OUT.png -rd gds="A.gds B.gds ..."

The leaves stand left to right in the order given, bottoms aligned, each in its own top cell
read from its GDS (layout/BLOCK.py, `make gds`), with a frame at its bounding box and its name
and width x height below it. The layers shown are the kit's devices and metals, in its colours.
Every file named must be there and hold one top cell with shapes, named as the file; otherwise
the script names what is wrong, exits with status 2 and writes nothing, so that a missing leaf
never leaves a picture of the others. The picture (doc/plots/leaves.png) is written whole or not at all.
KLayout only (the klayout module of $PYTHON_EXE, or KLayout itself): no other package.
"""
import os
import sys

import pya

LYP = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# Activ, GatPoly, Metal1-5, NWell, MIM, TopMetal1, Via1, Via2, and the kit's own cell marks
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (31, 0), (36, 0), (126, 0),
         (128, 0), (19, 0), (29, 0)}
CAPTION, FRAME = (255, 0), (255, 1)    # this picture's own layers: the captions and the frames
GAP = 12.0         # um between two leaves' slots
TEXT_H = 6.0       # um, the least caption letter height
WIDTH_PX = 1600    # picture width in pixels; its height follows the content


class Refused(Exception):
    """A leaf that cannot be drawn: the picture is not made."""


def read_leaf(path):
    """The leaf's layout and its one top cell."""
    if not os.path.isfile(path):
        raise Refused(f"no such GDS: {path} (make gds draws every layout/BLOCK.py)")
    src = pya.Layout()
    try:
        src.read(path)
    except RuntimeError as e:
        raise Refused(f"cannot read {path}: {e}")
    tops = src.top_cells()
    if len(tops) != 1:
        raise Refused(f"{path} has {len(tops)} top cells ({', '.join(c.name for c in tops)}); one is needed")
    stem = os.path.splitext(os.path.basename(path))[0]
    if tops[0].name != stem:
        raise Refused(f"{path} holds the cell {tops[0].name}, not {stem}")
    if tops[0].bbox().empty():
        raise Refused(f"{path}: its top cell {tops[0].name} is empty")
    return src, tops[0]


def compose(paths):
    """One layout: the leaves in a row, with frames and captions. Every leaf is read and checked
    before anything is drawn. Returns the layout, its top cell and the leaves' names."""
    if not paths:
        raise Refused("no GDS given")
    leaves, names = [], []
    for path in paths:
        src, src_top = read_leaf(path)
        if src_top.name in names:
            raise Refused(f"{path}: the leaf {src_top.name} is named twice")
        leaves.append((src, src_top))
        names.append(src_top.name)
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("leaves")
    cap_l, frame_l = ly.layer(*CAPTION), ly.layer(*FRAME)
    gen = pya.TextGenerator.default_generator()
    # the captions' letters: a fixed share of the row's width, so that they read at any scale
    text_h = max(TEXT_H, sum(t.dbbox().width() for _, t in leaves) / 80)
    mag = text_h / gen.dheight()
    x = 0.0
    for src, src_top in leaves:
        cell = ly.create_cell(src_top.name)
        cell.copy_tree(src_top)
        b = src_top.dbbox()
        lines = [src_top.name, f"{b.width():.1f} x {b.height():.1f} um"]
        texts = [gen.text(s, ly.dbu, mag) for s in lines]
        slot = max(b.width(), max(t.bbox().width() * ly.dbu for t in texts))
        x0 = x + (slot - b.width()) / 2          # the leaf centred in its slot, bottom at y = 0
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x0 - b.left, -b.bottom)))
        frame = pya.Region(pya.DBox(x0, 0, x0 + b.width(), b.height()).to_itype(ly.dbu))
        top.shapes(frame_l).insert(frame.sized(250) - frame)      # a 0.25 um outline
        y = -1.8 * text_h
        for t in texts:                           # the lines centred under the leaf
            tb = t.bbox().to_dtype(ly.dbu)
            top.shapes(cap_l).insert(t.moved(pya.DVector(x0 + b.width() / 2 - tb.center().x, y).to_itype(ly.dbu)))
            y -= 1.5 * text_h
        x += slot + max(GAP, 2 * text_h)
    return ly, top, names


def render(ly, top, out):
    """The picture, written through a temporary file so that a failure leaves none."""
    view = pya.LayoutView()
    view.show_layout(ly, False)
    view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
        view.set_layer_properties(it, lp)
        it.next()
    for (layer, dt), colour in ((CAPTION, 0x000000), (FRAME, 0x808080)):
        lp = pya.LayerPropertiesNode()
        lp.source = f"{layer}/{dt}"
        lp.fill_color = lp.frame_color = colour
        lp.dither_pattern = 0                   # solid
        lp.visible = True
        view.insert_layer(view.end_layers(), lp)
    view.max_hier()
    b = top.dbbox()
    b = b.enlarged(b.width() / 40, b.width() / 40)
    height_px = max(120, int(round(WIDTH_PX * b.height() / b.width())))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(b)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    part = out[:-4] + ".part.png" if out.endswith(".png") else out + ".part.png"
    view.save_image(part, WIDTH_PX, height_px)
    os.replace(part, out)
    return height_px


def main(out, paths):
    if not out or not out.endswith(".png"):
        raise Refused(f"the picture must be a .png, not {out!r}")
    ly, top, names = compose(paths)
    h = render(ly, top, out)
    print(f"leaves_plot: {', '.join(names)} -> {out} ({WIDTH_PX} x {h} px, {os.path.getsize(out) // 1024} kB)")


def run():
    g = globals()
    if g.get("gds") is not None or g.get("out") is not None:      # klayout -b -r ... -rd out=... -rd gds="..."
        out, paths = g.get("out"), (g.get("gds") or "").split()
    elif len(sys.argv) >= 3:
        out, paths = sys.argv[1], sys.argv[2:]
    else:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        sys.exit(2)
    try:
        main(out, paths)
    except Refused as e:
        print(f"leaves_plot: {e}; no picture written", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    run()
