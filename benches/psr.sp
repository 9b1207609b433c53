* psr: supply rejection to the differential output. AC on the supply source (ahead of the
* package); psr_db = least of -20 log10 |v(outp,outn) / v(vsup)| over 100 kHz to 50 MHz.
* Run at every corner, and over 30 mismatch samples (row psr_mismatch).
.include $ROOT/spice/tia.spice
.include $ROOT/benches/harness.sp

Vsup vsup 0 dc {vdd} ac 1
Ipd pdk in dc 0 ac 0
xdut vdd 0 in pdk outp outn tia

.control
ac dec 40 100k 50meg
let rej = -db(mag(v(outp,outn)) / mag(v(vsup)))
meas ac psr_db min rej
let rejp = -db(mag(v(outp)) / mag(v(vsup)))
meas ac psr_se_db min rejp
.endc
.end
