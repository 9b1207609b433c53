## What became of each miss

The rule (specification, section 8): a crossing where a block stops working or misses a row is
mended and kept as a row (a [[spec]] in the project's rows of signoff/tia.toml, at a corner
that CI runs), or listed in signoff/pending with its reason. After a re-run, this section says
which, miss by miss.

Run of 2026-12-23 (the one written above unless its date differs): no row was missed and no
bench failed at any crossing, so nothing was mended, added or listed.

Closest to a limit at the crossings (run above, schematic), against the same rows at the four
locked corners (`make check` of 2026-12-23, the core extracted; op rows from its schematic
stand-in):
- vce_min (>= 0.3 V): 0.314 V at x_ss_3v0_cold_bcs, below the locked corners' least
  (0.328 V, slow). The vcas follower at ss and -20 C runs nearest saturation when the
  passives are at bcs.
- pd_bias_min (>= 0 V): 0.382 V at x_ss_3v0_cold_bcs, against 0.389 V at slow.
- phase_margin (>= 45 deg): 61.3 deg at x_tt_hot (the supply filter's loop); the locked
  corners' least is 60.5 deg (fast_wcs), and 58.6 deg on the schematic at fast.
- bw (>= 250 MHz): 430.6 MHz at x_tt_hot; the locked corners' least is 397.1 MHz (fast_wcs).
- power (bounded at tt only): 21.95 mW at x_ss_3v0_cold_bcs and 21.81 mW at x_ss_3v6_cold.
  tt gives 20.12 mW against 24.

Not rows: one output alone (psr_se_db) rejects the supply by 34.0-35.5 dB at the crossings, as
at the locked corners. That matters only where one output is used alone. The offset
bench's figure here is the nominal one, without mismatch: 0.005-0.011 mV. The offset rows
take 30 samples at the locked corners. The sf and fs process crossings are not in this run.
