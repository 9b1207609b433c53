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
- Fix: the configuration's [spice] init sets `optran 0 0 0 30n 100u 0`: every operating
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
