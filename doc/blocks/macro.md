# The macro: the product cell tia drawn as one top cell

The one-channel IP that a sensor team places is the cell tia (ports vdd vss in pdk outp outn,
as spice/tia.spice). layout/tia.py draws it (architecture, section 11; review R28, S7, S8): the
four drawn leaves placed from their own GDS files (layout/kitdraw.py's `place`, which copies a
leaf's hierarchy in and reads its port labels), and the nets between them as the script's own
straight wires, placed from those labels; no router. `make gds` draws the leaves, then the top
cell; signoff/macro.toml signs it off.

![The top cell tia, each block framed and named](../plots/tia.png)

(`make macro-plot`: riglume/macro_plot.py on build/gds/tia.gds.)

## Floorplan

450.4 x 390.8 um (176,020 um2 of outline, signoff's tia.area_um2), every block centred on one
vertical axis, bottom to top:

| band | what | why |
|---|---|---|
| supply_filter, 450.4 x 227.4 um | its vdd strap on the bottom edge is the IP's vdd pin; vddf, pdk, fset, ftap and vss leave on its top edge through a 10 um port channel on the axis | the filter sets the width; its exits meet channel A without crossing its capacitor tiles |
| channel A, 16 um | vddf (Metal3, 8 um) out to the left lane; the vss star (Metal5) over the filter's vss plane; pdk (Metal4) both ways, mirrored; ftap joined to fset (Metal4) | the nets that leave the filter |
| bias, 131.0 x 53.2 um | its CD bottom plate (Metal5, vss) on the star; its vddf plate (Metal1) under channel B; vfe at its left edge | the rails it makes (vcas, vbp) are short to the core |
| channel B, 14 um | the vddf sheet (Metal3) from the bias's vddf plate to the core's vddf bar; the vcas riser (TopMetal1, 20 um) on the axis | vddf enters both leaves along their whole bars |
| tia_core, turned over (R_f row and inputs at the top) | pd_dummy on its right at inr's height; the in pin on its left at the mirrored place | the inputs at the IP's top edge, away from the supply wiring |

Side lanes: left, vddf (Metal3, 8 um) and the core's vss (Metal5, 8 um, then Metal4 into the
core's vss bar); right, vbp (Metal3) and the dummy's pdk (Metal5) and vss (Metal5).

## The nets between the blocks

| net | as drawn | what it keeps (architecture, section 11) |
|---|---|---|
| fb to in, fbr to inr | a Metal3 strap from each R_f chain's last bottom head (fb at x = +9, fbr at -9 um) straight up over its own segment to its input track; mirror images about the axis; fbr's crosses the in track (0.3 x 0.6 um) to reach inr. The core's R_f row is S R R S R S S R (as its Q1 row), so that fb and fbr, and col and colr, leave at mirrored places | from the extraction (below): 0.808 fF from cols to in, 0.855 fF from colr to inr, 0.018 fF across the sides; at most 1.5 fF |
| in, inr | each continues outward from its track's end on Metal2, 0.6 um, to the in pin on the left and to the dummy's inr pin on the right, 24 um outside the core's ring on both sides | the same metal, length and neighbours |
| vddf | filter strap (Metal2, 9.4 um) -> 102 Via2 -> channel A (Metal3, 8 um) -> left lane -> channel B sheet; 12 arrays of 16 Via1 onto the bias's plate, 11 arrays of 18 Via2 onto the core's bar | 6.85 mA at most (the supply's whole current, tt, 100 uA of light): worst margin 57.2% (doc/em.md) |
| vcas | the followers' emitter bar (vfe) doubled by Metal3 and Metal4, out to a stack of 112 Via2-Via4 and 60 TopVia1 cuts, TopMetal1 to the CD plate, a 20 um TopMetal1 riser onto the core's vcas.t spine at its middle | 1.39 Ohm from the follower (its mean emitter) to the farthest collector, typical kit values (S8: at most 2 Ohm; em/vcas_path.py in doc/em.md); 2.43 Ohm at the kit's high values |
| vss | one star point: a 12 um Metal5 column over the filter's vss plane; branches to the bias's CD bottom plate (and 20 Via1-Via4 onto its ring), to the core's Metal4 vss bar (left lane), and to the dummy's CPAD plate (right) | each block's return meets the others at one place |
| vbp | out of the bias's vbp track to the right, up the right lane (Metal3), into the core's gate bar on Metal4 from the side | the top cell's vbp wire runs beside and across no vddf wiring (vddf stays left and in channel B); the extraction gives 73.9 fF from vbp to vddf over the whole IP, which was not split by where it lies |
| pdk | filter exit (Metal4) -> channel A both ways, mirrored -> right lane (Metal5) to the dummy's CD plate; left end is the pdk pin | the photodiode's cathode and the dummy's reach the same rail |
| ftap-fset, rtap-rset | one short Metal4 bar at the filter's edge; one Metal3 jumper between the bias's two tracks | the loops that spice/tia.spice closes |
| outp, outn | each track continued outward on Metal2 to a pin 6 um outside the core's ring | |

## Sign-off

`signoff run signoff/macro.toml -j 4` on commit 48f0a9c (2026-12-24): SIGNOFF PASS in 1 min 45 s
on 4 cores: DRC clean, LVS of the flat extraction against build/cells/tia.spice (the four
leaves' schematics below spice/tia_open.spice and spice/tia.spice) matched, capacitance
extraction, the rows at the four corners and the planted fault macro_fb_open (the fb strap left
out of layout/tia.py) caught by LVS. View: macro extracted.

| row | tt | slow | fast | fast_wcs | limit |
|---|---|---|---|---|---|
| macro_bw, MHz (locked) | 581.1 | 597.3 | 523.6 | 396.5 | >= 250 |
| macro_psr, dB (project: the second cut's budget) | 76.87 | 47.16 | 48.88 | 48.02 | >= 45 |

The same run's psr bench printed, beside the row: single-output rejection psr_se_db 29.21,
27.26, 30.85, 28.09 dB; pdk_rej_db 30.04, 31.37, 28.79, 33.02 dB (tt, slow, fast, fast_wcs).

Couplings read from that extraction (build/signoff/macro/netlists/tia.spice, the Cw lines summed
by net pair): in-cols 0.808 fF, inr-colr 0.855 fF, in-colr and inr-cols 0.018 fF each, in-inr
3.714 fF (their tracks run side by side in the core), in-outn and inr-outp 0; in to vss 10.41 fF
and inr to vss 16.08 fF, inr to pdk 2.07 fF (the dummy's own inr wiring is in the extraction;
the photodiode's pad wiring beyond the in pin is the user's).

Every other row of signoff/tia.toml on the whole extraction: `make macro-rows MACRO_JOBS=3` on
commit adec2aa (48 min 14 s on 3 cores), doc/macro-rows.md: every row that its benches judge is
met, among them psr_budget 45.87 dB at slow sample 1 (at least 45), offset 7.86 mV at most over
90 samples, drop_sigma 2.74 mV at most, filter_drop_mismatch 0.275 V at most, bw 396.5-597.3 MHz,
noise 52.3-65.0 nA, startup 18.7 us at most, in_rise 0.0994 V, vddf sag 54.6 mV, recovery
2.66 ns. The benches that open the loops in SPICE or place the blocks themselves (loop, model,
mim, op, vcas_step) cannot run on the one top cell; their rows stand on the leaves.

## Cost

The flat extraction of the whole top cell is 1,303 lines (393 devices, 831 wiring
capacitors); DRC 12 s, LVS 11 s and extraction 11 s on one core each; the ac and psr benches at
four corners 82 s on 4 cores (the run above).
