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
operating point of the 81, at 380 uA, failed (doc/failures.md, F28b), so the run exited 1 and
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
printed nothing, F28c):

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
it and the core are not part of this figure: it runs from the core's vcas pin. Read from
layout/tia_core.py (commit ae55d66, track positions printed by running the script's own code):

- Pin: the Metal3 label vcas on the signal side's vcas lane, x = -61, y = 47 (midway between
  the two vcas tracks). The lanes are Metal3, 2 um wide, x = -61 and x = +61, y = 29 to 65.
- Tracks: vcas.2 (y = 30; Q1 collectors, Q3 bases, R_L and RR top heads) and vcas.t (y = 64;
  buffer collectors), each Metal2, 2 um high, x = -62 to +62, joined to each lane by 3 x 3 Via2.
- Farthest collector: the replica side's outer Q1 (ORDER position 7, x = 25.2 um, its collector
  strap at x = +25.75), and the same place on vcas.t for the buffer. Each device's collector
  strap is a one-cut Via1 + Via2 stack at the terminal, 5.77 um of 0.3 um Metal3, and a one-cut
  Via2 on the track.
- Kit data: $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech, Metal1 110, Metal2 and
  Metal3 88 mOhm/sq, Via1 and Via2 9 Ohm a cut (typical; its high corner 103 mOhm/sq and 20 Ohm
  a cut); libs.tech/parasitics/itf/sg13g2_typ.itf gives the same (RPSQ 0.088, RPV 9).

Arithmetic (typical):

| piece | squares or cuts | Ohm |
|---|---|---|
| lane, pin to vcas.2: 17 um of 2 um Metal3 | 8.5 sq x 0.088 | 0.75 |
| 3 x 3 Via2 at the lane | 9 Ohm / 9 | 1.00 |
| vcas.2 from x = -61 to +25.75: 86.75 um of 2 um Metal2 | 43.4 sq x 0.088 | 3.82 |
| series, pin to the farthest strap's foot | | 5.57 |
| the parallel path: lane and vias up to vcas.t (1.75), vcas.t from -61 to +61 (61 sq, 5.37), 3 x 3 Via2, the far lane (17 sq, 1.50) and 3 x 3 Via2 (3.50 in all), vcas.2 back from +61 to +25.75 (17.6 sq, 1.55) | | 12.16 |
| pin to the farthest strap's foot: 5.57 in parallel with 12.16 (the two paths form one loop) | | 3.82 |
| the collector's own branch: 3 one-cut vias (27 Ohm) and 19.2 sq of Metal3 (1.69 Ohm) | | 28.7 |
| pin to the farthest Q1 collector | | 32.5 |

The farthest buffer collector on vcas.t is the same, 3.82 Ohm to its strap's foot; the
farthest Q3 base (x = +39.6 on vcas.2) 4.02 Ohm. At the kit's high-resistance corner the
shared part is 5.27 Ohm and the whole path 67 Ohm. The shared part alone is about twice the
budget of 2 Ohm, before any wire between the bias block and the core: **S8 is not met by the
drawn core** (doc/failures.md, F28a). The one-cut collector stacks are each device's own series
resistance (each Q1 or buffer carries 0.11-0.14 mA, doc/em.md), not a shared impedance, but
they too are far over 2 Ohm if the budget counts them.
