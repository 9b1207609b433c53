# tia_core: the Riglume core (two front ends, two buffers, rf_pair) drawn from the kit's PCells
# (library SG13_dev), as the plan's section 8 says, with the shared helpers of layout/kitdraw.py.
# No router: the wires are this script's own lines.
#   klayout -b -r layout/tia_core.py -rd out=build/gds/tia_core.gds     (make gds)
#   klayout -b -r layout/tia_core.py -rd out=... -rd png=doc/plots/tia_core.png   (make layout-plot)
# Floorplan, bottom to top: R_f row; in/inr; Q1 row with RE1; e1/vcas; Q2+Q3 row with R_L, under
# the Metal4 vss bar; col/x/vss; buffer row with RE; vcas/outn/outp; the two hv PMOS sources
# (vbp gate bar, vddf source bar).
# Signal devices left of x = 0, replica right, and each device's straps are the mirror image of
# its twin's across x = 0 (review R21): the matched rows read S R R S R S S R, which is both a
# common centroid of each side (mean position 3.5 of 0..7) and its own mirror with the sides
# swapped, so the replica's wiring is the signal's reflected, strap for strap.
# Straps are Metal3 up/down from each terminal; buses are horizontal Metal2; side lanes Metal3;
# vss leaves by Metal4; vcas is doubled by TopMetal1 spines over its two tracks, with the pin on
# the axis (review S8, doc/blocks/clamp.md). Every strap and via array is sized for its worst
# corner's current with 100 uA of DC light (review R20; riglume/em.py, doc/em.md), and marked for
# em.py with the name of the em bench's figure (benches/em.sp) that bounds its current.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kitdraw import Drawing, picture  # noqa: E402

d = Drawing("tia_core")
box, label, via, em = d.box, d.label, d.via, d.em

# ---- buses: each is a horizontal Metal2 track; straps (Metal3) end on it with a via -------------
# widths (um) for the currents (mA, worst corner, 100 uA of light, benches/em.sp): col 2.65 and
# x 2.65 (2 um: 4 mA), vcas 2.18 (2 um); e1 0.55 and out 0.53 stay 0.6 um (1.2 mA)
TRACK_H = {"vcas": 2.0, "cols": 2.0, "colr": 2.0, "xs": 2.0, "xr": 2.0}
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


def strap(net, x, y, lo="M1", cuts=(1, 1), w=None, jog=0.0, end=None, mark=None, tag=""):
    """Metal3 from a terminal at (x, y) on Metal1 or Metal2 to the net's track: the kit's via stack
    of cuts = (columns, rows) at the terminal, a Metal3 jog of `jog` um along x (to clear the
    terminal's neighbours), the strap of width w straight to the track, and a Metal2-Metal3 via
    of `end` cuts (default: cuts) there. mark = the em bench's figure for this strap's current:
    em marks on its cuts and its Metal3, named after it (and tag); one device of a kind carries them."""
    t = track[net]
    end = end or cuts
    w = w or (0.7 if cuts[0] * cuts[1] > 1 else 0.3)
    hw = w / 2
    via(x, y, lo, "M3", *cuts)
    xs = x + jog
    if lo == "M1":     # the stack's Metal2 alone is under M2.d's 0.144 um2: lengthen it along the strap
        box("M2", x - 0.15, y - 0.1, x + 0.15, y + (0.45 if t[0] > y else -0.45))
    if jog:
        box("M3", min(x, xs) - hw, y - hw, max(x, xs) + hw, y + hw)
    box("M3", xs - hw, y, xs + hw, t[0])
    via(xs, t[0], "M2", "M3", *end)
    t[1], t[2] = min(t[1], xs - hw - 0.25), max(t[2], xs + hw + 0.25)
    if mark:
        name = "core." + mark.split("_", 1)[1] + tag
        if lo == "M1":
            em(name + ".v1", "V1", x, y, mark)
        em(name + ".v2", "V2", x, y, mark)
        em(name + ".m3", "M3", xs, (y + t[0]) / 2, mark)
        em(name + ".v2t", "V2", xs, t[0], mark)


def pair(a, b):
    """The two sides' tracks of one net: mirrored, so of equal length."""
    lo, hi = min(track[a][1], -track[b][2]), max(track[a][2], -track[b][1])
    track[a][1:] = [lo, hi]
    track[b][1:] = [-hi, -lo]


# ---- devices --------------------------------------------------------------------------------------
P = 7.2            # npn13G2 pitch (>= 7.01 um, pSD.b), each with its own p+ ring
ORDER = "SRRSRSSR"  # common centroid of each side; the mirror image of itself with S and R swapped
VSS_M4 = []        # Metal2 emitter pads that drop to the Metal4 vss bar: (x, y)


def side(x):
    """-1 left of the axis (signal half), +1 right (replica half): mirrored offsets."""
    return -1 if x < 0 else 1


def npn_row(yc, kinds, nets, style={}, marks={}):
    """A row of npn13G2 (Nx=1 each), centred on x = 0, each mirrored with its half;
    nets[kind] = (c, b, e), with e = "vss" dropping to the Metal4 bar; C, E up, B down.
    style[kind] = (collector cuts, emitter cuts, strap width, emitter jog) for the heavy devices:
    their cuts sit centred on the terminals and the emitter strap jogs clear of the collector's.
    marks[kind] = (collector figure, emitter figure): em marks on that kind's first device."""
    n = len(kinds)
    seen = set()
    for k, kind in enumerate(kinds):
        x = (k - (n - 1) / 2) * P
        s = side(x)
        d.dev("npn13G2", x, yc, s > 0, Nx=1)
        c, b, e = nets[kind]
        mc, me = marks.get(kind, (None, None)) if kind not in seen else (None, None)
        seen.add(kind)
        if kind in style:
            cc, ce, w, jog = style[kind]
            # Q2's collector strap jogs 0.95 um off the device's axis, where the buffer's base
            # strap (cols, colr) comes down past the x tracks
            strap(c, x, yc + 1.13, "M1", cc, w, jog=0.0 if e != "vss" else s * 0.95, mark=mc)
            if e == "vss":
                VSS_M4.append((x, yc, ce, me))
            else:
                strap(e, x, yc, "M2", ce, w, jog=-s * jog, mark=me)
        else:
            # collector (vcas: Q1 and the buffers): 3 x 1 cuts on the Metal1 bar (3 Ohm a via
            # level, not one cut's 9), a 0.7 um strap jogged 0.45 um outward, clear of the Q2
            # base strap that crosses the vcas track at the device's axis, and 3 x 3 cuts on the
            # track (review S8; doc/blocks/clamp.md)
            strap(c, x + s * 0.55, yc + 1.13, "M1", (3, 1), 0.7, jog=s * 0.45, end=(3, 3), mark=mc)
            strap(e, x - s * 0.55, yc, "M2", mark=me)
        strap(b, x, yc - 1.14)


def rppd(x0, y0, w, l, bottom, top_net, cuts=(1, 1), marks=(None, None)):
    """rppd with its body from (x0, y0) up; heads on Metal1 strapped to the nets' tracks
    (None: the caller wires that head)."""
    d.dev("rppd", x0, y0, w=f"{w}u", l=f"{l}u", b=0)
    xc = x0 + w / 2
    if bottom:
        strap(bottom, xc, y0 - 0.28, "M1", cuts, mark=marks[0], tag="_bottom")
    if top_net:
        strap(top_net, xc, y0 + l + 0.28, "M1", cuts, mark=marks[1], tag="_top")
    return xc


RING = 64.0        # inner edge of the vss / substrate ring
LANE_COL = 58.0    # col lanes (Metal3, 1.6 um), one a side
LANE_VCAS = 61.0   # vcas lanes (Metal3, 2 um)

# R_f: four segments a side (rf_pair RS1-4, RR1-4: rppd w=2 l=9), one row S R R S R S S R across
# the axis, as the Q1 row: a common centroid of each side and its own mirror with the sides
# swapped, so that col/colr and fb/fbr leave at mirrored places (fb at +9, fbr at -9 um) and the
# top cell's closures fb -> in and fbr -> inr are mirror images (architecture, section 11).
# Chains: signal cols -> 0 -> 3 -> 5 -> 6 -> fb; replica colr -> 7 -> 4 -> 2 -> 1 -> fbr.
# Heads joined: at the top, inner pairs (1-2, 5-6) and outer pairs (0-3, 4-7) one level further
# out, on Metal1; at the bottom 3-5 on Metal1 and 2-4 on Metal2 (these two cross, so one goes a
# metal up). The joins are fractions of an ohm against 4.8 kOhm, and R_f carries no more than
# the 100 uA of light.
RF_W = [2.0] * 8   # drawn width of each segment, position 0..7 (schematic: 2 um)
RF_L, RF_P = 9.0, 3.6
yrf = 4.0
rfc = [(k - 3.5) * RF_P for k in range(8)]
for k, xc in enumerate(rfc):
    d.dev("rppd", xc - RF_W[k] / 2, yrf, w=f"{RF_W[k]}u", l=f"{RF_L}u", b=0)
ht, hb = yrf + RF_L + 0.13, yrf - 0.13          # inner edges of the top and bottom heads
for a, b in ((1, 2), (5, 6)):
    box("M1", rfc[a] - 0.9, ht, rfc[b] + 0.9, ht + 0.8)
for a, b in ((0, 3), (4, 7)):
    for k in (a, b):
        box("M1", rfc[k] - 0.3, ht, rfc[k] + 0.3, ht + 1.8)
    box("M1", rfc[a] - 0.3, ht + 1.3, rfc[b] + 0.3, ht + 1.8)
for k in (3, 5):
    box("M1", rfc[k] - 0.3, hb, rfc[k] + 0.3, hb - 1.8)
box("M1", rfc[3] - 0.3, hb - 1.8, rfc[5] + 0.3, hb - 1.3)
for k in (2, 4):
    via(rfc[k], hb - 0.15, "M1", "M2")
box("M2", rfc[2] - 0.3, hb - 0.45, rfc[4] + 0.3, hb + 0.15)
label("M1", "fb", rfc[6], hb - 0.15)
label("M1", "fbr", rfc[1], hb - 0.15)
# col ends down to Metal2 tracks that run out to the col lanes; equal lengths
ycolt = yrf - 3.2
for k in (0, 7):
    via(rfc[k], hb - 0.15, "M1", "M2")
    box("M2", rfc[k] - 0.3, hb - 0.15, rfc[k] + 0.3, ycolt)
span = LANE_COL - rfc[7] + 0.5
box("M2", -LANE_COL - 0.5, ycolt - 0.3, -LANE_COL - 0.5 + span, ycolt + 0.3)
box("M2", LANE_COL + 0.5 - span, ycolt - 0.3, LANE_COL + 0.5, ycolt + 0.3)
ybot = ycolt - 1.5

# inputs, then the Q1 row with RE1 at its ends (RE1: e1 to vss, rppd w=1 l=6)
GAP = 4.2          # row centre to the nearest channel: clears npn (3.78) and resistor heads (3.86)
XRE = 3.5 * P + 3.35 + 1.2 + 0.5       # RE body centre, 1.2 um outside the row's pSD
XRL = 5.5 * P + 3.35 + 1.2 + 2.2       # R_L body centre (w = 4 um)
RE_BOTTOM = []     # the RE resistors' bottom heads, which drop to the Metal4 vss straps


def re_pair(yc, nets, mark):
    """RE of both sides at a row's ends: top head to the net's track (2 cuts: 0.55 mA), bottom
    head dropped to Metal4 vss at the end."""
    for sgn, net in zip((-1, 1), nets):
        rppd(sgn * XRE - 0.5, yc - 3.0, 1.0, 6.0, None, net, (2, 1), (None, mark if sgn < 0 else None))
        RE_BOTTOM.append((sgn * XRE, yc - 3.28, mark if sgn < 0 else None))


y = channel(yrf + RF_L + 3.0, ["in", "inr"])
yq1 = y + GAP
y = channel(yq1 + GAP, ["e1s", "vcas.2", "e1r"])
npn_row(yq1, ORDER, {"S": ("vcas.2", "in", "e1s"), "R": ("vcas.2", "inr", "e1r")},
        marks={"S": ("core_q1_c", "core_q1_e")})
re_pair(yq1, ("e1s", "e1r"), "core_e1")

# The overload clamp (fe QCA, QCB, MR, RR; doc/blocks/clamp.md), at the Q1 row's outer ends,
# mirrored with its half. QCA and QCB (npn13G2) stand 1.2 um outside RE1's body, turned by 180
# degrees, so that the collector (in) faces the in channel below and the base (vr) faces up.
# The collectors take 0.3 um straps to the in track. The emitters share a 1 um Metal2 bar out to
# the col lane, with 2 x 2 cuts there. At 2 mA each device carries about 0.9 mA for 2 ns; the em
# bench's DC currents are microamps. RR (rppd w=1 l=18) stands upright at XRR, outside the row.
# Its top head lies under the vcas.2 track, with 2 cuts up to it. Its bottom head (vr) takes a
# Metal3 branch to the vr line. The vr line is a 0.3 um Metal3 line down from MR's drain, which
# is the outer finger pair of the MS row. A Metal3 branch at the bases' height feeds both bases.
XQC = [XRE + 0.5 + 1.2 + 3.35, XRE + 0.5 + 1.2 + 3.35 + P]   # QCA, QCB centres
XRR = XQC[1] + 3.35 + 5.65 + 0.5                               # RR body centre
RR_L = 18.0
QC_VR = []         # (x of the vr line, y of the bases' branch, y of RR's bottom head) a side
for sgn, inet, col in ((-1, "in", "cols"), (1, "inr", "colr")):
    for k, xq in enumerate(XQC):
        x = sgn * xq
        d.dev("npn13G2", x, yq1, sgn > 0, rot=180, Nx=1)
        mark = "core_qc_c" if sgn < 0 and k == 0 else None
        strap(inet, x - sgn * 0.55, yq1 - 1.13, "M1", mark=mark)
        via(x, yq1 + 1.14, "M1", "M3")
        box("M2", x - 0.15, yq1 + 1.14 + 0.1, x + 0.15, yq1 + 1.14 + 0.45)   # M2.d, as strap() does
    # emitters: a Metal2 bar from the inner device out to the col lane
    box("M2", sgn * XQC[0], yq1 - 0.5, sgn * (LANE_COL + 0.8), yq1 + 0.5)
    via(sgn * LANE_COL, yq1, "M2", "M3", 2, 2)
    # RR: top head (vcas) under the vcas.2 track, bottom head to the vr line
    y0 = track["vcas.2"][0] - RR_L - 0.28
    d.dev("rppd", sgn * XRR - 0.5, y0, w="1.0u", l=f"{RR_L}u", b=0)
    via(sgn * XRR, track["vcas.2"][0], "M1", "M2", 2, 1)
    via(sgn * XRR, y0 - 0.28, "M1", "M3")
    box("M2", sgn * XRR - 0.4, y0 - 0.43, sgn * XRR + 0.4, y0 - 0.13)
    if sgn < 0:
        em("core.qc_e.m2", "M2", -(XQC[1] + 4.0), yq1, "core_qc")
        em("core.qc_lane.v2", "V2", -LANE_COL, yq1, "core_qc")
        em("core.rr_top.v1", "V1", -XRR, track["vcas.2"][0], "core_mr")
        em("core.rr_bottom.v1", "V1", -XRR, y0 - 0.28, "core_mr")
        em("core.rr_bottom.v2", "V2", -XRR, y0 - 0.28, "core_mr")
    QC_VR.append((sgn, yq1 + 1.14, y0 - 0.28))

# Q2 (centre, common centroid) and Q3 (two a side, mirrored: A signal, B replica) in one row;
# R_L (col to vcas, rppd w=4 l=6.85) at its ends. With 100 uA of light Q3 carries 1.32 mA and
# Q2 0.66 mA a device: Q3 5 x 1 collector cuts on its Metal1 bar and 2 x 3 on its emitter, 1 um
# straps, the emitter's jogged 1.8 um clear of the collector's cuts; Q2 3 x 1 collector cuts and
# its emitter through 2 x 2 cuts straight up to the Metal4 vss bar over the row.
y2 = y + GAP
y = channel(y2 + GAP, ["cols", "xs", "vss", "xr", "colr"])
npn_row(y2, "AA" + ORDER + "BB", {"S": ("xs", "e1s", "vss"), "R": ("xr", "e1r", "vss"),
                                  "A": ("cols", "vcas.2", "xs"), "B": ("colr", "vcas.2", "xr")},
        style={"S": ((3, 1), (2, 2), 0.7, 0), "R": ((3, 1), (2, 2), 0.7, 0),
               "A": ((5, 1), (2, 3), 1.0, 1.8), "B": ((5, 1), (2, 3), 1.0, 1.8)},
        marks={"S": ("core_q2_c", "core_q2_e"), "A": ("core_q3_c", "core_q3_e")})
for sgn, net in ((-1, "cols"), (1, "colr")):
    rppd(sgn * XRL - 2.0, y2 - 3.425, 4.0, 6.85, "vcas.2", net, (3, 1),
         ("core_rl", "core_rl") if sgn < 0 else (None, None))

# buffer followers (collector on vcas, base on col) with RE (out to vss) at the row's ends
yb = y + GAP
y = channel(yb + GAP, ["outn", "vcas.t", "outp"])
npn_row(yb, ORDER, {"S": ("vcas.t", "cols", "outn"), "R": ("vcas.t", "colr", "outp")},
        marks={"S": ("core_buf_c", "core_buf_e")})
re_pair(yb, ("outn", "outp"), "core_out")

# vss: the Q2 emitters (8 x 0.66 mA) and the four RE leave by Metal4, never through the Metal1
# ring: a 5 um bar over the Q2/Q3 row (10 mA against 6.04 mA), 1 um straps at the RE columns
# (0.55 mA each), 2 x 2 and 2 x 1 via stacks. The ring touches that net at one point only (at
# the port), so no device current flows in it.
XV = RING + 0.6


def drop(x, y, cols=1, rows=1):
    """A via stack from Metal1 down at (x, y) to the Metal4 vss, with Metal2 and Metal3 pads
    that meet M2.d and M3.d (0.144 um2)."""
    via(x, y, "M1", "M4", cols, rows)
    for m in ("M2", "M3"):
        box(m, x - 0.4, y - 0.2, x + 0.4, y + 0.2)


box("M4", -XV - 0.5, y2 - 2.5, XV + 0.5, y2 + 2.5)
label("M4", "vss", -XV, y2)
em("core.vss.m4", "M4", -RING + 2.0, y2, "core_vss")
drop(-XV, y2)
for k, (x, yc, cuts, mark) in enumerate(VSS_M4):
    via(x, yc, "M2", "M4", *cuts)
    if mark:
        em("core.q2_e.v2", "V2", x, yc, mark)
        em("core.q2_e.v3", "V3", x, yc, mark)
for x, yh, mark in RE_BOTTOM:
    drop(x, yh, 2, 1)
    box("M4", x - 0.5, min(yh, y2), x + 0.5, max(yh, y2))
    if mark:
        name = mark.replace("_", ".", 1) + "_vss"
        for cut in ("V1", "V2", "V3"):
            em(f"{name}.{cut.lower()}", cut, x, yh, mark)
        em(f"{name}.m4", "M4", x, (yh + y2) / 2 + (1.5 if yh < y2 else -1.5), mark)

# hv PMOS sources MS (w=190u l=1u ng=38: 5 um fingers at 1.38 um), mirrored about x = 0.
# Gates joined by GatPoly under the Activ, one Metal1 vbp bar for both; drains (odd strips) on a
# 1.6 um Metal2 bar out to the col lanes (1.91 mA: 3.2 mA); sources (even strips) up to the
# Metal1 vddf bar, which also covers the n+ body tap drawn inside the same NWell and ThickGateOx
# (0.62 um margin), with a via at every source strip up to a 3 um Metal2 vddf bar (3.82 mA of
# both sides: 6 mA), so that the Metal1 bar carries no more than one strip's current.
yms = y + 1.6
# The row has 40 fingers: 38 are MS, and the outer two are the clamp's MR (w=10u ng=2). MR shares
# the gate bar, the NWell and the vddf bars. Its drain strip (KMR) takes no via to the col bar.
# A 1-cut stack goes up to Metal3 above the bar instead, and starts the vr line (100 uA).
NG, FP = 40, 1.38
AW = NG * FP + 0.3
for sgn in (-1, 1):
    x0 = -1.5 - AW if sgn < 0 else 1.5          # left edge of the Activ
    d.dev("pmosHV", x0 if sgn < 0 else x0 + AW, yms, sgn > 0, w="200u", l="1u", ng=NG)
    box("NWell", x0 - 0.62, yms - 1.3, x0 + AW + 0.62, yms + 7.2)
    box("TGO", x0 - 0.62, yms - 1.3, x0 + AW + 0.62, yms + 7.2)
    box("GatPoly", x0 + 0.34, yms - 0.7, x0 + AW - 0.34, yms - 0.18)
    for k in range(NG):
        box("Cont", x0 + 0.76 + k * FP, yms - 0.56, x0 + 0.92 + k * FP, yms - 0.40)
    kmr = 1 if sgn < 0 else NG - 1        # MR's drain strip: the outer pair of fingers
    for k in range(NG + 1):
        xs = x0 + 0.15 + k * FP
        if k == kmr:
            via(xs, yms + 4.0, "M1", "M3")
            box("M2", xs - 0.15, yms + 3.75, xs + 0.15, yms + 4.35)
            xvr = QC_VR[0 if sgn < 0 else 1]
            _, ybase, yrr = xvr
            box("M3", xs - 0.15, yrr - 0.15, xs + 0.15, yms + 4.15)
            box("M3", sgn * XQC[0], ybase - 0.15, xs, ybase + 0.15)
            box("M3", sgn * XRR, yrr - 0.15, xs, yrr + 0.15)
            if sgn < 0:
                em("core.mr_drain.v1", "V1", xs, yms + 4.0, "core_mr")
                em("core.mr_drain.v2", "V2", xs, yms + 4.0, "core_mr")
                em("core.vr.m3", "M3", xs, (yrr + yms) / 2, "core_mr")
        elif k % 2:
            via(xs, yms + 2.5, "M1", "M2")
            if sgn < 0 and k == 3:
                em("core.ms_drain.v1", "V1", xs, yms + 2.5, "core_ms_strip")
        else:
            box("M1", xs - 0.08, yms + 5.0, xs + 0.08, yms + 5.3)
            via(xs, yms + 6.9, "M1", "M2")
            if sgn < 0 and k == 4:
                em("core.ms_source.m1", "M1", xs, yms + 5.15, "core_ms_strip")
                em("core.vddf_vias.v1", "V1", xs, yms + 6.9, "core_vddf")
    box("Activ", x0, yms + 5.9, x0 + AW, yms + 6.5)
    for k in range(int((AW - 0.4) / 0.6) + 1):
        box("Cont", x0 + 0.2 + k * 0.6, yms + 6.12, x0 + 0.36 + k * 0.6, yms + 6.28)
    box("M2", sgn * 1.5, yms + 1.7, sgn * (LANE_COL + 0.8), yms + 3.3)
box("M1", -1.5 - AW + 0.34, yms - 0.62, 1.5 + AW - 0.34, yms - 0.34)
box("M1", -1.5 - AW - 0.62, yms + 5.3, 1.5 + AW + 0.62, yms + 7.3)
box("M2", -1.5 - AW - 0.62, yms + 5.6, 1.5 + AW + 0.62, yms + 8.6)
label("M1", "vbp", 0, yms - 0.48)
label("M2", "vddf", 0, yms + 7.1)
em("core.vddf.m2", "M2", -20.0, yms + 7.1, "core_vddf")
em("core.ms_vddf.m1", "M1", -20.0 + 0.69, yms + 6.3, "core_ms_strip")
em("core.ms_drain.m2", "M2", -30.0, yms + 2.5, "core_ms")
ytop = yms + 8.8

# side lanes (Metal3): col from the R_f row to the PMOS drains (1.6 um, 3 x 3 cuts at the drain
# bar and the col track), vcas between its two tracks (2 um, 3 x 3 cuts)
for sgn, col in ((-1, "cols"), (1, "colr")):
    xl = sgn * LANE_COL
    box("M3", xl - 0.8, ycolt - 0.5, xl + 0.8, yms + 3.3)
    via(xl, ycolt, "M2", "M3", 2, 2)
    via(xl, track[col][0], "M2", "M3", 3, 3)
    via(xl, yms + 2.5, "M2", "M3", 3, 3)
    track[col][1], track[col][2] = min(track[col][1], xl - 0.8), max(track[col][2], xl + 0.8)
    xv = sgn * LANE_VCAS
    box("M3", xv - 1.0, track["vcas.2"][0] - 1.0, xv + 1.0, track["vcas.t"][0] + 1.0)
    for t in ("vcas.2", "vcas.t"):
        via(xv, track[t][0], "M2", "M3", 3, 3)
        track[t][1], track[t][2] = min(track[t][1], xv - 1.0), max(track[t][2], xv + 1.0)
    xr = sgn * (RING + 0.6)
    via(xr, track["vss"][0], "M1", "M2", 2, 2)
    track["vss"][1], track["vss"][2] = min(track["vss"][1], xr - 0.6), max(track["vss"][2], xr + 0.6)
xl = -LANE_COL
em("core.col_lane.m3", "M3", xl, (track["cols"][0] + yms + 2.5) / 2, "core_ms")
em("core.col_lane_drain.v2", "V2", xl, yms + 2.5, "core_ms")
em("core.col_lane_track.v2", "V2", xl, track["cols"][0], "core_col")
em("core.col.m2", "M2", xl + 4.0, track["cols"][0], "core_col")
em("core.x.m2", "M2", -35.0, track["xs"][0], "core_x")
em("core.e1.m2", "M2", -20.0, track["e1s"][0], "core_e1")
em("core.out.m2", "M2", -20.0, track["outn"][0], "core_out")
xv = -LANE_VCAS
em("core.vcas_lane.m3", "M3", xv, (track["vcas.2"][0] + track["vcas.t"][0]) / 2, "core_vcas")
for t in ("vcas.2", "vcas.t"):
    em(f"core.vcas_lane_{t[-1]}.v2", "V2", xv, track[t][0], "core_vcas")
    em(f"core.vcas_{t[-1]}.m2", "M2", xv + 4.0, track[t][0], "core_vcas")

for a, b in (("in", "inr"), ("e1s", "e1r"), ("xs", "xr"), ("cols", "colr"), ("outn", "outp")):
    pair(a, b)
for net, (yt, x1, x2) in track.items():
    h = TRACK_H.get(net.split(".")[0], 0.6)
    box("M2", x1, yt - h / 2, x2, yt + h / 2)
for net, end in (("in", 1), ("inr", 2), ("outn", 1), ("outp", 2)):
    label("M2", net, track[net][end] + (0.3 if end == 1 else -0.3), track[net][0])

# vcas strap (review S8: at most 2 Ohm from the follower to the farthest collector; the
# extraction is capacitance only, so the budget is a hand check, doc/blocks/clamp.md). Each vcas
# track is doubled by a TopMetal1 spine (18 mOhm/sq against Metal2's 88), 5 um wide, over a
# Metal5 strip, with two rows of TopVia1 cuts along its length. The spine comes down to the
# Metal2 track through Metal2-Metal5 via stacks of 4 rows in every gap that the Metal3 straps and
# Metal4 vss straps leave along the track (gaps of both halves taken together, so that the stacks
# are mirrored across x = 0, review R21). A TopMetal1 bar on the axis joins the two spines and
# carries the pin, so both halves are fed alike from the middle.
import pya  # noqa: E402


def rec_region(layer):
    return pya.Region(d.top.begin_shapes_rec(d.layer(layer)))


OBST = rec_region("M3") + rec_region("M4")
STACK_HALF = 0.715         # half height of a 4-row Metal2-Metal5 stack (the kit's via_stack)
SPINE = {}                 # track -> list of stack centres and column counts


def stack_sites(net):
    """Free x intervals along the track (both halves' obstacles folded onto x >= 0, 0.25 um
    clear of any Metal3 or Metal4), each with the largest 4-row stack that fits."""
    yt, x1, x2 = track[net]
    band = pya.DBox(x1, yt - STACK_HALF - 0.25, x2, yt + STACK_HALF + 0.25).to_itype(d.ly.dbu)
    obs = pya.Region()
    for poly in (OBST & pya.Region(band)).each():          # each obstacle across the whole band
        b = poly.bbox()
        for x1_, x2_ in ((b.left, b.right), (-b.right, -b.left)):
            obs.insert(pya.Box(x1_ - 250, band.bottom, x2_ + 250, band.top))
    free = (pya.Region(band) - obs).merged()
    sites = []
    for poly in free.each():
        b = poly.bbox().to_dtype(d.ly.dbu)
        if b.right < 0.01:
            continue                                          # the left half: mirrored below
        n = 0
        while True:
            c = d.pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=n + 1, vn_rows=4)
            if c.dbbox().width() > b.width():
                break
            n += 1
        if n >= 2:
            sites.append((0.0 if b.left < 0 else round(b.center().x, 2), n))   # 10 nm: cuts on grid
    return sites


for net in ("vcas.2", "vcas.t"):
    yt = track[net][0]
    sites = stack_sites(net)
    SPINE[net] = sites
    for xc, n in sites:
        for x in ((xc,) if abs(xc) < 1e-3 else (-xc, xc)):
            via(x, yt, "M2", "M5", n, 4)
    xe = max(abs(xc) + 2.0 for xc, _ in sites)
    box("M5", -xe, yt - 1.2, xe, yt + 1.2)
    box("TM1", -xe, yt - 2.5, xe, yt + 2.5)
    ncut = int((2 * xe - 2 * 0.42 - 0.42) / 0.84) + 1     # TV1.d: TopMetal1 0.42 um round each cut
    x0 = -(ncut - 1) * 0.84 / 2
    for k in range(ncut):
        for dy in (-0.42, 0.42):
            box("TV1", x0 + k * 0.84 - 0.21, yt + dy - 0.21, x0 + k * 0.84 + 0.21, yt + dy + 0.21)
    print(f"vcas spine {net}: y = {yt:.3f}, x = +-{xe:.2f}, {2 * ncut} TopVia1 cuts, stacks (x, columns x 4): "
          + ", ".join(f"{xc:.2f}:{n}" for xc, n in sites))
ya, yb_ = track["vcas.2"][0], track["vcas.t"][0]
box("TM1", -3.0, ya, 3.0, yb_)
label("TM1", "vcas", 0, (ya + yb_) / 2)
em("core.vcas_pin.tm1", "TM1", 0, (ya + yb_) / 2, "core_vcas")
for net in ("vcas.2", "vcas.t"):
    yt, t = track[net][0], net[-1]
    em(f"core.vcas_spine_{t}.tm1", "TM1", -10.0, yt, "core_vcas")
    em(f"core.vcas_spine_{t}.tv1", "TV1", -10.0, yt, "core_vcas")
    xc, n = min(SPINE[net], key=lambda site: site[1])     # the smallest stack
    for cut in ("V2", "V3", "V4"):
        em(f"core.vcas_stack_{t}.{cut.lower()}", cut, -xc, yt, "core_vcas")

# the substrate ring: p+ Activ with contacts under a Metal1 band, 1.2 um wide
X1, Y1, X2, Y2 = d.ring(-RING, ybot, RING, ytop, 1.2)

out = d.write(Drawing.arg(globals(), "out", "tia_core.gds"))

# The layout picture doc/plots/tia_core.png (make layout-plot): the kit's layer colours, metals
# and devices only, so that the rows and buses read.
png = Drawing.arg(globals(), "png")
if png:
    picture(out, png, 1000, 620, ((1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (126, 0),
                                  (128, 0), (19, 0), (29, 0)))
