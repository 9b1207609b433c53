# Design failures met, with cause and fix

Each entry names the run that showed it. "Scratch" decks were one-off ngspice runs at the
typical corner outside the project's benches; they are not kept.

## F1. Folded cascode source latched with Q2 off (front end, first prototype)
- Seen: scratch .op of one front end with the hv PMOS source feeding the cascode node x
  (Q2 collector) and R_L from col to vcas, vcas set 0.15 V below col: x sat at vddf (3.1 V),
  Q2 and Q3 were off, col = in = 1.48 V, Zt 52 dBOhm and 33 MHz.
- Cause: with the source at x, Q3 carries only R_L's current, so col must sit *above* vcas by
  I_C3 R_L; with vcas below col there is no solution with Q3 on, and the loop settles where the
  source pushes x to the rail.
- Fix: the source feeds col (fe.sch, MS) and R_L returns col to vcas, 0.1-0.2 V below it
  (second review, case 2): R_L's current then only trims the cascode current, and a source
  without Q2 lifts col and in, which turns Q2 on. The next .op gave col = 1.64 V, Q2 at
  384 uA an emitter, Zt 71.8 dBOhm, 517 MHz.

## F2. Transimpedance margin at the fast corner too thin with R_f = 4.33 kOhm
- Seen: `signoff sim signoff/tia.toml ac --corner fast`: zt_dbohm = 70.72 (limit 70).
- Cause: at fast the rppd corner (bcs) lowers R_f by about 10%, and A0 and the buffers' gain
  fall at 85 C.
- Fix: R_f = 4.8 kOhm (rf_pair.sch, segments 9.0 um): the same run gave 71.61 dBOhm at fast,
  459.7 MHz.

## F3. Noise bench sweep ended short of the band
- Seen: the first `signoff run`: noise "band end 2.5e+08 lies outside the data, 1e+06 to
  2.37137e+08".
- Cause: a `dec 40` sweep from 1 MHz to 250 MHz stops at its last whole step, 237 MHz.
- Fix: the sweep runs to 300 MHz; riglume.measure noise interpolates at 250 MHz.

## F4. Operating point diverged in about one mismatch sample in ten
- Seen: `signoff run signoff/tia.toml` with the real bias and supply filter: psr and offset,
  8 of 90 runs each gave no value ("Transient op failed, timestep too small"), at tt and fast.
- Cause: Newton iteration from the all-zero guess, then gmin and source stepping, ran into NaN
  in the HBT self-heating nodes ("The temperature limiting function received NaN") when both
  self-biased loops are present (the bias's V_BE/R reference with its switched start-up, and
  the filter's regulator): a scratch count over 30 tt mismatch seeds failed 4 with both, 0
  with either one replaced by a stub. The circuit itself starts (function bench); the
  solver's path did not.
- Fix: the configuration's [spice] init sets optran (then `0 0 0 30n 100u 0`, now 50n/300u, F15): every operating
  point is a 100 us pseudo-transient from rest with all sources at their values, 20 times the
  slowest start-up of the function bench. Scratch count: 0 of 30 failed; where Newton had
  converged (seed 1) the offset agreed within 3 uV. signoff notes each such run ("converged only
  by ngspice's transient fallback"); that note is expected for every operating-point bench.

## F5. The function bench's separate operating point came out at 0 V
- Seen: the run after F4: function, "vddf is 3.05296, still outside -1.2e-16 +- 0.01".
- Cause: the pseudo-transient operating point evaluates the supply's PWL at t = 0 (0 V), not
  its DC value, so the "final" values were those of an unpowered circuit.
- Fix: benches/function.sp sets `optran 1 1 1 100n 10u 0` for its separate `op` (Newton on
  the DC supply value, nominal devices), then back to the pseudo-transient for the ramp's
  t = 0 point. `signoff sim signoff/tia.toml function` then gave settle_us 9.37 (tt),
  15.27 (slow), 4.98 (fast).

## Failures met inside the blocks
The bias and the supply filter were designed on their own benches first; their failures,
each with cause and fix, are in doc/blocks/bias.md and doc/blocks/supply_filter.md under
"Failures met": the hv NMOS vcas follower that had no headroom at slow (body effect), the
reference feed that could not saturate at slow, a start-up resistor that shifted I_ref by up
to 29%, vcas impedance over 30 Ohm; a capacitance multiplier that gave about 0 dB at 1 MHz
(pass-device g_ds at 0.2 V V_SD), a PI network that needed 150 pF, a -12 dB plateau from the
pass device's C_gd, a faster loop that peaked the rejection, a series resistor that delayed
the C_gd cancellation.

## F6. The photodiode's reverse bias collapsed under DC light (review R14)
- Seen: the new pdbias bench on the old feed (RP 8.1 kOhm, CP 2.5 pF; a scratch copy of the
  configuration at commit 71afa11, schematic): pdk - in fell by 0.76-0.93 V from dark to
  100 uA over the four corners, and its least value through the 2 mA, 2 ns pulse was
  -0.08 V at tt and -0.40 V at slow (the photodiode forward-biased).
- Cause: 100 uA through 8.1 kOhm is 0.81 V, out of a dark bias of about 1.0 V at slow, and
  2.5 pF cannot hold the pulse's 4 pC.
- Fix: supply_filter feeds pdk through RP 342 Ohm (rppd 4 x 5 um) with CP 88 pF (cap_cmim).
  `signoff sim signoff/tia.toml pdbias --samples 0`: shift 0.058-0.071 V, least bias
  0.388 V (slow); kept as the project rows pd_bias_shift and pd_bias_min.

## F7. The first smaller pdk feed cost 3 dB of supply rejection
- Seen: RP 342 Ohm with CP 59 pF (20 ns): psr 50.30 dB at fast against 53.42 dB before, and
  one output alone 31.9 dB against 35.3 dB (psr bench, all four corners, schematic).
- Cause: the old feed's real time constant was 33 ns (8.1 kOhm against 2.5 pF plus the
  photodiode's and the dummy's 1.6 pF), not the 20 ns noted beside it, so 20 ns passed more
  vddf ripple to pdk.
- Fix: CP 88 pF, 30 ns: psr 53.29 dB at fast.

## F8. The pdbias bench stopped at the 2 mA edge
- Seen: on the 59 pF feed, `tran 5p 40n 0 20p` stopped at 5.13 ns at fast ("Timestep too
  small", the HBT self-heating model reporting NaN).
- Cause: a numerical failure of the self-heating model on one sequence of steps; a 50 ps
  largest step ran, so the step was not simply too coarse.
- Fix: a 10 ps largest step; it runs at every corner and crossing and agrees with the 50 ps
  run within 4 mV.

## F9. Tian's formula gave a zero return ratio for the vcas follower
- Seen: a copy of the loop deck with a Tian probe between the follower's emitters (vfe) and
  the vcas rail, at fast_wcs: |T| from 3e-6 to 0.01 at every frequency.
- Cause: that wire joins two one-ports, the follower's output impedance Z_f and the rail's
  load Z_l; for any such pair 2 (I1 V2 - V1 I2) + V1 + I2 is exactly 0, so the formula gives
  T = 0. The follower's loop is inside its transistors.
- Fix: the loop bench takes the follower's return ratio as T = Z_l / Z_f = 1 / I2 - 1 from the
  current-injection run of the same probe (gm Z_l for a follower); the voltage-injection run
  gives the same ratio at DC (7.067 against 7.067). benches/loop.sp says how.

## F10. DRC: 64 Metal2 areas under the minimum (layout)
- Seen: the first `signoff run signoff/tia_core.toml --only drc,lvs -j 2`: M2.d ("Min. Metal2
  area 0.144"), 64 errors.
- Cause: the Metal2 of a one-cut Metal1-to-Metal3 via_stack is 0.058 um2 where it stands alone
  (npn collector and base bars, resistor heads).
- Fix: layout/tia_core.py lengthens that Metal2 along each strap, to 0.165 um2.

## F11. The two sides' tracks had different neighbours (layout)
- Seen: the first extraction: x to vss 11.7 fF on the signal side against 6.7 fF on the
  replica, outn to vcas 8.1 against 3.3 fF, e1s to vcas 8.2 against 3.3 fF.
- Cause: each channel listed its tracks in one order, so one side's track sat next to the
  shared one.
- Fix: the tracks of each channel are ordered symmetrically about a shared middle track, and
  col is kept away from vss. Extracted after the fix: in/inr 10.0/9.6 fF, cols/colr
  53.5/49.3 fF, outn/outp 13.5/14.8 fF.

## F12. core_bw failed as "no layout yet" (configuration)
- Seen: the first whole `signoff run signoff/tia_core.toml -j 2`: core_bw failed because
  supply_filter, bias and pd_dummy, listed as cells with layout = "", had no layout.
- Cause: a row is held to every listed cell's layout; those three blocks are not drawn.
- Fix: signoff/tia_core.toml lists tia_core alone and brings the other three blocks' schematic
  netlists in through spice.include, so the row is on the drawn core inside the whole IP.

## F13. A KLayout PCell error left a GDS without vias (layout trap)
- Seen: the first via_stack calls (layer names "M1", numbers as strings) printed tracebacks,
  and KLayout still wrote a GDS, without the vias.
- Cause: KLayout goes on after a PCell's error.
- Fix: the kit's parameter names (b_layer "Metal1") and values; LVS (a match) shows every
  via in place.

## F14. The op bench gave no value on the extracted core (sign-off tool)
- Seen: `signoff sim signoff/tia.toml op --corner tt` after tia_core got its layout key:
  'RHS "vcas - v(xdut.xopen.xcore.xfes.e1)" invalid'; rows vce, filter_drop and vce_min
  not measured.
- Cause: signoff renames the probes of nets inside an extracted cell only where the path
  starts at the cell's instance; the benches reach tia_core through tia and tia_open.
- What stood first: the three rows and the fault cascode_base_on_vddf pending with a 'tool:'
  reason, and the op bench on the schematic at every corner in make check as the stand-in.
  A copy of the op deck with the flat names (xfes_e1) gave vce_max 1.011 V, vce_min 0.627 V,
  drop 0.244 V at tt, equal to the schematic's.
- Fix: benches/op.sp places the four blocks itself (xfilt, xbias, xcore, xdum), wired as
  tia_open wires them with the loops closed as tia closes them, and probes inside the core from
  its own instance, v(xcore.xfes.e1), which signoff renames to v(xcore.xfes_e1). A scratch deck
  so placed showed the renaming first (`signoff sim signoff/tia.toml op --corner tt`:
  v(xcore.xfes_e1) = 0.836 V). tests/test_op_wiring.py fails if the deck's instances and nets
  stop matching spice/tia_open.spice and spice/tia.spice. `signoff sim signoff/tia.toml op
  --samples 0` on the extracted core against the same with `--schematic`: every figure and
  every entry of the vce vector within 0.07 mV at the four corners (vce_max 1.0109, 1.0495,
  1.2681, 1.2390 V at tt, slow, fast, fast_wcs); the old deck through tia on the schematic gave
  the schematic's figures bit for bit. The three rows and the fault left signoff/pending, and
  the stand-in left make check.

## F15. At fast, the extracted core's small-signal figures depend on how the operating point is found
- Seen: `signoff run signoff/tia.toml` (make check, 2026-12-23): a0 11.64 at fast with the
  extracted core, against 13.90 from `signoff sim signoff/tia.toml loop --corner fast
  --schematic`, with the same operating point to 0.1 mV on every node printed (scratch copy of
  the loop bench with op prints). The same run's filter-loop margin at fast was 73.5 deg
  against 58.6 deg on the schematic, and its reference-loop gain at 1 kHz 2.7 against 596.
- What the scratch runs of that deck in plain ngspice showed (outside the project, not kept):
  the extracted netlist with its wiring capacitors gave a0 11.64; without them 13.90; without
  only the capacitors that touch the rppd bodies' floating nodes (each tied to ground by
  1e15 Ohm) 13.91; with all capacitors but the operating point by Newton iteration in place of
  the configuration's pseudo-transient (optran) 13.93. Raising the floating nodes' 1e15 Ohm to
  1e9 Ohm did not help (11.45). A Newton operating point in the whole configuration moved ac
  at fast by 2% (bw 518.8 against 531 MHz), but left the loop bench's bias reference loop at
  another solution at tt, fast and fast_wcs.
- Cause: not found. The figures that move are small-signal ones at fast (ff, bcs) only; tt,
  slow and fast_wcs agree with the schematic within 1% (a0 16.34, 18.03, 13.24). A
  capacitance of femtofarads cannot change a gain at 1 kHz, so the fast-corner extracted
  figures of the loop bench (a0, phase margins) are numerical, from ngspice's pseudo-transient
  operating point with the floating body nodes.
- What stands (before this issue): every row is met either way (a0 11.64 against 11; least
  phase margin 60.5 deg at fast_wcs, 58.6 deg on the schematic at fast).
- Found since (2026-12-23, this issue): scratch copies of the loop deck at fast (plain ngspice,
  not kept) gave a0 11.46 with optran 30n/100u and the floating nets, 13.93 with 100n/100u,
  13.89 with the floating nets tied by 1 kOhm, 13.91 with them removed, and 13.92 with
  30n/100u and gear integration (`.option method=gear`). The node voltages of the 30n/100u and
  100n/100u runs agree within 0.1 mV, including the floating nets. So the cause lies in the
  trapezoidal rule's pseudo-transient with the floating resistor-body nets: its final state, which
  ngspice keeps as the operating point, linearises wrongly; gear integration removes it. With
  tia_core, bias and pd_dummy extracted the trapezoidal pseudo-transient also failed ("timestep too
  small") in 8 of 90 mismatch samples (tt 7, 18; fast 15, 22, 24, 25, 27, 29) at 100n/300u;
  with gear, 30n/100u, 50n/200u and 200n/300u converged on all nine samples tried, and 100n/300u
  and 100n/200u failed on tt sample 1 (offset deck, plain ngspice, build/scratch/conv2).
- Fix then: every configuration's operating point was `optran 0 0 0 30n 100u 0` with `method=gear`
  ([vars] optran and [spice] options of each signoff/*.toml). Under it the 30-sample runs converge
  at tt, slow and fast (psr_mismatch and offset, 90 samples each).
- `make op-check` (outside CI): every small-signal bench of signoff/tia.toml (ac, noise, psr,
  loop, offset, model) at every corner with its samples, under the configuration's setting
  and under OPCHECK_B, compared row by row by riglume/opcheck.py within 0.5%. The table below is
  from two such runs of 2026-12-23 with tia_core, bias and pd_dummy extracted (the supply filter
  was not yet merged), run a = optran 100n/300u with gear, run b = optran 30n/100u with gear
  (`signoff sim signoff/tia.toml ac noise psr loop offset model -D optran=...`). Run a lost tt
  sample 1 to a failed operating point, so signoff left psr_mismatch and offset without values
  there, and the table compares the rows that both runs measured:

| row | places | largest difference | where | 30n/100u, gear | 100n/300u, gear | within 0.5% |
|---|---|---|---|---|---|---|
| model_bw | 4 | 32.966% | fast_wcs | 1.88768 | 1.26539 | NO |
| phase_margin | 20 | 1.589% | fast_wcs | 88.1059 | 86.7057 | NO |
| bw | 4 | 0.972% | fast_wcs | 397.848 | 401.755 | NO |
| bw_stretch | 4 | 0.972% | fast_wcs | 397.848 | 401.755 | NO |
| a0 | 8 | 0.728% | fast_wcs | 13.1442 | 13.2406 | NO |
| a0_max | 8 | 0.728% | fast_wcs | 13.1442 | 13.2406 | NO |
| psr | 4 | 0.144% | fast_wcs | 55.7163 | 55.6362 | yes |
| noise | 4 | 0.137% | fast_wcs | 64.646 | 64.5574 | yes |
| zt | 4 | 0.050% | fast_wcs | 73.3463 | 73.3827 | yes |
| sensitivity | 4 | 0.006% | fast_wcs | -30.4966 | -30.4947 | yes |

- Status then: at fast_wcs the two settings differed by up to 1.6% in a loop's phase margin,
  1.0% in bandwidth and 0.7% in a0; ac's zt, noise, psr and the model's sensitivity agreed
  within 0.15%. The 30n/100u run was the unsettled one: a 100 us pseudo-transient ends 0.7%
  short of the settled point whatever its step (tool notes; review R27).
- Choosing a settled recipe (2026-12-23, review R27), gear and reltol 1e-4 throughout, tia_core,
  bias and pd_dummy extracted (commit 2eade43's leaves, the supply filter's first cut on its
  schematic, unless named):

| recipe (optran 0 0 0 STEP LENGTH 0) | run | what it gave |
|---|---|---|
| 30n/100u (the configurations' until now) | review R27, loop and ac at fast_wcs | a0 13.144, bw 397.85 MHz, least margin 61.21 deg: 0.7% short |
| 100n/300u, 100n/200u | F15 above, offset deck | lost tt sample 1 |
| 30n/300u | `signoff sim signoff/tia.toml offset -j 2 -D optran=...` (tt, slow, fast, 90 samples) | every sample converged; worst 9.98 mV (fast sample 7); 14 min 15 s on 2 cores |
| 50n/300u | the same, 90 samples | every sample converged; worst 9.1665, 8.6099, 9.9828 mV at tt, slow, fast |
| 50n/600u | the same at fast, 30 samples | every sample converged; worst 9.9828 mV, as 50n/300u to 5 digits |
| 50n/300u and 50n/600u | `signoff sim signoff/tia.toml loop ac --corner fast_wcs -j 2 -D optran=...` | both: zt 73.3824 dBOhm, bw 401.717 MHz, a0 13.2397 and 13.2404, least margin 60.2693 deg (the review's 100n/1m: 13.241, 401.75, 60.26) |
| time of one pulse run at tt, one thread | `signoff sim signoff/tia.toml pulse --corner tt -j 1 -D optran=...` | 30n/100u 28.2 s, 30n/300u 45.6 s, 50n/300u 34.8 s, 100n/300u 26.3 s |

- Fix: every configuration's operating point is `optran 0 0 0 50n 300u 0` with gear ([vars]
  optran of each signoff/*.toml, and the function bench's t=0 line): 300 us is settled, 50 ns
  steps converged on every sample tried, at three quarters of the 30 ns step's time.
  `make op-check` compares it with 50n/600u (OPCHECK_B), row by row over every corner and sample;
  riglume/opcheck.py takes a row in percent (model_bw) in percentage points.
- `make op-check` on commit dad6cfb (2026-12-23; the overload clamp, the filter's second cut on
  its schematic, the bias block's 4.5 pF CD; tia_core, bias and pd_dummy extracted): run a
  (`signoff sim signoff/tia.toml ac noise psr loop offset model -j 3 --out build/opcheck/a`, the
  configuration's 50n/300u) and run b (the same with `-D optran="0 0 0 50n 600u 0"`, -j 4, started
  by hand after the target's own run b was stopped by mistake), compared by `python3 -m
  riglume.opcheck` (exit 0). Every sample of both runs converged at every corner (no row "not
  measured"); psr_budget took its samples at tt only in these runs (F37):

| row | places | largest difference | where | optran 0 0 0 50n 300u 0 | optran 0 0 0 50n 600u 0 | within 0.5% |
|---|---|---|---|---|---|---|
| offset | 90 | 0.003% | fast sample 8 | 0.00072167 | 0.000721689 | yes |
| a0 | 8 | 0.000% | tt | 16.4634 | 16.4634 | yes |
| a0_max | 8 | 0.000% | tt | 16.4634 | 16.4634 | yes |
| bw | 4 | 0.000% | tt | 585.653 | 585.653 | yes |
| bw_stretch | 4 | 0.000% | tt | 585.653 | 585.653 | yes |
| model_bw | 4 | 0.000 points | tt | 3.64495 | 3.64495 | yes |
| noise | 4 | 0.000% | tt | 55.564 | 55.564 | yes |
| phase_margin | 20 | 0.000% | tt | 82.1595 | 82.1595 | yes |
| psr | 4 | 0.000% | tt | 75.4352 | 75.4352 | yes |
| psr_budget | 30 | 0.000% | tt sample 1 | 73.008 | 73.008 | yes |
| psr_mismatch | 90 | 0.000% | tt sample 1 | 73.008 | 73.008 | yes |
| sensitivity | 4 | 0.000% | tt | -31.1731 | -31.1731 | yes |
| zt | 4 | 0.000% | tt | 72.7095 | 72.7095 | yes |

- Status: **closed.** Every small-signal row agrees within 0.003% between the two settled
  recipes at every corner and sample, psr_mismatch and offset included (offset's largest
  relative difference is on a sample of 0.7 uV).

## F16. The model's noise deck could not find its operating point from rest (model bench)
- Seen: a scratch copy of benches/model/noise.sp at tt (both front ends' inputs and R_f ends
  held by sources at their closed-loop levels, 1.6345 V): "Transient op failed, timestep too
  small", and "The temperature limiting function received NaN" from the HBTs' self-heating.
  A 20 us supply ramp in the pseudo-transient (optran's last argument) did not finish either.
- Cause: the configuration's operating point is a pseudo-transient from rest with every source
  at its value; with the inputs held at 1.63 V from t = 0, Q1's base is driven while vcas and
  vddf are still at 0 V.
- First fix: the noise deck alone finds its operating point by Newton iteration with gmin and
  source stepping (`optran 1 1 1 ...` in its control block). That held at the four corners,
  but on the copy with the planted fault fault_rf_rhigh (R_f in rhigh) at tt, Newton, both gmin
  steppings and source stepping failed in turn.
- Fix: frontend.sp writes every node's level at the closed loop's operating point (m_op.raw,
  the configuration's own optran), and the bench puts a .nodeset at each of them (but the held
  inputs and the devices' internal nodes) ahead of the noise deck, whose Newton iteration then
  converges at once, also with R_f in rhigh. riglume/model_bench.py checks the point against the
  closed loop's: the collectors and vcas within 2 mV, else the bench fails. At tt they agree
  within 0.01 mV.
  Every figure that the row model_bw reads comes from frontend.sp and ac.sp, both on the
  configuration's operating point.

## F17. The first model's noise was 6-14% above the transistors' (model bench)
- Seen: `signoff sim signoff/tia.toml model` at the four corners (first version): the model's
  in_rms 60.9, 59.4, 64.7 and 71.6 nA against 55.4, 52.0, 60.8 and 64.6 nA from the whole
  IP's .noise (tt, slow, fast, fast_wcs); its sensitivity at fast_wcs -29.99 dBm, just short
  of the stretch row's -30 dBm.
- Cause: e_n was the input-referred noise of v(cols) alone. That holds the bias rails' noise
  (vcas, vbp), which reaches both collectors alike and leaves the differential output; the
  model doubles each side's noise for the replica, so it counted the shared part twice.
- Fix: the noise deck takes the collectors' difference v(cols, colr) and the outputs'
  v(outn, outp), and half of each power is one side's own noise. Then the model's in_rms is
  54.3 nA at tt (-2.0%) and 63.7 nA at fast_wcs (-1.4%), sensitivity -31.2 and -30.5 dBm.

## F18. A control-language loop altered nothing (model bench, ngspice trap)
- Seen: a scratch run of benches/model/frontend.sp whose runs loop over the probe sources
  (`foreach src vps ips ...`) with `alter @$src[acmag] = 1`: every AC file held zeros, and two
  of the five operating points failed with "timestep too small".
- Cause: ngspice does not expand a variable inside `@...[...]`; `show` gave acmag 0 after the
  alter. The form `alter $src acmag = 1` expands it. A second slip, leaving each source at ac 1
  after its run, put two sources into one run; riglume/model_bench.py's check that the sum of
  the injections holds R_f's end at 0 V caught it ("the sum of the injections leaves R_f's end
  at 0.0691 V").
- Fix: `alter $src acmag = 1`, then `alter $src acmag = 0` after each run.

## F19. The planted fault cascode_base_on_vddf did not reach the extracted core (test fault)
- Seen: once the op bench ran on the extracted core (F14), the fault's patch, which changed
  xschem/fe.sch only, left the simulated core as drawn: every bench simulates the extraction of
  layout/tia_core.py, and on a copy with the schematic patched and the layout not,
  `signoff run signoff/tia_core.toml --only lvs` failed. Its header also said the slip "puts
  about vddf - V_BE across Q2"; the op bench shows Q3 saturated instead (V_CE 0.12-0.22 V),
  Q2's V_CE 1.47-1.65 V over the four corners, and vddf pulled down by the bases' current
  (filter drop 0.23-0.70 V).
- Cause: the fault was written when the benches simulated the schematic.
- Fix: the patch edits layout/tia_core.py alike (Q3's base straps end on a new vddf track below
  the Q2/Q3 row, joined by a Metal3 lane to the sources' vddf bar), its [[fault]] build is
  "make netlist gds", and its header states the measured figures. On a patched copy:
  `signoff run signoff/tia_core.toml --only drc,lvs` DRC clean, LVS match; `signoff sim
  signoff/tia.toml op --samples 0` on the extracted core: vce_max 1.5595, 1.6464, 1.4734,
  1.4836 V at tt, slow, fast, fast_wcs (row vce missed at tt and slow; filter_drop and vce_min
  missed too), the same as --schematic within 0.1 mV. `signoff run signoff/tia.toml --only
  spec,faults -j 2`: faults PASS, "caught by spec:vce: 1.646381 V (at most 1.5) at slow".

## F20. The dclight bench's operating points failed at the fast corners (datasheet bench)
- Seen: a first deck with `dc idc 0 500u 2u` at tt: "Transient op failed, timestep too small"
  after NaN in the HBT self-heating, no point solved. Then `make datasheet-benches` on commit
  c6e5f57 (doc/datasheet/results/dclight.txt in commit 6a022f0): one `op` a step, trapezoidal
  integration; at fast 4 of the 81 points (100, 135, 140, 160 uA) and at fast_wcs 1 (100 uA)
  failed the same way, and signoff voided both runs. tt and slow solved every point.
- Cause: the pseudo-transient operating point (F4) with the default trapezoidal integration
  under large DC photocurrent; the dc sweep's first point goes through ngspice's DC path
  (Newton, then optran), not the configuration's. The pdbias bench, which solves the same
  100 uA point at every corner, runs with method=gear.
- Fix: benches/dclight.sp sets `.option method=gear`, as pdbias does; a scratch copy over 95 to
  160 uA at fast and fast_wcs solved every point, and where the trapezoidal run had solved
  (95, 105, 150 uA at fast) the two agree within 2 uV.

## F21. A fault's build failed when two KLayout runs met in the kit's temporary files (kit trap)
- Seen: `.ci/run` in a fresh clone (commit 4231d44): "ERROR faults: fault_rf_rhigh: the fault's
  build failed ... FileNotFoundError: '/tmp/via_stack_code_pre.py'" from the kit's
  sg13g2_pycell_lib/__init__.py, line 244, while the cascode fault was caught; SIGNOFF FAIL.
  The same check had passed in two earlier runs.
- Cause: the kit's PCell library preprocesses its modules into tempfile.gettempdir() under
  fixed names (<module>_pre.py), imports them and deletes them. Since the cascode fault's
  patch edits the layout script too, both faults' builds run `make gds` in their copies at the
  same time, and one KLayout deleted the file that the other was about to import.
- Fix: the Makefile's gds and layout-plot targets give each KLayout run its own TMPDIR (mktemp
  -d, removed after). Three `make gds` at once then drew three GDS files without error.

## F22. The redrawn core's LVS merged col with x (layout, core)
- Seen: `signoff run signoff/tia_core.toml --only drc,lvs` on the first redraw for R20: "15 nets
  in the layout, 16 in the schematic", cols and xfes/x one net, colr and xfer/x the other.
- Cause: Q2's collector strap had moved onto the device's axis to centre its 3 x 1 via array on
  the collector bar; the buffer directly above has its base strap (cols, colr) on the same axis,
  coming down past the x tracks, and it crossed the Q2 strap's via pad at the x track.
- Fix: the Q2 collector strap jogs 0.95 um off the axis in Metal3 after its via array
  (layout/tia_core.py, npn_row); DRC and LVS clean.

## F23. Minimum Metal2 and Metal3 area at the drops to Metal4 (layout, core and bias)
- Seen: the same run: M2.d and M3.d at the RE resistors' drops to the Metal4 vss straps and at
  the ring's tie; the bias block's first DRC gave M2.d, M3.d and M4.d at its single-cut stacks.
- Cause: the kit's via_stack leaves the intermediate metals as pads of one or two cuts, under
  0.144 um2.
- Fix: each drop draws Metal2 and Metal3 pads of 0.8 x 0.4 um (tia_core.py, drop); bias.py's
  via helper pads every intermediate metal.

## F24. The bias block's vcas stack landed on CD's bottom plate (layout, bias)
- Seen: the first LVS of layout/bias.py: vcas and vss one net.
- Cause: the via stack from CD's TopMetal1 top plates down to the Metal3 vcas lane sat over the
  Metal5 bottom plate (vss).
- Fix: the stack moved 1 um above the plate's edge.

## F25. Operating points after the leaves were drawn (bias and pd_dummy extracted)
- Seen: with the bias block extracted, the op bench at fast_wcs failed ("Transient op failed,
  timestep too small", HBT temperature limiting NaN) under optran 30n/100u; with pd_dummy
  extracted, psr_mismatch at fast read 43.3 dB at sample 7 (52.97 dB under 100n/100u, 30n/300u
  and a Newton point: vcas moved 0.13 V/V at 100 kHz in the bad run, 0.0003 in the others, with
  the DC node voltages equal within 3 uV).
- Cause: the same as F15: the extraction's floating resistor-body nets under a 30 ns, 100 us
  pseudo-transient.
- Fix: the configurations' operating point was then optran 0 0 0 100n 300u 0 (it went back to
  30n/100u when 100n/300u lost tt sample 1, and is now 50n/300u: F15); op and function
  at fast and fast_wcs converge with bias and pd_dummy extracted (`signoff sim signoff/tia.toml
  op function --corner fast_wcs,fast`, 2026-12-23: vce_max 1.239/1.268 V, settle 11.9/5.0 us).

## F26. The em bench's first runs printed nothing (bench, ngspice traps)
- Seen: `signoff sim em/em.toml em --schematic`: "no such device or model name q.xcore.", then
  'RHS "ipd - q1b_s" invalid'.
- Cause: ngspice does not expand a control-language variable ($side) inside an @device name,
  and a .param ({ipd}) is not substituted inside .control.
- Fix: every device is named in full; the photocurrent is read as @ipd[dc].

## F27. With the supply filter extracted too, one mismatch sample found no operating point
- Seen: clean-clone `.ci/run` of commit 74f54fd (2026-12-23), `signoff run signoff/tia.toml`
  with all four leaves extracted: psr_mismatch and offset gave no value at fast sample 29
  ("Transient op failed, timestep too small"), optran 30n/100u with gear. The same benches with
  tia_core, bias and pd_dummy extracted and the filter on its schematic converged on all 90
  samples (`make op-check`'s run b, F15). The filter's own configuration passes
  (signoff/supply_filter.toml: drc, lvs, pex, filter_psr at four corners).
- Cause: not found. The filter's extraction adds 3.4 pF of wiring and 60 MP fingers as devices
  of their own; which of these stalls the pseudo-transient in that sample was not isolated.
- Then: with the filter on its new schematic in tia.toml (60 fingers of 200 um for MP, its
  resistors as the drawn series units) and the filter not extracted, the next clean-clone run
  (commit 4cb66f7) lost tt sample 21 the same way.
- Fix: none yet. The drawn filter (layout/supply_filter.py, signoff/supply_filter.toml, which
  passed DRC, LVS and filter_psr at four corners in both clean-clone runs, and its schematic) is
  taken off main again (commit b6b7c01; the drawn version stays in the history, commits ca0efe0
  to 74f54fd); main keeps the filter's earlier
  schematic, under which every row is met (`signoff sim signoff/tia.toml function pulse op
  pdbias vcas_step --samples 0` and make op-check's run b, 2026-12-23). The filter comes back
  when an operating-point recipe converges on every sample with it.
- Since: the filter's second cut (doc/blocks/supply_filter.md) is on its schematic, and the
  configurations' recipe is optran 50n/300u with gear (F15), under which every sample of the
  rows' runs converged with tia_core, bias and pd_dummy extracted (`make op-check`, F15). The
  second cut's drawn version, and whether the recipe holds with it extracted, come with the
  macro (signoff/pending, part supply_filter).
- Closed (commit 75f2b36): the second cut drawn (layout/supply_filter.py: MP as 60 fingers of
  200 um, its resistors as the schematic's series units) and simulated extracted with the other
  three leaves, under the configurations' recipe (optran 0 0 0 50n 300u 0, gear; F15):
  `signoff sim signoff/tia.toml psr --corner tt -j 2` and `--corner fast`, `signoff sim
  signoff/tia.toml op --corner slow -j 2` and `--corner fast_wcs`, 30 samples each. All 120
  samples and the four nominal runs converged, and every row met: psr_budget worst 58.78 dB
  (tt, sample 26) and 47.89 dB (fast, sample 26); vce_min_mismatch least 0.3170 V (slow, sample
  21); filter_drop_mismatch largest 0.2780 V (fast_wcs, sample 6); drop_sigma 2.57 mV (slow) and
  2.79 mV (fast_wcs).
- Cause: still not isolated. Both earlier failures were under the older recipe (optran
  30n/100u with gear, commits 74f54fd and 4cb66f7); the filter's extraction
  (60 MP fingers, 564 capacitors, 4.3 pF of wiring) did not stop any sample under 50n/300u.
  What fixes it, as far as these runs show: the recipe of F15 (a 300 us pseudo-transient in
  50 ns steps with gear). Not run with the drawn filter: the other rows' benches over their
  samples (psr_mismatch and offset at slow, `make op-check`'s second recipe).

## F28. The core's vcas strap is about twice review S8's 2 Ohm (layout, core)
- Seen: by hand from layout/tia_core.py's drawn widths (commit ae55d66) and the kit's sheet
  resistance (88 mOhm/sq for Metal2 and Metal3, 9 Ohm a Via2 cut, ihp-sg13g2-extract.tech):
  3.82 Ohm from the core's vcas pin to the foot of the farthest collector strap (the replica
  side's outer Q1, 87 um along the vcas.2 track), 5.27 Ohm at the kit's high corner, against the
  budget of 2 Ohm from the follower; each collector's own one-cut Via1/Via2 stacks add 28.7 Ohm.
  The arithmetic is in doc/blocks/clamp.md.
- Cause: vcas entered the core at one pin on the signal side's lane, and the tracks were 2 um of
  Metal2 alone (sized for current density, review R20), so the far half of the row sat 43
  squares away; the 3 x 3 via array at the lane was 1 Ohm by itself, and each collector came up
  through one cut a level. No check of resistance was made when the straps were sized.
- Fix (layout/tia_core.py, commit 0f09725): a 5 um TopMetal1 spine (18 mOhm/sq) over a Metal5
  strip above each vcas track, with two rows of TopVia1 along it, brought down to the Metal2
  track by a 4-row Metal2-Metal5 via stack in every gap between the Metal3 and Metal4 straps
  (21 stacks on vcas.2, 15 on vcas.t, mirrored across the axis); a 6 um TopMetal1 bar on the
  axis joins the spines and carries the vcas pin, so both halves are fed alike; Q1's and the
  buffers' collectors take 3 x 1 cuts, a 0.7 um strap and 3 x 3 cuts on the track. No device
  added. Hand check (doc/blocks/clamp.md, same kit file and ihp-sg13g2 sg13g2_typ.itf): at most
  0.885 Ohm (1.663 at the high corner) from the pin to the farthest collector strap's foot
  counting only the two stacks either side of it, 0.415 (0.593) with every stack; each
  collector's own branch 7.8 Ohm (was 28.7). Runs: `signoff run signoff/tia_core.toml -j 2` on
  0f09725, SIGNOFF PASS, core_bw 587.07 / 607.08 / 525.73 / 402.31 MHz at tt / slow / fast /
  fast_wcs (extracted core); the em table (commands of `make em` at -j 2) 0 of 186 marks under
  20%, worst 29.6%; `signoff sim signoff/tia.toml ac recovery pulse --samples 0 -j 2` at tt and
  fast_wcs on a22ecd6 (extracted core, bias and pd_dummy), every row met, bw 0.5% above and the
  overload rows within 1.2% of the figures before. Still open: the top cell's wire from the bias block's follower to this pin must
  fit in the remaining 1.1 Ohm (typical); the extraction, capacitance only, cannot check any of
  this.

## F29. The dclight bench's operating point failed at slow at 380 uA with the clamp (bench)
- Seen: `signoff sim datasheet/datasheet.toml dclight --samples 0 -j 2`, commit ae55d66, core,
  bias and pd_dummy extracted: at slow the 77th of 81 operating points (380 uA) stopped with
  "Transient op failed, timestep too small" after "The temperature limiting function received
  NaN"; the points from 0 to 375 uA and 385 to 400 uA converged, and the run exited 1. tt, fast
  and fast_wcs converged at every point. Before the clamp (commit cc4b1dc) every point converged.
- Cause: not isolated. Far past the clamp's level (the 1 dB point is 96 uA at slow) the clamp
  devices carry the light at -20 C, the HBT self-heating stall of the tool notes.
- Fix: none yet. The slow figures of the DC range come from riglume.measure dclight on the run's
  own points without the failed row (doc/blocks/clamp.md), and say so; the bench is unchanged.

## F30. The clamp_cin bench printed nothing (bench, ngspice traps)
- Seen: `signoff sim datasheet/datasheet.toml clamp_cin --schematic --samples 0 -j 2`, commit
  ae55d66: "indexing a scalar (cin)" at every corner; after that was fixed, "vector clamp_v is
  not available".
- Cause: an AC run of one frequency gives vectors of length one, which ngspice will not index;
  and a vector made in one plot (the first op) is not visible once a later analysis (the second
  op, the AC run) has made a new current plot.
- Fix: cin is taken whole, and each figure is printed straight after the analysis that makes it
  (commit 0b3a78a): the bench prints at all four corners.

## F31. The IP's MIM missed its budget on the filter's branch alone (budget, second cut)
- Seen: bench mim (`signoff sim signoff/tia.toml mim --corner tt`, commit 6db7d53): 90,010 um2
  of cap_cmim (supply_filter 74,880, bias 14,400, pd_dummy 729.5) against the row mim_um2's
  87,400 um2.
- Cause: the filter's second cut (commit c676f71) was sized with the bias block's CD at 4.5 pF
  (3,000 um2), which is cut on the bias block's own branch; on this branch CD is still 21.6 pF
  (4 x 60 x 60 um, 14,400 um2).
- Fix: none on this branch: the filter's capacitors are the smallest whole 70 x 70 um units that
  keep psr >= 45 dB over 30 samples at slow (doc/blocks/supply_filter.md, "What CP, CO and CG
  buy in psr"). With the smaller CD the sum is 78,610 um2 (by hand from the bench's shares);
  the row stood in signoff/pending until that CD was merged.
- Then: merged with the bias block's 4.5 pF CD (commit dad6cfb), the bench printed
  mim_um2=78610 and the row is met (`signoff sim signoff/tia.toml mim op --corner tt --samples 0
  -j 2`); it left signoff/pending.

## F32. The psr bench's 50 MHz figures gave no value (bench, ngspice trap)
- Seen: `signoff sim signoff/tia.toml psr --corner tt --samples 0` (first edit of
  benches/psr.sp on this branch): pdk_rej_db=none, and in the log "measure pdk_rej_db
  find(AT) : out of interval".
- Cause: the sweep ends at 50 MHz, and meas's find at= refuses its own last point.
- Fix: the deck reads the last point of the vector (rejpdk[length(frequency) - 1]) and prints
  it; 28.144 dB at tt in the next run.

## F33. riglume/mim.py refused the extracted leaves (measurement code)
- Seen: `python3 -m riglume.mim --top tia spice/tia.spice` on signoff's cell netlist of a psr
  run: "X66 calls npn13g2, which is neither defined nor a kit device".
- Cause: Magic's extraction writes the kit's device names in lower case (npn13g2), and the
  first version compared names case by case; SPICE names are case-blind.
- Fix: every subcircuit, device and top name is compared in lower case (a test case,
  tests/cases/mim/leaf.spice, writes LEAF and CAP_CMIM in upper case); the bench then printed
  90,010 um2, the same as from build/xschem/'s netlists.

## F34. The pdbias bench's pulse stopped at the crossing x_tt_cold (bench, convergence)
- Seen: `make crossings XJOBS=2` (branch filter2, the circuit of commit c676f71, the drawn
  leaves extracted): at x_tt_cold (tt, 3.3 V, -20 C) the pdbias transient stopped at 7.2 ns,
  the 2 mA pulse's falling edge: "Timestep too small; time = 7.19994e-09 ... trouble with
  xdut.xopen.xcore.x117 (npn13g2)". Every other bench at that crossing, and pdbias at the four
  corners and the other four crossings, ran (pd_bias_min 0.40-1.16 V).
- Cause: not isolated. The same edge stopped the fast corner at a 20 ps step in the first cut
  (doc/blocks/supply_filter.md, F8); the second cut's smaller CO (29 pF) lets vddf move more
  through the pulse.
- Fix: none yet; the rows at that crossing stand as not measured in doc/crossings.md.

## F35. With the redrawn bias block extracted, the tt operating point failed (bias, second cut)
- Seen: `signoff sim signoff/tia.toml op noise psr --corner tt,slow,fast,fast_wcs --samples 0
  -j 2` on commit b64cc96 (2026-12-23; CD 4.5 pF, the block drawn 131.0 x 53.2 um, tia_core,
  bias and pd_dummy extracted): op, noise and psr gave no value at tt, "The temperature limiting
  function received NaN" then "Transient op failed, timestep too small" in the configuration's
  pseudo-transient (optran 0 0 0 30n 100u 0); slow, fast and fast_wcs converged. The F4 failure
  again, now at the nominal tt point.
- Checks (op at tt, the same commit): with the block on its schematic (a scratch copy of
  signoff/tia.toml without bias's layout key) it converges: vce_max 1.0109 V, vce_min 0.6268 V,
  drop 0.2440 V, vbc_q3 -0.1467 V. With the block extracted and optran 0 0 0 10n 100u 0
  (`-D optran=...`) it converges to the same figures to five digits.
- Cause: not isolated. The extraction differs from the schematic by 377 fF of wiring and the
  four floating resistor-body nets (1e15 Ohm ties); the bias block's notes record the same
  failure at fast_wcs with the first layout, cured there by the same finer step or by joining
  the floating nets to vss.
- Fix: the configurations' recipe became optran 0 0 0 50n 300u 0 with gear (F15), chosen on
  every corner's samples and checked by `make op-check`. Under it the tt operating point of the
  merged design converges with the bias block extracted (`signoff sim signoff/tia.toml mim op
  --corner tt --samples 0 -j 2`, commit dad6cfb: vce_max 1.0077 V, vce_min 0.6301 V, drop
  0.2500 V), and so do the rows' runs at every corner (F15).

## F36. CD's stated reason named an overload clamp that is not built (bias, second cut)
- Seen: xschem/bias.sch (commit 20d5077) gave CD's charge as "2-3 pC in 2 ns with the core's
  clamp"; no clamp is in tia_core or any schematic on this branch (grep of xschem/ and spice/).
  The plan sizes CD against the overload after the clamp; without it a 2 mA, 2 ns pulse draws
  about 30 pC through the vcas follower ("Riglume TIA: architecture and budgets", section 10).
- Cause: the comment took the clamp of the plan for the built circuit.
- Fix: the comment now says that no clamp is built, with the measured overload figure on 4.5 pF:
  pdbias at slow, fast and fast_wcs (commit b64cc96) gives pd_bias_min 0.395, 1.168 and 1.179 V
  (0.389 V at slow with 21.6 pF). CD stays at 4.5 pF.
- Then: with the clamp merged (commit 733b2f7), the recovery bench at four corners gives vcas
  dips of 15.6-25.2 mV on 4.5 pF, and the comment cites them (xschem/bias.sch, doc/blocks/bias.md).

## F37. Two budget rows over mismatch were judged at tt only (configuration)
- Seen: `make op-check`'s run a (commit dad6cfb, 2026-12-23): "row psr_budget, met: 58.58 dB at
  tt sample 27; 30 values", while the same run's psr_mismatch (tt, slow, fast) reached 45.82 dB
  at fast sample 27.
- Cause: a row with samples = 30 and no corners is judged over its samples at the typical corner
  only (`signoff help spec`: "at the typical corner or its corners"); psr_budget and drop_sigma
  named no corners, while the budget holds at every corner.
- Fix: both rows name the four corners (signoff/tia.toml). The filter's own runs of each corner
  with its samples (doc/blocks/supply_filter.md) had met them: psr worst 45.69 dB at slow,
  sigma at most 1.73 mV.

## F38. The error amplifier's mirror PMOS lay more than 20 um from an n+ tap (layout, filter)
- Seen: `signoff run signoff/supply_filter.toml --only drc,lvs,pex -j 2` on the first drawing
  of the second cut (layout/supply_filter.py, before commit 2124162): LU.a, "Max. space from
  any portion of P+Activ inside NWell to an nSD-NWell tie = 20.00", at the drains of M4A and
  M4B (47.53, 73 and 66.53, 73). LVS and extraction passed.
- Cause: the mirror's four PMOS (17.06 um each) sat in one NWell with n+ taps only at the row's
  two ends; the middle devices' drains were 29-30 um from a tap.
- Fix: an n+ tap before each device and after the last (device pitch 19 to 20 um). The next
  run failed NW.b1 and LU.b and LVS found six PMOS: the script drew the common NWell to the
  second tap of the new list, not the last, so two devices stood in their PCells' own wells.
  With the well drawn to the last tap, DRC, LVS and extraction pass.


## F39. The vcas stack to TopMetal1 had one TopVia1 cut (layout, macro)
- Seen: while drawing the top cell (layout/tia.py, before commit ad6fe3e), a KLayout count of
  the cuts under the vcas stack in build/gds/tia.gds: 112 each of Via2, Via3 and Via4, and 1
  TopVia1. DRC and LVS passed.
- Cause: the kit's via_stack PCell, asked for 8 x 14 cuts from Metal2 to TopMetal1, draws the
  lower cuts as asked and a single TopVia1 on the pad. One cut is 2.2 Ohm (4.0 at the high
  corner) in the 2 Ohm vcas budget (S8), and carries 1.4 mA against the followers' 2.35 mA.
- Fix: the stack goes to Metal5 through the PCell, and layout/tia.py draws 6 x 10 TopVia1 cuts
  of 0.42 um at 0.84 um pitch itself, in a 6 x 9 um Metal5 pad (60 cuts, 0.037 Ohm; em mark
  top.vcas_stack.tv1, 97.2% margin in doc/em.md).

## F40. The top cell's first vcas stack shorted vddf to the followers (layout, macro)
- Seen: the first LVS of the top cell (layout/tia.py, a development copy with a stand-in filter,
  before commit ad6fe3e): the layout's vddf held the followers' emitter, and vcas lacked it.
- Cause: the left vddf lane (Metal3, 8 um, centred 8 um left of the bias) overlapped the Metal3
  pad of the vcas stack placed 5 um left of the bias.
- Fix: the vddf lane moved to 16 um left of the bias; the stack sits between it and the bias.
  LVS matched.

## F41. With every leaf extracted, one run of the function bench took 16 minutes (bench, CI time)
- Seen: `signoff sim signoff/tia.toml function --corner tt --samples 0 -j 1` on commit 18b23b4
  (all four leaves extracted): 15 min 38 s; at slow 15 min 59 s. The clean-clone CI of commit
  87a571b (the filter on its schematic) took about 11.5 min a corner, and its function runs ended
  the tia configuration's spec check. 276,993 time points a run, 1.13 ns apart on average from
  the ramp's end to the pulse (the same profile on commit 87a571b).
- Cause: the bench's breakpoint source Vstep put a corner every 5 ns from the ramp's end on, and
  the step limit was 5 ns: about 4.4 time points each 5 ns over the 300 us idle, whatever the
  circuit did.
- Fix: Vstep's corners and the step limit every 100 ns (benches/function.sp); the 20 ps grid over
  the pulse's window stays. Same netlist and corner (`signoff sim signoff/tia.toml function
  --corner tt,slow --samples 0`, commit 18b23b4 with the bench edited; 5 ns from the runs above):

| grid | corner | settle_us | p_mw | vpk_mv | overshoot_pct | tail_pct | time a run |
|---|---|---|---|---|---|---|---|
| 5 ns | tt | 11.806 | 20.263 | 86.786 | 0 | 0.018379 | 15.6 min |
| 20 ns | tt | 11.807 | 20.263 | 86.787 | 0 | 0.018376 | 4.6 min (two at once) |
| 100 ns | tt | 11.809 | 20.263 | 86.786 | 0 | 0.018379 | 3.1 min (two at once) |
| 5 ns | slow | 18.667 | 18.080 | 95.878 | 0.0073129 | 0.053745 | 16.0 min |
| 20 ns | slow | 18.668 | 18.080 | 95.878 | 0.0073129 | 0.053741 | 4.6 min (two at once) |
| 100 ns | slow | 18.670 | 18.080 | 95.878 | 0.0073129 | 0.053745 | 3.1 min (two at once) |

## F42. The drop's 30-sample rows doubled the offset bench's operating points (configuration, CI time)
- Seen: with every leaf extracted a psr run took 27.2 s at tt on one core against 15.7 s with the
  filter on its schematic (commit 18b23b4); the op bench ran 120 mismatch samples (drop_sigma at
  four corners, vce_min_mismatch at slow, filter_drop_mismatch at fast_wcs) beside the offset
  bench's 90, each a whole 300 us pseudo-transient of the same circuit in the dark.
- Cause: the drop v(vdd) - v(vddf) was printed by the op bench only.
- Fix: the offset bench prints drop_v at its own operating point, and drop_sigma and
  filter_drop_mismatch read offset.drop_v (signoff/tia.toml): the same figure at the same
  operating point, the same samples, corners and limits; the op bench keeps vce_min_mismatch
  (slow) and its nominal rows. 90 fewer runs of the whole IP in CI. The same samples give the
  same figures: `signoff sim signoff/tia.toml offset --corner fast_wcs -j 2` on commit ee18319
  (every leaf extracted, 7 min 4 s on 2 cores): filter_drop_mismatch 0.27802 V at sample 6,
  drop_sigma 2.7855 mV, as the op bench gave them on commit 75f2b36 (doc/blocks/supply_filter.md);
  the offset there 10.14 mV at most (sample 10; the row offset judges tt, slow and fast).

## F43. At two crossings the loop bench gave no value; psr at one fell under the 45 dB budget (crossings)
- Seen: `make crossings XJOBS=4` on the circuit of commit 48f0a9c, every leaf extracted
  (doc/crossings.md): at x_ff_3v0_hot the signal loop's |T| was 0.2487 at 1 kHz (riglume.measure
  loop refuses a loop gain under 1 there), at x_tt_cold the bias reference loop's T at 1 kHz had a
  phase of -136.7 deg; rows a0, a0_max and phase_margin are not measured at those two crossings.
  At the same crossings the closed-loop benches read normally (x_ff_3v0_hot: bw 499.06 MHz, zt
  71.42 dBOhm, the model's a0 12.51). psr at x_ss_3v6_cold is 44.51 dB: above the row psr's
  35 dB, under the second cut's 45 dB budget, which the configuration judges at the four locked
  corners only (there: least 47.16 dB nominal, 45.87 dB over 30 samples on the macro's
  extraction, doc/macro-rows.md).
- Cause: not found. The loop bench opens the five loops in SPICE (spice/tia_open.spice) and
  finds its own operating point by the configurations' pseudo-transient; whether that open-loop
  operating point differs from the closed one at these crossings was not looked into, and the
  bench was not rerun under another optran setting.
- Fix: none yet; the misses stand in doc/crossings.md as the run left them.

## F44. Two kit rules broken where the kit's deck marks nothing (layout, pd_dummy and filter)
- Seen: on commit 452153b, a check of the kit's rules as its rule table states them reported
  M5.f (space beside a line over 10 um wide, over a run of more than 10 um, at least 0.6 um) at
  pd_dummy (22.3, 7.35) and at the same place in the macro (114.8, 138.5), and LU.b (every part
  of n+ Activ in the p-well within 20 um of a substrate tie) at three places in supply_filter
  (51.1, 35; 47.93, 55; 53.6, 55) and the same three in the macro. signoff's drc passed all
  four GDS files, and so did the kit's run_drc.py with every table but density on the same
  files (run here on that commit).
- Cause: pd_dummy's CPAD plate was drawn 0.4 um from CD's, to M5.b's 0.21 um, though both
  plates are over 10 um wide and face each other over 15.9 um. The filter's error amplifier had
  substrate ties only at the two ends of its 50 um row, so the tail device MB and the middle pair
  devices M2A and M2B lay up to 25 um from a tie. The kit's deck lets both pass: its Mn.f is a
  separation check between the metal and its own wide part, which reported nothing for these two
  plates, and its LU.b drops only an n+ Activ shape that no grown tie touches at all.
- Fix: CPAD 0.2 um to the right (plates 0.6 um apart; pd_dummy 41.0 x 28.1 um); a third tie
  (vss, 13 x 1 um) between the filter's tail and pair, its Activ 18.7 um from the pair's top edge.
  riglume/rules.py checks both rules (and M1.e, M1.f, Mn.e) as the rule table states them on
  every drawn block in `make check`: eight markers on commit 452153b's GDS files, none now.
