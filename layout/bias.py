# bias: the Riglume bias block (xschem/bias.sch) drawn from the kit's PCells (library SG13_dev),
# as the plan's section 9.1 says. No router: the wires are this script's own lines.
#   klayout -b -r layout/bias.py -rd out=build/gds/bias.gds                      (make gds)
#   ... -rd png=build/bias.png        a picture;   ... -rd emlist=FILE   the em marks and their currents
# Floorplan, bottom to top, inside one vss ring:
#   resistor band: a vss tie strip; R1 (rppd 2 x 120); RSa and RSb (rhigh 1 x 100, in series); RB upright
#   MOS band: the hv PMOS (MPA, MPB, MPF interleaved in one 40-finger row, units ABFF; MPV beside them)
#             in one NWell with its n+ tap under the vddf bar; the hv NMOS (M1, MCA, MCV, MSO, MS) over a tie
#   channel: one Metal2 track a net; Metal3 straps up and down to it (the core's scheme)
#   row F: QF1-8 | QD1a QD1b QD2a QD2b QD3a QD3b | QV1 QA QV2     (npn13G2 at 5.8 um, rings shared)
#   row T: QT1-20 under the vddf plate
#   CD (cmim 75 x 40 um) over the left part of all the bands: its bottom plate (Metal5, vss) dropped
#   to the bottom of the ring, its top plate (TopMetal1, vcas) led left to the vcas lane. The kit's
#   rules set nothing under a MIM but its own plates (MIM.c: Metal5 0.6 um around it; MIM.d, MIM.h:
#   TopVia1 inside it); the devices and their Metal1-Metal3 wiring lie beneath, and no Metal4 or
#   Metal5 of another net runs under the plate.
# Left edge: the vcas lane (from CD's top plates), the vddf lane (from the vddf plate down to the
# PMOS and RSa) and the s strap. vfe (QF emitters) and vcas are labelled side by side there, for
# the level above to join.
# Current-density marks (d.em) sit on every strap and via array that carries 50 uA or more at
# some corner (doc/blocks/bias.md, "Current density"); each carries the ngspice expression of
# its current, written out with -rd emlist=FILE.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kitdraw import Drawing, Nets, um  # noqa: E402
import pya  # noqa: E402

d = Drawing("bias")
SPACE = {"M1": 0.18, "M2": 0.21, "M3": 0.21}
nets = Nets(d, SPACE)                   # the script's own check for shorts (kitdraw.Nets)
put = nets.put


def mark(name, layer, x, y, expr):
    d.mark("bias." + name, layer, x, y, expr)


def ic(q):
    return f"@q.xbias.x{q}.qnpn13g2[ic]"


def ie(q):
    return f"(@q.xbias.x{q}.qnpn13g2[ic]+@q.xbias.x{q}.qnpn13g2[ib])"


def ids(m):
    return f"abs(@n.xbias.x{m}.nsg13_hv_{'pmos' if m.startswith('mp') else 'nmos'}[ids])"


def ires(r):
    return f"abs(@n.xbias.x{r}.nr1[ibody])"


STACK = {"M1": 0, "M2": 1, "M3": 2, "M4": 3, "M5": 4, "TM1": 5}
NAMES = ("M1", "M2", "M3", "M4", "M5", "TM1")
CUT = ("V1", "V2", "V3", "V4", "TV1")


def via(net, x, y, lo, hi, cols=1, rows=1, ext=0, name=None, expr=None):
    """The kit's via stack LO..HI at (x, y); each metal strictly between gets a pad of at least
    0.165 um2 (M2.d and the like), drawn along ext (+1 up, -1 down, 0 centred). Marks each cut
    layer when named."""
    d.via(x, y, lo, hi, cols, rows)
    hw, hh = (0.35 if cols > 1 else 0.145), (0.305 if rows > 1 else 0.1)
    a, b = STACK[lo], STACK[hi]
    for k in range(a, b + 1):
        m = NAMES[k]
        if m == "TM1":
            continue
        if a < k < b and m != "M5":
            w = max(hw, 0.15)
            if ext == 0:
                w = max(hw, 0.2)
            y1, y2 = {1: (y - hh, y + 0.45), -1: (y - 0.45, y + hh), 0: (y - 0.2, y + 0.2)}[ext]
            put(m, net, x - w, min(y1, y - hh), x + w, max(y2, y + hh))
        else:
            put(m, net, x - hw, y - hh, x + hw, y + hh, draw=False)
    if name:
        for k in range(a, b):
            mark(f"{name}_{CUT[k].lower()}", CUT[k], x, y, expr)


# ---- channel tracks (horizontal Metal2) and straps (Metal3 up/down to them) -----------------------
track = {}       # net -> [y, x1, x2, h]


def strap(net, x, y, lo, cuts=1, ext=0, name=None, expr=None):
    """Metal3 from a terminal at (x, y) on Metal1 or Metal2 to the net's track; cuts vias at both ends."""
    t = track[net]
    hw = 0.35 if cuts > 1 else 0.15
    via(net, x, y, lo, "M3", cuts, 1, ext, name and name + "_a", expr)
    put("M3", net, x - hw, y, x + hw, t[0])
    via(net, x, t[0], "M2", "M3", cuts, 1, 0, name and name + "_b", expr)
    t[1], t[2] = min(t[1], x - hw - 0.3), max(t[2], x + hw + 0.3)
    if name:
        mark(name + "_m3", "M3", x, (y + t[0]) / 2, expr)


# ---- floorplan (inner edge of the ring at 0, 0 .. W, H) -------------------------------------------
W = 127.0
XV_CAS, XV_DD, X_S = 1.8, 3.3, 4.72          # left lanes: vcas, vddf (Metal3, 1 um), s strap
NP = 5.8                                     # npn13G2 pitch, neighbours sharing the p+ ring
X0 = 10.0                                    # first npn column
Y_TIE = 0.0                                  # vss tie strip of the resistor band, on the ring
Y_R1, Y_RSA, Y_RSB = Y_TIE + 3.5, Y_TIE + 6.5, Y_TIE + 8.5   # resistor bodies' lower edges
Y_MOS = Y_TIE + 13.6                         # Activ bottom of the MOS band
Y_CH = Y_TIE + 20.9                          # first track centre
Y_F = Y_TIE + 33.2                           # row F centre
Y_T = Y_F + 8.4                              # row T centre
H = Y_T + 7.6

# ---- CD: one cmim 75 x 40 um over the devices (xschem/bias.sch: CD, 4.5 pF, sized from its pole) ---
XM, YM, WM, LM = 6.0, 4.0, 75.0, 40.0        # MIM's lower left corner and size (w along x, l along y)
d.dev("cmim", XM, YM, w=f"{WM}u", l=f"{LM}u")
Y_CAS = YM + LM / 2                          # the top plate led left to the vcas lane, mid-height
d.box("TM1", XV_CAS - 0.82, Y_CAS - 1.0, XM + 2.0, Y_CAS + 1.0)
via("vcas", XV_CAS, Y_CAS, "M3", "TM1")
# the bottom plate (Metal5, 0.6 um around the MIM) down to the bottom of the ring: four stacks
d.box("M5", XM + 4.0, -1.5, XM + WM - 4.0, YM)
for k in range(4):
    via("vss", XM + 8.0 + 19.0 * k, -1.0, "M1", "M5", 2, 1)

# ---- resistor band ---------------------------------------------------------------------------------
d.ptap(-0.1, Y_TIE, W + 0.1, Y_TIE + 2.0)                 # vss tie strip, joined to both sides of the ring
put("M1", "vss", -0.1, Y_TIE, W + 0.1, Y_TIE + 2.0, draw=False)
label_vss = (20.0, Y_TIE + 1.0)


def res_h(kind, x_right, y0, w, l, nets):
    """A resistor lying along x, its body from x_right - l to x_right, y0..y0+w; nets (left, right).
    Returns the heads' x centres (left, right)."""
    d.dev(kind, x_right, y0, rot=90, w=f"{w}u", l=f"{l}u", b=0)
    xl, xr = x_right - l - 0.28, x_right + 0.28
    for xc, net in ((xl, nets[0]), (xr, nets[1])):
        put("M1", net, xc - 0.15, y0 + 0.02, xc + 0.15, y0 + w - 0.02, draw=False)
    return xl, xr


# R1 (rppd w=2 l=120): vss at the left end, e at the right end
r1l, r1r = res_h("rppd", 124.9, Y_R1, 2.0, 120.0, ("vss", "e"))
put("M1", "vss", r1l - 0.5, Y_TIE + 1.5, r1l + 0.15, Y_R1 + 1.0)
# RSa, RSb (rhigh w=1 l=100 each, in series through rsm at the right end): vddf at RSa's left end,
# s at RSb's left end
rsal, rsar = res_h("rhigh", 105.0, Y_RSA, 1.0, 100.0, ("vddf", "rsm"))
rsbl, rsbr = res_h("rhigh", 105.0, Y_RSB, 1.0, 100.0, ("s", "rsm"))
put("M1", "rsm", rsar - 0.15, Y_RSA + 0.1, rsar + 0.15, Y_RSB + 0.9)
put("M1", "vddf", XV_DD - 0.35, Y_RSA + 0.2, rsal + 0.15, Y_RSA + 0.8)
via("vddf", XV_DD, Y_RSA + 0.5, "M1", "M3", 2, 1, 0)
put("M1", "s", rsbl - 0.15, Y_RSB + 0.2, X_S + 0.35, Y_RSB + 0.8)
# RB (rppd w=1 l=12.5) upright under the vcas lane: vss at the bottom, vcas at the top
d.dev("rppd", XV_CAS - 0.5, Y_R1, w="1u", l="12.5u", b=0)
put("M1", "vss", XV_CAS - 0.48, Y_TIE + 1.5, XV_CAS + 0.48, Y_R1 - 0.13)
put("M1", "vcas", XV_CAS - 0.48, Y_R1 + 12.63, XV_CAS + 0.48, Y_R1 + 12.93, draw=False)
mark("rb_vss_m1", "M1", XV_CAS, Y_TIE + 2.3, ires("rb"))
via("vcas", XV_CAS, Y_R1 + 12.78, "M1", "M3", 2, 1, 1, "rb_vcas", ires("rb"))

# ---- MOS band --------------------------------------------------------------------------------------
FP = 1.38                                    # finger pitch of the hv PCells (l = 1 um)


def gate_bar(net, x0, y0, ng, wf):
    """GatPoly above the Activ joining the gates, contacts, and a Metal1 bar over them."""
    aw = ng * FP + 0.3
    d.box("GatPoly", x0 + 0.34, y0 + wf + 0.18, x0 + aw - 0.34, y0 + wf + 0.7)
    for k in range(ng):
        d.box("Cont", x0 + 0.76 + k * FP, y0 + wf + 0.40, x0 + 0.92 + k * FP, y0 + wf + 0.56)
    put("M1", net, x0 + 0.34, y0 + wf + 0.34, x0 + aw - 0.34, y0 + wf + 0.62)


def mos(kind, x0, y0, ng, wf, g, dnet, snet, drains="bar", sbar=True):
    """One hv PCell at (x0, y0) (Activ lower left); sources (even strips) down to a Metal1 bar at
    y0-0.9..y0-0.3 (or to the caller's bar), drains (odd strips) on a Metal2 bar at mid-height,
    or up into the gate bar (drains="gate": a diode). Returns the Activ's width."""
    d.dev(kind, x0, y0, w=f"{ng * wf}u", l="1u", ng=ng)
    aw = ng * FP + 0.3
    gate_bar(g, x0, y0, ng, wf)
    for k in range(ng + 1):
        xs = x0 + 0.15 + k * FP
        net = snet if k % 2 == 0 else dnet
        put("M1", net, xs - 0.08, y0, xs + 0.08, y0 + wf, draw=False)
        if k % 2 == 0:
            put("M1", net, xs - 0.08, y0 - 0.3, xs + 0.08, y0)
        elif drains == "gate":
            put("M1", net, xs - 0.08, y0 + wf, xs + 0.08, y0 + wf + 0.34)
        else:
            via(net, xs, y0 + wf / 2, "M1", "M2")
    if sbar:
        put("M1", snet, x0, y0 - 0.9, x0 + aw, y0 - 0.3)
    if drains == "bar":
        put("M2", dnet, x0, y0 + wf / 2 - 0.25, x0 + aw, y0 + wf / 2 + 0.25)
    return aw


# hv PMOS: MPA, MPB, MPF as one 40-finger row of 20 two-finger units, ABFF five times, each drain
# strip on its device's Metal2 bar (A at 1.0, B at 2.5, F at 4.0 um); MPV (the reference unit) beside.
PAT = "ABFF" * 5
XP = 7.0
NGP = 2 * len(PAT)
AWP = NGP * FP + 0.3
ybar = {"A": 1.0, "B": 2.5, "F": 4.0}
dnet = {"A": "pg", "B": "rtap", "F": "vb"}
d.dev("pmosHV", XP, Y_MOS, w=f"{5 * NGP}u", l="1u", ng=NGP)
gate_bar("pg", XP, Y_MOS, NGP, 5.0)
for k in range(NGP + 1):
    xs = XP + 0.15 + k * FP
    if k % 2 == 0:
        put("M1", "vddf", xs - 0.08, Y_MOS, xs + 0.08, Y_MOS + 5.0, draw=False)
        put("M1", "vddf", xs - 0.08, Y_MOS - 0.3, xs + 0.08, Y_MOS)
    else:
        t = PAT[(k - 1) // 2]
        put("M1", dnet[t], xs - 0.08, Y_MOS, xs + 0.08, Y_MOS + 5.0, draw=False)
        via(dnet[t], xs, Y_MOS + ybar[t], "M1", "M2")
for t in "ABF":
    put("M2", dnet[t], XP, Y_MOS + ybar[t] - 0.25, XP + AWP, Y_MOS + ybar[t] + 0.25)
XPV = XP + AWP + 2.0
mos("pmosHV", XPV, Y_MOS, 2, 5.0, "vbp", "vbp", "vddf", drains="gate", sbar=False)
XPE = XPV + 2 * FP + 0.3                     # right end of the PMOS Activ
mark("mpv_d_m1", "M1", XPV + 0.15 + FP, Y_MOS + 5.17, ids("mpv"))
# n+ tap and the vddf bar under the sources, one NWell and ThickGateOx around all of it (0.62 um)
d.ntap(XP, Y_MOS - 1.5, XPE, Y_MOS - 0.9)
put("M1", "vddf", XV_DD - 0.35, Y_MOS - 2.3, XPE, Y_MOS - 0.3)
for lay in ("NWell", "TGO"):
    d.box(lay, XP - 0.62, Y_MOS - 2.2, XPE + 0.62, Y_MOS + 6.3)
via("vddf", XV_DD, Y_MOS - 1.3, "M1", "M3", 2, 2, 0, "pmos_vddf", "+".join(ids(m) for m in ("mpa", "mpb", "mpv", "mpf")))
mark("pmos_vddf_m1", "M1", XV_DD + 2.0, Y_MOS - 1.3, "+".join(ids(m) for m in ("mpa", "mpb", "mpv", "mpf")))

# hv NMOS over a substrate tie that runs into the right side of the ring
XN = {"m1": 74.0, "mca": 79.0, "mcv": 87.0, "mso": 100.5, "ms": 105.5}
mos("nmosHV", XN["m1"], Y_MOS, 2, 5.0, "rset", "pg", "e")
mos("nmosHV", XN["mca"], Y_MOS, 4, 5.0, "rtap", "rtap", "ca", drains="gate")
mos("nmosHV", XN["mcv"], Y_MOS, 8, 5.0, "rset", "vbp", "cv")
mos("nmosHV", XN["mso"], Y_MOS, 1, 2.0, "rset", "s", "vss")
mos("nmosHV", XN["ms"], Y_MOS, 1, 2.0, "s", "pg", "vss")
d.box("TGO", XN["m1"] - 0.5, Y_MOS - 0.6, XN["ms"] + 1.68 + 0.5, Y_MOS + 6.1)
d.ptap(XN["m1"] - 1.0, Y_MOS - 2.7, W + 0.1, Y_MOS - 1.5)
put("M1", "vss", XN["m1"] - 1.0, Y_MOS - 2.7, W + 0.1, Y_MOS - 1.5, draw=False)
for m in ("mso", "ms"):                      # their sources straight down to the tie
    put("M1", "vss", XN[m], Y_MOS - 1.6, XN[m] + 0.6, Y_MOS - 0.3)
mark("mcv_s_m1", "M1", XN["mcv"] + 3.0, Y_MOS - 0.6, ids("mcv"))
mark("mcv_d_m2", "M2", XN["mcv"] + 5.0, Y_MOS + 2.5, ids("mcv"))
mark("mpf_d_m2", "M2", XP + 4.0, Y_MOS + ybar["F"], ids("mpf"))
mark("mpb_d_m2", "M2", XP + 4.0, Y_MOS + ybar["B"], ids("mpb"))
mark("mca_s_m1", "M1", XN["mca"] + 1.5, Y_MOS - 0.6, ids("mca"))

# ---- channel: one track a net ------------------------------------------------------------------------
for i, net in enumerate(("s", "rset", "pg", "rtap", "vbp", "ca", "cv", "e", "vb")):
    track[net] = [Y_CH + 1.1 * i, 1e9, -1e9, 0.6]

# straps from the MOS band up (x of each chosen clear of the straps from row F down)
yg = Y_MOS + 5.48                             # gate bars (5 um fingers)
strap("pg", XP + 1.0, yg, "M1", ext=1)
strap("pg", XP + 2.0, Y_MOS + ybar["A"], "M2")
strap("rtap", XP + 3.0, Y_MOS + ybar["B"], "M2", name="mpb_d", expr=ids("mpb"))
strap("vb", XP + 5.0, Y_MOS + ybar["F"], "M2", name="mpf_d", expr=ids("mpf"))
strap("vbp", XPV + 1.5, yg, "M1", ext=1, name="mpv_g", expr=ids("mpv"))
strap("rset", XN["m1"] + 0.7, yg, "M1", ext=1)
strap("e", XN["m1"] + 1.5, Y_MOS - 0.6, "M1", ext=-1)
strap("pg", XN["m1"] + 2.4, Y_MOS + 2.5, "M2")
strap("rtap", XN["mca"] + 1.0, yg, "M1", ext=1, name="mca_g", expr=ids("mca"))
strap("ca", XN["mca"] + 4.0, Y_MOS - 0.6, "M1", ext=-1, name="mca_s", expr=ids("mca"))
strap("rset", XN["mcv"] + 1.0, yg, "M1", ext=1)
strap("vbp", XN["mcv"] + 5.0, Y_MOS + 2.5, "M2", name="mcv_d", expr=ids("mcv"))
strap("cv", XN["mcv"] + 9.0, Y_MOS - 0.6, "M1", ext=-1, name="mcv_s", expr=ids("mcv"))
yg2 = Y_MOS + 2.48                            # gate bars (2 um fingers)
strap("rset", XN["mso"] + 0.5, yg2, "M1", ext=1)
strap("s", XN["mso"] + 1.3, Y_MOS + 1.0, "M2")
strap("s", XN["ms"] + 0.5, yg2, "M1", ext=1)
strap("pg", XN["ms"] + 1.3, Y_MOS + 1.0, "M2")
strap("e", r1r, Y_R1 + 1.0, "M1", ext=1)
strap("s", X_S, Y_RSB + 0.5, "M1", ext=1)

# ---- row F: QF1-8 | QD1a-QD3b | QV1 QA QV2 --------------------------------------------------------
ROWF = ["qf%d" % k for k in range(1, 9)] + ["qd1a", "qd1b", "qd2a", "qd2b", "qd3a", "qd3b", "qv1", "qa", "qv2"]
xq = {q: X0 + k * NP for k, q in enumerate(ROWF)}


def npn(q, x, y, c, b, e):
    """npn13G2 at (x, y) with its terminal shapes kept for the short check."""
    d.dev("npn13G2", x, y, Nx=1)
    put("M1", c, x - 0.925, y + 1.01, x + 0.925, y + 1.25, draw=False)
    put("M1", b, x - 0.975, y - 1.26, x + 0.975, y - 1.02, draw=False)
    put("M1", e, x - 0.35, y - 0.785, x + 0.35, y + 0.77, draw=False)
    put("M2", e, x - 0.925, y - 0.785, x + 0.925, y + 0.77, draw=False)


def diode_strap(net, x, y):
    """Base to collector of a diode-connected npn, on Metal1 beside its left edge."""
    put("M1", net, x - 1.5, y - 1.26, x - 0.7, y + 1.25)


nets_f = {}
for k in range(1, 9):
    nets_f["qf%d" % k] = ("k", "vb", "vfe")
for lvl, (top, bot) in enumerate((("vb", "n1"), ("n1", "n2"), ("n2", "vss")), 1):
    for s in "ab":
        nets_f[f"qd{lvl}{s}"] = (top, top, bot)
nets_f.update(qv1=("cv", "e", "vss"), qa=("ca", "e", "vss"), qv2=("cv", "e", "vss"))
for q in ROWF:
    npn(q, xq[q], Y_F, *nets_f[q])
    if q.startswith("qd"):
        diode_strap(nets_f[q][0], xq[q], Y_F)

# QF collectors: a Metal1 plate up from their collector strips, 2 x 2 Via1 a column into the k plate
xf1, xf8 = xq["qf1"], xq["qf8"]
put("M1", "k", xf1 - 0.925, Y_F + 1.01, xf8 + 0.925, Y_F + 6.6)
for k in range(1, 9):
    q = "qf%d" % k
    via("k", xq[q], Y_F + 4.2, "M1", "M2", 2, 2, 0, q + "_c", ic(q))
    mark(q + "_c_m1", "M1", xq[q], Y_F + 2.0, ic(q))
# QF emitters: one Metal2 bar through their emitter pads (and over their base strips), out to vfe
put("M2", "vfe", XV_DD + 2.1, Y_F - 2.6, xf8 + 0.925, Y_F + 0.77)
d.label("M2", "vfe", XV_DD + 2.5, Y_F - 1.0)
qf_all = "+".join(ie("qf%d" % k) for k in range(1, 9))
mark("vfe_m2", "M2", XV_DD + 3.0, Y_F - 1.0, qf_all)
# vb: the base strips of QF1-8 and QD1a/b on one Metal1 bar; the chain's feed from MPF at QD1's gap
put("M1", "vb", xf1 - 0.975, Y_F - 1.26, xq["qd1b"] + 0.975, Y_F - 1.02)
xvb = xq["qd1a"] + 2.9
strap("vb", xvb, Y_F - 1.14, "M1", ext=-1, name="vb", expr=ids("mpf"))
mark("vb_m1", "M1", xvb - 1.5, Y_F - 1.14, ids("mpf"))
# the chain: each pair's emitter bar (Metal2) to the next pair's diode strap (Via1, Metal1 link)
for lvl, (net, nxt) in enumerate((("n1", "qd2a"), ("n2", "qd3a")), 1):
    xa, xb = xq[f"qd{lvl}a"], xq[f"qd{lvl}b"]
    pair = ie(f"qd{lvl}a") + "+" + ie(f"qd{lvl}b")
    put("M2", net, xa - 0.925, Y_F - 0.785, xb + 2.9, Y_F + 0.77)
    via(net, xb + 2.6, Y_F, "M1", "M2", 1, 1, 0, net + "_link", pair)
    put("M1", net, xb + 2.3, Y_F - 0.3, xq[nxt] - 0.7, Y_F + 0.3)
    mark(net + "_m2", "M2", xb + 1.8, Y_F, pair)
    mark(net + "_m1", "M1", xb + 3.6, Y_F, pair)
for lvl in (2, 3):                           # the pair's base strips joined (its second diode)
    n = nets_f[f"qd{lvl}a"][0]
    put("M1", n, xq[f"qd{lvl}a"] - 0.975, Y_F - 1.26, xq[f"qd{lvl}b"] + 0.975, Y_F - 1.02)
# vss: QD3a/b, QV1, QA, QV2 emitters on one Metal2 bar out to the right side of the ring
vss_e = "+".join(ie(q) for q in ("qd3a", "qd3b", "qv1", "qa", "qv2"))
put("M2", "vss", xq["qd3a"] - 0.925, Y_F - 0.785, W + 1.4, Y_F + 0.77)
via("vss", W + 1.0, Y_F, "M1", "M2", 2, 2, 0, "vss_e", vss_e)
mark("vss_e_m2", "M2", W - 2.0, Y_F, vss_e)
# the reference's copies: bases on one Metal1 bar (e); collectors down to ca and cv
put("M1", "e", xq["qv1"] - 0.975, Y_F - 1.26, xq["qv2"] + 0.975, Y_F - 1.02)
strap("e", xq["qa"] - 0.55, Y_F - 1.14, "M1", ext=-1)
for q, net in (("qv1", "cv"), ("qa", "ca"), ("qv2", "cv")):
    strap(net, xq[q] + 0.55, Y_F + 1.13, "M1", ext=1, name=q + "_c", expr=ic(q))
mark("cv_m2", "M2", xq["qv1"] + 1.6, track["cv"][0], ic("qv1") + "+" + ic("qv2"))
mark("vbp_m2", "M2", XN["mcv"] + 3.0, track["vbp"][0], ids("mcv"))
mark("vb_track_m2", "M2", xvb - 1.0, track["vb"][0], ids("mpf"))
mark("rtap_m2", "M2", XN["mca"] + 0.3, track["rtap"][0], ids("mpb"))
mark("ca_m2", "M2", XN["mca"] + 4.8, track["ca"][0], ic("qa"))

# ---- row T: QT1-20 (diodes vddf to k) under the vddf plate; their emitters on the k plate ------------
xt = [X0 + k * NP for k in range(20)]
for k, x in enumerate(xt):
    npn("qt%d" % (k + 1), x, Y_T, "vddf", "vddf", "k")
    diode_strap("vddf", x, Y_T)
qt_all = "+".join(ie("qt%d" % k) for k in range(1, 21))
put("M1", "vddf", XV_DD - 0.35, Y_T + 1.01, xt[-1] + 1.5, Y_T + 7.0)
put("M2", "k", xt[0] - 0.925, Y_F + 2.0, xt[-1] + 0.925, Y_T + 0.77)
via("vddf", XV_DD, Y_T + 4.0, "M1", "M3", 2, 2, 0, "vddf_lane_top", "+".join(ids(m) for m in ("mpa", "mpb", "mpv", "mpf")))
vddf_all = qt_all + "+" + "+".join(ids(m) for m in ("mpa", "mpb", "mpv", "mpf")) + "+" + ires("rsa")
mark("vddf_m1", "M1", XV_DD + 3.0, Y_T + 4.0, vddf_all)
mark("k_m2", "M2", xf8 + 2.9, Y_T - 2.0, qt_all)
mark("k_m1", "M1", (xf1 + xf8) / 2 + 2.9, Y_F + 5.5, qt_all)

# ---- left lanes (Metal3): vcas from CD up to row F; vddf from the plate down to RSa ----------------
put("M3", "vcas", XV_CAS - 0.5, min(Y_CAS, Y_R1 + 12.78) - 0.5, XV_CAS + 0.5, Y_F + 1.0)
put("M3", "vddf", XV_DD - 0.5, Y_RSA + 0.2, XV_DD + 0.5, Y_T + 4.3)
mark("vcas_m3", "M3", XV_CAS, Y_F - 10.0, ires("rb"))
mark("vddf_lane_m3", "M3", XV_DD, Y_F, "+".join(ids(m) for m in ("mpa", "mpb", "mpv", "mpf")) + "+" + ires("rsa"))

# ---- tracks, ring, labels --------------------------------------------------------------------------
for net, (yt, x1, x2, h) in track.items():
    put("M2", net, x1, yt - h / 2, x2, yt + h / 2)
X1, Y1, X2, Y2 = d.ring(0, 0, W, H, w=2.0)
put("M1", "vss", X1, Y1, X2, 0)
put("M1", "vss", X1, H, X2, Y2)
put("M1", "vss", X1, Y1, 0, Y2)
put("M1", "vss", W, Y1, X2, Y2)
d.label("M1", "vddf", XV_DD + 2.0, Y_T + 4.0)
d.label("M3", "vcas", XV_CAS, Y_F)
d.label("M1", "vss", *label_vss)
vss_ring = vss_e + "+" + ids("mso")
mark("vss_ring_m1", "M1", W + 1.0, (Y_MOS + Y_F) / 2, vss_ring)
mark("vss_tie_m1", "M1", label_vss[0] - 5.0, label_vss[1], vss_ring + "+" + ires("rb") + "+" + ires("r1"))
for net in ("vbp", "rtap", "rset"):
    d.label("M2", net, track[net][1] + 0.3, track[net][0])

# ---- the script's own check: no two nets' wires closer than the kit's spacing -------------------------
bad = nets.too_close()
if bad:
    raise SystemExit("bias.py: nets too close:\n  " + "\n  ".join(bad))

out = d.write(d.arg(globals(), "out", "build/gds/bias.gds"))
emlist = d.arg(globals(), "emlist")
if emlist:
    d.write_marks(emlist)
png = d.arg(globals(), "png")
if png:
    from kitdraw import picture
    picture(out, png)
