## What became of each miss

The rule (specification, section 8): a crossing where a block stops working or misses a row is
mended and kept as a row (a [[spec]] in the project's rows of signoff/tia.toml, at a corner
that CI runs), or listed in signoff/pending with its reason. After a re-run, this section says
which, miss by miss.

Run written above: `make crossings XJOBS=4` on branch sheet, circuit of commit 48f0a9c, the
first crossings run with all four leaves drawn and extracted (tia_core, bias, supply_filter and
pd_dummy, as signoff/tia.toml configures them; the nets between them from spice/tia.spice).
It mends nothing: the task that ran it changes no circuit, layout or row, so each miss below is
recorded as the run found it, and a row "not measured" means that the bench gave no value at
that crossing, not that the row holds or fails there.

- loop at x_ff_3v0_hot gave no value, so a0, phase_margin and a0_max are not measured there:
  riglume.measure refused the signal loop's return ratio, |T| = 0.2487 at 1 kHz (the replica's
  the same; the first line of the run's loop.txt reads signal_a0 5.15 and the reference loop's
  T -0.69). At the same crossing the closed-loop benches read as at the other corners (ac: bw
  499.06 MHz, zt 71.42 dBOhm; model, from its own injection runs: a0 12.51). Cause not isolated:
  the loop bench was not rerun under another operating-point recipe (doc/failures.md, F15, and
  `make op-check` name that check). Not mended in this run.
- loop at x_tt_cold gave no value, so the same three rows are not measured there: the
  reference loop's return ratio at 1 kHz has phase -136.7 deg (loop.txt: -1.907e5 - j1.799e5),
  where a negative-feedback loop starts near 0 deg; the same file's signal_a0 and replica_a0
  columns read 18.99 at 1 kHz.
  Cause not isolated, not rerun; not mended in this run. The same bench met every row at the
  four locked corners in this branch's run of the four corners (`signoff sim signoff/tia.toml
  ... loop ... --corner tt,slow,fast,fast_wcs --samples 0 -j 3`, least margin 53.5 deg at fast).
- psr at x_ss_3v6_cold, nominal: 44.51 dB, met against the row psr's 35 dB and under the second
  cut's 45 dB budget (row psr_budget, which runs over 30 samples at the four locked corners
  only, so this run does not judge it). The other crossings read 47.66 to 77.31 dB. Recorded
  here, not mended; a psr run over samples at this crossing has not been made.
- pdbias at x_tt_cold, which stopped at 7.2 ns in the run before (doc/failures.md, F34), ran to
  its end in this run: pd_bias_shift 0.0712 V, pd_bias_min 1.208 V there.
- mim_um2 is met at every crossing: 78,610 um2 against 87,400 (the bias block's CD cut to
  4.5 pF, F31).

- vce_min over 30 samples at x_ss_3v0_cold_bcs (row vce_min_x_mismatch): met, least 0.3029 V
  (sample 21; nominal 0.3096 V), 2.9 mV above the limit; the filter's drop there has sigma
  2.57 mV (1.58 mV in the run before, with the filter on its schematic) and at most 0.2359 V.
- Every other row is met at every crossing (the tables above): the least bandwidth is 451.8 MHz
  (x_tt_hot), the largest noise 62.37 nA (x_tt_hot), the least zt 71.42 dBOhm (x_ff_3v0_hot),
  the largest power 22.09 mW (x_ss_3v0_cold_bcs), the least margin where the loop bench ran
  59.7 deg (x_tt_hot).

`make crossings` exits 1 on this run (crossings/table.py fails on a row "not measured"), after
writing this file.

Earlier runs: the supply filter's second cut on its schematic (branch filter2, commit 94f1f7b,
`make crossings XJOBS=2`) missed mim_um2 at every crossing (90,010 um2) and lost pdbias at
x_tt_cold (F34); its least psr was 45.78 dB at x_ss_3v0_cold_bcs and vce_min over 30 samples
there 0.3046 V. The first cut's run (2026-12-23, commit 1fa719e, schematic) met every row at
every crossing; its closest figures were vce_min 0.314 V and pd_bias_min 0.382 V at
x_ss_3v0_cold_bcs.
