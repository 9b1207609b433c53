* noise_curve: input-referred noise density of the Riglume TIA, 1 MHz to 1 GHz, for the
* datasheet's curve. .noise of v(outp,outn) referred to the photocurrent source, replica
* included, as the noise bench, on the same 40-a-decade grid from 1 MHz, so that in_rms_na
* (1 to 250 MHz) repeats that bench's figure (row noise). Default sparse solver (KLU breaks
* .noise). Written to noise_curve.txt: inoise_spectrum (A/sqrt(Hz)), onoise_spectrum
* (V/sqrt(Hz) at v(outp,outn)). riglume.measure noise prints in_rms_na and the input density
* in pA/sqrt(Hz) at 10 MHz, 100 MHz, 250 MHz and 1 GHz (in_pa_10meg ... in_pa_1g).
.include $ROOT/spice/tia.spice
.include $ROOT/benches/harness.sp

Vsup vsup 0 {vdd}
Ipd pdk in dc 0 ac 1
xdut vdd 0 in pdk outp outn tia

.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) Ipd dec 40 1meg 1g
setplot noise1
wrdata noise_curve.txt inoise_spectrum onoise_spectrum
.endc
.end
