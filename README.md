# Riglume: photodiode transimpedance front end on IHP SG13G2

Riglume is a photodiode transimpedance amplifier (TIA) for time-of-flight ranging chips, on IHP
SG13G2. It gives 70 dBOhm and 250 MHz into a 0.8 pF photodiode with a pseudo-differential
output, from a 3.3 V rail shared with logic. Its technique is the common-collector shunt-feedback
front end: an npn13G2 emitter follower holds the gain device's C_pi away from the input and
drives a cascode CE/CB stage; R_f returns from the cascode collector to the input. A matched
replica front end, loaded with a cap_cmim dummy of the photodiode and pad, gives the second
output, so that supply, bias and temperature move both sides alike. An hv PMOS
capacitance-multiplier filter feeds the IP from the shared rail, and an overload clamp in each
front end keeps Q1 and Q3 out of saturation under a large pulse.

```
 VDD (3.0-3.6 V) --1 nH--0.5 Ohm--> vdd --[supply_filter: hv PMOS pass, loop to vdd/13]--> vddf --RP 0.52 kOhm, CP 59 pF--> pdk
                                                          |
                                 [bias: V_BE/R reference -> vbp; 3-diode chain + npn follower -> vcas]
                                 (tia_open breaks the five loops at fb/in, fbr/inr, fset/ftap, rset/rtap, vfe/vcas)
                                                          |
  photodiode (bench): Ipd pdk->in, 0.8 pF in-pdk, pad 0.3 pF in-vss
  in  --> fe: Q1 (4x CC) -> Q2 (4x CE) / Q3 (2x CB, base vcas) -> cols --> buf (4x EF) --> outn  150 fF
   ^-------------------------- R_f 4.8 kOhm (rf_pair, 4 segments a side) <-- cols
  inr --> fe (replica, no signal) ------------------------------> colr --> buf ----------> outp  150 fF
   ^-------------------------- R_f <-- colr;     pd_dummy: cap_cmim 0.8 pF inr-pdk + 0.3 pF inr-vss
  fe: hv PMOS source (gate vbp) into col; R_L from col to vcas, 0.13-0.16 V below it; Q1 collector on vcas
  fe clamp: QCA, QCB (npn) collector in, emitter col, base vr = vcas + 100 uA (MR, vbp unit) x RR (rppd):
            off in the dark (vr - col 0.27-0.36 V); conducts once col falls about 0.3 V (doc/blocks/clamp.md)
```

The stage inverts, so the signal side drives outn and the replica outp: v(outp,outn) rises
with light, and every figure is taken on it.

## Results

All four leaves are drawn by script and signed off on their extraction: tia_core (both front
ends, both buffers, rf_pair), bias, supply_filter and pd_dummy each have a configuration of kind
analog (signoff/BLOCK.toml: DRC, LVS, capacitance extraction and the block's own row), and
signoff/tia.toml simulates all four from their Magic extractions (capacitance only), with the nets
between them from spice/tia.spice. The product cell tia is drawn as one top cell (layout/tia.py)
and signed off whole by signoff/macro.toml (DRC, LVS of its flat extraction, capacitance
extraction, rows macro_bw and macro_psr on that extraction, fault macro_fb_open). The figures of
this work's runs are in "The drawn IP" below, each naming its run and view.

**The datasheet, [doc/datasheet.md](doc/datasheet.md), and the table below are older than the
design** and are not regenerated yet: they are the generated figures of the run on commit
cc4b1dc, before the overload clamp, the supply filter's and the bias block's second cut (MIM
169,121 um2 then, 78,610 now), the drawn bias, supply_filter and pd_dummy, the macro, and the
settled operating point (optran 30n/100u, trapezoidal then; 50n/300u, gear now; doc/failures.md,
F15). `make datasheet DS_JOBS=4` regenerates both: it now also runs `signoff run
signoff/macro.toml` and draws the macro (doc/plots/tia.png), and names each row's view: **leaves
extracted** (signoff/tia.toml: the four leaves from their extractions, the nets between them from
spice/tia.spice), **extracted core** (signoff/tia_core.toml: tia_core extracted, the other blocks
from their schematics), **macro extracted** (signoff/macro.toml: the whole drawn top cell from its
flat extraction) and **model against the extracted leaves**. With the settled operating point
(every run starts with a 300 us pseudo-transient) it takes longer than the hour it once did: on
branch sheet it was not run to the end, since after the crossings run the time at hand on 4
cores did not hold signoff/tia.toml's 330 mismatch runs (25-35 s each at the crossings). Runs
there, on commit a0212a1 (the circuit and layout of 48f0a9c):
`signoff run signoff/macro.toml -j 3` SIGNOFF PASS (macro extracted: macro_bw 396.5 MHz at
fast_wcs to 597.3 MHz at slow, 581.1 at tt; macro_psr 47.16 dB at slow to 76.87 dB at tt) and
`signoff run signoff/tia_core.toml -j 3` SIGNOFF PASS (extracted core: core_bw 400.5 to 604.4
MHz, 587.5 at tt); doc/crossings.md (`make crossings XJOBS=4`, leaves extracted). Then
`make datasheet-runs DS_JOBS=8` was started on the clean clone of commit a725e03 after its CI
run (whose sign-off reports the sheet reads): the recovery bench ran (about 2 min), and it was
stopped during dclight, whose 81 operating points (each a 300 us pseudo-transient) were still
running after 17 min at each corner; the five benches after it and the 300-sample offset would
have run past this work's time. Nothing of that run is committed. The current sign-off figures are in
"Continuous integration" below.
The table's views, as then: **extracted core**: tia_core simulated from the netlist extracted
from its drawn layout, the other blocks from their schematics; **model**: riglume/model.py with
its parameters from block simulations at the same corner. The corners are tt (3.3 V, 27 C), slow
(ss, wcs, 3.0 V, -20 C), fast (ff, bcs, 3.6 V, 85 C) and fast_wcs (ff, wcs, 3.6 V, 85 C); the
mismatch rows take 30 fixed-seed samples at tt, slow and fast. The last column is signoff's own
status; signoff's tables call every row "met on the schematic", meaning the blocks that were not
drawn then.

<!-- results: generated by python3 -m riglume.sheet -->
Runs: `signoff run signoff/tia.toml` (verdict PASS) and `signoff run signoff/tia_core.toml` (verdict PASS), by `make datasheet` on commit cc4b1dc; the datasheet's own benches by `make datasheet-runs` (each results file names its commit and date). Written by `python3 -m riglume.sheet` from those runs' files; do not edit doc/datasheet.md, edit doc/datasheet.in.md.

| row | what | limit | least (where) | typical (tt) | largest (where) | unit | corners | view | run | signoff |
|---|---|---|---|---|---|---|---|---|---|---|
| zt | Differential mid-band transimpedance | >= 70 dBOhm | 71.68 (fast) | 72.70 | 73.58 (slow) | dBOhm | tt, slow, fast, fast_wcs | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| bw | -3 dB bandwidth of the differential transimpedance | >= 250 MHz | 397.1 (fast_wcs) | 578.7 | 599.7 (slow) | MHz | tt, slow, fast, fast_wcs | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| noise | Differential input-referred noise from 1 to 250 MHz, replica included (.noise) | <= 85 nA | 52.01 (slow) | 55.43 | 64.56 (fast_wcs) | nA | tt, slow, fast, fast_wcs | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| psr | Supply rejection to the differential output, least over 100 kHz to 50 MHz | >= 35 dB | 53.30 (fast) | 105.3 | 105.3 (tt) | dB | tt, slow, fast, fast_wcs | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| psr_mismatch | Supply rejection, worst of 30 mismatch samples at each corner | >= 35 dB | 52.47 (fast) | 70.75 | 70.75 (tt) | dB | tt, slow, fast | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| overshoot | Overshoot of the response to a 20 uA, 2 ns pulse with 200 ps edges | <= 15 % | 0 (tt) | 0 | 0.009364 (fast) | % | tt, slow, fast, fast_wcs | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| tail | Distance from baseline 5 ns after the falling edge, as a share of the peak | <= 2 % | 0.005054 (fast) | 0.01692 | 0.03438 (slow) | % | tt, slow, fast, fast_wcs | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| offset | Untrimmed differential output offset, magnitude, worst of 30 mismatch samples | <= 20 mV | 8.161 (slow) | 8.777 | 9.676 (fast) | mV | tt, slow, fast | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| power | Idle power drawn from the supply, after start-up | <= 24 mW | 20.12 (tt) | 20.12 | 20.12 (tt) | mW | tt | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| a0 | Open-loop gain A0, input base to cascode collector, at 1 MHz (each front end) | >= 11 | 11.64 (fast) | 16.34 | 18.02 (slow) |  | tt, slow, fast, fast_wcs | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| vce | Largest collector-emitter voltage of any HBT at the operating point | <= 1.5 V | 1.011 (tt) | 1.011 | 1.268 (fast) | V | tt, slow, fast, fast_wcs | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| filter_drop | Drop across the supply filter, supply pin to filtered rail | <= 0.3 V | 0.2256 (slow) | 0.2440 | 0.2608 (fast_wcs) | V | tt, slow, fast, fast_wcs | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| function_tt | Whole circuit from a supply ramp: differential peak for a 20 uA, 2 ns pulse (90% of 20 uA x 70 dBOhm) | >= 56.9 mV | 86.77 (tt) | 86.77 | 86.77 (tt) | mV | tt | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| function | Whole circuit from a supply ramp: differential peak for a 20 uA, 2 ns pulse, every corner | >= 56.9 mV | 77.34 (fast) | 86.77 | 95.81 (slow) | mV | tt, slow, fast, fast_wcs | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| phase_margin | Phase margin of every feedback loop: both front ends, the supply filter and the bias block's own loops | >= 45 deg | 60.49 (fast_wcs) | 63.34 | 73.47 (fast) | deg | tt, slow, fast, fast_wcs | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| startup | From the end of a 10 us supply ramp until the filtered rail and the differential output settle | <= 100 us | 4.978 (fast) | 9.365 | 15.27 (slow) | us | tt, slow, fast, fast_wcs | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| model_bw | Model -3 dB bandwidth against the transistors', from block simulations at the same corner | <= 10 % | 0.07637 (fast) | 3.317 | 5.186 (slow) | % | tt, slow, fast, fast_wcs | model against the extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| bw_stretch (stretch) | -3 dB bandwidth, stretch | >= 350 MHz | 397.1 (fast_wcs) | 578.7 | 599.7 (slow) | MHz | tt, slow, fast, fast_wcs | extracted core | signoff run signoff/tia.toml, cc4b1dc | stretch: met on the schematic |
| sensitivity (stretch) | Model sensitivity, Q = 7 times integrated input noise over 0.5 A/W | <= -30 dBm | -31.44 (slow) | -31.19 | -30.50 (fast_wcs) | dBm | tt, slow, fast, fast_wcs | model against the extracted core | signoff run signoff/tia.toml, cc4b1dc | stretch: met on the schematic |
| vce_min | Smallest HBT collector-emitter voltage: no HBT saturates (case 1: the vcas follower at slow) | >= 0.3 V | 0.3279 (slow) | 0.6268 | 0.6268 (tt) | V | tt, slow, fast, fast_wcs | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| a0_max | Open-loop gain A0 bounded from above, so that the loop's Q stays low (case 2) | <= 40 V/V | 11.64 (fast) | 16.34 | 18.02 (slow) | V/V | tt, slow, fast, fast_wcs | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| pd_bias_shift | Photodiode reverse bias (pdk - in): fall from dark to 100 uA of DC photocurrent (review R14) | <= 0.1 V | 0.05753 (fast) | 0.05883 | 0.07132 (fast_wcs) | V | tt, slow, fast, fast_wcs | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| pd_bias_min | Least photodiode reverse bias (pdk - in) through a 2 mA, 2 ns pulse: stays reverse-biased (review R14) | >= 0 V | 0.3886 (slow) | 0.7605 | 1.178 (fast_wcs) | V | tt, slow, fast, fast_wcs | extracted core | signoff run signoff/tia.toml, cc4b1dc | pass |
| core_bw | -3 dB bandwidth of the differential transimpedance, the core simulated from its extracted layout: the figure that the layout's capacitance moves first | >= 250 MHz | 397.1 (fast_wcs) | 578.7 | 599.7 (slow) | MHz | tt, slow, fast, fast_wcs | extracted core | signoff run signoff/tia_core.toml, cc4b1dc | pass |
<!-- /results -->

## The drawn IP

Every block is drawn by one KLayout script from the kit's PCells, with the script's own straight
wires and the few helpers of layout/kitdraw.py (a PCell, a box, a via stack, a port label, a
substrate tie, a current-density mark, placing another block's GDS); `make gds` draws the four
leaves into build/gds/, then the product cell tia as one top cell (layout/tia.py) from them.

```
 tia, 450.4 x 390.8 um (layout/tia.py, doc/blocks/macro.md); x = 0 is the axis of every block
 +------------------------------------------------------------------------------+ y = 390.8
 |            +-- tia_core, turned over: R_f row and in/inr on top --+          |
 |  in pin <--| fb -> in and fbr -> inr: mirrored Metal3 straps      |--> [pd_dummy]
 | outn pin <-| buffers; vddf bar and vbp gate bar at its bottom     |--> outp pin
 |  vddf lane +------------------------------------------------------+ vbp lane |
 |  (Metal3)    channel B: vddf sheet (Metal3), vcas riser (TopMetal1)          |
 |  core vss  +-- bias: CD over its devices; vfe -> vcas stack, left --+         |
 |  lane      +------------------------------------------------------+ pdk and  |
 |  pdk pin     channel A: vddf (Metal3), vss star (Metal5), pdk (Metal4) vss lanes
 | +--------------------------------------------------------------------------+ |
 | | supply_filter: pass device and error amplifier under its cap_cmim tiles; | |
 | | its exits in a 10 um port channel on the axis                            | |
 | +--------------------------------------------------------------------------+ |
 +------------------------------ vdd pin (Metal2, 12 um) ------------------------+ y = 0
```

Sizes as drawn (the scripts' printed outline) and areas from LVS (signoff's CELL.area_um2); MIM
from the bench mim (`signoff sim signoff/tia.toml mim --corner tt --samples 0`, commit 18b23b4,
every leaf's extraction):

| block | script | outline (um) | area (um2) | cap_cmim (um2, bench mim) | own configuration and row |
|---|---|---|---|---|---|
| tia_core | layout/tia_core.py | 130.4 x 80.2 | 10,458.1 | 0 | signoff/tia_core.toml: core_bw |
| bias | layout/bias.py | 131.0 x 53.2 | 6,969.2 | 3,000 | signoff/bias.toml: bias_startup |
| supply_filter | layout/supply_filter.py | 450.4 x 227.4 | 102,421 | 74,880 | signoff/supply_filter.toml: filter_psr |
| pd_dummy | layout/pd_dummy.py | 41.0 x 28.1 | 1,152.1 | 729.5 | signoff/pd_dummy.toml: dummy_psr |
| tia, the top cell | layout/tia.py | 450.4 x 390.8 | 176,016.3 (outline) | 78,610 (row mim_um2, at most 87,400: half the kit's MIM.gR guidance of 174,800 um2 a chip) | signoff/macro.toml: macro_bw, macro_psr |

The leaves' areas are from their own configurations' runs (tia_core, bias: the clean-clone
`.ci/run` of commit f2e634a; supply_filter: `signoff run signoff/supply_filter.toml -j 2`, commit
6bc5b2d; pd_dummy: `signoff run signoff/pd_dummy.toml` on the layout of 'Two kit rules'
below); the top cell's from `signoff run signoff/macro.toml -j 4`, commit 48f0a9c.
The four leaves fill 121,000 um2 of the top cell's 176,016 um2 outline; the rest is channel A
and B, the side lanes, and the empty sides of the core and bias rows (the filter sets the width).

![The top cell tia, each block framed and named](doc/plots/tia.png)

The picture is made by `make macro-plot` (riglume/macro_plot.py, KLayout); the leaves side by
side, each named with its size, by `make leaves-plot` (doc/plots/leaves.png).

**The macro** (doc/blocks/macro.md; review R28, S7, S8): `signoff run signoff/macro.toml -j 4` on
commit 48f0a9c ends SIGNOFF PASS in 1 min 45 s on 4 cores: DRC clean, LVS of the flat
extraction against spice/tia.spice above the four leaves' schematics, capacitance extraction,
macro_bw 396.5 MHz (fast_wcs) to 597.3 MHz (slow) against 250, macro_psr 47.16 dB (slow) to
76.87 dB (tt) against 45, and the planted fault macro_fb_open (fb left unjoined to in) caught
by LVS. View: macro extracted. From the same extraction: 0.808 fF from cols to in and 0.855 fF
from colr to inr (at most 1.5 fF). vcas from the bias's follower to the core's farthest
collector: 1.39 Ohm at the kit's typical values, by hand from the drawn widths (at most 2 Ohm;
2.43 Ohm at the kit's high values; em/vcas_path.py, doc/em.md). Every other row of
signoff/tia.toml on the whole extraction, at the four corners with its mismatch samples:
`make macro-rows MACRO_JOBS=3` on commit adec2aa (48 min on 3 cores, outside CI),
doc/macro-rows.md: every row that its benches judge is met on the macro's extraction, among them
psr_budget 45.87 dB (slow sample 1; at least 45), offset at most 7.86 mV over 90 samples,
drop_sigma at most 2.74 mV, filter_drop_mismatch 0.275 V, noise 52.3-65.0 nA, zt 71.68-73.59
dBOhm, startup at most 18.7 us, the overload rows; the loop, model, mim, op and vcas_step benches
cannot run on the one top cell (their reasons are in that file), so a0, phase_margin, vce,
vce_min and filter_drop stand on the leaves (signoff/tia.toml). The crossings (`make crossings
XJOBS=4`, circuit of commit 48f0a9c, every leaf extracted; doc/crossings.md) miss a0,
phase_margin and a0_max at x_ff_3v0_hot and x_tt_cold, where the loop bench gave no value, and
read psr 44.51 dB at x_ss_3v6_cold, under the 45 dB budget that the four corners hold (F43).

**The supply filter** (doc/blocks/supply_filter.md): its second cut drawn with the pass device
as 60 fingers of 200 um and its cap_cmim tiles over the devices; its own row filter_psr 47.40 dB
(slow) to 97.53 dB (tt) against 35 (the layout of 'Two kit rules' below). With all four leaves
extracted, every one of 30 mismatch samples found its operating point in psr at tt and fast and
op at slow and fast_wcs (F27 closed): psr_budget at least 47.89 dB, vce_min_mismatch 0.317 V,
filter_drop_mismatch 0.278 V, drop_sigma at most 2.79 mV (`signoff sim signoff/tia.toml psr|op
--corner C -j 2`, commit 75f2b36, leaves extracted).

The core carries the overload clamp (doc/blocks/clamp.md): through a 2 mA, 2 ns pulse the input
rises at most 0.0995 V, vddf dips at most 48.0 mV and the output is back within 1 mV in at most
2.61 ns at the four corners (rows overload_in_rise, overload_vddf_sag, overload_recovery;
`signoff sim signoff/tia.toml recovery loop vcas_step --corner tt,slow,fast,fast_wcs --samples
0 -j 1`, commit 733b2f7, extracted core). The clamp lowers the DC linear range to 87-101 uA of DC
light at 1 dB compression (it was 188-222 uA); pulses from the dark stay within 0.07 dB to 60 uA
(datasheet runs on commit ae55d66, doc/blocks/clamp.md); on DC light the rows are not met up to
the DC linear range (datasheet, 'Output level, drift and linear range'). The core's R_f row is
ordered S R R S R S S R, as its Q1 row, so that fb and fbr, and cols and colr, leave it at
mirrored places (commit 9a930cb; `signoff sim signoff/tia.toml ac offset --samples 30 -j 3` on
it: bw 400.4-604.6 MHz, offset at most 9.62 mV over 90 samples, the supply filter then on its
schematic).

Current density (review R20): every strap and via array that carries 50 uA or more is marked in
the GDS, the top cell's straps included; `make em` (run by `make check`) sets the em bench's
currents, at every corner dark and with 100 uA of DC light, against the widths and cuts that
riglume/em.py reads from the GDS, under the kit's current-density rules ("SG13G2 Process
Specification", Rev. 1.2, section 2.15) with at least 20% margin: [doc/em.md](doc/em.md) (`make em
EM_OUT=doc/em.md`, commit adec2aa: 330 marks over the four leaves and the top cell, worst margin
29.6%, none under 20%), with the vcas path's hand figure at its end.

**Two kit rules** are checked beside signoff. The kit's KLayout deck, which signoff's drc runs,
checks the space beside wide metal (M1.e, M1.f, Mn.e, Mn.f) and LU.b (every part of n+ Activ in
the p-well within 20 um of a substrate tie) in a way that lets a breach pass: it passed
pd_dummy's two Metal5 plates 0.4 um apart (both over 10 um wide, facing over 15.9 um; M5.f asks
0.6 um) and the supply filter's tail device and middle pair devices, up to 25 um from its two
side ties, in the leaves and in the macro. The plates are now 0.6 um apart, and a third tie
(vss) runs between the filter's tail and pair. riglume/rules.py checks both rules as the kit's
rule table states them, with the deck's own values, on every drawn block in `make check`: no
marker on the five GDS files (eight on the layout before, at the places above; known answers in
tests/test_rules.py). On the layout of commit 96d4fcf `signoff run` of pd_dummy, supply_filter
and macro ends SIGNOFF PASS (dummy_psr 47.77 dB, filter_psr 47.40 dB, macro_bw 396.4 MHz,
macro_psr 47.16 dB, each its worst corner; pd_dummy extracted, supply_filter extracted, macro
extracted).

The operating point (doc/failures.md, F15): every configuration finds it by a 300 us
pseudo-transient in 50 ns steps with gear integration (optran 0 0 0 50n 300u 0). Under the
trapezoidal rule the extracted leaves' floating resistor-body nets left wrong small-signal
figures at fast (a0 11.46 against 13.92) and 8 of 90 mismatch samples without an operating
point; a 100 us run ended 0.7% short of the settled point; 100n/300u lost a sample. `make
op-check` compares every small-signal row, at every corner and mismatch sample, with a 600 us
run: every sample converged under both and every row agreed within 0.003% (commit dad6cfb, the
supply filter then on its schematic; F15's table). Start-up over mismatch (`make startup-mc
STARTUP_JOBS=2`, commit 01c753c, doc/startup.md, the supply filter then on its schematic): every
one of 30 samples at slow and fast settles within 50 us after a 1 us and a 1 ms supply ramp
(at most 22.09 us, slow, 1 us ramp).

![Layout of tia_core, drawn by layout/tia_core.py](doc/plots/tia_core.png)

The picture is made by `make layout-plot` (the same script, with KLayout's LayoutView).

![Differential transimpedance at the four corners](doc/plots/zt.png)
![Response to the 20 uA, 2 ns pulse at the four corners](doc/plots/pulse.png)

The two curves are made by `make plots` (signoff sim of the ac, pulse and model benches at the
four corners, the leaves extracted; riglume/plots.py draws them from the benches' data files,
with the model's transimpedance dashed beside the transistors').

The figures and curves that no row covers (recovery from a 2 mA overload, the DC transfer and
its 1 dB compression, the output common mode and its drift, the noise and supply-rejection
spectra to 1 GHz, the offset over 300 samples) are in the datasheet,
[doc/datasheet.md](doc/datasheet.md), from `make datasheet-runs`.

What is not built yet, or cannot be judged, stands in signoff/pending, which `make check`
prints. Today it holds the four ambient-light cancellation rows and the block alc, the next
work, so `signoff run signoff/tia.toml` ends SIGNOFF OPEN; the four drawn leaves' own
configurations and the macro's end SIGNOFF PASS.

## Continuous integration

`.ci/run` installs what it uses and calls `make check`. The clean-clone run of commit a725e03
(2026-12-24, empty HOME, nothing else running on the 8 cores) is green in **32 min 6 s**: 236
min of user time. tia_core, bias, supply_filter, pd_dummy and macro end SIGNOFF PASS; tia ends
SIGNOFF OPEN with only the four ambient-light cancellation rows open (the part alc pending); the
faults cascode_base_on_vddf, rf_rhigh, clamp_off (tia), layout_rf_segment_narrow (tia_core) and
macro_fb_open (macro) are caught; `make em` 330 marks, worst margin 29.6%. Every leaf extracted:
psr_budget at least 46.39 dB (slow sample 25; at least 45), offset at most 9.61 mV over 90
samples, vce_min_mismatch 0.317 V, filter_drop_mismatch 0.278 V, drop_sigma at most 2.79 mV, bw
399.8-597.5 MHz, zt 71.68-73.56 dBOhm, noise 52.3-64.8 nA, least phase margin 53.5 deg (fast),
power 20.26 mW, startup at most 18.7 us.

**Not met: the run is 2 min over the 30 minutes it should keep to on 8 cores, and on 2 cores it
would take about 120 minutes (236 min of simulation over 2 cores, an estimate, not run), at CI's
limit.** The cause is the supply filter's extraction: with it, one psr run of the whole IP takes
27.2 s on one core against 15.7 s with the filter on its schematic (commit 18b23b4); merging
the pass device's 60 extracted fingers into one instance took 27.5 s to 23.2 s, and leaving out
the filter's 564 wiring capacitors to 19.6 s (both by hand, on a copy of one run's netlist, not
in the design). What this work took off: the function bench's 5 ns breakpoint grid (16 min a
corner, now 3; F41) and the drop rows' own operating points (90 runs; F42); every configuration
but tia's now runs beside it (7 min of DRC, LVS, extraction and their benches hidden). Not done
and next: the filter's pass device in fewer, longer fingers (the block's height sets 200 um
fingers today) and its long resistors as bent PCells (56 units now, each a body net of its own).
Tried and taken back: listing tia.toml's long single benches (model, loop, function, recovery)
first; the clean-clone run of that commit (fed5204, same conditions) was green in 34 min 25 s
(252 min user, tia's spec check 1811 s against 1708 s), so commit 81927e5 reverts it to the
configuration that the 32 min 6 s run tested.

The costs of the macro inside that run: signoff/macro.toml took DRC 37 s, LVS 38 s, extraction
38 s, its two benches at four corners 136 s and its fault 33 s, all beside tia's spec check.

## Tools this project needs

- `signoff` (the machine's sign-off command): `make check` runs `signoff run` on every
  configuration in signoff/. Its last line is the verdict, and only **SIGNOFF PASS** is signed
  off; tia.toml ends SIGNOFF OPEN with only the cancellation rows and the part alc pending.
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (/opt/pdk), xschem 3.4, KLayout 0.30
  (draws the blocks with the kit's PCells), GNU make, patch, python3 with numpy, pytest and
  klayout (the module, which riglume/em.py reads the GDS with)
  (matplotlib for `make plots`, `make datasheet-plots` and `make datasheet`). `.ci/run` installs
  what pip and apt give and checks the rest.

## Set-up

A system Python may refuse pip installs (PEP 668), so the Python packages go into a virtual
environment under build/, as `.ci/run` does:

    python3 -m venv build/venv && build/venv/bin/python -m pip install numpy pytest klayout
    export PATH="$PWD/build/venv/bin:$PATH"

## Use

- `make`: netlists the leaves, draws the four leaves and the top cell, runs each bench once at the typical corner
  (no mismatch), side by side on the machine's cores (JOBS, default all), and prints one table
  (build/results_tt.md).
- `make check`: the test command. Builds everything from source (netlists, GDS), runs the
  measurement code's and the op bench's wiring tests (pytest), then riglume/rules.py on every
  drawn block's GDS (two kit rules that the kit's deck, as signoff runs it, lets pass: see
  "The drawn IP"), then `signoff run` on
  every configuration in signoff/: tia.toml (corners, 30-sample mismatch runs, the planted
  faults and the model bench, all four leaves extracted), the four leaves' own (DRC, LVS,
  extraction, each block's row, the layout faults) and macro.toml (the top cell: DRC, LVS and
  extraction of the whole IP, macro_bw, macro_psr, the fault macro_fb_open), then `make em`.
  Every configuration but tia's runs beside it (CHECK_BESIDE). CI's time: see "Continuous
  integration" below.
- `make gds`, `make layout-plot`, `make leaves-plot`, `make macro-plot`, `make plots`: the four
  leaves' and the top cell's GDS (build/gds, never committed), the core's picture, the drawn
  leaves side by side, the top cell's picture, the datasheet's curves.
- `make macro-rows`: every row of signoff/tia.toml on the whole extraction of the top cell, at
  the four corners with the rows' mismatch samples (riglume/macro_rows.py writes the
  configuration); outside CI; doc/macro-rows.md.
- `make em`: the current-density table (build/em/em.md; `make em EM_OUT=doc/em.md` for the
  committed one); part of `make check`.
- `make op-check`: the small-signal rows under two operating-point settings (outside CI;
  build/opcheck/table.md, doc/failures.md F15).
- `make crossings`: every bench once at the five crossings outside CI (crossings/crossings.toml,
  the drawn leaves extracted), and the op bench over 30 samples at x_ss_3v0_cold_bcs; writes
  doc/crossings.md.
- `make startup-mc`: the function bench over 30 mismatch samples at slow and fast with 1 us and
  1 ms supply ramps (outside CI); writes doc/startup.md.
- `make datasheet-runs`: the datasheet's benches (datasheet/datasheet.toml) at the four corners
  and the offset over 300 samples at tt, outside CI (measured at about an hour on 3 cores before the
  settled operating point and the drawn filter; longer now); keeps each run's
  printed lines in doc/datasheet/results/ and writes results/summary.md. `make
  datasheet-benches DS_BENCHES=NAME` reruns one bench. `make datasheet-plots`: their curves.
- `make datasheet`: reruns all that the datasheet shows (both sign-off runs, the datasheet's
  runs, every curve, the layout picture) and writes doc/datasheet.md and this README's results
  table (riglume/sheet.py, from doc/datasheet.in.md); outside CI. Its timing was measured before the
  settled operating point (about an hour); now its dclight bench alone runs more than 17 min a
  corner with every leaf extracted, and the whole target was not run to the end in this work.
- `python3 -m riglume.model PARAMS.json`: the model's figures from a parameter file, such as
  the model bench's build/signoff/tia/spec/model/CORNER/model_params.json.
- While designing: `signoff sim signoff/tia.toml BENCH --corner tt`.

## Where things are

| path | what |
|---|---|
| xschem/ | leaf cells: fe, buf, rf_pair, bias, supply_filter, pd_dummy (sizes and reasons beside the devices) |
| spice/ | tia_core (the unit that is drawn), tia_open (five loops open), tia (the product) |
| layout/ | tia_core.py, bias.py, supply_filter.py, pd_dummy.py: each leaf drawn by script from the kit's PCells; tia.py, the top cell (the product cell tia) from the leaves' GDS (make gds); kitdraw.py, the helpers they share |
| em/em.toml, benches/em.sp, riglume/em.py | the current-density run: the straps' currents at every corner and the table against the GDS (tests in tests/test_em.py); em/vcas_path.py, the vcas path's resistance by hand (S8) |
| riglume/opcheck.py | make op-check's comparison of two runs' rows (tests in tests/test_opcheck.py) |
| riglume/leaves_plot.py, riglume/macro_plot.py | the picture of the drawn leaves side by side; the top cell's, each block framed and named |
| riglume/macro_rows.py | make macro-rows' configuration: signoff/tia.toml's benches and rows on the top cell |
| benches/ | plain ngspice decks: ac, noise, psr, offset, op, pulse, loop, function, vcas_step, pdbias, recovery (the overload clamp's rows), and the datasheet's dclight, linearity, clamp_cin, psr_curve, noise_curve, vcm; harness.sp holds the package, photodiode and output loads that every deck includes; op places the four blocks itself, wired as tia_open and tia (tests/test_op_wiring.py); model/ holds the model bench's decks |
| riglume/measure.py | the figures from the benches' data (bandwidth, noise integration, pulse, settling, power, loop margin, each side's a0, the vcas step, overload recovery, DC transfer); tests in tests/test_measure.py |
| riglume/model.py, riglume/model_bench.py | the Python model as its equations; its command bench (parameters from block simulations, comparison with the whole IP); tests in tests/test_model.py |
| signoff/ | tia.toml (kind models, the whole IP with its four leaves extracted), tia_core.toml, bias.toml, supply_filter.toml, pd_dummy.toml (kind analog, each drawn leaf with its own row), macro.toml (kind analog, the top cell tia), the locked limits files (copied), pending |
| riglume/mim.py | bench mim: the IP's cap_cmim area from its netlists, each block's share (tests in tests/test_mim.py) |
| startup/ | `make startup-mc`'s configuration and its table generator (doc/startup.md; tests in tests/test_startup_table.py) |
| crossings/ | the crossings run's configuration, its table generator and its notes |
| datasheet/ | datasheet.toml: signoff/tia.toml plus the datasheet's benches (recovery, dclight, psr_curve, noise_curve, vcm), no rows |
| riglume/datasheet.py, riglume/curves.py | the datasheet runs' records and summary (tests in tests/test_datasheet.py); the datasheet's curves |
| doc/datasheet.md | the datasheet (generated by `make datasheet` from doc/datasheet.in.md and the runs: riglume/sheet.py) |
| doc/datasheet/results/ | generated: each datasheet run's printed lines, summary.md |
| tests/faults/ | planted faults, applied to a copy by signoff's faults check |
| doc/ | failures.md (design failures, cause and fix), review.md (review findings and the runs that show them), crossings.md (generated), design_review.rst, blocks/ (bias and supply filter notes) |

## Departures from the plan

- The front end's DC current comes from an hv PMOS source into col, and R_L returns col to
  vcas (second review, case 2); the plan had R_C from vddf. The source's gate line vbp comes
  from the bias block, so fe, bias and tia_core carry a port vbp that the plan's port list lacks.
- vcas is driven by an npn follower whose collector hangs one diode drop below vddf, above a
  three-level diode chain fed from the V_BE/R reference (doc/blocks/bias.md); the plan's
  two-HBT stack has no headroom at slow (second review, case 1).
- bias carries three more ports, rtap/rset (its reference loop) and vfe (the follower's
  emitters), so that the loop bench can open its two loops (R13); tia_open exposes them and
  tia ties them (rset to rtap, vfe to vcas). The follower's return ratio is Z_l/Z_f from the
  probe's current-injection run, since Tian's formula is zero across a wire between two
  one-ports (doc/failures.md, F9).
- R_f is 4.8 kOhm, not 4.4 kOhm: at 4.33 kOhm the fast corner gave 70.7 dBOhm (doc/failures.md, F2).
- Every operating point is a 300 us pseudo-transient from rest in 50 ns steps, gear
  (doc/failures.md, F4, F15); the model bench's noise deck alone starts a Newton iteration from
  the closed loop's node levels (F16).
- The op bench places the IP's four blocks itself, wired as tia_open and tia, so that signoff can
  read the nets inside the extracted core (F14); tests/test_op_wiring.py keeps the copy true.
- The crossings run (doc/crossings.md) is of commit 94f1f7b: the supply filter's second cut with
  the drawn leaves extracted, before the overload clamp and the bias block's smaller CD were
  merged; it has not been rerun since.
- The model's parameters come from the front ends opened by sums of the loop probes' injection
  runs at the closed loop's operating point, rather than from a separate deck with the loop cut
  (riglume/model_bench.py): the same operating point as the run that it is compared with.
