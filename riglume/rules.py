"""Two of the kit's layout rules that its KLayout deck, as signoff runs it, lets pass.

The kit's deck (libs.tech/klayout/tech/drc) checks both rules, but in a way that lets a layout
break them unmarked:
    M1.e, M1.f, Mn.e, Mn.f  minimum space beside a metal line wider than W over a parallel run
                            of more than L (Metal1 to Metal5). The deck's separation check between
                            the metal and its own wide part reported nothing for two Metal5
                            plates 22.7 and 14.7 um wide facing each other 0.4 um apart over
                            15.9 um (Mn.f asks 0.6 um).
    LU.b                    every part of n+ Activ in the p-well within 20 um of a substrate tie
                            (p+ Activ in the p-well). The deck drops only an n+ Activ shape that
                            no grown tie touches at all, so a long one may reach 25 um away.
This module checks them as the kit's rule table states them (docs/main_rules.md of the deck:
sections 5.16, 5.17 and 7.2), with the values read from the deck's own rule file
(rule_decks/sg13g2_tech_default.json), on the drawn blocks' GDS files (make check), read
through riglume/gds.py.

    wide-metal space  the metal merged; its parts at least W wide (shrunk by W/2, then grown back);
                      the space check of the merged metal (between shapes and within one: notches)
                      for pairs closer than S over a projection of more than L, kept where one of
                      the pair's edges lies on a wide part's outline over more than L.
    LU.b              the p-well is the cell's box less NWell and PWell:block; n+ Activ is Activ
                      less pSD and nSD:block, in the p-well; a tie is Activ in pSD, in the p-well.
                      The ties are grown by a 64-sided polygon inscribed in a circle of 20 um
                      (their Minkowski sum), which lies inside the true reach and falls short of it
                      by 24 nm at most; what n+ Activ is left over is a marker. (The deck grows
                      them by octagons, which reach up to 8% farther between the axes.)

Command line
    python3 -m riglume.rules GDS [GDS ...]
prints one line a marker ('FILE: RULE at (x, y) ...', in the top cell's um) and a last line
'rules: N markers in M files'; exits 0 with none, 1 with any, 2 when a file, its single top
cell (none, several or an empty one) or the kit's rule file cannot be read ('rules: error: ...').
"""

import json
import math
import os
import sys

import klayout.db as kdb

from riglume import gds

RULE_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
SIDES = 64     # the polygon inscribed in the reach's circle: short of it by 1 - cos(pi/64), 0.12%


class RulesError(Exception):
    pass


def kit_rules(pdk_root=None):
    """The rules' values (um) from the kit's deck: {rule: (W, L, S)} for the wide-metal rules and
    {'LU.b': reach}."""
    root = pdk_root or os.environ.get("PDK_ROOT") or ""
    path = os.path.join(root, RULE_FILE)
    try:
        with open(path) as f:
            r = json.load(f)["drc_rules"]
        rules = {"M1.e": (r["M1_e_w"], r["M1_e_cr"], r["M1_e"]),
                 "M1.f": (r["M1_f_w"], r["M1_f_cr"], r["M1_f"])}
        for n in range(2, 6):
            rules[f"M{n}.e"] = (r["Mn_e_w"], r["Mn_e_cr"], r["Mn_e"])
            rules[f"M{n}.f"] = (r["Mn_f_w"], r["Mn_f_cr"], r["Mn_f"])
        rules["LU.b"] = r["LU_b"]
    except (OSError, KeyError, ValueError, TypeError) as e:
        raise RulesError(f"cannot read the kit's rule file {path}: {e}")
    return {k: tuple(float(x) for x in v) if isinstance(v, tuple) else float(v)
            for k, v in rules.items()}


def wide_space(metal, dbu, w, run, space):
    """Edge pairs of `metal` closer than `space` over a projection of more than `run`, where one
    edge lies on a part at least `w` wide over more than `run` (all in um)."""
    def du(x):
        return int(round(x / dbu))
    m = metal.merged()
    wide_edges = (m.sized(-du(w / 2)).sized(du(w / 2)) & m).edges()
    found = []
    for pair in m.space_check(du(space), False, kdb.Metrics.Euclidian, None, du(run) + 1, None).each():
        if any((kdb.Edges([e]) & wide_edges).length() > du(run) for e in (pair.first, pair.second)):
            found.append(pair)
    return found


def latchup_far(layout, cell, reach):
    """n+ Activ in the p-well farther than `reach` um from every substrate tie (a Region)."""
    pwell = kdb.Region(cell.bbox()) - gds.region(layout, cell, ("NWell", "PWell.block"))
    activ = gds.region(layout, cell, ("Activ",))
    psd = gds.region(layout, cell, ("pSD",))
    nact = (activ - psd - gds.region(layout, cell, ("nSD.block",))) & pwell
    r = reach / layout.dbu
    disc = kdb.Polygon([kdb.Point(int(r * math.cos(2 * math.pi * k / SIDES)),
                                  int(r * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    return nact - (activ & psd & pwell).merged().minkowski_sum(disc)


def check(path, rules):
    """[(rule, (x, y), what)] of one GDS file's single top cell."""
    try:
        layout, top = gds.read_top(path)
    except gds.GdsError as e:
        raise RulesError(str(e)) from None
    dbu = layout.dbu
    if top.bbox().empty():
        raise RulesError(f"{path}: its top cell {top.name} is empty")
    found = []
    metal = {}     # each metal read and merged once, for its .e and .f rules
    for rule, value in rules.items():
        if rule == "LU.b":
            for p in latchup_far(layout, top, value).each():
                b = p.bbox().to_dtype(dbu)
                found.append((rule, (b.center().x, b.center().y),
                              f"n+ Activ {b.width():.2f} x {b.height():.2f} um over {value:g} um "
                              f"from a substrate tie"))
            continue
        w, run, space = value
        name = rule.split(".")[0]
        if name not in metal:
            metal[name] = gds.region(layout, top, (name,)).merged()
        for pair in wide_space(metal[name], dbu, w, run, space):
            d = pair.to_dtype(dbu)
            c = d.bbox().center()
            found.append((rule, (c.x, c.y), f"space {d.distance():.3f} um beside a line of "
                                            f"{w:g} um or more (rule {space:g} um)"))
    return found


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if not args:
        print("usage: python3 -m riglume.rules GDS [GDS ...]", file=sys.stderr)
        return 2
    try:
        rules = kit_rules()
        count = 0
        for path in args:
            for rule, (x, y), what in check(path, rules):
                print(f"{path}: {rule} at ({x:.2f}, {y:.2f}): {what}")
                count += 1
    except RulesError as e:
        print(f"rules: error: {e}", file=sys.stderr)
        return 2
    print(f"rules: {count} markers in {len(args)} files")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
