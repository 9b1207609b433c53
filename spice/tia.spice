* tia: the Riglume photodiode transimpedance front end, the product.
* Ports: vdd (supply pin), vss, in (photodiode anode), pdk (photodiode cathode bias),
*        outp, outn (pseudo-differential output; v(outp,outn) rises with light).
.include tia_open.spice
.subckt tia vdd vss in pdk outp outn
xopen vdd vss in in inr inr ftap ftap pdk outp outn tia_open
.ends tia
