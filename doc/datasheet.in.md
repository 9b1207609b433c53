# Riglume TIA datasheet

{{source}}

## What it is

Riglume is a photodiode transimpedance front end for time-of-flight ranging chips, on IHP
SG13G2: about 72.7 dBOhm and 580 MHz (typical) into a 0.8 pF photodiode with a 0.3 pF pad, with
a pseudo-differential output, from a 3.0-3.6 V rail shared with logic. Each side is a
common-collector shunt-feedback front end: an npn13G2 emitter follower (Q1, four emitters)
drives a cascode CE/CB stage (Q2, four emitters; Q3, two), fed by an hv PMOS source, and R_f
(rppd, four segments, about 4.8 kOhm) returns from the cascode collector to the input. The
replica side is the same circuit with a cap_cmim dummy of the photodiode and pad and no signal;
the two emitter-follower buffers drive the pair outp/outn. An hv PMOS capacitance-multiplier
filter makes the filtered rail vddf from the shared rail and feeds the photodiode's cathode;
a V_BE/R reference and a diode-chain follower bias the cascode bases (vcas) and the PMOS
sources (vbp).

The stage inverts: photocurrent into `in` makes outn fall, so v(outp, outn) rises with light.
Every figure below is on v(outp, outn).

Views: every figure names the netlists that made it. **Leaves extracted** means the four drawn
leaves, tia_core (both front ends, both buffers and rf_pair, layout/tia_core.py), bias,
supply_filter and pd_dummy, each simulated from the Magic extraction of its drawn layout
(capacitance only), with the nets between them from spice/tia.spice (signoff/tia.toml, and
datasheet/datasheet.toml, which includes it). **Extracted core** means tia_core from its
extraction and the other blocks from their schematics (signoff/tia_core.toml, row core_bw).
**Macro extracted** means the whole drawn top cell tia (layout/tia.py: the four leaves and the
nets between them) simulated from its flat extraction (signoff/macro.toml, rows macro_bw and
macro_psr). **Model against the extracted leaves** means riglume/model.py with its parameters
from block simulations at the same corner (section "Model"), compared with the leaves-extracted
runs. Nothing here is from a laboratory measurement.

## Pins

The levels are the op bench's (`signoff run signoff/tia.toml`, bench op, no light), at tt and
over the four corners.

{{pins}}

## Operating conditions

| condition | range | note |
|---|---|---|
| supply vdd | 3.0 to 3.6 V, 3.3 V typical | through 1 nH and 0.5 Ohm of package in every bench; shared with logic |
| temperature | -20 to 85 C | |
| photodiode | 0.8 pF, anode on in, cathode on pdk; pad 0.3 pF from in to vss | the benches' photodiode model, 1 GOhm of leakage |
| photodiode bias | pdk - in, about 1.4 V at tt in the dark (op bench) | pdk is fed from vddf inside; see the rows pd_bias_shift and pd_bias_min |
| load | 150 fF on each output | the comparator's input |
| process corners | tt (tt, 3.3 V, 27 C); slow (ss, wcs passives and HBTs, 3.0 V, -20 C); fast (ff, bcs, 3.6 V, 85 C); fast_wcs (ff, wcs passives and HBTs, 3.6 V, 85 C) | the locked corners of signoff/tia.limits.toml |

## Electrical characteristics

Every row of the specification and of the project, with its least, typical (tt) and largest
figure over the corners where it is judged (the worst item or sample at each corner: a0 takes
the lower of the two sides, phase_margin the least of the five loops, the mismatch rows the
worst of 30 samples), its limit, its view and the run that made it. The last column is
signoff's own status of the row.

{{rows}}

## Output level, drift and linear range

The outputs sit one V_BE below the collectors. The common mode and the rails at each corner
(op bench of `signoff run signoff/tia.toml`, leaves extracted):

{{op}}

The drift of the output common mode over the four corners is the spread of its first line. The
same levels from a deck that reads only the outputs:

{{vcm}}

DC light up to and past the linear range (bench dclight, `make datasheet-runs`): a DC
photocurrent from 0 to 400 uA in 5 uA steps, one operating point a step (each the
configuration's own pseudo-transient, gear integration; doc/failures.md, F20). The slope at 0
is (v(5 uA) - v(0)) / 5 uA; the 1 dB compression point is the first current where v(outp,outn)
falls 1 dB below that slope times the current, and its level is the output there.

{{dclight}}

**DC linear range: 87 to 101 uA of DC photocurrent to 1 dB compression** (97.7 uA at tt, 96.2
at slow, 100.5 at fast, 87.4 at fast_wcs; 348 to 411 mV of v(outp, outn) there). It is set by
the overload clamp (below), which starts to take current once col has fallen about 0.3 V, so
at 100 uA the transfer is 1.0 to 1.7 dB compressed. Figures from `python3 -m riglume.datasheet
run dclight -- signoff sim datasheet/datasheet.toml dclight --samples 0 -j 2` on commit ae55d66,
core, bias and pd_dummy extracted. At slow the operating point at 380 uA failed
(doc/failures.md, F29), so that run exited 1; its slow figures are riglume.measure dclight on
the run's own 0-375 uA points (doc/blocks/clamp.md). Before the clamp (commit cc4b1dc) the
transfer stayed within 0.05 dB to 100 uA and compressed at 188-222 uA, where v(outn), the signal
side's output, fell to 0 V. With the clamp the output no longer clips: v(outn) stays 0.3-0.4 V
above vss up to 400 uA. The common mode falls with light by half the differential signal, since
only outn moves; the comparator's input must accept it from its dark value down to that at the
largest light expected. The photodiode's bias falls by 0.055 to 0.066 V from dark to 100 uA (row
pd_bias_shift; pdbias bench, commit ae55d66).

The rows are met in the dark. DC light lowers the small-signal transimpedance well before the DC
transfer's 1 dB point, because the clamp starts to conduct: a 20 uA, 2 ns pulse on 80 uA of DC
light fails the function row at tt, slow and fast_wcs, so until the cancellation loop is built
the usable DC light lies well below the DC linear range.

The 2 ns pulse against its height, 20 to 160 uA, each peak's compression against the 20 uA
pulse scaled (bench linearity, `python3 -m riglume.datasheet run linearity -- signoff sim
datasheet/datasheet.toml linearity --samples 0 -j 2`, commit ae55d66, core extracted):

{{linearity}}

**Pulse linear range:** within 0.07 dB to 60 uA at every corner (three times the rows' 20 uA);
1 dB compression between 100 and 120 uA at tt, slow and fast, and at about 93 uA at fast_wcs.

## Overload clamp

Each front end carries a clamp (QCA and QCB, npn13G2, collector on in, emitter on col, base on
vr; vr = vcas + 100 uA x RR, RR rppd 18 squares; doc/blocks/clamp.md) that keeps Q1 and Q3 out
of saturation. **The clamp's level**, how far its bases sit above col in the dark, is 0.323 V at
tt, 0.355 V at slow, 0.271 V at fast and 0.268 V at fast_wcs; it follows V_BE, as the devices'
turn-on does. Off, the two devices carry 1.4 to 70 pA and add 5.7 to 7.0 fF at in, 8.4 to 9.6 fF
with their extracted wiring. Figures from `signoff sim datasheet/datasheet.toml clamp_cin
--schematic --samples 0 -j 2` on commit 0b3a78a (schematic: the extraction has no node vr) and
the extracted core's capacitance on in (11.19 fF against 8.54 fF without the clamp). It costs
2 x 100 uA from vddf, which return into vcas.

## Supply rejection

The row psr judges the differential output. A single output rejects the supply far less, since
the difference cancels what both sides share (psr bench, extracted core, 100 kHz to 50 MHz):

{{psr}}

Each output alone rejects the supply by 27 to 31 dB at the four corners and by 24.3 dB at ss,
3.6 V, -20 C, under 35 dB at every corner (psr_se_db; macro extracted, the crossing with the
leaves extracted): no row binds a single output, and a single-ended next stage would see it. The
differential figure at the corners is set by how well the dummy photodiode's capacitance
(cap_cmim, which moves with the cap corner) matches the photodiode's (a fixed 0.8 pF in the
benches): at tt they match exactly and the difference is 76.9 dB; at the other corners the
mismatch leaves 47.2 to 48.9 dB (macro_psr). A real photodiode's capacitance spread against the
dummy's sets the product's figure. The spectra to 1 GHz are in doc/datasheet/results (psr_curve)
and the curve below.

## Recovery from overload

A 2 mA, 2 ns photocurrent pulse with 200 ps edges, 100 times the pulse of the rows overshoot
and tail, from the dark operating point (bench recovery, `make datasheet-runs`). The recovery
time counts from the input's falling edge at half height until v(outp, outn) last leaves
+-1 mV of its dark value (1 mV is about 1% of the 20 uA pulse's peak), or 1% of this pulse's
own peak:

{{recovery}}

The overload clamp takes the pulse: the photocurrent runs from in through QCA and QCB into col,
so v(in) rises by only 0.074-0.099 V over the corners (row overload_in_rise, at most 0.25 V),
the filtered rail vddf dips by 16-22 mV (row overload_vddf_sag, at most 100 mV) and vcas by
14-23 mV, and v(outp, outn) is back within 1 mV of its dark value 1.6 to 2.5 ns after the
falling edge (row overload_recovery, at most 10 ns). v(outn) stays 0.21-0.32 V above vss. The
photodiode stays reverse-biased by at least 0.94 V (slow; row pd_bias_min). Run: `python3 -m
riglume.datasheet run recovery -- signoff sim datasheet/datasheet.toml recovery --samples 0
-j 2` on commit ae55d66, core, bias and pd_dummy extracted. Before the clamp (commit a18e16c,
tt) in rose 0.62 V, vddf dipped 325 mV, and recovery to 1 mV took 14.7 ns.

## Offset over 300 mismatch samples

The row offset takes 30 samples at each of three corners; `make datasheet-offset300` takes 300
at tt:

{{offset300}}

## Model

riglume/model.py gives the transimpedance Zt(s) = -R_f A(s) / (1 + A(s) + R_f/R_in +
s R_f C_in), A(s) = A0 / (1 + s tau_A), behind the buffer's gain G_b(s); each side's input noise
i_n^2 = 4kT/R_f + 2q I_B1 + e_n^2 (2 pi f C_in)^2 + v_nb^2 / |Zt|^2, the two sides' powers
added; the sensitivity 10 log10(Q i_n,rms / R / 1 mW) with Q = 7 and R = 0.5 A/W over 1 to
250 MHz; and each side's supply gain from its open-loop supply paths. Its parameters come from
block simulations at each corner (riglume/model_bench.py: the front ends opened by sums of
injection runs at their R_f returns, and their own .noise), never from the transimpedance run
that it is compared with. The command bench `model` of `signoff run signoff/tia.toml` printed:

{{model}}

## The drawn core

`signoff run signoff/tia_core.toml` (view: extracted core):

{{core}}

## The drawn macro

The product cell tia drawn as one top cell by layout/tia.py: the four leaves placed and the nets
between them (fb to in, fbr to inr, vddf, vcas, vbp, vss, pdk, inr to the dummy) drawn as the
script's own wires; `signoff run signoff/macro.toml` (view: macro extracted; its rows macro_bw and
macro_psr are in the table of electrical characteristics):

{{macro}}

## Curves

Each curve names the run that made it in its footnote.

![Differential transimpedance at the four corners, extracted core, with the model's curves](plots/zt.png)

![Response to a 20 uA, 2 ns pulse at the four corners](plots/pulse.png)

![Input noise density at the four corners](plots/noise.png)

![Supply rejection against frequency, differential and single-ended](plots/psr.png)

![Recovery from a 2 mA, 2 ns pulse](plots/recovery.png)

![DC transfer](plots/dc.png)

![Layout of tia_core, drawn by layout/tia_core.py (make layout-plot)](plots/tia_core.png)

![The drawn top cell tia, each placed block framed and named (make macro-plot, riglume/macro_plot.py on build/gds/tia.gds)](plots/tia.png)

## Reruns

`make datasheet` reruns everything that this datasheet shows: the netlists and the GDS, `signoff
run` on the three configurations (signoff/tia.toml, signoff/tia_core.toml, signoff/macro.toml),
the datasheet's own benches at the four corners and the 300-sample offset (`make datasheet-runs`,
results kept in doc/datasheet/results/, failures too), the curves and pictures (`make plots`,
`make datasheet-plots`, `make layout-plot`, `make macro-plot`), and then this file and the
README's results table (`python3 -m riglume.sheet`). `make datasheet DS_JOBS=4` gives every run
four simulations at a time.
