# tia: the one-channel Riglume IP drawn as one top cell (architecture, section 11): the four drawn
# leaves placed from their own GDS files, and the nets between them as this script's own straight
# wires; no router. Ports vdd vss in pdk outp outn, as spice/tia.spice.
#   klayout -b -r layout/tia.py -rd out=build/gds/tia.gds          (make gds, after the leaves)
#   ... -rd png=doc/plots/tia.png                                    (make layout-plot)
#   ... -rd emlist=FILE                                              (make em: the em marks)
# Floorplan, bottom to top, every block centred on one vertical axis (x = 0):
#   supply_filter (vdd on its bottom edge, the IP's supply pin; vddf, vss, pdk, ftap, fset on its
#     top edge);
#   channel A: vddf (Metal3) out to the left lane, vss (Metal4: the star point, over the filter's
#     vss exit), pdk (Metal5) out to both side lanes;
#   bias;
#   channel B: the vddf sheet (Metal3) between the bias's vddf plate and the core's vddf bar, and
#     the vcas strap (TopMetal1) from the bias's CD plate to the core's vcas spine;
#   tia_core, turned over (R_f row and inputs at the top), with pd_dummy on the right at inr's height
#   and the in pin on the left at the mirrored place.
# Side lanes: left, vddf (Metal3) and the core's vss (Metal4); right, vbp (Metal3); both sides,
# pdk (Metal5), mirrored.
# Every strap and via array that carries a supply current is sized for the worst corner with 100 uA
# of light (review R20) and carries an em mark (riglume/em.py) naming the em bench's figure.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kitdraw import LAYERS, METALS, Drawing, picture  # noqa: E402
import pya  # noqa: E402

GDS = Drawing.arg(globals(), "gds", "build/gds")
d = Drawing("tia")
box, label, via, em = d.box, d.label, d.via, d.em


def leaf(name):
    return os.path.join(GDS, name + ".gds")


def hbar(metal, x1, x2, y, w):
    """A horizontal strap of width w centred on y."""
    box(metal, x1, y - w / 2, x2, y + w / 2)


def vbar(metal, x, y1, y2, w):
    """A vertical strap of width w centred on x."""
    box(metal, x - w / 2, y1, x + w / 2, y2)


def via_pads(x, y, lo, hi):
    """A one-cut via stack with its inner metals' pads grown to 0.4 x 0.5 um (M2.d..M5.d: 0.144 um2)."""
    via(x, y, lo, hi)
    for m in METALS[METALS.index(lo) + 1:METALS.index(hi)]:
        box(m, x - 0.2, y - 0.25, x + 0.2, y + 0.25)


def join(lo, hi, x, y, cols=1, rows=1):
    """A via array from metal lo up to metal hi (nothing when they are the same)."""
    if METALS.index(lo) > METALS.index(hi):
        lo, hi = hi, lo
    if lo != hi:
        via(x, y, lo, hi, cols, rows)


# ---- the leaves ---------------------------------------------------------------------------------
# The filter, its top edge at y = 0.
probe = Drawing("probe")
f0 = probe.place(leaf("supply_filter"), 0, 0)
FIL = d.place(leaf("supply_filter"), -f0.bbox.center().x, -f0.bbox.top)
YA = 16.0                                     # channel A: y = 0 to 16
b0 = probe.place(leaf("bias"), 0, 0)
BIAS = d.place(leaf("bias"), -b0.bbox.center().x, YA - b0.bbox.bottom)
HB = 14.0                                     # channel B, between the bias and the core
c0 = probe.place(leaf("tia_core"), 0, 0)
YC = BIAS.bbox.top + HB + c0.bbox.top         # the core turned over: core y -> YC - y
CORE = d.place(leaf("tia_core"), 0, YC, flip=True)

# pd_dummy on the right at inr's height, its inr pin facing the core's inr end; the in pin at the
# mirrored place on the left. Both wires Metal2, the same length, with nothing else beside them.
_, xin_end, yin = CORE.port("in")
_, xinr_end, yinr = CORE.port("inr")
DUMMY_GAP = 24.0                              # from the core's ring to the dummy's inr pin
x_pin = CORE.bbox.right + DUMMY_GAP
p0 = probe.place(leaf("pd_dummy"), 0, 0)
_, px, py = p0.port("inr")
DUM = d.place(leaf("pd_dummy"), x_pin - px, yinr - py)

# ---- in and inr ---------------------------------------------------------------------------------
# The core's in track ends at x = -42.35 (label), inr's at +42.35; each continues outward on
# Metal2, 0.6 um, over the core's ring, past the clamp's vr lane and the col lane (Metal3
# crossings of 0.6 x 0.3 and 0.6 x 1.6 um; mirrored), to the dummy's inr pin on the right and to
# the in pin on the left, at the same distance from the axis.
W_IN = 0.6
hbar("M2", xinr_end - 0.3, DUM.port("inr")[1] + 0.3, yinr, W_IN)
hbar("M2", -x_pin - 0.3, xin_end + 0.3, yin, W_IN)
label("M2", "in", -x_pin, yin)

# ---- the feedback loops: fb to in, fbr to inr (R28) -----------------------------------------------
# fb (+9 um) and fbr (-9 um) are the bottom heads of R_f's last segments (core's R_f row, SRRSRSSR);
# each rises on Metal3 straight over its own segment to its input track (in at y_in, inr at
# y_inr), mirror images about the axis; nothing else runs beside them. fbr's strap crosses the in
# track (a 0.3 x 0.6 um Metal3-Metal2 crossing) to reach inr.
for net, inp in (("fb", "in"), ("fbr", "inr")):
    _, x, y = CORE.port(net)
    _, _, yt = CORE.port(inp)
    via_pads(x, y, "M1", "M3")
    vbar("M3", x, min(y, yt) - 0.3, max(y, yt) + 0.3, 0.3)
    via(x, yt, "M2", "M3")

# ---- the filter's exits: each port's strap where it meets the filter's top edge --------------------

def exit_span(placed, gds, net, depth=1.0):
    """The x extent (macro coordinates) of the strap under port NET's label, within DEPTH um below
    the block's edge, read from the leaf's GDS (its metal flattened)."""
    metal, x, y = placed.port(net)
    ly = pya.Layout()
    ly.read(gds)
    top = ly.top_cell()
    ox = placed.bbox.left - top.dbbox().left          # the leaf is placed unturned
    oy = placed.bbox.top - top.dbbox().top
    lay, dt = LAYERS[metal]
    region = pya.Region(top.begin_shapes_rec(ly.find_layer(lay, dt))).merged()
    band = pya.Region(pya.DBox(x - ox - 30, y - oy - depth, x - ox + 30, y - oy).to_itype(ly.dbu))
    for poly in (region & band).each():
        b = poly.bbox().to_dtype(ly.dbu)
        if b.left <= x - ox <= b.right:
            return b.left + ox, b.right + ox
    raise ValueError(f"supply_filter: no {metal} under port {net} at its edge")


FILTER_GDS = leaf("supply_filter")
Y_EDGE = FIL.bbox.top                          # = 0

# ---- vddf -----------------------------------------------------------------------------------------
# The filter's vddf strap (Metal2) is carried up out of its top edge and meets channel A's vddf strap
# (Metal3) through a via array; channel A runs it left to the left lane, the lane up to channel B,
# and channel B is one Metal3 sheet over the bias's vddf plate (Metal1, its top band) and the core's
# vddf bar (Metal2), with via arrays all along both, so that each leaf's own bar carries no more
# than it did alone.
W_VDDF = 8.0                                  # Metal3: 16 mA at 2 mA/um
XL_VDDF = BIAS.bbox.left - 16.0               # left lane's centre (the vcas stack is between it and the bias)
m = FIL.port("vddf")[0]
vx1, vx2 = exit_span(FIL, FILTER_GDS, "vddf")
YA_VDDF = 6.0                                 # channel A's vddf strap centre
box(m, vx1, Y_EDGE - 0.5, vx2, YA_VDDF)
via((vx1 + vx2) / 2, YA_VDDF - 1.0, m, "M3", int((vx2 - vx1 - 0.6) / 0.5), 6)
hbar("M3", XL_VDDF - W_VDDF / 2, vx2, YA_VDDF, W_VDDF)
yb_plate = BIAS.port("vddf")[2]               # the bias's vddf plate (Metal1, 6 um band): its label's line
y_cbar = CORE.port("vddf")[2]                 # the core's vddf bar (Metal2, 3 um)
YB1, YB2 = yb_plate - 2.0, y_cbar + 1.2
vbar("M3", XL_VDDF, YA_VDDF - W_VDDF / 2, YB2, W_VDDF)
X_SHEET2 = 56.0                               # the core's bar ends at +-57.6
box("M3", XL_VDDF - W_VDDF / 2, YB1, X_SHEET2, YB2)
# via arrays: onto the bias plate (Metal1 -> Metal3) and the core bar (Metal2 -> Metal3)
for k in range(12):
    x = BIAS.bbox.left + 12.0 + k * 9.5
    via(x, yb_plate, "M1", "M3", 4, 4)
for k in range(11):
    x = -52.0 + k * 10.4
    via(x, y_cbar, "M2", "M3", 6, 3)
em("top.vddf_a.m3", "M3", (XL_VDDF + vx1) / 2, YA_VDDF, "top_vddf")
em("top.vddf_lane.m3", "M3", XL_VDDF, (YA_VDDF + YB1) / 2, "top_vddf")
em("top.vddf_exit.v2", "V2", (vx1 + vx2) / 2, YA_VDDF - 1.0, "top_vddf")
em("top.vddf_core.v2", "V2", -52.0, y_cbar, "core_vddf")     # one of the 11 arrays, given the whole
em("top.vddf_bias.v1", "V1", BIAS.bbox.left + 12.0, yb_plate, "bias_vddf_m1")   # one of the 12, likewise

# ---- vcas: the bias's follower to the core's spine (S8) ----------------------------------------
# vfe, the followers' emitter bar (Metal2, 3.4 um, bias x = 5.4 to 51.5 um, under the CD plate's
# Metal5), is doubled by Metal3 (right of the bias's lanes) and Metal4 over its whole length,
# joined by eight 6 x 5 via stacks between the emitters; Metal2 and Metal4 carry it out left over
# the bias's lanes and ring to a Metal2-TopMetal1 stack of 8 x 14 cuts outside the ring; a
# TopMetal1 strap from there joins the CD plate (TopMetal1, vcas) at its left edge, and a 20 um
# TopMetal1 riser from the plate's top edge, on the axis, meets the core's vcas spine (vcas.t) at
# its middle, where the core's own pin bar is (S8: doc/em.md, by hand).
_, vfx, vfy = BIAS.port("vfe")               # the label, 0.1 um right of the bar's left end
xb0 = BIAS.bbox.left                          # the bias's outer ring edge (bias x = -2)
XB = xb0 + 2.0                                # bias x = 0
VF1, VF2 = vfy - 1.6, vfy + 1.77              # the bar's lower and upper edges
X_VST = xb0 - 4.5                             # the stack's centre
XE_STACKS = (7.0, 13.0, 18.8, 24.6, 30.4, 36.2, 42.0, 47.8)   # bias x: between the eight emitters
box("M2", X_VST - 3.0, vfy - 8.0, XB + 5.6, vfy + 5.0)
box("M3", XB + 4.2, VF1, XB + 51.5, VF2)
box("M4", X_VST - 3.0, vfy - 8.0, XB + 5.6, vfy + 5.0)
box("M4", XB + 4.0, VF1, XB + 51.5, VF2)
for xe in XE_STACKS:
    via(XB + xe, (VF1 + VF2) / 2, "M2", "M4", 6, 5)
# the stack: Metal2-Metal5 cuts from the kit's via_stack, TopVia1 drawn here (the kit's stack puts
# one TopVia1 cut on a pad of any size): 6 x 10 cuts of 0.42 um at 0.84 um pitch, in a Metal5 pad
# 6 x 9 um with 0.5 um round them and TopMetal1 0.42 um round (TV1.d)
Y_VST = vfy - 1.5
via(X_VST, Y_VST, "M2", "M5", 8, 14)
box("M5", X_VST - 3.0, Y_VST - 4.5, X_VST + 3.0, Y_VST + 4.5)
for i in range(6):
    for j in range(10):
        cx, cy = X_VST - 2.1 + i * 0.84, Y_VST - 3.78 + j * 0.84
        box("TV1", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)
box("TM1", X_VST - 3.0, vfy - 10.0, xb0 + 4.0, vfy + 3.0)   # over the CD plate's lead (bias y 23-25)
Y_PLATE_TOP = BIAS.bbox.bottom + 2.0 + 43.53  # the CD plate's top edge (layout/bias.py)
box("TM1", -10.0, Y_PLATE_TOP - 4.0, 10.0, YC - 61.5)
em("top.vfe_m2", "M2", X_VST + 4.0, vfy + 3.0, "bias_vfe_m2")
em("top.vfe_m4", "M4", X_VST + 4.0, vfy - 6.0, "bias_vfe_m2")
for cut in ("V2", "V3", "V4", "TV1"):
    em(f"top.vcas_stack.{cut.lower()}", cut, X_VST, Y_VST, "bias_vfe_m2")
em("top.vcas_riser.tm1", "TM1", 0.0, (Y_PLATE_TOP + YC - 61.5) / 2, "bias_vfe_m2")

# ---- vbp: from the bias's vbp track out to the right, up the right lane, into the core's gate bar
# on Metal4 (it never runs beside or across vddf) ---------------------------------------------------
_, vbx, vby = BIAS.port("vbp")               # the track's left end; it runs right to +26.9 um
X_VBP = BIAS.bbox.right + 4.0
box("M2", vbx + 26.0, vby - 0.3, X_VBP + 0.3, vby + 0.3)
via(X_VBP, vby, "M2", "M3")
_, cbx, cby = CORE.port("vbp")                # the core's gate bar (Metal1) runs to x = +-56.7
vbar("M3", X_VBP, vby - 0.3, cby + 0.3, 0.6)
via(X_VBP, cby, "M3", "M4")
hbar("M4", 53.0 - 0.3, X_VBP + 0.3, cby, 0.6)
via_pads(53.0, cby, "M1", "M4")

# ---- vss: one star point, over the filter's vss plane (Metal5) right of its port channel ---------
# Three branches leave it on Metal5: straight up to the bias's CD bottom plate (Metal5, vss, which
# its own stacks join to its ring); left along channel A and up the left lane to the core's Metal4
# vss bar; right along channel A and up the right lane to the dummy's CPAD bottom plate (Metal5,
# vss, joined to its substrate strip).
m, sx, sy = FIL.port("vss")
SX1, SX2 = 6.0, 18.0                          # the star's Metal5 column (the filter's port channel ends at +5)
Y_STAR = 4.0                                  # channel A's vss strap centre (Metal5, 6 um: 12 mA)
box("M5", SX1, Y_EDGE - 0.5, SX2, BIAS.bbox.bottom + 1.0)
via((SX1 + SX2) / 2, BIAS.bbox.bottom + 1.0, "M1", "M5", 10, 2)   # and onto the bias's ring (Metal1)
XL_VSS = XL_VDDF - W_VDDF / 2 - 6.0
_, cvx, cvy = CORE.port("vss")                # the core's Metal4 vss bar, 5 um, at its left end
hbar("M5", XL_VSS - 4.0, SX1, Y_STAR, 6.0)
vbar("M5", XL_VSS, Y_STAR - 2.0, cvy + 2.5, 8.0)
via(XL_VSS, cvy, "M4", "M5", 10, 6)
hbar("M4", XL_VSS - 4.0, cvx + 2.0, cvy, 5.0)
X_DVSS = DUM.bbox.left + 3.6 + 30.0           # the dummy's CPAD plate (dummy x 22.7 to 37.4)
hbar("M5", SX2, X_DVSS + 1.0, Y_STAR, 2.0)
vbar("M5", X_DVSS, Y_STAR, DUM.bbox.bottom + 1.0, 2.0)
em("top.vss_star.m5", "M5", (SX1 + SX2) / 2, (Y_EDGE + BIAS.bbox.bottom) / 2, "top_vdd")
em("top.vss_a.m5", "M5", (XL_VSS + SX1) / 2, Y_STAR, "core_vss")
em("top.vss_lane.m5", "M5", XL_VSS, (Y_STAR + cvy) / 2, "core_vss")
em("top.vss_core.v4", "V4", XL_VSS, cvy, "core_vss")
em("top.vss_core.m4", "M4", (XL_VSS + cvx) / 2, cvy, "core_vss")

# ---- pdk: from the filter's exit (Metal4) along channel A both ways, mirrored: right to the lane
# that rises to the dummy's CD bottom plate (Metal5, pdk), left to the pdk pin (the photodiode's
# cathode) at the same distance ----------------------------------------------------------------------
m, kx, ky = FIL.port("pdk")
Y_PDK = 12.0
vbar(m, kx, Y_EDGE - 0.5, Y_PDK + 1.0, 1.0)
X_PDK = DUM.bbox.left + 3.6 + 10.0            # under the dummy's CD plate (dummy x -3.6 to 22.1)
hbar("M4", -X_PDK - 1.0, X_PDK + 1.0, Y_PDK, 2.0)
via(X_PDK, Y_PDK, "M4", "M5", 2, 2)
vbar("M5", X_PDK, Y_PDK - 1.0, DUM.bbox.bottom + 2.8, 2.0)
label("M4", "pdk", -X_PDK, Y_PDK)
em("top.pdk.m4", "M4", X_PDK / 2, Y_PDK, "top_pdk")
em("top.pdk.m5", "M5", X_PDK, (Y_PDK + DUM.bbox.bottom) / 2, "top_pdk")

# ---- the loops closed in the leaves: ftap to fset (the filter), rtap to rset (the bias) ------------
m1, tx, ty = FIL.port("ftap")
m2, ux, uy = FIL.port("fset")
for m, x in ((m1, tx), (m2, ux)):
    vbar(m, x, Y_EDGE - 0.5, Y_EDGE + 2.5, 1.0)
hbar(m1, min(tx, ux) - 0.5, max(tx, ux) + 0.5, Y_EDGE + 2.0, 1.0)
_, rtx, rty = BIAS.port("rtap")
_, rsx, rsy = BIAS.port("rset")
XJ = rsx + 3.2                               # clear of the bias's Metal3 straps at +1.2 and +5.2 um
via(XJ, rty, "M2", "M3")
via(XJ, rsy, "M2", "M3")
vbar("M3", XJ, min(rty, rsy), max(rty, rsy), 0.3)

# ---- the outputs, and the supply pin -------------------------------------------------------------
X_OUT = CORE.bbox.right + 6.0
for net, sgn in (("outn", -1), ("outp", 1)):
    _, ox, oy = CORE.port(net)
    hbar("M2", min(ox, sgn * X_OUT), max(ox, sgn * X_OUT), oy, 0.6)
    label("M2", net, sgn * X_OUT - sgn * 0.3, oy)
m, vx, vy = FIL.port("vdd")
label(m, "vdd", vx, vy)
label("M5", "vss", (SX1 + SX2) / 2, Y_STAR)

emlist = Drawing.arg(globals(), "emlist")
if emlist:
    with open(emlist, "w") as f:
        # the figures that the marks above name (vddf and vss bounded by the supply's whole current)
        f.write("top_vddf M3 abs(i(vsup))\ntop_vdd M4 abs(i(vsup))\ntop_pdk M5 abs(@ipd[dc])\n")

out = d.write(Drawing.arg(globals(), "out", "build/gds/tia.gds"))
png = Drawing.arg(globals(), "png")
if png:
    picture(out, png, 1000, 900)
