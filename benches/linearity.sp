* linearity: the Riglume TIA's 2 ns pulse response against its height, to show where the overload
* clamp (fe QCA/QCB; doc/blocks/clamp.md) starts to take the signal. Seven photocurrent pulses,
* each 2 ns at half height with 200 ps edges like the pulse bench's 20 uA pulse, of 20, 40, 60, 80,
* 100, 120 and 160 uA, 40 ns apart (rising edges from 5, 45, ... 245 ns), from the dark operating
* point. For each pulse, at height I:
*   vpk_<I>_mv    peak of v(outp,outn) within 30 ns of the rising edge, less its mean over the
*                 5 ns before the edge (the 20 uA pulse's tail is under 2% of its peak 5 ns
*                 after the fall, row tail, and far less 38 ns after)
*   comp_<I>_db   20 log10((vpk(I) / I) / (vpk(20u) / 20u)): the peak's compression against the
*                 20 uA pulse scaled, 0 for a linear response, negative as the clamp takes current
* A datasheet bench (datasheet/datasheet.toml), outside CI; the record is in doc/blocks/clamp.md.
.include $ROOT/spice/tia.spice
.include $ROOT/benches/harness.sp
.option method=gear

Vsup vsup 0 {vdd}
Ipd pdk in dc 0 pwl(0 0 5n 0 5.2n 20u 7n 20u 7.2n 0 45n 0 45.2n 40u 47n 40u 47.2n 0 85n 0 85.2n 60u 87n 60u 87.2n 0 125n 0 125.2n 80u 127n 80u 127.2n 0 165n 0 165.2n 100u 167n 100u 167.2n 0 205n 0 205.2n 120u 207n 120u 207.2n 0 245n 0 245.2n 160u 247n 160u 247.2n 0)
xdut vdd 0 in pdk outp outn tia

.control
* 20 ps largest step, as the pulse bench
tran 5p 280n 0 20p
let vout = v(outp,outn)
meas tran base_20u avg vout from=0n to=5n
meas tran top_20u max vout from=5n to=35n
let vpk_20u_mv = 1000 * (top_20u - base_20u)
meas tran base_40u avg vout from=40n to=45n
meas tran top_40u max vout from=45n to=75n
let vpk_40u_mv = 1000 * (top_40u - base_40u)
meas tran base_60u avg vout from=80n to=85n
meas tran top_60u max vout from=85n to=115n
let vpk_60u_mv = 1000 * (top_60u - base_60u)
meas tran base_80u avg vout from=120n to=125n
meas tran top_80u max vout from=125n to=155n
let vpk_80u_mv = 1000 * (top_80u - base_80u)
meas tran base_100u avg vout from=160n to=165n
meas tran top_100u max vout from=165n to=195n
let vpk_100u_mv = 1000 * (top_100u - base_100u)
meas tran base_120u avg vout from=200n to=205n
meas tran top_120u max vout from=205n to=235n
let vpk_120u_mv = 1000 * (top_120u - base_120u)
meas tran base_160u avg vout from=240n to=245n
meas tran top_160u max vout from=245n to=275n
let vpk_160u_mv = 1000 * (top_160u - base_160u)
let comp_40u_db = 20 * log10((vpk_40u_mv / 40) / (vpk_20u_mv / 20))
let comp_60u_db = 20 * log10((vpk_60u_mv / 60) / (vpk_20u_mv / 20))
let comp_80u_db = 20 * log10((vpk_80u_mv / 80) / (vpk_20u_mv / 20))
let comp_100u_db = 20 * log10((vpk_100u_mv / 100) / (vpk_20u_mv / 20))
let comp_120u_db = 20 * log10((vpk_120u_mv / 120) / (vpk_20u_mv / 20))
let comp_160u_db = 20 * log10((vpk_160u_mv / 160) / (vpk_20u_mv / 20))
print vpk_20u_mv vpk_40u_mv vpk_60u_mv vpk_80u_mv vpk_100u_mv vpk_120u_mv vpk_160u_mv
print comp_40u_db comp_60u_db comp_80u_db comp_100u_db comp_120u_db comp_160u_db
.endc
.end
