* loop: the three feedback loops of the Riglume TIA, each opened by a Tian probe in tia_open
* (the other two stay closed through their probes' zero-volt sources):
*   signal front end   fb -> in     (Vps, Ips: amplifier side in)
*   replica front end  fbr -> inr   (Vpr, Ipr: amplifier side inr)
*   supply filter      ftap -> fset (Vpf, Ipf: driven side fset)
* Two AC runs a loop (voltage, then current injection); Tian's formula gives T(f), positive at
* low frequency for negative feedback. riglume.measure loop prints pm_deg and fc_mhz a loop.
* a0: |v(col)/v(input)| at 1 MHz in the voltage-injection run, input base to cascode collector.
.include $ROOT/spice/tia_open.spice
.include $ROOT/benches/harness.sp

Vsup vsup 0 {vdd}
Ipd pdk in dc 0 ac 0
xdut vdd 0 in fb inr fbr ftap fset pdk outp outn tia_open
* Tian probes
Vps in fb dc 0 ac 0
Ips 0 in dc 0 ac 0
Vpr inr fbr dc 0 ac 0
Ipr 0 inr dc 0 ac 0
Vpf fset ftap dc 0 ac 0
Ipf 0 fset dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
* signal front end
alter @vps[acmag] = 1
ac dec 20 1k 10g
let vs1 = v(in)
let is1 = i(vps)
let a0s = mag(v(xdut.xcore.cols) / v(in))
meas ac a0 find a0s at=1e6
alter @vps[acmag] = 0
alter @ips[acmag] = 1
ac dec 20 1k 10g
let vs2 = v(in)
let is2 = i(vps)
alter @ips[acmag] = 0
* replica front end
alter @vpr[acmag] = 1
ac dec 20 1k 10g
let vr1 = v(inr)
let ir1 = i(vpr)
let a0r = mag(v(xdut.xcore.colr) / v(inr))
meas ac a0 find a0r at=1e6
alter @vpr[acmag] = 0
alter @ipr[acmag] = 1
ac dec 20 1k 10g
let vr2 = v(inr)
let ir2 = i(vpr)
alter @ipr[acmag] = 0
* supply filter
alter @vpf[acmag] = 1
ac dec 20 1k 10g
let vf1 = v(fset)
let if1 = i(vpf)
alter @vpf[acmag] = 0
alter @ipf[acmag] = 1
ac dec 20 1k 10g
let vf2 = v(fset)
let if2 = i(vpf)
* Tian: T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2))
let ts = -1 / (1 - 1 / (2 * (ac1.is1 * ac2.vs2 - ac1.vs1 * ac2.is2) + ac1.vs1 + ac2.is2))
let tr = -1 / (1 - 1 / (2 * (ac3.ir1 * ac4.vr2 - ac3.vr1 * ac4.ir2) + ac3.vr1 + ac4.ir2))
let tf = -1 / (1 - 1 / (2 * (ac5.if1 * vf2 - ac5.vf1 * if2) + ac5.vf1 + if2))
let signal_re = real(ts)
let signal_im = imag(ts)
let replica_re = real(tr)
let replica_im = imag(tr)
let filter_re = real(tf)
let filter_im = imag(tf)
wrdata loop.txt signal_re signal_im replica_re replica_im filter_re filter_im
.endc
.end
