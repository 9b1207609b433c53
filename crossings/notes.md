## What became of each miss

The rule (specification, section 8): a crossing where a block stops working or misses a row is
mended and kept as a row (a [[spec]] in the project's rows of signoff/tia.toml, at a corner
that CI runs), or listed in signoff/pending with its reason. After a re-run, this section says
which, miss by miss.

Run written above (the supply filter's second cut, branch filter2; `make crossings XJOBS=2`):
- mim_um2 is missed at every crossing, as at the four corners: 90,010 um2 against 87,400. It is
  not a crossing's finding (no corner moves an area): the bias block's CD is cut to 4.5 pF on
  its own branch, which brings the sum to 78,610 um2; the row stands in signoff/pending until
  then (doc/failures.md, F31).
- vce_min over 30 samples at x_ss_3v0_cold_bcs (row vce_min_x_mismatch): met, least 0.3046 V
  (sample 14; nominal 0.3107 V), where the first cut put 2 of 30 samples under 0.3 V (least
  0.2947 V). The drop's sigma there is 1.58 mV.
- pdbias at x_tt_cold gave no value: the 2 mA pulse's transient stopped at 7.2 ns, on its
  falling edge ("Timestep too small ... trouble with xdut.xopen.xcore.x117", an npn13G2 of the
  extracted core), so pd_bias_shift, pd_bias_min, pd_bias_min_budget and pdk_feed are not
  measured there and `make crossings` exits 1. Cause not isolated; not mended in this run
  (doc/failures.md, F34).
- psr at x_ss_3v0_cold_bcs, nominal: 45.78 dB, the least of the crossings and 0.09 dB from the
  second cut's 45 dB budget (psr_budget, which runs over 30 samples at the four corners only).
  Its worst sample here was not run; at slow the worst of 30 sat 1.14 dB under the nominal, so
  this crossing's worst sample is likely under 45 dB (not a locked row: psr_mismatch's 35 dB
  holds). Recorded here and not mended in this run; a 30-sample psr run at this crossing is the
  next check.

The first cut's run (2026-12-23, commit 1fa719e, schematic) met every row at every crossing;
its closest figures were vce_min 0.314 V and pd_bias_min 0.382 V at x_ss_3v0_cold_bcs.
