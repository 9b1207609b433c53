# pd_dummy: the replica input's stand-in for the photodiode and its pad (xschem/pd_dummy.sch),
# drawn from the kit's cmim PCell with this script's own straight wires (architecture, 9.1).
#   klayout -b -r layout/pd_dummy.py -rd out=build/gds/pd_dummy.gds     (make gds)
# Floorplan, left to right: the inr entry (Metal2, its via stack up to TopMetal1) and the pdk
# tab (Metal5); CD (0.8 pF, inr-pdk); CPAD (0.3 pF, inr-vss), bottoms aligned; one substrate
# tie (vss, Metal1) along the bottom edge, under CPAD's vss tab.
# Plates: the PCell's top plate is TopMetal1 over Vmim (PLUS), its bottom plate Metal5 (MINUS);
# LVS takes the top plate first, which is the schematic's first pin (inr) on both, so inr is
# all TopMetal1 above the two bottom plates (pdk, vss) and sees almost no wiring to substrate:
# one TopMetal1 bridge across the 0.6 um gap between the bottom plates, one tab out to the via
# stack, and 1.5 um of Metal2 to the block's edge. inr enters on Metal2, as in reaches the pad.
# Current density: the block is two capacitors and carries no DC current, so it has no em marks.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kitdraw import Drawing  # noqa: E402

d = Drawing("pd_dummy")

# CD: inr-pdk, 21.5 x 24.7 um (schematic). The PCell's MIM is (0, 0)..(w, l), its Metal5 plate
# 0.6 um larger on every side (Mim.c), its TopMetal1 plate 0.04-0.45 um inside the MIM.
CD_W, CD_L = 21.5, 24.7
d.dev("cmim", 0, 0, w=f"{CD_W}u", l=f"{CD_L}u")
# CPAD: inr-vss, 13.5 x 14.7 um; its Metal5 plate 0.6 um from CD's (M5.f: both plates are over
# 10 um wide and face each other over 15.9 um), MIMs 1.8 um apart (Mim.b 0.6).
XP, PAD_W, PAD_L = CD_W + 1.8, 13.5, 14.7
d.dev("cmim", XP, 0, w=f"{PAD_W}u", l=f"{PAD_L}u")

# inr: the two top plates joined by a TopMetal1 bridge (2 um, TM1.a 1.64) over the gap
YB = 6.0
d.box("TM1", CD_W - 1.0, YB - 1.0, XP + 1.0, YB + 1.0)
# a TopMetal1 tab from CD's top plate out past its bottom plate to a via stack down to Metal2
# (its Metal5 pad 1.5 um from the bottom plate, its TopVia1 2 um from the MIM)
XE, YI = -2.4, CD_L / 2
d.box("TM1", XE - 0.82, YI - 1.0, 1.0, YI + 1.0)
d.via(XE, YI, "M2", "TM1")
for m in ("M3", "M4"):       # the stack's own Metal3 and Metal4 pads are under M3.d/M4.d's 0.144 um2
    d.box(m, XE - 0.3, YI - 0.3, XE + 0.3, YI + 0.3)
X0 = XE - 1.2                # the block's left edge
d.box("M2", X0, YI - 0.3, XE + 0.3, YI + 0.3)
d.label("M2", "inr", X0 + 0.3, YI)

# pdk: a Metal5 tab on CD's bottom plate, out to the left edge, for the level above to land on
d.box("M5", X0, -0.6, 0.0, 1.4)
d.label("M5", "pdk", X0 + 0.5, 0.4)

# vss: a substrate tie along the bottom edge (Metal1), CPAD's bottom plate down to it by a tab
# and one 2 x 2 via stack Metal1-Metal5
XR = XP + PAD_W + 0.6        # the block's right edge (CPAD's Metal5 plate)
YT = -2.8                    # the tie's bottom edge, 1 um below the plates
d.ptap(X0, YT, XR, YT + 1.2)
XV = XP + PAD_W / 2
d.box("M5", XV - 1.5, YT + 0.2, XV + 1.5, 0.0)
d.via(XV, YT + 0.6, "M1", "M5", 2, 2)
d.label("M1", "vss", X0 + 0.6, YT + 0.6)

d.write(d.arg(globals(), "out", "build/gds/pd_dummy.gds"))
