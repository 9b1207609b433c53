* recovery: the Riglume TIA out of overload. A 2 mA photocurrent pulse, 2 ns at half height with
* 200 ps edges (rising edge from 5 ns, falling edge at half height at 7.1 ns), from the dark
* operating point, as the pdbias bench drives it: 100 times the 20 uA pulse of the pulse bench,
* far past the linear range (the output compresses 1 dB near 200 uA, dclight bench).
* riglume.measure recovery reads y = v(outp,outn) less its dark baseline (0-5 ns) and prints
*   vpk_mv          peak of y
*   t_rec_1mv_ns    from the falling edge at half height until y last leaves +-1 mV (the
*                   recovery time from overload: 1 mV is about 1% of the 20 uA pulse's peak,
*                   so a small echo after the overload reads within 1%)
*   t_rec_1pct_ns   the same to within 1% of vpk_mv
*   outn_min_v      least v(outn), the signal side's output (its dark value: outn_dark_v)
*   outp_max_v      largest v(outp), the replica side's output (outp_dark_v)
*   pd_bias_min_v   least pdk - in, the photodiode's reverse bias (pd_bias_dark_v)
*   in_max_v        largest v(in), the input node (in_dark_v)
* The trace is read to 100 ns; one that has not recovered by then is an error. (It ran to 400 ns
* before the overload clamp. With the clamp, v(outp,outn) stays within 0.006 mV of its dark value
* from 50 to 400 ns at tt, extracted core, commit 407cea3. The shorter run costs a quarter of the
* time at each corner, and the bench carries three rows of signoff/tia.toml.)
* The deck itself prints the shared rails' sag (review R22), each from its dark value at t = 0:
*   vddf_sag_mv, vcas_sag_mv, pdk_sag_mv   the deepest dip of vddf, vcas and pdk
*   vddf_50ns_mv                           how far vddf is still below its dark value 50 ns
*                                          after the pulse's falling edge (57.1 ns)
.include $ROOT/spice/tia.spice
.include $ROOT/benches/harness.sp
.option method=gear

Vsup vsup 0 {vdd}
Ipd pdk in dc 0 pwl(0 0 5n 0 5.2n 2m 7n 2m 7.2n 0)
xdut vdd 0 in pdk outp outn tia

.control
set wr_singlescale
set wr_vecnames
* 10 ps largest step: the pdbias bench's, for the self-heating model on the 2 mA edge at fast
* (doc/failures.md, F8)
tran 5p 100n 0 10p
let vout = v(outp,outn)
let voutp = v(outp)
let voutn = v(outn)
let vin = v(in)
let vpdk = v(pdk)
wrdata recovery.txt vout voutp voutn vin vpdk
let rail_vddf = v(xdut.xopen.vddf)
let rail_vcas = v(xdut.vcas)
let vddf_sag_mv = 1000 * (rail_vddf[0] - vecmin(rail_vddf))
let vcas_sag_mv = 1000 * (rail_vcas[0] - vecmin(rail_vcas))
let pdk_sag_mv = 1000 * (vpdk[0] - vecmin(vpdk))
meas tran vddf_at_57n find v(xdut.xopen.vddf) at=57.1n
let vddf_50ns_mv = 1000 * (rail_vddf[0] - vddf_at_57n)
print vddf_sag_mv vcas_sag_mv pdk_sag_mv vddf_50ns_mv
.endc
.end
