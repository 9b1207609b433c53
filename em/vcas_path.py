"""vcas from the bias's follower to the core's farthest collector, by hand from the drawn widths
(review S8: at most 2 Ohm). The extraction is capacitance only, so this is the check.

    python3 em/vcas_path.py            (make em appends this text and its table to doc/em.md)

Kit data ($PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech; typical, and the high
corner in brackets): Metal2-Metal5 0.088 [0.103] Ohm/sq, TopMetal1 0.018 [0.021] Ohm/sq,
Via1-Via4 9 [20] Ohm a cut, TopVia1 2.2 [4.0] Ohm a cut.

The path, as drawn (layout/bias.py, layout/tia.py, layout/tia_core.py; bias x from its ring's
inner corner):
1. the followers' emitter bar vfe: Metal2, 3.37 um, bias x = 5.4 to 51.5, the eight QF emitters
   at 10.0, 16.0, 21.5, 27.3, 33.0, 38.8, 44.6, 50.4 each giving an eighth of the current; the top
   cell doubles it with Metal3 (x >= 4.2) and Metal4 over the same 3.37 um, joined to it by eight
   stacks of 6 x 5 Via2 and Via3 between the emitters; Metal2 and Metal4 continue left as 13 um
   plates to the stack at x = -6.5. A nodal solve (0.1 um steps, the three layers as resistor
   chains, the via stacks between them) gives the drop from each emitter to the stack's top;
   the figure is the mean over the eight emitters (the follower as one device) and the largest;
2. the stack: 112 cuts each of Via2, Via3, Via4 (8 x 14), 60 TopVia1 cuts (in the solve);
3. TopMetal1: the lead from the stack to the CD plate's edge (7.5 um across 13 um), the CD plate
   (bias x 1 to 80.7, 39 um high: about 1.5 squares from its left edge to the riser), the riser
   (42.5 um of 20 um) onto the core's vcas.t spine at its middle;
4. the core, from its spine vcas.t's middle: its own bound from the pin bar's middle, 0.885 [1.663]
   Ohm (doc/blocks/clamp.md, S8), with the other half of the 34 um pin bar (6 um of TopMetal1)
   added, since the top cell feeds the bar at its end on vcas.t: the farthest collector is on
   vcas.2.
"""
import numpy as np

TYP = dict(rs=0.088, rtm=0.018, rv=9.0, rtv=2.2, core=0.885)
HIGH = dict(rs=0.103, rtm=0.021, rv=20.0, rtv=4.0, core=1.663)
EMITTERS = (10.0, 16.0, 21.5, 27.3, 33.0, 38.8, 44.6, 50.4)
STACKS = (7.0, 13.0, 18.8, 24.6, 30.4, 36.2, 42.0, 47.8)
DX = 0.1


def height(layer, x):
    """Drawn height (um) of each layer's strap at bias x."""
    if layer == "M2":
        return 13.0 if x < 5.4 else 3.37
    if layer == "M3":
        return 3.37 if x >= 4.2 else 0.0
    return 13.0 if x < 5.6 else 3.37          # M4


def bar(k, layers=("M2", "M3", "M4")):
    """(mean, largest) drop in Ohm per ampere of the followers' current, emitters to TopMetal1."""
    xs = np.arange(-6.5, 51.5 + DX / 2, DX)
    n = len(xs)
    node = {(lay, i): j * n + i for j, lay in enumerate(layers) for i in range(n)}
    pad, top = len(node), len(node) + 1      # the stack's Metal3 pad, TopMetal1 (ground)
    g = np.zeros((len(node) + 2, len(node) + 2))

    def add(a, b, c):
        g[a, a] += c
        g[b, b] += c
        g[a, b] -= c
        g[b, a] -= c
    for lay in layers:
        for i in range(n - 1):
            h = min(height(lay, xs[i]), height(lay, xs[i + 1]))
            add(node[(lay, i)], node[(lay, i + 1)], h / (k["rs"] * DX) if h else 1e-12)
    if "M3" in layers:
        for xe in STACKS:
            i = int(round((xe + 6.5) / DX))
            add(node[("M2", i)], node[("M3", i)], 30 / k["rv"])
            add(node[("M3", i)], node[("M4", i)], 30 / k["rv"])
    add(node[("M2", 0)], pad, 112 / k["rv"])
    m4 = node[("M4", 0)] if "M4" in layers else pad
    if m4 != pad:
        add(pad, m4, 112 / k["rv"])
    add(m4, top, 1 / (k["rv"] / 112 + k["rtv"] / 60))
    inj = np.zeros(len(g))
    at = [node[("M2", int(round((xe + 6.5) / DX)))] for xe in EMITTERS]
    for a in at:
        inj[a] += 1 / len(EMITTERS)
    keep = list(range(top)) + list(range(top + 1, len(g)))
    v = np.zeros(len(g))
    v[keep] = np.linalg.solve(g[np.ix_(keep, keep)], inj[keep])
    drops = [v[a] for a in at]
    return float(np.mean(drops)), float(max(drops))


def table():
    rows = []
    for name, k in (("typical", TYP), ("high", HIGH)):
        mean, worst = bar(k)
        tm1 = (7.5 / 13 + 1.5 + 42.5 / 20) * k["rtm"]
        core = k["core"] + 17.0 / 6 * k["rtm"]
        rows.append((name, mean, worst, tm1, core, mean + tm1 + core, worst + tm1 + core))
    lines = ["| kit values | emitter bar and stack, mean (farthest emitter) | TopMetal1: lead, CD plate, riser | "
             "core, from vcas.t's middle | follower to the farthest collector, mean emitter (farthest) |",
             "|---|---|---|---|---|"]
    for name, mean, worst, tm1, core, tot, totw in rows:
        lines.append(f"| {name} | {mean:.3f} ({worst:.3f}) | {tm1:.3f} | {core:.3f} | **{tot:.2f}** ({totw:.2f}) |")
    m2 = bar(TYP, layers=("M2",))
    lines.append("")
    lines.append(f"Without the top cell's Metal3 and Metal4 over the bar (Metal2 alone, typical): "
                 f"{m2[0]:.3f} ({m2[1]:.3f}) Ohm for the bar and stack.")
    return "\n".join(lines)


def section():
    """The Markdown section that `make em` appends to doc/em.md."""
    body = __doc__.split("\n\n", 2)[2].strip()
    return ("\n## vcas: the follower to the farthest collector, by hand (review S8)\n\n"
            "Written by `python3 em/vcas_path.py` (make em). The budget is at most 2 Ohm at the kit's "
            "typical values; the high column is the kit's high-resistance values, shown beside it.\n\n"
            + body + "\n\n" + table() + "\n")


if __name__ == "__main__":
    print(section())
