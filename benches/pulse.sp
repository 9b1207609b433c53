* pulse: response of the Riglume TIA to a 20 uA photocurrent pulse, 2 ns at half height with
* 200 ps edges (rising edge from 5 ns), then a 40 ns pulse from 40 ns whose last 5 ns give the
* settled level. Transient from the operating point. riglume.measure pulse gives vpk_mv,
* overshoot_pct and tail_pct on y = v(outp,outn) less its baseline (before 5 ns).
.include $ROOT/spice/tia.spice
.include $ROOT/benches/harness.sp
.option method=gear

Vsup vsup 0 {vdd}
Ipd pdk in dc 0 pwl(0 0 5n 0 5.2n 20u 7n 20u 7.2n 0 40n 0 40.2n 20u 80n 20u 80.2n 0)
xdut vdd 0 in pdk outp outn tia

.control
set wr_singlescale
set wr_vecnames
tran 5p 85n 0 20p
let vout = v(outp,outn)
wrdata pulse.txt vout
.endc
.end
