* op: operating point of the Riglume TIA, no light.
*   vce_max_v  largest collector-emitter voltage of any HBT (row vce, limit 1.5 V)
*   vce_min_v  smallest one (design figure: saturation margin, project row vce_min)
*   drop_v     v(vdd) - v(vddf): the supply filter's drop, supply pin to filtered rail
*   vbc_q3_v   Q3's base-collector voltage on the signal side (design figure, review R6)
*   vcm_out_v  output common mode, (v(outp) + v(outn)) / 2, for the next stage's input range
*              (design figure, review R17)
* V_CE is read from node voltages, every HBT by its collector and emitter nets; parallel
* instances on the same two nets are one entry.
.include $ROOT/spice/tia.spice
.include $ROOT/benches/harness.sp

Vsup vsup 0 {vdd}
Ipd pdk in dc 0
xdut vdd 0 in pdk outp outn tia

.control
op
* net shorthands
let vcas = v(xdut.vcas)
let vddf = v(xdut.xopen.vddf)
let vce = vector(15)
* front ends (signal s, replica r): Q1 vcas-e1, Q2 x-vss, Q3 col-x
let vce[0] = vcas - v(xdut.xopen.xcore.xfes.e1)
let vce[1] = v(xdut.xopen.xcore.xfes.x)
let vce[2] = v(xdut.xopen.xcore.cols) - v(xdut.xopen.xcore.xfes.x)
let vce[3] = vcas - v(xdut.xopen.xcore.xfer.e1)
let vce[4] = v(xdut.xopen.xcore.xfer.x)
let vce[5] = v(xdut.xopen.xcore.colr) - v(xdut.xopen.xcore.xfer.x)
* buffers: vcas-out
let vce[6] = vcas - v(outn)
let vce[7] = vcas - v(outp)
* bias: QA ca-vss, QV cv-vss, QF k-vcas, QD1 vb-n1, QD2 n1-n2, QD3 n2-vss, QT vddf-k
let vce[8] = v(xdut.xopen.xbias.ca)
let vce[9] = v(xdut.xopen.xbias.cv)
let vce[10] = v(xdut.xopen.xbias.k) - vcas
let vce[11] = v(xdut.xopen.xbias.vb) - v(xdut.xopen.xbias.n1)
let vce[12] = v(xdut.xopen.xbias.n1) - v(xdut.xopen.xbias.n2)
let vce[13] = v(xdut.xopen.xbias.n2)
let vce[14] = vddf - v(xdut.xopen.xbias.k)
* the supply filter has no HBT
let vce_max_v = vecmax(vce)
let vce_min_v = vecmin(vce)
let drop_v = v(vdd) - vddf
let vbc_q3_v = vcas - v(xdut.xopen.xcore.cols)
let vcm_out_v = (v(outp) + v(outn)) / 2
print vce_max_v vce_min_v drop_v vbc_q3_v vcm_out_v
print vce
.endc
.end
