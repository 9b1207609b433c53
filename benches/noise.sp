* noise: differential input-referred noise of the Riglume TIA, replica included.
* .noise of v(outp,outn) referred to the photocurrent source; riglume.measure noise integrates
* the input-referred density from 1 to 250 MHz (in_rms_na). Default sparse solver (KLU breaks .noise).
.include $ROOT/spice/tia.spice
.include $ROOT/benches/harness.sp

Vsup vsup 0 {vdd}
Ipd pdk in dc 0 ac 1
xdut vdd 0 in pdk outp outn tia

.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) Ipd dec 40 1meg 300meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
