# bias: current reference (vbp) and cascode rail (vcas)

Leaf cell `bias`, xschem schematic `xschem/bias.sch`, ports `vddf vcas vbp vss rtap rset vfe`.
It gives the front ends two things:

- **vbp**: the gate of a diode-connected hv PMOS unit (sg13_hv_pmos w=10u l=1u ng=2)
  that carries I_ref = 100 uA. Each fe mirrors it 19 times (MS, w=190u ng=38) for 1.9 mA: about
  1.6 mA for the cascode and about 0.3 mA for R_L.
- **vcas**: a low-impedance rail 0.12-0.17 V below col at every corner and load. It feeds the bases of
  Q3 and the collectors of Q1 and both buffers, and sources their net 0.8-1.8 mA.

The other three ports open the block's two feedback loops for the loop bench; the level above
(tia) ties each pair, so in the product they are wires:

- **rtap/rset**: the V_BE/R reference loop. rtap is node `a` (MPB's drain and the self-cascode
  MCA on QA's collector); rset is the gate line that senses it (M1, which closes the loop; MSO of
  the start-up branch, so the start-up branch stays in the loop; MCV).
- **vfe/vcas**: the follower. vfe is the emitters of QF1-8; vcas keeps CD, RB and the
  front ends' and buffers' loads.

## Topology

```
 vddf ──┬───────┬────────────┬──────────────┬──────────────┬──────────────┐
       MPA(d)  MPB          MPV(d)       RSa+RSb rhigh     MPF            QT1-20 (diodes)
        │pg     │a           │vbp           │s              │vb            │k
       M1      MCA(d)       MCV(g=a)       MSO(g=a)       QD1a,b         QF1-8 (b=vb)
        │e      │ca          │cv            │               │n1            │
       R1      QA(b=e)      QV1,QV2(b=e)   MS: d=pg g=s    QD2a,b        vcas ── RB, CD, load
        │                                                   │n2
       vss                                                 QD3a,b ── vss
```

- **Reference core (V_BE/R, 50 uA).** QA's collector node `a` drives M1. M1 is a source
  follower that holds V_BE(QA) across R1, so I_R = V_BE/R1. MPA/MPB return the same current to
  QA's collector, which closes the loop. The current does not depend on vddf: it moves about 1% over
  vddf = 2.6-3.5 V. R1 is rppd. Its corner and temperature shift follow V_BE's, so I_R stays within
  -2.6%/+0.4% over the three corners. With rhigh, the ratio V_BE/R would move by -23%/+38%.
- **vbp.** QV1 and QV2 are copies of QA: they sink 2 x 50 uA from MPV, the 100 uA unit that
  the fe mirrors. MCV is a cascode with its gate on `a`, so V_CE(QV) is about V_BE while vbp
  sits anywhere in 1.2-2.1 V.
- **Start-up, switched.** During the ramp RS (RSa + RSb) pulls `s` up, and MS pulls pg down until MPB
  lifts `a`. Then MSO pulls `s` below 0.07 V and MS turns off. No start-up current reaches QA
  or the vbp copy (see "Failures met").
- **vcas.** MPF mirrors pg into a chain of three npn diode levels, two instances per level,
  each at 50 uA. The chain sets vb = 3 V_BE(50 uA). The follower QF1-8 then puts
  vcas = 3 V_BE(50 uA) - V_BE(QF). Because col = V_BE(Q1, 125 uA) + V_BE(Q2, about 395 uA), vcas - col is
  V_T times the logarithm of a density ratio: -0.13 V at slow, -0.14 V at tt, -0.16 V at fast.
  RB is a bleed, so QF never cuts off, and CD is the decap. QF's collector hangs one diode drop
  (QT1-20) below vddf. This diode drop moves by only about 0.1 V over the corners and the load,
  which is what keeps V_CE(QF) between 0.28 and 1.44 V. A resistor drop would follow the load
  current and miss one end of that window.

## Sizes and why

| device | size | why |
|---|---|---|
| MPA, MPB | hv PMOS unit, m=5 each | 10 uA per unit: V_SG 0.79-0.98 V. At this low density MPF (same gate) is saturated with 0.25 V; a copy at vbp's density needs 0.5 V |
| M1 | hv NMOS w=10u l=1u ng=2 | closes the loop; no V_DS limit (0.93-2.02 V) |
| R1 | rppd w=2u l=120u (60 sq, 15.5 k at tt) | I_R = V_BE/R1 = 50 uA; tracks V_BE over the corners (above) |
| MCA | hv NMOS, 2 x M1 (m=2) | self-cascode, gate on `a`. V_CE(QA) = V_BE + 0.07 V (0.78-0.90 V). Without it, V_CE(QA) = V(a) = 1.72 V at fast |
| QA, QV1, QV2 | npn13G2, 3 separate instances | QV is 2 x QA: 100 uA into MPV |
| MCV | hv NMOS, 4 x M1 (m=4) | cascode for QV at twice QA's current: V_CE(QV) 0.78-0.89 V |
| MPV | hv PMOS unit, m=1 | the reference unit itself (fixed by the fe mirror) |
| RSa, RSb | rhigh w=1u l=100u each, in series (200 sq, 0.30 MOhm at tt) | pulls up the start-up node; 8-20 uA while running in the block decks, 6.7-16.9 uA in the whole IP (slow to fast, op probe of 2026-12-23). Two straight segments so that the layout fits the block's width (the two extra heads add 160 Ohm, 0.05%) |
| MSO, MS | hv NMOS w=2u l=1u | start-up sense and pull-down; s = 14-64 mV when running, so MS is off |
| MPF | hv PMOS unit, m=10 | 100 uA into the chain at MPA's density; V_SD 0.28 V at slow (0.25 V at vddf 2.72 V) |
| QD1a-QD3b | npn13G2, 6 instances | 3 levels x 2 at 50 uA each. The density sets vcas - col. Two per level halve the chain impedance seen through QF's base |
| QF1-8 | npn13G2, 8 instances | 0.16-0.28 mA each. Z = 1/gm + r_e/8 (r_e = 28.5 Ohm per instance) = 20-25 Ohm at the nominal load |
| QT1-20 | npn13G2, 20 diodes | low V_BE at slow. V_CE(QF) = vddf - V_BE(QT) - vcas: 0.31 V at slow, 1.435 V at fast |
| RB | rppd w=1u l=12.5u (3.3 k) | 0.45 mA bleed: QF carries at least 1.25 mA at the lightest load, Z <= 32 Ohm |
| CD | cap_cmim 75u x 40u, m=1 (3000 um2) | 4.5 pF on vcas, sized from its pole: 1/(2 pi x 20 Ohm x CD) = 1.77 GHz (below) |

### CD: the pole it sets

CD is the vcas rail's decap and nothing else holds a charge on it, so it is sized from the pole
it sets with the follower (xschem/bias.sch carries the same reason beside the device):

- The follower QF1-8 gives vcas 20-25 Ohm at tt and slow (zout deck, table below), and its
  output turns inductive in the GHz. CD takes the rail over where the edges of the loads'
  currents sit: a 200 ps edge has its band at 0.35 / 0.2 ns = 1.75 GHz, and
  1/(2 pi x 20 Ohm x 4.5 pF) = 1.77 GHz. Above that |Z(CD)| is below the follower's 20 Ohm.
- The loop sets no lower bound, and the charge none either. The schematic's comment (commit
  20d5077) gives, for the vfe/vcas loop (Z_load/Z_follower), 80-83 deg at 0.87-1.44 GHz with
  4.5 pF and 79-86 deg over any CD of 1.5-7.5 pF; and for the 0.5 mA, 1 ns load step
  (vcas_step) a peak 0.8-1.3 mV past the static 8-12 mV over any CD of 3-21.6 pF, since the
  follower carries the charge within Z_f CD = 0.1-0.2 ns. Those runs are not recorded in this
  file and were not repeated in this work (see "Runs of the second cut").
- Area: cap_cmim at 1.5 fF/um2 gives 4.5 pF in 75 x 40 um (3000 um2). It was 4 x 60 x 60 um
  (21.6 pF, 14 400 um2), sized then against the overload's charge (architecture, section 10).
- Overload: with the core's overload clamp merged (doc/blocks/clamp.md), the 2 mA, 2 ns pulse
  no longer draws its charge through the follower. On 4.5 pF, vcas dips 17.2, 15.6, 20.5 and
  25.2 mV and vddf 41.3, 36.7, 48.0 and 40.6 mV at tt, slow, fast and fast_wcs (`signoff sim
  signoff/tia.toml recovery loop vcas_step --corner tt,slow,fast,fast_wcs --samples 0 -j 1`,
  commit 733b2f7, tia_core, bias and pd_dummy extracted, the filter on its schematic). The same
  run: least loop margin 54.7 deg (fast; row >= 45), vcas_step 8.4-13.0 mV with a peak
  0.9-1.8 mV past it; one of the slow run's two edges settled only after 110.9 ns (the other in
  0.9 ns), a tail of 0.016 mV ring, which no row covers. Before the merge (doc/failures.md,
  F36) the comment named a clamp that the bias branch did not have.

## Measured figures

Corners are the kit headers: tt (mos_tt, res_typ, hbt_typ, 27 C); slow (mos_ss, res_wcs,
hbt_wcs, -20 C); fast (mos_ff, res_bcs, hbt_bcs, 85 C). The source sits behind 5 Ohm and is
set to 3.13, 2.78 or 3.53 V, which gives vddf = 3.10, 2.755 or 3.50 V. The load is the
nominal one (net 1.25 mA) unless a row says otherwise. Decks are listed below.

| figure | tt | slow | fast | deck |
|---|---|---|---|---|
| vddf (V) | 3.104 | 2.755 | 3.504 | op |
| I_ref, one unit at V_SD = V_SG (uA) | 99.9 | 97.3 | 100.3 | op |
| 30-unit mirror into 0.7 V (mA) | 3.014 | 2.929 | 3.035 | op |
| vbp (V) | 1.643 | 1.252 | 2.092 | op |
| vcas (V) | 1.495 | 1.606 | 1.351 | op |
| col estimate, Q1/Q2 replica (V) | 1.639 | 1.740 | 1.513 | op |
| vcas - col (V), net load 1.25 mA | -0.144 | -0.133 | -0.161 | op |
| vcas - col (V), net load 0.8 / 1.8 mA | -0.134 / -0.154 | -0.124 / -0.143 | -0.150 / -0.172 | op |
| Z(vcas) at 1 kHz (Ohm), net 1.25 mA | 22.4 | 20.4 | 25.3 | zout |
| Z(vcas) at 1 kHz (Ohm), net 0.8 / 1.8 mA | 27.9 / 18.7 | 25.0 / 17.3 | 31.9 / 20.9 | zout |
| Z(vcas) at 100 MHz (Ohm); no peak above the DC value | 20.8 | 19.5 | 22.8 | zout |
| V_CE QA / QV (V) | 0.845 / 0.842 | 0.900 / 0.891 | 0.775 / 0.778 | op |
| V_CE QD, each level (V) | 0.770 | 0.824 | 0.700 | op |
| V_CE QF (V) | 0.824 | 0.310 | 1.435 | op |
| V_CE QT (V) | 0.786 | 0.838 | 0.718 | op |
| V_SD MPF (V) | 0.796 | 0.284 | 1.404 | op |
| own current: reference, chain, start-up (uA) | 307 | 295 | 317 | op |
| bleed (mA); follower total (mA) | 0.456; 1.706 | 0.449; 1.699 | 0.452; 1.702 | op |
| block power, own + bleed (mW) | 2.37 | 2.05 | 2.69 | op |
| block power including the 1.25 mA delivered to vcas (mW) | 6.25 | 5.49 | 7.08 | op |
| start-up, 10 us ramp from 0: last time vcas is 10 mV from its final op value (us) | 7.9 | 9.4 | 6.6 | startup |
| line: d vcas / d vddf (mV/V); d I(30-unit mirror) / d vddf (%/V) | 3.5; 0.9 | 7.2; 1.4 | 10.4; 0.6 | step |
| 0.5 mA load step in 1 ns: step / undershoot / overshoot | 18.4 Ohm / 0.7 / 0.8 mV | 17.9 Ohm / 0.5 / 0.5 mV | 19.0 Ohm / 1.2 / 1.2 mV | step |
| I_ref over vddf 2.62-3.52 V (uA) | 99.3-100.3 | 97.1-98.2 | 99.4-100.3 | sweep |

More checks from the same decks:

- **Slow corner at vddf 2.72 V** (source 2.75 V), loads 0.8, 1.25 and 1.8 mA: V_CE(QF) is
  0.281 V and V_SD(MPF) is 0.252-0.256 V, with vcas within 1 mV of its value at 2.755 V
  (op). The dc sweep puts the dropout below that: compared with vddf = 2.875 V, vcas is 1 mV low at 2.725 V,
  5 mV low at 2.625 V and 13 mV low at 2.575 V.
- **Crossings**: slow models at vddf 3.505 V give V_CE(QF) = 1.057 V; fast models at vddf
  2.754 V give 0.688 V (op).
- **Fast corner above the budgeted vddf**: at vddf 3.576 V (source 3.6 V, 0.8 mA load),
  V_CE(QF) = 1.506 V. This is outside the vddf <= 3.5 V budget; it is the first limit
  crossed as vddf rises past the budget.
- **Start-up at slow** was run at all three loads, at vddf 2.72 V, and with 1 us and 100 us
  ramps. Every run starts from a computed t = 0 point with every node at 0. In every run vcas
  is within 10 mV of its final value before the ramp ends. At 99 us every HBT's V_BE equals
  its op value.
- **Saturation margin of QF at slow.** At -20 C, with 0.33 mA per emitter, npn13G2 holds
  97.8% of its V_CE = 0.5 V collector current at 0.25 V, and the knee is at 0.15-0.2 V. So
  V_CE = 0.28-0.31 V is forward-active.

### Decks

Plain ngspice decks, run on one thread. The kit header (`tt.spice`, `slow.spice` or
`fast.spice`, seed 1) and the netlist come from `make build/xschem/bias.spice`. A template
is filled by `sed` with CORNER, VSRC and IDRAW. The nominal load is IDRAW = 2.0m; the 0.8 and
1.8 mA cases use 1.55m and 2.55m. Every deck includes this harness:

```
* run from the repository root
.include build/xschem/bias.spice
Rs src vddf 5
* the loop-break pairs tied, as tia ties them
Xb vddf vcas vbp 0 a a vcas bias
* vcas load: Q1 + buffers draw idraw, the fe load resistors push ipush in (net idraw - ipush)
Bd vcas 0 I={idraw*(1-exp(-max(v(vcas),0)/0.1))}
Bp src vcas I={ipush*(1-exp(-max(v(src)-v(vcas),0)/0.1))}
* vbp load: 30 units of the fe mirror (2 x 15) into 0.7 V; these decks predate the fe's
* 19 units a side: the whole-IP figures (section "In the whole IP") carry the real load
Vm7 m7 0 DC 0.7 PWL(0 0 10u 0.7)
XMM m7 vbp vddf vddf sg13_hv_pmos w=300u l=1u ng=60 m=1 as=58.5p ad=57p ps=333.4u pd=322.8u
```

- **op**: `Vs src 0 {vs}`, then `.op`. I_ref comes from a probe unit (`Ep pe 0 vbp 0 1`,
  `Vam pd pe 0`, and a unit PMOS from vddf into pd). The bleed current comes from a replica RB
  driven at v(vcas). The col estimate comes from 4 npn13G2 diodes at 0.5 mA over 4 at
  1.875 mA (1.375 mA added at their common node). Own current = I(Vs) - mirror - probe -
  idraw - bleed. Each V_CE is a node difference inside Xb.
- **zout**: `Iac 0 vcas dc 0 ac 1`, then `ac dec 20 100 1g`; |v(vcas)| at 1 kHz, 1 MHz,
  100 MHz and its maximum.
- **startup**: `Vs src 0 DC {vs} PWL(0 0 10u {vs})`, `.option method=gear reltol=1e-4`. The
  deck first runs `op`, which uses the DC value, to get the final vcas. Then it runs
  `tran 10n 100u`, which starts from the PWL's t = 0 value (all nodes 0). It reports the last
  time |vcas - final| crosses 10 mV.
- **step**: `Vs` PWL with +0.1 V at 2 us, then `Il vcas 0` 0.5 mA from 4 to 6 us (1 ns
  edges), `tran 1n 8u`.
- **sweep**: the op deck with `dc vs 0 3.6 0.05`.

## Failures met

- **hv NMOS follower did not fit at slow.** The follower was first planned as an hv NMOS with
  its drain on vddf and its gate on a chain of two npn diodes plus an hv NMOS diode. The
  characterisation run at slow found V_GS = 1.10 V at 1.5 mA (w=1000u l=0.5u). The cause is
  body effect: the source sits at vcas, about 1.6 V above the substrate. The gate would then
  sit at 2.72 V, leaving 0.03 V for the chain's feed at vddf 2.75 V. Fix: an npn follower
  (V_BE 0.88 V at slow) whose collector hangs one diode drop below vddf.
- **Feed at vbp's density cannot saturate at slow.** A unit mirrored from vbp (100 uA per
  unit, V_SG 1.41-1.51 V) needs a V_SD of 0.5 V to carry 95% of its current. At slow the chain
  top is only 0.27 V below vddf. Fix: the reference core uses its own low-density pair
  (10 uA per unit, saturated at 0.25 V). vbp is fed by npn copies of QA under a cascode.
- **Start-up resistor shifted I_ref.** The first start-up was rhigh (150 sq) from vddf into
  node `a`. Its 3-15 uA flowed into QA, and through the QA-to-QV copy into vbp: I_ref came out
  at 114 uA (tt), 105 uA (slow) and 129 uA (fast). Fix: the switched start-up
  (RS, MSO, MS), which is off once `a` is up. I_ref is now 99.9, 97.3 and 100.3 uA.
- **vcas impedance over 30 Ohm.** The first follower had 6 emitters, a 0.25 mA bleed and one
  instance per chain level. It gave 31 Ohm at fast with the nominal load and 40 Ohm at fast
  with 0.8 mA. Fix: 8 emitters (r_e/8), a 0.45 mA bleed and two instances per chain level:
  now 25 and 32 Ohm.
- **Bench faults that voided runs.**
  - `alter` of a PWL source to DC, used for the final op, left the transient without its
    ramp. Fix: one source with `DC {vs} PWL(...)`.
  - The mirror load's fixed 0.7 V drain forward-biased its junction into vddf at t = 0 (vddf
    at 4-7 mV). Fix: that node now ramps with the supply.

## In the whole IP

From `signoff sim signoff/tia.toml loop op function vcas_step --samples 0 -j 2` (schematic,
2026-12-23, with the 21.6 pF CD: the loop and vcas_step figures here were not rerun with 4.5 pF), every bench at tt, slow, fast and fast_wcs (ff, 3.6 V, 85 C, wcs passives).

| figure | tt | slow | fast | fast_wcs | bench |
|---|---|---|---|---|---|
| vcas - col (V), vbc_q3_v | -0.147 | -0.136 | -0.161 | -0.175 | op |
| V_CE QF (V), the least of any HBT at slow | 0.773 | 0.328 | 1.268 | 1.239 | op |
| V_CE QA / QV (V) | 0.845 / 0.842 | 0.900 / 0.891 | 0.777 / 0.778 | 0.782 / 0.785 | op |
| reference loop (rtap/rset): pm_deg, fc_mhz | 92.9, 503 | 92.5, 539 | 92.8, 450 | 91.7, 392 | loop |
| vcas follower (vfe/vcas): pm_deg, fc_mhz | 91.0, 355 | 89.9, 352 | 92.0, 348 | 94.5, 205 | loop |
| 0.5 mA load step, 1 ns edges: static step (mV), draw / release | 8.10 / 8.12 | 8.00 / 8.07 | 8.74 / 8.74 | 12.33 / 12.36 | vcas_step |
| the same: peak deviation (mV) | 8.72 / 8.71 | 9.02 / 8.38 | 9.66 / 9.64 | 13.16 / 13.14 | vcas_step |
| the same: past the new level, then back (mV) | 0.62, 0.002 / 0.59, 0.002 | 1.02, 0.009 / 0.31, 0.009 | 0.92, 0.000 / 0.90, 0.000 | 0.83, 0.003 / 0.78, 0.004 | vcas_step |
| the same: settling to 1 mV (ns) | 1.16 / 1.21 | 88.4 / 1.31 | 1.13 / 1.18 | 1.64 / 1.75 | vcas_step |

- **How the loops are opened.** The reference loop is opened on the gate line that senses node
  `a`, so both paths of the V_BE/R loop (QA pulling `a` down, the MPA/MPB mirror pushing it up)
  and the start-up branch (MSO, MS) pass through the break; Tian's probe gives its return ratio.
  The follower's loop lies inside its transistors (V_BE = vb - vcas): the vfe/vcas wire only
  joins two one-ports, the follower's output impedance Z_f and the rail's load Z_l, and Tian's
  formula is then 0 at every frequency (a copy of the loop deck at fast_wcs gave |T| of 3e-6 to
  0.01). The loop bench takes the follower's return ratio as Z_l/Z_f (= gm Z_l for a
  transconductance gm) from the current-injection run: |T| falls through 1 where CD's impedance
  meets the follower's, and the margin says how far the rail is from ringing. The step agrees:
  no edge swings back past the new level by more than 0.01 mV.
- **Slow corner, draw edge.** After the fast response (1.3 ns) vcas wanders by about 0.9 mV
  over the next 100-450 ns before it comes back to its new level; that wander, not ringing, is
  the 88 ns settling to 1 mV. Its time scale is that of the supply filter's loop (2 MHz
  crossover) and of the HBTs' self-heating.
- **Reference current at fast_wcs.** The wcs rppd corner at 85 C moves R1 against V_BE, so
  I_ref is 84 uA there (MPV's drain current, printed in a copy of the op bench) and each fe
  carries 1.60 mA in place of 1.9 mA; row a0 still holds there (13.18).

## Layout

Drawn by `layout/bias.py` (`make gds`, build/gds/bias.gds) from the kit's PCells with the
script's own straight wires and the shared helpers of layout/kitdraw.py; signed off by
`signoff run signoff/bias.toml` (DRC, LVS, capacitance extraction, row bias_startup on the
extracted block inside the whole IP). The schematic lost its two wire-load estimates (CP1, CP2):
the drawn block takes its wiring from extraction. RS became RSa + RSb in series (both views).

131.0 x 53.2 um outside the vss ring (6969.2 um2, signoff's bias.area_um2 from LVS, run of
"Runs of the second cut"; 131.0 x 177.2 um, 23 213 um2, with the 21.6 pF CD). Bottom to top,
inside one 2 um vss ring, with CD over the left part of every band:

- **CD**: one cmim 75 x 40 um, its lower left corner at (6, 4) um, over the resistor band, the
  MOS band, the channel and the left half of row F. Its bottom plate (Metal5, vss, 0.6 um around
  the MIM, MIM.c) drops to the bottom of the ring through four stacks; its top plate (TopMetal1)
  is led left to the vcas lane at mid-height. The kit's DRC sets nothing under a MIM but its own
  plates, and passes (below). Under the plate, read from build/gds/bias.gds by a scratch KLayout
  script: 556 um2 of Activ, 275 of GatPoly, 622 of Metal1, 966 of Metal2, 22 of Metal3, no
  Metal4; no other net's Metal5.
- **Resistors**: a vss tie strip; R1 (rppd 2 x 120 um) lying along the block; RSa and RSb (rhigh
  1 x 100 um each) side by side, joined at their right ends; RB (rppd 1 x 12.5 um) upright under
  the vcas lane.
- **MOS**: MPA, MPB and MPF as one 40-finger hv PMOS row of twenty two-finger units, ABFF five
  times (each device's drains on its own Metal2 bar), MPV beside them, all in one NWell and
  ThickGateOx with the hand-drawn n+ tap under the vddf bar; the hv NMOS (M1, MCA, MCV, MSO, MS)
  in one ThickGateOx over a substrate tie.
- **Channel**: one Metal2 track a net (s, rset, pg, rtap, vbp, ca, cv, e, vb), Metal3 straps to it.
- **Row F** (npn13G2 at 5.8 um, neighbours sharing the p+ ring): QF1-8 | QD1a QD1b QD2a QD2b QD3a
  QD3b | QV1 QA QV2. The eight follower emitters are one row under one Metal2 bar (vfe); their
  collectors rise on a Metal1 plate into the k plate; each diode pair sits together, base to
  collector by a Metal1 strap, each pair's emitter bar reaching the next pair; QA between its two
  copies QV1 and QV2, bases on one bar.
- **Row T**: QT1-20, collectors and bases under one Metal1 vddf plate (6 um), emitters in the
  Metal2 k plate that reaches down to the followers' collectors.
- **Left edge**: the vcas lane (Metal3, from CD's top plates and RB up to row F), the vddf lane
  (from the vddf plate down to the PMOS and RSa) and the s strap. vfe (Metal2) and vcas (Metal3)
  are labelled side by side there at row F's height, for the level above to join them.

Ports: vddf (Metal1, the plate), vss (Metal1, the tie strip), vcas (Metal3), vfe, vbp, rtap,
rset (Metal2). Extracted wiring: 377.4 fF (vddf-vss 46 fF; pg-vddf 38 fF; vcas-vss 12.5 fF
besides CD, vcas-vddf 2.8 fF, and 0.7 fF from vcas to all the nets beneath the plate together:
the vss bottom plate shields them), from build/signoff/bias/netlists/bias.spice of that run.
Each resistor body becomes a floating net of its own in the extraction (four: R1, RB, RSa, RSb).

### Current density

Every strap and via array drawn that carries 50 uA or more at some corner carries a mark
(`d.em`), with the ngspice expression of its current beside it in the script;
`klayout -b -r layout/bias.py -rd out=... -rd emlist=FILE` writes them (93 marks: name, layer,
expression). Currents: the schematic's operating point (op bench instances, `signoff sim ...
--schematic`) at tt, slow, fast and fast_wcs, dark and with 100 uA of DC photocurrent. Ratings:
"SG13G2 Process Specification", Rev. 1.2, section 2.15 (Metal1 0.36 mA to 0.36 um, 1 mA/um above;
Metal2-5 0.6 mA to 0.3 um, 2 mA/um above; Via1-4 0.4 mA a cut); the mark holds if the current is
at most 0.8 of the rating. Widths and cut counts below were measured on the GDS at each mark
by a scratch check, not by riglume/em.py. QF_N = QF1..QF8; SUM_QT = the sum over QT1-20 of
ic + ib; PMOS = |ids| of MPA + MPB + MPV + MPF.

| marks | layer | width / cuts | current | worst | I | rating | I / rating |
|---|---|---|---|---|---|---|---|
| vddf_m1 (the plate) | M1 | 5.99 um | SUM_QT + PMOS + RSa | slow, light | 2.916 mA | 5.99 mA | 49% |
| k_m1, k_m2 (plates) | M1, M2 | 5.59, 7.17 um | SUM_QT | slow, light | 2.619 mA | 5.59, 14.3 mA | 47%, 18% |
| vfe_m2 | M2 | 3.37 um | ic + ib of QF1-8 | slow, light | 2.622 mA | 6.74 mA | 39% |
| qfN_c_v1, qfN_c_m1 | V1, M1 | 4 cuts, 5.59 um | ic(QF_N) | slow, light | 0.327 mA | 1.6, 5.59 mA | 20%, 6% |
| rb_vcas_v1, _v2 | V1, V2 | 2 cuts | RB | tt, dark | 0.454 mA | 0.8 mA | 57% |
| rb_vss_m1 | M1 | 0.96 um | RB | tt, dark | 0.454 mA | 0.96 mA | 47% |
| vcas_m3 | M3 | 1.0 um | RB | tt, dark | 0.454 mA | 2.0 mA | 23% |
| vss_tie_m1 | M1 | 2.0 um | QD3, QA, QV emitters + MSO + RB + R1 | fast, dark | 0.766 mA | 2.0 mA | 38% |
| vss_ring_m1 | M1 | 2.0 um | QD3, QA, QV emitters + MSO | fast, dark | 0.266 mA | 2.0 mA | 13% |
| vss_e_v1, vss_e_m2 | V1, M2 | 4 cuts, 1.55 um | QD3a/b, QV1, QA, QV2 emitters | fast, dark | 0.249 mA | 1.6, 3.1 mA | 16%, 8% |
| vddf_lane_m3 | M3 | 1.0 um | PMOS + RSa | fast, dark | 0.317 mA | 2.0 mA | 16% |
| vddf_lane_top_v1/_v2, pmos_vddf_v1/_v2, pmos_vddf_m1 | V1, V2, M1 | 4 cuts, 2.0 um | PMOS | fast, dark | 0.300 mA | 1.6, 2.0 mA | 19%, 15% |
| mpv_d_m1 (drain into gate) | M1 | 0.16 um | MPV | fast, dark | 0.100 mA | 0.36 mA | 28% |
| mpv_g_*, mpf_d_*, mcv_d_*, mcv_s_*, vb_* (straps: v1, v2 at each end, m3) | V1, V2, M3 | 1 cut, 0.3 um | MPV, MPF, MCV, MCV, MPF | fast, dark | 0.100 mA | 0.4, 0.6 mA | 25%, 17% |
| vb_m1 (base bar to QD1) | M1 | 0.24 um | MPF | fast, dark | 0.100 mA | 0.36 mA | 28% |
| mcv_s_m1, mcv_d_m2, mpf_d_m2 (device bars) | M1, M2 | 0.6, 0.5 um | MCV, MCV, MPF | fast, dark | 0.100 mA | 0.6, 1.0 mA | 17%, 10% |
| vbp_m2, vb_track_m2, cv_m2 (tracks) | M2 | 0.6 um | MCV, MPF, ic(QV1) + ic(QV2) | fast | 0.100 mA | 1.2 mA | 8% |
| n1_*, n2_* (pair emitter bar, link via, link) | M2, V1, M1 | 1.55 um, 1 cut, 0.6 um | ic + ib of the pair | fast, dark | 0.098 mA | 3.1, 0.4, 0.6 mA | 3%, 25%, 16% |
| qa_c_*, qv1_c_*, qv2_c_*, mca_g_*, mca_s_*, mpb_d_* (straps) | V1, V2, M3 | 1 cut, 0.3 um | ic(QA), ic(QV), MCA, MCA, MPB | fast | 0.050 mA | 0.4, 0.6 mA | 13%, 8% |
| ca_m2, rtap_m2, mpb_d_m2, mca_s_m1 | M2, M1 | 0.6, 0.5 um | ic(QA), MPB, MPB, MCA | fast | 0.050 mA | 1.2, 1.0, 0.6 mA | 4-8% |

QT's collectors and emitters need no strap: the vddf and k plates lie on their terminals. QD,
M1, MPA, R1 and the pg, e, rset and s lines carry under 50 uA at every corner (QD 49.1 uA, MPA
and M1 49.8 uA at most); MPB, MCA, QA and QV reach 50.08 uA at fast and are marked.

### Sign-off and the whole IP with the block extracted

With CD at 4.5 pF: see "Runs of the second cut" below. Before it, with the 21.6 pF CD:
`signoff run signoff/bias.toml -j 2`: SIGNOFF PASS; drc no violation (kit and maximal decks,
LU.a and LU.b included); lvs 51 devices and 7 ports match; pex 376.4 fF of wiring; row
bias_startup (function.settle_us) 9.365 us at tt, 15.27 at slow, 4.978 at fast, 11.93 at
fast_wcs (at most 100).

signoff/tia.toml with the block's layout key added (a scratch copy), `signoff sim ... function
op loop --corner tt` and `--corner slow`, against the same benches with the schematic block
(CD 21.6 pF):

| figure | tt, extracted | tt, schematic | slow, extracted | slow, schematic |
|---|---|---|---|---|
| function: settle_us / vpk_mv / p_mw | 9.365 / 86.77 / 20.12 | 9.365 / 86.77 / 20.12 | 15.27 / 95.81 / 17.97 | (README) 15.27 / 95.81 / - |
| op: vce_max_v / vce_min_v / drop_v / vbc_q3_v | 1.011 / 0.6268 / 0.244 / -0.1467 | the same | 1.050 / 0.3278 / 0.2256 / -0.1360 | the same |
| loop reference (rtap/rset): pm_deg, fc_mhz | 87.6, 457 | 92.5, 508 | 87.6, 487 | 92.8, 537 |
| loop vcas (vfe/vcas): pm_deg, fc_mhz | 89.6, 360 | 90.0, 362 | 89.3, 350 | 89.7, 350 |
| loop filter: pm_deg, fc_mhz | 62.7, 2.05 | 62.9, 2.06 | 67.2, 1.68 | 67.6, 1.68 |
| loop signal / replica: pm_deg; a0 | 83.5 / 83.8; 16.40 | 83.5 / 83.9; 16.41 | 82.2 / 83.4; 18.02 | 82.3 / 83.5; 18.00 |

The channel's long rtap and rset tracks take 5 degrees from the reference loop (still 87 at
both corners); every other figure moves by less than 0.5%.

## Runs of the second cut (CD 4.5 pF, drawn 131.0 x 53.2 um)

All on commit b64cc96 (branch bias2), 2026-12-23, two simulations at a time. View: the whole IP
at transistor level, tia_core, bias and pd_dummy from their Magic extractions (capacitance
only) and the supply filter on its schematic, as signoff/tia.toml configures them, unless a
line says otherwise.

**Sign-off of the block.** `signoff run signoff/bias.toml -j 2`: SIGNOFF PASS. drc no
violation (410 s); lvs 51 devices and 7 ports match, bias.area_um2 = 6969.2; pex 377.4 fF of
wiring; row bias_startup (function.settle_us, the block extracted, the other blocks on their
schematics) 9.366 us at tt, 15.27 at slow, 4.978 at fast, 11.93 at fast_wcs (at most 100);
the same run's vpk_mv 86.78 / 95.84 / 77.33 / 93.11 and p_mw 20.12 / 17.97 / 21.75 / 18.09.
signoff's note: the function bench's operating point converged only by ngspice's transient
fallback.

**Rows of signoff/tia.toml that the block touches**, `signoff sim signoff/tia.toml op noise
psr --corner tt,slow,fast,fast_wcs --samples 0 -j 2` (nominal point only: the mismatch
samples of psr_mismatch were not run in this work):

| figure (row, limit) | tt | slow | fast | fast_wcs |
|---|---|---|---|---|
| noise.in_rms_na (noise, <= 85 nA) | no value | 52.03 | 60.75 | 64.58 |
| psr.psr_db (psr, >= 35 dB) | no value | 54.32 | 53.55 | 55.64 |
| op.vce_max_v (vce, <= 1.5 V) | no value | 1.0495 | 1.2681 | 1.239 |
| op.vce_min_v (vce_min, >= 0.3 V) | no value | 0.3278 | 0.5461 | 0.5470 |
| op.drop_v (filter_drop, <= 0.3 V) | no value | 0.2256 | 0.2606 | 0.2608 |
| op.vbc_q3_v / vcas_v (V) | no value | -0.1360 / 1.602 | -0.1612 / 1.348 | -0.1748 / 1.366 |

`signoff sim signoff/tia.toml pdbias --corner tt,slow,fast,fast_wcs --samples 0 -j 2` (the
2 mA, 2 ns overload on the 4.5 pF CD): pd_bias_shift_v 0.0621 / 0.0575 / 0.0713 V (slow / fast
/ fast_wcs; row pd_bias_shift, <= 0.1 V), pd_bias_min_v 0.3948 / 1.168 / 1.179 V (row
pd_bias_min, >= 0 V; 0.3886 V at slow with the 21.6 pF CD, README); tt gave no value (F35).

At tt the operating point failed in all these benches (doc/failures.md, F35): with the block
on its schematic, or with optran 0 0 0 10n 100u 0, op at tt converges to vce_max 1.0109 V,
vce_min 0.6268 V, drop 0.2440 V, vbc_q3 -0.1467 V. The function bench of signoff/tia.toml,
`signoff sim signoff/tia.toml function --corner tt,slow --samples 0 -j 2` (same commit):
settle_us 9.366 / 15.27 us, vpk_mv 86.78 / 95.84 mV, p_mw 20.12 / 17.97 mW (tt / slow); rows
function, function_tt, startup and power met at those two corners. Fast and fast_wcs were not
run in this configuration; the block's own run above (4.978 / 11.93 us, 77.33 / 93.11 mV) is
the nearest figure there.

**Start-up over mismatch**, `make startup-mc` (its command: `signoff sim startup/startup.toml
function --corner slow,fast --samples 30 -j 2 -D t_ramp=1u -D t_idle=60u --out
build/startup/1u`), started 2026-12-23 20:09 UTC on b64cc96 and stopped after 47 minutes, with
the 1 us ramp's slow corner complete and 6 fast samples: at 1.3-1.5 minutes a simulation, the
124 simulations of both ramps take about 2.8 hours on two cores. doc/startup.md is therefore not
written. settle_us, from each run's post step (build/startup/1u/spec/function/*/post.log):

| 1 us ramp | nominal | samples | least (sample) | largest (sample) | over 50 us |
|---|---|---|---|---|---|
| slow | 18.63 | 30 of 30 | 18.57 (9) | 18.77 (3) | none |
| fast | 7.160 | 6 of 30 (1-6) | 7.175 (5) | 7.218 (3) | none |

In every run the last trace to settle was vddf (the supply filter), and vpk_mv stayed at
95.0-96.8 (slow) and 76.9-78.5 (fast). The 1 ms ramp was not run.

**Current density**, `make em EM_JOBS=2` (the schematic's operating point, as the em bench
takes it): the bias block's 93 marks all pass; its worst margin is 43.2% (rb_vcas_v1 and
rb_vcas_v2, 2 cuts, 0.454 mA of 0.800 mA, tt dark), against the 20% needed. The whole table's
worst is the core's col_lane_track.v2 at 26.5%; 0 of 163 marks under 20%. build/em/em.md;
doc/em.md is not rewritten here.

## Open points for the integration

- "Riglume TIA: architecture and budgets", section 2 lists the bias ports as `vddf vcas vbp vss`
  and tia_open's as `vdd vss in fb inr fbr ftap fset pdk outp outn`. This cell also has the
  loop-break pairs `rtap rset` and `vfe` (with `vcas`), and tia_open carries
  `... ftap fset rtap rset vfe vcas pdk outp outn`; a bench reads the rail as `v(xdut.vcas)`.
- Power: own current plus bleed is 0.76 mA (2.4 mW at tt). The power budget in "Riglume TIA: architecture and budgets"
  section 4 gives bias 0.3 mA. The 0.45 mA bleed buys Z <= 32 Ohm at the lightest load. With a
  0.25 mA bleed (RB l=23u, zout), Z at fast is 28 Ohm at the nominal load and 37 Ohm at 0.8 mA.
- V_CE(QF) at slow is 0.28-0.31 V. That is not saturated, but it is below the 0.5 V in the
  operating-point table of "Riglume TIA: architecture and budgets", section 3. No follower fed from vddf can do better.
  Its V_CE is at most vddf - V_BE - vcas, which is 0.31 V at slow. Putting the collector on
  vddf directly gives 2.15 V at fast. If the op bench's vce_min_v spans every HBT, this device
  sets it at slow.

In the whole IP (`signoff run signoff/tia.toml`, 2026-12-22, schematic) the vbp port is kept
(fe, bias and tia_core carry it), the op bench's vce_min_v is this follower's at slow, 0.328 V
(project row vce_min, at least 0.3 V), and the idle power is 20.1 mW at tt against 24 mW.

With the block's layout key in signoff/tia.toml (a scratch copy, 2026-12-23), the op bench
fails at fast_wcs: the configuration's pseudo-transient operating point (`optran 0 0 0 30n 100u
0`) ends in "Transient op failed, timestep too small", with the HBT self-heating's temperature
function receiving NaN (a core npn) - the F4 failure again. The schematic block passes there.
On the same deck and netlist, optran at 10n/100u and 1u/200u both converge (vce_min_v 0.5470),
and so does 30n/100u once the extraction's four floating resistor-body nets of the block (each
tied to ground by 1e15 Ohm, with 15-32 fF to vss) are joined to vss. The loop, function and
other op runs at tt, slow, fast and fast_wcs converge. The operating-point recipe is the
configuration's (signoff/tia.toml), so the choice is the integration's: a recipe under which
all four corners converge with the block extracted, shown on the other benches too (the tool
notes' two-setting check). Note that 1u/200u reads the reference loop's return ratio at
-178 degrees at 1 kHz, on the schematic block as well, so that setting is not a remedy by itself.
