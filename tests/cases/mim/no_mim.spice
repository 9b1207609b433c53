* riglume.mim test case: a top cell with no cap_cmim below it.
.subckt top a b vss
XR0 a b vss rppd w=1e-6 l=10e-6 m=1 b=0
.ends top
