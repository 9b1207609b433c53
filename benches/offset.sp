* offset: untrimmed differential output offset, |v(outp) - v(outn)| at the operating point,
* no light. Run at every corner over 30 mismatch samples (row offset).
.include $ROOT/spice/tia.spice

Vsup vsup 0 {vdd}
Lpkg vsup vpk 1n
Rpkg vpk vdd 0.5
Ipd pdk in dc 0
Cpd in pdk 0.8p
Rsh in pdk 1g
Cpad in 0 0.3p
xdut vdd 0 in pdk outp outn tia
Clp outp 0 150f
Cln outn 0 150f

.control
op
let vos_mv = abs(v(outp) - v(outn)) * 1000
print vos_mv
.endc
.end
