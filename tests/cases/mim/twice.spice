* riglume.mim test case: leaf defined again, differently from leaf.spice.
.include leaf.spice
.subckt leaf a b vss
XC1 a b cap_cmim w=31e-6 l=40e-6 m=2
.ends leaf
.subckt top a b vss
XL1 a b vss leaf
.ends top
