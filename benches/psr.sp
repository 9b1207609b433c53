* psr: supply rejection to the differential output. AC on the supply source (ahead of the
* package); psr_db = least of -20 log10 |v(outp,outn) / v(vsup)| over 100 kHz to 50 MHz.
* Run at every corner, and over 30 mismatch samples (row psr_mismatch).
* It also prints the supply filter's rejection at 50 MHz, against the same source, on pdk
* (pdk_rej_db = -20 log10 |v(pdk)/v(vsup)|, the photodiode's cathode: psr is about this plus
* 18-20 dB, through the dummy's cap corner against the bench photodiode) and on vddf
* (vddf_rej_db): the two filters are sized together (doc/blocks/supply_filter.md). No row.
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
let rejpdk = -db(mag(v(pdk)) / mag(v(vsup)))
let rejvddf = -db(mag(v(xdut.xopen.vddf)) / mag(v(vsup)))
* the sweep's last point is 50 MHz (meas's find at= calls it out of the interval)
let last = length(frequency) - 1
let pdk_rej_db = rejpdk[last]
let vddf_rej_db = rejvddf[last]
print pdk_rej_db vddf_rej_db
.endc
.end
