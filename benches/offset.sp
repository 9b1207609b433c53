* offset: untrimmed differential output offset, |v(outp) - v(outn)| at the operating point,
* no light. Run at every corner over 30 mismatch samples (row offset).
* It also prints the drop across the supply filter at the same operating point, drop_v = v(vdd) -
* v(vddf), as benches/op.sp does, for the rows that take the drop's spread over the same samples
* (drop_sigma, filter_drop_mismatch): one operating point a sample serves both (doc/failures.md,
* F42). vddf is a net of spice/tia_open.spice, between the blocks, so its probe reaches it with
* the leaves extracted and on the whole top cell's extraction.
.include $ROOT/spice/tia.spice
.include $ROOT/benches/harness.sp

Vsup vsup 0 {vdd}
Ipd pdk in dc 0
xdut vdd 0 in pdk outp outn tia

.control
op
let vos_mv = abs(v(outp) - v(outn)) * 1000
let drop_v = v(vdd) - v(xdut.xopen.vddf)
print vos_mv drop_v
.endc
.end
