* riglume.mim test case: a cap_cmim without its l.
.subckt top a vss
XC0 a vss cap_cmim w=10u
.ends top
