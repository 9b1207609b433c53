# tia_core: the Riglume core (two front ends, two buffers, rf_pair) drawn from the kit's PCells
# (library SG13_dev), as the plan's section 8 says. No router: the wires are this script's own lines.
#   klayout -b -r layout/tia_core.py -rd out=build/gds/tia_core.gds     (make gds)
#   klayout -b -r layout/tia_core.py -rd out=... -rd png=doc/plots/tia_core.png   (make layout-plot)
# Floorplan, bottom to top: R_f row; in/inr; Q1 row with RE1; e1/vcas; Q2+Q3 row with R_L; col/x/vss;
# buffer row with RE; vcas/outn/outp; the two hv PMOS sources (vbp gate bar, vddf source bar).
# Signal devices left of x = 0, replica right; matched rows read S R R S S R R S about x = 0.
# Straps are Metal3 up/down from each terminal; buses are horizontal Metal2; side lanes Metal3.
import os
import sys

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("tia_core")
LAY = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "M2": (10, 0),
       "M3": (30, 0), "pSD": (14, 0), "NWell": (31, 0), "TGO": (44, 0),
       "M1pin": (8, 25), "M2pin": (10, 25), "M3pin": (30, 25)}
LAY = {k: ly.layer(*v) for k, v in LAY.items()}


def um(v):
    return int(round(v * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(LAY[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(LAY[layer + "pin"]).insert(pya.Text(text, pya.Trans(um(x), um(y))))


_pcells = {}


def dev(name, x, y, mirror=False, **params):
    """One kit PCell at (x, y); mirror flips it about its own vertical axis."""
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(name, "SG13_dev", params)
    t = pya.Trans(pya.Trans.M90 if mirror else pya.Trans.R0, um(x), um(y))
    top.insert(pya.CellInstArray(_pcells[key].cell_index(), t))


def via(x, y, lo, hi, cols=1, rows=1):
    """The kit's via_stack from Metal<lo> to Metal<hi>, cols x rows cuts."""
    dev("via_stack", x, y, b_layer="Metal" + lo[1], t_layer="Metal" + hi[1], vn_columns=cols, vn_rows=rows)


# ---- buses: each is a horizontal Metal2 track; straps (Metal3) end on it with a via -------------
TRACK_H = {"vcas": 2.0, "vss": 1.0, "cols": 1.0, "colr": 1.0}   # mA carried; the rest 0.6 um
track = {}       # net -> [y, xmin, xmax]


def channel(y, nets):
    """Tracks from y upward, 0.5 um apart; returns the channel's top. Callers list the two sides'
    tracks of a net symmetrically about a shared middle one, so that each has the same neighbours."""
    y += 0.6
    for net in nets:
        h = TRACK_H.get(net.split(".")[0], 0.6)
        track[net] = [y + h / 2, 1e9, -1e9]
        y += h + 0.5
    return y + 0.1


def strap(net, x, y, lo="M1", cuts=(1, 1)):
    """Metal3 from a terminal at (x, y) on Metal1 or Metal2 to the net's track, with cuts =
    (columns, rows) of vias at both ends: two where a terminal carries 0.4 mA or more."""
    t = track[net]
    hw = 0.35 if cuts[0] > 1 else 0.15
    via(x, y, lo, "M3", *cuts)
    if lo == "M1":     # the stack's Metal2 alone is under M2.d's 0.144 um2: lengthen it along the strap
        box("M2", x - hw, y - 0.1, x + hw, y + (0.45 if t[0] > y else -0.45))
    box("M3", x - hw, y, x + hw, t[0])
    via(x, t[0], "M2", "M3", *cuts)
    t[1], t[2] = min(t[1], x - hw - 0.25), max(t[2], x + hw + 0.25)


def pair(a, b):
    """The two sides' tracks of one net: mirrored, so of equal length."""
    lo, hi = min(track[a][1], -track[b][2]), max(track[a][2], -track[b][1])
    track[a][1:] = [lo, hi]
    track[b][1:] = [-hi, -lo]


# ---- devices --------------------------------------------------------------------------------------
P = 7.2            # npn13G2 pitch (>= 7.01 um, pSD.b), each with its own p+ ring
ORDER = "SRRSSRRS"  # common centroid about x = 0


def npn_row(yc, kinds, nets, cuts={}):
    """A row of npn13G2 (Nx=1 each), centred on x = 0; nets[kind] = (c, b, e); C, E up, B down.
    cuts[kind] = the collector's and the emitter's via cuts (default one)."""
    n = len(kinds)
    for k, kind in enumerate(kinds):
        x = (k - (n - 1) / 2) * P
        dev("npn13G2", x, yc, Nx=1)
        c, b, e = nets[kind]
        cc, ce = cuts.get(kind, ((1, 1), (1, 1)))
        strap(c, x - 0.55, yc + 1.13, "M1", cc)
        strap(e, x + 0.55, yc, "M2", ce)
        strap(b, x, yc - 1.14)


def rppd(x0, y0, w, l, bottom, top_net):
    """rppd with its body from (x0, y0) up; heads on Metal1 strapped to the nets' tracks
    (None: the caller wires that head)."""
    dev("rppd", x0, y0, w=f"{w}u", l=f"{l}u", b=0)
    xc = x0 + w / 2
    if bottom:
        strap(bottom, xc, y0 - 0.28)
    if top_net:
        strap(top_net, xc, y0 + l + 0.28)
    return xc


RING = 64.0        # inner edge of the vss / substrate ring
LANE_COL = 58.0    # col lanes (Metal3), one a side
LANE_VCAS = 61.0   # vcas lanes (Metal3, 2 um)

# R_f: four segments a side (rf_pair RS1-4, RR1-4: rppd w=2 l=9), one row ABBAABBA across the axis.
# Chains: signal cols -> 0 -> 3 -> 4 -> 7 -> fb; replica colr -> 6 -> 5 -> 2 -> 1 -> fbr.
# Heads joined on Metal1: inner pairs (1-2, 5-6 at the top; 3-4 at the bottom), outer pairs
# (0-3, 4-7 at the top; 2-5 at the bottom) one level further out, so nothing crosses.
RF_W = [2.0] * 8   # drawn width of each segment, position 0..7 (schematic: 2 um)
RF_L, RF_P = 9.0, 3.6
yrf = 4.0
rfc = [(k - 3.5) * RF_P for k in range(8)]
for k, xc in enumerate(rfc):
    dev("rppd", xc - RF_W[k] / 2, yrf, w=f"{RF_W[k]}u", l=f"{RF_L}u", b=0)
ht, hb = yrf + RF_L + 0.13, yrf - 0.13          # inner edges of the top and bottom heads
for a, b in ((1, 2), (5, 6)):
    box("M1", rfc[a] - 0.9, ht, rfc[b] + 0.9, ht + 0.8)
box("M1", rfc[3] - 0.9, hb, rfc[4] + 0.9, hb - 0.8)
for a, b in ((0, 3), (4, 7)):
    for k in (a, b):
        box("M1", rfc[k] - 0.3, ht, rfc[k] + 0.3, ht + 1.8)
    box("M1", rfc[a] - 0.3, ht + 1.3, rfc[b] + 0.3, ht + 1.8)
for k in (2, 5):
    box("M1", rfc[k] - 0.3, hb, rfc[k] + 0.3, hb - 1.8)
box("M1", rfc[2] - 0.3, hb - 1.8, rfc[5] + 0.3, hb - 1.3)
label("M1", "fb", rfc[7], hb - 0.15)
label("M1", "fbr", rfc[1], hb - 0.15)
# col ends down to Metal2 tracks that run out to the col lanes; equal lengths
ycolt = yrf - 3.2
for k in (0, 6):
    via(rfc[k], hb - 0.15, "M1", "M2")
    box("M2", rfc[k] - 0.3, hb - 0.15, rfc[k] + 0.3, ycolt)
span = LANE_COL - rfc[6] + 0.5
box("M2", -LANE_COL - 0.5, ycolt - 0.3, -LANE_COL - 0.5 + span, ycolt + 0.3)
box("M2", LANE_COL + 0.5 - span, ycolt - 0.3, LANE_COL + 0.5, ycolt + 0.3)
ybot = ycolt - 1.5

# inputs, then the Q1 row with RE1 at its ends (RE1: e1 to vss, rppd w=1 l=6)
GAP = 4.2          # row centre to the nearest channel: clears npn (3.78) and resistor heads (3.86)
XRE = 3.5 * P + 3.35 + 1.2 + 0.5       # RE body centre, 1.2 um outside the row's pSD
XRL = 5.5 * P + 3.35 + 1.2 + 2.2       # R_L body centre (w = 4 um)


def re_pair(yc, nets):
    """RE of both sides at a row's ends: top head to the net's track, bottom head to the ring."""
    for sgn, net in zip((-1, 1), nets):
        rppd(sgn * XRE - 0.5, yc - 3.0, 1.0, 6.0, None, net)
        box("M1", sgn * XRE, yc - 3.43, sgn * (RING + 0.6), yc - 3.13)


y = channel(yrf + RF_L + 3.0, ["in", "inr"])
yq1 = y + GAP
y = channel(yq1 + GAP, ["e1s", "vcas.2", "e1r"])
npn_row(yq1, ORDER, {"S": ("vcas.2", "in", "e1s"), "R": ("vcas.2", "inr", "e1r")})
re_pair(yq1, ("e1s", "e1r"))

# Q2 (centre, common centroid) and Q3 (two a side, mirrored: A signal, B replica) in one row;
# R_L (col to vcas, rppd w=4 l=6.85) at its ends. Q3 carries 0.8 mA and Q2 0.4 mA a device:
# two vias on Q3's collector and emitter and on Q2's emitter (stacked, beside the buffers' bases).
y2 = y + GAP
y = channel(y2 + GAP, ["cols", "xs", "vss", "xr", "colr"])
npn_row(y2, "AA" + ORDER + "BB", {"S": ("xs", "e1s", "vss"), "R": ("xr", "e1r", "vss"),
                                  "A": ("cols", "vcas.2", "xs"), "B": ("colr", "vcas.2", "xr")},
        {"S": ((1, 1), (1, 2)), "R": ((1, 1), (1, 2)), "A": ((2, 1), (2, 1)), "B": ((2, 1), (2, 1))})
for sgn, net in ((-1, "cols"), (1, "colr")):
    rppd(sgn * XRL - 2.0, y2 - 3.425, 4.0, 6.85, "vcas.2", net)

# buffer followers (collector on vcas, base on col) with RE (out to vss) at the row's ends
yb = y + GAP
y = channel(yb + GAP, ["outn", "vcas.t", "outp"])
npn_row(yb, ORDER, {"S": ("vcas.t", "cols", "outn"), "R": ("vcas.t", "colr", "outp")})
re_pair(yb, ("outn", "outp"))

# hv PMOS sources MS (pmosHV w=190u l=1u ng=38: 5 um fingers at 1.38 um), mirrored about x = 0.
# Gates joined by GatPoly under the Activ, one Metal1 vbp bar for both; drains (odd strips) on a
# Metal2 bar out to the col lanes; sources (even strips) up to the Metal1 vddf bar, which also
# covers the n+ body tap drawn inside the same NWell and ThickGateOx (0.62 um margin).
yms = y + 1.6
NG, FP, AW = 38, 1.38, 38 * 1.38 + 0.3
for sgn in (-1, 1):
    x0 = -1.5 - AW if sgn < 0 else 1.5          # left edge of the Activ
    dev("pmosHV", x0 if sgn < 0 else x0 + AW, yms, sgn > 0, w="190u", l="1u", ng=NG)
    box("NWell", x0 - 0.62, yms - 1.3, x0 + AW + 0.62, yms + 7.2)
    box("TGO", x0 - 0.62, yms - 1.3, x0 + AW + 0.62, yms + 7.2)
    box("GatPoly", x0 + 0.34, yms - 0.7, x0 + AW - 0.34, yms - 0.18)
    for k in range(NG):
        box("Cont", x0 + 0.76 + k * FP, yms - 0.56, x0 + 0.92 + k * FP, yms - 0.40)
    for k in range(NG + 1):
        xs = x0 + 0.15 + k * FP
        if k % 2:
            via(xs, yms + 2.5, "M1", "M2")
        else:
            box("M1", xs - 0.08, yms + 5.0, xs + 0.08, yms + 5.3)
    box("Activ", x0, yms + 5.9, x0 + AW, yms + 6.5)
    for k in range(int((AW - 0.4) / 0.6) + 1):
        box("Cont", x0 + 0.2 + k * 0.6, yms + 6.12, x0 + 0.36 + k * 0.6, yms + 6.28)
    box("M2", sgn * 1.5, yms + 2.0, sgn * (LANE_COL + 0.5), yms + 3.0)
box("M1", -1.5 - AW + 0.34, yms - 0.62, 1.5 + AW - 0.34, yms - 0.34)
box("M1", -1.5 - AW - 0.62, yms + 5.3, 1.5 + AW + 0.62, yms + 7.3)
label("M1", "vbp", 0, yms - 0.48)
label("M1", "vddf", 0, yms + 6.3)
ytop = yms + 8.8

# side lanes (Metal3): col from the R_f row to the PMOS drains, vcas between its two tracks
for sgn, col in ((-1, "cols"), (1, "colr")):
    xl = sgn * LANE_COL
    box("M3", xl - 0.5, ycolt - 0.5, xl + 0.5, yms + 3.0)
    for yv in (ycolt, track[col][0], yms + 2.5):
        via(xl, yv, "M2", "M3", 2, 2)
    track[col][1], track[col][2] = min(track[col][1], xl - 0.5), max(track[col][2], xl + 0.5)
    xv = sgn * LANE_VCAS
    box("M3", xv - 1.0, track["vcas.2"][0] - 1.0, xv + 1.0, track["vcas.t"][0] + 1.0)
    for t in ("vcas.2", "vcas.t"):
        via(xv, track[t][0], "M2", "M3", 2, 2)
        track[t][1], track[t][2] = min(track[t][1], xv - 1.0), max(track[t][2], xv + 1.0)
    xr = sgn * (RING + 0.6)
    via(xr, track["vss"][0], "M1", "M2", 2, 2)
    track["vss"][1], track["vss"][2] = min(track["vss"][1], xr - 0.6), max(track["vss"][2], xr + 0.6)
label("M3", "vcas", -LANE_VCAS, (track["vcas.2"][0] + track["vcas.t"][0]) / 2)

for a, b in (("in", "inr"), ("e1s", "e1r"), ("xs", "xr"), ("cols", "colr"), ("outn", "outp")):
    pair(a, b)
for net, (yt, x1, x2) in track.items():
    h = TRACK_H.get(net.split(".")[0], 0.6)
    box("M2", x1, yt - h / 2, x2, yt + h / 2)
for net, end in (("in", 1), ("inr", 2), ("outn", 1), ("outp", 2)):
    label("M2", net, track[net][end] + (0.3 if end == 1 else -0.3), track[net][0])

# vss and substrate ring: p+ Activ with contacts under a Metal1 band, 1.2 um wide
X1, X2, Y1, Y2 = -RING - 1.2, RING + 1.2, ybot - 1.2, ytop + 1.2
for (a, b, c, d) in ((X1, Y1, X2, ybot), (X1, ytop, X2, Y2), (X1, Y1, -RING, Y2), (RING, Y1, X2, Y2)):
    box("M1", a, b, c, d)
    box("pSD", a, b, c, d)
    box("Activ", a + 0.2, b + 0.2, c - 0.2, d - 0.2)
    n, horiz = (int((c - a - 0.6) / 0.6), True) if c - a > d - b else (int((d - b - 0.6) / 0.6), False)
    for k in range(n + 1):
        cx, cy = (a + 0.3 + k * 0.6 + 0.08, (b + d) / 2) if horiz else ((a + c) / 2, b + 0.3 + k * 0.6 + 0.08)
        if horiz or Y1 + 1.5 < cy < Y2 - 1.5:
            box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
label("M1", "vss", X1 + 0.6, (Y1 + Y2) / 2)

out = globals().get("out") or (sys.argv[1] if len(sys.argv) > 1 and sys.argv[1].endswith(".gds") else "tia_core.gds")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
opt = pya.SaveLayoutOptions()
opt.write_context_info = False
ly.write(out, opt)
print(f"tia_core: {(X2 - X1):.1f} x {(Y2 - Y1):.1f} um -> {out}")

# The layout picture doc/plots/tia_core.png (make layout-plot): the kit's layer colours, metals
# and devices only, so that the rows and buses read.
png = globals().get("png")
if png:
    view = pya.LayoutView()
    view.load_layout(out, False)
    view.load_layer_props(os.path.dirname(kit) + "/tech/sg13g2.lyp")
    show = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (128, 0), (19, 0), (29, 0)}
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in show
        view.set_layer_properties(it, lp)
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, 1000, 580)
    print(f"tia_core: picture -> {png}")
