Second review of the plan: cases and what became of them
=========================================================

Three cases were raised by reading the plan and the specification, with nothing simulated.
Each was checked against the circuit as built, with the shortest run that shows it. Each held
for the plan as written; the design answers each, and the project's configuration keeps a row
or a test for it.

Case 1: the two-HBT follower that drives vcas has no headroom at the slow corner
----------------------------------------------------------------------------------

The plan's stacked follower leaves its lower HBT about 0.17 V at slow (negative with the upper
base at the divider's middle) and about 1.8 V on the upper one at fast. It held: the bias
design found no stack that fits, and an hv NMOS follower has no headroom at slow either
(body effect: V_GS 1.10 V at 1.5 mA; doc/blocks/bias.md, "Failures met").

Built instead: one npn follower (QF1-8) whose collector hangs one diode drop (20 npn diodes,
QT1-20) below vddf, with its base on a three-level chain fed by the V_BE/R reference. A
resistor drop, as the case suggests, follows the load current and misses one end of the
window; the diode drop moves by about 0.1 V. Run `signoff run signoff/tia.toml` (2026-12-22,
schematic): smallest HBT V_CE 0.328 V at slow (the follower), largest 1.268 V at fast.

Kept as: the project row ``vce_min`` (op.vce_min_v >= 0.3 V at every corner) beside the
locked row ``vce``.

Case 2: R_C to vddf plus a current source forces A0 near 90, and the loop rings
---------------------------------------------------------------------------------

With R_C from vddf carrying under half of the cascode current, R_C exceeds 1.9 kOhm and A0 is
near 90; with the source's drain capacitance on col the closed loop's Q reaches about 1.5. It
held for the plan as written (no R_C to vddf fits A0 = 15 at a sane current).

Built instead, as the case suggests: the hv PMOS source (gate vbp) carries the whole DC
current into col and R_L (about 460 Ohm of rppd) returns col to vcas, 0.13-0.16 V below it.
Same run: A0 16.17 at tt, 13.72-17.67 over the corners; phase margin of the front ends 84.5
degrees at tt; overshoot at most 0.70 % (slow).

Kept as: the project row ``a0_max`` (loop.a0 <= 40), beside the locked rows a0,
phase_margin and overshoot.

Case 3: the start-up time does not see whether the front ends have started
---------------------------------------------------------------------------

Without mismatch both halves rise together, so v(outp,outn) stays near 0 V even while both are
off, and vddf settles on its own: a late vcas would not show. It held for the plan's
definition.

Fixed in the measurement (riglume/measure.py, ``settle`` and the function command):
settle_us waits until vddf, vcas, v(outp) and v(outn) each lie within 10 mV, and v(outp,outn)
within 1 mV, of their values in the separate operating point, and stay there; the 100 us limit
is unchanged. The function bench writes those traces (benches/function.sp). Same run:
startup 9.37 us at tt, 15.27 us at slow.

Kept as: the test ``test_settle_sees_front_ends`` in tests/test_measure.py (vddf and
v(outp,outn) settle at 30 us, vcas and both outputs at 150 us: the figure must be 150 us),
under the locked row startup.
