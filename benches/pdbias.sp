* pdbias: the photodiode's reverse bias, pdk - in (cathode less anode), under light (review R14).
*   pd_bias_dark_v   pdk - in at the operating point, no light
*   pd_bias_dc_v     pdk - in at the operating point with 100 uA of DC photocurrent
*   pd_bias_shift_v  pd_bias_dark_v - pd_bias_dc_v: how far the feed lets the bias fall
*                    (project row pd_bias_shift, <= 0.1 V)
*   pd_bias_min_v    least pdk - in through a 2 mA photocurrent pulse, 2 ns at half height with
*                    200 ps edges, from the dark operating point (project row pd_bias_min, >= 0 V:
*                    the photodiode stays reverse-biased)
*   pdk_dip_v        how far pdk itself falls below its dark value through that pulse
*   pdk_vddf_dc_v    vddf - pdk with 100 uA of DC photocurrent (the feed RP's drop)
*   pdk_vddf_max_v   the largest vddf - pdk through the 2 mA pulse (review S1: pdk stays within
*                    0.3 V of vddf; project row pdk_feed)
* The DC light is a second current source beside the pulse's, both from pdk into in, so that each
* operating point is the configuration's own (a pseudo-transient from rest with every source at
* its DC value).
.include $ROOT/spice/tia.spice
.include $ROOT/benches/harness.sp
.option method=gear

Vsup vsup 0 {vdd}
Ipd pdk in dc 0 pwl(0 0 5n 0 5.2n 2m 7n 2m 7.2n 0)
Idc pdk in dc 0
xdut vdd 0 in pdk outp outn tia

.control
* dark
op
let b_dark = v(pdk) - v(in)
let pdk_dark = v(pdk)
* each op makes a new plot: carry the dark figures over as variables
set s_dark = $&b_dark
set s_pdk = $&pdk_dark
* 100 uA of DC photocurrent
alter idc dc = 100u
op
let b_dc = v(pdk) - v(in)
let pd_bias_dark_v = $s_dark
let pd_bias_dc_v = b_dc
let pd_bias_shift_v = pd_bias_dark_v - b_dc
let pdk_vddf_dc_v = v(xdut.xopen.vddf) - v(pdk)
print pd_bias_dark_v pd_bias_dc_v pd_bias_shift_v pdk_vddf_dc_v
* the 2 mA pulse, from the dark operating point
alter idc dc = 0
* 10 ps maximum step: at 20 ps the HBT self-heating model failed on the 2 mA edge at fast
* (doc/blocks/supply_filter.md, F8)
tran 5p 40n 0 10p
let bias = v(pdk) - v(in)
let pk = v(pdk)
meas tran pd_bias_min_v min bias from=4n to=40n
meas tran pdk_min min pk from=4n to=40n
let feed = v(xdut.xopen.vddf) - v(pdk)
meas tran pdk_vddf_max_v max feed from=4n to=40n
let pdk_dip_v = $s_pdk - pdk_min
print pdk_dip_v
.endc
.end
