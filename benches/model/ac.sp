* model/ac: the whole IP's transimpedance and input noise, which the Python model is compared
* with (riglume/model_bench.py), run by the command bench `model` with $SIGNOFF_HEADER and
* $SIGNOFF_NETLIST ahead of this body: the ac and noise benches' circuit and analyses, run here
* again so that the model's bench shares no result with them.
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
wrdata w_ac zmag
noise v(outp,outn) Ipd dec 40 1meg 300meg
setplot noise1
wrdata w_noise inoise_spectrum
.endc
.end
