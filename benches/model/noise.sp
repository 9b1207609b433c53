* model/noise: the front ends' own noise, for the Python model (riglume/model.py), run by the
* command bench `model` (python3 -m riglume.model_bench) with $SIGNOFF_HEADER and
* $SIGNOFF_NETLIST ahead of this body and the parameters vin_op and vinr_op (the inputs' levels
* at the closed-loop operating point, from model/frontend.sp) set on .param lines.
* Both loops are open: each input is held by a source at its closed-loop level, and R_f's far
* end (fb, fbr) by another at the same level, so that the operating point is the closed loop's
* (the bench checks the collectors and vcas against model/frontend.sp's) and R_f loads the
* collector to AC ground, as in the model's A(s).
*   e_n    the input-referred noise of v(cols, colr) to Vin, with half its power: one front
*          end's input voltage noise, less what the two sides share (the bias rails' noise,
*          which reaches both collectors alike and leaves the differential output)
*   buffer the noise of v(outn, outp) less the buffers' gain times that of v(cols, colr)
* The operating point is found by Newton iteration, from .nodeset lines (which the bench
* writes ahead of this body) at every node's closed-loop level from model/frontend.sp: the
* configuration's pseudo-transient one, from rest with the inputs held at 1.63 V, stops with
* 'timestep too small', and Newton from zero failed with R_f in rhigh (doc/failures.md, F16).
.include $ROOT/spice/tia_open.spice
.include $ROOT/benches/harness.sp

Vsup vsup 0 {vdd}
Ipd pdk in dc 0 ac 0
xdut vdd 0 in fb inr fbr ftap ftap rtap rtap vcas vcas pdk outp outn tia_open
Vin in 0 dc {vin_op} ac 1
Vfb fb 0 dc {vin_op} ac 0
Vinr inr 0 dc {vinr_op} ac 0
Vfbr fbr 0 dc {vinr_op} ac 0

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 30n 100u 0
op
let nop_vcols = v(xdut.xcore.cols)
let nop_vcolr = v(xdut.xcore.colr)
let nop_vcas = v(vcas)
print nop_vcols nop_vcolr nop_vcas
ac dec 20 1meg 1g
let gb = (v(outn) - v(outp)) / (v(xdut.xcore.cols) - v(xdut.xcore.colr))
let gb_re = real(gb)
let gb_im = imag(gb)
wrdata n_gain gb_re gb_im
noise v(xdut.xcore.cols, xdut.xcore.colr) vin dec 20 1meg 1g
setplot noise1
let en = inoise_spectrum
let ncol = onoise_spectrum
wrdata n_col en ncol
noise v(outn, outp) vin dec 20 1meg 1g
setplot noise3
let nout = onoise_spectrum
wrdata n_out nout
.endc
.end
