# Riglume datasheet: the figures and curves that no sign-off row covers

The sign-off rows and their figures are in the README's results table. This page adds the
overload recovery, the DC transfer and its compression, the outputs' common mode, the noise
and supply-rejection spectra and the offset over 300 samples.

**View.** Every figure here is from the core (tia_core: both front ends, both buffers, rf_pair)
extracted from its drawn layout, capacitance only, with the supply filter, bias and pd_dummy
from their schematics, as signoff/tia.toml sets. **Bench.** Each deck includes
benches/harness.sp: the supply through 1 nH and 0.5 Ohm, the photodiode as 0.8 pF with 1 GOhm
from in to pdk and 0.3 pF of pad, 150 fF on each output. **Corners.** tt (3.3 V, 27 C), slow
(ss, wcs, 3.0 V, -20 C), fast (ff, bcs, 3.6 V, 85 C), fast_wcs (ff, wcs, 3.6 V, 85 C); no
mismatch unless a row says so.

**Runs.** `make datasheet-runs` runs each bench of datasheet/datasheet.toml at the four corners
(`signoff sim datasheet/datasheet.toml BENCH --samples 0 -j 3 --out build/datasheet/BENCH`)
and the offset over 300 samples at tt; each run's printed lines are kept, with the command,
commit and date, in doc/datasheet/results/BENCH.txt, and collected in
[results/summary.md](results/summary.md) (least, typical, largest, spread, every corner). The
figures below are copied from those files. The runs on this page:

| bench | what | commit | date (UTC) |
|---|---|---|---|
| recovery | 2 mA, 2 ns pulse: recovery, peak, clipping | c6e5f57 | 2026-12-23 03:40 |
| dclight | DC photocurrent 0 to 400 uA | edbae41 | 2026-12-23 04:15 |
| psr_curve | supply rejection, 100 kHz to 1 GHz | c6e5f57 | 2026-12-23 04:12 |
| noise_curve | input noise density, 1 MHz to 1 GHz | c6e5f57 | 2026-12-23 04:13 |
| vcm | the outputs at the operating point | c6e5f57 | 2026-12-23 04:13 |
| offset300 | offset, 300 mismatch samples at tt (`signoff sim signoff/tia.toml offset --corner tt --samples 300 -j 3`) | b14b2e6 | 2026-12-23 03:15 |

They were made by the targets that `make datasheet-runs` calls, one at a time: `make
datasheet-offset300`, `make datasheet-benches`, then `make datasheet-benches DS_BENCHES=dclight`
after its first run failed (F16), and `make datasheet-summary`.
The circuits (xschem/, spice/, layout/) and signoff/tia.toml are the same at the three commits;
they differ in the datasheet's benches and scripts only (dclight's integration method, F16).
`make datasheet-plots` draws the curves (riglume/curves.py) from the same runs; each PNG's
footnote names its run.

## Overload: the 2 mA, 2 ns pulse (bench recovery)

benches/recovery.sp drives 2 mA for 2 ns at half height with 200 ps edges (rising from 5 ns,
falling through half height at 7.1 ns) from the dark operating point, as the pdbias bench
does, and reads 400 ns; riglume.measure recovery takes y = v(outp,outn) less its dark value:

- **t_rec_1mv_ns, the recovery time from overload**: from the input's falling edge at half
  height until y last leaves +-1 mV of its dark value (where it re-enters). 1 mV is about 1%
  of the 20 uA pulse's 77-96 mV peak, so an echo after the overload reads within about 1%.
- t_rec_1pct_ns: the same to within 1% of this pulse's own peak (8-10 mV).
- t_fall_ns: from the input's fall until y falls through half its peak (how long the output
  stays up after the light has gone); undershoot_mv: the most y goes below dark after its peak.
- The extremes of each node against its dark value: v(outn), v(outp), v(in), pdk - in.

| figure | tt | slow | fast | fast_wcs |
|---|---|---|---|---|
| recovery to +-1 mV, t_rec_1mv (ns) | 14.5 | **19.1** | 4.3 | 14.2 |
| recovery to +-1% of peak, t_rec_1pct (ns) | 3.64 | 3.70 | 3.14 | 4.00 |
| output's fall after the input's, t_fall (ns) | 2.53 | 2.66 | 2.25 | 2.28 |
| peak of v(outp,outn) (mV) | 906.9 | 954.9 | 836.7 | 853.4 |
| undershoot after it (mV) | 138.4 | 113.1 | 39.1 | 0.3 |
| v(outn): dark / least (V) | 0.839 / -0.0003 | 0.889 / -0.0011 | 0.776 / -0.0003 | 0.795 / -0.0002 |
| v(outp): dark / largest (V) | 0.839 / 0.909 | 0.889 / 0.955 | 0.776 / 0.837 | 0.795 / 0.854 |
| v(in): dark / largest (V) | 1.635 / 2.252 | 1.734 / 2.353 | 1.507 / 2.125 | 1.534 / 2.133 |
| pdk - in: dark / least (V) | 1.418 / 0.761 | 1.037 / 0.389 | 1.829 / 1.167 | 1.803 / 1.178 |

What clips: **the outputs.** The signal side's output v(outn) falls from its dark level to 0 V
(least -0.2 to -1.1 mV) and stays there through the pulse, so the differential peak is outn's
dark level plus the 59-69 mV that the replica's output v(outp) rises (pdk dips, and the dummy
photodiode couples it to inr). **The input does not clip**: v(in) rises by 0.6 V and the
photodiode stays reverse-biased, pdk - in at least 0.39 V (slow), as the pd_bias_min row
holds. The output stays clipped 2.3-2.7 ns after the light has gone, then swings up to 138 mV
below dark (tt) and returns; a tail of a few millivolts decays over tens of nanoseconds (slow
is the last to enter 1 mV; at fast a +0.8 mV tail stays inside the band). What sets the 2.5 ns
hold and the tail was not isolated on this bench.

![Response to the 2 mA, 2 ns pulse at the four corners](../plots/recovery.png)

## DC transfer and linear range (bench dclight)

benches/dclight.sp steps a DC photocurrent from 0 to 400 uA in 5 uA steps, one operating point
a step, each the configuration's own pseudo-transient from rest (gear integration, as pdbias;
doc/failures.md, F16). riglume.measure dclight: the slope at 0 is (v(5 uA) - v(0)) / 5 uA; the
1 dB compression point is the first current where y falls 1 dB below that slope times the
current (linear between steps), and its level is y there.

| figure | tt | slow | fast | fast_wcs |
|---|---|---|---|---|
| DC transimpedance, slope at 0 (kOhm) | 4.345 | 4.795 | 3.877 | 4.684 |
| v(outp,outn) at 100 uA (mV) | 433.4 | 478.2 | 386.9 | 466.1 |
| compression at 100 uA (dB) | -0.023 | -0.023 | -0.018 | -0.042 |
| 1 dB compression current (uA) | 215.5 | 207.3 | 221.9 | **188.2** |
| 1 dB compression level (mV) | 834.6 | 885.9 | **766.9** | 785.5 |
| largest v(outp,outn), the clip (mV) | 837.4 | 887.0 | 773.7 | 791.6 |
| output common mode: dark / 100 uA (V) | 0.839 / 0.622 | 0.889 / 0.649 | 0.776 / 0.582 | 0.795 / 0.561 |
| pdk - in: dark / 100 uA (V) | 1.418 / 1.360 | 1.037 / 0.975 | 1.829 / 1.772 | 1.803 / 1.732 |

Up to 100 uA the transfer is linear within 0.05 dB at every corner. It compresses 1 dB at
188-222 uA and 767-886 mV; the earlier review's 769-889 mV agrees, its 189-248 uA reached higher
than these runs. The compression is a hard clip, not a gradual one: the 1 dB level lies within
1% of the largest output, and both equal the dark output common mode, because v(outn) falls to
0 V (least 0.4-9 uV) while v(outp) barely moves. **The linear range of v(outp,outn) is the
outputs' dark level, 0.78-0.89 V.** The common mode moves with light, from 0.78-0.89 V dark to
0.56-0.65 V at 100 uA (half the differential signal, as only outn moves). The photodiode bias
falls by 0.06-0.07 V from dark to 100 uA (the pd_bias_shift row) and stays above 0.97 V; past
the clip it falls further (0.78 V at 400 uA at tt; the curve).

![DC transfer, common mode and photodiode bias against the DC photocurrent](../plots/dc.png)

## Output common mode and its drift (bench vcm)

benches/vcm.sp reads only the top-level nets outp and outn at the operating point, so it runs on
the extracted core (the op bench cannot probe inside it: doc/failures.md, F14).

| figure | tt | slow | fast | fast_wcs | spread |
|---|---|---|---|---|---|
| v(outp) (V) | 0.8394 | 0.8889 | 0.7760 | 0.7951 | 0.113 |
| v(outn) (V) | 0.8393 | 0.8889 | 0.7760 | 0.7951 | 0.113 |
| output common mode (V) | 0.8394 | 0.8889 | 0.7760 | 0.7951 | **0.113** |
| v(outp) - v(outn), no mismatch (uV) | 6.0 | 7.7 | 5.9 | 8.0 | |

The common mode drifts by 113 mV over the corners, highest at slow (cold, 3.0 V) and lowest at
fast (hot, 3.6 V). The op bench on the schematic (`signoff sim signoff/tia.toml op --schematic
--samples 0`, the same commit, not kept) printed vcm_out_v 0.83935, 0.88889, 0.77596 and
0.79507 V, the same to 10 uV: the extraction adds capacitance only.

## Input noise density (bench noise_curve)

.noise of v(outp,outn) referred to the photocurrent source, replica included, 1 MHz to 1 GHz
(benches/noise_curve.sp; the noise bench stops at 300 MHz and writes no spectrum to 1 GHz).

| figure | tt | slow | fast | fast_wcs |
|---|---|---|---|---|
| at 10 MHz (pA/sqrt(Hz)) | 2.79 | 2.48 | 3.17 | 2.99 |
| at 100 MHz | 3.15 | 2.90 | 3.50 | 3.56 |
| at 250 MHz | 4.63 | 4.49 | 4.95 | 5.66 |
| at 1 GHz | 15.1 | 14.7 | 16.1 | 19.0 |
| integrated 1-250 MHz (nA) | 55.4 | 52.0 | 60.8 | 64.6 |

The integrated figure repeats the noise row's (55.4 nA at tt, 64.6 nA at fast_wcs), from the
same grid. The density is flat within 4% from 1 to 50 MHz, 12-16% higher at 100 MHz, and rises
nearly as f from 300 MHz to 1 GHz.

![Input-referred noise density at the four corners](../plots/noise.png)

## Supply rejection against frequency (bench psr_curve)

AC on the supply source ahead of the package, 100 kHz to 1 GHz (benches/psr_curve.sp; the psr
bench stops at 50 MHz and writes no spectrum). Rejection is -20 log10 |v(out) / v(vsup)|.

| figure | tt | slow | fast | fast_wcs |
|---|---|---|---|---|
| differential, least over 100 kHz-50 MHz (dB) | 105.3 | 54.6 | 53.3 | 55.9 |
| differential, least over 100 kHz-1 GHz (dB) | 77.5 | 54.6 | 53.3 | 55.9 |
| differential at 100 MHz / 1 GHz (dB) | 112.2 / 77.5 | 57.5 / 70.0 | 56.2 / 65.1 | 60.0 / 78.7 |
| v(outp) alone, least over 100 kHz-1 GHz (dB) | 34.9 | **34.7** | 35.2 | 36.1 |
| v(outn) alone, least over 100 kHz-1 GHz (dB) | 34.9 | 35.6 | **34.2** | 37.0 |

The differential figures to 50 MHz repeat the psr row's. The least differential rejection lies
at 25-34 MHz at slow, fast and fast_wcs; above 50 MHz it rises again. What sets it is the match
of the two inputs' capacitance: the dummy photodiode (pd_dummy) is cap_cmim, which moves with
the cap corner, while the bench's photodiode is a fixed 0.8 pF. Scratch runs of psr_curve (a
copy of the configuration with three more corners, not kept) gave 55.2 dB at tt with cap wcs,
52.7 dB at tt with cap bcs, and 100.7 dB at fast with cap typical. So the 105 dB at tt is an
exact match, and a real photodiode's capacitance spread against the dummy's sets the product's
rejection. Each output alone rejects the supply by only 34-37 dB at 22-32 MHz, below the 35 dB
of the differential row at slow (outp, 34.7 dB) and fast (outn, 34.2 dB); no row binds a single
output, and a single-ended next stage would see it.

![Supply rejection, differential and single-ended, at the four corners](../plots/psr.png)

## Offset over 300 mismatch samples (offset300)

`signoff sim signoff/tia.toml offset --corner tt --samples 300 -j 3` (signoff's fixed seeds:
its first 30 samples are make check's); |v(outp) - v(outn)| at the operating point, no light.
signoff labels the row "met on the schematic" because bias, supply filter and pd_dummy have no
layout; the core in these runs is the extracted one.

| figure | value |
|---|---|
| samples | 300 |
| largest | 9.22 mV (sample 210) |
| 99th percentile | 8.69 mV |
| mean / median of the magnitude | 3.16 / 2.90 mV |
| sigma of the magnitude (signoff) | 2.16 mV |
| rms, the sigma of the signed offset for a zero mean | 3.83 mV (from offset300.values.csv) |

The worst of the first 30 samples is 8.78 mV, as make check found; over 300 it is 9.22 mV,
against the 20 mV row (5.2 times the rms).

## Pulse response

The 20 uA, 2 ns pulse at the four corners is `make plots`'s doc/plots/pulse.png (README).

## What was not run

- No mismatch on the datasheet benches (recovery, dclight, psr_curve, noise_curve, vcm): each
  ran once a corner. Mismatch figures are the offset300 run's and the sign-off rows'.
- Not at the crossings of crossings/crossings.toml; only the four corners.
- The recovery bench does not repeat a small pulse after the overload; its 1 mV band stands
  for that.
