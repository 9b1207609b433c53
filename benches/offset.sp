* offset: untrimmed differential output offset, |v(outp) - v(outn)| at the operating point,
* no light. Run at every corner over 30 mismatch samples (row offset).
.include $ROOT/spice/tia.spice
.include $ROOT/benches/harness.sp

Vsup vsup 0 {vdd}
Ipd pdk in dc 0
xdut vdd 0 in pdk outp outn tia

.control
op
let vos_mv = abs(v(outp) - v(outn)) * 1000
print vos_mv
.endc
.end
