* vcm: the Riglume TIA's outputs at the operating point, no light, for the next stage's input
* range. Only top-level nets are read (outp, outn), so the deck runs on the core extracted from
* its layout, where the op bench cannot probe (doc/failures.md, F14).
*   voutp_v, voutn_v  each output (outp the replica side, outn the signal side)
*   vcm_out_v         (v(outp) + v(outn)) / 2, the output common mode (the op bench's figure)
*   vdiff_mv          v(outp) - v(outn), the dark differential output without mismatch
* Its drift is the spread of vcm_out_v over the corners (doc/datasheet/results/summary.md).
.include $ROOT/spice/tia.spice
.include $ROOT/benches/harness.sp

Vsup vsup 0 {vdd}
Ipd pdk in dc 0
xdut vdd 0 in pdk outp outn tia

.control
op
let voutp_v = v(outp)
let voutn_v = v(outn)
let vcm_out_v = (v(outp) + v(outn)) / 2
let vdiff_mv = (v(outp) - v(outn)) * 1000
print voutp_v voutn_v vcm_out_v vdiff_mv
.endc
.end
