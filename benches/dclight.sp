* dclight: the Riglume TIA's DC transfer. DC photocurrent Idc from pdk into in (beside the
* bench's Ipd, 0 here), stepped from 0 to 400 uA in 5 uA steps, one operating point a step: each
* `op` is the configuration's own (the pseudo-transient from rest of signoff/tia.toml, [spice]
* init), as the pdbias bench takes its 100 uA point, and with its integration method, gear: with
* the default (trapezoidal) the pseudo-transient failed at 4 of the 81 points at fast and 1 at
* fast_wcs. A `dc` sweep of Idc is not used: its first point, solved by ngspice's DC path,
* failed at tt (doc/failures.md, F20). 400 uA reaches past the 1 dB point at every corner; a
* sweep that does not is an error of riglume.measure dclight. Values are echoed with six
* significant digits (1 uV on the outputs).
* Written to dclight.txt, one row a step (the current in A, voltages in V):
*   vout   v(outp,outn), rising with light
*   vcm    (v(outp) + v(outn)) / 2, the output common mode
*   vbias  v(pdk) - v(in), the photodiode's reverse bias
*   voutn  v(outn), the signal side's output
* riglume.measure dclight prints rt_kohm (DC transimpedance, the slope at 0), i_1db_ua and
* v_1db_mv (1 dB compression), vout_100u_mv, comp_100u_db, vcm_0_v, vcm_100u_v, vbias_0_v,
* vbias_100u_v, outn_min_v and vout_max_mv; see its documentation.
.include $ROOT/spice/tia.spice
.include $ROOT/benches/harness.sp
.option method=gear

Vsup vsup 0 {vdd}
Ipd pdk in dc 0
Idc pdk in dc 0
xdut vdd 0 in pdk outp outn tia

.control
echo "current vout vcm vbias voutn" > dclight.txt
let k = 0
while k <= 80
  let cur = k * 5e-6
  alter idc dc = $&cur
  op
  let d_vout = v(outp) - v(outn)
  let d_vcm = (v(outp) + v(outn)) / 2
  let d_vbias = v(pdk) - v(in)
  let d_voutn = v(outn)
  echo "$&cur $&d_vout $&d_vcm $&d_vbias $&d_voutn" >> dclight.txt
  let k = k + 1
end
.endc
.end
