* ac: differential transimpedance of the Riglume TIA, v(outp,outn) per ampere of photocurrent
* Figures (riglume.measure ac): zt_dbohm at 10 MHz, bw_mhz (-3 dB from it), peaking_db.
.include $ROOT/spice/tia.spice
.include $ROOT/benches/harness.sp

Vsup vsup 0 {vdd}
Ipd pdk in dc 0 ac 1
xdut vdd 0 in pdk outp outn tia

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 10g
let zmag = mag(v(outp,outn))
let zph = ph(v(outp,outn))
wrdata ac.txt zmag zph
.endc
.end
