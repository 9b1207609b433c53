* function: the whole Riglume TIA from a supply ramp. The supply rises from 0 to {vdd} in t_ramp
* (through the package; 10 us unless the ngspice variable t_ramp is set, see below), idles for
* t_idle after the ramp's end (300 us unless t_idle is set: three times the 100 us start-up
* limit), then takes the 20 uA, 2 ns photocurrent pulse (200 ps edges) at t_ramp + t_idle
* (310 us with the defaults that signoff/tia.toml and signoff/bias.toml use).
* The final values come from a separate operating point at the corner (the op command, with
* the supply at its DC value), not from the end of the same run. riglume.measure function:
*   settle_us  from the end of the ramp until vddf, vcas, v(outp), v(outn) lie within 10 mV and
*              v(outp,outn) within 1 mV of those values, and stay there
*   p_mw       supply's mean current over the last 10 us of idle times {vdd}
*   vpk_mv     peak of v(outp,outn) less its baseline (the 5 us before the pulse) for the pulse
* Every HBT starts cold at zero current: gear, reltol 1e-4 and a computed t=0 point (review R10).
* Time step: at most 100 ns from the ramp's end on (Vstep's breakpoints, every 100 ns from the
* end of the ramp), and at most max(100 ns, t_ramp/2000) through the ramp itself, so that a 1 ms
* ramp is 2000 steps; the truncation error sets the steps inside those bounds. It was 5 ns
* (277,000 time points at tt, 15.6 min on one core with every leaf extracted); at 20 ns and
* 100 ns the figures at tt and slow agree with 5 ns to the digits the rows read (doc/failures.md,
* F41). Over the pulse's window (from the pulse to the end of the run) a time point at least every
* 20 ps, the pulse bench's largest step (review R12), from Vgrid's breakpoints.
* The ramp and the idle: `set t_ramp=1m` / `set t_idle=100u` in the configuration's init lines
* (the start-up run over mismatch, startup/startup.toml and `make startup-mc`, sets them from
* its [vars]); the control block below passes them to the netlist's parameters (alterparam).
.include $ROOT/spice/tia.spice
.include $ROOT/benches/harness.sp
.option method=gear

.param t_ramp=10u t_idle=300u
.param t_pulse={t_ramp+t_idle}
Vsup vsup 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
Ipd pdk in dc 0 pwl(0 0 {t_pulse} 0 {t_pulse+0.2n} 20u {t_pulse+2n} 20u {t_pulse+2.2n} 0)
xdut vdd 0 in pdk outp outn tia
* Breakpoints only: 0 V throughout, a corner every 100 ns from the ramp's end and every 20 ps from
* the pulse; bench nets, no IP net.
Vstep tstep 0 dc 0 pwl(0 0 100n 0 r=0 td={t_ramp})
Rstep tstep 0 1k
Vgrid tgrid 0 dc 0 pwl(0 0 20p 0 r=0 td={t_pulse})
Rgrid tgrid 0 1k

.control
set wr_singlescale
set wr_vecnames
* the ramp and the idle from the init lines' variables, if set, else the netlist's defaults
if $?t_ramp
  alterparam t_ramp = $t_ramp
end
if $?t_idle
  alterparam t_idle = $t_idle
end
if $?t_ramp
  reset
else
  if $?t_idle
    reset
  end
end
if $?t_ramp
else
  set t_ramp = 10u
end
if $?t_idle
else
  set t_idle = 300u
end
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
* the run's times (s), written by print with 12 digits (echo keeps 6: 310.0021 us would lose
* its 0.1 ns); the pulse at t_ramp + t_idle, the idle power over its last 10 us
set numdgt=12
let t_ramp_end = $t_ramp
let pulse_base_end = t_ramp_end + $t_idle
let p_from = pulse_base_end - 10u
let p_to = pulse_base_end
let pulse_base_start = pulse_base_end - 5u
let pulse_window_end = pulse_base_end + 35n
let pulse_fall_half = pulse_base_end + 2.1n
print t_ramp_end >> op.txt
print p_from >> op.txt
print p_to >> op.txt
print pulse_base_start >> op.txt
print pulse_base_end >> op.txt
print pulse_window_end >> op.txt
print pulse_fall_half >> op.txt
let tstop = pulse_base_end + 40n
let tmax = t_ramp_end / 2000
if tmax < 100n
  let tmax = 100n
end
* t=0 point: every source at its t=0 value, the supply at 0 V; back to the configuration's
* own optran line (signoff/tia.toml, [vars] optran), which this must equal
optran 0 0 0 50n 300u 0
tran 1n $&tstop 0 $&tmax
let vddf = v(xdut.xopen.vddf)
let vcas = v(xdut.vcas)
let voutp = v(outp)
let voutn = v(outn)
let isup = i(vsup)
wrdata func.txt vddf vcas voutp voutn isup
.endc
.end
