* op: operating point of the Riglume TIA, no light.
*   vce_max_v  largest collector-emitter voltage of any HBT (row vce, limit 1.5 V)
*   vce_min_v  smallest one (design figure: saturation margin, project row vce_min)
*   drop_v     v(vdd) - v(vddf): the supply filter's drop, supply pin to filtered rail
*   vbc_q3_v   Q3's base-collector voltage on the signal side (design figure, review R6)
*   vcm_out_v  output common mode, (v(outp) + v(outn)) / 2, for the next stage's input range
*              (design figure, review R17)
*   vin_v, vpdk_v, vddf_v, vcas_v  the levels of in (the photodiode's anode), pdk (its
*              cathode), the filtered rail and the cascode rail, for the datasheet's pins
* V_CE is read from node voltages, every HBT by its collector and emitter nets; parallel
* instances on the same two nets are one entry.
*
* The deck places the IP's four blocks itself, wired as spice/tia_open.spice wires them with
* the five loops closed as spice/tia.spice closes them (fb = in, fbr = inr, fset = ftap,
* rset = rtap, vfe = vcas), vss on ground and the IP's ports on the harness's nets. It does not
* go through tia: signoff renames a probe inside the extracted tia_core only where the path
* starts at an instance of tia_core in the deck (xcore.xfes.e1 becomes xcore.xfes_e1), not
* below tia and tia_open (doc/failures.md, F14). tests/test_op_wiring.py fails if these lines
* stop matching tia_open and tia.
.include $ROOT/benches/harness.sp

Vsup vsup 0 {vdd}
Ipd pdk in dc 0
* tia_open's four blocks, the loops closed
xfilt vdd vddf pdk ftap ftap 0 supply_filter
xbias vddf vcas vbp 0 rtap rtap vcas bias
xcore in in inr inr outp outn vddf vcas vbp 0 tia_core
xdum inr pdk 0 pd_dummy

.control
op
let vce = vector(15)
* front ends (signal s, replica r): Q1 vcas-e1, Q2 x-vss, Q3 col-x
let vce[0] = v(vcas) - v(xcore.xfes.e1)
let vce[1] = v(xcore.xfes.x)
let vce[2] = v(xcore.cols) - v(xcore.xfes.x)
let vce[3] = v(vcas) - v(xcore.xfer.e1)
let vce[4] = v(xcore.xfer.x)
let vce[5] = v(xcore.colr) - v(xcore.xfer.x)
* buffers: vcas-out
let vce[6] = v(vcas) - v(outn)
let vce[7] = v(vcas) - v(outp)
* bias: QA ca-vss, QV cv-vss, QF k-vcas, QD1 vb-n1, QD2 n1-n2, QD3 n2-vss, QT vddf-k
let vce[8] = v(xbias.ca)
let vce[9] = v(xbias.cv)
let vce[10] = v(xbias.k) - v(vcas)
let vce[11] = v(xbias.vb) - v(xbias.n1)
let vce[12] = v(xbias.n1) - v(xbias.n2)
let vce[13] = v(xbias.n2)
let vce[14] = v(vddf) - v(xbias.k)
* the supply filter has no HBT
let vce_max_v = vecmax(vce)
let vce_min_v = vecmin(vce)
let drop_v = v(vdd) - v(vddf)
let vbc_q3_v = v(vcas) - v(xcore.cols)
let vcm_out_v = (v(outp) + v(outn)) / 2
let vin_v = v(in)
let vpdk_v = v(pdk)
let vddf_v = v(vddf)
let vcas_v = v(vcas)
print vce_max_v vce_min_v drop_v vbc_q3_v vcm_out_v
print vin_v vpdk_v vddf_v vcas_v
print vce
.endc
.end
