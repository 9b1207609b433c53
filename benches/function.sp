* function: the whole Riglume TIA from a supply ramp. The supply rises from 0 to {vdd} in 10 us
* (through the package), idles for 300 us (three times the 100 us start-up limit), then takes
* the 20 uA, 2 ns photocurrent pulse (200 ps edges) at 310 us.
* The final values come from a separate operating point at the corner (the op command, with
* the supply at its DC value), not from the end of the same run. riglume.measure function:
*   settle_us  from the end of the ramp until vddf, vcas, v(outp), v(outn) lie within 10 mV and
*              v(outp,outn) within 1 mV of those values, and stay there
*   p_mw       supply's mean current over the last 10 us of idle (300-310 us) times {vdd}
*   vpk_mv     peak of v(outp,outn) less its baseline (305-310 us) for the pulse
* Every HBT starts cold at zero current: gear, reltol 1e-4 and a computed t=0 point (review R10).
* Time step: 5 ns at most through the ramp and idle; over the pulse's window (310 us to the end
* of the run) a time point at least every 20 ps, the pulse bench's largest step (review R12),
* from Vgrid's breakpoints.
.include $ROOT/spice/tia.spice
.include $ROOT/benches/harness.sp
.option method=gear

Vsup vsup 0 dc {vdd} pwl(0 0 10u {vdd})
Ipd pdk in dc 0 pwl(0 0 310u 0 310.0002u 20u 310.002u 20u 310.0022u 0)
xdut vdd 0 in pdk outp outn tia
* Breakpoints only: 0 V throughout, a corner every 20 ps from 310 us; bench nets, no IP net.
Vgrid tgrid 0 dc 0 pwl(0 0 20p 0 r=0 td=310u)
Rgrid tgrid 0 1k

.control
set wr_singlescale
set wr_vecnames
* The separate operating point takes the supply's DC value, so it is solved by Newton
* iteration (the configuration's pseudo-transient would take the ramp's t=0 value, 0 V).
optran 1 1 1 100n 10u 0
op
let f_vddf = v(xdut.xopen.vddf)
let f_vcas = v(xdut.vcas)
let f_outp = v(outp)
let f_outn = v(outn)
let f_vdd = v(vsup)
echo "vddf $&f_vddf" > op.txt
echo "vcas $&f_vcas" >> op.txt
echo "voutp $&f_outp" >> op.txt
echo "voutn $&f_outn" >> op.txt
echo "vdd $&f_vdd" >> op.txt
echo "t_ramp_end 10e-6" >> op.txt
echo "p_from 300e-6" >> op.txt
echo "p_to 310e-6" >> op.txt
echo "pulse_base_start 305e-6" >> op.txt
echo "pulse_base_end 310e-6" >> op.txt
echo "pulse_window_end 310.035e-6" >> op.txt
echo "pulse_fall_half 310.0021e-6" >> op.txt
* t=0 point: every source at its t=0 value, the supply at 0 V; back to the configuration's
* own optran line (signoff/tia.toml, [vars] optran), which this must equal
optran 0 0 0 30n 100u 0
tran 1n 310.04u 0 5n
let vddf = v(xdut.xopen.vddf)
let vcas = v(xdut.vcas)
let voutp = v(outp)
let voutn = v(outn)
let isup = i(vsup)
wrdata func.txt vddf vcas voutp voutn isup
.endc
.end
