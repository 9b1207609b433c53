* tia: the Riglume photodiode transimpedance front end, the product.
* Ports: vdd (supply pin), vss, in (photodiode anode), pdk (photodiode cathode bias),
*        outp, outn (pseudo-differential output; v(outp,outn) rises with light).
* tia_open with every loop closed: fb = in, fbr = inr, fset = ftap, rset = rtap, vfe = vcas.
* Inner nets from a bench: v(xdut.vcas) (the cascode rail), v(xdut.xopen.vddf), and the
* blocks' own nets below xdut.xopen (xbias, xcore, xfilt).
.include tia_open.spice
.subckt tia vdd vss in pdk outp outn
xopen vdd vss in in inr inr ftap ftap rtap rtap vcas vcas pdk outp outn tia_open
.ends tia
