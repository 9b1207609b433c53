* vcas_step: the bias block's vcas rail under a load step, in the whole Riglume IP (every loop
* closed: tia_open's pairs tied, as tia ties them). A bench current source draws 0.5 mA more
* from vcas (the rail's side of the follower's break: decap CD, bleed RB, front ends and
* buffers) with 1 ns edges: on from 100 ns, off from 600 ns. 0.5 mA is a third of the rail's
* net 1.5 mA load, the step the bias block's own step deck used. Transient from the operating
* point, 20 ps largest step over the edges. riglume.measure step prints, for each edge,
* step_mv (static change), peak_mv, overshoot_mv (past the new level), ring_mv (the swing back
* after it) and settle_ns (to within 1 mV of the new level). Design figures; no row.
.include $ROOT/spice/tia_open.spice
.include $ROOT/benches/harness.sp
.option method=gear

Vsup vsup 0 {vdd}
Ipd pdk in dc 0
xdut vdd 0 in in inr inr ftap ftap rtap rtap vcas vcas pdk outp outn tia_open
Il vcas 0 dc 0 pwl(0 0 100n 0 101n 0.5m 600n 0.5m 601n 0)

.control
set wr_singlescale
set wr_vecnames
tran 20p 1.1u 0 20p
let vcas = v(vcas)
wrdata vcas_step.txt vcas
.endc
.end
