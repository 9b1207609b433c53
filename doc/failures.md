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
