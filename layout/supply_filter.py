# supply_filter: the hv PMOS capacitance multiplier and the photodiode bias feed (xschem/
# supply_filter.sch, second cut), drawn from the kit's PCells by this script's own straight wires
# (plan, section 9.1). No router.
#   klayout -b -r layout/supply_filter.py -rd out=build/gds/supply_filter.gds        (make gds)
#   ... -rd png=FILE   a picture;   ... -rd emlist=FILE   the em marks and their currents
# Floorplan (x to the right, y up; the ring's inner box is 0, 0 .. XR, YR), inside one vss ring:
#   the cap_cmim tiles cover the whole block in six columns and three rows over the devices: the
#   kit's rules set nothing under a MIM but its own plates (MIM.c: Metal5 0.6 um around it); the
#   devices and their Metal1-Metal4 wiring lie beneath. Columns c0-c1 hold the loop's capacitors
#   (CG, CK, CX, CR, CF, CXH), c2-c3 CO (vddf, rows 1-2) and CP (pdk, row 0), c4-c5 CP.
#   A channel free of MIM between c2 and c3, on the block's vertical axis, carries the ports to
#   the top edge: vddf (Metal2, the pass device's drains), pdk, fset and ftap (Metal4); vss is
#   the tiles' Metal5 plane, brought to the top edge beside it.
#   Under c3-c4: MP, 60 fingers of 200 um in three groups between n+ taps, its drains on Metal2
#   bars to the channel's vddf strap at the left, its sources on bars to the vdd strap at the right,
#   which runs down to the bottom edge (the block's vdd pin) and feeds the vdd bus along it.
#   Under c0-c2: the error amplifier, MD and MC (lower band), the resistor units (upper band).
# Devices' terminals are on Metal1; nets run on horizontal Metal2 tracks, which vertical Metal3
# straps meet from each terminal; the gate g on a Metal4 lane beside the channel.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kitdraw import Drawing, Nets, um  # noqa: E402
import pya  # noqa: E402

d = Drawing("supply_filter")
SPACE = {"M1": 0.18, "M2": 0.21, "M3": 0.21, "M4": 0.21, "M5": 0.21, "TM1": 1.64}
nets = Nets(d, SPACE)                   # the script's own check for shorts (kitdraw.Nets)
put = nets.put
KIT = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5", "TM1": "TopMetal1"}
ORDER = ("M1", "M2", "M3", "M4", "M5", "TM1")
CUT = ("V1", "V2", "V3", "V4", "TV1")


def mark(name, layer, x, y, expr):
    d.mark("filt." + name, layer, x, y, expr)


def ids(m):
    return f"abs(@n.xfilt.x{m}.nsg13_hv_{'nmos' if m in ('mc',) else 'pmos'}[ids])"


def ires(r):
    return f"abs(@n.xfilt.x{r}.nr1[ibody])"


I_MP, I_MD, I_MC = ids("mp"), ids("md"), ids("mc")
I_VDD = "abs(vsup#branch)"          # the whole IP's supply current, all of it through vdd


def via(net, x, y, lo, hi, cols=1, rows=1, name=None, expr=None):
    """The kit's via stack LO..HI centred at (x, y); a small stack gets Metal pads of at least
    0.144 um2 (Mx.d) on the metals between. Every metal's pad is kept for the short check."""
    d.via(x, y, lo, hi, cols, rows)
    cell = d.pcell("via_stack", b_layer=KIT[lo], t_layer=KIT[hi], vn_columns=cols, vn_rows=rows)
    a, b = ORDER.index(lo), ORDER.index(hi)
    for m in ORDER[a:b + 1]:
        bb = cell.dbbox_per_layer(d.layer(m))
        if not bb.empty():
            put(m, net, x + bb.left, y + bb.bottom, x + bb.right, y + bb.top, draw=False)
        if cols * rows < 4 and m in ("M2", "M3", "M4") and a < ORDER.index(m) < b:
            put(m, net, x - 0.2, y - 0.36, x + 0.2, y + 0.36)
    if name:
        for k in range(a, b):
            mark(f"{name}_{CUT[k].lower()}", CUT[k], x, y, expr)


# ---- Metal2 tracks and the Metal3 straps that meet them ----------------------------------------------
track = {}     # name -> [net, y, x_min, x_max, height]


def tr(name, net, y, h=0.6):
    track[name] = [net, y, 1e9, -1e9, h]


def reach(name, x, hw=0.35):
    t = track[name]
    t[2], t[3] = min(t[2], x - hw), max(t[3], x + hw)


def strap(name, x, y, lo="M1", cuts=1, mk=None, expr=None):
    """Metal3 from a terminal at (x, y) on Metal1 or Metal2 to track `name`, a via at each end."""
    net, yt = track[name][0], track[name][1]
    hw = 0.35 if cuts > 1 else 0.15
    if lo != "M3":
        via(net, x, y, lo, "M3", cuts, 1, mk and mk + "_a", expr)
    put("M3", net, x - hw, min(y, yt) - 0.1, x + hw, max(y, yt) + 0.1)
    via(net, x, yt, "M2", "M3", cuts, 1, mk and mk + "_b", expr)
    reach(name, x, hw + 0.2)
    if mk:
        mark(mk + "_m3", "M3", x, (y + yt) / 2, expr)


# ---- devices -----------------------------------------------------------------------------------------
def mos(kind, x0, y0, wf, l, ng, gate="bottom", gnet=None):
    """pmosHV/nmosHV of ng fingers wf x l, Activ's lower left at (x0, y0); gates joined by a
    GatPoly bar with contacts and Metal1 below (or above) the Activ. Returns (strip x centres,
    y of the gate bar's centre line, Activ width)."""
    d.dev(kind, x0, y0, w=f"{wf * ng:g}u", l=f"{l:g}u", ng=ng)
    p = l + 0.38
    aw = ng * p + 0.30
    yb = y0 - 0.44 if gate == "bottom" else y0 + wf + 0.44
    d.box("GatPoly", x0 + 0.34, yb - 0.26, x0 + aw - 0.34, yb + 0.26)
    for k in range(ng):
        xc = x0 + 0.34 + l / 2 + k * p
        d.box("Cont", xc - 0.08, yb - 0.08, xc + 0.08, yb + 0.08)
    put("M1", gnet or f"g{x0}", x0 + 0.34, yb - 0.14, x0 + aw - 0.34, yb + 0.14)
    return [x0 + 0.15 + k * p for k in range(ng + 1)], yb, aw


def well(x1, y1, x2, y2):
    """NWell and ThickGateOx over hv PMOS and their taps."""
    d.box("NWell", x1, y1, x2, y2)
    d.box("TGO", x1, y1, x2, y2)


def ntap(net, x1, y1, x2, y2):
    d.ntap(x1, y1, x2, y2)
    put("M1", net, x1, y1, x2, y2, draw=False)


def ptap(x1, y1, x2, y2):
    d.ptap(x1, y1, x2, y2)
    put("M1", "vss", x1, y1, x2, y2, draw=False)


# =====================================================================================================
# Frame
P = 72.0
SX = [3.0, 75.0, 147.0, 229.0, 301.0, 373.0]     # cap columns' left edges
XCH = (219.0, 229.0)                            # the port channel (no MIM), on the vertical axis
SY = [5.0, 77.0, 149.0]                         # cap rows' bottom edges
XR, YR = SX[5] + P + 3.0, SY[2] + P + 4.0       # ring inner box
YTOP = YR + 1.2                                 # the cell's top edge (the ring's outer edge)
YBOT = -1.2

# =====================================================================================================
# MP: sg13_hv_pmos w=12000u l=0.7u ng=60, three PCells of 20 fingers of 200 um, n+ taps between.
# Each finger's gate, 200 um of 0.7 um salicided GatPoly, is contacted at both ends (GatPoly bars
# with a contact per finger under Metal1 bars, both led to the g lane): 2.0 k/12 = 0.17 k against
# the finger's 0.39 pF, a pole near 2.4 GHz (xschem/supply_filter.sch).
# Drain strips meet 11 horizontal Metal2 bars (2 um) that end on the channel's vddf strap at the
# left; source strips and taps meet 10 bars between them that end on the vdd strap at the right.
MP_NG, MP_L, MP_W = 20, 0.7, 200.0
FP = MP_L + 0.38
AW = MP_NG * FP + 0.30
YMP = 16.0
XVDDF = (XCH[0] + 0.3, XCH[1] - 0.3)           # vddf strap (Metal2) in the channel
xt = [231.0]
gx = []
for k in range(3):
    gx.append(xt[-1] + 0.6 + 1.0)
    xt.append(gx[-1] + AW + 1.0)
XVDD = (xt[-1] + 0.6 + 2.4, xt[-1] + 0.6 + 14.4)   # vdd strap (Metal2, 12 um)
src, drn = [], []
for x0 in gx:
    xs, _, _ = mos("pmosHV", x0, YMP, MP_W, MP_L, MP_NG, "bottom", gnet="g")
    d.box("GatPoly", x0 + 0.34, YMP + MP_W + 0.18, x0 + AW - 0.34, YMP + MP_W + 0.70)   # top gate bar
    for k in range(MP_NG):
        xc = x0 + 0.34 + MP_L / 2 + k * FP
        d.box("Cont", xc - 0.08, YMP + MP_W + 0.36, xc + 0.08, YMP + MP_W + 0.52)
    src += xs[0::2]
    drn += xs[1::2]
for x in xt:
    ntap("vdd", x, YMP, x + 0.6, YMP + MP_W)
well(xt[0] - 0.62, YMP - 1.3, xt[-1] + 0.6 + 0.62, YMP + MP_W + 1.3)
XG = 215.5                                       # the g lane (Metal4), left of the channel
YGB, YGT = YMP - 0.44, YMP + MP_W + 0.44         # Metal1 gate bars, out to the g lane
for yb in (YGB, YGT):
    put("M1", "g", XG - 0.5, yb - 0.14, gx[-1] + AW - 0.34, yb + 0.14)
    via("g", XG, yb, "M1", "M4", 2, 1)
YSB = [YMP + 10 + 20 * j for j in range(10)]
YDB = [min(max(YMP + 20 * j, YMP + 1.0), YMP + MP_W - 1.0) for j in range(11)]
for j, y in enumerate(YSB):
    put("M2", "vdd", xt[0], y - 1.0, XVDD[1], y + 1.0)
    for x in src + [x + 0.3 for x in xt]:
        d.via(x, y, "M1", "M2")
    mark(f"mp_sbar{j}_m2", "M2", (xt[-1] + 0.6 + XVDD[0]) / 2, y, I_MP + "/10")
for j, y in enumerate(YDB):
    put("M2", "vddf", XVDDF[0], y - 1.0, drn[-1] + 0.3, y + 1.0)
    for x in drn:
        d.via(x, y, "M1", "M2")
    mark(f"mp_dbar{j}_m2", "M2", (XVDDF[1] + xt[0]) / 2, y, I_MP + "/10")
put("M2", "vdd", XVDD[0], YBOT, XVDD[1], YMP + MP_W)                  # vdd strap, to the bottom edge
put("M2", "vddf", XVDDF[0], YMP - 2.0, XVDDF[1], YTOP)                # vddf strap, to the top edge
mark("vdd_m2", "M2", (XVDD[0] + XVDD[1]) / 2, YMP / 2, I_VDD)
mark("vddf_m2", "M2", (XVDDF[0] + XVDDF[1]) / 2, YMP + MP_W + 4.0, I_MP)
# each strip's contact column (the PCell's): drains and inner sources carry two fingers' current
for k, x in enumerate(src):
    mark(f"mp_cont_s{k}", "Cont", x, YMP + 100.11, I_MP + "/30")
for k, x in enumerate(drn):
    mark(f"mp_cont_d{k}", "Cont", x, YMP + 100.11, I_MP + "/30")
put("M4", "g", XG - 0.6, YGB - 0.3, XG + 0.6, YR - 1.0)              # the g lane

# ---- vdd bus along the bottom (Metal2) and the vdd lane at the left edge (Metal3) --------------------
YVB = (0.6, 3.4)
put("M2", "vdd", 1.0, YVB[0], XVDD[1], YVB[1])
XVL = 1.5
put("M3", "vdd", XVL - 0.5, YVB[0], XVL + 0.5, 213.0)
via("vdd", XVL, 2.0, "M2", "M3", 1, 2)

# =====================================================================================================
# RP (rppd 4 x 7.8 um, vddf -> pdk) at the foot of the channel: its top head on the vddf strap,
# its bottom head up a Metal4 strap to the top edge (pdk); it carries the photocurrent.
XRP = XCH[0] + 1.8
d.dev("rppd", XRP, 5.0, w="4u", l="7.8u", b=0)
rp_top, rp_bot = (XRP + 2.0, 5.0 + 7.8 + 0.28), (XRP + 2.0, 5.0 - 0.28)
put("M1", "vddf", XRP + 0.02, rp_top[1] - 0.15, XRP + 3.98, rp_top[1] + 0.15, draw=False)
put("M1", "pdk", XRP + 0.02, rp_bot[1] - 0.15, XRP + 3.98, rp_bot[1] + 0.15, draw=False)
via("vddf", rp_top[0], rp_top[1], "M1", "M2", 3, 1, "rp_top", ires("rp"))
put("M2", "vddf", rp_top[0] - 1.5, rp_top[1] - 0.2, rp_top[0] + 1.5, YMP - 1.0)
XPDK, XFSET, XFTAP = 223.0, 225.3, 227.8         # channel Metal4 straps to the top edge
via("pdk", XPDK, rp_bot[1], "M1", "M4", 3, 1, "rp_bot", ires("rp"))
put("M4", "pdk", XPDK - 0.5, rp_bot[1] - 0.2, XPDK + 0.5, YTOP)
mark("rp_top_cont", "Cont", rp_top[0], rp_top[1], ires("rp"))
mark("rp_bot_cont", "Cont", rp_bot[0], rp_bot[1], ires("rp"))
mark("pdk_m4", "M4", XPDK, 150.0, ires("rp"))

# =====================================================================================================
# Cap tiles
def cap(sx, sy, w, net_top, net_bot):
    """A square cap_cmim w um with its MIM's lower left at (sx, sy); returns (MIM box, TopMetal1
    plate box, Metal5 box)."""
    d.dev("cmim", sx, sy, w=f"{w:g}u", l=f"{w:g}u")
    c = d.pcell("cmim", w=f"{w:g}u", l=f"{w:g}u")
    t = c.dbbox_per_layer(d.layer("TM1"))
    m = c.dbbox_per_layer(d.layer("M5"))
    top = (sx + t.left, sy + t.bottom, sx + t.right, sy + t.top)
    m5 = (sx + m.left, sy + m.bottom, sx + m.right, sy + m.top)
    put("TM1", net_top, *top, draw=False)
    put("M5", net_bot, *m5, draw=False)
    return (sx, sy, sx + w, sy + w), top, m5


grid = {}
for col in range(6):
    for row in range(3):
        if col in (2, 3):
            net = "vddf" if row >= 1 else "pdk"
        elif col >= 4:
            net = "pdk"
        else:
            continue
        grid[col, row] = (net,) + cap(SX[col] + 1.0, SY[row] + 1.0, 70.0, net, "vss")
for (col, row), (net, mim, top, m5) in grid.items():
    for dc, dr in ((1, 0), (0, 1)):
        o = grid.get((col + dc, row + dr))
        if not o:
            continue
        if o[0] == net:                                    # top plates: TopMetal1 bridges
            if dc:
                put("TM1", net, top[2] - 1.0, top[1] + 15.0, o[2][0] + 1.0, top[3] - 15.0)
            else:
                put("TM1", net, top[0] + 15.0, top[3] - 1.0, top[2] - 15.0, o[2][1] + 1.0)
        if dc and col == 2:                                # bottom plates across the channel
            for y1, y2 in ((62.0, 72.0), (135.0, 145.0), (200.0, 212.0)):
                if m5[1] <= y1 and y2 <= m5[3]:
                    put("M5", "vss", m5[2] - 0.5, y1, o[3][0] + 0.5, y2)
        elif dc:
            put("M5", "vss", m5[2] - 0.5, max(m5[1], o[3][1]), o[3][0] + 0.5, min(m5[3], o[3][3]))
        else:
            put("M5", "vss", max(m5[0], o[3][0]), m5[3] - 0.5, min(m5[2], o[3][2]), o[3][1] + 0.5)
# CO's plates (rows 1 and 2) down to the vddf strap; CP's (row 0) down to the pdk strap
for row in (1, 2):
    yc = SY[row] + 36.0
    via("vddf", XCH[0] + 1.6, yc, "M2", "TM1", 2, 2)
    via("vddf", XCH[0] + 1.6, yc + 6.0, "M2", "TM1", 2, 2)
via("pdk", XPDK, SY[0] + 36.0, "M4", "TM1", 1, 1)
via("pdk", XPDK, SY[0] + 42.0, "M4", "TM1", 1, 1)
# the Metal5 plane along the top margin (vss, the port), with a hole for the g stack
YM5 = SY[2] + 71.6
put("M5", "vss", SX[2] + 0.4, YM5 - 1.0, XR + 1.2, YM5 + 0.8)
put("M5", "vss", SX[2] + 0.4, YM5 + 0.8, XG - 0.7, YTOP)
put("M5", "vss", XG + 0.7, YM5 + 0.8, XR + 1.2, YTOP)
for x in [160.0 + 20.0 * k for k in range(15)]:
    if not 205.0 < x < 240.0:
        via("vss", x, YR + 0.6, "M1", "M5", 2, 1)

# ---- the loop's capacitors in columns c0 and c1 --------------------------------------------------------
# CG (2 x 64.5 um, g over vdd): top plates joined and led to the g lane along the top margin;
# bottom plates (vdd) joined and led to the vdd lane.
cg = [cap(SX[c] + 3.75, SY[2] + 3.75, 64.5, "g", "vdd") for c in (0, 1)]
put("TM1", "g", cg[0][1][2] - 1.0, cg[0][1][1] + 20.0, cg[1][1][0] + 1.0, cg[0][1][3] - 20.0)
put("M5", "vdd", cg[0][2][2] - 0.5, cg[0][2][1], cg[1][2][0] + 0.5, cg[0][2][3])
YGT1 = YR - 2.6                                   # the g line on TopMetal1 in the top margin
put("TM1", "g", cg[1][1][0] + 20.0, cg[1][1][3] - 2.0, cg[1][1][2] - 10.0, YGT1 + 1.2)
put("TM1", "g", cg[1][1][0] + 20.0, YGT1 - 1.0, XG + 0.82, YGT1 + 1.2)
via("g", XG, YGT1, "M4", "TM1", 1, 1)
put("M5", "vdd", XVL - 0.5, 158.0, cg[0][2][0] + 1.0, 162.0)
via("vdd", XVL, 160.0, "M3", "M5", 1, 2)
# CK (48.3 um, vdd over sc) in c0, row 0
ck = cap(15.0, 14.0, 48.3, "vdd", "sc")
put("TM1", "vdd", XVL - 0.82, 36.0, ck[1][0] + 2.0, 46.0)
via("vdd", XVL, 41.0, "M3", "TM1", 1, 1)
XSCK = 67.0
put("M5", "sc", ck[2][2] - 0.5, 36.0, XSCK + 0.6, 40.0)
via("sc", XSCK, 38.0, "M3", "M5", 1, 1)
# CX (57.7 um, xz over vss) in c0, row 1
cx = cap(SX[0] + 7.15, SY[1] + 7.15, 57.7, "xz", "vss")
XXZ = 6.0
put("TM1", "xz", XXZ - 0.82, 110.0, cx[1][0] + 2.0, 116.0)
via("xz", XXZ, 113.0, "M3", "TM1", 1, 1)
# CR (31.6 um, ref over vss) and CF (30 um, vddf over ftap) in c1, row 1
cr = cap(79.0, 97.0, 31.6, "ref", "vss")
cf = cap(115.5, 95.0, 30.0, "vddf", "ftap")
put("M5", "vss", cx[2][2] - 0.5, 120.0, cr[2][0] + 0.5, 128.0)            # CX's plate to CR's
XREF = 74.0
put("TM1", "ref", XREF - 0.82, 103.0, cr[1][0] + 2.0, 108.0)
via("ref", XREF, 105.0, "M3", "TM1", 1, 1)
put("TM1", "vddf", cf[1][2] - 2.0, 100.0, grid[2, 1][2][0] + 2.0, 120.0)  # CF's plate to CO's
XFT = 113.0
put("M5", "ftap", XFT - 0.5, 108.0, cf[2][0] + 0.5, 112.0)
via("ftap", XFT, 110.0, "M3", "M5", 1, 1)
# CXH (14.1 um, x over vss) in c1, row 0; its plate and CR's to CP's plane (vss)
cxh = cap(90.0, 55.0, 14.1, "x", "vss")
put("M5", "vss", cxh[2][2] - 0.5, 58.0, grid[2, 0][3][0] + 0.5, 66.0)
put("M5", "vss", 92.0, cxh[2][3] - 0.5, 102.0, cr[2][1] + 0.5)
XXH = 86.0
put("TM1", "x", XXH - 0.82, 59.0, cxh[1][0] + 2.0, 65.0)
via("x", XXH, 62.0, "M3", "TM1", 1, 1)

# =====================================================================================================
# Tracks (Metal2)
tr("x.u", "x", 13.0)
tr("sc.u", "sc", 14.5)
tr("vss.n", "vss", 31.0)
tr("nb.n", "nb", 32.4)
tr("tail.o", "tail", 43.2)
tr("fset.o", "fset", 44.6)
tr("ref.o", "ref", 46.0)
tr("d1.o", "d1", 63.5)
tr("x.o", "x", 65.0)
tr("vdd.m", "vdd", 77.6)
tr("vss.m", "vss", 79.0)
tr("vddf.m", "vddf", 80.4)
tr("ref.m", "ref", 81.8)
tr("ftap.m", "ftap", 83.2)
tr("xz.m", "xz", 84.6)
tr("vdd.t", "vdd", 203.6)
tr("vss.t", "vss", 215.6)

# ---- the error amplifier ---------------------------------------------------------------------------
# Pair: M1A M2A M2B M1B (hv NMOS 20/4, 2 fingers of 10 um), common centroid A B B A, gates below.
YPR = 50.0
pair = {}
for k, name in enumerate(("m1a", "m2a", "m2b", "m1b")):
    x0 = 30.0 + 11.0 * k
    pair[name] = (x0,) + mos("nmosHV", x0, YPR, 10.0, 4.0, 2, "bottom",
                             gnet="ref" if name.startswith("m1") else "fset")
yg = YPR - 0.44
put("M1", "fset", pair["m2a"][0] + 8.5, yg - 0.14, pair["m2b"][0] + 0.6, yg + 0.14)
strap("fset.o", (pair["m2a"][0] + 9.06 + pair["m2b"][0]) / 2, yg)
put("M1", "ref", 26.6, yg - 0.14, pair["m1a"][0] + 0.6, yg + 0.14)
strap("ref.o", 27.0, yg)
put("M1", "ref", pair["m1b"][0] + 8.5, yg - 0.14, pair["m1b"][0] + 10.2, yg + 0.14)
strap("ref.o", pair["m1b"][0] + 9.9, yg)
for name, (x0, s, g, aw) in pair.items():
    for x in (s[0], s[2]):
        strap("tail.o", x, YPR + 1.0)
    strap("d1.o" if name.startswith("m1") else "x.o", s[1], YPR + 9.0)
# Tail mirror: M5 (tail) and MB (nb diode), hv NMOS 4/4, 2 fingers of 2 um, gates above (nb).
YTL = 34.0
m5s, gnb, _ = mos("nmosHV", 35.0, YTL, 2.0, 4.0, 2, "top", gnet="nb")
mbs, _, _ = mos("nmosHV", 47.0, YTL, 2.0, 4.0, 2, "top", gnet="nb")
put("M1", "nb", 35.34, gnb - 0.14, 58.0, gnb + 0.14)
put("M1", "nb", mbs[1] - 0.08, YTL + 1.9, mbs[1] + 0.08, gnb)             # MB's diode
strap("nb.n", 57.6, gnb)
strap("tail.o", m5s[1], YTL + 1.2)
for x in (m5s[0], m5s[2], mbs[0], mbs[2]):
    strap("vss.n", x, YTL + 0.8)
d.box("TGO", 29.5, YTL - 0.8, 73.6, YPR + 10.6)
ptap(25.0, YTL - 1.0, 26.0, YPR + 10.0)                                     # the NMOS' substrate ties
ptap(75.0, YTL - 1.0, 76.0, YPR + 10.0)
strap("vss.n", 25.5, YTL)
strap("vss.n", 75.5, YTL)
# and one between the tail and the pair, under the middle devices, which lie up to 25 um from the
# side ties: every part of their n+ Activ within 20 um of a tie (LU.b; 18.7 um at the pair's top)
ptap(44.0, YTL + 6.5, 57.0, YTL + 7.5)
strap("vss.n", 45.5, YTL + 7.0)
# Mirror: M3A M4A M4B M3B (hv PMOS 4/8, 2 fingers of 2 um), common centroid, gates below (d1).
YMR = 72.0
mir = {}
for k, name in enumerate(("m3a", "m4a", "m4b", "m3b")):
    x0 = 20.0 + 20.0 * k
    mir[name] = (x0,) + mos("pmosHV", x0, YMR, 2.0, 8.0, 2, "bottom", gnet="d1")
ygm = YMR - 0.44
put("M1", "d1", 20.34, ygm - 0.14, 80.0 + 17.06 - 0.34, ygm + 0.14)
mt = [18.4, 38.4, 58.4, 78.4, 98.06]              # n+ taps between the devices (LU.a: within 20 um)
for x in mt:
    ntap("vdd", x, YMR, x + 0.6, YMR + 2.0)
well(mt[0] - 0.62, ygm - 0.9, mt[-1] + 1.22, YMR + 2.62)
for name, (x0, s, g, aw) in mir.items():
    for x in (s[0], s[2]):
        strap("vdd.m", x, YMR + 1.0)
    if name.startswith("m3"):
        put("M1", "d1", s[1] - 0.08, ygm, s[1] + 0.08, YMR + 0.2)            # the diode
        strap("d1.o", s[1] + (0.9 if name == "m3a" else -0.9), ygm)
    else:
        strap("x.o", s[1], YMR + 1.0)
for x in mt:
    strap("vdd.m", x + 0.3, YMR + 1.0)
strap("x.o", XXH, 62.0, lo="M3")                                            # CXH's plate
put("M3", "x", XXH - 0.3, track["x.u"][1], XXH + 0.3, track["x.o"][1])       # x.o down to x.u
via("x", XXH, track["x.u"][1], "M2", "M3", 1, 1)
reach("x.u", XXH)

# ---- MD and MC: MD (hv PMOS 120/0.7, 6 x 20 um) diode from vdd to g; MC (hv NMOS 40/0.5, 2 x 20 um)
# pulls g towards sc, gate x. Both carry I_MP/100 (at most about 70 uA).
XMD, YMD = 186.0, 20.0
s_md, ygd, awd = mos("pmosHV", XMD, YMD, 20.0, 0.7, 6, "top", gnet="g")
XMC = 200.0
s_mc, ygc, _ = mos("nmosHV", XMC, YMD, 20.0, 0.5, 2, "bottom", gnet="x")
put("M1", "g", XMD + 0.34, ygd - 0.14, XG + 0.5, ygd + 0.14)               # the g bar
via("g", XG, ygd, "M1", "M4", 2, 1)
for x in s_md[1::2] + [s_mc[1]]:
    put("M1", "g", x - 0.08, YMD + 19.9, x + 0.08, ygd)
mark("g_m1", "M1", (s_md[-1] + s_mc[1]) / 2, ygd, I_MD)
mark("g_mc_m1", "M1", s_mc[1], YMD + 20.1, I_MC)
mark("mc_d_cont", "Cont", s_mc[1], YMD + 10.01, I_MC)
mdt = [XMD - 1.6, XMD + awd + 1.0]
for x in mdt:
    ntap("vdd", x, YMD, x + 0.6, YMD + 20.0)
well(mdt[0] - 0.62, YMD - 1.3, mdt[1] + 0.6 + 0.62, ygd + 0.9)
yv = YMD + 5.0                                                             # MD's sources to vdd
put("M2", "vdd", mdt[0] - 1.0, yv - 0.5, mdt[1] + 0.6, yv + 0.5)
for x in s_md[0::2] + [x + 0.3 for x in mdt]:
    d.via(x, yv, "M1", "M2")
mark("md_s_m2", "M2", mdt[0] - 0.6, yv, I_MD)
xmdv = mdt[0] - 0.6
via("vdd", xmdv, yv, "M2", "M3", 2, 1, "md_vdd", I_MD)
put("M3", "vdd", xmdv - 0.5, YVB[0], xmdv + 0.5, yv + 0.3)
via("vdd", xmdv, 2.0, "M2", "M3", 2, 1, "md_bus", I_MD)
mark("md_vdd_m3", "M3", xmdv, (2.0 + yv) / 2, I_MD)
for x in (s_mc[0], s_mc[2]):
    strap("sc.u", x, YMD + 1.0, mk=f"mc_s{int(x)}", expr=I_MC + "/2")
put("M1", "x", s_mc[0], ygc - 0.14, XMC + 3.6, ygc + 0.14)
strap("x.u", XMC + 3.3, ygc)
d.box("TGO", XMC - 0.5, YMD - 1.0, XMC + 2.6, YMD + 20.6)
ptap(XMC + 5.0, YMD, XMC + 6.0, YMD + 20.0)                                  # LU.b: MC's tie
strap("vss.n", XMC + 5.5, YMD + 10.0)

# ---- resistors: series units of one width and length, in one row each ----------------------------
def units(kind, x0, y0, w, l, n, pitch):
    """n units w x l, lower left of unit k at (x0 + k pitch, y0); returns each unit's (bottom head,
    top head) centres."""
    heads = []
    for k in range(n):
        x = x0 + k * pitch
        d.dev(kind, x, y0, w=f"{w:g}u", l=f"{l:g}u", b=0)
        heads.append(((x + w / 2, y0 - 0.28), (x + w / 2, y0 + l + 0.28)))
    return heads


def chain(heads, order, enter, net, inner, w, jump=None):
    """Join the units `order` (indices into heads) in series; the chain enters the first unit at
    `enter` (0 bottom, 1 top); consecutive units meet at the far end of each, alternately. Units
    side by side meet in Metal1; others over a Metal2 jumper at y jump[end] with Metal1 stubs.
    Returns the free heads (entry, exit)."""
    end = 1 - enter
    for k in range(len(order) - 1):
        a, b = heads[order[k]][end], heads[order[k + 1]][end]
        nm = f"{inner}_{k + 1}"
        if abs(order[k] - order[k + 1]) == 1:
            put("M1", nm, min(a[0], b[0]) - w / 2 + 0.02, a[1] - 0.15, max(a[0], b[0]) + w / 2 - 0.02, a[1] + 0.15)
        else:
            yj = jump[end]
            for h in (a, b):
                put("M1", nm, h[0] - 0.15, min(h[1], yj) - 0.1, h[0] + 0.15, max(h[1], yj) + 0.1)
                via(nm, h[0], yj, "M1", "M2")
            put("M2", nm, min(a[0], b[0]) - 0.2, yj - 0.3, max(a[0], b[0]) + 0.2, yj + 0.3)
        end = 1 - end
    return heads[order[0]][enter], heads[order[-1]][end]


def head_m1(net, h, w):
    put("M1", net, h[0] - w / 2 + 0.02, h[1] - 0.15, h[0] + w / 2 - 0.02, h[1] + 0.15, draw=False)


YRU = 94.0                                      # the 118 um units' lower edge
JB = {0: YRU - 1.6, 1: YRU + 118.0 + 1.4}       # jumper tracks, set A
JB2 = {0: YRU - 2.8, 1: YRU + 118.0 + 2.6}      # set B
# RA1/RA2 (rppd 2 x 118 um): 13 units interdigitated A B A B ... A, both centroids on unit 6.
ra = units("rppd", 10.0, YRU, 2.0, 118.0, 13, 3.5)
ra1_in, ra1_out = chain(ra, [0, 2, 4, 6, 8, 10, 12], 1, "vdd", "ra1", 2.0, JB)
ra2_in, ra2_out = chain(ra, [11, 9, 7, 5, 3, 1], 0, "rdiv", "ra2", 2.0, JB2)
# RB1/RB2 (rppd 2 x 118 um): 12 units A B B A A B B A A B B A.
rb = units("rppd", 168.0, YRU, 2.0, 118.0, 12, 3.5)
rb1_in, rb1_out = chain(rb, [0, 3, 4, 7, 8, 11], 0, "vddf", "rb1", 2.0, JB)
rb2_in, rb2_out = chain(rb, [10, 9, 6, 5, 2, 1], 0, "ftap", "rb2", 2.0, JB2)
# RF (rhigh 1 x 100 um, 10 units), RK (rppd 1 x 60, 10), RB (rhigh 1 x 50, 7), RZ (rppd 1 x 40, 2),
# RC (rppd 1 x 27)
rf = units("rhigh", 60.0, 100.0, 1.0, 100.0, 10, 2.2)
rf_in, rf_out = chain(rf, list(range(10)), 0, "rdiv", "rf", 1.0)
rk = units("rppd", 88.0, 140.0, 1.0, 60.0, 10, 2.0)
rk_in, rk_out = chain(rk, list(range(10)), 1, "vdd", "rk", 1.0)
rbb = units("rhigh", 116.0, 150.0, 1.0, 50.0, 7, 2.0)
rbb_in, rbb_out = chain(rbb, list(range(7)), 1, "vdd", "rb", 1.0)
rz = units("rppd", 132.0, 160.0, 1.0, 40.0, 2, 2.0)
rz_in, rz_out = chain(rz, [0, 1], 0, "x", "rz", 1.0)
rc = units("rppd", 140.0, 170.0, 1.0, 27.0, 1, 2.0)
rc_bot, rc_top = rc[0]

# rdiv: RA1's exit beside RA2's entry (units 12 and 11, bottom), on to RF's entry in Metal1
put("M1", "rdiv", ra2_in[0] - 0.98, ra2_in[1] - 0.15, ra1_out[0] + 0.98, ra2_in[1] + 0.15)
put("M1", "rdiv", ra1_out[0], ra1_out[1] - 0.15, rf_in[0] + 0.15, ra1_out[1] + 0.15)
put("M1", "rdiv", rf_in[0] - 0.15, ra1_out[1] - 0.15, rf_in[0] + 0.15, rf_in[1] + 0.1)
# vdd: RA1's entry (unit 0, top) to the vdd lane in Metal1; RK's and RB's entries to vdd.t
put("M1", "vdd", XVL - 0.3, ra1_in[1] - 0.15, ra1_in[0], ra1_in[1] + 0.15)
via("vdd", XVL, ra1_in[1], "M1", "M3", 1, 2)
via("vdd", XVL, track["vdd.t"][1], "M2", "M3", 1, 2)
reach("vdd.t", XVL)
strap("vdd.t", *rk_in)
strap("vdd.t", *rbb_in)
via("vdd", XVL, track["vdd.m"][1], "M2", "M3", 1, 2)
reach("vdd.m", XVL)
# vss: RA2's and RB2's exits to vss.m; RC's top head to vss.t; the tracks to the ring
strap("vss.m", *ra2_out)
strap("vss.m", *rb2_out)
strap("vss.t", *rc_top, mk="rc_top", expr=ires("rc"))
mark("rc_top_cont", "Cont", rc_top[0], rc_top[1], ires("rc"))
mark("rc_bot_cont", "Cont", rc_bot[0], rc_bot[1], ires("rc"))
for name in ("vss.n", "vss.m", "vss.t"):
    via("vss", -0.6, track[name][1], "M1", "M2", 2, 1, "vss_ring_" + name[-1], ires("rc") + "+" + I_MC)
    reach(name, -0.6)
mark("vss_t_m2", "M2", 30.0, track["vss.t"][1], ires("rc") + "+" + I_MC)
# sc: RC's bottom head, RK's exit, MC's sources, CK's plate
strap("sc.u", *rc_bot, mk="rc_bot", expr=ires("rc"))
strap("sc.u", *rk_out)
strap("sc.u", XSCK, 38.0, lo="M3")
mark("sc_u_m2", "M2", (s_mc[0] + rc_bot[0]) / 2, track["sc.u"][1], I_MC)
# ref: RF's exit, CR's plate, the pair's gates
strap("ref.m", *rf_out)
strap("ref.m", XREF, 105.0, lo="M3")
put("M3", "ref", 27.0 - 0.3, track["ref.o"][1], 27.0 + 0.3, track["ref.m"][1])
via("ref", 27.0, track["ref.m"][1], "M2", "M3", 1, 1)
reach("ref.m", 27.0)
# nb: RB's exit down to nb.n
strap("nb.n", *rbb_out)
# x and xz: RZ
strap("x.u", *rz_in)
strap("xz.m", *rz_out)
strap("xz.m", XXZ, 113.0, lo="M3")
# ftap: the junction of RB1 and RB2 (units 11 and 10, bottom), CF's plate, the channel
put("M1", "ftap", rb2_in[0] - 0.98, rb2_in[1] - 0.15, rb1_out[0] + 0.98, rb2_in[1] + 0.15)
strap("ftap.m", (rb2_in[0] + rb1_out[0]) / 2, rb1_out[1])
strap("ftap.m", XFT, 110.0, lo="M3")
# vddf: RB1's entry
strap("vddf.m", *rb1_in)


def to_channel(name, x_end, lo_via):
    """A track's right end up to Metal3 at x 213 and across the g lane into the channel."""
    net, y = track[name][0], track[name][1]
    reach(name, 213.0)
    via(net, 213.0, y, "M2", "M3", 1, 1)
    put("M3", net, 212.8, y - 0.3, x_end + 0.3, y + 0.3)
    lo_via(net, x_end, y)


to_channel("vddf.m", XCH[0] + 1.6, lambda n, x, y: via(n, x, y, "M2", "M3", 1, 1))
to_channel("ftap.m", XFTAP, lambda n, x, y: via(n, x, y, "M3", "M4", 1, 1))
to_channel("fset.o", XFSET, lambda n, x, y: via(n, x, y, "M3", "M4", 1, 1))
put("M4", "ftap", XFTAP - 0.5, track["ftap.m"][1] - 0.2, XFTAP + 0.5, YTOP)
put("M4", "fset", XFSET - 0.5, track["fset.o"][1] - 0.2, XFSET + 0.5, YTOP)

# ---- tracks, ring, ports -----------------------------------------------------------------------------
for name, (net, yt, x1, x2, h) in track.items():
    if x2 > x1:
        put("M2", net, x1, yt - h / 2, x2, yt + h / 2)
X1, Y1, X2, Y2 = d.ring(0.0, 0.0, XR, YR)
for b in ((X1, Y1, X2, 0.0), (X1, YR, X2, Y2), (X1, Y1, 0.0, Y2), (XR, Y1, X2, Y2)):
    put("M1", "vss", *b, draw=False)
mark("vss_ring_m1", "M1", XR + 0.6, 100.0, ires("rc") + "+" + I_MC + "+" + I_MD)
mark("vdd_bus_m2", "M2", 100.0, 2.0, f"({I_VDD}-{I_MP})")
YL = YTOP - 0.6                                  # port labels on the top edge
d.label("M2", "vddf", (XVDDF[0] + XVDDF[1]) / 2 - 2.5, YL)
d.label("M4", "pdk", XPDK, YL)
d.label("M4", "fset", XFSET, YL)
d.label("M4", "ftap", XFTAP, YL)
d.label("M5", "vss", 240.0, YL)
d.label("M2", "vdd", (XVDD[0] + XVDD[1]) / 2, YBOT + 0.6)

# ---- the script's own check: no two nets' wires closer than the kit's spacing ----------------------
bad = nets.too_close()
if bad:
    print("supply_filter.py: nets too close:\n  " + "\n  ".join(bad))
    if not d.arg(globals(), "force"):
        raise SystemExit(1)

out = d.write(d.arg(globals(), "out", "build/gds/supply_filter.gds"))
emlist = d.arg(globals(), "emlist")
if emlist:
    d.write_marks(emlist)
png = d.arg(globals(), "png")
if png:
    from kitdraw import picture
    picture(out, png)
