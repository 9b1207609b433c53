* riglume.mim test case: a cap_cmim whose w is not a number.
.subckt top a vss
XC0 a vss cap_cmim w=ten l=20u
.ends top
