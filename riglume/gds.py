"""The drawn blocks' GDS files (build/gds/*.gds) as riglume/em.py and riglume/rules.py read them,
with KLayout's Python module: the kit's drawing layers by name, a file's one top cell, and the
shapes of named layers in it.

The layer numbers are the kit's (libs.tech/klayout/tech/sg13g2.map and the DRC deck's
rule_decks/layers_def.drc), as layout/kitdraw.py draws them.
"""

import pathlib

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD.block": (7, 21), "M1": (8, 0),
         "M2": (10, 0), "pSD": (14, 0), "V1": (19, 0), "V2": (29, 0), "M3": (30, 0),
         "NWell": (31, 0), "PWell.block": (46, 21), "V3": (49, 0), "M4": (50, 0), "TEXT": (63, 0),
         "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0)}


class GdsError(Exception):
    """A GDS file that cannot be read, or whose top cell is not one."""


def read_top(path):
    """(layout, top cell) of a GDS file with exactly one top cell."""
    import klayout.db as kdb
    path = pathlib.Path(path)
    if not path.is_file():
        raise GdsError(f"no GDS {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as exc:  # KLayout's reader raises RuntimeError with its own text
        raise GdsError(f"{path}: not a readable GDS ({exc})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GdsError(f"{path}: {len(tops)} top cells")
    return layout, tops[0]


def region(layout, cell, names):
    """The shapes of the named layers below `cell`, flattened, in one Region (not merged)."""
    import klayout.db as kdb
    out = kdb.Region()
    for name in names:
        index = layout.find_layer(*LAYER[name])
        if index is not None:
            out += kdb.Region(cell.begin_shapes_rec(index))
    return out
