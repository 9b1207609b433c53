# supply_filter: hv PMOS capacitance multiplier for vddf and pdk

Leaf cell `supply_filter`, xschem schematic `xschem/supply_filter.sch`, ports in order
`vdd vddf pdk ftap fset vss`. It feeds vddf, about 5 mA (3.5-6.5 mA) into a high-impedance
load, from the shared 3.3 V rail. vddf sits vdd/13 below vdd (0.23-0.27 V). pdk, the
photodiode's cathode and the dummy's return, is vddf through an RC (RP 0.52 kOhm, CP 59 pF),
with no junction in the feed, that holds the photodiode's reverse bias under light (review R14,
S1). The DC loop is broken at ftap (the vddf divider tap, the driving side) and fset (the OTA
input, the driven side). The level above ties fset to ftap.

This note describes the **second cut** (architecture, section 10: the IP's MIM at most
87,400 um2, the drop's sigma at most 4 mV, psr at least 45 dB over 30 samples). Its sizes and
figures are in "Second cut" below and in the table "Sizes and why"; its drawing and the runs on
its extraction in "Layout (second cut, drawn)". The sections from
"Photodiode bias feed" on are the **first cut's** (RP 342 Ohm, CP 88 pF, CO 95 pF, CG 25 pF,
CV 5 pF, 10/2 pair, rhigh dividers; 154,000 um2 of MIM), kept as the record of why the pdk
path is what it is; their figures are that cut's, not this one's.

## Topology

```
 vdd ──┬─────────┬──────────┬───────────────┬──────────────┬───────────────┐
       CG 12.5p  MD diode   MP 12000/0.7    RK 155k, CK    M3A/B ─ M4A/B   RA1 (7 units rppd)
       │         │          │ (gate g)      │ 3.5p         │       │       │
 g ────┴─────────┴── g      vddf            sc             d1      x       rdiv ── RF 1.4M ── ref ── CR 1.5p
                                            │              M1A/B   M2A/B   RA2 (6 units rppd)
 MC: drain g, gate x, source sc ──── RC 7k ─┘          gate ref  gate fset │
                                                           └─ tail ─┘      vss
                                                              M5 (1:1 from MB, RB 518k)
 vddf ── CO 29p;  vddf ── RB1 ── ftap ── RB2 ── vss (6 + 6 units rppd), CF 1.35p across RB1
 x ── RZ 21k ── CX 5p, and CXH 0.3p, to vss;  vddf ── RP 0.52k ── pdk ── CP 59p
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
| MP | sg13_hv_pmos w=12000u l=0.7u ng=60 (60 fingers of 200 um, as drawn) | V_ov <= 0.122 V at 6.5 mA (slow), so the drop keeps >= 100 mV above V_ov. L 0.7 roughly halves g_ds against L 0.5 at the same V_ov. The drain is on the shared strips (less C_db). Each finger's gate, contacted at both ends, is about 0.17 k against its 0.39 pF: a pole near 2.4 GHz, 50 times above the 50 MHz that CG holds (Layout, below) |
| MD | hv PMOS w=120u l=0.7u ng=6 | same fingers, N = 100. 35-65 uA. Its 1/gm is the gate's low-frequency hold |
| CG | cap_cmim 64.5 x 64.5 um, m=2 (12.5 pF, 8,320 um2) | gate to source: holds V_SG above the gate pole (about 10 MHz). Half the first cut's 25 pF: C_gd/C_gate rises to about 7%; the other half bought 0.4-0.5 dB of psr (table below), less than the same area in CP or CO |
| MC | hv NMOS w=40u l=0.5u ng=2 | control transconductor at low density. Its source sc takes the RK/CK injection |
| RC | rppd 1 x 27 um (7.0 k) | degeneration, gm_c about 0.12 mS. sc at 0.5-0.6 V |
| RK | rppd 1 x 600 um as 10 series units of 60 um (155 k) | N/RK close to MP's g_ds: cancels its vdd feed below the gate pole |
| CK | cap_cmim 48.3 um (3.5 pF, 2,333 um2) | neutralizes MP's C_gd (about 2 pF) through MC. 4 pF over-compensates at slow |
| M1A/B, M2A/B | hv NMOS w=20u l=4u ng=2, four instances, common centroid A B B A | OTA pair in weak inversion: 160 um2 a side, sigma dV_T about 0.8 mV (the first cut's 10/2 gave about 2.2 mV). Separate instances, each its own mismatch draw. ref on the mirror side, so x rises when vddf falls |
| M3A/B, M4A/B | hv PMOS w=4u l=8u ng=2, four instances, common centroid | mirror load: 64 um2 a side; L 8 also cuts the systematic offset from V_DS(d1) against V_DS(x) |
| M5, MB, RB | hv NMOS w=4u l=4u ng=2, rhigh 1 x 350 um as 7 series units of 50 um (518 k at tt) | 1:1 tail, 3-8 uA over the corners |
| RZ, CX | rppd 1 x 80 um as 2 series units of 40 um (20.7 k), cap_cmim 57.7 um (5 pF, 3,329 um2) | PI zero near 1.5 MHz, below the 2-3 MHz crossover. A larger RZ raises the crossover but peaks vddf/vdd near it (Failures met, F4) |
| CXH | cap_cmim 14.1 um (0.3 pF, 199 um2) | holds x against MC's C_gs at high frequency. 1 pF costs 7 degrees of PM |
| RA1, RA2 | rppd 2 x 826 um, 2 x 708 um (7 and 6 series units of 2 x 118 um, 15.4 k a unit at tt; 200 k, 15 uA) | rdiv = vdd 6/13. Sized for matching: rppd's area (1,650 + 1,420 um2) gives about 0.8 mV sigma on vddf, where rhigh 1 x 399/342 um gave about 6 mV. Drawn interdigitated in one row, A B A B ... A, both centroids on the middle unit |
| RF | rhigh 1 x 1000 um as 10 series units of 100 um (1.4 M) | the ref filter's R, rdiv to ref; it carries no DC, so its mismatch sets nothing |
| CR | cap_cmim 31.6 um (1.5 pF, 999 um2) | with RF + RA1 \|\| RA2 (1.45 M) ref's pole near 75 kHz, as the first cut's 8 pF on 0.26 M: above about 100 kHz the loop holds vddf against a quiet reference. The large R in rhigh costs less area than C |
| RB1, RB2 | rppd 2 x 708 um each (6 + 6 series units of 118 um, 92 k each; drawn A B B A A B B A A B B A) | ftap = vddf/2, so drop = vdd/13; about 0.7 mV sigma on vddf. The tap stays at 1/2: at 0.6 of vddf M2's V_DS runs out at fast (review S6) |
| CF | cap_cmim 30 um (1.35 pF, 900 um2) | lead across RB1 (zero near 1.3 MHz with RB1's 92 k, pole near 2.6 MHz with RB1 \|\| RB2, by hand): the larger pair's C_gs on ftap with RB1 \|\| RB2 puts a pole near the crossover, which CF cancels |
| RP | rppd 4 x 7.8 um (0.52 k at tt, 0.57 k at wcs, by hand from the sheet corners) | pdk's feed, no junction in it (S1); at most 0.7 k for pd_bias_shift. 100 uA of DC light drops 48-58 mV on it (pdk_vddf_dc_v below); with the front end's own move of `in`, pd_bias_shift is at most 0.091 V (fast_wcs) |
| CP | cap_cmim 70 x 70 um, m=8 (59 pF, 39,200 um2) | pdk's pole with RP at 5.2 MHz: pdk 20 dB below vddf at 50 MHz. psr is about pdk_rej_db + 17-20 dB there, so CO and CP are sized together (table below). Holds the 2 mA pulse's 4 pC to a dip of 0.11-0.17 V |
| CO | cap_cmim 70 x 70 um, m=4 (29.4 pF, 19,600 um2) | vddf decap: at 50 MHz vdd feeds vddf through MP (about 5 mS), so vddf_rej_db is only 8-9 dB against the supply source; a unit here buys as much psr as a unit in CP (table below) |

CV (5 pF at the vdd pin in the first cut) is dropped: the package's 0.5 Ohm and 1 nH and
the rail beside the IP are the chip's, and the rows are met without it.

cap_cmim in the cell: 74,880 um2 (`python3 -m riglume.mim`, below), of which CP is 52% and CO
26%. There are no HBTs in the cell.

## Second cut: MIM budget, what each capacitor buys, and the runs

All figures in this section are from the **schematic** of the filter (the other leaves from
their Magic extractions, as signoff/tia.toml simulates them), on the circuit of commit
c676f71 (the later commits change only comments, benches and rows). Benches: psr as of commit
d559ce3, op, pdbias and function as of 6db7d53, mim as of 6db7d53.

### MIM, bottom-up

The bench mim (`signoff sim signoff/tia.toml mim --corner tt`, commit 6db7d53; riglume/mim.py
over spice/tia.spice and signoff's cell netlist), the shares as merged:

| capacitor | size | um2 | pF (1.5 fF/um2) | what it holds |
|---|---|---|---|---|
| supply_filter CP | 8 x 70 x 70 um | 39,200 | 59 | pdk's pole, 5.2 MHz with RP: the psr row through the pdk path |
| supply_filter CO | 4 x 70 x 70 um | 19,600 | 29.4 | vddf against MP's 5 mS feedthrough at 50 MHz, and the charge of a pulse |
| supply_filter CG | 2 x 64.5 x 64.5 um | 8,320 | 12.5 | the pass gate above its 10 MHz pole |
| supply_filter CX | 57.7 x 57.7 um | 3,329 | 5 | the loop's PI zero, 1.5 MHz |
| supply_filter CK | 48.3 x 48.3 um | 2,333 | 3.5 | MP's C_gd neutralized |
| supply_filter CR | 31.6 x 31.6 um | 999 | 1.5 | ref's 75 kHz pole |
| supply_filter CF | 30 x 30 um | 900 | 1.35 | the divider's lead |
| supply_filter CXH | 14.1 x 14.1 um | 199 | 0.3 | x at high frequency |
| **supply_filter** | | **74,880** | | |
| bias CD | 75 x 40 um | 3,000 | 4.5 | vcas above the follower's 1.77 GHz corner (doc/blocks/bias.md) |
| pd_dummy CD, CPAD | 21.5 x 24.7, 13.5 x 14.7 um | 729.5 | 1.1 | the photodiode's 0.8 pF and pad's 0.3 pF |
| tia_core | | 0 | | |
| **IP** | | **78,610** | | 8,790 um2 (10%) under 87,400 (row mim_um2) |

On the filter's own branch, with the bias block's first CD (4 x 60 x 60 um, 21.6 pF,
14,400 um2), the bench printed `mim_supply_filter_um2=74880, mim_bias_um2=14400,
mim_pd_dummy_um2=729.5, mim_um2=90010` and the row missed (doc/failures.md, F31). With the bias
block's CD of 4.5 pF merged, the same bench (`signoff sim signoff/tia.toml mim op --corner tt
--samples 0 -j 2`, commit dad6cfb) printed `mim_supply_filter_um2=74880, mim_bias_um2=3000,
mim_pd_dummy_um2=729.5, mim_um2=78610` and `row mim_um2, met: 78609.6 um2 (at most 87400)`.

### What CP, CO and CG buy in psr

One 70 x 70 um unit (4,900 um2, 7.35 pF) taken from or added to each array, nominal psr at the
two corners where the pdk path sets it. Runs: `signoff sim build/scratch/tia_var.toml psr
--corner fast,slow --samples 0 -j 1 -D variant=V`, a scratch copy of signoff/tia.toml (not
committed) whose schematic path points at a copy of build/cells/ with one m changed; the base
copy reproduces the committed configuration's figures exactly (46.753 / 46.827 dB).

| variant | MIM change (um2) | psr fast (dB) | psr slow (dB) | pdk_rej_db fast / slow | vddf_rej_db fast / slow |
|---|---|---|---|---|---|
| as built (CP 8, CO 4, CG 2) | 0 | 46.75 | 46.83 | 26.50 / 29.71 | 8.18 / 8.15 |
| CP m=7 | -4,900 | 45.77 (-0.98) | 45.94 (-0.89) | 25.42 / 28.61 | 8.21 / 8.17 |
| CP m=9 | +4,900 | 47.62 (+0.86) | 47.59 (+0.76) | 27.45 / 30.68 | 8.15 / 8.13 |
| CO m=3 | -4,900 | 45.78 (-0.97) | 45.66 (-1.16) | 25.50 / 28.54 | 7.18 / 6.98 |
| CG m=1 | -4,160 | 46.34 (-0.42) | 46.32 (-0.51) | 26.08 / 29.20 | 7.76 / 7.63 |

So at the margin a unit of CP or CO buys about 1 dB, and CG about half as much for nearly the
same area. The worst of 30 samples sits 0.66 dB (fast) and 1.14 dB (slow) under the nominal
(table below). One unit less of CP or CO would leave the worst sample at about 45.1 dB at fast
and 44.5-44.8 dB at slow (by hand: each variant's nominal step added to the worst sample),
under the 45 dB budget at slow: the arrays are the smallest whole units that meet it. psr less
pdk_rej_db is 20.3 dB at fast and 17.1 dB at slow, as the architecture's 18-20 dB.

### The rows at every corner

| figure (row, limit) | tt | slow | fast | fast_wcs | run |
|---|---|---|---|---|---|
| psr_db nominal (psr, >= 35) | 75.33 | 46.83 | 46.75 | 48.09 | `signoff sim signoff/tia.toml psr --corner C --samples 30 -j 2` |
| psr_db worst of 30 (psr_budget, >= 45) | 60.99 (sample 7) | 45.69 (sample 29) | 46.09 (sample 7) | 47.13 (sample 24) | same |
| pdk_rej_db, -20 log \|pdk/vsup\| at 50 MHz (no row) | 28.14 | 29.71 | 26.50 | 30.73 | same |
| vddf_rej_db at 50 MHz (no row) | 8.14 | 8.15 | 8.18 | 9.05 | same |
| psr_se_db, one output alone (no row) | 28.02 | 27.45 | 28.68 | 28.89 | same |
| pd_bias_min_v (pd_bias_min_budget, >= 0.2) | 0.741 | 0.403 | 1.140 | 1.156 | `signoff sim signoff/tia.toml pdbias --corner C --samples 0 -j 2` |
| pd_bias_shift_v (pd_bias_shift, <= 0.1) | 0.077 | 0.081 | 0.073 | 0.091 | same |
| vddf - pdk, 100 uA DC (pdk_vddf_dc_v, no row) | 0.052 | 0.057 | 0.048 | 0.058 | same |
| vddf - pdk, largest through 2 mA (pdk_feed, <= 0.3) | 0.072 | 0.052 | 0.078 | 0.055 | same |
| pdk dip through 2 mA (pdk_dip_v) | 0.169 | 0.124 | 0.170 | 0.111 | same |
| drop_v nominal (filter_drop, <= 0.3) | 0.2500 | 0.2288 | 0.2703 | 0.2704 | `signoff sim signoff/tia.toml op --corner C --samples 30 -j 2` |
| drop_v over 30 samples, least..largest | 0.2469..0.2537 | 0.2257..0.2324 | 0.2672..0.2740 | 0.2672..0.2742 (filter_drop_mismatch, <= 0.3) | same |
| **drop sigma over 30 samples** (drop_sigma, <= 4 mV) | **1.65 mV** | **1.59 mV** | **1.73 mV** | **1.73 mV** | same |
| vce_min_v nominal (vce_min, >= 0.3) | 0.627 | 0.325 | 0.546 | 0.547 | same |
| vce_min_v, least of 30 (vce_min_mismatch at slow, >= 0.3) | 0.608 | **0.319** (sample 14) | 0.528 | 0.526 | same |
| settle_us, start-up after a 10 us ramp (startup_budget, <= 50) | 11.61 | 18.42 | 6.42 | 14.54 | `signoff sim signoff/tia.toml function --corner C --samples 0 -j 2` |
| function vpk_mv (function, >= 56.9) | 86.76 | 95.83 | 77.28 | 93.17 | same |
| p_mw (power, <= 24 at tt) | 20.21 | 18.04 | 21.86 | 18.18 | same |
| least phase margin of the five loops, deg (phase_margin, >= 45) | 61.99 | 69.16 | 54.75 | 61.86 | `signoff sim signoff/tia.toml loop --corner tt,slow,fast,fast_wcs --samples 0 -j 2` |
| lowest crossover of the five loops (the filter's), MHz | 2.32 | 1.86 | 2.80 | 2.14 | same |
| mim_um2 (mim_um2, <= 87,400), no corner | 90,010: **missed** on this branch (78,610 with the bias branch's CD) | | | | `signoff sim signoff/tia.toml mim --corner tt` |

Start-up here is the nominal sample at each corner. Start-up over 30 samples and with 1 us and
1 ms ramps (architecture, section 10) was not run on this branch.
Crossings (`make crossings XJOBS=2`, commit 94f1f7b, doc/crossings.md): vce_min over 30
samples at x_ss_3v0_cold_bcs least 0.3046 V (met); psr nominal there 45.78 dB, the least of the
crossings; pdbias at x_tt_cold gave no value (doc/failures.md, F34).

The drop's sigma fell from the first cut's 10 mV (architecture, section 10) to 1.6-1.7 mV: the
larger common-centroid pair and mirror and the rppd dividers. Its mean rose by 6-10 mV
(0.244 -> 0.250 V at tt, 0.261 -> 0.270 V at fast_wcs): the first cut's figures are from
commit b26fb42's runs above.

## Layout (second cut, drawn)

Drawn by layout/supply_filter.py from the kit's PCells with the helpers of layout/kitdraw.py and
the script's own straight wires (`make gds`). Outline 450.4 x 227.4 um, ring included (the
script's printed size); area 102,421 um2 (signoff's supply_filter.area_um2, run below), 42% of
the first cut's drawing (548.9 x 448.4 um, 246,127 um2). With the bias block's 6,969 um2 the
pair is 0.109 mm2, under the 0.12 mm2 of the architecture's section 10.

**Floorplan.** The 18 cap_cmim tiles (74,880 um2) cover the block in six columns of 72 um and
three rows over the devices: the kit's rules set nothing under a MIM but its own plates (MIM.c),
so the devices and their Metal1-Metal4 wiring lie beneath, and DRC passes. CO (4 tiles, vddf)
sits beside the vertical axis, CP (8 tiles, pdk) below it and to the right, the loop's
capacitors in the two left columns. A 10 um channel free of MIM on the axis carries the ports
to the top edge. Under the right half lies MP, under the left half the error amplifier, MD, MC
and the resistor units. Coordinates are in the cell's own um (bounding box -1.2, -1.2 to
449.2, 226.2; vertical axis x = 224.0):

| port | metal | label at (x, y) | strap |
|---|---|---|---|
| vddf | Metal2 | (221.5, 225.6) | 9.4 um, x 219.3-228.7, from MP's drain bars to the top edge |
| pdk | Metal4 | (223.0, 225.6) | 1 um, x 222.5-223.5, from RP and CP's plates to the top edge |
| fset | Metal4 | (225.3, 225.6) | 1 um, x 224.8-225.8 |
| ftap | Metal4 | (227.8, 225.6) | 1 um, x 227.3-228.3; 2.5 um from fset (centre to centre), for the top cell's one short wire |
| vss | Metal5 | (240.0, 225.6) | the tiles' bottom-plate plane along the top edge, x 147.4-449.2 (a 1.4 um gap at x 214.8-216.2 above y 221.4, around the g stack) |
| vdd | Metal2 | (313.5, -0.6) | 12 um, x 307.5-319.5, from the bottom edge up MP's source side |

The vss ring (Metal1, 1.2 um) surrounds the block. Inside the outline TopMetal1 carries the
tiles' top plates and the gate g along the top margin (y 221.4-223.6, x 98.9-216.3): the top
cell runs no TopMetal1 over the block.

**MP.** 60 fingers of 200 um (sg13_hv_pmos w=12000u l=0.7u ng=60), three PCells of 20 fingers
between n+ taps in one NWell, so the extraction writes 60 devices, not 600 (tool notes: 22 s
against 179 s for a 60 ns transient of the whole IP). Each finger's gate is 200/0.7 = 286
squares of salicided GatPoly (about 7 Ohm/sq, 2.0 k), contacted at both ends by GatPoly and
Metal1 bars that meet the Metal4 g lane: 2.0 k/12 = 0.17 k against the finger's 0.39 pF
(C_gg 23.4 pF / 60 at tt), 65 ps, a pole near 2.4 GHz, 50 times above the 50 MHz to which CG
must hold the gate (by hand). The Metal1 gate bars add about 35 Ohm each to the far group
(88 um of 0.28 um at 0.11 Ohm/sq, by hand), two in parallel against CG's 250 Ohm at 50 MHz.
Drains reach 11 Metal2 bars (2 um) ending on the vddf strap, sources 10 bars ending on the vdd
strap; each bar carries a tenth of MP's current.

**Resistors.** RA1/RA2 as 13 units of 2 x 118 um in one row, A B A B ... A (both centroids on
the middle unit), RB1/RB2 as 12 units A B B A A B B A A B B A, each chain joined by Metal1 where
its units are side by side and by Metal2 jumpers over the other's units; RK, RF, RB and RZ as
series units (xschem/supply_filter.sch carries the same units, so LVS matches them one by one).

**Runs on the drawn filter** (view: **extracted**, capacitance only).
- `signoff run signoff/supply_filter.toml -j 2` (commit 2124162, and again on commit 6bc5b2d,
  whose layout differs only in its current-density text marks, with the same figures):
  SIGNOFF PASS. DRC clean, LVS match, wiring
  4,333 fF (supply_filter.wiring_fF); row filter_psr (at least 35 dB) 97.53 dB at tt, 47.22 at
  slow, 48.43 at fast, 48.10 at fast_wcs: the filter extracted, the other three leaves on their
  schematics, as that configuration lists them.
- The same run on the layout of commit 96d4fcf, with a third substrate tie (vss, 13 x 1 um)
  between the error amplifier's tail and its pair, which LU.b asks (every part of n+ Activ
  within 20 um of a tie; the tail device and the middle pair devices lay up to 25 um from the
  two side ties; README, 'The drawn IP'): SIGNOFF PASS, DRC clean, LVS match, wiring 4,334 fF,
  filter_psr 97.53 dB at tt, 47.40 at slow, 48.43 at fast, 48.10 at fast_wcs.
- The whole IP with every leaf extracted (signoff/tia.toml, commit 75f2b36; optran
  0 0 0 50n 300u 0 with gear), 30 fixed-seed samples each, every sample converged:

| run | corner | figure (row, limit) | nominal | worst of 30 (sample) | on the schematic (table above) |
|---|---|---|---|---|---|
| `signoff sim signoff/tia.toml psr --corner tt -j 2` | tt | psr_db (psr_budget, >= 45) | 77.25 | 58.78 (26) | 75.33 / 60.99 |
| `signoff sim signoff/tia.toml psr --corner fast -j 2` | fast | psr_db (psr_budget, >= 45) | 48.84 | 47.89 (26) | 46.75 / 46.09 |
| same | fast | pdk_rej_db, vddf_rej_db (no row) | 28.74, 10.41 | | 26.50, 8.18 |
| `signoff sim signoff/tia.toml op --corner slow -j 2` | slow | vce_min_v (vce_min_mismatch, >= 0.3) | 0.3237 | 0.3170 (21) | 0.325 / 0.319 |
| same | slow | drop_v (drop_sigma, sigma <= 4 mV) | 0.2289 | sigma 2.57 mV; largest 0.2357 (6) | sigma 1.59 mV |
| `signoff sim signoff/tia.toml op --corner fast_wcs -j 2` | fast_wcs | drop_v (filter_drop_mismatch, <= 0.3) | 0.2705 | 0.2780 (6) | 0.2704 / 0.2742 |
| same | fast_wcs | drop_v (drop_sigma, sigma <= 4 mV) | | sigma 2.79 mV | 1.73 mV |

The nominal loop and pdbias benches on the same view (`signoff sim signoff/tia.toml loop pdbias
--corner tt,slow,fast,fast_wcs --samples 0 -j 2`, commit b6d9a35): every row met. The filter's
loop: phase margin 62.18 / 71.64 / 53.55 / 60.54 deg at crossovers of 2.95 / 2.32 / 3.54 /
2.74 MHz (tt / slow / fast / fast_wcs; row phase_margin, >= 45, least 53.55 deg at fast, the
filter's loop); a0 13.30-17.95; pd_bias_shift_v 0.074 / 0.079 / 0.071 / 0.086 V (<= 0.1);
pd_bias_min_v 1.290 / 0.915 / 1.688 / 1.657 V (>= 0.2); pdk_vddf_max_v at most 0.031 V (<= 0.3).
The function bench (start-up) was started on the same view and stopped unfinished after 14
minutes at tt and slow; start-up with the filter extracted is not shown.

psr rose by about 2 dB at fast against the schematic (vddf_rej_db by 2.2 dB): the drawn
wiring's 4.3 pF lies mostly on vddf and pdk. The drop's sigma rose from 1.6-1.7 to 2.6-2.8 mV, still
under 4 mV. Not isolated; the likely cause is that the dividers are now series units (in the
schematic and the extraction alike), and the kit's rppd mismatch model draws a length and
width error for each unit, so 13 units of 118 um spread more than one of 1,534 um.

Current density (`make em EM_JOBS=2`, commit 75f2b36's layout marks, the em bench on the
schematic at every corner, dark and with 100 uA of DC light; build/em/em.md): 125 marks in the
filter, all at least 20% under the kit's ratings; the least margins are the vddf strap's 64.2%
(6.74 mA of 18.8 mA, Metal2 9.4 um, tt with light) and the vdd strap's 71.5%; MP's source and
drain bars 83.2% (0.67 mA of 4 mA each); RP's head contacts 66.7% (0.100 mA, one cut counted
at the mark, fast with light). Whole table: worst margin 29.6% (the core's col lane), 0 of 311
under 20%.

![The drawn supply filter: the cap_cmim tiles over the devices, the port channel on the axis](../plots/supply_filter.png)

The picture is layout/supply_filter.py's own (`-rd png=doc/plots/supply_filter.png`).

## Photodiode bias feed (review R14; first cut)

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

## Measured figures (first cut)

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

