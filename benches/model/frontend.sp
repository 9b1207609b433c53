* model/frontend: the block simulations behind the Python model (riglume/model.py), for the
* command bench `model` (python3 -m riglume.model bench), which puts $SIGNOFF_HEADER and
* $SIGNOFF_NETLIST ahead of this body. The whole IP at its closed-loop operating point
* (the configuration's pseudo-transient op, as every bench), with each front end's loop
* broken by a probe at its R_f return, as in the loop bench:
*   signal   Vps (zero volts, in -> fb) and Ips (current into in)
*   replica  Vpr (zero volts, inr -> fbr) and Ipr (current into inr)
* Five AC runs, one source at ac 1 in each (Vps, Ips, Vpr, Ipr, Vsup), each written to
* m_<source> with the real and imaginary part of every node that the model reads.
* Sums of these runs are the front ends with their loops open (riglume/model.py, open_loop):
* the input driven, R_f's far end held at AC ground, the operating point unchanged. The
* photocurrent Ipd stays at ac 0: nothing here is the transimpedance that the model is
* compared with (model/ac.sp).
.include $ROOT/spice/tia_open.spice
.include $ROOT/benches/harness.sp

Vsup vsup 0 dc {vdd} ac 0
Ipd pdk in dc 0 ac 0
xdut vdd 0 in fb inr fbr ftap ftap rtap rtap vcas vcas pdk outp outn tia_open
Vps in fb dc 0 ac 0
Ips 0 in dc 0 ac 0
Vpr inr fbr dc 0 ac 0
Ipr 0 inr dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
* the operating point: the inputs' levels (where the noise deck holds them), the base
* current of Q1 (through R_f into in, -i(vps)), and the levels the noise deck must reproduce
let op_vin = v(in)
let op_vinr = v(inr)
let op_ib1 = -i(vps)
let op_ib1r = -i(vpr)
let op_vcols = v(xdut.xcore.cols)
let op_vcolr = v(xdut.xcore.colr)
let op_vcas = v(vcas)
let op_voutn = v(outn)
let op_voutp = v(outp)
print op_vin op_vinr op_ib1 op_ib1r op_vcols op_vcolr op_vcas op_voutn op_voutp
* every node's level, from which the noise deck's Newton iteration starts (.nodeset)
set filetype=ascii
write m_op.raw all
* each run: one source at ac 1, the others at 0; its file m_<source>
foreach src vps ips vpr ipr vsup
  alter $src acmag = 1
  ac dec 20 1meg 10g
  alter $src acmag = 0
  let in_re = real(v(in))
  let in_im = imag(v(in))
  let fb_re = real(v(fb))
  let fb_im = imag(v(fb))
  let inr_re = real(v(inr))
  let inr_im = imag(v(inr))
  let fbr_re = real(v(fbr))
  let fbr_im = imag(v(fbr))
  let cols_re = real(v(xdut.xcore.cols))
  let cols_im = imag(v(xdut.xcore.cols))
  let colr_re = real(v(xdut.xcore.colr))
  let colr_im = imag(v(xdut.xcore.colr))
  let outn_re = real(v(outn))
  let outn_im = imag(v(outn))
  let outp_re = real(v(outp))
  let outp_im = imag(v(outp))
  let ips_re = real(i(vps))
  let ips_im = imag(i(vps))
  let ipr_re = real(i(vpr))
  let ipr_im = imag(i(vpr))
  let sup_re = real(v(vsup))
  let sup_im = imag(v(vsup))
  wrdata m_$src in_re in_im fb_re fb_im inr_re inr_im fbr_re fbr_im cols_re cols_im colr_re colr_im outn_re outn_im outp_re outp_im ips_re ips_im ipr_re ipr_im sup_re sup_im
end
.endc
.end
