"""Current density of the drawn straps and via arrays against the kit's rules (review R20).

What it reads
    GDS files of the drawn blocks (build/gds/*.gds). Each strap or via array that carries current
    is marked in its block's top cell with a text on TEXT (63/0), written by layout/kitdraw.py:
        em NAME LAYER CURRENT
    NAME is the strap's name (unique over all the files), LAYER a metal (M1..M5, TM1) with the
    mark on a point of the strap, or a cut layer (Cont, V1..V4, TV1) with the mark inside the
    array, and CURRENT the em bench's figure for its current (a three-word mark takes NAME with
    dots as underscores). For a metal, the width is the narrower of the two chords through the
    mark of the merged metal shape that holds it; for a cut layer, the count is the number of
    cuts inside the piece of (lower metal AND upper metal) that holds the mark (Cont: Activ or
    GatPoly AND Metal1).

    The em bench's runs (benches/em.sp): a folder with one sub-folder a run (CORNER, or
    CORNER_ipd_VALUE with signoff sim's --at), each with the run.log in which ngspice printed
    'name = value' lines, the currents in A. Every run must print every mark's figure, finite,
    and no line starting 'Error'; a figure that no mark names is refused too, so that the table
    and the bench cannot drift apart.

The rules (the kit's "SG13G2 Process Specification", Rev. 1.2, section 2.15 "Maximum Current
Densities", for 11 years at 105 C): Metal1 0.36 mA up to 0.36 um wide and 1 mA/um above;
Metal2-Metal5 0.6 mA from 0.2 to 0.3 um and 2 mA/um above; TopMetal1 15 mA/um; a Contact 0.3 mA,
a Via1-Via4 cut 0.4 mA, a TopVia1 cut 1.4 mA. The margin is 1 - I / capacity, from the worst run's
current; a mark passes at a margin of at least 20%.

Command line
    python3 -m riglume.em figures LIST [LIST ...]
prints, for the em bench's .control section, 'let FIGURE = EXPRESSION' and 'print' lines from
the mark lists that a layout script writes with -rd emlist=LIST (one 'NAME LAYER EXPRESSION' a
line; FIGURE is NAME with dots as underscores; one figure may serve several marks, with one
expression).
    python3 -m riglume.em RUNS GDS [GDS ...] [--corners tt,slow,...] [--out FILE]
prints the table (markdown) and the worst margin, writes it to FILE too, and exits 0 when every
mark passes; 1 when one does not, or on any error ('em: error: ...' on stderr). --corners names
the corners that must each have at least one run.
"""

import argparse
import math
import pathlib
import re
import sys

from riglume import gds

MARGIN = 0.20
CUT_MA = {"Cont": 0.3, "V1": 0.4, "V2": 0.4, "V3": 0.4, "V4": 0.4, "TV1": 1.4}
METALS = ("M1", "M2", "M3", "M4", "M5", "TM1")
BETWEEN = {"Cont": (("Activ", "GatPoly"), ("M1",)), "V1": (("M1",), ("M2",)),
           "V2": (("M2",), ("M3",)), "V3": (("M3",), ("M4",)), "V4": (("M4",), ("M5",)),
           "TV1": (("M5",), ("TM1",))}
SOURCE = 'the kit\'s "SG13G2 Process Specification", Rev. 1.2, section 2.15'


class EmError(Exception):
    """A table that cannot be made: a missing or garbled input."""


def metal_capacity_ma(layer, width_um):
    """The current a strap of this metal and width may carry (mA)."""
    if layer not in METALS:
        raise EmError(f"{layer} is not a metal")
    if not width_um > 0:
        raise EmError(f"a {layer} strap of width {width_um} um")
    if layer == "M1":
        return 0.36 if width_um <= 0.36 else 1.0 * width_um
    if layer == "TM1":
        return 15.0 * width_um
    return 0.6 if width_um <= 0.3 else 2.0 * width_um


def cut_capacity_ma(layer, cuts):
    """The current an array of this many cuts may carry (mA)."""
    if layer not in CUT_MA:
        raise EmError(f"{layer} is not a cut layer")
    if cuts < 1:
        raise EmError(f"an array of {cuts} {layer} cuts")
    return CUT_MA[layer] * cuts


# ---- the drawn side ------------------------------------------------------------------------------

class Mark:
    def __init__(self, name, layer, current, x, y, block):
        self.name, self.layer, self.current, self.x, self.y, self.block = name, layer, current, x, y, block


def parse_mark(text, x, y, block):
    """A Mark from the text 'em NAME LAYER [CURRENT]', or an EmError."""
    words = text.split()
    if len(words) not in (3, 4) or words[0] != "em":
        raise EmError(f"{block}: garbled em mark {text!r} at ({x:.3f}, {y:.3f})")
    name, layer = words[1], words[2]
    current = words[3] if len(words) == 4 else name.replace(".", "_")
    if layer not in METALS and layer not in CUT_MA:
        raise EmError(f"{block}: em mark {name} names the layer {layer!r}")
    if not current.isidentifier():
        raise EmError(f"{block}: em mark {name} names the figure {current!r}")
    return Mark(name, layer, current, x, y, block)


def measure_gds(path):
    """[(Mark, value, capacity_ma, what)] for every em mark of the GDS's top cell; value is the
    width in um or the number of cuts."""
    import klayout.db as kdb
    try:
        layout, top = gds.read_top(path)
    except gds.GdsError as exc:
        raise EmError(str(exc)) from None
    dbu = layout.dbu
    text_layer = layout.find_layer(*gds.LAYER["TEXT"])
    marks = []
    if text_layer is not None:
        for shape in top.shapes(text_layer).each():
            if shape.is_text() and shape.text_string.split()[:1] == ["em"]:
                t = shape.text_trans.disp
                marks.append(parse_mark(shape.text_string, t.x * dbu, t.y * dbu, top.name))
    regions = {}

    def layer_region(names, merge=True):
        """The shapes of these layers, flattened (merged for metals; cuts stay one a polygon),
        read once per file."""
        key = (tuple(names), merge)
        if key not in regions:
            region = gds.region(layout, top, names)
            regions[key] = region.merged() if merge else region
        return regions[key]

    out = []
    for m in marks:
        px, py = int(round(m.x / dbu)), int(round(m.y / dbu))
        probe = kdb.Region(kdb.Box(px - 1, py - 1, px + 1, py + 1))
        if m.layer in METALS:
            shape = layer_region([m.layer]).interacting(probe)
            if shape.is_empty():
                raise EmError(f"{top.name}: em mark {m.name} at ({m.x:.3f}, {m.y:.3f}) is on no {m.layer}")
            box = shape.bbox()
            h = (shape & kdb.Region(kdb.Box(box.left, py - 1, box.right, py + 1))).merged().interacting(probe)
            v = (shape & kdb.Region(kdb.Box(px - 1, box.bottom, px + 1, box.top))).merged().interacting(probe)
            width = min(h.bbox().width(), v.bbox().height()) * dbu
            out.append((m, width, metal_capacity_ma(m.layer, width), f"{width:.2f} um"))
        else:
            lower, upper = BETWEEN[m.layer]
            piece = (layer_region(lower) & layer_region(upper)).merged().interacting(probe)
            if piece.is_empty():
                raise EmError(f"{top.name}: em mark {m.name} at ({m.x:.3f}, {m.y:.3f}) is on no "
                              f"{'/'.join(lower)} under {'/'.join(upper)}")
            cuts = layer_region([m.layer], merge=False).inside(piece).count()
            if cuts == 0:
                raise EmError(f"{top.name}: em mark {m.name} at ({m.x:.3f}, {m.y:.3f}) has no {m.layer} cut")
            out.append((m, cuts, cut_capacity_ma(m.layer, cuts), f"{cuts} cuts"))
    return out


# ---- the current side ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_run(path):
    """{figure: current in A} from one run.log of the em bench."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise EmError(f"no run log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if line.lstrip().startswith("Error"):
            raise EmError(f"{path}: ngspice error: {line.strip()}")
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            raise EmError(f"{path}: {m.group(1)} = {m.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise EmError(f"{path}: {m.group(1)} = {m.group(2)}")
        if m.group(1) in found:
            raise EmError(f"{path}: {m.group(1)} printed twice")
        found[m.group(1)] = value
    if not found:
        raise EmError(f"{path}: no figures")
    return found


def read_runs(folder, corners=()):
    """{run name: {figure: A}} from every sub-folder of the em bench's folder."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise EmError(f"no runs folder {folder}")
    runs = {p.name: read_run(p / "run.log") for p in sorted(folder.iterdir()) if p.is_dir()}
    if not runs:
        raise EmError(f"{folder}: no runs")
    for corner in corners:
        if not any(name == corner or name.startswith(corner + "_ipd_") for name in runs):
            raise EmError(f"{folder}: no run at corner {corner}")
    return runs


# ---- the table -----------------------------------------------------------------------------------

def table(measured, runs):
    """Rows (name, block, layer, drawn, capacity_ma, current_ma, worst run, margin), least margin
    first, from measure_gds's entries of every file and read_runs's runs."""
    names = [m.name for m, *_ in measured]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise EmError(f"em marks named twice: {', '.join(dup)}")
    figures = {m.current for m, *_ in measured}
    rows = []
    for m, _value, capacity, drawn in measured:
        worst, where = None, None
        for run, found in runs.items():
            if m.current not in found:
                raise EmError(f"run {run} prints no {m.current} (em mark {m.name})")
            amps = abs(found[m.current])
            if worst is None or amps > worst:
                worst, where = amps, run
        current = worst * 1e3
        rows.append((m.name, m.block, m.layer, drawn, capacity, current, where, 1.0 - current / capacity))
    for run, found in runs.items():
        extra = sorted(set(found) - figures)
        if extra:
            raise EmError(f"run {run} prints {', '.join(extra)}, which no em mark names")
    rows.sort(key=lambda r: (r[7], r[0]))
    return rows


def markdown(rows):
    lines = ["# Current density of the drawn straps", "",
             "Generated by `make em` (riglume/em.py, from benches/em.sp on the schematic at every corner, "
             "dark and with 100 uA of DC light, and the em marks of the GDS files); do not edit. "
             "The extraction is capacitance only, so the schematic's DC currents are the drawn straps'.",
             "", f"Rules: {SOURCE} (11 years at 105 C). Margin = 1 - I / capacity, at the run whose "
             f"current is largest; every strap needs {MARGIN:.0%}.", "",
             "| strap or array | block | layer | drawn | capacity (mA) | worst current (mA) | worst run | margin | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, block, layer, drawn, cap, cur, where, margin in rows:
        status = "pass" if margin >= MARGIN else "FAIL"
        lines.append(f"| {name} | {block} | {layer} | {drawn} | {cap:.3f} | {cur:.3f} | {where} | "
                     f"{margin:.1%} | {status} |")
    worst = rows[0]
    lines += ["", f"Worst margin: {worst[7]:.1%} ({worst[0]}, {worst[5]:.3f} mA of {worst[4]:.3f} mA, "
                  f"run {worst[6]}); {sum(r[7] < MARGIN for r in rows)} of {len(rows)} under {MARGIN:.0%}."]
    return "\n".join(lines) + "\n"


def figures(lists):
    """The em bench's lines for the figures of the layout scripts' mark lists."""
    exprs = {}
    for path in lists:
        path = pathlib.Path(path)
        if not path.is_file():
            raise EmError(f"no mark list {path}")
        for n, line in enumerate(path.read_text().splitlines(), 1):
            words = line.split(None, 2)
            if not words:
                continue
            if len(words) != 3 or (words[1] not in METALS and words[1] not in CUT_MA):
                raise EmError(f"{path}:{n}: garbled mark line {line!r}")
            figure = words[0].replace(".", "_")
            if not figure.isidentifier():
                raise EmError(f"{path}:{n}: mark {words[0]!r} makes no figure name")
            if exprs.setdefault(figure, words[2]) != words[2]:
                raise EmError(f"{path}:{n}: {figure} has two expressions")
    if not exprs:
        raise EmError("no marks in " + ", ".join(map(str, lists)))
    names = list(exprs)
    lines = ["* generated by python3 -m riglume.em figures from the layout scripts' mark lists"]
    lines += [f"let {name} = {expr}" for name, expr in exprs.items()]
    lines += ["print " + " ".join(names[k:k + 8]) for k in range(0, len(names), 8)]
    return "\n".join(lines) + "\n"


def run(argv):
    if argv[:1] == ["figures"]:
        sys.stdout.write(figures(argv[1:]))
        return 0
    p = argparse.ArgumentParser(prog="python3 -m riglume.em", description=__doc__.split("\n")[0])
    p.add_argument("runs")
    p.add_argument("gds", nargs="+")
    p.add_argument("--corners", default="")
    p.add_argument("--out")
    p.add_argument("--unmarked", default="", help="blocks that carry no DC current and have no marks")
    args = p.parse_args(argv)
    unmarked = [b for b in args.unmarked.split(",") if b]
    corners = [c for c in args.corners.split(",") if c]
    runs = read_runs(args.runs, corners)
    measured, notes = [], []
    for gds in args.gds:
        got = measure_gds(gds)
        block = pathlib.Path(gds).stem
        if not got and block not in unmarked:
            raise EmError(f"{gds}: no em marks")
        if got and block in unmarked:
            raise EmError(f"{gds}: marked, but named in --unmarked")
        if not got:
            notes.append(f"{block}: no marks; it carries no DC current (named with --unmarked).")
        measured += got
    rows = table(measured, runs)
    text = markdown(rows) + "".join("\n" + n + "\n" for n in notes)
    sys.stdout.write(text)
    if args.out:
        pathlib.Path(args.out).write_text(text)
    return 0 if all(r[7] >= MARGIN for r in rows) else 1


def main(argv=None):
    try:
        return run(sys.argv[1:] if argv is None else argv)
    except EmError as exc:
        print(f"em: error: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
