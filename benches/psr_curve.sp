* psr_curve: supply rejection of the Riglume TIA against frequency, 100 kHz to 1 GHz, for the
* datasheet's curve. AC on the supply source (ahead of the package), as the psr bench; the same
* 40-a-decade grid from 100 kHz, so that psr_db repeats that bench's figure (row psr).
* Written to psr_curve.txt (dB, rejection = -20 log10 |v(...) / v(vsup)|):
*   rej    differential, v(outp,outn)
*   rejp   single-ended, v(outp) (the replica side's output)
*   rejn   single-ended, v(outn) (the signal side's output)
* Printed: psr_db and psr_se_db, the least of rej and rejp over 100 kHz to 50 MHz (as the psr
* bench); psr_full_db, psr_se_full_db, psr_sen_full_db, the least of rej, rejp and rejn over
* 100 kHz to 1 GHz; psr_100m_db and psr_1g_db, rej at 100 MHz and at 1 GHz.
.include $ROOT/spice/tia.spice
.include $ROOT/benches/harness.sp

Vsup vsup 0 dc {vdd} ac 1
Ipd pdk in dc 0 ac 0
xdut vdd 0 in pdk outp outn tia

.control
set wr_singlescale
set wr_vecnames
ac dec 40 100k 1g
let rej = -db(mag(v(outp,outn)) / mag(v(vsup)))
let rejp = -db(mag(v(outp)) / mag(v(vsup)))
let rejn = -db(mag(v(outn)) / mag(v(vsup)))
meas ac psr_db min rej from=100k to=50meg
meas ac psr_se_db min rejp from=100k to=50meg
meas ac psr_full_db min rej
meas ac psr_se_full_db min rejp
meas ac psr_sen_full_db min rejn
meas ac psr_100m_db find rej at=100meg
meas ac psr_1g_db find rej at=1g
wrdata psr_curve.txt rej rejp rejn
.endc
.end
