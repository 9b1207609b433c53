* loop: the five feedback loops of the Riglume TIA, each opened at a pair of ports of tia_open
* by a probe (a zero-volt source Vp between the pair and a current source Ip into its first
* node); the other loops stay closed through their probes' zero-volt sources:
*   signal front end   fb -> in       (Vps, Ips: amplifier side in)
*   replica front end  fbr -> inr     (Vpr, Ipr: amplifier side inr)
*   supply filter      ftap -> fset   (Vpf, Ipf: driven side fset)
*   bias reference     rtap -> rset   (Vpb, Ipb: driven side rset, the gates of M1, MSO, MCV;
*                                      the start-up branch MSO/MS is in the loop)
*   bias vcas follower vfe | vcas     (Vpv, Ipv: follower side vfe, the emitters of QF1-8)
* Two AC runs a loop (voltage, then current injection). For the first four, Tian's formula
* gives the return ratio T(f), positive at low frequency for negative feedback:
*   T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2)),  V = v(driven side), I = i(Vp).
* The follower's loop is inside its transistors (V_BE = vb - vcas): the vfe | vcas wire joins
* two one-ports, the follower's output impedance Z_f and the rail's load Z_l, and Tian's
* formula is then 0 at every frequency (2 (I1 V2 - V1 I2) + V1 + I2 = 0 for any Z_f, Z_l).
* Its return ratio is the ratio of the two impedances, from the current-injection run: of the
* 1 A into vfe, I2 = Z_f / (Z_f + Z_l) flows on into the rail, so
*   T = Z_l / Z_f = 1 / I2 - 1
* (= gm Z_l for a follower of transconductance gm; |T| = 1 where the decap's impedance meets
* the follower's, and PM = 180 + phase(T) there sets how the rail rings).
* riglume.measure loop prints pm_deg and fc_mhz a loop, and a0 a front end.
* a0: |v(col)/v(input)| at 1 MHz in the voltage-injection run, input base to cascode
* collector, one column a side (signal_a0, replica_a0); riglume.measure checks each column
* and prints a0 once a side.
.include $ROOT/spice/tia_open.spice
.include $ROOT/benches/harness.sp

Vsup vsup 0 {vdd}
Ipd pdk in dc 0 ac 0
xdut vdd 0 in fb inr fbr ftap fset rtap rset vfe vcas pdk outp outn tia_open
* probes
Vps in fb dc 0 ac 0
Ips 0 in dc 0 ac 0
Vpr inr fbr dc 0 ac 0
Ipr 0 inr dc 0 ac 0
Vpf fset ftap dc 0 ac 0
Ipf 0 fset dc 0 ac 0
Vpb rset rtap dc 0 ac 0
Ipb 0 rset dc 0 ac 0
Vpv vfe vcas dc 0 ac 0
Ipv 0 vfe dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
* signal front end (plots ac1, ac2)
alter @vps[acmag] = 1
ac dec 20 1k 10g
let vs1 = v(in)
let is1 = i(vps)
let a0s = mag(v(xdut.xcore.cols) / v(in))
alter @vps[acmag] = 0
alter @ips[acmag] = 1
ac dec 20 1k 10g
let vs2 = v(in)
let is2 = i(vps)
alter @ips[acmag] = 0
* replica front end (ac3, ac4)
alter @vpr[acmag] = 1
ac dec 20 1k 10g
let vr1 = v(inr)
let ir1 = i(vpr)
let a0r = mag(v(xdut.xcore.colr) / v(inr))
alter @vpr[acmag] = 0
alter @ipr[acmag] = 1
ac dec 20 1k 10g
let vr2 = v(inr)
let ir2 = i(vpr)
alter @ipr[acmag] = 0
* supply filter (ac5, ac6)
alter @vpf[acmag] = 1
ac dec 20 1k 10g
let vf1 = v(fset)
let if1 = i(vpf)
alter @vpf[acmag] = 0
alter @ipf[acmag] = 1
ac dec 20 1k 10g
let vf2 = v(fset)
let if2 = i(vpf)
alter @ipf[acmag] = 0
* bias reference (ac7, ac8)
alter @vpb[acmag] = 1
ac dec 20 1k 10g
let vb1 = v(rset)
let ib1 = i(vpb)
alter @vpb[acmag] = 0
alter @ipb[acmag] = 1
ac dec 20 1k 10g
let vb2 = v(rset)
let ib2 = i(vpb)
alter @ipb[acmag] = 0
* bias vcas follower (ac9)
alter @ipv[acmag] = 1
ac dec 20 1k 10g
let iv2 = i(vpv)
* Tian, and the follower's impedance ratio
let ts = -1 / (1 - 1 / (2 * (ac1.is1 * ac2.vs2 - ac1.vs1 * ac2.is2) + ac1.vs1 + ac2.is2))
let tr = -1 / (1 - 1 / (2 * (ac3.ir1 * ac4.vr2 - ac3.vr1 * ac4.ir2) + ac3.vr1 + ac4.ir2))
let tf = -1 / (1 - 1 / (2 * (ac5.if1 * ac6.vf2 - ac5.vf1 * ac6.if2) + ac5.vf1 + ac6.if2))
let tb = -1 / (1 - 1 / (2 * (ac7.ib1 * ac8.vb2 - ac7.vb1 * ac8.ib2) + ac7.vb1 + ac8.ib2))
let tv = 1 / iv2 - 1
let signal_re = real(ts)
let signal_im = imag(ts)
let replica_re = real(tr)
let replica_im = imag(tr)
let filter_re = real(tf)
let filter_im = imag(tf)
let reference_re = real(tb)
let reference_im = imag(tb)
let vcas_re = real(tv)
let vcas_im = imag(tv)
let signal_a0 = ac1.a0s
let replica_a0 = ac3.a0r
wrdata loop.txt signal_re signal_im replica_re replica_im filter_re filter_im reference_re reference_im vcas_re vcas_im signal_a0 replica_a0
.endc
.end
