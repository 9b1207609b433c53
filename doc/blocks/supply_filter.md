# supply_filter: hv PMOS capacitance multiplier for vddf and pdk

Leaf cell `supply_filter`, xschem schematic `xschem/supply_filter.sch`, ports in order
`vdd vddf pdk ftap fset vss`. It feeds vddf, about 5 mA (3.5-6.5 mA) into a high-impedance
load, from the shared 3.3 V rail. vddf sits vdd/13 below vdd (0.22-0.26 V). pdk, the
photodiode's cathode and the dummy's return, is vddf through a low-impedance RC (342 Ohm,
88 pF) that holds the photodiode's reverse bias under light (review R14). The DC loop is broken at ftap (the vddf divider tap, the driving side) and
fset (the OTA input, the driven side). The level above ties fset to ftap.

## Topology

```
 vdd ──┬─────────┬──────────┬───────────────┬──────────────┬───────────────┐
       CG 25p    MD diode   MP 12000/0.7    RK 155k, CK    M3 ── M4        RA1 (7 units)
       │         │          │ (gate g)      │ 3.5p         │     │         │
 g ────┴─────────┴── g      vddf            sc             d1    x         ref ── CR 8p
                                            │              M1    M2        RA2 (6 units)
 MC: drain g, gate x, source sc ──── RC 7k ─┘          gate ref  gate fset  │
                                                           └─ tail ─┘      vss
                                                              M5 (1:1 from MB, RB 496k)
 vddf ── CO 95p;  vddf ── RB1 ── ftap ── RB2 ── vss (6 + 6 units), CF 0.5p across RB1
 x ── RZ 21k ── CX 5p, and CXH 0.3p, to vss;  vddf ── RP 342 ── pdk ── CP 88p;  CV 5p on vdd
```

- **Pass device and gate.** MP (hv PMOS, 12000/0.7) runs from vdd to vddf. Its gate g sits
  on a diode-connected copy MD (1/100 of MP) and on CG, a cap_cmim from gate to source. The
  gate is therefore held to vdd by 1/gm_MD at low frequency and by CG + C_gs above the gate
  pole (about 5 MHz). MP carries 100 x the current that MC pulls out of g. There is no slow
  gate RC, so start-up needs no pull-down (R5).
- **DC loop, referred to vdd.** The dividers set ftap = vddf/2 and ref = vdd x 6/13. The
  OTA (M1-M5) drives x so that ftap = ref, which gives drop = vdd/13: 0.231, 0.254 and
  0.277 V at 3.0, 3.3 and 3.6 V, less 6-17 mV of OTA systematic offset. Only a
  resistor ratio sets the drop. CR filters ref (corner near 75 kHz at tt), so above about 100 kHz
  the loop regulates vddf against a quiet reference instead of following vdd.
- **Compensation.** The OTA output x integrates on RZ + CX. RZ gives the zero and sets the
  crossover at 2-3 MHz. The vddf node, held by MP's g_ds and the 5 kOhm load, is the second
  pole. CF adds a little lead.
- **Feedforward from vdd (at sc, MC's source).** MP is barely saturated (V_SD 0.22-0.26 V),
  so its g_ds is 0.55-1.35 mS. Its C_gd (about 2 pF) also pulls g towards quiet vddf, so V_SG
  moves with vdd. RK injects v_vdd/RK and CK injects sC_K v_vdd into sc. Through the common
  gate MC, this lowers the gate current by the same amount, which cancels g_ds/N at low
  frequency and neutralizes C_gd higher up.
- **pdk.** RP and CP (342 Ohm x 88 pF = 30 ns) filter vddf's ripple by a further 12-15 dB
  over 20-50 MHz, and the photodiode's current flows through RP: 34 mV per 100 uA of DC
  photocurrent, and a 2 mA, 2 ns pulse (4 pC) draws CP down by about 0.1 V. The photodiode's
  0.8 pF and the dummy's both return to pdk, so pdk's ripple reaches both inputs alike. See
  "Photodiode bias feed" below.

## Sizes and why

| device | size | why |
|---|---|---|
| MP | sg13_hv_pmos w=12000u l=0.7u ng=600 (20 um fingers) | V_ov <= 0.122 V at 6.5 mA (slow), so the 0.224 V drop keeps >= 100 mV above V_ov. L 0.7 roughly halves g_ds against L 0.5 at the same V_ov. The drain is on the shared strips (less C_db) |
| MD | hv PMOS w=120u l=0.7u ng=6 | same fingers, N = 100. 35-65 uA. Its 1/gm is the gate's low-frequency hold |
| CG | cap_cmim 64.5 x 64.5 um, m=4 (25 pF) | gate to source. C_gd/C_gate about 4%, gate pole about 5 MHz |
| MC | hv NMOS w=40u l=0.5u ng=2 | control transconductor at low density. Its source sc takes the RK/CK injection |
| RC | rppd 1 x 27 um (7.0 k) | degeneration, gm_c about 0.12 mS. sc at 0.5-0.6 V |
| RK | rppd 1 x 600 um (155 k) | N/RK close to MP's g_ds: cancels its vdd feed below the gate pole |
| CK | cap_cmim 48.3 um (3.5 pF) | neutralizes MP's C_gd through MC. 4 pF over-compensates at slow |
| M1, M2 | hv NMOS w=10u l=2u ng=2 | OTA pair in weak inversion (low offset). ref on the diode side, so x rises when vddf falls |
| M3, M4 | hv PMOS w=4u l=2u ng=2 | mirror load |
| M5, MB, RB | hv NMOS w=4u l=4u ng=2, rhigh 1 x 350 um (496 k) | 1:1 tail, 2.9/4.6/7.8 uA at slow/tt/fast |
| RZ, CX | rppd 1 x 80 um (20.7 k), cap_cmim 57.7 um (5 pF) | PI zero near 1.5 MHz. A larger RZ raises the crossover but peaks vddf/vdd near it (Failures met, F4) |
| CXH | cap_cmim 14.1 um (0.3 pF) | holds x against MC's C_gs at high frequency. 1 pF costs 7 degrees of PM |
| RA1, RA2 | rhigh 1 x 399 um, 1 x 342 um (7 and 6 units of 57 um) | ref = vdd 6/13. Only the ratio matters, so rhigh's +-35% spread does not |
| CR | cap_cmim 51.6 um, m=2 (8 pF) | ref corner near 75 kHz (RA1 \|\| RA2 = 0.26 M at tt). tau 1.2-3.2 us over the corners keeps start-up short |
| RB1, RB2 | rhigh 1 x 342 um each | ftap = vddf/2, 2-5 uA over the corners |
| CF | cap_cmim 18.3 um (0.5 pF) | lead across RB1 |
| RP | rppd 4 x 5 um (342 Ohm at typical; 310-374 over the corners, by hand from the sheet corners) | the photodiode's DC current drops 34 mV per 100 uA: with the front end's own 25-35 mV move of `in`, the reverse bias falls <= 0.1 V up to 100 uA (R14). 4 um wide so that the contact heads are 5% of it |
| CP | cap_cmim 70 x 70 um, m=12 (88 pF) | holds a 2 mA, 2 ns pulse's 4 pC to a dip of about 0.1 V; RP x CP = 30 ns, as the old 8.1 k x (2.5 pF + 1.6 pF of photodiode and dummy), so that psr stays where it was (59 pF lost 3 dB: F7) |
| CO | cap_cmim 70 x 70 um, m=13 (95.7 pF) | vddf decap. It sets vddf/vdd above 10 MHz, where MP's C_db + C_gd and its g_ds feed vdd through |
| CV | cap_cmim 57.7 um (5 pF) | decap at the vdd pin |
| CW1, CW2, CW3 | cparasitic 20 fF | wire-load estimates on vddf, g and pdk |

cap_cmim in total: 154,000 um^2 = 0.154 mm^2 (231 pF at typical), of which CO is 41% and CP
38%.
There are no HBTs in the cell.

## Photodiode bias feed (review R14)

**What.** pdk is the photodiode's cathode and the dummy's return. Its DC current is the
photocurrent, from pdk into `in`. It was fed from vddf through RP 8.1 kOhm with CP 2.5 pF. It is
now fed through RP 342 Ohm (rppd 4 x 5 um) with CP 88 pF (cap_cmim, 12 x 70 x 70 um). Nothing
else in the cell changed, and pdk draws no bias current, so power is unchanged.

**Why.** In the dark the reverse bias pdk - in is vddf less the input's two V_BE: only
1.04 V at slow. Every ohm in the feed takes bias away under light. With 8.1 kOhm, 100 uA of
DC light took 0.76-0.93 V of it, and a 2 mA, 2 ns pulse pulled pdk down by 0.87-0.99 V while
`in` rose by about 0.57 V, so the photodiode was forward-biased at tt and slow. The dark bias
is set by vddf and the front end; the feed's drop is what this cell can bound (RP's values
and the 45 mV are hand estimates from the kit's corners; the other figures are from the runs
below):
- RP sets the DC fall: 34 mV per 100 uA (31-37 mV over the corners). The front end adds its
  own 20-35 mV (`in` rises as Q2 takes the photocurrent), so the fall stays <= 0.1 V.
- CP holds the pulse: 4 pC from 88 pF is 45 mV, and RP's share of the 2 mA while CP droops
  brings the dip to 0.07-0.12 V.
- RP x CP = 30 ns keeps the rejection of vddf ripple on pdk where it was. The old feed's 8.1 k
  worked against 2.5 pF plus the photodiode's and dummy's 1.6 pF (33 ns). pdk ripple reaches
  both inputs through equal 0.8 pF, so it is common mode except for the dummy's cap_cmim
  corner against the fixed bench photodiode; that share sets psr at slow and fast, and it
  would grow if the RC did not keep its time constant (F7).
- A follower would lower the impedance further but costs a V_GS or V_BE of the 1.04 V that
  slow leaves. A follower would also add its own noise to pdk.

**Figures.** All are from the **schematic**, by the pdbias bench (benches/pdbias.sp, rows
pd_bias_shift and pd_bias_min in signoff/tia.toml) and the other benches. "After" is the run
`signoff sim signoff/tia.toml pdbias psr ac noise op function loop --samples 0 -j 2`
(2026-12-23, commit b26fb42). "Before" is the same benches on the previous feed (RP 8.1 k,
CP 2.5 pF, the cell of commit 71afa11), run the same day through a copy of the configuration
that points at that netlist. psr over 30 mismatch samples at fast is from
`signoff sim signoff/tia.toml psr --corner fast --samples 30` on each.

| figure | tt | slow | fast | fast_wcs |
|---|---|---|---|---|
| dark reverse bias pdk - in (V), both | 1.418 | 1.037 | 1.829 | 1.803 |
| reverse bias at 100 uA DC (V), before | 0.590 | 0.135 | 1.071 | 0.877 |
| reverse bias at 100 uA DC (V), after | 1.360 | 0.975 | 1.772 | 1.732 |
| **pd_bias_shift_v** (V), row <= 0.1: before | 0.828 | 0.902 | 0.758 | 0.926 |
| **pd_bias_shift_v** (V), after | **0.059** | **0.062** | **0.058** | **0.071** |
| **pd_bias_min_v**, least pdk - in through 2 mA, 2 ns (V), row >= 0: before | -0.082 | -0.403 | 0.262 | 0.384 |
| **pd_bias_min_v** (V), after | **0.760** | **0.388** | **1.167** | **1.178** |
| pdk dip through the pulse (V), before / after | 0.923 / 0.123 | 0.874 / 0.106 | 0.989 / 0.120 | 0.876 / 0.074 |
| psr_db (dB), row >= 35: before / after | 103.8 / 103.7 | 54.85 / 54.64 | 53.42 / 53.29 | 55.98 / 55.92 |
| psr_se_db, one output alone (dB), no row: before / after | 35.09 / 34.94 | 34.92 / 34.73 | 35.31 / 35.20 | 36.19 / 36.13 |
| psr, worst of 30 samples (dB), row >= 35: before / after | | | 52.13 / 52.04 (sample 5) | |
| zt_dbohm: before / after | 72.71 / 72.70 | 73.70 / 73.58 | 71.56 / 71.69 | 73.50 / 73.38 |
| bw_mhz: before / after | 549.6 / 549.1 | 550.3 / 565.0 | 507.6 / 496.3 | 372.3 / 382.7 |
| in_rms_na: before / after | 55.76 / 55.72 | 51.73 / 52.38 | 62.08 / 61.10 | 64.39 / 65.13 |
| power p_mw (row at tt, <= 24): before / after | 20.12 / 20.12 | 17.97 / 17.97 | 21.75 / 21.75 | 18.09 / 18.09 |
| function vpk_mv: before / after | 88.20 / 88.43 | 99.13 / 98.03 | 77.11 / 78.76 | 96.08 / 95.00 |
| settle_us: before / after | 9.37 / 9.37 | 15.27 / 15.27 | 4.98 / 4.98 | 11.93 / 11.93 |
| op vce_max_v / vce_min_v / drop_v, both | 1.011 / 0.627 / 0.244 | 1.050 / 0.328 / 0.226 | 1.268 / 0.546 / 0.261 | 1.239 / 0.547 / 0.261 |
| filter loop phase margin (deg): before / after | 67.0 / 62.8 | 71.0 / 67.4 | 63.4 / 58.6 | 64.3 / 60.4 |
| filter loop crossover (MHz): before / after | 2.47 / 2.06 | 2.02 / 1.68 | 2.86 / 2.39 | 2.20 / 1.80 |
| front-end loops, phase margin (deg), after | 84.7, 84.7 | 83.4, 84.1 | 86.6, 86.0 | 86.9, 87.4 |
| front-end loops, crossover (MHz): before / after (signal) | 488 / 423 | 482 / 421 | 462 / 395 | 343 / 301 |

What moved, and why:
- The filter's loop lost 4-5 degrees. RP + CP hangs on vddf: at the 2 MHz crossover
  CP's 0.9 kOhm in series with RP nearly doubles vddf's capacitance, so the crossover falls
  by 17% and the vddf pole moves down with it. The least margin is 58.6 degrees at fast,
  against 45.
- The front ends' loop crossovers fell by about 13%, at phase margins of 83-87 degrees.
  pdk is now an AC ground, so each input sees its whole 0.8 pF to pdk. Before, the 2.5 pF
  on pdk sat in series with it. Bandwidth moved by -2% to +3%, at 496-565 MHz against 250.
- pdk/vdd at 49 MHz: -35.5 / -37.3 / -33.5 / -38.9 dB after, against -36.0 / -37.8 / -34.0 /
  -39.3 dB before (tt / slow / fast / fast_wcs). pdk/vddf at 49 MHz is -17.9 to -21.2 dB
  after and -18.7 to -21.8 dB before. These come from a scratch AC deck (psr.sp's circuit,
  printing v(pdk) and v(vddf) against the source), not committed.

Area: CP is 58,800 um^2 of cap_cmim (0.059 mm^2), against 1,665 um^2 before.

The whole sign-off, `signoff run signoff/tia.toml -j 2` (2026-12-23, commit 81f09d7,
schematic), ended SIGNOFF OPEN with only model_bw open (pending: the model is not built).
Its psr over 30 mismatch samples was worst at 63.35 dB at tt (sample 18), 53.55 dB at slow
(sample 18) and 52.04 dB at fast (sample 5), against 35. The crossings run (doc/crossings.md)
met both pdbias rows at its five crossings, with the least pd_bias_min_v 0.382 V and the
largest pd_bias_shift_v 0.064 V.

## Measured figures

The figures in this section are for the block alone, with the previous pdk feed (RP 8.1 k,
CP 2.5 pF), from its own decks. The new feed loads vddf at high frequency, which lowers the
loop's crossover and margin (above). The figures for the whole circuit after the change are in
"Photodiode bias feed".

The decks are plain ngspice decks in the run folder, each including the kit header for its
corner (tt: mos_tt/res_typ/cap_typ, 27 C, 3.3 V; slow: mos_ss/res_wcs/cap_wcs, -20 C, 3.0 V;
fast: mos_ff/res_bcs/cap_bcs, 85 C, 3.6 V) and the netlist from
`make build/xschem/supply_filter.spice` (33 lines). The supply is a source {vdd}, then 1 nH,
then 0.5 Ohm, then the vdd pin. The load on vddf is a 5 mA DC sink, 5 kOhm and 20 pF; every
run was repeated at 3.5 and 6.5 mA. fset is tied to ftap except in the loop deck. Each cell
below gives the value at 5 mA, then the range over 3.5-6.5 mA. The matrix is 36 runs (4 decks x
3 corners x 3 loads), one thread each.

| figure | tt | slow | fast | deck |
|---|---|---|---|---|
| drop = vdd - vddf (V) | 0.2436 (0.2417-0.2452) | 0.2253 (0.2237-0.2267) | 0.2601 (0.2564-0.2624) | op |
| MP V_SD (V) | = drop | = drop | = drop | op |
| MP V_ov = V_SG - V_th, PSP vgt (V) | 0.097 (0.071-0.119) | 0.101 (0.077-0.122) | 0.092 (0.064-0.117) | op |
| V_SD - V_ov (mV), target >= 50 | 146 (126-171) | 124 (105-147) | 168 (146-193) | op |
| MP V_dsat, PSP vdss (V) | 0.149 (0.139-0.158) | 0.134 (0.124-0.143) | 0.169 (0.159-0.178) | op |
| MP current (mA) | 5.61 (4.11-7.11) | 5.56 (4.06-7.06) | 5.67 (4.17-7.17) | op |
| filter quiescent current (uA), limit 150 | 90.8 (76.0-105.6) | 81.5 (66.6-96.3) | 105.7 (91.0-120.5) | op |
| loop crossover (MHz) | 2.47 (2.43-2.47) | 2.05 (1.99-2.05) | 2.85 (2.74-2.85) | loop |
| phase margin (deg), limit 45 | 64.9 (57.2-71.5) | 68.8 (60.7-75.8) | 61.9 (54.6-68.1) | loop |
| gain margin (dB) | 26.0 (25.5-26.2) | 26.0 (25.6-26.1) | 25.3 (25.3-25.8) | loop |
| DC loop gain (dB) | 57.2 (55.6-58.6) | 57.9 (55.9-60.0) | 53.4 (49.9-53.4) | loop |
| vddf/vdd at 100 kHz (dB) | -5.4 | -8.5 | -2.9 | ac |
| vddf/vdd at 1 MHz (dB) | -27.8 (-27.0, -22.5) | -21.3 (-22.4, -17.8) | -28.9 (-23.5, -32.3) | ac |
| vddf/vdd at 10 MHz (dB) | -16.4 (-16.4, -16.3) | -16.3 (-15.9, -17.0) | -15.0 (-15.8, -14.1) | ac |
| vddf/vdd at 50 MHz (dB) | -17.4 (-18.6, -16.3) | -17.6 (-18.9, -16.5) | -17.0 (-18.3, -15.9) | ac |
| **worst vddf/vdd, 1-50 MHz (dB)**, target -20 | **-15.6** (-16.3, -15.0), at 13-21 MHz | **-15.6** (-15.9, -15.1) | **-15.0** (-15.8, -14.1) | ac |
| pdk/vdd at 50 MHz (dB) | -33.5 | -35.2 | -31.4 | ac |
| pdk RC alone at 50 MHz (dB) | -16.1 | -17.7 | -14.4 | ac |
| settle of vddf to 10 mV of .op after the ramp ends (us), limit 100 | 9.4 | 15.3 | 5.0 | tran |

The 3.5 and 6.5 mA loads change settle time by less than 0.1 us. The AC columns give
(3.5 mA, 6.5 mA).

Decks (the run folder's `op.sp`, `loop.sp`, `ac.sp` and `tran.sp`, with CORNER and ILOAD
substituted):
- **op**: `.op`. Prints the drop, and MP's vds, vgt, vdss, gm, gds and ids from the PSP
  operating-point variables. I_q = supply current - load sink - v(vddf)/5k.
- **loop**: a Tian probe at the break: `Vi fset ftap ac 1` in series and `Ii 0 fset` in
  shunt, two AC runs (Vi only, then Ii only), 1 kHz-1 GHz, 40 points a decade. With
  v_b1 and i_1 (the current through Vi, from ftap into fset) from run 1 and v_b2 from run 2,
  ZY = v_b2 i_1 / v_b1^2 and T = (1/v_b1 - 1 - ZY)/(1 + ZY). This form was checked against an
  RC-loaded loop with a known return ratio (error below 1e-10 dB). The crossover and phase
  margin come from `meas` on db(T) and the phase of T.
- **ac**: AC 1 on the supply source. The deck reports v(vddf)/v(vdd) and v(pdk)/v(vdd)
  against the vdd pin, 100 kHz-60 MHz, 20 points a decade, with the maximum over 1-50 MHz.
- **tran**: first an `.op` of the same circuit, which gives the final value. Then the supply
  runs `pwl(0 0 1u 0 11u {vdd})` into a 200 us `tran` from all-zero (uic), with gear and
  reltol 1e-4. The idle after the ramp is 189 us, over 12 x the slowest settle. The settle
  time is the last crossing of |v(vddf) - v_op| = 10 mV, minus 11 us. For this run the load
  sink is clamped to zero at 0 V (I = I_load min(1, v/1 V)), as the PMOS sources it models
  are. A plain sink would drive vddf negative before the pass device turns on.

Start-up: vddf stays near 0 V until the ramp is almost over, because ref lags the ramp
behind CR and the pair only conducts once ref exceeds V_GS + V_DS(tail). vddf then rises in
about 2 us and settles with ref's time constant. A DC sweep of the supply at slow and tt
(run-folder deck `vmin.sp`) shows the loop regulating from 1.6 V up (drop 0.13 V at 1.6 V),
so there is no second operating point.

## What misses

- **vddf/vdd, 1-50 MHz: worst -15.0 dB at 5 mA and -14.1 dB at 6.5 mA (fast). The target
  is -20 dB, so the miss is 5-6 dB, over roughly 7-30 MHz.** Below 5 MHz the loop gives
  -21 to -32 dB (except slow at 6.5 mA: -17.8 dB at 1 MHz). Above 40 MHz the result is
  -16 to -19 dB. Two things cause the miss:
  1. At V_SD = 0.22-0.26 V, MP's g_ds is 0.55-1.35 mS (r_o 0.7-1.8 k), not a current source.
     Its C_db + C_gd is 4-5 pF. With the gate ideally held (a source from vdd to g), the same
     MP with 115 pF on vddf gives -19.5 dB at 10 MHz and -21 dB at 18 MHz (scratch run,
     tt, 5 mA). So even a perfect capacitance multiplier is at the target there.
  2. The real gate moves: gm_MP x C_gd/C_gate is about 3 mS without CK. Without CK the worst
     1-50 MHz point is -0.3 dB and 10 MHz is -7.0 dB; with it they are -14.7 and -15.4 dB
     (prototype deck, tt, 5 mA). Above about 10 MHz, CK's injection through MC saturates at
     MC's source admittance (gm about 1.7 mS at 57 uA).
  Doubling CO to 190 pF (scratch, not in the cell: about 0.16 mm^2 of cap_cmim in total)
  gives -19.6 dB at tt and -16.0 dB at fast 6.5 mA. The architecture's R8 estimate
  (-22 dB at 50 MHz with 50 pF) counts only C_db + C_gd and leaves out the g_ds and
  gm x C_gd/C_gate terms. The budget that uses -20 dB at 10-30 MHz loses about 5 dB there.
  Below the CR corner vddf follows vdd by design (the drop is referred to vdd): -2.9 to
  -8.5 dB at 100 kHz. That ripple is left to the front ends and the replica.
- **Not yet run:** mismatch. Drop offset from the pair and the divider ratio is estimated at
  +-10 mV, which leaves the fast drop (0.2624 V max) inside 0.28 V. Also not run: supply
  ramps other than 10 us, and noise on vddf.

## Failures met

- **F1. A capacitance multiplier alone gave about 0 dB at 1 MHz.** Seen: a scratch AC run at
  tt, 5 mA, with MP (8000/0.5) and its gate on 50 pF to vdd behind 1 GOhm (ideal slow DC
  loop), 80 pF on vddf: -0.7 dB at 1 MHz, -7.6 dB at 10 MHz, -19 dB at 56 MHz. Cause: at
  V_SD of about 0.2 V the pass device's g_ds is 1.2-1.9 mS, far above the 5 kOhm load's
  0.2 mS. Fix: ref filtered by CR, a 2-3 MHz loop regulating vddf against it, and RK
  cancelling g_ds through the gate (-22 to -32 dB at 1 MHz).
- **F2. Gate-driven PI compensation needed about 150 pF.** Seen: a hand estimate for an
  OTA output driving MP's gate directly, with RZ in series with CG. Cause: the gate's own C_gs
  (10-17 pF) cancels RZ's zero above about 1/(2 pi RZ C_gs), so RZ <= 3.5 k, and a zero
  below the crossover then needs CG >= 90-150 pF. Fix: the gate is driven as a current mirror
  (MD, N = 100) from MC, and the PI network sits on x, at 5 pF.
- **F3. Plateau near -12 dB from 1 to 50 MHz.** Seen: the ac deck on the first cut (CK
  1.4 pF, MC 10/1) at tt, 5 mA: -8.9 dB at 10 MHz, and -12 dB over 1-50 MHz with the loop
  opened by 1 H / 1 F. Cause: MP's C_gd pulls the gate towards quiet vddf, a
  conductance gm x C_gd/C_gate of about 3 mS from vdd to vddf. Fix: CK 3.5 pF with MC at
  40/0.5 and CXH on x. Worst went from -8.9 to -15.6 dB at tt.
- **F4. A faster loop made the worst point worse.** Seen: the ac and loop decks at tt,
  6.5 mA. RZ 115, 170 and 230 um gave a worst 1-50 MHz figure of -13.2, -12.2 and -11.1 dB,
  and CXH 1 pF brought the phase margin down to 47.6 degrees at fast, 3.5 mA. Cause: peaking
  of 1/(1+T) near the crossover adds to the feed-through there. Fix: RZ 80 um, CXH 0.3 pF
  (PM >= 54.6 degrees, worst -14.1 dB).
- **F5. A resistor in series with CK hurt.** Seen: the ac deck at tt, 5 mA. 5 k in series
  with CK gave -5 to -7 dB at 10 MHz (against -15 dB without it). Cause: it delays the
  neutralizing current past the gate pole, so it adds to the C_gd feed instead of cancelling
  it. Fix: CK straight from vdd to sc.
- **F6. The photodiode was forward-biased under light (review R14).** Seen: the pdbias bench
  on the 8.1 kOhm feed (run "before" above): the reverse bias fell by 0.76-0.93 V from dark to
  100 uA of DC light, and through a 2 mA, 2 ns pulse pdk - in reached -0.08 V at tt and
  -0.40 V at slow. Cause: the photocurrent flows through RP, and 8.1 kOhm turns 100 uA into
  0.81 V. The dark bias is only 1.04 V at slow. 2.5 pF cannot hold the pulse's 4 pC. Fix: RP 342 Ohm, CP 88 pF. The shift is now 0.058-0.071 V, and the least bias
  through the pulse is 0.39 V (slow).
- **F7. The first smaller feed cost 3 dB of supply rejection.** Seen: RP 342 Ohm with CP 59 pF
  (8 x 70 um, RP x CP = 20 ns), psr bench at all four corners (2026-12-23, schematic): psr
  50.30 dB at fast (53.42 before), 51.66 at slow, and one output alone 31.9 dB (35.3).
  Cause: the old feed's time constant was 8.1 k x (2.5 pF + the photodiode's and dummy's
  1.6 pF) = 33 ns, not the 20 ns written beside it. At 20 ns more vddf ripple reached pdk,
  and through the dummy's cap_cmim corner against the photodiode, the output. Fix: CP 88 pF
  (30 ns). psr is 53.29 dB at fast, and one output alone 35.2 dB.
- **F8. The pdbias bench's pulse stopped at fast with "timestep too small".** Seen: the
  first pdbias deck (`tran 5p 40n 0 20p`) on the 59 pF cut (F7) at fast stopped at 5.13 ns, on the
  2 mA rising edge. ngspice reported "trouble with ... xbufr.xqd" and "temperature limiting
  function received NaN", from the HBT self-heating model. tt, slow and fast_wcs ran. Cause:
  the self-heating model failed numerically at one step sequence on the 2 mA edge, which
  swings `in` by about 0.6 V in 200 ps. The step was not too coarse: the same deck with a
  50 ps maximum step also ran. Fix: a 10 ps maximum step (`tran 5p 40n 0 10p`). It runs at
  every corner. The 10 ps and 50 ps runs at fast agree within 4 mV on pd_bias_min_v (1.146
  and 1.142 V; scratch copies of the deck).

