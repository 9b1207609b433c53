# supply_filter: the hv PMOS capacitance multiplier and the photodiode bias feed (xschem/
# supply_filter.sch), drawn from the kit's PCells by this script's own straight wires (plan, 9.1).
#   klayout -b -r layout/supply_filter.py -rd out=build/gds/supply_filter.gds      (make gds)
#   ... -rd png=doc/plots/supply_filter.png                                            (its picture)
# Floorplan (x to the right, y up), inside one vss substrate ring:
#   column A (left): CG (4 tiles, g over vdd) above CK and CV;
#   the device column: the g strap (Metal3) and the vdd strap (Metal2, 12 um), MP (three groups of
#   20 fingers of 200 um between n+ well taps) and the vddf strap (Metal2, 12 um) on top; below it
#   MD and MC, the OTA, CF and CXH, the rppd row (RK, RZ, RC, RP) and the rhigh row (the dividers
#   RA1/RA2 and RB1/RB2 in 57 um units, RB);
#   columns B-F: a 6-row grid of 70 um cap_cmim tiles on one vss Metal5 plane: CO (vddf, 13 tiles)
#   on rows 3-5, CP (pdk, 12 tiles) on rows 0-2 of B-E, CR and CX on column F.
# Devices' terminals are on Metal1; short nets run on Metal2 tracks, which Metal3 straps meet from
# each terminal (as in tia_core.py); capacitor plates are joined on TopMetal1 (top) and Metal5.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kitdraw import Drawing, picture  # noqa: E402

d = Drawing("supply_filter")
box, label, em = d.box, d.label, d.em


def via(x, y, lo, hi, cols=1, rows=1):
    """The kit's via stack; a single-column stack gets Metal pads of at least 0.144 um2 (Mx.d)."""
    d.via(x, y, lo, hi, cols, rows)
    if cols * rows < 4:
        ms = ["M1", "M2", "M3", "M4", "M5"]
        for m in ms[ms.index(lo) + (lo != "M1"):ms.index(hi) if hi in ms else 5]:
            box(m, x - 0.2, y - 0.36, x + 0.2, y + 0.36)


# ---- MOS: a kit PCell with its gates joined by a GatPoly bar, contacts and a Metal1 bar --------
def mos(kind, x0, y0, wf, l, ng, gate="bottom"):
    """pmosHV/nmosHV of ng fingers wf x l with its Activ's lower left at (x0, y0); the gates are
    joined below (or above) the Activ. Returns (strip x centres, y of the gate bar's centre line)."""
    dev_w = f"{wf * ng:g}u"
    d.dev(kind, x0, y0, w=dev_w, l=f"{l:g}u", ng=ng)
    p = l + 0.38
    aw = ng * p + 0.30
    yb = y0 - 0.44 if gate == "bottom" else y0 + wf + 0.44      # centre of the Metal1 gate bar
    box("GatPoly", x0 + 0.34, yb - 0.26, x0 + aw - 0.34, yb + 0.26)
    for k in range(ng):
        xc = x0 + 0.34 + l / 2 + k * p
        box("Cont", xc - 0.08, yb - 0.08, xc + 0.08, yb + 0.08)
    box("M1", x0 + 0.34, yb - 0.14, x0 + aw - 0.34, yb + 0.14)
    return [x0 + 0.15 + k * p for k in range(ng + 1)], yb


def well(x1, y1, x2, y2):
    """NWell and ThickGateOx over a box of hv PMOS and their taps (0.62 um margins drawn by the caller)."""
    box("NWell", x1, y1, x2, y2)
    box("TGO", x1, y1, x2, y2)


# ---- Metal2 tracks and the Metal3 straps that meet them (tia_core.py's scheme) -------------------
track = {}     # name -> [y, x_min, x_max, height]


def tr(name, y, h=0.6):
    track[name] = [y, 1e9, -1e9, h]


def reach(name, x, hw=0.3):
    t = track[name]
    t[1], t[2] = min(t[1], x - hw), max(t[2], x + hw)


def strap(name, x, y, lo="M1", mark=None):
    """Metal3 from a terminal at (x, y) on Metal1 or Metal2 to track `name`, one via column at
    each end. mark: a current-density mark's name (>= 50 uA): the strap and its cuts."""
    t = track[name]
    via(x, y, lo, "M3", 1, 2)
    box("M3", x - 0.15, min(y, t[0]) - 0.36, x + 0.15, max(y, t[0]) + 0.36)
    via(x, t[0], "M2", "M3", 1, 2)
    reach(name, x)
    if mark:
        em(mark + "_m3", "M3", x, (y + t[0]) / 2)
        em(mark + "_v2", "V2", x, t[0])
        for k, cut in enumerate(("V1", "V2")[:2 if lo == "M1" else 1]):
            em(f"{mark}_t{cut.lower()}", cut, x, y)


def lane(name, x, y1, y2, w=1.0, tracks=()):
    """A vertical Metal3 lane joining the tracks of one net (two via rows at each)."""
    box("M3", x - w / 2, y1, x + w / 2, y2)
    for t in tracks:
        d.via(x, track[t][0], "M2", "M3", 2, 1)
        reach(t, x, 0.45)


# =====================================================================================================
# Frame: ring inner box (0, 0)-(XR, YR); the cap grid's slots are 72 um, MIM gaps 2 um.
P = 72.0
GY0 = 12.0                       # grid bottom: a channel of 12 um for Metal2 tracks below row 0
XA = 2.0                         # column A's slot
XM = XA + P                      # the device column, 110.5 um wide
XB = XM + 110.5                  # column B; C..F follow
XR, YR = XB + 5 * P + 2.0, GY0 + 6 * P + 2.0


def slot(col, row):
    """Lower left of a grid slot: col 0 = A, 1..5 = B..F."""
    return (XA if col == 0 else XB + (col - 1) * P), GY0 + row * P


def cap(col, row, w):
    """A square cap_cmim w um centred in its slot; returns (MIM box, TopMetal1 plate box, Metal5 box)."""
    sx, sy = slot(col, row)
    x0, y0 = sx + (P - w) / 2, sy + (P - w) / 2
    bb = d.dev("cmim", x0, y0, w=f"{w:g}u", l=f"{w:g}u")
    t = d.pcell("cmim", w=f"{w:g}u", l=f"{w:g}u").dbbox_per_layer(d.layer("TM1"))
    return (x0, y0, x0 + w, y0 + w), (x0 + t.left, y0 + t.bottom, x0 + t.right, y0 + t.top), \
        (bb.left, bb.bottom, bb.right, bb.top)


# =====================================================================================================
# MP: sg13_hv_pmos w=12000u l=0.7u ng=60, three PCells of 20 fingers of 200 um, n+ taps between.
# Gate: 200 um x 0.7 um of salicided GatPoly (7 Ohm/sq, the kit's rsil sheet) is 2.0 kOhm a finger,
# contacted at both ends: 2.0k/12 = 0.17 kOhm against the finger's 0.39 pF (C_gg 23.4 pF / 60, tt
# operating point): 65 ps, a pole near 2.4 GHz, 50 times above the 50 MHz that the gate must hold
# against CG (the psr band); the 60 fingers' gate resistance in parallel is 2.8 Ohm against CG's
# 127 Ohm at 50 MHz.
# Sources (even strips) and drains (odd) meet horizontal Metal2 bars, 2 um tall: 10 source bars
# (vdd) at 10 + 20 j um and 11 drain bars (vddf) at 20 j um (the end ones 1 um in), each strip
# through one Via1 a bar. Source bars end on the vdd strap at the left, drain bars on the vddf
# strap at the right. Each source bar carries a tenth of I_MP (at most 0.68 mA, tt with 100 uA of
# light), each Via1 a twentieth of a strip's (at most 23 uA), each interior drain bar a tenth.
MP_NG, MP_L, MP_W = 20, 0.7, 200.0
FP = MP_L + 0.38
AW = MP_NG * FP + 0.30                       # one group's Activ width, 21.9 um
YMP = GY0 + 6 * P - 2.0 - 200.0              # MP's Activ bottom
XG = XM + 2.0                                # g strap (Metal3) centre
XVDD = (XM + 5.0, XM + 17.0)                 # vdd strap (Metal2)
xt = [XM + 19.62]                            # tap Activ left edges; groups between them
gx = []
for k in range(3):
    gx.append(xt[-1] + 0.6 + 1.0)
    xt.append(gx[-1] + AW + 1.0)
XVDDF = (xt[-1] + 0.6 + 0.62 + 2.0, xt[-1] + 0.6 + 0.62 + 14.0)   # vddf strap (Metal2)
src, drn = [], []
for x0 in gx:
    xs, _ = mos("pmosHV", x0, YMP, MP_W, MP_L, MP_NG, "bottom")
    mos_top = x0 + 0.34, x0 + AW - 0.34
    box("GatPoly", mos_top[0], YMP + MP_W + 0.18, mos_top[1], YMP + MP_W + 0.70)   # top gate bar
    for k in range(MP_NG):
        xc = x0 + 0.34 + MP_L / 2 + k * FP
        box("Cont", xc - 0.08, YMP + MP_W + 0.36, xc + 0.08, YMP + MP_W + 0.52)
    src += xs[0::2]
    drn += xs[1::2]
for x in xt:
    d.ntap(x, YMP, x + 0.6, YMP + MP_W)
well(xt[0] - 0.62, YMP - 1.3, xt[-1] + 0.6 + 0.62, YMP + MP_W + 1.3)
for yb in (YMP - 0.44, YMP + MP_W + 0.44):          # Metal1 gate bars, out to the g strap
    box("M1", XG - 0.5, yb - 0.14, gx[-1] + AW - 0.34, yb + 0.14)
    via(XG, yb, "M1", "M3", 1, 2)
YSB = [YMP + 10 + 20 * j for j in range(10)]
YDB = [min(max(YMP + 20 * j, YMP + 1.0), YMP + MP_W - 1.0) for j in range(11)]
for j, y in enumerate(YSB):
    box("M2", XVDD[0], y - 1.0, xt[-1] + 0.6, y + 1.0)
    for x in src + [x + 0.3 for x in xt]:
        d.via(x, y, "M1", "M2")
    em(f"filt.mp_sbar{j}_m2", "M2", (XVDD[1] + gx[0]) / 2, y)
for j, y in enumerate(YDB):
    box("M2", drn[0] - 0.3, y - 1.0, XVDDF[1], y + 1.0)
    for x in drn:
        d.via(x, y, "M1", "M2")
    em(f"filt.mp_dbar{j}_m2", "M2", (gx[-1] + AW + XVDDF[0]) / 2, y)
box("M3", XG - 1.0, GY0 + 2 * P + 30.0, XG + 1.0, YMP + MP_W + 0.9)   # g strap: CG, MD, MC, MP
box("M2", XVDD[0], 2.0, XVDD[1], YMP + MP_W)                        # vdd strap, the column's height
box("M2", XVDDF[0], YMP - 12.0, XVDDF[1], YMP + MP_W)               # vddf strap
ymid = YMP + MP_W / 2
label("M2", "vdd", (XVDD[0] + XVDD[1]) / 2, ymid)
label("M2", "vddf", (XVDDF[0] + XVDDF[1]) / 2, ymid)
em("filt.vdd_m2", "M2", (XVDD[0] + XVDD[1]) / 2, ymid)
em("filt.vdd_low_m2", "M2", (XVDD[0] + XVDD[1]) / 2, YMP - 60.0)       # the device rows' vdd
# each strip's contact column (the PCell's, 588 cuts): drains and inner sources carry two
# fingers' current, the groups' outer sources one
for k, x in enumerate(src):
    em(f"filt.mp_cont_s{k}", "Cont", x, YMP + 100.11)
for k, x in enumerate(drn):
    em(f"filt.mp_cont_d{k}", "Cont", x, YMP + 100.11)
em("filt.vddf_m2", "M2", (XVDDF[0] + XVDDF[1]) / 2, ymid)

# =====================================================================================================
# Column A: CG (4 x 64.5 um, g on TopMetal1, vdd on Metal5) beside MP; CK (vdd over sc); CV.
for row in (2, 3, 4, 5):
    mim, top, m5 = cap(0, row, 64.5)
    yc = (top[1] + top[3]) / 2
    box("TM1", top[2] - 10.0, yc - 5.0, XG + 0.9, yc + 5.0)          # g
    via(XG, yc, "M3", "TM1", 2, 2)
    box("M5", m5[2] - 5.0, m5[1] + 4.0, (XVDD[0] + XVDD[1]) / 2 + 1.0, m5[1] + 12.0)   # vdd
    via((XVDD[0] + XVDD[1]) / 2, m5[1] + 8.0, "M2", "M5", 3, 3)
mim, top, m5 = cap(0, 0, 57.7)                                        # CV: vdd over vss
yc = (top[1] + top[3]) / 2
box("TM1", top[2] - 10.0, yc - 5.0, (XVDD[0] + XVDD[1]) / 2 + 1.0, yc + 5.0)
via((XVDD[0] + XVDD[1]) / 2, yc, "M2", "TM1", 3, 3)
box("M5", -1.0, m5[1] + 4.0, m5[0] + 5.0, m5[1] + 12.0)               # to the ring (vss)
via(-0.6, m5[1] + 8.0, "M1", "M5", 2, 2)
CK = cap(0, 1, 48.3)                                                  # CK: vdd over sc (wired below)

# =====================================================================================================
# The device rows below MP, x from XD; lanes (vertical Metal3, 1 um, one a net) at the right edge.
XD = XVDD[1] + 4.0
LANE = {"nb": 167.5, "sc": 169.5, "xz": 171.5, "x": 173.5, "ref": 175.5, "pdk": 177.5,
        "vss": 179.5, "vddf": 181.5}
YMD = YMP - 26.0            # MD and MC
Y_OTA = YMD - 40.0          # the OTA
YR2 = 84.0                  # rppd row
YR1 = GY0 + 2.0             # rhigh row
# Metal2 tracks: the bottom channel, then between the rows
tr("ref.b", 4.0)
tr("xz.b", 7.0)
tr("vdd.r", YR1 + 59.0)
tr("nb.r", YR1 + 60.4)
tr("vddf.r", YR1 + 61.8)
tr("vss.r", YR1 + 63.2)
tr("pdk.r", YR2 - 4.0)
tr("vddf.p", YR2 + 8.0)
tr("vdd.k", YR2 + 63.0)
tr("sc.r", YR2 + 64.4)
tr("x.r", YR2 + 65.8)
tr("xz.r", YR2 + 67.2)
tr("vss.o", Y_OTA + 2.5)
tr("nb.o", Y_OTA + 7.8)
tr("fset.o", Y_OTA + 9.7)
tr("ref.o", Y_OTA + 11.1)
tr("tail.o", Y_OTA + 12.5)
tr("d1.o", Y_OTA + 20.3)
tr("x.o", Y_OTA + 21.7)
tr("vdd.o", Y_OTA + 30.0)
tr("vss.u", YMD - 5.8)
tr("x.u", YMD - 4.4)
tr("sc.u", YMD - 3.0)

# ---- MD and MC: MD (hv PMOS 120/0.7, 6 x 20 um) diode from vdd to g; MC (hv NMOS 40/0.5,
# 2 x 20 um) pulls g (drain) towards sc (sources), gate x. Both carry I_MP/100 (at most 70 uA);
# the Metal1 g bar over MD's gates ties MD's drains to MC's drain.
xmd = XD + 2.6
s_md, yg = mos("pmosHV", xmd, YMD, 20.0, 0.7, 6, "top")
xmc = XD + 20.0
s_mc, ymcg = mos("nmosHV", xmc, YMD, 20.0, 0.5, 2, "bottom")
box("M1", XG - 0.5, yg - 0.14, s_mc[1] + 0.3, yg + 0.14)              # g bar
via(XG, yg, "M1", "M3", 1, 2)
for x in s_md[1::2] + [s_mc[1]]:
    box("M1", x - 0.08, YMD + 19.9, x + 0.08, yg)
em("filt.g_m1", "M1", (s_md[-1] + s_mc[1]) / 2, yg)                   # MD's drains to MC's
em("filt.g_mc_m1", "M1", s_mc[1], YMD + 20.1)
em("filt.mc_d_cont", "Cont", s_mc[1], YMD + 10.01)
mdt = [xmd - 1.6, xmd + 6 * 1.08 + 0.3 + 1.0]
for x in mdt:
    d.ntap(x, YMD, x + 0.6, YMD + 20.0)
well(mdt[0] - 0.62, YMD - 1.3, mdt[1] + 0.6 + 0.62, yg + 0.9)
yv = YMD + 10.0                                                        # MD's sources to vdd (Metal2)
box("M2", XVDD[0], yv - 0.5, mdt[1] + 0.6, yv + 0.5)
for x in s_md[0::2] + [x + 0.3 for x in mdt]:
    d.via(x, yv, "M1", "M2")
em("filt.md_s_m2", "M2", XVDD[1] + 1.0, yv)
for x in s_mc[0::2]:
    strap("sc.u", x, YMD + 6.0)
em("filt.sc_u_m2", "M2", s_mc[2] + 1.0, track["sc.u"][0])
box("M1", s_mc[0], ymcg - 0.14, s_mc[-1] + 1.2, ymcg + 0.14)
strap("x.u", s_mc[-1] + 1.0, ymcg)
d.ptap(xmc + 4.0, YMD, xmc + 5.0, YMD + 20.0)                          # LU.b: MC's substrate tie
strap("vss.u", xmc + 4.5, YMD + 1.0)

# ---- OTA: M3/M4 (hv PMOS 4/2, mirror load), M1/M2 (hv NMOS 10/2, the pair), M5/MB (hv NMOS 4/4,
# the 1:1 tail mirror); the pairs side by side.
yo3, yo1, yo5 = Y_OTA + 26.0, Y_OTA + 14.0, Y_OTA + 4.0
s3, g3 = mos("pmosHV", XD + 2.6, yo3, 2.0, 2.0, 2, "bottom")
s4, g4 = mos("pmosHV", XD + 2.6 + 6.5, yo3, 2.0, 2.0, 2, "bottom")
box("M1", s3[0], g3 - 0.14, s4[-1], g3 + 0.14)                        # d1: both gates
box("M1", s3[1] - 0.08, g3, s3[1] + 0.08, yo3 + 0.1)                  # M3's diode
ot = [XD + 2.6 - 1.6, XD + 2.6 + 6.5 + 5.06 + 1.0]
for x in ot:
    d.ntap(x, yo3, x + 0.6, yo3 + 2.0)
well(ot[0] - 0.62, g3 - 0.9, ot[1] + 0.6 + 0.62, yo3 + 2.62)
for x in [s3[0], s3[2], s4[0], s4[2]] + [x + 0.3 for x in ot]:
    strap("vdd.o", x, yo3 + 1.0)
reach("vdd.o", XVDD[1] - 1.0)
s1, g1 = mos("nmosHV", XD + 2.6, yo1, 5.0, 2.0, 2, "bottom")
s2, g2 = mos("nmosHV", XD + 2.6 + 6.5, yo1, 5.0, 2.0, 2, "bottom")
s5, g5 = mos("nmosHV", XD + 4.1, yo5, 2.0, 4.0, 2, "top")             # M5, the tail
sb, gb = mos("nmosHV", XD + 4.1 + 10.5, yo5, 2.0, 4.0, 2, "top")      # MB
box("TGO", XD + 2.6 - 0.27, yo5 - 0.52, XD + 4.1 + 10.5 + 9.06 + 0.27, yo1 + 5.52)
box("M1", s5[0], g5 - 0.14, sb[-1] + 1.0, g5 + 0.14)                  # nb: both gates
box("M1", sb[1] - 0.08, yo5 + 1.9, sb[1] + 0.08, g5)                  # MB's diode
xpt = XD + 4.1 + 21.5
d.ptap(xpt, yo5, xpt + 1.0, yo1 + 5.0)                                # the NMOS' substrate tie
strap("vss.o", xpt + 0.5, yo5 + 0.6)
strap("d1.o", s1[1], yo1 + 4.0)
strap("d1.o", s3[1], yo3 + 1.0)
strap("x.o", s2[1], yo1 + 4.0)
strap("x.o", s4[1], yo3 + 1.0)
for x in s1[0::2] + s2[0::2]:
    strap("tail.o", x, yo1 + 1.0)
strap("tail.o", s5[1], yo5 + 1.0)
box("M1", s1[0] - 0.8, g1 - 0.14, s1[0] + 0.3, g1 + 0.14)
strap("ref.o", s1[0] - 0.6, g1)
box("M1", s2[-1] - 0.3, g2 - 0.14, s2[-1] + 0.8, g2 + 0.14)
strap("fset.o", s2[-1] + 0.6, g2)
for x in s5[0::2] + sb[0::2]:
    strap("vss.o", x, yo5 + 1.0)
strap("nb.o", sb[-1] + 0.8, g5)
label("M2", "fset", s2[-1] + 0.6, track["fset.o"][0])

# ---- resistors: series segments of one width and length each, joined head to head on Metal1.
RPITCH = 2.0


def chain(kind, x0, y0, l, n, w=1.0, enter="top", pitch=RPITCH):
    """n series segments (w x l) left to right; the chain enters segment 0 at `enter` and the
    segments are joined alternately at the other end and at this one. Returns the entry head's
    and the last segment's free head's (x, y)."""
    heads = {"top": [], "bottom": []}
    for k in range(n):
        x = x0 + k * pitch
        d.dev(kind, x, y0, w=f"{w:g}u", l=f"{l:g}u", b=0)
        heads["top"].append((x + w / 2, y0 + l + 0.28))
        heads["bottom"].append((x + w / 2, y0 - 0.28))
    other = {"top": "bottom", "bottom": "top"}
    for k in range(n - 1):
        end = other[enter] if k % 2 == 0 else enter
        (xa, ya), (xb, _) = heads[end][k], heads[end][k + 1]
        box("M1", xa - w / 2 + 0.02, ya - 0.15, xb + w / 2 - 0.02, ya + 0.15)
    return heads[enter][0], heads[other[enter] if n % 2 else enter][n - 1]


def join(a, b):
    """Metal1 from head a to head b at the same height (1 um wide heads)."""
    box("M1", a[0] - 0.48, a[1] - 0.15, b[0] + 0.48, a[1] + 0.15)


# rhigh row: RB (8 x 43.75 um = 350, vdd -> nb), RA1 (7 x 57, vdd -> ref), RA2 (6 x 57,
# ref -> vss), RB1 (6 x 57, vddf -> ftap), RB2 (6 x 57, ftap -> vss).
rb_in, rb_out = chain("rhigh", XD + 1.0, YR1, 43.75, 8)
ra1_in, ra1_out = chain("rhigh", XD + 18.0, YR1, 57.0, 7)
ra2_in, ra2_out = chain("rhigh", XD + 32.0, YR1, 57.0, 6, enter="bottom")
rb1_in, rb1_out = chain("rhigh", XD + 45.0, YR1, 57.0, 6)
rb2_in, rb2_out = chain("rhigh", XD + 58.0, YR1, 57.0, 6)
join(ra1_out, ra2_in)                                                   # ref
join(rb1_out, rb2_in)                                                   # ftap
xref = (ra1_out[0] + ra2_in[0]) / 2
strap("ref.b", xref, ra1_out[1])
xft = (rb1_out[0] + rb2_in[0]) / 2
label("M1", "ftap", xft, rb1_out[1])
box("M1", ra2_out[0] - 0.3, 0.0, ra2_out[0] + 0.3, ra2_out[1])         # RA2 to the ring (vss)
strap("vdd.r", *rb_in)
strap("vdd.r", *ra1_in)
reach("vdd.r", XVDD[1] - 1.0)
strap("nb.r", *rb_out)
strap("vddf.r", *rb1_in)
strap("vss.r", *rb2_out)

# rppd row: RK (10 x 60 um, vdd -> sc), RZ (2 x 40, x -> xz), RC (27, sc -> vss), RP (4 x 5,
# vddf -> pdk).
rk_in, rk_out = chain("rppd", XD + 2.0, YR2, 60.0, 10)
rz_in, rz_out = chain("rppd", XD + 24.0, YR2, 40.0, 2)
d.dev("rppd", XD + 30.0, YR2, w="1u", l="27u", b=0)
rc_top, rc_bot = (XD + 30.5, YR2 + 27.28), (XD + 30.5, YR2 - 0.28)
d.dev("rppd", XD + 36.0, YR2, w="4u", l="5u", b=0)
rp_top, rp_bot = (XD + 38.0, YR2 + 5.28), (XD + 38.0, YR2 - 0.28)
strap("vdd.k", *rk_in)
reach("vdd.k", XVDD[1] - 1.0)
strap("sc.r", *rk_out)
strap("x.r", *rz_in)
strap("xz.r", *rz_out)
# RC carries MC's current and RK's (at most 87 uA); RP the photocurrent (100 uA)
strap("sc.r", *rc_top, mark="filt.rc_top")
strap("vss.r", *rc_bot, mark="filt.rc_bot")
em("filt.rc_top_cont", "Cont", rc_top[0], rc_top[1] - 0.0)
em("filt.rc_bot_cont", "Cont", rc_bot[0], rc_bot[1])
strap("vddf.p", *rp_top, mark="filt.rp_top")
strap("pdk.r", *rp_bot, mark="filt.rp_bot")
em("filt.rp_top_cont", "Cont", rp_top[0], rp_top[1])
em("filt.rp_bot_cont", "Cont", rp_bot[0], rp_bot[1])
label("M2", "pdk", rp_bot[0] + 0.6, track["pdk.r"][0])
em("filt.pdk_m2", "M2", rp_bot[0] + 0.3, track["pdk.r"][0])

# CF (0.5 pF, vddf over ftap) and CXH (0.3 pF, x over vss) in the rppd row
XCAP = XD + 48.0
d.dev("cmim", XCAP, YR2 + 10.0, w="18.3u", l="18.3u")
cf_top, cf_y = (XCAP + 0.33, XCAP + 17.97), YR2 + 10.0 + 9.15
box("M5", xft - 1.0, rb1_out[1] - 0.4, xft + 1.0, YR2 + 10.0)           # CF's bottom plate: ftap
via(xft, rb1_out[1], "M1", "M5", 2, 2)
box("TM1", cf_top[1] - 6.0, cf_y - 4.0, LANE["vddf"] + 0.9, cf_y + 4.0)  # CF's top plate: vddf
via(LANE["vddf"], cf_y, "M3", "TM1", 2, 2)
d.dev("cmim", XCAP, YR2 + 40.0, w="14.1u", l="14.1u")
cxh_y = YR2 + 40.0 + 7.05
box("TM1", XCAP + 8.0, cxh_y - 2.0, LANE["x"] + 0.9, cxh_y + 2.0)      # CXH's top plate: x
via(LANE["x"], cxh_y, "M3", "TM1", 2, 2)
box("M5", XCAP + 8.0, YR2 + 39.4, XCAP + 10.0, YR2 + 30.0)             # CXH's bottom plate: vss
box("M5", XCAP + 8.0, YR2 + 30.0, LANE["vss"] + 0.5, YR2 + 32.0)
via(LANE["vss"], YR2 + 31.0, "M3", "M5", 2, 2)

# CK (3.5 pF, column A, row 1): vdd over sc
mim, top, m5 = CK
yc = (top[1] + top[3]) / 2
box("TM1", top[2] - 10.0, yc - 5.0, (XVDD[0] + XVDD[1]) / 2 + 1.0, yc + 5.0)
via((XVDD[0] + XVDD[1]) / 2, yc, "M2", "TM1", 3, 3)
xsc = XVDD[1] + 2.0
box("M5", m5[2] - 5.0, yc + 10.0, xsc + 0.4, yc + 14.0)
via(xsc, yc + 12.0, "M3", "M5", 2, 2)
box("M3", xsc - 0.5, yc + 12.0, xsc + 0.5, track["sc.r"][0] + 0.4)
d.via(xsc, track["sc.r"][0], "M2", "M3", 2, 1)
reach("sc.r", xsc, 0.45)

# ---- lanes
lane("nb", LANE["nb"], track["nb.r"][0] - 0.5, track["nb.o"][0] + 0.5, tracks=("nb.r", "nb.o"))
lane("sc", LANE["sc"], track["sc.r"][0] - 0.5, track["sc.u"][0] + 0.5, tracks=("sc.r", "sc.u"))
lane("xz", LANE["xz"], track["xz.b"][0] - 0.5, track["xz.r"][0] + 0.5, tracks=("xz.b", "xz.r"))
lane("x", LANE["x"], cxh_y - 1.0, track["x.u"][0] + 0.5, tracks=("x.r", "x.o", "x.u"))
lane("ref", LANE["ref"], track["ref.b"][0] - 0.5, track["ref.o"][0] + 0.5, tracks=("ref.b", "ref.o"))
lane("vss", LANE["vss"], -0.9, track["vss.u"][0] + 0.5, tracks=("vss.r", "vss.o", "vss.u"))
via(LANE["vss"], -0.6, "M1", "M3", 2, 2)
lane("vddf", LANE["vddf"], track["vddf.r"][0] - 0.5, YMP - 10.0, tracks=("vddf.r", "vddf.p"))
d.via(LANE["vddf"], YMP - 10.8, "M2", "M3", 2, 2)
lane("pdk", LANE["pdk"], track["pdk.r"][0] - 0.5, GY0 + 2 * P + 36.0 + 1.0, tracks=("pdk.r",))
# the currents of MC, RC and RP along their lanes (>= 50 uA)
em("filt.sc_lane_m3", "M3", LANE["sc"], (track["sc.r"][0] + track["sc.u"][0]) / 2)
em("filt.sc_lane_u_v2", "V2", LANE["sc"], track["sc.u"][0])
em("filt.sc_lane_r_v2", "V2", LANE["sc"], track["sc.r"][0])
em("filt.sc_r_m2", "M2", (rc_top[0] + LANE["sc"]) / 2, track["sc.r"][0])
em("filt.vss_r_m2", "M2", (rc_bot[0] + LANE["vss"]) / 2, track["vss.r"][0])
em("filt.vss_lane_m3", "M3", LANE["vss"], track["vss.r"][0] / 2)
em("filt.vss_lane_r_v2", "V2", LANE["vss"], track["vss.r"][0])
em("filt.vss_ring_v1", "V1", LANE["vss"], -0.6)
em("filt.vss_ring_v2", "V2", LANE["vss"], -0.6)
em("filt.vss_ring_m1", "M1", LANE["vss"] + 2.0, -0.6)
em("filt.vddf_lane_m3", "M3", LANE["vddf"], (track["vddf.p"][0] + YMP - 10.8) / 2)
em("filt.vddf_lane_t_v2", "V2", LANE["vddf"], YMP - 10.8)
em("filt.vddf_lane_p_v2", "V2", LANE["vddf"], track["vddf.p"][0])
em("filt.vddf_p_m2", "M2", (rp_top[0] + LANE["vddf"]) / 2, track["vddf.p"][0])

# =====================================================================================================
# Columns B-F: the cap grid. Bottom plates on one vss Metal5 plane; top plates joined on TopMetal1.
grid = {}
for col in range(1, 6):
    for row in range(6):
        if row >= 3:
            net = "vddf" if (col, row) not in ((5, 4), (5, 5)) else None
        else:
            net = "pdk" if col <= 4 else ("ref", "ref", "xz")[row]
        if net:
            w = {"vddf": 70.0, "pdk": 70.0, "ref": 51.6, "xz": 57.7}[net]
            grid[col, row] = (net,) + cap(col, row, w)
for (col, row), (net, mim, top, m5) in grid.items():
    for dc, dr in ((1, 0), (0, 1)):
        o = grid.get((col + dc, row + dr))
        if o and o[0] == net and net in ("vddf", "pdk"):          # top plates: TopMetal1 bridges
            if dc:
                box("TM1", top[2] - 1.0, top[1] + 20.0, o[2][0] + 1.0, top[3] - 20.0)
            else:
                box("TM1", top[0] + 20.0, top[3] - 1.0, top[2] - 20.0, o[2][1] + 1.0)
        if o:                                                        # bottom plates: Metal5 fill (vss)
            if dc:
                box("M5", m5[2] - 0.5, max(m5[1], o[3][1]), o[3][0] + 0.5, min(m5[3], o[3][3]))
            else:
                box("M5", max(m5[0], o[3][0]), m5[3] - 0.5, min(m5[2], o[3][2]), o[3][1] + 0.5)
# the plane to the ring: Metal5 down to stacks on the bottom ring
for col in range(1, 6):
    m5 = grid[col, 0][3]
    for xs in (m5[0] + 15.0, m5[2] - 15.0):
        box("M5", xs - 1.0, -1.0, xs + 1.0, m5[1] + 1.0)
        via(xs, -0.6, "M1", "M5", 2, 2)
# vddf: CO's plates (column B, rows 3-5) to the vddf strap
for row in (3, 4, 5):
    top = grid[1, row][2]
    yc = min((top[1] + top[3]) / 2, YMP + MP_W - 12.0)
    box("TM1", (XVDDF[0] + XVDDF[1]) / 2 - 1.0, yc - 8.0, top[0] + 10.0, yc + 8.0)
    via((XVDDF[0] + XVDDF[1]) / 2, yc, "M2", "TM1", 3, 3)
# pdk: CP's plates (column B, rows 0-2) to a Metal3 pdk lane in the device column
XPDK = LANE["pdk"]
for row in (0, 1, 2):
    top = grid[1, row][2]
    yc = (top[1] + top[3]) / 2
    box("TM1", XPDK - 1.0, yc - 8.0, top[0] + 10.0, yc + 8.0)
    via(XPDK, yc, "M3", "TM1", 2, 2)
# ref, xz: column F's plates to Metal3 lanes at the right edge, down to the bottom channel
XREF, XXZ = XR - 3.5, XR - 1.0
for row, net, xl in ((0, "ref", XREF), (1, "ref", XREF), (2, "xz", XXZ)):
    top = grid[5, row][2]
    yc = (top[1] + top[3]) / 2
    box("TM1", top[2] - 10.0, yc - 4.0, xl + 0.9, yc + 4.0)
    via(xl, yc, "M3", "TM1", 2, 2)
    box("M3", xl - 0.5, track[net + ".b"][0] - 0.5, xl + 0.5, yc + 0.5)
    d.via(xl, track[net + ".b"][0], "M2", "M3", 2, 1)
    reach(net + ".b", xl, 0.45)

for name, (yt, x1, x2, h) in track.items():
    if x2 > x1:
        box("M2", x1, yt - h / 2, x2, yt + h / 2)

# vss substrate ring, ports
X1, Y1, X2, Y2 = d.ring(0.0, 0.0, XR, YR)
label("M1", "vss", LANE["vss"] + 3.0, -0.6)

out = d.write(d.arg(globals(), "out", "build/gds/supply_filter.gds"))
png = d.arg(globals(), "png")
if png:
    picture(out, png)
