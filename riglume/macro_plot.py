"""A picture of the drawn top cell tia: the whole macro, each placed block framed and named.

    $PYTHON_EXE riglume/macro_plot.py OUT.png build/gds/tia.gds
    klayout -b -r riglume/macro_plot.py -rd out=OUT.png -rd gds=build/gds/tia.gds

The top cell is read from its GDS (layout/tia.py, `make gds`) and drawn as it is, in the kit's
colours (riglume/leaves_plot.py's layers); each instance of a block in it gets a frame at its
bounding box and its name and width x height inside, near its top; the top cell's own outline
and size are written below it. A missing or unreadable GDS, or a top cell that places no block,
writes no picture (exit status 2). KLayout only (the klayout module of $PYTHON_EXE, or KLayout).
"""
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from leaves_plot import CAPTION, FRAME, Refused, read_leaf, render  # noqa: E402


def compose(path):
    """The top cell with frames and captions; returns the layout, the picture's top cell and the
    blocks' names."""
    src, src_top = read_leaf(path)
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("macro")
    cell = ly.create_cell(src_top.name)
    cell.copy_tree(src_top)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    cap_l, frame_l = ly.layer(*CAPTION), ly.layer(*FRAME)
    gen = pya.TextGenerator.default_generator()
    whole = src_top.dbbox()
    text_h = max(4.0, whole.width() / 90)
    mag = text_h / gen.dheight()
    names = []

    def outline(b, lines, below=False):
        frame = pya.Region(b.to_itype(ly.dbu))
        top.shapes(frame_l).insert(frame.sized(400) - frame)      # a 0.4 um outline
        y = b.bottom - 1.8 * text_h if below else b.top - 1.6 * text_h
        for s in lines:
            t = gen.text(s, ly.dbu, mag)
            tb = t.bbox().to_dtype(ly.dbu)
            top.shapes(cap_l).insert(t.moved(pya.DVector(b.center().x - tb.center().x, y - tb.bottom).to_itype(ly.dbu)))
            y -= 1.5 * text_h

    for inst in src_top.each_inst():
        child = src.cell(inst.cell_index)
        if child.name.split("$")[0] not in ("tia_core", "bias", "supply_filter", "pd_dummy"):
            continue
        b = inst.dbbox()
        names.append(child.name)
        outline(b, [child.name, f"{b.width():.1f} x {b.height():.1f} um"])
    if not names:
        raise Refused(f"{path}: its top cell {src_top.name} places no block")
    outline(whole, [f"{src_top.name}: {whole.width():.1f} x {whole.height():.1f} um"], below=True)
    return ly, top, names


def main(out, path):
    if not out or not out.endswith(".png"):
        raise Refused(f"the picture must be a .png, not {out!r}")
    ly, top, names = compose(path)
    h = render(ly, top, out)
    print(f"macro_plot: {', '.join(names)} -> {out} ({h} px high, {os.path.getsize(out) // 1024} kB)")


def run():
    g = globals()
    if g.get("gds") is not None or g.get("out") is not None:
        out, path = g.get("out"), g.get("gds")
    elif len(sys.argv) == 3:
        out, path = sys.argv[1], sys.argv[2]
    else:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        sys.exit(2)
    try:
        main(out, path)
    except Refused as e:
        print(f"macro_plot: {e}; no picture written", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    run()
