# clamp: the overload clamp of the front end

Part of the leaf `fe` (xschem/fe.sch), so the signal front end and the replica carry it alike.
It is drawn in layout/tia_core.py, mirrored with its half. It answers review R22 and S4 and the
first bullet of the architecture's section 10.

## What it does

Before the clamp, a 2 mA, 2 ns photocurrent pulse (benches/recovery.sp) saturated Q3 and Q1. At
tt, col fell 0.94 V under vcas and in rose 0.62 V. About 30 pC left vddf and vcas through the
vcas follower: vddf dipped 325 mV and vcas 138 mV. The output took 14.7 ns to come back within
1 mV (recovery bench, extracted core, commit a18e16c, run not kept; the same figures within
1% come back with the fault clamp_off, Measured below). That charge, not the signal, set the decaps of the supply
filter and the bias block.

```
 vddf ── MR (vbp unit, 100 uA) ── vr ── RR (rppd 18 sq) ── vcas
                                   │
                    in ── QCA, QCB (collector) ; base vr ; emitter ── col
```

- QCA and QCB are npn13G2, one emitter each. Each has its collector on in, its emitter on col
  and its base on vr. In the dark, in = col (R_f carries only Q1's base current), and vr sits
  0.27-0.36 V above col. Both junctions are about 0.3 V forward, so each device carries
  picoamps. Once col falls about 0.3 V, the devices conduct. The photocurrent then runs from in
  through them into col, and on through Q3 and Q2 to vss. The loop still holds in near its dark
  level, and Q3's and Q1's base-collector junctions are never forward by more than about 0.5 V
  (col falls 0.66-0.76 V at 2 mA in the scratch runs of the sizes below, vcas sits 0.13-0.17 V
  under col in the dark; an estimate, not a printed figure).
- vr = vcas + I_MR RR. MR is one copy of the bias block's 100 uA reference unit (gate on vbp).
  Its current is V_BE/R1 with R1 in rppd, so I_MR RR is a fixed fraction of a V_BE (rppd over
  rppd). vcas = col - 0.13 to 0.17 V (bias block). So the clamp's level follows V_BE, as the
  devices' turn-on does: vr - col goes from 0.355 V at slow (-20 C) to 0.268 V at fast_wcs (85 C)
  (clamp_cin, schematic; table below).
- The charge of the pulse now comes from pdk, through the photodiode, and leaves by Q2 to vss.
  vddf and vcas see only the change in R_L's current and in the Q3 and QC base currents.

## Sizes and why

| device | size | why |
|---|---|---|
| QCA, QCB | npn13G2 Nx=1, two instances | at 2 mA each carries about 0.9 mA, under the high-injection knee (about 1 mA per emitter); one device would let col fall further. Two one-emitter devices add 6-7 fF at in |
| MR | sg13_hv_pmos w=10u l=1u ng=2 (the reference unit) | 100 uA from vbp, so the level follows the bias block's V_BE/R; drawn as the two outer fingers of the MS row (shared gate bar, NWell, vddf bars). V_SD = vddf - vr is about 0.67 V at slow: vddf 2.764 V and in 1.734 V (recovery run below, dark), vr - col 0.355 V (clamp_cin), col within 7 mV of in |
| RR | rppd w=1u l=18u (18 sq, about 4.7 kOhm at tt) | sets vr - col. With 21 sq the 80 uA pulse compressed 1.16 dB at tt. With 15 sq col fell 0.78 V at tt at 2 mA. With 18 sq, at every corner: 60 uA compresses at most 0.07 dB, 80 uA at most 0.65 dB, and col falls 0.66-0.76 V at 2 mA (schematic-core runs of a scratch deck, 2026-12-23, not kept) |

## What it costs

- Power: MR draws 2 x 100 uA from vddf. It returns through RR into vcas, so the vcas follower
  sources 0.2 mA less (below), and the net cost is small: row power reads 20.175 mW at tt
  (`signoff sim signoff/tia.toml function --corner tt --samples 0 -j 1`, commit 0b3a78a, core,
  bias and pd_dummy extracted; function_tt 86.80 mV and startup 9.37 us met too), against
  20.12 mW in the README's table (commit cc4b1dc, core extracted, bias and pd_dummy schematic).
- Input capacitance: the two devices add 6.1 fF at in at tt (5.7-7.0 fF over the corners), and
  the extracted wiring adds 2.65 fF. That gives about 9 fF against the budget of 20 fF. How it was
  read: the device share came from an AC run of a copy of QCA and QCB alone, held at the
  operating point's v(in), v(vr) and v(col) (benches/clamp_cin.sp, figure qc_cin_ff, schematic,
  table below). The wiring share is the sum of the extracted tia_core's capacitors on net in
  (build/signoff/tia_core/netlists/tia_core.spice). It is 11.19 fF with the clamp (`signoff run
  signoff/tia_core.toml -j 2`, commit ae55d66, SIGNOFF PASS) and 8.54 fF without it (`signoff
  run signoff/tia_core.toml --only pex` on a clone of commit a18e16c). inr gets 10.85 fF against
  8.31 fF, so the two inputs still match.
- Bandwidth: core_bw went from 586.6 to 584.7 MHz at tt, 608.2 to 603.7 at slow, 524.7 to 523.9
  at fast and 401.6 to 399.1 at fast_wcs (`signoff run signoff/tia_core.toml -j 2`, commit
  ae55d66, extracted core, SIGNOFF PASS with DRC, LVS and the fault layout_rf_segment; the
  earlier figures are the README's, commit 4cb66f7).
- Noise: the row noise rose by 0.15-0.19 nA (0.24-0.30%), see "Other rows" below. What adds it
  was not isolated; the 9 fF more at in (the e_n C_in term) is the likely share.
- Linear range: the DC transfer and the 2 ns pulse now compress where the clamp starts, not
  where Q3 saturates (below).
- The vcas rail takes MR's 2 x 100 uA back through RR, so the follower sources 0.2 mA less.
- Current density: the clamp's marks have at least 74.9% margin (core.mr_drain and core.rr_bottom,
  0.100 mA in one cut of 0.400 mA, fast, 100 uA of light); the whole table's worst is 29.6%
  (core.col_lane_track.v2, 2.536 of 3.600 mA, tt, 100 uA), 0 of 175 under 20%. Run: the
  commands of `make em` with -j 2 in place of its -j 4 (the em bench on the schematic at four
  corners, dark and 100 uA, then riglume/em.py on the GDS of commit ae55d66), written to
  build/em/em.md; doc/em.md is not rewritten on this branch. The 2 mA pulse's 0.9 mA a device
  lasts 2 ns and is not a DC current.

## The clamp in the dark: V_CE

QCA and QCB sit with in = col, so their V_CE is in - col: -3 mV at tt and -7 mV at fast_wcs
(schematic op, not kept; col is above in by R_f times Q1's base current). Both junctions are
forward by about 0.3 V, and the collector current is 1.4 to 70 pA in magnitude, out of the
collector at tt, fast and fast_wcs (clamp_cin, qc_ic_pa, table below). That is the clamp's
off state, not a saturated device that carries current. The row vce_min (benches/op.sp, the
least V_CE of the devices that carry the bias currents) does not list them, and this work did
not change that list. Through the 2 mA pulse, their V_CE is in - col, about 0.8 V.

## Measured

Rows of signoff/tia.toml (overload_in_rise, overload_vddf_sag, overload_recovery), `signoff
sim signoff/tia.toml recovery --samples 0 -j 2`, commit eb66fc7, and again on commit ae55d66
with the same figures to the digits below (also kept as doc/datasheet/results/recovery.txt, by
`python3 -m riglume.datasheet run recovery -- signoff sim datasheet/datasheet.toml recovery
--samples 0 -j 2`). All three rows met at every corner. View: core extracted, bias and pd_dummy
extracted, supply filter schematic.

| corner | in rise (V, <= 0.25) | vddf dip (mV, <= 100) | t_rec_1mv (ns, <= 10) | vcas dip (mV) | pd_bias_min (V) |
|---|---|---|---|---|---|
| tt | 0.0739 | 18.5 | 1.72 | 15.0 | 1.316 |
| slow | 0.0787 | 16.2 | 1.63 | 13.5 | 0.937 |
| fast | 0.0737 | 21.8 | 2.00 | 18.1 | 1.720 |
| fast_wcs | 0.0995 | 17.3 | 2.55 | 22.8 | 1.685 |

Before the clamp, the same bench at tt (commit a18e16c, 400 ns run, not kept) gave 0.617 V,
325.3 mV, 14.7 ns, 137.6 mV and 0.762 V. The planted fault clamp_off (tests/faults/clamp_off.patch,
a patched copy of commit 407cea3, `signoff sim signoff/tia.toml recovery --corner tt`) gave
0.618 V, 326.5 mV and 14.7 ns (signoff/tia.toml's comment on the fault). Again on a patched copy of commit ae55d66
(`signoff sim signoff/tia.toml recovery --corner tt --samples 0 -j 1`): 0.6175 V, 326.5 mV,
14.73 ns, vcas 139.9 mV, so all three rows miss and the fault's row overload_in_rise catches it.
The patch still applies to fe.sch and tia_core.py as they are (`git apply --check` on a copy).

Linearity of the 2 ns pulse: the datasheet bench linearity (benches/linearity.sp), 2 ns pulses
of 20 to 160 uA, each peak's compression against the 20 uA pulse scaled (dB), kept in
doc/datasheet/results/linearity.txt. Run: `python3 -m riglume.datasheet run linearity -- signoff sim datasheet/datasheet.toml linearity
--samples 0 -j 2 --out build/datasheet/linearity`, commit ae55d66, core extracted:

| pulse | tt | slow | fast | fast_wcs |
|---|---|---|---|---|
| peak for 20 uA, mV | 86.80 | 95.85 | 77.37 | 93.22 |
| compression at 40 uA, dB | +0.0004 | +0.0000 | +0.0015 | +0.012 |
| at 60 uA, dB | -0.019 | -0.010 | -0.032 | -0.065 |
| at 80 uA, dB | -0.254 | -0.192 | -0.262 | -0.631 |
| at 100 uA, dB | -0.934 | -0.889 | -0.949 | -1.523 |
| at 120 uA, dB | -1.765 | -1.767 | -1.737 | -2.433 |
| at 160 uA, dB | -3.443 | -3.566 | -3.301 | -4.146 |

The 2 ns pulse stays linear (less than 0.07 dB) to 60 uA at every corner, three times the rows'
20 uA. Its 1 dB compression lies between 100 and 120 uA at tt, slow and fast, and between 80
and 100 uA at fast_wcs (about 93 uA, interpolated in dB).

DC linear range: the datasheet bench dclight (DC light from 0 to 400 uA in 5 uA steps), kept in
doc/datasheet/results/dclight.txt. Run: `python3 -m riglume.datasheet run dclight -- signoff sim datasheet/datasheet.toml dclight
--samples 0 -j 2 --out build/datasheet/dclight`, commit ae55d66, core extracted. At slow one
operating point of the 81, at 380 uA, failed (doc/failures.md, F29), so the run exited 1 and
signoff printed no slow line. The slow column is `python3 -m riglume.measure dclight` on that
run's data file (build/datasheet/dclight/spec/dclight/slow/dclight.txt) with the failed 380 uA
row taken out, 0 to 375 uA.

| DC light | tt | slow (0-375 uA) | fast | fast_wcs | before the clamp (doc/datasheet/results/dclight.txt of cc4b1dc: core extracted, other blocks schematic) |
|---|---|---|---|---|---|
| DC transimpedance (slope at 0), kOhm | 4.346 | 4.795 | 3.879 | 4.685 | 3.88-4.79 |
| 1 dB compression current, uA | 97.7 | 96.2 | 100.5 | 87.4 | 188-222 |
| 1 dB compression output, mV | 378.2 | 411.0 | 347.5 | 364.7 | 767-886 |
| v(outp,outn) at 100 uA, mV | 381.9 | 416.2 | 346.7 | 384.6 | 387-478 |
| compression at 100 uA, dB | -1.12 | -1.23 | -0.97 | -1.71 | -0.02 to -0.04 |
| pdk - in dark / at 100 uA, V | 1.418 / 1.362 | 1.037 / 0.978 | 1.829 / 1.774 | 1.803 / 1.736 | |
| least v(outn), V | 0.370 | 0.400 | 0.325 | 0.315 | 0 (clipped) |

So the DC linear range is now set by the clamp: 87-101 uA to 1 dB compression (was 188-222 uA,
where outn reached 0 V). Up to about 60 uA the clamp takes nothing (the pulse figures above).
The output no longer clips: past the clamp's level v(outp,outn) creeps up (450-491 mV at 400
uA) with outn held 0.3-0.4 V above vss. 100 uA of DC light sits just past the 1 dB point; the
only row with 100 uA of DC light, pd_bias_shift, stays met (below).

The clamp's level in the dark (clamp_cin, `signoff sim datasheet/datasheet.toml clamp_cin
--schematic --samples 0 -j 2`, commit 0b3a78a, schematic: the bench's deck as first committed
printed nothing, F30):

| clamp_cin | tt | slow | fast | fast_wcs |
|---|---|---|---|---|
| clamp's level vr - col, V | 0.323 | 0.355 | 0.271 | 0.268 |
| QCA + QCB capacitance at in, fF | 6.13 | 6.58 | 5.70 | 6.95 |
| their collector current in the dark, pA | -5.7 | +1.4 | -63 | -70 |

With the extracted wiring's 2.65 fF, the clamp adds 8.4-9.6 fF at in, against 20 fF.

Other rows after the clamp, core, bias and pd_dummy extracted, each `signoff sim
signoff/tia.toml BENCH --samples 0 -j 2` (all four corners): pdbias and noise on commit ae55d66,
psr on commit e551270 (the same circuit); the comparison runs on a clone of commit a18e16c:

| row (bench) | tt | slow | fast | fast_wcs | limit |
|---|---|---|---|---|---|
| pd_bias_shift (pdbias), V | 0.0564 | 0.0593 | 0.0552 | 0.0664 | <= 0.1 |
| pd_bias_min (pdbias), V | 1.316 | 0.937 | 1.720 | 1.685 | >= 0 |
| noise (noise), nA | 55.572 | 52.215 | 60.887 | 64.837 | <= 85 |
| noise without the clamp (same bench, clone of a18e16c), nA | 55.412 | 52.061 | 60.742 | 64.646 | |
| psr (psr), dB | 83.167 | 54.358 | 53.540 | 55.679 | >= 35 |
| psr without the clamp (same bench, clone of a18e16c), dB | 83.029 | 54.365 | 53.538 | 55.716 | |

The same benches on commit 3ccb786 (the circuit of ae55d66; `signoff sim signoff/tia.toml
pulse`, `loop`, `op`, each `--samples 0 -j 2`), least to largest over the four corners, all met:
overshoot 0 to 0.0086% (<= 15), tail 0.0041 to 0.035% (<= 2), a0 13.30 (fast_wcs) to 18.07
(slow) (>= 11 and a0_max <= 40), phase margin 58.7 deg least (fast; >= 45), vce 1.268 V largest
(fast; <= 1.5), vce_min 0.327 V least (slow; >= 0.3), filter_drop 0.261 V largest (fast_wcs;
<= 0.3). core_bw is above (What it costs). The mismatch rows (psr_mismatch, offset), ac and
model through signoff/tia.toml were not run here; they, and the whole of signoff/tia.toml,
are left to the run after the merge.

## The core's vcas strap (review S8)

The budget: at most 2 Ohm from the vcas follower to the farthest collector on vcas, by hand from
the drawn widths, since the extraction is capacitance only. The bias block and the route between
it and the core are not part of this figure: it runs from the core's vcas pin, and the core's
share is held to 1 Ohm so that the top cell's wire from the follower has the rest.

Kit data (typical; the high-resistance corner in brackets): $PDK_ROOT/ihp-sg13g2/libs.tech/magic/
ihp-sg13g2-extract.tech, Metal2-Metal5 88 (103) mOhm/sq, TopMetal1 (Magic's metal6) 18 (21)
mOhm/sq, Via1-Via4 9 (20) Ohm a cut, TopVia1 (via5) 2.2 (4.0) Ohm a cut;
libs.tech/parasitics/itf/sg13g2_typ.itf gives the same typical values (RPSQ 0.088 and 0.018,
RPV 9 and 2.2).

### As it was (commit ae55d66): 3.82 Ohm shared, 28.7 Ohm a collector

vcas entered at one Metal3 pin on the signal side's lane (x = -61). The lane (17 um of 2 um
Metal3, 0.75 Ohm), its 3 x 3 Via2 (1.00 Ohm) and 86.75 um of the 2 um Metal2 track vcas.2
(43.4 sq, 3.82 Ohm) led to the replica side's outer Q1 collector strap (x = +25.75); with the
parallel path round vcas.t and the far lane (12.16 Ohm), 3.82 Ohm from the pin to that strap's
foot, 5.27 Ohm at the high corner. Each collector's own branch (one-cut Via1, Via2 and end Via2,
19.2 sq of 0.3 um Metal3) added 28.7 Ohm. S8 was not met (doc/failures.md, F28).

### As drawn now (commit 0f09725)

What changed in layout/tia_core.py (no new device; LVS matches the schematic):

- Each vcas track (vcas.2 at y = 30, vcas.t at y = 64; Metal2, 2 um) is doubled by a TopMetal1
  spine 5 um wide over a Metal5 strip 2.4 um wide, x = -61.4 to +61.4, joined by two rows of
  TopVia1 cuts at 0.84 um pitch (290 cuts a spine).
- The spine comes down to the track through Metal2-Metal5 via stacks of 4 rows of cuts, one in
  every gap that the Metal3 straps and the Metal4 vss straps leave along the track, the gaps of
  both halves taken together so that the stacks are mirrored across x = 0 (review R21). The
  script prints them (x: columns): vcas.2 0: 11, +-7.63: 9, +-14.83: 9, +-22.03: 9, +-28.25: 5,
  +-31.50: 2, +-36.00: 13, +-42.77: 11, +-51.11: 16, +-56.41: 3, +-59.40: 2 (21 stacks);
  vcas.t the same to +-22.03, then +-28.33: 5, +-42.96: 50, +-56.41: 3, +-59.40: 2 (15 stacks).
- A TopMetal1 bar 6 um wide on the axis (x = -3 to +3) joins the two spines and carries the
  pin: the label vcas on TopMetal1 at (0, 47). The Metal3 label on the signal lane is gone, so
  both halves are fed alike from the middle; the Metal3 lanes and their 3 x 3 Via2 stay.
- Q1's and the buffers' collector straps (the collectors on vcas): 3 x 1 cuts on the Metal1
  collector bar (was 1), a 0.7 um Metal3 strap (was 0.3) jogged 0.45 um outward, clear of the
  Q2 base strap that crosses vcas.2 at the device's axis, and 3 x 3 Via2 on the track (was 1).
  The farthest collector foot is now x = +-26.2 (the outer Q1 of each half on vcas.2, the outer
  buffer on vcas.t), 26.2 um from the axis on either side.

Arithmetic (typical [high]), from the pin to the foot of the farthest collector strap, the
replica's outer Q1 at x = +26.2 on vcas.2 (the signal's at -26.2 is its mirror image). Cut counts
read from build/gds/tia_core.gds of that commit (a KLayout query of the GDS from `make gds`).
A bound: only the two stacks either side of the foot are counted, the other 19 stacks on this
track, the Metal5 strip and the lanes are left out, and each of them only lowers the figure.

| piece | squares or cuts | Ohm |
|---|---|---|
| pin bar: 17 um of 6 um TopMetal1, y = 47 to 30 | 2.83 sq x 0.018 [0.021] | 0.051 [0.059] |
| spine: 22.03 um of 5 um TopMetal1, x = 0 to 22.03 | 4.41 sq | 0.079 [0.093] |
| path A, the stack at x = 22.03 (9 x 4): TopVia1 over its pad | 8 cuts, 2.2 [4.0] / 8 | 0.275 [0.500] |
| Via4, Via3 and Via2 | 36 cuts each, 3 x 9 [20] / 36 | 0.750 [1.667] |
| Metal2 from x = 22.03 to 26.2 | 2.09 sq x 0.088 [0.103] | 0.183 [0.215] |
| path A in all | | 1.208 [2.382] |
| path B, the stack at x = 28.25 (5 x 4): spine from 22.03 to 28.25 | 1.24 sq | 0.022 [0.026] |
| TopVia1 over its pad | 4 cuts | 0.550 [1.000] |
| Via4, Via3 and Via2 | 20 cuts each, 3 x 9 [20] / 20 | 1.350 [3.000] |
| Metal2 from x = 28.25 to 26.2 | 1.03 sq | 0.090 [0.106] |
| path B in all | | 2.012 [4.132] |
| A in parallel with B | 1.208 x 2.012 / 3.220 | 0.755 [1.511] |
| pin to the farthest strap's foot (bound) | 0.051 + 0.079 + 0.755 | **0.885 [1.663]** |
| the collector's own branch: Via1 and Via2 of 3 cuts (6.0 [13.3]), 8.9 sq of 0.7 um Metal3 with the jog (0.78 [0.92]), 3 x 3 Via2 on the track (1.0 [2.2]) | | 7.8 [16.5] |

The farthest buffer collector on vcas.t is the same bound to within 0.01 Ohm (its outer stack
sits at 28.33). With every stack counted, a nodal solve of one track (spine and Metal2 track as
resistor chains between the stacks, each stack its TopVia1 cuts over its pad in series with its
Via4, Via3 and Via2 cuts, the pin bar; Metal5 strip and lanes left out; the same kit values and
cut counts, a numpy script in build/, not kept) gives 0.415 [0.593] Ohm to x = 26.2 on vcas.2,
0.430 [0.606] on vcas.t, 0.428 [0.618] to the outer Q3 base (x = 39.6) and 0.508 [0.756] to the
farthest vcas load of all, RR's top head (x = 52.0). Against 3.82 [5.27] Ohm before: the core's
shared part is now under 1 Ohm at the typical values even as a bound, and under 0.8 Ohm at the
high corner with every stack counted, which leaves at least 1 Ohm (typical) for the top cell's
wire from the follower. **S8 is met inside the core by these hand figures**; it is met for the
IP only once the top cell's route from the bias block's follower is drawn and checked against
the remainder. The collector branches (7.8 Ohm, was 28.7) are each one device's own series
resistance, carrying 0.13-0.14 mA (em table below), not a shared impedance.

Runs on the redrawn core:
- `signoff run signoff/tia_core.toml -j 2`, commit 0f09725: SIGNOFF PASS (DRC, LVS, pex, the
  row core_bw, the fault layout_rf_segment). core_bw, extracted core: 587.07 MHz at tt, 607.08
  at slow, 525.73 at fast, 402.31 at fast_wcs (584.7, 603.7, 523.9 and 399.1 on ae55d66 above).
  Again on commit b7d8cc1 (comments, the picture and this note since): SIGNOFF PASS, the same
  four figures to the digits.
- Current density: the commands of `make em` with -j 2 in place of its -j 4 (schematic em bench
  at four corners, dark and 100 uA, then riglume/em.py on the GDS), commit 0f09725, written to
  build/em/em.md: worst margin 29.6% (core.col_lane_track.v2, unchanged), 0 of 186 marks under
  20% (175 before; the new marks are the pin bar, the spines, their TopVia1 rows and the
  smallest stack of each track, core.vcas_stack_2 and _t, 8 cuts, 34.4% margin with the whole
  vcas current of 2.098 mA). The collector marks rose from one cut to three: core.q1_c.v1 and
  .v2 88.7%, core.buf_c.v1 and .v2 89.0%, .v2t 96%. doc/em.md is not rewritten on this branch.
- `signoff sim signoff/tia.toml ac recovery pulse --corner tt -j 2 --samples 0` and the same at
  `--corner fast_wcs`, commit a22ecd6 (the GDS of 0f09725), core, bias and pd_dummy extracted,
  supply filter schematic; every row met:

| row | tt now | tt before | fast_wcs now | fast_wcs before |
|---|---|---|---|---|
| zt, dBOhm | 72.707 | 72.70 (README, cc4b1dc) | 73.363 | |
| bw, MHz | 587.77 | 584.7 (core_bw, ae55d66) | 400.90 | 399.1 (core_bw, ae55d66) |
| pulse peak for 20 uA, mV | 86.80 | 86.80 | 93.23 | 93.22 |
| overshoot / tail, % | 0 / 0.018 | | 0.0018 / 0.034 | |
| in rise, V (<= 0.25) | 0.0738 | 0.0739 | 0.0995 | 0.0995 |
| vddf dip, mV (<= 100) | 18.52 | 18.5 | 17.27 | 17.3 |
| t_rec_1mv, ns (<= 10) | 1.70 | 1.72 | 2.54 | 2.55 |
| vcas dip, mV | 15.05 | 15.0 | 22.75 | 22.8 |
| pd_bias_min, V | 1.316 | 1.316 | 1.685 | 1.685 |

The planted faults: all four patches of tests/faults/ apply to commit a22ecd6 (`git apply` on
copies in build/) and build there (`make netlist gds`); cascode_base_on_vddf no longer applied
(its context held the old Metal3 vcas label) and was regenerated with the same change and header.
On its patched copy, `signoff run signoff/tia_core.toml --only drc,lvs -j 2` passes (so LVS still
matches, as the fault needs), and `signoff sim signoff/tia.toml op --corner tt -j 1 --samples 0`
misses row vce at 1.559 V (at most 1.5), and vce_min and filter_drop too: the fault is still
caught. The layout picture doc/plots/tia_core.png (`make layout-plot`, the GDS of 0f09725)
now shows TopMetal1 as well.

"Before" is this note's Measured and linearity tables (ae55d66) unless named. The extraction is
capacitance only, so these runs cannot show the strap's resistance; they show that the added
TopMetal1, Metal5 and stacks cost no bandwidth (core_bw rose 0.5-0.8%) and leave the overload
rows where they were.
