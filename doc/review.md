# Review findings and what shows them handled

"Riglume TIA: design review of the plan" found ten faults, R1-R10,
six of them serious. Each serious finding below names the row or run that shows it handled,
with its typical figure and the run that made it. All figures are from the schematic, made by
`signoff run signoff/tia.toml` of 2026-12-22 (build/signoff/tia/spec/values.csv), unless a line
names another run.

| id | finding | what the design does | shown by | typical figure (run) | status |
|---|---|---|---|---|---|
| R1 (serious) | offset budget three times too small | Q1, Q2 and each buffer are four separate one-emitter npn13G2 instances (xschem/fe.sch, buf.sch), never Nx or m | row offset, 30 samples at each corner | worst of 30 at tt 9.75 mV; worst at any corner 10.34 mV (fast, sample 18), limit 20 | handled |
| R2 (serious) | no V_CE window for HBTs fed from vddf through a drop | collectors of Q1 and both buffers on vcas; the only HBT fed from vddf is the vcas follower, whose collector hangs one diode drop (QT1-20) below vddf | rows vce and vce_min at every corner; op prints vce_min_v | vce_max 1.011 V, vce_min 0.627 V at tt; vce_max 1.268 V at fast; vce_min 0.328 V at slow (the follower) | handled; the crossings run (`make crossings`, doc/crossings.md: ss at 3.6 V, ff at 3.0 V and three more, schematic) met every row, vce_min least at 0.314 V (ss, 3.0 V, -20 C, bcs passives) |
| R3 (serious) | model put the amplifier pole outside the loop | riglume/model.py: Zt = -R_f A(s) / (1 + A(s) + R_f/R_in + s R_f C_in) with A(s) = A0/(1 + s tau_A) inside the loop, the buffer's G_b(s) after it; noise power of both sides added (the replica's factor 2) with the buffer's term; parameters from block simulations at each corner (riglume/model_bench.py: the front ends opened by sums of injection runs, their own .noise), never from the transimpedance run they are compared with | row model_bw at every corner (command bench model, extracted core); tests/test_model.py: a second-order case at Q = 0.7 with its poles in both orders, and the pole-outside-the-loop form falling more than 30% short of it | bw_err 3.32% (tt: model 559.6 MHz against 578.7), 5.19% (slow), 0.08% (fast), 1.73% (fast_wcs); sensitivity -31.19 dBm (tt), -30.50 dBm (fast_wcs) (`signoff sim signoff/tia.toml model --samples 0`, 2026-12-23, core extracted) | handled |
| R4 (serious) | figures written for a positive pulse on an inverting stage | the signal side drives outn, the replica outp; every figure is on v(outp,outn) less its baseline; riglume.measure refuses a response whose peak is not positive | rows function_tt, function, overshoot, tail; tests/test_measure.py (test_pulse_negative_fails, test_pulse_cli_negative_exits) | function_tt 88.1 mV; overshoot 0.0 %; tail 0.016 % | handled |
| R5 (serious) | supply filter cannot start within 100 us | the pass device's gate sits on a diode-connected copy (MD, 1/100) pulled by MC, with no slow gate RC; loop crossover 2.0-2.9 MHz (doc/blocks/supply_filter.md); final values from a separate operating point; idle 300 us, at least three times the limit | row startup at every corner; row phase_margin (filter loop) | startup 9.37 us (tt), 15.27 us (slow); filter phase margin 66.6 deg (tt), 63.7 deg (fast) | handled |
| R6 (serious) | cascode current spreads 2.5x and squeezes Q2/Q3 at fast | a bias-referenced hv PMOS source (19 reference units, 1.9 mA) feeds col; R_L returns col to vcas, 0.13-0.16 V below it, so R_L's current only trims the cascode current (second review, case 2) | rows a0, a0_max, zt, bw at every corner; op prints vce_min_v and vbc_q3_v | a0 16.17 (tt), 13.72 (fast), 17.67 (slow); zt 72.70 dBOhm (tt), 71.55 (fast); vbc_q3_v -0.146 V (`signoff sim signoff/tia.toml op --corner tt`) | handled |
| R7 | vcas listed as 0.85 V | vcas = 3 V_BE(chain) - V_BE(follower), about 1.49 V at tt | op | vbc_q3_v = vcas - col = -0.146 V (tt, as above) | handled |
| R8 | supply-rejection budget optimistic | the filter alone gives -15 dB at worst from 1 to 50 MHz (doc/blocks/supply_filter.md); the front ends and the replica carry the rest | rows psr, psr_mismatch | psr 103.8 dB at tt without mismatch; 52.3 dB worst of 90 samples (fast) | handled; the filter's own -20 dB target is missed by 5-6 dB (doc/blocks/supply_filter.md) |
| R9 | noise terms left out | Q1 and Q2 as four instances (r_bb/4); the buffers are inside the .noise run | row noise; a scratch .noise run of one rppd (w 2 um, l 32.4 um, about 4.23 kOhm) at tt | 55.8 nA (tt), 62.1 nA (fast); the rppd gave 1.98 pA/rtHz, equal to sqrt(4kT/R) for 4.23 kOhm, so the kit's poly resistors are noisy in .noise | handled |
| R10 (serious) | slow corner starts every HBT cold at zero current | the bias chain is fed by a V_BE/R reference mirror (97 uA at slow against 100 uA at tt), never by a resistor from vddf; the function bench uses gear, reltol 1e-4 and a computed t=0 point | rows function and startup at slow | function 98.97 mV, startup 15.27 us at slow | handled |

## Review of the first circuit: R11-R19

"Riglume TIA: design review of the plan", second table ("Review of the first circuit"), found
nine more, R11-R19, four of them serious. Figures marked "extracted" are from `make check` of
2026-12-23 (`signoff run signoff/tia.toml`, build/signoff/tia/spec/values.csv), with tia_core
simulated from its extracted layout and the other blocks from their schematics; "schematic"
figures name their own run.

| id | finding | what the design does | shown by | typical figure (run) | status |
|---|---|---|---|---|---|
| R11 (serious) | the three corners miss the worst bandwidth, A0 and noise | the locked fourth corner fast_wcs (ff, 3.6 V, 85 C, wcs passives and HBTs); every row runs there | every row at fast_wcs | extracted at fast_wcs: bw 397.1 MHz, a0 13.24, noise 64.6 nA, zt 73.38 dBOhm, psr 55.9 dB; all rows met | handled |
| R12 (serious) | the function bench read its pulse with a 5 ns step | benches/function.sp: a bench-only breakpoint source (Vgrid) puts a time point every 20 ps from 310 us, the pulse bench's largest step | function and pulse peaks at tt | extracted: function 86.77 mV, pulse 86.75 mV (0.03%; `signoff sim signoff/tia.toml pulse --corner tt`); schematic: 86.752 against 86.753 mV | handled |
| R13 (serious) | the bias block's own loops had no stability shown | bias ports rtap/rset (V_BE/R reference loop, start-up branch inside it) and vfe (vcas follower), exposed by tia_open and tied by tia; the loop bench probes both; benches/vcas_step.sp steps vcas's load by 0.5 mA | row phase_margin on all five loops; vcas_step figures | schematic (`signoff sim signoff/tia.toml loop vcas_step --samples 0`, 2026-12-23): reference 92.9 deg, follower 91.0 deg at tt, least 89.9 deg (follower, slow); vcas step 8.1 mV, 0.6 mV past the new level, settled to 1 mV in 1.2 ns at tt | handled; the follower's return ratio is Z_l/Z_f, not Tian's formula (doc/failures.md, F9) |
| R14 (serious) | the photodiode bias pdk fed through 8.1 kOhm | supply_filter feeds pdk through RP 342 Ohm with CP 88 pF (30 ns, as before, so psr holds) | project rows pd_bias_shift (<= 0.1 V) and pd_bias_min (>= 0 V), bench pdbias, every corner | extracted: shift 0.059 V at tt, 0.071 V worst (fast_wcs); least bias through the 2 mA pulse 0.76 V at tt, 0.389 V worst (slow) | handled (doc/failures.md, F6-F8) |
| R15 | wire loads inside the leaves that are drawn | fe, buf and rf_pair lose their cparasitic; the core's capacitance comes from extraction | lvs | 44 devices and 10 ports match; 342.3 fF of wiring (`signoff run signoff/tia_core.toml`) | handled |
| R16 | R_L's contact heads about 15% of it | R_L is rppd 4 x 6.85 um: heads 17.5 Ohm of about 460 (3.8%), the same cell on both sides | a0 at every corner | extracted: a0 16.34 at tt, 11.64-18.03 over the corners | handled |
| R17 | output common mode nowhere stated | the op bench prints vcm_out_v; the datasheet (doc/datasheet.md, 'Output level, drift and linear range') states the level at each corner, its drift over the corners and the linear range from the dclight bench (a hard clip at the dark output level, v(outn) reaching 0 V), and the single-ended supply rejection | op (extracted core), dclight and vcm (`make datasheet-runs`) | extracted: 0.839 V tt, 0.889 V slow, 0.776 V fast, 0.795 V fast_wcs (a drift of 113 mV); 1 dB compression at 188-222 uA and 767-886 mV (doc/datasheet/results/dclight.txt, commit edbae41) | handled |
| R18 | loop.sp printed a0 twice under one name | each side's a0 is its own column; riglume.measure loop --a0 signal,replica checks each and fails on a missing, zero or garbled side | tests/test_measure.py (the a0 tests) | extracted: 16.3447 and 16.3446 at tt | handled |
| R19 | comments contradicted the netlist | bias.sch (mirror x19 for 1.9 mA, and the other figures), buf.sch (V_CE 0.57-0.71 V, RE 1.61 kOhm), fe.sch (RE1, MS at fast_wcs), supply_filter.sch (RB 518 kOhm) follow the netlist | reading each comment against the netlist and the op bench | | handled |

## Planted circuit faults

"Riglume TIA: architecture and budgets", section 7, and the Riglume TIA specification, section 8, ask for two
circuit faults, one of which moves a figure of the model. Both are [[fault]] entries of
signoff/tia.toml, patches in tests/faults/ that change the schematic and the layout script
alike (so that LVS still matches on the patched copy).

| fault | what it plants | caught by | how far it moves the figures (run) |
|---|---|---|---|
| cascode_base_on_vddf | Q3's bases on vddf in place of vcas (xschem/fe.sch, layout/tia_core.py) | row vce (op bench, extracted core) | vce_max 1.56, 1.65, 1.47, 1.48 V at tt, slow, fast, fast_wcs against 1.01-1.27 V clean (op bench on a patched copy; doc/failures.md, F19) |
| fault_rf_rhigh | the eight R_f segments of rf_pair in rhigh in place of rppd, same w and l (xschem/rf_pair.sch, layout/tia_core.py) | row bw | transistors: bw 578.7 -> 102.3 MHz at tt, below 250 MHz at every corner (71.9 MHz at fast_wcs); the model at tt: R_f 4792 -> 25820 Ohm, bandwidth 559.6 -> 98.5 MHz, within 3.7% of the transistors' (`signoff sim signoff/tia.toml model --corner tt` on a patched clone of commit b795d4a) |


## Review of the drawn core: R20-R24

"Riglume TIA: design review of the plan", section "Review of the drawn core", found five more,
R20-R24, two of them serious. The runs named here are this issue's; "extracted" means every
drawn leaf simulated from its extraction.

| id | finding | what the design does | shown by | figure (run) | status |
|---|---|---|---|---|---|
| R20 (serious) | the source current passed through 2 x 2 Via2 arrays rated for 1.6 mA; other straps on the limit | layout/tia_core.py sizes every strap and via array for the worst corner with 100 uA of DC light: Q3 5 x 1 collector and 2 x 3 emitter cuts with 1 um straps, Q2 3 x 1 collector cuts and its emitter straight to a 5 um Metal4 vss bar, 2 um col and x tracks, 1.6 um drain bar and col lanes with 3 x 3 cuts, a 3 um Metal2 vddf bar with a via at every source strip, R_L and RE heads with 3 and 2 cuts; vss leaves by Metal4, the substrate ring touches it at one point. The bias block's straps are sized the same way (layout/bias.py). Every strap carrying 50 uA or more is marked in the GDS | riglume/em.py (tests/test_em.py) in `make check` (`make em`): the em bench's currents at every corner, dark and with 100 uA, against the widths and cuts read from the GDS; doc/em.md | worst margin 26.5% (core.col_lane_track.v2, 2.647 of 3.600 mA, slow with 100 uA), 163 marks of tia_core and bias, none under 20% (`make em EM_OUT=doc/em.md`, currents from the schematic, 2026-12-23) | handled for tia_core and bias; the supply filter's straps are marked in its layout but its currents are not in the em bench yet |
| R21 | the two halves' straps were translated copies | the matched rows read S R R S R S S R, each side a common centroid and the mirror image of the other; every device is placed mirrored with its half and its straps' offsets change sign with the side (npn_row), so the replica's wiring is the signal's reflected. The R_f row stays ABBAABBA, since a mirrored order's head joins cross (its joins are Metal1 heads of fractions of an ohm) | layout/tia_core.py; row offset | see the sign-off run in the README | handled in the capacitance view; the wiring resistance (parasitics rc) was not rerun |
| R22 | a 2 mA, 2 ns pulse saturates Q3 and Q1 and pulls the rails down | the overload clamp in each front end (QCA/QCB from in to col, base on vr = vcas + 100 uA x RR; doc/blocks/clamp.md), drawn in layout/tia_core.py mirrored with its half | rows overload_in_rise, overload_vddf_sag, overload_recovery at every corner; fault clamp_off | before (commit a18e16c, tt, `signoff sim datasheet/datasheet.toml recovery --corner tt`): vddf dipped 325 mV, vcas 138 mV, in rose 0.62 V; with the clamp (commit 733b2f7, four corners, as S4 below): in rises at most 0.0995 V, vddf dips at most 48.0 mV, vcas at most 25.2 mV, back within 1 mV in at most 2.61 ns | closed by the clamp (S4) |
| R23 | the operating point failed at fast with 100 uA of DC light | the configurations' operating point is a 300 us pseudo-transient in 50 ns steps with gear ([vars] optran = 0 0 0 50n 300u 0; F15); the em bench solves every corner with 0 and 100 uA on the schematic, and the pdbias bench with the leaves extracted | `make em`, pdbias in `signoff run signoff/tia.toml` (CI run) | every corner converges | handled for the rows' benches; the datasheet's dclight bench lost one point (380 uA at slow) with the clamp (F29) |
| R24 (serious) | the extracted core's small-signal figures at fast depended on the operating-point recipe (F15) | every configuration's optran 0 0 0 50n 300u 0 with gear (it was 30n/100u, and 100n/300u before that); `make op-check` compares every small-signal row at every corner and mismatch sample against optran 0 0 0 50n 600u 0 | `make op-check`, its table in doc/failures.md, F15 | every sample converged at every corner under both; every small-signal row within 0.003% of 50n/600u, psr_mismatch and offset included (`make op-check`, commit dad6cfb; F15's table) | handled (F15 closed) |


## Review of the drawn leaves: R25-R29, and of the second-cut plan: S1-S8

"Riglume TIA: design review of the plan", sections "Review of the drawn leaves" (R25-R29, four
of them serious) and "Review of the second-cut plan" (S1-S8, five serious). The second cut of
the architecture's section 10 answers them: the overload clamp in the core, then the supply
filter's and the bias block's capacitors sized from the poles and charges they hold, the drop's
spread cut, a settled operating point. "Extracted" means tia_core, bias and pd_dummy simulated
from their Magic extractions (capacitance only) and the supply filter from its schematic, as
signoff/tia.toml configured them then; the supply filter was drawn in its second cut later,
with the macro (doc/blocks/supply_filter.md, doc/blocks/macro.md), and all four leaves are now
extracted. The rows
named are signoff/tia.toml's; "CI run" is the clean-clone `.ci/run` named at the end of this
section.

| id | finding | what the design does | shown by | figure (run) | status |
|---|---|---|---|---|---|
| R25 (serious) | the IP used 97% of the kit's recommended MIM for a whole chip | filter CP 59 pF and CO 29 pF sized together against RP for the psr budget, CG 12.5 pF, CV dropped (doc/blocks/supply_filter.md, "Second cut"); bias CD 4.5 pF from its 1.77 GHz pole, drawn over the block's devices (doc/blocks/bias.md) | bench mim, row mim_um2 (<= 87,400 um2) | 78,610 um2: filter 74,880, bias 3,000, pd_dummy 729.5, core 0 (`signoff sim signoff/tia.toml mim op --corner tt --samples 0 -j 2`, commit dad6cfb; CI run) | handled on the schematics' netlists; the filter's drawn outline waits for the macro (signoff/pending, supply_filter) |
| R26 (serious) | the drop spread with the error amplifier's offset; the vcas follower ran out of headroom | a 4 x 20/4 common-centroid input pair and 4 x 4/8 mirror, rppd dividers (xschem/supply_filter.sch) | rows drop_sigma (<= 4 mV over 30 samples, every corner), vce_min_mismatch (slow), filter_drop_mismatch (fast_wcs); crossings | sigma 1.65, 1.59, 1.73, 1.73 mV at tt, slow, fast, fast_wcs; least vce_min of 30 at slow 0.319 V; largest drop of 30 at fast_wcs 0.274 V (filter branch, commit 6db7d53, `signoff sim signoff/tia.toml op --corner C --samples 30 -j 2`); x_ss_3v0_cold_bcs over 30 samples: least vce_min 0.3046 V (`make crossings`, commit 94f1f7b; doc/crossings.md) | handled |
| R27 (serious) | the operating point was not settled; start-up over mismatch never shown | every configuration's operating point is optran 0 0 0 50n 300u 0 with gear (F15); `make op-check` against 50n/600u; `make startup-mc` | `make op-check`; `make startup-mc` (doc/startup.md) | op-check: every sample converged at every corner under both recipes, every small-signal row within 0.003% (commit dad6cfb; F15); start-up: every one of 30 samples at slow and fast within 50 us: 21.92-22.09 us (slow) and 8.90-8.97 us (fast) after a 1 us ramp, at most 0.47 us after the end of a 1 ms ramp (`make startup-mc STARTUP_JOBS=2`, commit 01c753c; doc/startup.md) | handled |
| R28 (serious) | the loops and the nets between blocks exist only in SPICE | the macro: layout/tia.py draws the product cell tia as one top cell, the four leaves placed and the nets between them as its own straight wires; fb to in and fbr to inr as mirrored Metal3 straps over their own R_f segments (the core's R_f row reordered S R R S R S S R so that they leave at mirrored places); vddf, vcas, vss (one star), vbp, pdk and the leaves' loops drawn (doc/blocks/macro.md) | signoff/macro.toml: DRC, LVS of the flat extraction, extraction, macro_bw and macro_psr at the four corners, fault macro_fb_open (fb left unjoined) caught by LVS; `make macro-rows` (doc/macro-rows.md: every row its benches judge met on the whole extraction, commit adec2aa) | macro_bw 396.5-597.3 MHz, macro_psr 47.16-76.87 dB; cols-in 0.808 fF, colr-inr 0.855 fF (at most 1.5), from the extraction (`signoff run signoff/macro.toml -j 4`, commit 48f0a9c, SIGNOFF PASS) | handled |
| R29 | documents out of date or wrong | README: the drawn-IP table, the filter's history (drawn at commit ca0efe0, reverted by b6b7c01, F27) without a branch that the repository lacks, the stale results table's header with its reason; doc/datasheet.md carries a notice that it is older than the design; this file's R22-R24 follow the configurations; signoff/pending lists the part supply_filter with its locked row filter_psr | reading README.md, doc/datasheet.md, doc/review.md and signoff/pending against the files | | handled for the files named; doc/datasheet.md itself is not regenerated (`make datasheet`, about an hour) |
| S1 (serious) | a pdk feed through a junction has no headroom | pdk is vddf through RP (rppd, 0.52 kOhm), no junction | rows pdk_feed (vddf - pdk <= 0.3 V through the 2 mA pulse), pd_bias_min_budget (>= 0.2 V), pd_bias_shift | pd_bias_min least 0.915 V (slow); pd_bias_shift at most 0.086 V (fast_wcs); vddf - pdk through the pulse at most 0.036 V (fast) (CI run) | handled |
| S2 (serious) | the pdk path sets psr; the vddf decap was budgeted on C_pass alone | CO x CP sized together against RP (at most 0.7 kOhm); the psr bench prints pdk_rej_db, -20 log pdk/vdd at 50 MHz | row psr_budget (>= 45 dB, worst of 30 samples, every corner) | pdk_rej_db 28.1, 29.7, 26.5, 30.7 dB; psr worst of 30 samples 58.53, 45.70, 45.81, 47.23 dB at tt, slow, fast, fast_wcs (CI run) | handled; at the crossing x_ss_3v0_cold_bcs the nominal psr is 45.78 dB and its 30 samples were not run (doc/crossings.md) |
| S3 (serious) | the first MIM budget was below what the kept capacitors used | budget 87,400 um2 for the one-channel IP, set bottom-up; each capacitor's share and the psr it buys in doc/blocks/supply_filter.md | row mim_um2 | 78,610 um2 (as R25) | handled |
| S4 (serious) | an overload on smaller decaps takes down the shared rails | the overload clamp first (QCA/QCB from in to col, base on vr; doc/blocks/clamp.md), then CO and CD sized against the charge that is left | rows overload_in_rise (<= 0.25 V), overload_vddf_sag (<= 100 mV), overload_recovery (<= 10 ns); fault clamp_off | in rises 0.074, 0.079, 0.074, 0.0995 V; vddf dips 41.3, 36.7, 48.0, 40.6 mV; back within 1 mV in 1.75, 1.68, 2.07, 2.61 ns at tt, slow, fast, fast_wcs (`signoff sim signoff/tia.toml recovery loop vcas_step --corner tt,slow,fast,fast_wcs --samples 0 -j 1`, commit 733b2f7); clamp_off on a patched copy at tt: 0.618 V, 326.5 mV, 14.7 ns | handled; R22 closed |
| S5 (serious) | a second channel on the shared filter breaks the power row and the pass device's headroom | the product judged by the rows stays one channel; a two-channel cell is its own, planned when built | row power | 20.26 mW at tt (CI run; limit 24) | handled for the one channel |
| S6 | the tap cannot rise far | the tap stays at vddf/2; the cut comes from the larger common-centroid pair (doc/blocks/supply_filter.md, RB1/RB2) | row drop_sigma | as R26 | handled |
| S7 | the one-channel tia called a two-channel cell | the macro is the one-channel product cell tia (ports vdd vss in pdk outp outn), the cell that spice/tia.spice defines and that LVS matches | signoff/macro.toml, LVS against build/cells/tia.spice | LVS matched (commit 48f0a9c) | handled |
| S8 | strap resistance unchecked | inside the core: vcas on a TopMetal1 bar on the axis and TopMetal1/Metal5 spines over both Metal2 tracks (layout/tia_core.py); in the top cell: the followers' emitter bar doubled by Metal3 and Metal4, a stack of 112 Via2-Via4 and 60 TopVia1 cuts, TopMetal1 through the CD plate and a 20 um riser onto the core's vcas.t spine (layout/tia.py); by hand from the drawn widths and the kit's sheet and via resistances | doc/blocks/clamp.md, "vcas strap"; em/vcas_path.py, its section in doc/em.md (a nodal solve of the emitter bar's three layers); F28 | the core 0.885 Ohm from its pin (commit 0f09725); follower (mean emitter) to the farthest collector 1.39 Ohm at typical kit values, 1.47 from the farthest emitter; 2.43 Ohm at the kit's high-resistance values (commit 04ffab8) | handled at typical kit values (at most 2 Ohm); at the high values the path is 2.43 Ohm, written here plainly |

CI run: the clean-clone `.ci/run` of commit f2e634a (2026-12-23, empty HOME; green, 54 min
while `make startup-mc` and `make op-check` shared the machine): tia_core, bias and pd_dummy
SIGNOFF PASS; tia SIGNOFF OPEN with only the four cancellation rows open, 32 of 36 rows met at
every corner and the faults cascode_base_on_vddf, rf_rhigh and clamp_off caught; current
density worst margin 29.6%.
The same checks on commit 87a571b (`make check` with the bias block's configuration beside the
others), clean clone, empty HOME, nothing else running: green in 27.7 min on 8 cores, every
verdict as above.
With every leaf drawn and extracted and the macro signed off (commit a725e03, clean clone, empty
HOME, nothing else running): green in 32 min 6 s on 8 cores, over the 30 minutes (README,
"Continuous integration"); tia_core, bias, supply_filter, pd_dummy and macro SIGNOFF PASS, tia
SIGNOFF OPEN on the four cancellation rows alone; the S2 row psr_budget's worst of 30 samples is
now 46.39 dB (slow sample 25), S1's pd_bias_min 0.915 V (slow), R25's mim_um2 78,610 um2.

Datasheet, 'Supply rejection' and 'Output level, drift and linear range': single-output and
differential supply rejection restated from the extracted macro (psr_se_db, macro_psr;
signoff/macro.toml and doc/crossings.md, commit 48f0a9c); the rows stated as met in the dark only.

Layout, M5.f and LU.b (doc/failures.md, F44): pd_dummy's Metal5 plates 0.6 um apart, a third
substrate tie under the filter's error amplifier; riglume/rules.py checks both rules in `make
check`, since the kit's deck as signoff runs it marked neither breach.
